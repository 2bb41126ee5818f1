# =====================================================================================================
# logic.py: controller in cocotb around the loop model
# =====================================================================================================
# Usage: python3 -m benches.logic
import json
import os
from pathlib import Path
import tempfile

from benches import record

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases" / "logic_cases.json"
REFS  = (237.5e6, 242.1875e6, 246.875e6)


class BenchError(RuntimeError):
    pass


def workdir(name):
    """A fresh folder for one simulation: under $SIGNOFF_DIR when signoff runs the bench, else build/."""
    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=name + "_", dir=base))


def simulate(cases, wd, extra_sources=(), extra_roots=(), plusargs=(), trace=False):
    """Build the RTL and run the cases in one Icarus process; returns the results in case order.
    extra_roots are further top modules among extra_sources (the power bench's port dump)."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    sources = sorted(RTL.glob("*.sv"))
    if not sources or not (RTL / "seed_table.svh").exists():
        raise BenchError("rtl/*.sv or rtl/seed_table.svh missing")
    build_args = [a for r in extra_roots for a in ("-s", r)]
    runner.build(sources=sources + list(extra_sources), includes=[RTL], hdl_toplevel="radtank_ctrl",
                 build_dir=wd / "sim", build_args=build_args, timescale=("1ps", "1ps"), always=True,
                 log_file=wd / "build.log")
    (wd / "cases.json").write_text(json.dumps(cases, indent=1))
    res = wd / "results.json"
    if res.exists():
        res.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS)]),
           "RT_LOGIC_CASES": str(wd / "cases.json"), "RT_LOGIC_RESULTS": str(res)}
    if trace:
        env["RT_LOGIC_TRACE"] = "1"
    runner.test(test_module="test_ctrl", hdl_toplevel="radtank_ctrl", test_dir=TESTS,
                build_dir=wd / "sim", extra_env=env, results_xml=str(wd / "results.xml"),
                seed=1, plusargs=list(plusargs), log_file=wd / "sim.log")
    if not res.exists():
        raise BenchError(f"the simulation wrote no results (see {wd / 'sim.log'})")
    out = json.loads(res.read_text())
    if [r["name"] for r in out] != [c["name"] for c in cases]:
        raise BenchError(f"the simulation ran {len(out)} of {len(cases)} cases (see {wd / 'sim.log'})")
    return out


def coldstart(params, refs=REFS, targets=("middle", "boundary"), seed_offs=(0, 2), seed=7,
              limit_us=40.0, run_us=80.0):
    """Cold starts of the controller around the model at one corner's parameters (a Params)."""
    wd = workdir(f"coldstart_{params.corner}")
    ppath = wd / f"params_{params.corner}.json"
    params.save(ppath)
    cases = []
    n = 0
    for fref in refs:
        for target in targets:
            for off in seed_offs:
                n += 1
                cases.append(dict(name=f"cold_{params.corner}_{fref / 1e6:g}_{target}_seed{off:+d}",
                                  kind="cold", params=str(ppath), fref=fref, target=target,
                                  seed_off=off, seed=seed + n, limit_us=limit_us, run_us=run_us))
    out = simulate(cases, wd)
    worst = max(r.get("time_us", run_us) for r in out)
    return {"coldstart_us": worst, "cases": out}


def main():
    cases = json.loads(CASES.read_text())
    for c in cases:
        c["params"] = str(ROOT / c["params"])
    out = simulate(cases, workdir("logic"))
    failed = 0
    for r in out:
        t = f"{r['time_us']:.2f} us" if "time_us" in r else "-"
        extra = ", ".join(f"{k} {r[k]}" for k in ("wrong_picks", "windows_moved", "trim_minus_centre",
                                                    "wake_code", "wake_err_ps")
                          if k in r)
        for x in r.get("steps", []):
            extra += (", " if extra else "") + (f"{x['step_pct']:+.2f} %: lol {x['lol_after_us']} us, band "
                      f"{x['band_before']}->{x.get('band_after', '-')} in {x.get('relock_us', '-')} us"
                      + (" (search)" if x.get("searched") else ""))
        print(f"# {r['name']:<28} {'ok' if r['ok'] else 'FAILED':<6} {t:>10}"
              + (f"  ({r['time_of']})" if "time_of" in r else "")
              + (f"  ({extra})" if extra else "")
              + (f"  {'; '.join(r['failures'])}" if r["failures"] else ""))
        failed += not r["ok"]
    print(f"failures = {failed}")
    print(f"cases = {len(out)}")
    return dict(name="logic", bench="logic", where=record.folder("logic"))


if __name__ == "__main__":
    record.main(main, "logic bench", (BenchError, OSError, ValueError, KeyError))
