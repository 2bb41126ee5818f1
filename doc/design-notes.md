# Radtank design notes

Each design failure met on the way, with its symptom, cause and fix, block by block; then the loop's
integration. A "scratch deck" is a deck run outside the benches while designing, with the kit's corner
libraries at the named corner; such decks are not kept, and their figures are not sign-off figures.
Figures from `signoff sim` name the bench and corner. Nothing here is a `signoff run` result.

## Oscillator and output buffer (vco_core, cml_buf, spice/vco.spice, bench vco)

- **rppd body on `sub!` gave a singular matrix.** Symptom: "singular matrix: check node
  xvco.xcore.sub!" and failed gmin stepping in the first scratch transient (scratch deck, tt). Cause: in
  an ngspice subcircuit `sub!` is a local, floating net, so the rppd's substrate terminal floats.
  Fix: every rppd in these cells has `body=vss` (the substrate is vss). rtsim.py treats "singular"
  in a log as a failed run, so other cells that keep `body=sub!` will trip it too.
- **0.5 nH coil: 19.6 GHz with the bank out.** Symptom: first scratch run oscillated at 19.6 GHz
  (scratch deck, tt, band 0). Cause: 0.5 nH needs 1.5-1.9 pF a side for 8.25-7.30 GHz; the devices give
  0.26 pF, so most of the tank would have been fixed MIM. Fix: 1 nH (0.75-0.95 pF a side), which also
  doubles Rp for the same current.
- **Current-source tail: the core did not start.** Symptom: the kick decayed to 35 mV in 4 ns at
  8.4 GHz (scratch deck, tt); the tail sat at 20-25 mV. Cause: at 1.2 V a complementary pair with
  |VGS| + VGS = 1.2 V - Vtail leaves both halves in weak inversion (lv NMOS 21 uA/um, PMOS 13 uA/um at
  0.6 V), so the tail is in triode and the pair's gm is only just above the tank loss. Fix: the tail
  is a wide en switch (100u, 10 mV drop) and the pair's widths (40u/80u) set the current: 2.5-3.0 mA
  at tt, swing about 0.6 V single-ended (supply-limited).
- **DC-coupled CML buffer starved.** Symptom: buffer tail node at 37-55 mV, 35 mV out (scratch deck,
  tt). Cause: the tank's 0.6 V common mode leaves no room for VGS of the pair plus the tail's VDS.
  Fix: the inputs are AC-coupled (150 fF MIM) onto gates biased at 0.86 V by an en-switched rppd
  divider: tail at 0.12 V DC, 1.08 Vppd into 60 fF at tt (signoff tt, `buf_swing_vppd`).
- **Bank off-state Q of 3.6.** Symptom: AC of one unit cell: off C 3.1 fF at Q 3.6 with 10 kohm
  plate-bias resistors (scratch deck, tt, 7.8 GHz). Cause: the resistor is comparable to the floating
  plate's 1/wC. Fix: 52 kohm (rppd 0.5u x 100u): off Q 42, on Q 29.
- **Off-state plate bias at vdd would overstress the switch.** Cause (by reasoning, not run):
  with the plates pulled to vdd and about 0.5 V of coupled swing, |VGS| of the off switch reaches
  1.7 V at ff. Fix: the bit inverters run from vm = 0.5 V, so off plates sit at 0.5 V (ff run by
  hand: plate 0.15-0.90 V, switch VGS of -0.15 V or less).
- **Binary bank not binary: overlap 0.17 at code 15 to 16.** Symptom: steps of 19-27 MHz inside
  each power of two but 59 MHz at 15 to 16, 54 MHz at 7 to 8 (bench as a scratch deck, tt, `overlap_min` 0.169).
  Cause: the plate-bias resistors were one per bit (m = 1), so their parasitic C made the LSB's off
  capacitance relatively larger and its step about 0.75 of its weight. Fix: every part of bit k,
  resistors included, is 2^k unit cells (m = 2^k): steps 22-36 MHz, overlap 0.61 (signoff tt).
