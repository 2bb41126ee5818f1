# Radtank

Radtank is a 7.8 GHz integer-N transmit clock for a 15.6 Gb/s half-rate serial-link transmitter, on
IHP SG13G2 at 1.2 V ±5% from -40 to 125 °C. A 237.5–246.875 MHz reference is multiplied by N = 32 in a
third-order type-II loop of 3 MHz bandwidth: a tri-state PFD, a replica-biased charge pump, a passive
filter, an LC oscillator with a 5-bit capacitor bank, and a divider chain whose first stage is an
injection-locked ÷2 with a 4-bit trim. The output is 7.60–7.90 GHz differential through a CML buffer
into the serializer's clock input. The control logic (band search, divider calibration, lock,
standby, registers) and the loop model are planned, not built yet (see "Open items").

This is the first cut: every analog block is transistors, and the loop locks on transistors at the
typical corner. Nothing is signed off.

## Block diagram

```
 ref ─► refbuf ─► pfd ══up/dn══► cp ──vctrl──┬── lpf (R 9.4 k, C1 34 p, C2 0.97 p)
 50 Ω    │         ▲ ▲ rstb                   ├── vwin ─► vlo, vhi
         │         │ │                        ▼
         │         │ │               vco_core + coil (7.3–8.25 GHz, 32 bands) ─► cml_buf ─► outp/outn
         │         │ │                        │ tp drives the ILFD's tail
         │         │ fb ◄ tspc ÷2 ◄ tspc ÷2 ◄ cml2cmos ◄ cml ÷2 ◄ cml ÷2 ◄ ilfd_core + coil (÷2, trim)
         │         │      └─► tspc ÷2 ─► fb2 (to the logic's counter)
         └─► tspc ÷2 ─► clk = ref/2 (the logic's clock)
      bias ─► vbn (CML tails), vb (ILFD tail), ibias (pump)
```

Leaf cells are xschem schematics in `xschem/`, one a file; the levels above are SPICE in `spice/`
(`coils.spice`, `vco.spice`, `ilfd.spice`, `cml_div2.spice`, `divider.spice`, `radtank.spice`).
Benches are in `benches/`; the sign-off configuration is `signoff/radtank.toml`, which includes the
locked limits `signoff/radtank.limits.toml`.

## Results

Every figure below is from the CI runs of the whole loop: `.ci/run` on a clean clone, which runs
`signoff run signoff/radtank.toml` (schematic netlists, no layout; verdict SIGNOFF OPEN), at commits
d713913 and 472cb3e, which gave the same figures. Bench and
corner are named in each row; "met" is against the Radtank specification's limit.

| row | limit | tt | ss | ff | bench | state |
|---|---|---|---|---|---|---|
| range_low (lowest band, lowest f) | ≤ 7.60 GHz | 7.2988 | 7.2322 | 7.3233 | vco | met |
| range_high (highest band, highest f) | ≥ 7.90 GHz | 8.2431 | 8.2739 | 8.1415 | vco | met |
| band_overlap | ≥ 0.333 | 0.607 | 0.544 | 0.648 | vco | met |
| divider_margin (worst gate phase, and trim kept after a one-band correction) | ≥ 1 % | 4.806 | 2.708 | 6.294 | ilfd | met |
| static_phase_error, 6 mismatch samples | ≤ 30 ps | 5.6–12.0 | 5.0–12.1 | 4.9–13.3 | pfdcp | met |
| loop_lock (peak-to-peak, last 20 cycles) | ≤ 10 ps | 4.43 | 4.49 | 28.99 | loop | met at tt (project row loop_lock_typical) and ss; pending at ff |
| loop_offset (mean, last 20 cycles) | ≤ 30 ps | -3.10 | -6.34 | 47.78 | loop | met at tt (loop_offset_typical) and ss; pending at ff |
| power, whole transistor loop, CML output into 60 fF a side | ≤ 40 mW | 16.58 | (13.35) | (19.70) | loop | met (judged at tt) |
| peaking, jitter, relock, cold start, model agreement | | | | | model | not built |
| logic, reset, flow rows | | | | | logic, reset, flow | not built |

The transistor loop at tt, from its presets (band 15, vctrl 0.6724 V, trim 5, all from block runs
at tt): first measured phase error -448 ps, settled to within 10 ps in 294 ns; the bench took 23.3 and
33.7 minutes in the two runs (the Radtank CI times). Oscillator at tt: Kvco 102–148 MHz/V over bands, 28.1 MHz mean band step,
0.596 V least swing a side, 1.08 Vppd least at the buffer's output. Pump, nominal code, 6 mismatch samples at tt: 660–706 µA at the low end of the window and 720–781 µA at the high end (gain in lock, mean of up and down); hold leakage 0.03 nA.

![Tuning curves at tt](doc/tuning_tt.png)
![Lock transient at tt](doc/lock_tt.png)

## Tools

The project needs the machine's sign-off command, `signoff` (read `signoff help`), with ngspice,
xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` is the project's sign-off; its last
line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list `signoff/pending`; SIGNOFF FAIL fails CI.

## Commands

- Main job, the typical loop on transistors with its lock transient and tuning curves plotted
  (`doc/lock_tt.png`, `doc/tuning_tt.png`): `make loop`
- Tests, CI's check (builds every netlist from its schematic, runs `signoff run` whole on each
  configuration in `signoff/`, then prints `signoff/pending`): `make check`

CI (`.ci/run`) installs what the project uses and runs `make check`.

## Open items

`signoff/pending` lists every row of the Radtank specification not yet met, with its best figure or
the reason it isn't built, and the parts not built yet: the logic, the model, the layout and its
configuration, and the four faults. The Radtank review table names the test or run that covers each
design-review finding and its state; the Radtank design notes keep each design failure with its
cause and fix; the Radtank CI times give each bench's run time. All three are in doc/, with the
block datasheets of the oscillator and the divider.
