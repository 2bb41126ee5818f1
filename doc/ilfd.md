# Datasheet: injection-locked /2 (ilfd_core + coil, spice/ilfd.spice)

**Drawn.** ilfd_core is drawn in Magic (layout/ilfd_core.tcl; the Radtank datasheet's section "The
drawn divider core" has its layout, area and wiring). Every bench now simulates its extraction, with
each device's fingers as one instance (make pex). The fixed capacitors are 12.15 um (0.22 pF) a side.
CI-10 (commit b8ae147) gave the following at tt / ss / ff:

- margin_pct 4.066 / 2.359 / 3.662 % (bench ilfd; margin_cal_pct 4.591 / 2.893 / 3.997);
- free-running 3.474-4.692 / 3.366-4.607 / 3.591-4.768 GHz;
- least half lock range of a code 7.25 / 5.50 / 8.50 % of the input;
- the divider alone (bench ilfd_alone): 4.767 / 3.634 / 5.876 %.

With the divider's release (wrel) in the analog top, its CML flip-flop's clock pairs load op/on by
about 13 fF a side more. The ilfd bench models them as 13 fF capacitors (the first divider's 53 fF
scaled by clock-device width; not measured). CI-16 (commit 586be26) gave at tt / ss / ff:

- margin_pct 4.324 / 2.276 / 4.172 % (margin_cal_pct 4.854 / 2.875 / 4.172);
- free-running 3.448-4.631 / 3.343-4.550 / 3.564-4.704 GHz;
- least half lock range of a code 7.50 / 5.50 / 8.50 % of the input.

Everything below this paragraph is the schematic with estimated wire loads, as it stood before the
core was drawn.

Schematic with estimated wire loads (cap_cpara, Radtank architecture "Wire loads"). The figures
table is from `signoff sim signoff/radtank.toml ilfd --corner C` (tt at commit 0f55a2c, ss and ff
at f9fd34c: the same cells and bench but for a check threshold); lines marked "scratch deck" come from decks run outside the benches
while designing, some of them on the first cut.

**On the merged oscillator.** The figures table further down was made with the crossing fix's
oscillator alone. With the merged oscillator (flat-Kvco varactor and larger bank unit), CI-6
(`signoff run signoff/radtank.toml`, bench ilfd, commit 0c5a735) gives margin_pct 4.420 / 1.998 /
6.047 % at tt / ss / ff (margin_cal_pct 4.965 / 1.998 / 6.516, margin_kept_pct the same as
margin_pct), free-running 3.329-4.367 / 3.222-4.276 / 3.447-4.452 GHz, tp's least swing 0.588 /
0.494 / 0.655 V behind 25.4 / 41.7 / 19.0 ohm; and the divider alone (`signoff run
signoff/ilfd_core.toml`, bench ilfd_alone) 5.100 / 3.697 / 6.456 %. doc/ilfd_lock.png is from CI-6.

## Ports

| cell | ports |
|---|---|
| ilfd_core | `op on inj vb trim3 trim2 trim1 trim0 en vdd vss` |
| ilfd (spice/ilfd.spice) | same; ilfd_core + `coil_ct_pi l=4.5n f0=3.9g q=10 cox=40f`, centre tap at vdd |

- op, on: tank nodes at vdd DC (centre tap), about 0.25-0.49 V peak a side when locked; they drive the first CML divider's clock pairs directly (its load,
  with 12 fF of wire a side, moved every code 2-3 % down from the first cut).
- inj: the oscillator's tp. Inside, CC (MIM 6u x 6u) couples it to the tail gate.
- vb: the gate of the bias block's diode-connected sg13_lv_nmos w=1u l=0.13u at 100 uA (0.82 V at tt).
  The tail (10u) carries 0.96 mA DC at tt. No DC current flows out of vb.
- trim3..0: binary; code up lowers the free-running frequency (bit on = MIM in).
- en = 0: the PMOS pass opens the bias path and an NMOS grounds the tail gate. In a scratch deck at tt with
  0.6 V at inj, op/on then move 3 mV and the core draws about 30 uA.

## Circuit and sizes

