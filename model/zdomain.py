"""The sampled loop in z: bandwidth and peaking; the responses that shape each noise source.

The detector and pump give one charge a reference period, Q = Icp Tref theta_e / (2 pi), theta_e the
phase error in radians of the reference. The filter's impedance
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)),   Cs = C1 C2 / (C1 + C2),
the oscillator theta_out = 2 pi Kvco V(s) / s (Kvco in Hz/V at clk_out), the divider theta_fb = theta_out / N.
The loop gain from one sample of theta_fb to the next (impulse invariance of Z(s)/s):
    L(z) = (Icp Kvco Tref / N) sum_k g(k Tref) z^-k,
    g(t) = [t + (tz - tp) (1 - exp(-t / tp))] / (C1 + C2),   tz = R C1,  tp = R Cs,
    sum_k g(k T) z^-k = [T z^-1 / (1 - z^-1)^2 + (tz - tp) (1 / (1 - z^-1) - 1 / (1 - a z^-1))] / (C1 + C2),
    a = exp(-T / tp).
"""
import math
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq


@dataclass
class LoopParams:
    N: int
    Icp: float
    R: float
    C1: float
    C2: float
    Kvco: float
    Tref: float = 20e-9
    t_rst: float = 200e-12


def _zs(p, f):
    return np.exp(2j * np.pi * np.asarray(f, dtype=float) * p.Tref)


def loop_gain(p, f):
    """L(z) at z = exp(j 2 pi f Tref) (the module's equation)."""
    z1 = 1 / _zs(p, f)
    T = p.Tref
    Cs = p.C1 * p.C2 / (p.C1 + p.C2)
    tz, tp = p.R * p.C1, p.R * Cs
    a = math.exp(-T / tp)
    G = (T * z1 / (1 - z1) ** 2 + (tz - tp) * (1 / (1 - z1) - 1 / (1 - a * z1))) / (p.C1 + p.C2)
    return p.Icp * p.Kvco * T / p.N * G


def filter_z(p, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs))."""
    Cs = p.C1 * p.C2 / (p.C1 + p.C2)
    return (1 + s * p.R * p.C1) / (s * (p.C1 + p.C2) * (1 + s * p.R * Cs))


def transfer(p, f):
    """Responses at f (Hz) to output phase (rad at clk_out), each through the sampled loop's sensitivity
    S = 1 / (1 + L):
        ref   reference phase:          N L / (1 + L)
        vco   free-running ring phase:  S = 1 - H
        icp   pump noise current (A):   Z(s) 2 pi Kvco / s . S
        vctrl noise voltage at vctrl:   2 pi Kvco / s . S
        r     filter R's noise voltage: C1 / (C1 + C2 + s R C1 C2) . 2 pi Kvco / s . S
    The sources reach the loop continuously; the loop corrects them once a period (S in z)."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    L = loop_gain(p, f)
    S = 1 / (1 + L)
    vco_path = 2 * np.pi * p.Kvco / s
    return {
        "ref": p.N * L / (1 + L),
        "vco": S,
        "icp": filter_z(p, s) * vco_path * S,
        "vctrl": vco_path * S,
        "r": p.C1 / (p.C1 + p.C2 + s * p.R * p.C1 * p.C2) * vco_path * S,
    }


def closed(p, f):
    """|H(f)| / N, H = N L / (1 + L): the reference-to-output response normalised to 1 at low f."""
    L = loop_gain(p, f)
    return np.abs(L / (1 + L))


def peaking_db(p):
    """max 20 log10 |H / N| below half the reference rate."""
    f = np.logspace(3, math.log10(0.45 / p.Tref), 2000)
    return float(20 * np.log10(closed(p, f).max()))


def bandwidth_hz(p):
    """The -3 dB frequency of |H / N|: the first frequency above the peak where it falls to 1 / sqrt 2."""
    f = np.logspace(3, math.log10(0.45 / p.Tref), 2000)
    h = closed(p, f)
    k0 = int(np.argmax(h))
    below = np.where(h[k0:] < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        return float("nan")
    k = k0 + below[0]
    return float(brentq(lambda x: closed(p, x) - 1 / math.sqrt(2), f[k - 1], f[k]))


def crossover_hz(p):
    """The continuous estimate f_c = Icp R Kvco / (2 pi N) (the trim's target quantity)."""
    return p.Icp * p.R * p.Kvco / (2 * np.pi * p.N)


def continuous(p):
    """The continuous open loop Icp Kvco Z(s) / (N s) exp(-s Tref / 2) (a Pade lag) as a control.TransferFunction,
    for cross-checks of the z-domain figures."""
    Cs = p.C1 * p.C2 / (p.C1 + p.C2)
    Zs = control.tf([p.R * p.C1, 1], [(p.C1 + p.C2) * p.R * Cs, p.C1 + p.C2, 0])
    num, den = control.pade(p.Tref / 2, 3)
    return p.Icp * p.Kvco / p.N * Zs * control.tf([1], [1, 0]) * control.tf(num, den)
