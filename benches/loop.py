# =====================================================================================================
# loop.py: loop benches: model, two-run form, whole loop
# =====================================================================================================
# Usage: python3 -m benches.loop MODE   (MODE: model | loop | full | wpol | review-o5 | review-l5 | switch |
# full-long; the last five by hand, outside CI: a design check, the design review's DR-O5 and DR-L5 runs,
# the fast relock's switch on the settling run, and loop_full to 1 us)
import os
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
T_SWITCH    = 1.0e-6       # the switch run (by hand): run 1 to 1 us, through the fast relock's end (0.62 us)
T_FULL_LONG = 1.0e-6       # full-long (by hand): loop_full to 1 us, against which the CI run's fitted
                           # tail is recorded (Radtank design review, T11)
PHI_SMALL   = -30e-12      # the small-step run (by hand): a step inside the PFD and pump's linear range
T_SMALL     = 1.0e-6       # the small-step run: about six of the 3 MHz loop's time constants
SWITCH_SPAN = 40           # the switch's phase step: the largest move of the error over this many edges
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


def settle_preset(p, ps, t_run, phi=PHI_SETTLE):
    """vctrl (V) to start a settling run from, at the lock point's band, trim and code: the lock point plus
    the offset, on a 5 mV grid over -0.1..+0.2 V, for which the model's last 20 fb edges of a t_run run from
    phi (in the fast relock setting for FASTLEN, as the runs) lie nearest its own final offset (a 4 us run).
    A phase step of 300 ps or more pumps charge into C1 that the loop then takes out with its slow pole
    (tau 0.3-0.7 us, longer than the runs): started this much off the lock point, the filter ends the fast
    transient at it and the slow mode is left out (Radtank design review, T11, T36; the preset is still
    one of band, trim and vctrl with the phase error DR-O5 asks)."""
    from model import loop as mloop
    fu = -1e-9 + 2 * fast_len_clk() * TREF
    v0 = ps["vctrl0"]

    def run(v, t):
        _, em, _ = mloop.settle(p, ps["band"], ps["trim"], ps["code"], FREF, phi, v, t, fast_until=fu,
                                fast_hold_clk=fast_hold_clk())
        return np.asarray(em, float)
    final = float(np.mean(run(v0, 4e-6)[-40:]))
    grid = v0 + np.arange(-0.1, 0.2001, 0.005)
    grid = grid[(grid > 0.1) & (grid < p.vdd - 0.1)]
    return float(min(grid, key=lambda v: abs(float(np.mean(run(v, t_run)[-20:])) - final)))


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


def fast_len_clk():
    """The controller's fast relock length at reset, clk cycles (FAST_LEN_RESET of the generated table)."""
    from model import gain
    return gain.rtl_reset("FAST_LEN_RESET")


def fast_hold_clk():
    """The pump's hold at the fast relock's end, clk cycles (FAST_HOLD of the generated table)."""
    from model import gain
    return gain.rtl_reset("FAST_HOLD")


def fast_source(vdd, t_on, t_off):
    """The fast relock input as the controller drives it at a restart: raised before the pump's enable
    (the controller raises it in the release's hold of the chain; here from the deck's start) and low
    from t_off, FASTLEN clk after the pump's enable t_on; dc 0 when t_on is None (the loop in lock)."""
    if t_on is None:
        return "vfast fast 0 dc 0"
    return f"vfast fast 0 pwl(0 {vdd} {t_off:.6e} {vdd} {t_off + 20e-12:.6e} 0)"


def controls(vdd, code, t_pfd, pump=True, restart=False, fast_clk=None):
    """Pump code, preset off, enables; PFD reset and pump enable released at t_pfd (never if None); with
    pump False the pump stays off (cp_en = 0) while the PFD compares, as in a wake trial. With restart,
    the pump's enable starts the fast relock setting for the controller's FASTLEN, as at every restart of
    the closed loop (Radtank architecture, section Logic); otherwise fast stays low. fast_clk, when given,
    replaces FASTLEN (the switch run's reference run keeps the fast setting past its end)."""
    hold = "dc 0" if t_pfd is None else f"pwl(0 0 {t_pfd:.6e} 0 {t_pfd + 20e-12:.6e} {vdd})"
    cp = hold
    if restart and t_pfd is not None:
        t_off = t_pfd + 2 * (fast_len_clk() if fast_clk is None else fast_clk) * TREF
        t_on = t_off + 2 * fast_hold_clk() * TREF
        fsrc = fast_source(vdd, t_pfd, t_off)
        # cp_en low over the fast setting's end (the controller's FAST_HOLD), then up again
        cp = (f"pwl(0 0 {t_pfd:.6e} 0 {t_pfd + 20e-12:.6e} {vdd} {t_off:.6e} {vdd} {t_off + 20e-12:.6e} 0 "
              f"{t_on:.6e} 0 {t_on + 20e-12:.6e} {vdd})")
    else:
        fsrc = fast_source(vdd, None, None)
    return f"""{blocks.bitsrc('c', blocks.ICP, code, vdd)}
vpre pre 0 dc 0
{fsrc}
vbias_en bias_en 0 dc {vdd}
vvco_en vco_en 0 dc {vdd}
vdiv_en div_en 0 dc {vdd}
vpfd_rstb pfd_rstb 0 {hold}
vcp_en cp_en 0 {cp if pump else "dc 0"}"""


def ic_line(prefix, v0, lpf_nodes):
    return ".ic " + " ".join(f"v({prefix}{n})={v0:.5f}" for n in ["vctrl"] + [f"xlpf.{m}" for m in lpf_nodes])


