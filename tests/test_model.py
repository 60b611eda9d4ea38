"""Tests of hoplin/model.py's arithmetic on cases with known answers, and of bad inputs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from hoplin import model  # noqa: E402

F1, F2 = 1.895e9, 1.905e9   # the two tones
F_LO = 1.8e9


def two_tone_cubic(a1, a3, amp):
    """A pure cubic transconductor i = a1 v + a3 v^3 driven by two tones of amplitude amp:
    the complex amplitudes of the fundamental at F1 and of the IM3 at 2 F1 - F2, from a DFT over
    whole periods of both (200 ns: 5 MHz bins)."""
    t = np.arange(0, 200e-9, 1 / 64e9)
    v = amp * (np.cos(2 * math.pi * F1 * t) + np.cos(2 * math.pi * F2 * t))
    i = a1 * v + a3 * v ** 3

    def amp_at(f):
        return 2 * np.mean(i * np.exp(-2j * math.pi * f * t))

    return amp_at(F1), amp_at(2 * F1 - F2)


def test_pure_cubic_transconductor_iip3_closed_form():
    a1, a3 = 0.02, -0.5                      # A/V and A/V^3: a compressive cubic
    emf = (0.005, 0.01)
    fund, im3 = zip(*(two_tone_cubic(a1, a3, a) for a in emf))
    g_x, g3 = model.fit_cubic(emf, fund, im3)
    assert abs(g_x) == pytest.approx(a1, rel=2e-3)
    assert abs(g3) == pytest.approx(abs(a3), rel=2e-3)
    want = model.available_power_dbm(math.sqrt(4 / 3 * a1 / abs(a3)))
    # an ideal quad (c3 = 0) drops out, whatever its conversion factor
    for c1 in (2 / math.pi, -0.5j):
        assert model.iip3_dbm(g_x, g3, c1) == pytest.approx(want, abs=0.02)
    # a factor of 2 in g3 moves IIP3 by 3 dB: the test can see it
    assert abs(model.iip3_dbm(g_x, 2 * g3, 2 / math.pi) - want) > 2.9


def test_quad_cubic_adds_or_cancels_with_its_phase():
    g_x, g3, c1 = 0.02, -0.5, 2 / math.pi
    alone = model.iip3_dbm(g_x, g3, c1)
    c3 = c1 * g3 / g_x ** 3                  # the quad's term as large as the pair's, in phase
    assert model.iip3_dbm(g_x, g3, c1, c3) == pytest.approx(alone - 10 * math.log10(2), abs=1e-9)
    assert model.iip3_dbm(g_x, g3, c1, -0.5 * c3) == pytest.approx(alone + 10 * math.log10(2), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.iip3_dbm(g_x, g3, c1, -c3)     # exact cancellation: no third order to intercept


def hard_switch():
    grid = np.round(np.arange(-0.4, 0.4 + 1e-9, 0.0005), 6)
    return grid, np.sign(grid)


def test_ideal_hard_switched_quad_is_two_over_pi():
    grid, a = hard_switch()
    alpha = model.steering(grid, a)
    t = np.linspace(0, 4 / F_LO, 4001)
    dv = 0.3 * np.sin(2 * math.pi * F_LO * t)
    c1 = model.conversion_factor(alpha, t, dv, F_LO)
    # sign(sin) = (4/pi)(sin + ...): its coefficient at exp(-j w t), a_-1, is +j 2/pi
    assert c1 == pytest.approx(2j / math.pi, abs=2e-3)
    # the other pair's phase (LO swapped) turns the sign, not the size
    c1_swapped = model.conversion_factor(alpha, t, -dv, F_LO)
    assert c1_swapped == pytest.approx(-2j / math.pi, abs=2e-3)
    # a complex alpha: a_-1, not a_+1. alpha = sign(dV) + j 0.5 sign(cos): a_-1 = j2/pi + j0.5*2/pi
    dv_c = 0.3 * np.cos(2 * math.pi * F_LO * t)
    both = model.steering(grid, a)
    c_sin = model.conversion_factor(both, t, dv, F_LO)
    c_cos = model.conversion_factor(both, t, dv_c, F_LO)
    assert c_sin + 0.5j * c_cos == pytest.approx(2j / math.pi + 0.5j * 2 / math.pi, abs=3e-3)
    assert abs(c_sin + 0.5j * c_cos) == pytest.approx(1.5 * 2 / math.pi, abs=3e-3)  # a_+1 would read 0.5 x
    # a quad that steers half the current (C(xa) taking the rest) converts half as much
    half = model.steering(grid, 0.5 * a)
    assert abs(model.conversion_factor(half, t, dv, F_LO)) == pytest.approx(1 / math.pi, abs=2e-3)


def test_gain_of_known_parts():
    # 10 mS, ideal quad, 300 ohm: 3 * 2/pi = 1.910 V/V, 5.62 dB
    assert model.gain_db(0.01, 2 / math.pi, 300.0) == pytest.approx(20 * math.log10(6 / math.pi), abs=1e-9)
    assert model.gain_db(0.01j, -2j / math.pi, 300.0 * np.exp(0.3j)) == pytest.approx(5.620, abs=1e-3)


def test_bad_inputs_fail():
    grid, a = hard_switch()
    alpha = model.steering(grid, a)
    t = np.linspace(0, 4 / F_LO, 4001)
    with pytest.raises(model.ModelError):        # the LO swings past the swept range
        model.conversion_factor(alpha, t, 0.5 * np.sin(2 * math.pi * F_LO * t), F_LO)
    with pytest.raises(model.ModelError):        # not a whole number of LO periods
        model.conversion_factor(alpha, t[:-100], 0.3 * np.sin(2 * math.pi * F_LO * t[:-100]), F_LO)
    with pytest.raises(model.ModelError):        # a garbled sweep: NaN
        model.steering(grid, np.where(grid > 0.1, np.nan, a))
    with pytest.raises(model.ModelError):        # a sweep that does not rise
        model.steering(grid[::-1], a)
    with pytest.raises(model.ModelError):        # an empty block run
        model.steering([], [])
    with pytest.raises(model.ModelError):
        model.gain(0.01, float("nan"), 300)
    with pytest.raises(model.ModelError):
        model.gain(0.0, 2 / math.pi, 300)


def test_fit_cubic_refuses_levels_that_are_not_a_weak_cubic():
    a1, a3 = 0.02, -0.5
    emf = (0.005, 0.01)
    fund, im3 = zip(*(two_tone_cubic(a1, a3, a) for a in emf))
    with pytest.raises(model.ModelError):        # IM3 rising 2 dB/dB (a second-order leak)
        model.fit_cubic(emf, fund, (im3[0], im3[0] * 4))
    with pytest.raises(model.ModelError):        # levels in the wrong order
        model.fit_cubic(emf[::-1], fund, im3)
    with pytest.raises(model.ModelError):        # a missing level
        model.fit_cubic(emf[:1], fund[:1], im3[:1])


def test_quad_cubic_sees_the_pair_current_as_gx_times_its_magnitude_squared():
    """A delayed cubic pair (complex G_x) into a cubic quad: the IM3 goes as E1^2 conj(E2), so the
    quad's term is c3 G_x |G_x|^2, not c3 G_x^3; the two differ by twice G_x's phase."""
    a1, a3, c1, c3 = 0.02, -0.5, 0.6, -30000.0   # the quad's term as large as the pair's
    tau = 1 / (8 * F1)                          # 45 degrees at the tones: G_x^3 would turn by 90
    amp = (0.005, 0.01)
    t = np.arange(0, 200e-9, 1 / 64e9)

    def run(a):
        v = a * (np.cos(2 * math.pi * F1 * (t - tau)) + np.cos(2 * math.pi * F2 * (t - tau)))
        i = a1 * v + a3 * v ** 3                # the pair's output, delayed
        out = c1 * i + c3 * i ** 3              # the quad
        at = lambda x, f: 2 * np.mean(x * np.exp(-2j * math.pi * f * t))  # noqa: E731
        return at(i, F1), at(i, 2 * F1 - F2), at(out, F1), at(out, 2 * F1 - F2)

    runs = [run(a) for a in amp]
    g_x, g3 = model.fit_cubic(amp, [r[0] for r in runs], [r[1] for r in runs])
    f_out, im3_out = runs[0][2], runs[0][3]
    want = model.available_power_dbm(math.sqrt(amp[0] ** 2 * abs(f_out) / abs(im3_out)))
    assert model.iip3_dbm(g_x, g3, c1, c3) == pytest.approx(want, abs=0.05)
    wrong = abs(c1 * g3 + c3 * g_x ** 3)        # the G_x^3 form reads another intercept here
    got_wrong = model.available_power_dbm(math.sqrt(4 / 3 * abs(c1 * g_x) / wrong))
    assert abs(got_wrong - want) > 0.5


def am_record(a1, a3, c1, c1p, q2, amp, tau=0.0):
    """A pair i_d = a1 x + a3 x(t - tau)^3 of two sines x (amplitude amp, at F1 and F2; the delay
    turns its cubic's phase against its gain's) whose conversion c1 moves with a common-mode
    current at the tones' difference, i_cm = Im(q2 amp^2 exp(j w_d t)): out = (c1 + c1p i_cm) i_d,
    at baseband (real c1, c1p). Returns the phasors (of sines) of out at F1, 2 F1 - F2 and
    2 F2 - F1."""
    t = np.arange(0, 200e-9, 1 / 64e9)

    def x(s):
        return amp * (np.sin(2 * math.pi * F1 * s) + np.sin(2 * math.pi * F2 * s))

    i_cm = np.imag(q2 * amp ** 2 * np.exp(2j * math.pi * (F2 - F1) * t))
    out = (c1 + c1p * i_cm) * (a1 * x(t) + a3 * x(t - tau) ** 3)

    def at(f):                                   # phasor of a sine: 2 mean(x exp(-jwt)) / (-j)
        return 2 * np.mean(out * np.exp(-2j * math.pi * f * t)) / (-1j)

    return at(F1), at(2 * F1 - F2), at(2 * F2 - F1)


def intercept_dbm(amp, fund, im3):
    return model.available_power_dbm(amp * math.sqrt(abs(fund) / abs(im3)))


def test_conversion_moved_by_the_difference_line_alone():
    """No cubic anywhere: the IM3 is the AM sidebands, (1/2) |c1' q2| A^3 |G_x| on each side, so
    A_IP3^2 = 2 |c1| / |c1' q2|; a factor of 2 in that term is 1.5 dB of intercept."""
    a1, c1, c1p, q2, amp = 0.02, 0.6, 40.0, 3e-3 - 1e-3j, 0.01
    fund, lo, hi = am_record(a1, 0.0, c1, c1p, q2, amp)
    assert abs(lo) == pytest.approx(abs(hi), rel=1e-3)
    want = model.available_power_dbm(math.sqrt(2 * c1 / abs(c1p * q2)))
    assert intercept_dbm(amp, fund, max(lo, hi, key=abs)) == pytest.approx(want, abs=0.01)
    assert model.iip3_dbm(a1, 0.0, c1, 0.0, q2, c1p) == pytest.approx(want, abs=0.01)
    assert abs(model.iip3_dbm(a1, 0.0, c1, 0.0, q2, 2 * c1p) - want) > 1.4


