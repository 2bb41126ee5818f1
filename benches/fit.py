# =====================================================================================================
# fit.py: loop model parameters fitted from block runs
# =====================================================================================================
# By hand: python3 -m benches.fit --corner C --out tests/cases/params_C.json (the benches call fit_corner)
import math
import os
import sys
import time

import numpy as np

from benches import blocks, record, rtsim
from model import gain
from model.params import NCODE, Params

NGRID      = 49                    # vctrl grid of every table: 0 .. vdd in 48 steps (Kvco from its segments)
VWIN       = 0.30                  # pump window ends: 0.30 V and vdd - 0.30 V
OSC_BANDS  = (0, 31)               # bands run over the whole vctrl range (the bank's two ends)
BIT_BANDS  = (0, 1, 2, 4, 8, 16, 31)
EDGE_CODES = (0, 3, 6, 9, 12, 15)  # ILFD codes whose lock edges are run
PULL       = 0.12                  # ILFD input offset of the pulled runs, from twice free-running
FREF_MID   = 242.1875e6


def vgrid(vdd):
    return np.linspace(0.0, vdd, NGRID)


def pchip(x, y, xi):
    """Monotone piecewise-cubic interpolation (Fritsch-Carlson), numpy only."""
    x, y, xi = np.asarray(x, float), np.asarray(y, float), np.asarray(xi, float)
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    for k in range(1, len(x) - 1):
        if d[k - 1] * d[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])
    m[0], m[-1] = d[0], d[-1]
    k = np.clip(np.searchsorted(x, xi) - 1, 0, len(x) - 2)
    t = (xi - x[k]) / h[k]
    h00, h10 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t
    h01, h11 = -2 * t**3 + 3 * t**2, t**3 - t**2
    return h00 * y[k] + h10 * h[k] * m[k] + h01 * y[k + 1] + h11 * h[k] * m[k + 1]


# ---------------------------------------------------------------- oscillator

def osc_points(vdd):
    """The (band, vtune) points the oscillator fit runs."""
    inner = np.linspace(VWIN, vdd - VWIN, 5)
    vs = [0.0, VWIN / 2] + [round(float(v), 4) for v in inner] + [round(vdd - VWIN / 2, 4), vdd]
    pts = [(b, round(vdd / 2, 4)) for b in BIT_BANDS]
    pts += [(b, v) for b in OSC_BANDS for v in vs if abs(v - vdd / 2) > 1e-6]
    return pts, vs


def fit_oscillator(res, vdd, full_bands=OSC_BANDS):
    """Tables fvco[band][k] over vgrid from the sweep's results; also the fit's residuals at vdd/2."""
    vm = round(vdd / 2, 4)
    # 1/f^2 at vdd/2 linear in the bits: s(band) = a0 + sum_k a_k bit_k(band)
    A = np.array([[1.0] + [float(x) for x in reversed(blocks.bits(b, 5))] for b in BIT_BANDS])
    s = np.array([1 / res[(b, vm)][0] ** 2 for b in BIT_BANDS])
    coef, *_ = np.linalg.lstsq(A, s, rcond=None)
    s_mid = np.array([coef[0] + sum(coef[1 + k] * ((b >> k) & 1) for k in range(5)) for b in range(32)])
    resid = {b: float(1 / math.sqrt(s_mid[b]) / res[(b, vm)][0] - 1) for b in BIT_BANDS}
    if not full_bands:
        return None, resid, s_mid
    # varactor part D(v) at the run bands, then across bands in s_mid
    _, vs = osc_points(vdd)
    g = vgrid(vdd)
    dtab = {}
    for b in full_bands:
        sv = [1 / res[(b, v)][0] ** 2 if abs(v - vdd / 2) > 1e-6 else 1 / res[(b, vm)][0] ** 2 for v in vs]
        dv = np.array(sv) - 1 / res[(b, vm)][0] ** 2
        dtab[b] = pchip(vs, dv, g)
    order = sorted(full_bands, key=lambda b: s_mid[b])
    fv = []
    for b in range(32):
        x = s_mid[b]
        xs = [s_mid[o] for o in order]
        d = np.array([np.interp(x, xs, [dtab[o][k] for o in order]) for k in range(len(g))])
        fv.append(list(1 / np.sqrt(s_mid[b] + d)))
    return fv, resid, s_mid


# ---------------------------------------------------------------- pump, hold, pre

def pwl(pulses, vdd, inv=False):
    """A PWL source that is high (low when inv) during each (t_on, t_off) of pulses, 30 ps edges."""
    lo, hi = (vdd, 0) if inv else (0, vdd)
    pts = [f"0 {lo}"]
    for a, b in pulses:
        pts += [f"{a:.4e} {lo}", f"{a + 30e-12:.4e} {hi}", f"{b:.4e} {hi}", f"{b + 30e-12:.4e} {lo}"]
    return "pwl(" + " ".join(pts) + ")"


PUMP_POINTS = 13                 # vctrl points of the pump's DC runs, 0 .. vdd


def cp_probe(cells):
    """The cp leaf again as cp_probe, with its internal vbp (the source's gate) as a port."""
    lines = cells.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt cp "))
    j = i + 1
    while lines[j].startswith("+"):
        j += 1
    head = " ".join([lines[i]] + [ln[1:] for ln in lines[i + 1:j]])
    end = next(k for k in range(j, len(lines)) if lines[k].lower().startswith(".ends"))
    body = lines[j:end]
    return "\n".join([head.replace(".subckt cp ", ".subckt cp_probe ", 1) + " vbp"] + body + [".ends cp_probe"])


