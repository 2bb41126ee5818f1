# Datasheet: oscillator (vco_core + coil, spice/vco.spice) and output buffer (cml_buf)

Schematic with estimated wire loads (cap_cpara, Radtank architecture "Wire loads"). Every figure
below is from `signoff sim signoff/radtank.toml vco --corner C` at commit 0e75dc8 (bench
`benches/vco.sp` + `benches/vco_post.py`, 32 bands x 3 vtune points and two supply-pushing points;
CPU (user + system) 170 / 167 / 202 s at tt / ss / ff, about the same wall, one ngspice). Loads in
the bench: cml_buf into 60 fF a side on tp/tn, the real bias cell (vbn, vb), and on tp the real ILFD
(spice/ilfd.spice, trim 8), as in the shared oscillator sweep of the model, loop and ilfd benches.

**After the merge (the cell as committed).** The flat-Kvco varactor and the crossing fix's larger
bank unit (12.7 fF) were merged with the fixed tank MIM at 41 fF; the figures table further down is
from the varactor change alone (commit 0e75dc8). The merged cell in CI-6 (`signoff run
signoff/radtank.toml`, bench vco, commit 0c5a735):

| figure | tt | ss | ff | unit |
|---|---|---|---|---|
| fmin_ghz / fmax_ghz | 7.1858 / 8.3894 | 7.1220 / 8.4480 | 7.2124 / 8.2584 | GHz |
| overlap_min | 0.630 | 0.572 | 0.676 | of the wider band |
| kvco_min / kvco_max (half-window slopes) | 131.0 / 200.4 | 137.0 / 229.1 | 110.2 / 188.9 | MHz/V |
| step_mhz | 35.62 | 39.73 | 30.56 | MHz |
| centre_dev_max | 0.009 | 0.027 | 0.049 | of the span |
| swing_v | 0.588 | 0.496 | 0.655 | V |
| vco_power_mw / buf_power_mw | 5.42 / 4.65 | 3.97 / 3.15 | 7.30 / 5.66 | mW |
| buf_swing_vppd | 1.070 | 0.827 | 1.080 | Vppd |
| pushing_mhz_v | -722 | -577 | -921 | MHz/V |

## Ports

| cell | ports |
|---|---|
| vco_core | `tp tn vtune band4 band3 band2 band1 band0 en vdd vss` |
| vco (spice/vco.spice) | same, vco_core + `coil_pi l=1n f0=7.8g q=10 cox=50f` |
| cml_buf | `inp inn outp outn vbn en vdd vss` |

