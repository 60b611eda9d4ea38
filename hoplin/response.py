"""Measurements on frequency responses (ngspice .ac and .noise tables), for the IF filter and the
chain: centre frequency, Q and rejection of a bandpass, a loop's phase margin, input-referred
noise and the chain's noise figure. SI units throughout.

As in hoplin.measure, every function returns a number it could decide or raises MeasureError: a
missing point, a NaN, a response with no peak or no -3 dB crossing inside the sweep, a loop gain
that never crosses unity, is never turned into a pass, a zero or a skip.
"""

import math

import numpy as np

from hoplin.measure import K_B, T_REF, MeasureError


def _sweep(freq, h, what):
    """Check a frequency sweep: 1-D, one length, finite, frequency rising and positive."""
    f = np.asarray(freq, dtype=float)
    h = np.asarray(h)
    if f.ndim != 1 or f.shape != h.shape:
        raise MeasureError(f"{what}: frequency and response must be 1-D of one length, got {f.shape} and {h.shape}")
    if f.size < 5:
        raise MeasureError(f"{what}: {f.size} points, too few")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasureError(f"{what}: NaN or inf in the sweep")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{what}: frequencies must be positive and rising")
    return f, h


def _log_interp(f, y, f_at, what):
    """y at f_at, linear in log f between the sweep's points; f_at must lie inside the sweep."""
    if not f[0] <= f_at <= f[-1]:
        raise MeasureError(f"{what}: {f_at:.6g} Hz lies outside the sweep [{f[0]:.6g}, {f[-1]:.6g}] Hz")
    return float(np.interp(math.log(f_at), np.log(f), y))


