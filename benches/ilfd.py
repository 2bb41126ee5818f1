"""Radtank divider bench (bench `ilfd`): the injection-locked /2 against the oscillator it divides.

At the corner it is given, from fresh simulations only (no stored table):
  (a) the oscillator (spice/vco.spice) with its loads (cml_buf into 60 fF a side, vbn from a diode
      sg13_lv_nmos w=2u l=0.5u fed 100 uA, and the ILFD on tp at trim 8, vb from a diode w=1u l=0.13u
      fed 100 uA): every band at vtune = 0.30 V, vdd/2 and vdd - 0.30 V (the pump window); its
      frequency (the ILFD's input) and the single-ended swing at tp;
  (b) the ILFD alone (spice/ilfd.spice, 20 fF a side standing in for the CML latch's clock inputs):
      each trim code's free-running frequency, then its lock range, driven at tp's least swing over
      all bands and window points (an ideal sine into inj: the swing measured in (a) with the ILFD
      loading tp already in it). A chirp of the injection frequency, starting locked at twice the
      free-running frequency and running outward until the output slips, gives the hold range; the
      divider must also lock from free-running (at wake, after a trim change), which on these edges
      is up to about 0.85 % narrower, so each edge is then bisected by direct runs from free-running
      (4 steps over 1.25 % inside the chirp's edge, to 0.08 %). That acquisition range is the lock
      range used below;
  (c) the logic's calibration rule (Radtank architecture, "Calibration at the chosen band"): with
      vctrl at vdd/2 (pre = 1) the trim is swept from seed-4 to seed+4 (all 16 when the run reaches
      an end of the sweep), W_c = 80 count cycles; a code counts right when it is locked, fails when
      its slip makes the count >= 2 off, and may do either (gate phase) when its slip is under 2
      counts. The slip outside lock follows Adler: beat = sqrt((f - fc)^2 - dF^2) (fc, dF the lock
      range's centre and half-width), count error = W_c * beat / f. Every pass/fail choice of those
      undecided codes is tried, and both centres of an even run; the worst margin is kept;
  (d) margins: for each band, min(f_lo - lock_lo, lock_hi - f_hi)/f * 100 of the chosen code over
      the band's span in the window; also the same code after a one-band correction (band +-1, trim
      kept).
Figures: margin_pct (least of the two cases), margin_cal_pct, margin_kept_pct, fr_lo_ghz, fr_hi_ghz
(free-running output range over codes), lock_pct_min (least of the two half lock ranges of any code,
measured from twice its free-running frequency, % of input), swing_min_v (tp's least swing).
Tables go to the run's folder: ilfd_bands.txt, ilfd_codes.txt. Exits non-zero if any simulation fails
or a figure can't be measured.
"""
import copy
import os
import itertools
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import rtsim  # noqa: E402

VWIN = 0.30          # pump window: vctrl from 0.30 V to vdd - 0.30 V
WC = 80              # calibration window, count cycles (Radtank architecture)
NPROC = int(os.environ.get("RT_NPROC", "4"))   # at most 4 ngspice at once, each in its own folder
SPAN = 0.10          # chirp from the free-running centre out to +-10 % of the input
RATE1 = 1.2e16       # chirp rate, Hz/s (12 MHz/ns)
T_LOCK = 8e-9        # injection held at the centre this long before the chirp starts
CLOAD = "20f"        # stand-in for the CML latch's clock-input pair on op and on


def bitsrc(prefix, names, code, vdd):
    n = len(names)
    return "\n".join(f"v{prefix}{nm} {nm} 0 dc {vdd if (code >> (n - 1 - i)) & 1 else 0}"
                     for i, nm in enumerate(names))


BAND = ["band4", "band3", "band2", "band1", "band0"]
TRIM = ["trim3", "trim2", "trim1", "trim0"]


