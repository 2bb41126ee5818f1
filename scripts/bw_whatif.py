"""What-if of the pump's reference against the bandwidth rows at the crossings (a design study, outside CI).

Reads the fits that `make crossings` leaves (build/crossings/spec/model/*/coldstart_*/params_*.json) and the
committed fits of the three corners (tests/cases/params_*.json), and takes each band's pump code from the
controller's reset table (rtl/seed_table.svh). It scales the pump current at each point as a reference
Vref = (1 - w) * vdd / 4 + w * 0.3 V * Vgs / Vgs(tt, 27 C) would, against today's vdd / 4 (w = 0), where Vgs is
a diode-connected lv NMOS (4u / 1u at 10 uA, ngspice op at each process and temperature, by hand), and prints,
for each band, the range of a further current multiplier m over which fc stays within 2.0-4.5 MHz with
peaking at most 1.5 dB at all fifteen points (the twelve crossings and the three corners).

    python3 -m scripts.bw_whatif W BANDS      e.g. python3 -m scripts.bw_whatif 0.25 0,5,16,31
"""
import glob
import sys

import numpy as np

from model import gain
from model.params import Params

VGS = {("tt", -40): 0.376607, ("tt", 27): 0.351629, ("tt", 125): 0.310654,
       ("ss", -40): 0.42106, ("ss", 27): 0.396448, ("ss", 125): 0.355964,
       ("ff", -40): 0.334141, ("ff", 27): 0.309104, ("ff", 125): 0.26795}
CORNER_POINT = {"tt": ("tt", 27, 1.2), "ss": ("ss", 125, 1.14), "ff": ("ff", -40, 1.26)}


def points():
    ps = {c: Params.load(f"tests/cases/params_{c}.json") for c in ("tt", "ss", "ff")}
    found = sorted(glob.glob("build/crossings/spec/model/*/coldstart_*/params_*.json"))
    if len(found) != 12:
        raise SystemExit(f"bw_whatif: {len(found)} crossing fits under build/crossings, 12 needed (make crossings)")
    for f in found:
        ps[f.split("/")[-3]] = Params.load(f)
    return ps


def point(name):
    if name in CORNER_POINT:
        return CORNER_POINT[name]
    c, _, t, _, v = name.split("_")
    return c, int(float(t)), float(v)


def ref_scale(name, w):
    """The pump current against today's at this point, for a reference with a share w of Vgs."""
    c, t, v = point(name)
    return ((1 - w) * v / 1.2 + w * VGS[(c, t)] / VGS[("tt", 27)]) / (v / 1.2)


def band_points(ps, codes, band, m, w):
    out = []
    for name, p in ps.items():
        k = ref_scale(name, w)
        for v in gain.window(p):
            pk, fc = gain.peaking_and_fc(p, gain.icp(p, codes[band], v) * m * k, p.kvco(band, v))
            out.append((pk, fc))
    return out


def main():
    w = float(sys.argv[1])
    bands = [int(x) for x in sys.argv[2].split(",")]
    ps, codes = points(), gain.rtl_pump_codes()
    for b in bands:
        ok = []
        for m in np.arange(0.70, 1.60, 0.01):
            r = band_points(ps, codes, b, m, w)
            if min(x[1] for x in r) >= gain.FC_LO and max(x[1] for x in r) <= gain.FC_HI \
                    and max(x[0] for x in r) <= gain.PEAK_MAX:
                ok.append(m)
        span = f"{min(ok):.2f}-{max(ok):.2f} ({max(ok) / min(ok):.3f})" if ok else "none"
        print(f"w {w} band {b} code {codes[b]}: m {span}", flush=True)


if __name__ == "__main__":
    main()
