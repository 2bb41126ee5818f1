# =====================================================================================================
# model_bench.py: the model bench: the fit at its corner, then the model's rows
# =====================================================================================================
# Run by the loop bench's model mode: python3 -m benches.loop model
from concurrent.futures import ThreadPoolExecutor
import math
import sys

import numpy as np

from benches import fit, hold
from model import gain
from model.rows import DROOP_MARGIN, RELOCK_RUN, lock_points, loop_figures, relock, spur


def main(corner, pool, params=None):
    """Fit at the corner (unless params are given), print the model's figures; returns (figures, params)."""
    p = params or fit.fit_corner(pool, corner, "all")
    rows = loop_figures(p)
    print(f"model bench: peaking, fc and the -3 dB frequency on Icp = {gain.icp_source(p)}; relock, cold start, "
          "the static offset and the spur on the edge-by-edge loop with "
          + ("the charge table itself" if p.gain_q is not None else "the DC currents and the reset pulse's charge"),
          file=sys.stderr)
    figs = {}
    figs["peaking_db"] = max(r[5] for r in rows)
    figs["bandwidth_mhz_min"] = min(r[6] for r in rows) / 1e6
    figs["bandwidth_mhz_max"] = max(r[6] for r in rows) / 1e6
    # the closed loop's -3 dB frequency beside fc (T39), as information: the rows judge fc
    figs["bandwidth_3db_mhz_min"] = min(r[7] for r in rows) / 1e6
    figs["bandwidth_3db_mhz_max"] = max(r[7] for r in rows) / 1e6
    figs["peaking_delay_db"] = max(r[8] for r in rows)
    # the fast relock setting, as information: the rows judge the 3 MHz setting (Radtank architecture,
    # "Loop"); the wide setting's peaking and bandwidth are printed
    fast = loop_figures(p, fast=True)
    figs["peaking_fast_db"] = max(r[5] for r in fast)
    figs["bandwidth_fast_mhz_min"] = min(r[6] for r in fast) / 1e6
    figs["bandwidth_fast_mhz_max"] = max(r[6] for r in fast) / 1e6
    grid = gain.FGRID
    ends = [r for r in rows if r[6] in (grid[0], grid[-1])]
    if ends:
        print(f"model bench: |G| does not cross 1 within {grid[0]:.0e} .. {grid[-1]:.0e} Hz at {len(ends)} "
              f"(band, vctrl) points, first band {ends[0][0]} at {ends[0][2]:.3f} V; their unity-gain "
              "frequency reads as the grid's end", file=sys.stderr)
    gt = gain.gain_table(p)
    figs["loop_gain_min"] = min(a for a, _ in gt)
    figs["loop_gain_max"] = max(b for _, b in gt)
    slow = gain.committed_params().get("ss", p) if p.corner != "ss" else p
    try:
        from benches import logic            # the logic helper's bench, when it is in the tree
        coldstart = logic.coldstart
    except (ImportError, AttributeError) as e:
        coldstart = None
        print(f"model bench: coldstart_us not printed (benches.logic.coldstart is not in this tree: {e})",
              file=sys.stderr)
    # After the fit, three jobs side by side: the cold starts (the RTL in Icarus around the model, no
    # ngspice), the jitter estimate's noise runs (tt) and the hold deck, the last two sharing the pool's
    # ngspice folders. Each needs only the fitted parameters; a failure of any is the bench's.
    with ThreadPoolExecutor(max_workers=3) as ex:
        f_cold = ex.submit(coldstart, p) if coldstart is not None else None
        f_jit = ex.submit(jitter_estimate, corner, pool, p) if p.corner == "tt" else None
        droop = hold.droop(pool, corner)     # the hold deck, run afresh at this corner
        jit = f_jit.result() if f_jit is not None else {}
        cs = f_cold.result() if f_cold is not None else None   # {"coldstart_us": worst, "cases": [...]}
    figs["relock_us"], rl = relock(p, slow, droop)
    figs["relock_us"] *= 1e6
    figs["relock_fast_clk"] = rl["fast_clk"]
    figs["relock_nofast_us"] = relock(p, slow, droop, fast_clk=0)[0] * 1e6   # FASTLEN = 0, as information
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
    figs.update(jit)
    if cs is not None:
        figs["coldstart_us"] = float(cs["coldstart_us"])
        cases = cs["cases"]
        with open(corner.dir / "coldstart_cases.txt", "w") as fh:
            for c in cases:
                fh.write(f"{c['name']} {c.get('time_us', float('nan')):.3f} {'ok' if c.get('ok') else 'FAILED'}"
                         f" {'; '.join(c.get('failures', []))}\n")
    out = corner.dir / "model_tables.txt"
    with open(out, "w") as fh:
        fh.write(f"# corner {p.corner}: band code vctrl icp_ua kvco_mhz_v peaking_db fc_mhz f3db_mhz "
                 f"peaking_delay_db; fc the open loop's unity-gain frequency (the bandwidth rows), f3db and "
                 f"peaking_delay the closed loop's -3 dB frequency and peaking with the PFD's sampling delay; Icp {gain.icp_source(p)}; the pump codes from "
                 f"{p.notes.get('pump_code_from', 'the fit')}; then the fast relock setting's (fast)\n")
        for r in rows:
            fh.write(f"{r[0]:3d} {r[1]} {r[2]:.3f} {r[3]*1e6:7.1f} {r[4]/1e6:7.1f} {r[5]:6.3f} {r[6]/1e6:6.3f} "
                     f"{r[7]/1e6:6.3f} {r[8]:6.3f}\n")
        for r in fast:
            fh.write(f"{r[0]:3d} {r[1]} {r[2]:.3f} {r[3]*1e6:7.1f} {r[4]/1e6:7.1f} {r[5]:6.3f} {r[6]/1e6:6.3f} "
                     f"{r[7]/1e6:6.3f} {r[8]:6.3f} fast\n")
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
    from benches import loop as bloop, noise as bn, rtsim
    from model import noise as mn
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
    with rtsim.RUN_CPU_LOCK:                 # the noise runs' own CPU (the hold deck and the cold
        cpu = sum(t for n, t in rtsim.RUN_CPU.items() if n.startswith("noise_"))   # starts run beside them)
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
