# =====================================================================================================
# seeds.py: writes the controller's seed tables
# =====================================================================================================
# Usage: python3 -m scripts.seeds [--out rtl/seed_table.svh] [params_tt.json params_ss.json params_ff.json]
#                                 [--pump-extra FIT.json ...]
# --pump-extra: further fits (e.g. the crossings', build/crossings/spec/model/*/coldstart_*/params_*.json
# after `make crossings`; a quoted pattern is expanded here) over which the pump codes are chosen too,
# with the three corners'; the trim seeds, bank step and wake wait come from the three corners alone.
"""Radtank seed tables: writes rtl/seed_table.svh, the reset values of the controller's tables."""
import argparse
import glob
import math
from pathlib import Path

from model.gain import choose_pump_codes
from model.params import Params

ROOT         = Path(__file__).resolve().parents[1]
DEFAULT      = [ROOT / "tests" / "cases" / f"params_{c}.json" for c in ("tt", "ss", "ff")]
WINDOW       = 0.30           # pump window: 0.30 V to vdd - 0.30 V (Radtank architecture, section Loop)
FCLK_MAX     = 246.875e6 / 2  # fastest clk: a wait in cycles is shortest there
WAKE_MARGIN  = 1.25
# The fast relock's length (FASTLEN at reset), clk cycles from the pump's enable at a restart or band
# correction: 100 clk = 200 reference periods, 0.81-0.84 us. The wide setting settles the wake's phase
# error to within 10 ps by 0.51-0.57 us at every corner (model, relock at the least-gain lock point), and
# the switch's hold (below) moves the phase by about 4 ps: at 75 clk it came while the error was still
# about -8.5 ps and pushed it out of the 10 ps band again (relock 0.81 us at tt and ss), from 90 clk on
# it stays inside (relock 0.647 / 0.602 / 0.588 us at tt / ss / ff with the hold; Radtank design notes,
# "The loop at 3 MHz, and the fast relock").
FAST_LEN     = 100
# The fast relock's end: the pump held (cp_en low, the PFD running) for this many clk while the setting
# changes, so that the pump's source follows its sink's step (the replica amplifier moves vbp, Cc 4 pF)
# with no charge into vctrl: on transistors an end with the pump running moved vctrl by 0.17 V and the
# phase by 104 ps at tt (Radtank design notes, "The loop at 3 MHz, and the fast relock").
FAST_HOLD    = 4
NBAND, NTRIM = 32, 16
NPUMP        = 8              # pump codes: 3 bits a band (icp2 icp1 icp0)


def span(p, band, n=13):
    vs = [WINDOW + (p.vdd - 2 * WINDOW) * i / (n - 1) for i in range(n)]
    fs = [p.f(band, v) for v in vs]
    return min(fs), max(fs)


def margin(p, band, trim):
    """Least relative margin of a trim code's lock range around a band's span at one corner."""
    lo, hi = span(p, band)
    mid = 0.5 * (lo + hi)
    return min(lo - p.lock_lo[trim], p.lock_hi[trim] - hi) / mid


def trim_seeds(ps):
    seeds, margins = [], []
    for b in range(NBAND):
        m = [min(margin(p, b, t) for p in ps) for t in range(NTRIM)]
        t = max(range(NTRIM), key=lambda i: m[i])
        seeds.append(t)
        margins.append(m[t])
    return seeds, margins


def bank_step(ps):
    steps = [(p.f(b, p.vdd / 2) - p.f(b + 1, p.vdd / 2)) / p.f(b, p.vdd / 2)
             for p in ps for b in range(NBAND - 1)]
    return sum(steps) / len(steps)


def rel(x):
    r = Path(x).resolve()
    return str(r.relative_to(ROOT)) if r.is_relative_to(ROOT) else str(x)


def expand(paths):
    """The extra fits' files; an argument that names no file is taken as a pattern, and must match."""
    out = []
    for x in paths:
        if Path(x).exists():
            out.append(x)
            continue
        found = sorted(glob.glob(str(x)))
        if not found:
            raise SystemExit(f"seeds: no file {x}")
        out += found
    return out


