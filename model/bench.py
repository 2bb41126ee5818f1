# =====================================================================================================
# bench.py: model bench: fit, then the model's rows
# =====================================================================================================
import math
import sys

import numpy as np

from model import fit, gain, loop

N           = loop.N
FREFS       = (237.5e6, 242.1875e6, 246.875e6)
VWIN        = 0.30
STANDBY     = 100e-6
LEAK_RELOCK = 5e-9          # the architecture's hold bound, once relock's constant droop (either sign); now
                            # only model.plots' relock figure uses it: relock() takes the measured droop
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


def z_filter(p, s):
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * cs))


def open_loop(p, icp, kvco, f):
    s = 2j * math.pi * np.asarray(f)
    return icp * kvco * z_filter(p, s) / (N * s)


FGRID = np.logspace(4, 9, 1500)


def peaking_and_fc(p, icp, kvco):
    g = open_loop(p, icp, kvco, FGRID)
    h = np.abs(g / (1 + g))
    k = int(np.argmax(h))
    lo, hi = FGRID[max(k - 1, 0)], FGRID[min(k + 1, len(FGRID) - 1)]
    ff = np.linspace(lo, hi, 200)
    gg = open_loop(p, icp, kvco, ff)
    pk = 20 * math.log10(float(np.max(np.abs(gg / (1 + gg)))))
    mag = np.abs(g)
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:                  # |G| >= 1 to the grid's top: fc at or above 1 GHz
        return pk, float(FGRID[-1])
    j = int(below[0])
    if j == 0:                           # |G| < 1 from the grid's bottom: fc below 10 kHz
        return pk, float(FGRID[0])
    fc = float(np.exp(np.interp(0.0, [math.log(mag[j]), math.log(mag[j - 1])],
                                [math.log(FGRID[j]), math.log(FGRID[j - 1])])))
    return pk, fc


def loop_figures(p):
    """Peaking (dB) and unity-gain frequency (Hz) of every band over the window, with its pump code."""
    rows = []
    for b in range(32):
        code = p.pump_code[b]
        for v in gain.window(p):
            icp = gain.icp(p, code, v)
            kv = p.kvco(b, v)
            pk, fc = peaking_and_fc(p, icp, kv)
            rows.append((b, code, float(v), icp, kv, pk, fc))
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
    tr, T, q, leak = p.t_reset, 1 / fref, p.q_reset[code], p.leak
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
    v1 = i1 * abs(z_filter(p, 1j * w))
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


def relock_sweep(p, b, fref, trim, v0, tag, rows, unsettled):
    """Settle from v0 at every wake phase of the corner; the worst settle time (s)."""
    worst = 0.0
    for phi in wake_phases(p.corner):
        t, err, vc, (vlo, vhi) = loop.settle(p, b, trim, p.pump_code[b], fref, float(phi), v0, RELOCK_RUN,
                                             extremes=True)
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


def relock(p, p_slow, droop):
    """Relock after STANDBY at the lock point of least loop gain, vctrl drooped by the hold deck's
    measured droop there (times DROOP_MARGIN); and, as information, from either window threshold."""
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
    worst = relock_sweep(p, b, fref, trim, v + dv, "droop", rows, unsettled)
    rail = {}
    for tag, vr in (("rail_lo", WIN_RAIL), ("rail_hi", p.vdd - WIN_RAIL)):
        rail[tag] = relock_sweep(p, b, fref, trim, vr, tag, rail_rows, rail_unsettled)
    for what, un, n in (("relock", unsettled, len(rows)), ("relock from a rail", rail_unsettled, len(rail_rows))):
        if un:
            print(f"model bench: {what} not settled within {RELOCK_RUN*1e6:g} us at band {b}, "
                  f"{fref/1e6:.4f} MHz for {len(un)} of {n} wake cases (start, phase ps): "
                  + ", ".join(f"{s} {ph*1e12:.0f}" for s, ph in un)
                  + f"; each counts as the whole run, {RELOCK_RUN*1e6:g} us", file=sys.stderr)
    rs = restart_time(p, p_slow)
    return rs + worst, dict(band=b, fref=fref, vctrl=v, dv=dv, rows=rows, rail_rows=rail_rows, restart=rs,
                            settle=worst, unsettled=unsettled, rail={k: rs + x for k, x in rail.items()})


