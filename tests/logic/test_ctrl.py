# =====================================================================================================
# test_ctrl.py: logic bench cases
# =====================================================================================================
import copy
import json
import os
import traceback

import cocotb
from cocotb.utils import get_sim_time

from model.gain import rtl_reset
from model.loop import Analog
from model.params import Params
from loop_harness import Loop, PLANT_INPUTS, STATES, Unknown, lock_run, reset
from model.loop import N

S        = {n: i for i, n in enumerate(STATES)}


FAST_LEN_RESET = rtl_reset("FAST_LEN_RESET")   # the controller's generated reset values
FAST_HOLD      = rtl_reset("FAST_HOLD")
COUNTING = (S["SEARCH"], S["BRANCH"], S["CAL"], S["WCHK"])
STALL_CLK = 256             # a closed loop's counter idle this long is a stall (Radtank design review,
                            # T30): four lock windows at WINL's reset; a new window opens within a cycle
FIRST_LOCK_US = 45          # a cold start that a case waits for: the 40 us limit and some (the
                            # cold cases judge the limit itself)


class Case:
    def __init__(self, spec):
        self.spec = spec
        self.fail = []
        self.info = {}

    def check(self, cond, what):
        if not cond:
            self.fail.append(what)
        return cond


def placed_params(p, fref, target):
    """The model's parameters, the oscillator moved to put 32 fref at a band's middle or boundary."""
    if target == "as_is":
        return p
    ft = 32 * fref
    mid = [p.f(b, p.vdd / 2) for b in range(32)]
    b = min(range(32), key=lambda i: abs(mid[i] - ft))
    if target == "middle":
        at = mid[b]
    else:
        nb = b + 1 if (mid[b] > ft and b < 31) or b == 0 else b - 1
        at = 0.5 * (mid[b] + mid[nb])
    k = ft / at
    q = copy.deepcopy(p)
    q.fvco = [[f * k for f in row] for row in p.fvco]
    return q


class Monitor:
    """Rules that hold in every cycle of every case (Radtank architecture, section Logic)."""

    def __init__(self, case):
        self.case = case
        self.prev = None
        self.prev_out = None
        self.seen = set()
        self.idle = 0                                 # clk cycles of a closed loop with its counter idle

    def __call__(self, lp):
        o, st, po = lp.out, self.prev, self.prev_out  # outputs are registered from the previous cycle's state
        if not int(lp.dut.rst_n.value):
            self.prev = self.prev_out = None
            return
        self.prev = lp.state
        self.prev_out = dict(o)

        def rule(cond, what):
            if not cond and what not in self.seen:
                self.seen.add(what)
                self.case.fail.append(f"{what} at {lp.time_us():.3f} us")
        rule(not o["div_rstb"] or o["div_en"], "div_rstb high with div_en low")
        rule(not o["cp_en"] or not o["pre"], "cp_en and pre both high")
        rule(not o["locked"] or lp.state == S["LOCKED"], "locked outside the lock state")
        if st in COUNTING:
            rule(o["pre"] and not o["cp_en"] and not o["pfd_rstb"] and o["div_rstb"] and o["div_en"],
                 "search or calibration without pre = 1, cp_en = pfd_rstb = 0, div_rstb = div_en = 1")
        # the wake code and polarity move only while the chain is held; a trial's polarity never
        # reaches a closed loop; the wake calibration's trials run with the pump off
        if po is not None:
            rule(not (po["div_rstb"] and o["div_rstb"] and (po["wk"], po["wpol"]) != (o["wk"], o["wpol"])),
                 "wk or wpol changed while the divider chain ran")
        rule(not (o["wpol"] and o["cp_en"]), "wpol = 1 with the pump on")
        # the fast relock setting acts on a running pump (its extra current and the filter's smaller
        # resistance), raised just before the pump's enable at a restart (the release, the wake wait's
        # end): never in a search, standby or the wake calibration
        rule(not o["fast"] or o["cp_en"] or st in (S["RELEASE"], S["WAKE"]),
             "fast high with the pump off outside a restart")
        if st == S["WKCAL"]:
            rule(not o["cp_en"] and not o["pre"] and o["div_en"], "wake calibration with the pump on or pre")
        # a closed loop (acquisition, lock) always has a lock window running or opening: its counter
        # idle for STALL_CLK clk is a stall, with locked low and no flag (T30)
        closed = lp.state in (S["ACQUIRE"], S["LOCKED"])
        self.idle = self.idle + 1 if closed and not int(lp.dut.u_cnt.busy.value) else 0
        rule(self.idle <= STALL_CLK, f"a stall: the counter idle for {STALL_CLK} clk in a closed loop")


def drift(plant, k):
    """Scale the model's oscillator table in place by k (a drift after lock)."""
    for row in plant.p.fvco:
        row[:] = [f * k for f in row]
    plant._tables()


def new_loop(dut, case, p, fref, seed):
    plant = Analog(p, fref, seed)
    lp = Loop(dut, plant, fref)
    mon = Monitor(case)
    lp.hooks.append(mon)
    lp.monitor = mon
    return lp


async def first_lock(dut, case, p, fref, seed):
    """Reset, the loop closed around p, and a cold start up to its first lock within 60 us: (the loop,
    whether it locked; the case fails with "no first lock" when not)."""
    await reset(dut)
    lp = new_loop(dut, case, p, fref, seed)
    dut.rst_n.value = 1
    t = await lp.run(60, until=lambda l: l.out["locked"])
    return lp, case.check(t is not None, "no first lock")


def seed_writes(lp, p_table, off):
    """Program the seed table (all 32 bands) off by off codes, from the reset table read back."""
    for b in range(32):
        lp.write("SIDX", b)
        lp.write("STRIM", max(0, min(15, p_table[b] + off)))


async def read_table(lp):
    t = []
    for b in range(32):
        lp.write("SIDX", b)
        t.append(await lp.read("STRIM"))
    return t


def check_lock(case, lp, p, fref):
    """At lock: vctrl inside the window, the trim at the centre of the codes that lock there."""
    pl = lp.plant
    case.check(0.35 <= pl.vctrl <= p.vdd - 0.35, f"vctrl {pl.vctrl:.3f} V outside the window at lock")
    run = lock_run(p, 32 * fref)
    trim = lp.out["trim"]
    if case.check(run is not None, "no trim code locks at 32 fref"):
        centre = 0.5 * (run[0] + run[1])
        case.info["lock_run"] = list(run)
        case.check(abs(trim - centre) <= 1.0,
                   f"trim {trim} off the centre {centre} of the codes {run[0]}..{run[1]} that lock")
    case.info.update(band=lp.out["band"], trim=trim, vctrl=round(pl.vctrl, 4))


def wake_rule(p, fref, start=8):
    """The wake calibration's rule on the model's release errors: (code, ok) it ends at."""
    t_half = 1.0 / (N * fref)                       # half an ILFD period, 2 / (32 fref) / 2
    c = start
    for _ in range(16):
        e0, e1 = (p.wake_err_s[i] + (c - 8) * t_half for i in (0, 1))
        if (e0 > 0) != (e1 > 0):
            return c, True
        n = c - 1 if e0 > 0 else c + 1
        if not 0 <= n <= 15:
            break
        c = n
    return start, False


async def lock_after(case, lp, p, fref, n_trace, within_us, want, not_seen, no_lock, time_of):
    """Run until locked (within within_us from now); the states since trace entry n_trace must include
    `want`; then the lock and the next wake are checked, and the time to lock recorded."""
    t0 = lp.time_us()
    t = await lp.run(t0 + within_us, until=lambda l: l.out["locked"])
    after = [STATES[x[1]] for x in lp.trace[n_trace:]]
    case.check(all(w in after for w in want), f"{not_seen} ({after[:8]})")
    if case.check(t is not None, no_lock):
        case.info["time_us"] = round(t - t0, 3)
        case.info["time_of"] = time_of
        check_lock(case, lp, p, fref)
        await check_wake(case, lp, p, fref)


async def check_wake(case, lp, p, fref, start=8):
    """T5: the calibrated wake code (WKCAL) is the rule's, its wake error within +-T_ILFD of 0 for
    both polarities, and the last release used it with wpol = 0."""
    t_ilfd = 2.0 / (N * fref)
    reg = await lp.read("WKCAL")
    code, ok, fail = reg & 0xF, bool(reg & 0x40), bool(reg & 0x80)
    want, want_ok = wake_rule(p, fref, start)
    case.check((code, ok, fail) == (want, want_ok, not want_ok),
               f"WKCAL code {code} ok {ok} fail {fail}, the rule gives code {want} ok {want_ok}")
    errs = [p.wake_err_s[i] + (code - 8) * t_ilfd / 2 for i in (0, 1)]
    if want_ok:
        case.check(all(abs(e) <= t_ilfd for e in errs),
                   f"wake errors {[round(e * 1e12, 1) for e in errs]} ps at code {code}, beyond T_ILFD")
    r = lp.plant.release
    if case.check(r is not None, "no retimed release"):
        case.check(r["wk"] == code and r["wpol"] == 0,
                   f"the last release used code {r['wk']} wpol {r['wpol']}, not {code} and 0")
        case.info["wake_err_ps"] = round(r["err"] * 1e12, 1)
    case.info["wake_code"] = code
    return code


