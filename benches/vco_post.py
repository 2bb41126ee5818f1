# =====================================================================================================
# vco_post.py: oscillator bench figures from its table
# =====================================================================================================
# Usage: python3 benches/vco_post.py [RUN_DIR]   (default $SIGNOFF_DIR)
import csv
import math
import os
import sys
from pathlib import Path

BANDS = 32


def fail(msg):
    sys.stderr.write(f"vco_post: {msg}\n")
    sys.exit(1)


def numbers(path, k, line, n):
    """Line k of a table the deck wrote (its `echo ... >> FILE` rows): n finite numbers, or the bench
    stops naming the file and the line."""
    parts = line.split()
    try:
        row = tuple(float(x) for x in parts)
    except ValueError:
        row = ()
    if len(row) != n or not all(math.isfinite(x) for x in row):
        fail(f"{path}, line {k}: not {n} numbers: {line!r}")
    return row


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    table = run / "vco_table.txt"
    if not table.exists():
        fail(f"no table {table}")
    rows = []
    for k, line in enumerate(table.read_text().splitlines()[1:], 2):
        b, vt, f, amp, ic, opp, ib = numbers(table, k, line, 7)
        rows.append((int(round(b)), vt, f, amp, ic, opp, ib))
    pts = {}
    for b, vt, f, amp, ic, _, _ in rows:
        pts.setdefault(b, []).append((vt, f, amp, ic))
    if sorted(pts) != list(range(BANDS)) or any(len(p) != 3 for p in pts.values()):
        fail(f"table incomplete: {len(rows)} rows")
    for b, vt, f, amp, ic, _, _ in rows:
        if not (f > 1e9 and amp > 0.01):
            fail(f"band {b} at vtune {vt:.3f} V did not oscillate (f = {f:g} Hz, amplitude {amp:g} V)")

    with open(run / "vco_table.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        # SI units: V, Hz, V, A, V (peak-to-peak differential), A
        w.writerow(["band", "vtune", "freq", "amp", "icore", "buf_vppd", "ibuf"])
        for b, vt, f, amp, ic, opp, ib in rows:
            w.writerow([b, f"{vt:.4f}", f"{f:.6e}", f"{amp:.4f}", f"{ic:.4e}", f"{opp:.4f}", f"{ib:.4e}"])

    span, kv, mid, cdev = {}, [], {}, []
    for b in range(BANDS):
        p = sorted(pts[b])
        (v0, f0, _, _), (v1, f1, _, _), (v2, f2, _, _) = p
        lo, hi = min(f0, f1, f2), max(f0, f1, f2)
        span[b] = (lo, hi)
        mid[b] = f1
        kv += [(f1 - f0) / (v1 - v0) / 1e6, (f2 - f1) / (v2 - v1) / 1e6]
        cdev.append(abs(f1 - (lo + hi) / 2) / (hi - lo) if hi > lo else 1.0)
    overlaps = []
    for b in range(BANDS - 1):
        (la, ha), (lb, hb) = span[b], span[b + 1]
        wider = max(ha - la, hb - lb)
        overlaps.append((min(ha, hb) - max(la, lb)) / wider if wider > 0 else 0.0)
    vdd = 2 * sorted(pts[0])[1][0]
    power = vdd * sum(r[4] for r in rows) / len(rows) * 1e3

    print(f"fmin_ghz = {min(s[0] for s in span.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(s[1] for s in span.values()) / 1e9:.4f}")
    print(f"overlap_min = {min(overlaps):.4f}")
    print(f"kvco_min_mhz_v = {min(kv):.1f}")
    print(f"kvco_max_mhz_v = {max(kv):.1f}")
    print(f"step_mhz = {(mid[0] - mid[BANDS - 1]) / (BANDS - 1) / 1e6:.2f}")
    print(f"centre_dev_max = {max(cdev):.3f}")
    print(f"swing_v = {min(r[3] for r in rows):.4f}")
    print(f"vco_power_mw = {power:.2f}")
    print(f"buf_swing_vppd = {min(r[5] for r in rows):.4f}")
    print(f"buf_power_mw = {vdd * sum(r[6] for r in rows) / len(rows) * 1e3:.2f}")

    push = run / "push.txt"
    if not push.exists():
        fail(f"no table {push}")
    pp = [numbers(push, k, ln, 2) for k, ln in enumerate(push.read_text().splitlines()[1:], 2) if ln.strip()]
    if len(pp) != 2 or any(not r[1] > 1e9 for r in pp):
        fail(f"supply pushing not measured: {pp}")
    (v_lo, f_lo), (v_hi, f_hi) = sorted(pp)
    print(f"pushing_mhz_v = {(f_hi - f_lo) / (v_hi - v_lo) / 1e6:.1f}")


if __name__ == "__main__":
    main()
