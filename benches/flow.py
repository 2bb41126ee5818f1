# =====================================================================================================
# flow.py: controller through the stock OpenROAD flow
# =====================================================================================================
# Usage: python3 -m benches.flow
from pathlib import Path
import re
import subprocess

from benches import power, record

ROOT    = Path(__file__).resolve().parents[1]
OUT     = ROOT / "build" / "flow"
REPORTS = OUT / "reports" / "ihp-sg13g2" / "radtank_ctrl" / "base"
RESULTS = OUT / "results" / "ihp-sg13g2" / "radtank_ctrl" / "base"
LOGS    = OUT / "logs" / "ihp-sg13g2" / "radtank_ctrl" / "base"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_drc():
    """Violations left by the detailed router (route log count, checked against its DRC report)."""
    log = read(LOGS / "5_2_route.log")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("5_2_route.log: no 'Number of violations' line")
    n = int(counts[-1])
    rpt = read(REPORTS / "5_route_drc.rpt")
    entries = len(re.findall(r"^\s*violation type:", rpt, re.M))
    if entries != n:
        raise FlowError(f"5_route_drc.rpt lists {entries} violations, the route log {n}")
    return n


def antennas():
    """Nets that the flow's last check_antennas flags (its count in the route log)."""
    read(REPORTS / "drt_antennas.log")
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", read(LOGS / "5_2_route.log"))
    if not counts:
        raise FlowError("5_2_route.log: no 'Found N net violations' line of check_antennas")
    return int(counts[-1])


def sta(corner):
    text = read(REPORTS / f"7_sta_{corner}.rpt")
    figures = {}
    for key, pattern in (("setup_slack_ns", "worst slack max"), ("hold_slack_ns", "worst slack min"),
                         ("setup_tns_ns", "tns max"), ("hold_tns_ns", "tns min")):
        found = re.findall(rf"^{pattern} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"7_sta_{corner}.rpt: {len(found)} '{pattern}' lines, not one")
        value = float(found[0])
        if abs(value) > 1e6:  # OpenSTA's INF: nothing constrained
            raise FlowError(f"7_sta_{corner}.rpt: {pattern} is {found[0]} (no constrained path)")
        figures[key] = value
    for key in ("cell_count", "cell_area_um2", "core_area_um2"):
        m = re.search(rf"^{key} (\S+)$", text, re.M)
        if not m:
            raise FlowError(f"7_sta_{corner}.rpt: no {key} line")
        figures[key] = float(m.group(1))
    return figures


def main():
    run = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, timeout=3600)
    if run.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {run.returncode}")
    drc = route_drc()
    ant = antennas()
    slow, fast = sta("slow"), sta("fast")
    for c, f in (("slow", slow), ("fast", fast)):
        print(f"# {c}: setup {f['setup_slack_ns']:.3f} ns (TNS {f['setup_tns_ns']:.3f}), "
              f"hold {f['hold_slack_ns']:.3f} ns (TNS {f['hold_tns_ns']:.3f})")
    print(f"# detailed-route violations {drc}, antenna nets {ant}")
    print(f"route_violations = {drc + ant}")
    print(f"setup_slack_ns = {min(slow['setup_slack_ns'], fast['setup_slack_ns']):.4f}")
    print(f"hold_slack_ns = {min(slow['hold_slack_ns'], fast['hold_slack_ns']):.4f}")
    print(f"cells = {int(slow['cell_count'])}")
    print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.1f}")
    # The logic's power by mode at typical, from its own switching on the routed netlist.
    power.measure()
    return dict(name="flow", bench="flow", where=record.folder("flow"))


if __name__ == "__main__":
    record.main(main, "flow bench", (FlowError, power.PowerError, subprocess.TimeoutExpired, OSError,
                                     ValueError))