- **Kvco halved across the window with the varactor gate on the tank.** Symptom: band 0 slopes
  306 MHz/V in the lower half and 152 MHz/V in the upper (scratch deck, tt). Cause: with the gate at the
  tank's 0.6 V and S/D on vtune, the C-V step sits near vtune = 0.3 V. Fix: the varactor gate is
  AC-coupled (67 fF) and biased at vbv = 0.87 vdd, which puts the step mid-window; size cut to
  7u x 0.5u: 102-148 MHz/V over all bands and both halves (signoff tt).
- **The bench printed meas results as figures.** Symptom: the signoff tt line listed t1, t2,
  vmax, vmin, icore beside the figures. Cause: `meas` in .control echoes `name = value`. Fix: every
  meas is redirected to /dev/null; only vco_post.py prints figures.
- **A `uic` start reads the frequency 1% high.** Symptom: band 16 at vdd/2, tt: 7.797 GHz over
  1.2-3 ns after `tran ... uic`, 7.775 at 3 ns, 7.736 at 10 ns, 7.717 GHz without uic (scratch deck, tt,
  a scratch folder). Cause: with uic the bias nodes start at 0 V; vm charges about 1 pF of off-state bank
  plates through the 20 uA ladder and the varactor gates sit behind 52 kohm, so the tank's
  capacitance drifts for tens of ns. Fix in this bench: `.ic` on tp/tn without uic (the operating
  point is solved with the kick held). Not fixed in the cell: benches that use uic with the
  oscillator (benches/ilfd.py) read it wrong by about three band steps.

## Injection-locked divider (ilfd_core, spice/ilfd.spice, bench ilfd)

- **Tail current 1.8 mA instead of 1 mA (tt, free-running deck).** The tail gate sat at 0.96 V, not
  at vb = 0.82 V. Cause: the enable pass device was an NMOS with its gate at vdd; it can't pass 0.82 V
  (VGS 0.38 V, under threshold), so the gate floated at whatever the start-up left on CC. Fix: a PMOS
  pass (MP) gated by enb; the tail now carries 0.96 mA DC at tt.
- **Lowest trim codes don't oscillate (tt, L = 3.3 nH, pair 8u, then 16u).** Code 15 decayed from
  its kick. Cause: the coil's Rp = (wL)^2/R falls as f^2 (its R is fixed at f0), the trim switches
  add loss at the high codes, and the pair's gm (4.9 mS at 0.5 mA for 24u) was short of 2/Rp. Fix:
  L = 4.5 nH and a wider pair (64u, 8 uA/um, higher gm/I).
- **Locked swing 0.78 V peak at code 0 (tt, L = 4.5 nH, no shunt, 0.5 V injection).** Free-running
  it was 0.47 V; injection through the tail raises the swing 1.6-2x, and the top code's Rp was twice
  the bottom's. Cause: Rp ~ f^2 across a 1.33:1 trim range. Fix: RF = 1.15 kohm across the tank; Rp
  then spans about 0.48-0.64 kohm, the locked swing 0.29-0.40 V at tt, and the lower Q widens the
  lock range.
- **Code 15 doesn't start at ss (pair 48u, unit switch 3u): amplitude 0.001 V.** Fix: pair 64u, unit
  switch 4u (lower switch loss at the high codes); code 15 then free-runs at 0.087 V at ss.
- **Lock edges read 0.3-0.5 % too wide (tt, chirp at 7.5 MHz/ns).** A 3x slower chirp gave an edge
  0.3 % closer. Cause: a chirp crosses the edge before the output slips (Adler's bottleneck; the
  overshoot grows as rate^(2/3)). Fix: every edge is chirped at two rates 3x apart and extrapolated to
  zero rate; a few direct runs 0.4 % either side of an edge check it.
- **Bench race (first full run, as a scratch deck).** All runs of a worker folder wrote `out.txt`, read after the
  folder was handed to the next run. Fix: each run writes its own file, removed once read.