def all_counts(case, lp):
    """fb2 toggled in every window the controller used (one that a standby cut short is not used)."""
    used = (S["SEARCH"], S["BRANCH"], S["CAL"], S["ACQUIRE"], S["LOCKED"])
    bad = [w for w in lp.windows if not w[4] and w[1] in used]
    case.check(not bad, f"{len(bad)} windows without a count (fb2 dead in a window) at {[w[0] for w in bad][:3]} us")


async def cold(dut, case, p, s):
    """Cold start from reset (or from standby, after programming the seeds): locked within limit."""
    fref = s["fref"]
    p = placed_params(p, fref, s.get("target", "as_is"))
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    off = s.get("seed_off", 0)
    if off:
        dut.stby.value = 1
    dut.rst_n.value = 1
    if off:
        table = await read_table(lp)
        seed_writes(lp, table, off)
        while lp.host:
            await lp.cycle()
        lp.set_pin("stby", 0)
    t_start = lp.time_us()
    # a case with a limit runs a little past it (a later lock fails the limit all the same)
    run_us = s.get("run_us", s["limit_us"] + 1.0 if "limit_us" in s else 80)
    t = await lp.run(t_start + run_us, until=lambda l: l.out["locked"])
    if case.check(t is not None, "no lock"):
        dt = t - t_start
        case.info["time_us"] = round(dt, 3)
        case.info["time_of"] = ("standby release (seeds written in standby) to locked" if off
                                else "reset release to locked")
        if "limit_us" in s:
            case.check(dt <= s["limit_us"], f"cold start {dt:.2f} us over {s['limit_us']} us")
        check_lock(case, lp, p, fref)
        await check_wake(case, lp, p, fref)
        all_counts(case, lp)
        # locked holds for 8 more lock windows
        t2 = await lp.run(lp.time_us() + 5, until=lambda l: not l.out["locked"])
        case.check(t2 is None, "locked fell within 5 us of lock")
    case.info["branch"] = lp.visited("BRANCH")
    return lp


async def calfail(dut, case, p, s):
    """The ILFD locks at no trim code: calibration can't succeed, cal_fail, locked stays low."""
    p = copy.deepcopy(p)
    p.lock_lo = [2 * f for f in p.ilfd_free]       # lock ranges of zero width at the free-running
    p.lock_hi = [2 * f for f in p.ilfd_free]       # frequency: every code runs free
    await reset(dut)
    lp = new_loop(dut, case, p, s["fref"], s.get("seed", 1))
    dut.rst_n.value = 1
    t = await lp.run(s.get("run_us", 150), until=lambda l: l.state == S["FAIL"])
    if case.check(t is not None, "no failure state"):
        st = await lp.read("STATUS")
        case.check(st & 0x04, "cal_fail not set in STATUS")
        case.check(not st & 0x08, "div_fail set")
        case.check(st >> 4 == S["FAIL"], "STATUS state field is not the failure state")
        case.info["time_us"] = round(t, 3)
        case.info["time_of"] = "reset release to cal_fail"
        # registers in the failure state
        lp.write("WINC", 81)
        case.check(await lp.read("WINC") == 81, "WINC write in the failure state not read back")
        await lp.run(lp.time_us() + 5)
    case.check(not any(x[4] for x in lp.trace), "locked rose without a calibrated trim")
    return lp


async def deadiv(dut, case, p, s):
    """No fb2 at all: div_fail after three windows without a count; no count accepted, no lock."""
    await reset(dut)
    lp = new_loop(dut, case, p, s["fref"], s.get("seed", 1))
    adv = lp.plant.advance
    lp.plant.advance = lambda t_end: (adv(t_end), [])[1]
    dut.rst_n.value = 1
    t = await lp.run(s.get("run_us", 40), until=lambda l: l.state == S["FAIL"])
    if case.check(t is not None, "no failure state"):
        st = await lp.read("STATUS")
        case.check(st & 0x08, "div_fail not set in STATUS")
        case.info["time_us"] = round(t, 3)
        case.info["time_of"] = "reset release to div_fail"
    case.check(not any(w[4] for w in lp.windows), "a window without fb2 gave a count")
    case.check(not lp.visited("CAL") and not lp.visited("BRANCH"), "a dead divider reached calibration")
    case.check(all(x[2] == 16 for x in lp.trace), "the band moved on no count")
    case.check(len(lp.windows) == 3, f"{len(lp.windows)} windows before div_fail, not 3")
    case.check(not any(x[4] for x in lp.trace), "locked rose")
    return lp


async def reset_mid(dut, case, p, s):
    """Reset in the middle of the search: every output to its reset value at once; then a cold start."""
    fref = s["fref"]
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    t = await lp.run(60, until=lambda l: l.state == S["SEARCH"])
    case.check(t is not None, "no search")
    await lp.run(lp.time_us() + s.get("into_us", 6.0))
    case.check(lp.state in COUNTING, f"reset not in the search ({STATES[lp.state]})")
    dut.rst_n.value = 0
    await cocotb.triggers.Timer(100, unit="ps")
    outs = {n: int(getattr(dut, n).value) for n in ("bias_en", "vco_en", "div_en", "div_rstb", "pre",
                                                   "cp_en", "pfd_rstb", "locked")}
    case.check(not any(outs.values()), f"outputs not cleared at once by reset: {outs}")
    await lp.run(lp.time_us() + 0.1)
    lp.set_pin("rst_n", 1)
    t0 = lp.time_us()
    t = await lp.run(t0 + 60, until=lambda l: l.out["locked"])
    if case.check(t is not None, "no lock after the reset"):
        case.info["time_us"] = round(t - t0, 3)
        case.info["time_of"] = "second reset release to locked"
        case.check(t - t0 <= s.get("limit_us", 40), "cold start after reset over its limit")
        check_lock(case, lp, p, fref)
        await check_wake(case, lp, p, fref)
    return lp


async def stby_search(dut, case, p, s):
    """Standby during the search or the calibration: the wake is a cold start (a new search)."""
    fref = s["fref"]
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    want = S[s.get("state", "SEARCH")]
    t = await lp.run(60, until=lambda l: l.state == want)
    case.check(t is not None, f"never in {STATES[want]}")
    await lp.run(lp.time_us() + s.get("at_us", 1.0))
    case.check(lp.state == want, f"standby not in {STATES[want]} ({STATES[lp.state]})")
    lp.set_pin("stby", 1)
    await lp.run(lp.time_us() + 1.0)
    o = lp.out
    case.check(not any(o[n] for n in ("bias_en", "vco_en", "div_en", "div_rstb", "cp_en", "pfd_rstb",
                                      "pre", "locked")), f"outputs on in standby: {dict(o)}")
    n_trace = len(lp.trace)
    lp.set_pin("stby", 0)
    await lock_after(case, lp, p, fref, n_trace, 60, ("BIAS", "SEARCH"),
                     "the wake after a standby in the search was no cold start", "no lock after the wake",
                     "wake (a cold start) to locked")
    return lp


async def stby_hold(dut, case, p, s):
    """Standby after lock is a hold: the wake keeps band and trim and locks again."""
    fref = s["fref"]
    lp, ok = await first_lock(dut, case, p, fref, s.get("seed", 1))
    if not ok:
        return lp
    band, trim = lp.out["band"], lp.out["trim"]
    await lp.run(lp.time_us() + 1.0)
    order = []
    lp.hooks.append(lambda l: order.append((l.out["cp_en"], l.out["pfd_rstb"], l.out["div_en"],
                                            l.out["vco_en"], l.out["div_rstb"])))
    lp.set_pin("stby", 1)
    await lp.run(lp.time_us() + s.get("stby_us", 5.0))
    lp.hooks.pop()
    i_cp = next((i for i, x in enumerate(order) if not x[0] and not x[1]), None)
    i_ch = next((i for i, x in enumerate(order) if not x[2] and not x[3] and not x[4]), None)
    case.check(i_cp is not None and i_ch is not None and i_cp < i_ch,
               "standby did not turn cp_en and pfd_rstb off before the chain")
    n_trace = len(lp.trace)
    lp.set_pin("stby", 0)
    t0 = lp.time_us()
    t = await lp.run(t0 + 20, until=lambda l: l.out["locked"])
    after = [STATES[x[1]] for x in lp.trace[n_trace:]]
    case.check("SEARCH" not in after and "CAL" not in after, "the wake from a hold searched again")
    case.check("WAKE" in after, "the wake did not pass its wait")
    if case.check(t is not None, "no lock after the wake"):
        case.info["time_us"] = round(t - t0, 3)
        case.info["time_of"] = "wake from a hold to locked (four lock windows)"
        case.check(lp.out["band"] == band and lp.out["trim"] == trim, "band or trim changed by the hold")
        case.check("WKCAL" not in after, "the wake from a hold calibrated the wake code again")
        await check_wake(case, lp, p, fref)             # the wake's release used the calibrated code
    all_counts(case, lp)
    return lp


