# =====================================================================================================
# phase_noise_plot.py: phase noise by source plot
# =====================================================================================================
# Usage: python3 -m scripts.phase_noise_plot [TABLE] [--out PNG]
"""Radtank phase noise by source (doc/phase_noise_tt.png) from the model bench's table."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "build" / "signoff" / "radtank.sim.model" / "spec" / "model" / "tt" / "phase_noise_tt.txt"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table", nargs="?", type=Path, default=DEFAULT)
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "phase_noise_tt.png")
    a = ap.parse_args()
    if not a.table.exists():
        sys.exit(f"phase_noise_plot: no table at {a.table} (run the model bench at tt first)")
    lines = a.table.read_text().splitlines()
    head = [ln[2:] for ln in lines if ln.startswith("# ")]
    names = head[-1].split()[1:]
    data = np.loadtxt(a.table)
    f = data[:, 0]
    jit = next((h for h in head if h.startswith("jitter")), "")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for k, n in enumerate(names):
        style = dict(lw=2.2, color="k") if n == "total" else dict(lw=1.2, ls=":" if n.startswith("free") else "-")
        ax.semilogx(f, data[:, k + 1], label=n.replace("_", " "), **style)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_xlim(f[0], f[-1])
    top = float(np.max(data[:, 1:])) + 5
    ax.set_ylim(top - 90, top)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    total = jit.split("jitter_ps ")[1].split(",")[0] if "jitter_ps " in jit else "?"
    ax.set_title(f"Radtank phase noise by source, tt, estimate: {total} ps rms (10 kHz - 100 MHz)", fontsize=9)
    fig.text(0.01, 0.005, head[0][:150], fontsize=5)
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(a.out)
    print(f"{a.out} from {a.table}")


if __name__ == "__main__":
    main()