def settle_deck(corner, p, ps, t_first, t_stop, raw, delay, fast_clk=None, phi=PHI_SETTLE, restart=True,
                v_start=None):
    """Run 1: behavioural oscillator and divider (fitted), transistor refbuf, pfd, cp, lpf, vwin, bias; the
    first fb edge phi from its reference edge; without restart, the 3 MHz setting throughout."""
    vdd = corner.vdd
    t_rel = t_first - p.t_latency
    # band table: MHz from 32*fref, held flat past 0 and vdd
    f = (np.asarray(p.fvco[ps["band"]], float) - N * FREF) / 1e6
    v = np.asarray(p.vgrid, float)
    tab = [(v[0] - 1.0, f[0])] + list(zip(v, f)) + [(v[-1] + 1.0, f[-1])]
    table = ", ".join(f"{a:.4f},{b:.5f}" for a, b in tab)
    starts = ref_starts(t_first - phi - delay - 25e-12, 10**6, t_stop)
    return f"""
vdd vdd 0 dc {vdd}
{ref_pwl(starts, vdd)}
rref refs ref 50
{controls(vdd, ps['code'], t_first - 1e-9, restart=restart, fast_clk=fast_clk)}
* Transistor blocks: reference receiver (with the ref/2 divider it drives), PFD, pump, filter,
* window comparators, bias.
xrefbuf ref refb vdd 0 refbuf
xclk refb vdd clk clkb vdd 0 tspc_div2
xpfd refb fb pfd_rstb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb cp_en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 cp
xlpf vctrl fast vdd 0 lpf
xvwin vctrl bias_en vlo vhi vdd 0 vwin
xbias bias_en vbn vb ibias vdd 0 bias
* Fitted oscillator, band {ps['band']}: f(vctrl) - 32*fref in MHz over 0..vdd, and the divider chain
* released at {t_rel*1e9:.4f} ns with the fitted latency {p.t_latency*1e12:.1f} ps.
btune fdev 0 v=pwl(v(vctrl), {table})
xosc fdev fb 0 b_oscdiv fref={FREF} n={N} trel={t_rel:.6e} tlat={p.t_latency:.6e} vh={vdd}
{ic_line('', ps['vctrl0'] if v_start is None else v_start, ps['lpf_nodes'])} v(xosc.dev)=0
* The default sparse solver: with the preset .ic, KLU finds no operating point on this deck since the
* pump's reference amplifier (MRA-MRT) is in it (gmin and source stepping fail at tt); the sparse
* solver takes 81 CPU-s for the 0.5 us run at tt, as KLU did before (Radtank design notes, "Loop
* integration", the design failures met)
.options method=trap
.tran 5p {t_stop:.6e} 0 20p
.control
run
write {raw} v(refb) v(fb) v(vctrl)
.endc
"""


def whole_deck(corner, ps, starts, t_pfd, t_stop, raw, vectors, code=WAKE_CODE0, wpol=0, pump=True,
               ctl=None, extra="", restart=False, v_start=None):
    """The whole transistor deck: spice/radtank.spice from the presets, div_rstb raised at T_REQ, the
    chain's wake code `code` and polarity `wpol` (0, 1, or "switch": raised at T_WPOL, after the ILFD
    has locked, as the logic sets it between two trials while the oscillator runs). `ctl`, when given,
    replaces the controls and div_rstb (a review run's own sequence); `extra` lines are added."""
    wsrc = (f"pwl(0 0 {T_WPOL:.6e} 0 {T_WPOL + 20e-12:.6e} {corner.vdd})" if wpol == "switch"
            else f"dc {corner.vdd if wpol else 0}")
    vdd = corner.vdd
    if ctl is None:
        ctl = (controls(vdd, ps['code'], t_pfd, pump, restart) + "\n"
               + f"vdiv_rstb div_rstb 0 pwl(0 0 {T_REQ:.6e} 0 {T_REQ + 20e-12:.6e} {vdd})")
    return f"""
vdd vdd 0 dc {vdd}
{ref_pwl(starts, vdd)}
rref refs ref 50
{blocks.bitsrc('b', blocks.BAND, ps['band'], vdd)}
{blocks.bitsrc('t', blocks.TRIM, ps['trim'], vdd)}
{blocks.bitsrc('w', blocks.WAKE, code, vdd)}
vwpol wpol 0 {wsrc}
{ctl}
x1 ref outp outn clk fb2 vlo vhi band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ icp2 icp1 icp0 fast cp_en pre pfd_rstb bias_en vco_en div_en div_rstb wk3 wk2 wk1 wk0 wpol wlate vdd 0 radtank
* The logic's input pin on wlate
cwl wlate 0 5f
* The serializer's clock input: 40 fF and 20 fF of wire a side.
cop outp 0 60f
con outn 0 60f
ikick x1.tp 0 pulse(0 1m 0.2n 10p 10p 50p 1)
{extra}{ic_line('x1.', ps['vctrl0'] if v_start is None else v_start, ps['lpf_nodes'])}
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


def lpf_squares(cells):
    """(C1, C2) of the lpf leaf in MIM squares: the m of its capacitors on nz and on vctrl."""
    out = {}
    inside = False
    for ln in cells.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1].lower() == "lpf"
        elif inside and len(w) > 3 and w[-1].startswith("m=") and "cap_cmim" in w and w[2] == "vss":
            out[w[1]] = int(w[-1][2:])
    if set(out) != {"nz", "vctrl"}:
        raise ValueError(f"lpf: C1 and C2 not found as cap_cmim on nz and vctrl ({out})")
    return out["nz"], out["vctrl"]


def lpf_internal_nodes(cells):
    """Internal nets of the lpf leaf's resistors and capacitors (R to C1, RF to its switch), for the preset
    .ic; the fast switch's gate nets are left to their drivers."""
    lines = cells.splitlines()
    start = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt lpf "))
    ports = set(lines[start].split()[2:])
    nodes, gates = set(), set()
    for ln in lines[start + 1:]:
        if ln.lower().startswith(".ends"):
            break
        w = ln.split()
        if not w or w[0][0] in "*+.":
            continue
        if w[0][0].lower() == "x":
            nets = [x for x in w[1:] if "=" not in x]
            if nets[-1].lower().startswith("sg13_"):
                gates.add(nets[1])
            elif nets[-1].lower() in ("rppd", "cap_cmim", "cparasitic"):
                nodes.update(n for n in nets[:-1] if n not in ports and not n.endswith("!") and n != "vss")
    return sorted(nodes - gates)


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


