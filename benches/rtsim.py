# =====================================================================================================
# rtsim.py: ngspice runs for the command benches
# =====================================================================================================
import math
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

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


RUN_CPU      = {}                 # CPU seconds (user + system) of the runs of this process, by run name
RUN_CPU_LOCK = threading.Lock()


def run(corner, name, body, levels=("coils",), minutes=30):
    """Write NAME.sp in the corner's folder (title, includes, body), run ngspice, return the log text.

    The log is for errors and progress only: a figure is read from a file the run writes (values(),
    scalars(), wrdata()), never from the log, where ngspice's notes can split a line."""
    deck = f"* {name}\n" + corner.include(*levels) + "\n" + body.strip() + "\n.end\n"
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    (corner.dir / f"{name}.values").unlink(missing_ok=True)      # a row of an earlier run is never read
    log = corner.dir / f"{name}.log"
    # ngspice writes straight into the log, so that a run's progress can be read while it runs. The
    # run is reaped with wait4, which gives its own CPU (RUN_CPU: benches run several side by side, so
    # the process's children times can't tell one run's from another's).
    with open(log, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=corner.dir, stdout=out,
                                stderr=subprocess.STDOUT)
        late, gate = threading.Event(), threading.Lock()

        def overrun():                     # the time-out: kill the run unless it has been reaped
            with gate:
                if proc.returncode is None:
                    late.set()
                    proc.kill()
        timer = threading.Timer(minutes * 60, overrun)
        timer.start()
        try:
            _, status, ru = os.wait4(proc.pid, 0)
            with gate:
                proc.returncode = os.waitstatus_to_exitcode(status)
        finally:
            timer.cancel()
    with RUN_CPU_LOCK:
        RUN_CPU[name] = RUN_CPU.get(name, 0.0) + ru.ru_utime + ru.ru_stime
    if late.is_set():
        raise SimError(f"{name}: ngspice ran past {minutes} minutes")
    text = log.read_text(errors="replace").replace("\r", "\n")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|failed|could not find|no such|singular|timestep too small", ln, re.I)
           and "warning" not in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed (exit {proc.returncode}): {'; '.join(bad[:3])} (log {log})")
    return text


# ---------------------------------------------------------------- figures from the runs' files
#
# ngspice prints its convergence notes ("Starting dynamic gmin stepping") on stderr, unbuffered, while
# `echo` goes to stdout, buffered when stdout is a file: in a run's log a note can land inside an echo
# line. An echo redirected to a file (`echo ... >> NAME.values`) holds only what the echo wrote, so
# the benches write every value there, or with wrdata or write, and read it back here. A file or a row
# that can't be read stops the bench with the run's name.

def put(name, *fields):
    """A .control line that appends one row to run NAME's values file (NAME.values in its folder):
    the fields joined by spaces, with ngspice's `$&vector` and `$variable` expanded as in any echo."""
    return f'echo "{" ".join(str(f) for f in fields)}" >> {name}.values'


def values(folder, name, shape):
    """{tag: [row, ...]} of run NAME's values file, each row a tuple of floats; shape gives each tag's
    number of values. A missing file, an unknown tag, a row with another number of fields or a value
    that is not a finite number raises SimError naming the run."""
    path = Path(folder) / f"{name}.values"
    if not path.exists():
        raise SimError(f"{name}: the run wrote no values file ({path})")
    out = {tag: [] for tag in shape}
    for k, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        parts = line.split()
        if not parts or parts[0] not in shape or len(parts) != 1 + shape[parts[0]]:
            raise SimError(f"{name}: row {k} of {path} can't be read: {line!r}")
        try:
            row = tuple(float(x) for x in parts[1:])
        except ValueError:
            raise SimError(f"{name}: row {k} of {path} holds a value that is not a number: {line!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise SimError(f"{name}: row {k} of {path} holds a value that is not finite: {line!r}")
        out[parts[0]].append(row)
    return out


def scalars(folder, name, keys):
    """{key: value} of run NAME's values file, whose rows are `key value`, each key exactly once."""
    got = values(folder, name, {k: 1 for k in keys})
    short = [k for k in keys if len(got[k]) != 1]
    if short:
        raise SimError(f"{name}: {', '.join(short)} not written once in {Path(folder) / (name + '.values')}")
    return {k: got[k][0][0] for k in keys}


def wrdata(path, name, columns, names=False, remove=True):
    """The numbers of a wrdata file (or any table of numbers) as rows x columns; with names, its first
    line (wr_vecnames) is skipped. A missing, empty, ragged or non-numeric file, or one with another
    number of columns, raises SimError naming the run. The file is removed once read."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{name}: the run wrote no {path.name} ({path})")
    try:
        data = np.loadtxt(path, skiprows=1 if names else 0, ndmin=2)
    except ValueError as e:
        raise SimError(f"{name}: {path} can't be read: {e}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise SimError(f"{name}: {path} holds {data.shape[0]} rows of {data.shape[1]} columns"
                       f" (expected {columns}), or a value that is not finite")
    if remove:
        path.unlink()
    return data
