"""Measurements on Hoplin bench results (ngspice `wrdata` tables), in SI units.

Every function either returns a number it could decide or raises MeasureError:
a missing file, an unparsed token, NaN, too short a record or an undecided
result is never turned into a pass, a zero or a skip.

Time records from ngspice transient runs have non-uniform steps; every
time-domain measurement here works on the piecewise-linear interpolant of the
record (exact integrals of it, no resampling).
"""

import math
from pathlib import Path

import numpy as np

F_LO = 1.8e9  # LO frequency, Hz
F_RF = 1.9e9  # RF frequency, Hz
F_IF = 100e6  # IF = RF - LO, Hz; 10 ns is the common period of all three
K_B = 1.380649e-23  # Boltzmann constant, J/K
T_REF = 290.0  # noise-figure reference temperature, K
WHOLE_TOL = 1e-6  # allowed distance of a period count from an integer


class MeasureError(Exception):
    """A measurement could not be made; the check that needs it fails."""


# ---------------------------------------------------------------- wrdata tables


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path, need=()):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    Format: one header line of vector names, the first being the scale
    (time, frequency, ...); then one row per point, whitespace-separated,
    one column per real vector and two columns (real, imaginary) under a
    repeated name for a complex vector. Returns {name: array}, complex arrays
    for complex vectors. A column repeating the scale (as written without
    wr_singlescale, or when the scale itself is listed) is checked equal to
    the scale and dropped. `need` lists names that must be present.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}:1: no header line of names (set wr_vecnames before wrdata)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.empty((len(rows), len(names)))
    for i, (n, tokens) in enumerate(rows):
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{n}: {len(tokens)} columns, header has {len(names)}")
        for j, token in enumerate(tokens):
            try:
                data[i, j] = float(token)
            except ValueError:
                raise MeasureError(f"{path}:{n}: non-numeric token {token!r}") from None
    bad = ~np.isfinite(data)
    if bad.any():
        i, j = np.argwhere(bad)[0]
        raise MeasureError(f"{path}:{rows[i][0]}: {rows[i][1][j]!r} in column {names[j]!r} is not finite")

    scale = names[0]
    table = {scale: data[:, 0]}
    j = 1
    while j < len(names):
        name = names[j]
        if j + 1 < len(names) and names[j + 1] == name:  # complex vector: real, imaginary
            re, im = data[:, j], data[:, j + 1]
            if np.array_equal(re, im) and np.any(re != 0):
                raise MeasureError(f"{path}: {name!r} has two equal columns: "
                                   "a real vector listed twice, or a complex one with re == im")
            vec, j = re + 1j * im, j + 2
        else:
            vec, j = data[:, j], j + 1
        if name == scale and np.array_equal(np.real(vec), table[scale]) and not np.any(np.imag(vec)):
            continue  # the scale written again
        if name in table:
            raise MeasureError(f"{path}: vector {name!r} appears twice")
        table[name] = vec
    missing = [name for name in need if name not in table]
    if missing:
        raise MeasureError(f"{path}: missing vector(s) {missing}; has {list(table)}")
    return table


# ---------------------------------------------------------------- time records


def _record(t, x, what="record"):
    """Check a time record: 1-D, same length, finite, time not decreasing."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"{what}: time and values must be 1-D of one length, got {t.shape} and {x.shape}")
    if t.size < 2:
        raise MeasureError(f"{what}: {t.size} points, too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError(f"{what}: NaN or inf in the record")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{what}: time decreases")
    return t, x


def _check_window(t, t0, t1, what="record"):
    """Raise unless [t0, t1] is a nonempty window inside the record's time t."""
    tol = WHOLE_TOL * (t1 - t0)
    if not t1 > t0:
        raise MeasureError(f"{what}: empty window [{t0:.6g}, {t1:.6g}]")
    if t0 < t[0] - tol or t1 > t[-1] + tol:
        raise MeasureError(f"{what}: window [{t0:.6g}, {t1:.6g}] s is not inside the record "
                           f"[{t[0]:.6g}, {t[-1]:.6g}] s")


