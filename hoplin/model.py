"""Hoplin's behavioural model: conversion gain and third-order distortion from block runs.

The mixer is a chain of three parts, each with its own block run on the extracted netlist:

1. The degenerated RF pair (hoplin_gm), run alone with xa and xb forced: its differential output
   current per differential source EMF, i_x = G_x * e + g3 * e^3 (complex at 1.9 GHz). For an
   ideal degenerated pair G_x tends to H_in / Rs (H_in the input network's voltage division);
   g3 is its cubic term. Two two-tone levels give G_x and g3 (fit_cubic).
2. The switching quad (hoplin_quad): held at a gate difference dV, it steers the fraction
   alpha(dV) of i_x to the IF pins (complex at 1.9 GHz: the current division at xa, where C(xa)
   takes its share while both switches of a pair conduct), and adds a cubic of its own,
   i_if = alpha(dV) i_x + gamma(dV) i_x^3. With the LO running, dV(t) is periodic, and the
   current that reaches the IF at f_RF - f_LO is a first Fourier coefficient of alpha(dV(t)):
   with alpha(t) = sum of a_k exp(j k w_LO t), the RF phasor times alpha(t) lands at
   w_RF - w_LO through a_-1, so c1 = (1/T) integral of alpha(dV(t)) exp(+j w_LO t) dt
   (conversion_factor; RF above the LO, as in Hoplin). alpha is complex (a transfer at RF), so
   a_-1 and a_+1 differ in size in general. Ideal hard switching (alpha = sign(dV)) gives
   |c1| = 2/pi.
3. The load (hoplin_load with the IF load): the differential impedance Z_IF at 100 MHz that the
   IF current sees.

Gain (differential IF volts per differential source EMF volt):

    G = |G_x| * |c1| * |Z_IF|

Third order, two tones of EMF phasor E each: the IM3 at 2 f1 - f2 goes as E1^2 conj(E2), so the
quad's cubic c3 (IF current per cube of the current it is driven with) sees the pair's current as
G_x^2 conj(G_x) = G_x |G_x|^2, and the IM3 current at the IF is (3/4) A^3 (c1 g3 + c3 G_x |G_x|^2)
against a fundamental c1 G_x A. Equal at the intercept:

    A_IP3^2 = (4/3) |c1 G_x| / |c1 g3 + c3 G_x |G_x|^2|

and IIP3 is the available power of one tone of that EMF from the 100 ohm source. With the quad
ideal (c3 = 0) the quad drops out: A_IP3^2 = (4/3) |G_x / g3|, the transconductor's own.

A second-order path adds to it. The pair's even-order current at the tones' difference f2 - f1
(common mode, the same at xa and xb: i_cm = Im(Q exp(j w_d t)), Q = q2 A^2) moves the quad's bias
current slowly, and the quad's conversion follows it: c1(t) = c1 + c1' i_cm(t). That amplitude
modulation puts sidebands of the IF fundamental on both IM3 lines (phasors of sines, as the
block runs read them): (j/2) c1' conj(Q) G_x A at 2 f1 - f2 and -(j/2) c1' Q G_x A at
2 f2 - f1. With the cubic terms, K = (3/4)(c1 g3 + c3 G_x |G_x|^2):

    A_IP3^2 = |c1 G_x| / max(|K + (j/2) c1' conj(q2) G_x|, |K - (j/2) c1' q2 G_x|)

the worse side, as the transistors' two-tone reads it; with q2 = 0 it is the cubic form above.

Every function returns a number it could decide or raises ModelError: a missing, non-finite or
inconsistent input is never a pass, a zero or a skip.
"""

import math

import numpy as np

R_SOURCE = 100.0  # differential source resistance, ohm (the specification's)


class ModelError(Exception):
    """The model could not be evaluated from its inputs."""


def _finite(what, *values):
    for v in values:
        a = np.asarray(v)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise ModelError(f"{what}: missing or non-finite input")


