# =====================================================================================================
# noise.py: noise runs for the jitter estimate, typical corner
# =====================================================================================================
import math

import numpy as np

from benches import blocks, fit, rtsim

STEPS  = 200                # steps a cycle for jitter (Radtank architecture, "Benches and figures")
KICK_Q = 10e-15             # C a kick: 2 to 3 % of the tank's charge swing (about 0.4 pC a side), so
                            # the largest phase shift is near 10 mrad and the response stays linear
KICK_W = 3e-12              # a kick's current pulse: 1 ps edges, 2 ps flat (3 ps of charge, 8 deg)
NPH    = 20                 # phases of the cycle
SPACE  = 9                  # oscillator cycles between kicks: the tank's amplitude time constant
                            # 2Q/w0 is 0.4 ns (3 cycles); the phase is read 4 to 8.5 cycles after
                            # (model.noise SKIP); 12 cycles and 40 kicks took 2.4 CPU-minutes
T_WARM = 2.5e-9             # from the .ic to the first kick (start-up within 1.5 ns, as osc_measure;
                            # the fit starts at 1.5 ns)
# The kicks: 10 phases on tp with +q (every other one of the 20), then 5 on tp with -q (linearity)
# and 5 on tn with +q (symmetry between the two tank nodes) at the odd phases, 20 in all (the
# architecture's 20 to 50): tn's phase plus half a cycle falls on the -q kicks' phases, so the 20
# kicks sit at 15 phases of h_p (the 10 even ones and 5 odd ones, each odd one met by both checks).
KICKS = ([("tp", +1, j) for j in range(0, NPH, 2)] + [("tp", -1, j) for j in range(1, NPH, 4)]
         + [("tn", +1, j) for j in range(3, NPH, 4)])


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
    """Crossing times of tp - tn, the kick times and the unkicked cycle before the first kick."""
    body, times, t_stop = isf_deck(corner.vdd, band, vtune, trim, f0)
    _, d = pool.run("noise_isf", body, blocks.OSC_LEVELS, minutes=20)
    w = rtsim.wrdata(d / "isf.txt", "noise_isf", 3)          # wr_singlescale: time, v(tp), v(tn)
    t, vp, vn = w[:, 0], w[:, 1], w[:, 2]
    vd = vp - vn
    i = np.nonzero((vd[:-1] < 0) & (vd[1:] >= 0))[0]
    tc = t[i] - vd[i] * (t[i + 1] - t[i]) / (vd[i + 1] - vd[i])
    if len(tc) < len(KICKS) * SPACE:
        raise rtsim.SimError(f"noise_isf: {len(tc)} cycles, expected {len(KICKS) * SPACE} or more")
    # the unkicked cycle
    a = tc[tc < times[0] - 1e-12]
    t0, t1 = a[-2], a[-1]
    ph = np.arange(NPH) / NPH
    ts = t0 + ph * (t1 - t0)
    cycle = (ph, np.interp(ts, t, vp), np.interp(ts, t, vn))
    return dict(t_cross=tc, kicks=[(n, s, tk) for (n, s, _), tk in zip(KICKS, times)], cycle=cycle,
                swing=float(vp[t > t0].max() - vp[t > t0].min()) / 2)


def core_noise_deck(vdd, band, vtune, trim):
    """The oscillator deck with tp and tn held by vhp and vhn, its output a weighted sum."""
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
    """White and flicker noise at each bias point k of the cycle (tp, tn held there)."""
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
    want = ("onoise_spectrum",)
    white, white_dev, flick = [], [], []
    for k in range(len(ph)):
        w = read_noise(d / f"cn_w{k}.raw", "noise_core", want)
        white.append(float(dict(w)["onoise_spectrum"][0] ** 2))
        white_dev.append(device_totals(w, 0, flicker=None))
        per = {}
        for tag in "pns":
            r = read_noise(d / f"cn_{tag}{k}.raw", "noise_core", want)
            for dev, v in device_totals(r, None, flicker=True).items():
                per.setdefault(dev, {})[tag] = v              # array over (1e5, 1e6), A/sqrt(Hz)
        flick.append(per)
    for f in d.glob("cn_*.raw"):
        f.unlink()
    return dict(white=np.array(white), white_dev=white_dev, flicker=flick, fl_freqs=np.array([1e5, 1e6]))