def run1(pool, corner, p, ps, t_first, delay, t_run=T_SETTLE1, name="run1", fast_clk=None, phi=PHI_SETTLE,
         restart=True, v_start=None):
    """The settling run; returns its edges, errors, vctrl trace and figures (fast_clk: see controls; phi
    and restart: see settle_deck)."""
    t_stop = t_first + t_run
    raw = f"{name}.raw"
    _, d = pool.run(name, BEHAV + settle_deck(corner, p, ps, t_first, t_stop, raw, delay, fast_clk, phi, restart, v_start),
                    ("coils",), minutes=30 if t_run <= T_SETTLE1 else 90)
    v = phase.read_raw(d / raw)
    t = v["time"]
    tf, err = phase.phase_errors(t, v["refb"], v["fb"], corner.vdd / 2, after=t_first - 1e-9)
    figs = phase.figures(tf, err, prefix="settle")
    sel = t >= tf[0]
    figs["vctrl_min_v"] = float(v["vctrl"][sel].min())
    figs["vctrl_max_v"] = float(v["vctrl"][sel].max())
    vc0 = float(np.interp(tf[0], t, v["vctrl"]))
    write_csv(corner.dir / f"{name}_phase.csv", tf, err, np.interp(tf, t, v["vctrl"]))
    write_trace(corner.dir / f"{name}_vctrl.csv", t, v["vctrl"])
    # the deck's fast input: from the pump's enable (1 ns before the first fb edge) for FASTLEN clk
    return dict(tf=tf, err=err, vc0=vc0, figs=figs, dir=corner.dir, name=name, t_first=t_first,
                fast_until=(-1e-9 + 2 * (fast_len_clk() if fast_clk is None else fast_clk) * TREF) if restart
                else None)


def after_switch(tf, t_sw, n):
    """The first of the SWITCH_SPAN edges after the switch at t_sw, within the first n edges of tf."""
    k = int(np.searchsorted(np.asarray(tf, float), t_sw))
    if k == 0 or k + SWITCH_SPAN > n:
        raise ValueError(f"the switch at {t_sw*1e9:.1f} ns is not inside the run's edges")
    return k


def switch_step(tf, err, t_sw):
    """The fast relock's switch in a run: the error at the switch, and the phase step it makes (the largest
    move of the error from its value at the switch over the SWITCH_SPAN edges after it), in s."""
    tf, err = np.asarray(tf, float), np.asarray(err, float)
    k = after_switch(tf, t_sw, len(tf))
    e_sw = float(np.interp(t_sw, tf, err))
    return e_sw, float(np.max(np.abs(err[k:k + SWITCH_SPAN] - e_sw)))


def switch_dev(tf, err, err_ref, t_sw):
    """The switch's own phase step against a reference run that keeps the fast setting (the same run
    without the switch, edge for edge): the largest |err - err_ref| over the SWITCH_SPAN edges after
    the switch, in s. The run's own wander, common to both, drops out."""
    n = min(len(err), len(err_ref))
    d = np.asarray(err[:n], float) - np.asarray(err_ref[:n], float)
    k = after_switch(tf, t_sw, n)
    return float(np.max(np.abs(d[k:k + SWITCH_SPAN])))