def rail_drift(p, band, vdd, target, beyond_pct):
    """The drift k of the oscillator that puts the target beyond_pct past the band's reach."""
    import numpy as np
    v = np.linspace(0.35, vdd - 0.35, 41)
    f = np.interp(v, p.vgrid, p.fvco[band])
    if beyond_pct > 0:
        return target * (1 + beyond_pct / 100) / float(f.min())
    return target * (1 + beyond_pct / 100) / float(f.max())


async def railed(dut, case, p, s):
    """After lock the oscillator drifts beyond_pct past the band: the loop rails, the band steps."""
    fref = s["fref"]
    q = copy.deepcopy(p)
    lp, ok = await first_lock(dut, case, q, fref, s.get("seed", 1))
    if not ok:
        return lp
    band = lp.out["band"]
    k = rail_drift(q, band, q.vdd, 32 * fref, s["beyond_pct"])
    case.info["drift_pct"] = round((k - 1) * 100, 3)
    drift(lp.plant, k)
    rail_t = [0.0]
    bad = []

    def watch(l):
        if l.plant.vlo or l.plant.vhi:
            rail_t[0] += l.tclk
        else:
            rail_t[0] = 0.0
        if l.out["locked"] and rail_t[0] > 2.5e-6:
            bad.append(l.time_us())
    lp.hooks.append(watch)
    fast = []                                       # (band, fast) each cycle from the drift on
    lp.hooks.append(lambda l: fast.append((l.out["band"], l.out["fast"])))
    t0 = lp.time_us()
    t_fall = await lp.run(t0 + 10, until=lambda l: not l.out["locked"])
    case.check(t_fall is not None, "locked stayed high with the loop railed")
    t = await lp.run(lp.time_us() + 40, until=lambda l: l.out["locked"])
    case.check(not bad, f"locked high while railed for over 2.5 us (at {bad[:1]} us)")
    want = band + (1 if s["beyond_pct"] > 0 else -1)       # higher frequency: band code up lowers it
    case.info.update(band_before=band, band_after=lp.out["band"])
    if case.check(t is not None, "no lock after the band step"):
        case.info["time_us"] = round(t - t0, 3)
        case.info["time_of"] = "drift to locked again"
        case.check(lp.out["band"] == want, f"band {lp.out['band']} after the step, not {want}")
        st = await lp.read("STATUS")
        case.check(st & 0x02, "lol not set in STATUS")
    # the band correction restarts the loop in the fast relock setting for FASTLEN clk (its reset value)
    i_b = next((i for i, (b, _) in enumerate(fast) if b != band), None)
    if case.check(i_b is not None, "no band step seen"):
        n = sum(f for _, f in fast[i_b:])
        flen = s.get("flen", FAST_LEN_RESET)
        case.check(fast[i_b][1] == 1 or (i_b + 1 < len(fast) and fast[i_b + 1][1] == 1),
                   "the band correction did not start the fast setting")
        case.check(abs(n - flen) <= 1, f"the fast setting ran {n} clk after the band correction, not {flen}")
        case.info["fast_clk"] = n
    return lp


async def fast_relock(dut, case, p, s):
    """Fast relock (FASTLEN): after a wake from a hold, the pump's and filter's fast setting runs from the
    pump's enable for FASTLEN clk in one stretch, then the 3 MHz setting; a write of 0 turns the mode
    off; FASTLEN reads back what was written; the wake locks."""
    fref = s["fref"]
    lp, ok = await first_lock(dut, case, p, fref, s.get("seed", 1))
    if not ok:
        return lp
    flen = s.get("flen", FAST_LEN_RESET)
    if "flen" in s:
        lp.write("FAST", flen)
        while lp.host:
            await lp.cycle()
    reg = await lp.read("FAST")
    case.check(reg == flen, f"FAST reads {reg}, not {flen}")
    lp.set_pin("stby", 1)
    await lp.run(lp.time_us() + s.get("stby_us", 2.0))
    seq = []
    lp.hooks.append(lambda l: seq.append((l.out["cp_en"], l.out["fast"])))
    lp.set_pin("stby", 0)
    t0 = lp.time_us()
    t = await lp.run(t0 + 20, until=lambda l: l.out["locked"])
    lp.hooks.pop()
    if case.check(t is not None, "no lock after the wake"):
        case.info["time_us"] = round(t - t0, 3)
        case.info["time_of"] = "wake from a hold to locked (four lock windows)"
    i_cp = next((i for i, (c, _) in enumerate(seq) if c), None)
    on = [i for i, (_, f) in enumerate(seq) if f]
    case.info.update(flen=flen, fast_clk=0)
    if flen == 0:
        case.check(not on, f"fast high for {len(on)} clk with FASTLEN = 0")
    elif case.check(i_cp is not None and on, "no pump enable or no fast setting at the wake"):
        case.check(1 <= i_cp - on[0] <= FAST_HOLD + 2,
                   f"fast rose {i_cp - on[0]} clk before cp_en, not 1 to {FAST_HOLD + 2} (the wake wait's end)")
        case.check(on == list(range(on[0], on[0] + len(on))), "the fast setting ran in more than one stretch")
        n = on[-1] - i_cp + 1
        case.check(abs(n - flen) <= 1, f"the fast setting ran {n} clk from cp_en's rise, not FASTLEN = {flen}")
        case.info["fast_clk"] = n
        # its end inside a hold of the pump: cp_en low for FAST_HOLD clk from fast's fall, then up again
        after = [c for c, _ in seq[on[-1] + 1:on[-1] + 1 + FAST_HOLD + 1]]
        case.check(after == [0] * FAST_HOLD + [1],
                   f"cp_en after the fast setting {after}, not low for FAST_HOLD = {FAST_HOLD} clk and then up")
    return lp


async def regs(dut, case, p, s):
    """Register writes and reads in every state of a cold start, a lock, a standby and a wake."""
    fref = s["fref"]
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    off = s.get("seed_off", 0)
    if off:
        dut.stby.value = 1
    dut.rst_n.value = 1
    if off:
        seed_writes(lp, await read_table(lp), off)
        while lp.host:
            await lp.cycle()
        lp.set_pin("stby", 0)
    tested = set()
    t_end = 150
    seed16 = None
    win2_new = 10
    phase = "first"
    while lp.time_us() < t_end:
        await lp.cycle()
        st = lp.state
        if st not in tested and st not in (S["OFF"],):
            tested.add(st)
            v = (0x40 + st) & 0xFF
            lp.write("WAKE", await lp.read("WAKE"))        # same value: nothing moves
            lp.write("SIDX", st)
            got = await lp.read("SIDX")
            case.check(got == st, f"SIDX write in {STATES[st]} read back {got}")
            lp.write("WINC", v)
            got = await lp.read("WINC")
            case.check(got == v, f"WINC write in {STATES[st]} read back {got}")
            lp.write("WINC", 80)
            if st == S["SEARCH"] and phase == "first":
                lp.write("SIDX", 16)
                seed16 = await lp.read("STRIM")
                lp.write("STRIM", (seed16 + 5) % 16)
                lp.write("WIN2", win2_new)
                case.check(await lp.read("WIN2") == win2_new, "WIN2 not read back")
        if phase == "first" and lp.out["locked"]:
            n_first = len(lp.windows)
            fin = [w for w in lp.windows if w[1] == S["SEARCH"]]
            case.check(fin and max(w[2] for w in fin) == 512,
                       "a WIN2 write during the search changed that search")
            # the band-16 counts of that search used the seed of its start, not the one written
            first, seen = [], False
            for x in lp.trace:                              # the first band-16 counts, up to the
                if x[1] == S["SEARCH"]:                     # first branch or band change
                    if x[2] != 16:
                        break
                    if seen:
                        first.append(x[3])
                    seen = True                             # (the entry shows the trim of before)
                elif seen:
                    break
            case.check(first and all(abs(t - seed16) <= 1 for t in first),
                       f"a seed write during the search changed that search's trims {first}")
            lp.write("SIDX", 16)
            lp.write("STRIM", seed16)                       # the seed back: the next search locks
            lp.set_pin("stby", 1)
            phase = "stby"
            t_stby = lp.time_us()
        elif phase == "stby" and lp.time_us() > t_stby + 2:
            lp.set_pin("stby", 0)
            phase = "wake"
        elif phase == "wake" and lp.out["locked"]:
            lp.write("CTRL", 1)                             # restart: a new search
            phase = "restart"
            t_rs = lp.time_us()
        elif phase == "restart" and lp.time_us() > t_rs + 1 and lp.out["locked"]:
            fin = [w for w in lp.windows[n_first:] if w[1] == S["SEARCH"]]
            case.check(fin and max(w[2] for w in fin) == 1 << win2_new,
                       "the WIN2 write did not take effect at the next search")
            st_reg = await lp.read("STATUS")
            case.check(st_reg & 0x01 and st_reg >> 4 == S["LOCKED"], f"STATUS {st_reg:#x} when locked")
            lp.write("CTRL", 2)                             # lol clear
            st_reg = await lp.read("STATUS")
            case.check(not st_reg & 0x02, "lol not cleared")
            break
    want = {S[n] for n in s.get("states", ("BIAS", "PREP", "SEARCH", "CAL", "RELEASE", "ACQUIRE",
                                             "LOCKED", "STBY", "WAKE"))}
    case.check(want <= tested, f"states without a write: {[STATES[x] for x in want - tested]}")
    case.check(phase == "restart", f"the case ended in phase {phase}")
    case.info["states_written"] = sorted(STATES[x] for x in tested)
    return lp