def _slice(t, x, t0, t1, what="record"):
    """Record points inside [t0, t1], with the interpolated values at t0 and t1 added."""
    _check_window(t, t0, t1, what)
    i0, i1 = np.searchsorted(t, t0, "right"), np.searchsorted(t, t1, "left")
    ts = np.concatenate(([t0], t[i0:i1], [t1]))
    xs = np.concatenate(([np.interp(t0, t, x)], x[i0:i1], [np.interp(t1, t, x)]))
    return ts, xs


def _mean(t, x, t0, t1, what="record"):
    """Time-weighted mean of x over [t0, t1] (trapezoid rule)."""
    ts, xs = _slice(t, x, t0, t1, what)
    return float(np.sum(0.5 * (xs[1:] + xs[:-1]) * np.diff(ts)) / (t1 - t0))


def _whole_periods(f, t0, t1, what):
    """Number of periods of f in [t0, t1]; raise unless it is a whole number >= 1."""
    if not (f > 0 and math.isfinite(f)):
        raise MeasureError(f"{what}: frequency {f!r} must be positive")
    n = (t1 - t0) * f
    if round(n) < 1 or abs(n - round(n)) > WHOLE_TOL:
        raise MeasureError(f"{what}: window {t1 - t0:.6g} s holds {n:.9g} periods of "
                           f"{f:.6g} Hz, not a whole number")
    return round(n)


def tone(t, v, f, t0, t1, min_points_per_period=8):
    """Complex peak amplitude V of the component at f of v(t) over [t0, t1].

    v(t) = |V| cos(2 pi f t + arg V) + other tones, t absolute (phase
    referred to t = 0). One DFT bin of the whole window, evaluated as the
    exact integral of the piecewise-linear record:

        V = (2 / T) * integral_{t0}^{t1} v(t) exp(-j 2 pi f t) dt,  T = t1 - t0

    The window must hold a whole number of periods of f and lie inside the
    record, which must have at least `min_points_per_period` points a period.
    """
    t, v = _record(t, v, "tone")
    return _tone(t, v, f, t0, t1, min_points_per_period)


def _tone(t, v, f, t0, t1, min_points_per_period=8):
    """tone() on a checked record."""
    n = _whole_periods(f, t0, t1, "tone")
    ts, vs = _slice(t, v, t0, t1, "tone")
    if ts.size - 1 < min_points_per_period * n:
        raise MeasureError(f"tone: {ts.size - 1} record steps for {n} periods of {f:.6g} Hz, "
                           f"need {min_points_per_period} a period")
    w = 2 * np.pi * f
    h = np.diff(ts)
    c = -1j * w * h  # phase step across each segment
    # On a segment, v = va (1 - u) + vb u, u in [0, 1]; weights of va and vb:
    #   wa = int_0^1 (1 - u) exp(c u) du,  wb = int_0^1 u exp(c u) du
    small = np.abs(c) < 1e-3
    cs = np.where(small, 1.0, c)
    e = np.exp(cs)
    wb = np.where(small, 0.5 + c / 3 + c * c / 8, (e * (cs - 1) + 1) / cs**2)
    wa = np.where(small, 0.5 + c / 6 + c * c / 24, (e - 1) / cs - wb)
    integral = np.sum(h * np.exp(-1j * w * ts[:-1]) * (vs[:-1] * wa + vs[1:] * wb))
    return complex(2 * integral / (t1 - t0))


