"""The sampled loop, one reference period at a time, from a corner's tables."""
import math
from dataclasses import dataclass, field

import numpy as np

TREF = 20e-9
T_BIAS = 0.2e-6          # bias start-up after pd's release: ring, pump and preset buffer dead
H_MAX = 2.5e-9           # longest step of the phase integral
_GX, _GW = np.polynomial.legendre.leggauss(4)


@dataclass
class Period:
    fb_rise: list = field(default_factory=list)    # s from the period's reference edge, in [0, Tref)
    fb_fall: list = field(default_factory=list)
    pfd_wide: bool = False                         # an up or dn lead over t_wide in this cycle
    vc_lo: bool = False                            # vctrl < vlo at the period's end
    vc_hi: bool = False                            # vctrl > vhi
    vctrl: float = 0.0                             # V at the period's end
    pe: float = float("nan")                       # fb rise nearest this reference edge, + = reference leads


def n_fall(N):
    """Ring cycles from fb's rise to its fall: pcount's output is high for 3 of M div2 cycles (4 of 8)."""
    return 8 if N == 16 else 6


class SampledLoop:
    """The loop around the logic's outputs, one reference period a call (Tref = 20 ns). State: vctrl (on
    C2), vcz (C1's plate), the divider's count of ring cycles since its last rising edge, the detector's up
    and dn. The pump current is constant between events (reference edge, feedback edges, the detector's
    reset), and the filter moves exactly between them.
    ring_phase: None, the dividers start half a ring cycle before fb's rise at each hold's release; or the
    ring's phase in cycles when its bias comes up, the ring then counted through every hold, so that fb
    rises at the ring's first rising edge after the release: 0-1 ring cycles on, as the ring has run."""

    def __init__(self, tab, seed=0, f_scale=1.0, Tref=TREF, ring_phase=None):
        self.tab = tab
        self.Tref = Tref
        self.f_scale = f_scale
        self.rng = np.random.default_rng(seed)
        self.R, self.C1, self.C2 = tab.R, tab.C1, tab.C2
        self.Ct = tab.C1 + tab.C2
        self.lam = self.Ct / (tab.R * tab.C1 * tab.C2)      # 1 / (R Cs), Cs = C1 C2 / (C1 + C2)
        self.vctrl = 0.0
        self.vcz = 0.0
        self.count = float(self.rng.uniform(0.0, 8.0))      # ring cycles since fb's last rise
        self.ring_phase = ring_phase                        # ring cycles run since its bias came up
        self.N_cur = None                                   # ratio latched at the divider's load
        self.fb_high = False
        self.up_on = None                                   # time up rose (s, from this period's ref edge)
        self.dn_on = None
        self.t_reset = None
        self.t_bias = 0.0                                   # time since pd's release
        self.t = 0.0                                        # time of this period's reference edge
        self.prev_rise = []
        self.trace = None                                   # a list: (t, vctrl) through each period

    # RING
    def f(self, band, v):
        """f_out = f_scale f(band, vctrl) from the table."""
        return self.f_scale * self.tab.f(band, v)

    # FILTER
    def _filter(self, s, i):
        """vctrl, vcz after s seconds at a constant pump current i (exact):
            q = C1 vcz + C2 vctrl,  d = vctrl - vcz,  lam = (C1 + C2) / (R C1 C2)
            q(s) = q0 + i s,   d(s) = d0 exp(-lam s) + i / (C2 lam) (1 - exp(-lam s))
            vctrl = (q + C1 d) / (C1 + C2),   vcz = (q - C2 d) / (C1 + C2)"""
        q = self._q0 + i * s
        e = np.exp(-self.lam * s)
        d = self._d0 * e + i / (self.C2 * self.lam) * (1 - e)
        return (q + self.C1 * d) / self.Ct, (q - self.C2 * d) / self.Ct

    def _preset(self, s):
        """vctrl = vcz after s seconds of the preset buffer (R shorted, C1 + C2 on one node):
            C dv/dt = clip(g (vtap - v), -i_preset, +i_preset):
            a slew at i_preset / C until |vtap - v| = i_preset / g, then exp(-s g / C)."""
        C, g, I = self.Ct, self.tab.g_preset, self.tab.i_preset
        e0 = self._vtap - self._p0
        sgn = 1.0 if e0 >= 0 else -1.0
        e_lin = I / g
        t_slew = max(0.0, (abs(e0) - e_lin) * C / I)
        s = np.asarray(s, dtype=float)
        v_slew = self._p0 + sgn * I / C * np.minimum(s, t_slew)
        e1 = self._vtap - (self._p0 + sgn * I / C * t_slew)
        v_exp = self._vtap - e1 * np.exp(-g / C * np.maximum(s - t_slew, 0.0))
        v = np.where(s <= t_slew, v_slew, v_exp)
        return v, v

    def _state(self, s):
        if self._mode == "preset":
            return self._preset(s)
        return self._filter(s, self._i)

    def _begin(self, ctl):
        """Freeze the segment's start state and its current at the present vctrl."""
        self._q0 = self.C1 * self.vcz + self.C2 * self.vctrl
        self._d0 = self.vctrl - self.vcz
        self._p0 = self.vctrl
        tab = self.tab
        if self._mode == "preset":
            self._i = 0.0
        elif self._mode == "off":
            self._i = tab.leak
        else:
            iup, idn = tab.icp(int(ctl["icp"]), self.vctrl)
            i = tab.leak_on
            if self.up_on is not None:
                i += iup
            if self.dn_on is not None:
                i -= idn
            self._i = i if ctl["cp_en"] else tab.leak

    # PHASE
    def _phase(self, band, s):
        """Ring cycles in the first s seconds of the segment: integral of f(vctrl(t)) dt (Gauss, 4 points)."""
        if s <= 0:
            return 0.0
        tg = 0.5 * s * (_GX + 1)
        v, _ = self._state(tg)
        return 0.5 * s * float(np.dot(_GW, self.f(band, v)))

    def _run(self, ctl, band, t0, t1, ring_on, hold):
        """Advance from t0 to t1 unless a divider edge comes first; return (time, 'rise'|'fall'|None)."""
        self._begin(ctl)
        h = t1 - t0
        self._t0 = t0
        if ring_on and hold and self.ring_phase is not None:
            self.ring_phase += self._phase(band, h)
        if ring_on and not hold:
            N = self.N_cur
            # next divider threshold: the fall (if high and not yet fallen) or the next rise
            if self.fb_high and self.count < n_fall(N):
                target, kind = n_fall(N), "fall"
            else:
                target, kind = N, "rise"
            dphi = self._phase(band, h)
            if self.count + dphi >= target:
                need = target - self.count
                s = h * need / dphi if dphi > 0 else h
                for _ in range(4):
                    v, _ = self._state(s)
                    s -= (self._phase(band, s) - need) / float(self.f(band, v))
                    s = min(max(s, 0.0), h)
                self._move(s)
                self.count = target if kind == "fall" else 0.0
                if self.ring_phase is not None:
                    self.ring_phase += need
                return t0 + s, kind
            self.count += dphi
            if self.ring_phase is not None:
                self.ring_phase += dphi
        self._move(h)
        return t1, None

    def _move(self, s):
        if self.trace is not None:
            for x in np.linspace(0.0, s, 9)[:-1]:
                self.trace.append((self._t0 + x, float(self._state(x)[0])))
        vc, vz = self._state(s)
        self.vctrl, self.vcz = float(vc), float(vz)

    # PERIOD
    def period(self, ctl, ref_stopped=False):
        """One reference period from this period's reference edge (t = 0) to the next (t = Tref)."""
        T = self.Tref
        tab = self.tab
        out = Period()
        band = int(ctl["band"])
        N = 8 + 2 * int(ctl["msel"])
        if self.N_cur is None:
            self.N_cur = N
        pd = bool(ctl.get("pd", 0))
        hold = bool(ctl.get("div_hold", 0))
        if pd:
            self.t_bias = 0.0
            self.up_on = self.dn_on = self.t_reset = None
        bias = not pd and self.t_bias >= T_BIAS
        if pd or not bias:
            self._mode = "off"
        elif ctl.get("preset", 0):
            self._mode = "preset"
            self._vtap = tab.tap(int(ctl["vsel"]))
        else:
            self._mode = "pump"
        if hold:
            # div2 and pcount cleared: after the release fb rises with c2's first edge, at the ring's first
            # rising edge, 0-1 ring cycles on (blocks/div2.spice, pcount.spice): half a cycle here
            self.count = N - 0.5
            self.fb_high = False
            self.N_cur = N
        wide = False
        # reference edge: up rises (the detector runs while the bias is up, whatever cp_en)
        if bias and not ref_stopped:
            if self.up_on is None:
                self.up_on = 0.0
            if self.dn_on is not None and self.t_reset is None:
                wide |= (0.0 - self.dn_on) > tab.t_wide
                self.t_reset = 0.0 + tab.t_rst
        t = 0.0
        while t < T:
            t_stop = min(T, t + H_MAX)
            if self.t_reset is not None and t < self.t_reset < t_stop:
                t_stop = self.t_reset
            t, kind = self._run(ctl, band, t, t_stop, bias, hold)
            if kind == "rise":
                out.fb_rise.append(t)
                self.fb_high = True
                self.N_cur = N                              # the new ratio loads at the count's end
                if bias:
                    if self.dn_on is None:
                        self.dn_on = t
                    if self.up_on is not None and self.t_reset is None:
                        wide |= (t - self.up_on) > tab.t_wide
                        self.t_reset = t + tab.t_rst
            elif kind == "fall":
                out.fb_fall.append(t)
                self.fb_high = False
            if self.t_reset is not None and t >= self.t_reset:
                self.up_on = self.dn_on = self.t_reset = None
                if self._mode == "pump" and ctl["cp_en"]:
                    self.vctrl += tab.q_rst / self.C2           # the reset's injection onto C2
        if hold and bias and self.ring_phase is not None:
            # at the release, the next period's start: fb rises at the ring's next rising edge
            self.count = N - 1.0 + self.ring_phase % 1.0
        # a lone pulse still on at the period's end
        for on in (self.up_on, self.dn_on):
            if on is not None and self.t_reset is None and T - on > tab.t_wide:
                wide = True
        # pe: the feedback rise nearest this reference edge
        cand = [x - T for x in self.prev_rise] + out.fb_rise
        if cand and not ref_stopped:
            out.pe = min(cand, key=abs)
        self.prev_rise = out.fb_rise
        # next period's clock
        for name in ("up_on", "dn_on", "t_reset"):
            x = getattr(self, name)
            if x is not None:
                setattr(self, name, x - T)
        if not pd:
            self.t_bias += T
        self.t += T
        out.pfd_wide = bool(wide)
        out.vctrl = self.vctrl
        out.vc_lo = self.vctrl < tab.vlo
        out.vc_hi = self.vctrl > tab.vhi
        return out

    # STANDBY
    def standby(self, duration):
        """pd held for a long time: only the pump's leakage moves the filter,
            q(t) = q0 + leak t,  d(t) = d0 exp(-lam t) + leak / (C2 lam) (1 - exp(-lam t)),
        each node held within the rails."""
        self._mode = "off"
        self._q0 = self.C1 * self.vcz + self.C2 * self.vctrl
        self._d0 = self.vctrl - self.vcz
        vc, vz = self._filter(duration, self.tab.leak)
        lo, hi = 0.0, self.tab.vdd
        self.vctrl, self.vcz = min(max(float(vc), lo), hi), min(max(float(vz), lo), hi)
        self.t_bias = 0.0
        self.up_on = self.dn_on = self.t_reset = None
        self.t += duration


