# =====================================================================================================
# ilfd_plot.py: band spans against calibrated lock ranges
# =====================================================================================================
# Usage: python3 benches/ilfd_plot.py OUT.png DIR_tt DIR_ss DIR_ff [--label "the run that made them"]
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read(d):
    d = Path(d)
    bands = [ln.split() for ln in (d / "ilfd_bands.txt").read_text().splitlines() if not ln.startswith("#")]
    codes = [ln.split() for ln in (d / "ilfd_codes.txt").read_text().splitlines() if not ln.startswith("#")]
    lr = {int(c[0]): (float(c[4]), float(c[5])) for c in codes}
    corner = (d / "ilfd_bands.txt").read_text().split()[2].rstrip(":")
    return corner, bands, lr


def main():
    args = sys.argv[1:]
    label = ""
    if "--label" in args:
        k = args.index("--label")
        label = args[k + 1]
        del args[k:k + 2]
    out, dirs = args[0], args[1:]
    fig, axs = plt.subplots(1, len(dirs), figsize=(3.6 * len(dirs), 3.2), sharey=True)
    axs = np.atleast_1d(axs)
    for ax, d in zip(axs, dirs):
        corner, bands, lr = read(d)
        for b in bands:
            n, flo, fhi = int(b[0]), float(b[1]), float(b[3])
            picks = [int(k) for k in b[6].split(",")] if b[6] != "-" else []
            for k in picks:
                lo, hi = lr[k]
                ax.plot([n, n], [lo, hi], color="tab:blue", alpha=0.35, lw=3)
            ax.plot([n, n], [flo, fhi], color="tab:red", lw=2)
        ax.set_title(f"{corner}: span (red), lock of chosen trim (blue)", fontsize=8)
        ax.set_xlabel("band")
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("ILFD input (GHz)")
    if label:
        fig.suptitle(label, fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
