import math

import numpy as np

def _loglog(f, fx, S):
    """S(f) from samples S(fx), straight lines in log-log, held flat beyond the ends."""
    S = np.maximum(np.asarray(S, float), 1e-300)
    return np.exp(np.interp(np.log(f), np.log(fx), np.log(S)))


def pump_psd(sources, Icp, t_on, Tref, f):
    """Pump current noise at vctrl averaged over a reference period, A^2/Hz.

    The pump conducts only while both sources are on for the reset overlap t_on of a locked cycle, d = t_on/Tref:
        S_icp(f) = d S_w + d^2 (S_on(f) - S_w)+
    S_on: both sources on (the measured code nearest Icp); S_w its broadband floor (the least over 1-100 MHz),
    which the pulses sample and fold down (white: d S_w); the rest, flicker and the replica loop's peak near
    10 MHz, is slow against a pulse and passes as a d-scaled current, d^2."""
    code = int(np.argmin(abs(np.asarray(sources["icp_a"]) - Icp)))
    fx = np.asarray(sources["f"])
    S_on = np.asarray(sources["icp"])[code]
    S_w = float(S_on[(fx >= 1e6) & (fx <= 100e6)].min())
    d = t_on / Tref
    S = _loglog(f, fx, S_on)
    return d * S_w + d ** 2 * np.maximum(S - S_w, 0.0), sources["icp_code"][code]


def jitter_ps(sources, p, f_lo=10e3, f_hi=25e6, ref_floor_dbc=-150, transfer=None, n_f=600, spectra=False):
    """Integrated rms jitter at the output (ps) and its parts, from the sources of jitter_meas.measure.

    Output phase noise, one-sided (rad^2/Hz), each source shaped by the loop (model.zdomain.transfer):
        S_out(f) = |H_ref|^2 S_ref + |H_vco|^2 2 L_ring(f) + |H_icp|^2 S_icp(f)
                   + |H_vctrl|^2 S_vctrl(f) + |H_r|^2 4 k T R
        S_ref    = 2 10^(ref_floor_dbc/10)          (reference floor; H_ref holds the N^2)
        S_icp    = pump_psd(...)                     (pump, averaged over the period)
        S_vctrl  = c2d and bias noise referred to vctrl;  4 k T R from .noise at the corner
    Integrated over f_lo..f_hi and turned into time at f_out = N / Tref:
        sigma_phi^2 = integral S_out(f) df,    sigma_t = sigma_phi / (2 pi f_out)
    per_source holds each part's sigma_t (ps): ref, ring, pump, c2d, bias, resistor; they add in power.
    transfer defaults to model.zdomain.transfer; spectra=True also returns f and each part's S_out(f)."""
    if transfer is None:
        from model.zdomain import transfer
    f = np.logspace(math.log10(f_lo), math.log10(f_hi), n_f)
    H = transfer(p, f)
    fx = np.asarray(sources["f"])
    S_icp, code = pump_psd(sources, p.Icp, p.t_rst, p.Tref, f)
    S = {
        "ref": abs(H["ref"]) ** 2 * 2 * 10 ** (ref_floor_dbc / 10),
        "ring": abs(H["vco"]) ** 2 * 2 * _loglog(f, fx, sources["L_ring"]),
        "pump": abs(H["icp"]) ** 2 * S_icp,
        "c2d": abs(H["vctrl"]) ** 2 * _loglog(f, fx, sources["vctrl_c2d"]),
        "bias": abs(H["vctrl"]) ** 2 * _loglog(f, fx, sources["vctrl_bias"]),
        "resistor": abs(H["r"]) ** 2 * sources["r"] * np.ones_like(f),
    }
    f_out = p.N / p.Tref
    per = {k: math.sqrt(np.trapezoid(s, f)) / (2 * math.pi * f_out) * 1e12 for k, s in S.items()}
    rms = math.sqrt(sum(v ** 2 for v in per.values()))
    if spectra:
        return rms, per, f, S
    return rms, per
