# =====================================================================================================
# params.py: fitted loop model parameters of one corner
# =====================================================================================================
from dataclasses import dataclass, field, asdict
import json

import numpy as np


@dataclass
class Params:
    corner: str                    # tt, ss, ff (or a crossing's name)
    vdd: float                     # supply, V
    vgrid: list                    # vctrl grid of every table, 0 .. vdd, rising
    fvco: list                     # fvco[band][k]: oscillator frequency at vgrid[k], bands 0..31
    iup: list                      # iup[code][k]: pump up current into vctrl at vgrid[k], codes 0..3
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
    q_reset: list = field(default_factory=lambda: [0.0] * 4)   # added: q_reset[code], net charge into
                                   # vctrl that one PFD reset pulse leaves with ref and fb together, C
    pump_code: list = field(default_factory=list)   # pump code per band chosen from the fits
    wake_err_s: list = field(default_factory=list)  # added: the release's first fb edge against the ref edge
                                   # it answers at wake code 8, the reference at 0 and T_ILFD/2 (loop bench), s
    notes: dict = field(default_factory=dict)        # what each value was fitted from

    def f(self, band, vctrl):
        """Oscillator frequency of a band at vctrl (linear between grid points, held past the ends)."""
        return float(np.interp(vctrl, self.vgrid, self.fvco[band]))

    def kvco(self, band, vctrl, dv=0.01):
        """Oscillator gain of a band at vctrl, Hz/V."""
        return (self.f(band, vctrl + dv) - self.f(band, vctrl - dv)) / (2 * dv)

    def pump(self, code, vctrl):
        """(up, down) pump currents of a code at vctrl."""
        return (float(np.interp(vctrl, self.vgrid, self.iup[code])),
                float(np.interp(vctrl, self.vgrid, self.idn[code])))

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
