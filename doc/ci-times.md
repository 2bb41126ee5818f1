# Radtank CI times

Each run below is `.ci/run` on a clean clone with an empty HOME and a copy of shared/ beside it,
under `/usr/bin/time -v`, on this 8-core machine, with signoff running the benches side by side. The
whole run's CPU and wall come from `/usr/bin/time`.

The first bench table is from CI-41, the last whole run; the second from CI-18. In CI-18 each bench's wall
time is read from its run folder's file times (first file written to last). CPU (user + system)
comes from the bench's own record where it keeps one: loop_run.txt and full_run.txt for the loop
benches, and the model bench's line for its noise runs. Otherwise it comes from a `signoff sim` of
the same bench, named in the table. Per-bench CPU for the other benches was not measured in CI-18
itself.

Whole runs:

| whole `.ci/run` | CPU (user + system) | wall | verdict |
|---|---|---|---|
| CI-6 (commit 0c5a735) | 151.6 CPU-minutes (9026.9 s user + 67.1 s system): over the 150 | 43.6 min | OPEN, rc 0 |
| CI-7 (commit f9c70cf: run 1 cut from 0.6 to 0.5 µs, loop_full from 0.42 to 0.34 µs) | 145.1 CPU-minutes (8643.5 s user + 64.0 s system) | 37.9 min | OPEN, rc 0 |
| CI-8 (an earlier drawing of ilfd_core, simulated finger by finger; that branch was not kept) | 196.9 CPU-minutes (11751.8 s user + 65.7 s system): over the 150 | 45.2 min | FAIL, rc 2: the model bench crashed under the fault lpf_wl_swapped |
| CI-9 (commit 5ab6804: the drawn core, fingers merged) | 112.6 CPU-minutes (6701.8 s user + 53.2 s system) | 33.0 min | FAIL, rc 2: cold_start 40.407 µs at ss (seed tables still from the schematic) |
| CI-10 (commit b8ae147: seed tables from fits on the drawn core) | 117.1 CPU-minutes (6972.9 s user + 55.4 s system), within the 150 | 33.7 min (ilfd_core 128 s, radtank 1886 s) | ilfd_core PASS, radtank OPEN, rc 0 |
| CI-11 (commit 0ea9fc0: the flow bench and the jitter estimate added) | 146.6 CPU-minutes (8705.0 s user + 92.2 s system), within the 150 | 48.5 min, with a release check and CI-12 running beside it (load about 17 on 8 cores) | both PASS, rc 0 |
| CI-12 (commit 8b2d77a: the style pass and the spur check) | 153.4 CPU-minutes (9098.8 s user + 107.0 s system): over the 150 | 38.8 min, with the release check and a new user's `make loop` beside it | both PASS, rc 0 |
| CI-13 (commit abbec01: loop_full cut from 0.34 to 0.26 µs after its first fb edge; nothing else running) | 142.6 CPU-minutes (8456.0 s user + 100.8 s system), within the 150 | 29.9 min (ilfd_core 152 s, radtank 1634 s) | both PASS, rc 0 |
| CI-14 (a fresh clone of main at 3656fac: CI-13's code and the flow picture script, which CI does not run) | 133.6 CPU-minutes (7918.1 s user + 96.5 s system), within the 150 | 29.1 min (ilfd_core 118 s, radtank 1623 s) | both PASS, rc 0 |
| CI-15 (commit dcc7de8: the divider's release at wake, wrel; a second pass A a corner; loop_full cut from 0.26 to 0.22 µs; seeds refitted) | 143.3 CPU-minutes (8503.4 s user + 94.8 s system), within the 150 | 31.2 min (ilfd_core 154 s, radtank 1710 s) | ilfd_core PASS; radtank FAIL, rc 2: cold_start 41.268 µs at tt (Radtank design notes, "The divider's release at wake", item 4) |
| CI-16 (commit 586be26: CI-15 with the controller's fix for the cold start after a wrong-seed branch) | 142.0 CPU-minutes (8429.0 s user + 93.9 s system), within the 150 | 30.1 min (ilfd_core 124 s, radtank 1675 s) | ilfd_core PASS; radtank OPEN, rc 0: wake_phase unmet, on the pending list |
| CI-17 (a fresh clone of main at 9c150f1: CI-16's code, documents, the pending list and the relock plot script's comment) | 134.4 CPU-minutes (7976.7 s user + 87.7 s system), within the 150 | 29.1 min (ilfd_core 157 s, radtank 1582 s) | ilfd_core PASS; radtank OPEN, rc 0: wake_phase unmet, on the pending list; every figure as CI-16's |
| CI-18 (a fresh clone of main at 8ed6afb: CI-17's code, with documents and the pending list's own rows after it) | 145.1 CPU-minutes (8610.0 s user + 93.4 s system), within the 150 | 31.0 min (ilfd_core 131 s, radtank 1723 s) | ilfd_core PASS; radtank OPEN, rc 0: wake_phase unmet, on the pending list |
| CI-19 (commit 039d37e: the pump's standby state and the hold bench, the PFD's reset fix and transfer check, the controller's loss of lock and wake calibration logic, one seed-table copy, figures read from files; the pump fault in place of the oscillator's; a `make loop` ran beside its first half) | 163.8 CPU-minutes (9718.7 s user + 107.4 s system): over the 150 | 37.9 min (ilfd_core 139 s, radtank 2129 s) | ilfd_core PASS; radtank OPEN, rc 0: bandwidth_high and wake_phase unmet, on the pending list |
| CI-20 (a fresh clone of main at 494508f: the wake calibration's circuits back in the analog top, the whole-top decks on the KLU solver, the lean controller with the new flow settings; nothing else running) | 145.1 CPU-minutes (8621.7 s user + 86.7 s system), within the 150 | 33.6 min (ilfd_core 152 s, radtank 1842 s) | ilfd_core PASS; radtank OPEN, rc 0: bandwidth_high unmet, on the pending list; wake_phase met at every corner |
| CI-21 (a fresh clone of main at 76e87e4: CI-20's circuits, logic and benches, with a run record from every bench and the leaf schematics' size notes; nothing else running) | 127.4 CPU-minutes (7568.9 s user + 74.3 s system), within the 150 | 29.9 min (ilfd_core 120 s, radtank 1669 s) | ilfd_core PASS; radtank OPEN, rc 0: bandwidth_high unmet, on the pending list; every figure of the run's table as CI-20's |
| CI-22 (a fresh clone of main at 1fc9bec: CI-21's circuits, logic and benches; documents and a by-hand script after it; nothing else running) | 141.8 CPU-minutes (8423.8 s user + 85.5 s system), within the 150 | 34.5 min (ilfd_core 131 s, radtank 1933 s) | ilfd_core PASS; radtank OPEN, rc 0: bandwidth_high unmet, on the pending list; the figures of the run's table as CI-21's (the loop benches' records: 9.57 / 11.29 / 11.66 and loop_full 22.00 CPU-minutes, the flow 7.60) |
| CI-23 (a fresh clone of main at f08b1e8: the gated controller with the power bench in the flow bench, the layers of the model and the benches, the review runs' modes, the loop benches listed first; one by-hand ngspice run, review-l5, beside it throughout) | 135.5 CPU-minutes (8052.0 s user + 76.4 s system), within the 150 | 32.7 min (ilfd_core 130 s, radtank 1827 s) | ilfd_core PASS; radtank OPEN, rc 0: bandwidth_high unmet, on the pending list; every row's figure as CI-22's but flow_setup 0.6718 and flow_hold 0.0564 ns (the gated controller) |

| CI-24 (a fresh clone of main at 714028d: CI-23's circuits and logic, the configuration's listing put back, the oscillator's loads written once in the benches (decks unchanged but for a comment line); nothing else running) | 185.9 CPU-minutes (11049.4 s user + 107.6 s system): over the 150 | 43.3 min (ilfd_core 150 s, radtank 2439 s) | ilfd_core PASS; radtank OPEN, rc 0: bandwidth_high unmet, on the pending list; every figure as CI-23's (loop_full's to the digit) |
| CI-25 (a fresh clone of main at e86de08: the controller's second cut, 665 flip-flops; the configurations side by side; the model bench's cold starts, noise runs and hold deck side by side; nothing else running) | 156.3 CPU-minutes (9291.8 s user + 86.9 s system): over the 150 | 35.3 min (ilfd_core 272 s beside radtank's 2107 s) | ilfd_core PASS; radtank OPEN, rc 0: bandwidth_high unmet, on the pending list; every row's figure as CI-23's but flow_setup 0.8664 and flow_hold 0.0289 ns (the smaller controller) |
| CI-26 (a fresh clone of main at 19b3ed1: CI-25's circuits, logic and benches, signoff run at -j 32 and loop_full at nice -10; nothing else running) | 174.7 CPU-minutes (10390.1 s user + 92.8 s system): over the 150 | 27.8 min (ilfd_core 751 s beside radtank's 1655 s) | the same verdicts; every figure of values.csv as CI-25's |
| CI-27 (a fresh clone of main at 960a767: CI-26's benches and configuration, the time-outs of three benches raised, documents; nothing else running) | 148.6 CPU-minutes (8838.1 s user + 80.2 s system), within the 150 | 23.3 min (ilfd_core 640 s beside radtank's 1391 s) | the same verdicts; every figure of values.csv as CI-26's |
| CI-28 (a fresh clone of main at e34a02f: the loop at 3 MHz, the fast relock, the fit's one-deck divider table, the fitted tail; two by-hand 1-core ngspice runs, loop_full to 1 µs, beside it) | 149.6 CPU-minutes (8898.4 s user + 79.5 s system), within the 150 by 0.4 | 27.1 min (ilfd_core 852 s beside radtank's 1618 s) | ilfd_core PASS; radtank FAIL, rc 2: the reset test had not been given the controller's new output fast; every other row met |
| CI-29 (a fresh clone of main at 80aa949: CI-28's code with the reset test mended; the by-hand run stopped throughout) | 168.3 CPU-minutes (10011.2 s user + 87.3 s system): over the 150 | 26.0 min (ilfd_core 692 s beside radtank's 1550 s) | both SIGNOFF PASS, rc 0 |
| CI-30 (a fresh clone of main at c90e6b0: the filter's switch with its pmos well at vdd, refitted; the by-hand run stopped throughout) | 178.0 CPU-minutes (10589.5 s user + 91.7 s system): over the 150 | 27.6 min (ilfd_core 741 s beside radtank's 1647 s) | both SIGNOFF PASS, rc 0 |
| CI-31 (a fresh clone of main at e990820 with a temporary HOME: the pump's nref tied to vss in standby; nothing else running) | 215.3 CPU-minutes (12812.2 s user + 105.1 s system): over the 150 | 33.4 min (ilfd_core 905 s beside radtank's 1994 s): over the 30-minute aim | both SIGNOFF PASS, rc 0; every bench's record about a quarter over CI-30's (loop_full 31.35, loop 14.61 / 16.95 / 17.50, model 8.71 / 6.68 / 6.65, flow 11.78, ilfd_alone at tt 4.51 CPU-minutes) |
| CI-32 (a fresh clone of main at af78119 with a temporary HOME: CI-31's circuits, signoff at -j nproc and one ngspice a command bench, the hold deck's 1e14 ohm node shunt; nothing else running) | 127.6 CPU-minutes (7581.9 s user + 75.8 s system), within the 150 | 29.0 min (ilfd_core 210 s beside radtank's 1730 s) | ilfd_core PASS; radtank FAIL, rc 2: all 34 spec items passed, but two of the three faults gave no value at ff (the hold deck's operating point under the faulted pump and filter, through the 1e14 ohm shunt; Radtank design notes, "Standby hold", item 4) |
| CI-33 (a fresh clone of main at 95c986d with a temporary HOME: CI-32's code with the hold deck's node shunt at 1e12 ohm; nothing else running) | 108.0 CPU-minutes (6416.4 s user + 64.0 s system), within the 150 | 25.2 min (ilfd_core 194 s beside radtank's 1507 s), within the 30-minute aim | both SIGNOFF PASS, rc 0: 34 of 34 spec items, 3 of 3 faults; every figure of values.csv as CI-31's but hold_droop (0.693 / 3.764 / 2.242 nA at tt / ss / ff, the node shunt) |
| CI-34 (a fresh clone of main at 466d144 with a temporary HOME: CI-33's code with four more model runs, the rows relock and cold start at both temperature ends of each process corner; nothing else running) | 157.9 CPU-minutes (9374.7 s user + 101.0 s system): over the 150 | 33.9 min (ilfd_core 239 s beside radtank's 2027 s): over the 30-minute aim | both SIGNOFF PASS, rc 0: 38 of 38 spec items, 3 of 3 faults; every figure as CI-33's; the four rows taken out again after it (pending list, temp-end-rows) |
| CI-35 (a fresh clone of main at 55504a4 with a temporary HOME: CI-33's configuration and benches, the switch run's shared edge index and documents; nothing else running) | 124.1 CPU-minutes (7363.0 s user + 81.2 s system), within the 150 | 28.9 min (ilfd_core 210 s beside radtank's 1726 s), within the 30-minute aim | both SIGNOFF PASS, rc 0: 34 of 34 spec items, 3 of 3 faults; every figure of values.csv as CI-33's |
| CI-36 (a fresh clone of main at 70815a5 with a temporary HOME: CI-35's circuits, benches and configuration; the bandwidth study's script (scripts/bw_whatif.py, which CI does not run) and documents; nothing else running) | 122.3 CPU-minutes (7256.1 s user + 79.4 s system), within the 150 | 29.3 min (ilfd_core 200 s beside radtank's 1748 s), within the 30-minute aim | both SIGNOFF PASS, rc 0: 34 of 34 spec items, 3 of 3 faults; values.csv not compared figure by figure with CI-35's |
| CI-37 (a fresh clone of main at 4ce641f with a temporary HOME: the loop at 3 MHz's crossings, documents; by-hand fits and pfdcp runs of the next issue ran beside it for most of its length, up to 12 more ngspice at once on the 8 cores: the model bench's own record 7.88 / 5.92 / 5.93 CPU-minutes at tt / ss / ff against CI-36's 4.72 / 3.50 / 3.46, the loop bench 16.46 / 15.70 / 13.37 and loop_full 28.00; CI-38 and CI-39, run without that load, read within about 15 % of these on the same benches, so the load is not the main part of its excess over the 150) | 182.9 CPU-minutes (10882.6 s user + 89.2 s system): over the 150 | 49.0 min (ilfd_core 347 s, radtank 2929 s) | both SIGNOFF PASS, rc 0: 34 of 34 spec items, 3 of 3 faults; fc 2.45-4.13 / 2.37-3.80 / 2.15-4.46 MHz, peaking 1.06 / 0.94 / 1.38 dB, relock 0.622 / 0.572 / 0.584 us, cold start 31.07 / 37.63 / 32.68 us at tt / ss / ff (the model bench's printed figures) |
| CI-38 (a fresh clone of main at fe0f570 with a temporary HOME: the loop's gain in lock, the fb buffer, the filter scaled, the top-fed PFD decks, the fits' charge runs; one 1-core logic simulation by hand beside it) | 216.7 CPU-minutes (12895.1 s user + 105.1 s system): over the 150 | 50.2 min (ilfd_core 340 s, radtank 3001 s) | ilfd_core PASS; radtank FAIL, rc 2: loop_settled 0 at every corner, loop_offset -298.9 ps at ff and loop_lock_typical 10.51 ps (the slow pole outlasts the settling runs: Radtank design notes, "The loop's gain in lock"), and pfd_transfer_error 24.58 % at ss (pending list); by bench: loop 17.03 / 17.01 / 16.80, loop_full 30.16, pfdcp 27.4 (18 samples), model 9.35 / 7.64 / 7.56, logic 3.06 CPU-minutes |
| CI-39 (a fresh clone of main at 1a030fc with a temporary HOME: CI-38's code with the settling runs started where the model leaves the slow pole's mode out, the controller's stall fixes and three logic cases; nothing else running) | 225.9 CPU-minutes (13383.4 s user + 112.6 s system): over the 150 | 51.0 min (ilfd_core 304 s, radtank 3050 s) | ilfd_core PASS; radtank OPEN, rc 0: every row met but pfd_transfer_error at ss (24.58 %, pending list); by bench: loop 18.78 / 19.09 / 18.94, loop_full 32.59, pfdcp 24.53 (18 samples), model 9.36 / 7.75 / 7.34, logic 3.79 CPU-minutes |
| CI-40 (a fresh clone of main at 47aaaab with a temporary HOME and no copy of shared/ beside it, so signoff's lock check read N/A (`signoff lock` in the work tree: LOCK PASS): CI-39's code with the divider core's Metal2 source and drain bars 0.26 um apart; nothing else running) | 270.9 CPU-minutes (16120.5 s user + 130.9 s system): over the 150 | 62.1 min (ilfd_core 372 s, radtank 3698 s) | ilfd_core PASS; radtank OPEN, rc 0: every row met but pfd_transfer_error at ss (24.58 %, pending list); by bench: loop 22.32 / 21.98 / 22.68, loop_full 39.33, pfdcp 32.86 (18 samples), model 10.92 / 8.96 / 8.81, logic 4.65, flow 13.18 CPU-minutes; every bench read 15-34 % above CI-39, pfdcp (34 %) too, which simulates no part of the divider core; the cause was not looked into |
| CI-41 (a fresh clone of main at 1159f65 with a temporary HOME and no copy of shared/ beside it, so signoff's lock check read N/A: CI-40's code with documents changed; nothing else running) | 255.2 CPU-minutes (15184.7 s user + 128.6 s system): over the 150 | 59.6 min (ilfd_core 358 s, radtank 3560 s) | ilfd_core PASS; radtank OPEN, rc 0: the specification table identical to CI-40's (pfd_transfer_error 24.58 % at ss, pending list); by bench: loop 19.86 / 19.06 / 20.45, loop_full 37.36, pfdcp 29.38 (18 samples), model 10.96 / 8.85 / 8.94, logic 4.50, flow 13.01 CPU-minutes |

Benches in CI-41 (commit 1159f65), each from its own record in the run's folders: the command
benches' records give CPU and wall; the decks' records (vco, pfdcp, hold) give CPU, and their wall is
read from their run folder's file times (first file written to last):

| bench | runs | CPU (user + system), CPU-minutes | wall, minutes |
|---|---|---|---|
| loop | tt / ss / ff | 19.86 / 19.06 / 20.45 | 20.61 / 19.75 / 21.13 |
| loop_full (0.22 µs) | tt | 37.36 | 33.97 |
| model | tt / ss / ff | 10.96 / 8.85 / 8.94 | 10.95 / 9.42 / 9.59 |
| ilfd | tt / ss / ff | 7.46 / 7.28 / 7.39 | 8.95 / 8.77 / 8.67 |
| vco | tt / ss / ff | 4.13 / 3.86 / 4.15 | 5.42 / 5.02 / 5.82 |
| pfdcp | 18 (6 mismatch samples a corner) | 29.38 in all, 1.42-1.92 a sample | 1.42-2.77 a sample |
| hold | tt / ss / ff | 0.16 / 0.16 / 0.18 | 0.19 / 0.19 / 0.19 |
| logic | no corner | 4.50 | 4.79 |
| reset | no corner | 0.01 | under 0.01 |
| flow | no corner | 13.01 | 8.84 |
| ilfd_alone (signoff/ilfd_core.toml) | tt / ss / ff | 4.22 / 3.19 / 3.56 | 5.82 / 4.37 / 5.09 |
| fault cal_run_edge (logic) | no corner | 8.18 | 8.18 |
| fault lpf_wl_swapped (model) | tt / ss / ff | 10.31 / 8.42 / 8.24, with its hold runs 0.56 | 9.68 / 8.24 / 8.06 |
| fault cp_standby_tie_swapped (hold) | tt / ss / ff | 0.20 / 0.14 / 0.22 | 0.20 / 0.14 / 0.22 |
| fault ilfd_drain_strap_missing (LVS) | one | not recorded | 6 s (signoff's line) |

These add up to about 254 of the run's 255.2 CPU-minutes; the rest is the build (netlists, layout,
pex) and the install. CI-40 ran the same circuits, benches and configurations (commit 47aaaab; CI-41 adds
documents only) and read 0-15 % higher bench by bench (its row above), so the runs here vary by that
much from one to the next on this machine.

Benches in CI-18:

| bench | runs | wall a run (tt / ss / ff) | CPU a run | budget (Radtank architecture, CPU-minutes) |
|---|---|---|---|---|
| vco | 3 corners | 3.7 / 3.9 / 3.9 min | 3.4 / 3.3 / 3.5 min (`signoff sim` at 58333e9, before the drawn core) | 3 a corner: over by about 0.4 |
| ilfd | 3 corners, 2 ngspice at once | 4.1 / 4.0 / 4.4 min | ss 5.2 min (`signoff sim` at 5ab6804, the same cells but for the release flip-flop's 13 fF a side) | 5 a corner: about at it |
| pfdcp | 18 (6 mismatch samples a corner) | 0.5 to 0.9 min a sample | about 0.5 to 1.2 min a sample (CI-6) | 20 in all: about 15 |
| model | 3 corners | 5.3 / 4.0 / 4.1 min | tt 5.2 min (`signoff sim` at the jitter branch's last commit), of which the noise runs 1.32 (the bench's own line in CI-18); ss 3.5, ff 3.4 (`signoff sim` at d15e5ed and 5be98bc) | 5 a corner: tt over by about 0.2 |
| loop | 3 corners | 6.4 / 6.1 / 6.4 min | 7.66 / 7.39 / 7.73 min (recorded; 6.58 / 6.31 / 6.64 in CI-17) | 7 a corner: over by 0.4 to 0.7 in CI-18, within in CI-17 |
| loop_full (0.22 µs) | tt | 15.0 min | 14.41 min (recorded) | 27: within |
| logic | no corner | 3.0 min | 2.9 min (`signoff sim` at 0c5a735's cases) | 12 with reset and flow |
| reset | no corner | under 1 s | under 1 s | (in the 12 above) |
| flow | no corner | 15.5 min | 24.7 min (`signoff sim` at the flow branch's last commit, /usr/bin/time) | in the 12 above: over by about 17 (pending list, flow-cpu) |
| ilfd_alone (signoff/ilfd_core.toml) | 3 corners | 2.5 / 1.7 / 1.9 min (CI-13) | ss 2.4 min (`signoff sim` at 5ab6804); the whole configuration 131 s wall | 10 in all: within |
| faults | 4: cal_run_edge (logic bench), vco_bank_bit3_short (vco, 3 corners), lpf_wl_swapped (model, 3 corners), ilfd_drain_strap_missing (LVS of ilfd_core) | 329 s for radtank's three side by side; 3 s for the layout fault | about 3 + 10 + 13 min (the benches' own costs above) | 30 |

Benches with no row (chain, vwin, bias, loop_behav) are not run by `signoff run`.

What the run shows against the budget:

- The drawn core took the CPU down, not up. The merged netlist simulates faster than the schematic
  with its 21 wire-load capacitors: ilfd at ss fell from 6.8 to 5.2 CPU-minutes, and loop_full
  from 22.9 to 16.8.
- The netlist with one instance a finger doubled the divider benches' cost, which was CI-8's
  overrun (Radtank design notes, "The drawn divider core").
- The vco bench is still over its 3 CPU-minutes a corner.
- CI-10 was within 150 CPU-minutes, with a wall time of 34 minutes against the 30-minute aim.
- CI-11 added the flow (about 25 CPU-minutes) and the noise runs (1.4 at tt, and again in the
  lpf_wl_swapped fault's run at tt). It was still within 150, with about 3 CPU-minutes to spare.
  The flow is the lever: its detailed routing grows with the logic's size.
- CI-12 ran on a machine loaded with a release check and a `make loop` beside it, and took 153.4.
  The same benches took more CPU there: loop_full 19.43 CPU-minutes against CI-10's 16.80, and the
  loop bench 6.6-6.9 against 5.6-5.8.
- CI-13 cut loop_full to 0.26 µs after its first fb edge (settled by 91 ns) and ran alone: 142.6
  CPU-minutes and 29.9 minutes wall, within both the 150 and the 30-minute aim.
- CI-15 added the release (wrel) to the analog top. Every transistor run grew by about 3.4 ns (the
  release waits a ref edge and a reference period) and by wrel's devices, and the loop bench runs
  pass A twice a corner. Its own records:
  - loop: 7.17 / 6.90 / 7.11 CPU-minutes at tt / ss / ff, against 6.41 / 6.32 / 6.37 in CI-13;
  - loop_full: 13.34 CPU-minutes at 0.22 µs, against 13.29 at 0.26 µs.

  The whole run took 143.3 CPU-minutes, 31.2 minutes wall.
- CI-16 took 142.0 CPU-minutes and 30.1 minutes wall, with nothing else running. Its loop benches'
  own records: loop 7.71 / 7.54 / 7.77 CPU-minutes at tt / ss / ff, and loop_full 14.11.
- CI-17 ran the same code: 134.4 CPU-minutes and 29.1 minutes wall. Its loop benches' own
  records are 6.58 / 6.31 / 6.64 CPU-minutes for loop and 13.04 for loop_full. The same code varies
  by about 15 % a bench between quiet runs, as CI-13 (142.6) and CI-14 (133.6) did.

- CI-19 took 163.8 CPU-minutes, over the 150, and 37.9 minutes wall. Its benches' own records: loop
  8.76 / 8.65 / 9.07 CPU-minutes at tt / ss / ff, loop_full 16.93; the flow 34.5 (its step logs, of
  which detailed routing 28.0, for 8,359 cells); the model bench's noise runs 1.48. Against CI-18 the
  flow grew by about 10 with this issue's logic, the loop benches by about 6 (the PFD's and the
  pump's new devices in every transistor run, and a `make loop` running beside the first half of the
  run), pfdcp's transfer check added 3.4 and the hold bench with relock's droop 1.6, while the pump
  fault (about 0.5) replaced the oscillator fault (about 10). The pending list's ci-cpu row holds
  it; the lean controller is the lever.

Benches in CI-19 (wall from each run folder's file times, first file written to last; CPU from the
bench's own record where it keeps one, loop_run.txt and full_run.txt, the flow's step logs and the
model bench's noise line; per-bench CPU for the other benches was not measured in CI-19):

| bench | runs | wall a run (tt / ss / ff) | CPU a run |
|---|---|---|---|
| vco | 3 corners | 4.6 / 4.4 / 4.6 min | not measured in CI-19 |
| ilfd | 3 corners | 4.8 / 4.7 / 5.1 min | not measured in CI-19 |
| pfdcp | 18 (6 samples a corner) | 0.8 to 1.5 min a sample | not measured in CI-19 (the transfer check added about 3.4 CPU-minutes in all, signoff sim side by side at 2a8cdc3) |
| hold | 3 corners | 0.2 / 0.1 / 0.1 min | about 10 s a corner (signoff sim at 43561b3) |
| model | 3 corners | 6.1 / 4.4 / 4.3 min | noise runs at tt 1.48 min (recorded); the rest not measured in CI-19 |
| loop | 3 corners | 7.5 / 7.4 / 7.8 min | 8.76 / 8.65 / 9.07 min (recorded) |
| loop_full | tt | 18.0 min | 16.93 min (recorded) |
| logic | no corner | 3.9 min | about 2.1 min (signoff sim after 852e218: 125.4 s user + 0.3 s system) |
| reset | no corner | under 1 s | under 1 s |
| flow | no corner | 19.8 min | 34.5 min (the flow's step logs; detailed routing 28.0) |
| ilfd_alone (signoff/ilfd_core.toml) | 3 corners | the whole configuration 139 s | not measured in CI-19 |
| faults | cal_run_edge (logic), cp_standby_tie_swapped (hold, 3 corners), lpf_wl_swapped (model, 3 corners); ilfd_drain_strap_missing (LVS) | 344 s for radtank's three side by side | not measured in CI-19 |

- CI-20 took 145.1 CPU-minutes, within the 150, and 33.6 minutes wall, with nothing else running.
  Against CI-19 (163.8): the flow fell from 34.5 to 7.26 CPU-minutes (the lean controller, 7,757
  cells, and the flow settings of the Radtank design notes, "The lean controller"; detailed routing
  4.95), while the loop benches grew with the wake calibration's circuits in every whole-top deck
  and its trial releases: loop 10.28 / 11.97 / 12.43 CPU-minutes at tt / ss / ff (8.76 / 8.65 /
  9.07 in CI-19), loop_full 21.59 (16.93). Every whole-top run carries the calibration's circuits, and
  the bench runs pass A at code 8 at both references, predicts the code the calibration's rule
  chooses, and runs pass A again at that code where it is not 8: at ss (code 5) and ff (code 10),
  four pass A runs against tt's two, so those corners cost more than tt. The KLU solver on the whole-top decks (pass A 43.40 to 37.25 CPU-seconds in a side-by-side
  run) paid for part of it. The wall time's longest path is now loop_full, 21.2 minutes, which
  starts after the loop benches' fits.

Benches in CI-20 (wall from each run folder's file times, first file written to last; CPU from the
bench's own record where it keeps one, loop_run.txt and full_run.txt, the flow's step logs and the
model bench's noise line; per-bench CPU for the other benches was not measured in CI-20):

| bench | runs | wall a run (tt / ss / ff) | CPU a run |
|---|---|---|---|
| vco | 3 corners | 4.0 / 3.8 / 3.9 min | not measured in CI-20 |
| ilfd | 3 corners | 4.3 / 4.0 / 4.5 min | not measured in CI-20 |
| pfdcp | 18 (6 samples a corner) | 0.7 to 1.1 min a sample | not measured in CI-20 |
| hold | 3 corners | 0.1 / 0.1 / 0.2 min | not measured in CI-20 (about 10 s a corner, signoff sim at 43561b3) |
| model | 3 corners | 5.3 / 4.2 / 4.0 min | noise runs at tt 1.60 min (recorded); the rest not measured in CI-20 |
| loop | 3 corners | 8.5 / 9.1 / 9.4 min | 10.28 / 11.97 / 12.43 min (recorded) |
| loop_full | tt | 21.2 min | 21.59 min (recorded) |
| logic | no corner | 3.4 min | not measured in CI-20 |
| reset | no corner | under 1 s | under 1 s |
| flow | no corner | 5.3 min | 7.26 min (the flow's step logs: 420.7 s user + 14.7 s system; detailed routing 4.95) |
| ilfd_alone (signoff/ilfd_core.toml) | 3 corners | the whole configuration 152 s | not measured in CI-20 |
| faults | cal_run_edge (logic), cp_standby_tie_swapped (hold, 3 corners), lpf_wl_swapped (model, 3 corners); ilfd_drain_strap_missing (LVS) | 278 s for radtank's three side by side | not measured in CI-20 |

- CI-21 ran CI-20's circuits and logic with a run record from every bench (Radtank bench guide,
  "Build, CI and sign-off configurations"): 127.4 CPU-minutes and 29.9 minutes wall, every figure of
  the run's table as CI-20's. The same code took 17.7 CPU-minutes less than CI-20: the loop benches'
  own records give 9.06 / 10.56 / 10.73 and 19.36 against 10.28 / 11.97 / 12.43 and 21.59, so the
  spread between quiet runs here is about 12 % a bench, as CI-13 and CI-14 showed before.

Benches in CI-21, each from its own run record (NAME_run.txt in its folder: the command benches' CPU
with their children and wall time; the decks' ngspice CPU, without the vco bench's post-processing):

| bench | runs | CPU a run (tt / ss / ff) | wall a run (tt / ss / ff) | CPU in all |
|---|---|---|---|---|
| vco | 3 corners | 2.56 / 2.51 / 2.57 min | not recorded by the deck | 7.64 min |
| ilfd | 3 corners | 4.86 / 4.71 / 4.74 min | 3.62 / 3.36 / 3.79 min | 14.31 min |
| pfdcp | 18 (6 samples a corner) | 0.63 to 0.68 min a sample | not recorded by the deck | 11.69 min |
| hold | 3 corners | 0.10 / 0.09 / 0.10 min | not recorded by the deck | 0.29 min |
| model (with its own hold deck) | 3 corners | 5.00 / 3.65 / 3.67 min | 4.87 / 3.52 / 3.63 min | 12.32 min |
| loop | 3 corners | 9.06 / 10.56 / 10.73 min | 7.54 / 7.90 / 8.03 min | 30.35 min |
| loop_full | tt | 19.36 min | 19.12 min | 19.36 min |
| logic | no corner | 1.98 min | 3.03 min | 1.98 min |
| reset | no corner | under 0.01 min | under 0.01 min | under 0.01 min |
| flow | no corner | 6.92 min | 4.72 min | 6.92 min |
| ilfd_alone (signoff/ilfd_core.toml) | 3 corners | 2.76 / 2.07 / 2.45 min | 1.94 / 1.43 / 1.75 min | 7.28 min |
| fault cal_run_edge (logic) | no corner | 2.30 min | 2.30 min | 2.30 min |
| fault cp_standby_tie_swapped (hold) | 3 corners | 0.09 / 0.09 / 0.10 min | not recorded by the deck | 0.28 min |
| fault lpf_wl_swapped (model) | 3 corners | 4.88 / 3.64 / 3.53 min | 3.23 / 2.29 / 2.23 min | 12.05 min |
| fault ilfd_drain_strap_missing (LVS) | no corner | not recorded (the configuration's faults check took 2 s) | 2 s | - |

The benches' records add to 126.8 CPU-minutes of the run's 127.4; the rest is the build (netlists,
the drawn core's GDS and extraction) and signoff's own checks. Against the architecture's CI budget
(CPU-minutes): vco 2.5 a corner against 3 (met in CI-21), ilfd 4.7-4.9 against 5 (met), pfdcp 11.7
against 20 (met), model 5.00 at tt against 5 (at it), loop 9.1-10.7 against 7 (over: pending list,
bench-cpu), loop_full 19.4 against 27 (met), logic, reset and flow 8.9 against 12 (met), ilfd_alone
7.3 against 10 (met), faults 14.6 against 30 (met).

- CI-23 took 135.5 CPU-minutes and 32.7 minutes wall, with one by-hand ngspice run (the DR-L5 review
  deck) beside it throughout. Its benches' own records: loop 9.46 / 11.05 / 11.23 CPU-minutes at tt /
  ss / ff, loop_full 20.49, model 5.29 / 3.85 / 3.85, ilfd 5.18 / 4.97 / 4.99, vco 2.73 / 2.61 / 2.75,
  pfdcp 0.66 to 0.73 a sample, hold 0.09 to 0.11, logic 2.05, reset under 0.01, the flow bench 8.19
  (6.20 minutes wall, the power bench's 0.7 in it); faults cal_run_edge 2.39, lpf_wl_swapped 5.29 /
  3.76 / 3.68, cp_standby_tie_swapped 0.10 / 0.10 / 0.11. From the run folders' file times: signoff
  ran the deck benches first (vco, pfdcp, hold: 16:19:57 to 16:24:34), then the command benches
  (loop_full 16:24:52 to 16:45:39), then the faults (16:45:40 to 16:50:22). Listing the loop benches
  first in the configuration did not change that order, and the listing was put back after the run.
  The wall's longest path is the decks, loop_full and the faults in turn (pending list, ci-wall).

- CI-24 ran CI-23's circuits and logic with nothing beside it and took 185.9 CPU-minutes and 43.3
  minutes wall, every figure as CI-23's. Every bench's own record grew by about the same fraction
  (logic 2.05 to 2.70, hold 0.10 to 0.16, flow 8.19 to 11.79, loop 9.46 / 11.05 / 11.23 to 13.68 /
  16.24 / 17.43, loop_full 20.49 to 28.91 CPU-minutes), and the logic bench alone by hand after it took
  2.61 CPU-minutes against 2.07 on the same code earlier in the day: the machine itself ran about a
  quarter to two fifths slower, not the code. The same code's CPU has now spanned 135.5 to 185.9
  CPU-minutes between runs (pending list, ci-wall and bench-cpu).

Benches in CI-24, each from its own run record (NAME_run.txt in its folder; the decks' records hold
their ngspice CPU and no wall time). The records add to 185.0 of the run's 185.9 CPU-minutes:

| bench | runs | CPU a run (minutes) | wall a run (minutes) |
|---|---|---|---|
| fault cal_run_edge (logic) | 1 | (no corner) 3.07 | (no corner) 3.07 |
| fault cp_standby_tie_swapped (hold) | 3 | ff 0.19 / ss 0.16 / tt 0.13 | not recorded by the deck |
| fault lpf_wl_swapped (model) | 3 | ff 4.62 / ss 4.96 / tt 6.44 | ff 2.95 / ss 3.06 / tt 4.22 |
| flow | 1 | (no corner) 11.79 | (no corner) 8.25 |
| hold | 3 | ff 0.17 / ss 0.18 / tt 0.16 | not recorded by the deck |
| ilfd | 3 | ff 6.72 / ss 6.64 / tt 6.83 | ff 5.34 / ss 4.98 / tt 5.05 |
| logic | 1 | (no corner) 2.70 | (no corner) 4.35 |
| loop | 3 | ff 17.43 / ss 16.24 / tt 13.68 | ff 12.80 / ss 12.06 / tt 11.00 |
| loop_full | 1 | tt 28.91 | tt 28.51 |
| model | 3 | ff 5.05 / ss 5.01 / tt 7.23 | ff 4.90 / ss 5.22 / tt 6.91 |
| pfdcp | 18 samples | 0.81 to 0.99 a sample, 16.23 in all | not recorded by the deck |
| reset | 1 | (no corner) 0.00 | (no corner) 0.00 |
| vco | 3 | ff 3.65 / ss 3.59 / tt 3.56 | not recorded by the deck |
| ilfd_alone (signoff/ilfd_core.toml) | 3 | ff 3.31 / ss 2.75 / tt 3.63 | ff 2.29 / ss 1.90 / tt 2.44 |

- CI-25 and CI-26 (this machine ran the same benches slower than in CI-23: the logic bench alone 2.18
  CPU-minutes against 2.05, loop_full alone 23.13 against 20.49 under CI-23's load). In CI-25 the
  run folders' file times show that signoff starts a configuration's bench runs in the order of its
  rows (the locked limits' rows first: vco, ilfd, pfdcp, model, loop_full, loop, logic, reset,
  flow, then the project's rows' benches, hold), its -j (by default the machine's cores) at once,
  deck and command benches alike. loop_full, the 28th run, got a slot at 22:56:12, 6.4 minutes after
  the run's start (22:49:48), ran 23.1 minutes, and the faults took 5.7 minutes after it: 35.3
  minutes in all. From 23:07 loop_full ran alone on the machine. CI-26 ran signoff at -j 32, so that
  every run up to loop_full and a few after start together, and loop_full at nice -10: loop_full
  started 0.2 minutes into the run and ended after 24.4 minutes, the faults took 3.1 minutes, 27.8
  minutes in all. But about 46 processes on 8 cores for the first ten minutes cost each bench about
  a tenth more CPU (the benches' records: 147.3 CPU-minutes in CI-25, 163.5 in CI-26, besides
  ilfd_core's configuration), 174.7 CPU-minutes against CI-25's 156.3. Neither run is within both the
  30 minutes and the 150 CPU-minutes on this machine. On fewer than 8 cores the Makefile leaves
  signoff's default (one run a core), where the benches' time-outs hold.
- CI-27 ran CI-26's configuration later the same night, with the machine running faster (the
  loop bench's pass A runs 62 CPU-s against CI-25's 78 to 82): 148.6 CPU-minutes and 23.3 minutes
  wall, within both budgets, every figure as CI-26's. loop_full started with the first runs
  (00:10:04, the run began 00:09:54) and ended at 00:30:24; the faults followed. The same code and
  configuration spanned 148.6 to 174.7 CPU-minutes between CI-26 and CI-27: the CPU budget holds with
  1.4 CPU-minutes to spare on a fast day only (pending list, bench-cpu).

- CI-28 to CI-30 ran this issue's loop (the pump's reference and codes, the filter's values and fast
  switch, the fast relock, the fit's one-deck divider table and fast tables, the fitted tail). Each
  bench's own record (table below): against CI-27 on the same machine the loop benches and the model
  bench cost about the same in CI-28 (the fit's added runs, the divider deck and the fast setting, paid
  for by running two pump codes in place of four), and in CI-29 and CI-30 every bench ran 10-20 %
  slower than in CI-28, the untouched decks too (vco 2.92 / 3.27 / 3.62 CPU-minutes at tt in CI-28 /
  29 / 30, ilfd_alone at tt 3.09 / 3.47 / 3.73): the machine, not the code. The 150 CPU-minutes held
  only in CI-28, with 0.4 to spare (pending list, bench-cpu).

- CI-28 to CI-31 ran on commits of an earlier try of the same issue whose hand-in did not land
  (e34a02f, 80aa949, c90e6b0, e990820 are not in this repository's history): their code is that of
  commit e5f0236, which carries the try's last tree unchanged. Runs cited elsewhere at commits of that
  try (953a062, c90e6b0, 92e6871, cb462c5, 590b205, 4af9ede and others) are runs of that tree's
  ancestors, recorded as they were made.

### Processes against cores

One deck's own CPU against the number of copies running at once on this 8-core machine (pass A of
the loop bench at ss, the whole transistor top from 0 to 13.4 ns, 5,435 steps; `/usr/bin/time` on
each ngspice, by hand on the tree of e5f0236, nothing else running; each figure the mean of the
copies):

| copies at once | CPU-s each |
|---|---|
| 1 | 52.5, 56.2 (two runs) |
| 2 | 53.6 |
| 4 | 44.5, 57.2 (two runs) |
| 8 | 62.4, 67.0 (two runs) |
| 16 | 71.0 |

The machine itself varies by about a tenth from one run to the next, but 8 copies cost about a fifth
more than one, and 16 about a third more. CI-26 to CI-31 ran signoff at -j 32 with two ngspice a
command bench (up to about 46 processes on 8 cores): the same benches took 148.6 to 215.3
CPU-minutes, and a bench alone takes far less (the model bench at tt 4.46 CPU-minutes by `signoff
sim` at e5f0236 against 7.35 in CI-30; the loop bench at ss 10.45 against 14.03). From this commit on
CI runs each configuration at -j nproc and each command bench with one ngspice at a time
(RT_NPROC=1), loop_full with two for its fit and pass A (Makefile, check).

Benches in CI-32 to CI-36, each from its own run record (CPU-minutes a run; wall as the record gives
it, the decks' records give none), against the Radtank architecture's budget. signoff at -j 8, one
ngspice at a time in each command bench but loop_full (two). In CI-33 (the run folders' file times)
signoff started at 07:51:53, loop_full got its slot at 07:56:23 (4.5 minutes in) and ended at
08:11:11; the three loop benches ended at 08:04 to 08:06, so loop_full ran alone for its last five
minutes; the faults followed it (347 s) and the run ended at 08:17. CI-34 added the four model runs
of the rows at both temperature ends (project rows, so signoff started them after the locked rows'
benches, at 08:45 to 08:51, beside the three loop benches and loop_full): every bench ran slower than
in CI-33, the first ones too (vco 2.61 against 2.27 at tt, ilfd 4.74 against 4.15, before the model
runs began), the loop benches and loop_full most (about 40 %). With the machine as it ran CI-34 the
added 17.8 CPU-minutes left no margin in the 150, so the rows went out of CI again.

| bench | runs | CI-32 | CI-33 | CI-34 | CI-35 | CI-36 | budget (CPU-minutes) |
|---|---|---|---|---|---|---|---|
| vco | 3 | not read | tt 2.27 / ss 2.21 / ff 2.27 | tt 2.61 / ss 2.54 / ff 2.62 | tt 2.48 / ss 2.41 / ff 2.51 | tt 2.27 / ss 2.23 / ff 2.35 | 3 a corner: met |
| ilfd | 3 | tt 4.58 / ss 4.49 / ff 4.71 (in the records' order) | tt 4.15 / ss 4.03 / ff 4.08 | tt 4.74 / ss 4.61 / ff 4.63 | tt 4.46 / ss 4.35 / ff 4.27 | tt 4.32 / ss 4.14 / ff 4.17 | 5 a corner: met |
| pfdcp | 18 samples | 0.69 to 0.74 | 0.57 to 0.65, 11.3 in all | 0.68 to 0.74, 12.7 in all | 0.57 to 0.74, 11.9 in all | 0.60 to 0.67, 11.5 in all | 20: met |
| model | 3 | 3.72 to 5.23 | tt 4.04 / ss 3.08 / ff 3.02 | tt 5.17 / ss 3.92 / ff 3.86; tt -40 °C 5.21, ss -40 °C 4.05, tt 125 °C 4.98, ff 125 °C 3.60 | tt 4.79 / ss 3.59 / ff 3.51 | tt 4.72 / ss 3.50 / ff 3.46 | 5 a corner: met in CI-33, tt over by 0.17 in CI-34 |
| loop | 3 | 8.78 to 10.82 | tt 7.47 / ss 8.54 / ff 9.04 | tt 10.53 / ss 12.38 / ff 12.88 | tt 8.87 / ss 10.59 / ff 10.94 | tt 8.69 / ss 10.38 / ff 10.94 | 7 a corner: over by 0.5 to 2.0 in CI-33, 3.5 to 5.9 in CI-34, 1.9 to 3.9 in CI-35, 1.7 to 3.9 in CI-36 (pending list, bench-cpu) |
| loop_full | tt | 18.91 | 16.16 (14.81 min wall) | 22.72 (21.32 min wall) | 18.90 (17.32 min wall) | 19.44 (17.83 min wall) | 27: met |
| logic, reset, flow | 1 each | 1.65, 0.00, 7.54 | 1.27, 0.00, 6.46 | 1.80, 0.00, 9.59 | 1.63, 0.00, 8.19 | 1.47, 0.00, 7.69 | 12: met |
| hold | 3 | 0.09 to 0.63 (the 1e14 shunt: the transient op at ff) | 0.08 each | 0.10 to 0.11 | 0.10 to 0.11 | 0.09 to 0.11 | (the hold bench's budget is not set) |
| ilfd_alone (signoff/ilfd_core.toml) | 3 | 1.93 to 2.59 | tt 2.34 / ss 1.71 / ff 2.08 (the configuration 194 s wall) | tt 2.70 / ss 2.02 / ff 2.37 | tt 2.55 / ss 1.88 / ff 2.24 | tt 2.41 / ss 1.78 / ff 2.11 | 10: met |
| faults: cal_run_edge (logic), cp_standby_tie_swapped (hold), lpf_wl_swapped (model) | 1, 3, 3 | not read | 1.59; 0.09 to 0.10; tt 4.03 / ss 3.10 / ff 2.80 (11.8 in all) | 1.96; 0.10 to 0.11; tt 4.91 / ss 3.72 / ff 3.55 | 1.59; 0.08 to 0.10; tt 4.56 / ss 3.45 / ff 3.24 | 1.70; 0.08 to 0.09; tt 4.77 / ss 3.59 / ff 3.27 (11.6 in all) | 30: met |

Benches in CI-28 to CI-30, each from its own run record (CPU-minutes a run; wall as the record gives it, the
decks' records give none):

| bench | runs | CI-28 | CI-29 | CI-30 | wall a run, CI-30 (minutes) |
|---|---|---|---|---|---|
| vco | 3 | tt 2.92 / ss 2.82 / ff 2.92 | tt 3.27 / ss 3.17 / ff 3.34 | tt 3.62 / ss 3.43 / ff 3.60 | not recorded by the deck |
| ilfd | 3 | tt 5.38 / ss 5.22 / ff 5.23 | tt 6.07 / ss 5.90 / ff 5.87 | tt 6.75 / ss 6.43 / ff 6.34 | tt 15.26 / ss 15.01 / ff 15.54 |
| pfdcp | 18 samples | 0.82 to 0.85 | 0.89 to 0.96 | 0.94 to 1.02 | not recorded by the deck |
| model | 3 | tt 5.99 / ss 4.56 / ff 4.51 | tt 6.75 / ss 5.18 / ff 5.07 | tt 7.35 / ss 5.58 / ff 5.63 | tt 15.49 / ss 14.13 / ff 14.23 |
| loop | 3 | tt 10.36 / ss 12.34 / ff 12.77 | tt 11.69 / ss 13.42 / ff 13.98 | tt 12.11 / ss 14.03 / ff 14.49 | tt 19.57 / ss 20.28 / ff 20.82 |
| loop_full | tt | 20.74 | 23.71 | 25.23 | 23.39 |
| logic | 1 | 2.35 | 2.66 | 2.86 | 13.02 |
| flow | 1 | 8.87 | 9.56 | 9.94 | 12.74 |
| hold | 3 | 0.12 | 0.15 to 0.16 | 0.15 to 0.16 | not recorded by the deck |
| ilfd_alone (signoff/ilfd_core.toml) | 3 | tt 3.09 / ss 2.32 / ff 2.75 | tt 3.47 / ss 2.55 / ff 3.08 | tt 3.73 / ss 2.80 / ff 3.33 | tt 12.19 / ss 10.02 / ff 11.72 |
| fault cal_run_edge (logic) | 1 | 2.63 | 3.12 | 2.98 | 3.06 |
| fault cp_standby_tie_swapped (hold) | 3 | 0.12 to 0.13 | 0.13 to 0.16 | 0.19 to 0.21 | not recorded by the deck |
| fault lpf_wl_swapped (model) | 3 | tt 6.22 / ss 4.36 / ff 4.53 | tt 7.33 / ss 5.27 / ff 5.23 | tt 7.26 / ss 5.36 / ff 5.39 | tt 3.94 / ss 3.27 / ff 3.21 |

Benches in CI-25 and CI-26, each from its own run record (CPU-minutes a run; the command benches'
second record line gives each ngspice run's own CPU):

| bench | runs | CPU a run, CI-25 | CPU a run, CI-26 | CPU a run, CI-27 | wall a run, CI-27 (minutes) |
|---|---|---|---|---|---|
| vco | 3 | tt 3.24 / ss 3.04 / ff 3.26 | tt 3.62 / ss 3.54 / ff 3.67 | tt 3.17 / ss 3.01 / ff 3.19 | not recorded by the deck |
| ilfd | 3 | tt 5.96 / ss 5.69 / ff 5.80 | tt 6.57 / ss 6.38 / ff 6.46 | tt 5.77 / ss 5.63 / ff 5.61 | tt 12.81 / ss 12.64 / ff 13.24 |
| pfdcp | 18 samples | 0.74 to 0.95, 14.95 in all | 0.97 to 1.08, 18.18 in all | 0.72 to 0.78, 13.64 in all | not recorded by the deck |
| model | 3 | tt 6.45 / ss 4.87 / ff 4.68 | tt 6.92 / ss 4.96 / ff 5.05 | tt 5.99 / ss 4.38 / ff 4.33 | tt 12.68 / ss 11.55 / ff 11.36 |
| loop | 3 | tt 10.77 / ss 12.49 / ff 12.75 | tt 12.21 / ss 14.16 / ff 14.69 | tt 10.73 / ss 12.44 / ff 13.01 | tt 16.84 / ss 17.44 / ff 18.04 |
| loop_full | tt | 23.29 (its deck 1086.1 CPU-s) | 26.50 (its deck 1253.1 CPU-s) | 21.91 (its deck 1072.1 CPU-s) | 20.31 |
| logic | 1 | 2.41 | 2.67 | 2.34 | 10.59 |
| reset | 1 | 0.00 | 0.00 | 0.00 | 0.00 |
| flow | 1 | 8.45 | 9.91 | 8.70 | 11.25 |
| hold | 3 | 0.10 to 0.14 | 0.11 to 0.13 | 0.11 to 0.14 | not recorded by the deck |
| ilfd_alone (signoff/ilfd_core.toml) | 3 | tt 3.40 / ss 2.55 / ff 2.98 | tt 3.78 / ss 2.91 / ff 3.39 | tt 3.25 / ss 2.39 / ff 2.89 | tt 10.48 / ss 8.48 / ff 9.69 |
| fault cal_run_edge (logic) | 1 | 2.61 | 2.61 | 2.31 | 2.33 |
| fault cp_standby_tie_swapped (hold) | 3 | 0.11 | 0.11 to 0.12 | 0.11 to 0.12 | not recorded by the deck |
| fault lpf_wl_swapped (model) | 3 | tt 5.90 / ss 4.29 / ff 4.91 | tt 5.62 / ss 4.52 / ff 4.42 | tt 4.98 / ss 3.64 / ff 3.69 | tt 2.76 / ss 2.22 / ff 2.23 |

In CI-25 the loop bench's ngspice runs at ss took 12.47 CPU-minutes: run 2 234.1 s, the four pass A
runs 296.2 s (the code-8 pair 158.2, the chosen code's pair 138.0), run 1 79.6 s, the fit's runs
the rest; at tt, with two pass A runs, 10.75. The model bench at tt ran its cold starts, noise runs
and hold deck side by side after the fit (`signoff sim signoff/radtank.toml model --corner tt` by
hand: 3.64 minutes wall on the tree committed as c643edc, against 4.65 one after another at 1f9f291,
every figure the same).