def read_noise(path, run, want=()):
    """The vectors of an ASCII raw file (ngspice's `write`) of run RUN as [(name, values)], names in
    lower case, in file order. A missing file, a header or value that can't be read, a count of values
    that isn't points x variables, a value that is not finite, or a vector of `want` missing raises
    SimError naming the run."""
    if not path.exists():
        raise rtsim.SimError(f"{run}: the run wrote no {path.name} ({path})")
    try:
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
    except (StopIteration, IndexError, ValueError) as e:
        raise rtsim.SimError(f"{run}: {path} can't be read as an ASCII raw file ({type(e).__name__}: {e})") from None
    if npts < 1 or not np.all(np.isfinite(data)):
        raise rtsim.SimError(f"{run}: {path} holds no points or a value that is not finite")
    missing = [n for n in want if n not in names]
    if missing:
        raise rtsim.SimError(f"{run}: {path} has no vector {', '.join(missing)}")
    return [(n, data[:, k]) for k, n in enumerate(names)]


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def device_of(name):
    """A noise vector's name -> (device, generator); a device's total -> (device, None)."""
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
    """Each device's density (root of the sum of its generators' squares)."""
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
    """Output current noise of the pump into vctrl (held at its lock value), single-sided A^2/Hz."""
    vdd = corner.vdd
    body = fit.cp_deck(vdd, code, f"dc {vdd}", "dc 0", f"dc {vdd}", "dc 0", vdd, 0)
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
        v = dict(read_noise(d / f"cp_{tag}.raw", "noise_cp", ("frequency", "onoise_spectrum")))
        out[tag] = (v["frequency"], v["onoise_spectrum"] ** 2)
    return out


def lpf_noise_run(pool, corner):
    """Open-circuit noise voltage of the filter at vctrl (its resistor), single-sided V^2/Hz."""
    vdd = corner.vdd
    body = f"""
iac 0 vctrl dc 0 ac 1
rdc vctrl 0 1e15
vdd vdd 0 dc {vdd}
vfast fast 0 dc 0
xlpf vctrl fast vdd 0 lpf
.control
set filetype=ascii
noise v(vctrl) iac dec 5 1e4 1e8 1
setplot noise1
write lpf.raw all
.endc
"""
    _, d = pool.run("noise_lpf", body, ())
    v = read_noise(d / "lpf.raw", "noise_lpf", ("frequency",))
    dv = dict(v)
    # the 1e15 ohm stand-in for the pump's output is no part of the filter: only the lpf's devices
    s = sum(x ** 2 for dev, x in device_totals(v, None, None).items() if dev.startswith("xlpf"))
    return dv["frequency"], s


def refbuf_edge_run(pool, corner, t_edge=50e-12):
    """The reference buffer at its switching point: rms jitter of one edge (s)."""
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
{rtsim.put("noise_refbuf", "vtrip", "$vt")}
{rtsim.put("noise_refbuf", "vin_rms", "$&vin")}
.endc
"""
    _, d = pool.run("noise_refbuf", body, ())
    r = rtsim.scalars(d, "noise_refbuf", ("vtrip", "vin_rms"))
    return r["vin_rms"] / (vdd / t_edge), r


# ---------------------------------------------------------------- the divider chain's edges

DIV_LEVELS  = blocks.DIV_LEVELS
DIV_REL     = 0.5e-9        # rstb released early: the chain divides while the ILFD pulls in
DIV_STOP    = 10e-9         # the ILFD is locked 4 ns after start at tt; the last fb rising edge after
                            # DIV_SETTLED (one fb period is 4.1 ns) is the edge the estimate reads
DIV_SETTLED = 5.8e-9
DIV_STEP    = 2.5e-12       # as the fit's latency run: 50 steps an injection cycle, 100 an ILFD output one
L_HOLD      = 1e3           # H: a node held at its transient value for the operating point, free for
                            # .noise (6e10 ohm at 10 MHz)
# The stages along one fb rising edge, last first: (name, output (+, -) in the transient, its input
# (the previous stage's output), the stage's state nodes held at the crossing). A differential output
# switches the next stage at zero; a CMOS one at vdd/2.
DIV_STAGES = [
    ("tspc /2 (fb)", ("fb", None), ("xdiv.d16", None), ("xdiv.xd32.n1", "xdiv.xd32.n2", "xdiv.xd32.o3")),
    ("tspc /2", ("xdiv.d16", None), ("xdiv.d8", None), ("xdiv.xd16.n1", "xdiv.xd16.n2", "xdiv.xd16.o3")),
    ("cml2cmos", ("xdiv.d8", None), ("xdiv.d8p", "xdiv.d8n"), ("xdiv.xc2c.a1", "xdiv.xc2c.b1")),
    ("cml /2 (second)", ("xdiv.d8p", "xdiv.d8n"), ("xdiv.d4p", "xdiv.d4n"),
     ("xdiv.d8p", "xdiv.d8n", "xdiv.xd8.mp", "xdiv.xd8.mn")),
    ("cml /2 (first)", ("xdiv.d4p", "xdiv.d4n"), ("d2p", "d2n"),
     ("xdiv.d4p", "xdiv.d4n", "xdiv.xd4.mp", "xdiv.xd4.mn")),
    ("ilfd", ("d2p", "d2n"), ("inj", None), ("d2p", "d2n")),
]


def div_tran_deck(vdd, trim, f0, amp):
    """The divider chain injected by a sine at f0 of the oscillator's swing, released at DIV_REL."""
    nodes = sorted({n for _, o, i, h in DIV_STAGES for n in (*o, *i, *h) if n} | {"vbn", "vb"})
    return blocks.divider_deck(vdd, trim, f0, amp, DIV_REL) + f"""* fb's load: the PFD input and the fb/2 TSPC clock
cfb fb 0 10f
.options method=trap
.save {' '.join(f'v({n})' for n in nodes)}
.control
set wr_singlescale
set wr_vecnames
tran {DIV_STEP:.3e} {DIV_STOP:.4e} 0 {DIV_STEP:.3e}
wrdata div.txt {' '.join(f'v({n})' for n in nodes)}
.endc
""", nodes


