# Datasheet: oscillator (vco_core + coil, spice/vco.spice) and output buffer (cml_buf)

Schematic with estimated wire loads (cap_cpara, Radtank architecture "Wire loads"). Every figure
below is from `signoff sim signoff/radtank.toml vco --corner C` at commit a0f8b54 (bench
`benches/vco.sp` + `benches/vco_post.py`, 32 bands x 3 vtune points and two supply-pushing points,
154-162 s CPU and wall a corner). Loads in the bench: cml_buf into 60 fF a side on tp/tn, the real
bias cell (vbn, vb), and on tp the real ILFD (spice/ilfd.spice, trim 8), as in the shared
oscillator sweep of the model, loop and ilfd benches.

## Ports

| cell | ports |
|---|---|
| vco_core | `tp tn vtune band4 band3 band2 band1 band0 en vdd vss` |
| vco (spice/vco.spice) | same, vco_core + `coil_pi l=1n f0=7.8g q=10 cox=50f` |
| cml_buf | `inp inn outp outn vbn en vdd vss` |

Band code up lowers the frequency (bit on = cap in); Kvco > 0 (vtune up raises f); en = 0 stops
the core (tail switch open) and the buffer (tail gate and gate bias grounded).

## Figures

| figure | tt | ss | ff | unit |
|---|---|---|---|---|
| fmin_ghz (band 31 at 0.30 V) | 7.1951 | 7.1230 | 7.2302 | GHz |
| fmax_ghz (band 0 at vdd-0.30 V) | 8.3703 | 8.4175 | 8.2500 | GHz |
| overlap_min | 0.497 | 0.418 | 0.549 | of the wider band |
| kvco_min_mhz_v (half-window slopes) | 96.8 | 99.8 | 79.5 | MHz/V |
| kvco_max_mhz_v | 152.8 | 171.8 | 130.9 | MHz/V |
| step_mhz (mean, at vdd/2) | 35.60 | 39.53 | 30.66 | MHz |
| centre_dev_max (f(vdd/2) off its span's centre) | 0.023 | 0.043 | 0.045 | of the span |
| swing_v (least single-ended tp amplitude) | 0.590 | 0.499 | 0.656 | V |
| vco_power_mw (core with the dummy of the ILFD's tail network) | 5.39 | 3.95 | 7.27 | mW |
| buf_swing_vppd (least, over all bands, 60 fF a side) | 1.071 | 0.830 | 1.080 | Vppd |
| buf_power_mw (buffer alone) | 4.65 | 3.15 | 5.66 | mW |
| pushing_mhz_v (band 16, vdd/2, core supply +-2 %) | -683 | -540 | -901 | MHz/V |

At the crossings where the MIM moves against the transistors (Radtank design notes, "Crossings"):
7.5347-8.673 GHz (ss, res/cap bcs) and 6.8615-8.033 GHz (ff, res/cap wcs); the bank unit was
widened for them, which put the range at 7.20-8.37 GHz at tt (the architecture's plan: 7.30-8.25)
and the least overlap at tt at 0.497, just under the plan's 0.5 design target (row: 1/3).

The first loop's figures (before the wire loads, the real loads and the re-centring; the bench's
vbn diode then counted in the buffer's power) are in the Radtank design notes, section "Circuits
after the first loop".

In-band Kvco: the two half-window slopes of a band differ by at most 1.19x (ss, ff tables); from
band 0 to band 31 Kvco falls by about 1.5x (f^3 and the varactor's share), which the per-band pump
code is meant to take up.

Device voltages (first cut, before the wire loads and the dummy's change; ff, scratch deck, steady state after the kick, bands 0 and 31, vtune 0.30 and 0.96 V):
pair |VGD| up to 1.35 V, |VDS| up to 1.32 V, varactor |VGS| up to 1.07 V, bank switch VDS up to
0.78 V and off-state VGS at most -0.15 V, buffer |VGD| up to 0.98 V: all within 1.65 V. The .ic kick
of the bench overshoots beyond that in the first ns (a bench artefact; real start-up grows from noise).

## Design

- Complementary cross-coupled pair (NMOS 40u, PMOS 80u, l = 0.13u) with a 100u en switch as its
  tail: at 1.2 V a current-source tail leaves the pair in weak inversion (Radtank design notes, "Oscillator and output buffer"),
  so the pair sets the current and the swing is supply-limited.
- Coil 1 nH differential, Q = 10 at 7.8 GHz (R = 4.9 ohm), cox = 50 fF.
- Varactors: sg13_lv_nmos rfmode=1, 7u x 0.5u, S/D on vtune, gate AC-coupled through 67 fF and
  biased at vbv = 0.87 vdd (rppd ladder, 20 uA), which centres the C-V step in the pump window.
- Bank: 5 binary bits of unit cells (2 x 12.7 fF MIM, 2.9u x 2.9u; 10.5 fF in the first cut, a 4u switch across the two plates, two 52 kohm
  plate-bias rppd); bit k = 2^k cells (m = 2^k on every part, so the weights stay binary). Off
  plates sit at vm = 0.5 V from the bit inverter (run from vm), on plates at 0 V.
- 51 fF MIM across the tank sets the top band (82 fF in the first cut; cut when the wire loads and
  the real ILFD moved the bands down, and again when the bank unit grew).
- On tn, a dummy of the ILFD's injection input and tail network (CC, RB, the enable pass, the tail,
  its drain on a diode standing for the ILFD pair's sources, a local copy of vb): tp and tn carry
  the same load. It draws about 1 mA.
- cml_buf: AC-coupled (150 fF) NMOS pair 20u at 0.86 V gate bias, 110 ohm rppd loads, tail k = 40
  (80u/0.5u, 4 mA) from vbn.

## Known limits

- Start-up with `uic`: the bias nodes (vm behind about 1 pF of off plates, the varactor gates behind
  52 kohm) start at 0 and settle over more than 10 ns; at tt, band 16, vdd/2, f read over 1.2-3 ns
  after a uic start is 7.797 GHz against 7.717 GHz settled (1%). Benches should start with `.ic`
  without `uic` (the operating point then sets the bias nodes), as benches/vco.sp does.
- Schematic with estimated wire loads; the coil's cox is a guess for a 1 nH octagon.
- Supply pushing is large (-550 to -921 MHz/V): the pair's and varactors' bias move with vdd (vbv is
  0.87 vdd). Supply noise on the core goes straight into phase; a regulated or filtered core supply
  is not in this design.
- The dummy's local vb (an rppd-fed diode) tracks the bias cell's vb only roughly: its tail carries
  0.77 mA at ss and 1.29 mA at ff against the ILFD tail's 1.08 and 1.01 mA.
- Phase noise not yet simulated.
