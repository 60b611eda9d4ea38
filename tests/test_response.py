"""Known-answer tests of hoplin.response (bandpass, rejection, loop margin, noise referral)."""

import math

import numpy as np
import pytest

from hoplin import response as r
from hoplin.measure import K_B, MeasureError

F = np.logspace(np.log10(10e6), np.log10(3e9), 401)


def bp(f, f0=100e6, q=3.0, k=1.0):
    """Second-order bandpass, peak gain k at f0."""
    s = 1j * f / f0
    return k * (s / q) / (s * s + s / q + 1)


def test_bandpass_known_answer():
    got = r.bandpass(F, bp(F))
    assert got["f0"] == pytest.approx(100e6, rel=2e-3)
    assert got["q"] == pytest.approx(3.0, rel=5e-3)
    assert got["gain_db"] == pytest.approx(0.0, abs=0.01)
    # -3 dB points of an ideal bandpass: f0 (sqrt(1 + 1/(4Q^2)) -/+ 1/(2Q))
    root = math.sqrt(1 + 1 / 36)
    assert got["f_low"] == pytest.approx(100e6 * (root - 1 / 6), rel=3e-3)
    assert got["f_high"] == pytest.approx(100e6 * (root + 1 / 6), rel=3e-3)


def test_bandpass_tells_q_f0_and_gain_apart():
    got = r.bandpass(F, bp(F, f0=113e6, q=1.5, k=0.5))
    assert got["f0"] == pytest.approx(113e6, rel=2e-3)
    assert got["q"] == pytest.approx(1.5, rel=5e-3)
    assert got["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_bandpass_magnitude_alone_serves():
    assert r.bandpass(F, np.abs(bp(F)))["q"] == pytest.approx(3.0, rel=5e-3)


def test_rejection_known_answer():
    h = bp(F)
    # |H| = 1 / sqrt(1 + Q^2 (f/f0 - f0/f)^2): 13.27 dB at 50 and 200 MHz, 34.6 dB at 1.8 GHz
    for f_at, want in ((50e6, 13.27), (200e6, 13.27), (1.8e9, 34.62)):
        assert r.rejection_db(F, h, f_at, 0.0) == pytest.approx(want, abs=0.05)
    # referred to the midband gain: a 6 dB lower reference reads 6 dB less rejection
    assert r.rejection_db(F, h, 50e6, -6.0) == pytest.approx(13.27 - 6, abs=0.05)
    assert r.gain_at_db(F, h, 100e6) == pytest.approx(0.0, abs=0.01)


def test_bandpass_refuses_bad_sweeps():
    with pytest.raises(MeasureError, match="end"):
        r.bandpass(F[F < 90e6], bp(F[F < 90e6]))  # still rising at the top
    with pytest.raises(MeasureError, match="once"):
        narrow = F[(F > 95e6) & (F < 105e6)]
        r.bandpass(narrow, bp(narrow))  # never 3 dB down inside the sweep
    with pytest.raises(MeasureError, match="NaN"):
        h = bp(F)
        h[10] = np.nan
        r.bandpass(F, h)
    with pytest.raises(MeasureError, match="rising"):
        r.bandpass(F[::-1], bp(F)[::-1])
    with pytest.raises(MeasureError, match="length"):
        r.bandpass(F, bp(F)[:-1])
    with pytest.raises(MeasureError, match="outside"):
        r.rejection_db(F, bp(F), 5e9, 0.0)


def two_pole_loop(f, a0=100.0, p1=1e6, p2=20e6):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_phase_margin_known_answer():
    f = np.logspace(3, 10, 701)
    got = r.phase_margin(f, two_pole_loop(f))
    # |T| = 1 where a0^2 = (1 + x1^2)(1 + x2^2); solve, then PM = 180 - atan x1 - atan x2
    lo, hi = 1e6, 1e9  # bisection on |T| = 1
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if 100 / math.sqrt((1 + (mid / 1e6) ** 2) * (1 + (mid / 20e6) ** 2)) > 1:
            lo = mid
        else:
            hi = mid
    fu = lo
    pm = 180 - math.degrees(math.atan(fu / 1e6) + math.atan(fu / 20e6))
    assert got["f_unity"] == pytest.approx(fu, rel=5e-3)
    assert got["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert got["dc_gain_db"] == pytest.approx(40, abs=0.01)
    # a second pole four times lower: a visibly smaller margin (the worse loop reads worse)
    worse = r.phase_margin(f, two_pole_loop(f, p2=5e6))["pm_deg"]
    assert worse < got["pm_deg"] - 10


def test_phase_margin_past_180_is_negative():
    f = np.logspace(3, 10, 701)
    t = 1e4 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 2e5) * (1 + 1j * f / 3e5))
    assert r.phase_margin(f, t)["pm_deg"] < 0