def _crossings(t, x, before):
    """Crossing times of x through 0 (either way) before `before`, with the slope dx/dt there."""
    i = np.nonzero(((x[:-1] < 0) & (x[1:] >= 0)) | ((x[:-1] > 0) & (x[1:] <= 0)))[0]
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    sl = (x[i + 1] - x[i]) / (t[i + 1] - t[i])
    keep = tc < before
    return tc[keep], sl[keep]


def div_edges(t, w, vdd):
    """Each stage's output crossing along the last fb rising edge after DIV_SETTLED."""
    def sig(pair):
        p, n = pair
        return w[p] - (w[n] if n else vdd / 2)
    fb = sig(("fb", None))
    tc, sl = _crossings(t, fb, t[-1])
    rise = tc[(sl > 0) & (tc > DIV_SETTLED)]
    if not len(rise):
        raise rtsim.SimError(f"noise_div: no fb rising edge after {DIV_SETTLED*1e9:g} ns")
    before = float(rise[-1]) + 1e-15
    out = []
    for name, opair, _, _ in DIV_STAGES:
        x = sig(opair)
        tc, sl = _crossings(t, x, before)
        if not len(tc):
            raise rtsim.SimError(f"noise_div: no crossing of {name}'s output before {before*1e9:.3f} ns")
        te, se = float(tc[-1]), abs(float(sl[-1]))
        sel = (t > te - 1e-9) & (t < te + 1e-9) if opair[1] else (t > DIV_SETTLED - 2e-9)
        vals = {n: float(np.interp(te, t, v)) for n, v in w.items()}
        out.append(dict(name=name, t=te, slope=se, swing=float(x[sel].max() - x[sel].min()), v=vals))
        before = te
    return out


