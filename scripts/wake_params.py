# =====================================================================================================
# wake_params.py: the release's errors at wake code 8 into the fitted parameters
# =====================================================================================================
# Usage: python3 -m scripts.wake_params [--run OUT] [CORNER ...]
# Adds wake_err_s = [error at offset 0, error at offset T_ILFD/2] (seconds) at wake code 8 to
# tests/cases/params_CORNER.json, from the loop bench's figures of that corner (wake8_e0_ps,
# wake8_e1_ps in loop_figures.txt, the run named by loop_run.txt beside it): the sawtooth's two points
# that the logic bench's wake calibration starts from. The rest of each file is the fit's (benches.fit)
# and is left as it is; its notes gain a line naming the run.
import argparse
import json
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIM   = ROOT / "build" / "signoff" / "radtank.sim.loop" / "spec" / "loop"


def figures(path):
    out = {}
    for ln in path.read_text().splitlines():
        name, _, value = ln.partition("=")
        if value.strip():
            out[name.strip()] = float(value)
    return out


def main():
    ap = argparse.ArgumentParser(description="wake_err_s into tests/cases/params_*.json from loop bench runs")
    ap.add_argument("--run", type=Path, default=None, help="a signoff run's folder (its spec/loop/CORNER)")
    ap.add_argument("corners", nargs="*", default=["tt", "ss", "ff"])
    a = ap.parse_args()
    for c in a.corners:
        d = (a.run / "spec" / "loop" / c) if a.run else (SIM / c)
        figs, run = d / "loop_figures.txt", d / "loop_run.txt"
        if not figs.exists() or not run.exists():
            raise SystemExit(f"wake_params: no loop bench figures for {c} in {d}")
        f = figures(figs)
        if "wake8_e0_ps" not in f or "wake8_e1_ps" not in f:
            raise SystemExit(f"wake_params: {figs} has no code-8 wake errors")
        path = CASES / f"params_{c}.json"
        p = json.loads(path.read_text())
        p["wake_err_s"] = [f["wake8_e0_ps"] * 1e-12, f["wake8_e1_ps"] * 1e-12]
        how, made_at = run.read_text().strip().split("; ")[:2]     # the run record's command and commit
        p["notes"]["wake_err"] = ("wake_err_s added by python3 -m scripts.wake_params from the loop bench's "
                                  f"wake8_e0_ps and wake8_e1_ps: {how}; {made_at}")
        path.write_text(json.dumps(p, indent=1))
        print(f"{c}: wake_err_s = {p['wake_err_s']}")


if __name__ == "__main__":
    main()
