# =====================================================================================================
# loop.py: loop benches: model, two-run form, whole loop
# =====================================================================================================
# Usage: python3 -m benches.loop MODE   (MODE: model | loop | full | wpol, the last a design check by hand)
import sys
import time

import numpy as np

from benches import blocks, phase, record, rtsim

FREF        = 242.1875e6   # mid reference (Radtank specification: 237.5 to 246.875 MHz)
N           = 32
TREF        = 1 / FREF
PHI_SETTLE  = -350e-12     # settling runs: fb this far ahead of the reference edge (DR-O5: at least
                           # 300 ps, here placed to within a picosecond by the two passes)
PHI_STEP    = 100e-12      # run 2: the reference's phase step (50-150 ps)
STEP_AT     = 2            # run 2: reference cycles in lock before the step
RUN2_CYCLES = 10           # run 2: reference cycles in all
T_SAMPLE    = 8.1e-9       # the reference source's edge that samples the release (wrel): the ILFD is
                           # locked 4 ns after the kick at tt
T_REQ       = T_SAMPLE - 2e-9   # div_rstb rises, as the logic raises it, between two ref edges
T_ILFD      = 2 / (N * FREF)    # the ILFD's period: the release's step
T_WPOL      = 6e-9         # the wpol design check raises wpol here: the ILFD is locked, the release
                           # not yet sampled (an ILFD restarted with wpol high may lock in its other
                           # state, which undoes the swap: the check's first run showed it)
T_SETTLE1   = 0.5e-6       # run 1 after the first fb edge: the slowest corner's tail is within 10 ps
                           # of its final mean by about 0.4 us (393 ns at ff; 302 ns in the CI run at
                           # 0c5a735), so the last 20 cycles (418-500 ns) are settled
T_FULL      = 0.22e-6      # loop_full after the first fb edge: the typical loop was within 10 ps of
                           # its final mean by 91 ns in CI-10 (87 ns in CI-7), so the last 20 cycles
                           # (137-220 ns) are settled with half again to spare; cut from 0.26 us when
                           # the release (wrel) lengthened every transistor run by about 3.4 ns and
                           # added a second pass A a corner (Radtank CI times)
WAKE_CODE0  = 8            # the wake code register's reset value, where the calibration starts
WAKE_CODES  = 16           # codes 0..15; a calibration that would leave them, or take 16 steps, keeps 8
LEVELS_ALL  = ("coils", "vco", "ilfd", "cml_div2", "divider", "radtank")
BEHAV       = (rtsim.ROOT / "benches" / "behavioural.spice").read_text()


# ---------------------------------------------------------------------------------------------
# Presets from the fitted parameters

def presets(p, fref=FREF):
    """Band, vctrl, trim and pump code for the target 32*fref, from the corner's Params."""
    ft = N * fref
    v = np.asarray(p.vgrid, float)
    best = None
    for b in range(len(p.fvco)):
        f = np.asarray(p.fvco[b], float)
        if not (f.min() <= ft <= f.max()):
            continue
        v0 = crossing(v, f, ft, p.vdd / 2)
        if best is None or abs(v0 - p.vdd / 2) < abs(best[1] - p.vdd / 2):
            best = (b, v0)
    if best is None:
        raise ValueError(f"no band reaches {ft/1e9:.4f} GHz over 0..vdd")
    band, v0 = best
    margins = [min(ft - lo, hi - ft) / ft for lo, hi in zip(p.lock_lo, p.lock_hi)]
    trim = int(np.argmax(margins))
    if margins[trim] <= 0:
        raise ValueError(f"no trim code locks the ILFD at {ft/1e9:.4f} GHz")
    code = int(p.pump_code[band]) if p.pump_code else 1
    return dict(band=band, vctrl0=v0, trim=trim, code=code, kvco=p.kvco(band, v0),
                margin_pct=100 * margins[trim])


