# =====================================================================================================
# params.py: fitted loop model parameters of one corner
# =====================================================================================================
from dataclasses import dataclass, field, asdict
import json

import numpy as np

LOCK_SPAN = 20e-12   # the slope near lock: the charge table's secant between -20 and +20 ps
NCODE = 8   # pump codes: 3 bits (icp2 icp1 icp0), code k = 8.25 + 0.625 k units of the pump's reference

# Stand-ins for wake_err_s until the divider's release is fitted from transistor runs at each corner:
# the two release errors (first fb edge minus the ref edge it answers, s; wpol = 0 and 1) that CI-16's
# loop bench measured at the old fixed clear state, which is the wake code 8's. Used only when a
# params file has no wake_err_s; Params.notes says so.
WAKE_ERR_STAND_IN = {"tt": [42.9e-12, 171.9e-12], "ss": [488.6e-12, 617.6e-12],
                     "ff": [-195.4e-12, -66.3e-12]}


@dataclass
class Params:
    corner: str                    # tt, ss, ff (or a crossing's name)
    vdd: float                     # supply, V
    vgrid: list                    # vctrl grid of every table, 0 .. vdd, rising
    fvco: list                     # fvco[band][k]: oscillator frequency at vgrid[k], bands 0..31
    iup: list                      # iup[code][k]: pump up current into vctrl at vgrid[k], codes 0..NCODE-1
    idn: list                      # idn[code][k]: pump down current out of vctrl at vgrid[k]
    r: float                       # filter series resistor, ohm
    c1: float                      # filter series capacitor, F
    c2: float                      # filter shunt capacitor, F
    ilfd_free: list                # ilfd_free[trim]: ILFD free-running output frequency (fvco/2 units)
    lock_lo: list                  # lock_lo[trim]: lowest oscillator frequency the ILFD locks to
    lock_hi: list                  # lock_hi[trim]: highest oscillator frequency the ILFD locks to
    t_reset: float                 # PFD reset pulse (both pump switches on), s
    t_latency: float               # divider chain: release of div_rstb to the first fb edge, s
    t_startup: float               # oscillator and ILFD start-up from enable, s
    leak: float                    # held-node leakage with cp_en = 0, A (positive charges vctrl)
    r_pre: float = 3e3             # added: pre = 1 ties vctrl to vdd/2 through this resistance, ohm
    q_reset: list = field(default_factory=lambda: [0.0] * NCODE)   # added: q_reset[code], net charge into
                                   # vctrl that one PFD reset pulse leaves with ref and fb together, C
    pump_code: list = field(default_factory=list)   # pump code per band chosen from the fits
    notes: dict = field(default_factory=dict)        # what each value was fitted from
    r_fast: float = None           # added: the filter's series resistance with fast = 1 (R || RF), ohm
    iup_fast: list = None          # added: iup_fast[code][k], idn_fast[code][k]: the pump's currents with
    idn_fast: list = None          # fast = 1 (the fast relock's extra segment), as iup and idn
    wake_err_s: list = None        # added: [wpol 0, wpol 1] first fb edge after a release at wake code 8
                                   # minus the ref edge it answers, s (the loop bench's two references
                                   # T_ILFD/2 apart; each code step adds half an ILFD period); a corner
                                   # without a fit takes the stand-in
    gain_v: list = None            # added: the vctrl points of the charge table, V (the window's ends, vdd/2)
    gain_x: list = None            # added: gain_x[code][j]: phase offsets (fb - ref at the PFD's inputs, s) of
    gain_q: list = None            # the table at gain_v[j]; gain_q[code][j]: the net charge into vctrl (C) one
                                   # settled PFD cycle leaves there, the PFD fed as in the top (benches.fit,
                                   # run_gain); a fit without them takes the DC currents and q_reset

    def __post_init__(self):
        if self.wake_err_s is None:
            key = str(self.corner)[:2].lower()
            if key in WAKE_ERR_STAND_IN:
                self.wake_err_s = list(WAKE_ERR_STAND_IN[key])
                self.notes = dict(self.notes, wake_err_s="stand-in: CI-16's loop bench at the fixed "
                                  f"clear state (wake code 8), corner {key}; not fitted")

    def f(self, band, vctrl):
        """Oscillator frequency of a band at vctrl (linear between grid points, held past the ends)."""
        return float(np.interp(vctrl, self.vgrid, self.fvco[band]))

    def kvco(self, band, vctrl, dv=0.01):
        """Oscillator gain of a band at vctrl, Hz/V."""
        return (self.f(band, vctrl + dv) - self.f(band, vctrl - dv)) / (2 * dv)

    def pump(self, code, vctrl, fast=False):
        """(up, down) pump currents of a code at vctrl, in the fast relock setting when fast."""
        iu, idn = (self.iup_fast, self.idn_fast) if fast else (self.iup, self.idn)
        if iu is None:
            raise ValueError(f"corner {self.corner}: no fit of the pump's fast setting")
        return (float(np.interp(vctrl, self.vgrid, iu[code])),
                float(np.interp(vctrl, self.vgrid, idn[code])))

    # ------------------------------------------------------------ the PFD and pump in lock
    def _fast_ratio(self, code, v):
        """The pump's current in the fast relock setting over the normal one at vctrl v (DC, mean of up
        and down): the charge table is fitted in the normal setting and scales by it."""
        a, b = self.pump(code, v, True), self.pump(code, v)
        return (a[0] + a[1]) / (b[0] + b[1])

    def _v_weights(self, v):
        """(index, weight) pairs of the charge table's vctrl points for v: linear between them, held past
        the end points."""
        vs = self.gain_v
        if v <= vs[0]:
            return ((0, 1.0),)
        if v >= vs[-1]:
            return ((len(vs) - 1, 1.0),)
        j = max(k for k in range(len(vs) - 1) if vs[k] <= v)
        a = (v - vs[j]) / (vs[j + 1] - vs[j])
        return ((j, 1 - a), (j + 1, a))

    def _table_at(self, code, v):
        """The charge table (offsets, charges) at vctrl v: its points weighted between the vctrl points."""
        w = self._v_weights(v)
        x = sum(a * np.array(self.gain_x[code][j]) for j, a in w)
        q = sum(a * np.array(self.gain_q[code][j]) for j, a in w)
        return x, q

    def charge(self, code, dt, v, fast=False):
        """Net charge into vctrl (C) that one settled PFD cycle leaves at the phase offset dt (fb - ref, s)
        and vctrl v: the fitted table, linear between its offsets; past its ends the pump's DC current on
        that side carries it on (a longer pulse adds that current's charge)."""
        x, q = self._table_at(code, v)
        iu, idn = self.pump(code, v)
        if dt > x[-1]:
            out = q[-1] + iu * (dt - x[-1])
        elif dt < x[0]:
            out = q[0] + idn * (dt - x[0])
        else:
            out = float(np.interp(dt, x, q))
        return float(out) * (self._fast_ratio(code, v) if fast else 1.0)

    def icp_lock(self, code, v, fast=False):
        """The PFD and pump's gain in lock (A): the charge table's slope between its points nearest -20 and
        +20 ps at vctrl v (the slope near lock): charge a cycle per second of offset, the Icp of the linear
        loop."""
        x, q = self._table_at(code, v)
        a = int(np.argmin(abs(x + LOCK_SPAN)))
        b = int(np.argmin(abs(x - LOCK_SPAN)))
        return float((q[b] - q[a]) / (x[b] - x[a])) * (self._fast_ratio(code, v) if fast else 1.0)

    def offset_for(self, code, v, q_need):
        """The phase offset (s) at which one cycle leaves q_need (C) at vctrl v: the static offset in lock
        for q_need = -(leakage x the reference period)."""
        x, q = self._table_at(code, v)
        if not np.all(np.diff(q) > 0):
            raise ValueError(f"corner {self.corner}: the charge table does not rise with the offset at code "
                             f"{code}, {v:.3f} V")
        return float(np.interp(q_need, q, x))

    def filter_r(self, fast=False):
        """The filter's series resistance, in the fast relock setting when fast."""
        if fast and self.r_fast is None:
            raise ValueError(f"corner {self.corner}: no fit of the filter's fast setting")
        return self.r_fast if fast else self.r

    def divides(self, trim, fvco):
        """True when the ILFD at this trim locks to fvco (divides right)."""
        return self.lock_lo[trim] <= fvco <= self.lock_hi[trim]

    def save(self, path):
        with open(path, "w") as fh:
            json.dump(asdict(self), fh, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as fh:
            return cls(**json.load(fh))
