# =====================================================================================================
# hold.py: the standby hold deck (benches/hold.sp) run by other benches, and its long run
# =====================================================================================================
# The model bench takes relock's droop from benches/hold.sp's own circuit and control, run afresh at
# its corner in its own ngspice process (benches share no results): droop() below.
#
# The long run (outside CI, by hand at ss unless RT_CORNER says otherwise) is the
# same circuit for 100 us, twice at each lock point: vctrl held (its current against time, which shows
# that no node of the standby state still moves after the 3 us that the deck runs) and vctrl left
# free from the lock point just before the sequence (its real change over 100 us, against the deck's
# droop_mv_100us).
#   python3 -m benches.hold long
import os
import re
import sys

import numpy as np

from benches import blocks, record, rtsim

DECK = (rtsim.ROOT / "benches" / "hold.sp").read_text()
OUT  = "hold_droop.txt"


def deck_body(text=DECK):
    """The deck without its title line and .end, with $ROOT resolved (the includes are its own)."""
    lines = text.replace("$ROOT", str(rtsim.ROOT)).splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines) + "\n"


def read_table(path, ncol):
    """The rows of an ngspice `print ... > file` table: index then ncol values."""
    rows = []
    for ln in path.read_text().splitlines():
        w = ln.split()
        if len(w) == ncol + 1 and re.fullmatch(r"\d+", w[0]):
            rows.append([float(x) for x in w[1:]])
    return np.array(rows)


def droop(pool, corner):
    """The deck at the corner: [(vlock V, droop over 100 us V, droop current A)] at its three lock points."""
    for slot in pool.slots:                  # no table of an earlier run is ever read
        (slot.dir / OUT).unlink(missing_ok=True)
    _, d = pool.run("hold", deck_body(), (), minutes=10)
    t = read_table(d / OUT, 3)
    if t.shape != (3, 3) or not np.all(np.isfinite(t)):
        raise rtsim.SimError(f"hold: {OUT} holds {t.shape[0]} rows, not the deck's three lock points "
                             f"(run in {d})")
    return [(float(v), float(mv) * 1e-3, float(na) * 1e-9) for v, mv, na in t]


def droop_at(table, v):
    """The droop over 100 us (V) at vctrl v: linear between the deck's lock points, held past its ends."""
    vs, dv = zip(*[(a, b) for a, b, _ in table])
    return float(np.interp(v, vs, dv))


LONG_CONTROL = """
.control
set num_threads=1
set width=300
set nobreak
let ct = vector(2)
ac lin 1 100 100
let ctot = -1/(2*pi*100*imag(v(cm)))
let ct[0] = ctot
destroy all
let res = vector(6)
foreach k 0 1 2
  alterparam vsel = $k
  alterparam tfree = {tfree}
  reset
  tran 10n 100.02u 0 50n
  let tend = time[length(time)-1]
  if tend < 100.01e-6
    echo "hold long: the transient stopped at window point $k"
    quit 1
  end
  linearize i(vh) v(vctrl) v(vh)
  print time i(vh) v(vctrl) v(vh) > {tag}_$k
  destroy all
end
print ct > {tag}_ct.txt
.endc
"""


def long_run(pool, corner):
    """Held and free 100 us runs at the three lock points; a table of the figures on stdout."""
    circuit = deck_body().split(".control")[0]
    jobs = [("held", "1"), ("free", "15n")]

    def one(job):
        tag, tfree = job
        _, d = pool.run(f"hold_long_{tag}", circuit + LONG_CONTROL.format(tfree=tfree, tag=tag), (), minutes=30)
        return tag, d

    dirs = dict(pool.map(one, jobs))
    ct = float(read_table(dirs["held"] / "held_ct.txt", 1)[0, 0])
    print(f"hold long run at {corner.name} ({corner.vdd} V, {corner.temp:g} C): C1 + C2 = {ct*1e12:.3f} pF")
    print("vlock_v  i_3us_na  i_10us_na  i_30us_na  i_100us_na  held_mv_100us  free_mv_100us")
    rows = []
    for k in range(3):
        h = read_table(dirs["held"] / f"held_{k}", 4)    # time, i(vh), v(vctrl), v(vh)
        f = read_table(dirs["free"] / f"free_{k}", 4)
        t, i = h[:, 0], h[:, 1]
        q = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
        t0 = 20e-9                                            # the sequence: bias_en falls (tseq)
        held_mv = (np.interp(t0 + 100e-6, t, q) - np.interp(t0, t, q)) / ct * 1e3
        free_mv = (np.interp(t0 + 100e-6, f[:, 0], f[:, 2]) - f[0, 3]) * 1e3

        def mean_i(a, b):
            s = (t >= a) & (t <= b)
            return float(np.mean(i[s])) * 1e9
        row = (h[0, 3], mean_i(2e-6, 3e-6), mean_i(9e-6, 11e-6), mean_i(29e-6, 31e-6), mean_i(98e-6, 100e-6),
               held_mv, free_mv)
        rows.append(row)
        print("  ".join(f"{x:9.4f}" for x in row))
    return rows


def main():
    """The long run by hand (no run record)."""
    if sys.argv[1:] != ["long"]:
        raise SystemExit("usage: python3 -m benches.hold long")
    c = rtsim.Corner(os.environ.get("RT_CORNER", "ss"))
    long_run(blocks.Pool(c), c)


if __name__ == "__main__":
    record.main(main, "hold long run failed", (rtsim.SimError,), record=False)
