"""Radtank transistor loop bench (bench `loop`).

At the corner it is given, from fresh block runs only (no table tuned at typical):
  1. the oscillator with its loads, every band at vdd/2, then the nearest band at three points of the
     pump window: the band and the vctrl that put it at 32*fref;
  2. the ILFD free-running at each trim code: the code nearest half that frequency;
  3. a short run of the whole transistor deck to measure the divider chain's release latency;
  4. the whole transistor deck (spice/radtank.spice) from those presets, the divider released as at
     wake but with its first fb edge placed about 450 ps ahead of a reference edge (DR-O5: a
     measured phase error of at least 300 ps), pfd_rstb and cp_en rising 1 ns before that edge;
     the loop then settles on transistors alone.
Figures (phase error = fb edge - reference edge at the PFD's inputs):
  lock_wander_ps, lock_offset_ps  peak-to-peak and mean over the last 20 reference cycles
  phi0_ps                         the first measured phase error
  settle_ns                       from the first fb edge to the last cycle more than 10 ps off the final mean
  power_mw                        whole loop from vdd over the last 20 cycles, CML output into 60 fF a side
  band, trim, vctrl0_v            the presets chosen
Exits non-zero when any simulation fails or a figure can't be measured.
"""
import sys
import time
from pathlib import Path

import numpy as np

from benches import phase  # noqa: E402
from benches import rtsim  # noqa: E402

FREF = 242.1875e6          # mid reference (Radtank specification: 237.5 to 246.875 MHz)
N = 32
VWIN = 0.30                # pump window: vctrl from 0.30 V to vdd - 0.30 V
PHI_TARGET = -450e-12      # first fb edge this far ahead of a reference edge: the release lands
                           # anywhere in one ILFD period (256 ps), so |phi0| stays over 300 ps
T_LOOP = 0.50e-6           # loop run after the first fb edge: the typical loop settled to within
                           # 10 ps in 343 ns (first transistor run; Radtank design notes, "Loop integration")
LEVELS_ALL = ("coils", "vco", "ilfd", "cml_div2", "divider", "radtank")


def bits(code, n):
    return [(code >> (n - 1 - i)) & 1 for i in range(n)]


def dc_sources(prefix, names, values, vdd):
    return "\n".join(f"v{prefix}{nm} {nm} 0 dc {vdd if b else 0}" for nm, b in zip(names, values))


BAND = ["band4", "band3", "band2", "band1", "band0"]
TRIM = ["trim3", "trim2", "trim1", "trim0"]


def oscillator_deck(vdd, trim):
    """Oscillator with the loads it has in the loop: bias, output buffer into 60 fF, the ILFD on tp."""
    return f"""
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
vtune vt 0 dc {vdd/2}
{dc_sources('b', BAND, bits(0, 5), vdd)}
{dc_sources('t', TRIM, bits(trim, 4), vdd)}
xbias en vbn vb ibias vdd 0 bias
vibias ibias nib 0
rib nib 0 1k
xvco tp tn vt band4 band3 band2 band1 band0 en vdd 0 vco
xbuf tp tn outp outn vbn en vdd 0 cml_buf
cop outp 0 60f
con outn 0 60f
xilfd op on tp vb trim3 trim2 trim1 trim0 en vdd 0 ilfd
ikick tp 0 pulse(0 1m 0.1n 10p 10p 50p 1)
bd d 0 v=v(tp)-v(tn)
.options method=trap
"""


def measure_freq_lines(tag):
    # 7 ns from start-up: the period over rising crossings 20 to 40 (at least 1.4 ns of steady swing
    # at 7.1 GHz), the amplitude over the last 2 ns.
    return f"""
  tran 2.5p 7n 0 2.5p
  meas tran ta when v(d)=0 rise=20
  meas tran tb when v(d)=0 rise=40
  meas tran vpk max v(tp) from=5n to=7n
  meas tran vmn min v(tp) from=5n to=7n
  let f = 20/(tb-ta)
  let a = (vpk-vmn)/2
  echo "rt: f_{tag} = $&f"
  echo "rt: a_{tag} = $&a"
"""


def band_sweep(corner, bands, vtunes, trim):
    vdd = corner.vdd
    body = oscillator_deck(vdd, trim) + "\n.control\n"
    for b in bands:
        for j, vt in enumerate(vtunes):
            body += "".join(f"  alter vb{nm} dc = {vdd if x else 0}\n" for nm, x in zip(BAND, bits(b, 5)))
            body += f"  alter vtune dc = {vt}\n"
            body += measure_freq_lines(f"{b}_{j}")
            body += "  destroy all\n"
    body += ".endc\n"
    res = rtsim.results(rtsim.run(corner, f"osc_{len(bands)}x{len(vtunes)}", body, levels=LEVELS_ALL[:3]))
    return {(b, j): (res[f"f_{b}_{j}"], res[f"a_{b}_{j}"]) for b in bands for j in range(len(vtunes))}


