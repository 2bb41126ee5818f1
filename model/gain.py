# =====================================================================================================
# gain.py: the linear loop, and the pump code of each band from its gain
# =====================================================================================================
import math
from pathlib import Path

import numpy as np

from model.loop import N
from model.params import Params

KVCO_NOM           = 110e6   # Hz/V
ICP_NOM            = 0.6e-3  # A
GAIN_NOM           = KVCO_NOM * ICP_NOM
GAIN_MIN, GAIN_MAX = 0.85, 1.4
VWIN               = 0.30
NWIN               = 13      # points over the window at which the ratio is judged
CASES              = Path(__file__).resolve().parent.parent / "tests" / "cases"
FGRID              = np.logspace(4, 9, 1500)   # the linear loop's frequency grid, 10 kHz .. 1 GHz


def z_filter(p, s):
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    return (1 + s * p.r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * p.r * cs))


def open_loop(p, icp, kvco, f):
    s = 2j * math.pi * np.asarray(f)
    return icp * kvco * z_filter(p, s) / (N * s)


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


def window(p):
    return np.linspace(VWIN, p.vdd - VWIN, NWIN)


def icp(p, code, v):
    iu, idn = p.pump(code, v)
    return (iu + idn) / 2


def ratio(p, band, code, v):
    """Loop gain Icp * Kvco at vctrl, over its nominal."""
    return icp(p, code, v) * p.kvco(band, v) / GAIN_NOM


def ratios(ps, band, code):
    return [ratio(p, band, code, v) for p in ps for v in window(p)]


def choose_pump_codes(params_by_corner):
    """The pump code (0..3) of each of the 32 bands for the given corners' Params."""
    ps = list(params_by_corner.values()) if isinstance(params_by_corner, dict) else list(params_by_corner)
    mid = math.sqrt(GAIN_MIN * GAIN_MAX)
    codes = []
    for band in range(32):
        keys = []
        for code in range(4):
            worst = max(peaking_and_fc(p, icp(p, code, v), p.kvco(band, v))[0] for p in ps for v in window(p))
            r = ratios(ps, band, code)
            lo, hi = min(r), max(r)
            past = max(math.log(GAIN_MIN / lo), 0.0) + max(math.log(hi / GAIN_MAX), 0.0)
            centre = max(abs(math.log(lo / mid)), abs(math.log(hi / mid)))
            keys.append((worst, past, centre, code))
        least = min(k[0] for k in keys)
        codes.append(min((k for k in keys if k[0] <= least + 0.05), key=lambda k: (k[1], k[2]))[3])
    return codes


def committed_params():
    """The committed fits of the three corners (tests/cases/params_*.json), those that exist."""
    out = {}
    for c in ("tt", "ss", "ff"):
        f = CASES / f"params_{c}.json"
        if f.exists():
            out[c] = Params.load(f)
    return out


def codes_for(p):
    """The pump codes a fresh fit of one corner runs with."""
    ps = committed_params()
    ps[p.corner] = p
    p.notes["pump_code_from"] = "corners " + ", ".join(sorted(ps)) + f" ({p.corner} from this fit)"
    return choose_pump_codes(ps)


def gain_table(p, codes=None):
    """(least, greatest) loop-gain ratio of each band over the window with its code."""
    codes = codes or p.pump_code
    return [(min(ratios([p], b, codes[b])), max(ratios([p], b, codes[b]))) for b in range(32)]