def _crossing(x, y, level, what):
    """x where y (in x's order) crosses level once, linear between the two points around it."""
    above = y >= level
    idx = np.flatnonzero(above[1:] != above[:-1])
    if idx.size != 1:
        raise MeasureError(f"{what}: crosses {level:.6g} {idx.size} times, not once")
    i = idx[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def bandpass(freq, h):
    """Centre frequency, peak gain and Q of a bandpass response h (complex or magnitude) on a sweep.

    f0 is the peak of |h|, refined by a parabola through the highest point and its neighbours in
    (log f, dB); the -3 dB frequencies are found on each side of it (linear in log f and dB), and
    Q = f0 / (f_high - f_low). The peak must lie inside the sweep (not at either end) and each
    side must fall 3 dB below it exactly once, or this raises.

    Returns {'f0': Hz, 'gain_db': 20 log10 |h(f0)|, 'q': ..., 'f_low': Hz, 'f_high': Hz}.
    """
    f, h = _sweep(freq, h, "bandpass")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasureError("bandpass: a zero in the response")
    db = 20 * np.log10(mag)
    i = int(np.argmax(db))
    if i == 0 or i == f.size - 1:
        raise MeasureError(f"bandpass: the peak lies at the sweep's end ({f[i]:.6g} Hz)")
    x = np.log(f[i - 1:i + 2])
    a, b, c = np.polyfit(x - x[1], db[i - 1:i + 2], 2)
    if not a < 0:
        raise MeasureError("bandpass: no peak at the highest point")
    dx = -b / (2 * a)
    lf0 = x[1] + dx
    peak = c - b * b / (4 * a)
    lf = np.log(f)
    low = _crossing(lf[:i + 1], db[:i + 1], peak - 3.0103, "bandpass, lower -3 dB point")
    high = _crossing(lf[i:], db[i:], peak - 3.0103, "bandpass, upper -3 dB point")
    f0, f_low, f_high = math.exp(lf0), math.exp(low), math.exp(high)
    return {"f0": f0, "gain_db": float(peak), "q": f0 / (f_high - f_low), "f_low": f_low, "f_high": f_high}


def rejection_db(freq, h, f_at, ref_db):
    """How far |h| at f_at lies below ref_db (the midband gain), dB; positive is rejection."""
    f, h = _sweep(freq, h, "rejection")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasureError("rejection: a zero in the response")
    if not math.isfinite(ref_db):
        raise MeasureError("rejection: the reference gain is not finite")
    return ref_db - _log_interp(f, 20 * np.log10(mag), f_at, "rejection")


def gain_at_db(freq, h, f_at):
    """20 log10 |h| at f_at, linear in log f and dB between the sweep's points."""
    f, h = _sweep(freq, h, "gain")
    mag = np.abs(h)
    if np.any(mag <= 0):
        raise MeasureError("gain: a zero in the response")
    return _log_interp(f, 20 * np.log10(mag), f_at, "gain")


def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin of a negative-feedback loop from its return ratio.

    loop_gain is the complex return ratio T on the sweep, signed so that T is positive real at
    low frequency in a loop with negative feedback (T = -v_returned / v_injected at a break). |T|
    must start above 1 and fall through 1 exactly once inside the sweep; the margin is
    180 + arg T(f_u), degrees, arg T interpolated (linear in log f) on the phase taken
    continuously (unwrapped) from the sweep's first point, and the margin then brought into
    (-180, 180]: a phase that has turned past -180 degrees gives a negative margin, and one that
    a pair of complex zeros has carried up past +180 degrees is read as the same angle less 360.

    Returns {'f_unity': Hz, 'pm_deg': degrees, 'dc_gain_db': 20 log10 |T| at the first point}.
    """
    f, t = _sweep(freq, loop_gain, "phase margin")
    if not np.iscomplexobj(t):
        raise MeasureError("phase margin: the return ratio must be complex")
    mag = np.abs(t)
    if np.any(mag <= 0):
        raise MeasureError("phase margin: a zero in the return ratio")
    if not mag[0] > 1:
        raise MeasureError(f"phase margin: |T| = {mag[0]:.4g} at {f[0]:.6g} Hz, not above 1: no loop gain")
    if abs(np.angle(t[0], deg=True)) > 90:
        raise MeasureError(f"phase margin: arg T = {np.angle(t[0], deg=True):.1f} degrees at "
                           f"{f[0]:.6g} Hz: positive feedback, or T signed the wrong way")
    lf, db = np.log(f), 20 * np.log10(mag)
    fu = math.exp(_crossing(lf, db, 0.0, "phase margin, |T| = 1"))
    phase = np.degrees(np.unwrap(np.angle(t)))
    pm = 180 + _log_interp(f, phase, fu, "phase margin")
    pm = pm - 360 * math.ceil((pm - 180) / 360)  # into (-180, 180]
    return {"f_unity": fu, "pm_deg": pm, "dc_gain_db": float(db[0])}


def middlebrook(tv, ti):
    """A loop's return ratio from Middlebrook's double injection at one break, on a sweep:

        T = (Tv Ti - 1) / (Tv + Ti + 2)

    Tv = -v_x / v_y with a series voltage source between the driving side x and the loaded side y
    (plus at y); Ti = i_x / i_y with a current injected at the break, i_y the part that flows on
    into the loaded side and i_x the part into the driving side. Exact for any loading on either
    side; tv and ti are complex arrays of one length."""
    tv, ti = np.asarray(tv), np.asarray(ti)
    if tv.shape != ti.shape or tv.ndim != 1:
        raise MeasureError(f"middlebrook: Tv and Ti must be 1-D of one length, got {tv.shape} and {ti.shape}")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("middlebrook: NaN or inf in Tv or Ti")
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("middlebrook: Tv + Ti + 2 is zero")
    return (tv * ti - 1) / den


def input_noise(onoise_v2, gain):
    """Input-referred noise density, V/sqrt(Hz), from an output noise density (V^2/Hz) and the
    magnitude of the gain from the input EMF to that output."""
    s, g = float(onoise_v2), abs(complex(gain))
    if not (math.isfinite(s) and s > 0):
        raise MeasureError(f"input noise: output noise {onoise_v2!r} must be finite and positive (V^2/Hz)")
    if not (math.isfinite(g) and g > 0):
        raise MeasureError(f"input noise: gain {gain!r} must be finite and non-zero")
    if s > 1e-10:
        raise MeasureError(f"input noise: {s:.3g} V^2/Hz looks like V/sqrt(Hz) or V^2; set sqrnoise off")
    return math.sqrt(s) / g


def chain_nf_db(nf_mixer_db, v_filter, gain_mixer, r_source=100.0, t0=T_REF):
    """DSB noise figure of the mixer and the filter behind it, dB (an estimate, as the mixer's is).

    The mixer's output noise is its DSB figure times the source's noise from both sidebands,
    v_m^2 = F_m * 2 * 4 k T0 R * G^2 (G the mixer's voltage gain from the RF EMF to its IF output
    as the filter loads it); the filter adds v_filter^2 (V^2/Hz, referred to its input), so

        F = F_m + v_filter^2 / (2 * 4 k T0 R * G^2)

    nf_mixer_db is the mixer's DSB estimate, v_filter the filter's input-referred density
    (V/sqrt(Hz)), gain_mixer G (linear).
    """
    for name, v in (("mixer NF", nf_mixer_db), ("filter noise", v_filter), ("mixer gain", gain_mixer)):
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise MeasureError(f"chain NF: {name} {v!r} is not a finite number")
    if not (v_filter > 0 and gain_mixer > 0 and nf_mixer_db >= 0):
        raise MeasureError("chain NF: the filter's noise and the mixer's gain must be positive and its NF >= 0 dB")
    if v_filter > 1e-6:
        raise MeasureError(f"chain NF: filter noise {v_filter:.3g} V/sqrt(Hz) is not a density in V/sqrt(Hz)")
    f = 10 ** (nf_mixer_db / 10) + v_filter ** 2 / (2 * 4 * K_B * t0 * r_source * gain_mixer ** 2)
    return 10 * math.log10(f)
