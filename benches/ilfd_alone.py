# =====================================================================================================
# ilfd_alone.py: divider core alone, drawn, over the output range
# =====================================================================================================
# Usage: python3 -m benches.ilfd_alone

from benches import blocks, record, rtsim
from benches.ilfd import RES, Divider, bias_point, calibrate, free_running, lock_ranges

# The oscillator's least single-ended swing at tp and the tank's resistance there, at ss, the corner of
# the least swing (tt: 0.590 V, 25.8 ohm; ff: 0.656 V, 19.1 ohm). From `signoff sim
# signoff/radtank.toml ilfd --corner ss` at commit f9fd34c (swing_min_v = 0.4972, rth_ohm = 41.42),
# the tree with wire loads, the real next stages, both re-centrings and the bank widened for the
# crossings (Radtank design notes, section "Circuits after the first loop").
SWING = 0.4972
RTH   = 41.4
F_IN  = [7.60e9 + 50e6 * k for k in range(7)]    # 7.60 to 7.90 GHz of input


def main():
    corner = rtsim.Corner()
    if ".subckt ilfd_core " not in corner.cells:
        raise rtsim.SimError("ilfd_core is not in the netlist")
    for cell in ("cml_latch", "bias"):
        path = rtsim.ROOT / "build" / f"{cell}.spice"
        if not path.exists():
            raise rtsim.SimError(f"{path} is missing: run make netlists")
        if f".subckt {cell} " not in corner.cells:
            corner.cells += "\n" + path.read_text()
    pool = blocks.Pool(corner)
    bias = bias_point(pool, corner)
    dv = Divider(pool, corner, bias, SWING, RTH)
    fr, fr_err = free_running(dv, pool)
    lr, measured = lock_ranges(dv, pool, fr, min(F_IN), max(F_IN))
    rows, worst = [], None
    for _ in range(4):
        rows, worst, need = [], None, set()
        for f in F_IN:
            seed = min(range(16), key=lambda c: abs((lr[c][0] + lr[c][1]) / 2 - f))
            picks = calibrate(f, lr, seed)
            ms = []
            for k in picks:
                lo, hi = lr[k]
                side = -1 if f - lo <= hi - f else +1
                if not measured[(k, side)]:
                    need.add((k, side))
                ms.append(min(f - lo, hi - f) / f * 100)
            m = min(ms) if ms else -100.0
            worst = m if worst is None else min(worst, m)
            rows.append(f"{f/1e9:8.4f} {seed:4d} {','.join(map(str, picks)) or '-':>8s} {m:8.3f}")
        if not need:
            break
        for (k, side) in sorted(need):
            f0 = 2 * fr[k]["f"]
            near = min((c for c in range(16) if measured[(c, side)]), key=lambda c: abs(c - k))
            f0n = 2 * fr[near]["f"]
            r_pred = (lr[near][1] / f0n - 1) if side > 0 else (1 - lr[near][0] / f0n)
            r = dv.edge(k, f0, side, r_pred + RES / 2, False)
            lr[k] = (f0 * (1 - r), lr[k][1]) if side < 0 else (lr[k][0], f0 * (1 + r))
            measured[(k, side)] = True
    else:
        raise rtsim.SimError("margins still rest on estimated edges after four passes")
    half = []
    lines = []
    for c in range(16):
        f0 = 2 * fr[c]["f"]
        lo, hi = lr[c]
        if measured[(c, -1)]:
            half.append((f0 - lo) / f0 * 100)
        if measured[(c, +1)]:
            half.append((hi - f0) / f0 * 100)
        lines.append(f"{c:4d} {fr[c]['f']/1e9:8.4f} {lo/1e9:8.4f} {hi/1e9:8.4f}"
                     f"  {'meas' if measured[(c, -1)] else 'est'} {'meas' if measured[(c, +1)] else 'est'}")
    (corner.dir / "ilfd_alone.txt").write_text(
        f"# corner {corner.name}: ILFD alone, {SWING} V peak behind {RTH} ohm, vb {bias[0]:.4f} V, vbn {bias[1]:.4f} V\n"
        "# input (GHz)  seed  chosen  margin (%)\n" + "\n".join(rows) + "\n"
        "# code  f_free (GHz)  lock_lo  lock_hi (GHz, input)  edges\n" + "\n".join(lines) + "\n")
    if not half:
        raise rtsim.SimError("no lock edge was measured")
    print(f"margin_pct = {worst:.3f}")
    print(f"lock_pct_min = {min(half):.3f}")
    print(f"fr_lo_ghz = {min(v['f'] for v in fr.values())/1e9:.4f}")
    print(f"fr_hi_ghz = {max(v['f'] for v in fr.values())/1e9:.4f}")
    print(f"ilfd_fit_err_pct = {fr_err:.4f}")
    print(f"edges_measured = {sum(measured.values())}")
    print(f"ilfd_runs = {dv.runs}")
    return dict(name="ilfd_alone", bench="ilfd_alone", where=corner.dir, corner=corner.name,
                by_hand=f"RT_CORNER={corner.name} python3 -m benches.ilfd_alone")


if __name__ == "__main__":
    record.main(main, "ilfd_alone bench", (rtsim.SimError, KeyError, ValueError))