@pytest.mark.parametrize("q2", [2e-3 + 2e-3j, 2e-3 - 2e-3j])
def test_am_path_and_cubic_part_the_sides_and_the_worse_one_is_taken(q2):
    """With a pair whose cubic is turned 60 degrees against its gain, the AM sidebands add on one
    side and cancel on the other; which side is worse turns with q2's phase. The model, given the
    pair's fitted G_x and g3, must take the worse one in both orders."""
    a1, a3, c1, c1p = 0.02, -0.5, 0.6, 4000.0           # the AM term about half the cubic
    tau = 1 / (6 * (2 * F1 - F2))
    levels = (0.005, 0.01)
    pair = [am_record(a1, a3, 1.0, 0.0, 0.0, a, tau) for a in levels]
    g_x, g3 = model.fit_cubic(levels, [r[0] for r in pair], [r[1] for r in pair])
    fund, lo, hi = am_record(a1, a3, c1, c1p, q2, levels[0], tau)
    assert abs(abs(lo) / abs(hi) - 1) > 0.2              # the sides differ here
    worse = max(lo, hi, key=abs)
    want = intercept_dbm(levels[0], fund, worse)
    assert model.iip3_dbm(g_x, g3, c1, 0.0, q2, c1p) == pytest.approx(want, abs=0.05)
    better = intercept_dbm(levels[0], fund, min(lo, hi, key=abs))
    assert abs(better - want) > 0.5                      # the better side would read otherwise


