# Radtank tests

The tests are the benches in benches/, run by `signoff run` on each configuration in signoff/
(`make check`).

- tests/cases/: test inputs the project writes itself: the logic bench's cases (logic_cases.json),
  the gate-phase review cases that `python3 -m benches.logic review` runs by hand, outside CI
  (review_gate.json, written by `python3 -m scripts.review_gate`; Radtank design review, DR-O2 and
  DR-L2),
  and the fitted parameters of tt, ss and ff (params_*.json, written by the fit, now
  `python3 -m benches.fit`, each
  naming the command and commit in its `notes`) from which the seed table is generated and on which
  the logic bench runs.
- tests/logic/: the cocotb tests and harness of the logic bench, and the reset test's bench.
- tests/faults/: the deliberate test bugs, as patches that a [[fault]] entry applies to a copy:
  cal_run_edge (logic), vco_bank_bit3_short (oscillator bank, vco bench), lpf_wl_swapped (loop filter,
  model bench). The layout fault waits for the layout.
- tests/fixtures/: files taken from elsewhere. None yet.
