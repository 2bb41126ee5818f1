# =====================================================================================================
# noise.py: jitter estimate: phase noise by source
# =====================================================================================================
import math

import numpy as np

from model import gain
from model.loop import N

KNOT       = 4e-9
SKIP       = 4              # cycles after a kick left out of the fit (benches.noise SPACE is 9): 7
                            # of 12 before; at 9 and 10 a space, 4 gave the least scatter of 4 to 8
HARM       = 2
F_LO, F_HI = 1e4, 1e8
FGRID      = np.logspace(4, 8, 161)


# ---------------------------------------------------------------- impulse sensitivity function

def isf_steps(t_cross, kicks, q, t_start=1.5e-9):
    """Phase step (rad/C) and phase of each kick, the period, and the rms of the fit's residuals (s)."""
    tc = np.asarray(t_cross)
    kt = np.array([k[2] for k in kicks])
    T0 = float(np.median(np.diff(tc)))
    n = np.round((tc - tc[0]) / T0)
    use = tc > t_start
    for k in kt:
        use &= ~((tc > k) & (tc < k + SKIP * T0))
    x = (tc - t_start) / 1e-8
    knots = np.arange(KNOT, tc[-1] - t_start, KNOT) / 1e-8
    cols = [np.ones_like(x), n, x ** 2, x ** 3] + [np.clip(x - kn, 0, None) ** 3 for kn in knots]
    cols += [(tc > k).astype(float) for k in kt]
    A = np.array(cols).T[use]
    sol, *_ = np.linalg.lstsq(A, tc[use], rcond=None)
    resid = tc[use] - A @ sol
    T = float(sol[1])
    steps = sol[-len(kt):]
    rows = []
    for (node, sign, t), st in zip(kicks, steps):
        tb = tc[tc < t][-1]
        theta = ((t + 1.5e-12 - tb) / T) % 1.0             # the pulse's charge centre
        rows.append((node, sign, theta, -2 * math.pi * st / T / (sign * q)))
    return rows, T, float(resid.std())