- **A locked divider holds wider than it acquires (tt, real oscillator, 0.594 V at inj).** Trim 4
  held lock down to 7.43 GHz in a chirp, but from free-running it didn't lock at 7.47 GHz, 0.4 %
  inside that edge; the acquisition edge was at 7.488 GHz (scratch deck, direct runs of 80 ns). Cause:
  hysteresis of the injection-locked tank (the swing, and with it the injection, is larger once
  locked). At wake, and after each trim change in calibration, the divider must lock from
  free-running. Fix: the bench bisects every edge by direct runs from free-running and uses that
  range. The slow second chirp and its extrapolation were dropped.
- **Top-code swing over the 0.45 V aim at ff (0.51 V at 0.72 V of injection, scratch deck).** A lower RF
  (1.15 to 1.05 kohm) cut it by only 3 %: the locked swing is set mostly by the injected tail
  current, not by Rp. Left as it is (every device within 1.65 V, worst 1.58 V on an off trim
  switch). Reducing the injection (CC, or a cap at the tail gate) would cost lock range, which is
  plentiful (5.4 % least, ss), but it would also change the network the oscillator's dummy copies.
  Pending with the lead.

Figures (signoff sim signoff/radtank.toml ilfd, schematic, RT_NPROC=2): margin_pct 5.046 (tt),
3.335 (ss), 6.824 (ff); lock_pct_min 7.33 / 5.45 / 8.38; fr 3.361-4.468 (tt), 3.239-4.351 (ss),
3.492-4.585 GHz (ff).

## Divider chain below the ILFD (cml_latch, cml_div2, cml2cmos, tspc_div2, bench chain)

### Figures

