# =====================================================================================================
# blocks.py: block runs shared by the benches and the fit
# =====================================================================================================
from concurrent.futures import ThreadPoolExecutor
import copy
import os
import threading

import numpy as np

from benches import rtsim

BAND  = ["band4", "band3", "band2", "band1", "band0"]
TRIM  = ["trim3", "trim2", "trim1", "trim0"]
ICP   = ["icp2", "icp1", "icp0"]
WAKE  = ["wk3", "wk2", "wk1", "wk0"]
NPROC = int(os.environ.get("RT_NPROC", "2"))   # ngspice runs at once in one bench, each in its own folder


def bits(code, n):
    """Binary digits of code, most significant first."""
    return [(code >> (n - 1 - i)) & 1 for i in range(n)]


def bitsrc(prefix, names, code, vdd):
    """DC sources v<prefix><name> holding each bit of code at 0 or vdd."""
    return "\n".join(f"v{prefix}{nm} {nm} 0 dc {vdd if b else 0}" for nm, b in zip(names, bits(code, len(names))))


def alter_bits(prefix, names, code, vdd):
    """.control lines that set the sources of bitsrc() to another code."""
    return "".join(f"alter v{prefix}{nm} dc = {vdd if b else 0}\n" for nm, b in zip(names, bits(code, len(names))))


class Pool:
    """At most nproc ngspice runs at once, each in its own subfolder of the corner's folder; a run asked
    for while every folder is busy waits for one (so jobs that each start runs may go side by side)."""

    def __init__(self, corner, nproc=NPROC):
        self.slots = []
        for i in range(nproc):
            c = copy.copy(corner)
            c.dir = corner.dir / f"w{i}"
            c.dir.mkdir(parents=True, exist_ok=True)
            (c.dir / ".spiceinit").write_text((corner.dir / ".spiceinit").read_text())
            self.slots.append(c)
        self.free = list(range(nproc))
        self.cond = threading.Condition()
        self.nproc = nproc

    def run(self, name, body, levels, minutes=30):
        with self.cond:
            self.cond.wait_for(lambda: self.free)
            i = self.free.pop()
        try:
            c = self.slots[i]
            return rtsim.run(c, name, body, levels=levels, minutes=minutes), c.dir
        finally:
            with self.cond:
                self.free.append(i)
                self.cond.notify()

    def map(self, fn, items):
        with ThreadPoolExecutor(max_workers=self.nproc) as ex:
            return list(ex.map(fn, items))


DIV_LEVELS = ("coils", "ilfd", "cml_div2", "divider")


def divider_deck(vdd, trim, f_in, amp, t_rel):
    """The divider chain alone: bias cell, trim, injected by a sine at f_in of amplitude amp, rstb
    released straight (no wrel) at t_rel; fb unloaded, d2p/d2n the ILFD's output."""
    return f"""
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
{bitsrc('t', TRIM, trim, vdd)}
xbias en vbn vb ibias vdd 0 bias
vibias ibias nib 0
rib nib 0 1k
vinj inj 0 sin({vdd/2} {amp:.4f} {f_in:.6e})
vrst rstb 0 pwl(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {vdd})
* The wake code at its reset value (8), the ILFD's polarity as in operation.
{bitsrc('w', WAKE, 8, vdd)}
vwpol wpol 0 dc 0
xdiv inj vb trim3 trim2 trim1 trim0 en rstb wk3 wk2 wk1 wk0 wpol fb d2p d2n vbn vdd 0 divider
"""


OSC_LEVELS = ("coils", "vco", "ilfd")

# The oscillator's loads in the loop, shared by the oscillator runs and the fit's start-up run: the
# bias cell, cml_buf into 60 fF a side, and the ILFD on tp.
OSC_LOADS = """xbias en vbn vb ibias vdd 0 bias
* ibias (the pump's reference) into a diode-like 1 kohm, as the pump's input would sink it.
vibias ibias nib 0
rib nib 0 1k
xvco tp tn vtune band4 band3 band2 band1 band0 en vdd 0 vco
xbuf tp tn outp outn vbn en vdd 0 cml_buf
cop outp 0 60f
con outn 0 60f
xilfd op on tp vb trim3 trim2 trim1 trim0 en vdd 0 ilfd"""


def oscillator_deck(vdd, trim=8):
    """Oscillator with its loop loads: bias cell, cml_buf into 60 fF a side, the ILFD (trim) on tp."""
    return f"""
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
vtune vtune 0 dc {vdd/2}
{bitsrc('b', BAND, 0, vdd)}
{bitsrc('t', TRIM, trim, vdd)}
{OSC_LOADS}
bd vd 0 v=v(tp)-v(tn)
.ic v(tp)={vdd/2+0.2} v(tn)={vdd/2-0.2}
.options method=trap
"""


def osc_measure(name, tag):
    """.control lines for one point of run NAME: frequency and tp amplitude after the kick, one row
    `ro TAG f amp` of the run's values file."""
    return f"""tran 2.5p 4.5n 0 2.5p
meas tran t1 when vd=0 rise=3 from=1.5n
meas tran t2 when vd=0 rise=19 from=1.5n
meas tran vmax max v(tp) from=3n to=4.5n
meas tran vmin min v(tp) from=3n to=4.5n
let f = 16/(t2-t1)
let amp = (vmax-vmin)/2
{rtsim.put(name, "ro", tag, "$&f", "$&amp")}
destroy all
"""