def tones_lsq(t, v, freqs, t0, t1, drift=0, max_cond=100.0, min_points_per_period=8):
    """Complex peak amplitudes of v(t) at the known frequencies `freqs` over [t0, t1], by one
    least-squares fit; for windows shorter than the tones' common period.

    Model, t absolute (phases referred to t = 0, as tone() gives them):

        v(t) = c + sum_{k=1..drift} d_k P_k(u) + sum_i |V_i| cos(2 pi f_i t + arg V_i)

    with u = (2 t - t0 - t1) / (t1 - t0) in [-1, 1] and P_k the Legendre polynomials (a slow
    drift of the record's mean, degree `drift`, 0 for none); the constant c is always fitted.
    The fit is a weighted least squares on the record's points in the window, each point
    weighted by its share of the window (from halfway to its neighbours, the first and last to
    the window's edges), so uneven ngspice steps count by the time they span; no point is
    interpolated. Every line that the record really holds must be listed (or lie where the fit's
    leakage is negligible): a line left out leaks into the others, as it would into a DFT bin.
    The window need not hold whole periods of anything.

    Returns a complex array, one V_i a frequency, in the order of `freqs`. Raises MeasureError
    on a bad record, a window outside it, too few points (fewer than `min_points_per_period` a
    period of the highest frequency, or fewer than twice the unknowns), a frequency that is not
    positive or is listed twice, and a frequency set that the window cannot separate: the
    condition number of the weighted design matrix, columns scaled to unit norm, above
    `max_cond`.
    """
    t, v = _record(t, v, "tones_lsq")
    f = np.asarray(freqs, dtype=float).ravel()
    listed = ", ".join(f"{x:.6g}" for x in f)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasureError(f"tones_lsq: frequencies [{listed}] must be finite and positive, at least one")
    if np.unique(f).size != f.size:
        raise MeasureError(f"tones_lsq: a frequency listed twice in [{listed}] Hz")
    if drift not in range(0, 4):
        raise MeasureError(f"tones_lsq: drift degree {drift!r} must be 0 to 3")
    _check_window(t, t0, t1, "tones_lsq")
    inside = (t >= t0) & (t <= t1)
    ts, vs = t[inside], v[inside]
    unknowns = 1 + drift + 2 * f.size
    if ts.size - 1 < min_points_per_period * (t1 - t0) * f.max() or ts.size < 2 * unknowns:
        raise MeasureError(f"tones_lsq: {ts.size} points over {t1 - t0:.6g} s for {unknowns} unknowns "
                           f"up to {f.max():.6g} Hz, need {min_points_per_period} a period")
    edges = np.concatenate(([t0], (ts[1:] + ts[:-1]) / 2, [t1]))
    w = np.diff(edges)  # each point's share of the window
    u = (2 * ts - t0 - t1) / (t1 - t0)
    phase = 2 * np.pi * np.outer(ts, f)
    cols = [np.ones_like(ts)] + [np.polynomial.legendre.Legendre.basis(k)(u) for k in range(1, drift + 1)]
    a = np.column_stack(cols + [np.cos(phase), -np.sin(phase)])
    sw = np.sqrt(w)[:, None]
    aw = a * sw
    norm = np.linalg.norm(aw, axis=0)
    if np.any(norm == 0):
        raise MeasureError("tones_lsq: a column of the fit is zero over the window")
    aw = aw / norm
    cond = np.linalg.cond(aw)
    if not cond <= max_cond:
        raise MeasureError(f"tones_lsq: the frequencies [{listed}] Hz are not separable over "
                           f"[{t0:.6g}, {t1:.6g}] s (condition number {cond:.3g} > {max_cond:.3g})")
    x, *_ = np.linalg.lstsq(aw, vs * sw[:, 0], rcond=None)
    x = x / norm
    n0 = 1 + drift
    return x[n0:n0 + f.size] + 1j * x[n0 + f.size:]


def conversion_gain_db(t, v_if, emf_peak, f_if, t0, t1, whole=(F_RF, F_LO)):
    """Conversion gain 20 log10(|IF tone| / emf_peak), dB.

    emf_peak is the peak RF source EMF. The window must also hold whole
    periods of every frequency in `whole` (RF and LO by default).
    """
    for f in whole:
        _whole_periods(f, t0, t1, "conversion gain")
    if not (emf_peak > 0 and math.isfinite(emf_peak)):
        raise MeasureError(f"conversion gain: emf_peak {emf_peak!r} must be positive")
    amp = abs(tone(t, v_if, f_if, t0, t1))
    if amp == 0:
        raise MeasureError("conversion gain: no IF tone at all")
    return 20 * math.log10(amp / emf_peak)


def period_amplitudes(t, v, f, t_start, t_stop):
    """|tone at f| in each whole period of f from t_start, none past t_stop.

    Returns (t_mid, amp): the middle of each period and its peak amplitude.
    """
    t, v = _record(t, v, "period amplitudes")
    n = math.floor((t_stop - t_start) * f + WHOLE_TOL)
    if n < 1:
        raise MeasureError(f"period amplitudes: [{t_start:.6g}, {t_stop:.6g}] s holds no "
                           f"whole period of {f:.6g} Hz")
    starts = t_start + np.arange(n) / f
    amp = np.array([abs(_tone(t, v, f, a, a + 1 / f)) for a in starts])
    return starts + 0.5 / f, amp