def available_power_dbm(emf_peak, r_source=R_SOURCE):
    """Available power of one tone of peak EMF emf_peak from r_source, dBm."""
    _finite("available power", emf_peak, r_source)
    if emf_peak <= 0 or r_source <= 0:
        raise ModelError("available power: EMF and source resistance must be positive")
    return 10 * math.log10((emf_peak / math.sqrt(2)) ** 2 / (4 * r_source) / 1e-3)


def _two_levels(what, emf, *lines):
    """emf (two rising positive levels) and each line (two nonzero complex values) as arrays."""
    emf = np.asarray(emf, dtype=float)
    lines = [np.asarray(x, dtype=complex) for x in lines]
    if emf.shape != (2,) or any(x.shape != (2,) for x in lines):
        raise ModelError(f"{what}: needs two levels of EMF and of each output line")
    _finite(what, emf, *lines)
    if not 0 < emf[0] < emf[1]:
        raise ModelError(f"{what}: the EMF levels must be positive and rising")
    if any(np.any(np.abs(x) == 0) for x in lines):
        raise ModelError(f"{what}: a zero output line")
    return emf, lines


def _slope(emf, line):
    """How many dB a line rises per dB of EMF between the two levels."""
    return 20 * math.log10(abs(line[1]) / abs(line[0])) / (20 * math.log10(emf[1] / emf[0]))


def fit_cubic(emf, fund, im3, tol_slope=0.3):
    """G_x and g3 from a two-tone run at two levels.

    emf: the two EMF amplitudes of one tone (A1 < A2); fund: the complex fundamental output
    amplitudes there; im3: the complex IM3 amplitudes (the worse side). Model: fund = G_x A,
    im3 = (3/4) g3 A^3. The IM3 must rise 3 +/- tol_slope dB per dB and the fundamental
    1 +/- tol_slope/3 (weak signal), else the levels do not define a cubic.
    Returns (G_x, g3), complex, from the lower level (the higher only checks the slopes)."""
    emf, (fund, im3) = _two_levels("fit_cubic", emf, fund, im3)
    slope_f = _slope(emf, fund)
    slope_3 = _slope(emf, im3)
    if abs(slope_3 - 3) > tol_slope or abs(slope_f - 1) > tol_slope / 3:
        raise ModelError(f"fit_cubic: slopes {slope_f:.3f} (fundamental) and {slope_3:.3f} (IM3) dB/dB "
                         "are not 1 and 3: not a weak-signal cubic")
    g_x = fund[0] / emf[0]
    g3 = im3[0] / (0.75 * emf[0] ** 3)
    return complex(g_x), complex(g3)