def cp_deck(vdd, code, up, upb, dn, dnb, en, pre, cells=None, fast=0):
    """cp with the real bias cell, vctrl held by vvc; with cells given, the probe copy."""
    probe = cells is not None
    inst = ("xcp up upb dn dnb en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 vbp cp_probe\n"
            "rforce vbp vbpf 1e12\nvforce vbpf 0 dc 0\n" + cp_probe(cells)) if probe else \
        "xcp up upb dn dnb en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 cp"
    return f"""
vdd vdd 0 dc {vdd}
vbias_en bias_en 0 dc {vdd}
xbias bias_en vbn vb ibias vdd 0 bias
{blocks.bitsrc('c', blocks.ICP, code, vdd)}
vup up 0 {up}
vupb upb 0 {upb}
vdn dn 0 {dn}
vdnb dnb 0 {dnb}
ven en 0 dc {en}
vpre pre 0 dc {pre}
vfast fast 0 dc {fast}
vvc vctrl 0 dc {vdd/2}
{inst}
.options method=trap
"""


PUMP_RUN  = (0, NCODE - 1)   # pump codes run (normal and fast); codes 1-6 lie linear between, as the sink's
                             # units do (8.25 + 0.625 k, one finger a step): the 2-bit pump's codes between its
                             # ends were within 0.06 % of runs of their own over the window at every corner (by
                             # hand, commit 9d5c924's fits)


