# =====================================================================================================
# main_job.py: the main job (make loop): every step whatever a row shows, then the rows met and missed
# =====================================================================================================
# Usage: python3 -m scripts.main_job STEP ...
#   BENCH@CORNER  signoff sim of the bench at the corner (scripts/progress.py: its runs' progress shown)
#   plot:NAME     python3 -m scripts.plots NAME
# Every step runs, whatever the steps before it showed (Radtank design review, T18). At the end the job
# prints each step's outcome and the rows met, missed and not measured, from the `row NAME, STATUS:`
# lines signoff sim prints, and exits non-zero if a step failed or a row was missed. A bench step fails
# when a row of it was not measured or when signoff sim exits non-zero with no row missed (a run that
# gave no figures); a plot step fails when the plot was not made. A stretch row (a goal, `stretch =
# true` in the configuration) that is missed is listed but fails nothing, as in signoff sim.
import re
import subprocess
import sys
import time
import tomllib

from scripts import progress

ROOT   = progress.ROOT
CONFIG = ROOT / "signoff" / "radtank.toml"
ROW    = re.compile(r"^row (\S+), (met|missed|measured|not measured)\b[^:]*: ?(.*)$", re.M)


def stretch_rows(path=CONFIG):
    """Names of the configuration's stretch rows, its included files' too."""
    data = tomllib.loads(path.read_text())
    names = {row["name"] for row in data.get("spec", []) if row.get("stretch")}
    for inc in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        names |= stretch_rows(ROOT / inc)
    return names


def bench_step(bench, corner, stretch):
    """One signoff sim; returns the step's outcome: {rows: [(name, status, text)], failure: str or None}."""
    try:
        rc, out = progress.run(bench, corner)
    except OSError as e:
        return dict(rows=[], failure=f"signoff sim could not start: {e}")
    rows = [(name, "missed (stretch)" if status == "missed" and name in stretch else status, text)
            for name, status, text in ROW.findall(out)]
    lost = [name for name, status, _ in rows if status == "not measured"]
    missed = [name for name, status, _ in rows if status == "missed"]
    if lost:
        failure = f"no figure for row {', '.join(lost)}: " + next(t for n, s, t in rows if s == "not measured")
    elif rc not in (0, 1):
        failure = f"signoff sim exited with {rc}: " + (out.strip().splitlines() or ["no output"])[-1]
    elif rc == 1 and not missed:
        failure = "signoff sim exited with 1 with no row missed (a run gave no figures): " + \
                  (out.strip().splitlines() or ["no output"])[0]
    else:
        failure = None
    return dict(rows=rows, failure=failure)


def plot_step(name):
    print(f"running: python3 -m scripts.plots {name}", flush=True)
    proc = subprocess.run([sys.executable, "-m", "scripts.plots", name], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(proc.stdout, end="", flush=True)
    if proc.returncode == 0:
        return dict(rows=[], failure=None)
    last = (proc.stdout.strip().splitlines() or ["no output"])[-1]
    return dict(rows=[], failure=f"plot {name} not made (exit {proc.returncode}): {last}")


def main(steps):
    bad = [s for s in steps if not (re.fullmatch(r"[\w-]+@\w+", s) or re.fullmatch(r"plot:\w+", s))]
    if not steps or bad:
        sys.exit(f"usage: python3 -m scripts.main_job BENCH@CORNER|plot:NAME ... (not {', '.join(bad)})")
    stretch = stretch_rows()
    started = time.time()
    done = []
    for k, step in enumerate(steps, 1):
        print(f"\n== main job, step {k} of {len(steps)}: {step}", flush=True)
        t0 = time.time()
        if step.startswith("plot:"):
            result = plot_step(step[5:])
        else:
            result = bench_step(*step.split("@"), stretch)
        result.update(step=step, minutes=(time.time() - t0) / 60)
        done.append(result)

    print(f"\n== main job: {len(steps)} steps in {(time.time() - started) / 60:.1f} min")
    for r in done:
        counts = {}
        for _, status, _ in r["rows"]:
            counts[status] = counts.get(status, 0) + 1
        rows = ", ".join(f"{n} {status}" for status, n in counts.items())
        print(f"step {r['step']}: {'FAILED: ' + r['failure'] if r['failure'] else 'ran'}"
              f" ({r['minutes']:.1f} min{'; rows ' + rows if rows else ''})")
    rows = [(r["step"], name, status, text) for r in done for name, status, text in r["rows"]]
    for label, status in (("rows met", "met"), ("rows missed", "missed"), ("rows measured, no limit", "measured"),
                          ("stretch rows missed (goals: they fail nothing)", "missed (stretch)"),
                          ("rows not measured", "not measured")):
        these = [f"{name} ({step}): {text}" for step, name, s, text in rows if s == status]
        if these or status in ("met", "missed"):
            print(f"{label}: {len(these)}")
        for line in these:
            print(f"  {line}")
    failed = [r["step"] for r in done if r["failure"]]
    missed = [name for _, name, s, _ in rows if s == "missed"]
    if failed or missed:
        print("main job: " + "; ".join(([f"steps failed: {', '.join(failed)}"] if failed else [])
                                        + ([f"rows missed: {', '.join(missed)}"] if missed else [])))
        return 1
    print("main job: every step ran and every row was met")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
