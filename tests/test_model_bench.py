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
    # the RF side (no shift) of a record at RF, at the gm run's tones
    f1, f2 = model_cmd.TT_TONES
    t = np.linspace(0, 230e-9, 115001)
    xr = 3e-3 * np.sin(2 * math.pi * f1 * t) + 4e-6 * np.sin(2 * math.pi * (2 * f1 - f2) * t)
    fund, im3 = model_cmd.tone_pair(t, xr, 0.0, model_cmd.GM_WINDOW, model_cmd.TT_TONES)
    assert fund == pytest.approx(3e-3, rel=1e-3, abs=1e-7)
    assert im3 == pytest.approx(4e-6, rel=1e-3, abs=1e-9)


def test_tone_pair_refuses_a_record_that_ends_early():
    t = np.arange(0, 90e-9, 2e-12)
    with pytest.raises(measure.MeasureError):
        model_cmd.tone_pair(t, np.sin(2 * math.pi * 1e8 * t), model_cmd.F_LO, model_cmd.QUAD_WINDOW)