def _sampled(what, x, y, least):
    """x (rising, real) and y (complex) as arrays of one length, at least `least` points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise ModelError(f"{what}: needs at least {least} points, one value each")
    _finite(what, x, y)
    if np.any(np.diff(x) <= 0):
        raise ModelError(f"{what}: the abscissa must rise")
    return x, y


def steering(dv_grid, alpha_grid):
    """alpha(dV) as a function: linear interpolation of the held sweep (complex values on a
    rising grid of gate differences). Outside the grid it fails: the LO waveform must stay in
    the swept range."""
    dv, a = _sampled("steering (gate difference, alpha)", dv_grid, alpha_grid, 3)

    def alpha(x):
        x = np.asarray(x, dtype=float)
        if np.any(x < dv[0] - 1e-12) or np.any(x > dv[-1] + 1e-12):
            raise ModelError(f"steering: gate difference outside the swept {dv[0]:.3f} to {dv[-1]:.3f} V")
        return np.interp(x, dv, a.real) + 1j * np.interp(x, dv, a.imag)

    return alpha


def fourier_first(t, x, f_lo):
    """(1/T) integral over whole LO periods of x(t) exp(+j 2 pi f_lo t) dt (the coefficient a_-1
    of x = sum a_k exp(j k w_LO t), which carries an RF above the LO down to f_RF - f_LO), with x
    piecewise linear between the samples (trapezoids on a fine grid of each interval)."""
    t, x = _sampled("fourier (time, waveform)", t, x, 16)
    periods = (t[-1] - t[0]) * f_lo
    n = round(periods)
    if n < 1 or abs(periods - n) > 1e-6 * max(1.0, periods):
        raise ModelError(f"fourier: the record spans {periods:.6f} LO periods, not a whole number")
    # refine each interval 8 times so that the kernel's phase is integrated finely
    k = 8
    tt = np.concatenate([np.linspace(a, b, k, endpoint=False) for a, b in zip(t[:-1], t[1:])] + [t[-1:]])
    xx = np.interp(tt, t, x.real) + 1j * np.interp(tt, t, x.imag)
    y = xx * np.exp(2j * math.pi * f_lo * tt)
    return complex(np.trapezoid(y, tt) / (t[-1] - t[0]))


def conversion_factor(alpha, t, dv_t, f_lo):
    """c1: the Fourier coefficient a_-1 of alpha(dV(t)) (complex): RF above the LO."""
    return fourier_first(t, alpha(dv_t), f_lo)


def gain(g_x, c1, z_if):
    """Conversion gain, V/V: |G_x| |c1| |Z_IF|."""
    _finite("gain", g_x, c1, z_if)
    for name, v in (("G_x", g_x), ("c1", c1), ("Z_IF", z_if)):
        if abs(v) == 0:
            raise ModelError(f"gain: {name} is zero")
    return abs(g_x) * abs(c1) * abs(z_if)


def gain_db(g_x, c1, z_if):
    return 20 * math.log10(gain(g_x, c1, z_if))


def iip3_dbm(g_x, g3, c1, c3=0.0, q2=0.0, c1p=0.0, r_source=R_SOURCE):
    """IIP3, dBm of one tone's available power, the worse IM3 side:
    A_IP3^2 = |c1 G_x| / max(|K + (j/2) c1' conj(q2) G_x|, |K - (j/2) c1' q2 G_x|),
    K = (3/4)(c1 g3 + c3 G_x |G_x|^2)."""
    _finite("iip3", g_x, g3, c1, c3, q2, c1p)
    k = 0.75 * (c1 * g3 + c3 * g_x * abs(g_x) ** 2)
    lower = abs(k + 0.5j * c1p * np.conj(q2) * g_x)
    upper = abs(k - 0.5j * c1p * q2 * g_x)
    den = max(lower, upper)
    if den == 0 or abs(c1 * g_x) == 0:
        raise ModelError("iip3: no third-order term, or no fundamental")
    a_ip3 = math.sqrt(abs(c1 * g_x) / den)
    return available_power_dbm(a_ip3, r_source)


def fit_square(emf, line, tol_slope=0.3):
    """q2 from the common-mode current at the tones' difference at two levels: line = q2 A^2
    (complex phasors of sines). It must rise 2 +/- tol_slope dB per dB, else it is no
    second-order product. Returns q2 from the lower level."""
    emf, (line,) = _two_levels("fit_square", emf, line)
    slope = _slope(emf, line)
    if abs(slope - 2) > tol_slope:
        raise ModelError(f"fit_square: slope {slope:.3f} dB/dB is not 2: not a second-order product")
    return complex(line[0] / emf[0] ** 2)


def conversion_slope(c1_rest, c1_moved, delta):
    """c1': the change of the quad's conversion per ampere of common-mode current added at xa and
    xb, from its conversion at rest and with delta added (a one-sided difference)."""
    _finite("conversion slope", c1_rest, c1_moved, delta)
    if not delta > 0:
        raise ModelError("conversion slope: the added current must be positive")
    if c1_rest == 0 or c1_moved == 0:
        raise ModelError("conversion slope: a zero conversion")
    return complex((c1_moved - c1_rest) / delta)