def step_response(tab, N, band, icp, v0, pe0, n_cycles, in_lock=True):
    """Phase error per reference cycle after a phase step pe0 (+ = reference leading) from the preset state
    vctrl = vcz = v0, pump code icp. in_lock: the ring is scaled so that f(band, v0) = N / Tref, the loop
    starting in frequency lock; else the ring runs at the table's own f(band, v0) (a preset tap). pe0 is the
    first cycle's measured phase error, pump on. pe0 > 0: the pump's pulse speeds the ring before the first
    feedback edge. pe0 < 0: the feedback edge comes first, in a period with no reference edge and the pump
    on, and its dn pulse runs to the first reference edge. The divider's start is set by the secant rule
    until the first period gives pe0 within 0.01 ps."""
    f_scale = N / (TREF * float(tab.f(band, v0))) if in_lock else 1.0
    ctl = dict(band=band, icp=icp, msel=(N - 8) // 2, cp_en=1, preset=0, vsel=16, pd=0, div_hold=0)

    def start(lead):
        loop = SampledLoop(tab, f_scale=f_scale)
        loop.vctrl = loop.vcz = v0
        loop.t_bias = T_BIAS
        loop.N_cur = N
        if lead >= 0:
            loop.count = N - N / TREF * lead          # free-running, the next rise at t = lead
        else:
            loop.count = N - N / TREF * (TREF + lead)
            loop.period(ctl, ref_stopped=True)        # the rise at Tref + lead, no reference edge
        return loop, loop.period(ctl)

    x0, x1 = pe0, pe0 * 1.02
    y0, y1 = start(x0)[1].pe - pe0, start(x1)[1].pe - pe0
    for _ in range(8):
        if abs(y1) < 1e-14 or y1 == y0:
            break
        x0, y0, x1 = x1, y1, x1 - y1 * (x1 - x0) / (y1 - y0)
        y1 = start(x1)[1].pe - pe0
    loop, first = start(x1)
    return np.array([first.pe] + [loop.period(ctl).pe for _ in range(n_cycles - 1)])


def spur_dbc(tab, N, band, icp, v0, n_settle=800, n_t=512):
    """Reference spur of the locked loop: the ripple of vctrl at Fref = 1 / Tref after n_settle periods,
        V1 = 2 |mean(vctrl(t) exp(-j 2 pi t / Tref))| over one period,
        beta = Kvco V1 / Fref,   spur = 20 log10(beta / 2) dBc;
    returns (spur_dbc, static phase error in s)."""
    loop = SampledLoop(tab, f_scale=N / (TREF * float(tab.f(band, v0))))
    loop.vctrl = loop.vcz = v0
    loop.t_bias = T_BIAS
    loop.N_cur = N
    loop.count = 0.0
    ctl = dict(band=band, icp=icp, msel=(N - 8) // 2, cp_en=1, preset=0, vsel=16, pd=0, div_hold=0)
    for _ in range(n_settle):
        p = loop.period(ctl)
    loop.trace = []
    loop.period(ctl)
    t, v = np.array(loop.trace).T
    tu = np.arange(n_t) * TREF / n_t
    vu = np.interp(tu, t, v)
    V1 = 2 * abs(np.mean(vu * np.exp(-2j * np.pi * tu / TREF)))
    beta = float(loop.f_scale * tab.kvco(band, loop.vctrl)) * V1 * TREF
    return 20 * math.log10(max(beta, 1e-30) / 2), p.pe
