"""Radtank noise runs for the jitter estimate (model.noise puts them together), typical corner only.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is
taken in two parts (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators",
sections III and IV):

  isf_run        the impulse sensitivity function of the oscillator with its loop loads
                 (benches.blocks.oscillator_deck: bias cell, cml_buf into 60 fF a side, the ILFD on tp)
                 from KICKS small charge kicks in ONE transient at 200 steps a cycle; each kick's phase
                 shift is read from the settled zero crossings of tp - tn before and after it
  core_noise_run .noise of the same deck with tp and tn held by sources at the cycle's bias points
                 (the 20 phases of one unkicked cycle): the short-circuit noise currents into tp and
                 tn, of every device of the deck, white at the oscillation frequency and flicker at
                 100 kHz and 1 MHz
  cp_noise_run   .noise of the pump (with the real bias cell) into vctrl held at its lock value, up
                 and down switches both on (the reset pulse, the only time the pump drives vctrl in
                 lock) and both off (hold)
  lpf_noise_run  .noise of the filter alone: the open-circuit noise voltage at vctrl (its resistor)
  edge_runs      .noise at the edges: the reference buffer and the stages of the divider chain below
                 the ILFD, each at its switching point, input-referred; the slew rates at their
                 inputs from one short transient of the divider chain
"""
import math

import numpy as np

from benches import blocks, rtsim

STEPS = 200                 # steps a cycle for jitter (Radtank architecture, "Benches and figures")
KICK_Q = 10e-15             # C a kick: 2 to 3 % of the tank's charge swing (about 0.4 pC a side), so
                            # the largest phase shift is near 10 mrad and the response stays linear
KICK_W = 3e-12              # a kick's current pulse: 1 ps edges, 2 ps flat (3 ps of charge, 8 deg)
NPH = 20                    # phases of the cycle
SPACE = 12                  # oscillator cycles between kicks: the tank's amplitude time constant
                            # 2Q/w0 is 0.4 ns (3 cycles); the phase is read 7 to 11.5 cycles after
T_WARM = 3.0e-9             # from the .ic to the first kick (start-up within 1.5 ns, as osc_measure)
# The kicks: 20 phases on tp with +q, then 10 on tp with -q (linearity) and 10 on tn with +q
# (symmetry between the two tank nodes), 40 in all.
KICKS = ([("tp", +1, j) for j in range(NPH)] + [("tp", -1, j) for j in range(0, NPH, 2)]
         + [("tn", +1, j) for j in range(1, NPH, 2)])


def isf_deck(vdd, band, vtune, trim, f0):
    """The oscillator deck with one current source a kick and its timing; returns (body, kick times)."""
    T = 1 / f0
    body = blocks.oscillator_deck(vdd, trim)
    body = body.replace(blocks.bitsrc('b', blocks.BAND, 0, vdd), blocks.bitsrc('b', blocks.BAND, band, vdd))
    body = body.replace(f"vtune vtune 0 dc {vdd/2}", f"vtune vtune 0 dc {vtune:.5f}")
    times = []
    lines = []
    amp = KICK_Q / (KICK_W - 1e-12)
    for k, (node, sign, j) in enumerate(KICKS):
        t = T_WARM + k * SPACE * T + j * T / NPH
        times.append(t)
        lines.append(f"ik{k} 0 {node} pulse(0 {sign * amp:.5e} {t:.6e} 1p 1p {KICK_W - 2e-12:.3e} 1)")
    t_stop = T_WARM + len(KICKS) * SPACE * T + 2 * T
    step = T / STEPS
    body += "\n".join(lines) + f"""
.control
set wr_singlescale
tran {step:.4e} {t_stop:.6e} 0 {step:.4e}
wrdata isf.txt v(tp) v(tn)
.endc
"""
    return body, times, t_stop


def isf_run(pool, corner, band, vtune, trim, f0):
    """Crossing times of tp - tn, the kick times and the unkicked cycle before the first kick.

    Returns dict(t_cross, kicks=[(node, sign, time)], cycle=(phase, vtp, vtn) at NPH phases)."""
    body, times, t_stop = isf_deck(corner.vdd, band, vtune, trim, f0)
    _, d = pool.run("noise_isf", body, blocks.OSC_LEVELS, minutes=20)
    w = np.loadtxt(d / "isf.txt")
    (d / "isf.txt").unlink()
    t, vp, vn = w[:, 0], w[:, 1], w[:, 3] if w.shape[1] > 3 else w[:, 2]
    vd = vp - vn
    i = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    tc = t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])
    if len(tc) < len(KICKS) * SPACE:
        raise rtsim.SimError(f"noise_isf: {len(tc)} cycles, expected {len(KICKS) * SPACE} or more")
    # the unkicked cycle: the last whole cycle before the first kick
    a = tc[tc < times[0] - 1e-12]
    t0, t1 = a[-2], a[-1]
    ph = np.arange(NPH) / NPH
    ts = t0 + ph * (t1 - t0)
    cycle = (ph, np.interp(ts, t, vp), np.interp(ts, t, vn))
    return dict(t_cross=tc, kicks=[(n, s, tk) for (n, s, _), tk in zip(KICKS, times)], cycle=cycle,
                swing=float(vp[t > t0].max() - vp[t > t0].min()) / 2)