def wake_time(t, v_if, emf_peak, f_if, t_edge, t_end, run_after=2e-6, final_window=0.5e-6,
              final_spread_db=0.2, min_gain_db=3.0, sleep_below_db=20.0, band_db=1.0):
    """Wake-up time after the power-down (PD) edge, s.

    PD is high from the start, falls at t_edge; the run must last at least
    `run_after` after the edge. Per-IF-period amplitudes are taken in whole
    periods from the edge (awake) and in whole periods ending at the edge
    (asleep, at least one). Final amplitude: mean of the awake periods in the
    last `final_window` before t_end; their spread (max - min, dB) must be
    under `final_spread_db`. The final gain (final / emf_peak) must be at least
    `min_gain_db` and the largest sleeping amplitude `sleep_below_db` below
    the final. Result: the end of the last awake period whose amplitude is
    outside +/- `band_db` of final, from the edge; 0 if none is.
    """
    t, v = _record(t, v_if, "wake")
    if t_end - t_edge < run_after * (1 - 1e-9):
        raise MeasureError(f"wake: run lasts {t_end - t_edge:.6g} s after the PD edge, "
                           f"need {run_after:.6g} s")
    if t_end > t[-1] + WHOLE_TOL / f_if:
        raise MeasureError(f"wake: record ends at {t[-1]:.6g} s, before t_end {t_end:.6g} s")
    if not (emf_peak > 0 and math.isfinite(emf_peak)):
        raise MeasureError(f"wake: emf_peak {emf_peak!r} must be positive")
    n_sleep = math.floor((t_edge - t[0]) * f_if + WHOLE_TOL)
    if n_sleep < 1:
        raise MeasureError("wake: no whole IF period before the PD edge to measure the sleeping amplitude")
    _, a_sleep = period_amplitudes(t, v, f_if, t_edge - n_sleep / f_if, t_edge)
    t_mid, a = period_amplitudes(t, v, f_if, t_edge, t_end)
    last = t_mid - 0.5 / f_if >= t_end - final_window - WHOLE_TOL / f_if
    if not last.any():
        raise MeasureError(f"wake: no whole IF period in the final {final_window:.3g} s")
    if np.any(a[last] <= 0):
        raise MeasureError("wake: zero IF amplitude in the final window")
    spread = 20 * math.log10(a[last].max() / a[last].min())
    if spread >= final_spread_db:
        raise MeasureError(f"wake: final amplitude spreads {spread:.3f} dB over the last "
                           f"{final_window:.3g} s (limit {final_spread_db} dB): still settling")
    final = a[last].mean()
    gain = 20 * math.log10(final / emf_peak)
    if gain < min_gain_db:
        raise MeasureError(f"wake: final gain {gain:.2f} dB is under {min_gain_db} dB")
    sleep = 20 * math.log10(max(a_sleep.max(), 1e-300) / final)
    if sleep > -sleep_below_db:
        raise MeasureError(f"wake: sleeping amplitude is only {-sleep:.2f} dB below final "
                           f"(need {sleep_below_db} dB)")
    dev = np.abs(20 * np.log10(np.maximum(a, 1e-300) / final))
    outside = np.nonzero(dev > band_db)[0]
    return 0.0 if outside.size == 0 else float((outside[-1] + 1) / f_if)


def crossing_time(t, x, level):
    """First time x rises to `level` (linear interpolation); raise if it never does."""
    t, x = _record(t, x, "crossing")
    above = np.nonzero(x >= level)[0]
    if above.size == 0:
        raise MeasureError(f"crossing: never reaches {level:.6g}")
    i = above[0]
    if i == 0:
        raise MeasureError(f"crossing: already at {level:.6g} at the start of the record")
    return float(t[i - 1] + (level - x[i - 1]) / (x[i] - x[i - 1]) * (t[i] - t[i - 1]))