def switch_run(pool, corner, p, ps):
    """By hand at tt (Radtank design notes, "The loop at 3 MHz, and the fast relock"): the settling run to
    T_SWITCH, the fast relock setting from the pump's enable for FASTLEN clk as at a restart, then the
    3 MHz setting; the phase step at the switch against the model's over the same run. Beside it the
    same run with the fast setting kept to its end (the reference), so that the switch's own step is
    read as the difference of the two, in the run and in the model alike."""
    from model import loop as mloop
    t_first, delay, code, wfigs = wake(pool, corner, ps, "sw", both=False)
    keep = int(T_SWITCH / (2 * TREF)) + 20                    # clk: the fast setting past the run's end
    r, rr = pool.map(lambda a: run1(pool, corner, p, ps, t_first, delay, t_run=T_SWITCH, name=a[0], fast_clk=a[1]),
                     [("switch", None), ("switch_ref", keep)])
    figs = dict(r["figs"])
    figs.update(model_error(p, ps, r))
    tf, err = r["tf"], r["err"]
    t_sw = r["t_first"] + r["fast_until"]                     # the switch, in the run's time
    e_run, s_run = switch_step(tf, err, t_sw)
    tm, em, _ = mloop.settle(p, ps["band"], ps["trim"], ps["code"], FREF, float(err[0]), r["vc0"],
                             float(tf[-1] - tf[0] + 0.5 * TREF),
                             fast_until=float(r["fast_until"] - (tf[0] - r["t_first"])),
                             fast_hold_clk=fast_hold_clk())
    e_mod, s_mod = switch_step(np.asarray(tm) + tf[0], em, t_sw)
    tmr, emr, _ = mloop.settle(p, ps["band"], ps["trim"], ps["code"], FREF, float(err[0]), r["vc0"],
                               float(tf[-1] - tf[0] + 0.5 * TREF), fast_until=T_SWITCH + 1e-6,
                               fast_hold_clk=fast_hold_clk())
    d_run = switch_dev(tf, err, rr["err"], t_sw)
    d_mod = switch_dev(np.asarray(tm) + tf[0], em, emr, t_sw)
    figs.update(switch_dev_run_ps=d_run * 1e12, switch_dev_model_ps=d_mod * 1e12,
                switch_dev_ratio=d_run / d_mod if d_mod > 0 else float("inf"),
                switch_ref_err0_ps=float(rr["err"][0]) * 1e12)
    figs.update(switch_at_ns=(t_sw - tf[0]) * 1e9, switch_err_run_ps=e_run * 1e12, switch_err_model_ps=e_mod * 1e12,
                switch_step_run_ps=s_run * 1e12, switch_step_model_ps=s_mod * 1e12,
                switch_step_ratio=s_run / s_mod if s_mod > 0 else float("inf"))
    return figs


def small_step(pool, corner, p, ps):
    """By hand at tt (Radtank design review, T33): the settling run's deck in the 3 MHz setting throughout,
    from the preset lock point with the first fb edge PHI_SMALL from its reference edge (a step inside
    the PFD and pump's linear range), to T_SMALL; against the model on the gain in lock from the run's
    first edge and vctrl. The step is the first edge's error less the run's settled mean (its last 20
    edges); the model's error is taken over that step and over the first edge's error."""
    t_first, delay, code, wfigs = wake(pool, corner, ps, "step", both=False)
    r = run1(pool, corner, p, ps, t_first, delay, t_run=T_SMALL, name="step", phi=PHI_SMALL, restart=False)
    err = np.asarray(r["err"], float)
    me = model_error(p, ps, r)
    tm, em = np.loadtxt(r["dir"] / "step_model.csv", delimiter=",", skiprows=1, usecols=(0, 1), unpack=True)
    n = min(len(em), len(err))
    settled = float(np.mean(err[n - 20:n]))
    step = float(err[0]) - settled
    dev = float(np.max(np.abs(err[:n] - em[:n])))
    return {"step_phi0_ps": float(err[0]) * 1e12, "step_settled_ps": settled * 1e12,
            "step_model_settled_ps": float(np.mean(em[n - 20:n])) * 1e12, "step_ps": step * 1e12,
            "step_dev_ps": dev * 1e12, "step_model_error_pct": dev / abs(step) * 100,
            "step_model_error_phi0_pct": me["model_error_pct"]}


def run2(pool, corner, ps, t_first, delay, code=WAKE_CODE0, p=None):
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
    if p is not None:
        # the model from the step's edge (its error and vctrl there) over the run's last edges, on the gain
        # in lock (Radtank design review, T33); as information
        from model import loop as mloop
        tm, em, _ = mloop.settle(p, ps["band"], ps["trim"], ps["code"], FREF, float(e_step), float(vc[STEP_AT]),
                                 float(tf[-1] - tf[STEP_AT] + 0.5 * TREF))
        m = min(len(em), len(err) - STEP_AT)
        dev = float(np.max(np.abs(np.asarray(err[STEP_AT:STEP_AT + m]) - np.asarray(em[:m]))))
        figs.update(run2_model_dev_ps=dev * 1e12, run2_model_error_pct=dev / abs(e_step) * 100)
    print(f"run 2: counts {counts}; errors (ps) {np.round(err * 1e12, 1).tolist()}; "
          f"vctrl (V) {np.round(vc, 4).tolist()}; refbuf delay {delay*1e12:.1f} ps", file=sys.stderr)
    return figs


def full(pool, corner, p, ps, t_run=T_FULL):
    """The whole transistor settle from the presets, the first fb edge PHI_SETTLE from the reference."""
    vdd = corner.vdd
    t_first, delay, code, wfigs = wake(pool, corner, ps, "full", both=False)
    t_stop = t_first + t_run
    starts = release_starts(t_first - PHI_SETTLE - delay - 25e-12, 10**6, t_stop)
    vec = ["v(x1.refb)", "v(x1.fb)", "v(x1.vctrl)", "i(vdd)"]
    raw = "loop.raw"
    v_start = settle_preset(p, ps, t_run)
    _, d = pool.run("loop_full", whole_deck(corner, ps, starts, T_REQ - 1e-9, t_stop, raw, vec, code=code,
                                            restart=True, v_start=v_start), LEVELS_ALL, minutes=85 if t_run <= T_FULL else 600)
    v = phase.read_raw(d / raw)
    t = v["time"]
    tf, err = phase.phase_errors(t, v["x1.refb"], v["x1.fb"], vdd / 2, after=t_first - 1e-9)
    figs = phase.figures(tf, err, prefix="lock")
    figs.update(wfigs)
    figs.update(vctrl_start_v=v_start)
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
    return dict(tf=tf, err=err, vc0=vc0, figs=figs, dir=corner.dir, name="full", latency=t_first - T_REQ,
                t_first=t_first, fast_until=(T_REQ - 1e-9) + 2 * fast_len_clk() * TREF - t_first)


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
    """max |phi_run - phi_model| / |phi0| x 100 over the run's whole response, edge by edge; the model
    in the fast relock setting over the same time as the run (run["fast_until"]: its end after the
    first fb edge, or None for a run in the 3 MHz setting throughout)."""
    from model import loop as mloop
    tf, err = run["tf"], run["err"]
    fu = run.get("fast_until")
    tm, em, vm, (vlo, vhi) = mloop.settle(p, ps["band"], ps["trim"], ps["code"], FREF, float(err[0]), run["vc0"],
                                          float(tf[-1] - tf[0] + 0.5 * TREF), extremes=True,
                                          fast_until=None if fu is None else float(fu - (tf[0] - run["t_first"])),
                                          fast_hold_clk=fast_hold_clk())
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
# Review runs, by hand and outside CI (Radtank design review, DR-O5, DR-L5 and T15)

