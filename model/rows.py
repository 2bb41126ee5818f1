# =====================================================================================================
# rows.py: the model's rows from a corner's parameters: peaking, bandwidth, spur, relock
# =====================================================================================================
import math
import sys

import numpy as np

from model import gain, loop

N           = loop.N
FREFS       = (237.5e6, 242.1875e6, 246.875e6)
VWIN        = 0.30
STANDBY     = 100e-6
LEAK_RELOCK = 5e-9          # the architecture's hold bound, once relock's constant droop (either sign); now
                            # only scripts.relock_plot's figure uses it: relock() takes the measured droop
# Relock's droop is the hold bench's own (benches/hold.sp, run afresh by the model bench at its corner):
# vctrl's change over 100 us of standby at the deck's three lock points, interpolated at relock's lock
# point and doubled (DROOP_MARGIN), sign kept. The factor covers the deck's rate against a free 100 us
# run (within 0.4 nA, 1 mV at ss, 125 C: the window comparators' tail nodes still drift) and the
# mismatch that the deck does not sample; the crossings of process and temperature are not in it (ff at
# 125 C droops 36 mV at 0.30 V; Radtank design notes, "Standby hold").
DROOP_MARGIN = 2.0
WIN_RAIL    = 0.35          # the window comparators' thresholds, 0.35 V and vdd - 0.35 V (vwin)
# The wake phase swept at each corner, 100 ps apart: the calibrated release's bound (Radtank design
# review, T5: the wake code chosen per part by the wake calibration) is held to the row wake_phase's
# 300 ps either way at every corner, so the sweep is that row's limit; the row wake_in_sweep fails when
# the loop bench's bound (wake_err_lo_ps to wake_err_hi_ps) leaves it.
WAKE_SWEEP  = {"tt": (-300e-12, 300e-12), "ss": (-300e-12, 300e-12), "ff": (-300e-12, 300e-12)}
RELOCK_TOL  = 10e-12
RELOCK_RUN  = 2.0e-6        # the settling run after wake; a phase that has not settled within it counts
                            # as RELOCK_RUN, twice the relock row's 1 us


def loop_figures(p, fast=False):
    """Peaking (dB), the open loop's unity-gain frequency fc (Hz, which the bandwidth rows judge), and the
    closed loop's -3 dB frequency (Hz) and peaking (dB) from reference phase to output phase with the PFD's
    sampling delay at the middle reference (Radtank design review, T39), of every band over the window,
    with its pump code and the Icp that gain.icp gives (the gain in lock where the fit has a charge table:
    gain.icp_source); with fast, in the fast relock setting (the pump's extra segment and R || RF)."""
    rows = []
    r = p.filter_r(fast)
    for b in range(32):
        code = p.pump_code[b]
        for v in gain.window(p):
            icp = gain.icp(p, code, v, fast)
            kv = p.kvco(b, v)
            pk, fc = gain.peaking_and_fc(p, icp, kv, r)
            rows.append((b, code, float(v), icp, kv, pk, fc) + gain.closed_loop(p, icp, kv, FREFS[1], r))
    return rows


def lock_points(p):
    """(band, fref, vctrl) for each band that locks inside the window at each reference."""
    out = []
    vs = np.array(p.vgrid)
    for fref in FREFS:
        ft = N * fref
        for b in range(32):
            f = np.array(p.fvco[b])
            if not (min(f) <= ft <= max(f)):
                continue
            order = np.argsort(f)
            v = float(np.interp(ft, f[order], vs[order]))
            if VWIN <= v <= p.vdd - VWIN:
                out.append((b, fref, v))
    return out


def trim_for(p, fvco):
    """The trim code whose lock range is centred nearest fvco (as calibration's centred run)."""
    return min(range(16), key=lambda c: abs((p.lock_lo[c] + p.lock_hi[c]) / 2 - fvco))


def spur(p, band, fref, v):
    """Reference spur (dBc) in lock at vctrl v, and the static offset phi (s, fb - ref)."""
    code = p.pump_code[band]
    iu, idn = p.pump(code, v)
    tr, T, leak = p.t_reset, 1 / fref, p.leak
    if p.gain_q is not None:
        # the offset at which a cycle's charge (the fit's table) cancels the leakage's; the pulses carry the
        # DC currents and the rest of the table's charge comes at the reset pulse's end
        phi = p.offset_for(code, v, -leak * T)
        q = p.charge(code, phi, v) - (iu * (max(phi, 0.0) + tr) - idn * (max(-phi, 0.0) + tr))
    else:
        q = p.q_reset[code]
        phi = (idn * tr - q - leak * T) / iu - tr
        if phi < 0:
            phi = -((iu * tr + q + leak * T) / idn - tr)
    if phi >= 0:
        up_on, dn_on, t_end = (0.0, phi + tr), (phi, phi + tr), phi + tr
    else:
        up_on, dn_on, t_end = (-phi, -phi + tr), (0.0, -phi + tr), -phi + tr
    w = 2 * math.pi * fref

    def c1(t0, t1):
        return (np.exp(-1j * w * t1) - np.exp(-1j * w * t0)) / (-1j * w) / T
    i1 = 2 * abs(iu * c1(*up_on) - idn * c1(*dn_on) + q * np.exp(-1j * w * t_end) / T)
    v1 = i1 * abs(gain.z_filter(p, 1j * w))
    kv = p.kvco(band, v)
    return 20 * math.log10(max(kv * v1 / (2 * fref), 1e-30)), phi