def test_fit_square_known_answer_and_refusals():
    q2 = 3e-3 - 4e-3j
    emf = (0.02, 0.04)
    assert model.fit_square(emf, [q2 * e ** 2 for e in emf]) == pytest.approx(q2, rel=1e-12)
    with pytest.raises(model.ModelError):                # a line that rises 1:1 is no square
        model.fit_square(emf, [q2 * e for e in emf])
    with pytest.raises(model.ModelError):
        model.fit_square(emf, [q2 * emf[0] ** 2, float("nan")])
    with pytest.raises(model.ModelError):
        model.fit_square(emf[:1], [q2])
    with pytest.raises(model.ModelError):
        model.fit_square((0.04, 0.02), [q2 * 0.04 ** 2, q2 * 0.02 ** 2])


def test_conversion_slope_known_answer_and_refusals():
    assert model.conversion_slope(0.5 + 0.1j, 0.51 + 0.1j, 40e-6) == pytest.approx(250.0, rel=1e-9)
    assert model.conversion_slope(0.5, 0.49, 40e-6) == pytest.approx(-250.0, rel=1e-9)
    for bad in ((0.5, 0.51, 0.0), (0.5, float("nan"), 40e-6), (0.0, 0.5, 40e-6)):
        with pytest.raises(model.ModelError):
            model.conversion_slope(*bad)
