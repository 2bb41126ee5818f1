# =====================================================================================================
# gain.py: the linear loop, and the pump code of each band from its gain
# =====================================================================================================
import math
from pathlib import Path

import numpy as np

from model.loop import N
from model.params import NCODE, Params

KVCO_NOM           = 110e6   # Hz/V
ICP_NOM            = 0.6e-3  # A
GAIN_NOM           = KVCO_NOM * ICP_NOM
GAIN_MIN, GAIN_MAX = 0.85, 1.4
FC_LO, FC_HI       = 2.0e6, 4.5e6   # the bandwidth rows: fc within 2.0-4.5 MHz in every band over the window
FC_AIM             = 3.0e6          # the specification's loop bandwidth
PEAK_MAX           = 1.5            # the peaking row, dB
VWIN               = 0.30
NWIN               = 13      # points over the window at which the ratio is judged
CASES              = Path(__file__).resolve().parent.parent / "tests" / "cases"
FGRID              = np.logspace(4, 9, 1500)   # the linear loop's frequency grid, 10 kHz .. 1 GHz


def z_filter(p, s, r=None):
    r = p.r if r is None else r
    cs = p.c1 * p.c2 / (p.c1 + p.c2)
    return (1 + s * r * p.c1) / (s * (p.c1 + p.c2) * (1 + s * r * cs))


def open_loop(p, icp, kvco, f, r=None):
    s = 2j * math.pi * np.asarray(f)
    return icp * kvco * z_filter(p, s, r) / (N * s)


def peaking_and_fc(p, icp, kvco, r=None):
    """Closed-loop peaking (dB) and the open loop's unity-gain frequency (Hz); r, the filter's series
    resistance when not the fitted R (the fast relock setting's)."""
    g = open_loop(p, icp, kvco, FGRID, r)
    h = np.abs(g / (1 + g))
    k = int(np.argmax(h))
    lo, hi = FGRID[max(k - 1, 0)], FGRID[min(k + 1, len(FGRID) - 1)]
    ff = np.linspace(lo, hi, 200)
    gg = open_loop(p, icp, kvco, ff, r)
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


def icp(p, code, v, fast=False):
    """The Icp the linear loop takes: the PFD and pump's gain in lock (the charge table's slope near lock,
    Params.icp_lock); for a fit without a table, the mean of the DC up and down currents (icp_source
    says which)."""
    if p.gain_q is not None:
        return p.icp_lock(code, v, fast)
    return icp_dc(p, code, v, fast)


def icp_dc(p, code, v, fast=False):
    """The mean of the pump's DC up and down currents (switches held on), as information."""
    iu, idn = p.pump(code, v, fast)
    return (iu + idn) / 2


def icp_source(p):
    return ("the gain in lock (the charge table's slope over -20..+20 ps)" if p.gain_q is not None
            else "the pump's DC current (no charge table in this fit)")


def closed_loop(p, icp, kvco, fref, r=None):
    """The closed loop from reference phase to output phase with the PFD's sampling delay (half a reference
    period: exp(-s T/2) in the open loop): its -3 dB frequency (Hz) and its peaking (dB)."""
    s = 2j * math.pi * FGRID
    g = open_loop(p, icp, kvco, FGRID, r) * np.exp(-s / (2 * fref))
    h = np.abs(g / (1 + g))
    h0 = h[0]
    pk = 20 * math.log10(float(np.max(h)) / h0)
    below = np.nonzero(h < h0 / math.sqrt(2))[0]
    if len(below) == 0:
        return float(FGRID[-1]), pk
    j = int(below[0])
    if j == 0:
        return float(FGRID[0]), pk
    y = [math.log(h[j - 1] / h0), math.log(h[j] / h0)]
    f3 = float(np.exp(np.interp(math.log(1 / math.sqrt(2)), y[::-1], [math.log(FGRID[j]), math.log(FGRID[j - 1])])))
    return f3, pk


def ratio(p, band, code, v):
    """Loop gain Icp * Kvco at vctrl, over its nominal."""
    return icp(p, code, v) * p.kvco(band, v) / GAIN_NOM


def ratios(ps, band, code):
    return [ratio(p, band, code, v) for p in ps for v in window(p)]


def band_code_key(ps, band, code):
    """How far a band's code misses the loop rows over the corners ps and the window: (the bandwidth's
    excursion past 2.0-4.5 MHz in log units plus the peaking past 1.5 dB, then the distance of the
    range's geometric centre from 3 MHz), with the least fc, greatest fc and worst peaking."""
    pts = [peaking_and_fc(p, icp(p, code, v), p.kvco(band, v)) for p in ps for v in window(p)]
    pk = max(a for a, _ in pts)
    lo = min(b for _, b in pts)
    hi = max(b for _, b in pts)
    past = max(math.log(FC_LO / lo), 0.0) + max(math.log(hi / FC_HI), 0.0) + max(pk - PEAK_MAX, 0.0)
    return (past, abs(math.log(math.sqrt(lo * hi) / FC_AIM))), lo, hi, pk


def choose_pump_codes(params_by_corner):
    """The pump code (0..NCODE-1) of each of the 32 bands for the given corners' Params: the code whose unity-
    gain frequency stays within 2.0-4.5 MHz with peaking at most 1.5 dB over the window at every corner,
    and of those (or of the codes that miss by least) the one whose range is centred nearest 3 MHz
    (Radtank architecture, "Loop": fc nearest 3 MHz, never the least peaking alone; design review T8)."""
    ps = list(params_by_corner.values()) if isinstance(params_by_corner, dict) else list(params_by_corner)
    return [min(range(NCODE), key=lambda c: band_code_key(ps, band, c)[0]) for band in range(32)]


SEED_TABLE = Path(__file__).resolve().parent.parent / "rtl" / "seed_table.svh"


def rtl_reset(name):
    """A reset value of the controller's generated seed table (rtl/seed_table.svh), as an integer."""
    for ln in SEED_TABLE.read_text().splitlines():
        w = ln.split()
        if len(w) >= 5 and w[0] == "localparam" and w[3] == name:
            return int(ln.split("=")[1].split(";")[0].strip().split("'")[1][1:], 16 if "'h" in ln else 10)
    raise ValueError(f"{SEED_TABLE}: no {name}")


def rtl_pump_codes():
    """The pump code (3 bits, 0..7) of each band as the controller sets it at reset (SEED_PUMP_RESET,
    band b at [3*b +: 3])."""
    word = rtl_reset("SEED_PUMP_RESET")
    return [(word >> (3 * b)) & 7 for b in range(32)]


def committed_params():
    """The committed fits of the three corners (tests/cases/params_*.json), those that exist."""
    out = {}
    for c in ("tt", "ss", "ff"):
        f = CASES / f"params_{c}.json"
        if f.exists():
            out[c] = Params.load(f)
    return out


def gain_table(p, codes=None):
    """(least, greatest) loop-gain ratio of each band over the window with its code."""
    codes = codes or p.pump_code
    return [(min(ratios([p], b, codes[b])), max(ratios([p], b, codes[b]))) for b in range(32)]
