"""The model bench's own readers (benches/model_cmd.py): the held sweep's table and the tone pair,
on known answers, and block runs that are missing or garbled, which must fail."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_cmd  # noqa: E402
from hoplin import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_held_rows_reads_each_point_under_repeated_headers():
    rows = model_cmd.held_rows(CASES / "model_held_good.dat")
    assert rows == [complex(-6.91e-3, 1.58e-3), complex(0.0, 1e-9), complex(6.91e-3, -1.58e-3)]


@pytest.mark.parametrize("name", ["model_held_garbled.dat", "model_held_wrongfreq.dat",
                                  "model_held_short.dat", "model_held_missing.dat"])
def test_held_rows_refuses_a_bad_table(name):
    with pytest.raises((measure.MeasureError, OSError)):
        model_cmd.held_rows(CASES / name)


def test_tone_pair_known_answer_and_phase():
    """A record of the lower tone and its IM3 shifted down by the LO, as sines (the stimulus's
    phase): the pair comes back as real amplitudes, the IM3 with its own sign."""
    f1, f2 = model_cmd.TONES
    f_lo = model_cmd.F_LO
    t = np.linspace(0, 125e-9, 62501)
    x = (2e-3 * np.sin(2 * math.pi * (f1 - f_lo) * t) - 5e-6 * np.sin(2 * math.pi * (2 * f1 - f2 - f_lo) * t)
         + 1e-3 * np.sin(2 * math.pi * (f2 - f_lo) * t))
    fund, im3 = model_cmd.tone_pair(t, x, f_lo, model_cmd.QUAD_WINDOW)
    assert fund == pytest.approx(2e-3, rel=1e-3, abs=1e-7)
    assert im3 == pytest.approx(-5e-6, rel=1e-3, abs=1e-9)


def gm_record(t_end, step=2e-12):
    """The gm run's currents at xa and xb: the tones (the upper 0.8 of the lower), IM3 on both
    sides with opposite signs, a 5th-order line, and in common mode a DC, the tones' difference
    (as a cosine: phasor +1 after the sin reference's -j), its second harmonic and the sums near
    3.8 GHz; every line listed in the bench's sets."""
    f1, f2 = model_cmd.TT_TONES
    t = np.arange(0, t_end + step / 2, step)
    s = lambda f: np.sin(2 * math.pi * f * t)  # noqa: E731
    i_x = 3e-3 * s(f1) + 2.4e-3 * s(f2) + 4e-6 * s(2 * f1 - f2) - 4e-6 * s(2 * f2 - f1) + 1e-7 * s(3 * f1 - 2 * f2)
    i_cm = (1e-3 + 2e-5 * np.cos(2 * math.pi * (f2 - f1) * t) + 3e-6 * s(2 * (f2 - f1))
            + 5e-6 * s(2 * f1) + 1e-5 * s(f1 + f2) + 5e-6 * s(2 * f2))
    return t, i_x + i_cm, i_cm - i_x


def test_gm_lines_known_answer_and_phase():
    """A record with every listed line over the gm run's 30 to 130 ns, shorter than the tones'
    200 ns common period: each line comes back with its size and sign (a swapped or halved line
    misses by far more than the tolerance)."""
    t, ia, ib = gm_record(130e-9)
    fund, im3, diff = model_cmd.gm_lines(t, (ia - ib) / 2, (ia + ib) / 2)
    assert fund == pytest.approx(3e-3, rel=1e-3)
    assert im3 == pytest.approx(4e-6, rel=1e-2)
    assert diff == pytest.approx(2e-5j, rel=1e-2)   # cos = sin shifted: +j after the sin reference's -j


def test_gm_lines_refuse_a_record_that_ends_early():
    t, ia, ib = gm_record(120e-9)
    with pytest.raises(measure.MeasureError):
        model_cmd.gm_lines(t, (ia - ib) / 2, (ia + ib) / 2)


def test_tone_pair_refuses_a_record_that_ends_early():
    t = np.arange(0, 90e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        model_cmd.tone_pair(t, np.sin(2 * math.pi * 1e8 * t), model_cmd.F_LO, model_cmd.QUAD_WINDOW)
