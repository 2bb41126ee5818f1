# =====================================================================================================
# logic.py: controller in cocotb around the loop model
# =====================================================================================================
# Usage: python3 -m benches.logic            the bench (tests/cases/logic_cases.json)
#        python3 -m benches.logic review     the gate-phase review runs (tests/cases/review_gate.json:
#                                            Radtank design review, DR-O2 and DR-L2), by hand, outside CI
import json
import os
from pathlib import Path
import sys
import tempfile

from benches import record

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
CASES = ROOT / "tests" / "cases" / "logic_cases.json"
REVIEW = ROOT / "tests" / "cases" / "review_gate.json"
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
                                                    "wake_code", "wake_err_ps", "onsets", "window_clk",
                                                    "on_done", "misses", "windows_after_wake",
                                                    "windows_after_wake_2")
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


SWEEPS = ("branch", "search", "widened", "cal_fail", "band")   # the centring case's false sweeps


def right_is_lock(x):
    """A centring run's codes that counted right in its calibration are those of its sweep that lock."""
    if "span1" not in x:
        return False
    (lo, hi), (a, b) = x["span1"], x["lock_run"]
    return x["right"] == [c for c in range(lo, hi + 1) if a <= c <= b]


def turned_back(x):
    """The search's bands (each step's, then the chosen one) changed direction on the way."""
    seq = x.get("search_bands", []) + ([x["band"]] if "band" in x else [])
    moves = [b - a for a, b in zip(seq, seq[1:]) if b != a]
    return any(m * n < 0 for m, n in zip(moves, moves[1:]))


def review(failed_out, path=REVIEW):
    """The gate-phase review runs (Radtank design review, DR-O2 at tt, DR-L2 at ss): each case one cold
    start to the divider's release at one gate phase. Prints a line a case, then for each finding the
    histogram of the chosen trim less the centre of the codes that lock, the false sweeps by kind and
    the failures; puts the count of failed cases in failed_out and returns the run record's place."""
    cases = json.loads(path.read_text())["cases"]
    for c in cases:
        c["params"] = str(ROOT / c["params"])
    wd = workdir("review")
    out = simulate(cases, wd)
    groups = {}
    for c, r in zip(cases, out):
        groups.setdefault(c["finding"], []).append((c, r))
        for x in r.get("runs", []):
            flags = [k for k in ("branch", "search_off_path", "widened_off_rule", "cal_fail", "band_short",
                                 "off_rule") if k in x]
            print(f"# {r['name']:<16} {'ok' if r['ok'] else 'FAILED':<6} fref {c['fref'] / 1e6:8.4f} MHz"
                  f"  x {x['x']:+.5f}  band {x.get('band', '-'):>2} (search {x.get('search_bands', '-')})"
                  f"  eps {x.get('eps_pct', float('nan')):+.3f} %  trim {x.get('trim', '-'):>2}"
                  f"  lock {x.get('lock_run', '-')}  right {x.get('right', '-')}"
                  f"  sweep {x.get('span0', '-')}->{x.get('span1', '-')}  d {x.get('d', '-')}"
                  + (f"  [{', '.join(flags)}]" if flags else "")
                  + (f"  {'; '.join(r['failures'])}" if r["failures"] else ""))
    failed = 0
    for finding, rows in groups.items():
        runs = [x for _, r in rows for x in r.get("runs", [])]
        corner = Path(rows[0][0]["params"]).stem.split("_")[-1]
        hist = {}
        for x in runs:
            if "d" in x:
                hist[x["d"]] = hist.get(x["d"], 0) + 1
        sweeps = {k: sum(r.get("false_sweeps", {}).get(k, 0) for _, r in rows) for k in SWEEPS}
        bad = sum(not r["ok"] for _, r in rows)
        failed += bad
        eps = [x["eps_pct"] for x in runs if "eps_pct" in x]
        print(f"{finding} ({corner}): {len(rows)} cases, {len(runs)} runs; chosen trim - centre of the codes that lock:")
        for d in sorted(hist):
            print(f"  {d:+5.1f} | {'#' * hist[d]} {hist[d]}")
        print(f"  eps at the chosen band, f(band, vdd/2) / (32 fref) - 1: {min(eps):+.3f} .. {max(eps):+.3f} %"
              if eps else "  no run reached a band")
        print(f"  trim not the rule's on the codes that lock: {sum('off_rule' in x for x in runs)}; sweeps "
              f"whose codes counting right are not the codes that lock: {sum(not right_is_lock(x) for x in runs)}")
        nxt = [n for x in runs for n in x.get("next", [])]
        for tag, hit in (("counted right", True), ("missed", False)):
            ds = [n[1] for n in nxt if n[2] == hit]
            print(f"  codes next to the lock run (in the sweep) that {tag}: {len(ds)} of {len(nxt)}"
                  + (f", their lock edges {min(ds):.3f} .. {max(ds):.3f} % from f(band, vdd/2)" if ds else ""))
        mg = [x["margin_pct"] for x in runs if "margin_pct" in x]
        mr = [x["rule_margin_pct"] for x in runs if "rule_margin_pct" in x]
        if mg:
            print(f"  the chosen trim's lock margin at 32 fref: least {min(mg):.3f} %"
                  + (f" (the rule's pick on the codes that lock: least {min(mr):.3f} %)" if mr else ""))
        print(f"  searches that turned back (a step's band left again toward where it came from): "
              f"{sum(turned_back(x) for x in runs)}")
        print(f"{finding.lower().replace('-', '')}_false_sweeps = {sum(sweeps.values())}  "
              f"({', '.join(f'{k} {v}' for k, v in sweeps.items())})")
        print(f"{finding.lower().replace('-', '')}_failures = {bad}")
    print(f"failures = {failed}")
    print(f"cases = {len(out)}")
    print(f"results: {wd / 'results.json'}")
    failed_out.append(failed)
    return dict(name="logic_review", bench="logic", where=record.folder("logic"),
                by_hand="python3 -m benches.logic review")


if __name__ == "__main__":
    if sys.argv[1:] == ["review"]:
        # By hand: the record is written, then the exit status is 1 if any case failed.
        failed = []
        record.main(lambda: review(failed), "logic bench", (BenchError, OSError, ValueError, KeyError))
        sys.exit(1 if failed[0] else 0)
    record.main(main, "logic bench", (BenchError, OSError, ValueError, KeyError))
