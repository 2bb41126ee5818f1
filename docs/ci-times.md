# Radtank CI times

Each bench's wall time in the first CI run of the whole loop: `.ci/run` on a clean clone with an empty
HOME (`signoff run signoff/radtank.toml`, whole), on this 8-core machine, with signoff running the
benches side by side. The times come from the run folders' file times (first command file to last
file written). The whole `.ci/run` took 2483 s (41 min): 2476 s of signoff run, the rest install and
netlists.

| bench | kind | runs | time a run (tt) | time a run (ss / ff) |
|---|---|---|---|---|
| vco | deck + post script, 32 bands × 3 points | 3 corners | 3.8 min | 3.6 / 3.7 min |
| ilfd | command, 4 ngspice at once | 3 corners | 14.0 min | 13.8 / 13.9 min |
| pfdcp | deck, 6 mismatch samples a corner | 18 | 1.5–1.8 min | 1.7–1.9 / 1.8–2.1 min |
| loop | command: block runs, latency run, whole transistor deck 0.54 µs | 3 corners | **33.7 min** | 31.4 / 32.4 min |

The transistor loop takes over the specification's 30 minutes a corner: 33.7 minutes at tt (the
transistor deck alone 2019 s of it). The specification's two-run form (the behavioural settling run,
bench `loop_behav`, and ten reference cycles on transistors) is not taken yet; the whole transistor
deck still runs at every corner, and the loop rows are judged on it. The cost is device evaluation:
about 450 device instances at a 2.5 ps step (50 steps a cycle at 7.75 GHz), 8 to 9 ms a step (Radtank
design notes, "Loop integration"). CI aims at 30 minutes and took 41.

Benches with no row (chain, vwin, bias, loop_behav) are not run by `signoff run`. Their times under
`signoff sim signoff/radtank.toml BENCH --corner tt`, run one after another on an idle machine:
chain 18.9 s, vwin 1.4 s, bias 1.3 s, loop_behav 4.2 s.
