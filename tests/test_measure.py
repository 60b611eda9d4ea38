"""Known-answer tests of hoplin.measure. ngspice runs happen in pytest's tmp_path."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hoplin import measure as m
from hoplin.measure import MeasureError

CASES = Path(__file__).parent / "cases"
F_IF, F_LO, F_RF = 100e6, 1.8e9, 1.9e9
T_IF = 1 / F_IF


def ngspice(deck, where, files=None):
    """Copy a deck from tests/cases into `where`, write the extra {name: text} files, run ngspice -b there."""
    where.mkdir(exist_ok=True)
    shutil.copy(CASES / deck, where / deck)
    for name, text in (files or {}).items():
        (where / name).write_text(text)
    run = subprocess.run(["ngspice", "-b", deck], cwd=where, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return where


def uneven_time(t_stop, dt, seed=1):
    """Time points from 0 to t_stop with random steps of 0.3 dt .. 1.7 dt."""
    steps = dt * np.random.default_rng(seed).uniform(0.3, 1.7, int(1.2 * t_stop / dt) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < t_stop], t_stop)


# ---------------------------------------------------------------- read_table


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    return ngspice("wrdata_rc.cir", tmp_path_factory.mktemp("rc"))


def test_read_table_ngspice_tran_ac_noise(rc_run):
    tran = m.read_table(rc_run / "tran.txt", need=["v(in)", "v(out)"])
    assert list(tran) == ["time", "v(in)", "v(out)"]
    assert np.all(np.diff(tran["time"]) > 0) and tran["time"][-1] == pytest.approx(20e-9)
    assert np.allclose(tran["v(in)"], np.sin(2 * np.pi * 100e6 * tran["time"]), atol=1e-7)

    ac = m.read_table(rc_run / "ac.txt")
    assert list(ac) == ["frequency", "v(out)", "mag(v(out))", "ph(v(out))"]
    h = 1 / (1 + 2j * np.pi * ac["frequency"] * 1e3 * 1e-12)  # complex vector: real, imag columns
    assert np.allclose(ac["v(out)"], h, rtol=1e-7)
    assert np.allclose(ac["mag(v(out))"], abs(h), rtol=1e-7)
    assert np.allclose(ac["ph(v(out))"], np.angle(h), rtol=1e-7)  # radians

    noise = m.read_table(rc_run / "noise.txt", need=["inoise_spectrum", "onoise_spectrum"])
    four_ktr = 4 * m.K_B * 300.15 * 1e3  # sqrnoise: V^2/Hz, at 27 C
    assert np.allclose(noise["onoise_spectrum"], four_ktr * abs(h) ** 2, rtol=1e-5)
    assert np.allclose(noise["inoise_spectrum"], four_ktr, rtol=1e-5)
    total = m.read_table(rc_run / "noise_total.txt")  # scale onoise_total written twice
    assert list(total) == ["onoise_total", "inoise_total"]


def _mutate(lines, case):
    if case == "empty":
        return []
    if case == "header only":
        return lines[:1]
    if case == "no header":
        return lines[1:]
    row = lines[5].split()
    if case == "garbled":
        row[1] = "1.23e-0x"
    elif case == "short row":
        row = row[:-1]
    elif case == "long row":
        row = row + row[-1:]
    elif case == "nan":
        row[2] = "nan"
    elif case == "inf":
        row[2] = "-inf"
    elif case == "second header":
        row = lines[0].split()
    return lines[:5] + [" ".join(row)] + lines[6:]


@pytest.mark.parametrize("case", ["empty", "header only", "no header", "garbled", "short row", "long row",
                                  "nan", "inf", "second header"])
def test_read_table_bad_file_raises(rc_run, tmp_path, case):
    lines = (rc_run / "tran.txt").read_text().splitlines()
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(_mutate(lines, case)) + "\n")
    with pytest.raises(MeasureError):
        m.read_table(bad)


def test_read_table_missing_file_name_or_twice_listed(rc_run, tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        m.read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="missing"):
        m.read_table(rc_run / "tran.txt", need=["v(out)", "v(nowhere)"])
    twice = tmp_path / "twice.txt"
    twice.write_text(" time a a\n 0 1 1\n 1e-9 2 2\n")  # a real vector listed twice
    with pytest.raises(MeasureError, match="twice"):
        m.read_table(twice)


# ---------------------------------------------------------------- tone, gain


def three_tones(t):
    return (1.5 * np.cos(2 * np.pi * F_IF * t + 0.3) + 0.7 * np.cos(2 * np.pi * F_LO * t)
            + 0.2 * np.cos(2 * np.pi * 3.7e9 * t))


def test_tone_and_gain_on_uneven_record():
    t = uneven_time(40e-9, 5e-12)
    v = three_tones(t)
    a = m.tone(t, v, F_IF, 7e-9, 27e-9)
    assert abs(a) == pytest.approx(1.5, rel=1e-3)  # peak: not rms, not one-sided
    assert np.angle(a) == pytest.approx(0.3, abs=1e-3)  # sign of the phase
    assert abs(m.tone(t, v, F_LO, 7e-9, 27e-9)) == pytest.approx(0.7, rel=1e-3)
    assert m.conversion_gain_db(t, v, 0.75, F_IF, 7e-9, 27e-9) == pytest.approx(20 * math.log10(2), abs=0.01)


def test_tone_window_checks():
    t = uneven_time(40e-9, 5e-12)
    v = three_tones(t)
    with pytest.raises(MeasureError, match="whole"):
        m.tone(t, v, F_IF, 7e-9, 22e-9)  # 1.5 IF periods
    with pytest.raises(MeasureError, match="inside"):
        m.tone(t, v, F_IF, 35e-9, 45e-9)  # past the end of the record
    with pytest.raises(MeasureError, match="whole"):
        m.conversion_gain_db(t, v, 0.75, F_IF, 7e-9, 17e-9, whole=(1.95e9, F_LO))  # 19.5 RF periods
    with pytest.raises(MeasureError, match="steps"):
        m.tone(t[::400], v[::400], F_IF, 0, 20e-9)  # too coarse a record
    with pytest.raises(MeasureError, match="NaN"):
        m.tone(t, np.where(t > 10e-9, np.nan, v), F_IF, 0, 20e-9)


# ---------------------------------------------------------------- wake


T_EDGE, TAU = 1e-6, 400e-9
A_FINAL, SLEEP = 2.0, 10 ** (-30 / 20)  # 12 dB over emf 0.5; sleeping 30 dB down


def wake_record(amp, t_end=5e-6):
    t = uneven_time(t_end, 25e-12, seed=2)
    return t, amp(t) * np.cos(2 * np.pi * F_IF * t + 0.2) + 0.1 * np.cos(2 * np.pi * F_LO * t)


def rising(t):
    """Sleeping level until the edge, then an exponential approach to A_FINAL."""
    x = np.clip(t - T_EDGE, 0, None)
    return A_FINAL * (1 - (1 - SLEEP) * np.exp(-x / TAU))


def test_wake_exponential_known_answer():
    t, v = wake_record(rising)
    expect = TAU * math.log((1 - SLEEP) / (1 - 10 ** (-1 / 20)))  # A = A_FINAL - 1 dB
    assert m.wake_time(t, v, 0.5, F_IF, T_EDGE, 5e-6) == pytest.approx(expect, abs=T_IF)


def test_wake_late_dip_counts():
    """A 2 dB dip 1.5 us after the edge: the figure is the end of that period."""
    dip = lambda t: rising(t) * np.where((t >= T_EDGE + 1.5e-6) & (t < T_EDGE + 1.5e-6 + T_IF), 10 ** (-2 / 20), 1)
    t, v = wake_record(dip)
    assert m.wake_time(t, v, 0.5, F_IF, T_EDGE, 5e-6) == pytest.approx(1.5e-6 + T_IF, abs=1e-12)


@pytest.mark.parametrize("loud_at", [0.1e-6, 0.9e-6])  # one loud sleeping period first, or last
def test_wake_loud_sleeping_period_raises(loud_at):
    loud = lambda t: np.where((t >= loud_at) & (t < loud_at + T_IF), A_FINAL * 0.3, rising(t))
    t, v = wake_record(loud)
    with pytest.raises(MeasureError, match="sleeping"):
        m.wake_time(t, v, 0.5, F_IF, T_EDGE, 5e-6)


def test_wake_bad_runs_raise():
    t, v = wake_record(lambda t: np.full_like(t, A_FINAL))
    with pytest.raises(MeasureError, match="sleeping"):  # (b) dead tone: same level before and after
        m.wake_time(t, v, 0.5, F_IF, T_EDGE, 5e-6)
    ramp = lambda t: A_FINAL * np.clip(SLEEP + (t - T_EDGE) / 4e-6, SLEEP, None)
    t, v = wake_record(ramp)
    with pytest.raises(MeasureError, match="settling"):  # (c) still rising at the end
        m.wake_time(t, v, 0.5, F_IF, T_EDGE, 5e-6)
    t, v = wake_record(rising, t_end=2.5e-6)
    with pytest.raises(MeasureError, match="need"):  # (d) ends 1.5 us after the edge
        m.wake_time(t, v, 0.5, F_IF, T_EDGE, 2.5e-6)
    t, v = wake_record(rising)
    with pytest.raises(MeasureError, match="gain"):  # (e) final gain 2 dB
        m.wake_time(t, v, A_FINAL * 10 ** (-2 / 20), F_IF, T_EDGE, 5e-6)
    with pytest.raises(MeasureError, match="before the PD edge"):  # edge inside the first IF period
        m.wake_time(t, v, 0.5, F_IF, 5e-9, 5e-6)
    with pytest.raises(MeasureError, match="record ends"):
        m.wake_time(t, v, 0.5, F_IF, T_EDGE, 6e-6)


# ---------------------------------------------------------------- startup


def startup_record(tau_idd, tau_vcm, t_stop=4e-6):
    """VDD 0 -> 1.2 V in 1 us from 0.1 us (90 % at 1.0 us); idd rises, vcm falls from +50 %."""
    t = uneven_time(t_stop, 2e-9, seed=3)
    vdd = 1.2 * np.clip((t - 0.1e-6) / 1e-6, 0, 1)
    x = np.clip(t - 1.0e-6, 0, None)
    return t, 3e-3 * (1 - np.exp(-x / tau_idd)), 0.8 * (1 + 0.5 * np.exp(-x / tau_vcm)), vdd


@pytest.mark.parametrize("tau_idd, tau_vcm, expect", [
    (200e-9, 100e-9, 200e-9 * math.log(50)),   # idd slower: |dev| = e^(-x/tau) of 100 %
    (100e-9, 250e-9, 250e-9 * math.log(25)),   # vcm slower: |dev| = e^(-x/tau) of 50 %
])
def test_startup_slower_record_wins(tau_idd, tau_vcm, expect):
    t, idd, vcm, vdd = startup_record(tau_idd, tau_vcm)
    assert m.startup_time(t, idd, vcm, vdd, 1.2) == pytest.approx(expect, rel=5e-3)


def test_startup_unsettled_or_no_ramp_raises():
    t, idd, vcm, vdd = startup_record(2e-6, 100e-9)
    with pytest.raises(MeasureError, match="not settled"):
        m.startup_time(t, idd, vcm, vdd, 1.2)
    t, idd, vcm, vdd = startup_record(100e-9, 100e-9)
    with pytest.raises(MeasureError, match="never"):
        m.startup_time(t, idd, vcm, 0.8 * vdd, 1.2)


# ---------------------------------------------------------------- window mean


def test_window_mean_offset_plus_lo():
    """2 uA offset + 10 uA at the LO, sampled 5x denser where the sine is positive."""
    t = np.arange(0.7e-6, 0.81e-6, 1e-12)
    t = t[(np.sin(2 * np.pi * F_LO * t + 0.4) > 0) | (np.arange(t.size) % 5 == 0)]
    x = 2e-6 + 1e-5 * np.sin(2 * np.pi * F_LO * t + 0.4)
    t0 = 0.75e-6
    assert abs(np.mean(x[t >= t0]) - 2e-6) > 1e-6  # a sample mean would be far off
    assert m.window_mean(t, x, t0, 1 / F_LO, t0 + 3.5 / F_LO) == pytest.approx(2e-6, rel=1e-3)
    with pytest.raises(MeasureError, match="no whole period"):
        m.window_mean(t, x, t0, 1 / F_LO, t0 + 0.5 / F_LO)
    with pytest.raises(MeasureError, match="inside"):
        m.window_mean(t, x, 0.6e-6, 1 / F_LO, 0.7e-6)


# ---------------------------------------------------------------- noise figure


def test_f_held_matched_attenuator_in_ngspice(tmp_path):
    """10 dB T-pad and load at T, source held at 290 K (dtemp): F = 1 + (2 L - 1) T / 290, load counted."""
    found = []
    for temp_c in (-40.0, 27.0, 85.0):
        corner = f".temp {temp_c}\n.param dt_src = {{16.85 - {temp_c}}}\n"
        run = ngspice("attenuator_noise.cir", tmp_path / f"t{temp_c:+.0f}", {"corner.inc": corner})
        noise = m.read_table(run / "noise.txt", need=["inoise_spectrum"])
        f = m.f_held(noise["inoise_spectrum"], r_source=100.0)
        assert np.allclose(f, 1 + (2 * 10 - 1) * (temp_c + 273.15) / 290, rtol=5e-3), temp_c
        found.append(f[0])
    assert found[0] < 0.9 * found[1] and found[1] < 0.9 * found[2]  # the corners differ


def test_f_held_units_guard():
    s = 4 * m.K_B * 290 * 100
    assert m.f_held(2 * s) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="sqrt"):
        m.f_held(math.sqrt(2 * s))  # V/sqrt(Hz) given
    with pytest.raises(MeasureError, match="< 1"):
        m.f_held(0.5 * s)
    with pytest.raises(MeasureError):
        m.f_held(float("nan"))


def test_nf_dsb_arithmetic():
    assert m.nf_dsb(2.0, math.pi / 2 * 3.0, 3.0) == pytest.approx(2 * math.pi**2 / 8)
    assert m.a_eff(3.0, 200 + 0j, 100j) == pytest.approx(6.0)
    assert m.db10(100.0) == pytest.approx(20.0)
    for args in [(2.0, 3.0, 3.0), (2.0, 2.0, 3.0), (2.0, -1.0, 3.0), (0.0, 5.0, 3.0), (2.0, 5.0, 0.0)]:
        with pytest.raises(MeasureError):
            m.nf_dsb(*args)
    with pytest.raises(MeasureError):
        m.db10(0.0)


# ---------------------------------------------------------------- two-tone


def test_two_tone_numbers():
    assert m.available_power_dbm(0.2) == pytest.approx(10 * math.log10(0.05))  # 0.02 V^2 / 400 ohm
    assert m.available_power_dbm(0.2, r_source=50.0) == pytest.approx(10 * math.log10(0.1))
    assert m.iip3_dbm(-30.0, -20.0, -60.0) == pytest.approx(-10.0)
    with pytest.raises(MeasureError):
        m.iip3_dbm(-30.0, -60.0, -20.0)
    r = m.iip3_from_two_levels((-40.0, -30.0), (-30.0, -20.0), (-90.0, -60.0))
    assert r["iip3_dbm"] == pytest.approx(-10.0) and r["slope_im3"] == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="slopes"):
        m.iip3_from_two_levels((-40.0, -30.0), (-30.0, -20.0), (-90.0, -70.0))