Fit: `python3 -m model.fit --corner C --out tests/cases/params_C.json` (hand corners from the build/
netlists at commit 59f6791: leaves with wire loads and the cut fixed tank capacitance; 2 ngspice at
once on the shared machine): tt 176 CPU-s (105 s wall), ss 166 (99), ff 185 (110). `parts="loop"`
(the loop bench's fit, commit 87889f6, ss): 89 CPU-s, 58 s wall.

Model rows from those parameters (`model.bench.main(corner, pool, params=Params.load(...))` by hand,
commit 4f97a88 with the logic branch merged; coldstart_us through benches.logic.coldstart with
rtl/seed_table.svh made again by `python3 -m scripts.seeds` from the same three files; the model's
own part, cold start included, 49-53 CPU-s a corner):

| figure | tt | ss | ff |
|---|---|---|---|
| peaking_db (row: <= 1.5) | 1.691 | 0.970 | 3.474 |
| bandwidth_mhz_min / max (unity gain, bands x window) | 1.55 / 6.76 | 2.57 / 7.98 | 0.79 / 6.02 |
| loop_gain_min / max (x nominal, with the chosen codes) | 0.49 / 2.41 | 0.77 / 2.71 | 0.23 / 2.32 |
| relock_us (row: <= 1; restart 0.072 + settle) | 0.703 | 0.728 | 1.158 |
| relock: band, reference, held vctrl | 17, 242.19 MHz, 0.839 V | 21, 237.5 MHz, 0.809 V | 20, 237.5 MHz, 0.384 V |
| relock vctrl min / max (V, within pulses) | 0.321 / 1.185 | 0.254 / 1.108 | 0.029 / 0.918 |
| spur_dbc (stretch: <= -42) | -104.1 | -101.9 | -106.7 |
| coldstart_us (row: <= 40; 12 cases, all lock) | 31.26 | 35.42 | 33.94 |

Fitted values (tests/cases/params_*.json):

| parameter | tt | ss | ff |
|---|---|---|---|
| R (kOhm), C1 (pF), C2 (pF) | 9.407, 34.07, 0.992 | 10.55, 37.47, 1.086 | 8.393, 30.67, 0.898 |
| t_reset, t_latency, t_startup (ns) | 0.218, 0.875, 17.7 | 0.310, 1.017, 29.7 | 0.159, 0.779, 11.4 |
| hold leakage (nA) | 0.030 | 1.76 | 0.066 |
| ILFD edges at codes 0 / 9 (% of 2 f_free) | -6.38 +6.25 / -6.44 +7.36 | -5.22 +5.08 / -8.75 +3.07 | -7.96 +7.07 / -7.64 +8.24 |

An earlier set of fits (commit 074deda, ILFD edges at codes 0, 8, 15 only, fixed tank capacitance
before its cut) gave peaking 1.764 / 1.020 / 3.640 dB, relock 0.939 / 0.708 / 1.017 us and, at ss,
one cold start of 12 that did not lock (246.875 MHz, target at its band's middle: the wrong-seed
branch's run of codes that count right reached code 0, whose lower edge then lay 0.01 % below
32 fref, so it had no failing code below it and ended in `cal_fail`). With the edges at six codes
code 0's lower edge moves and every case locks; the branch's handling of a run that reaches code 0
or 15 is the logic's to check.

`signoff sim signoff/radtank.toml model --corner tt` (commit 86e8839, no coldstart in that tree)
gave the same figures as the hand run from the same fit in 2.91 CPU-minutes, 1.76 min wall;
`--corner ss` (commit fbf675f with benches.logic, seed table made by hand as above) in 3.33
CPU-minutes, 2.42 min wall.

`signoff sim signoff/radtank.toml loop --corner tt` (the loop bench, commit fbf675f): model_error_pct
4.62 % over run 1's whole settling response, vctrl 0.065-0.549 V in run 1 and 0.048-0.551 V in the
model within pulses (0.199-0.534 V at its fb edges); 7.03 CPU-minutes, 4.06 min wall.

### The circuit fault (lpf_wl_swapped)

tests/faults/lpf_wl_swapped.patch draws the filter's R1 with w and l swapped. On a scratch copy of
the tree at commit 86e8839 with the patch applied (`make netlists`, then `signoff sim
signoff/radtank.toml model --corner ss`): peaking_db 12.43 (clean 1.02), relock_us 1.882 (clean
0.708), bandwidth 1.00-1.97 MHz; 2.75 CPU-minutes, 1.71 min wall. The fault's entry fails
`spec:peaking`, which the clean tree meets at ss.

## Logic (rtl/)

The controller (rtl/radtank_ctrl.sv and its blocks) was designed against the logic bench
(`python3 -m benches.logic`: cocotb on Icarus 13, the RTL closed around the loop model's plant
`model.loop.Analog` at tests/cases/params_*.json). Before the model's plant existed, a development
stand-in plant of the same interface (a linear oscillator, an Adler-pulled divider, a first-order
pump), kept out of the repository, served; the first two notes were seen on it and the fix held on
the model afterwards.

- **The wrong-seed branch centred a run of free-running codes.** Symptom (stand-in plant, ss, 237.5
  MHz, seeds 2 codes off): the branch stopped on codes 9..11 reading 78, 77, 77 of 80, bounded by 82
  and 75, centred trim 10, and the search then jumped to band 9 on a wrong count; the cold start took
  46 us. Cause: on an 80-cycle window an unlocked code steps only about one count from its
  neighbour (a 1.3% trim step), so two or three free-running codes read within +-1 of each other
  and a locked run next to them bounds them. Fix: a run must be 4 codes or more (4 free-running codes
  span at least 2 counts, while a locked run spans the code's lock range, >= 5 codes on the fitted
  ILFD), and each bound must lie on its own side (the ILFD's frequency falls as the trim rises, so a
  locked run reads lower counts above it and higher below it; the sense comes from the seed
  generator). The branch also stops extending a side whose end code has left the run, so a seed at one
  edge of its run is not swept symmetrically. The same case then took 33.4 us.
- **A pulled code at a run's edge split the run.** Symptom (model plant, tt, 242.19 MHz, seeds 4 codes
  off): the branch read codes 2..9 as 81, 80, 80, 79, 80, 79, 80, 79 and never found a run: the scan
  took 81, 80, 80 as one run, broke at 79, and restarted at that code, so neither part was a bounded
  run of 4; after all 16 codes, cal_fail. Cause: a code just past its lock edge is pulled to within
  one count of the locked ones. Fix: when a run breaks, the last stretch of equal counts before the
  breaking code joins the new run if it lies within 1 of it; the case then locked in 38.8 us.
