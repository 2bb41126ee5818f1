# =====================================================================================================
# loop_harness.py: controller closed around the loop model, in cocotb
# =====================================================================================================
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

OUTPUTS = ("band", "trim", "icp", "cp_en", "pre", "pfd_rstb", "bias_en", "vco_en", "div_en",
           "div_rstb", "wk", "wpol", "fast", "locked")
CLK_DELAY   = 20e-12                 # clk = ref/2 rises this long after its ref edge (the ref/2 divider's delay)
NEG_OUTPUTS = ("cp_en", "pfd_rstb", "fast")  # registered on the falling edge of clk
PLANT_INPUTS = ("band", "trim", "icp", "cp_en", "pre", "pfd_rstb", "bias_en", "vco_en", "div_en",
                "div_rstb", "wk", "wpol", "fast")

# Register map (Radtank register map)
A = dict(CTRL=0x00, STATUS=0x01, BAND=0x02, TRIM=0x03, PUMP=0x04, WIN0=0x05, WIN1=0x06, WIN2=0x07,
         WINL=0x08, WINC=0x09, STEP=0x0A, WAKE=0x0B, SIDX=0x0C, STRIM=0x0D, SPUMP=0x0E, SHIFT=0x0F,
         CNTL=0x10, CNTH=0x11, WKCODE=0x12, WKCAL=0x13, STAT2=0x14, SHIFTW=0x15, FAST=0x16)

STATES = ["OFF", "BIAS", "PREP", "SEARCH", "BRANCH", "CAL", "RELEASE", "ACQUIRE", "LOCKED", "STBY",
          "WAKE", "FAIL", "WCHK", "WKCAL"]


class Unknown(Exception):
    """An output of the controller read x or z."""


def val(sig):
    v = sig.value
    if not v.is_resolvable:
        raise Unknown(f"{sig._name} = {v}")
    return int(v)