class Pool:
    """At most NPROC ngspice runs at once, each in its own subfolder of the corner's folder."""

    def __init__(self, corner):
        self.slots = []
        for i in range(NPROC):
            c = copy.copy(corner)
            c.dir = corner.dir / f"w{i}"
            c.dir.mkdir(parents=True, exist_ok=True)
            (c.dir / ".spiceinit").write_text((corner.dir / ".spiceinit").read_text())
            self.slots.append(c)
        self.free = list(range(NPROC))
        self.lock = threading.Lock()

    def run(self, name, body, levels):
        with self.lock:
            i = self.free.pop()
        try:
            c = self.slots[i]
            text = rtsim.run(c, name, body, levels=levels)
            return text, c.dir
        finally:
            with self.lock:
                self.free.append(i)

    def map(self, fn, items):
        with ThreadPoolExecutor(max_workers=NPROC) as ex:
            return list(ex.map(fn, items))


def crossings(path, col=1):
    """Rising zero crossings of one wrdata column (linear interpolation); the waveform is then removed."""
    d = np.loadtxt(path)
    os.remove(path)
    t, v = d[:, 0], d[:, col]
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# ---------------------------------------------------------------- (a) oscillator bands

def vco_group(pool, corner, bands):
    vdd = corner.vdd
    runs = []
    for b in bands:
        for k, vt in enumerate((VWIN, vdd / 2, vdd - VWIN)):
            runs.append((b, k, vt))
    lines = []
    for b, k, vt in runs:
        lines.append(f"""
alter vtune dc = {vt}
{''.join(f"alter vb{nm} dc = {vdd if (b >> (4 - i)) & 1 else 0}" + chr(10) for i, nm in enumerate(BAND))}
tran 2.4p 3n 0 2.4p
meas tran t1 when vd=0 rise=2 from=1.2n
meas tran t2 when vd=0 rise=12 from=1.2n
meas tran vmax max v(tp) from=1.2n to=3n
meas tran vmin min v(tp) from=1.2n to=3n
let f = 10/(t2-t1)
let amp = (vmax-vmin)/2
echo "rv: {b} {k} $&f $&amp"
destroy all
""")
    body = f"""
* Oscillator with its loop loads: cml_buf into 60 fF a side, the ILFD on tp (trim 8).
vdd vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
vtune vtune 0 dc {vdd/2}
{bitsrc('b', BAND, 0, vdd)}
{bitsrc('t', TRIM, 8, vdd)}
xvco tp tn vtune band4 band3 band2 band1 band0 en vdd 0 vco
ibn vdd vbn 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xbuf tp tn outp outn vbn en vdd 0 cml_buf
cop outp 0 60f
con outn 0 60f
ib vdd vb 100u
xmb vb vb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xilfd op on tp vb trim3 trim2 trim1 trim0 en vdd 0 ilfd
cl1 op 0 {CLOAD}
cl2 on 0 {CLOAD}
bd vd 0 v=v(tp)-v(tn)
.ic v(tp)={vdd/2+0.2} v(tn)={vdd/2-0.2}
.options method=trap
.control
set num_threads=1
{''.join(lines)}
.endc
"""
    name = f"vco_b{bands[0]:02d}"
    text, _ = pool.run(name, body, ("coils", "vco", "ilfd"))
    out = {}
    for ln in text.splitlines():
        if ln.startswith("rv:"):
            _, b, k, f, a = ln.split()
            out[(int(b), int(k))] = (float(f), float(a))
    if len(out) != len(runs) or any(not (f > 1e9) for f, _ in out.values()):
        raise rtsim.SimError(f"{name}: oscillator frequency not measured in every run")
    return out


# ---------------------------------------------------------------- (b) ILFD per code

def ilfd_body(corner, code, inj, tstop, out, save="v(op)-v(on)"):
    return f"""
* ILFD alone, trim {code}, injection into inj.
vdd vdd 0 dc {{vdd}}
ven en 0 dc {{vdd}}
{bitsrc('t', TRIM, code, corner.vdd)}
ib vdd vb 100u
xmb vb vb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
{inj}
xilfd op on inj vb trim3 trim2 trim1 trim0 en vdd 0 ilfd
cl1 op 0 {CLOAD}
cl2 on 0 {CLOAD}
.ic v(op)={corner.vdd+0.05} v(on)={corner.vdd-0.05}
.options method=trap
.control
set num_threads=1
set wr_singlescale
tran 2.5p {tstop} 0 2.5p uic
wrdata {out} {save}
meas tran vmax max v(op) from={tstop*0.8} to={tstop}
meas tran vmin min v(op) from={tstop*0.8} to={tstop}
meas tran idd avg i(vdd) from={tstop*0.8} to={tstop}
echo "rt: amp = $&vmax $&vmin"
let ii = -idd
echo "rt: idd = $&ii"
.endc
"""


