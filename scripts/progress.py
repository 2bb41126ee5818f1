# =====================================================================================================
# progress.py: a bench under signoff sim, with ngspice's simulated time shown
# =====================================================================================================
# Usage: python3 -m scripts.progress BENCH CORNER
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
EVERY = 20.0
UNIT  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
REF   = re.compile(rb"Reference value\s*:\s*([-+0-9.eE]+)")
TRAN  = re.compile(r"^\s*\.?tran\s+\S+\s+([-+0-9.eE]+)([fpnum]?)", re.I | re.M)


def tran_stop(deck):
    """The stop time of the deck's transient, in seconds, or None."""
    found = TRAN.search(deck.read_text(errors="replace")) if deck.exists() else None
    return float(found.group(1)) * UNIT[found.group(2).lower()] if found else None


def simulated(log):
    """The last simulated time ngspice reported in a log (it prints them as it runs), or None."""
    with open(log, "rb") as file:
        file.seek(max(0, log.stat().st_size - 4096))
        values = REF.findall(file.read())
    return float(values[-1]) if values else None


def report(folder, since, started):
    """One line for each ngspice run whose log grew since the last look."""
    lines = []
    for log in sorted(folder.rglob("*.log")):
        if log.name == "command.log" or log.stat().st_mtime < since:
            continue
        now, stop = simulated(log), tran_stop(log.with_suffix(".sp"))
        if now is None or not stop:
            continue
        lines.append(f"  {log.relative_to(folder).with_suffix('')}: {now * 1e9:8.2f} of {stop * 1e9:.2f} ns "
                     f"simulated ({100 * now / stop:3.0f} %)")
    minutes = (time.time() - started) / 60
    return [f"[{minutes:5.1f} min]", *lines] if lines else []


def run(bench, corner):
    """signoff sim of BENCH at CORNER, its runs' progress printed as it goes; (exit code, its output)."""
    folder = ROOT / "build" / "signoff" / f"radtank.sim.{bench}" / "spec" / bench / corner
    command = ["signoff", "sim", "signoff/radtank.toml", bench, "--corner", corner]
    print("running:", " ".join(command), flush=True)
    started = since = time.time()
    # signoff's output goes to a file, read once it ends: a pipe that nobody reads while it runs fills
    # up and stops the run.
    with tempfile.TemporaryFile("w+") as log:
        proc = subprocess.Popen(command, cwd=ROOT, env={**os.environ, "RT_PROGRESS": "1"},
                                stdout=log, stderr=subprocess.STDOUT, text=True)
        while True:
            try:
                proc.wait(timeout=EVERY)
                break
            except subprocess.TimeoutExpired:
                pass
            if folder.exists():
                for line in report(folder, since, started):
                    print(line, flush=True)
            since = time.time()
        log.seek(0)
        out = log.read()
    print(out, end="")
    print(f"{bench} {corner}: signoff sim exited with {proc.returncode} after "
          f"{(time.time() - started) / 60:.1f} min", flush=True)
    return proc.returncode, out


def main(bench, corner):
    return run(bench, corner)[0]


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m scripts.progress BENCH CORNER")
    sys.exit(main(sys.argv[1], sys.argv[2]))