def osc_sweep(pool, corner, points, group=24, trim=8):
    """Frequency and tp amplitude of the loaded oscillator at each (band, vtune) point."""
    vdd = corner.vdd
    points = list(points)
    groups = [points[i:i + group] for i in range(0, len(points), group)]

    def one(k):
        name = f"osc_{k:02d}"
        body = oscillator_deck(vdd, trim) + ".control\n"
        for j, (b, vt) in enumerate(groups[k]):
            body += alter_bits("b", BAND, b, vdd) + f"alter vtune dc = {vt}\n" + osc_measure(name, j)
        body += ".endc\n"
        _, d = pool.run(name, body, OSC_LEVELS)
        rows = rtsim.values(d, name, {"ro": 3})["ro"]
        if [j for j, _, _ in rows] != list(range(len(groups[k]))):
            raise rtsim.SimError(f"{name}: {len(rows)} points written of {len(groups[k])}")
        got = {groups[k][int(j)]: (f, a) for j, f, a in rows}
        if any(not (f > 1e9) for f, _ in got.values()):
            raise rtsim.SimError(f"{name}: the oscillator did not oscillate at every point")
        return got

    out = {}
    for part in pool.map(one, range(len(groups))):
        out.update(part)
    return out


# ---------------------------------------------------------------- the PFD and pump as the top feeds them

def pfd_top_deck(vdd, ref_edges, tref, t_d16, code, vc, wr="pfd_top.txt"):
    """The PFD and pump with the inputs and loads the top gives them (spice/radtank.spice): ref from a 50 ohm
    source with 50 ps edges through refbuf, refb loaded by the logic's ref/2 stage (xclk) and by the release
    sampler's three input gates (wrel's MP3, MN5 and MN7, drawn here alone: the whole sampler, held released,
    cost a third of the run's time, and without it refb's edge moves 0.9 ps and the charge against the offset
    0.4 fC, by hand at tt); fb from the divider's last TSPC stage (xd32) through its output buffer (xfbbuf, as
    in the divider), the stage clocked by d16 as the stage before gives it (a square wave at 2 fref from t_d16 with 75 ps rising and 64 ps falling edges, the tt edges of
    xd16's output linearised: its 20-80 % times 45 and 38 ps; with xd16 itself in the deck the charge against
    the offset moves by 0.7 fC, by hand at tt) and loaded by fb/2 (xfb2) and the wake sampler (xws); the real
    bias cell; vctrl held at vc by vvc. ref_edges: the rising edges of ref (s), each high for half a period;
    the PFD and wsamp leave reset half a period before the first. Writes refb, fb and i(vvc) (positive into
    vctrl) to wr."""
    t_open = ref_edges[0] - tref / 2      # the PFD and the sampler leave reset half a period before ref's
    if t_open < 0.5e-9:                   # first edge: no fb edge reaches the pump before that comparison
        raise ValueError("pfd_top_deck: the first ref edge comes too early to open the PFD before it")
    pts = ["0 0"]
    for t in ref_edges:
        pts += [f"{t:.6e} 0", f"{t + 50e-12:.6e} {vdd}", f"{t + tref / 2:.6e} {vdd}", f"{t + tref / 2 + 50e-12:.6e} 0"]
    lines = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    src = "vref refs 0 pwl(" + "\n+ ".join(lines) + ")"
    return f"""
vdd vdd 0 dc {vdd}
vbias_en bias_en 0 dc {vdd}
xbias bias_en vbn vb ibias vdd 0 bias
{src}
rref refs ref 50
xrefbuf ref refb vdd 0 refbuf
xclk refb vdd clk clkb vdd 0 tspc_div2
xrelp3 vdd refb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xreln5 0 refb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xreln7 0 refb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vdrst drst 0 pwl(0 0 0.2n 0 0.25n {vdd})
vd16 d16 0 pulse(0 {vdd} {t_d16:.6e} 75p 64p {tref / 4 - 69.5e-12:.6e} {tref / 2:.6e})
xd32 d16 drst 0 fbr vdd 0 tspc_div2c
xfbbuf fbr fb vdd 0 refbuf
xfb2 fb vdd fb2 fb2b vdd 0 tspc_div2
vrst rstb 0 pwl(0 0 {t_open:.6e} 0 {t_open + 50e-12:.6e} {vdd})
xpfd refb fb rstb up upb dn dnb vdd 0 pfd
xws up dn rstb wlate vdd 0 wsamp
ven en 0 dc {vdd}
vpre pre 0 dc 0
vfast fast 0 dc 0
{bitsrc('c', ICP, code, vdd)}
vvc vctrl 0 dc {vc:.5f}
xcp up upb dn dnb en pre icp2 icp1 icp0 fast vctrl ibias vdd 0 cp
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
tran 1p {ref_edges[-1] + tref:.6e} 0 20p
wrdata {wr} v(refb) v(fb) i(vvc)
.endc
"""


def pfd_cycles(data, vdd, tref, n):
    """From pfd_top_deck's trace: each of the first n refb rising edges after the first, with the fb - refb
    offset there (s) and the net charge into vctrl (C) from half a period before it to half a period after."""
    t, r, f, i = data[:, 0], data[:, 1], data[:, 2], data[:, 3]

    def rising(v):
        k = np.where((v[:-1] < vdd / 2) & (v[1:] >= vdd / 2))[0]
        return t[k] + (vdd / 2 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    tr, tf = rising(r), rising(f)
    q = np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1]) / 2 * np.diff(t))])
    out = []
    for a in tr[:n]:
        if a - tref / 2 < t[0] or a + tref / 2 > t[-1] or not len(tf):
            break
        b = tf[np.argmin(abs(tf - a))]
        out.append((float(a), float(b - a), float(np.interp(a + tref / 2, t, q) - np.interp(a - tref / 2, t, q))))
    return out
