# =====================================================================================================
# loop.py: edge-by-edge loop model
# =====================================================================================================
import math

import numpy as np

N           = 32       # fvco / fb: 2 (ILFD) x 2 x 2 (CML) x 4 (TSPC)
ILFD_PER_FB = 16       # ILFD output cycles per fb cycle
WIN         = 0.35     # vwin thresholds: 0.35 V and vdd - 0.35 V
DT_PUMP     = 20e-12   # longest step while a pump switch is on
DT_IDLE     = 0.25e-9  # longest step otherwise (R C1 C2/(C1+C2) is about 9 ns)
DT_PRE      = 1e-9     # longest step while pre ties vctrl to vdd/2 through r_pre (r_pre C2 is about 4 ns)


class Table:
    """Linear interpolation on a uniform grid, held past its ends (fast for scalars)."""

    def __init__(self, x, y):
        self.x0 = float(x[0])
        self.dx = float(x[1] - x[0])
        self.y = [float(v) for v in y]
        self.n = len(self.y)

    def __call__(self, x):
        s = (x - self.x0) / self.dx
        if s <= 0:
            return self.y[0]
        if s >= self.n - 1:
            return self.y[-1]
        i = int(s)
        a = s - i
        return self.y[i] + a * (self.y[i + 1] - self.y[i])


def ilfd_rate(p, trim, fvco):
    """ILFD output frequency (Hz) and whether it divides right, for an input fvco at a trim code."""
    lo, hi = p.lock_lo[trim], p.lock_hi[trim]
    if fvco <= 0:
        return p.ilfd_free[trim], False
    if lo <= fvco <= hi:
        return fvco / 2, True
    fc, df = (lo + hi) / 2, (hi - lo) / 2
    beat = math.sqrt(max((fvco - fc) ** 2 - df ** 2, 0.0))
    return (fvco - math.copysign(beat, fvco - fc)) / 2, False


