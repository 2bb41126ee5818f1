# Radtank tests

The tests are the benches in benches/, run by `signoff run signoff/radtank.toml` (`make check`).

- tests/cases/: test inputs the project writes itself (the logic's cases, from DR-B1 on). None yet.
- tests/fixtures/: files taken from elsewhere. None yet.
- tests/faults/: the deliberate test bugs, as patches that a fault entry applies to a copy. None yet.
  The four faults of the Radtank specification stand in `signoff/pending` until their parts exist.
