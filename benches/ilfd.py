# =====================================================================================================
# ilfd.py: injection-locked divider against its oscillator
# =====================================================================================================
# Usage: python3 -m benches.ilfd
import itertools
import math

import numpy as np

from benches import blocks, record, rtsim

VWIN        = 0.30    # pump window: vctrl from 0.30 V to vdd - 0.30 V
WC          = 80      # calibration window, count cycles (Radtank architecture)
L_TANK      = 1e-9    # the oscillator's coil, differential (spice/vco.spice)
FIT_BANDS   = [0, 1, 2, 4, 8, 16]
CHECK_BANDS = [15, 31]
FIT_CODES   = [0, 1, 2, 4, 8]
CHECK_CODE  = 15
T_FREE      = 12e-9   # free-running run; frequency over its second half
T_DIRECT    = 16e-9   # direct run; locked when held over the last T_JUDGE
T_JUDGE     = 8e-9
RES         = 0.0025  # edge resolution, share of the input
NEAR        = 0.02    # edges within this share of the bands' range are measured
R_FIRST     = 0.075   # first guess of a relative lock edge (7.4-8.1 % at tt)
LEVELS      = ("coils", "ilfd", "cml_div2")


# ---------------------------------------------------------------- (a), (b) oscillator

def bit_fit(meas, codes, nbits):
    """1/f^2 of every code from code 0 and the one-bit codes (capacitances add)."""
    y0 = meas[0] ** -2
    out = {}
    for c in codes:
        y = y0 + sum((meas[1 << k] ** -2 - y0) for k in range(nbits) if (c >> k) & 1)
        out[c] = y ** -0.5
    return out


def oscillator(pool, corner):
    vdd = corner.vdd
    vts = (VWIN, vdd / 2, vdd - VWIN)
    pts = [(b, v) for b in FIT_BANDS + CHECK_BANDS for v in vts]
    got = blocks.osc_sweep(pool, corner, pts, group=12)
    bands, err = {}, 0.0
    per_v = []
    for v in vts:
        fit = bit_fit({b: got[(b, v)][0] for b in FIT_BANDS}, range(32), 5)
        err = max(err, max(abs(fit[b] / got[(b, v)][0] - 1) * 100 for b in CHECK_BANDS))
        per_v.append(fit)
    if err > 0.2:
        raise rtsim.SimError(f"the bank's bit fit misses the check bands by {err:.3f} %")
    for b in range(32):
        f = [per_v[k][b] for k in range(3)]
        bands[b] = dict(flo=min(f[0], f[2]), fhi=max(f[0], f[2]), fmid=f[1])
    swing = min(a for _, a in got.values())
    # (b) the tank's resistance at tp: band 31 at vdd/2 with 1 kohm through 10 pF on tp
    body = (blocks.oscillator_deck(vdd).replace(".options", "rx tp xrx 1k\ncx xrx 0 10p\n.options")
            + ".control\n" + blocks.alter_bits("b", blocks.BAND, 31, vdd) + f"alter vtune dc = {vdd/2}\n"
            + blocks.osc_measure("osc_rth", 0) + ".endc\n")
    _, d = pool.run("osc_rth", body, blocks.OSC_LEVELS)
    a1 = [a for _, _, a in rtsim.values(d, "osc_rth", {"ro": 3})["ro"]]
    if len(a1) != 1 or not a1[0] > 0.05:
        raise rtsim.SimError("osc_rth: the loaded oscillator's swing was not measured")
    rth = 1e3 * (got[(31, vdd / 2)][1] / a1[0] - 1)
    if not 1 < rth < 500:
        raise rtsim.SimError(f"osc_rth: tank resistance at tp {rth:.1f} ohm is not plausible")
    return bands, swing, rth, err


# ---------------------------------------------------------------- (c) the ILFD's deck

def bias_point(pool, corner):
    """vb and vbn of the real bias cell at this corner (one operating point)."""
    vdd = corner.vdd
    body = f"""
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
xbias en vbn vb ibias vdd 0 bias
vibias ibias nib 0
rib nib 0 1k
.control
op
{rtsim.put("bias_op", "vb", "$&v(vb)")}
{rtsim.put("bias_op", "vbn", "$&v(vbn)")}
.endc
"""
    _, d = pool.run("bias_op", body, ("coils",))
    r = rtsim.scalars(d, "bias_op", ("vb", "vbn"))
    if not (0.3 < r["vb"] < vdd and 0.3 < r["vbn"] < vdd):
        raise rtsim.SimError(f"bias_op: no bias point ({r})")
    return r["vb"], r["vbn"]


