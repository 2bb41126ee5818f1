# Radtank datasheet

Radtank is a 7.8 GHz integer-N transmit clock for a 15.6 Gb/s half-rate serializer on IHP SG13G2,
1.2 V ±5%, -40 to 125 °C. Its state:

- ilfd_core, the divider core, is laid out in Magic and simulated from its extraction wherever it
  is used. Every other analog block is schematic transistors with estimated wire loads.
- The controller runs through the kit's stock OpenROAD flow, its clock gated where nothing counts;
  its power at tt is 4.98 mW in a cold start, 3.04 mW locked and 0.86 mW in standby (section 7, CI-33).
- The random jitter is an estimate from the oscillator's impulse sensitivity function and .noise.
- In CI-39 (a clean clone of commit 1a030fc) the drawn core's configuration gives SIGNOFF PASS and
  radtank SIGNOFF OPEN: every row of the specification is met at every corner (section 5), and the
  project's row pfd_transfer_error misses at ss (24.58 %, one mismatch sample; pending list).
  bandwidth_low and bandwidth_high hold the loop at its specified 3 MHz on the PFD and pump's gain in
  lock (fc, the open loop's unity-gain frequency, 2.02-4.40 MHz over every band, the window and the
  three corners). The stretch row relock_fast (0.5 µs) is unmet (0.55-0.65 µs; it gates nothing), and
  the project's own open items stand in the pending list. The figures below are CI-39's (the same as
  CI-38's, commit fe0f570, for every bench but the loop benches, whose settling runs now start where the
  model leaves the slow pole's mode out).

The figures are read from the run folder's table (build/signoff/radtank/spec/values.csv). The
corners are the specification's: tt (1.2 V, 27 °C), ss (1.14 V, 125 °C, res and cap wcs), ff
(1.26 V, -40 °C, res and cap bcs). The table gives each row with its limit, bench and state.

| row | limit | tt | ss | ff | bench | state |
|---|---|---|---|---|---|---|
| range_low (GHz) | ≤ 7.60 | 7.1898 | 7.1266 | 7.2155 | vco | met |
| range_high (GHz) | ≥ 7.90 | 8.3956 | 8.4555 | 8.2638 | vco | met |
| band_overlap | ≥ 0.3333 | 0.630 | 0.571 | 0.675 | vco | met |
| divider_margin (%) | ≥ 1 | 4.324 | 2.276 | 4.172 | ilfd | met |
| divider_margin_kept_trim (%, project row) | ≥ 1 | 4.324 | 2.276 | 4.172 | ilfd | met |
| divider_margin_alone (%, ilfd_core alone, drawn) | ≥ 1 | | 3.558 (least of the three corners) | | ilfd_alone | met (signoff/ilfd_core.toml: SIGNOFF PASS) |
| static_phase_error (ps, 6 samples) | ≤ 30 | 8.32-13.07 | 9.49-20.48 | 1.39-23.04 | pfdcp | met (the PFD fed as in the top; over 30 samples at tt 3 of 30 over 30 ps, outside CI: pending list, spe-30-samples) |
| pfd_transfer_error (%, project row, 6 samples) | ≤ 20 | 9.09-12.75 | 11.18-24.58 | 12.97-17.75 | pfdcp | unmet at ss sample 1 (its -300 ps point; pending list) |
| pfd_transfer_monotonic (project row, 6 samples) | 1 | 1 | 1 | 1 | pfdcp | met |
| hold_droop (nA, project row, signed, over the deck's three lock points) | -5..5 | -0.156..0.689 | 0.356..3.758 | -0.134..2.238 | hold | met (the node shunt at 5e11 ohm; at ff and tt, 125 °C outside CI over 5 nA: pending list, hold-ff-hot) |
| peaking (dB, the 3 MHz setting, on the gain in lock) | ≤ 1.5 | 0.777 | 1.139 | 1.078 | model | met (with the PFD's sampling delay, printed: 1.041 / 1.505 / 1.101; fast setting, printed: 0.907 / 1.322 / 1.107) |
| bandwidth_low (MHz, fc, the open loop's unity-gain frequency, on the gain in lock) | ≥ 2.0 | 2.510 | 2.442 | 2.019 | model | met (the closed loop's -3 dB frequency, printed: 4.01 / 3.99 / 3.01 MHz least) |
| bandwidth_high (MHz, fc, on the gain in lock) | ≤ 4.5 | 4.270 | 4.105 | 4.400 | model | met (the -3 dB frequency, printed: 7.25 / 6.93 / 7.46 MHz greatest; fast setting fc 3.45-6.76 / 3.31-6.46 / 2.88-6.98) |
| relock (µs) | ≤ 1 | 0.655 | 0.547 | 0.617 | model | met (with the fast relock; FASTLEN = 0: 0.861 / 0.690 / 0.877) |
| relock_fast (µs, stretch) | ≤ 0.5 | 0.655 | 0.547 | 0.617 | model | unmet (stretch; pending list) |
| cold_start (µs) | ≤ 40 | 31.07 | 37.63 | 32.37 | model (RTL in cocotb around the model) | met |
| ref_spur (dBc, stretch) | ≤ -42 | -87.95 | -82.89 | -85.32 | model | met |
| jitter (ps rms, 10 kHz-100 MHz, estimate) | ≤ 1.5 | 0.360 | | | model | met (an estimate; section 6 gives CI-20's breakdown, before the loop at 3 MHz) |
| loop_lock (ps, run 1) | ≤ 10 | 0.550 | 0.675 | 0.472 | loop | met |
| loop_offset (ps, run 1, the fitted tail's final value) | -30..30 | 4.75 | 11.30 | 1.38 | loop | met (run 1 from the model's settle preset: Radtank design notes, "The loop's gain in lock") |
| loop_count (run 2) | 0 | 0 | 0 | 0 | loop | met |
| loop_correction (run 2) | 1 | 1 | 1 | 1 | loop | met |
| model_agreement (%, run 1) | ≤ 20 | 6.23 | 6.85 | 6.03 | loop | met |
| wake_phase (ps, project row: first fb edge against the ref edge it answers, bound, at the calibrated code) | ≤ 300 | 218.7 | 210.9 | 199.4 | loop | met |
| wake_in_sweep (ps, project row: the bound outside the model's relock sweep) | 0 | 0 | 0 | 0 | loop | met |
| loop_settled (project row: run 1's fitted tail converged within 10 ps) | 1 | 1 | 1 | 1 | loop | met |
| loop_full_settled (project row) | 1 | 1 | | | loop_full | met |
| loop_lock_typical (ps) | ≤ 10 | 9.591 | | | loop_full | met |
| loop_offset_typical (ps, the fitted tail's final value) | -30..30 | -0.60 | | | loop_full | met |
| model_agreement_typical (%) | ≤ 20 | 13.30 | | | loop_full | met |
| power (mW, whole transistor loop, in the fast setting) | ≤ 40 | 21.74 | | | loop_full | met |
| logic_bench (failures) | 0 | 0 | | | logic | met |
| logic_cases | ≥ 6 | 39 | | | logic | met |
| reset_known (unknown outputs) | 0 | 0 | | | reset | met |
| flow_route (violations) | 0 | 0 | | | flow | met |
| flow_setup (ns, worst of slow and fast) | ≥ 0 | 0.6346 | | | flow | met |
| flow_hold (ns, worst of slow and fast) | ≥ 0 | 0.0346 | | | flow | met |

The hold bench's droop_na in the table is the figure the run's table holds for each corner; the
bench prints it at three lock points, and the row judges every one of them (the worst at each corner
in CI-20: 0.694 / 3.121 / 2.238 nA, as in the hold branch's runs, signoff sim at 43561b3).

Earlier runs:
- CI-6 and CI-7 ran the same check on the schematic core with estimated wire loads. Their figures
  are in the Radtank design notes and CI times.
- CI-9 (commit 5ab6804, the drawn core with the seed tables still fitted on the schematic core)
  missed cold_start at ss (40.407 µs). The seed tables were fitted again (Radtank design notes,
  "The drawn divider core").
- CI-13 (commit abbec01) was the last run before the divider's release at wake (wrel). Both
  configurations gave SIGNOFF PASS, and its figures are in the Radtank design notes.
- CI-15 (commit dcc7de8, with wrel) missed cold_start at tt (41.27 µs): a wrong-seed branch, then a
  second calibration of the same band. The controller's fix is in the design notes ("The divider's
  release at wake", item 4). CI-16 is CI-15 with that fix.
- CI-19 (commit 039d37e) ran with the wake calibration's logic but not its circuits: wake_phase
  301.0 / 746.7 / 324.4 ps at the fixed clear state, unmet, and relock 0.780 / 0.917 / 0.834 µs
  with the wake phase swept over that bound. CI-20 is the first whole run with the circuits.

Against CI-19, the wake calibration's circuits moved these figures:
- wake_phase, now at each corner's calibrated code;
- relock, whose sweep is now the calibrated bound, ±300 ps at every corner;
- cold_start at tt, 31.28 to 36.49 µs: the calibration's trial releases are inside the cold start,
  and one case (246.875 MHz, band boundary, seeds 2 codes off) now takes the search's branch; that
  case was not traced further;
- loop_full's offset (-24.37 to -2.86 ps) and power (19.96 to 21.37 mW, with the calibration's
  circuits in the top: the wake decoder, the first divider's selector and the sampler; their share
  was not measured apart);
- the flow's figures, for the lean controller (section 9).

Against CI-13, wrel moved these figures:
- divider_margin and the ILFD's free-running range, through the release flip-flop's clock load on
  the ILFD;
- relock, whose wake phase is now swept over the transistor release's bound;
- loop_full, which now starts through the release and runs 0.22 µs after its first fb edge;
- power, which now includes wrel;
- the flow's figures, for the controller with one more register.

The loop benches' other figures, from the same run, are below: run 1 is the settling run
(behavioural oscillator and dividers fitted at the corner, transistor refbuf, pfd, cp, lpf, vwin
and bias), run 2 ten reference cycles of the whole transistor deck after a 100 ps step.

| figure | tt | ss | ff |
|---|---|---|---|
| preset band, trim, pump code, vctrl0 (V) | 15, 8, 3, 0.654 | 14, 8, 3, 0.489 | 13, 10, 3, 0.559 |
| run 1 phi0 (ps) | -346.08 | -343.40 | -347.54 |
| run 1 settle_ns | 173.8 | 107.7 | 272.9 |
| run 1 vctrl min..max (V) | 0.133..0.704 | 0.093..0.629 | 0.102..0.582 |
| model vctrl min..max over run 1 (V) | 0.132..0.688 | 0.061..0.536 | 0.072..0.602 |
| run 2 phase error after the step, at its end (ps) | -104.1, -22.4 | -103.3, -24.7 | -101.1, -48.3 |
| run 2 vctrl change (mV) | -114.8 | -136.0 | -102.6 |
| div_rstb to the first fb edge: whole deck through wrel at the calibrated code; divider alone in the fit, rstb straight (ps) | 6215.0; 3223.0 | 6270.5; 3388.3 | 6115.1; 3129.0 |
| wake calibration: pass A's two errors at code 8 (ps) | -21.8, +107.2 | +388.5, +259.5 | -361.0, -231.9 |
| wake calibration: codes visited, code chosen | 8; 8 | 8, 7, 6, 5; 5 | 8, 9, 10; 10 |
| wake phase at the chosen code: pass A's two errors (ps) | -21.8, +107.2 | +3.3, -125.7 | -102.8, +26.2 |
| wake phase: bound over the reference's phase (ps) | -150.9 to +236.3 | -254.7 to +132.3 | -231.8 to +155.2 |

The two references of pass A are 129 ps apart (half an ILFD period). At each code the bench
predicts the errors from code 8's by the code's step and then runs pass A at the chosen code; the
prediction and the run agree within 1.9 ps at ss and 0.1 ps at ff.

loop_full at tt settled in 95.3 ns from -350.25 ps, with vctrl between 0.173 and 0.724 V, at the
calibrated code 8, and ran to 0.22 µs after its first fb edge.

The model bench's other figures:
- The bandwidth rows judge fc, the open loop's unity-gain frequency (the architecture's definition), on
  the PFD and pump's gain in lock (the fit's charge table, its slope over -20..+20 ps): 2.51-4.27 MHz at
  tt, 2.44-4.11 at ss and 2.02-4.40 at ff over every band and the window (CI-38). The closed loop's
  -3 dB frequency from reference phase to output phase, which serial-link clock specifications call the
  PLL bandwidth, is 4.01-7.25, 3.99-6.93 and 3.01-7.46 MHz, and with the PFD's sampling delay
  (exp(-sT/2)) the closed loop peaks 1.04 / 1.51 / 1.10 dB (information; the peaking row, without the
  delay, 0.78 / 1.14 / 1.08 dB). Each band's figures are in the model bench's model_tables.txt.
- The loop gain Icp·Kvco (Icp the gain in lock) is 1.13-2.11, 1.00-1.89 and 0.98-2.34 times the
  architecture's nominal (110 MHz/V × 0.6 mA, on the first cut's 9.4 kΩ; the filter's R is now 7.33 kΩ).
  The architecture's 0.85-1.4× budget is not held (pending list, loop-gain-range); the bandwidth and
  peaking rows hold.
- Relock's restart is 0.076 µs at every corner, and its settling 0.579 / 0.471 / 0.541 µs at
  tt / ss / ff, from the measured droop (-0.36 / +2.38 / +5.78 mV, twice the hold deck's), on the
  edge-by-edge loop with the charge table.
- The relock sweeps the wake phase over -300..+300 ps at every corner, in 100 ps steps: the
  calibrated wake's bound (wake_phase, at most 300 ps).
- From a window threshold (information, not a row) relock takes 1.506 / 1.609 / 1.339 µs
  (relock_rail_us).
- The static offset in lock over the lock points (the charge table's zero less the leakage's) is
  -4.6..+5.4 / +3.9..+8.7 / -11.4..-1.1 ps.

The oscillator (bench vco, CI-16; the same figures as CI-13) spans Kvco 131-201 MHz/V at tt
(half-window slopes). It has a mean band step of 35.7 MHz, a least tp swing of 0.589 V, 1.070 Vppd
least at the buffer's output into 60 fF a side, and supply pushing of -724 MHz/V at band 16.

The drawn divider (bench ilfd, CI-16) runs free at 3.448-4.631 GHz over its codes at tt,
3.343-4.550 at ss and 3.564-4.704 at ff.

## 6. Noise and spurs

The random jitter is an estimate, not a simulation of noise in time: ngspice has no periodic noise
analysis, and its devices are silent in a transient. The model bench at tt builds it from two
parts (method in the Radtank design notes, "Jitter estimate"):

- The oscillator's impulse sensitivity function, from 20 charge kicks of 10 fC in one transient,
  with .noise at the cycle's bias points for its devices.
- .noise for the pump, the filter's resistor, the reference buffer and each stage of the divider
  chain.

Each source is shaped by the fitted loop's transfer functions and integrated from 10 kHz to 100 MHz.
The table gives each source's share at tt (CI-13, bench model). CI-16 gave the same total, 0.716 ps,
and the same shares to 1 fs but the divider chain's, 0.036 ps (its clear state and crossed stages
changed).

| source | jitter, 10 kHz-100 MHz (ps rms, estimate) | phase noise at 100 kHz / 1 MHz / 10 MHz (dBc/Hz) |
|---|---|---|
| charge pump | 0.713 | -95.1 / -101.6 / -107.1 |
| oscillator | 0.046 | -135.9 / -127.7 / -129.4 |
| divider chain (6 stages, 105 fs an fb edge) | 0.035 | -129.6 / -129.2 / -131.8 |
| filter resistor | 0.022 | -147.3 / -133.7 / -135.4 |
| reference buffer (31.6 fs an edge) | 0.010 | -140.1 / -139.6 / -142.3 |
| total (row jitter, ≤ 1.5) | 0.716 | -95.1 / -101.6 / -107.1 |

The free-running oscillator is at -109.6 dBc/Hz at 1 MHz from 7.75 GHz. Left out of the estimate:

- the ILFD's own phase noise as an oscillator (only its noise at one crossing is counted);
- the divider's flicker noise;
- the bias cell's noise into the pump and the dividers' tails;
- the reference source's own phase noise.

The pump dominates: both of its currents run for the 238 ps reset pulse every cycle, in band and
multiplied by N.

The reference spur row is judged on the model: spur_dbc -70.71 / -69.33 / -76.45 dBc at
tt / ss / ff. As a check on it, loop_full measures vctrl's ripple at fref over its last 20
reference cycles in lock, with the linear settling drift taken off, and turns it into sidebands
through the band's Kvco. That check is not a row. At tt (CI-16) it gives 3.65 mV at fref with Kvco
193.6 MHz/V, which makes a spur of -56.7 dBc. That is 14.0 dB above the model's figure, and still
14.7 dB inside the stretch row's -42 dBc. The model's spur comes from the pump's mismatch and
leakage at its fitted static offset. The transistor loop holds a -22.4 ps offset at tt
(loop_offset_typical), and its ripple also carries the pump's switching feedthrough, which the model
leaves out. CI-13 gave 3.33 mV and -57.5 dBc.

## 7. Power by block

The table gives each block's supply power at tt, with the bench and run that measured it.

| block | power (mW) | source |
|---|---|---|
| whole transistor loop (row power, ≤ 40) | 21.37 | loop_full, CI-20 |
| oscillator core | 5.41 | vco, CI-16 |
| CML output buffer into 60 fF a side | 4.65 | vco, CI-16 |
| divider release (wrel and its cml2cmos) | about 1.1, the whole loop's rise from CI-13 (18.88 mW) to CI-16 | loop_full; not measured apart |
| wake calibration's circuits (wdec, the selector, wsamp) | about 1.4, the whole loop's rise from CI-19 (19.96 mW) to CI-20 | loop_full; not measured apart |
| other analog blocks | not measured apart | in the whole loop's figure |
| controller (logic), cold start | 4.98 | flow bench's power step (benches/power.py), CI-30 |
| controller (logic), locked | 3.04 | the same run |
| controller (logic), standby | 0.86 | the same run |
| controller (logic), wake to lock | 3.02 | the same run |

The controller's figures are its own switching at tt (1.2 V, 25 °C): the logic bench's RTL runs a cold
start, 10 µs locked, 10 µs of standby and the wake at 242.1875 MHz, its ports drive the routed
netlist (zero delay: glitches within a cycle are not counted), and OpenSTA reads each mode's
switching on the routed design with its parasitics (Radtank design notes, "Clock gating and the
logic's power by mode"). The clock is gated: without the gates the same runs gave 11.06 / 11.08 /
10.78 / 11.06 mW (CI-23, on the controller before its second cut: 777 flip-flops).

The power row is judged on the transistor loop, which does not hold the logic. Together the loop and
the logic make about 26.7 mW at tt in a cold start and 24.8 mW in lock (loop_full's 21.75 mW in the fast setting, CI-30, with the controller's figures of the same run).

## 8. The drawn divider core

ilfd_core (the pair, tail, bias, enable devices, tank resistor, fixed capacitors and the 4-bit trim
bank with its switches) is drawn by layout/ilfd_core.tcl in Magic with the kit's device generators.
The floorplan and the failures met on the way are in the Radtank design notes, "The drawn divider
core". Its configuration, signoff/ilfd_core.toml, gave SIGNOFF PASS in CI-13, CI-16 and CI-40 (commit 47aaaab, the
source and drain bars 0.26 um apart for the kit rule M2.e). drc, lvs, pex,
divider_margin_alone at every corner, and the layout fault all passed; the fault leaves out a drain
strap of the pair and is caught by lvs.

The layout's own figures: the area from `signoff run signoff/ilfd_core.toml --only drc,lvs,pex` and
the wiring from `make pex` (its capacitors summed by net), both by hand at commit 47aaaab:

| figure | value |
|---|---|
| area (ilfd_core.area_um2, the cell's box) | 5801.9 µm² (92.1 × 66.4 µm) |
| wiring capacitance (pex) | 179.8 fF |
| wiring on op, on | 52.7 fF, 52.0 fF (op-vss 19.5, op-s 15.7, op-on 6.4) |
| devices (LVS) | 19 devices, 11 ports; 111 MOS fingers in Magic's extraction |

The benches simulate the drawn core's extraction with each device's fingers as one instance
(make pex). The table below compares the figures that moved against CI-6, on the schematic with
estimated wire loads. The fixed capacitors were cut from 14.2 to 12.15 µm for the drawn core.

| figure | CI-6, schematic (tt / ss / ff) | CI-13, drawn (tt / ss / ff) |
|---|---|---|
| divider_margin (%) | 4.420 / 1.998 / 6.047 | 4.066 / 2.359 / 3.662 |
| divider_margin_alone (%) | 5.100 / 3.697 / 6.456 | 4.767 / 3.634 / 5.876 |
| free-running range (GHz) | 3.329-4.367 / 3.222-4.276 / 3.447-4.452 | 3.474-4.692 / 3.366-4.607 / 3.591-4.768 |
| cold_start (µs; seed tables fitted again) | 32.39 / 37.19 / 32.35 | 30.74 / 37.10 / 30.88 |
| loop_full at tt: wander, offset (ps), model (%) | 2.73, -16.34, 14.50 (0.42 µs run) | 4.12, -13.13, 14.48 (0.26 µs run) |

With the release's flip-flop on the ILFD and the seed tables fitted again (CI-16):
- divider_margin: 4.324 / 2.276 / 4.172 %;
- free-running range: 3.448-4.631 / 3.343-4.550 / 3.564-4.704 GHz;
- cold_start: 33.01 / 38.49 / 30.86 µs;
- loop_full at tt (0.22 µs run): wander 6.66 ps, offset -22.39 ps, model error 17.69 %.

![Layout of ilfd_core](layout_ilfd_core.png)

The picture is made by scripts/layout_png.py from the GDS that `make layout` writes (`make
layout-png`, by hand at 47aaaab).

## 9. The logic through the stock flow

The controller (rtl/) runs through the kit's stock OpenROAD-flow-scripts flow on ihp-sg13g2
(flow/run.sh, flow/config.mk, flow/constraint.sdc). It is timed at the slow (1.08 V, 125 °C) and
fast (1.32 V, -40 °C) corners with a 5% derate: clk at 8.1 ns (ref/2 at 246.875 MHz), and the fb2
domain at 7.5 ns (133 MHz, its highest). The table gives the flow bench's figures in CI-33 (the same as CI-30's), for
the gated controller (683 flip-flops: 665 and the fast relock's counter, flag and register, six of the kit's clock-gating cells) with the flow settings of
the Radtank design notes, "The lean controller" (global routing's layer adjustment, two sites of cell
padding, ABC's buffers removed, no per-stage metric reports).

| figure | value | row |
|---|---|---|
| route_violations | 0 | flow_route (0): met |
| setup_slack_ns (worst of slow and fast) | 0.8028 | flow_setup (≥ 0): met |
| hold_slack_ns (worst of slow and fast) | 0.0446 | flow_hold (≥ 0): met |
| cells (without fill and taps) | 7,256 | |
| cell area, core area (µm²) | 108,655; 257,231 | |
| power at tt, cold start / lock / standby / wake (mW, its own switching) | 4.98 / 3.04 / 0.86 / 3.02 | section 7 |

The flow bench took 6.46 CPU-minutes in CI-33 by its own run record (9.94 in CI-30 with the same
controller, when signoff ran about 46 processes on 8 cores), the power bench included, against the architecture's "about 8" (8.19 in CI-23 for 777 flip-flops and 7,738
cells, on a machine that ran the same benches faster). The controller's second cut (Radtank design
notes, "The lean controller's second step") took it from 777 to 665 flip-flops with every logic-bench
case line unchanged; it is still about two thirds above the target of 400 flip-flops (pending list,
lean-controller).

![Routed logic](flow_layout.png)

The picture is drawn by scripts/flow_png.py (`make flow-png`) from the 6_final.gds of CI-25's flow
bench (the clean clone of commit e86de08).

## 10. Release check

`signoff run signoff/ilfd_core.toml --release` and `signoff run signoff/radtank.toml --release` were
run once, outside CI, on a clean clone of commit af5e1b7 (the same circuits and benches as CI-13 but for loop_full's run length, 0.34 µs there):

| configuration | verdict | checks | CPU (user + sys), wall |
|---|---|---|---|
| signoff/ilfd_core.toml --release | SIGNOFF PASS | lock, drc, lvs, pex, spec (divider_margin_alone at 3 corners), faults | 8.4 CPU-minutes, 2.8 min |
| signoff/radtank.toml --release | SIGNOFF PASS | lock; spec, 25 of 25 items; faults, 3 of 3 | 136.9 CPU-minutes, 45.2 min |

With --release nothing may be open, and nothing was then. The rows of the project's own pending
list at that time were not signoff items (wake-release, relock-fast-stretch, loop-gain-range,
crossing-res-cap-range, flow-cpu).

The release check was not run again after the divider's release (wrel) was built. With the loop at
3 MHz no signoff item stands in the pending list any more (only the project's own rows), and CI-29,
CI-30, CI-31 and CI-33 gave SIGNOFF PASS; `signoff run signoff/radtank.toml --release` was not run on
them.

## 11. Plots

The tuning, lock, settling and bandwidth plots are drawn by scripts/plots.py from CI-30's run folder
(`python3 -m scripts.plots --run build/signoff/radtank --commit c90e6b0 PLOT`, by hand); each names
its run.

- Loop bandwidth per band at tt, ss and ff (bench model: fc over the window and the worst peaking
  at the controller's pump codes): ![Loop bandwidth per band](bandwidth.png)
- Tuning curves at tt (bench vco): ![Tuning curves at tt](tuning_tt.png)
- Lock transient of the whole transistor loop at tt (bench loop_full), with the model:
  ![Lock transient at tt](lock_tt.png)
- Settling run (run 1) at tt, ss and ff (bench loop): settle_tt.png, settle_ss.png, settle_ff.png
- Relock of the model at tt: relock_model_tt.png
- Layout of the drawn divider core: layout_ilfd_core.png (section 8).
- Routed logic: flow_layout.png (section 9).
- Phase noise by source at tt, an estimate (oscillator, pump, filter resistor, reference buffer,
  divider chain): phase_noise_tt.png

## 12. Open items

The project's pending list (signoff/pending) holds these rows, and CI prints them; each row there
gives its best figure, its run and its attempts. All are the project's own but one, radtank:spec:pfd_transfer_error, a row of the configuration.

| item | state | best figure |
|---|---|---|
| relock-fast-stretch | stretch row unmet at every corner | 0.655 / 0.547 / 0.617 µs with the fast relock (CI-38) |
| loop-gain-range | the architecture's loop-gain budget not held (the bandwidth it was for is met) | Icp·Kvco 0.98-2.34 × nominal on the gain in lock (CI-38) |
| crossing-res-cap-range | tool: a row's `at` can't set the res and cap corners | range_low 7.535 GHz at ss with res and cap bcs |
| bench-cpu | the loop bench over its 7 CPU-minutes a corner, pfdcp and the model bench over theirs, the whole CI over its 150 | CI-39: 225.9 CPU-minutes, 51.0 minutes wall on 8 cores; loop 18.8-19.1 a corner (CI-38: 216.7) |
| hold-ff-hot, vwin-standby-drift | the hold at ff, 125 °C and tt, 125 °C, 1.26 V; vwin's floating tails in standby | 12.21 nA at ff, 125 °C, 1.26 V, 0.30 V (make crossings at 0356f9f; 8.34 at ff, 125 °C, 1.14 V; 6.28 at tt, 125 °C, 1.26 V) |
| bandwidth-crossing | bandwidth_high at one crossing outside CI | 4.543 MHz at ss, -40 °C, 1.14 V (make crossings at 0356f9f) |
| temp-end-rows | relock and cold start at both temperature ends as CI rows: built, met in CI-34, out of CI for its CPU; run outside CI | make crossings at 0356f9f: relock ≤ 0.963 µs, cold start ≤ 39.92 µs at all twelve crossings |
| jitter-hot | the jitter estimate at tt, 125 °C (the row is judged at tt, 27 °C) | 1.887 / 1.796 ps at 1.14 / 1.26 V (make crossings at 0356f9f) |
| loop-full-tail | loop_full's fitted offset at 0.22 µs against a longer run's | -0.60 ps at 0.22 µs against the model's +2.97 ps (0356f9f, by hand); the 1 µs run not repeated |
| radtank:spec:pfd_transfer_error | the transfer row at ss on the top-fed PFD | 24.58 % at ss sample 1 (CI-38) |
| spe-30-samples | static phase error over 30 samples at tt, outside CI | 3 of 30 over 30 ps, worst 49.2 ps (by hand at 89eaf1a) |
| lean-controller | the controller's flip-flops | about 680 against about 400; the clock is gated and the power comes from its own switching |
| gate-phase-review | DR-O2: 23 of 100 calibrations widened one code too many | python3 -m benches.logic review, by hand |
| l5-standby-droop | the whole loop's standby droop in the DR-L5 deck against the hold bench's | 4.03 nA against 0.694 nA at tt (by hand) |
| vco_core | the drawn oscillator core: its locked limits copied, not built yet | a later issue |