# =====================================================================================================
# phase.py: loop run phase error from ngspice's raw file
# =====================================================================================================
from pathlib import Path

import numpy as np
from spicelib import RawRead


def read_raw(path):
    """Vectors of an ngspice raw file, by name (v(x) as x), read by spicelib's RawRead. A file that is
    missing or can't be read, one without a time vector, or a vector with a value that is not finite
    raises ValueError naming the file (and so the run that wrote it)."""
    if not Path(path).exists():
        raise ValueError(f"{path}: the run wrote no raw file")
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        out = {}
        for name in raw.get_trace_names():
            key = name.lower()
            if key.startswith("v(") and key.endswith(")"):
                key = key[2:-1]
            out[key] = np.asarray(raw.get_trace(name).get_wave(), dtype=float)
    except Exception as e:          # spicelib raises its own and the struct module's errors
        raise ValueError(f"{path}: the raw file can't be read ({type(e).__name__}: {e})") from None
    if "time" not in out or len(out["time"]) < 2:
        raise ValueError(f"{path}: no time vector")
    bad = [k for k, v in out.items() if len(v) != len(out["time"]) or not np.all(np.isfinite(v))]
    if bad:
        raise ValueError(f"{path}: vector {', '.join(bad)} is short or holds a value that is not finite")
    return out


def rising(t, v, level):
    """Times where v rises through level, by linear interpolation."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(t, ref, fb, level, after=0.0):
    """(times, errors) of each fb rising edge after `after` against the nearest reference edge."""
    tr = rising(t, ref, level)
    tf = rising(t, fb, level)
    tf = tf[tf > after]
    if len(tr) < 2 or len(tf) < 1:
        raise ValueError("too few edges to measure a phase error")
    k = np.searchsorted(tr, tf)
    k = np.clip(k, 1, len(tr) - 1)
    near = np.where(np.abs(tf - tr[k - 1]) < np.abs(tf - tr[k]), tr[k - 1], tr[k])
    return tf, tf - near


TAIL_FROM = 0.4                        # the tail fit takes the run's edges from 40 % of its length on
TAU_GRID  = np.geomspace(5e-9, 5e-6, 241)  # the slow pole's time constant, searched on this grid
RESID_MAX = 5e-12                      # a fit whose rms residual exceeds this does not describe the tail


def tail_fit(tf, err):
    """The tail's slow pole (Radtank design review, T11): err(t) = A + B exp(-(t - ta)/tau) fitted by
    least squares over the edges from TAIL_FROM of the run on, tau on TAU_GRID. Returns the final value
    A (the extrapolated offset), the slow mode left at the run's last edge B exp(-(t_end - ta)/tau),
    tau, and the rms residual."""
    t = np.asarray(tf, float) - tf[0]
    e = np.asarray(err, float)
    s = t >= TAIL_FROM * t[-1]
    ts, es = t[s], e[s]
    if len(ts) < 8:
        raise ValueError(f"only {len(ts)} edges in the tail to fit")
    ta = ts[0]
    best = None
    for tau in TAU_GRID:
        m = np.column_stack([np.ones_like(ts), np.exp(-(ts - ta) / tau)])
        coef, *_ = np.linalg.lstsq(m, es, rcond=None)
        r = float(np.sqrt(np.mean((m @ coef - es) ** 2)))
        if best is None or r < best[0]:
            best = (r, tau, coef)
    r, tau, (a, b) = best
    return float(a), float(b * np.exp(-(ts[-1] - ta) / tau)), float(tau), r


def figures(tf, err, last=20, band=10e-12, prefix="lock"):
    """Wander (peak to peak over the last `last` edges), the final offset and the settle time, judged by
    the fitted tail (T11): the offset is the tail's extrapolated final value; the run has converged
    (PREFIX_converged = 1) when the slow mode left at its last edge lies within `band` and the fit
    describes the tail (rms residual within RESID_MAX), else 0, which fails the project's rows; the
    settle time is the last edge off the final value by more than `band`."""
    if len(err) < last + 2:
        raise ValueError(f"only {len(err)} fb edges; need more than {last}")
    tail = err[-last:]
    final, left, tau, resid = tail_fit(tf, err)
    out = {
        f"{prefix}_wander_ps": float(tail.max() - tail.min()) * 1e12,
        f"{prefix}_offset_ps": final * 1e12,
        f"{prefix}_mean_last_ps": float(tail.mean()) * 1e12,
        f"{prefix}_tail_left_ps": left * 1e12,
        f"{prefix}_tail_tau_ns": tau * 1e9,
        f"{prefix}_tail_resid_ps": resid * 1e12,
        f"{prefix}_converged": int(abs(left) <= band and resid <= RESID_MAX),
        "phi0_ps": float(err[0]) * 1e12,
    }
    outside = np.nonzero(np.abs(err - final) > band)[0]
    out["settle_ns"] = float(tf[outside[-1]] - tf[0]) * 1e9 if len(outside) else 0.0
    return out
