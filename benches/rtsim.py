# =====================================================================================================
# rtsim.py: ngspice runs for the command benches
# =====================================================================================================
import os
import re
import subprocess
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT      = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# The kit's simulator set-up, as the kit's .spiceinit has it, with one thread a run. With RT_PROGRESS
# set (make loop), ngspice prints its simulated time ("Reference value") into the run's log as it
# runs, for scripts/progress.py to show.
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
{"" if os.environ.get("RT_PROGRESS") else "set norefvalue"}
set numdgt=10
osdi {KIT}/osdi/mosvar.osdi
osdi {KIT}/osdi/psp103.osdi
osdi {KIT}/osdi/psp103_nqs.osdi
osdi {KIT}/osdi/r3_cmc.osdi
"""

# Corners of the Radtank specification, for runs by hand (signoff sets these itself).
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}


class SimError(RuntimeError):
    pass


class Corner:
    """The corner a bench runs at, with the header and leaf netlist to include in every deck."""

    def __init__(self, name=None):
        env = os.environ
        if env.get("SIGNOFF_HEADER"):
            self.name = env.get("SIGNOFF_CORNER", "tt")
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.header = Path(env["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(env["SIGNOFF_NETLIST"]).read_text()
            self.dir = Path(env["SIGNOFF_DIR"])
            self.by_signoff = True
        else:
            self.name = name or env.get("RT_CORNER", "tt")
            c = CORNERS[self.name]
            self.vdd, self.temp = c["vdd"], c["temp"]
            m = KIT / "models"
            self.header = "\n".join([
                f"* {self.name}, by hand (not a sign-off run)",
                f".lib {m}/cornerMOSlv.lib mos_{c['process']}",
                f".lib {m}/cornerMOShv.lib mos_{c['process']}",
                f".lib {m}/cornerRES.lib res_{c['res']}",
                f".lib {m}/cornerCAP.lib cap_{c['cap']}",
                f".temp {c['temp']}",
                f".param vdd={c['vdd']}",
            ]) + "\n"
            # The leaves' netlists, with the drawn divider core's extraction in place of its schematic
            # once `make pex` has written it (as signoff simulates it).
            leaves = sorted((ROOT / "build").glob("*.spice"))
            drawn = ROOT / "build" / "layout" / "ilfd_core_pex.spice"
            if drawn.exists():
                leaves = [drawn if p.name == "ilfd_core.spice" else p for p in leaves]
            self.cells = "".join(p.read_text() for p in leaves)
            self.dir = ROOT / "build" / "hand" / self.name
            self.by_signoff = False
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(SPICEINIT)

    def include(self, *levels):
        """Header, leaves and the named levels above (spice/NAME.spice), as deck text."""
        parts = [self.header, self.cells]
        parts += [(ROOT / "spice" / f"{lv}.spice").read_text() for lv in levels]
        return "\n".join(parts)


def run(corner, name, body, levels=("coils",), minutes=30):
    """Write NAME.sp in the corner's folder (title, includes, body), run ngspice, return the log text."""
    deck = f"* {name}\n" + corner.include(*levels) + "\n" + body.strip() + "\n.end\n"
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    log = corner.dir / f"{name}.log"
    # ngspice writes straight into the log, so that a run's progress can be read while it runs.
    with open(log, "w") as out:
        try:
            proc = subprocess.run(["ngspice", "-b", path.name], cwd=corner.dir, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimError(f"{name}: ngspice ran past {minutes} minutes")
    text = log.read_text(errors="replace").replace("\r", "\n")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|failed|could not find|no such|singular|timestep too small", ln, re.I)
           and "warning" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed (exit {proc.returncode}): {'; '.join(bad[:3])} (log {log})")
    return text


def results(text):
    """The `rt: key = value` lines of a run's log, as floats."""
    out = {}
    for m in re.finditer(r"^rt:\s*(\w+)\s*=\s*(\S+)", text, re.M):
        out[m.group(1)] = float(m.group(2))
    return out
