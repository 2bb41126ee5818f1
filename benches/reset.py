# =====================================================================================================
# reset.py: every controller output known after reset
# =====================================================================================================
# Usage: python3 -m benches.reset
import os
from pathlib import Path
import re
import subprocess
import tempfile

from benches import record

ROOT = Path(__file__).resolve().parents[1]


def main():
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    base.mkdir(parents=True, exist_ok=True)
    wd = Path(tempfile.mkdtemp(prefix="reset_", dir=base))
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SystemExit("reset bench: no rtl/*.sv")
    vvp = wd / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "reset_tb", "-o", str(vvp),
                    str(ROOT / "tests" / "logic" / "reset_tb.sv")] + sources, check=True, timeout=300)
    run = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True,
                         timeout=300)
    (wd / "run.log").write_text(run.stdout + run.stderr)
    unknown = [ln.split(None, 1)[1] for ln in run.stdout.splitlines() if ln.startswith("unknown ")]
    checks = re.search(r"^checks (\d+)$", run.stdout, re.M)
    if not checks or int(checks.group(1)) < 400:
        raise SystemExit(f"reset bench: the test bench did not finish its checks (see {wd / 'run.log'})")
    for u in unknown:
        print(f"# unknown: {u}")
    print(f"# checks: {checks.group(1)}")
    print(f"unknown_outputs = {len(unknown)}")
    return dict(name="reset", bench="reset", where=base)


if __name__ == "__main__":
    record.main(main, "reset bench", (subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError))