ILFD_KICK   = 1e-3         # review-o5: the ILFD's start state, a differential charge of +-40 fC (1 mA
                           # for 40 ps) across its tank 0.1 ns in, before the oscillator's kick: about
                           # 0.1 V on its ~0.37 pF, far above the imbalance that otherwise starts it, so
                           # the sign sets the phase at which it starts
T_CTL       = 0.6e-9       # review-l5: the controller's outputs move this long after the reference edge
                           # that clocks them (its clock path and a flip-flop; not the flow's figure),
                           # after the PFD's reset pulse of that edge
N_LOCK      = 4            # review-l5: reference cycles in lock before standby
T_STBY      = 1e-6         # review-l5: standby (every enable low, fb stopped), DR-L5's 1 us
N_AFTER     = 10           # review-l5: fb edges after the wake's release
C_SQ        = 0.968e-12    # one of the filter's MIM squares (lpf leaf: 25.4 um at 1.5 fF/um^2, nominal):
                           # C1 and C2 are lpf_squares() of them; the standby's net current is the change
                           # of the charge C1*v(nz) + C2*v(vctrl) over the standby
T_REDIST    = 50e-9        # review-l5: R*C2 is about 9 ns; vctrl is read 5 of them after the enables fall


def wake_wait_clk():
    """The controller's wake wait at reset, in clk cycles (WAKE_WAIT_RESET of the generated seed table)."""
    from model import gain
    return gain.rtl_reset("WAKE_WAIT_RESET")


def ilfd_kick(sign):
    """review-o5's start state of the ILFD: a current from d2n to d2p (sign +1) or back (-1); 0: none."""
    return (f"* The ILFD's start state (review-o5): {'+' if sign > 0 else '-'}40 fC across its tank at 0.1 ns.\n"
            f"ikilfd x1.d2n x1.d2p pulse(0 {sign * ILFD_KICK:g} 0.1n 5p 5p 35p 1)\n") if sign else ""


def o5_pass(pool, corner, ps, tag, sign, code):
    """Pass A (PFD and pump held) from the ILFD start state `sign` (0: the bench's own start, no kick):
    the first fb edge, its error against the ref edge it answers, and the ILFD's and the oscillator's
    phase against the sampling edge's source time (their first rising crossings after T_SAMPLE - 1 ns,
    the ILFD's taken modulo its period), which show the state the ILFD locked in."""
    vdd = corner.vdd
    t_stop = T_SAMPLE + TREF + 1.2e-9
    starts = ref_starts(T_SAMPLE, 10**6, t_stop)
    raw = f"{tag}_a.raw"
    vec = ["v(x1.refb)", "v(x1.fb)", "v(x1.d2p)", "v(x1.d2n)", "v(x1.tp)", "v(x1.tn)"]
    _, d = pool.run(f"{tag}_a", whole_deck(corner, ps, starts, None, t_stop, raw, vec, code=code,
                                           extra=ilfd_kick(sign)), LEVELS_ALL, minutes=30)
    v = phase.read_raw(d / raw)
    t = v["time"]
    tf = phase.rising(t, v["x1.fb"], vdd / 2)
    tf = tf[tf > T_REQ]
    if len(tf) == 0:
        raise rtsim.SimError(f"{tag}_a: no fb edge after div_rstb")
    tr = phase.rising(t, v["x1.refb"], vdd / 2)
    answered = tr[tr > T_SAMPLE - 0.2e-9][0] + TREF
    t0 = T_SAMPLE - 1e-9
    ti = phase.rising(t, v["x1.d2p"] - v["x1.d2n"], 0.0)
    tv = phase.rising(t, v["x1.tp"] - v["x1.tn"], 0.0)
    ti, tv = ti[ti > t0], tv[tv > t0]
    if len(ti) < 3 or len(tv) < 3:
        raise rtsim.SimError(f"{tag}_a: the ILFD or the oscillator is not running at {t0*1e9:.1f} ns")
    t_ilfd, t_vco = float(np.median(np.diff(ti))), float(np.median(np.diff(tv)))
    return {"t_first": float(tf[0]), "err": float(tf[0] - answered),
            "ilfd_ps": float((ti[0] - T_SAMPLE) % t_ilfd) * 1e12, "vco_ps": float((tv[0] - T_SAMPLE) % t_vco) * 1e12,
            "t_ilfd_ps": t_ilfd * 1e12}