WAKE_MARGIN = 1.25           # the seed generator's wake wait: 1.25 x the slow corner's start-up,
FCLK_MAX    = 246.875e6 / 2  # in cycles of the fastest clk (scripts.seeds)


def restart_time(p, p_slow):
    """Wake to the first fb edge, at the slowest clk (237.5 MHz / 2)."""
    tclk = 2 / FREFS[0]
    wake = max(1, math.ceil(WAKE_MARGIN * p_slow.t_startup * FCLK_MAX))
    # the release: div_rstb sampled on the next ref edge, the first fb edge one ref period on
    return (wake + 3) * tclk + tclk


def wake_phases(corner):
    if corner not in WAKE_SWEEP:
        raise ValueError(f"no wake-phase sweep for corner {corner!r}")
    lo, hi = WAKE_SWEEP[corner]
    return np.arange(lo, hi + 1e-15, 100e-12)


def droop_100us(droop, v):
    """vctrl's change over STANDBY at vctrl v from the hold deck's table [(vlock, dv over 100 us, i)]:
    linear between its lock points, held past its ends."""
    pts = sorted((a, d) for a, d, _ in droop)
    return float(np.interp(v, [a for a, _ in pts], [d for _, d in pts])) * STANDBY / 100e-6


def relock_sweep(p, b, fref, trim, v0, tag, rows, unsettled, fast_clk=0, fast_hold=0):
    """Settle from v0 at every wake phase of the corner; the worst settle time (s)."""
    worst = 0.0
    for phi in wake_phases(p.corner):
        t, err, vc, (vlo, vhi) = loop.settle(p, b, trim, p.pump_code[b], fref, float(phi), v0, RELOCK_RUN,
                                             extremes=True, fast_clk=fast_clk, fast_hold_clk=fast_hold)
        final = float(np.mean(err[-20:]))
        off = np.nonzero(np.abs(err - final) > RELOCK_TOL)[0]
        # settled at the edge after the last one off by more than RELOCK_TOL; when that edge is
        # among the last 20 (those that set the final value) or past the run's last edge, the
        # phase has not settled within the run (checked before t is indexed: the last edge may
        # be the last one off)
        settled = not len(off) or off[-1] + 1 < len(t) - 20
        if not len(off):
            ts = 0.0
        elif settled:
            ts = float(t[off[-1] + 1])
        else:
            ts = RELOCK_RUN
            unsettled.append((tag, float(phi)))
        rows.append((tag, v0, float(phi), ts, vlo, vhi, settled))
        worst = max(worst, ts)
    return worst


def relock(p, p_slow, droop, fast_clk=None):
    """Relock after STANDBY at the lock point of least loop gain, vctrl drooped by the hold deck's
    measured droop there (times DROOP_MARGIN); and, as information, from either window threshold. The
    fast relock setting runs for fast_clk clk from the pump's enable: by default the controller's reset
    FASTLEN (FAST_LEN_RESET of the generated seed table); 0 turns it off."""
    if fast_clk is None:
        fast_clk = gain.rtl_reset("FAST_LEN_RESET")
    fast_hold = gain.rtl_reset("FAST_HOLD")
    pts = lock_points(p)
    if not pts:
        raise ValueError("no band locks inside the window at any reference")

    def g(pt):
        b, fref, v = pt
        return gain.icp(p, p.pump_code[b], v) * p.kvco(b, v)
    b, fref, v = min(pts, key=g)
    trim = trim_for(p, p.f(b, v))
    dv = DROOP_MARGIN * droop_100us(droop, v)
    rows, unsettled, rail_rows, rail_unsettled = [], [], [], []
    worst = relock_sweep(p, b, fref, trim, v + dv, "droop", rows, unsettled, fast_clk, fast_hold)
    rail = {}
    for tag, vr in (("rail_lo", WIN_RAIL), ("rail_hi", p.vdd - WIN_RAIL)):
        rail[tag] = relock_sweep(p, b, fref, trim, vr, tag, rail_rows, rail_unsettled, fast_clk, fast_hold)
    for what, un, n in (("relock", unsettled, len(rows)), ("relock from a rail", rail_unsettled, len(rail_rows))):
        if un:
            print(f"model bench: {what} not settled within {RELOCK_RUN*1e6:g} us at band {b}, "
                  f"{fref/1e6:.4f} MHz for {len(un)} of {n} wake cases (start, phase ps): "
                  + ", ".join(f"{s} {ph*1e12:.0f}" for s, ph in un)
                  + f"; each counts as the whole run, {RELOCK_RUN*1e6:g} us", file=sys.stderr)
    rs = restart_time(p, p_slow)
    return rs + worst, dict(band=b, fref=fref, vctrl=v, dv=dv, rows=rows, rail_rows=rail_rows, restart=rs,
                            settle=worst, unsettled=unsettled, rail={k: rs + x for k, x in rail.items()},
                            fast_clk=fast_clk)