def _settle_time(t, x, band, final_window, what):
    """Time after which x stays within band * |final| of final (mean of the last final_window)."""
    final = _mean(t, x, t[-1] - final_window, t[-1], what)
    if final == 0:
        raise MeasureError(f"{what}: final value is 0, a relative band is undefined")
    tol = band * abs(final)
    dev = x - final
    if np.any(np.abs(dev[t >= t[-1] - final_window]) > tol):
        raise MeasureError(f"{what}: not within {band:.0%} of its final {final:.6g} over the "
                           f"last {final_window:.3g} s: not settled")
    out = np.nonzero(np.abs(dev) > tol)[0]
    if out.size == 0:
        return float(t[0])
    i = out[-1]  # last sample outside; the next one is inside
    edge = math.copysign(tol, dev[i])
    return float(t[i] + (edge - dev[i]) / (dev[i + 1] - dev[i]) * (t[i + 1] - t[i]))


def startup_time(t, idd, vcm, vdd, vdd_final, band=0.02, final_window=0.5e-6):
    """Start-up time, s: from VDD first reaching 90 % of vdd_final until both the
    supply current idd and the IF common mode vcm stay within `band` of their
    final values (time-weighted means of the last `final_window`, in which
    both must stay inside the band). 0 if both are inside already at 90 %.
    """
    t, vdd = _record(t, vdd, "startup vdd")
    t90 = crossing_time(t, vdd, 0.9 * vdd_final)
    if t[-1] - t90 < final_window:
        raise MeasureError(f"startup: record ends {t[-1] - t90:.6g} s after VDD reaches 90 %, "
                           f"need {final_window:.3g} s")
    _, idd = _record(t, idd, "startup idd")
    _, vcm = _record(t, vcm, "startup vcm")
    t_in = max(_settle_time(t, idd, band, final_window, "startup idd"),
               _settle_time(t, vcm, band, final_window, "startup vcm"))
    return max(0.0, t_in - t90)


def window_mean(t, x, t0, period, t_end):
    """Time-weighted mean of x over the most whole periods from t0 not past t_end."""
    t, x = _record(t, x, "window mean")
    if not period > 0:
        raise MeasureError(f"window mean: period {period!r} must be positive")
    n = math.floor((t_end - t0) / period + WHOLE_TOL)
    if n < 1:
        raise MeasureError(f"window mean: [{t0:.6g}, {t_end:.6g}] s holds no whole period of {period:.6g} s")
    return _mean(t, x, t0, t0 + n * period, "window mean")


# ---------------------------------------------------------------- noise figure


def _positive(what, *values):
    for v in values:
        if not (np.all(np.isfinite(v)) and np.all(np.asarray(v) > 0)):
            raise MeasureError(f"{what}: inputs must be finite and positive, got {v!r}")


def db10(x):
    """10 log10(x) of a power ratio."""
    _positive("db10", x)
    return 10 * np.log10(x)


def f_held(inoise_v2_per_hz, r_source=100.0, t0=T_REF):
    """Noise factor with held switches: input-referred noise density (V^2/Hz,
    referred to the source EMF) over the source resistance's 4 k T0 R."""
    s = np.asarray(inoise_v2_per_hz, dtype=float)
    _positive("f_held", s, r_source, t0)
    f = s / (4 * K_B * t0 * r_source)
    if np.any(f < 1 - 1e-6):
        raise MeasureError(f"f_held: F = {np.min(f):.6g} < 1: input noise below the source's own "
                           "(not V^2/Hz at the source EMF, or wrong source resistance)")
    if np.any(f > 1e6):
        raise MeasureError(f"f_held: F = {np.max(f):.6g}: input noise looks like V/sqrt(Hz) "
                           "(set sqrnoise in the deck)")
    return f if f.ndim else float(f)


def a_eff(a_held, zout_if, zout_rf):
    """Effective held gain: |A_held(RF)| * |Zout(IF)| / |Zout(RF)| (complex inputs allowed)."""
    a, zi, zr = abs(a_held), abs(zout_if), abs(zout_rf)
    _positive("a_eff", a, zi, zr)
    return a * zi / zr


def nf_dsb(f_held, a_eff, gc):
    """DSB noise factor (linear) from the held-switch estimate:

        F_DSB = F_held * (A_eff / Gc)^2 / 2      (= F_held * pi^2 / 8 for ideal switching)

    Gc is the linear conversion gain. A_eff must exceed Gc (ideal ratio pi/2):
    a smaller held gain means the switches were not held and the estimate would
    read low.
    """
    _positive("nf_dsb", f_held, a_eff, gc)
    if a_eff <= gc:
        raise MeasureError(f"nf_dsb: held gain {a_eff:.6g} does not exceed conversion gain {gc:.6g} "
                           "(ideal ratio pi/2): switches not held")
    return f_held * (a_eff / gc) ** 2 / 2