def o5_settle(pool, corner, p, ps, tag, sign, code, t_first, delay):
    """loop_full's whole transistor settle from the ILFD start state `sign`, the reference placed from
    the bench's own start (t_first, delay): a first fb edge moved by the start state shows in phi0."""
    vdd = corner.vdd
    t_stop = t_first + T_FULL
    starts = release_starts(t_first - PHI_SETTLE - delay - 25e-12, 10**6, t_stop)
    vec = ["v(x1.refb)", "v(x1.fb)", "v(x1.vctrl)"]
    raw = f"{tag}.raw"
    _, d = pool.run(tag, whole_deck(corner, ps, starts, T_REQ - 1e-9, t_stop, raw, vec, code=code,
                                    extra=ilfd_kick(sign)), LEVELS_ALL, minutes=85)
    v = phase.read_raw(d / raw)
    t = v["time"]
    tf, err = phase.phase_errors(t, v["x1.refb"], v["x1.fb"], vdd / 2, after=T_REQ)
    figs = phase.figures(tf, err, prefix="lock")
    vc0 = float(np.interp(tf[0], t, v["x1.vctrl"]))
    write_csv(corner.dir / f"{tag}_phase.csv", tf, err, np.interp(tf, t, v["x1.vctrl"]))
    figs.update(model_error(p, ps, dict(tf=tf, err=err, vc0=vc0, dir=corner.dir, name=tag)))
    figs["t_first_ns"] = float(tf[0]) * 1e9
    return figs


def review_o5(pool, corner, p, ps):
    """DR-O5's test: the loop deck from two ILFD start states of opposite sign. Pass A from the bench's
    own start (the wake calibration's pair) and from each kicked start, at the chosen code; then
    loop_full's settle from each kicked start with the reference the bench's own start places."""
    t_first, delay, code, wfigs = wake(pool, corner, ps, "o5w", both=False)
    figs = {"wake_code": code}
    starts = {"s0": 0, "sp": +1, "sn": -1}
    got = pool.map(lambda k: (k, o5_pass(pool, corner, ps, f"o5{k}", starts[k], code)), list(starts))
    for k, r in got:
        figs[f"{k}_first_ns"] = r["t_first"] * 1e9
        figs[f"{k}_err_ps"] = r["err"] * 1e12
        figs[f"{k}_ilfd_phase_ps"] = r["ilfd_ps"]
        figs[f"{k}_vco_phase_ps"] = r["vco_ps"]
        figs[f"{k}_ilfd_period_ps"] = r["t_ilfd_ps"]
    pa = dict(got)
    figs["first_edge_spread_ps"] = (max(r["t_first"] for r in pa.values()) - min(r["t_first"] for r in pa.values())) * 1e12
    runs = pool.map(lambda k: (k, o5_settle(pool, corner, p, ps, f"o5full_{k}", starts[k], code, t_first, delay)),
                    ["sp", "sn"])
    for k, f in runs:
        for name in ("phi0_ps", "model_error_pct", "lock_wander_ps", "lock_offset_ps", "settle_ns", "t_first_ns"):
            figs[f"{k}_full_{name}"] = f[name]
    a, b = (dict(runs)[k]["model_error_pct"] for k in ("sp", "sn"))
    figs["model_error_diff_pct"] = abs(a - b)
    print("review-o5: " + "; ".join(f"{k}: first fb edge {r['t_first']*1e9:.4f} ns, error {r['err']*1e12:.1f} ps, "
                                    f"ILFD phase {r['ilfd_ps']:.1f} ps, oscillator {r['vco_ps']:.1f} ps"
                                    for k, r in got), file=sys.stderr)
    return figs


def l5_controls(vdd, code, r_a, r_w, wait):
    """The controller's outputs around a standby, as rt_seq drives them: cp_en and pfd_rstb fall on
    the edge at r_a (clk's falling edge), bias_en, vco_en, div_en and div_rstb one reference period
    later; at wake bias_en, vco_en and div_en rise on the edge at r_w, cp_en and pfd_rstb 2*wait + 1
    periods later (S_ACQUIRE's first falling clk edge), div_rstb one period after that. Before r_a:
    the bench's own release (pfd_rstb and cp_en at T_REQ - 1 ns, div_rstb at T_REQ)."""
    def pwl(pts):
        return "pwl(" + " ".join(f"{t:.6e} {x:.4g}" for t, x in pts) + ")"

    def edge(t, a, b):
        return [(t, a), (t + 20e-12, b)]
    t_off1, t_off2 = r_a + T_CTL, r_a + TREF + T_CTL
    t_on = r_w + T_CTL
    t_cp, t_rel = r_w + (2 * wait + 1) * TREF + T_CTL, r_w + (2 * wait + 2) * TREF + T_CTL
    ena = pwl([(0, vdd)] + edge(t_off2, vdd, 0) + edge(t_on, 0, vdd))
    pfd = pwl([(0, 0)] + edge(T_REQ - 1e-9, 0, vdd) + edge(t_off1, vdd, 0) + edge(t_cp, 0, vdd))
    rst = pwl([(0, 0)] + edge(T_REQ, 0, vdd) + edge(t_off2, vdd, 0) + edge(t_rel, 0, vdd))
    return f"""{blocks.bitsrc('c', blocks.ICP, code, vdd)}
vpre pre 0 dc 0
vfast fast 0 dc 0
vbias_en bias_en 0 {ena}
vvco_en vco_en 0 {ena}
vdiv_en div_en 0 {ena}
vpfd_rstb pfd_rstb 0 {pfd}
vcp_en cp_en 0 {pfd}
vdiv_rstb div_rstb 0 {rst}""", dict(t_off1=t_off1, t_off2=t_off2, t_on=t_on, t_cp=t_cp, t_rel=t_rel)


