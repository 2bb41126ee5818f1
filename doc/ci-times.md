# Radtank CI times

The CI run of this issue's final state, CI-6: `.ci/run` on a clean clone of commit 0c5a735 with an
empty HOME and a copy of shared/ beside it, under `/usr/bin/time -v`, on this 8-core machine, with
signoff running the benches side by side. Each bench's wall time is read from its run folder's file
times (first file written to last); CPU (user + system) is the bench's own record where it keeps one
(the loop benches write it to loop_run.txt and full_run.txt), and otherwise the figure of a
`signoff sim` of the same bench at that corner on the same cells, named in the table. The whole
run's CPU and wall come from `/usr/bin/time`.

| whole `.ci/run` | CPU (user + system) | wall |
|---|---|---|
| CI-6 (commit 0c5a735) | 151.6 CPU-minutes (9026.9 s user + 67.1 s system): over the 150 | 43.6 min (ilfd_core 196 s, radtank 2410 s) |
| CI-7 (commit f9c70cf: run 1 cut from 0.6 to 0.5 µs, loop_full from 0.42 to 0.34 µs) | 145.1 CPU-minutes (8643.5 s user + 64.0 s system), within the 150 | 37.9 min |

| bench | runs | wall a run (tt / ss / ff) | CPU a run | budget (Radtank architecture, CPU-minutes) |
|---|---|---|---|---|
| vco | 3 corners | 5.3 / 4.9 / 5.0 min | 3.4 / 3.3 / 3.5 min (`signoff sim` at 58333e9, same cells) | 3 a corner: over by about 0.4 |
| ilfd | 3 corners, 2 ngspice at once | 5.8 / 5.9 / 6.2 min | 6.3 / 6.8 / 7.9 min (`signoff sim` at the circuits branch's last cells) | 5 a corner: over by 1.3 to 2.9 |
| pfdcp | 18 (6 mismatch samples a corner) | 0.6 to 1.2 min a sample | about 0.5 to 1.2 min a sample (one ngspice; wall with the machine shared) | 20 in all: about 15 |
| model | 3 corners | 4.0 / 4.2 / 3.8 min | 4.2 (tt, helper run) / 5.4 (ff, `signoff sim` at 557f292) min | 5 a corner: ff over by 0.4 |
| loop | 3 corners | 5.65 / 5.52 / 5.51 min (CI-6); 6.49 / 6.32 / 6.22 (CI-7) | 6.95 / 7.15 / 6.83 min (CI-6, recorded); 7.62 / 7.65 / 7.62 (CI-7, recorded, with run 1 shorter but four oscillator runs at the crossings sharing the machine for 7 minutes of it) | 7 a corner: over by up to 0.65 |
| loop_full | tt | 27.61 min (CI-6, 0.42 µs); 23.18 (CI-7, 0.34 µs) | 27.21 (CI-6); 22.91 (CI-7), recorded | 27: within in CI-7 |
| logic | no corner | 3.4 min | 2.9 min (`signoff sim` at 0c5a735's cases) | 12 with reset and flow |
| reset | no corner | under 1 s | under 1 s | (in the 12 above) |
| ilfd_alone (signoff/ilfd_core.toml) | 3 corners | 3.1 / 2.7 / 3.3 min | 12.1 min for the whole configuration (`signoff run` at 557f292, 724 s user) | 10 in all: over by 2.1 |
| faults | 3: cal_run_edge (logic bench), vco_bank_bit3_short (vco, 3 corners), lpf_wl_swapped (model, 3 corners) | 392 s for the three, side by side | about 3 + 10 + 14 min (the benches' own costs above) | 30 |

Benches with no row (chain, vwin, bias, loop_behav) are not run by `signoff run`.

What the run shows against the budget: the loop benches sit at their budgets; the ilfd bench is
still over its 5 CPU-minutes a corner (cut from about 13 in the first loop); the drawn divider's
configuration, which still simulates the schematic, is over its 10. The two-run form took the whole
transistor loop off the ss and ff corners: the first loop's CI took 145 CPU-minutes for far less.