def fourier(theta, c):
    out = c[0] * np.ones_like(np.asarray(theta, float))
    for k in range(1, (len(c) - 1) // 2 + 1):
        out = out + c[2 * k - 1] * np.cos(2 * math.pi * k * theta) + c[2 * k] * np.sin(2 * math.pi * k * theta)
    return out


def fit_isf(rows):
    """h_p(theta) as Fourier coefficients [c0, a1, b1, ...], and the checks of the fit."""
    th = np.array([(r[2] + (0.5 if r[0] == "tn" else 0.0)) % 1.0 for r in rows])
    h = np.array([r[3] for r in rows])
    M = np.array([np.ones_like(th)] + [f(2 * math.pi * k * th) for k in range(1, HARM + 1)
                                       for f in (np.cos, np.sin)]).T
    c, *_ = np.linalg.lstsq(M, h, rcond=None)
    e = h - M @ c
    neg = np.array([r[1] < 0 for r in rows])
    tn = np.array([r[0] == "tn" for r in rows])
    se = float(e.std() * math.sqrt(len(c) / len(h)))
    return c, dict(scatter=float(e.std()), coef_se=se, neg_offset=float(e[neg].mean()) if neg.any() else 0.0,
                   tn_offset=float(e[tn].mean()) if tn.any() else 0.0)


def isf_figures(c):
    """rms and mean of h_p over the cycle (rad/C)."""
    rms = math.sqrt(c[0] ** 2 + float(np.sum(np.asarray(c[1:]) ** 2)) / 2)
    return rms, float(c[0])


# ---------------------------------------------------------------- oscillator phase noise

def vco_phase_noise(core, c, theta, f):
    """Free-running S_phi(f) (rad^2/Hz, single-sided): white and flicker parts, white by device."""
    f = np.asarray(f, float)
    white = float(np.mean(core["white"]))
    hp = fourier(theta, c)
    hn = fourier((np.asarray(theta) + 0.5) % 1.0, c)
    ff = core["fl_freqs"]
    fl = np.zeros(len(ff))
    devs = {}
    for dev in core["flicker"][0]:
        acc = np.zeros(len(ff))
        for k in range(len(theta)):
            g = core["flicker"][k].get(dev)
            if g is None:
                continue
            a, b, s = g["p"], g["n"], g["s"]
            sign = np.where(np.abs(s - (a + b)) <= np.abs(s - np.abs(a - b)), 1.0, -1.0)
            acc = acc + hp[k] * a + hn[k] * sign * b
        d = (acc / len(theta)) ** 2
        devs[dev] = d
        fl = fl + d
    # flicker as a power law between its two frequencies
    slope = math.log(fl[1] / fl[0]) / math.log(ff[1] / ff[0]) if fl[0] > 0 and fl[1] > 0 else -1.0
    s_fl = fl[0] * (f / ff[0]) ** slope
    w = 2 * math.pi * f
    split = {}
    for k in range(len(theta)):
        for dev, x in core["white_dev"][k].items():
            split[dev] = split.get(dev, 0.0) + float(x) ** 2 / len(theta)
    return dict(white=white / w ** 2, flicker=s_fl / w ** 2, slope=slope, white_rate=white,
                white_split=split, flicker_split={k: float(v[0]) for k, v in devs.items()})


# ---------------------------------------------------------------- loop shaping

def shape(p, band, vctrl, fref, f, sources):
    """Each source's S_phi at the output (rad^2/Hz) over f through the fitted loop."""
    icp = gain.icp(p, p.pump_code[band], vctrl)
    kv = p.kvco(band, vctrl)
    G = gain.open_loop(p, icp, kv, f)
    H2 = np.abs(G / (1 + G)) ** 2
    E2 = np.abs(1 / (1 + G)) ** 2
    fvco = N * fref
    d = p.t_reset * fref
    out = {}
    out["oscillator"] = sources["vco"] * E2
    s_cp = d * sources["cp_on"] + (1 - d) * sources["cp_off"]
    out["pump"] = s_cp * (2 * math.pi / icp) ** 2 * N ** 2 * H2
    out["filter resistor"] = sources["lpf"] * (kv / f) ** 2 * E2
    out["reference buffer"] = 2 * (2 * math.pi * fvco * sources["ref_sigma"]) ** 2 / fref * H2
    out["divider chain"] = 2 * (2 * math.pi * fvco * sources["div_sigma"]) ** 2 / fref * H2
    out["total"] = sum(v for v in out.values())
    return out, dict(icp=icp, kvco=kv, duty=d, fvco=fvco)


def jitter(s_phi, f, fvco, lo=F_LO, hi=F_HI):
    """rms jitter (s) from S_phi over lo..hi (trapezoids in log f)."""
    sel = (f >= lo * (1 - 1e-9)) & (f <= hi * (1 + 1e-9))
    x, y = f[sel], s_phi[sel]
    return math.sqrt(float(np.trapezoid(y * x, np.log(x)))) / (2 * math.pi * fvco)


def interp_log(fx, sx, f):
    """A density given at fx, at f (straight in log-log)."""
    return np.exp(np.interp(np.log(f), np.log(fx), np.log(np.maximum(sx, 1e-300))))


def write_table(path, f, shaped, free_vco, header):
    """The table the plot reads: L(f) of each shaped source, the total and the free oscillator."""
    names = [k for k in shaped if k != "total"] + ["total"]
    with open(path, "w") as fh:
        fh.write("".join(f"# {ln}\n" for ln in header))
        fh.write("# f_hz " + " ".join(n.replace(" ", "_") for n in names) + " free_running_oscillator\n")
        for i, x in enumerate(f):
            vals = [shaped[n][i] for n in names] + [free_vco[i]]
            fh.write(f"{x:.5e} " + " ".join(f"{10 * math.log10(max(v / 2, 1e-300)):.2f}" for v in vals) + "\n")
