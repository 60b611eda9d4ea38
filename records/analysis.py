"""Arithmetic of the records (records/report.py): the 1 dB compression point, the third-order
intercept from lines of slope 1 and 3, and the statistics of the mismatch record.

Every function returns a number it could decide or raises RecordError: too few points, a NaN, a
curve that never compresses or lines that never cross are never turned into a figure.
"""

import math

import numpy as np


class RecordError(Exception):
    """A record's figure could not be made; the report lists it as failed."""


def _finite(what, *arrays):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=float)
        if a.ndim != 1 or not np.all(np.isfinite(a)):
            raise RecordError(f"{what}: values must be a finite list, got {a!r}")
        out.append(a)
    if len({a.size for a in out}) != 1:
        raise RecordError(f"{what}: lists of different lengths {[a.size for a in out]}")
    return out


def emf_peak(p_dbm, r_source=100.0):
    """Peak EMF, V, of a source of resistance r_source whose available power is p_dbm:
    P = (E / sqrt 2)^2 / (4 R), so E = sqrt(8 R P)."""
    if not (math.isfinite(p_dbm) and r_source > 0):
        raise RecordError(f"emf: {p_dbm!r} dBm from {r_source!r} ohm")
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))


def compression_point(p_in_dbm, gain_db, drop_db=1.0):
    """Input level (dBm) at which the gain has fallen drop_db below the small-signal gain.

    The small-signal gain is the gain at the lowest input level, so the caller gives levels from
    well below compression (the p1db record starts 20 dB below the expected point). Points are taken in rising input order; the result is the first fall through
    (small-signal gain - drop_db), by straight-line interpolation of gain (dB) against input
    (dBm) between the two points around it. Raises when the gain never falls that far (the sweep
    does not reach compression) or when there are fewer than three points or repeated levels.

    Returns {'p1db_in_dbm', 'gain_ref_db', 'gain_at_db' (= gain_ref_db - drop_db)}.
    """
    p, g = _finite("compression", p_in_dbm, gain_db)
    if p.size < 3:
        raise RecordError(f"compression: {p.size} points, need at least 3")
    order = np.argsort(p)
    p, g = p[order], g[order]
    if np.any(np.diff(p) <= 0):
        raise RecordError("compression: an input level is repeated")
    if not drop_db > 0:
        raise RecordError(f"compression: drop {drop_db!r} dB must be positive")
    ref = g[0]
    target = ref - drop_db
    below = np.nonzero(g <= target)[0]
    if below.size == 0:
        raise RecordError(f"compression: the gain never falls {drop_db} dB below {ref:.3f} dB "
                          f"(least {g.min():.3f} dB at up to {p[-1]:.2f} dBm): sweep too short")
    i = below[0]
    if i == 0:
        raise RecordError("compression: already compressed at the lowest level")
    x = p[i - 1] + (target - g[i - 1]) / (g[i] - g[i - 1]) * (p[i] - p[i - 1])
    return {"p1db_in_dbm": float(x), "gain_ref_db": float(ref), "gain_at_db": float(target)}


def fit_line(x, y):
    """Least-squares straight line y = slope x + offset: (slope, offset). Needs two x values."""
    x, y = _finite("line", x, y)
    if x.size < 2 or np.ptp(x) == 0:
        raise RecordError("line: need at least two different input levels")
    slope, offset = np.polyfit(x, y, 1)
    return float(slope), float(offset)


def intercept(p_in_dbm, fund_db, im3_db, slopes=(1.0, 3.0)):
    """Third-order intercept of the fundamental and IM3 lines against input level (dBm).

    With slopes = (1, 3) (the default) the lines are held to those slopes and only their offsets
    are fitted (least squares, each the mean of y - slope x); with slopes = None both lines are
    fitted free. Output values (fund_db, im3_db) may be in any common dB unit. The IM3 must lie
    below the fundamental and the lines must meet above the levels (an intercept below the
    fitted levels means the points are not in the weak-signal range).

    Returns {'iip3_dbm': input level where the lines meet, 'oip3_db': output there (unit of the
    inputs), 'slope_fund', 'slope_im3': the free least-squares slopes (whatever was held),
    'offset_fund', 'offset_im3': the offsets of the lines used}.
    """
    p, f, m = _finite("intercept", p_in_dbm, fund_db, im3_db)
    if p.size < 2 or np.ptp(p) == 0:
        raise RecordError("intercept: need at least two different input levels")
    if np.any(m >= f):
        raise RecordError("intercept: IM3 not below the fundamental at every level")
    free_f, free_m = fit_line(p, f), fit_line(p, m)
    if slopes is None:
        (sf, bf), (sm, bm) = free_f, free_m
    else:
        sf, sm = (float(s) for s in slopes)
        bf, bm = float(np.mean(f - sf * p)), float(np.mean(m - sm * p))
    if not sm > sf:
        raise RecordError(f"intercept: IM3 slope {sm:.3f} not above the fundamental's {sf:.3f}: no crossing")
    x = (bf - bm) / (sm - sf)
    if x <= p.max():
        raise RecordError(f"intercept: the lines meet at {x:.2f} dBm, inside the fitted levels")
    return {"iip3_dbm": float(x), "oip3_db": float(sf * x + bf), "slope_fund": free_f[0],
            "slope_im3": free_m[0], "offset_fund": float(bf), "offset_im3": float(bm)}


def statistics(values):
    """Mean, sigma (sample, n - 1), min, max and mean - 3 sigma of a list of at least two finite
    numbers; the result does not depend on their order."""
    (v,) = _finite("statistics", values)
    if v.size < 2:
        raise RecordError(f"statistics: {v.size} value(s), need at least 2")
    v = np.sort(v)  # a fixed order, so that the sums do not depend on the order given
    mean = float(np.mean(v))
    sigma = float(np.std(v, ddof=1))
    return {"n": int(v.size), "mean": mean, "sigma": sigma, "min": float(v[0]), "max": float(v[-1]),
            "mean_minus_3sigma": mean - 3 * sigma}


def model_lines(p_in_dbm, gain_db, iip3_dbm, r_source=100.0):
    """The model's fundamental and IM3 output (dB of peak volts at the IF) at the given input
    levels (available dBm a tone), from its conversion gain (dB, IF peak over source peak EMF)
    and IIP3 (dBm): slope 1 through 20 log10(EMF) + gain, slope 3 meeting it at the IIP3."""
    (p,) = _finite("model lines", p_in_dbm)
    if not (math.isfinite(gain_db) and math.isfinite(iip3_dbm)):
        raise RecordError("model lines: gain and IIP3 must be finite")
    to_dbv = 20 * math.log10(emf_peak(0.0, r_source))  # 20 log10 EMF at 0 dBm; EMF in dB goes 1:1 with dBm
    fund = p + to_dbv + gain_db
    im3 = 3 * (p - iip3_dbm) + iip3_dbm + to_dbv + gain_db
    return fund, im3