tp, tn are the tank nodes: the output buffer loads both, the ILFD's injection input loads tp. vtune is
the varactor control (the pump's vctrl), window 0.30 V to vdd - 0.30 V. Band code up lowers the frequency (bit on = cap in); Kvco > 0 (vtune up raises f); en = 0 stops
the core (tail switch open) and the buffer (tail gate and gate bias grounded).

## Figures

| figure | tt | ss | ff | unit |
|---|---|---|---|---|
| fmin_ghz (band 31 at 0.30 V) | 7.3170 | 7.2595 | 7.3326 | GHz |
| fmax_ghz (band 0 at vdd-0.30 V) | 8.2728 | 8.3114 | 8.1639 | GHz |
| overlap_min | 0.714 | 0.667 | 0.748 | of the wider band |
| kvco_min_mhz_v (half-window slopes) | 138.3 | 143.0 | 115.8 | MHz/V |
| kvco_max_mhz_v | 192.4 | 218.3 | 182.9 | MHz/V |
| step_mhz (mean, at vdd/2) | 27.63 | 30.89 | 23.64 | MHz |
| centre_dev_max (f(vdd/2) off its span's centre) | 0.007 | 0.026 | 0.049 | of the span |
| swing_v (least single-ended tp amplitude) | 0.596 | 0.512 | 0.660 | V |
| vco_power_mw (core with the dummy of the ILFD's tail network) | 5.36 | 3.92 | 7.25 | mW |
| buf_swing_vppd (least, over all bands, 60 fF a side) | 1.074 | 0.843 | 1.080 | Vppd |
| buf_power_mw (buffer alone) | 4.66 | 3.16 | 5.66 | mW |
| pushing_mhz_v (band 16, vdd/2, core supply +-2 %) | -733 | -587 | -941 | MHz/V |

Before the varactor was split into three groups (commit d2b1e1b, one group at 0.87 vdd, 66 fF tank
MIM): 7.3362-8.2681 GHz, overlap 0.612, Kvco 101.5-147.2 MHz/V (half-window slopes) at tt;
7.2707-8.2974 GHz, 0.548, 103.6-164.9 at ss; 7.3595-8.1675 GHz, 0.650, 84.3-127.0 at ff. The
half-window slopes hid the fall at the window's ends; the model's fit over 0..vdd showed it (Radtank
design notes, "Flat Kvco (vco_core varactor bias)").

The first loop's figures (before the wire loads, the real loads and the re-centring; the bench's
vbn diode then counted in the buffer's power) are in the Radtank design notes, section "Circuits
after the first loop".

Kvco over the window: the varactor is three groups with staggered gate bias (below), so Kvco has no
collapse at either end of the pump window. The half-window slopes above are 116-218 MHz/V over all
bands and corners; the model bench's fit over 0..vdd (Radtank design notes, "Flat Kvco (vco_core
varactor bias)") gives the Kvco at each point of the window and the loop gain that follows. Kvco over
the window still varies by about 1.6-1.8x in a band at one corner (model fits at commit 0e75dc8; the
top group's step peaks near 0.65-0.7 V), so the architecture's loop gain within 0.85-1.4x is not held
by any one pump code; peaking and relock are met in the model bench with code 3 in every band, and
the pump-code rule on fits of this oscillator at all three corners picks lower codes that peak
1.77 dB at ff (open; Radtank design notes, "Flat Kvco (vco_core varactor bias)"). From band 0 to band 31 Kvco falls by about 1.4x (f^3 and
the varactor's share).

Varactor voltages after the split into three groups (ff, scratch deck of the loaded oscillator, bands 0
and 31, vtune 0 and vdd, after 3 ns): the top group's gate sits at vdd, so at vtune = 0 its |VGS| =
|VGD| reaches 1.541 V (tp side) and 1.620 V (tn side), within 1.65 V by 30 mV; middle group 1.23 V,
low group 0.93 V; at vtune = vdd the largest is 1.17 V (low group).

Device voltages (first cut, before the wire loads and the dummy's change; ff, scratch deck, steady state after the kick, bands 0 and 31, vtune 0.30 and 0.96 V):
pair |VGD| up to 1.35 V, |VDS| up to 1.32 V, varactor |VGS| up to 1.07 V, bank switch VDS up to
0.78 V and off-state VGS at most -0.15 V, buffer |VGD| up to 0.98 V: all within 1.65 V. The .ic kick
of the bench overshoots beyond that in the first ns (a bench artefact; real start-up grows from noise).

## Design

- Complementary cross-coupled pair (NMOS 40u, PMOS 80u, l = 0.13u) with a 100u en switch as its
  tail: at 1.2 V a current-source tail leaves the pair in weak inversion (Radtank design notes, "Oscillator and output buffer"),
  so the pair sets the current and the swing is supply-limited.
- Coil 1 nH differential, Q = 10 at 7.8 GHz (R = 4.9 ohm), cox = 50 fF.
- Varactors: sg13_lv_nmos rfmode=1, l = 0.5u, S/D on vtune, in three groups a side, each gate
  AC-coupled through a MIM of about twice its C and biased through 52 kohm: 6u at vdd (C-V step near
  vtune 0.7 V), 3u at vbm = 0.75 vdd (near 0.45 V), 4u at vbl = 0.50 vdd (near 0.2 V); the taps come
  from one rppd ladder (20 uA, 116 um) that also gives vm = 0.41 vdd. The steps overlap into a Kvco
  without a collapse over the window, and the low group keeps Kvco near 50 MHz/V down to vtune 0.05 V.
- Bank: 5 binary bits of unit cells (2 x 10.5 fF MIM, a 4u switch across the two plates, two 52 kohm
  plate-bias rppd); bit k = 2^k cells (m = 2^k on every part, so the weights stay binary). Off
  plates sit at vm = 0.5 V from the bit inverter (run from vm), on plates at 0 V.
- 56 fF MIM across the tank sets the top band (cut from 82 fF when the wire loads and the real ILFD
  moved the bands 1-2 % down, and from 66 fF for the three varactor groups' fixed capacitance).
- On tn, a dummy of the ILFD's injection input and tail network (CC, RB, the enable pass, the tail,
  its drain on a diode standing for the ILFD pair's sources, a local copy of vb): tp and tn carry
  the same load. It draws about 1 mA.
- cml_buf: AC-coupled (150 fF) NMOS pair 20u at 0.86 V gate bias, 110 ohm rppd loads, tail k = 40
  (80u/0.5u, 4 mA) from vbn.

## How the bench works

The deck benches/vco.sp runs  from a short transient each; the table goes to vco_table.txt in the run's folder and benches/vco_post.py makes the figures from it. Then the supply pushing: band 16 at vtune = vdd/2 with the core's supply at vdd +-2% (push.txt). Schematic; signoff supplies models, .temp and {vdd}.

Figures of the Radtank oscillator bench (benches/vco.sp) from the table it writes.

The deck writes vco_table.txt in the run's folder ($SIGNOFF_DIR): one row for each band 0..31 at
vtune = 0.30 V, vdd/2 and vdd - 0.30 V, with the frequency, the single-ended tp amplitude and the
core's supply current, the output buffer's differential peak-to-peak swing into 60 fF a side and
its supply current; and push.txt: band 16 at vtune = vdd/2 with the core's supply at vdd x 0.98 and
x 1.02. The post script (benches/vco_post.py) checks that every point oscillated, leaves the table as vco_table.csv beside it
and prints:

```text
  fmin_ghz        lowest band's lowest frequency over the window
  fmax_ghz        highest band's highest frequency over the window
  overlap_min     least, over adjacent band pairs, of the intersection of their spans over the
                  window divided by the wider band's width
  kvco_min_mhz_v  least and largest Kvco over all bands, from the two half-window slopes
  kvco_max_mhz_v  (0.30 V to vdd/2, and vdd/2 to vdd - 0.30 V)
  step_mhz        mean band step at vdd/2
  centre_dev_max  largest |f(vdd/2) - span centre| over the span, over all bands
  swing_v         least single-ended tp amplitude
  vco_power_mw    core alone, mean over all points
  buf_swing_vppd  least differential peak-to-peak swing at the buffer's output (60 fF a side)
  buf_power_mw    output buffer, mean over all points (the bias cell is on the loads' supply)
  pushing_mhz_v   supply pushing: frequency change per volt of the core's supply, band 16, vdd/2
```

Usage: python3 benches/vco_post.py [RUN_DIR]   (default $SIGNOFF_DIR). Exits non-zero on any missing
or failed point, so that no stale figure is printed.

## Known limits

- Start-up with `uic`: the bias nodes (vm behind about 1 pF of off plates, the varactor gates behind
  52 kohm) start at 0 and settle over more than 10 ns; at tt, band 16, vdd/2, f read over 1.2-3 ns
  after a uic start is 7.797 GHz against 7.717 GHz settled (1%). Benches should start with `.ic`
  without `uic` (the operating point then sets the bias nodes), as benches/vco.sp does.
- Schematic with estimated wire loads; the coil's cox is a guess for a 1 nH octagon.
- Supply pushing is large (-587 to -941 MHz/V): the pair's and varactors' bias move with vdd (the
  varactor gates sit at vdd, 0.75 vdd and 0.50 vdd). Supply noise on the core goes straight into phase; a regulated or filtered core supply
  is not in this design.
- The dummy's local vb (an rppd-fed diode) tracks the bias cell's vb only roughly: its tail carries
  0.77 mA at ss and 1.29 mA at ff against the ILFD tail's 1.08 and 1.01 mA.
- Phase noise not yet simulated.