def generate(paths, pump_extra=()):
    ps = [Params.load(x) for x in paths]
    by = {p.corner: p for p in ps}
    if set(by) != {"tt", "ss", "ff"}:
        raise SystemExit(f"seeds: need the tt, ss and ff parameters, got {sorted(by)}")
    extra = [Params.load(x) for x in pump_extra]
    for x, p in zip(list(paths) + list(pump_extra), ps + extra):
        if len(p.iup) != NPUMP or len(p.idn) != NPUMP:
            raise SystemExit(f"seeds: {x} has {len(p.iup)} pump codes, {NPUMP} needed")
    seeds, margins = trim_seeds(ps)
    pumps = list(choose_pump_codes(ps + extra))   # over the three corners and the extra fits together
    if len(pumps) != NBAND or any(c not in range(NPUMP) for c in pumps):
        raise SystemExit(f"seeds: choose_pump_codes gave {pumps}")
    step = bank_step(ps)
    step_code = round(step * 2 ** 15)
    if not 1 <= step_code <= 255:
        raise SystemExit(f"seeds: bank step {step:.5f} does not fit the register")
    wake = max(1, math.ceil(WAKE_MARGIN * by["ss"].t_startup * FCLK_MAX))
    if wake > 255:
        raise SystemExit(f"seeds: wake wait {wake} clk does not fit the register")
    rising = by["tt"].f(16, by["tt"].vdd - WINDOW) > by["tt"].f(16, WINDOW)
    falling = by["tt"].ilfd_free[NTRIM - 1] < by["tt"].ilfd_free[0]
    trim_word = sum(t << (4 * b) for b, t in enumerate(seeds))
    pump_word = sum(c << (3 * b) for b, c in enumerate(pumps))
    names = ", ".join(rel(x) for x in paths)
    lines = [
        "// " + "=" * 101,
        "// seed_table.svh: reset values of the controller's seed tables",
        "// " + "=" * 101,
        "// GENERATED by scripts/seeds.py (python3 -m scripts.seeds); do not edit by hand.",
        f"// Inputs: {names}",
    ]
    for p in ps:
        made = p.notes.get("made_by") or p.notes.get("command") or ""
        lines.append(f"//   {p.corner}: {made}".rstrip())
    if extra:
        lines.append(f"// Pump codes chosen over these and {len(extra)} more fits together:")
    for x, p in zip(pump_extra, extra):
        made = p.notes.get("made_by") or p.notes.get("command") or ""
        lines.append(f"//   {rel(x)} ({p.corner}){': ' + made if made else ''}")
    lines += [
        "// Reset values of the controller's seed tables, bank step, wake wait and fast relock length (Radtank",
        "// architecture, sections Band plan and divider trim, and Logic). Included inside rt_regs and",
        "// rt_seq.",
        "//",
        "// band  trim seed  least margin over tt/ss/ff (%)  pump code" + (" (with the extra fits)" if extra else ""),
    ]
    for b in range(NBAND):
        lines.append(f"//  {b:2d}      {seeds[b]:2d}        {100 * margins[b]:6.2f}                  {pumps[b]}")
    lines += [
        f"// bank step {100 * step:.4f}% = {step_code} / 2^15; wake wait {wake} clk "
        f"(t_startup at ss {by['ss'].t_startup * 1e9:.1f} ns x {WAKE_MARGIN} at {FCLK_MAX / 1e6:.2f} MHz)",
        f"localparam logic [127:0] SEED_TRIM_RESET = 128'h{trim_word:032x};  // band b at [4*b +: 4]",
        f"localparam logic [95:0]  SEED_PUMP_RESET = 96'h{pump_word:024x};   // band b at [3*b +: 3]",
        f"localparam logic [7:0]   BANK_STEP_RESET = 8'd{step_code};",
        f"localparam logic [7:0]   WAKE_WAIT_RESET = 8'd{wake};",
        f"localparam logic [7:0]   FAST_LEN_RESET  = 8'd{FAST_LEN};   // fast relock, clk cycles",
        f"localparam logic [3:0]   FAST_HOLD       = 4'd{FAST_HOLD};    // the pump held at its end, clk cycles",
        f"localparam logic         KVCO_RISING     = 1'b{int(rising)};  // frequency rises with vctrl",
        f"localparam logic         TRIM_FALLING    = 1'b{int(falling)};  // ILFD frequency falls as trim rises",
    ]
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", nargs="*", default=DEFAULT)
    ap.add_argument("--out", default=str(ROOT / "rtl" / "seed_table.svh"))
    ap.add_argument("--pump-extra", nargs="+", default=[], metavar="FIT",
                    help="further fits (files or quoted patterns) for the pump codes alone, e.g. the crossings'")
    a = ap.parse_args()
    Path(a.out).write_text(generate(a.params, expand(a.pump_extra)))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
