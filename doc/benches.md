# Radtank benches and loop model: how they measure

How each command bench, post script, the loop model and the scripts that make the committed tables
and plots measure and what they print. The oscillator's and the divider's benches are in their block
datasheets, section "How the bench works". Figures are printed as `name = value`; every bench exits
non-zero when a simulation fails or a figure can't be measured. A command bench reads every value of
its ngspice runs from a file the run writes, never from ngspice's console (below, "Running ngspice").

## Benches

### Block runs shared by the benches and the fit

Radtank block runs shared by the command benches and the model's fit.

The one oscillator sweep and the bit sources: the oscillator (spice/vco.spice) with the loads it has
in the loop, the real bias cell, the output buffer into the serializer's 60 fF a side and the real
ILFD on tp, measured at any list of (band, vtune) points in one ngspice process a group.

#### Functions (benches/blocks.py)

`osc_measure`: .control lines for one point: 4.5 ns from the kick; frequency over rising crossings 3
to 19 after 1.5 ns (16 periods, to 4.2 ns at 7.0 GHz), single-ended tp amplitude over the last 1.5
ns; one row `ro TAG f amp` of the run's values file.

`osc_sweep`: Frequency and tp amplitude of the loaded oscillator at each (band, vtune) point.

Points run in groups of `group`, one ngspice process a group, side by side on the pool. Returns
{(band, vtune): (f_hz, amp_v)}; raises SimError if a point's row is missing or can't be read, or if any
point did not oscillate.

### Running ngspice (benches/rtsim.py)

Running ngspice for Radtank's command benches.

Under `signoff run` or `signoff sim`, a command bench gets the corner's model header in
$SIGNOFF_HEADER, the leaf cells in $SIGNOFF_NETLIST and its own folder in $SIGNOFF_DIR. Run by hand
(`python3 benches/X.py`), the same scripts build a typical-corner header and read the leaves from
build/, so that a designer can try a block without signoff; only signoff's runs are sign-off runs.

