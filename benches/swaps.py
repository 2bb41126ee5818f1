# =====================================================================================================
# swaps.py: swap sequence, behavioural to transistor blocks
# =====================================================================================================
# Usage: python3 -m benches.swaps [--stages S0,S1]   (RT_CORNER=ss for another corner)
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks, phase, rtsim
from benches import loop as lp

STAGES = ["S0", "S1", "S2", "S3", "S4"]


def deck(corner, stage, p):
    vdd = corner.vdd
    tref = 1 / lp.FREF
    n = STAGES.index(stage)
    tr = {name: n >= k for name, k in dict(lpf=1, cp=2, pfd=3, div=4).items()}
    ics = " ".join(f"v({x})={p['v0']:.5f}" for x in ["vctrl"] + (["xlpf." + m for m in p["lpf_nodes"]]
                                                                  if tr["lpf"] else ["xlpf.vz"]))
    ics += " v(xosc.dev)=0"
    lines = [f"""
vdd vdd 0 dc {vdd}
vref refs 0 pulse(0 {vdd} 2n 50p 50p {tref/2 - 50e-12:.6e} {tref:.6e})
rref refs ref 50
{blocks.bitsrc('t', blocks.TRIM, p['trim'], vdd)}
{blocks.bitsrc('c', blocks.ICP, p['code'], vdd)}
ven en 0 dc {vdd}
vpre pre 0 dc 0
vfast fast 0 dc 0
vdiv_rstb div_rstb 0 pwl(0 0 {p['t_rel']:.6e} 0 {p['t_rel'] + 20e-12:.6e} {vdd})
vpfd_rstb pfd_rstb 0 pwl(0 0 {p['t_pfd']:.6e} 0 {p['t_pfd'] + 20e-12:.6e} {vdd})
vcp_en cp_en 0 pwl(0 0 {p['t_pfd']:.6e} 0 {p['t_pfd'] + 20e-12:.6e} {vdd})
"""]
    lines.append("xlpf vctrl fast vdd 0 lpf\nxvwin vctrl en vlo vhi vdd 0 vwin" if tr["lpf"] else "xlpf vctrl 0 b_lpf")
    lines.append("xcp up upb dn dnb cp_en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 cp" if tr["cp"] else
                 f"xcp up upb dn dnb cp_en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 b_cp vh={vdd}")
    if tr["cp"] or tr["div"]:
        lines.append("xbias en vbn vb ibias vdd 0 bias")
    if tr["pfd"]:
        lines.append("xrefbuf ref refb vdd 0 refbuf\nxpfd refb fb pfd_rstb up upb dn dnb vdd 0 pfd\n"
                     "xclk refb vdd clk clkb vdd 0 tspc_div2")
    else:
        lines.append(f"xrefbuf ref refb vdd 0 b_refbuf\nxpfd refb fb pfd_rstb up upb dn dnb vdd 0 b_pfd vh={vdd}")
    if tr["div"]:
        lines.append(f"xosc tp tn vctrl 0 b_vco f0={p['f']:.6e} kvco={p['kvco']:.5e} v0={p['v0']:.5f} "
                     f"amp={p['swing']:.4f} cm={vdd/2}\n"
                     f"{blocks.bitsrc('w', blocks.WAKE, 8, vdd)}\nvwpol wpol 0 dc 0\n"
                     "xdiv tp vb trim3 trim2 trim1 trim0 en div_rstb wk3 wk2 wk1 wk0 wpol fb d2p d2n vbn vdd 0 divider\n"
                     "xfb2 fb vdd fb2 fb2b vdd 0 tspc_div2")
    else:
        lines.append(f"xosc vctrl fb 0 b_vcofb fref={lp.FREF} n={lp.N} kvco={p['kvco']:.5e} v0={p['v0']:.5f} "
                     f"t0={p['t_first']:.6e} vh={vdd}")
    step = 2.5e-12 if tr["div"] else 5e-12
    lines.append(f"""
.ic {ics}
.options method=trap
.tran {step} {p['t_stop']:.6e} 0 {step}
.control
run
write {stage}.raw v(refb) v(fb) v(vctrl)
.endc
""")
    return "\n".join(lines)


def run_stage(corner, stage, p):
    try:
        return measure_stage(corner, stage, p)
    except (rtsim.SimError, ValueError) as e:
        return {"failed": str(e)}


def measure_stage(corner, stage, p):
    levels = ("coils", "ilfd", "cml_div2", "divider")
    body = deck(corner, stage, p)
    behav = (Path(__file__).resolve().parent / "behavioural.spice").read_text()
    rtsim.run(corner, f"swap_{stage}", behav + body, levels=levels, minutes=60)
    v = phase.read_raw(corner.dir / f"{stage}.raw")
    tf, err = phase.phase_errors(v["time"], v["refb"], v["fb"], corner.vdd / 2, after=p["t_pfd"])
    return phase.figures(tf, err)


def presets(corner):
    pool = blocks.Pool(corner)
    fit = lp.fit(pool, corner)
    ps = lp.presets(fit)
    swing = blocks.osc_sweep(pool, corner, [(ps["band"], ps["vctrl0"])])[(ps["band"], ps["vctrl0"])][1]
    edges = 2e-9 + 25e-12 + np.arange(400) / lp.FREF
    k = int(np.searchsorted(edges, 40e-9))
    t_first = edges[k] + lp.PHI_SETTLE
    return dict(band=ps["band"], v0=ps["vctrl0"], trim=ps["trim"], code=ps["code"], kvco=ps["kvco"],
                swing=swing, f=lp.N * lp.FREF, t_first=t_first, t_rel=t_first - fit.t_latency,
                t_pfd=t_first - 1e-9, t_stop=t_first + lp.T_FULL,
                lpf_nodes=lp.lpf_internal_nodes(corner.cells))


def main():
    corner = rtsim.Corner()
    stages = STAGES
    if "--stages" in sys.argv:
        stages = sys.argv[sys.argv.index("--stages") + 1].split(",")
    p = presets(corner)
    with ThreadPoolExecutor(blocks.NPROC) as pool:      # at most RT_NPROC ngspice at once (2)
        results = dict(zip(stages, pool.map(lambda s: run_stage(corner, s, p), stages)))
    rows = ["stage,phi0_ps,lock_wander_ps,lock_offset_ps,settle_ns"]
    print(f"presets at {corner.name}: band {p['band']}, vctrl {p['v0']:.4f} V, trim {p['trim']}, "
          f"kvco {p['kvco']/1e6:.1f} MHz/V, swing {p['swing']:.3f} V")
    for s, f in results.items():
        if "failed" in f:
            rows.append(f"{s},failed,,,")
            print(f"{s}: failed: {f['failed']}")
            continue
        rows.append(f"{s},{f['phi0_ps']:.1f},{f['lock_wander_ps']:.2f},{f['lock_offset_ps']:.2f},{f['settle_ns']:.0f}")
        print(f"{s}: phi0 {f['phi0_ps']:.1f} ps, wander {f['lock_wander_ps']:.2f} ps, "
              f"offset {f['lock_offset_ps']:.2f} ps, settle {f['settle_ns']:.0f} ns")
    (corner.dir / "swaps.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