async def gate_jitter(dut, case, p, s):
    """In lock, every lock window's count moved by one at random: locked holds (DR-O3)."""
    import random
    fref = s["fref"]
    lp, ok = await first_lock(dut, case, p, fref, s.get("seed", 1))
    if not ok:
        return lp
    rng = random.Random(s.get("seed", 1))
    adv = lp.plant.advance
    state = {"gate": 0, "todo": None, "moved": 0}

    def advance(t_end):
        edges = adv(t_end)
        g = int(dut.u_cnt.gate.value)
        if g and not state["gate"]:
            state["todo"] = rng.choice(("drop", "add"))
        state["gate"] = g
        if g and state["todo"] and edges:
            if state["todo"] == "drop":
                edges = edges[1:]
            else:
                edges = sorted(edges + [edges[0] + 0.5 / fref])
            state["todo"] = None
            state["moved"] += 1
        return edges
    lp.plant.advance = advance
    t_loss = await lp.run(lp.time_us() + s.get("run_us", 15), until=lambda l: not l.out["locked"])
    case.check(t_loss is None, f"locked fell at {t_loss} us with counts moved by one")
    case.check(state["moved"] >= 10, f"only {state['moved']} windows moved")
    case.info["windows_moved"] = state["moved"]
    return lp


async def band_pick(dut, case, p, s):
    """The band that the search and calibration hand to the loop must reach 32 fref (DR-O1)."""
    lo, hi, n = s.get("fref_lo", 237.5e6), s.get("fref_hi", 246.875e6), s.get("n", 8)
    wrong = []
    for i in range(n):
        fref = lo + (hi - lo) * (i + 0.37) / n
        await reset(dut)
        lp = new_loop(dut, case, p, fref, s.get("seed", 1) + i)
        dut.rst_n.value = 1
        t = await lp.run(60, until=lambda l: l.state == S["RELEASE"])
        if not case.check(t is not None, f"no release at {fref / 1e6:.3f} MHz"):
            continue
        b = lp.out["band"]
        ft = 32 * fref
        if not p.f(b, 0.35) <= ft <= p.f(b, p.vdd - 0.35):
            wrong.append((round(fref / 1e6, 3), b))
        all_counts(case, lp)
    case.check(not wrong, f"wrong bands picked (fref MHz, band): {wrong}")
    case.info["picks"] = n
    case.info["wrong_picks"] = len(wrong)
    return lp


def cal_rule(run, lo, hi):
    """The calibration's sweep and pick (rtl/rt_seq.sv, S_CAL) on exact counts, where the codes that
    count right are the codes that lock: from the sweep lo..hi, widen by one code below while the
    longest run starts at lo, above while it ends at hi, to all 16 codes when none counts right; the
    trim is the run's centre, the lower of two. Returns (lo, hi, trim)."""
    a, b = run
    while True:
        ra, rb = max(a, lo), min(b, hi)
        if ra > rb:
            lo, hi = 0, 15
        elif ra == lo and lo != 0:
            lo -= 1
        elif rb == hi and hi != 15:
            hi += 1
        else:
            return lo, hi, ra + (rb - ra) // 2


def edge_pct(p, code, f):
    """How far f lies outside a trim code's lock range, % of f; negative inside (less its margin)."""
    return max(p.lock_lo[code] - f, f - p.lock_hi[code]) / f * 100


async def centring(dut, case, p, s):
    """DR-O2, DR-L2: cold starts to the divider's release with f(band, vdd/2) = 32 fref (1 + x), one
    gate phase a run (the model's seed): the calibrated trim against the centre of the codes that lock
    at the chosen band's f(vdd/2), and no false sweep: no wrong-seed branch, the search's nine windows
    (three steps, three trims each) all counted once, the calibration's sweep widened exactly as the
    rule widens it on exact counts (cal_rule), no cal_fail, and a band that reaches 32 fref. x is
    s["x"] (a list, one run each), or +off and -off in turn over n runs."""
    fref = s["fref"]
    xs = s.get("x") or [(s.get("off", 0.003) if i % 2 == 0 else -s.get("off", 0.003))
                        for i in range(s.get("n", 10))]
    hist = {}
    sweeps = dict(branch=0, search=0, widened=0, cal_fail=0, band=0)
    runs = []
    for i, x in enumerate(xs):
        q = placed_params(p, fref, "middle")
        q.fvco = [[f * (1 + x) for f in row] for row in q.fvco]
        await reset(dut)
        lp = new_loop(dut, case, q, fref, s.get("seed", 1) + i)
        rec = dict(win=[], span0=None)

        def watch(l, rec=rec):
            if int(dut.u_cnt.done.value):
                rec["win"].append((STATES[l.state], l.out["band"], l.out["trim"],
                                   int(dut.u_cnt.count.value), int(dut.u_cnt.valid.value)))
            if l.state == S["CAL"] and rec["span0"] is None and int(dut.u_seq.ph.value) != 0:
                rec["span0"] = (int(dut.u_seq.lo.value), int(dut.u_seq.hi.value))   # after P_INIT
        lp.hooks.append(watch)
        dut.rst_n.value = 1
        t = await lp.run(60, until=lambda l: l.state in (S["RELEASE"], S["FAIL"]))
        r = dict(x=x, seed=s.get("seed", 1) + i)
        runs.append(r)
        if lp.state == S["FAIL"] or int(dut.u_seq.cal_fail.value):
            sweeps["cal_fail"] += 1
            r["cal_fail"] = True
        if not case.check(t is not None and lp.state == S["RELEASE"], f"run {i} (x {x:+.5f}): no release"):
            continue
        await lp.cycle()
        b, trim = lp.out["band"], lp.out["trim"]
        fb = q.f(b, q.vdd / 2)
        run = lock_run(q, fb)
        r.update(band=b, eps_pct=round((fb / (32 * fref) - 1) * 100, 4), trim=trim,
                 vctrl=round(lp.plant.vctrl, 4))
        if not case.check(run is not None, f"run {i}: no code locks at band {b}"):
            continue
        centre = 0.5 * (run[0] + run[1])
        d = trim - centre
        hist[d] = hist.get(d, 0) + 1
        span1 = (int(dut.u_seq.lo.value), int(dut.u_seq.hi.value))
        okm = int(dut.u_seq.okm.value)
        r.update(lock_run=list(run), d=d, span0=rec["span0"], span1=span1,
                 right=[c for c in range(16) if okm >> c & 1],
                 margin_pct=round(-edge_pct(q, trim, 32 * fref), 3))
        # the codes next to the run, outside their lock ranges: how far (%), and whether they counted right
        r["next"] = [[c, round(edge_pct(q, c, fb), 3), bool(okm >> c & 1)] for c in (run[0] - 1, run[1] + 1)
                     if 0 <= c <= 15 and span1[0] <= c <= span1[1]]
        case.check(abs(d) <= 1.0, f"run {i}: trim {trim} off the centre of {run[0]}..{run[1]}")
        # the false sweeps
        if lp.visited("BRANCH"):
            sweeps["branch"] += 1
            r["branch"] = True
        sw = [w for w in rec["win"] if w[0] == "SEARCH"]
        bad = [w for w in rec["win"] if w[0] in ("SEARCH", "CAL") and not w[4]]
        r["search_bands"] = [w[1] for w in sw[::3]]
        if len(sw) != 9 or bad:
            sweeps["search"] += 1
            r["search_off_path"] = f"{len(sw)} search windows, {len(bad)} without a count"
        if not reach_ok(q, b, fref):
            sweeps["band"] += 1
            r["band_short"] = True
        if rec["span0"] is not None:
            lo, hi, want = cal_rule(run, *rec["span0"])
            r["rule_trim"] = want
            r["rule_margin_pct"] = round(-edge_pct(q, want, 32 * fref), 3)
            if span1 != (lo, hi):
                sweeps["widened"] += 1
                r["widened_off_rule"] = f"sweep {span1[0]}..{span1[1]}, the rule's {lo}..{hi}"
            if trim != want:
                r["off_rule"] = True          # recorded: the centring check is |d| <= 1 above
    for k, v in sweeps.items():
        case.check(v == 0, f"{v} false sweeps ({k})")
    case.info["trim_minus_centre"] = {str(k): v for k, v in sorted(hist.items())}
    case.info["false_sweeps"] = sweeps
    case.info["runs"] = runs
    return lp


def reach_ok(p, band, fref):
    """32 fref lies inside the band's tuning over the vwin window."""
    lo, hi = sorted((p.f(band, 0.35), p.f(band, p.vdd - 0.35)))
    return lo <= 32 * fref <= hi


