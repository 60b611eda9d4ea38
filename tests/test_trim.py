"""Tests of the trim search's choice and deck (hoplin.trim), without a simulator."""

import math

import pytest

from hoplin import trim
from hoplin.measure import MeasureError


def ladder(f_top=130e6, step=0.02):
    """f0 falling 2% a code from f_top at code 0."""
    return {c: f_top * (1 - step) ** c for c in range(32)}


def test_bits_msb_is_t4():
    assert trim.bits(16) == [0, 0, 0, 0, 1]
    assert trim.bits(1) == [1, 0, 0, 0, 0]
    assert trim.bits(31) == [1] * 5
    for bad in (-1, 32, 3.0):
        with pytest.raises(MeasureError):
            trim.bits(bad)


def test_pick_known_answer():
    f = ladder()
    got = trim.pick(f)
    # 130 MHz * 0.98^c nearest 100 MHz: c = ln(1.3)/-ln(0.98) = 12.99 -> 13
    assert got["code"] == 13
    assert got["f0"] == pytest.approx(130e6 * 0.98 ** 13)
    assert got["f0_untrimmed"] == pytest.approx(130e6 * 0.98 ** 16)
    assert (got["spare_low"], got["spare_high"]) == (13, 18)


def test_pick_nearest_in_either_direction():
    # 100 MHz between codes 4 and 5, nearer 5 in one ladder and nearer 4 in the other
    near5 = {c: 120e6 * 0.96 ** c for c in range(32)}  # 120 * 0.96^4.47 = 100
    assert trim.pick(near5)["code"] == round(math.log(100 / 120) / math.log(0.96))
    a = {c: 100e6 * 1.01 * 0.95 ** (c - 4) for c in range(32)}  # code 4: 101 MHz, code 5: 95.95
    b = {c: 100e6 * 1.04 * 0.95 ** (c - 4) for c in range(32)}  # code 4: 104 MHz, code 5: 98.8
    assert trim.pick(a)["code"] == 4
    assert trim.pick(b)["code"] == 5


def test_pick_refuses():
    f = ladder()
    with pytest.raises(MeasureError, match="no f0"):
        trim.pick({c: v for c, v in f.items() if c != 7})
    bumped = dict(f)
    bumped[9] = f[8] * 1.001
    with pytest.raises(MeasureError, match="does not fall from code 8 to 9"):
        trim.pick(bumped)
    with pytest.raises(MeasureError, match="outside"):
        trim.pick(ladder(f_top=90e6))  # every code below 100 MHz
    with pytest.raises(MeasureError, match="outside"):
        trim.pick({c: 300e6 * 0.99 ** c for c in range(32)})  # every code above
    with pytest.raises(MeasureError, match="finite"):
        trim.pick({**f, 3: float("nan")})


def test_sweep_deck_sets_each_code():
    text = trim.sweep_deck("/h.spice", "/c.spice", 1.08)
    assert text.count("ac dec 60 30meg 300meg") == 32
    block = text.split("wrdata trim_5.dat")[0].rsplit("wrdata trim_4.dat", 1)[1]
    # code 5 = t0 and t2
    assert "alter VT0 dc=1.08" in block and "alter VT2 dc=1.08" in block
    assert "alter VT1 dc=0" in block and "alter VT3 dc=0" in block and "alter VT4 dc=0" in block
    assert ".subckt hoplin_gmc " in text