- Pair M1/M2: sg13_lv_nmos 64u/0.13u (ng 32). At 8 uA/um, gm/I stays high, so the lowest code still
  starts at ss.
- Tail MT: 10u/0.13u (ng 5), 10 x the vb diode. CC: 6u x 6u (54 fF). RB: rppd 0.5u x 20u (10.3 kohm)
  from vb through the enable pass.
- RF: rppd 1u x 3.8u (1.05 kohm) across op/on. The coil's Rp = (wL)^2/R grows as f^2. RF flattens
  it, so the locked swing is about even over the codes, and the low Q (about 5) widens the lock range.
- Fixed MIM 14.2u x 14.2u a side (0.30 pF; 15u x 15u in the first cut, cut to re-centre the codes
  on the bands once the CML divider loaded op/on). Trim: 4.4u x 4.4u MIM (29 fF) x 1, 2, 4, 8 a side. Each bit has a
  differential NMOS switch of 4u x 2^bit and two 0.3u pull-downs.

## Figures (schematic, signoff sim)

Bench `ilfd`: the oscillator's bands from the shared sweep (bit fit, two check bands), the ILFD
injected through the tank's impedance at tp at the least swing, op/on on the first CML divider, vb and
vbn at the bias cell's operating point; lock ranges from free-running; the logic's calibration rule
at the worst gate phase.