async def ref_step(dut, case, p, s):
    """T2: locked, then reference steps that the locked band can't follow (each step_pct of the
    reference then in force, in turn): the loop slips cycles against a rail; lol rises within the
    railed time, the band steps one toward the rail, and the loop locks again at a band that reaches
    the new reference (after a full search if one step is not enough)."""
    fref = s["fref"]
    q = copy.deepcopy(p)
    await reset(dut)
    lp = new_loop(dut, case, q, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    t = await lp.run(FIRST_LOCK_US, until=lambda l: l.out["locked"])
    if not case.check(t is not None, "no first lock"):
        return lp
    rail = dict(exits=0, on=False)

    def watch(l):
        r = bool(l.plant.vlo or l.plant.vhi)
        if rail["on"] and not r:
            rail["exits"] += 1                      # vctrl left the rail (a slip pulls it off)
        rail["on"] = r
    lp.hooks.append(watch)
    steps = []
    for i, pct in enumerate(s["steps_pct"]):
        await lp.run(lp.time_us() + 1.0)
        band0, trim0 = lp.out["band"], lp.out["trim"]
        f2 = lp.fref * (1 + pct / 100)
        tag = f"step {i + 1} ({pct:+g} %)"
        case.check(not reach_ok(q, band0, f2), f"{tag}: band {band0} reaches the stepped reference: no test")
        lp.step_ref(f2)
        rail.update(exits=0)
        t_step = lp.time_us()
        t_lol = await lp.run(t_step + 10, until=lambda l: not l.out["locked"])
        if not case.check(t_lol is not None, f"{tag}: locked stayed high for 10 us after the step"):
            break
        # the railed time (2 us) and its windows: lol within 3 us of the step
        case.check(t_lol - t_step <= 3.0, f"{tag}: lol {t_lol - t_step:.2f} us after the step, over 3 us")
        st = await lp.read("STATUS")
        case.check(st & 0x02, f"{tag}: lol not set in STATUS")
        lp.write("CTRL", 2)                             # lol cleared for the next step
        want = band0 + (-1 if pct > 0 else 1)           # a higher frequency: band code up lowers it
        t = await lp.run(lp.time_us() + 60, until=lambda l: l.out["locked"])
        after = [x[2] for x in lp.trace if x[0] >= t_step and x[2] != band0]
        case.check(after and after[0] == want,
                   f"{tag}: the first band after the loss of lock is {after[:1]}, not {want}")
        info = dict(step_pct=pct, lol_after_us=round(t_lol - t_step, 3), rail_exits=rail["exits"],
                    band_before=band0, trim_before=trim0)
        if case.check(t is not None, f"{tag}: no lock after the step"):
            b = lp.out["band"]
            case.check(reach_ok(q, b, f2), f"{tag}: locked at band {b}, which can't reach 32 fref")
            case.check(q.divides(lp.out["trim"], lp.plant.fvco), f"{tag}: the ILFD does not divide right at lock")
            case.check(0.35 <= lp.plant.vctrl <= q.vdd - 0.35, f"{tag}: vctrl outside the window at lock")
            info.update(relock_us=round(t - t_step, 3), band_after=b, trim_after=lp.out["trim"],
                        searched=any(STATES[x[1]] == "SEARCH" for x in lp.trace if x[0] >= t_step))
        steps.append(info)
    lp.hooks.pop()
    case.info["steps"] = steps
    if steps and "relock_us" in steps[-1]:
        case.info["time_us"] = max(x.get("relock_us", 0) for x in steps)
        case.info["time_of"] = "reference step to locked again, the longer of the steps"
    all_counts(case, lp)
    return lp


async def cmp_stuck(dut, case, p, s):
    """T3: the window comparators fail with vlo = vhi = 1 (from reset, or after lock): cmp_fail in
    STAT2, the failure state, and a stop: no search after it, however long it runs."""
    fref = s["fref"]
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    if s.get("after_lock"):
        t = await lp.run(FIRST_LOCK_US, until=lambda l: l.out["locked"])
        if not case.check(t is not None, "no first lock"):
            return lp
    else:
        lp.plant.stuck = (1, 1)
    n0 = len(lp.trace)
    t0 = lp.time_us()
    lp.plant.stuck = (1, 1)
    t = await lp.run(t0 + 60, until=lambda l: l.state == S["FAIL"])
    if case.check(t is not None, "no failure state"):
        case.info["time_us"] = round(t - t0, 3)
        case.info["time_of"] = "comparators stuck to the failure state"
        st = await lp.read("STATUS")
        st2 = await lp.read("STAT2")
        case.check(st2 & 0x01, "cmp_fail not set in STAT2")
        case.check(st >> 4 == S["FAIL"], "STATUS state field is not the failure state")
        case.check(not st & 0x01, "locked in STATUS")
    await lp.run(lp.time_us() + s.get("hold_us", 40))
    after = [STATES[x[1]] for x in lp.trace[n0:]]
    case.check(after.count("SEARCH") <= (0 if s.get("after_lock") else 1) and after[-1] == "FAIL",
               f"no stop: states after the failure {after[-6:]}")
    case.check(not lp.out["locked"], "locked high with failed comparators")
    # a restart is defined: one new search start, which stops again at the failure
    lp.write("CTRL", 1)
    await lp.run(lp.time_us() + 5)
    case.check(lp.state == S["FAIL"], f"a restart with failed comparators ended in {STATES[lp.state]}")
    return lp


# Writable registers and the bits each holds (Radtank register map): each reads back what was written.
RW = dict(CTRL=0x07, WKCODE=0x0F, WIN0=0x0F, WIN1=0x0F, WIN2=0x0F, WINL=0x0F, WINC=0xFF, STEP=0xFF, WAKE=0xFF,
          SIDX=0x1F, SHIFT=0x1F)


async def readback(dut, case, p, s):
    """T4: every writable register reads back what was written, in standby and while locked; the
    seed shift reads back the host's value while SHIFTW shows the working one."""
    fref = s["fref"]
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    dut.stby.value = 1                                  # standby: a restart write does nothing
    dut.rst_n.value = 1
    await lp.run(0.5)
    reset_vals = {r: await lp.read(r) for r in RW}
    bad = []
    for pat in (0xA5, 0x5A, 0xFF, 0x00):
        for r, m in RW.items():
            lp.write(r, pat & m)
            got = await lp.read(r)
            if got != pat & m:
                bad.append(f"{r} wrote {pat & m:#x} read {got:#x}")
    # the seed tables: every band, two patterns (each pump code 0..7 four times a pattern); the pump
    # code written with bits 7:3 set, which the write ignores: it reads back bits 2:0
    for pat in (0x5, 0xA):
        for b in range(32):
            lp.write("SIDX", b)
            lp.write("STRIM", (pat + b) & 0xF)
            lp.write("SPUMP", 0xF8 | (pat + b))
        for b in range(32):
            lp.write("SIDX", b)
            t = await lp.read("STRIM")
            u = await lp.read("SPUMP")
            if t != (pat + b) & 0xF or u != (pat + b) & 0x7:
                bad.append(f"seed band {b} wrote {(pat + b) & 0xF}/{(0xF8 | (pat + b)) & 0xFF:#x} read {t}/{u}")
    case.check(not bad, "read back wrong: " + "; ".join(bad[:6]))
    # back to the reset values (the seeds from a fresh reset), then a cold start
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    t = await lp.run(FIRST_LOCK_US, until=lambda l: l.out["locked"])
    if case.check(t is not None, "no lock"):
        w = await lp.read("SHIFTW")
        lp.write("SHIFT", 3)
        got = await lp.read("SHIFT")
        case.check(got == 3, f"SHIFT written 3 while locked read back {got}")
        case.check(await lp.read("SHIFTW") == w, "SHIFTW moved at a SHIFT write while locked")
        case.check(lp.out["locked"], "a SHIFT write while locked broke the lock")
        for r, m in (("WINC", 0xFF), ("STEP", 0xFF), ("WAKE", 0xFF)):
            v = reset_vals[r] ^ 0x11
            lp.write(r, v & m)
            got = await lp.read(r)
            case.check(got == v & m, f"{r} written {v & m:#x} while locked read back {got:#x}")
            lp.write(r, reset_vals[r])
    case.info["registers"] = sorted(RW) + ["STRIM", "SPUMP"]
    return lp


async def held_write(dut, case, p, s):
    """One copy of each seed table (Radtank design review, T13; T4): a STRIM or SPUMP write during a
    search or calibration is held, reads back at once, and takes effect at the next start, not at the
    lock that search ends in; a second write to the same table in a run replaces the held one; a
    write outside a run first writes the held one into the table. Watched through the pump code of the
    band the loop locks in (icp, and PUMP) and the trim table read back; the pump write flips the code's
    bit 2."""
    fref = s["fref"]
    run_states = (S["PREP"], S["SEARCH"], S["BRANCH"], S["CAL"])
    i1, i2, i3 = s["bands"]                         # trim entries written, away from the lock band
    q = placed_params(p, fref, s.get("target", "as_is"))   # a band's middle: each search locks in it
    await reset(dut)
    lp = new_loop(dut, case, q, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    if not case.check(await lp.run(FIRST_LOCK_US, until=lambda l: l.out["locked"]) is not None, "no first lock"):
        return lp
    b, p0 = lp.out["band"], lp.out["icp"]
    p1 = p0 ^ 4                                     # the 3-bit code's top bit
    got = await lp.read("PUMP")
    case.check(got == p0, f"PUMP read {got} at the first lock, icp {p0}")
    tv = {}
    for i in (i1, i2, i3):
        lp.write("SIDX", i)
        tv[i] = await lp.read("STRIM")
    case.check(b not in tv, f"lock band {b} among the trim entries written")

    async def restart_to_search(tag):
        lp.write("CTRL", 1)
        t = await lp.run(lp.time_us() + 5.0, until=lambda l: l.state == S["SEARCH"])
        return case.check(t is not None, f"{tag}: no search after the restart")

    async def read_at(reg, i):
        lp.write("SIDX", i)
        return await lp.read(reg)

    # first restart: writes during its search
    if not await restart_to_search("first restart"):
        return lp
    lp.write("SIDX", b)
    lp.write("SPUMP", p1)
    got = await lp.read("SPUMP")
    case.check(got == p1, f"SPUMP written {p1} during the search read back {got}")
    lp.write("SIDX", i1)
    lp.write("STRIM", tv[i1] ^ 1)
    lp.write("SIDX", i2)
    lp.write("STRIM", tv[i2] ^ 1)                   # the second write in the run replaces the first
    got1, got2 = await read_at("STRIM", i1), await read_at("STRIM", i2)
    case.check(lp.state in run_states, f"the writes ran past the search ({STATES[lp.state]})")
    case.check(got1 == tv[i1], f"STRIM band {i1}: the replaced held write read {got1}, not the table's {tv[i1]}")
    case.check(got2 == tv[i2] ^ 1, f"STRIM band {i2}: the held write read {got2}, not {tv[i2] ^ 1}")
    if not case.check(await lp.run(lp.time_us() + FIRST_LOCK_US, until=lambda l: l.out["locked"]) is not None,
                      "no lock after the first restart"):
        return lp
    case.check(lp.out["band"] == b, f"the first restart locked in band {lp.out['band']}, not {b}")
    case.check(lp.out["icp"] == p0, f"icp {lp.out['icp']} at the lock of the search the pump write came in, not {p0}")
    got = await read_at("SPUMP", b)
    case.check(got == p1, f"SPUMP read {got} while its write was held, not {p1}")

    # outside a run: a trim write writes the held one (band i2) into the table first; a later write to
    # band i2 then reads back as written (a write still held would read instead)
    lp.write("SIDX", i3)
    lp.write("STRIM", tv[i3] ^ 1)
    got2 = await read_at("STRIM", i2)
    case.check(got2 == tv[i2] ^ 1, f"STRIM band {i2} read {got2} after a write outside the run, not the held {tv[i2] ^ 1}")
    lp.write("STRIM", tv[i2] ^ 2)
    got2 = await lp.read("STRIM")
    case.check(got2 == tv[i2] ^ 2, f"STRIM band {i2} written {tv[i2] ^ 2} while locked read back {got2}")
    case.check(lp.out["icp"] == p0, f"icp {lp.out['icp']} moved at a trim write while locked")

    # second restart: the held pump write takes effect at its start; a write in its search to band
    # i1 leaves bands i2 and i3 as written outside the run
    if not await restart_to_search("second restart"):
        return lp
    lp.write("SIDX", i1)
    lp.write("STRIM", tv[i1] ^ 1)
    got2, got3 = await read_at("STRIM", i2), await read_at("STRIM", i3)
    case.check(got2 == tv[i2] ^ 2, f"STRIM band {i2} read {got2} after a write outside the run, not {tv[i2] ^ 2}")
    case.check(got3 == tv[i3] ^ 1, f"STRIM band {i3} written outside a run read {got3}, not {tv[i3] ^ 1}")
    t0 = lp.time_us()
    if case.check(await lp.run(t0 + FIRST_LOCK_US, until=lambda l: l.out["locked"]) is not None,
                  "no lock after the second restart"):
        case.check(lp.out["band"] == b, f"the second restart locked in band {lp.out['band']}, not {b}")
        case.check(lp.out["icp"] == p1, f"icp {lp.out['icp']} after the next start, not the held write's {p1}")
        case.info.update(band=b, icp_before=p0, icp_after=p1, time_us=round(lp.time_us() - t0, 3),
                         time_of="second restart to locked")
        got = await lp.read("PUMP")
        case.check(got == p1, f"PUMP read {got} after the next start, not the held write's {p1}")
    return lp


async def wake_railed(dut, case, p, s):
    """T6: the filter drooped to a rail in standby, once for each of wakes (v_rail, drift_pct) in
    turn. The wake checks the band first (pre, one lock window on the held band and trim): counting
    right, the release and lock without a search, at the same band and trim; counting wrong (the
    oscillator drifted in standby), a search."""
    fref = s["fref"]
    q = copy.deepcopy(p)
    await reset(dut)
    lp = new_loop(dut, case, q, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    t = await lp.run(FIRST_LOCK_US, until=lambda l: l.out["locked"])
    if not case.check(t is not None, "no first lock"):
        return lp
    wakes = []
    for v, dr in s["wakes"]:
        tag = f"vctrl {v} V" + (f", drift {dr:+g} %" if dr else "")
        band, trim = lp.out["band"], lp.out["trim"]
        lp.set_pin("stby", 1)
        await lp.run(lp.time_us() + 2.0)
        lp.plant.v1 = lp.plant.v2 = v                 # the droop of a long standby
        if dr:
            drift(lp.plant, 1 + dr / 100)
        n = len(lp.trace)
        lp.set_pin("stby", 0)
        t0 = lp.time_us()
        t = await lp.run(t0 + FIRST_LOCK_US, until=lambda l: l.out["locked"])
        after = [STATES[x[1]] for x in lp.trace[n:]]
        case.check("WCHK" in after, f"{tag}: no band check at the wake ({after[:6]})")
        case.check(after.index("WCHK") < after.index("ACQUIRE") if "WCHK" in after and "ACQUIRE" in after
                   else True, f"{tag}: a release into the railed filter before the band check")
        st2 = await lp.read("STAT2")
        case.check(st2 & 0x02, f"{tag}: bchk not set in STAT2")
        if case.check(t is not None, f"{tag}: no lock after the wake"):
            wakes.append(dict(v_rail=v, drift_pct=dr, time_us=round(t - t0, 3), searched="SEARCH" in after))
            if dr:
                case.check("SEARCH" in after, f"{tag}: a band that counts wrong was released without a search")
                check_lock(case, lp, lp.plant.p, fref)
            else:
                case.check("SEARCH" not in after, f"{tag}: the band check searched again on a band that counts right")
                case.check(lp.out["band"] == band and lp.out["trim"] == trim, f"{tag}: band or trim changed")
                case.check(0.35 <= lp.plant.vctrl <= q.vdd - 0.35, f"{tag}: vctrl outside the window at lock")
        await lp.run(lp.time_us() + 1.0)
    case.info["wakes"] = wakes
    if wakes:
        case.info["time_us"] = max(w["time_us"] for w in wakes)
        case.info["time_of"] = "wake (vctrl railed) to locked, the longer of the wakes"
    return lp


async def wkcal_fail(dut, case, p, s):
    """T5: a release error so far out that no code changes its sign: the code runs off its end,
    wk_fail in WKCAL and STAT2, WKCODE's code kept and used, and the loop still locks."""
    fref = s["fref"]
    q = copy.deepcopy(p)
    q.wake_err_s = list(s["wake_err_s"])
    await reset(dut)
    lp = new_loop(dut, case, q, fref, s.get("seed", 1))
    if s.get("oscillate"):
        # a test hook, not the model: both trials read late at even codes and early at odd ones, so
        # the code steps back and forth until the 16-step limit
        sched, pl = lp.plant._schedule_release, lp.plant

        def schedule(cold):
            sched(cold)
            if pl.release is not None:
                pl.release["late"] = pl.release["wk"] % 2 == 0
        pl._schedule_release = schedule
    dut.rst_n.value = 1
    t = await lp.run(FIRST_LOCK_US, until=lambda l: l.out["locked"])
    if case.check(t is not None, "no lock"):
        case.info["time_us"] = round(t, 3)
        case.info["time_of"] = "reset release to locked"
        if s.get("oscillate"):
            reg = await lp.read("WKCAL")
            case.check(reg == 0x88, f"WKCAL {reg:#x} after 16 steps, not wk_fail with code 8")
            k_wk = 1 + PLANT_INPUTS.index("wk")          # the inputs' record: (t, the plant's inputs...)
            codes = [x[k_wk] for x in lp.inputs]
            steps = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
            # 15 steps over 16 codes, the 16th step refused, then WKCODE's code back: 16 changes
            case.check(steps == 16, f"{steps} changes of wk, not 15 steps and the return to code 8")
            case.info["code_changes"] = steps
            code = reg & 0xF
        else:
            code = await check_wake(case, lp, q, fref)
        case.check(code == 8, f"WKCODE's code 8 not kept ({code})")
        case.check(await lp.read("STAT2") & 0x04, "wk_fail not set in STAT2")
    case.check(lp.visited("WKCAL"), "no wake calibration")
    return lp


async def wkcal_cut(dut, case, p, s):
    """T5: a restart write, then standby, each in the middle of a wake calibration (actions, in
    turn): the outputs stay known, standby turns everything off, and each following cold start
    calibrates again and locks."""
    fref = s["fref"]
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    dut.rst_n.value = 1
    cuts = []
    for action, at_clk in zip(s["actions"], s["at_clk"]):
        t = await lp.run(lp.time_us() + FIRST_LOCK_US, until=lambda l: l.state == S["WKCAL"])
        if not case.check(t is not None, f"{action}: no wake calibration"):
            return lp
        for _ in range(at_clk):
            await lp.cycle()
        case.check(lp.state == S["WKCAL"], f"{action}: the cut is not in the calibration ({STATES[lp.state]})")
        cuts.append(dict(action=action, wk=lp.out["wk"], wpol=lp.out["wpol"], div_rstb=lp.out["div_rstb"]))
        if action == "stby":
            lp.set_pin("stby", 1)
            await lp.run(lp.time_us() + 1.0)
            o = lp.out
            case.check(not any(o[k] for k in ("bias_en", "vco_en", "div_en", "div_rstb", "cp_en", "pfd_rstb",
                                              "pre", "locked", "wpol")), f"outputs on in standby: {dict(o)}")
            lp.set_pin("stby", 0)
        else:
            lp.write("CTRL", 1)
            t = await lp.run(lp.time_us() + 1.0, until=lambda l: l.state != S["WKCAL"])
            case.check(t is not None and lp.state == S["PREP"], f"restart: no new search ({STATES[lp.state]})")
    case.info["cuts"] = cuts
    await lock_after(case, lp, p, fref, len(lp.trace), FIRST_LOCK_US, ("SEARCH", "WKCAL"),
                     "no new search and calibration after the cut", "no lock after the cuts",
                     "the last cut to locked")
    return lp


async def wkoff(dut, case, p, s):
    """T5: the calibration turned off (CTRL bit 2): no trials, WKCODE's code at every release."""
    fref = s["fref"]
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    dut.stby.value = 1
    dut.rst_n.value = 1
    await lp.run(0.2)                                 # past the reset synchroniser
    lp.write("CTRL", 4)
    lp.write("WKCODE", s["code"])
    while lp.host:
        await lp.cycle()
    lp.set_pin("stby", 0)
    t0 = lp.time_us()
    t = await lp.run(t0 + FIRST_LOCK_US, until=lambda l: l.out["locked"])
    if case.check(t is not None, "no lock"):
        case.info["time_us"] = round(t - t0, 3)
        case.info["time_of"] = "standby release to locked"
        case.check(not lp.visited("WKCAL"), "a wake calibration with the calibration off")
        reg = await lp.read("WKCAL")
        case.check(reg == s["code"], f"WKCAL {reg:#x} with the calibration off, not WKCODE's {s['code']}")
        r = lp.plant.release
        case.check(r is not None and r["wk"] == s["code"] and lp.out["wk"] == s["code"],
                   f"the release used code {r and r['wk']}, not WKCODE's {s['code']}")
    return lp


async def power(dut, case, p, s):
    """A cold start, a locked interval, standby and the wake, each mode's bounds in sim time (ps):
    the logic's power bench reads the switching between them (Radtank architecture, section Logic,
    "Size")."""
    fref = s["fref"]
    p = placed_params(p, fref, s.get("target", "as_is"))
    await reset(dut)
    lp = new_loop(dut, case, p, fref, s.get("seed", 1))
    marks = {}
    now = lambda: get_sim_time(unit="ps")
    dut.rst_n.value = 1
    marks["cold"] = [now()]
    t = await lp.run(lp.time_us() + 60, until=lambda l: l.out["locked"])
    if not case.check(t is not None, "no lock"):
        return lp
    marks["cold"].append(now())
    marks["lock"] = [now()]
    await lp.run(lp.time_us() + s["lock_us"])
    marks["lock"].append(now())
    case.check(lp.out["locked"] == 1, "locked fell in the locked interval")
    lp.set_pin("stby", 1)
    await lp.run(lp.time_us() + 1.0)                # the sequence into standby, then standby itself
    marks["stby"] = [now()]
    await lp.run(lp.time_us() + s["stby_us"])
    marks["stby"].append(now())
    case.check(STATES[lp.state] == "STBY", "not in standby")
    lp.set_pin("stby", 0)
    marks["wake"] = [now()]
    t = await lp.run(lp.time_us() + 20, until=lambda l: l.out["locked"])
    marks["wake"].append(now())
    case.check(t is not None, "no lock after the wake")
    case.info["marks_ps"] = marks
    return lp


async def rail_onset(dut, case, p, s):
    """T30: wakes from a hold after a drift that the held band can't follow (the target beyond_pct
    past its reach, above and below in turn), the rail's onset swept one clk at a time: the comparator
    on the rail's side reads low from the wake until onset clk after cp_en's rise, high from there
    until the band steps (a hook on the comparators, as the stuck comparators' case), the model's own
    after. The rail timer then reaches its limit at every phase of a lock window in turn, the window's
    done among them. Each wake must step the band toward the rail and then lock, or report (the
    failure state); a stall (the counter idle in the closed loop) or no lock within limit_us is a
    miss, after which a restart brings the loop back to lock for the next onset."""
    fref = s["fref"]
    q = copy.deepcopy(placed_params(p, fref, s.get("target", "middle")))
    lp, ok = await first_lock(dut, case, q, fref, s.get("seed", 1))
    if not ok:
        return lp
    seq, mon = dut.u_seq, lp.monitor
    rec = dict(k=0, done=[], fire=None)

    def watch(l):
        # the cycle whose edge the rail branch acts on: the acquisition, railed, and whether the
        # window's done is on the same cycle
        rec["k"] += 1
        if l.state == S["ACQUIRE"] and rec["fire"] is None:
            if int(seq.cnt_done.value):
                rec["done"].append(rec["k"])
            if int(seq.railed.value):
                rec["fire"] = rec["k"]
    lp.hooks.append(watch)
    first, n = s["onsets"]
    beyond = s.get("beyond_pct", 0.2)
    limit = s.get("limit_us", 30.0)
    points, misses, wrong_band = [], [], []
    for i in range(n):
        d = first + i
        up = i % 2 == 0                             # above: vctrl falls to its low rail, band code up
        band = lp.out["band"]
        lp.set_pin("stby", 1)
        await lp.run(lp.time_us() + s.get("stby_us", 0.1))
        drift(lp.plant, rail_drift(lp.plant.p, band, q.vdd, 32 * fref, beyond if up else -beyond))
        lp.plant.stuck = (0, 0)
        lp.set_pin("stby", 0)
        if not case.check(await lp.run(lp.time_us() + 3, until=lambda l: l.out["cp_en"]) is not None,
                          f"onset {d}: no pump enable at the wake"):
            break
        rec.update(done=[], fire=None)
        for _ in range(d):
            await lp.cycle()
        lp.plant.stuck = (1, 0) if up else (0, 1)
        t = await lp.run(lp.time_us() + 4, until=lambda l: l.out["band"] != band)
        lp.plant.stuck = None
        pt = dict(onset=d)
        if t is None or rec["fire"] is None:
            pt["outcome"] = "no band step"
        else:
            ds = [k for k in rec["done"] if k <= rec["fire"]]
            pt["phase"] = rec["fire"] - ds[-1] if ds else None     # clk from the last done: 0 on it
            if len(ds) >= 2:
                pt["period"] = ds[-1] - ds[-2]
            want = band + (1 if up else -1)
            if lp.out["band"] != want:
                wrong_band.append(d)
            t_fire = lp.time_us()
            t = await lp.run(t_fire + limit, until=lambda l: l.out["locked"] or l.state == S["FAIL"]
                             or mon.idle > STALL_CLK)
            if mon.idle > STALL_CLK:
                pt["outcome"] = "stall"
            elif t is None:
                pt["outcome"] = "no lock"
            else:
                pt["outcome"] = "locked" if lp.out["locked"] else "failure state"
                pt["relock_us"] = round(t - t_fire, 3)
        points.append(pt)
        if pt["outcome"] != "locked":
            misses.append(pt)
            # back to lock for the next onset: a restart (a new search), past any stall
            mon.idle = 0
            lp.plant.stuck = None
            lp.write("CTRL", 1)
            if not case.check(await lp.run(lp.time_us() + FIRST_LOCK_US, until=lambda l: l.out["locked"])
                              is not None, f"onset {d}: no lock after the restart"):
                break
    lp.hooks.remove(watch)
    case.check(not misses, f"{len(misses)} of {len(points)} onsets neither locked nor reported: "
               + ", ".join(f"onset {m['onset']} (phase {m.get('phase')}): {m['outcome']}" for m in misses[:4]))
    case.check(not wrong_band, f"the band stepped away from the rail at onsets {wrong_band[:4]}")
    # the sweep covers a whole lock window: every phase of the rail's firing against the window's done
    periods = {x["period"] for x in points if "period" in x}
    phases = {x.get("phase") for x in points}
    if case.check(len(periods) == 1, f"lock windows of {sorted(periods)} clk: no single period"):
        per = periods.pop()
        miss = sorted(set(range(per)) - phases)
        case.check(not miss, f"the sweep misses phases {miss[:6]} of the {per} clk lock window")
        case.info["window_clk"] = per
    case.info["onsets"] = len(points)
    case.info["on_done"] = sum(x.get("phase") == 0 for x in points)
    case.info["misses"] = len(misses)
    relock = [x["relock_us"] for x in points if "relock_us" in x]
    if relock:
        case.info["time_us"] = max(relock)
        case.info["time_of"] = "the rail timer's limit to locked, the longest onset"
    case.info["points"] = points
    return lp


async def restart_stby(dut, case, p, s):
    """T31: locked, then each of actions in turn, and standby at_clk clk into the search's preset (PREP),
    its wake after stby_us: "restart", a write meant for the next search (WINL, the lock window) and
    CTRL.RESTART; "failed_correction", the comparator on the low rail held high (a hook, as the stuck
    comparators' case) until the band correction has failed and a full search starts. The wake must be
    a cold start, a full search that locks, and the write meant for it must take effect there."""
    fref = s["fref"]
    lp, ok = await first_lock(dut, case, p, fref, s.get("seed", 1))
    if not ok:
        return lp
    winl = s.get("winl", 7)
    times = []
    for action in s["actions"]:
        band = lp.out["band"]
        if action == "restart":
            lp.write("WINL", winl)
            lp.write("CTRL", 1)
            t = await lp.run(lp.time_us() + 2, until=lambda l: l.state == S["PREP"])
        else:
            lp.plant.stuck = (1, 0)
            t = await lp.run(lp.time_us() + 8, until=lambda l: l.state == S["PREP"])
            case.check(lp.out["band"] != band, f"{action}: no band correction before the search")
            lp.plant.stuck = None
        if not case.check(t is not None, f"{action}: no search's preset (PREP)"):
            return lp
        for _ in range(s["at_clk"]):
            await lp.cycle()
        case.check(lp.state == S["PREP"], f"{action}: standby not in PREP ({STATES[lp.state]})")
        case.info.setdefault("hold_at_stby", []).append(int(dut.u_seq.hold.value))
        lp.set_pin("stby", 1)
        await lp.run(lp.time_us() + s.get("stby_us", 1.0))
        case.check(lp.state == S["STBY"], f"{action}: not in standby")
        n_t, n_w = len(lp.trace), len(lp.windows)
        lp.set_pin("stby", 0)
        t0 = lp.time_us()
        t = await lp.run(t0 + FIRST_LOCK_US, until=lambda l: l.out["locked"])
        after = [STATES[x[1]] for x in lp.trace[n_t:]]
        case.check("SEARCH" in after and "WAKE" not in after,
                   f"{action}: the wake after standby in PREP was no cold start ({after[:6]})")
        if case.check(t is not None, f"{action}: no lock after the wake"):
            times.append(round(t - t0, 3))
            check_lock(case, lp, p, fref)
            if action == "restart":
                lw = {w[2] for w in lp.windows[n_w:] if w[1] in (S["ACQUIRE"], S["LOCKED"])}
                case.check(lw == {1 << winl}, f"{action}: lock windows of {sorted(lw)} clk after the wake, "
                           f"not the WINL write's {1 << winl}")
    if times:
        case.info["time_us"] = max(times)
        case.info["time_of"] = "the wake (a cold start) to locked, the longer of the actions"
    return lp


async def nc_wake(dut, case, p, s):
    """T32: the no-count count starts again at a wake. Part 1: locked, the divider dead (no fb2) until
    div_fail, standby, and a wake on the dead divider: the failure state and div_fail again within
    limit_us of the wake, after three windows without a count, with no band correction on the dead
    divider. Part 2: locked again (the divider back, a restart), the divider dead for two lock windows
    (no div_fail yet), standby, and a wake on the dead divider: no div_fail before the third window
    without a count after the wake."""
    fref = s["fref"]
    lp, ok = await first_lock(dut, case, p, fref, s.get("seed", 1))
    if not ok:
        return lp
    dead = [False]
    adv = lp.plant.advance

    def advance(t_end):
        edges = adv(t_end)
        return [] if dead[0] else edges
    lp.plant.advance = advance
    used = (S["SEARCH"], S["BRANCH"], S["CAL"], S["ACQUIRE"], S["LOCKED"], S["WCHK"])

    async def wake_dead():
        """Standby, then a wake on the dead divider up to the failure state: (clk time from the wake to
        it in us or None, the windows without a count before it, the bands of the acquisition, the band
        held at standby)."""
        band = lp.out["band"]
        lp.set_pin("stby", 1)
        await lp.run(lp.time_us() + s.get("stby_us", 1.0))
        n_t, n_w = len(lp.trace), len(lp.windows)
        lp.set_pin("stby", 0)
        t0 = lp.time_us()
        t = await lp.run(t0 + s.get("run_us", 15.0), until=lambda l: l.state == S["FAIL"])
        nocount = sum(1 for w in lp.windows[n_w:] if w[1] in used and not w[4])
        acq = {x[2] for x in lp.trace[n_t:] if x[1] == S["ACQUIRE"]}
        return (None if t is None else round(t - t0, 3)), nocount, acq, band

    # part 1: div_fail in lock, standby, a wake on the dead divider
    dead[0] = True
    t = await lp.run(lp.time_us() + 5, until=lambda l: l.state == S["FAIL"])
    if not case.check(t is not None and int(dut.u_seq.div_fail.value), "part 1: no div_fail in lock"):
        return lp
    dt, nocount, acq, band = await wake_dead()
    limit = s.get("limit_us", 4.0)
    case.info["fail_after_wake_us"] = dt
    case.info["windows_after_wake"] = nocount
    if case.check(dt is not None, "part 1: no failure state after the wake on a dead divider"):
        case.check(dt <= limit, f"part 1: the failure state {dt:.2f} us after the wake, over {limit} us")
        case.check(await lp.read("STATUS") & 0x08, "part 1: div_fail not set in STATUS")
    case.check(nocount == 3, f"part 1: {nocount} windows without a count after the wake before div_fail, not 3")
    case.check(acq <= {band}, f"part 1: the band moved in the acquisition on a dead divider ({sorted(acq)})")
    # part 2: two windows without a count in lock (no div_fail), standby, a wake on the dead divider
    dead[0] = False
    lp.write("CTRL", 1)
    if not case.check(await lp.run(lp.time_us() + FIRST_LOCK_US, until=lambda l: l.out["locked"]) is not None,
                      "part 2: no lock after the restart"):
        return lp
    dead[0] = True
    n_w = len(lp.windows)
    t = await lp.run(lp.time_us() + 5, until=lambda l: sum(not w[4] for w in l.windows[n_w:]) >= 2)
    case.check(t is not None and lp.state != S["FAIL"], "part 2: not two windows without a count before div_fail")
    dt2, nocount2, _, _ = await wake_dead()
    case.info["windows_after_wake_2"] = nocount2
    if case.check(dt2 is not None, "part 2: no failure state after the wake on a dead divider"):
        case.check(nocount2 >= 3, f"part 2: div_fail after {nocount2} windows without a count from the wake, "
                   "not 3 or more (the count carried over standby)")
    if dt is not None:
        case.info["time_us"] = dt
        case.info["time_of"] = "part 1: the wake on a dead divider to div_fail"
    return lp


KINDS = dict(rail_onset=rail_onset, restart_stby=restart_stby, nc_wake=nc_wake,
             fast_relock=fast_relock, power=power, held_write=held_write, wkcal_fail=wkcal_fail, wkcal_cut=wkcal_cut, wkoff=wkoff, ref_step=ref_step, cmp_stuck=cmp_stuck, readback=readback, wake_railed=wake_railed, centring=centring, band_pick=band_pick, gate_jitter=gate_jitter, cold=cold, calfail=calfail, deadiv=deadiv, reset_mid=reset_mid, stby_search=stby_search,
             stby_hold=stby_hold, railed=railed, regs=regs)


@cocotb.test()
async def cases(dut):
    with open(os.environ["RT_LOGIC_CASES"]) as fh:
        specs = json.load(fh)
    results = []
    params = {}
    for s in specs:
        case = Case(s)
        path = s["params"]
        if path not in params:
            params[path] = Params.load(path)
        lp = None
        try:
            lp = await KINDS[s["kind"]](dut, case, params[path], s)
        except Unknown as e:
            case.fail.append(f"unknown output: {e}")
        except Exception:
            case.fail.append("crash: " + traceback.format_exc(limit=3).replace("\n", " | "))
        results.append(dict(name=s["name"], kind=s["kind"], ok=not case.fail, failures=case.fail,
                            **case.info))
        if os.environ.get("RT_LOGIC_TRACE"):
            results[-1]["trace"] = lp.trace if lp else []
            results[-1]["windows"] = lp.windows if lp else []
            results[-1]["inputs"] = lp.inputs if lp else []
        dut._log.info("case %s: %s %s", s["name"], "ok" if not case.fail else "FAILED", case.fail or "")
        with open(os.environ["RT_LOGIC_RESULTS"], "w") as fh:
            json.dump(results, fh, indent=1)