def core_noise_deck(vdd, band, vtune, trim):
    """The oscillator deck with tp and tn held by vhp and vhn; the output is
    v(ka) i(vhp) + v(kb) i(vhn) (noiseless weights), read through a B source."""
    body = blocks.oscillator_deck(vdd, trim)
    body = body.replace(blocks.bitsrc('b', blocks.BAND, 0, vdd), blocks.bitsrc('b', blocks.BAND, band, vdd))
    body = body.replace(f"vtune vtune 0 dc {vdd/2}", f"vtune vtune 0 dc {vtune:.5f}")
    body = body.replace(f".ic v(tp)={vdd/2+0.2} v(tn)={vdd/2-0.2}", "")
    return body + f"""
vhp tp 0 dc {vdd/2} ac 1
vhn tn 0 dc {vdd/2}
vka ka 0 dc 1
vkb kb 0 dc 0
bout out 0 v=v(ka)*i(vhp)+v(kb)*i(vhn)
"""


def core_noise_run(pool, corner, band, vtune, trim, f0, cycle, hp, hn):
    """At each bias point k of the cycle (tp, tn held at their values there):
      white[k]          onoise^2 at f0 of the weighted output hp[k] i(vhp) + hn[k] i(vhn) (rad^2/s^2/Hz)
      flicker[k][dev]   (|g_p| s, |g_n| s, |g_p + g_n| s) of each device's flicker generators at
                        100 kHz and 1 MHz (A/sqrt(Hz)): outputs i(vhp), i(vhn) and their sum
      white_dev[k][dev] each device's share of white[k] (for the split by device)."""
    ph, vtp, vtn = cycle
    body = core_noise_deck(corner.vdd, band, vtune, trim) + ".control\n"
    for k in range(len(ph)):
        body += (f"alter vhp dc = {vtp[k]:.5f}\nalter vhn dc = {vtn[k]:.5f}\n"
                 f"alter vka dc = {hp[k]:.6e}\nalter vkb dc = {hn[k]:.6e}\n"
                 f"noise v(out) vhp lin 1 {f0:.6e} {f0:.6e} 1\nsetplot noise1\nset filetype=ascii\nwrite cn_w{k}.raw all\n"
                 "destroy all\n")
        for tag, (a, b) in (("p", (1, 0)), ("n", (0, 1)), ("s", (1, 1))):
            body += (f"alter vka dc = {a}\nalter vkb dc = {b}\n"
                     f"noise v(out) vhp dec 1 1e5 1e6 1\nsetplot noise1\nset filetype=ascii\nwrite cn_{tag}{k}.raw all\n"
                     "destroy all\n")
    body += ".endc\n"
    _, d = pool.run("noise_core", body, blocks.OSC_LEVELS, minutes=20)
    white, white_dev, flick = [], [], []
    for k in range(len(ph)):
        w = read_noise(d / f"cn_w{k}.raw")
        white.append(float(dict(w)["onoise_spectrum"][0] ** 2))
        white_dev.append(device_totals(w, 0, flicker=None))
        per = {}
        for tag in "pns":
            r = read_noise(d / f"cn_{tag}{k}.raw")
            for dev, v in device_totals(r, None, flicker=True).items():
                per.setdefault(dev, {})[tag] = v              # array over (1e5, 1e6), A/sqrt(Hz)
        flick.append(per)
    for f in d.glob("cn_*.raw"):
        f.unlink()
    return dict(white=np.array(white), white_dev=white_dev, flicker=flick, fl_freqs=np.array([1e5, 1e6]))


def read_noise(path):
    """The vectors of an ASCII raw file (set filetype=ascii) as [(name, values)], names in lower case
    and in the file's order (a device's generators can share a name: kept apart)."""
    lines = path.read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith("No. Variables:"))
    nvar = int(lines[i].split(":")[1])
    npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
    j = next(k for k, ln in enumerate(lines) if ln.startswith("Variables:"))
    names = [lines[j + 1 + k].split("\t")[2].strip().lower() for k in range(nvar)]
    j = next(k for k, ln in enumerate(lines) if ln.startswith("Values:")) + 1
    vals = [ln.split()[-1] for ln in lines[j:] if ln.strip()]
    data = np.array([complex(*map(float, v.split(","))) if "," in v else float(v) for v in vals])
    data = np.abs(data).reshape(npts, nvar)
    return [(n, data[:, k]) for k, n in enumerate(names)]


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def device_of(name):
    """onoise_n.xvco.xcore.xmp1.nsg13_lv_pmos_flicker -> ('xvco.xcore.xmp1', 'flicker'); a device's
    total (no generator part) -> (device, None). Resistors: onoise_n.xr1.nr1_body thermal noise ->
    ('xr1.r1', 'body thermal noise')."""
    s = name[len("onoise_"):]
    if s.startswith("n."):
        s = s[2:]
    path, _, last = s.rpartition(".")
    model = last[1:] if last.startswith("n") else last
    for known in MOS_MODELS:
        if model == known:
            return path, None
        if model.startswith(known + "_"):
            return path, model[len(known) + 1:]
    head, sep, gen = model.partition("_")
    dev = f"{path}.{head}" if path else head
    return dev, (gen if sep else None)


