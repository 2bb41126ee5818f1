# =====================================================================================================
# record.py: the run record each command bench leaves in its folder
# =====================================================================================================
# NAME_run.txt: a line saying what ran the bench (signoff, or a designer by hand), the commit, the bench's
# CPU (its own and its finished child processes', user + system) and its wall time; a second line gives
# each ngspice run's own CPU where the bench ran any through benches.rtsim. The CI times
# document reads these records, and the plots name the run from them. main() is every bench's tail:
# it runs the bench, writes its record, and turns a failure into a line on stderr and exit 1.
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def commit():
    """The tree's commit, marked when the runs' sources have uncommitted changes."""
    git = ["git", "-C", str(ROOT)]
    h = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no", "--", "benches", "model",
                                  "spice", "xschem", "signoff", "scripts", "rtl", "flow", "tests", "Makefile"],
                           capture_output=True, text=True).stdout.strip()
    return (h or "unknown") + (" with uncommitted changes" if dirty else "")


def folder(bench):
    """The bench's run folder: signoff's ($SIGNOFF_DIR), or build/BENCH by hand."""
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / bench
    d.mkdir(parents=True, exist_ok=True)
    return d


def write(name, bench, started, made_at, where, corner=None, by_hand=None):
    """Write NAME_run.txt in `where` and echo it to stderr. `started` is time.time() at the bench's start;
    `by_hand` is the command line to name when signoff did not run the bench."""
    tm = os.times()
    cpu = tm.user + tm.system + tm.children_user + tm.children_system
    if os.environ.get("SIGNOFF_DIR"):
        # signoff's folders are build/signoff/CONFIG/... for a run, build/signoff/CONFIG.sim.BENCH/... for sim
        parts = Path(os.environ["SIGNOFF_DIR"]).parts
        at = [i for i in range(1, len(parts) - 1) if parts[i - 1:i + 1] == ("build", "signoff")]
        top = parts[at[-1] + 1] if at else "radtank"
        verb = "sim" if ".sim." in top else "run"
        how = (f"signoff {verb} signoff/{top.split('.')[0]}.toml, bench {bench}"
               + (f", corner {corner}" if corner else ""))
    else:
        how = f"{by_hand or 'python3 -m benches.' + bench} (by hand, not a sign-off run)"
    line = f"{how}; commit {made_at}; {cpu/60:.2f} CPU-minutes (user+sys), {(time.time()-started)/60:.2f} min wall"
    runs = ngspice_runs()
    (Path(where) / f"{name}_run.txt").write_text(line + "\n" + (runs + "\n" if runs else ""))
    print(line, file=sys.stderr)
    return line


def ngspice_runs():
    """A second line for the record: each ngspice run's own CPU in seconds (benches.rtsim.RUN_CPU), the
    largest first; empty when the bench ran none through rtsim."""
    rtsim = sys.modules.get("benches.rtsim")
    if rtsim is None or not rtsim.RUN_CPU:
        return ""
    with rtsim.RUN_CPU_LOCK:
        runs = sorted(rtsim.RUN_CPU.items(), key=lambda kv: -kv[1])
    return (f"ngspice runs, {len(runs)}, CPU-s each: " + ", ".join(f"{n} {t:.1f}" for n, t in runs)
            + f"; {sum(t for _, t in runs)/60:.2f} CPU-minutes in all")


def main(run, label, errors, record=True):
    """The tail of every bench run as `python3 -m benches.X`: note the start and the commit, call run(),
    and write the run record where run() says (it returns write()'s name, bench, where and, for a corner
    bench, corner and by_hand, as a dict). On one of `errors` (a tuple of exception classes) print
    `LABEL: error` on stderr and exit 1, with no record. With record False (a run by hand that leaves no
    record, a post script) the commit is not read and run()'s value is not used."""
    try:
        started, made_at = time.time(), commit() if record else None
        where = run()
        if record:
            write(started=started, made_at=made_at, **where)
    except errors as e:
        print(f"{label}: {e}", file=sys.stderr)
        sys.exit(1)