def thevenin(fin, amp, rth, dc):
    """The oscillator at tp as a source: a sine at fin behind R_th || L/4 || C_th tuned to fin."""
    lth = L_TANK / 4
    cth = 1 / ((2 * math.pi * fin) ** 2 * lth)
    return (f"vth th 0 sin({dc} {amp} {fin})\nrth th inj {rth}\nlth th inj {lth}\ncth th inj {cth}\n")


def ilfd_deck(corner, code, bias, src, tstop, name):
    """The run NAME: its waveform op - on into NAME.txt, its amplitude and supply current into its
    values file."""
    vdd = corner.vdd
    vb, vbn = bias
    return f"""
* ILFD, trim {code}, op/on loading the first CML divider; vb, vbn at the bias cell's operating point.
vdd vdd 0 dc {vdd}
ven en 0 dc {vdd}
{blocks.bitsrc('t', blocks.TRIM, code, vdd)}
vvb vb 0 dc {vb}
vvbn vbn 0 dc {vbn}
{src}
xilfd op on inj vb trim3 trim2 trim1 trim0 en vdd 0 ilfd
xdiv op on vdd d4p d4n vbn vdd 0 cml_div2
* The release flip-flop's clock pairs (wrel), as 13 fF a side: the first divider's 53 fF scaled by
* clock-device width (8 um against 32); the cell itself doubled the run's devices and CPU.
crelp op 0 13f
creln on 0 13f
.ic v(op)={vdd+0.05} v(on)={vdd-0.05}
.options method=trap
.control
set wr_singlescale
tran 2.5p {tstop} 0 2.5p
wrdata {name}.txt v(op)-v(on)
meas tran vmax max v(op) from={tstop*0.6} to={tstop} > /dev/null
meas tran vmin min v(op) from={tstop*0.6} to={tstop} > /dev/null
meas tran idd avg i(vdd) from={tstop*0.6} to={tstop} > /dev/null
let amp = (vmax-vmin)/2
let ii = -idd
{rtsim.put(name, "amp", "$&amp")}
{rtsim.put(name, "idd", "$&ii")}
.endc
"""


def crossings(folder, name):
    """Rising zero crossings of run NAME's waveform (linear interpolation); the file is then removed."""
    d = rtsim.wrdata(folder / f"{name}.txt", name, 2)
    t, v = d[:, 0], d[:, 1]
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# ---------------------------------------------------------------- (d), (e) free-running, lock edges

class Divider:
    """The ILFD at one corner, with its loads, bias and injection source; runs on the pool."""

    def __init__(self, pool, corner, bias, amp, rth):
        self.pool, self.corner, self.bias, self.amp, self.rth = pool, corner, bias, amp, rth
        self.runs = 0

    def free(self, code):
        name = f"fr_{code:02d}"
        src = f"vth inj 0 dc {self.corner.vdd/2}\n"
        _, d = self.pool.run(name, ilfd_deck(self.corner, code, self.bias, src, T_FREE, name), LEVELS)
        self.runs += 1
        tc = crossings(d, name)
        tc = tc[tc > T_FREE / 2]
        if len(tc) < 12:
            raise rtsim.SimError(f"{name}: trim {code} does not oscillate free-running")
        r = rtsim.scalars(d, name, ("amp", "idd"))
        return dict(f=(len(tc) - 1) / (tc[-1] - tc[0]), amp=r["amp"], idd=r["idd"])

    def locks(self, code, fin):
        """A run at input fin from the kick: is the output held at fin/2 over the last T_JUDGE?"""
        name = f"dr_{code:02d}_{fin/1e9:.5f}"
        src = thevenin(fin, self.amp, self.rth, self.corner.vdd / 2)
        _, d = self.pool.run(name, ilfd_deck(self.corner, code, self.bias, src, T_DIRECT, name), LEVELS)
        self.runs += 1
        tc = crossings(d, name)
        (d / f"{name}.values").unlink(missing_ok=True)     # its amplitude and current: not used here
        tc = tc[tc > T_DIRECT - T_JUDGE]
        if len(tc) < 20:
            raise rtsim.SimError(f"{name}: no output")
        e = fin * tc / 2 - np.arange(len(tc))
        return bool(np.ptp(e) < 0.2)

    def edge(self, code, f0, side, r_pred, first):
        """Relative lock edge (share of f0 = 2 f_free) on one side (+1 up, -1 down)."""
        step = 0.01 if first else RES
        f = lambda r: f0 * (1 + side * r)   # noqa: E731
        r = max(r_pred - step / 2, 0.0)
        if self.locks(code, f(r)):
            r_in = r
            while True:
                r += step
                if r > 0.2:
                    raise rtsim.SimError(f"trim {code}: still locked at 20 % from twice its free-running frequency")
                if not self.locks(code, f(r)):
                    r_out = r
                    break
                r_in = r
        else:
            r_out = r
            while True:
                r -= step
                if r <= 0:
                    raise rtsim.SimError(f"trim {code}: no frequency locks from free-running on side {side:+d}")
                if self.locks(code, f(r)):
                    r_in = r
                    break
                r_out = r
        while r_out - r_in > RES * 1.01:
            mid = (r_in + r_out) / 2
            if self.locks(code, f(mid)):
                r_in = mid
            else:
                r_out = mid
        return r_in