def free_running(pool, corner, code):
    tstop = 30e-9
    name = f"fr_{code:02d}"
    text, d = pool.run(name, ilfd_body(corner, code, "vinj inj 0 dc {vdd}", tstop, name + ".txt"),
                       ("coils", "ilfd"))
    tc = crossings(d / (name + ".txt"))
    tc = tc[tc > 0.6 * tstop]
    if len(tc) < 20:
        raise rtsim.SimError(f"fr_{code:02d}: trim {code} does not oscillate free-running")
    m = rtsim.results(text)
    vmax = float(text.split("rt: amp =")[1].split()[0])
    vmin = float(text.split("rt: amp =")[1].split()[1])
    return dict(f=(len(tc) - 1) / (tc[-1] - tc[0]), amp=(vmax - vmin) / 2, idd=m.get("idd", float("nan")))


def chirp(pool, corner, code, f0, amp, sign, r1, r2, fsw, fend):
    """Injection starting at f0 (locked there over T_LOCK), then chirping outward (sign +1 up, -1 down)
    at r1 Hz/s until fsw, at r2 from there to fend (phase continuous). Returns the input frequency at
    which the output slips, or None if it never does."""
    t0 = T_LOCK
    t1 = abs(fsw - f0) / r1
    tstop = t0 + t1 + abs(fend - fsw) / r2
    tau = f"max(time-{t0},0)"
    seg1 = f"min({tau},{t1})"
    seg2 = f"max({tau}-{t1},0)"
    ph = (f"{f0}*time + {sign}*(0.5*{r1}*{seg1}*{seg1} + {r1 * t1}*{seg2} + 0.5*{r2}*{seg2}*{seg2})")
    inj = f"binj inj 0 v={{vdd}} + {amp}*sin(2*3.14159265358979*({ph}))"
    name = f"ch_{code:02d}_{'u' if sign > 0 else 'd'}{r2:.2g}"
    _, d = pool.run(name, ilfd_body(corner, code, inj, tstop, name + ".txt"), ("coils", "ilfd"))
    tc = crossings(d / (name + ".txt"))
    ta = np.maximum(tc - t0, 0)
    s1, s2 = np.minimum(ta, t1), np.maximum(ta - t1, 0)
    phin = f0 * tc + sign * (0.5 * r1 * s1 ** 2 + r1 * t1 * s2 + 0.5 * r2 * s2 ** 2)
    fin = f0 + sign * (r1 * s1 + r2 * s2)
    e = phin / 2 - np.arange(len(tc))   # output phase against half the input's, output cycles
    j0 = np.searchsorted(tc, t0)
    if j0 >= len(tc) - 2:
        raise rtsim.SimError(f"{name}: no output")
    hold = e[max(j0 - 10, 0):j0 + 1]
    if np.ptp(hold) > 0.1:
        raise rtsim.SimError(f"{name}: not locked at twice the free-running frequency")
    bad = np.where(np.abs(e[j0:] - np.median(hold)) > 0.25)[0]
    return float(fin[j0 + bad[0]]) if len(bad) else None


def direct(pool, corner, code, fin, amp, tstop=30e-9):
    """A plain run at one input frequency from free-running: is the output locked to fin/2 over the
    last 16 ns (its phase against half the input's held within 0.2 output cycle)?"""
    name = f"dr_{code:02d}_{fin/1e9:.5f}"
    inj = f"vinj inj 0 sin({{vdd}} {amp} {fin})"
    _, d = pool.run(name, ilfd_body(corner, code, inj, tstop, name + ".txt"), ("coils", "ilfd"))
    tc = crossings(d / (name + ".txt"))
    tc = tc[tc > tstop - 16e-9]
    if len(tc) < 20:
        raise rtsim.SimError(f"{name}: no output")
    e = fin * tc / 2 - np.arange(len(tc))
    return bool(np.ptp(e) < 0.2)