class Analog:
    """The analog top (spice/radtank.spice) as the logic sees it, for the logic bench."""

    INPUTS = ("band", "trim", "icp", "cp_en", "pre", "pfd_rstb", "bias_en", "vco_en", "div_en", "div_rstb",
              "wk", "wpol", "fast")

    def __init__(self, p, fref, seed=1):
        self.p = p
        self.fref = fref
        self.tref = 1.0 / fref
        self.t_r0, self.k_r0 = 0.0, 0            # reference edge k at t_r0 + (k - k_r0) tref
        self.stuck = None                       # (vlo, vhi) of failed window comparators, or None
        self.rng = np.random.default_rng(seed)
        self.c1, self.c2, self.r = p.c1, p.c2, p.r
        self.ctot = p.c1 + p.c2
        self.tau = p.r * p.c1 * p.c2 / self.ctot
        self.hold_leak = p.leak
        for name in self.INPUTS:
            setattr(self, name, 0)
        self.band, self.trim, self.icp = 16, 8, 1
        self.wk = 8                             # wake code of the release (8: the middle)
        self.release = None                     # the last retimed release: its error and wlate
        self._prev = {name: None for name in self.INPUTS}
        self.t = 0.0
        self.v1 = self.v2 = p.vdd / 2          # filter state
        self.psi = 0.0                          # ILFD output phase, cycles
        self.up = self.dn = False               # PFD flops
        self.t_reset_end = None                 # end of the PFD's reset pulse
        self.t_up = self.t_dn = None            # when up and dn went high in this comparison
        self.q_pump = 0.0                       # the pump's charge into vctrl since the comparison began
        self.t_osc_on = None                    # oscillator running from this time
        self.t_first_fb = None                  # scheduled first fb edge after a release
        self.psi_next_fb = None                 # psi of the next fb edge once running
        self.fb_count = 0
        self.fb2_parity = 0
        self.k_ref = 0                          # index of the next reference edge
        self.k_open = None                      # the release's PFD gate: first ref edge the PFD may see
        self.phase_err = None
        self.last_ref = None
        self.fb_log = []                        # (t, phase error, vctrl) of every fb edge, for settle()
        self.log_fb = False
        self.vrange = [math.inf, -math.inf]     # least and greatest vctrl met (every step), for R2
        self._pre = None
        self._pre_inf = {}                      # pre's end state by current into vctrl
        self._tables()

    # ------------------------------------------------------------------ reference
    def t_k(self, k):
        """Time of reference edge k."""
        return self.t_r0 + (k - self.k_r0) * self.tref

    def k_at(self, t):
        """Index of the last reference edge at or before t."""
        return self.k_r0 + math.floor((t - self.t_r0) / self.tref + 1e-9)

    def set_fref(self, fref, k):
        """A reference step: edge k (not yet reached) keeps its time, the edges after it move to the
        new period (a phase-continuous frequency step of the reference)."""
        t = self.t_k(k)
        if t < self.t:
            raise ValueError("a reference step at an edge already passed")
        self.t_r0, self.k_r0 = t, k
        self.fref, self.tref = fref, 1.0 / fref

    # ------------------------------------------------------------------ inputs
    def _tables(self):
        p = self.p
        self._f = Table(p.vgrid, p.fvco[self.band])
        iu, idn = (p.iup_fast, p.idn_fast) if self.fast else (p.iup, p.idn)
        if iu is None:
            raise ValueError(f"corner {p.corner}: fast = 1 without a fit of the pump's fast setting")
        self._iup = Table(p.vgrid, iu[self.icp])
        self._idn = Table(p.vgrid, idn[self.icp])
        # the charge a reset pulse leaves scales with the pump's current (fitted in the normal setting); a
        # fit with a charge table takes the table instead (_reset_end)
        self._q_reset = p.q_reset[self.icp] * (
            1.0 if not self.fast else (iu[self.icp][len(p.vgrid) // 2] / p.iup[self.icp][len(p.vgrid) // 2]))

    def _filter_setting(self):
        """The filter's series resistance for the fast input: the capacitors' voltages carry over, so
        vctrl is continuous across the switch and only the current through R changes."""
        self.r = self.p.filter_r(bool(self.fast))
        self.tau = self.r * self.c1 * self.c2 / self.ctot
        self._pre = None
        self._pre_inf = {}

    def _inputs(self):
        """Apply the changes of the inputs since the last call, at t_now."""
        prev, now = self._prev, {n: int(getattr(self, n)) for n in self.INPUTS}
        if now["band"] != prev["band"] or now["icp"] != prev["icp"] or now["fast"] != prev["fast"]:
            self._tables()
        if now["fast"] != prev["fast"] and prev["fast"] is not None:
            self._filter_setting()
        osc_en = now["bias_en"] and now["vco_en"]
        was_en = prev["bias_en"] and prev["vco_en"]
        if osc_en and not was_en:
            self.t_osc_on = self.t + self.p.t_startup
        if not osc_en:
            self.t_osc_on = None
        div_on = now["div_en"] and now["div_rstb"]
        was_on = prev["div_en"] and prev["div_rstb"]
        if not now["div_en"] or not now["div_rstb"]:
            self.k_open = None
        elif not prev["div_en"] or not prev["div_rstb"]:
            # the release samples div_rstb on the next ref edge and opens the PFD after it (wrel)
            self.k_open = self.k_at(self.t) + 2
        if not div_on or not osc_en:
            self.t_first_fb = None
            self.psi_next_fb = None
            if self.release is not None:
                self.release["cleared"] = True    # wlate is cleared while div_rstb is low
        elif not was_on or not was_en:
            # a release while the oscillator runs is retimed (wrel); one before it runs is not
            self._schedule_release(cold=not self.running(self.t))
        if not now["pfd_rstb"]:
            self.up = self.dn = False
            self.t_reset_end = None
        self._prev = now

    def _schedule_release(self, cold):
        if cold:
            # the ILFD not yet running: the chain starts with it, at no set phase
            t1 = max(self.t, self.t_osc_on) + self.p.t_latency + self.rng.uniform(0, self.tref)
            self.release = None
        else:
            # retimed release: the first fb edge answers the ref edge after the sampling one, off it
            # by the release's error at code 8 for this polarity plus half an ILFD period a code step
            t_ans = self.t_k(self.k_at(self.t) + 2)
            t_ilfd = 2.0 / (N * self.fref)
            if self.p.wake_err_s is None:
                err = None                      # no fit and no stand-in: wlate can't be told (it raises)
            else:
                err = self.p.wake_err_s[int(self.wpol)] + (int(self.wk) - 8) * t_ilfd / 2
            t1 = t_ans + (err or 0.0)
            # wlate: the PFD's first comparison found fb after its ref edge; valid 2 clk after the
            # later of the two edges, cleared while div_rstb is low
            self.release = dict(t=self.t, err=err, wk=int(self.wk), wpol=int(self.wpol),
                                late=None if err is None else err > 0,
                                t_valid=max(t1, t_ans) + 4 * self.tref, pfd=None, cleared=False)
        self.t_first_fb = t1
        self.psi_next_fb = None
        self.fb2_parity = int(self.rng.integers(0, 2))
        self.fb_count = 0

    # ------------------------------------------------------------------ plant
    def running(self, t):
        return self.t_osc_on is not None and t >= self.t_osc_on

    def fvco_at(self, v, t):
        return self._f(v) if self.running(t) else 0.0

    @property
    def fvco(self):
        return self.fvco_at(self.v2, self.t)

    @property
    def vctrl(self):
        return self.v2

    @property
    def wlate(self):
        r = self.release
        if r is not None and r["err"] is None:
            raise ValueError(f"no wake_err_s for corner {self.p.corner}: the release's wlate can't be told")
        return int(r is not None and not r["cleared"] and bool(r["pfd"]) and r["late"]
                   and self.t >= r["t_valid"])

    @property
    def vlo(self):
        return int(self.v2 < WIN) if self.stuck is None else self.stuck[0]

    @property
    def vhi(self):
        return int(self.v2 > self.p.vdd - WIN) if self.stuck is None else self.stuck[1]

    @property
    def locked_ilfd(self):
        return ilfd_rate(self.p, self.trim, self.fvco)[1]

    def pump_current(self, switched=False):
        """Current into vctrl at the present state (A), and whether a pump switch is on; with switched, the
        switched pump's part alone."""
        i = 0.0
        on = False
        if self.cp_en and self.bias_en and self.pfd_rstb and (self.up or self.dn):
            v = self.v2
            if self.up:
                i += self._iup(v)
            if self.dn:
                i -= self._idn(v)
            on = True
        if switched:
            return i
        i += self.p.leak if self.cp_en else self.hold_leak
        return i, on

    def _filter(self, i, dt):
        """v1, v2 after dt under a constant current i into vctrl (exact)."""
        q = self.c1 * self.v1 + self.c2 * self.v2 + i * dt
        u_inf = i * self.r * self.c1 / self.ctot
        u = u_inf + (self.v2 - self.v1 - u_inf) * math.exp(-dt / self.tau)
        v2 = (q + self.c1 * u) / self.ctot
        return v2 - u, v2

    def _filter_pre(self, i, dt):
        """v1, v2 after dt with vctrl tied to vdd/2 through r_pre, plus a constant current i (exact)."""
        if self._pre is None:
            g, gp = 1 / self.r, 1 / self.p.r_pre
            a = np.array([[-(g + gp) / self.c2, g / self.c2], [g / self.c1, -g / self.c1]])
            lam, vec = np.linalg.eig(a)
            self._pre = (a, lam, vec, np.linalg.inv(vec))
        a, lam, vec, inv = self._pre
        x_inf = self._pre_inf.get(i)            # the end state for this current, solved once
        if x_inf is None:
            b = np.array([(self.p.vdd / 2 / self.p.r_pre + i) / self.c2, 0.0])
            x_inf = self._pre_inf[i] = -np.linalg.solve(a, b)
        x = x_inf + vec @ (np.exp(lam * dt) * (inv @ (np.array([self.v2, self.v1]) - x_inf)))
        return float(x[1]), float(x[0])

    def _step(self, dt):
        """Advance filter and phases by dt (no event inside); returns psi's increment."""
        i, on = self.pump_current()
        if on:
            self.q_pump += self.pump_current(switched=True) * dt
        t0, va = self.t, self.v2
        fa = self.fvco_at(va, t0)
        adv = self._filter_pre if self.pre else self._filter
        v1m, v2m = adv(i, dt / 2)
        v1e, v2e = adv(i, dt)
        fm = self.fvco_at(v2m, t0 + dt / 2)
        fe = self.fvco_at(v2e, t0 + dt)
        ra = ilfd_rate(self.p, self.trim, fa)[0]
        rm = ilfd_rate(self.p, self.trim, fm)[0]
        re = ilfd_rate(self.p, self.trim, fe)[0]
        self.v1, self.v2 = v1e, v2e
        self.t = t0 + dt
        lo, hi = min(va, v2m, v2e), max(va, v2m, v2e)
        if lo < self.vrange[0]:
            self.vrange[0] = lo
        if hi > self.vrange[1]:
            self.vrange[1] = hi
        return (ra + 4 * rm + re) * dt / 6, (ra, rm, re)

    # ------------------------------------------------------------------ events
    def _ref_edge(self):
        t = self.t_k(self.k_ref)
        self.last_ref = t
        self.k_ref += 1
        if self.pfd_rstb:
            if not self.up:
                self._begin()
                self.t_up = t
            self.up = True
            self._both()

    def _fb_edge(self, out):
        t = self.t
        near = self.t_k(self.k_r0 + round((t - self.t_r0) / self.tref))
        self.phase_err = t - near
        if self.log_fb:
            self.fb_log.append((t, self.phase_err, self.v2))
        if self.fb_count == 0 and self.release is not None and self.release["pfd"] is None:
            self.release["pfd"] = bool(self.pfd_rstb)    # the PFD makes the first comparison, or none
        if self.fb_count % 2 == self.fb2_parity:
            out.append(t)
        self.fb_count += 1
        if self.pfd_rstb and self.k_open is not None:
            if not self.dn:
                self._begin()
                self.t_dn = t
            self.dn = True
            self._both()

    def _both(self):
        if self.up and self.dn and self.t_reset_end is None:
            self.t_reset_end = self.t + self.p.t_reset

    def _begin(self):
        """The first of a comparison's two edges: the pump's charge is counted from here."""
        if not (self.up or self.dn):
            self.q_pump = 0.0
            self.t_up = self.t_dn = None

    def _reset_end(self):
        """The reset pulse ends: the comparison's charge as the fit's table has it for its offset (fb - ref),
        less what the model's DC currents put in during it; without a table, the reset pulse's own charge."""
        if self.p.gain_q is not None and self.t_up is not None and self.t_dn is not None:
            q = self.p.charge(self.icp, self.t_dn - self.t_up, self.v2, bool(self.fast)) - self.q_pump
        else:
            q = self._q_reset
        self.v2 += q / self.c2
        self.q_pump = 0.0

    def advance(self, t_end):
        """Integrate to t_end (s); the fb2 rising-edge times in (t_now, t_end]."""
        self._inputs()
        out = []
        while self.t < t_end - 1e-18:
            t_ref = self.t_k(self.k_ref)
            if not self.pfd_rstb or self.k_open is None:
                t_ref = math.inf            # a PFD held in reset ignores the reference
            elif self.k_ref < self.k_open:       # edges before the release's gate opens
                self.k_ref = self.k_open
                continue
            elif t_ref < self.t - 1e-15:         # edges passed while the PFD was held
                self.k_ref = self.k_r0 + math.ceil((self.t - 1e-15 - self.t_r0) / self.tref)
                continue
            _, on = self.pump_current()
            dt_max = DT_PUMP if on else (DT_PRE if self.pre else DT_IDLE)
            t_next = min(t_end, t_ref, self.t + dt_max)
            if self.t_reset_end is not None:
                t_next = min(t_next, self.t_reset_end)
            if self.t_osc_on is not None and self.t < self.t_osc_on:
                t_next = min(t_next, self.t_osc_on)
            if self.t_first_fb is not None:
                t_next = min(t_next, self.t_first_fb)
            dt = t_next - self.t
            if dt > 0:
                psi0 = self.psi
                state = (self.t, self.v1, self.v2, self.q_pump)
                dpsi, _ = self._step(dt)
                if self.psi_next_fb is not None and psi0 + dpsi >= self.psi_next_fb:
                    # fb edge inside the step: redo the step up to the crossing (rate nearly constant)
                    frac = (self.psi_next_fb - psi0) / dpsi
                    self.t, self.v1, self.v2, self.q_pump = state
                    dpsi2, _ = self._step(dt * frac)
                    self.psi = self.psi_next_fb
                    self.psi_next_fb += ILFD_PER_FB
                    self._fb_edge(out)
                    continue
                self.psi = psi0 + dpsi
            # events at self.t
            if self.t_reset_end is not None and self.t >= self.t_reset_end - 1e-18:
                if self.cp_en and self.bias_en:      # the comparison's charge past the model's currents
                    self._reset_end()
                self.up = self.dn = False
                self.t_reset_end = None
            if self.t_first_fb is not None and self.t >= self.t_first_fb - 1e-18:
                self.t_first_fb = None
                self.psi_next_fb = self.psi + ILFD_PER_FB
                self._fb_edge(out)
            if self.t >= t_ref:
                self._ref_edge()
        self.t = t_end
        # reference edges up to t_end belong to this call, whether or not the PFD saw them
        self.k_ref = max(self.k_ref, self.k_r0 + math.floor((t_end + 1e-15 - self.t_r0) / self.tref) + 1)
        return out


def settle(p, band, trim, code, fref, phi0, vctrl0, t_end, t_enable=1e-9, extremes=False, fast_clk=0,
           fast_until=None, fast_hold_clk=0):
    """The loop settling from its first fb edge phi0 (s, fb - ref) from a ref edge, vctrl0 on the filter;
    with fast_clk, the fast relock setting from the pump's enable for that many clk (2 ref periods each),
    as the controller's FASTLEN runs it; fast_until, when given, ends it instead at that time after the
    first fb edge (a transistor run's own switch time). The setting ends inside a hold of the pump
    (cp_en low) of fast_hold_clk clk, as the controller's FAST_HOLD makes it."""
    a = Analog(p, fref, seed=0)
    a.band, a.trim, a.icp = band, trim, code
    a.bias_en = a.vco_en = a.div_en = 1
    a.v1 = a.v2 = vctrl0
    a.t_osc_on = 0.0
    a._inputs()
    a.t_osc_on = 0.0
    k = math.ceil(40e-9 / a.tref)
    t_first = k * a.tref + phi0
    a.advance(t_first - t_enable)
    a.pfd_rstb = a.cp_en = 1
    a.div_rstb = 1
    a.fast = int(fast_clk > 0 or (fast_until is not None and fast_until > -t_enable))
    t_fast_end = t_first - t_enable + 2 * fast_clk * a.tref if fast_until is None else t_first + fast_until
    a._inputs()
    a.t_first_fb = t_first
    a.k_open = k                                # the PFD pairs the ref edge at k*tref with the first fb
    a.psi_next_fb = None
    a.fb_count, a.fb2_parity = 0, 0
    a.log_fb = True
    a.vrange = [vctrl0, vctrl0]
    if a.fast and t_fast_end < t_first + t_end:
        a.advance(t_fast_end)
        a.fast = 0
        if fast_hold_clk:
            a.cp_en = 0
            t_hold_end = t_fast_end + 2 * fast_hold_clk * a.tref
            if t_hold_end < t_first + t_end:
                a.advance(t_hold_end)
                a.cp_en = 1
    a.advance(t_first + t_end)
    d = np.array(a.fb_log)
    if extremes:
        return d[:, 0] - t_first, d[:, 1], d[:, 2], tuple(a.vrange)
    return d[:, 0] - t_first, d[:, 1], d[:, 2]