def is_flicker(gen):
    g = gen.lower()
    return "flicker" in g or "1/f" in g


def device_totals(vecs, index, flicker):
    """Each device's density (root of the sum of its generators' squares); flicker=True: its flicker
    generators only; index None keeps the frequency axis. A device's own total vector repeats its
    generators and is skipped."""
    out = {}
    for name, v in vecs:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        dev, gen = device_of(name)
        if gen is None or (flicker and not is_flicker(gen)):
            continue
        x = v if index is None else v[index]
        out[dev] = out.get(dev, 0.0) + np.asarray(x, float) ** 2
    return {k: np.sqrt(v) for k, v in out.items()}


def cp_noise_run(pool, corner, code, vctrl):
    """Output current noise of the pump into vctrl (held at its lock value), single-sided A^2/Hz at
    NF_FREQS: both switches on (the reset pulse) and both off (hold)."""
    from model import fit as mfit
    vdd = corner.vdd
    body = mfit.cp_deck(vdd, code, f"dc {vdd}", "dc 0", f"dc {vdd}", "dc 0", vdd, 0)
    body = body.replace(f"vvc vctrl 0 dc {vdd/2}", f"vvc vctrl 0 dc {vctrl:.5f} ac 1")
    body += f"""hout out 0 vvc 1
.control
set filetype=ascii
noise v(out) vvc dec 5 1e4 1e8
setplot noise1
write cp_on.raw all
destroy all
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = 0
alter vdnb dc = {vdd}
noise v(out) vvc dec 5 1e4 1e8
setplot noise1
write cp_off.raw all
.endc
"""
    _, d = pool.run("noise_cp", body, ())
    out = {}
    for tag in ("on", "off"):
        v = dict(read_noise(d / f"cp_{tag}.raw"))
        out[tag] = (v["frequency"], v["onoise_spectrum"] ** 2)
    return out


def lpf_noise_run(pool, corner):
    """Open-circuit noise voltage of the filter at vctrl (its resistor), single-sided V^2/Hz."""
    body = """
iac 0 vctrl dc 0 ac 1
rdc vctrl 0 1e15
xlpf vctrl 0 lpf
.control
set filetype=ascii
noise v(vctrl) iac dec 5 1e4 1e8 1
setplot noise1
write lpf.raw all
.endc
"""
    _, d = pool.run("noise_lpf", body, ())
    v = read_noise(d / "lpf.raw")
    dv = dict(v)
    # the 1e15 ohm stand-in for the pump's output is no part of the filter: only the lpf's devices
    s = sum(x ** 2 for dev, x in device_totals(v, None, None).items() if dev.startswith("xlpf"))
    return dv["frequency"], s


def refbuf_edge_run(pool, corner, t_edge=50e-12):
    """The reference buffer at its switching point: input-referred noise at the 50 ohm source
    (the buffer's devices and the source's 50 ohm): its white level, the mean of the density from 10 MHz
    to 1 GHz (below the buffer's own bandwidth, where referring to the input holds), times the edge's
    bandwidth 1/(2 t_edge), over the source's slew vdd/t_edge (the reference's 50 ps edges): rms
    jitter of one edge (s)."""
    vdd = corner.vdd
    bw = 1 / (2 * t_edge)
    body = f"""
vdd vdd 0 dc {vdd}
vref refs 0 dc 0 ac 1
rref refs ref 50
xrefbuf ref refb vdd 0 refbuf
* its loads in the loop: the PFD's ref input and the ref/2 TSPC
xclk refb vdd clk clkb vdd 0 tspc_div2
xpfd refb 0 vdd up upb dn dnb vdd 0 pfd
.control
set filetype=ascii
dc vref 0 {vdd} 1m
meas dc vtrip when v(refb)={vdd/2} cross=1
set vt = $&vtrip
alter vref dc = $vt
noise v(refb) vref dec 10 1e7 1e9
setplot noise1
let sw = mean(inoise_spectrum^2)
let vin = sqrt(sw*{bw:.4e})
echo "rt: vtrip = $vt"
echo "rt: vin_rms = $&vin"
.endc
"""
    r = rtsim.results(pool.run("noise_refbuf", body, ())[0])
    return r["vin_rms"] / (vdd / t_edge), r
