# Radtank register map

The controller's registers (rtl/rt_regs.sv), written and read synchronously to `clk` (= ref/2, which
the IP also gives the register host): a write is `reg_we` = 1 with `reg_addr[4:0]` and
`reg_wdata[7:0]` at a rising edge of `clk`; `reg_rdata[7:0]` is registered, valid one cycle after
the address. Addresses not listed read 0 and ignore writes. Reset values of the seed tables, the
bank step and the wake wait come from the generated rtl/seed_table.svh (scripts/seeds.py, from the
fitted parameters of tt, ss and ff).

Writes to WIN0, WIN1, WIN2, WINL, WINC, STEP, the seed tables and SHIFT land in the host's copies
and take effect at the start of the next search (the sequencer loads its working copies there), so
a write during a search or calibration never changes the one running. WAKE is read when a wake
or a cold start begins. Reads of these registers return the host's copy, except SHIFT (the
working seed shift, which the wrong-seed branch also sets).

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | W | 0: RESTART, 1: LOL_CLR | 0 | RESTART = 1: a new cold search (outside standby); LOL_CLR = 1: clears STATUS.lol. Reads 0. |
| 0x01 | STATUS | R | 0: locked, 1: lol, 2: cal_fail, 3: div_fail, 7:4: state | 0 | lol: lock was lost since the last clear (sticky). cal_fail: calibration found no run (set until the next search). div_fail: three windows in a row without a count (fewer than W/2 edges of fb2). state: see below. |
| 0x02 | BAND | R | 4:0 | 16 | band code driven to the oscillator (code up lowers frequency) |
| 0x03 | TRIM | R | 3:0 | 0 | ILFD trim code driven |
| 0x04 | PUMP | R | 1:0 | table | pump code of the current band (icp1, icp0) |
| 0x05 | WIN0 | RW | 3:0 | 6 | log2 of the first search window (64 cycles of clk); held to 4..11 |
| 0x06 | WIN1 | RW | 3:0 | 7 | log2 of the second search window (128) |
| 0x07 | WIN2 | RW | 3:0 | 9 | log2 of the final search window (512) |
| 0x08 | WINL | RW | 3:0 | 6 | log2 of the lock window (64) |
| 0x09 | WINC | RW | 7:0 | 80 | calibration window W_c, cycles of clk (at least 16) |
| 0x0A | STEP | RW | 7:0 | table | bank step, relative frequency step between adjacent bands, in units of 2^-15 (at least 1) |
| 0x0B | WAKE | RW | 7:0 | table | wake wait, cycles of clk from vco_en to the divider release (R1: from the oscillator and ILFD start-up at ss) |
| 0x0C | SIDX | RW | 4:0 | 0 | band index of the seed table entry that STRIM and SPUMP reach |
| 0x0D | STRIM | RW | 3:0 | table | trim seed of band SIDX |
| 0x0E | SPUMP | RW | 1:0 | table | pump code of band SIDX |
| 0x0F | SHIFT | RW | 4:0 | 0 | seed shift, two's complement (-16..15), added to every trim seed (held to 0..15); set by the wrong-seed branch to the found centre minus the band's seed |
| 0x10 | CNTL | R | 7:0 | 0 | last window's count, bits 7:0 |
| 0x11 | CNTH | R | 7: valid, 3:0 | 0 | last window's count, bits 11:8; valid = 0 when the window was no count |

STATUS.state: 0 reset, 1 bias start, 2 start-up wait with pre = 1, 3 band search, 4 calibration
without an accepted count (the wrong-seed branch), 5 calibration, 6 divider reset before the
release, 7 lock acquisition, 8 locked, 9 standby, 10 wake wait, 11 failed (cal_fail or div_fail;
left by RESTART, standby or reset).
