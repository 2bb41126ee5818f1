# Datasheet: oscillator (vco_core + coil, spice/vco.spice) and output buffer (cml_buf)

First cut, schematic only. Every figure below is from `signoff sim signoff/radtank.toml vco --corner C`
(bench `benches/vco.sp` + `benches/vco_post.py`, 32 bands x 3 vtune points, about 95 s a corner).
Loads in the bench: cml_buf into 60 fF a side on tp/tn (vbn from an ideal 100 uA into a 2u/0.5u
diode, standing in for the bias cell), and on tp a stand-in of the ILFD's injection input (MIM 6u x 6u
into a 10u/0.13u gate biased at 0.5 V through 5 kohm).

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
| fmin_ghz (band 31 at 0.30 V) | 7.2988 | 7.2322 | 7.3233 | GHz |
| fmax_ghz (band 0 at vdd-0.30 V) | 8.2431 | 8.2739 | 8.1415 | GHz |
| overlap_min | 0.607 | 0.544 | 0.648 | of the wider band |
| kvco_min_mhz_v (half-window slopes) | 101.7 | 103.9 | 84.1 | MHz/V |
| kvco_max_mhz_v | 148.0 | 166.2 | 128.4 | MHz/V |
| step_mhz (mean, at vdd/2) | 28.13 | 31.36 | 24.13 | MHz |
| centre_dev_max (f(vdd/2) off its span's centre) | 0.022 | 0.042 | 0.041 | of the span |
| swing_v (least single-ended tp amplitude) | 0.596 | 0.512 | 0.660 | V |
| vco_power_mw (core) | 3.27 | 2.51 | 4.39 | mW |
| buf_swing_vppd (least, 7.3-8.25 GHz, 60 fF a side) | 1.080 | 0.825 | 1.129 | Vppd |
| buf_power_mw (with the bench's 100 uA vbn diode) | 4.79 | 3.19 | 6.02 | mW |

In-band Kvco: the two half-window slopes of a band differ by at most 1.19x (ss, ff tables); from
band 0 to band 31 Kvco falls by about 1.5x (f^3 and the varactor's share), which the per-band pump
code is meant to take up.

Device voltages (ff, scratch deck, steady state after the kick, bands 0 and 31, vtune 0.30 and 0.96 V):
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
- Bank: 5 binary bits of unit cells (2 x 10.5 fF MIM, a 4u switch across the two plates, two 52 kohm
  plate-bias rppd); bit k = 2^k cells (m = 2^k on every part, so the weights stay binary). Off
  plates sit at vm = 0.5 V from the bit inverter (run from vm), on plates at 0 V.
- 82 fF MIM across the tank sets the top band; the dummy of the ILFD input sits on tn.
- cml_buf: AC-coupled (150 fF) NMOS pair 20u at 0.86 V gate bias, 110 ohm rppd loads, tail k = 40
  (80u/0.5u, 4 mA) from vbn.

## Known limits

- Start-up with `uic`: the bias nodes (vm behind about 1 pF of off plates, the varactor gates behind
  52 kohm) start at 0 and settle over more than 10 ns; at tt, band 16, vdd/2, f read over 1.2-3 ns
  after a uic start is 7.797 GHz against 7.717 GHz settled (1%). Benches should start with `.ic`
  without `uic` (the operating point then sets the bias nodes), as benches/vco.sp does.
- Schematic only: no wire loads (cap_cpara) yet; the coil's cox is a guess for a 1 nH octagon.
- Phase noise not yet simulated.
