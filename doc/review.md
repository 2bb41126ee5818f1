# Radtank review table

Each finding of the Radtank design review, the test or run that covers it, and its state. "Shown"
means the named run was made and prints the figure; "open" means the part that would test it is not
built yet, and the item stands in `signoff/pending`. Figures name their runs in the datasheet
(README, "Results").

| finding | covered by | state |
|---|---|---|
| DR-O1 band search misses 40 µs or picks a wrong band | model `coldstart_us` at three references; logic wrong-band case; chain divides over 7.1–8.5 GHz (`chain` bench) | open: logic and model not built. The divider chain's range is checked at 3.55 and 4.25 GHz ILFD output by the `chain` bench |
| DR-O2 exact count equality where the ratio is not whole | logic case, 100 seeds; `ilfd` bench applying the logic's ±1 rule | in part: the `ilfd` bench applies the ±1 rule at the worst gate phase; the logic case is open |
| DR-O3 lock cannot see a railed loop | `vwin` comparators; logic "railed" case | in part: `vwin` built and its trip points printed by the `vwin` bench at every corner; logic case open |
| DR-O4 sequences leave the divider reset and the PFD wrong | `pfd.rstb`, `cml_latch.rstb`, `bias_en`; logic cold-start and standby cases; model relock with PFD state held | in part: `pfd` has `rstb`, `cml_latch` and `tspc_div2` have `rstb`, `bias` has `en`; the loop deck releases the divider as at wake; logic and model cases open |
| DR-O5 loop bench start phase is not the preset one | `loop` prints `phi0_ps`; model comparison | in part: the loop deck releases the divider as at wake and `phi0_ps` is printed (-448 / -589 / -624 ps at tt / ss / ff in the CI runs; aimed at -450 ps from a divider-alone latency run, so that one ILFD period of spread keeps it over 300 ps); the model comparison and the two-start test come with the model |
| DR-L1 cold start at 237.5 MHz | model `coldstart_us` at ss, 237.5 MHz, seeds 2 codes off | open: model not built |
| DR-L2 gate quantisation fails good chips | logic case, 20 seeds at ss; `ilfd` bench rule | in part: as DR-O2 |
| DR-L3 peaking over 1.5 dB at ff and window ends | filter at fc/6 and 6·fc; `vco` prints Kvco at three points; `pfdcp` prints Icp at the window ends; model peaking at every band | in part: filter built at fc/6, 6·fc; `vco` prints the two half-window slopes of every band (102–148 MHz/V at tt), `pfdcp` the pump's gain at both window ends; the model is open. Found on the way: R·C moves about ±22% over the res and cap corners together (wider than the ±10% the plan's peaking budget takes), and the pump's gain in lock is 660–780 µA, not 600: both for the model's peaking row |
| DR-L4 railed loop reported locked; band chosen with no margin | `vwin`; logic "railed" case; model at ss at both reference ends | in part: as DR-O3 |
| DR-L5 wake into a PFD held at UP | `pfd.rstb`; model relock sweep; logic standby cases; loop deck with fb stopped | in part: `pfd.rstb` built; the loop deck raises pfd_rstb and cp_en just before the first fb edge; the rest open |
| DR-B1 cold-start windows and the three-count test | logic bench with ±1 gating, ss, 237.5 MHz | open: logic not built |
| DR-B2 first-cut filter peaks 1.52 dB | filter at fc/6; model peaking per band | in part: filter built as fixed; model open |
| DR-B3 band overlap under 1/3 at ss | `vco` prints `overlap_min` at every corner | shown: `vco` in the CI runs gives 0.607 / 0.544 / 0.648 (tt / ss / ff) |
| DR-B4 relock phase at wake uncontrolled | resettable CML latches; release from a ref edge; model relock sweep; ten transistor cycles | in part: `cml_latch.rstb` built; the loop deck releases the chain from reset at a chosen time; the rest open |
| DR-B5 CI time | each bench's time in the Radtank CI times | shown: every bench's time recorded from two CI runs (41 and 28 min whole; the transistor loop 33.7 and 23.3 min at tt, at the 30-minute rule); the two-run form is not taken |

## Second review of the plan (three cases, read from the plan; none simulated by the reviewer)

| case | where | finding | state |
|---|---|---|---|
| 1. Dividers held in reset while search and calibration count | logic sequencer, model | Held for the plan as written: the cold-start list raises div_en with div_rstb low and releases the divider only after calibration, so every count window would see a dead fb2. Rule for the logic (not built): div_rstb rises (the chain runs) before the band search; after calibration it falls again and the divider is released as at wake, from a ref edge; a count window with no fb2 edge is no count, never a zero that three agree on. Rule for the model (not built): fb2 stops whenever div_rstb or div_en is low. | not built yet: logic and model; listed in `signoff/pending` (case-div-rstb-counts) |
| 2. A wrong seed trim leaves calibration without a reference count | logic band search and calibration | Held for the plan: when seed ± 1 disagree, the band has no accepted count, and the scaled W_c is not a safe stand-in (locked codes read 76 of 80 and fail while free-running codes near 3.95 GHz pass). Rule for the logic (not built): such a calibration takes its own reference, the count shared by the longest flat run of trims over at least 128 cycles, and shifts every seed by the offset found; the cold-start budget must hold with it; tested with seeds off by 2 codes and more. | not built yet: logic; listed in `signoff/pending` (case-wrong-seed-calibration) |
| 3. Calibration can pick a trim with under 1% margin while the divider row passes | `ilfd` bench, calibration rule | Held for a bench that ignores gate phase. The `ilfd` bench now applies the logic's ±1 rule at the worst gate phase (a code that slips by less than about one count in W_c may pass or fail, and the worse choice is taken) and also judges each band's trim kept after a one-band correction; it prints `margin_pct` as the least of all of these, with `margin_cal_pct` and `margin_kept_pct` beside it. The project's own row `divider_margin_kept` holds the kept-trim case to the same 1%. | fixed: `ilfd` in the CI runs gives margin_pct 4.806 / 2.708 / 6.294 % (tt / ss / ff), margin_kept_pct the same, margin_cal_pct 5.215 / 3.150 / 6.663 % |