| figure | tt | ss | ff | unit |
|---|---|---|---|---|
| margin_pct (divider_margin, least of the next two) | 4.638 | 2.358 | 6.175 | % of input |
| margin_cal_pct (trim chosen by the calibration rule, worst gate phase) | 5.179 | 2.358 | 6.585 | % |
| margin_kept_pct (band +-1, trim kept) | 4.638 | 2.358 | 6.175 | % |
| fr_lo_ghz (code 15, free-running) | 3.3290 | 3.2224 | 3.4466 | GHz |
| fr_hi_ghz (code 0, free-running) | 4.3668 | 4.2759 | 4.4517 | GHz |
| lock_pct_min (smaller side of any measured code, from 2 f_free) | 7.75 | 5.50 | 9.00 | % |
| swing_min_v (tp's least swing, the injection) | 0.5896 | 0.4972 | 0.6563 | V |
| rth_ohm (the tank's resistance at tp) | 25.75 | 41.42 | 19.10 | ohm |
| CPU / wall of the bench | 380 / 242 | 410 / 278 | 475 / 309 | s |

Bench `ilfd_alone` (signoff/ilfd_core.toml; the core alone at 0.4972 V behind 41.4 ohm, the least
swing over the corners, 7.60-7.90 GHz of input): margin_pct 5.100 at tt (commit 7462090, 184 s CPU);
its crossing runs are in the Radtank design notes, section "Circuits after the first loop".

Free-running range: the architecture's 3.54-4.25 GHz is not quite covered at ss (top 4.276 GHz,
bottom 3.222 GHz: covered) and the codes sit 1-3 % lower than the first cut; what the loop needs is
that every oscillator frequency lies inside some code's lock range, which holds with 5.75 % or more
of lock on each side. The step is 1.1-1.9 % from code 15 to code 0 (MIM share over a 1.33:1 range).

Lock ranges are measured from free-running, which is the narrower case (a locked divider holds up
to 0.85 % further on the low edge, first cut). Each edge is read to 0.25 % of the input, inward.

Current (first cut, free-running, ILFD only, with the bench's 100 uA vb diode): 1.14-1.18 mA. Locked at about
0.6 V of injection it is 1.4-1.7 mA, 1.7-2.0 mW, under the 3.5 mW budget.

Swing and device voltages (first cut, before the wire loads, the CML load and the smaller fixed MIM; scratch script: locked at 2 f_free, steady state; top 3 devices):

| case | op/on swing, peak a side | worst device |
|---|---|---|
| ff, 0.72 V inj, code 0 | 0.511 V (op max 1.707 V) | off trim switch S3: VGS = VGD = 1.58 V |
| ff, 0.72 V inj, code 8 | 0.471 V | S2 1.55 V |
| ff, 0.66 V inj, code 15 | 0.436 V | S3 1.38 V |
| ss, 0.55 V inj, code 0 / 15 | 0.392 / 0.266 V | S3 1.41 V / MT VGS 1.28 V |

Every |VGS|, |VGD| and |VDS| is within 1.65 V. The swing passes the "about 0.45 V" aim by up to
0.06 V at ff with the top codes. Free-running, the lowest codes swing little: 0.071 V at ss, code 15.

## How the bench works

Radtank divider bench (bench `ilfd`): the injection-locked /2 against the oscillator it divides.

```text
At the corner it is given, from fresh simulations only (no stored table):
  (a) the oscillator with its loop loads (benches/blocks.py, osc_sweep: bias cell, cml_buf into 60 fF a
      side, the ILFD on tp at trim 8) at vtune = 0.30 V, vdd/2 and vdd - 0.30 V (the pump window), for
      the bands 0, 1, 2, 4, 8, 16 (one bit each) and two check bands 15 and 31. The bank's bits add
      capacitance, and 1/f^2 is linear in the tank's capacitance, so every other band follows from the
      bit bands: 1/f(b)^2 = 1/f(0)^2 + sum over the bits k of b of (1/f(2^k)^2 - 1/f(0)^2), at each
      vtune. The check bands are measured and compared (osc_fit_err_pct; over 0.2 % is an error: a
      band's span then moves by at most that share of its frequency, and each margin with it).
      swing_min_v is the least single-ended tp swing over the measured points (band 31 among them);
  (b) the tank's source impedance at tp, for the injection (below): one more point, band 31 at vdd/2
      with 1 kohm through 10 pF from tp to vss; the swing falls from a0 to a1, and the resistive part
      of the tank's impedance at tp is R_th = 1 kohm * (a0/a1 - 1) (the oscillator's amplitude against
      an in-phase load, 19-40 ohm over the corners: the core is supply-limited);
  (c) the ILFD (spice/ilfd.spice) with its real loads and bias: op/on load the first CML divider
      (spice/cml_div2.spice, rstb high) and the ILFD's vb and the divider's vbn are the bias cell's,
      solved in one operating point at this corner and held by sources (the whole bias cell in every
      ILFD run doubled its cost). inj is driven through the tank's impedance at tp: a Thevenin source,
      the oscillator's sine at its least swing (swing_min_v; the sweep's swing already has the ILFD's
      load in it), behind R_th in parallel with L_th = L/4 and C_th tuned to the input frequency. Why:
      seen from tp alone, the differential tank (coil L = 1 nH, Cs a side) is Zd/4 + Zc/2; Zd/4 is a
      parallel R, L/4, 2 Cs resonant at the oscillator's frequency (where the oscillator always runs),
      its resistance the R_th of (b); Zc/2, the common-mode part (about 12 ohm of reactance), is left
      out. The ILFD's own input (54 fF into the tail gate, about 1 kohm at 7.8 GHz) then lowers inj by
      under 0.1 %;
  (d) each trim code's free-running frequency: codes 0, 1, 2, 4, 8 are run (12 ns, no injection), the
      others follow as in (a) (the trim bits add capacitance); code 15 is run as the check
      (ilfd_fit_err_pct; over 0.5 % is an error). The lock edges below are run at absolute input
      frequencies, so the fit only places their first guess and the relative figures
      (lock_pct_min, the codes table's lo% and hi%), not a margin;
  (e) each code's lock range from free-running (as at wake and after each trim change in
      calibration): direct runs of 16 ns at one input frequency from the kick, locked when the output's
      phase against half the input's stays within 0.2 cycle over the last 8 ns. Both edges of every
      code whose edge lies within 2 % of the bands' range is bracketed to 0.25 % of the input, and the
      inner (locked) end is kept, so the edge is never read wider than it is. The first edge on each
      side is found from 7.5 % in steps of 1 % and halved twice; each next code's edge is bracketed by
      0.25 % around the middle of its neighbour's last bracket (relative edges move by 0.1-0.4 %
      from code to code), and the bracket moved until it holds. Edges more than 2 %
      outside the bands' range (beyond the 0.4 % in which a slipping code may still count right) can't
      change a calibration: they are taken from the nearest measured code's relative edge and marked
      "est" in the codes table; an edge on which a margin rests is then measured (from the nearest
      measured code's relative edge, in steps of 0.25 %) and the calibration redone. (The earlier bench chirped every edge from lock and
      bisected it to 0.08 % with 30 ns runs; the comparison is in the Radtank design notes, section
      "Circuits after the first loop");
  (f) the logic's calibration rule (Radtank architecture, "Calibration at the chosen band"): with
      vctrl at vdd/2 (pre = 1) the trim is swept from seed-4 to seed+4 (all 16 when the run reaches
      an end of the sweep), W_c = 80 count cycles; a code counts right when it is locked, fails when
      its slip makes the count >= 2 off, and may do either (gate phase) when its slip is under 2
      counts. The slip outside lock follows Adler: beat = sqrt((f - fc)^2 - dF^2) (fc, dF the lock
      range's centre and half-width), count error = W_c * beat / f. Every pass/fail choice of those
      undecided codes is tried, and both centres of an even run; the worst margin is kept;
  (g) margins: for each band, min(f_lo - lock_lo, lock_hi - f_hi)/f * 100 of the chosen code over
      the band's span in the window; also the same code after a one-band correction (band +-1, trim
      kept; Radtank design review, second review, case 3).
Figures: margin_pct (least of the two cases), margin_cal_pct, margin_kept_pct, fr_lo_ghz, fr_hi_ghz
(free-running output range over codes), lock_pct_min (least of the two half lock ranges of any
measured code, from twice its free-running frequency, % of input), swing_min_v, rth_ohm,
osc_fit_err_pct, ilfd_fit_err_pct, edges_measured. Tables go to the run's folder: ilfd_bands.txt,
ilfd_codes.txt. Exits non-zero if any simulation fails or a figure can't be measured.
```

The tables `ilfd_bands.txt` and `ilfd_codes.txt` are plotted by `benches/ilfd_plot.py` (each band's span in the pump window against the lock range of the trim code the calibration rule picks for it, worst pick, at each corner run). The plot `doc/ilfd_lock.png` is still the first loop's (made before these changes).

### Bench ilfd_alone

Radtank divider core alone (bench `ilfd_alone` of signoff/ilfd_core.toml; Radtank architecture,
section "Layout").

```text
The injection-locked /2 (spice/ilfd.spice around the ilfd_core that signoff gives, the schematic until
the layout exists, then the extracted cell) with no oscillator:
  - injected through a source impedance equal to the oscillator tank's at tp, at the oscillator's least
    swing over the corners: a Thevenin source (benches/ilfd.py, thevenin) of SWING volts peak behind
    RTH in parallel with L/4 and C tuned to the input frequency. SWING and RTH are constants, from the
    `ilfd` bench of signoff/radtank.toml at ss, the corner of the least swing (swing_min_v, rth_ohm,
    as the bench's constants record);
  - loaded by the real first CML divider (spice/cml_div2.spice: two cml_latch leaves), its vbn and the
    ILFD's vb at the operating point of the real bias cell at this corner. signoff lists ilfd_core
    alone in this configuration, so the latch and bias leaves are read from build/cml_latch.spice and
    build/bias.spice (`make netlists`);
  - free-running frequencies and lock ranges from free-running as the `ilfd` bench measures them
    (trim bit fit, 16 ns direct runs, edges to 0.25 %, inner end kept), for every edge within 2 % of
    7.60 to 7.90 GHz;
  - at each input frequency from 7.60 to 7.90 GHz in steps of 50 MHz, the logic's calibration rule
    (worst gate phase: every pick it may make) chooses the trim; the margin there is
    min(f - lock_lo, lock_hi - f)/f * 100 of the chosen code.
Figures: margin_pct (least over the frequencies and picks), lock_pct_min, fr_lo_ghz, fr_hi_ghz,
ilfd_fit_err_pct, edges_measured. Table: ilfd_alone.txt in the run's folder. Exits non-zero if a
simulation fails, a leaf is missing or a margin rests on an estimated edge.
```