def free_running(dv, pool):
    """Free-running frequency of every code from the bit codes; code 15 as the check."""
    runs = pool.map(dv.free, FIT_CODES + [CHECK_CODE])
    meas = dict(zip(FIT_CODES + [CHECK_CODE], runs))
    fit = bit_fit({c: meas[c]["f"] for c in FIT_CODES}, range(16), 4)
    err = abs(fit[CHECK_CODE] / meas[CHECK_CODE]["f"] - 1) * 100
    if err > 0.5:
        raise rtsim.SimError(f"the trim bits' fit misses code {CHECK_CODE} by {err:.3f} %")
    fr = {c: dict(f=fit[c], amp=meas[c]["amp"] if c in meas else float("nan"),
                  idd=meas[c]["idd"] if c in meas else float("nan")) for c in range(16)}
    return fr, err


def lock_ranges(dv, pool, fr, f_lo, f_hi):
    """Both lock edges of every code (e). Returns {code: (lo, hi)} and {(code, side): measured?}."""
    codes = range(16)

    def one_side(side):
        # Walk the codes from the one whose edge (at 6 %) lies nearest the middle of the range.
        f0 = {c: 2 * fr[c]["f"] for c in codes}
        mid = (f_lo + f_hi) / 2
        start = min(codes, key=lambda c: abs(f0[c] * (1 + side * R_FIRST) - mid))
        r = {start: dv.edge(start, f0[start], side, R_FIRST, True)}
        meas = {start: True}
        for walk in (range(start + 1, 16), range(start - 1, -1, -1)):
            done = [start]
            for c in walk:
                # prediction: the middle of the last measured code's final bracket
                pred = r[done[-1]] + RES / 2
                fe = f0[c] * (1 + side * pred)
                if f_lo * (1 - NEAR) <= fe <= f_hi * (1 + NEAR):
                    r[c] = dv.edge(c, f0[c], side, pred, False)
                    meas[c] = True
                    done.append(c)
                else:
                    r[c] = r[done[-1]]
                    meas[c] = False
        return {c: f0[c] * (1 + side * r[c]) for c in codes}, meas

    (hi, mhi), (lo, mlo) = pool.map(one_side, (+1, -1))
    lr = {c: (lo[c], hi[c]) for c in codes}
    measured = {**{(c, -1): mlo[c] for c in codes}, **{(c, +1): mhi[c] for c in codes}}
    return lr, measured


# ---------------------------------------------------------------- (f) calibration rule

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


def evaluate(bands, lr, measured, swing):
    """(f), (g) at every band: margins, table rows, and the estimated edges a margin rests on."""
    cal, kept, rows, need = [], [], [], set()
    for b in range(32):
        B = bands[b]
        seed = min(range(16), key=lambda c: abs((lr[c][0] + lr[c][1]) / 2 - B["fmid"]))
        picks = calibrate(B["fmid"], lr, seed)
        if not picks:
            m_cal, m_kept = -100.0, -100.0
        else:
            m_cal = min(margin(B["flo"], B["fhi"], B["fmid"], *lr[k]) for k in picks)
            nb = [n for n in (b - 1, b + 1) if 0 <= n < 32]
            m_kept = min(margin(bands[n]["flo"], bands[n]["fhi"], bands[n]["fmid"], *lr[k])
                         for k in picks for n in nb)
            for k in picks:
                for n in [b] + nb:
                    lo, hi = lr[k]
                    side = -1 if bands[n]["flo"] - lo <= hi - bands[n]["fhi"] else +1
                    if not measured[(k, side)]:
                        need.add((k, side))
        cal.append(m_cal)
        kept.append(m_kept)
        rows.append(f"{b:4d} {B['flo']/1e9:9.4f} {B['fmid']/1e9:9.4f} {B['fhi']/1e9:9.4f} {swing:7.3f}"
                    f" {seed:4d} {','.join(map(str, picks)) or '-':>8s} {m_cal:8.2f} {m_kept:8.2f}")
    return cal, kept, rows, need