# ---------------------------------------------------------------- two-tone


def available_power_dbm(emf_peak, r_source=100.0):
    """Available power of a source of peak EMF emf_peak and resistance r_source, dBm:
    (emf_peak / sqrt 2)^2 / (4 R) in mW."""
    _positive("available power", emf_peak, r_source)
    return 10 * math.log10((emf_peak / math.sqrt(2)) ** 2 / (4 * r_source) / 1e-3)


def iip3_dbm(p_in_dbm, p_fund_dbm, p_im3_dbm):
    """Input IP3, dBm: Pin + (Pfund - Pim3) / 2. Pfund and Pim3 enter only as a
    difference, so any common reference (e.g. dB of peak volts) will do."""
    if not all(math.isfinite(p) for p in (p_in_dbm, p_fund_dbm, p_im3_dbm)):
        raise MeasureError("iip3: non-finite input")
    if p_im3_dbm >= p_fund_dbm:
        raise MeasureError(f"iip3: IM3 ({p_im3_dbm:.2f}) not below the fundamental "
                           f"({p_fund_dbm:.2f}): not in the weak-signal range")
    return p_in_dbm + (p_fund_dbm - p_im3_dbm) / 2


def iip3_from_two_levels(p_in_dbm, p_fund_dbm, p_im3_dbm, tol_fund=0.1, tol_im3=0.3):
    """IIP3 from two input levels, checking the slopes (dB/dB) are 1 (fundamental)
    and 3 (IM3) within the tolerances. Each argument is a pair (low, high).

    Returns {'iip3_dbm': at the lower level, 'iip3_each_dbm': (low, high),
    'slope_fund': ..., 'slope_im3': ...}.
    """
    (p1, p2), (f1, f2), (m1, m2) = p_in_dbm, p_fund_dbm, p_im3_dbm
    if not p2 - p1 > 0:
        raise MeasureError(f"iip3: input levels {p1}, {p2} must rise")
    slope_fund, slope_im3 = (f2 - f1) / (p2 - p1), (m2 - m1) / (p2 - p1)
    if abs(slope_fund - 1) > tol_fund or abs(slope_im3 - 3) > tol_im3:
        raise MeasureError(f"iip3: slopes {slope_fund:.3f} (fund) and {slope_im3:.3f} (IM3) "
                           "are not 1 and 3: out of the weak-signal range")
    each = (iip3_dbm(p1, f1, m1), iip3_dbm(p2, f2, m2))
    return {"iip3_dbm": each[0], "iip3_each_dbm": each,
            "slope_fund": slope_fund, "slope_im3": slope_im3}


