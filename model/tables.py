"""A corner's tables (one JSON file, SI units, band 0 fastest, pump code k in row k), as the model bench
measures them."""
import json
from dataclasses import dataclass, field, asdict

import numpy as np
from scipy.interpolate import PchipInterpolator

FIELDS = ("corner", "vdd", "temp", "band_v", "f_out", "cp_v", "icp_up", "icp_dn", "leak",
          "R", "C1", "C2", "t_rst", "v25", "v75", "vlo", "vhi", "i_preset", "preset_err")


@dataclass
class Tables:
    corner: str
    vdd: float
    temp: float
    band_v: list
    f_out: list
    cp_v: list
    icp_up: list
    icp_dn: list
    leak: float
    R: float
    C1: float
    C2: float
    t_rst: float
    v25: float
    v75: float
    vlo: float
    vhi: float
    i_preset: float
    preset_err: dict = field(default_factory=dict)
    # optional: preset buffer's small-signal conductance (S), pump leakage while enabled and idle (A),
    # charge into vctrl of one reset at zero phase error beyond (Iup - Idn) t_rst (C: injection and
    # feedthrough), the pfd_wide lead threshold (s), how the file was made
    g_preset: float = 1e-3
    leak_on: float = 0.0
    q_rst: float = 0.0
    t_wide: float = 0.5e-9
    generated: str = ""

    def __post_init__(self):
        self._fi = {}

    # RING
    def _inv_f(self, band):
        """1/f of a band as a monotone cubic in vctrl (a row left null is an error when used)."""
        if band not in self._fi:
            row = self.f_out[band]
            if row is None or any(x is None for x in row):
                raise ValueError(f"tables: band {band} has no ring table")
            self._fi[band] = PchipInterpolator(self.band_v, 1.0 / np.asarray(row, dtype=float))
        return self._fi[band]

    def f(self, band, vctrl):
        """f_out(band, vctrl): 1/f interpolated monotonically in vctrl (1/f is near linear in alpha),
        held at the table's ends outside it (the c2d saturates)."""
        v = np.clip(vctrl, self.band_v[0], self.band_v[-1])
        return 1.0 / self._inv_f(band)(v)

    def kvco(self, band, vctrl):
        """Kvco = df/dvctrl = -f^2 d(1/f)/dvctrl (Hz/V at clk_out)."""
        v = np.clip(vctrl, self.band_v[0], self.band_v[-1])
        return -self.f(band, v) ** 2 * self._inv_f(band).derivative()(v)

    def tap(self, k):
        """Preset tap k = v25 + k (v75 - v25)/32, k = 0..32 (odd k the half-taps between the ladder's taps)."""
        return self.v25 + k * (self.v75 - self.v25) / 32

    # PUMP
    def icp(self, code, vctrl):
        """(Iup, Idn) of code at vctrl, linear between the table's points, held outside them."""
        v = np.clip(vctrl, self.cp_v[0], self.cp_v[-1])
        return (float(np.interp(v, self.cp_v, self.icp_up[code])),
                float(np.interp(v, self.cp_v, self.icp_dn[code])))

    def rho(self, code=1, vctrl=None):
        """rho = Icp(code) R / (code VDD), Icp the mean of up and down at vctrl (default v50)."""
        v = 0.5 * (self.v25 + self.v75) if vctrl is None else vctrl
        iu, idn = self.icp(code, v)
        return 0.5 * (iu + idn) * self.R / (code * self.vdd)

    def save(self, path):
        d = asdict(self)
        with open(path, "w") as fh:
            json.dump(d, fh, indent=1)


def load(path):
    """Tables from a corner's JSON file; a missing field is an error."""
    with open(path) as fh:
        d = json.load(fh)
    missing = [k for k in FIELDS if k not in d]
    if missing:
        raise ValueError(f"{path}: missing fields {missing}")
    known = set(Tables.__dataclass_fields__)
    return Tables(**{k: v for k, v in d.items() if k in known})