def review_l5(pool, corner, p, ps):
    """DR-L5's test: the whole transistor loop in lock (the release as the bench places it, the first
    fb edge on a reference edge), then standby as the controller makes it (cp_en and pfd_rstb low,
    then every enable and div_rstb low: fb stopped) for T_STBY, then the wake at the controller's
    reset wake wait: the oscillator (kicked, as at the deck's start), the ILFD and the bias start,
    cp_en and pfd_rstb rise with the PFD still held by wrel, the release, N_AFTER fb edges."""
    vdd = corner.vdd
    t_first, delay, code, wfigs = wake(pool, corner, ps, "l5w", both=False)
    wait = wake_wait_clk()
    align = t_first - delay - 25e-12          # the reference source's start that meets the first fb edge
    r_a = align + N_LOCK * TREF
    r_w = r_a + (1 + round(T_STBY / TREF)) * TREF
    ctl, tm = l5_controls(vdd, ps["code"], r_a, r_w, wait)
    t_stop = r_w + (2 * wait + 4 + N_AFTER) * TREF + 0.5e-9
    starts = release_starts(align, 10**6, t_stop)
    extra = (f"* At wake: the oscillator's kick 0.2 ns after its enable (as at the deck's start), and 0.03 fC\n"
             f"* across the ILFD's tank 0.1 ns after it, standing in for its noise (as the fit's start-up run).\n"
             f"ikick2 x1.tp 0 pulse(0 1m {tm['t_on'] + 0.2e-9:.6e} 10p 10p 50p 1)\n"
             f"ikilfd2 x1.d2n x1.d2p pulse(0 1u {tm['t_on'] + 0.1e-9:.6e} 5p 5p 30p 1)\n")
    vec = ["v(x1.refb)", "v(x1.fb)", "v(x1.vctrl)", "v(x1.xlpf.nz)", "v(x1.up)", "v(x1.dn)", "v(x1.prstb)",
           "v(cp_en)", "v(pfd_rstb)", "v(div_rstb)", "v(vco_en)"]
    raw = "l5.raw"
    _, d = pool.run("l5", whole_deck(corner, ps, starts, None, t_stop, raw, vec, code=code, ctl=ctl, extra=extra),
                    LEVELS_ALL, minutes=240)
    v = phase.read_raw(d / raw)
    t = v["time"]
    vc, vz = v["x1.vctrl"], v["x1.xlpf.nz"]

    def at(x, ti):
        return float(np.interp(ti, t, x))

    def peak(x, a, b):
        s = (t >= a) & (t <= b)
        return float(x[s].max())
    tf, err = phase.phase_errors(t, v["x1.refb"], v["x1.fb"], vdd / 2, after=T_REQ)
    before = tf[tf < tm["t_off2"]]
    after = tf > tm["t_rel"]
    tfa, erra = tf[after], err[after]
    if len(before) < N_LOCK or len(tfa) < N_AFTER:
        raise ValueError(f"review-l5: {len(before)} fb edges before standby, {len(tfa)} after the wake")
    stopped = (tm["t_off2"] + 1e-9, tm["t_cp"])     # from the chain's stop to cp_en's rise
    fb_in_stop = int(np.count_nonzero((tf > stopped[0]) & (tf < tm["t_rel"])))
    # vctrl: at the standby's first edge; 5 ns after every enable fell; just before cp_en rises; just
    # before the first fb edge after the wake (the pump enabled, the PFD held); after the first
    # comparison (1 ns after the later of that fb edge and its reference edge).
    t_held = tm["t_off2"] + T_REDIST
    t_first_w = float(tfa[0])
    t_pre = min(t_first_w, t_first_w - erra[0]) - 0.3e-9    # before the first comparison's first edge
    t_cmp = max(t_first_w, t_first_w - erra[0]) + 1e-9
    v_a, v_h = at(vc, tm["t_off1"]), at(vc, t_held)
    v_c, v_r, v_1 = at(vc, tm["t_cp"] - 20e-12), at(vc, t_pre), at(vc, t_cmp)
    n1, n2 = lpf_squares(corner.cells)
    q = lambda ti: C_SQ * (n1 * at(vz, ti) + n2 * at(vc, ti))   # noqa: E731
    i_stby = (q(tm["t_cp"] - 20e-12) - q(t_held)) / (tm["t_cp"] - 20e-12 - t_held)
    figs = {
        "wake_code": code, "wake_wait_clk": wait,
        "lock_err_last_ps": float(err[len(before) - 1]) * 1e12,
        "fb_edges_in_standby": fb_in_stop,
        "fb_stopped_us": (t_first_w - float(before[-1])) * 1e6,
        "stby_up_max_v": peak(v["x1.up"], *stopped), "stby_dn_max_v": peak(v["x1.dn"], *stopped),
        "stby_prstb_max_v": peak(v["x1.prstb"], *stopped),
        "cp_up_max_v": peak(v["x1.up"], tm["t_cp"], t_pre),
        "cp_dn_max_v": peak(v["x1.dn"], tm["t_cp"], t_pre),
        "vctrl_lock_v": v_a,
        "dv_entry_mv": (v_h - v_a) * 1e3,
        "dv_standby_mv": (v_c - v_h) * 1e3,
        "i_standby_na": i_stby * 1e9,
        "dv_cp_en_mv": (v_r - v_c) * 1e3,
        "dv_first_cmp_mv": (v_1 - v_r) * 1e3,
        "wake_phi_ps": float(erra[0]) * 1e12,
        "wake_err_last_ps": float(erra[N_AFTER - 1]) * 1e12,
        "vctrl_end_v": at(vc, float(tfa[N_AFTER - 1])),
        "t_off_ns": tm["t_off2"] * 1e9, "t_on_ns": tm["t_on"] * 1e9, "t_cp_ns": tm["t_cp"] * 1e9,
        "t_rel_ns": tm["t_rel"] * 1e9, "t_first_wake_ns": t_first_w * 1e9,
    }
    write_csv(corner.dir / "l5_phase.csv", tf, err, np.interp(tf, t, vc))
    write_trace(corner.dir / "l5_vctrl.csv", t, vc)
    print(f"review-l5: errors before standby (ps) {np.round(err[:len(before)] * 1e12, 1).tolist()}; after the "
          f"wake {np.round(erra[:N_AFTER] * 1e12, 1).tolist()}; vctrl at those edges "
          f"{np.round(np.interp(tfa[:N_AFTER], t, vc), 4).tolist()}", file=sys.stderr)
    return figs