- **The first fb edge after the release was paired with no ref edge.** Symptom (model plant, tt,
  246.875 MHz, cold start): after the release vctrl fell to 0.01 V within 50 ns and the loop slipped
  cycles for 10 us without locking. Cause: div_rstb, pfd_rstb and cp_en rose on the same edge of clk;
  the PFD, enabled just after that ref edge, missed it, so the first fb edge (t_latency = 0.83 ns
  after the release in the model) drove DN until the next ref edge, 3.2 ns of down current. Fix:
  pfd_rstb and cp_en are registered on the falling edge of clk, half a clk (one ref period) before the
  edge that raises div_rstb, so the PFD pairs the release's ref edge with the first fb edge; the
  first error is then the chain's latency, which the analog top's retimed release is to bring within
  300 ps (Radtank architecture, section Logic). The same edge order turns the pump and PFD off before
  the chain at standby. The case then locked 2.9 us after the release.
- **The first lock window after a wake was no count.** Symptom (model plant, tt, standby after lock):
  the window that the standby cut, and the first one after the wake, were both no count (the second
  read 64 of 64 with its crossing marked stale). Cause: the cut window left the counter's
  acknowledge high, since fb2 stopped with the gate open; the next window opened on it. Fix: a
  window opens only once the acknowledge has fallen (or after the 15-cycle close wait).
- **A run at the end of the trim range was never bounded.** Symptom (model plant, ss, 246.875 MHz,
  the target at a band's middle, seeds as generated): at band 4 the codes 0..3 read 80, 80, 81, 80
  and code 4 read 79; the branch swept all 16 codes and raised cal_fail. Cause: at ss the top bands
  lock only at codes 0..4, so the run has no code below it. Fix: the end of the trim range bounds a
  run that reaches it (4 codes or more still rule out free-running codes); the case then locked in
  34.5 us. It stays in the logic bench as cold_ss_246.875_mid.
- **Seen, not changed: the seeds at ss sit near an edge of their runs.** The seed table centres each
  band's span over the three corners (tests/cases/params_*.json), and at ss the runs are 4 to 7 codes
  (6 to 11 at tt and ff), so at the top bands no trim code has both neighbours locked at ss: the
  neighbour check fails there and the wrong-seed branch runs even with the seeds as generated (ss,
  246.875 MHz: 34.5 us). The fitted ss divider is also not monotonic at the 7-to-8 carry of its trim
  (code 8 runs 2.1% faster than code 7), which the branch's side rule assumes it is; no case has met
  a run that ends there. Cold starts at ss through `benches.logic.coldstart` (12 cases, the model
  bench's set) gave 27.7 to 39.5 us, worst at 242.19 MHz with the seeds 2 codes off, where the branch
  runs twice (at band 16 and again at band 7, whose run the shift found at band 16 misses).
- **Bench, not design: the model's plant dropped reference edges.** Symptom: vctrl fell from 0.72 V to
  0.01 V every few microseconds in lock, at random. Cause: `Analog.advance(t_end)` with t_end on a
  reference edge (the bench's clk edges were exactly on even ref edges) marks an edge that lies within
  1 fs after t_end as passed without applying it; advancing in half clk periods to the ref edges
  lost 15% of them. Fix in the bench: clk rises 20 ps after its ref edge (the ref/2 divider's delay),
  so no advance ends on a ref edge. The model's handling is reported to its owner.
- **Bench, not design: a calibration that can't succeed.** A divider with zero-width lock ranges at
  0 Hz made the model's ILFD run at 0 Hz (div_fail, not cal_fail); the case now gives every code a
  zero-width lock range at its own free-running frequency, so every code runs free and counts wrong.

Plot: doc/relock_model_tt.png, `python3 -m model.plots --corner tt --out doc/relock_model_tt.png`
at commit b787d14 from tests/cases/params_tt.json (fit at 59f6791): the phase error and vctrl after
wake at tt's lowest-gain lock point for wake phases -300 .. +300 ps in 100 ps steps, 5 nA of droop.
