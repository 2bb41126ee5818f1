# =====================================================================================================
# power.py: the logic's power by mode, from its own switching on the routed netlist
# =====================================================================================================
# Usage: python3 -m benches.power   (by hand, on the routed design in build/flow; the flow bench calls
#        measure() after the flow, so CI's flow run gives these figures)
#
# 1. The logic bench's RTL, closed around the loop model at tt and 242.1875 MHz (the band's middle),
#    runs a cold start, 10 us locked, 10 us of standby and the wake (test case kind "power"); its
#    ports go to a stimulus file (power_dump.v) and the case gives each mode's bounds in sim time.
# 2. The routed netlist (6_final.v, the kit's cell models, zero delay) is driven by those ports
#    (power_tb.v): its outputs must equal the RTL's before every rising edge of clk, and every net is
#    dumped over each mode's interval. Zero delay: a glitch inside a clock cycle is not counted (with
#    the routed design's SDF, Icarus drops the kit models' edge-sensitive "ifnone" paths and the
#    escaped instance names, so a timed replay would be timed only in part).
# 3. OpenSTA reads each interval's VCD on the routed design at typical (1.2 V, 25 C) and reports its
#    power: the logic's power in that mode, from that mode's own switching.
import json
import os
from pathlib import Path
import re
import subprocess

from benches import logic, record

ROOT     = Path(__file__).resolve().parents[1]
RESULTS  = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "radtank_ctrl" / "base"
PARAMS   = ROOT / "tests" / "cases" / "params_tt.json"
FREF     = 242.1875e6
LOCK_US  = 10.0
STBY_US  = 10.0
MODES    = ("cold", "lock", "stby", "wake")


class PowerError(RuntimeError):
    pass


def run(cmd, log, **kw):
    with open(log, "w") as fh:
        r = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, text=True, **kw)
    if r.returncode != 0:
        raise PowerError(f"{cmd[0]} failed (rc {r.returncode}); see {log}")
    return Path(log).read_text(errors="replace")


def kit_file(*parts):
    p = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", *parts)
    if not p.is_file():
        raise PowerError(f"missing {p}")
    return p


def flow_file(name):
    p = RESULTS / name
    if not p.is_file():
        raise PowerError(f"missing {p}: run the flow bench first (python3 -m benches.flow)")
    return p


def lib_typ():
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2", "lib",
             "sg13g2_stdcell_typ_1p20V_25C.lib")
    if not p.is_file():
        raise PowerError(f"missing {p}")
    return p


# ---- 1. the RTL run and its ports ------------------------------------------------------------------
def rtl_run(wd):
    """The RTL run; returns each mode's bounds (ps) and the replay's stimulus file."""
    stim = wd / "stim.txt"
    case = dict(name="power_tt", kind="power", params=str(PARAMS), fref=FREF, target="middle", seed=7,
                lock_us=LOCK_US, stby_us=STBY_US)
    out = logic.simulate([case], wd, extra_sources=[ROOT / "benches" / "power_dump.v"],
                         extra_roots=["rt_port_dump"], plusargs=[f"+port_stim={stim}"])[0]
    if not out["ok"]:
        raise PowerError(f"the RTL run failed: {'; '.join(out['failures'])}")
    if not stim.is_file():
        raise PowerError(f"the RTL run wrote no {stim}")
    lines = stim.read_text().splitlines()
    bad = [l for l in lines if len(l.split()) != 3 or "x" in l.split()[2] or "z" in l.split()[2]]
    if bad:
        raise PowerError(f"{stim}: {len(bad)} lines with an unknown value or unparsed, the first {bad[0]!r}")
    checks = sum(1 for l in lines if l.split()[1] == "CHK")
    return out["marks_ps"], stim, checks


# ---- 2. the routed netlist, replayed --------------------------------------------------------------
def build_tb(wd):
    vvp = wd / "tb.vvp"
    run(["iverilog", "-g2012", "-s", "power_tb", "-o", str(vvp),
         str(ROOT / "benches" / "power_tb.v"), str(flow_file("6_final.v")),
         str(kit_file("libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v")),
         str(kit_file("libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_udp.v"))], wd / "iverilog.log")
    return vvp


def replay(wd, vvp, stim, mode=None, span=None):
    args = ["vvp", "-n", str(vvp), f"+stim={stim}"]
    vcd = None
    if mode:
        vcd = wd / f"{mode}.vcd"
        args += [f"+vcd={vcd}", f"+from={span[0]}", f"+to={span[1]}"]
    logf = wd / f"replay_{mode or 'all'}.log"
    log = run(args, logf)
    m = re.findall(r"power_tb: checks (\d+) misses (\d+) end (\d+)", log)
    if len(m) != 1:
        raise PowerError(f"replay {mode or 'all'}: no end line (see {logf})")
    checks, misses, end = map(int, m[0])
    if vcd and not vcd.is_file():
        raise PowerError(f"replay {mode}: no {vcd}")
    return checks, misses, end, vcd