def main():
    corner = rtsim.Corner()
    pool = blocks.Pool(corner)
    for cell in ("vco_core", "cml_buf", "ilfd_core", "cml_latch", "bias"):
        if f".subckt {cell} " not in corner.cells:
            raise rtsim.SimError(f"the leaf {cell} is not in the netlist")
    bands, swing, rth, osc_err = oscillator(pool, corner)
    bias = bias_point(pool, corner)
    dv = Divider(pool, corner, bias, swing, rth)
    fr, fr_err = free_running(dv, pool)
    f_lo = min(b["flo"] for b in bands.values())
    f_hi = max(b["fhi"] for b in bands.values())
    lr, measured = lock_ranges(dv, pool, fr, f_lo, f_hi)
    codes = list(range(16))

    # Calibrate every band; where a margin rests on an estimated edge, measure that edge and redo.
    for _ in range(4):
        cal, kept, rows, need = evaluate(bands, lr, measured, swing)
        if not need:
            break
        for (k, side) in sorted(need):
            f0 = 2 * fr[k]["f"]
            near = min((c for c in codes if measured[(c, side)]), key=lambda c: abs(c - k))
            r_pred = (lr[near][1] / (2 * fr[near]["f"]) - 1) if side > 0 else (1 - lr[near][0] / (2 * fr[near]["f"]))
            r = dv.edge(k, f0, side, r_pred + RES / 2, False)
            lr[k] = (f0 * (1 - r), lr[k][1]) if side < 0 else (lr[k][0], f0 * (1 + r))
            measured[(k, side)] = True
    else:
        raise rtsim.SimError("margins still rest on estimated edges after four passes")
    (corner.dir / "ilfd_bands.txt").write_text(
        f"# corner {corner.name}: oscillator bands (GHz, input of the ILFD; bit fit, Radtank ilfd bench (a)),"
        f" tp swing used (V), seed, chosen trim(s), margins (%)\n"
        f"# band  f_lo  f(vdd/2)  f_hi  swing  seed  chosen  margin_cal  margin_kept\n" + "\n".join(rows) + "\n")
    crow, half = [], []
    for c in codes:
        f0 = 2 * fr[c]["f"]
        lo, hi = lr[c]
        if measured[(c, -1)]:
            half.append((f0 - lo) / f0 * 100)
        if measured[(c, +1)]:
            half.append((hi - f0) / f0 * 100)
        tag = lambda s: "meas" if measured[(c, s)] else "est"   # noqa: E731
        crow.append(f"{c:4d} {fr[c]['f']/1e9:8.4f} {fr[c]['amp']:6.3f} {fr[c]['idd']*1e3:6.3f}"
                    f" {lo/1e9:8.4f} {hi/1e9:8.4f} {(lo/f0-1)*100:7.2f} {(hi/f0-1)*100:7.2f}   {tag(-1)} {tag(+1)}")
    (corner.dir / "ilfd_codes.txt").write_text(
        f"# corner {corner.name}: injection {swing:.3f} V peak behind {rth:.1f} ohm (tp's least swing, the tank's"
        f" resistance at tp); vb {bias[0]:.4f} V, vbn {bias[1]:.4f} V\n"
        "# code  f_free(GHz; codes 0,1,2,4,8,15 run, others from the bit fit)  amp_free(V)  idd(mA)"
        "  lock_lo  lock_hi (GHz, input, from free-running)  lo%  hi%  edges measured or estimated\n"
        + "\n".join(crow) + "\n")
    if not half:
        raise rtsim.SimError("no lock edge was measured")

    m_cal, m_kept = min(cal), min(kept)
    print(f"margin_pct = {min(m_cal, m_kept):.3f}")
    print(f"margin_cal_pct = {m_cal:.3f}")
    print(f"margin_kept_pct = {m_kept:.3f}")
    print(f"fr_lo_ghz = {min(fr[c]['f'] for c in codes)/1e9:.4f}")
    print(f"fr_hi_ghz = {max(fr[c]['f'] for c in codes)/1e9:.4f}")
    print(f"lock_pct_min = {min(half):.3f}")
    print(f"swing_min_v = {swing:.4f}")
    print(f"rth_ohm = {rth:.2f}")
    print(f"osc_fit_err_pct = {osc_err:.4f}")
    print(f"ilfd_fit_err_pct = {fr_err:.4f}")
    print(f"edges_measured = {sum(measured.values())}")
    print(f"ilfd_runs = {dv.runs}")
    return dict(name="ilfd", bench="ilfd", where=corner.dir, corner=corner.name,
                by_hand=f"RT_CORNER={corner.name} python3 -m benches.ilfd")


if __name__ == "__main__":
    record.main(main, "ilfd bench", (rtsim.SimError, KeyError, ValueError))
