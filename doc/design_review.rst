=====================
Radtank review table
=====================

The project's review table, as the Radtank specification and the Radtank architecture (section
"Project") name it: each finding of the Radtank design review, with its failing case, its severity,
the fix or the reason for none, the test or run that covers it, and its state. Severity is the
review's: the first round's fifteen findings were each counted among its reviewers' five serious
faults; the later cases carry the severity the review gave them (medium or high), or, for the
second review's three cases, the effect the case had on the plan as written.

States:

- **met**: the covering test exists, ran in the named run, and passes.
- **unmet**: the covering test exists and ran, and fails; its row stands in ``signoff/pending``
  with its best figure.
- **not built**: the covering test does not exist yet; it stands in ``signoff/pending``.

Runs named here: *CI-6* is the CI run of this issue's final commit (``.ci/run`` on a clean clone
with an empty HOME: ``signoff run`` whole on ``signoff/radtank.toml`` and
``signoff/ilfd_core.toml``), whose figures the Radtank datasheet and the Radtank CI times give; *CI-7* is the same check on commit
f9c70cf, with the loop benches' runs shortened, which met the same rows. *CI-10* is the same check
on commit b8ae147, with the drawn divider core simulated from its extraction and the seed tables
fitted on it: every row that CI-6 met is met there too. *CI-13* is the same check on commit
abbec01, with the flow and the jitter estimate: both configurations gave SIGNOFF PASS. *CI-15* (commit dcc7de8) is the same check with the divider's release at wake
(wrel) in the analog top; it missed cold_start at tt. *CI-16* (commit 586be26) is CI-15 with the
controller's fix for that. signoff/ilfd_core.toml gave SIGNOFF PASS, and signoff/radtank.toml
SIGNOFF OPEN (the project's row wake_phase unmet, on the pending list). Its figures are the Radtank
datasheet's.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 24 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - DR-O1
     - Every cold start: three counts a step with an 850-cycle last window make the search 43 µs alone, and short binary windows end one band short at 240.6 MHz, railing vctrl at 0.3 V.
     - serious
     - Error-directed search (band 16, jump by ε/step with the bank step in a register, recount, final count, neighbour from the remaining error); the chain divides over the whole range the search visits.
     - model ``coldstart_us`` at 237.5, 242.19 and 246.875 MHz (row cold_start, every corner); logic bench cases cold_tt_237.5, cold_tt_246.875, band_pick_ss; ``chain`` bench
     - met: cold_start in CI-6; logic bench 0 failures of 22 cases in CI-6
   * - DR-O2
     - At vdd/2 the ratio fvco/32·fref is off by up to 0.35%, so an asynchronously gated count reads W or W+1: three counts agree about half the time, calibration's run breaks and the chosen trim shifts 1-1.5 codes (margin ≈ 0.6%).
     - serious
     - 'The same count' and 'counts right' mean within ±1 on equal windows, against the band's accepted count scaled to the window; one rule in the logic, the model and the ``ilfd`` bench.
     - logic bench case centring_tt (target ±0.3% off, the chosen trim against the run's centre); ``ilfd`` bench applying the ±1 rule at the worst gate phase (row divider_margin); the review's run: ``python3 -m benches.logic review``, 100 gate phases at tt (tests/cases/review_gate.json from scripts/review_gate.py; by hand, outside CI)
     - unmet (pending list, gate-phase-review): the 100-phase run at commit b57a355 (with DR-L2's: 120 cases, 3.36 CPU-minutes; f(band, vdd/2) = 32 fref (1 + x), x evenly over ±0.003, the chosen band's -0.288..+0.308 %) gave trim less the centre of the codes that lock -1.0: 22, -0.5: 60, 0: 18, all within one code (least lock margin of the chosen trim at 32 fref 5.813 %); no wrong-seed branch, no extra search window, no cal_fail, no band short; but 23 of 100 calibrations widened one code past what exact counts call for, because a code next to the lock run whose edge lies within 0.415 % of the oscillator counts right on W_c = 80 (Radtank design notes, "Gate-phase review runs"): the review's "no false sweeps" is not met. centring_tt, which now fails on any false sweep too, passes (``python3 -m benches.logic`` at b57a355, by hand: 0 failures of 33, 2.04 CPU-minutes); divider_margin met in CI-22. The same run on the gated controller (the RTL and benches of commit bfbc3ba, 3.44 CPU-minutes) gave the same histogram and the same 23; no fix attempted yet (pending list, gate-phase-review: a recount of the end codes on a longer window costs more cold-start time than ss has)
   * - DR-O3
     - Target 0.6% beyond the chosen band: a 64-cycle window reads W 61% of the time, so locked rises; loss of lock needs \|count − W\| ≥ 2 and never fires.
     - serious
     - ``vwin`` comparators on vctrl; lock needs vctrl inside the window; railed for 2 µs is loss of lock and steps the band toward the rail.
     - logic bench cases railed_up_tt, railed_down_tt (locked stays low, the band steps) and gate_jitter_tt (gate moved by one count in every lock window: locked holds); ``vwin`` bench
     - met: logic bench in CI-6
   * - DR-O4
     - Cold start never releases div_rstb; nothing enables bias; in standby the PFD holds UP and at wake cp_en rises before the oscillator runs, pumping 6-18 pC.
     - serious
     - div_rstb low in reset and whenever div_en = 0, released after a counted wait; ``pfd`` has rstb; cp_en rises at the release; a bias_en output.
     - logic bench cases (every cold start checks fb2 toggles in its count windows; stby_in_search_tt, stby_hold_tt); reset test; model relock with the PFD held through standby
     - met: logic bench and reset test in CI-6; the analog top's retimed release (wrel) is built and ran in CI-15 and CI-16 (its wake-phase row is unmet: DR-B4)
   * - DR-O5
     - The first fb edge after release falls in any of 32 positions 128 ps apart, so a model started from the nominal phase is off by k·128 ps.
     - serious
     - The loop deck releases the divider as at wake; every transistor run is made twice, a first pass measuring the deck's own first fb edge and a second placing the reference from it; the model starts from the run's measured φ0 and vctrl; ``phi0_ps`` printed.
     - ``loop`` (run 1, run 2) and ``loop_full`` print ``phi0_ps``; rows model_agreement and model_agreement_typical
     - met: φ0 within 2 ps of the −350 ps aimed at at every corner (Radtank design notes, "Loop in the two-run form"). The two-start run (``RT_CORNER=tt python3 -m benches.loop review-o5`` at commit fc60325, by hand, 45.9 CPU-minutes): ±40 fC across the ILFD's tank before the oscillator's kick put the ILFD in its two states (phase against the sampling edge 13.1 and 142.1 ps of its 257.9 ps period), and the first fb edge moved by 129.0 ps between them (12.4454 against 12.3164 ns); loop_full's settle from each, the reference placed from the deck's own start: φ0 −221.5 and −350.4 ps, model error 14.19 and 15.45 % (1.27 points apart, both within model_agreement_typical's 20), lock wander 3.93 and 5.11 ps, offset −6.81 and −1.85 ps. The model, started from each run's measured φ0, follows both starts
   * - DR-L1
     - Cold start at 237.5 MHz: clk = 8.42 ns; the plan's windows give 97 µs, a failed three-count check adds 115 µs.
     - serious
     - Adapted: the count clock stays fb/2 (the specification fixes it); the windows are cut by the error-directed search of DR-O1.
     - model ``coldstart_us`` at ss, 237.5 MHz, targets at band boundaries, seeds 2 codes off; logic bench cases cold_ss_237.5_edge_seed+2, cold_ss_237.5_mid_seed-2
     - met: cold_start at ss in CI-6; logic bench in CI-6
   * - DR-L2
     - At 59 cycles a code reads W+1 one time in five; a 5-code run survives 31% of the time; margin ≈ 0.1%.
     - serious
     - As DR-O2, with W_c ≈ 80 cycles so that a code one step past its lock edge misses by ≥ 2 counts.
     - ``ilfd`` bench (worst gate phase); logic bench cases at ss (band_pick_ss, cold_ss_*); the review's run: ``python3 -m benches.logic review``, 20 gate phases at ss (by hand, outside CI)
     - met in the review's 20-phase run at commit b57a355 (run with DR-O2's: 120 cases, 3.36 CPU-minutes; the chosen band's f(vdd/2) -0.341..+0.244 % off 32 fref): trim less centre -0.5 in all 20 (the rule's own pick on the six codes that lock), no false sweep of any kind, least lock margin 2.702 %. The codes next to the lock run all lay 0.441 % or more past their lock edges there, so the mechanism that fails DR-O2 at tt was not met at ss; the run does not show that it can't be
   * - DR-L3
     - Peaking over 1.5 dB at ff (R·C −19%) and near the window ends (Kvco·Icp halves: 2.4-2.9 dB).
     - serious
     - Zero at fc/6, pole at 6·fc; varactor in three groups at staggered gate bias for a flatter Kvco; pump code per band chosen for the least worst peaking; Kvco a table over vctrl; peaking at the worst band and vctrl.
     - model ``peaking_db`` (row peaking, every corner, every band over the window); ``vco`` prints Kvco
     - met: peaking in CI-6; the architecture's 0.85-1.4× loop-gain budget itself is not held (pending loop-gain-range)
   * - DR-L4
     - ss, overlap 1/3, target between two bands' f(vdd/2): a railed loop reads W in 7 of 8 windows and is reported locked.
     - serious
     - ``vwin`` as DR-O3; loss of lock steps the band toward the rail by vwin, not by the count's sign; overlap ≥ 1/2 at tt with f(vdd/2) centred.
     - logic bench cases railed_up_tt, railed_down_tt; ``vco`` ``overlap_min`` and ``centre_dev_max``; model cold starts at ss at both reference ends
     - met: logic bench and vco in CI-6
   * - DR-L5
     - Wake into a PFD held at UP at a random divider phase; standby before the first lock wakes into a half-searched band; one div_rstb would stop the logic's own clock.
     - serious
     - pfd.rstb held with cp_en low; wake releases the divider from a ref edge; standby is a hold only after a lock; the ref/2 divider is never reset.
     - model ``relock_us`` with the wake phase swept (row relock); logic bench cases stby_in_search_tt, stby_in_cal_tt, stby_hold_tt
     - met: relock and logic bench in CI-6. The loop deck with fb stopped for 1 µs (``RT_CORNER=tt python3 -m benches.loop review-l5`` at commit fc60325, by hand, 66.7 CPU-minutes): no fb edge in 1.057 µs of standby; the pump's UP and DN and the PFD's reset held at 0.2 mV or less while fb was stopped and at 6.6 mV or less from cp_en's rise to the first comparison; the first fb edge after the wake -60.5 ps from its ref edge, back to -3.2 ps in ten reference cycles, monotone. Found: the deck's standby droop, 4.03 nA, is about six times the hold bench's at tt (pending list, l5-standby-droop); other corners not run
   * - DR-B1
     - Cold start windows and the three-equal-count test: 43 µs for the last step, 115 µs a fallback sweep.
     - serious
     - As DR-O1 and DR-O2; budget start-up 2, search 18, calibration 7, close and lock 4.5, one band correction 4 µs.
     - logic bench with ±1 gating at a fixed-seed phase, ss parameters, 237.5 MHz, targets at band middles and edges, seeds 2 codes off (cases in tests/cases/logic_cases.json); model ``coldstart_us``
     - met for the 40 µs row; the search's 18 µs and calibration's 7 µs sub-budgets are missed (18.7 and 6-10 µs, Radtank design notes, "Logic")
   * - DR-B2
     - First-cut filter peaks 1.52 dB at typical, up to 3.1 dB with spread.
     - serious
     - As DR-L3.
     - model ``peaking_db`` at every corner per band over the window
     - met: peaking in CI-6
   * - DR-B3
     - MIM +10% widens the band step to 40.7 MHz while the 0.54 V window narrows the band to 59.4 MHz: overlap 0.315 at ss.
     - serious
     - Oscillator range widened (now about 7.19-8.39 GHz at tt), covering 7.60-7.90 GHz at every corner and at the res and cap crossings.
     - ``vco`` ``overlap_min`` (row band_overlap, every corner)
     - met: band_overlap in CI-6
   * - DR-B4
     - ss, lowest gain: a wake error up to ±2.1 ns saturates the pump; settling 0.9-1.7 µs.
     - serious
     - Resettable CML latches; release from a ref edge retimed on the ILFD output (wrel), the chain's clear state taking its latency off the first cycle; the PFD opened after the sampling edge; held-node leakage ≤ 5 nA at 125 °C.
     - ``loop`` pass A at each corner twice, the reference half an ILFD period apart: the first fb edge against the ref edge it answers (rows wake_phase, at most 300 ps, and wake_in_sweep); model ``relock_us`` with 5 nA of droop at the lowest loop gain and the wake phase swept over each corner's transistor bound; ``loop`` run 2 (ten transistor cycles from the release)
     - unmet in part: relock, run 2 and wake_in_sweep met in CI-16; wake_phase unmet at every corner, 301.0 / 746.7 / 324.4 ps against 300 (pending radtank:spec:wake_phase, with its figures)
   * - DR-B5
     - 210 core-minutes in the models configuration, +30 for the drawn divider, +85 for faults; a 35-minute transistor loop a corner.
     - serious
     - Each bench's time measured; the loop in the two-run form at every corner and the whole transistor settle at tt alone; faults on the shortest benches.
     - the Radtank CI times (CI-6 to CI-16 under /usr/bin/time)
     - met in CI-16: 142.0 CPU-minutes against 150, 30.1 minutes wall (CI-12, on a loaded machine, took 153.4); unmet in CI-25 and CI-26, on a machine that ran the same benches slower: 156.3 CPU-minutes and 35.3 minutes at signoff's default -j, 174.7 CPU-minutes and 27.8 minutes at -j 32 with loop_full at a higher priority; met again in CI-27 with the same configuration: 148.6 CPU-minutes, 23.3 minutes wall (the margin is thin: pending list, bench-cpu; the Radtank CI times)
   * - Case 1
     - The cold start raised div_en with div_rstb low, so fb2 was dead in every window and three zero counts agreed.
     - high: no cold start could succeed
     - div_rstb high through search and calibration, then low, then the aligned release; a window with fewer than W/2 counts is no count; the model stops fb2 whenever div_rstb or div_en is low.
     - logic bench case dead_divider_tt (div_fail, no lock, no zero count accepted); every cold-start case
     - met: logic bench in CI-6
   * - Case 2
     - With seed ± 1 disagreeing there is no accepted count, and the scaled W_c passes free-running codes near 3.95 GHz while locked codes read 76 of 80.
     - high: a wrong calibration on a chip whose seed is off
     - The wrong-seed branch: its own reference (a run of at least 4 codes bounded by codes that read outside it on their own side, or by the end of the trim range) and a seed shift (R4).
     - logic bench cases with seeds 2 and 4 codes off (cold_ss_237.5_edge_seed+2, cold_ss_237.5_mid_seed-2, cold_tt_242.19_seed±4, cold_ss_237.5_seed±4); model cold starts with seeds 2 codes off
     - met: logic bench and cold_start in CI-6
   * - Case 3
     - Codes at ±2.6% from a ±2.5% lock range slip by only 0.57 count, so gate phase decides them and the margin can fall to 0.77%.
     - medium: a pass of the divider row that hides a sub-1% margin
     - The ``ilfd`` bench judges the worst gate phase and the trim kept after a one-band correction.
     - ``ilfd`` ``margin_pct`` (row divider_margin) and ``margin_kept_pct`` (project row divider_margin_kept_trim)
     - met: both in CI-6
   * - R1
     - The 32-clk wake wait is 269 ns at 237.5 MHz; restart plus settling is 0.87-0.97 µs against the 1 µs row.
     - medium
     - The wake wait is a register whose reset value comes from the fitted start-up at ss (seed generator); the wake bound is 300 ps; restart ≤ 0.15 µs, settle ≤ 0.65 µs.
     - model ``relock_us`` at every corner with the wake phase swept over the transistor release's bound at that corner, 5 nA, lowest gain
     - met: relock in CI-6 and CI-16; the release's wake bound itself exceeds 300 ps (DR-B4)
   * - R2
     - Every table stopped at the pump window, but every large transient leaves it (the ff loop failed there).
     - high
     - Oscillator and pump tables from 0 V to vdd with both pump currents; runs print ``vctrl_min_v`` and ``vctrl_max_v``.
     - the model's fit (benches/fit.py) and run 1's behavioural oscillator over 0..vdd; ``loop`` and ``loop_full`` print the vctrl extremes
     - met: printed in CI-6
   * - R3
     - Ten transistor cycles can't show a wrong model: C1 halved or loop gain × 0.8 stay within 20%.
     - high
     - ``loop.model_error_pct`` over run 1's whole settling response from ≥ 300 ps; ``loop_full.model_error_pct`` on the whole transistor loop at tt.
     - rows model_agreement (every corner) and model_agreement_typical
     - met: both in CI-6
   * - R4
     - ss, 237.5 MHz, seeds 2 codes off: the branch swept 16 × 128 clk, 45-53 µs.
     - high
     - The branch sweeps outward on W_c and stops at the first bounded run, shifts every seed, and the chosen band's calibration narrows to seed ± 2.
     - model ``coldstart_us`` with seeds 2 codes off at every corner; logic bench with seeds 4 codes off
     - met: cold_start and logic bench in CI-6
   * - R5
     - The first loop's CI took 145 CPU-minutes before any of this issue's benches.
     - medium
     - Budget rebuilt from measured times; the ``ilfd`` bench cut from about 13 to about 7 CPU-minutes a corner (over its 5); the transistor settle at tt alone; faults on the shortest benches.
     - ``.ci/run`` under /usr/bin/time (the Radtank CI times)
     - met in CI-10 (117.1 CPU-minutes); the extracted divider simulated finger by finger had taken CI-8 to 196.9, so the fingers are merged into one instance a device (Radtank design notes, "The drawn divider core")

Review of the built loop (T1–T18)
---------------------------------

The review of the built loop (Radtank design review, section "Review of the built loop") found T1–T18
on main after the divider's release was built. *CI-19* is this issue's first CI run (``.ci/run`` on a clean
clone of commit 039d37e, with an empty HOME: ilfd_core SIGNOFF PASS, radtank SIGNOFF OPEN on bandwidth_high and wake_phase, 163.8 CPU-minutes), without the wake calibration's circuits; *CI-20* is its last (a clean clone of commit 494508f, with an empty HOME: the wake calibration's circuits in the analog top, the lean controller; ilfd_core SIGNOFF PASS, radtank SIGNOFF OPEN on bandwidth_high alone, 145.1 CPU-minutes and 33.6 minutes wall); *CI-21* ran the same circuits and logic with a run record from every bench (a clean clone of 76e87e4: the same verdicts and figures, 127.4 CPU-minutes, 29.9 minutes wall); the runs named ``signoff sim`` are designers' runs of one
bench at one corner, outside CI, each with its commit. Findings that later issues build stand as not
built, with the issue's part that builds them.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 24 20 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - State
   * - T1
     - Standby at ss, 125 °C: bias_en falls, vbp floats on Cc with the source on; 10.2 nA into vctrl for about 50 µs; the hold was measured with the bias on.
     - high
     - The pump's standby state (cp MB1–MB8, R7, R8): a detector on ibias clamps vbp to vdd, ties dump, sp and sn to a 3/4-vdd divider that is on only in standby, and takes Cc off vbp so that it keeps vbp's operating value for the wake; the preset gate's PMOS well on vdd.
     - bench ``hold`` (bias, pump, filter, window comparators and the oscillator's varactors through the standby sequence, every corner), row hold_droop (−5..5 nA); a 100 µs run at ss, 125 °C and the 125 °C crossings outside CI
     - met on the schematic: droop_na 0.69 / 3.12 / 2.24 nA (worst of three lock points) at tt / ss / ff (signoff sim at 43561b3), in CI-19 and CI-20 as row hold_droop (the same figures); a 100 µs run at ss, 125 °C shows no slow node (the current moves by at most 0.44 nA from 3 to 100 µs, from vwin); at ff, 125 °C 11.43 nA at 0.30 V, 6.75 nA of it the varactors (pending list, hold-ff-hot)
   * - T2
     - Locked at 246.875 MHz, a +1 % reference step the band can't reach: each slip pulls vctrl below vhi for 3 clk, which restarts the railed timer; locked stays high.
     - high
     - Each rail's timer counts up on a clk cycle at the rail and down on a cycle off it, so a slip's short excursion does not restart it; railed for 2 µs loses lock and steps the band toward the rail.
     - logic bench cases ref_step_246.875_up_tt and ref_step_237.5_down_tt (±1 % reference steps the locked band can't follow)
     - met: logic bench at a044ff1 (0 failures of 32), lol rises 2.13-2.24 µs after the step and the band steps; the old controller kept locked high after +1 % at 246.875 MHz (the review's case); in CI-19 and CI-20 (0 failures of 33)
   * - T3
     - vlo and vhi both high: the controller searches again about four times in 100 µs, forever, with lol = 0.
     - medium
     - vlo and vhi high together for 8 clk (checked after the bias wait and after a wake's wait) set cmp_fail (STAT2) and stop in state 11.
     - logic bench cases cmp_stuck_reset_tt and cmp_stuck_locked_tt
     - met: logic bench at a044ff1; in CI-19 and CI-20
   * - T4
     - SHIFT reads back the working value: writing 3 reads 0 until the next search.
     - low
     - Every writable register reads back what was written: SHIFT the host's value (the working shift in SHIFTW), CTRL bits 2:0, WKCODE.
     - logic bench case readback_tt (every writable register)
     - met: logic bench at a044ff1; in CI-19 and CI-20
   * - T5
     - The release's first fb edge lands −86..+301 ps at tt, +360..+747 at ss, −324..+63 at ff: the chain's delay below the ILFD spreads about 700 ps over the corners.
     - high
     - A wake calibration: after the first good lock window of a cold start, with the pump off, two trial releases a code (wpol 0 and 1, the sawtooth's two points half an ILFD period apart) read by a sampler; both late steps the code down, both early up, one of each ends it (WKCAL, kept through standby). The circuits: a 4-bit wake code of half ILFD periods (the first divider's quadrature selector and every stage's clear state), wpol mirrored behind the ILFD's clock inputs (no device on the ILFD), the sampler wsamp.
     - row wake_phase (loop bench: pass A at code 8 at both references, the rule applied, pass A at the chosen code); logic bench cases of the calibration at each corner's errors, wkcal_fail_tt (no sign change: wk_fail, the fixed code kept), wkcal_cut_ss (standby in the middle), a restart in the middle, wkoff_ff
     - met on the designers' runs, in the product again: the circuits were reverted out for CI's CPU (d4c7bc4) and returned at 76c7832 with the whole-top decks on the KLU solver; signoff sim loop at 8d3bc64 (tt at the same tree before KLU reached run 1): codes 8 / 5 / 10, wake_phase 236.28 / 254.74 / 231.82 ps at tt / ss / ff (Radtank design notes, "The wake calibration's circuits back in the product, on the KLU solver"); in CI-20 the same codes and figures, the row met at every corner (CI-19, without the circuits: 301.0 / 746.7 / 324.4 ps); cold start within 40 µs at every corner with the calibration inside it (36.49 / 37.68 / 31.84 µs in CI-20); the polarity swap and the trial's sampler on transistors at every corner (benches.loop wpol by hand: tt at d8719d4, ss and ff at 3004c3b; the swap within 2.2 ps of half an ILFD period, every trial's sign read right, down to fb 3 ps late at ss)
   * - T6
     - vctrl at a rail after 100 µs of standby: the model's phase settles in 1.16 µs.
     - medium
     - Relock takes the hold bench's droop at its corner, run afresh by the model bench (doubled, its sign kept), in place of 5 nA of either sign; relock from either window threshold printed as information (relock_rail_us); the logic's band check at a railed wake (T2–T4's change).
     - model bench: relock_us (row relock), relock_droop_mv, relock_rail_us; logic bench's railed-wake case
     - met in the model: relock 0.578 / 0.421 / 0.619 µs at tt / ss / ff in CI-20 with the measured droop and the calibrated wake's ±300 ps (0.780 / 0.917 / 0.834 µs in CI-19, swept over the fixed clear state's bound); from a window threshold relock_rail_us 1.081 / 1.141 / 0.918 µs in CI-20 (information), and the logic does a band check first at a wake with vlo or vhi set (state 12, case wake_railed_tt, logic bench at a044ff1); in CI-19 and CI-20
   * - T7
     - The divider's free-running table at ss is 5 % off on codes 8–15 (two decks, the tank not settled).
     - high
     - The fit's free-running table in one deck (benches.fit.run_ilfd_free): every code with the ilfd bench's loads (the first CML divider, the release's clock pairs) and vb, vbn at the bias cell's operating point, the tank started at its DC, counted over the second half of an 8 ns run; codes 8 and 15 again in the ilfd bench's own 12 ns runs, the fit failing where one differs by over 0.5 %; the pulled runs in the same deck; the three corners refitted and the seed table generated again (trim seeds of bands 5-31 one code lower).
     - the fit's check in every model bench (codes 8 and 15, CI-28); by hand at ss (9d5c924): codes 7 and 8 at 3.857 and 3.770 GHz (3.869 and 4.070 before), code 15 at 3.353 GHz (3.501 before; the ilfd bench's 3.343 in the review); the logic bench's cold starts at ss with the seeds as generated and 2 codes off (rows cold_start, logic_bench)
     - met: the one-deck table within 0.01 % of the runs of their own at tt and ss (by hand); cold start 37.63 µs at ss and every logic case met in CI-28 (Radtank design notes, "The loop at 3 MHz, and the fast relock")
   * - T8
     - The bandwidth is 1.2–3.4 times the specification's 3 MHz (the pump code chosen for the least peaking).
     - high
     - The pump's sink mirrors a reference of 0.25 vdd over an rppd of the filter resistor's width (Icp·R follows neither the res corner nor the bias: it moved 1.41x between ss and ff), codes of 8-11 units (about 10 % a step), the filter at C1 42.8 pF and C2 1.94 pF, and each band's code chosen for fc within 2.0-4.5 MHz with peaking ≤ 1.5 dB at every corner, nearest 3 MHz (model.gain.choose_pump_codes); the model's rows at the codes the controller sets (its generated table); a fast relock setting (pump +12 units, R to 2/3) at each restart and band correction, ended inside a 4-clk hold of the pump.
     - rows bandwidth_low, bandwidth_high, peaking (model bench, every corner); the fast setting's figures printed; relock with the controller's FASTLEN and FAST_HOLD; the logic cases fast_wake_tt, fast_wake_len20_ss, fast_off_ff and the band correction's check in railed_up_tt and railed_down_tt; the switch run on transistors (by hand)
     - met in CI-28 to CI-31, CI-33 and CI-34 (SIGNOFF PASS from CI-29 on, but CI-32, which failed its faults on the hold deck's shunt): fc 2.24-4.05 / 2.17-3.72 / 2.07-4.33 MHz and peaking 1.14 / 1.00 / 1.42 dB at tt / ss / ff; relock 0.630 / 0.572 / 0.584 µs (stretch 0.5 µs unmet, pending list); the loop-gain budget 0.85-1.4x unmet (0.68-1.76x, pending list); at the crossing ss, -40 °C bandwidth_low 1.73 MHz: no table of one pump code a band can hold it (analysis; pending list, bandwidth-crossing); the switch's own phase step on transistors, against the same run with the fast setting kept, 1.198 times the model's (by hand at 6578c9f; the move from the error at the switch, which holds the run's own settling and wander, 1.28 times); at the twelve crossings relock 0.485-0.682 µs and cold start 31.05-39.92 µs (make crossings at ba87f8e)
   * - T9
     - Supply pushing is 3–7 times Kvco.
     - high
     - Not built here: the issue on noise and supply, part 3.
     - —
     - not built
   * - T10
     - The pump's noise is taken with the replica loop open.
     - high
     - Not built here: the issue on noise and supply, part 1.
     - —
     - not built
   * - T11
     - The whole transistor settle stops on its slow tail (settled judged against its own last 20 cycles).
     - high
     - benches/phase.py fits each settling run's tail (edges from 40 % of the run) with A + B exp(-(t - ta)/tau): A is the offset, the slow mode left at the run's end and the fit's residual decide PREFIX_converged; settle_ns is judged against A.
     - project rows loop_settled (run 1, every corner) and loop_full_settled (tt); loop_full to 1 µs by hand (``python3 -m benches.loop full-long``)
     - built; both converged in CI-28 to CI-30 at every corner; the 1 µs run (by hand at 953a062) shows the CI length's fitted offset (+0.60 ps) off the longer run's (-8.64 ps before the switch): within the rows, but the fit at 0.22 µs misses a slow mode of about 9 ps (pending list, loop-full-tail; Radtank design notes, "The loop at 3 MHz, and the fast relock")
   * - T12
     - At a crossing (ss, −40 °C) ngspice's gmin notes split an echo line on the console; the fit's parser raised "too many values to unpack" and no model row was measured.
     - medium
     - Every value of the command benches' ngspice runs is written by the run to its own file (``echo ... >> NAME.values``, wrdata, write, print to a file) and read from it; a file or row that can't be read stops the bench with the run's name.
     - model bench at ss, −40 °C and at ff, 125 °C, 1.14 V (signoff sim at 39c25fb, outside CI); model, ilfd and ilfd_alone at tt against e6b776e (the same figures); the crossings below
     - met: both crossings measured every model row (the jitter estimate runs at tt only); the figures at tt unchanged
   * - T13
     - The controller is about three times its need (8,053 cells, 996 flip-flops, 24.7 CPU-minutes of routing).
     - medium
     - First step: one copy of each seed table, a seed write in a search or calibration held and applied at the next start (1,060 to 888 flip-flops); then the lean controller (774 flip-flops, the flow's settings); then (the issue on the lean controller, parts 1 to 3) the clock gated by six of the kit's gating cells where nothing counts (standby, lock between its windows, the idle datapath, the host's registers and the seed tables), and the logic's power by mode from its own switching on the routed netlist (benches/power.py, called by the flow bench).
     - logic case held_write_tt; the logic bench's 33 cases, line for line as before the gates, and the reset test; the flow bench (route, setup, hold at slow and fast) and its power figures by mode
     - partly built: clock gated, routed clean with setup +0.672 ns and hold +0.056 ns, 7,738 cells, the flow bench 8.19 CPU-minutes with the power bench in it (CI-23); the logic's power at tt 6.88 mW in a cold start, 3.08 locked, 1.00 in standby, 3.04 in the wake (CI-23's flow bench; 11.06 / 11.08 / 10.78 / 11.06 without the gates; the default-activity 17.9 mW no longer given); logic bench 0 of 33 with every case line unchanged; then the second cut (registers that held what other state already gives, shared where their lifetimes don't overlap, narrowed to their values): 777 to 665 flip-flops, every logic-bench case line and the gate-phase review's output unchanged, the reset test 0 unknown; in CI-25 7,245 cells, setup +0.866 ns, hold +0.029 ns, the flow bench 8.45 CPU-minutes, the logic's power 4.90 / 2.93 / 0.83 / 2.90 mW; not met: about 400 flip-flops (665; pending list, lean-controller)
   * - T14
     - The model and the benches import each other.
     - low
     - model/ holds the loop model's equations alone (loop, gain with the linear loop, rows, noise, params) and imports nothing from benches/; the fit and the model bench moved to benches/fit.py and benches/model_bench.py, the relock plot to scripts/relock_plot.py; every bench ends in one shared tail (benches.record.main) that writes its run record and exits 1 on failure (the issue on the lean controller, part 4).
     - ``make layers``, the first step of ``make check``: fails when a line of model/ imports benches/ or a model module does not import with benches/ unimportable
     - built: make layers passed in CI-23 (a clean clone of f08b1e8), and the model bench, the logic bench (0 / 33) and the reset test (0 unknown) gave CI-22's figures again there (Radtank design notes, "Layers: the model and the benches")
   * - T15
     - DR-O2's 100-seed histogram, DR-L2's 20 seeds at ss, DR-O5's two starts and DR-L5's fb-stopped deck were never run.
     - medium
     - The issue on the lean controller, part 5: DR-O2's and DR-L2's runs built as ``python3 -m benches.logic review`` (tests/cases/review_gate.json, from scripts/review_gate.py; the centring case now fails on any false sweep); DR-O5's two starts and DR-L5's fb-stopped deck as ``python3 -m benches.loop review-o5`` and ``review-l5``; all by hand, outside CI.
     - ``python3 -m benches.logic review`` at b57a355 and again on the gated controller (bfbc3ba's RTL, 3.44 CPU-minutes); ``RT_CORNER=tt python3 -m benches.loop review-o5`` (45.9 CPU-minutes) and ``review-l5`` (66.7) at fc60325
     - run, all four: DR-O2 unmet (23 of 100 false widenings; pending list, gate-phase-review), DR-L2 met, DR-O5 met (first fb edge 129.0 ps apart between the ILFD's two states, model error 14.19 and 15.45 %), DR-L5 met with a find (standby droop 4.03 nA in the deck; pending list, l5-standby-droop); rows DR-O2, DR-L2, DR-O5, DR-L5 (Radtank design notes, "Gate-phase review runs" and "Loop-deck review runs")
   * - T16
     - Relock 1.23 µs and 1.11 µs at two of five crossings of process, supply and temperature.
     - high
     - Relock from the measured droop (T6); the model bench run at every crossing (T12) as a make target; the calibrated wake (T5) and the fast relock (the next issue) are the fixes for the slow crossings.
     - ``make crossings``: the model bench at each corner at -40 and 125 °C and 1.14 and 1.26 V (outside CI; Radtank design notes, "Crossings of process, temperature and supply")
     - with the loop at 3 MHz and the fast relock, the crossings run again (make crossings at ba87f8e, the model and hold benches; Radtank design notes, "The loop at 3 MHz, and the fast relock", Crossings): relock 0.485-0.682 µs and cold start 31.05-39.92 µs at all twelve, so both hold at both temperature ends of each process corner and at both supply ends; the rows at both temperature ends built and met in CI-34 (relock at most 0.638 µs, cold start at most 38.48 µs), then taken out of CI for its CPU (157.9 CPU-minutes with them; pending list, temp-end-rows); the hold deck's operating point at tt, -40 °C, 1.14 V found (its node shunt). Before: relock met at every crossing: 0.400-0.781 µs with the calibrated wake (make crossings at 8d3bc64; at 41ca913, before the wake circuits returned, 1.213 / 1.289 / 1.094 µs at ss -40 °C 1.14 V, ss -40 °C 1.26 V, ss 125 °C 1.26 V). Cold start unmet at one crossing, 40.152 µs at ss 125 °C 1.26 V (pending list, coldstart-crossing); the rows at both temperature ends in CI are the next issue's part 3
   * - T17
     - In one of 30 mismatch samples at tt, with fb 100 ps ahead, the down flip-flop sets again after its reset and dn stays high for 3.9 ns.
     - high
     - The reset is released only once both flip-flops hold their cleared state (clrb, a NAND4 of both masters' and slaves' inverted nodes; the latch rh holds the reset until then); the set-to-reset path and the up/dn overlap (246 ps at tt) are unchanged.
     - pfdcp's net charge against the offset over ±1 ns at vdd/2 (seven offsets): rows pfd_transfer_error (≤ 20 %) and pfd_transfer_monotonic on 6 samples a corner; 30 samples at tt and 10 at ss and ff outside CI (Radtank design notes, "The PFD's reset race and the transfer check")
     - met in signoff sim at 2a8cdc3: tt 9.95-15.17 % (30 samples), ss 13.74-18.71 % (10), ff 7.75-11.29 % (10), every sample monotonic; the old PFD fails sample 8 at tt (85.96 %); in CI-20 the rows ran on 6 samples at every corner (12.89-16.94 / 10.99-15.10 / 9.34-12.90 %, monotonic); in CI-19 the rows ran on tt's 6 samples only (12.89-16.94 %, monotonic: no corners were set), and at ss and ff on 6 samples in signoff sim at fced037 (10.99-15.10 % and 9.34-12.90 %), as CI runs them from 3623fed on
   * - T18
     - ``make loop`` stopped with make's error at its first missed row (wake_phase), so loop_full, vco and the plots never ran.
     - medium
     - scripts/main_job.py runs every step, then prints the rows met, missed and not measured, and exits non-zero at the end if a step failed or a row was missed.
     - a stand-in run (a stand-in signoff, 8 steps) and ``python3 -m scripts.main_job model@tt bias@tt plot:tuning`` at 39c25fb; ``make loop`` on a clean clone of 41ca913 with an empty HOME (32.0 minutes, outside CI), and again on a clean clone of 494508f with the wake circuits (26.1 minutes wall, 31.1 CPU-minutes, outside CI)
     - met: all six steps ran to the end; it reported 13 rows met and wake_phase missed, and exited non-zero at the end. One plot step (settle_tt) failed on a Python module ('packaging') that another process on the machine was reinstalling at that moment, and made its plot when run again. At 494508f all six steps ran, 14 rows were met and none missed (wake_phase 236.28 ps at the calibrated code 8), and it exited 0
   * - T33
     - The bandwidth rows use the pump's DC current, not the PFD and pump's gain in lock (code 2 at tt: 492 µA DC against 0.70 fC/ps near lock); on the gain in lock 21 of 32 bands miss 2.0-4.5 MHz at every code.
     - high
     - The fit measures the net charge of settled cycles against the offset (pairs at ±20 and ±60 ps and 0, and ±300 ps and ±1 ns at vdd/2; both end codes at vdd/2, the middle code at the window's ends) with the PFD fed as in the top; the linear loop takes the slope over -20..+20 ps, the edge-by-edge loop the table itself. The pump's unit was not cut (a smaller reference current raised the static phase error to 40-55 ps); the filter was scaled to the gain in lock (R 7.33 kΩ, C1 77.7 pF, C2 2.92 pF) and the codes chosen again over the fifteen fits (codes 0-6).
     - rows bandwidth_low, bandwidth_high and peaking (model bench, every corner, on the gain in lock); the small-step transistor run against the model (``benches.loop step``, by hand); run 2 against the model (information, every loop bench); ``make crossings``
     - met at the three corners: fc 2.51-4.27 / 2.44-4.11 / 2.02-4.40 MHz, peaking 0.78 / 1.14 / 1.08 dB on the gain in lock (CI-38, CI-39); the small step on transistors within 5.2 % of the step of the model (by hand at 89eaf1a); run 2 within 5.3-12.8 % of its step (CI-38, information); at the twelve crossings bandwidth_high misses at ss, -40 °C, 1.14 V, 4.543 MHz (make crossings at 0356f9f; pending list, bandwidth-crossing)
   * - T34
     - The PFD's decks drive it with ideal 50 ps ramps; fed as in the top, the zero-charge offset moves by -16 to -23 ps.
     - high
     - The fit's charge runs and pfdcp feed ref through refbuf from the 50 Ω source, with the logic's ref/2 stage and the release sampler's input gates on refb, and fb through the divider's last TSPC stage with fb/2 and the wake sampler; the first runs found the cause of the offset, fb's 68 ps edge from the TSPC's output inverter against refb's 34 ps, and fb now leaves the divider through a refbuf cell (fb's edge 32 ps).
     - rows static_phase_error, pfd_transfer_error and pfd_transfer_monotonic on the new decks at every corner (6 samples); 30 / 10 / 10 samples outside CI; the model's static offset against loop_full's
     - met in CI on six samples: static_phase_error 8.32-13.07 / 9.49-20.48 / 1.39-23.04 ps (CI-38); pfd_transfer_error unmet at ss sample 1, 24.58 % (pending list); over 30 samples at tt three samples exceed 30 ps (49.2 ps worst; pending list, spe-30-samples), ss and ff over 10 within 21.3 and 25.6 ps; the model's static offset +2.97 ps against loop_full's -0.60 ps at its lock point, 3.6 ps apart (by hand at 0356f9f)
   * - T39
     - The bandwidth figure is the open loop's unity-gain frequency; the closed loop's -3 dB frequency is 1.5-1.6 times higher, and the datasheet gave stale lines.
     - low
     - No row changes: the model bench prints the closed loop's -3 dB frequency and its peaking with the PFD's sampling delay (exp(-sT/2)) beside fc for every band (model_tables.txt) and as figures; the datasheet states fc's definition and gives the run's figures.
     - model bench figures bandwidth_3db_mhz_min, bandwidth_3db_mhz_max, peaking_delay_db (every corner)
     - met: printed in CI-38 (the -3 dB frequency 4.01-7.25 / 3.99-6.93 / 3.01-7.46 MHz; with the delay the closed loop peaks 1.04 / 1.51 / 1.10 dB, information); the datasheet's stale lines replaced
   * - T30
     - A band correction in ACQUIRE on the cycle of a lock window's done starts no new window: the controller hangs with locked = 0 and no flag (2 of 91 rail onsets).
     - high
     - The correction branch starts a new lock window, as LOCKED's rail path does (rtl/rt_seq.sv).
     - logic case rail_onset_tt: the rail's onset swept over all 70 phases of a lock window after a wake with drift; a stall check in every case (the counter idle for 256 clk in a closed loop fails it)
     - met: the case fails on the old RTL (onset 67 stalls) and passes on the new (logic bench, 39 cases, no failure; by hand at 633aec8)
   * - T31
     - A RESTART or a failed correction leaves hold set through PREP; standby then wakes to the old band with no search and RESTART is lost.
     - medium
     - hold is cleared on every entry to PREP and to the failed state.
     - logic case restart_stby_tt (a RESTART with a WINL write, and a failed correction, each followed by standby in PREP)
     - met: fails on the old RTL (a wake with no search, WINL's write lost), passes on the new (by hand at 633aec8)
   * - T32
     - The no-count counter survives standby, so a wake on a dead divider does not raise div_fail again in time.
     - low
     - nc is cleared at the wake's start.
     - logic case nc_wake_tt (div_fail in lock, standby, a wake on a dead divider; and two no-count windows before standby)
     - met: fails on the old RTL (div_fail 13.54 µs after the wake), passes on the new (2.83 µs, three windows); the pending row nc-after-wake closed
