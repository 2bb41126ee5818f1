"""Radtank's plots, made from the runs that `make loop` leaves in build/ (doc/*.png, committed).

  doc/tuning_tt.png     every band's frequency against vctrl over the pump window (bench vco, tt)
  doc/lock_tt.png       the whole transistor loop's phase error per reference cycle, with the model
                        started from its measured phi0 and vctrl, and vctrl (bench loop_full, tt)
  doc/settle_CORNER.png run 1 of the two-run form (behavioural oscillator and dividers, transistor
                        pfd, pump and filter) with the model, and vctrl (bench loop, each corner run)

Each plot names the run it was made from and the commit of the tree. Run:
python3 -m scripts.plots [OUT], where OUT is a `signoff run` folder (build/signoff/radtank); by
default the `signoff sim` folders of `make loop`. A plot whose run is missing is not made, and the
script says so and exits non-zero.
"""
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "signoff"
VDD = {"tt": 1.2, "ss": 1.14, "ff": 1.26}     # the corners' supplies (Radtank specification)
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else None
COMMIT = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                        text=True).stdout.strip() or "unknown"


def folder(bench, corner="tt"):
    if RUN:
        return RUN / "spec" / bench / corner
    return SIM / f"radtank.sim.{bench}" / "spec" / bench / corner


def made_by(bench, corner="tt"):
    how = (f"signoff run signoff/radtank.toml, bench {bench}, {corner}" if RUN
           else f"signoff sim signoff/radtank.toml {bench} --corner {corner}")
    return f"{how}, commit {COMMIT}"


def table(path):
    return np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)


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


def settling(out, run, name, title, bench, corner):
    d = table(run / f"{name}_phase.csv")
    m = table(run / f"{name}_model.csv")
    tr = table(run / f"{name}_vctrl.csv")
    t0 = d[0, 0]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot((d[:, 0] - t0) * 1e9, d[:, 1] * 1e12, ".-", ms=2, lw=0.6, label="simulated")
    a1.plot((m[:, 0] - m[0, 0]) * 1e9, m[:, 1] * 1e12, "-", lw=0.8, color="C3", label="model (model.loop.settle)")
    a1.axhline(0, color="0.6", lw=0.5)
    a1.set_ylabel("phase error fb - ref (ps)")
    a1.legend(fontsize=8)
    a1.set_title(f"{title}\n" + made_by(bench, corner), fontsize=9)
    a2.plot((tr[:, 0] - t0) * 1e9, tr[:, 1], lw=0.6)
    a2.axhspan(0.30, VDD[corner] - 0.30, color="0.92", zorder=0, label="pump window")
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time from the first fb edge (ns)")
    a2.set_xlim(left=-5)
    a2.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def main():
    made, missing = [], []
    jobs = [("doc/tuning_tt.png", lambda o: tuning(o))]
    jobs.append(("doc/lock_tt.png", lambda o: settling(
        o, folder("loop_full"), "full", "Whole transistor loop at tt, from presets (one reference cycle a point)",
        "loop_full", "tt")))
    for c in ("tt", "ss", "ff"):
        jobs.append((f"doc/settle_{c}.png", lambda o, c=c: settling(
            o, folder("loop", c), "run1", f"Settling run (run 1 of the two-run form) at {c}", "loop", c)))
    for out, job in jobs:
        try:
            job(ROOT / out)
            made.append(out)
        except OSError as e:
            missing.append(f"{out}: {e}")
    for m in made:
        print(f"made {m}")
    for m in missing:
        print(f"not made {m}", file=sys.stderr)
    sys.exit(1 if missing else 0)


if __name__ == "__main__":
    main()