def div_noise_deck(vdd, trim, edges):
    """Each stage alone at its operating point at its output's crossing, one .noise a stage."""
    e = {x["name"]: x for x in edges}
    lines = [f"vdd vdd 0 dc {vdd}", f"ven en 0 dc {vdd}", blocks.bitsrc('t', blocks.TRIM, trim, vdd),
             f"vrst rstb 0 dc {vdd}", "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k"]
    v = edges[0]["v"]
    lines += [f"vvb vb 0 dc {v['vb']:.5f}", f"vvbn vbn 0 dc {v['vbn']:.5f}"]
    outs = []

    def hold(tag, node, val):
        lines.append(f"vh{tag} h{tag} 0 dc {val:.5f}")
        lines.append(f"lh{tag} h{tag} {node} {L_HOLD:g}")

    def held(k, nodes, vals):
        for j, (n, val) in enumerate(zip(nodes, vals)):
            hold(f"{k}_{j}", n, val)

    # ILFD: inj held, its tank nodes held through L_HOLD (the hold then also carries the coil's DC
    # current from the centre tap; the core's devices see the crossing's voltages)
    s = e["ilfd"]["v"]
    lines += [f"vs1i s1i 0 dc {s['inj']:.5f}", "xs1 s1p s1n s1i vb trim3 trim2 trim1 trim0 en vdd 0 ilfd"]
    held(1, ("s1p", "s1n"), (s["d2p"], s["d2n"]))
    outs.append(("ilfd", "v(s1p,s1n)"))
    # the two CML /2: master and slave latches, clock held, outputs of both held through L_HOLD
    for k, name, (ip, inn), (qp, qn, mp, mn) in ((2, "cml /2 (first)", ("d2p", "d2n"),
                                                  ("xdiv.d4p", "xdiv.d4n", "xdiv.xd4.mp", "xdiv.xd4.mn")),
                                                 (3, "cml /2 (second)", ("xdiv.d4p", "xdiv.d4n"),
                                                  ("xdiv.d8p", "xdiv.d8n", "xdiv.xd8.mp", "xdiv.xd8.mn"))):
        s = e[name]["v"]
        lines += [f"vs{k}cp s{k}cp 0 dc {s[ip]:.5f}", f"vs{k}cn s{k}cn 0 dc {s[inn]:.5f}",
                  f"xs{k}m s{k}qn s{k}qp s{k}cp s{k}cn rstb s{k}mp s{k}mn vbn vdd 0 cml_latch",
                  f"xs{k}s s{k}mp s{k}mn s{k}cn s{k}cp rstb s{k}qp s{k}qn vbn vdd 0 cml_latch"]
        held(k, (f"s{k}qp", f"s{k}qn", f"s{k}mp", f"s{k}mn"), (s[qp], s[qn], s[mp], s[mn]))
        outs.append((name, f"v(s{k}qp,s{k}qn)"))
    # cml2cmos: inputs held (crossed, as the chain takes d8), its cross-coupled pair a1/b1 held
    s = e["cml2cmos"]["v"]
    lines += [f"vs4p s4p 0 dc {s['xdiv.d8n']:.5f}", f"vs4n s4n 0 dc {s['xdiv.d8p']:.5f}",
              "xs4 s4p s4n s4o vdd 0 cml2cmos"]
    held(4, ("xs4.a1", "xs4.b1"), (s["xdiv.xc2c.a1"], s["xdiv.xc2c.b1"]))
    outs.append(("cml2cmos", "v(s4o)"))
    # the two TSPC /2: clock held, n1, n2, o3 held through L_HOLD
    for k, name, ck, inst in ((5, "tspc /2", "xdiv.d8", "xdiv.xd16"), (6, "tspc /2 (fb)", "xdiv.d16", "xdiv.xd32")):
        s = e[name]["v"]
        lines += [f"vs{k}c s{k}c 0 dc {s[ck]:.5f}", f"xs{k} s{k}c rstb s{k}q s{k}qb vdd 0 tspc_div2"]
        held(k, tuple(f"xs{k}.{n}" for n in ("n1", "n2", "o3")), tuple(s[f"{inst}.{n}"] for n in ("n1", "n2", "o3")))
        outs.append((name, f"v(s{k}qb)" if k == 6 else f"v(s{k}q)"))     # fb is the last stage's qb
    ctl = [".control", "set filetype=ascii"]
    for j, (name, out) in enumerate(outs):
        ctl += [f"noise {out} vdum dec 10 1e7 1e9", "setplot noise1",
                "let sw = mean(onoise_spectrum^2)", rtsim.put("noise_div", f"sw{j}", "$&sw"), "destroy all"]
    ctl += [".endc"]
    return "\n".join(lines + ctl) + "\n", [n for n, _ in outs]


def div_edge_run(pool, corner, trim, f0, amp):
    """The divider chain's edges: [(stage, dict)] from the ILFD down to fb."""
    vdd = corner.vdd
    body, nodes = div_tran_deck(vdd, trim, f0, amp)
    _, d = pool.run("noise_div_tran", body, DIV_LEVELS, minutes=20)
    raw = rtsim.wrdata(d / "div.txt", "noise_div_tran", 1 + len(nodes), names=True)
    t = raw[:, 0]
    w = {n: raw[:, 1 + k] for k, n in enumerate(nodes)}
    edges = div_edges(t, w, vdd)
    body, names = div_noise_deck(vdd, trim, edges)
    _, d = pool.run("noise_div", body, DIV_LEVELS)
    r = rtsim.scalars(d, "noise_div", [f"sw{j}" for j in range(len(names))])
    out = []
    for j, name in enumerate(names):
        x = next(e for e in edges if e["name"] == name)
        t_edge = x["swing"] / x["slope"]
        bw = 1 / (2 * t_edge)
        vn = math.sqrt(r[f"sw{j}"] * bw)
        out.append((name, dict(sigma=vn / x["slope"], vn=vn, slope=x["slope"], swing=x["swing"],
                               bw=bw, s_white=r[f"sw{j}"], t=x["t"])))
    return out