# ---------------------------------------------------------------------------------------------

def fit(pool, corner):
    """The corner's Params from fresh block runs (the model's fit, the parts the loop needs)."""
    from benches.fit import fit_corner
    return fit_corner(pool, corner, parts="loop")


LOOP_FULL_NICE = -10        # loop_full's priority (nice): CI's longest job by far, one ngspice run of about 20
                            # minutes, which signoff starts among the first; every other bench takes the
                            # cores it leaves (Radtank CI times)


def priority():
    """loop_full before the other benches on a busy machine: its process, and the ngspice runs it starts,
    at nice LOOP_FULL_NICE. Only root may raise a priority; elsewhere it says so and runs as it is."""
    try:
        os.nice(LOOP_FULL_NICE - os.nice(0))
        print(f"loop_full: at nice {os.nice(0)}", file=sys.stderr)
    except PermissionError:
        print(f"loop_full: not allowed to raise its priority; at nice {os.nice(0)}", file=sys.stderr)


def main(mode):
    review = mode in ("review-o5", "review-l5")
    if mode not in ("model", "loop", "full", "wpol", "switch", "full-long", "step") and not review:
        raise SystemExit("usage: python3 -m benches.loop model|loop|full|wpol|review-o5|review-l5|switch|full-long|step "
                         f"(not {mode!r})")
    started = time.time()
    if mode in ("full", "full-long"):
        priority()
    corner = rtsim.Corner()
    if (review or mode in ("switch", "full-long", "step")) and not corner.by_signoff:
        # a folder of its own, so that the by-hand runs can run side by side
        corner.dir = corner.dir / mode
        corner.dir.mkdir(parents=True, exist_ok=True)
        (corner.dir / ".spiceinit").write_text(rtsim.SPICEINIT)
    # loop_full, CI's longest path, takes at least two ngspice at once for its fit and pass A (CI runs
    # the other command benches one at a time: Makefile, check)
    pool = blocks.Pool(corner, max(blocks.NPROC, 2) if mode == "full" else blocks.NPROC)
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
    elif mode == "review-o5":
        figs.update(review_o5(pool, corner, p, ps))
    elif mode == "review-l5":
        figs.update(review_l5(pool, corner, p, ps))
    elif mode == "switch":
        figs.update(switch_run(pool, corner, p, ps))
    elif mode == "step":
        figs.update(small_step(pool, corner, p, ps))
    elif mode == "loop":
        t_first, delay, code, wfigs = wake(pool, corner, ps, "run2")
        # The deck's div_rstb-to-first-edge time (through the release's sampling edge and one ref
        # period), and the divider-alone latency of the fit (rstb straight to the chain).
        figs.update(latency_deck_ps=(t_first - T_REQ) * 1e12, latency_fit_ps=p.t_latency * 1e12)
        figs.update(wfigs)
        v_start = settle_preset(p, ps, T_SETTLE1)
        figs.update(settle_vstart_v=v_start)
        jobs = [lambda: run1(pool, corner, p, ps, t_first, delay, v_start=v_start),
                lambda: run2(pool, corner, ps, t_first, delay, code, p)]
        r1, f2 = pool.map(lambda job: job(), jobs)
        figs.update(r1["figs"])
        figs.update(model_error(p, ps, r1))
        figs.update(f2)
    else:
        r = full(pool, corner, p, ps, T_FULL_LONG if mode == "full-long" else T_FULL)
        figs.update(latency_deck_ps=r["latency"] * 1e12, latency_fit_ps=p.t_latency * 1e12)
        figs.update(r["figs"])
        figs.update(model_error(p, ps, r))
    figs.update(band=ps["band"], trim=ps["trim"], icp_code=ps["code"], vctrl0_v=ps["vctrl0"])
    text = "".join(f"{name} = {value:.5g}\n" for name, value in figs.items())
    (corner.dir / f"{mode}_figures.txt").write_text(text)
    sys.stdout.write(text)
    sys.stdout.flush()
    bench = {"loop": "loop", "full": "loop_full", "wpol": "loop (wpol design check)",
             "review-o5": "loop (DR-O5 review run)", "review-l5": "loop (DR-L5 review run)",
             "switch": "loop (the fast relock's switch, by hand)",
             "step": "loop (the small phase step in the 3 MHz setting, by hand)",
             "full-long": "loop_full to 1 us (by hand)"}[mode]
    return dict(run, name=mode, bench=bench)


if __name__ == "__main__":
    record.main(lambda: main(sys.argv[1] if len(sys.argv) > 1 else ""), "loop bench failed",
                (rtsim.SimError, ValueError, KeyError, StopIteration, IndexError))