def test_phase_margin_wraps_a_phase_carried_past_180():
    # |T| falls as 1/f through 1 at 10 MHz while the phase climbs from -90 to +200 degrees around
    # 3 MHz (as lightly damped zeros before the crossing can carry it): the margin reads
    # 180 + 200 - 360 = 20 degrees, not 380
    f = np.logspace(4, 9, 1001)
    phase = -90 + 290 / (1 + (3e6 / f) ** 4)
    t = (1e7 / f) * np.exp(1j * np.radians(phase))
    got = r.phase_margin(f, t)
    want = 180 + (-90 + 290 / (1 + 0.3 ** 4)) - 360
    assert got["f_unity"] == pytest.approx(1e7, rel=1e-3)
    assert got["pm_deg"] == pytest.approx(want, abs=0.2)


def test_phase_margin_refuses():
    f = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError, match="not above 1"):
        r.phase_margin(f, 0.5 * two_pole_loop(f) / 100)
    with pytest.raises(MeasureError, match="positive feedback"):
        r.phase_margin(f, -two_pole_loop(f))
    with pytest.raises(MeasureError, match="once"):
        r.phase_margin(f[:100], two_pole_loop(f[:100]))  # never falls to 1 inside the sweep
    with pytest.raises(MeasureError, match="complex"):
        r.phase_margin(f, np.abs(two_pole_loop(f)))


def test_input_noise_known_answer():
    # 10 nV/sqrt(Hz) at the output behind a gain of 0.5 is 20 nV/sqrt(Hz) at the input
    assert r.input_noise(1e-16, 0.5) == pytest.approx(20e-9, rel=1e-9)
    assert r.input_noise(1e-16, 0.5j) == pytest.approx(20e-9, rel=1e-9)
    for bad in ((1e-8, 1.0), (float("nan"), 1.0), (-1e-16, 1.0), (1e-16, 0.0)):
        with pytest.raises(MeasureError):
            r.input_noise(*bad)


def test_chain_nf_known_answer():
    # the plan's example: mixer 9.41 dB at a gain of 1.905 (5.6 dB) and a 35 nV/sqrt(Hz) filter
    g = 10 ** (5.6 / 20)
    fm = 10 ** 0.941
    v_m2 = fm * 2 * 4 * K_B * 290 * 100 * g * g
    want = 10 * math.log10(fm * (1 + 35e-9 ** 2 / v_m2))
    assert r.chain_nf_db(9.41, 35e-9, g) == pytest.approx(want, abs=1e-9)
    assert 20.0 < want < 21.5  # about 21 dB at tt, as the plan's budget reads
    # a silent filter leaves the mixer's figure; twice the gain quarters the filter's share
    assert r.chain_nf_db(9.41, 1e-15, g) == pytest.approx(9.41, abs=1e-6)
    share = 10 ** (r.chain_nf_db(9.41, 35e-9, 2 * g) / 10) - fm
    assert share == pytest.approx((10 ** (want / 10) - fm) / 4, rel=1e-9)
    for bad in ((9.41, 35e-3, g), (9.41, -1e-9, g), (float("nan"), 35e-9, g), (9.41, 35e-9, 0.0)):
        with pytest.raises(MeasureError):
            r.chain_nf_db(*bad)


@pytest.mark.parametrize("f0", [60e6, 80e6, 100.3e6, 140e6])
def test_bandpass_on_the_trim_search_sweep(f0):
    # the trim search's sweep (hoplin/trim.py): 30 to 300 MHz at 60 points a decade
    f = np.logspace(np.log10(30e6), np.log10(300e6), 61)
    got = r.bandpass(f, bp(f, f0=f0))
    assert got["f0"] == pytest.approx(f0, rel=2e-4)
    assert got["q"] == pytest.approx(3.0, rel=5e-4)


def test_middlebrook_known_answer():
    # a driver of gain -10 and 250 ohm output resistance into a 1 kohm load: the loop gain with
    # the loading is 10 * 1k / 1.25k = 8. Voltage injection reads Tv = 10.25 (the driver's
    # unloaded side), current injection Ti = 44 (the load's side unloaded): neither alone is 8.
    assert r.middlebrook(np.array([10.25 + 0j]), np.array([44.0 + 0j]))[0] == pytest.approx(8.0)
    # swapping the two ratios gives the same T (the formula is symmetric), a factor of 2 does not
    assert r.middlebrook(np.array([44.0]), np.array([10.25]))[0] == pytest.approx(8.0)
    assert r.middlebrook(np.array([20.5]), np.array([44.0]))[0] != pytest.approx(8.0, rel=0.05)
    with pytest.raises(MeasureError):
        r.middlebrook(np.array([1.0, 2.0]), np.array([1.0]))
    with pytest.raises(MeasureError):
        r.middlebrook(np.array([np.nan]), np.array([1.0]))