def crossing(v, f, ft, near):
    """The vctrl where the table f(v) crosses ft, the crossing nearest `near` (linear between points)."""
    out = []
    for k in range(len(v) - 1):
        a, b = f[k] - ft, f[k + 1] - ft
        if a == 0:
            out.append(v[k])
        elif a * b < 0:
            out.append(v[k] + (v[k + 1] - v[k]) * a / (a - b))
    if f[-1] == ft:
        out.append(v[-1])
    return float(min(out, key=lambda x: abs(x - near)))


# ---------------------------------------------------------------------------------------------
# Decks

def ref_pwl(starts, vdd, tr=50e-12):
    """The reference from its 50 ohm source: a PWL, 0..vdd, 50 ps edges."""
    pts = [(0.0, 0.0)]
    for r in starts:
        pts += [(r, 0.0), (r + tr, vdd), (r + TREF / 2, vdd), (r + TREF / 2 + tr, 0.0)]
    return "vref refs 0 pwl(" + " ".join(f"{t:.6e} {x:.4g}" for t, x in pts) + ")"


def controls(vdd, code, t_pfd, pump=True):
    """Pump code, preset off, enables; PFD reset and pump enable released at t_pfd (never if None); with
    pump False the pump stays off (cp_en = 0) while the PFD compares, as in a wake trial."""
    hold = "dc 0" if t_pfd is None else f"pwl(0 0 {t_pfd:.6e} 0 {t_pfd + 20e-12:.6e} {vdd})"
    return f"""{blocks.bitsrc('c', blocks.ICP, code, vdd)}
vpre pre 0 dc 0
vbias_en bias_en 0 dc {vdd}
vvco_en vco_en 0 dc {vdd}
vdiv_en div_en 0 dc {vdd}
vpfd_rstb pfd_rstb 0 {hold}
vcp_en cp_en 0 {hold if pump else "dc 0"}"""


def ic_line(prefix, v0, lpf_nodes):
    return ".ic " + " ".join(f"v({prefix}{n})={v0:.5f}" for n in ["vctrl"] + [f"xlpf.{m}" for m in lpf_nodes])


def settle_deck(corner, p, ps, t_first, t_stop, raw, delay):
    """Run 1: behavioural oscillator and divider (fitted), transistor refbuf, pfd, cp, lpf, vwin, bias."""
    vdd = corner.vdd
    t_rel = t_first - p.t_latency
    # band table: MHz from 32*fref, held flat past 0 and vdd
    f = (np.asarray(p.fvco[ps["band"]], float) - N * FREF) / 1e6
    v = np.asarray(p.vgrid, float)
    tab = [(v[0] - 1.0, f[0])] + list(zip(v, f)) + [(v[-1] + 1.0, f[-1])]
    table = ", ".join(f"{a:.4f},{b:.5f}" for a, b in tab)
    starts = ref_starts(t_first - PHI_SETTLE - delay - 25e-12, 10**6, t_stop)
    return f"""
vdd vdd 0 dc {vdd}
{ref_pwl(starts, vdd)}
rref refs ref 50
{controls(vdd, ps['code'], t_first - 1e-9)}
* Transistor blocks: reference receiver (with the ref/2 divider it drives), PFD, pump, filter,
* window comparators, bias.
xrefbuf ref refb vdd 0 refbuf
xclk refb vdd clk clkb vdd 0 tspc_div2
xpfd refb fb pfd_rstb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb cp_en pre icp1 icp0 vctrl ibias vdd 0 cp
xlpf vctrl 0 lpf
xvwin vctrl bias_en vlo vhi vdd 0 vwin
xbias bias_en vbn vb ibias vdd 0 bias
* Fitted oscillator, band {ps['band']}: f(vctrl) - 32*fref in MHz over 0..vdd, and the divider chain
* released at {t_rel*1e9:.4f} ns with the fitted latency {p.t_latency*1e12:.1f} ps.
btune fdev 0 v=pwl(v(vctrl), {table})
xosc fdev fb 0 b_oscdiv fref={FREF} n={N} trel={t_rel:.6e} tlat={p.t_latency:.6e} vh={vdd}
{ic_line('', ps['vctrl0'], ps['lpf_nodes'])} v(xosc.dev)=0
.options method=trap klu
.tran 5p {t_stop:.6e} 0 20p
.control
run
write {raw} v(refb) v(fb) v(vctrl)
.endc
"""


