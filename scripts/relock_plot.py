# =====================================================================================================
# relock_plot.py: relock plot of the model
# =====================================================================================================
# Usage: python3 -m scripts.relock_plot --corner tt --out doc/relock_model_tt.png
import argparse
import subprocess

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model import gain, loop, rows  # noqa: E402
from model.params import Params  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--out", required=True)
    a = ap.parse_args()
    p = Params.load(gain.CASES / f"params_{a.corner}.json")
    pts = rows.lock_points(p)
    b, fref, v = min(pts, key=lambda q: gain.icp(p, p.pump_code[q[0]], q[2]) * p.kvco(q[0], q[2]))
    v0 = v - rows.LEAK_RELOCK * rows.STANDBY / (p.c1 + p.c2)
    trim = rows.trim_for(p, p.f(b, v))
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for phi in rows.wake_phases(a.corner)[::2]:
        t, e, vc = loop.settle(p, b, trim, p.pump_code[b], fref, float(phi), v0, rows.RELOCK_RUN)
        ax[0].plot(t * 1e6, e * 1e12, lw=0.8)
        ax[1].plot(t * 1e6, vc, lw=0.8)
    ax[0].axhspan(-10, 10, color="0.85")
    ax[0].set_ylabel("fb - ref (ps)")
    ax[0].set_ylim(-1000, 1000)             # the widest sweep (ss) reaches +900 ps
    ax[1].set_ylabel("vctrl at fb edges (V)")
    ax[1].set_xlabel("time from the first fb edge (us)")
    ax[1].set_xlim(0, 1.2)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    ax[0].set_title(f"Relock after 100 us standby, 5 nA droop, band {b}, {fref/1e6:.4g} MHz, {a.corner}\n"
                    f"(python3 -m scripts.relock_plot --corner {a.corner}, at {commit})", fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