def main(corner, pool, params=None):
    """Fit at the corner (unless params are given), print the model's figures; returns (figures, params)."""
    p = params or fit.fit_corner(pool, corner, "all")
    rows = loop_figures(p)
    figs = {}
    figs["peaking_db"] = max(r[5] for r in rows)
    figs["bandwidth_mhz_min"] = min(r[6] for r in rows) / 1e6
    figs["bandwidth_mhz_max"] = max(r[6] for r in rows) / 1e6
    ends = [r for r in rows if r[6] in (FGRID[0], FGRID[-1])]
    if ends:
        print(f"model bench: |G| does not cross 1 within {FGRID[0]:.0e} .. {FGRID[-1]:.0e} Hz at {len(ends)} "
              f"(band, vctrl) points, first band {ends[0][0]} at {ends[0][2]:.3f} V; their unity-gain "
              "frequency reads as the grid's end", file=sys.stderr)
    gt = gain.gain_table(p)
    figs["loop_gain_min"] = min(a for a, _ in gt)
    figs["loop_gain_max"] = max(b for _, b in gt)
    slow = gain.committed_params().get("ss", p) if p.corner != "ss" else p
    from benches import hold                 # the hold deck, run afresh at this corner
    droop = hold.droop(pool, corner)
    figs["relock_us"], rl = relock(p, slow, droop)
    figs["relock_us"] *= 1e6
    figs["relock_restart_us"] = rl["restart"] * 1e6
    figs["relock_settle_us"] = rl["settle"] * 1e6
    figs["relock_droop_mv"] = rl["dv"] * 1e3
    figs["relock_rail_us"] = max(rl["rail"].values()) * 1e6
    figs["relock_rail_lo_us"] = rl["rail"]["rail_lo"] * 1e6
    figs["relock_rail_hi_us"] = rl["rail"]["rail_hi"] * 1e6
    sp = [spur(p, b, fref, v) for b, fref, v in lock_points(p)]
    figs["spur_dbc"] = max(s for s, _ in sp)
    figs["offset_ps_min"] = min(ph for _, ph in sp) * 1e12
    figs["offset_ps_max"] = max(ph for _, ph in sp) * 1e12
    vmins = [r[4] for r in rl["rows"]]
    vmaxs = [r[5] for r in rl["rows"]]
    figs["relock_vctrl_min_v"] = min(vmins)
    figs["relock_vctrl_max_v"] = max(vmaxs)
    if p.corner == "tt":
        figs.update(jitter_estimate(corner, pool, p))
    try:
        from benches import logic            # the logic helper's bench, when it is in the tree
        coldstart = logic.coldstart
    except (ImportError, AttributeError) as e:
        coldstart = None
        print(f"model bench: coldstart_us not printed (benches.logic.coldstart is not in this tree: {e})",
              file=sys.stderr)
    if coldstart is not None:                # from here a failure is the bench's failure
        cs = coldstart(p)                    # {"coldstart_us": worst, "cases": [...]}
        figs["coldstart_us"] = float(cs["coldstart_us"])
        cases = cs["cases"]
        with open(corner.dir / "coldstart_cases.txt", "w") as fh:
            for c in cases:
                fh.write(f"{c['name']} {c.get('time_us', float('nan')):.3f} {'ok' if c.get('ok') else 'FAILED'}"
                         f" {'; '.join(c.get('failures', []))}\n")
    out = corner.dir / "model_tables.txt"
    with open(out, "w") as fh:
        fh.write(f"# corner {p.corner}: band code vctrl icp_ua kvco_mhz_v peaking_db fc_mhz\n")
        for r in rows:
            fh.write(f"{r[0]:3d} {r[1]} {r[2]:.3f} {r[3]*1e6:7.1f} {r[4]/1e6:7.1f} {r[5]:6.3f} {r[6]/1e6:6.3f}\n")
        fh.write(f"# hold deck: vlock V, droop over 100 us mV, droop nA: "
                 + "; ".join(f"{a:.3f} {d*1e3:+.3f} {i*1e9:+.3f}" for a, d, i in droop) + "\n")
        fh.write(f"# relock at band {rl['band']}, fref {rl['fref']/1e6:.4f} MHz, vctrl {rl['vctrl']:.4f} V, droop "
                 f"{rl['dv']*1e3:+.3f} mV (x{DROOP_MARGIN:g} the hold deck's): start, vctrl0, wake phase ps, "
                 "settle us, vctrl min, max"
                 + (f" (settle {RELOCK_RUN*1e6:g} us: not settled within the run)"
                    if rl["unsettled"] or any(not r[-1] for r in rl["rail_rows"]) else "")
                 + "\n")
        for tag, v0, ph, ts, a, b, ok in rl["rows"] + rl["rail_rows"]:
            fh.write(f"{tag} {v0:.4f} {ph*1e12:7.1f} {ts*1e6:8.4f} {a:.4f} {b:.4f}{'' if ok else ' not settled'}\n")
    for k, v in figs.items():
        print(f"{k} = {v:.5g}")
    sys.stdout.flush()
    return figs, p