class Loop:
    """The controller (dut) and the model (plant) in one loop, from sim time t0 (ps)."""

    def __init__(self, dut, plant, fref, log=None):
        self.dut, self.plant, self.fref = dut, plant, fref
        self.t0 = get_sim_time(unit="ps")
        self.tclk = 2.0 / fref                    # s
        self.k = 0                                # clk cycles since t0
        self.grid = [(0, 0.0, self.tclk)]         # (from cycle kb, its rising edge tb, period) a reference
        self.pending = []                         # (time ps, value) of fb2 still to drive
        self.host = []                            # host actions, each a callable, one per cycle
        self.out = {}
        self.state = 0
        self.trace = []                           # (t_us, state, band, trim, locked) on each change
        self.fb2_high = 0.25 / fref * 1e12 * 2    # half a nominal fb2 period, ps
        self.hooks = []                           # called each cycle with self (fault injection)
        self.inputs = []                          # (t_us, model inputs...) on each change
        self.log = log
        self.windows = []                         # (t_us, state, len, count, valid, vctrl) a window

    def t_ps(self, t):
        return self.t0 + round(t * 1e12)

    def t_cycle(self, k):
        """Time (s from t0) of the reference edge that starts clk cycle k."""
        kb, tb, tc = next(g for g in reversed(self.grid) if g[0] <= k)
        return tb + (k - kb) * tc

    def step_ref(self, fref):
        """A reference step at the start of the cycle after the next: clk and the model's reference
        keep their phase there and run at the new frequency after it."""
        kb = self.k + 1
        tb = self.t_cycle(kb)
        pl = self.plant
        self.plant.set_fref(fref, pl.k_r0 + round((tb - pl.t_r0) / pl.tref))
        self.fref, self.tclk = fref, 2.0 / fref
        self.grid.append((kb, tb, self.tclk))

    def now_s(self):
        return (get_sim_time(unit="ps") - self.t0) * 1e-12

    async def cycle(self):
        """One clk period, from its rising edge to just before the next."""
        dut, p = self.dut, self.plant
        tc = self.t_cycle(self.k) + CLK_DELAY
        t_end = self.t_cycle(self.k + 1) + CLK_DELAY
        if self.t_ps(tc) > get_sim_time(unit="ps"):
            await Timer(self.t_ps(tc) - get_sim_time(unit="ps"), unit="ps")
        dut.clk.value = 1
        await ReadOnly()
        for n in OUTPUTS:
            self.out[n] = val(getattr(dut, n))
        self.state = int(dut.u_seq.st.value)
        if dut.u_cnt.done.value == 1:
            self.windows.append((tc * 1e6, self.state, int(dut.u_cnt.len.value),
                                 int(dut.u_cnt.count.value), int(dut.u_cnt.valid.value),
                                 round(self.plant.vctrl, 4)))
        key = (self.state, self.out["band"], self.out["trim"], self.out["locked"])
        if not self.trace or self.trace[-1][1:] != key:
            self.trace.append((round(tc * 1e6, 4),) + key)
        self._apply(tc)
        for h in self.hooks:
            h(self)
        t_half = tc + (t_end - tc) / 2
        await self._drive(p.advance(t_half), self.t_ps(t_half), fall=True)
        await ReadOnly()
        for n in NEG_OUTPUTS:
            self.out[n] = val(getattr(dut, n))
        self._apply(t_half)
        await self._drive(p.advance(t_end), self.t_ps(t_end) - 1, fall=False)
        now = get_sim_time(unit="ps")
        await Timer(max(self.t_ps(t_end) - 1 - now, 1), unit="ps")
        dut.vlo.value = int(p.vlo)
        dut.vhi.value = int(p.vhi)
        dut.wlate.value = int(p.wlate)
        await Timer(max(self.t_ps(t_end) - get_sim_time(unit="ps"), 1), unit="ps")
        self.k += 1

    def _apply(self, t):
        """The controller's outputs as the model's inputs, from time t."""
        ins = tuple(self.out[n] for n in PLANT_INPUTS)
        if not self.inputs or self.inputs[-1][1:] != ins:
            self.inputs.append((round(t * 1e6, 4),) + ins)
        for n in PLANT_INPUTS:
            setattr(self.plant, n, self.out[n])

    async def _drive(self, edges, t_stop, fall):
        """Drive fb2 up to t_stop (ps); with fall, then clk's falling edge and the host's action."""
        ev = [(self.t_ps(te), 1) for te in edges] + self.pending
        ev.sort()
        rises = [t for t, v in ev if v == 1]
        ev = [(t, v) for t, v in ev if v == 0]
        for i, t in enumerate(rises):
            tf = t + round(self.fb2_high)
            if i + 1 < len(rises):
                tf = min(tf, rises[i + 1] - 1)
            ev += [(t, 1), (tf, 0)]
        ev.sort()
        self.pending = [(t, v) for t, v in ev if t >= t_stop]
        now = get_sim_time(unit="ps")
        for t, v in ev:
            if t >= t_stop:
                break
            t = max(t, now + 1)
            await Timer(t - now, unit="ps")
            now = t
            self.dut.fb2.value = v
        if fall:
            if t_stop > now:
                await Timer(t_stop - now, unit="ps")
            self.dut.clk.value = 0
            if self.host:
                self.host.pop(0)(self.dut)
            else:
                self.dut.reg_we.value = 0

    async def run(self, t_us, until=None):
        """Run to t_us after t0, or until until(self) is true; returns the time in us or None."""
        while self.t_cycle(self.k) * 1e6 < t_us:
            await self.cycle()
            if until is not None and until(self):
                return self.t_cycle(self.k) * 1e6
        return None

    def time_us(self):
        return self.t_cycle(self.k) * 1e6

    # ---- host actions, queued one a cycle at the falling edge ---------------------------------
    def write(self, addr, data):
        def act(dut):
            dut.reg_we.value = 1
            dut.reg_addr.value = A[addr] if isinstance(addr, str) else addr
            dut.reg_wdata.value = data & 0xFF
        self.host.append(act)

    def set_pin(self, name, v):
        def act(dut):
            getattr(dut, name).value = v
            dut.reg_we.value = 0
        self.host.append(act)

    async def read(self, addr):
        """Read a register (two cycles: address, then the registered data)."""
        def act(dut):
            dut.reg_we.value = 0
            dut.reg_addr.value = A[addr] if isinstance(addr, str) else addr
        self.host.append(act)
        while self.host:
            await self.cycle()
        await self.cycle()
        await self.cycle()
        return val(self.dut.reg_rdata)

    def visited(self, name):
        return any(STATES[s[1]] == name for s in self.trace)


async def reset(dut, cycles=4):
    """Inputs to known values and rst_n low for a few clk periods (clk driven by hand)."""
    dut.rst_n.value = 0
    for n in ("stby", "fb2", "vlo", "vhi", "wlate", "reg_we", "reg_addr", "reg_wdata", "clk"):
        getattr(dut, n).value = 0
    for _ in range(cycles):
        await Timer(4000, unit="ps")
        dut.clk.value = 1
        await Timer(4000, unit="ps")
        dut.clk.value = 0
    await Timer(1000, unit="ps")


def lock_run(p, fvco):
    """Trim codes whose lock range holds fvco: (first, last) or None."""
    codes = [t for t in range(len(p.lock_lo)) if p.divides(t, fvco)]
    return (codes[0], codes[-1]) if codes else None


def ceil_div(a, b):
    return -(-a // b)