def run_pump(pool, corner):
    """Up and down currents of every code over 0..vdd, by DC runs, in the normal setting (fast = 0, keys
    0..NCODE-1) and the fast relock setting (fast = 1, keys NCODE..2 NCODE-1): codes PUMP_RUN run, the
    others linear between them in the sink's units."""
    vdd = corner.vdd
    vs = np.linspace(0, vdd, PUMP_POINTS)
    hold = dict(up="dc 0", upb=f"dc {vdd}", dn="dc 0", dnb=f"dc {vdd}")
    body = cp_deck(vdd, 0, hold["up"], hold["upb"], hold["dn"], hold["dnb"], vdd, 0, corner.cells) + ".control\n"
    keys = [k for k in range(2 * NCODE) if k % NCODE in PUMP_RUN]
    for key in keys:
        code = key % NCODE
        body += blocks.alter_bits("c", blocks.ICP, code, vdd) + f"alter vfast dc = {vdd if key >= NCODE else 0}\n"
        for j, v in enumerate(vs):
            body += (f"alter vvc dc = {v:.5f}\nop\nlet vb = v(vbp)\n"
                     + rtsim.put("fit_cp_hold", "rb", key, j, "$&vb") + "\ndestroy all\n")
    body += ".endc\n"
    _, d = pool.run("fit_cp_hold", body, ())
    vbp = {(int(c), int(j)): x for c, j, x in rtsim.values(d, "fit_cp_hold", {"rb": 3})["rb"]}
    if sorted(vbp) != [(c, j) for c in keys for j in range(len(vs))]:
        raise rtsim.SimError("fit_cp_hold: vbp not found at every point")
    body = cp_deck(vdd, 0, "dc 0", f"dc {vdd}", "dc 0", f"dc {vdd}", vdd, 0, corner.cells)
    body += ".control\nalter rforce = 1e-3\n"
    for key in keys:
        code = key % NCODE
        body += blocks.alter_bits("c", blocks.ICP, code, vdd) + f"alter vfast dc = {vdd if key >= NCODE else 0}\n"
        for j, v in enumerate(vs):
            body += f"alter vvc dc = {v:.5f}\nalter vforce dc = {vbp[(key, j)]:.6f}\n"
            body += (f"alter vup dc = {vdd}\nalter vupb dc = 0\nop\nlet iu = i(vvc)\n"
                     + rtsim.put("fit_cp_pulse", "ru", key, j, "$&iu") + "\ndestroy all\n"
                     f"alter vup dc = 0\nalter vupb dc = {vdd}\nalter vdn dc = {vdd}\nalter vdnb dc = 0\n"
                     f"op\nlet id = -i(vvc)\n"
                     + rtsim.put("fit_cp_pulse", "rd", key, j, "$&id") + "\ndestroy all\n"
                     f"alter vdn dc = 0\nalter vdnb dc = {vdd}\n")
    body += ".endc\n"
    _, d = pool.run("fit_cp_pulse", body, ())
    got = rtsim.values(d, "fit_cp_pulse", {"ru": 3, "rd": 3})
    cur = {(tag[1], int(c), int(j)): a for tag in ("ru", "rd") for c, j, a in got[tag]}
    if sorted(cur) != [(s, c, j) for s in "du" for c in keys for j in range(len(vs))]:
        raise rtsim.SimError("fit_cp_pulse: pump current not found at every point")
    lo, hi = PUMP_RUN
    out = {}
    for side in "ud":
        tab = {c: np.array([cur[(side, c, j)] for j in range(len(vs))]) for c in keys}
        for k in range(2 * NCODE):
            base = NCODE * (k // NCODE)
            a, b = tab[base + lo], tab[base + hi]
            out.setdefault(side, []).append(a + (b - a) * ((k % NCODE) - lo) / (hi - lo))
    return vs, out["u"], out["d"]


def run_hold(pool, corner):
    vdd = corner.vdd
    body = cp_deck(vdd, 1, "dc 0", f"dc {vdd}", "dc 0", f"dc {vdd}", 0, 0)
    body += f""".control
dc vvc {VWIN} {vdd - VWIN + 1e-6:.5f} 0.02
let il = i(vvc)
let imax = vecmax(il)
let imin = vecmin(il)
{rtsim.put("fit_hold", "leak_max", "$&imax")}
{rtsim.put("fit_hold", "leak_min", "$&imin")}
destroy all
alter vpre dc = {vdd}
dc vvc {vdd/2 - 0.05:.5f} {vdd/2 + 0.05:.5f} 0.1
let ip = i(vvc)
let rpre = 0.1/(ip[0] - ip[1])
{rtsim.put("fit_hold", "r_pre", "$&rpre")}
.endc
"""
    _, d = pool.run("fit_hold", body, ())
    r = rtsim.scalars(d, "fit_hold", ("leak_max", "leak_min", "r_pre"))
    leak = r["leak_max"] if abs(r["leak_max"]) >= abs(r["leak_min"]) else r["leak_min"]
    return leak, r["r_pre"]


# ---------------------------------------------------------------- filter

def run_filter(pool, corner):
    """R, C1, C2 of the filter from its impedance at 1 and 30 MHz (vctrl biased at vdd/2), and R with
    fast = 1 (R || RF through the transmission gate) from a second pair: (r, c1, c2, r_fast)."""
    put = lambda key, vec: rtsim.put("fit_lpf", key, vec)   # noqa: E731
    vdd = corner.vdd
    body = f"""
iac 0 vctrl dc 0 ac 1
rdc vctrl vmid 1e12
vmid vmid 0 dc {vdd/2:.5f}
vdd vdd 0 dc {vdd}
vfast fast 0 dc 0
xlpf vctrl fast vdd 0 lpf
.control
"""
    for tag, fast in (("", 0), ("f", vdd)):
        body += f"""alter vfast dc = {fast}
ac lin 1 1e6 1e6
let zr1 = real(v(vctrl))
let zi1 = imag(v(vctrl))
{put("zr1" + tag, "$&zr1")}
{put("zi1" + tag, "$&zi1")}
destroy all
ac lin 1 30e6 30e6
let zr2 = real(v(vctrl))
let zi2 = imag(v(vctrl))
{put("zr2" + tag, "$&zr2")}
{put("zi2" + tag, "$&zi2")}
destroy all
"""
    body += ".endc\n"
    _, d = pool.run("fit_lpf", body, ())
    r = rtsim.scalars(d, "fit_lpf", ("zr1", "zi1", "zr2", "zi2", "zr1f", "zi1f", "zr2f", "zi2f"))
    w1, w2 = 2 * math.pi * 1e6, 2 * math.pi * 30e6

    def solve(tag):
        y1 = 1 / complex(r["zr1" + tag], r["zi1" + tag])
        y2 = 1 / complex(r["zr2" + tag], r["zi2" + tag])

        def rdiff(c2):
            return (1 / (y1 - 1j * w1 * c2)).real - (1 / (y2 - 1j * w2 * c2)).real

        lo, hi = 0.0, 0.999 * y2.imag / w2          # C2 lies below the 30 MHz susceptance's capacitance
        flo = rdiff(lo)
        for _ in range(80):
            mid = (lo + hi) / 2
            if (rdiff(mid) > 0) == (flo > 0):
                lo = mid
            else:
                hi = mid
        c2 = (lo + hi) / 2
        z1 = 1 / (y1 - 1j * w1 * c2)
        return z1.real, -1 / (w1 * z1.imag), c2

    r_, c1, c2 = solve("")
    r_fast, _, _ = solve("f")
    return r_, c1, c2, r_fast


# ---------------------------------------------------------------- ILFD

def ilfd_measure(name, tag, tstop, r1, r2):
    """Mean output frequency over rising crossings r1..r2 of op - on: row `ri TAG f` of run NAME."""
    return f"""tran 2.5p {tstop:.4e} 0 2.5p
meas tran ta when v(d)=0 rise={r1} > /dev/null
meas tran tb when v(d)=0 rise={r2} > /dev/null
let f = {r2 - r1}/(tb-ta)
{rtsim.put(name, "ri", tag, "$&f")}
destroy all
"""


T_FREE      = 8e-9      # free-running run of one trim code in the one deck; its frequency over the second
                        # half (the ilfd bench's runs of their own are 12 ns long: the check below holds
                        # the shorter run to them)
FREE_CHECK  = (8, 15)   # codes run again on their own, as the ilfd bench runs them
FREE_TOL    = 0.005     # the one-deck table against those runs


def run_ilfd_free(pool, corner, check=True):
    """Free-running frequency of every trim code, all in one deck (Radtank design review, T7): the ILFD
    with its real loads (the first CML divider and the release's clock pairs), vb and vbn at the bias
    cell's operating point, the tank started at its own DC (vdd, as the ilfd bench starts it), and each
    code counted over the second half of a 12 ns run, after its start-up. Codes 8 and 15 are run again
    each in a run of its own, the ilfd bench's measurement (benches.ilfd.Divider.free); the table fails
    where one differs by over 0.5 %. The loop benches' shorter fit (check False) leaves those two runs to
    the model bench's fit at the same corner. Returns {code: f}, {code: relative difference}, the bias."""
    from benches import ilfd as bi
    vdd = corner.vdd
    bias = bi.bias_point(pool, corner)
    name = "fit_ilfd_free"
    deck = bi.ilfd_deck(corner, 0, bias, f"vth inj 0 dc {vdd/2}\n", T_FREE, name)
    net = deck[:deck.index(".control")]
    body = net + ".control\nset wr_singlescale\n"
    for c in range(16):
        body += (blocks.alter_bits("t", blocks.TRIM, c, vdd)
                 + f"tran 2.5p {T_FREE} 0 2.5p\nwrdata {name}_{c:02d}.txt v(op)-v(on)\ndestroy all\n")
    body += ".endc\n"
    dv = bi.Divider(pool, corner, bias, None, None)
    jobs = [lambda: pool.run(name, body, bi.LEVELS)] + [lambda c=c: dv.free(c) for c in (FREE_CHECK if check else ())]
    res = pool.map(lambda j: j(), jobs)
    _, d = res[0]
    out = {}
    for c in range(16):
        tc = bi.crossings(d, f"{name}_{c:02d}")
        tc = tc[tc > T_FREE / 2]
        if len(tc) < 12:
            raise rtsim.SimError(f"{name}: trim {c} does not oscillate free-running")
        out[c] = (len(tc) - 1) / (tc[-1] - tc[0])
    diff = {c: out[c] / r["f"] - 1 for c, r in zip(FREE_CHECK, res[1:])}
    bad = {c: x for c, x in diff.items() if abs(x) > FREE_TOL}
    if bad:
        raise rtsim.SimError(f"{name}: the one-deck table differs from runs of their own by "
                             + ", ".join(f"code {c} {x*100:+.3f} %" for c, x in bad.items())
                             + f" (over {FREE_TOL*100:g} %)")
    return out, diff, bias


def run_ilfd_pull(pool, corner, code, ffree, amp, bias):
    """Mean output frequency with the input PULL below and above 2 ffree, in the free-running table's
    deck (real loads, bias cell's vb and vbn, the tank started at its DC)."""
    from benches import ilfd as bi
    vdd = corner.vdd
    out = {}
    for s in (-1, +1):
        fin = 2 * ffree * (1 + s * PULL)
        name = f"fit_ilfd_pull{code:02d}{'u' if s > 0 else 'd'}"
        deck = bi.ilfd_deck(corner, code, bias, f"vinj inj 0 sin({vdd/2} {amp:.4f} {fin:.6e})\n", 14e-9, name)
        body = deck[:deck.index(".control")] + "bd d 0 v=v(op)-v(on)\n"
        body += ".control\n" + ilfd_measure(name, s, 14e-9, 10, 38) + ".endc\n"
        _, d = pool.run(name, body, bi.LEVELS)
        rows = rtsim.values(d, name, {"ri": 2})["ri"]
        if [int(tag) for tag, _ in rows] != [s]:
            raise rtsim.SimError(f"{name}: no output frequency")
        out[s] = (fin, rows[0][1])
    return out


def adler_edges(pull):
    """Lock edges (lo, hi) of the input from the pulled frequencies below and above."""
    (f1, o1), (f2, o2) = pull[-1], pull[+1]
    b1, b2 = abs(f1 - 2 * o1), abs(f2 - 2 * o2)
    fc = ((f2 ** 2 - b2 ** 2) - (f1 ** 2 - b1 ** 2)) / (2 * (f2 - f1))
    df2 = (f1 - fc) ** 2 - b1 ** 2
    if b1 < 1e-4 * f1 or b2 < 1e-4 * f2 or df2 <= 0:
        raise rtsim.SimError(f"ILFD pulled runs gave no beat (locked at +-{PULL:.0%} or no lock): {pull}")
    df = math.sqrt(df2)
    return fc - df, fc + df


# ---------------------------------------------------------------- PFD reset, latency, start-up

PFD_CODES = (1, NCODE - 1)       # pump codes whose reset charge is run (the others linear, as the current)


def run_pfd(pool, corner):
    """PFD reset pulse and the net charge that one reset pulse leaves, vctrl at vdd/2."""
    vdd = corner.vdd
    tref = 1 / FREF_MID
    t1 = 1e-9 + tref - 0.2e-9                  # the second cycle: from 0.2 ns before its edges
    body = f"""
vdd vdd 0 dc {vdd}
vbias_en bias_en 0 dc {vdd}
xbias bias_en vbn vb ibias vdd 0 bias
* ref and fb together; rstb clears the flops up to 0.35 ns; the first edges at 1 ns.
vref ref 0 pulse(0 {vdd} 1n 50p 50p {tref/2 - 50e-12:.5e} {tref:.5e})
vfb fb 0 pulse(0 {vdd} 1n 50p 50p {tref/2 - 50e-12:.5e} {tref:.5e})
vrst rstb 0 pwl(0 0 0.3n 0 0.35n {vdd})
xpfd ref fb rstb up upb dn dnb vdd 0 pfd
ven en 0 dc {vdd}
vpre pre 0 dc 0
vfast fast 0 dc 0
{blocks.bitsrc('c', blocks.ICP, 0, vdd)}
vvc vctrl 0 dc {vdd/2}
xcp up upb dn dnb en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 cp
.options method=trap
.control
"""
    for code in PFD_CODES:
        body += blocks.alter_bits("c", blocks.ICP, code, vdd) + f"""tran 2p {t1 + tref:.5e} 0 5p
meas tran a when v(up)={vdd/2} rise=1 from={t1:.5e} > /dev/null
meas tran b when v(up)={vdd/2} fall=1 from={t1:.5e} > /dev/null
meas tran c when v(dn)={vdd/2} rise=1 from={t1:.5e} > /dev/null
meas tran d when v(dn)={vdd/2} fall=1 from={t1:.5e} > /dev/null
meas tran q integ i(vvc) from={t1:.5e} to={t1 + tref:.5e} > /dev/null
let w = (b - a + d - c)/2
{rtsim.put("fit_pfd", "rq", code, "$&w", "$&q")}
destroy all
"""
    body += ".endc\n"
    _, d = pool.run("fit_pfd", body, ())
    got = {int(c): (w, q) for c, w, q in rtsim.values(d, "fit_pfd", {"rq": 3})["rq"]}
    if sorted(got) != list(PFD_CODES):
        raise rtsim.SimError("fit_pfd: a reset pulse or its charge was not measured")
    (ca, qa), (cb, qb) = ((c, got[c][1]) for c in PFD_CODES)
    q_reset = [qa + (qb - qa) * (c - ca) / (cb - ca) for c in range(NCODE)]
    return got[1][0], dict(w_reset=[got[c][0] for c in PFD_CODES], q_reset=q_reset)


# The PFD and pump's gain in lock (Radtank design review, T33): the net charge one settled cycle leaves in
# vctrl against the phase offset (fb - ref at the PFD's inputs), the PFD fed as in the top (blocks.pfd_top_deck).
# A run holds vctrl and the code and sets the offset cycle by cycle: GAIN_LEAD cycles at 0 ps not read (the
# PFD's first comparisons after its reset, while the pump's replica loop leaves its DC state), then each near
# offset, rising, for two cycles, both read (refb's edges alternate by 2 ps with the logic's ref/2 stage on
# it, and the pair holds one of each; the second cycle after a 20-40 ps step differs from the first by up to
# 4 fC beyond its offset's share, by hand at tt, so the pair's mean is taken), then, at vdd/2, the far
# offsets, GAIN_FAR_N cycles each with all but the first read (the replica loop rings for a few cycles after a
# long pulse: their mean is within 6 % of six cycles', by hand at tt). At vdd/2 both end codes run, the codes
# between linear in the sink's units as the DC currents (code 4 within 0.2 fC of its own run at tt, by hand);
# at the window's ends GAIN_END_CODE runs and the other codes take its table scaled by their DC current
# there (the slope over the DC current is 1.41 / 1.43 / 1.43 at codes 0 / 4 / 7 at vdd/2, by hand at tt); the
# far offsets run at the last code and vdd/2, and elsewhere carry on from the near table's end scaled by the
# DC current on that side.
GAIN_NEAR  = (-60e-12, -20e-12, 0.0, 20e-12, 60e-12)
GAIN_FAR   = (300e-12, 1000e-12, -300e-12, -1000e-12)
GAIN_FAR_N = 3
GAIN_LEAD  = 2             # cycles at 0 ps not read at a run's start (the first after the PFD's reset read
                           # within 1.5 fC of the eighth, by hand at tt)
GAIN_CODES = (0, NCODE - 1)          # at vdd/2
GAIN_END_CODE = NCODE // 2           # at the window's ends
GAIN_T0    = 3e-9 + 0.5 / FREF_MID   # the first reference edge before its shift (fb - refb within half a period)
GAIN_TD16  = 1e-9          # d16's first rising edge


def gain_offset(pool, corner, tref):
    """fb - refb (s) with ref's edges unshifted (at GAIN_T0 + k tref), from cycles 1-2 of a short run."""
    vdd = corner.vdd
    edges = [GAIN_T0 + k * tref for k in range(3)]
    _, d = pool.run("fit_gain_cal", blocks.pfd_top_deck(vdd, edges, tref, GAIN_TD16, 0, vdd / 2), ())
    cyc = blocks.pfd_cycles(rtsim.wrdata(d / "pfd_top.txt", "fit_gain_cal", 4), vdd, tref, 3)
    if len(cyc) < 3:
        raise rtsim.SimError("fit_gain_cal: fewer than three reference edges in the run")
    o = float(np.mean([o for _, o, _ in cyc[1:]]))
    return o - tref * round(o / tref)


def gain_run(pool, corner, tref, base, code, vc, far):
    """One run at a code and vctrl: [(offset s, charge C)] of the near offsets, and of the far ones with far."""
    vdd = corner.vdd
    plan = [(0.0, False)] * GAIN_LEAD + [(x, True) for x in GAIN_NEAR for _ in range(2)]
    if far:
        plan += [(x, k > 0) for x in GAIN_FAR for k in range(GAIN_FAR_N)]
    edges = [GAIN_T0 + k * tref + base - x for k, (x, _) in enumerate(plan)]
    name = f"fit_gain_{code}_{int(round(vc * 1000))}"
    _, d = pool.run(name, blocks.pfd_top_deck(vdd, edges, tref, GAIN_TD16, code, vc), ())
    cyc = blocks.pfd_cycles(rtsim.wrdata(d / "pfd_top.txt", name, 4), vdd, tref, len(plan))
    if len(cyc) < len(plan):
        raise rtsim.SimError(f"{name}: {len(cyc)} of {len(plan)} cycles found")
    got = {}
    for (x, read), (_, o, q) in zip(plan, cyc):
        if read:
            if abs(o - x) > 10e-12:
                raise rtsim.SimError(f"{name}: offset {o*1e12:.1f} ps where {x*1e12:.0f} ps was set")
            got.setdefault(x, []).append((o, q))
    return [(float(np.mean([o for o, _ in got[x]])), float(np.mean([q for _, q in got[x]])))
            for x in sorted(got)]


def slope_ratio(x, q, dc):
    """The table's slope over -20..+20 ps over the mean DC current."""
    x, q = np.array(x), np.array(q)
    a, b = int(np.argmin(abs(x + 20e-12))), int(np.argmin(abs(x - 20e-12)))
    return float((q[b] - q[a]) / (x[b] - x[a])) / (sum(dc) / 2)


def run_gain(pool, corner, plan):
    """The charge runs of plan, a list of (code, vctrl, far): {"base", "vs", "runs": {(code, j): table},
    "far": (code, j)}, vs the vctrl points in rising order."""
    tref = 1 / FREF_MID
    base = gain_offset(pool, corner, tref)
    vs = sorted({v for _, v, _ in plan})
    jobs = [(c, vs.index(v), f) for c, v, f in plan]
    far = [(c, j) for c, j, f in jobs if f]
    if len(far) != 1:
        raise ValueError("run_gain: the plan must hold one run with the far offsets")
    out = pool.map(lambda cjf: gain_run(pool, corner, tref, base, cjf[0], vs[cjf[1]], cjf[2]), jobs)
    return dict(base=base, vs=vs, runs={(c, j): r for (c, j, _), r in zip(jobs, out)}, far=far[0])


def gain_plan(corner, parts, loop_code):
    """The charge runs a fit makes: both end codes at vdd/2 (the last with the far offsets) and GAIN_END_CODE
    at the window's ends; with parts=loop, the loop's code at vdd/2 alone."""
    vdd = corner.vdd
    if parts != "all":
        return [(loop_code, vdd / 2, True)]
    return ([(GAIN_CODES[0], vdd / 2, False), (GAIN_CODES[1], vdd / 2, True)]
            + [(GAIN_END_CODE, v, False) for v in (VWIN, vdd - VWIN)])


def gain_tables(g, pump):
    """The table of every code 0..NCODE-1 at the run's vctrl points from run_gain's runs. Near lock: at a point
    where two codes ran, linear in the code between them; where one ran, its table scaled by the DC current.
    Past the near offsets: the far run's charge beyond its own near end, scaled by the DC current on that
    side. pump(code, v) gives the DC (up, down) currents. Returns gain_x[code][j], gain_q[code][j]."""
    vs, runs = g["vs"], g["runs"]
    cfar, jm = g["far"]
    nn = len(GAIN_NEAR)

    def near_of(c, j):
        return sorted(r for r in runs[(c, j)] if abs(r[0]) < 0.2e-9)

    def near(code, j):
        cs = sorted(c for c, jj in runs if jj == j)
        if len(cs) == 1:
            c = cs[0]
            k = sum(pump(code, vs[j])) / sum(pump(c, vs[j]))
            return [(x, q * k) for x, q in near_of(c, j)]
        a, b = cs[0], cs[-1]
        w = (code - a) / (b - a)
        return [(xa + w * (xb - xa), qa + w * (qb - qa)) for (xa, qa), (xb, qb) in zip(near_of(a, j), near_of(b, j))]
    far_run = sorted(r for r in runs[(cfar, jm)] if abs(r[0]) >= 0.2e-9)
    far_near = near_of(cfar, jm)
    gx, gq = [], []
    for code in range(NCODE):
        gx.append([])
        gq.append([])
        for j, v in enumerate(vs):
            pts = near(code, j)
            if len(pts) != nn:
                raise rtsim.SimError(f"fit_gain: {len(pts)} near points at code {code}, {v:.3f} V")
            up = pump(code, v)[0] / pump(cfar, vs[jm])[0]
            dn = pump(code, v)[1] / pump(cfar, vs[jm])[1]
            for x, q in far_run:
                if x > 0:
                    pts.append((x, pts[nn - 1][1] + (q - far_near[-1][1]) * up))
                else:
                    pts.append((x, pts[0][1] + (q - far_near[0][1]) * dn))
            pts.sort()
            gx[-1].append([float(x) for x, _ in pts])
            gq[-1].append([float(q) for _, q in pts])
    return gx, gq


def run_latency(pool, corner, trim, fin, amp):
    vdd = corner.vdd
    t_rel = 4e-9
    body = blocks.divider_deck(vdd, trim, fin, amp, t_rel) + f"""
.options method=trap
.control
tran 2.5p {t_rel + 5e-9:.4e} 0 2.5p
meas tran tf when v(fb)={vdd/2} rise=1 from={t_rel:.4e} > /dev/null
let lat = tf - {t_rel:.4e}
{rtsim.put("fit_latency", "latency", "$&lat")}
.endc
"""
    _, d = pool.run("fit_latency", body, blocks.DIV_LEVELS)
    r = rtsim.scalars(d, "fit_latency", ("latency",))
    return r["latency"]


def run_startup(pool, corner, band, trim):
    vdd = corner.vdd
    t_en, tstop = 1e-9, 40e-9
    out = "fit_startup.txt"
    body = f"""
vdd vdd 0 dc {vdd}
ven en 0 pwl(0 0 {t_en:.4e} 0 {t_en + 50e-12:.4e} {vdd})
vtune vtune 0 dc {vdd/2}
{blocks.bitsrc('b', blocks.BAND, band, vdd)}
{blocks.bitsrc('t', blocks.TRIM, trim, vdd)}
{blocks.OSC_LOADS}
xd4 op on en d4p d4n vbn vdd 0 cml_div2
* The ILFD's differential mode sees only common-mode injection, so a perfectly balanced simulation
* never starts it: a charge of 0.03 fC across its tank at enable stands in for its noise (about
* sqrt(kT/C) on 100 fF).
ikick op on pulse(0 1u {t_en + 0.1e-9:.4e} 5p 5p 30p 1)
.options method=trap
.control
set wr_singlescale
tran 2.5p {tstop:.4e} 0 2.5p
wrdata {out} v(tp)-v(tn) v(op)-v(on)
.endc
"""
    _, d = pool.run("fit_startup", body, ("coils", "vco", "ilfd", "cml_div2"))
    w = rtsim.wrdata(d / out, "fit_startup", 3)
    t, vt, vi = w[:, 0], w[:, 1], w[:, 2]

    def rising(v):
        i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
        return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    tv, ti = rising(vt), rising(vi)
    if len(tv) < 40 or len(ti) < 20:
        raise rtsim.SimError("fit_startup: oscillator or ILFD did not start within the run")
    tv_period = np.median(np.diff(tv[-20:]))
    pi = np.diff(ti)
    good = np.abs(pi / (2 * tv_period) - 1) < 0.01
    bad = np.where(~good)[0]
    k = bad[-1] + 1 if len(bad) else 0
    if k >= len(pi) - 5:
        raise rtsim.SimError("fit_startup: the ILFD never settled to half the oscillator's frequency")
    return float(ti[k] - t_en)


# ---------------------------------------------------------------- the fit

def fit_corner(pool, corner, parts="all"):
    """Params of this corner from fresh block runs."""
    t0, c0 = time.time(), os.times()
    vdd = corner.vdd
    g = vgrid(vdd)
    notes = {}
    pts, vs = osc_points(vdd)
    res = {}
    if parts == "all":
        full = OSC_BANDS
        res["osc"] = blocks.osc_sweep(pool, corner, pts, group=(len(pts) + 1) // 2)
    else:
        # the loop's band alone over 0..vdd: the bit fit at vdd/2 first, then the band nearest
        # 32 x 242.1875 MHz over the grid (the other bands' tables then carry its varactor part)
        mid = [(b, round(vdd / 2, 4)) for b in BIT_BANDS]
        res["osc"] = blocks.osc_sweep(pool, corner, mid, group=(len(mid) + 1) // 2)
        _, _, s0 = fit_oscillator(res["osc"], vdd, full_bands=())
        band = min(range(32), key=lambda b: abs(1 / math.sqrt(s0[b]) - 32 * FREF_MID))
        more = [(band, v) for v in vs if (band, v) not in res["osc"]]
        res["osc"].update(blocks.osc_sweep(pool, corner, more, group=(len(more) + 1) // 2))
        full = (band,)
    # parts=loop: the loop's code alone, at vdd/2 alone (the loop bench locks near it), held over the window
    gplan = gain_plan(corner, parts, gain.rtl_pump_codes()[band] if parts != "all" else None)
    small = ["gain", "free", "cp", "hold", "lpf", "pfd"]

    def one(name):
        if name == "cp":
            return run_pump(pool, corner)
        if name == "hold":
            return run_hold(pool, corner)
        if name == "lpf":
            return run_filter(pool, corner)
        if name == "pfd":
            return run_pfd(pool, corner)
        if name == "gain":
            return run_gain(pool, corner, gplan)
        if name == "free":
            return run_ilfd_free(pool, corner, check=parts == "all")
    for name, r in zip(small, pool.map(one, small)):
        res[name] = r

    osc = res["osc"]
    fvco, resid, _ = fit_oscillator(osc, vdd, full_bands=full)
    amp = min(a for _, a in osc.values())
    fmid = [float(np.interp(vdd / 2, g, fvco[b])) for b in range(32)]
    step = float(np.mean([fmid[b] / fmid[b + 1] - 1 for b in range(31)]))
    notes["oscillator"] = (f"blocks.osc_sweep at {len(osc)} points: bands {list(BIT_BANDS)} at vdd/2 (bit-linear "
                           f"1/f^2), bands {list(full)} over 0..vdd; bit fit residuals "
                           + ", ".join(f"{b}: {r*100:+.3f}%" for b, r in resid.items()))
    notes["bank_step_pct"] = step * 100
    notes["tp_swing_min_v"] = amp

    vs, iu, idd = res["cp"]
    iup = [list(pchip(vs, iu[c], g)) for c in range(2 * NCODE)]
    idn = [list(pchip(vs, idd[c], g)) for c in range(2 * NCODE)]
    mid = len(vs) // 2
    notes["pump"] = f"DC, vbp from the hold state, codes {PUMP_RUN} run, the others linear between: " + ", ".join(
        f"code {c % NCODE}{' fast' if c >= NCODE else ''} up {iu[c][mid]*1e6:.1f} / down {idd[c][mid]*1e6:.1f} uA"
        for c in range(2 * NCODE)) + " at vdd/2"
    def dc_pump(code, v):
        return float(np.interp(v, g, iup[code])), float(np.interp(v, g, idn[code]))
    gx, gq = gain_tables(res["gain"], dc_pump)
    gr = res["gain"]
    notes["gain"] = (f"charge a settled cycle against fb - ref, the PFD fed as in the top; fb - refb "
                     f"{gr['base']*1e12:.1f} ps with ref unshifted; runs (code, vctrl) "
                     + ", ".join(f"({c}, {gr['vs'][j]:.3f} V)" for c, j in sorted(gr["runs"]))
                     + f", far offsets at code {gr['far'][0]} and {gr['vs'][gr['far'][1]]:.3f} V; "
                     "slope near lock / DC current: "
                     + ", ".join(f"code {c} {gr['vs'][j]:.3f} V {slope_ratio(gx[c][j], gq[c][j], dc_pump(c, gr['vs'][j])):.3f}"
                                 for c, j in sorted(gr["runs"]))
                     + ("" if parts == "all" else "; parts=loop: the loop's code alone, other codes scaled "
                        "by the DC current, vdd/2 alone held over vctrl"))
    leak, r_pre = res["hold"]
    r, c1, c2, r_fast = res["lpf"]
    t_reset, w = res["pfd"]
    notes["pfd"] = (f"reset pulse {w['w_reset'][0]*1e12:.1f} ps (code {PFD_CODES[0]}), {w['w_reset'][1]*1e12:.1f} ps "
                    f"(code {PFD_CODES[1]}); q_reset by code " + ", ".join(f"{q*1e15:.2f}" for q in w["q_reset"])
                    + f" fC (codes other than {PFD_CODES} linear)")
    free, free_diff, bias = res["free"]
    ilfd_free = [free[c] for c in range(16)]
    notes["ilfd_free"] = ("one deck, every code counted over the second half of an 8 ns run from the tank's "
                          "DC, real loads; against 12 ns runs of their own: " + (", ".join(
                              f"code {c} {x*100:+.3f} %" for c, x in free_diff.items()) or "not run (parts=loop)"))

    if parts == "all":
        codes = EDGE_CODES
    else:
        # the loop's code alone: the one whose twice free-running frequency is nearest 32 x 242.1875 MHz
        codes = (min(range(16), key=lambda c: abs(2 * ilfd_free[c] - 32 * FREF_MID)),)
    pull = pool.map(lambda c: (c, run_ilfd_pull(pool, corner, c, ilfd_free[c], amp, bias)), codes)
    frac_lo, frac_hi = [], []
    for c, pr in pull:
        lo, hi = adler_edges(pr)
        frac_lo.append(lo / (2 * ilfd_free[c]) - 1)
        frac_hi.append(hi / (2 * ilfd_free[c]) - 1)
    lock_lo = [2 * ilfd_free[c] * (1 + float(np.interp(c, codes, frac_lo))) for c in range(16)]
    lock_hi = [2 * ilfd_free[c] * (1 + float(np.interp(c, codes, frac_hi))) for c in range(16)]
    notes["ilfd"] = (f"injection {amp:.3f} V; edges from Adler's beat at codes {list(codes)}: "
                     + ", ".join(f"{c}: {a*100:+.2f}/{b*100:+.2f}%" for c, a, b in zip(codes, frac_lo, frac_hi))
                     + " of 2 f_free; others " + ("interpolated" if parts == "all" else
                                                  "at the same fractions (parts=loop)"))

    # latency: mid reference, nearest band, centred trim
    ftarget = 32 * FREF_MID
    trim = min(range(16), key=lambda c: abs((lock_lo[c] + lock_hi[c]) / 2 - ftarget))
    band = min(range(32), key=lambda b: abs(fmid[b] - ftarget))
    tail = ["latency"] + (["startup"] if parts == "all" else [])

    def two(name):
        if name == "latency":
            return run_latency(pool, corner, trim, ftarget, amp)
        return run_startup(pool, corner, band, trim)
    got = dict(zip(tail, pool.map(two, tail)))
    t_latency = got["latency"]
    t_startup = got.get("startup", 0.0)
    if parts != "all":
        leak = 0.0
    notes["latency"] = f"divider alone at {ftarget/1e9:.4f} GHz, trim {trim}, {amp:.3f} V"
    notes["startup"] = (f"band {band}, trim {trim}, all enables at once" if parts == "all" else "not run (parts=loop)")

    c1_ = os.times()
    notes["fit_cpu_s"] = round((c1_.children_user - c0.children_user) + (c1_.children_system - c0.children_system), 1)
    notes["fit_wall_s"] = round(time.time() - t0, 1)
    p = Params(corner=corner.name, vdd=vdd, vgrid=list(g), fvco=[list(map(float, f)) for f in fvco],
               iup=[list(map(float, x)) for x in iup[:NCODE]], idn=[list(map(float, x)) for x in idn[:NCODE]],
               iup_fast=[list(map(float, x)) for x in iup[NCODE:]], idn_fast=[list(map(float, x)) for x in idn[NCODE:]],
               r=r, c1=c1, c2=c2, r_fast=r_fast, ilfd_free=ilfd_free, lock_lo=lock_lo, lock_hi=lock_hi,
               t_reset=t_reset, t_latency=t_latency, t_startup=t_startup, leak=leak, r_pre=r_pre,
               q_reset=w["q_reset"],
               gain_v=[float(v) for v in res["gain"]["vs"]], gain_x=gx, gain_q=gq,
               notes=notes)
    # the rows run at the pump codes the controller sets at reset (its generated table), not at codes
    # chosen again from this fit (Radtank design review, T24)
    p.pump_code = gain.rtl_pump_codes()
    p.notes["pump_code_from"] = "rtl/seed_table.svh (SEED_PUMP_RESET), the controller's reset table"
    return p


def main(argv):
    import argparse
    import subprocess
    ap = argparse.ArgumentParser(description="Fit the Radtank loop model at one corner (by hand, not in CI).")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", required=True)
    ap.add_argument("--parts", default="all")
    ap.add_argument("--temp", type=float, help="a crossing: this temperature (C) at the corner's process, res and cap")
    ap.add_argument("--vdd", type=float, help="a crossing: this supply (V)")
    a = ap.parse_args(argv)
    name, at = a.corner, ""
    if a.temp is not None or a.vdd is not None:
        c = dict(rtsim.CORNERS[a.corner])
        c.update({k: v for k, v in (("temp", a.temp), ("vdd", a.vdd)) if v is not None})
        name = f"{a.corner}_{c['temp']:g}_{c['vdd']:g}"
        at = "".join(f" --{k} {v:g}" for k, v in (("temp", a.temp), ("vdd", a.vdd)) if v is not None)
        rtsim.CORNERS[name] = c
    corner = rtsim.Corner(name)
    pool = blocks.Pool(corner)
    p = fit_corner(pool, corner, a.parts)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=rtsim.ROOT).stdout.strip()
    dirty = [ln for ln in subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                         capture_output=True, text=True, cwd=rtsim.ROOT).stdout.splitlines()
             if not ln[3:].startswith(("tests/cases/params_", "tests/cases/crossings/params_"))]
             # the fits' own outputs don't count
    p.notes["made_by"] = (f"python3 -m benches.fit --corner {a.corner}{at} --out {a.out} (hand corner from build/ "
                          f"netlists, the drawn ilfd_core from build/layout/ilfd_core_pex.spice), at commit {commit}{' with uncommitted changes' if dirty else ''}")
    p.save(a.out)
    print(f"{a.out}: fit took {p.notes['fit_cpu_s']} CPU-s, {p.notes['fit_wall_s']} s wall")


if __name__ == "__main__":
    record.main(lambda: main(sys.argv[1:]), "model fit failed", (rtsim.SimError,), record=False)
