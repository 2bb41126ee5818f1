"""Radtank's plots, made from the runs that `make loop` leaves in build/ (doc/*.png, committed).

  doc/tuning_tt.png  every band's frequency against vctrl over the pump window (bench vco, tt)
  doc/lock_tt.png    the transistor loop's phase error per reference cycle and vctrl (bench loop, tt)

Each plot names the run it was made from. Run: python3 scripts/plots.py [OUT], where OUT is a
`signoff run` folder (build/signoff/radtank); by default the `signoff sim` folders of `make loop`.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
from benches import phase  # noqa: E402

SIM = ROOT / "build" / "signoff"
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else None


def folder(bench):
    if RUN:
        return RUN / "spec" / bench / "tt"
    return SIM / f"radtank.sim.{bench}" / "spec" / bench / "tt"


def made_by(bench):
    return (f"signoff run signoff/radtank.toml, bench {bench}, tt" if RUN
            else f"signoff sim signoff/radtank.toml {bench} --corner tt")


def tuning(out):
    run = folder("vco")
    rows = list(csv.DictReader(open(run / "vco_table.csv")))
    bands = sorted({int(float(r["band"])) for r in rows})
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b in bands:
        pts = sorted((float(r["vtune"]), float(r["freq"])) for r in rows if int(float(r["band"])) == b)
        ax.plot([p[0] for p in pts], [p[1] / 1e9 for p in pts], "-", lw=0.8, color=plt.cm.viridis(b / 31))
    ax.axhspan(7.60, 7.90, color="0.9", zorder=0, label="output range 7.60-7.90 GHz")
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title("Oscillator bands 0 (top) to 31, tt\n" + made_by("vco"), fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out)


def lock(out):
    run = folder("loop")
    d = np.loadtxt(run / "phase_error.csv", delimiter=",", skiprows=1)
    v = phase.read_raw(run / "loop.raw")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(d[:, 0] * 1e6, d[:, 1] * 1e12, ".-", ms=2, lw=0.6)
    a1.axhline(0, color="0.6", lw=0.5)
    a1.set_ylabel("phase error fb - ref (ps)")
    a1.set_title("Transistor loop at tt, from presets (one reference cycle a point)\n" + made_by("loop"),
                 fontsize=9)
    a2.plot(v["time"] * 1e6, v["x1.vctrl"], lw=0.6)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    (ROOT / "docs").mkdir(exist_ok=True)
    tuning(ROOT / "docs" / "tuning_tt.png")
    lock(ROOT / "docs" / "lock_tt.png")