def lock_edges(pool, corner, codes, fr, amp):
    """Both lock edges of every code. A fast chirp from the centre, starting locked, finds where a
    locked divider lets go (the hold range, read somewhat wide by the chirp's overshoot). The divider
    must also lock from free-running (at wake, after a code change), and on these edges that range is
    narrower (by up to 0.85 % at tt), so each edge is then bisected by direct runs from free-running
    inside the chirp's edge: 4 steps over 1.25 % of the input (moved inward while its inner end does
    not lock), to 0.08 %. The lock range used everywhere is that acquisition range."""
    jobs = [(c, s) for c in codes for s in (+1, -1)]

    def fast(j):
        c, s = j
        f0 = 2 * fr[c]["f"]
        return chirp(pool, corner, c, f0, amp, s, RATE1, RATE1, f0, f0 * (1 + s * SPAN))
    hold = pool.map(fast, jobs)

    def acquire(a):
        (c, s), eh = a
        f0 = 2 * fr[c]["f"]
        out = f0 * (1 + s * SPAN) if eh is None else eh
        inn = out - s * 0.0125 * f0
        ok = False
        for _ in range(8):                       # make sure the inner end locks
            if s * (inn - f0) <= 0:
                inn, ok = f0, True               # the centre: locked in the chirp's hold
                break
            if direct(pool, corner, c, inn, amp):
                ok = True
                break
            out, inn = inn, inn - s * 0.0125 * f0
        if not ok:
            raise rtsim.SimError(f"trim {c}: no frequency locks from free-running")
        for _ in range(4):
            mid = (inn + out) / 2
            if direct(pool, corner, c, mid, amp):
                inn = mid
            else:
                out = mid
        return inn
    acq = pool.map(acquire, list(zip(jobs, hold)))
    return {(c, s): (e, h) for (c, s), e, h in zip(jobs, acq, hold)}


# ---------------------------------------------------------------- (c) calibration rule

def calibrate(fmid, lr, seed):
    """Every code the rule may choose at input frequency fmid, over gate phases (undecided codes)."""
    state = {}
    for k, (lo, hi) in lr.items():
        if lo <= fmid <= hi:
            state[k] = "pass"
        else:
            fc, df = (lo + hi) / 2, (hi - lo) / 2
            err = WC * math.sqrt(max((fmid - fc) ** 2 - df ** 2, 0.0)) / fmid
            state[k] = "fail" if err >= 2 else "either"
    und = [k for k in range(16) if state[k] == "either"]
    choices = set()
    for combo in itertools.product((False, True), repeat=len(und)):
        ok = {k: state[k] == "pass" for k in range(16)}
        ok.update(dict(zip(und, combo)))
        lo_w, hi_w = max(seed - 4, 0), min(seed + 4, 15)
        while True:
            runs, start = [], None
            for k in range(lo_w, hi_w + 2):
                if k <= hi_w and ok[k]:
                    start = k if start is None else start
                elif start is not None:
                    runs.append((start, k - 1))
                    start = None
            if not runs:
                if (lo_w, hi_w) == (0, 15):
                    break
                lo_w, hi_w = 0, 15
                continue
            n = max(b - a for a, b in runs)
            longest = [r for r in runs if r[1] - r[0] == n]
            if any((a == lo_w and a > 0) or (b == hi_w and b < 15) for a, b in longest) and (lo_w, hi_w) != (0, 15):
                lo_w, hi_w = 0, 15          # the run reaches an end of the sweep: widen
                continue
            for a, b in longest:
                choices.add(math.floor((a + b) / 2))
                choices.add(math.ceil((a + b) / 2))
            break
    return sorted(choices)


def margin(flo, fhi, fmid, lo, hi):
    return min(flo - lo, hi - fhi) / fmid * 100