def choose_band(corner, ftarget):
    """Bisection on the band code (frequency falls as the code rises) at vctrl = vdd/2."""
    vdd = corner.vdd
    fmid = {}

    def f(b):
        if b not in fmid:
            fmid[b] = band_sweep(corner, [b], [vdd / 2], trim=8)[(b, 0)][0]
        return fmid[b]

    lo, hi = 0, 31
    if not f(lo) >= ftarget >= f(hi):
        raise SystemExit(f"bands span {f(hi)/1e9:.4f}..{f(lo)/1e9:.4f} GHz at vdd/2, not {ftarget/1e9:.4f}")
    while hi - lo > 1:
        m = (lo + hi) // 2
        lo, hi = (m, hi) if f(m) >= ftarget else (lo, m)
    best = min((lo, hi), key=lambda b: abs(f(b) - ftarget))
    vts = [VWIN, vdd / 2, vdd - VWIN]
    three = band_sweep(corner, [best], vts, trim=8)
    fs = [three[(best, j)][0] for j in range(3)]
    if not (min(fs) <= ftarget <= max(fs)):
        raise SystemExit(f"band {best} spans {min(fs)/1e9:.4f}..{max(fs)/1e9:.4f} GHz, not {ftarget/1e9:.4f}")
    # Piecewise-linear inverse of f(vtune) over the three points.
    order = np.argsort(fs)
    v0 = float(np.interp(ftarget, np.array(fs)[order], np.array(vts)[order]))
    return best, v0, fs, three[(best, 1)][1]


def choose_trim(corner, fhalf):
    """ILFD free-running (injection input held at a DC level) at each trim code."""
    vdd = corner.vdd
    body = f"""
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
vinj inj 0 dc {vdd/2}
{dc_sources('t', TRIM, bits(0, 4), vdd)}
xbias en vbn vb ibias vdd 0 bias
vibias ibias nib 0
rib nib 0 1k
xilfd op on inj vb trim3 trim2 trim1 trim0 en vdd 0 ilfd
xd4 op on vdd d4p d4n vbn vdd 0 cml_div2
ikick op 0 pulse(0 1m 0.1n 10p 10p 50p 1)
bd d 0 v=v(op)-v(on)
.options method=trap
.control
"""
    for code in range(16):
        body += "".join(f"  alter vt{nm} dc = {vdd if x else 0}\n" for nm, x in zip(TRIM, bits(code, 4)))
        body += f"""  tran 5p 16n 0 5p
  meas tran ta when v(d)=0 rise=20
  meas tran tb when v(d)=0 rise=40
  let f = 20/(tb-ta)
  echo "rt: fr_{code} = $&f"
  destroy all
"""
    body += ".endc\n"
    res = rtsim.results(rtsim.run(corner, "ilfd_free", body, levels=("coils", "ilfd", "cml_div2")))
    fr = [res[f"fr_{c}"] for c in range(16)]
    return min(range(16), key=lambda c: abs(fr[c] - fhalf)), fr


def divider_latency(corner, trim, f, swing):
    """Divider chain alone, injected by a sine at f of the oscillator's swing: release to first fb edge."""
    vdd = corner.vdd
    t_rel = 6e-9
    body = f"""
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
{dc_sources('t', TRIM, bits(trim, 4), vdd)}
xbias en vbn vb ibias vdd 0 bias
vibias ibias nib 0
rib nib 0 1k
* The oscillator's tp: common mode vdd/2, the measured amplitude.
vinj inj 0 sin({vdd/2} {swing:.4f} {f:.6e})
vrst rstb 0 pwl(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {vdd})
xdiv inj vb trim3 trim2 trim1 trim0 en rstb fb vbn vdd 0 divider
.options method=trap
.tran 2.5p {t_rel + 8e-9:.4e} 0 2.5p
.control
run
meas tran tf when v(fb)={vdd/2} rise=1 from={t_rel:.4e}
let lat = tf - {t_rel:.4e}
echo "rt: latency = $&lat"
.endc
"""
    res = rtsim.results(rtsim.run(corner, "divider_latency", body, levels=("coils", "ilfd", "cml_div2", "divider")))
    return res["latency"]


