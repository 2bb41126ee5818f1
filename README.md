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

RESULTS_TABLE

## Tools

The project needs the machine's sign-off command, `signoff` (read `signoff help`), with ngspice,
xschem and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` is the project's sign-off; its last
line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands on the pending list `signoff/pending`; SIGNOFF FAIL fails CI.

## Commands

- Main job, the typical loop on transistors with its lock transient and tuning curves plotted
  (`docs/lock_tt.png`, `docs/tuning_tt.png`): `make loop`
- Tests, CI's check (builds every netlist from its schematic, runs `signoff run` whole on each
  configuration in `signoff/`, then prints `signoff/pending`): `make check`

CI (`.ci/run`) installs what the project uses and runs `make check`.

## Open items

`signoff/pending` lists every row of the Radtank specification not yet met, with its best figure or
the reason it isn't built, and the parts not built yet: the logic, the model, the layout and its
configuration, and the four faults. The review table is `docs/review.md`; design failures and their
fixes are in `docs/design-notes.md`; bench run times in `docs/ci-times.md`.
