# =====================================================================================================
# plots.py: datasheet plots from the benches' runs
# =====================================================================================================
# Usage: python3 -m scripts.plots [--run OUT] [--commit HASH] [PLOT ...]
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SIM  = ROOT / "build" / "signoff"
VDD  = {"tt": 1.2, "ss": 1.14, "ff": 1.26}    # the corners' supplies (Radtank specification)
ARGS = argparse.ArgumentParser(description="Radtank's plots from the bench runs")
ARGS.add_argument("--run", type=Path, default=None)
ARGS.add_argument("--commit", default=None)
ARGS.add_argument("plots", nargs="*")
A   = ARGS.parse_args()
RUN = A.run


def folder(bench, corner="tt"):
    if RUN:
        return RUN / "spec" / bench / corner
    return SIM / f"radtank.sim.{bench}" / "spec" / bench / corner


def made_by(bench, corner="tt", record=None):
    if record is not None and record.exists():
        how, commit = record.read_text().split("; ")[:2]
        return f"{how}, {commit}"
    how = (f"signoff run signoff/radtank.toml, bench {bench}, {corner}" if RUN
           else f"signoff sim signoff/radtank.toml {bench} --corner {corner}")
    return f"{how}, " + (f"commit {A.commit}" if A.commit else "commit not recorded")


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
    a1.set_title(f"{title}\n" + made_by(bench, corner, run / f"{'full' if name == 'full' else 'loop'}_run.txt"),
                 fontsize=8)
    a2.fill_between((tr[:, 0] - t0) * 1e9, tr[:, 1], tr[:, 2], lw=0.3, color="C0", label="vctrl (range in each bin)")
    a2.axhspan(0.30, VDD[corner] - 0.30, color="0.92", zorder=0, label="pump window")
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time from the first fb edge (ns)")
    a2.set_xlim(left=-5)
    a2.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def bandwidth(out):
    """fc (least and greatest over the pump window) and the worst peaking of every band, at each corner,
    from the model bench's model_tables.txt (the 3 MHz setting's rows; the fast setting's are marked)."""
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for k, c in enumerate(("tt", "ss", "ff")):
        rows = [ln.split() for ln in open(folder("model", c) / "model_tables.txt")
                if ln.strip() and not ln.startswith("#")]
        # the band table's rows (band, code, vctrl, ...); the relock rows after them start with a tag
        rows = [r for r in rows if r[0].isdigit()]
        norm = [r for r in rows if r[-1] != "fast"]
        bands = sorted({int(r[0]) for r in norm})
        fc = {b: [float(r[6]) for r in norm if int(r[0]) == b] for b in bands}
        pk = {b: max(float(r[5]) for r in norm if int(r[0]) == b) for b in bands}
        a1.fill_between(bands, [min(fc[b]) for b in bands], [max(fc[b]) for b in bands], alpha=0.3,
                        color=f"C{k}", lw=0, label=f"{c}: fc over the window")
        a2.plot(bands, [pk[b] for b in bands], "o-", ms=2, lw=0.8, color=f"C{k}", label=c)
    a1.axhline(2.0, color="0.4", lw=0.6, ls="--")
    a1.axhline(4.5, color="0.4", lw=0.6, ls="--", label="rows: 2.0 and 4.5 MHz")
    a1.axhline(3.0, color="0.7", lw=0.5)
    a1.set_ylabel("fc (MHz)")
    a1.legend(fontsize=7, ncol=2)
    a1.set_title("Loop bandwidth per band at the controller's pump codes (fc over the window; worst peaking)\n"
                 + made_by("model", "tt").replace(", tt,", ", tt / ss / ff,"), fontsize=8)
    a2.axhline(1.5, color="0.4", lw=0.6, ls="--", label="row: 1.5 dB")
    a2.set_ylabel("peaking (dB)")
    a2.set_xlabel("band")
    a2.legend(fontsize=7, ncol=4)
    fig.tight_layout()
    fig.savefig(out)


def main():
    jobs = {"tuning": ("doc/tuning_tt.png", tuning), "bandwidth": ("doc/bandwidth.png", bandwidth)}
    jobs["lock"] = ("doc/lock_tt.png", lambda o: settling(
        o, folder("loop_full"), "full", "Whole transistor loop at tt, from presets (one reference cycle a point)",
        "loop_full", "tt"))
    for c in ("tt", "ss", "ff"):
        jobs[f"settle_{c}"] = (f"doc/settle_{c}.png", lambda o, c=c: settling(
            o, folder("loop", c), "run1", f"Settling run (run 1 of the two-run form) at {c}", "loop", c))
    made, missing = [], []
    for key in A.plots or list(jobs):
        out, job = jobs[key]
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