def loop_deck(corner, band, trim, v0, t_rel, t_pfd, t_stop, lpf_nodes, save_raw):
    vdd = corner.vdd
    tref = 1 / FREF
    ics = " ".join(f"v(x1.{n})={v0:.5f}" for n in ["vctrl"] + [f"xlpf.{m}" for m in lpf_nodes])
    return f"""
vdd vdd 0 dc {vdd}
* Reference: 0..vdd square from a 50 ohm source, 50 ps edges, first edge at 2 ns.
vref refs 0 pulse(0 {vdd} 2n 50p 50p {tref/2 - 50e-12:.6e} {tref:.6e})
rref refs ref 50
{dc_sources('b', BAND, bits(band, 5), vdd)}
{dc_sources('t', TRIM, bits(trim, 4), vdd)}
* Pump code 01 (x1.0), preset off; bias, oscillator and divider enabled from the start.
vicp1 icp1 0 dc 0
vicp0 icp0 0 dc {vdd}
vpre pre 0 dc 0
vbias_en bias_en 0 dc {vdd}
vvco_en vco_en 0 dc {vdd}
vdiv_en div_en 0 dc {vdd}
* The divider leaves reset at t_rel; the PFD and the pump start 1 ns ahead of the first fb edge.
vdiv_rstb div_rstb 0 pwl(0 0 {t_rel:.6e} 0 {t_rel + 20e-12:.6e} {vdd})
vpfd_rstb pfd_rstb 0 pwl(0 0 {t_pfd:.6e} 0 {t_pfd + 20e-12:.6e} {vdd})
vcp_en cp_en 0 pwl(0 0 {t_pfd:.6e} 0 {t_pfd + 20e-12:.6e} {vdd})
x1 ref outp outn clk fb2 vlo vhi band4 band3 band2 band1 band0 trim3 trim2 trim1 trim0
+ icp1 icp0 cp_en pre pfd_rstb bias_en vco_en div_en div_rstb vdd 0 radtank
* The serializer's clock input: 40 fF and 20 fF of wire a side.
cop outp 0 60f
con outn 0 60f
ikick x1.tp 0 pulse(0 1m 0.2n 10p 10p 50p 1)
.ic {ics}
.options method=trap
.save v(x1.refb) v(x1.fb) v(x1.vctrl) i(vdd)
.tran 2.5p {t_stop:.6e} 0 2.5p
.control
run
write {save_raw} v(x1.refb) v(x1.fb) v(x1.vctrl) i(vdd)
.endc
"""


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


def main():
    started = time.time()
    corner = rtsim.Corner()
    vdd = corner.vdd
    ftarget = N * FREF
    log = open(corner.dir / "loop_presets.txt", "w")
    band, v0, fs, swing = choose_band(corner, ftarget)
    trim, fr = choose_trim(corner, ftarget / 2)
    print(f"band {band}: f(0.30, vdd/2, vdd-0.30) = {[round(f/1e9, 4) for f in fs]} GHz, tp swing {swing:.3f} V; "
          f"vctrl0 {v0:.4f} V", file=log)
    print(f"ILFD free-running by code (GHz): {[round(f/1e9, 4) for f in fr]}; trim {trim}", file=log)
    lpf_nodes = lpf_internal_nodes(corner.cells)

    tref = 1 / FREF
    edges = 2e-9 + 25e-12 + tref * np.arange(400)      # reference mid-crossings at the source
    # 3. Latency of the divider chain from release to its first fb edge (divider alone).
    latency = divider_latency(corner, trim, ftarget, swing)
    if "--presets" in sys.argv:          # by hand: stop after the presets and the latency probe
        print(f"chain latency {latency*1e9:.3f} ns", file=log)
        log.close()
        print((corner.dir / "loop_presets.txt").read_text(), file=sys.stderr)
        return
    # 4. The loop: first fb edge PHI_TARGET from a reference edge about 40 ns in.
    k = int(np.searchsorted(edges, 40e-9))
    t_first = edges[k] + PHI_TARGET
    t_rel = t_first - latency
    t_pfd = t_first - 1e-9
    t_stop = t_first + T_LOOP
    print(f"chain latency {latency*1e9:.3f} ns; release {t_rel*1e9:.3f} ns; pfd/cp {t_pfd*1e9:.3f} ns; "
          f"stop {t_stop*1e6:.3f} us", file=log)
    log.flush()
    deck = loop_deck(corner, band, trim, v0, t_rel, t_pfd, t_stop, lpf_nodes, "loop.raw")
    rtsim.run(corner, "loop", deck, levels=LEVELS_ALL, minutes=85)
    v = phase.read_raw(corner.dir / "loop.raw")
    t = v["time"]
    tf, err = phase.phase_errors(t, v["x1.refb"], v["x1.fb"], vdd / 2, after=t_pfd)
    figs = phase.figures(tf, err)
    # Power over the last 20 reference cycles.
    t0 = tf[-20] - 0.5 * tref
    sel = t >= t0
    ivdd = -v["i(vdd)"][sel] if "i(vdd)" in v else -v["vdd#branch"][sel]
    figs["power_mw"] = float(np.trapezoid(ivdd, t[sel]) / (t[sel][-1] - t[sel][0])) * vdd * 1e3
    (corner.dir / "phase_error.csv").write_text(
        "t_s,err_s\n" + "".join(f"{a:.6e},{b:.6e}\n" for a, b in zip(tf, err)))
    vc = v["x1.vctrl"]
    print(f"vctrl start {vc[0]:.4f} V, end {vc[-1]:.4f} V; run took {time.time()-started:.0f} s", file=log)
    log.close()
    figs.update(band=band, trim=trim, vctrl0_v=v0)
    text = "".join(f"{name} = {value:.5g}\n" for name, value in figs.items())
    (corner.dir / "loop_figures.txt").write_text(text)
    sys.stdout.write(text)
    sys.stdout.flush()


if __name__ == "__main__":
    try:
        main()
    except (rtsim.SimError, ValueError, KeyError, StopIteration) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
