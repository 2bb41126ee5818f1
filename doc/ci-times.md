# Radtank CI times

Each bench's wall time in two CI runs of the whole loop, both `.ci/run` on a clean clone with an
empty HOME (`signoff run signoff/radtank.toml`, whole), on this 8-core machine, with signoff running
the benches side by side: run A at commit d713913, run B at commit 472cb3e (the same benches and
cells; B also had a copy of shared/ beside the clone, so its lock check ran). Both gave the same
figures. Times come from the run folders' file times (first command file to last file written).

| | run A | run B |
|---|---|---|
| whole `.ci/run` | 2483 s (41 min) | 1686 s (28 min) |

| bench | kind | runs | tt (A / B) | ss (A / B) | ff (A / B) |
|---|---|---|---|---|---|
| vco | deck + post script, 32 bands × 3 points | 3 corners | 3.8 / 2.3 min | 3.6 / 2.2 min | 3.7 / 2.3 min |
| ilfd | command, 4 ngspice at once | 3 corners | 14.0 / 8.1 min | 13.8 / 8.1 min | 13.9 / 8.2 min |
| pfdcp | deck, 6 mismatch samples a corner | 18 | 1.5–1.8 / 0.9–1.0 min a sample | 1.7–1.9 / 1.0 min | 1.8–2.1 / 0.9–1.0 min |
| loop | command: block runs, latency run, whole transistor deck 0.54 µs | 3 corners | **33.7 / 23.3 min** | 31.4 / 22.2 min | 32.4 / 23.1 min |

Why run A took half as long again as run B was not established: no other simulation was started
from this work tree during either run, and what else the machine was running during A was not
checked.

The transistor loop is at the specification's 30 minutes a corner: 23.3 minutes at tt in run B, 33.7
in run A. The specification's two-run form (the behavioural settling run, bench `loop_behav`, and
ten reference cycles on transistors) is not taken; the whole transistor deck runs at every corner and
the loop rows are judged on it. Its cost is device evaluation: about 450 device instances at a 2.5 ps
step (50 steps a cycle at 7.75 GHz), about 5 to 9 ms a step (Radtank design notes, "Loop
integration"). CI aims at 30 minutes: run B took 28, run A 41.

Benches with no row (chain, vwin, bias, loop_behav) are not run by `signoff run`. Their times under
`signoff sim signoff/radtank.toml BENCH --corner tt`, run one after another on an idle machine:
chain 18.9 s, vwin 1.4 s, bias 1.3 s, loop_behav 4.2 s.