def two_tone_iip3(records, p_in_dbm, f_if=(95e6, 105e6), t0=100e-9, t1=300e-9, tol_im3=0.3, lsq=False,
                  extra=()):
    """Two-tone IIP3 of a down-converter from IF records at two input levels, dBm.

    records: ((t, v) at the lower level, (t, v) at the higher), v the differential IF voltage;
    p_in_dbm: (low, high), the available power of one tone. f_if = (f1, f2) are the IF images of
    the two tones (f1 < f2); the third-order products lie at 2 f1 - f2 (beside f1) and 2 f2 - f1
    (beside f2). Each side pairs its IM3 with its own fundamental; each tone comes from one DFT
    over [t0, t1], which must hold whole periods of every tone. The IM3 must rise 3 +/- tol_im3
    dB per dB and the fundamentals 1 +/- 0.1 on both sides, or the record is not in the
    weak-signal range and this raises.

    With lsq=True the lines come from one least-squares fit (tones_lsq) over [t0, t1] of the two
    tones, both third-order and both fifth-order products (3 f1 - 2 f2, 3 f2 - 2 f1) and the
    record's mean, so the window need not hold whole periods; `extra` lists further lines that the
    record holds (an LO feedthrough, the RF tones), fitted so that they do not leak into the
    others and then dropped. The input levels may be in any dB
    unit (dBm of available power, dBV of EMF): the IIP3 comes out in the same unit.

    Returns {'iip3_dbm': the worst of both sides at both levels, 'side': 'low' or 'high' (the
    worse IM3 side), 'lower': ..., 'upper': ... (each side's iip3_from_two_levels result)}.
    """
    if len(records) != 2 or len(p_in_dbm) != 2:
        raise MeasureError("two-tone: need records and input powers at exactly two levels")
    f1, f2 = f_if
    if not 0 < f1 < f2:
        raise MeasureError(f"two-tone: IF tones {f1!r}, {f2!r} must be positive and rising")
    freqs = {"f1": f1, "f2": f2, "im_low": 2 * f1 - f2, "im_high": 2 * f2 - f1}
    if freqs["im_low"] <= 0:
        raise MeasureError("two-tone: the lower third-order product falls at or below DC")
    level = []
    for t, v in records:
        t, v = _record(t, v, "two-tone")
        if lsq:
            fifth = [3 * f1 - 2 * f2, 3 * f2 - 2 * f1]
            if fifth[0] <= 0:
                raise MeasureError("two-tone: the lower fifth-order product falls at or below DC")
            amp = tones_lsq(t, v, list(freqs.values()) + fifth + list(extra), t0, t1)
            line = dict(zip(freqs, amp))
        else:
            line = {k: _tone(t, v, f, t0, t1) for k, f in freqs.items()}
        level.append({k: 20 * math.log10(max(abs(a), 1e-300)) for k, a in line.items()})
    sides = {}
    for side, fund, im3 in (("lower", "f1", "im_low"), ("upper", "f2", "im_high")):
        sides[side] = iip3_from_two_levels(p_in_dbm, (level[0][fund], level[1][fund]),
                                           (level[0][im3], level[1][im3]), tol_im3=tol_im3)
    worst = min(sides, key=lambda s: min(sides[s]["iip3_each_dbm"]))
    return {"iip3_dbm": min(sides[worst]["iip3_each_dbm"]), "side": worst, **sides}


# ---------------------------------------------------------------- duty cycling
# Power-down edges, precharge pulses, settling against a given final, sleep current (duty bench).


def level_crossings(t, x, level):
    """Times at which x crosses `level`, by linear interpolation: (rising, falling) arrays.

    A sample equal to the level counts as above it: a rising crossing lies where x goes from
    below to at-or-above, a falling one where it goes from at-or-above to below.
    """
    t, x = _record(t, x, "crossings")
    above = x >= level
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (level - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])
    up = above[i + 1]
    return tc[up], tc[~up]


def match_edges(found, planned, tol, what="edges"):
    """The found crossing times, one for each planned time and within tol of it, in planned order.

    Raises when a planned edge has no crossing within tol (a missing or late edge), or when the
    counts differ (an extra edge, a glitch).
    """
    found = np.sort(np.asarray(found, dtype=float))
    planned = np.asarray(planned, dtype=float)
    if not (tol > 0 and np.all(np.isfinite(found)) and np.all(np.isfinite(planned))):
        raise MeasureError(f"{what}: tolerance must be positive and times finite")
    out = []
    for p in planned:
        near = found[np.abs(found - p) <= tol]
        if near.size != 1:
            raise MeasureError(f"{what}: {near.size} crossings within {tol:.3g} s of the planned "
                               f"{p:.6g} s (found {found.size} in all, planned {planned.size})")
        out.append(near[0])
    if found.size != planned.size:
        raise MeasureError(f"{what}: {found.size} crossings, planned {planned.size}")
    return np.array(out)


def pulses(t, x, level):
    """High pulses of x at `level`: (starts, ends), start = rising crossing, end = falling.

    x must start and end below the level (every pulse whole inside the record).
    """
    t, x = _record(t, x, "pulses")
    if x[0] >= level or x[-1] >= level:
        raise MeasureError(f"pulses: record starts or ends at or above {level:.6g}: a pulse is cut")
    rise, fall = level_crossings(t, x, level)
    if rise.size != fall.size or np.any(fall < rise):  # alternation follows from the above
        raise MeasureError("pulses: rising and falling crossings do not pair up")
    return rise, fall