# ---- 3. power from each mode's switching ----------------------------------------------------------
def shift(vcd, t0):
    """The dump's times less t0, so that it starts at 0: OpenSTA takes a VCD's span from time 0."""
    out = vcd.with_name(vcd.stem + "_0.vcd")
    with open(vcd) as src, open(out, "w") as dst:
        for line in src:
            if line.startswith("#"):
                t = int(line[1:]) - t0
                if t < 0:
                    raise PowerError(f"{vcd}: time {line.strip()} before the interval's start {t0}")
                line = f"#{t}\n"
            dst.write(line)
    vcd.unlink()
    return out


# The power's clock: a virtual clock at the simulated clk period, so that no pin is a clock pin and
# every pin's activity, the clock tree's and the flip-flops' clock pins' included, is the replay's
# own (OpenSTA gives a clock pin the clock's full activity, whatever the simulation did).
POWER_TCL = """read_liberty {lib}
read_db {odb}
read_spef {spef}
create_clock -name vclk -period {period:.4f}
read_vcd -scope power_tb/dut {vcd}
report_activity_annotation -report_unannotated
report_power -digits 6
"""


def power(wd, mode, vcd):
    tcl = wd / f"power_{mode}.tcl"
    tcl.write_text(POWER_TCL.format(lib=lib_typ(), odb=flow_file("6_final.odb"),
                                    spef=flow_file("6_final.spef"), period=2e9 / FREF, vcd=vcd))
    log = run(["openroad", "-no_init", "-threads", "1", "-exit", str(tcl)], wd / f"power_{mode}.log")
    tot = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100", log, re.M)
    if len(tot) != 1:
        raise PowerError(f"power_{mode}.log: {len(tot)} 'Total' lines of report_power, not one")
    internal, switching, leakage, total = map(float, tot[0])
    ann = {}
    for key in ("vcd", "unannotated"):
        m = re.findall(rf"^\s*{key}\s+(\d+)", log, re.M | re.I)
        if m:
            ann[key] = int(m[-1])
    if "vcd" not in ann:
        raise PowerError(f"power_{mode}.log: no annotation count from report_activity_annotation")
    # Pins left unannotated: only the antenna diodes' (the router's, in 6_final.odb but left out of
    # 6_final.v as cells with no function, so the replay has no such instance); any other is an error.
    listed = re.search(r"^Unannotated pins:\n((?:^ \S+\n)*)", log, re.M)
    pins = listed.group(1).split() if listed else []
    if len(pins) != ann.get("unannotated", 0):
        raise PowerError(f"power_{mode}.log: {ann.get('unannotated', 0)} unannotated pins, {len(pins)} listed")
    other = [p for p in pins if not re.fullmatch(r"ANTENNA_\d+/A", p)]
    if other:
        raise PowerError(f"power_{mode}.log: {len(other)} pins with no activity from the VCD, "
                         f"the first {other[0]}")
    return dict(mw=total * 1e3, internal_mw=internal * 1e3, switching_mw=switching * 1e3,
                leakage_uw=leakage * 1e6, annotated=ann.get("vcd"), unannotated=ann.get("unannotated", 0))


def measure():
    """The four modes' power, printed as figures; the flow bench calls it after the flow."""
    wd = logic.workdir("power")
    marks, stim, n_chk = rtl_run(wd)
    vvp = build_tb(wd)
    figures = {}
    worst_miss = 0
    for mode in MODES:
        t0, t1 = (int(x) for x in marks[mode])
        checks, misses, end, vcd = replay(wd, vvp, stim, mode, (t0, t1))
        worst_miss = max(worst_miss, misses)
        p = power(wd, mode, shift(vcd, t0))
        p["us"] = (t1 - t0) * 1e-6
        p["checks"] = checks
        figures[mode] = p
        print(f"# {mode:<5} {p['us']:7.3f} us: {p['mw']:.4f} mW (internal {p['internal_mw']:.4f}, "
              f"switching {p['switching_mw']:.4f}, leakage {p['leakage_uw']:.3f} uW); "
              f"{p['annotated']} pins annotated from the VCD, {p['unannotated']} not; "
              f"outputs equal the RTL's at {checks - misses} of {checks} clk edges")
    for mode in MODES:
        print(f"power_{mode}_mw = {figures[mode]['mw']:.4f}")
    print(f"replay_misses = {worst_miss}")
    print(f"rtl_checks = {n_chk}")
    (wd / "power.json").write_text(json.dumps(dict(marks_ps=marks, figures=figures), indent=1))
    if worst_miss:
        raise PowerError(f"the routed netlist's outputs differ from the RTL's at {worst_miss} clk edges")
    return figures


def main():
    measure()
    return dict(name="power", bench="power", where=record.folder("power"),
                by_hand="python3 -m benches.power")


if __name__ == "__main__":
    record.main(main, "power bench", (PowerError, logic.BenchError, OSError, ValueError, KeyError))