def jitter_estimate(corner, pool, p, fref=242.1875e6):
    """The jitter estimate at the lock point of the mid reference (model.noise); its figures."""
    import os
    from benches import loop as bloop, noise as bn
    from model import noise as mn
    c0 = os.times()
    ps = bloop.presets(p, fref)
    band, v, trim = ps["band"], ps["vctrl0"], ps["trim"]
    # the kicks' transient and the divider chain's edge runs side by side (the chain is injected at
    # the fit's least oscillator swing, as the fit's latency run)
    r, div = pool.map(lambda j: j(), [
        lambda: bn.isf_run(pool, corner, band, v, trim, p.f(band, v)),
        lambda: bn.div_edge_run(pool, corner, trim, p.f(band, v), float(p.notes["tp_swing_min_v"]))])
    div_sigma = math.sqrt(sum(d["sigma"] ** 2 for _, d in div))
    rows, T, resid = mn.isf_steps(r["t_cross"], r["kicks"], bn.KICK_Q)
    cf, chk = mn.fit_isf(rows)
    ph = r["cycle"][0]
    hp, hn = mn.fourier(ph, cf), mn.fourier((ph + 0.5) % 1.0, cf)
    jobs = [lambda: bn.core_noise_run(pool, corner, band, v, trim, 1 / T, r["cycle"], hp, hn),
            lambda: (bn.cp_noise_run(pool, corner, p.pump_code[band], v), bn.lpf_noise_run(pool, corner),
                     bn.refbuf_edge_run(pool, corner))]
    core, (cp, lpf, (ref_sigma, ref_r)) = pool.map(lambda j: j(), jobs)
    f = mn.FGRID
    vco = mn.vco_phase_noise(core, cf, ph, f)
    src = dict(vco=vco["white"] + vco["flicker"], cp_on=mn.interp_log(*cp["on"], f),
               cp_off=mn.interp_log(*cp["off"], f), lpf=mn.interp_log(*lpf, f), ref_sigma=ref_sigma,
               div_sigma=div_sigma)
    shaped, lp = mn.shape(p, band, v, fref, f, src)
    fvco = lp["fvco"]
    figs = {"jitter_ps": mn.jitter(shaped["total"], f, fvco) * 1e12}
    for name, key in (("oscillator", "vco"), ("pump", "pump"), ("filter resistor", "resistor"),
                      ("reference buffer", "refbuf"), ("divider chain", "div")):
        figs[f"jitter_est_{key}_ps"] = mn.jitter(shaped[name], f, fvco) * 1e12
    rms, dc = mn.isf_figures(cf)
    L1m = 10 * math.log10(float(mn.interp_log(f, src["vco"], np.array([1e6]))[0]) / 2)
    figs["vco_free_l1mhz_dbc"] = L1m
    figs["isf_h_rms_rad_per_pc"] = rms * 1e-12
    figs["isf_h_dc_rad_per_pc"] = dc * 1e-12
    c1 = os.times()
    cpu = (c1.children_user - c0.children_user) + (c1.children_system - c0.children_system)
    header = [f"Radtank phase noise by source at {corner.name}, an ESTIMATE (model.noise): band {band}, "
              f"vctrl {v:.4f} V, trim {trim}, fvco {fvco/1e9:.4f} GHz, fref {fref/1e6:.4f} MHz, "
              f"Icp {lp['icp']*1e6:.1f} uA, Kvco {lp['kvco']/1e6:.1f} MHz/V, pump duty {lp['duty']:.4f}",
              f"ISF: h_p Fourier c0 a1 b1 a2 b2 = " + " ".join(f"{x*1e-12:.4f}" for x in cf) + " rad/pC; kick "
              f"scatter {chk['scatter']*1e-12:.3f}, coefficient s.e. {chk['coef_se']*1e-12:.3f}, -q kicks "
              f"{chk['neg_offset']*1e-12:+.3f}, tn kicks {chk['tn_offset']*1e-12:+.3f} rad/pC off the fit; "
              f"crossing fit residual {resid*1e15:.2f} fs; {len(rows)} kicks of {bn.KICK_Q*1e15:g} fC",
              f"oscillator: white phase-rate {vco['white_rate']:.4e} rad^2/s^2/Hz, flicker slope "
              f"{vco['slope']:.2f}; reference buffer edge {ref_sigma*1e15:.1f} fs rms (trip {ref_r['vtrip']:.3f} V)",
              f"divider chain edge {div_sigma*1e15:.1f} fs rms, by stage (sigma fs, v_n mV, slope V/ns, bw GHz): "
              + "; ".join(f"{n} {d['sigma']*1e15:.1f}, {d['vn']*1e3:.3f}, {d['slope']*1e-9:.2f}, {d['bw']/1e9:.2f}"
                          for n, d in div),
              "jitter 10 kHz - 100 MHz (ps rms, estimate): " + ", ".join(f"{k} {x:.4f}" for k, x in figs.items()
                                                                         if k.startswith("jitter")),
              f"noise runs took {cpu/60:.2f} CPU-minutes (ngspice, user+sys)",
              "white share by device (rad^2/s^2/Hz, largest 8): " + ", ".join(
                  f"{k} {x:.3e}" for k, x in sorted(vco["white_split"].items(), key=lambda kv: -kv[1])[:8]),
              "not in it: the ILFD's own phase noise as an oscillator (only its v_n / slope at one "
              "crossing is), the divider's flicker noise, the bias cell's noise into the pump and the "
              "divider's tails, the reference source's own phase noise"]
    mn.write_table(corner.dir / "phase_noise_tt.txt", f, shaped, src["vco"], header)
    for ln in header:
        print("jitter estimate: " + ln, file=sys.stderr)
    return figs