Every simulation is one ngspice process with one thread, in the bench's own folder. A failed run
raises SimError, which the bench turns into a non-zero exit. Every bench run as `python3 -m
benches.X` ends in the one shared tail, benches.record.main: it notes the start and the commit, runs
the bench, writes the run record where the bench says (below, "Build, CI and sign-off
configurations"), and on the bench's own errors prints `BENCH: error` on stderr and exits 1, with no
record. The hold deck's long run, the fit by hand and the post script phase_post end in the same tail
without a record.

#### Functions (benches/rtsim.py)

`run`: Write NAME.sp in the corner's folder (title, includes, body), run ngspice, return the log
text. Any ngspice error, a failed measure among them, raises SimError. The log is read for errors
and progress only, never for a value.

How a value is read (Radtank design review, T12): ngspice prints its convergence notes ("Starting
dynamic gmin stepping") on stderr, unbuffered, while `echo` writes to stdout, which is buffered when it
goes to a file; in a run's log a note can land inside an echo line, and a parser of console lines then
reads too many or too few words. An echo redirected to a file holds only what the echo wrote (ngspice's
notes and errors never reach it), so each run writes its values to its own file and the bench reads
that file:

```text
put(NAME, field, ...)    a .control line `echo "field ..." >> NAME.values`: one row of run NAME's
                         values file, with ngspice's $&vector and $variable expanded as in any echo
                         (the same digits as on the console before, so the figures did not move)
values(dir, NAME, shape) {tag: [rows]} of NAME.values; shape gives each tag's count of numbers
scalars(dir, NAME, keys) {key: value} of rows `key value`, each key written exactly once
wrdata(path, NAME, n)    a wrdata table of n columns (time first), removed once read
```

run() removes NAME.values before it starts ngspice, so a row of an earlier run is never read. A
missing file, a row with an unknown tag or another count of fields, a field that is not a finite
number, a key written twice or not at all, or a wrdata table that is empty, ragged or of another
width raises SimError that names the run (NAME and its file); the bench prints it and exits
non-zero. The ASCII raw files of the noise runs (`write`, benches.noise.read_noise) and the binary
raw files of the loop runs (benches.phase.read_raw) are read with the same rule: a file that can't be
read, lacks a vector the bench uses or holds a value that is not finite stops the bench with the
file's name. The plain decks that signoff runs and reads itself (bias, chain, pfdcp, vwin) are
signoff's; of the decks with a post script, vco.sp appends its table rows with `echo ... >> FILE`
and vco_post.py stops on any line that is not the row's count of finite numbers.

### Loop benches: model, loop, loop_full (benches/loop.py)

Radtank loop benches: `python3 -m benches.loop MODE`, MODE model | loop | full (and, by hand,
wpol, review-o5, review-l5, switch, full-long).

The state the loop gives the settling runs: run 1 and loop_full start from presets with a phase
error, as a restart of the closed loop does, so they run as the controller runs a restart: fast high
from the deck's start (the controller raises it in the release's hold, before the pump's enable),
falling FASTLEN clk after the pump's enable inside a FAST_HOLD-clk hold of the pump (both read from
rtl/seed_table.svh). Run 1 (0.5 µs) and loop_full (0.22 µs) end before that switch, so their figures are
the fast setting's; the model they are compared with runs the same setting over the same time. Run 2
starts in lock: fast low. The switch itself is run by hand (`switch`: run 1 to 1 µs, through the
switch, beside the same run with the fast setting kept past its end; the switch's own step is the
largest difference of the two runs' errors, edge for edge, over the 40 edges after the switch,
switch_dev_run_ps, against the model's two settling runs alike, switch_dev_model_ps, and their ratio
switch_dev_ratio; the largest move from the error at the switch, switch_step_run_ps and
switch_step_model_ps, is printed too, and holds the run's own settling and wander); `full-long`
runs loop_full to 1 µs, for the record against the CI run's fitted tail (Radtank design review, T11).

All three fit afresh at the corner they are given (benches.fit.fit_corner, from block runs through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST): nothing is stored between benches.

```text
model  the model's figures (benches.model_bench.main).
loop   the specification's two-run form, every corner (Radtank architecture, "Benches and figures"):
       run 1, the settling run: the oscillator and the divider chain behavioural, fitted (the chosen
         band's f(vctrl) over 0..vdd as a PWL table, integrated as the deviation from 32*fref; the
         chain's release latency), with transistor refbuf, pfd, cp, lpf, vwin and bias; from the preset
         band, trim, pump code and vctrl, the first fb edge PHI_SETTLE from a reference edge (DR-O5);
         run 2: ten reference cycles of the whole transistor deck (spice/radtank.spice) from the
         divider's release through wrel (div_rstb raised at T_REQ, sampled on the reference edge at
         T_SAMPLE), the reference edges after the sampling one placed so that the first fb edge meets
         one, then the reference delayed by PHI_STEP.
       The model (model.loop.settle) is started from run 1's measured phi0 and vctrl and compared with
       run 1 over its whole settling response.
full   the whole transistor deck from the presets with a phase error of PHI_SETTLE, run until settled
       (typical corner), compared with the model over its whole response.
```

Placing the first fb edge (the ff failure of the first loop, Radtank design notes "Loop in the
two-run form"): the release (wrel) lands the first fb edge near the ref edge after the sampling one,
with an error that depends on the corner and on where the sampling edge falls in the ILFD's cycle.
So each transistor run is made twice. Pass A runs the deck with the PFD and pump held until the first
fb edge and measures it (and the refbuf's delay). Pass B is the same deck with the reference's edges
up to the sampling one unchanged (so the release and the first fb edge are pass A's) and the edges
after it moved so that the next one lies where the run wants it against that fb edge.

The loop bench runs pass A twice at its corner, the second time with the reference half an ILFD period
later. The two errors of the first fb edge against the ref edge it answers bound the release's error
over the reference's phase: it lies in one ILFD period, from the larger less T_ILFD to the smaller
plus T_ILFD.

The wake calibration (Radtank design review, T5). The chain's wake code (wk3..wk0, reset 8) moves the
first fb edge half an ILFD period a step. Both pass A runs are made at code 8: they are the two points
of the release's sawtooth, half an ILFD period apart, that the calibration's two trials give on the
chip (wpol = 0 and 1; swapping the ILFD's polarity moves the oscillator's phase by half an ILFD period,
as moving the reference does). The calibration's rule is applied to them, each code moving both errors
by T_ILFD/2: from 8, both late gives code - 1, both early code + 1, one of each ends it at that code; a
code that would leave 0..15, or 16 steps, ends it with the flag set and code 8 kept. Pass A then runs
at the chosen code at both reference phases (unless it is 8), and the row's figures come from those
two runs. Runs 1 and 2 (and loop_full, which runs the code-8 pair and the chosen code at offset 0 only)
start from the chosen code's first fb edge.

`python3 -m benches.loop wpol` (by hand, RT_CORNER=..., not in CI) is the design check of the swap:
pass A at code 8 with wpol = 1 at offset 0 against wpol = 0 at offset T_ILFD/2, and the trial's sampler
(wlate, wsamp) with the PFD comparing and the pump off at the chosen code at both offsets.

Two review runs of the Radtank design review (T15), by hand and outside CI (not in signoff/*.toml or
.ci/run), each in its own folder (build/hand/CORNER/review-o5, review-l5) so that both can run side by
side; each fits afresh and runs the wake calibration's code-8 pair as loop_full does:

```text
review-o5  DR-O5's two starts. The ILFD's start state is set by a differential charge of +40 fC
           (sp) or -40 fC (sn) across its tank 0.1 ns in, before the oscillator's kick (s0: the
           deck's own start, no kick). Pass A from each of s0, sp, sn at the chosen code: the first
           fb edge (sX_first_ns), its error against the ref edge it answers (sX_err_ps), and the
           ILFD's and the oscillator's phase against the sampling edge (sX_ilfd_phase_ps, modulo the
           ILFD period; sX_vco_phase_ps), which show the state the ILFD locked in; the spread of the
           three first edges (first_edge_spread_ps). Then loop_full's settle (T_FULL) from sp and from
           sn, the reference placed from s0's pass A (PHI_SETTLE), so that a first fb edge moved by
           the start shows in phi0: sX_full_phi0_ps, sX_full_model_error_pct (the model from that
           run's measured phi0 and vctrl, as loop_full), sX_full_lock_wander_ps, _lock_offset_ps,
           _settle_ns; model_error_diff_pct between the two.
review-l5  DR-L5's fb-stopped deck. The whole transistor loop in lock (released as run 2 places it,
           the first fb edge on a reference edge) for N_LOCK cycles; then standby as rt_seq makes
           it: cp_en and pfd_rstb fall T_CTL after a reference edge, bias_en, vco_en, div_en and
           div_rstb one period later (fb stops); T_STBY (1 us) later the wake: the enables rise,
           the oscillator is kicked (and 0.03 fC across the ILFD's tank stands in for its noise),
           cp_en and pfd_rstb rise 2*wait + 1 periods later and div_rstb one period after that, with
           wait the controller's reset wake wait (WAKE_WAIT_RESET, rtl/seed_table.svh); N_AFTER fb
           edges after the release. Figures: fb_edges_in_standby, fb_stopped_us; stby_up_max_v,
           stby_dn_max_v, stby_prstb_max_v (from the chain's stop to cp_en's rise); cp_up_max_v,
           cp_dn_max_v (from cp_en's rise to the first comparison); vctrl_lock_v (at cp_en's fall),
           dv_entry_mv (to T_REDIST after the enables fell), dv_standby_mv (from there to cp_en's
           rise), i_standby_na (the filter's charge C1*v(nz) + C2*v(vctrl), nominal MIM, over that
           time), dv_cp_en_mv (from cp_en's rise to just before the first comparison: the step of
           the pump's re-enable with the PFD held), dv_first_cmp_mv (over the first comparison),
           wake_phi_ps (the first fb edge after the wake against its ref edge), wake_err_last_ps
           and vctrl_end_v (at the N_AFTER-th edge); the control edges' times (t_*_ns).
```

`RT_NPROC=1 RT_CORNER=tt python3 -m benches.loop review-o5` (and review-l5): with one ngspice run a
bench, the two together keep to two runs at once.

```text
Figures, phase error = fb edge - reference edge at the PFD's inputs (refb):
  loop: settle_wander_ps, settle_offset_ps  peak-to-peak over the last 20 reference cycles, and the
                                            fitted tail's final value (run 1; benches/phase.py)
        phi0_ps, settle_ns                  first error; time from the first fb edge to the last cycle
                                            more than 10 ps off the fitted final value (run 1)
        vctrl_min_v, vctrl_max_v            vctrl extremes of run 1 after the PFD starts
        model_error_pct                     max |phi_run1 - phi_model| / |phi0| x 100, edge by edge
        count_error                         max |N - 32| over the ten cycles, N = oscillator cycles
                                            (rising tp - tn crossings) between successive fb edges (run 2)
        correction_ok                       1 when vctrl moves against the step (Kvco > 0: down for fb
                                            early) and |error| at the last edge is below that at the
                                            first edge after the step (run 2)
        run2_*                              run 2's start error, step, errors and vctrl
        model_vctrl_min_v, model_vctrl_max_v  the model's vctrl extremes over its whole run
        latency_deck_ps, latency_fit_ps     div_rstb to first fb edge: the whole deck's (pass A, through
                                            wrel), the fit's (divider alone, rstb straight to the chain)
        wake8_e0_ps, wake8_e1_ps            the release's errors at code 8, reference at 0 and T_ILFD/2
        wake8_bound_ps                      the bound at code 8 (as wake_err_bound_ps)
        wake_code, wake_cal_flag            the code the calibration's rule chooses; 1 when it ended
                                            on the flag (code 8 kept)
        wake_cal_steps                      the steps the rule took from 8
        wake_pred_e0_ps, wake_pred_e1_ps    the errors predicted at the chosen code (code 8's plus
                                            half an ILFD period a step)
        wake_e0_ps, wake_e1_ps              the errors measured at the chosen code
        wake_err_ps                         the larger |error| of the chosen code's two runs
        wake_err_lo_ps, wake_err_hi_ps      the bound of the release's error over the reference phase,
                                            at the chosen code
        wake_err_bound_ps                   max(|lo|, |hi|): row wake_phase (at most 300 ps)
        wake_outside_sweep_ps               how far the bound leaves the model's relock sweep at the
                                            corner (model.rows.WAKE_SWEEP): row wake_in_sweep (0)
  full: lock_wander_ps, lock_offset_ps, phi0_ps, settle_ns, power_mw, vctrl_min_v, vctrl_max_v,
        model_error_pct
  both: band, trim, icp_code, vctrl0_v (the presets)
Exits non-zero when any simulation fails or a figure can't be measured.
```

#### Functions (benches/loop.py)

`presets`: Band, vctrl, trim and pump code for the target 32*fref, from the corner's Params.

The band is the one whose vctrl at the target lies nearest vdd/2; vctrl0 is that vctrl on the band's
table; the trim is the code whose lock range holds the target with the most margin; the pump code is
the band's entry of the fitted pump codes.

`ref_pwl`: The reference from its 50 ohm source: 0..vdd, 50 ps edges, high for half a period from
each rising start (a PWL, so that one cycle can be stretched for a phase step).

`ref_starts`: Rising starts of the reference source: one at t_align, a period apart back to 1 ns and
on to t_stop; from the step_from-th edge after t_align on, each one `step` later.

`pass_a`: The whole deck with the PFD and pump held, to the first fb edge after the release: that
edge's time, the refbuf's delay (refb against the source's mid-crossing) and the edge's error against
the ref edge one period after the sampling one. The run ends 1.2 ns after that ref edge. The wake code
and wpol are arguments; with trial set the PFD compares (pump off) and wlate is read 2 ns after the
first fb edge.

`calibrate`: the wake calibration's rule on the two code-8 errors, each code moving both by
T_ILFD/2; returns the code, the codes visited and the flag.

`wake`: pass A at code 8 at the reference's two phases, in parallel; the calibration's code; pass A at
that code (both phases, or phase 0 alone for loop_full); the wake figures.

`wpol_check`: the design check of the polarity swap and of the trial's sampler (mode wpol).

`release_starts`: pass A's reference edges up to the sampling edge, then edges aligned as ref_starts
aligns them.

`run1`: The settling run; returns its edges, errors, vctrl trace and figures. delay is the refbuf's
(from run 2's pass A), so that the first error at the PFD is PHI_SETTLE.

`run2`: Ten reference cycles on transistors, in lock, with a reference phase step after STEP_AT;
t_first and delay from pass A.

`ripple_spur`: vctrl's component at fref over [ta, tb] in lock (whole reference periods, its linear
drift taken off), and the reference spur it sets through the band's Kvco: sidebands of Kvco * A / (2
fref) (narrow-band FM).

`model_error`: max |phi_run - phi_model| / |phi0| x 100 over the run's whole response, edge by edge,
the model started from the run's measured phi0 and vctrl at its first fb edge.

`commit`: The tree's commit, marked when what the runs are made from (benches, model, netlists'
sources, configuration) has uncommitted changes (for the run's record and plots).

### Phase error of a loop run (benches/phase.py)

Phase error of a loop run, from ngspice's binary raw file (read_raw: a file that is missing or
can't be read, without a time vector, or with a short vector or a value that is not finite raises
ValueError naming the file).

```text
The phase error of reference cycle k is t_fb(k) - t_ref(k): the mid-supply rising crossings of the
divider's output and of the reference at the PFD's inputs, paired cycle by cycle (each fb edge with
the nearest reference edge). Figures (PREFIX is lock for a whole transistor loop, settle for the
settling run of the two-run form):
  PREFIX_wander_ps  peak-to-peak phase error over the last 20 reference cycles
  PREFIX_offset_ps  the final offset: A of the tail's fit A + B exp(-(t - ta)/tau) over the edges
                    from 40 % of the run on (tau searched over 5 ns to 5 µs; Radtank design review, T11)
  PREFIX_mean_last_ps  mean phase error over the last 20 reference cycles (information)
  PREFIX_tail_left_ps  the slow mode left at the run's last edge, B exp(-(t_end - ta)/tau)
  PREFIX_tail_tau_ns, PREFIX_tail_resid_ps  the fit's time constant and rms residual
  PREFIX_converged  1 when the slow mode left lies within 10 ps and the residual within 5 ps, else 0
                    (project rows loop_settled and loop_full_settled)
  phi0_ps           the first measured phase error
  settle_ns         time from the first fb edge to the last cycle whose error lies more than 10 ps
                    from the fitted final value
```

### Behavioural loop bench loop_behav: post script (benches/phase_post.py)

Post script of the behavioural loop bench: its phase-error figures from the run's raw file.

signoff starts it in the project's root after the deck has run in $SIGNOFF_DIR. A raw file that can't
be read, or one without the ref or fb vector, stops it with the file's name (exit 1).

### Swap sequence (benches/swaps.py)

The swap sequence: the loop from all-behavioural blocks to all-transistor blocks, one step at a time.

```text
Each stage is the loop deck with one more group of blocks on transistors (the rest from
benches/behavioural.spice), started from the same presets as the `loop` bench (band, vctrl, trim, pump
code and the divider's release latency, from the corner's fit) and run as long as `loop_full`:
  S0  all behavioural (oscillator and divider in the phase domain, PFD, pump, ideal filter)
  S1  + lpf and vwin on transistors
  S2  + cp and bias
  S3  + pfd, refbuf and the ref/2 TSPC
  S4  + the divider chain (ILFD, CML /2, cml2cmos, TSPC) and the fb/2 TSPC, driven by a behavioural
        oscillator waveform of the measured swing
  S5  all transistors: the `loop_full` bench itself (not rerun here)
The behavioural oscillator's gain is the chosen band's slope at the preset vctrl, from the fit, and
its swing one oscillator run at the preset; the behavioural pump is 0.6 mA. The first fb edge is
placed from the fitted latency (stage S4's edge, on the transistor chain, lands where the release
falls in the ILFD's cycle). Prints one line a stage (phi0, wander, offset, settle) and writes
swaps.csv in the run folder. Run: python3 -m benches.swaps [--stages S0,S1] (typical corner by hand,
or RT_CORNER=ss); `make swaps`. Not a sign-off run.
```

### Noise runs for the jitter estimate (benches/noise.py)

Radtank noise runs for the jitter estimate (model.noise puts them together), typical corner only.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is
taken in two parts (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators",
sections III and IV):

```text
  isf_run        the impulse sensitivity function of the oscillator with its loop loads
                 (benches.blocks.oscillator_deck: bias cell, cml_buf into 60 fF a side, the ILFD on tp)
                 from KICKS small charge kicks (20) in ONE transient at 200 steps a cycle; each kick's
                 phase shift is read from the zero crossings of tp - tn (model.noise isf_steps)
  core_noise_run .noise of the same deck with tp and tn held by sources at the cycle's bias points
                 (the 20 phases of one unkicked cycle): the short-circuit noise currents into tp and
                 tn, of every device of the deck, white at the oscillation frequency and flicker at
                 100 kHz and 1 MHz
  cp_noise_run   .noise of the pump (with the real bias cell) into vctrl held at its lock value, up
                 and down switches both on (the reset pulse, the only time the pump drives vctrl in
                 lock) and both off (hold)
  lpf_noise_run  .noise of the filter alone: the open-circuit noise voltage at vctrl (its resistor)
  refbuf_edge_run .noise of the reference buffer at its switching point, input-referred, over the
                 reference's edge slew
  div_edge_run   the divider chain (ILFD, two CML /2, cml2cmos, two TSPC /2): one transient of the
                 chain gives each stage's output slope and node voltages at its crossing along one fb
                 edge; one run of .noise of each stage frozen at that crossing gives its output noise
                 voltage; v_n / slope is the stage's edge jitter
```

#### Functions (benches/noise.py)

`isf_run`: Crossing times of tp - tn, the kick times and the unkicked cycle before the first kick.

Returns dict(t_cross, kicks=[(node, sign, time)], cycle=(phase, vtp, vtn) at NPH phases).

`core_noise_deck`: The oscillator deck with tp and tn held by vhp and vhn; the output is v(ka)
i(vhp) + v(kb) i(vhn) (noiseless weights), read through a B source.

`core_noise_run`:

```text
At each bias point k of the cycle (tp, tn held at their values there):
  white[k]          onoise^2 at f0 of the weighted output hp[k] i(vhp) + hn[k] i(vhn) (rad^2/s^2/Hz)
  flicker[k][dev]   (|g_p| s, |g_n| s, |g_p + g_n| s) of each device's flicker generators at
                    100 kHz and 1 MHz (A/sqrt(Hz)): outputs i(vhp), i(vhn) and their sum
  white_dev[k][dev] each device's share of white[k] (for the split by device).
```

`read_noise`: The vectors of an ASCII raw file (set filetype=ascii) as [(name, values)], names in
lower case and in the file's order (a device's generators can share a name: kept apart).

`device_of`: onoise_n.xvco.xcore.xmp1.nsg13_lv_pmos_flicker -> ('xvco.xcore.xmp1', 'flicker'); a
device's total (no generator part) -> (device, None). Resistors: onoise_n.xr1.nr1_body thermal noise
-> ('xr1.r1', 'body thermal noise').

`device_totals`: Each device's density (root of the sum of its generators' squares); flicker=True:
its flicker generators only; index None keeps the frequency axis. A device's own total vector
repeats its generators and is skipped.

`cp_noise_run`: Output current noise of the pump into vctrl (held at its lock value), single-sided
A^2/Hz at NF_FREQS: both switches on (the reset pulse) and both off (hold).

`refbuf_edge_run`: The reference buffer at its switching point: input-referred noise at the 50 ohm
source (the buffer's devices and the source's 50 ohm): its white level, the mean of the density from
10 MHz to 1 GHz (below the buffer's own bandwidth, where referring to the input holds), times the
edge's bandwidth 1/(2 t_edge), over the source's slew vdd/t_edge (the reference's 50 ps edges): rms
jitter of one edge (s).

`div_tran_deck`: The divider chain (spice/divider.spice) injected by a sine at f0 of the
oscillator's swing, fb loaded as in the loop (the PFD input and the fb/2 TSPC, 10 fF), released at
DIV_REL.

`div_edges`: Along the last fb rising edge after DIV_SETTLED, each stage's output crossing: its
time, slope (V/s, of the differential output or of the CMOS one), peak-to-peak swing, and every
saved node at that instant. Stage k's edge is the last crossing of its output before stage k-1's
edge.

`div_noise_deck`: Each stage alone at its operating point at its output's crossing: its inputs held
by DC sources (noiseless: their noise is the previous stage's), its state nodes held for the
operating point through L_HOLD and free for .noise, its tail bias (vb, vbn) held at the bias cell's
value. One .noise a stage, 10 MHz to 1 GHz, of its output voltage.

`div_edge_run`: The divider chain's edges: one transient of the chain (slopes, swings and node
voltages at each stage's output crossing along one fb rising edge), then one ngspice run of .noise
of each stage at that crossing. Each stage's edge: sigma_t = sqrt(S_white bw) / slope, S_white the
mean output density from 10 MHz to 1 GHz (below the stage's bandwidth), bw = 1/(2 t_edge), t_edge =
swing / slope (as refbuf_edge_run). Returns [(stage, dict)] from the ILFD down to fb.

### Logic bench (benches/logic.py)

Radtank logic bench: the controller (rtl/) in cocotb on Icarus, closed around the loop model.

Command bench with no corners (a logic simulation against the model, on which no corner bears):
`python3 -m benches.logic` runs the cases of tests/cases/logic_cases.json, each at the fitted model
parameters of the corner it names (tests/cases/params_<corner>.json), and prints one line a case,
then `failures = N` (cases whose own checks failed) and `cases = N`. A case that fails stays in the
list. The bench exits non-zero when the simulation itself fails (no results, a missing case).

`coldstart(params, ...)` is the model bench's entry: the cold-start cases at one corner's fitted
parameters, returning the worst cold-start time in us and the cases' times.

`python3 -m benches.logic review` (by hand, outside CI; not in signoff) runs the gate-phase review
cases of tests/cases/review_gate.json (Radtank design review, DR-O2 at tt, DR-L2 at ss; written by
scripts/review_gate.py) through the same simulation. It prints a line a run (reference, x, the
search's bands and the chosen one, the chosen band's error at vdd/2, trim, the codes that lock, the
codes that counted right, the calibration's sweep before and after widening, trim less centre, and
any flag), then for each finding the histogram of trim less centre, the range of the chosen band's
error, how many trims differ from the rule's pick on the codes that lock, the codes next to the lock
run inside the sweep that counted right and that missed (with how far the chosen band's f(vdd/2)
lies outside their lock ranges), the least lock margin of the chosen trim at 32 fref (and of the
rule's pick), how many searches turned back, `dro2_false_sweeps` / `drl2_false_sweeps` (by kind) and `dro2_failures` / `drl2_failures`;
then `failures` and `cases`. It leaves a run record, build/logic/logic_review_run.txt, and exits
non-zero when a case failed.

#### Cold starts for the model bench (coldstart)

Cold starts of the controller around the model at one corner's parameters (a Params).

Cases: every reference in refs, the target (32 fref) placed at its band's middle and at a band
boundary (the oscillator moved by at most half a band step), the seed table as generated and
seed_offs codes off; the gate phase of each case from a fixed seed. Returns a dict:
coldstart_us, the worst time (us), and cases, a list of dicts with name, time_us, ok and
failures. A case that does not lock counts as its whole run, run_us.

### Logic bench harness (tests/logic/loop_harness.py)

Radtank logic bench: the controller closed around the loop model, edge by edge, in cocotb.

Each cycle of clk (= ref/2, its rising edges on every other ref edge of the model): the controller's
outputs are read just after the rising edge and set as the model's inputs from that edge, and
cp_en and pfd_rstb (registered on the falling edge) again just after the falling edge; the model
advances half a clk period at a time and returns its fb2 rising edges, which are driven into the
controller at their times (high for half a nominal fb2 period); vlo and vhi are driven from the
model's state at the end of the period. Host actions (register writes, stby, rst_n) are driven at
the falling edge of clk, so that they are stable at the next rising edge.

#### Functions (tests/logic/loop_harness.py)

`cycle`: One clk period, from its rising edge to just before the next. The outputs registered on the
rising edge reach the model from that edge; cp_en and pfd_rstb, registered on the falling edge, from
the falling edge.

`_drive`: Drive fb2 (each rise, and its fall half a nominal period later but before the next rise)
up to t_stop (ps); with fall, then the falling edge of clk and the host's action at t_stop.

### Logic bench cases (tests/logic/test_ctrl.py)

Radtank logic bench, the cases: the controller (rtl/) closed around the loop model.

The case list and the parameter files come from RT_LOGIC_CASES (a JSON list of cases, each naming
its kind, its corner's parameter file and its settings); each case's outcome goes to RT_LOGIC_RESULTS.
Each case checks its own outcome; a case that fails is recorded with its reasons and the run goes on.
With RT_LOGIC_TRACE set, each result also carries the case's trace (state, band, trim, locked on each
change), its count windows and the model's inputs on each change, for reading a failure.

#### Functions (tests/logic/test_ctrl.py)

`placed_params`: The model's parameters with the oscillator moved (by at most half a band step) so
that 32 fref lies at the middle of its nearest band (vctrl = vdd/2), or at the boundary between that
band and the neighbour on its side; "as_is" leaves them.

`drift`: Scale the model's oscillator table in place by k (a drift after lock). The plant builds its
interpolation table of the band from p.fvco when the band changes; it is rebuilt here.

`stby_search`: Standby during the search or the calibration (state, then at_us later): the chain
off, and the wake is a cold start (a new search).

`stby_hold`: Standby after lock is a hold: pump and PFD off first, then the chain; the wake keeps
band and trim, searches nothing, releases the divider and locks again.

`rail_drift`: The drift k of the oscillator that puts the target beyond_pct past the band's reach
inside the vwin thresholds (Radtank design review, DR-O3 and DR-L4: the model one band short,
0.2-0.6 %): k > 1 (beyond_pct > 0) moves the band above the target, so vctrl falls to its lower
rail.

`railed`: After lock the oscillator drifts so that the chosen band falls beyond_pct short of the
target within the vwin thresholds: the loop rails, locked falls and stays low while railed, the band
steps one toward the rail, relock.

`regs`: Register writes and reads in every state that a cold start, a lock, a standby and a wake
pass through; a write to WIN2 and to a seed during the search takes effect at the next search. With
seed_off, the seeds are first written that many codes off in standby, so that the search passes
through the wrong-seed branch too.

`gate_jitter`: In lock, every lock window's count moved by one at random (an fb2 edge dropped or
doubled in the window, as a gate that opens one cycle early or late would read): locked holds
(DR-O3).

`band_pick`: The band that the search and calibration hand to the loop, at n references spread over
the specified range (gate phases from the seed): 32 fref must lie inside that band's tuning over the
vwin window (0.35 V to vdd - 0.35 V); a band that can't reach it is a wrong pick (DR-O1).

`centring`: DR-O2, DR-L2: cold starts to the divider's release with the oscillator placed so that
f(band, vdd/2) = 32 fref (1 + x) at the band nearest 32 fref, one gate phase a run (the model's
seed): x from the case's list `x`, or +off and -off in turn over n runs. Each run's calibrated trim
against the centre of the codes that lock at the chosen band's f(vdd/2) (within one code), and no
false sweep with the seeds as generated: no wrong-seed branch; the search's nine windows (three
steps, three trims each) each counted once, with a count; the calibration's sweep widened exactly as
the rule widens it on exact counts (`cal_rule`: the codes that count right are the codes that lock),
no more and no less; no cal_fail; and a chosen band that reaches 32 fref inside the vwin window. The
case also records, a run, the search's bands, the codes that counted right (the sequencer's okm),
the sweep before and after widening, whether the trim is the rule's pick on the codes that lock, the
trim's lock margin at 32 fref (`edge_pct`) and, for the codes next to the lock run, how far f(vdd/2)
lies outside their lock ranges and whether they counted right.

`power`: not a check of the controller but the power bench's run (benches/power.py): a cold start
to lock, lock_us locked, 1 µs into standby, stby_us of standby, the wake to lock; it fails if the
loop does not lock or relock, and gives each mode's bounds in sim time (marks_ps: cold, lock, stby,
wake). It is not among the logic bench's cases.

`cal_rule`: the calibration's sweep and pick (rtl/rt_seq.sv, S_CAL) on exact counts: from the
sweep's codes, widen one code below while the longest run of codes that count right starts at its
lower end, one above while it ends at its upper end, to all 16 when none counts right; the trim is
the run's centre, the lower of the two middle codes of an even run.

### Reset test (benches/reset.py)

Radtank reset test: every output of the controller is known after reset, in Icarus.

Command bench with no corners (a logic simulation in Icarus, on which no corner bears):
`python3 -m benches.reset` compiles rtl/*.sv with tests/logic/reset_tb.sv and prints
`unknown_outputs = N`, the number of output bits of radtank_ctrl that were x or z at any check
from the assertion of rst_n on (at once, in reset with clk running, and 400 cycles after the
release). It exits non-zero when the compile or the run fails or the bench prints no count.

The test bench (tests/logic/reset_tb.sv, Icarus): every output of radtank_ctrl must be known (no x, no z) from the assertion of rst_n on: at once (before any clock edge), with clk running in reset, and on every cycle for 400 cycles of clk after the release, with every input held known and fb2 toggling. rst_n starts unknown (power-up) and falls before any edge of clk. Each output bit that is ever unknown is printed once as "unknown NAME BIT"; the last line is "checks N".

### ILFD bench (benches/ilfd.py)

What the bench runs is in the injection-locked /2 datasheet, section How the bench works.

#### Functions (benches/ilfd.py)

`edge`: Relative lock edge (share of f0 = 2 f_free) on one side (+1 up, -1 down), read inward to
RES. The first edge of a side is sought in steps of 1 % from r_pred and then halved; the others are
bracketed by RES centred on r_pred, the bracket moved by RES until it holds. No frequency is run
twice. Returns the inner, locked end of the last bracket.

### Flow bench (benches/flow.py)

Radtank controller through the kit's stock OpenROAD flow: routing and timing figures.

Command bench with no corners (the flow times its own slow and fast corners): `python3 -m
benches.flow` runs flow/run.sh, which empties build/flow/, runs ORFS on ihp-sg13g2 from rtl/ to
the final layout, and times that layout with OpenSTA one corner to a session (flow/sta.tcl, the
flow's own parasitics, the SDC's 5% derate). It then reads the flow's reports and prints

```text
  route_violations = N    the detailed router's remaining violations (5_route_drc.rpt) plus the
                          nets that check_antennas flags (drt_antennas.log)
  setup_slack_ns = X      worst over the slow and fast corners
  hold_slack_ns = X       worst over the slow and fast corners
```

and, for the datasheet, the cell and core areas; then it runs the power bench's measure() on the
routed design and prints its figures (below). A missing report or an unparsed line is an error: it
exits non-zero. The flow's power at OpenSTA's default activity is not reported.

#### Functions (benches/flow.py)

`route_drc`: Violations left by the detailed router: its last count in the route log, checked
against the DRC report it wrote (one 'violation type' entry for each).

`antennas`: Nets that the flow's last check_antennas flags (its count in the route log; the report,
drt_antennas.log, lists them and is empty when there are none).

## Block benches (plain decks)

Each deck's title line names the bench; signoff supplies the models, .temp, {vdd} and the cells.

### Bias bench (benches/bias.sp)

vdd ramps 0 -> {vdd} in 100 ns from 10 ns, en with it; en low 1.6-2.2 us, then high again.
The vbn and vb diodes are inside the cell: their currents are read from exact replicas
(same size, gate on the port, drain held at the port voltage), which is the mirrored current the
CML tails and the ILFD tail see. ibias flows into a diode-connected NMOS like the pump's.
Figures: ivbn_ua, ivb_ua, ibias_ua, bias_power_mw (1.4-1.5 us), startup_ok (all three currents
within 5% of those values at 1.11 us, 1 us after the ramp ends), off_ua (vdd current with en = 0),
restart_ok (currents back within 5% 1 us after en rises again).

### Window comparator bench (benches/vwin.sp)

vctrl is swept slowly (DC, 0.5 mV steps) from 0 to vdd with en = 1; a trip point is where the
output crosses vdd/2. Power is taken with vctrl at vdd/2 (inside the window).
Figures: vlo_trip_v (vlo falls as vctrl rises past it, target 0.35 V), vhi_trip_v (vhi rises,
target vdd - 0.35 V), vwin_power_uw (en = 1), vwin_off_ua (vdd current with en = 0),
off_ok (1 when en = 0 holds vlo = vhi = 0 with vctrl at 0 and at vdd).

### PFD and pump bench (benches/pfdcp.sp)

```text
Plain deck: signoff supplies the models, .temp, {vdd} and the cells. The PFD is fed as the top feeds it
(Radtank design review, T34): ref from a 50 ohm source with 50 ps edges at 240 MHz through refbuf, refb
loaded by the logic's ref/2 stage and the release sampler's three input gates; fb from the divider's last
TSPC stage clocked by d16 (a source with xd16's edges) through its output buffer (a refbuf cell, as in
the divider), loaded by fb/2; the wake sampler on up and dn; the bias cell; vctrl held by a source at
0.30 V, vdd/2 and vdd - 0.30 V, code 1. A short run finds fb - refb with ref unshifted (base); each
run then sets a cycle's offset (fb - ref at the PFD's inputs) by moving ref's edge: two lead cycles at
0, then pairs at -20, 0 and +20 ps, both of a pair read; at vdd/2 also pairs at +100 and -100 ps and
300, 1000, -300 and -1000 ps three cycles each, the last two read. A cycle's charge is the net integral
of the source's current from half a period before its ref edge to half a period after; a cycle whose
offset is over 10 ps from the one set voids the deck.
Per window point: the pair means at -20, 0 and +20 ps give the zero of Q (between the two points that
hold it, or the end segment carried on) and the up and down gains near lock as the slopes on either
side.
  spe_ps      largest |offset of zero net charge| over the three points (static phase error, untrimmed)
  base_ps     fb - refb with ref unshifted
  zero_*_ps   the zero at each point
  icp_*_ua    up and down gains near lock at the low end (lo), vdd/2 (mid) and the high end (hi), code 1;
              icp_lo_ua, icp_mid_ua, icp_hi_ua are the means of up and down; icp_min_ua the least of the six
  icp_up_100_ua, icp_dn_100_ua  the slopes over 0..+100 and 0..-100 ps at vdd/2 (the transfer's Icp)
  leak_na     largest |vctrl current| with en = 0 over the three points (hold)
Transfer (Radtank design review, T17), at vdd/2 only: Q at -1000, -300, -100, 0, 100, 300 and 1000 ps
(pair means).
  transfer_err_pct    worst |Q - Icp*dt| / (Icp*|dt|) x 100 over the seven offsets; Icp is icp_up_100_ua
                      for dt > 0, icp_dn_100_ua for dt < 0. Below 150 ps the error is
                      taken against Imax*150 ps (Imax the larger of the two): 20 % of it is Imax*30 ps,
                      the most net charge at lock that the static phase error row (30 ps) allows, so
                      near 0 the check is never tighter than that row
  transfer_worst_ps   the offset of that worst error
  transfer_monotonic  1 when Q rises at every step of the seven offsets, else 0
  The seven charges (fC) are printed in run.log after the figures.
Any failed run voids the whole deck (exit 1) before a figure is printed.
```

### Hold bench (benches/hold.sp)

The standby hold of vctrl as the chip has it (Radtank design review, T1): bench `hold`, every corner,
row `hold_droop` (min -5, max 5 nA: a signed figure gets both bounds).

```text
Plain deck: the bias cell, the pump (code 01, pre = 0), the filter, the window comparators (en =
bias_en, 5 fF of logic input on vlo and vhi) and the oscillator with its coil (spice/vco.spice:
its varactors on vtune = vctrl), driven through the logic's standby sequence: cp_en and pfd_rstb
already low (the PFD held cleared: up = dn = 0 by sources), bias_en falls at 20 ns; vco_en is low
throughout (the tank stopped, as standby leaves it; running it would cost 8 GHz steps and adds no
leak path). vctrl is held at a lock point through a closed switch (1 mohm): the switch's current
is the whole current that vctrl's devices push into it. gear integration: trap rings in the
capacitor currents at a held node (about a microampere of alternating error a step).
Per lock point (0.30 V, vdd/2, vdd - 0.30 V):
  one 3 us transient (1 ns step, 10 ns at most), then the standby state's operating point
  (bias_en = 0 at DC):
  hold_on_na       the current with the bias still on (at 10 ns), cp_en = 0 only
  droop_3us_na     the standby current, mean over the transient's last third
  droop_dc_na      the standby current at the operating point: the rate that the slowest node tends
                   to (the window comparators' tail nodes float with en = 0 and drift for tens of
                   microseconds; the pump's nodes settle within about a microsecond)
  droop_na         the larger of the two in magnitude, with its sign (the row's figure; positive
                   charges vctrl)
  droop_mv_100us   the charge delivered from the sequence to 3 us (switching kicks included) plus
                   droop_na over the rest of 100 us, on C1 + C2
  vbp_standby_v, dump_standby_v   the pump's source gate and dummy node in the standby state
Once: ctot_pf, C1 + C2 of a second filter instance from an ac run at 100 Hz.
hold_droop.txt (ngspice print: index, vlock, droop_mv_100us, droop_na) is what the model bench reads.
```

The pfdcp bench's `leak_na` is the hold with the bias on (cp_en = 0 alone), the state of the
band search and of the first clk of standby; this bench is the hold after bias_en falls.

#### The deck run by other benches, and its long run (benches/hold.py)

`droop(pool, corner)`: benches/hold.sp's own circuit and .control (title and .end dropped, $ROOT
resolved) in one ngspice run at the corner; returns [(vlock, droop over 100 us, droop current)] from
hold_droop.txt, and raises SimError when the file does not hold the three lock points.

`python3 -m benches.hold long` (outside CI; by hand at ss, 125 C, or at RT_CORNER):
the same circuit for 100 us at each lock point, once held (the current at 3, 10, 30 and 100 us, and
its integral over 100 us on C1 + C2) and once left free from 15 ns (vctrl's real change over 100
us). It shows how far the deck's 3 us figure is from the whole standby.

### Divider chain bench (benches/chain.sp)

(divide by 16), at both ends of the ILFD's output range, released from reset.

```text
Two copies of the chain run side by side in one transient, each with its own supply source:
  lo: driven at 3.55 GHz (the oscillator's 7.1 GHz halved), hi: at 4.25 GHz (8.5 GHz halved).
The ILFD's output is stood in for by an ideal differential sine: common mode vdd - 0.05 V (its
centre-tapped tank sits at vdd), 0.3 V peak a side (the low end of its 0.3-0.45 V swing).
vbn comes from the real bias cell (its ibias sinks into 1 kohm, its vb is unused),
on its own supply so that it is not counted in the chain's power.
rstb is low for 3 ns (the latches and TSPCs sit in their reset states while the clock runs), then
rises in 50 ps, as the logic's div_rstb would.
```

```text
Figures:
  div16_lo, div16_hi = 1 when the input rising edges between the second and the last rising edge of
    the last stage's output number exactly 16 per output period (at least 3 output periods), else 0
  latency_ns      = rstb release (vdd/2) to the first rising edge of the last stage's output, at 4.25 GHz
  latency_lo_ns   = the same at 3.55 GHz
  duty_pct        = cml2cmos output duty cycle (time above vdd/2 over whole periods), the one further
                    from 50 of the two chains
  chain_power_mw  = average power of the whole chain at 4.25 GHz over whole output periods
  chain_power_lo_mw = the same at 3.55 GHz
```

### Behavioural loop bench (benches/loop_behav.sp)

The oscillator, the divider chain, the PFD and the pump are behavioural; the filter is the loop
filter's values as ideal R and C. It starts from a preset vctrl with a phase error and settles.
The settling run of the specification's two-run form is run 1 of benches/loop.py (fitted oscillator
and divider, transistor refbuf, pfd, cp, lpf, vwin and bias); this deck keeps the first cut's loop.
The oscillator is integrated as its deviation from 32*fref, so that the integrator holds a few
cycles, not thousands (SPICE's relative tolerance on a large phase would swamp picoseconds).
Figures come from benches/phase_post.py, which reads the run's raw file.

### Behavioural blocks (benches/behavioural.spice)

Radtank behavioural blocks, for the swap sequence (benches/swaps.py) and the settling run of the specification's two-run form (benches/loop.py, run 1). Not product: each stands in for a leaf or a level above with the same ports, so that the transistor blocks can be swapped in one at a time.

## Build, CI and sign-off configurations

`make netlists` writes every leaf's SPICE netlist into build/ from its schematic; xschem reads the
kit's rc, then the project's xschem folder for its own cells (PDK_ROOT must be set; PDK is set to
ihp-sg13g2 whatever the shell says).

CI (`.ci/run`) installs what the project uses, builds every netlist from source, then runs the
README's test command (`make check`: the layers check `make layers`, signoff run on each
configuration in signoff/, the configurations side by side, each one's log printed as it ends, and the
pending list). signoff starts a configuration's bench runs in the order of its rows, -j at once;
on 8 cores or more the Makefile gives radtank -j 32, so that loop_full (the 28th run) starts with
the first, and loop_full raises its own priority to nice -10 where it may (as root); below 8 cores
signoff's default (one run a core) stands (Radtank CI times, CI-25 and CI-26). Python packages (numpy, matplotlib, spicelib, cocotb) come from requirements.txt; Icarus, the
analog tools, Magic, KLayout's Python module ($PYTHON_EXE) and OpenROAD-flow-scripts ($FLOW_HOME) are
the machine's. SIGNOFF FAIL (or any error) fails CI; SIGNOFF OPEN passes, with every open item
printed.

signoff/radtank.toml is the Radtank sign-off configuration: the locked rows of the Radtank
specification (included), and the leaf cells, benches and project rows that follow the
implementation. signoff/ilfd_core.toml is the injection-locked divider core's: the locked row on the
block alone (included), its cell, its bench and its layout fault; the core is drawn by
layout/ilfd_core.tcl (`make layout`).

Every bench leaves a run record in its folder, for the CI times document: one line naming what ran
it, its CPU (user + system) and, for the command benches, the commit and the wall time.
- The command benches (ilfd, ilfd_alone, model, loop, loop_full, logic, reset, flow) write
  NAME_run.txt through benches/record.py, at the end of its shared tail record.main (model_run.txt,
  loop_run.txt, full_run.txt and so on):
  the process's own CPU and its finished children's (the ngspice runs, Icarus, the flow). A
  second line lists each ngspice run's own CPU, largest first (benches/rtsim.py reaps each run with
  wait4 and keeps its CPU by run name), so a bench's cost can be read run by run.
- The plain decks (vco, pfdcp, hold) end their .control section with
  `shell sh $ROOT/benches/ngspice_cpu.sh NAME`, which writes NAME_run.txt with the CPU that the
  ngspice process running the deck has used by then (from /proc). The vco bench's post-processing
  (benches/vco_post.py) runs after ngspice and is not in it; pfdcp writes one record a mismatch
  sample. The script prints nothing, so the deck's output holds only its figures.

### Power bench (benches/power.py)

The logic's power by mode at tt, from its own switching on the routed netlist. `python3 -m
benches.power` by hand on the routed design in build/flow; the flow bench calls its measure() after
the flow, so CI's flow run gives these figures.

1. The logic bench's RTL (logic.simulate, with benches/power_dump.v as a second top) runs the case kind
   `power` (tests/logic/test_ctrl.py): a cold start at tt and 242.1875 MHz (band middle, seed 7),
   10 µs locked, 1 µs into standby and 10 µs of standby, the wake to lock. power_dump.v writes each
   input port's changes ("t port value") and, 2 ps before each rising edge of clk, every output
   ("t CHK value"); the case gives each mode's bounds in ps (marks_ps).
2. benches/power_tb.v (Icarus, 6_final.v with the kit's cell models, zero delay) replays the ports on
   the routed netlist, compares its outputs with the RTL's at each CHK line, and dumps every net of
   the design over one mode's interval (+from, +to): one replay a mode.
3. Each mode's VCD, its times shifted to start at 0, is read by OpenSTA (OpenROAD, typical Liberty,
   6_final.odb and 6_final.spef) with a virtual clock at the simulated clk period, so that every pin's
   activity is the replay's own; report_power gives the mode's power.

Figures: power_cold_mw, power_lock_mw, power_stby_mw, power_wake_mw; replay_misses (outputs that
differ from the RTL's, any is an error), rtl_checks (clk edges compared). A line per mode gives the
power's parts (internal, switching, leakage), the pins annotated from the VCD and those not: any
unannotated pin but the router's antenna diodes (left out of 6_final.v) is an error, as is a VCD
value unknown in the stimulus, a missing file or an unparsed report.

## The controller's flow

flow/run.sh takes the controller through the kit's stock OpenROAD-flow-scripts flow (ihp-sg13g2),
then times it at the slow and fast corners on the final layout and gives its area. It
runs from anywhere; settings given as VAR=value are passed to ORFS's make over flow/config.mk, for
trials. Everything it writes is under build/flow/ of the project (or under FLOW_OUT, for a trial
beside it): ORFS's work tree (WORK_HOME, with results/, logs/, reports/, objects/), and in
build/flow/run/ the Tcl hooks that flow/config.mk names. Each run starts from an empty build/flow/.

flow/config.mk is the design configuration: the controller (rtl/, SystemVerilog) through the stock
flow on ihp-sg13g2. flow/run.sh calls ORFS with it as DESIGN_CONFIG and WORK_HOME = build/flow; the
Tcl hooks it names are written by run.sh into build/flow/run/ at each run.

flow/constraint.sdc holds the timing constraints for the stock flow and for the flow bench's own
timing. Two clock domains (Radtank architecture, section Logic): clk = ref/2 clocks the controller,
at most 246.875 MHz / 2 = 123.4 MHz (8.10 ns); fb2 = fb/2 clocks only the window counter and its gate
synchroniser, timed at its highest frequency, 133 MHz (7.52 ns: fvco 8.5 GHz / 64). Both are timed a
little faster than that. Before the clock tree is built the clocks are ideal; once
::clock_tree_built is set (the flow's post-CTS hook and the bench's timing) they are propagated.

flow/sta.tcl gives the timing and area of the flow's final layout at one corner (OpenSTA in
OpenROAD), written to one report for the flow bench. Environment: RADTANK_CORNER (slow or fast; typ
is known to it but not run), RADTANK_RESULTS (ORFS's results folder), RADTANK_REPORT (the report), RADTANK_SDC,
PLATFORM_DIR.

## The loop model

model/ holds the loop model's equations alone: the edge-by-edge loop (model/loop.py), the linear loop
and the pump codes (model/gain.py), the rows from a corner's parameters (model/rows.py), the jitter
estimate's equations (model/noise.py) and the parameters (model/params.py). It imports nothing from
benches/ (Radtank design review, T14; `make layers`, in `make check`, fails otherwise). The fit and
the model bench, which run ngspice, are in benches/ (benches/fit.py, benches/model_bench.py) and use
the model; the relock plot is scripts/relock_plot.py.

### Model bench (benches/model_bench.py)

Radtank bench `model` (`python3 -m benches.loop model`): the fit at this corner, then the model's
rows (model/rows.py).

main(corner, pool) fits every parameter afresh (benches.fit.fit_corner) and prints, as `name = value`:

```text
  peaking_db         closed-loop peaking, worst over every band and over the pump window (13 points of
                     0.30 V .. vdd - 0.30 V), from the linear loop (model.gain.peaking_and_fc)
                         G(s) = Icp Kvco Z(s) / (N s),   Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),
                         Cs = C1 C2 / (C1 + C2),   H = G / (1 + G),
                     with Icp the mean of the fitted up and down currents of the band's pump code and
                     Kvco the fitted slope at that vctrl
  bandwidth_mhz_min, bandwidth_mhz_max
                     unity-gain frequency of G (|G| = 1), least and greatest over bands and the window;
                     |G| falls with f, and a point where it does not cross 1 on the 10 kHz .. 1 GHz grid
                     reads as the grid's end it lies beyond (a line on stderr says so)
  relock_us          after 100 us of standby, vctrl drooped from the lock point by the hold deck's
                     measured droop (benches/hold.sp run afresh at this corner by benches.hold.droop:
                     its droop over 100 us at 0.30 V, vdd/2 and vdd - 0.30 V, linear between, at the
                     lock point) doubled, sign kept (DROOP_MARGIN: the factor covers the deck's rate
                     against a free 100 us run and the mismatch the deck does not sample, not the
                     crossings of process and temperature), the wake phase
                     swept in 100 ps steps over the corner's WAKE_SWEEP (-300 .. +300 ps at every
                     corner: the row wake_phase's limit, which the calibrated release is held to;
                     row wake_in_sweep fails when the loop bench's bound leaves it), at the band and
                     reference of the corner's
                     lowest loop gain: the restart (restart_time: the controller's wake wait, set from
                     the slow corner's start-up, three clk and two reference periods) plus the
                     settling from the first fb edge until the phase error stays within 10 ps of its
                     final value (edge-by-edge loop, model.loop.settle); the worst over the sweep. A
                     wake phase whose error is still more than 10 ps off its final value within the
                     last 20 edges of the 2 us run has not settled: it counts as the whole run, 2 us
                     (as a cold start that does not lock counts as its whole run), so the figure is
                     the restart plus 2 us and fails the 1 us row; stderr and model_tables.txt name it
  relock_restart_us, relock_settle_us
                     its two parts
  relock_droop_mv    the droop it starts from (mV, doubled, signed)
  relock_rail_us     information (Radtank design review, T6): the same relock from vctrl at either
                     window threshold (0.35 V, vdd - 0.35 V: a filter drooped to where vwin flags a
                     rail), same band, reference and sweep; the worse of relock_rail_lo_us and
                     relock_rail_hi_us. The logic's band check for that case is not in it
  spur_dbc           reference spur in lock from the pump's mismatch, its reset-pulse charge q_reset
                     and the hold leakage: the static offset phi that makes the net charge of a cycle
                     zero, the fundamental I1 of the cycle's current pulses, V1 = I1 |Z(j 2 pi fref)|
                     on vctrl, and the FM sideband Kvco V1 / (2 fref), in dBc; the worst over bands
                     locked inside the window at the three references (spur())
  offset_ps_min, offset_ps_max
                     that static offset phi (fb - ref), least and greatest over the same points
  jitter_ps          typical corner only (the row is tt only; at ss and ff nothing is printed): an
                     ESTIMATE of the random jitter, 10 kHz to 100 MHz, from the oscillator's impulse
                     sensitivity function (charge kicks in one transient) and .noise at the cycle's bias
                     points, the pump's, the filter resistor's and the reference buffer's .noise,
                     shaped by the fitted loop at the mid reference's lock point, and the divider
                     chain's edges (each stage's v_n / slope at its output crossing, from one transient
                     of the chain and .noise of each stage at that crossing) (model.noise,
                     benches.noise); jitter_est_*_ps split it by source (jitter_est_div_ps the divider
                     chain); the table of L(f) by source goes to phase_noise_tt.txt in the run folder.
  coldstart_us       when the logic bench's benches.logic.coldstart exists: the RTL in cocotb on Icarus
                     closed around model.loop.Analog at these parameters (worst of its cases); until
                     then not printed, and a line on stderr says so
```

#### Reference spur and static offset (model.rows.spur)

Reference spur (dBc) in lock at vctrl v, and the static offset phi (s, fb - ref).

With the fit's charge table (Params.gain_q): phi is the offset at which the table's charge a cycle
cancels the leakage's, -leak T (Params.offset_for); the cycle's current is the DC up and down currents
over their pulses (up on [0, phi + t_reset], down on [phi, phi + t_reset], or the mirror) and the rest of
the table's charge at the reset's end. Without a table: iup (phi + t_reset) - idn t_reset + q_reset +
leak T = 0 (phi >= 0, up the wider; the mirror for phi < 0), q_reset at the reset's end. Its fundamental
I1 gives V1 = I1 |Z(j w_ref)| on vctrl; the sideband is Kvco V1 / (2 fref).

#### Functions (model/rows.py)

`restart_time`: Wake to the first fb edge, at the slowest clk (237.5 MHz / 2): the controller's wake
wait (as the seed generator sets it from the slow corner's start-up), three clk for the stby
synchroniser and the state changes, and two reference periods (one clk) from the release's clk edge to
the first fb edge: wrel samples div_rstb on the next ref edge, and the first fb edge answers the ref
edge after that.

### Model fit (benches/fit.py)

Radtank loop model: every parameter of one corner, fitted from fresh block runs at that corner. The
benches call fit_corner; by hand, `python3 -m benches.fit --corner C --out FILE` writes a corner's
Params (tests/cases/params_C.json), its notes naming the command and the commit.

fit_corner(pool, corner, parts="all") -> Params. Nothing is stored between runs; each part below is
a short ngspice run of the transistor cells (benches.blocks.Pool: at most 2 at once):

```text
  oscillator  f(band, vctrl), 0 V to vdd (benches.blocks.osc_sweep: the oscillator with its loop loads).
              An LC tank gives 1/f^2 = 4 pi^2 L (C_fixed + C_bank(band) + C_var(vctrl)), so two facts
              are fitted and put together:
              - at vdd/2, 1/f^2 is linear in the five bank bits (one capacitance a bit): bands 0, 1, 2,
                4, 8, 16 and 31 are run, the six coefficients fitted by least squares over the seven;
              - the varactor's part D(v) = 1/f^2(band, v) - 1/f^2(band, vdd/2), run at 9 points of
                0..vdd (0, 0.15 V, the window's ends 0.30 V and vdd - 0.30 V, three points between them,
                vdd - 0.15 V, vdd) at bands 0 and 31, is interpolated between those bands in
                1/f^2(vdd/2) (the tank's total capacitance) and between the points by a monotone cubic.
              23 points in all. The bank step (bank_step_pct in notes) is the mean relative step
              between adjacent bands at vdd/2.
  pump        cp with the real bias cell, by DC runs at 13 points of 0..vdd (run_pump), codes 0 and 3
              in both settings (fast = 0, fast = 1), codes 1 and 2 linear between (within 0.06 %):
              vbp found in the hold state, then forced while the up or the down switch alone is on;
              the up and down tables keep the replica's mismatch.
  hold, pre   the same cp with en = 0: the current into vctrl over the window (held-node leakage,
              the largest magnitude, signed); with pre = 1 the slope gives r_pre.
  filter      lpf alone, vctrl biased at vdd/2, AC current into vctrl at 1 MHz and 30 MHz: R, C1, C2
              solved exactly from Y = jwC2 + 1/(R + 1/(jwC1)) (res and cap corners show); the same with
              fast = 1 gives r_fast (R || RF through the switch).
  ILFD        ilfd with the ilfd bench's loads (the first CML divider and the release's clock pairs),
              vb and vbn at the bias cell's operating point, the tank started at its DC (vdd):
              free-running at every code in one deck, each counted over the second half of an 8 ns
              run, with codes 8 and 15 run again as the ilfd bench runs them (12 ns, a run each) and
              the fit failing where one differs by over 0.5 % (design review, T7; the loop benches'
              shorter fit leaves those two runs to the model bench's); injected by a sine of the
              oscillator's least swing at tp, in the same deck: at codes 0, 3, 6, 9, 12 and 15 the pulled output
              frequency with the input 12 % below and above twice the free-running frequency, from
              which Adler's beat, fout = (fin - sgn sqrt((fin - fc)^2 - df^2))/2, gives both edges
              (two runs a code, no bisection); the edges of the other codes are interpolated over
              the code as fractions of twice their free-running frequency. What this gives up:
              Adler's law at large injection, and the lock hysteresis (the beat is that of a divider
              that is not locked, so the edges are acquisition edges, not hold edges).
  PFD         pfd driving the real cp (vctrl at vdd/2), ref and fb together, codes 01 and 11: the
              reset pulse t_reset and the net charge q_reset of a settled cycle (run_pfd); the model
              takes q_reset only from a fit without a charge table.
  gain        the PFD and pump's gain in lock (run_gain, Radtank design review, T33 and T34): the PFD
              fed as in the top (blocks.pfd_top_deck), vctrl held; the net charge of settled cycles
              against the offset, pairs at -60, -20, 0, +20 and +60 ps after two lead cycles, and at
              vdd/2 on the last code 300, 1000, -300 and -1000 ps (three cycles each, the last two
              read); both end codes at vdd/2 and the middle code at the window's ends, the other
              codes linear in the code or scaled by their DC current (gain_tables); with
              parts="loop", the loop's code at vdd/2 alone.
  latency     spice/divider.spice injected by a sine at 32 x 242.1875 MHz of the oscillator's swing,
              div_rstb released 4 ns in: release to the first fb rising edge.
  start-up    oscillator (with its loads) and ILFD with its CML divider, every enable raised at 1 ns
              from rest: t_startup = from enable to the first ILFD output cycle after which every
              cycle stays within 1 % of two oscillator periods.
```

#### Pump tables (run_pump)

Up and down currents of every code over 0..vdd, by DC runs.

Between pulses both currents meet at the dummy node, and the replica amplifier sets the source's
gate vbp; during a pulse (under a nanosecond) vbp holds, on its compensation capacitor. So: (1)
in the hold state (both currents to the dummy) vbp is found at each vctrl; (2) with vbp forced
to that value, the up switch alone and then the down switch alone are turned on, and the
current into vctrl is read. What the amplifier can't match (its offset, its output near the
rails, the source or the sink out of saturation) is then the mismatch of the two tables. The
switching transients (charge injection, the make-before-break overlap) are not in them.

#### PFD reset pulse (run_pfd)

PFD reset pulse and the net charge that one reset pulse leaves, vctrl at vdd/2.

ref and fb together, two reference cycles (the first after rstb lets the pump's nodes settle;
the second is measured): t_reset is the mean width of the up and down pulses, q_reset the charge
into vctrl over the second cycle (the switches' charge, the make-before-break overlap, the up and
down paths' skew: what sets the static phase offset in lock). Codes 01 and 11 are run; 00 and 10
are taken linear in the code between and beyond them (the charge moves little with the code).

#### The loop bench's partial fit (fit_corner, parts="loop")

parts="loop": only what the loop bench needs: the
oscillator's bit fit at vdd/2 and the one band nearest 32 x 242.1875 MHz over 0..vdd (15 points;
every band's table then carries that band's varactor part, right near it only), pump, filter,
PFD reset, ILFD free-running, latency; the ILFD's lock edges are run at the one code nearest
32 x 242.1875 MHz and every code takes the same fractions of twice its free-running frequency
(marked in notes); start-up and leakage are not run (0).

#### Functions (benches/fit.py)

`fit_oscillator`: Tables fvco[band][k] over vgrid from the sweep's results (full_bands run over
0..vdd); also the fit's own residuals at vdd/2.

`cp_deck`: cp with the real bias cell, vctrl held by vvc; with cells given, the probe copy whose vbp
can be forced through rforce (1e12 ohm: open).

`adler_edges`: Lock edges (lo, hi) of the input from the pulled frequencies below and above.

beat_i = |fin_i - 2 fout_i| = sqrt((fin_i - fc)^2 - df^2) on both sides gives (f1 - fc)^2 - b1^2 =
(f2 - fc)^2 - b2^2, linear in fc; then df.

### Model parameters (model/params.py)

Radtank loop model: the parameters of one corner, fitted from that corner's block runs.

Every table is over the same vctrl grid, 0 V to vdd, because large transients leave the pump window
(Radtank design review, R2). Frequencies in Hz, currents in A, times in s.

### Edge-by-edge loop model (model/loop.py)

Radtank loop model: the edge-by-edge loop of the Radtank architecture, section "Model".

Between events the plant obeys, with v2 = vctrl (on C2) and v1 the voltage on C1 behind R:

```text
    C2 dv2/dt = i_cp - (v2 - v1)/R          (pump current i_cp into vctrl)
    C1 dv1/dt = (v2 - v1)/R
    dphi/dt   = f(band, v2)                 (oscillator phase, cycles)
    dpsi/dt   = fvco/2 when the ILFD locks (lock_lo[trim] <= fvco <= lock_hi[trim]),
                else its pulled rate (fvco - sgn(fvco - fc) sqrt((fvco - fc)^2 - df^2)) / 2
                (Adler; fc, df the centre and half-width of the trim code's lock range)
```

with i_cp = up*iup(code, v2) - dn*idn(code, v2) + leak while the pump is enabled, leak alone in hold.
Under a constant i_cp the filter has the exact solution (charge Q = C1 v1 + C2 v2, difference
u = v2 - v1, tau = R C1 C2 / (C1 + C2)):

```text
    Q(t) = Q0 + i_cp t
    u(t) = u_inf + (u0 - u_inf) exp(-t/tau),   u_inf = i_cp R C1 / (C1 + C2)
    v2   = (Q + C1 u) / (C1 + C2)
```

so each interval is cut into short steps over which i_cp is held at its start value (the pump's
current depends on vctrl), the filter advanced exactly and the phase integrated by Simpson's rule
over the exact v2(t). Events are the reference's rising edges, fb's rising edges (psi reaching the
next multiple of 16 ILFD cycles: /2 /2 /4 below the ILFD) and the end of the PFD's reset pulse.

PFD: tri-state. A ref edge sets UP, an fb edge sets DN; when both are set they clear together
t_reset later (both pump switches on for t_reset). At the reset's end the pump's charge for the
comparison is made that of the fit's charge table at its offset (fb - ref) and vctrl: v2 gets the
table's charge less what the DC currents put in over the pulses (Analog._reset_end), so that the
loop's gain in lock and its static offset are the table's at small and large offsets alike. A fit
without a table leaves the net charge q_reset[code] on C2 instead. pfd_rstb = 0 clears and holds both.

#### The logic bench's analog top (model.loop.Analog)

The analog top (spice/radtank.spice) as the logic sees it, for the logic bench.

Analog(p, fref, seed): p a model.params.Params of one corner, fref the reference (Hz), seed the
fixed seed of the random divider phase at each cold start.

Time is in seconds from 0. The reference's rising edges are at t = k / fref (k = 0, 1, ...);
clk = ref/2 rises at the even ones (t = 2k / fref), which the bench should use for its clk.

```text
Inputs (ints 0/1 or codes), set by the bench at clk edges, then read by advance():
    band (0..31), trim (0..15), icp (pump code 0..7), cp_en, pre, pfd_rstb,
    bias_en, vco_en, div_en, div_rstb.
A change is taken to happen at the time advance() is entered (t_now).
```

advance(t_end) integrates to t_end and returns the list of fb2 rising-edge times in (t_now, t_end].

Outputs (attributes): t (time reached), vctrl (V), vlo = vctrl < 0.35 V, vhi = vctrl > vdd - 0.35 V,
phase_err (s, fb edge - nearest ref edge, of the last fb edge; None before the first),
vrange ([least, greatest] vctrl met at any step since construction; a bench may reset it),
locked_ilfd (the ILFD divides right now), fvco (Hz, 0 when not oscillating).

```text
Behaviour:
  - The oscillator runs t_startup after bias_en and vco_en are both high (the measured start-up
    of oscillator and ILFD from enable); vco_en = 0 or bias_en = 0 stops it.
  - fb and fb2 run only while div_en and div_rstb are high and the oscillator runs. As wrel does,
    a release while the oscillator runs is sampled on the next ref edge, and the first fb edge
    falls on the ref edge after that one (the transistor release's error about it is the wake
    phase, which the model bench sweeps); from then on one fb edge every 16 ILFD output cycles.
    The PFD sees no ref edge before the one that first fb edge answers. When the ILFD doesn't lock (fvco outside
    its trim code's lock range) its output runs at the pulled free-running rate above, so the
    count is wrong. fb2 = fb/2 from a divider that is never reset, so which fb edge is its
    first rising edge is drawn from the seed at each divider start; a cold start (the chain
    released before the oscillator runs, e.g. vco_en, div_en and div_rstb rising together) also
    draws the first fb edge's time uniformly over one fb period after t_start + t_latency (the
    chain's start-up state is not known; t_latency is the divider-alone fit's, rstb to first fb).
  - pre = 1 ties vctrl to vdd/2 through r_pre (the preset divider's Thevenin resistance).
  - cp_en = 0 holds vctrl: both switches open, only the held-node leakage (p.leak) flows.
    `hold_leak` (A, default p.leak) may be set by a bench to another figure. The model bench's relock
    does not use it: it starts the settling run from vctrl already drooped by the hold bench's figure.
  - pfd_rstb = 0 clears the PFD and holds it cleared; the pump sees neither UP nor DN.
  - bias_en = 0 removes the pump's bias (no pump current) and stops the oscillator.
```

#### Settling run (model.loop.settle)

The loop settling from its first fb edge phi0 (s, fb - ref) from a ref edge, vctrl0 on the filter.

As the loop bench's settling run: oscillator running, divider released so that its first fb
edge lands phi0 from a reference edge about 40 ns in, pfd_rstb and cp_en rising t_enable before
that edge; then t_end (s) of closed loop from the first fb edge.
Returns (t, err, vctrl): numpy arrays, one entry per fb edge (t from the first fb edge, err the
phase error fb - nearest ref edge, vctrl at the edge). With extremes=True a fourth item gives the
least and greatest vctrl over the whole run, within the pump pulses too (the edge samples miss
the R I step of a pulse).

#### Functions (model/loop.py)

`_filter_pre`: v1, v2 after dt with vctrl tied to vdd/2 through r_pre, plus a constant current i
(exact): x = (v2, v1), x' = A x + b, x(t) = x_inf + V exp(L t) V^-1 (x0 - x_inf).

### The linear loop and the pump code of each band (model/gain.py)

Radtank loop model: the linear loop, and the pump code of each band from the fitted loop gain.

The linear loop: G(s) = Icp Kvco Z(s) / (N s) (open_loop, with the filter's Z(s) from z_filter) on
FGRID, 1500 points of 10 kHz .. 1 GHz; peaking_and_fc gives the closed loop's peaking (the maximum of
|G / (1 + G)|, refined on 200 points about the grid's greatest) and the unity-gain frequency (|G| = 1,
log-linear between grid points; the grid's end where |G| does not cross 1 on it).

Radtank architecture, "Loop": fc = 3 MHz held within 2.0-4.5 MHz in every band over the whole pump
window (vctrl 0.30 V to vdd - 0.30 V) at every corner, a pump code per band chosen for fc nearest 3 MHz
(design review, T8). Icp is the mean of the fitted up and down currents at vctrl; Kvco the fitted slope
of f(band, vctrl). With one code per band for all three corners, a band's code is the one whose fc over
the window and the corners lies within 2.0-4.5 MHz with peaking at most 1.5 dB (band_code_key: the
excursion past those in log units plus the peaking past 1.5 dB), and among those that miss by least,
the one whose range is centred nearest 3 MHz in the log. The loop-gain ratios against 110 MHz/V times
0.6 mA (gain_table) are printed as loop_gain_min and loop_gain_max.

#### Functions (model/gain.py)

`choose_pump_codes`: the pump code (0..7) of each of the 32 bands for the given corners' Params (a
dict or a list), by band_code_key.

`rtl_reset`, `rtl_pump_codes`: reset values of the controller's generated table (rtl/seed_table.svh):
the model's rows run at the codes the controller sets (SEED_PUMP_RESET; design review, T24), and the
relock at its FAST_LEN_RESET and FAST_HOLD.

### Jitter estimate (model/noise.py)

Radtank jitter estimate at the typical corner: phase noise by source, shaped by the fitted loop.

An estimate, not a measurement: ngspice has no periodic noise analysis, so each source is taken
from the runs of benches.noise and put together by the equations below.

```text
Oscillator (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators"). A charge
q into tp at phase theta of the cycle shifts the phase by h_p(theta) q (h in rad/C; the impulse
sensitivity function is Gamma = h q_max). From the kicks: a least-squares fit of every crossing time
of tp - tn to one period, a smooth background (cubic spline, knots every KNOT s: the slow bias
nodes settle over the run) and one step a kick (the crossings of the first SKIP cycles after a kick,
while the tank's amplitude and the ILFD recover, left out); h_p is then a Fourier series of
HARM harmonics fitted to the steps over their measured phases, with tn's kicks at theta + 1/2
(the tank's two nodes alike, a check that the fit reports), and h_n(theta) = h_p(theta + 1/2).
The noise currents i_p, i_n into the held nodes at the cycle's bias points give, with
phi' = h_p i_p + h_n i_n,
    white:   S_phi'(f) = mean over theta of S[h_p i_p + h_n i_n](theta) at f0   (Gamma_rms part)
    flicker: S_phi'(f) = sum over devices (mean over theta of h_p a_p + h_n a_n)^2  (Gamma_dc part)
with a_p, a_n a device's flicker current into tp and tn at f (signed by their sum's run), and
S_phi(f) = S_phi'(f) / (2 pi f)^2 free-running, single-sided, rad^2/Hz; L(f) = S_phi / 2.
```

```text
Loop (the fitted loop at tt, model.gain.open_loop at the lock point of the mid reference):
G = Icp Kvco Z / (N s), H = G / (1 + G);
    oscillator   S_phi,vco / |1 + G|^2                                      (high pass)
    pump         S_i,eff (2 pi / Icp)^2 N^2 |H|^2, S_i,eff = d S_on + (1 - d) S_off,
                 d = t_reset / Tref (both switches on for the reset pulse in lock)  (low pass)
    resistor     S_v,R (Kvco / f)^2 / |1 + G|^2   (the filter's own noise voltage at vctrl)
    reference    2 (2 pi fvco sigma)^2 / fref |H|^2: one edge's rms jitter sigma, white, sampled
                 once a reference cycle                                     (low pass)
    divider      the same form with sigma_div: the rms sum of the chain's stage edges along one fb
                 edge (each stage sigma_t = v_n / slope at its output crossing, benches.noise
                 div_edge_run); fb meets the PFD where the reference does    (low pass)
jitter = sqrt(integral of the sum over 10 kHz .. 100 MHz) / (2 pi fvco).
```

#### Functions (model/noise.py)

`isf_steps`: Phase step (rad/C) and phase (0..1, from the rising crossing of tp - tn) of each kick,
the period, and the rms of the fit's residuals (s).

`fit_isf`: h_p(theta) as Fourier coefficients [c0, a1, b1, ...], and the checks: the scatter of the
kicks about the fit, the mean difference of the -q kicks and of tn's kicks from it (rad/C).

`vco_phase_noise`: Free-running S_phi(f) (rad^2/Hz, single-sided): white and flicker parts, and the
white split by device (mean over the cycle of each device's share).

`write_table`: The table the plot reads: f and L(f) = 10 log10(S_phi / 2) of each shaped source, the
total and the free-running oscillator, dBc/Hz.

## Tables and plots

### Seed tables (scripts/seeds.py)

Radtank seed tables: writes rtl/seed_table.svh, the reset values of the controller's tables.

```text
    python3 -m scripts.seeds [--out rtl/seed_table.svh] [params_tt.json params_ss.json params_ff.json]
                             [--pump-extra FIT.json ...]
```

```text
From the fitted parameters of the three corners (tests/cases/params_tt.json, params_ss.json,
params_ff.json by default; model/params.py's Params):
- the trim seed of each band: the code whose lock range best centres that band over the three
  corners, i.e. the code with the greatest least margin, over the corners, between the band's span
  over the pump window (vctrl 0.30 V to vdd - 0.30 V) and the code's lock range;
- the pump code of each band (3 bits, 0..7): model.gain.choose_pump_codes over the three corners
  and the fits given with --pump-extra, together (e.g. the crossings' fits that `make crossings`
  leaves, build/crossings/spec/model/*/coldstart_*/params_*.json; a quoted pattern is expanded);
  every fit used must have 8 pump codes. The header names every fit used;
- the bank step: the mean relative step between adjacent bands at vdd/2 over the corners, in units
  of 2^-15 (the search jumps round(eps / step) bands);
- the wake wait: the oscillator and ILFD start-up at ss with 25% margin, in cycles of the fastest clk
  (246.875 MHz / 2), at least 1;
- the sign of the oscillator's gain (which rail calls for which band step) and the sense of the
  ILFD's trim (on which side of a run of locked codes the counts are higher).
```

### The gate-phase review cases (scripts/review_gate.py)

```text
    python3 -m scripts.review_gate [--out tests/cases/review_gate.json]
```

```text
Writes tests/cases/review_gate.json: the Radtank design review's DR-O2 (100 gate phases at tt) and
DR-L2 (20 at ss) as centring cases of one run each: x evenly spread over -0.003..+0.003 (both ends
included), the reference 237.5, 242.1875 and 246.875 MHz in turn, the model's seed fixed a case
(1000 + i at tt, 2000 + i at ss). `python3 -m benches.logic review` runs them (outside CI).
```

### The release's code-8 errors in the fitted parameters (scripts/wake_params.py)

```text
    python3 -m scripts.wake_params [--run OUT] [tt ss ff]
```

```text
Adds wake_err_s = [error at offset 0, error at offset T_ILFD/2] at wake code 8 (seconds) to
tests/cases/params_<corner>.json from that corner's loop bench figures (wake8_e0_ps, wake8_e1_ps in
build/signoff/radtank.sim.loop/spec/loop/<corner>/loop_figures.txt, or a signoff run's folder with
--run), and a line in the file's notes naming the run (loop_run.txt). The logic bench's wake
calibration starts from them. The rest of each file is the fit's (benches.fit), unchanged.
```

### Plots

Radtank's plots (doc/*.png, committed), made from the bench runs that `signoff sim` leaves in build/.

```text
  doc/tuning_tt.png     every band's frequency against vctrl over the pump window (bench vco, tt)
  doc/lock_tt.png       the whole transistor loop's phase error per reference cycle, with the model
                        started from its measured phi0 and vctrl, and vctrl (bench loop_full, tt)
  doc/settle_CORNER.png run 1 of the two-run form (behavioural oscillator and dividers, transistor
                        pfd, pump and filter) with the model, and vctrl (bench loop, each corner run)
```

Each plot names the run it was made from: the loop benches record their command and commit in
their folder (loop_run.txt, full_run.txt); for the vco bench, and for a loop run without that record,
the commit given by --commit (else "commit not recorded"). Run:
python3 -m scripts.plots [--run OUT] [--commit HASH] [PLOT ...], where OUT is a `signoff run` folder
(build/signoff/radtank), by default the `signoff sim` folders, and PLOT is any of tuning, lock,
settle_tt, settle_ss, settle_ff (default all). A plot whose run is missing is not made, and the script
says so and exits non-zero.

### Relock plot (scripts/relock_plot.py)

Radtank loop model: the relock plot of the datasheet and design notes (by hand, not in CI).

```text
    python3 -m scripts.relock_plot --corner tt --out doc/relock_model_tt.png
```

From the committed fit of the corner (tests/cases/params_<corner>.json): the phase error after wake
at the corner's lowest loop gain, for every other wake phase the model bench sweeps at that corner, with
5 nA of hold leakage over 100 us (model.rows.LEAK_RELOCK). That was relock's droop (model.rows.relock)
until relock took the hold bench's measured droop. The plot still draws the former constant, because it
runs no ngspice. The title names the fit's commit.

### Phase noise plot (scripts/phase_noise_plot.py)

Radtank phase noise by source (doc/phase_noise_tt.png) from the model bench's table.

The model bench writes phase_noise_tt.txt in its run folder at the typical corner: L(f) of each
source shaped by the fitted loop, their total and the free-running oscillator, an estimate
(model.noise). Run: python3 -m scripts.phase_noise_plot [TABLE] [--out PNG]; TABLE defaults to the
`signoff sim signoff/radtank.toml model --corner tt` folder. A missing table is an error.

### Layout and flow pictures (scripts/layout_png.py, scripts/flow_png.py)

scripts/layout_png.py draws the kit's main layers of a drawn layout in KLayout, flat, at 1200 px
wide. scripts/flow_png.py draws the signal routing layers (Metal2 to Metal5) of the flow's final GDS
in KLayout, flat, WIDTH pixels wide (700 by default), with the power rings and stripes of TopMetal1
and TopMetal2 as outlines; Metal1 (the cells' own wiring and the rails) is left out, since at this
scale it covers the whole core (`make flow-png`, after the flow bench has run). Each picture is made
by its script and committed with it.

### Progress of a bench (scripts/progress.py)

`python3 -m scripts.progress BENCH CORNER` runs `signoff sim signoff/radtank.toml BENCH --corner
CORNER` with RT_PROGRESS set, and every 20 s prints, for each ngspice run going on in the bench's run
folder, the simulated time that ngspice itself reports against the run's end (the deck's tran stop).
At the end: the figures that signoff printed and its exit status. signoff's output goes to a file
while it runs (a pipe that nobody reads would fill and stop it) and is printed when it ends.

### The main job (scripts/main_job.py, `make loop`)

`python3 -m scripts.main_job STEP ...`, where a step is BENCH@CORNER (the bench under
scripts/progress.py) or plot:NAME (`python3 -m scripts.plots NAME`); `make loop` runs loop@tt,
plot:settle_tt, loop_full@tt, plot:lock, vco@tt and plot:tuning (LOOP_STEPS in the Makefile). Every
step runs whatever the steps before it showed (Radtank design review, T18: a missed row no longer
stops the job at its first bench). At the end it prints each step's outcome and every row met,
missed and not measured, from the `row NAME, STATUS: ...` lines that signoff sim prints, and exits 1
if a step failed or a row was missed, 0 otherwise.

```text
a bench step fails   a row of it was not measured (a run gave no figure), or signoff sim exited
                     with 1 and no row missed (a run failed), or with anything but 0 or 1
a plot step fails    scripts.plots exited non-zero (the plot was not made)
a stretch row        (`stretch = true` in signoff/radtank.toml or the file it includes) that is
                     missed is listed apart and fails nothing, as in signoff sim
```

### Extracted netlist of the drawn core (layout/extblock.py, scripts/pex_merge.py)

Magic's ihp-sg13g2 technology has no EXTBlock (111/0), which the kit's rules and LVS deck read over
every rppd body; layout/extblock.py draws it over each rppd cell's pSD in Magic's GDS.

scripts/pex_merge.py takes Magic's extraction as `signoff extract` writes it: one instance for every
finger of a MOS device. The kit's MOS model takes a multi-finger device as one instance with ng
fingers, so the fingers that share gate, bulk, channel length and their two diffusion nets are
written as one instance: w and ng summed, each diffusion's area and perimeter summed on its own net.
Every other line (capacitors, resistors, MIM and rppd devices) is copied as it is.