def main():
    corner = rtsim.Corner()
    pool = Pool(corner)
    vdd = corner.vdd
    if "vco_core" not in corner.cells or "cml_buf" not in corner.cells:
        raise rtsim.SimError("the oscillator's leaves (vco_core, cml_buf) are not in the netlist")
    # (a) oscillator: 32 bands x 3 points, 4 groups of 8 bands
    groups = [list(range(i, i + 8)) for i in range(0, 32, 8)]
    vco = {}
    for part in pool.map(lambda g: vco_group(pool, corner, g), groups):
        vco.update(part)
    bands = {}
    for b in range(32):
        f = [vco[(b, k)][0] for k in range(3)]
        bands[b] = dict(flo=min(f[0], f[2]), fhi=max(f[0], f[2]), fmid=f[1],
                        amp=min(vco[(b, k)][1] for k in range(3)))
    swing = min(v["amp"] for v in bands.values())
    swing_max = max(vco[key][1] for key in vco)

    # (b) ILFD: free-running, then lock edges at tp's least swing
    codes = list(range(16))
    frl = pool.map(lambda c: free_running(pool, corner, c), codes)
    fr = dict(zip(codes, frl))
    edges = lock_edges(pool, corner, codes, fr, swing)
    lr = {c: (edges[(c, -1)][0], edges[(c, +1)][0]) for c in codes}
    # (c), (d) calibration at each band, then the one-band correction with the trim kept
    cal, kept = [], []
    rows = []
    for b in range(32):
        B = bands[b]
        seed = min(codes, key=lambda c: abs((lr[c][0] + lr[c][1]) / 2 - B["fmid"]))
        picks = calibrate(B["fmid"], lr, seed)
        if not picks:
            m_cal, m_kept = -100.0, -100.0
        else:
            m_cal = min(margin(B["flo"], B["fhi"], B["fmid"], *lr[k]) for k in picks)
            nb = [n for n in (b - 1, b + 1) if 0 <= n < 32]
            m_kept = min(margin(bands[n]["flo"], bands[n]["fhi"], bands[n]["fmid"], *lr[k])
                         for k in picks for n in nb)
        cal.append(m_cal)
        kept.append(m_kept)
        rows.append(f"{b:4d} {B['flo']/1e9:9.4f} {B['fmid']/1e9:9.4f} {B['fhi']/1e9:9.4f} {B['amp']:7.3f}"
                    f" {seed:4d} {','.join(map(str, picks)) or '-':>8s} {m_cal:8.2f} {m_kept:8.2f}")
    (corner.dir / "ilfd_bands.txt").write_text(
        f"# corner {corner.name}: oscillator bands (GHz, input of the ILFD), tp swing (V), seed, chosen trim(s),"
        f" margins (%)\n# band  f_lo  f(vdd/2)  f_hi  swing_min  seed  chosen  margin_cal  margin_kept\n"
        + "\n".join(rows) + "\n")
    crow = []
    half = []
    for c in codes:
        f0 = 2 * fr[c]["f"]
        lo, hi = lr[c]
        half.append(min(f0 - lo, hi - f0) / f0 * 100)
        crow.append(f"{c:4d} {fr[c]['f']/1e9:8.4f} {fr[c]['amp']:6.3f} {fr[c]['idd']*1e3:6.3f}"
                    f" {lo/1e9:8.4f} {hi/1e9:8.4f} {(lo/f0-1)*100:7.2f} {(hi/f0-1)*100:7.2f}"
                    f"   {(edges[(c,-1)][1] or 0)/1e9:8.4f} {(edges[(c,1)][1] or 0)/1e9:8.4f}")
    (corner.dir / "ilfd_codes.txt").write_text(
        f"# corner {corner.name}: injection {swing:.3f} V peak at inj (tp's least swing; largest {swing_max:.3f} V)\n"
        "# code  f_free(GHz)  amp_free(V)  idd(mA)  lock_lo  lock_hi (GHz, input, from free-running)  lo%  hi%"
        "  hold_lo  hold_hi (GHz, fast chirp from locked; 0 = beyond +-10 %)\n"
        + "\n".join(crow) + "\n")

    m_cal, m_kept = min(cal), min(kept)
    print(f"margin_pct = {min(m_cal, m_kept):.3f}")
    print(f"margin_cal_pct = {m_cal:.3f}")
    print(f"margin_kept_pct = {m_kept:.3f}")
    print(f"fr_lo_ghz = {min(fr[c]['f'] for c in codes)/1e9:.4f}")
    print(f"fr_hi_ghz = {max(fr[c]['f'] for c in codes)/1e9:.4f}")
    print(f"lock_pct_min = {min(half):.3f}")
    print(f"swing_min_v = {swing:.4f}")


if __name__ == "__main__":
    try:
        main()
    except rtsim.SimError as e:
        print(f"ilfd bench: {e}", file=sys.stderr)
        sys.exit(1)
