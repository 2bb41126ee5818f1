# Datasheet: injection-locked /2 (ilfd_core + coil, spice/ilfd.spice)

First cut, schematic only. The figures table is from `signoff run signoff/radtank.toml` (the first
CI run of the whole loop, bench `ilfd` at each corner, 14 minutes a corner with the machine shared);
lines marked "scratch deck" come from decks run outside the benches while designing.

## Ports

| cell | ports |
|---|---|
| ilfd_core | `op on inj vb trim3 trim2 trim1 trim0 en vdd vss` |
| ilfd (spice/ilfd.spice) | same; ilfd_core + `coil_ct_pi l=4.5n f0=3.9g q=10 cox=40f`, centre tap at vdd |

- op, on: tank nodes at vdd DC; they drive the first CML latch's clock pair directly.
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
- Fixed MIM 15u x 15u a side. Trim: 4.4u x 4.4u MIM (29 fF) x 1, 2, 4, 8 a side. Each bit has a
  differential NMOS switch of 4u x 2^bit and two 0.3u pull-downs.

## Figures (schematic, signoff run)

| figure | tt | ss | ff | unit |
|---|---|---|---|---|
| margin_pct (divider_margin, least of the next two) | 4.806 | 2.708 | 6.294 | % of input |
| margin_cal_pct (trim chosen by the calibration rule, worst gate phase) | 5.215 | 3.150 | 6.663 | % |
| margin_kept_pct (band +-1, trim kept) | 4.806 | 2.708 | 6.294 | % |
| fr_lo_ghz (code 15, free-running) | 3.3609 | 3.2385 | 3.4917 | GHz |
| fr_hi_ghz (code 0, free-running) | 4.468 | 4.3505 | 4.5846 | GHz |
| lock_pct_min (smaller side of any code, from 2 f_free) | 7.327 | 5.566 | 8.379 | % |
| swing_min_v (tp's least swing, used as the injection) | 0.597 | 0.512 | 0.661 | V |

Free-running range: 3.54-4.25 GHz is covered at every corner. The step is 1.1-1.9 % from code 15 to
code 0 (MIM share over a 1.33:1 range).

Lock ranges are measured from free-running, which is the narrower case. A locked divider holds up to
0.85 % further on the low edge. Lock edges wider than +-10 % are read as 10 % (the chirp's span);
that happens at ff.

Current (free-running, ILFD only, with the bench's 100 uA vb diode): 1.14-1.18 mA. Locked at about
0.6 V of injection it is 1.4-1.7 mA, 1.7-2.0 mW, under the 3.5 mW budget.

Swing and device voltages (scratch script: locked at 2 f_free, steady state; top 3 devices):

| case | op/on swing, peak a side | worst device |
|---|---|---|
| ff, 0.72 V inj, code 0 | 0.511 V (op max 1.707 V) | off trim switch S3: VGS = VGD = 1.58 V |
| ff, 0.72 V inj, code 8 | 0.471 V | S2 1.55 V |
| ff, 0.66 V inj, code 15 | 0.436 V | S3 1.38 V |
| ss, 0.55 V inj, code 0 / 15 | 0.392 / 0.266 V | S3 1.41 V / MT VGS 1.28 V |

Every |VGS|, |VGD| and |VDS| is within 1.65 V. The swing passes the "about 0.45 V" aim by up to
0.06 V at ff with the top codes. Free-running, the lowest codes swing little: 0.071 V at ss, code 15.

## How the bench works

See the docstring of `benches/ilfd.py`:

1. The oscillator (spice/vco.spice, cml_buf into 60 fF, the ILFD on tp) runs at 32 bands x 3
   vtune points.
2. ILFD free-running per code.
3. Lock edges: a fast chirp from the locked centre finds each edge roughly; direct runs from
   free-running then bisect it.
4. The calibration rule with Adler's slip outside lock, W_c = 80; undecided codes are taken both ways
   and the worst is kept.
5. Tables `ilfd_bands.txt` and `ilfd_codes.txt` go to the run folder. `benches/ilfd_plot.py` plots them:
   `docs/ilfd_lock.png` plots tt and ff. The tt tables come from a run in a scratch deck (`RT_CORNER=tt python3
   benches/ilfd.py`) that gave the same figures as the signoff run; the ff tables come from the signoff run.