def pulses_after(starts, ends, edges, within, what="pulses"):
    """For each edge time, the one pulse starting in [edge, edge + within]: (starts, ends) in
    edge order. Raises when an edge has none or several, or when a pulse follows no edge."""
    starts, ends, edges = (np.asarray(a, dtype=float) for a in (starts, ends, edges))
    if starts.shape != ends.shape or not within > 0:
        raise MeasureError(f"{what}: {starts.size} starts and {ends.size} ends, window {within!r}")
    pick = []
    for e in edges:
        k = np.nonzero((starts >= e) & (starts <= e + within))[0]
        if k.size != 1:
            raise MeasureError(f"{what}: {k.size} pulses start within {within:.3g} s after the edge at {e:.6g} s")
        pick.append(k[0])
    if len(set(pick)) != starts.size:
        stray = sorted(set(range(starts.size)) - set(pick))
        raise MeasureError(f"{what}: {len(stray)} pulse(s) follow no edge, first at {starts[stray[0]]:.6g} s")
    return starts[pick], ends[pick]


def settled_final(t, x, t0, t1, band, what="final"):
    """Time-weighted mean of x over [t0, t1], which must stay within band * |mean| of it there."""
    t, x = _record(t, x, what)
    final = _mean(t, x, t0, t1, what)
    if final == 0:
        raise MeasureError(f"{what}: final value is 0, a relative band is undefined")
    _, xs = _slice(t, x, t0, t1, what)
    worst = np.max(np.abs(xs - final))
    if worst > band * abs(final):
        raise MeasureError(f"{what}: moves {worst:.4g} from its mean {final:.6g} over "
                           f"[{t0:.6g}, {t1:.6g}] s, more than {band:.0%}: not settled")
    return final


def settle_after(t, x, final, band, t_edge, t_end, what="settle"):
    """Time from t_edge after which x stays within band * |final| of `final` up to t_end, s.

    0 if x is inside the band all through [t_edge, t_end]. Raises when x is outside the band at
    t_end: it has not settled within the window.
    """
    t, x = _record(t, x, what)
    if not (math.isfinite(final) and final != 0 and band > 0):
        raise MeasureError(f"{what}: final {final!r} and band {band!r} must be finite and non-zero")
    ts, xs = _slice(t, x, t_edge, t_end, what)
    tol = band * abs(final)
    dev = xs - final
    if abs(dev[-1]) > tol:
        raise MeasureError(f"{what}: {xs[-1]:.6g} at {t_end:.6g} s, outside {band:.0%} of its final "
                           f"{final:.6g}: not settled")
    out = np.nonzero(np.abs(dev) > tol)[0]
    if out.size == 0:
        return 0.0
    i = out[-1]  # last point outside; the next one is inside
    edge = math.copysign(tol, dev[i])
    return float(ts[i] + (edge - dev[i]) / (dev[i + 1] - dev[i]) * (ts[i + 1] - ts[i]) - t_edge)


def sleep_mean(t, x, t_rise, t_fall, after=500e-9, guard=0.0):
    """Mean of x over a sleep, by one rule for every sleep length: from min(after, half the
    sleep) after the PD rise at t_rise until `guard` before the PD fall at t_fall."""
    start, stop = t_rise + min(after, (t_fall - t_rise) / 2), t_fall - guard
    if not (t_fall > t_rise and guard >= 0 and stop > start):
        raise MeasureError(f"sleep mean: no window from rise {t_rise!r} to fall {t_fall!r} less {guard!r}")
    t, x = _record(t, x, "sleep mean")
    return _mean(t, x, start, stop, "sleep mean")


def time_to_reach(t, x, t0, level):
    """Time from t0 until x first reaches `level` from below, s; 0 if it is there at t0."""
    t, x = _record(t, x, "time to reach")
    ts, xs = _slice(t, x, t0, t[-1], "time to reach")
    if xs[0] >= level:
        return 0.0
    return crossing_time(ts, xs, level) - t0


def pick_worst(figures, worst="max"):
    """(name, value) of the largest (worst="max") or smallest ("min") of {name: value}."""
    if worst not in ("max", "min"):
        raise MeasureError(f"pick worst: worst must be 'max' or 'min', not {worst!r}")
    if not figures:
        raise MeasureError("pick worst: no figures")
    for name, v in figures.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v)):
            raise MeasureError(f"pick worst: {name} = {v!r} is not a finite number")
    name = (max if worst == "max" else min)(figures, key=figures.get)
    return name, figures[name]