def whole_deck(corner, ps, starts, t_pfd, t_stop, raw, vectors, code=WAKE_CODE0, wpol=0, pump=True):
    """The whole transistor deck: spice/radtank.spice from the presets, div_rstb raised at T_REQ, the
    chain's wake code `code` and polarity `wpol` (0, 1, or "switch": raised at T_WPOL, after the ILFD
    has locked, as the logic sets it between two trials while the oscillator runs)."""
    wsrc = (f"pwl(0 0 {T_WPOL:.6e} 0 {T_WPOL + 20e-12:.6e} {corner.vdd})" if wpol == "switch"
            else f"dc {corner.vdd if wpol else 0}")
    vdd = corner.vdd
    return f"""
vdd vdd 0 dc {vdd}
{ref_pwl(starts, vdd)}
rref refs ref 50
{blocks.bitsrc('b', blocks.BAND, ps['band'], vdd)}
{blocks.bitsrc('t', blocks.TRIM, ps['trim'], vdd)}
{blocks.bitsrc('w', blocks.WAKE, code, vdd)}
vwpol wpol 0 {wsrc}
{controls(vdd, ps['code'], t_pfd, pump)}
vdiv_rstb div_rstb 0 pwl(0 0 {T_REQ:.6e} 0 {T_REQ + 20e-12:.6e} {vdd})
x1 ref outp outn clk fb2 vlo vhi band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ icp1 icp0 cp_en pre pfd_rstb bias_en vco_en div_en div_rstb wk3 wk2 wk1 wk0 wpol wlate vdd 0 radtank
* The logic's input pin on wlate
cwl wlate 0 5f
* The serializer's clock input: 40 fF and 20 fF of wire a side.
cop outp 0 60f
con outn 0 60f
ikick x1.tp 0 pulse(0 1m 0.2n 10p 10p 50p 1)
{ic_line('x1.', ps['vctrl0'], ps['lpf_nodes'])}
* KLU as the linear solver: the same steps and values as the default sparse solver on this deck
* (pass A at tt, fb's first edge equal to 1e-17 s) for about 15 to 25 % less CPU.
.options method=trap klu
.save {' '.join(vectors)}
.tran 2.5p {t_stop:.6e} 0 2.5p
.control
run
write {raw} {' '.join(vectors)}
.endc
"""


def release_starts(t_align, step_from, t_stop, step=0.0):
    """Pass A's reference edges up to the sampling edge, then edges aligned on t_align (as ref_starts)."""
    cut = T_SAMPLE + TREF / 2
    early = [t for t in ref_starts(T_SAMPLE, 10**6, t_stop) if t < cut]
    return early + [t for t in ref_starts(t_align, step_from, t_stop, step) if t >= cut]


def ref_starts(t_align, step_from, t_stop, step=0.0):
    """Rising starts of the reference source, each one `step` later from the step_from-th on."""
    j0 = -int((t_align - 1e-9) // TREF)
    out = []
    j = j0
    while True:
        t = t_align + j * TREF + (step if j >= step_from else 0.0)
        if t > t_stop:
            return out
        out.append(t)
        j += 1


def lpf_internal_nodes(cells):
    """Internal nets of the lpf leaf (the nodes between R and C1), for the preset .ic."""
    lines = cells.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt lpf "))
    ports = set(lines[start].split()[2:])
    nodes = set()
    for ln in lines[start + 1:]:
        if ln.lower().startswith(".ends"):
            break
        w = ln.split()
        if not w or w[0][0] in "*+.":
            continue
        if w[0][0].lower() == "x":
            nets = [x for x in w[1:] if "=" not in x][:-1]
            nodes.update(n for n in nets if n not in ports and not n.endswith("!"))
    return sorted(nodes)


# ---------------------------------------------------------------------------------------------
# Runs

def pass_a(pool, corner, ps, tag, offset=0.0, code=WAKE_CODE0, wpol=0, trial=False):
    """Pass A, PFD and pump held: the first fb edge after the release, its error against the ref edge
    it answers (the wake phase), and the refbuf's delay; the reference `offset` later than T_SAMPLE, the
    chain at wake code `code` and polarity `wpol`. With trial set the PFD compares (pump off, as in a wake
    trial) and the sampler's wlate is read 2 ns after the first fb edge (returned fourth)."""
    vdd = corner.vdd
    t_stop = T_SAMPLE + offset + TREF + (3.2e-9 if trial else 1.2e-9)
    starts = ref_starts(T_SAMPLE + offset, 10**6, t_stop)
    raw = f"{tag}_a.raw"
    vec = ["v(x1.refb)", "v(x1.fb)"] + (["v(wlate)"] if trial else [])
    _, d = pool.run(f"{tag}_a", whole_deck(corner, ps, starts, T_REQ - 1e-9 if trial else None, t_stop, raw, vec,
                                           code=code, wpol=wpol, pump=not trial), LEVELS_ALL, minutes=30)
    v = phase.read_raw(d / raw)
    tf = phase.rising(v["time"], v["x1.fb"], vdd / 2)
    tf = tf[tf > T_REQ]
    if len(tf) == 0:
        raise rtsim.SimError(f"{tag}_a: no fb edge within {(t_stop - T_REQ)*1e9:.2f} ns of div_rstb")
    tr = phase.rising(v["time"], v["x1.refb"], vdd / 2)
    mids = np.asarray(starts) + 25e-12
    k = np.searchsorted(mids, tr) - 1
    ok = k >= 0
    delay = float(np.median(tr[ok] - mids[k[ok]]))
    sampled = tr[tr > T_SAMPLE + offset - 0.2e-9][0]
    answered = sampled + TREF
    out = (float(tf[0]), delay, float(tf[0] - answered))
    if trial:
        t_read = tf[0] + 2e-9
        if v["time"][-1] < t_read:
            raise rtsim.SimError(f"{tag}_a: the run stops before wlate is read")
        out += (int(np.interp(t_read, v["time"], v["wlate"]) > vdd / 2),)
    return out


def calibrate(e0, e1):
    """The wake calibration's rule (Radtank design review, T5) on the errors at code 8 at the two points of
    the sawtooth (e0, e1), each code moving both by half an ILFD period: from 8, both late -> code - 1,
    both early -> code + 1, one of each -> that code. A code that would leave 0..15, or 16 steps, ends it
    with the flag set and the register's code (8) kept. Returns (code, visited codes, flag)."""
    code, seen = WAKE_CODE0, []
    for _ in range(WAKE_CODES):
        seen.append(code)
        p0, p1 = (e + (code - WAKE_CODE0) * T_ILFD / 2 for e in (e0, e1))
        if (p0 > 0) != (p1 > 0):
            return code, seen, 0
        nxt = code - 1 if p0 > 0 else code + 1
        if not 0 <= nxt < WAKE_CODES:
            break
        code = nxt
    return WAKE_CODE0, seen, 1


def wake(pool, corner, ps, tag, both=True):
    """The release at wake with its calibration. Pass A twice at code 8, the reference half an ILFD period
    apart: the two points of the sawtooth that the calibration's trials (wpol 0 and 1) give. The rule
    chooses the code from them; pass A again at the chosen code (both offsets, or offset 0 alone when
    both is False). The error lies within one ILFD period whose place the two bound (the largest less
    T_ILFD to the least plus T_ILFD)."""
    offsets = [0.0, T_ILFD / 2]
    r8 = pool.map(lambda off: pass_a(pool, corner, ps, f"{tag}{int(off > 0)}", off), offsets)
    (e0, e1) = (r8[0][2], r8[1][2])
    code, seen, flag = calibrate(e0, e1)
    if code == WAKE_CODE0:
        rc = r8
    elif both:
        rc = pool.map(lambda off: pass_a(pool, corner, ps, f"{tag}c{int(off > 0)}", off, code=code), offsets)
    else:
        rc = [pass_a(pool, corner, ps, f"{tag}c0", 0.0, code=code)]
    t_first, delay = rc[0][0], rc[0][1]
    shift = (code - WAKE_CODE0) * T_ILFD / 2
    figs = {"wake_code": code, "wake_cal_flag": flag, "wake_cal_steps": len(seen) - 1,
            "wake8_e0_ps": e0 * 1e12, "wake8_e1_ps": e1 * 1e12,
            "wake8_bound_ps": max(abs(max(e0, e1) - T_ILFD), abs(min(e0, e1) + T_ILFD)) * 1e12,
            "wake_pred_e0_ps": (e0 + shift) * 1e12, "wake_pred_e1_ps": (e1 + shift) * 1e12,
            "wake_e0_ps": rc[0][2] * 1e12}
    note = f"code {code} (visited {seen}{', flagged' if flag else ''})"
    if both:
        c0, c1 = rc[0][2], rc[1][2]
        lo, hi = max(c0, c1) - T_ILFD, min(c0, c1) + T_ILFD
        from model.rows import wake_phases
        sweep = wake_phases(corner.name)
        figs.update({"wake_e1_ps": c1 * 1e12, "wake_err_ps": max(abs(c0), abs(c1)) * 1e12,
                     "wake_err_lo_ps": lo * 1e12, "wake_err_hi_ps": hi * 1e12,
                     "wake_err_bound_ps": max(abs(lo), abs(hi)) * 1e12,
                     "wake_outside_sweep_ps": max(0.0, sweep[0] - lo, hi - sweep[-1]) * 1e12})
        note += (f"; at that code {c0*1e12:.1f} and {c1*1e12:.1f} ps (predicted {(e0+shift)*1e12:.1f} and "
                 f"{(e1+shift)*1e12:.1f}); bound {lo*1e12:.1f} to {hi*1e12:.1f} ps")
    print(f"wake: at code 8 errors {e0*1e12:.1f} and {e1*1e12:.1f} ps (reference {T_ILFD/2*1e12:.0f} ps apart); "
          f"calibrated {note}; first fb edge {t_first*1e9:.4f} ns", file=sys.stderr)
    return t_first, delay, code, figs


def wpol_check(pool, corner, ps):
    """Design check outside CI: pass A at code 8 with wpol = 1 at offset 0 against wpol = 0 at offset
    T_ILFD/2 (the same point of the sawtooth), wpol raised once the ILFD runs (T_WPOL); then the
    trial's sampler at the code the calibration chooses, the PFD comparing with the pump off, at both
    offsets (wlate against the error's sign)."""
    runs = pool.map(lambda a: pass_a(pool, corner, ps, *a),
                    [("chk_w0", 0.0, WAKE_CODE0, 0), ("chk_w1", T_ILFD / 2, WAKE_CODE0, 0),
                     ("chk_p1", 0.0, WAKE_CODE0, "switch")])
    e0, e1, ep = (r[2] for r in runs)
    code, seen, flag = calibrate(e0, e1)
    trials = pool.map(lambda a: pass_a(pool, corner, ps, *a, trial=True),
                      [("chk_t0", 0.0, code, 0), ("chk_t1", T_ILFD / 2, code, 0)])
    figs = {"chk_e0_ps": e0 * 1e12, "chk_e1_ps": e1 * 1e12, "chk_wpol1_e0_ps": ep * 1e12,
            "chk_wpol_diff_ps": (ep - e1) * 1e12, "chk_code": code}
    for k, (_, _, e, late) in enumerate(trials):
        figs[f"chk_trial{k}_err_ps"] = e * 1e12
        figs[f"chk_trial{k}_wlate"] = late
        figs[f"chk_trial{k}_right"] = int(late == int(e > 0))
    return figs


def run1(pool, corner, p, ps, t_first, delay):
    """The settling run; returns its edges, errors, vctrl trace and figures."""
    t_stop = t_first + T_SETTLE1
    raw = "run1.raw"
    _, d = pool.run("run1", BEHAV + settle_deck(corner, p, ps, t_first, t_stop, raw, delay),
                    ("coils",), minutes=30)
    v = phase.read_raw(d / raw)
    t = v["time"]
    tf, err = phase.phase_errors(t, v["refb"], v["fb"], corner.vdd / 2, after=t_first - 1e-9)
    figs = phase.figures(tf, err, prefix="settle")
    sel = t >= tf[0]
    figs["vctrl_min_v"] = float(v["vctrl"][sel].min())
    figs["vctrl_max_v"] = float(v["vctrl"][sel].max())
    vc0 = float(np.interp(tf[0], t, v["vctrl"]))
    write_csv(corner.dir / "run1_phase.csv", tf, err, np.interp(tf, t, v["vctrl"]))
    write_trace(corner.dir / "run1_vctrl.csv", t, v["vctrl"])
    return dict(tf=tf, err=err, vc0=vc0, figs=figs, dir=corner.dir, name="run1")


def run2(pool, corner, ps, t_first, delay, code=WAKE_CODE0):
    """Ten reference cycles on transistors, in lock, with a reference phase step after STEP_AT."""
    vdd = corner.vdd
    t_stop = t_first + RUN2_CYCLES * TREF + PHI_STEP + 0.3e-9
    starts = release_starts(t_first - delay - 25e-12, STEP_AT, t_stop, PHI_STEP)
    vec = ["v(x1.refb)", "v(x1.fb)", "v(x1.vctrl)", "v(x1.tp)", "v(x1.tn)"]
    raw = "run2.raw"
    _, d = pool.run("run2", whole_deck(corner, ps, starts, T_REQ - 1e-9, t_stop, raw, vec, code=code),
                    LEVELS_ALL, minutes=40)
    v = phase.read_raw(d / raw)
    t = v["time"]
    tf, err = phase.phase_errors(t, v["x1.refb"], v["x1.fb"], vdd / 2, after=t_first - 1e-9)
    if len(tf) < RUN2_CYCLES + 1:
        raise ValueError(f"run 2: {len(tf)} fb edges, need {RUN2_CYCLES + 1}")
    tf, err = tf[:RUN2_CYCLES + 1], err[:RUN2_CYCLES + 1]
    osc = phase.rising(t, v["x1.tp"] - v["x1.tn"], 0.0)
    counts = [int(np.count_nonzero((osc >= a) & (osc < b))) for a, b in zip(tf[:-1], tf[1:])]
    vc = np.interp(tf, t, v["x1.vctrl"])
    sel = t >= tf[0]
    # After the step the reference is late, so fb leads: the error is negative and the pump must lower
    # vctrl (Kvco > 0) to slow the oscillator.
    e_step, e_end = err[STEP_AT], err[-1]
    dv = vc[-1] - vc[STEP_AT]
    right_sign = np.sign(dv) == np.sign(e_step) * np.sign(ps["kvco"])
    shrinks = abs(e_end) < abs(e_step)
    write_csv(corner.dir / "run2_phase.csv", tf, err, vc)
    figs = {
        "count_error": max(abs(c - N) for c in counts),
        "correction_ok": int(bool(right_sign and shrinks)),
        "run2_phi_start_ps": err[0] * 1e12,
        "run2_err_step_ps": e_step * 1e12,
        "run2_err_end_ps": e_end * 1e12,
        "run2_dvctrl_mv": dv * 1e3,
        "run2_vctrl_min_v": float(v["x1.vctrl"][sel].min()),
        "run2_vctrl_max_v": float(v["x1.vctrl"][sel].max()),
    }
    print(f"run 2: counts {counts}; errors (ps) {np.round(err * 1e12, 1).tolist()}; "
          f"vctrl (V) {np.round(vc, 4).tolist()}; refbuf delay {delay*1e12:.1f} ps", file=sys.stderr)
    return figs


def full(pool, corner, p, ps):
    """The whole transistor settle from the presets, the first fb edge PHI_SETTLE from the reference."""
    vdd = corner.vdd
    t_first, delay, code, wfigs = wake(pool, corner, ps, "full", both=False)
    t_stop = t_first + T_FULL
    starts = release_starts(t_first - PHI_SETTLE - delay - 25e-12, 10**6, t_stop)
    vec = ["v(x1.refb)", "v(x1.fb)", "v(x1.vctrl)", "i(vdd)"]
    raw = "loop.raw"
    _, d = pool.run("loop_full", whole_deck(corner, ps, starts, T_REQ - 1e-9, t_stop, raw, vec, code=code),
                    LEVELS_ALL, minutes=85)
    v = phase.read_raw(d / raw)
    t = v["time"]
    tf, err = phase.phase_errors(t, v["x1.refb"], v["x1.fb"], vdd / 2, after=t_first - 1e-9)
    figs = phase.figures(tf, err, prefix="lock")
    figs.update(wfigs)
    t0 = tf[-20] - 0.5 * TREF
    s = t >= t0
    ivdd = -v["i(vdd)"][s]
    figs["power_mw"] = float(np.trapezoid(ivdd, t[s]) / (t[s][-1] - t[s][0])) * vdd * 1e3
    s = t >= tf[0]
    figs["vctrl_min_v"] = float(v["x1.vctrl"][s].min())
    figs["vctrl_max_v"] = float(v["x1.vctrl"][s].max())
    vc0 = float(np.interp(tf[0], t, v["x1.vctrl"]))
    figs.update(ripple_spur(p, ps["band"], t, v["x1.vctrl"], tf[-21], tf[-1]))
    write_csv(corner.dir / "full_phase.csv", tf, err, np.interp(tf, t, v["x1.vctrl"]))
    write_trace(corner.dir / "full_vctrl.csv", t, v["x1.vctrl"])
    print(f"loop_full: first fb edge {t_first*1e9:.4f} ns, refbuf delay {delay*1e12:.1f} ps, "
          f"aimed {PHI_SETTLE*1e12:.0f} ps, measured {err[0]*1e12:.1f} ps", file=sys.stderr)
    return dict(tf=tf, err=err, vc0=vc0, figs=figs, dir=corner.dir, name="full", latency=t_first - T_REQ)


def ripple_spur(p, band, t, vc, ta, tb):
    """vctrl's component at fref over [ta, tb] in lock, and the reference spur it sets."""
    s = (t >= ta) & (t <= tb)
    tw, vw = t[s], vc[s]
    vm = float(vw.mean())
    vw = vw - np.polyval(np.polyfit(tw - tw[0], vw, 1), tw - tw[0])   # settling drift taken off
    a = 2.0 / (tw[-1] - tw[0]) * abs(np.trapezoid(vw * np.exp(-2j * np.pi * FREF * tw), tw))
    kvco = (p.f(band, vm + 0.01) - p.f(band, vm - 0.01)) / 0.02
    return {"ripple_fref_uv": float(a * 1e6), "ripple_kvco_mhz_v": float(kvco / 1e6),
            "ripple_spur_dbc": float(20 * np.log10(max(kvco * a / (2 * FREF), 1e-30)))}


def model_error(p, ps, run):
    """max |phi_run - phi_model| / |phi0| x 100 over the run's whole response, edge by edge."""
    from model import loop as mloop
    tf, err = run["tf"], run["err"]
    tm, em, vm, (vlo, vhi) = mloop.settle(p, ps["band"], ps["trim"], ps["code"], FREF, float(err[0]), run["vc0"],
                                          float(tf[-1] - tf[0] + 0.5 * TREF), extremes=True)
    em = np.asarray(em, float)
    n = min(len(em), len(err))
    if n < len(err) - 1:
        raise ValueError(f"the model gave {len(em)} edges for the run's {len(err)}")
    write_csv(run["dir"] / f"{run['name']}_model.csv", np.asarray(tm)[:n], em[:n], np.asarray(vm)[:n])
    return {"model_error_pct": float(np.max(np.abs(err[:n] - em[:n])) / abs(err[0]) * 100),
            "model_vctrl_min_v": float(vlo), "model_vctrl_max_v": float(vhi)}


def write_trace(path, t, x, n=2000):
    """vctrl against time in n equal bins, least and greatest in each (for the plots)."""
    edges = np.searchsorted(t, np.linspace(t[0], t[-1], n + 1)[:-1])
    edges = np.unique(edges)
    lo, hi = np.minimum.reduceat(x, edges), np.maximum.reduceat(x, edges)
    path.write_text("t_s,vmin_v,vmax_v\n" + "".join(f"{a:.6e},{b:.6f},{c:.6f}\n" for a, b, c in zip(t[edges], lo, hi)))


def write_csv(path, tf, err, vc):
    path.write_text("t_s,err_s,vctrl_v\n" + "".join(f"{a:.6e},{b:.6e},{c:.6f}\n" for a, b, c in zip(tf, err, vc)))


# ---------------------------------------------------------------------------------------------

def fit(pool, corner):
    """The corner's Params from fresh block runs (the model's fit, the parts the loop needs)."""
    from benches.fit import fit_corner
    return fit_corner(pool, corner, parts="loop")


def main(mode):
    if mode not in ("model", "loop", "full", "wpol"):
        raise SystemExit(f"usage: python3 -m benches.loop model|loop|full|wpol (not {mode!r})")
    started = time.time()
    corner = rtsim.Corner()
    pool = blocks.Pool(corner)
    run = dict(where=corner.dir, corner=corner.name,
               by_hand=f"RT_CORNER={corner.name} python3 -m benches.loop {mode}")
    if mode == "model":
        from benches import model_bench
        model_bench.main(corner, pool)
        return dict(run, name="model", bench="model")
    p = fit(pool, corner)
    ps = presets(p)
    ps["lpf_nodes"] = lpf_internal_nodes(corner.cells)
    print(f"presets at {corner.name}: band {ps['band']}, vctrl0 {ps['vctrl0']:.4f} V, trim {ps['trim']} "
          f"(margin {ps['margin_pct']:.2f} %), pump code {ps['code']}, Kvco {ps['kvco']/1e6:.1f} MHz/V, "
          f"latency {p.t_latency*1e12:.1f} ps; fit took {time.time()-started:.0f} s", file=sys.stderr)
    figs = {}
    if mode == "wpol":
        figs.update(wpol_check(pool, corner, ps))
    elif mode == "loop":
        t_first, delay, code, wfigs = wake(pool, corner, ps, "run2")
        # The deck's div_rstb-to-first-edge time (through the release's sampling edge and one ref
        # period), and the divider-alone latency of the fit (rstb straight to the chain).
        figs.update(latency_deck_ps=(t_first - T_REQ) * 1e12, latency_fit_ps=p.t_latency * 1e12)
        figs.update(wfigs)
        jobs = [lambda: run1(pool, corner, p, ps, t_first, delay), lambda: run2(pool, corner, ps, t_first, delay, code)]
        r1, f2 = pool.map(lambda job: job(), jobs)
        figs.update(r1["figs"])
        figs.update(model_error(p, ps, r1))
        figs.update(f2)
    else:
        r = full(pool, corner, p, ps)
        figs.update(latency_deck_ps=r["latency"] * 1e12, latency_fit_ps=p.t_latency * 1e12)
        figs.update(r["figs"])
        figs.update(model_error(p, ps, r))
    figs.update(band=ps["band"], trim=ps["trim"], icp_code=ps["code"], vctrl0_v=ps["vctrl0"])
    text = "".join(f"{name} = {value:.5g}\n" for name, value in figs.items())
    (corner.dir / f"{mode}_figures.txt").write_text(text)
    sys.stdout.write(text)
    sys.stdout.flush()
    bench = {"loop": "loop", "full": "loop_full", "wpol": "loop (wpol design check)"}[mode]
    return dict(run, name=mode, bench=bench)


if __name__ == "__main__":
    record.main(lambda: main(sys.argv[1] if len(sys.argv) > 1 else ""), "loop bench failed",
                (rtsim.SimError, ValueError, KeyError, StopIteration, IndexError))
