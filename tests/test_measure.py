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


# ---------------------------------------------------------------- least-squares tones


def lsq_record(t):
    """A mean, a slow drift, two IF tones 10 MHz apart (one a sine), a small product beside them
    and an LO line, on an uneven record."""
    w = 2 * np.pi * t
    return (0.4 + 2e6 * (t - 60e-9) + 1.5e-3 * np.cos(w * 100e6 + 0.3) + 0.8e-3 * np.sin(w * 110e6)
            + 2e-6 * np.cos(w * 90e6 - 1.1) + 0.05 * np.cos(w * F_LO + 0.7))


def test_tones_lsq_known_answer_on_uneven_record():
    t = uneven_time(120e-9, 5e-12)
    v = lsq_record(t)
    # 37 ns: no whole period of 90, 100 or 110 MHz, nor of their 10 MHz spacing
    a = m.tones_lsq(t, v, [100e6, 110e6, 90e6, F_LO], 41e-9, 78e-9, drift=1)
    assert abs(a[0]) == pytest.approx(1.5e-3, rel=1e-6)  # peak: not rms, not one-sided
    assert np.angle(a[0]) == pytest.approx(0.3, abs=1e-6)  # sign of the phase
    assert a[1] == pytest.approx(-0.8e-3j, rel=1e-6)  # a sine: its phasor is -j
    assert abs(a[2]) == pytest.approx(2e-6, rel=1e-4) and np.angle(a[2]) == pytest.approx(-1.1, abs=1e-4)
    assert abs(a[3]) == pytest.approx(0.05, rel=1e-6)
    # the same window without the drift term: the ramp leaks, and the small product is off
    b = m.tones_lsq(t, v, [100e6, 110e6, 90e6, F_LO], 41e-9, 78e-9)
    assert abs(abs(b[2]) / 2e-6 - 1) > 0.1


def test_tones_lsq_separates_what_a_short_dft_mixes():
    """Tones 10 MHz apart over 50 ns: a DFT bin at 100 MHz (5 whole periods) takes in most of
    the 110 MHz tone beside it; the fit of both returns each alone."""
    t = uneven_time(120e-9, 5e-12)
    w = 2 * np.pi * t
    v = 1e-3 * np.cos(w * 100e6) + 1e-3 * np.cos(w * 110e6 + 2.0)
    dft = m.tone(t, v, 100e6, 50e-9, 100e-9)
    assert abs(abs(dft) / 1e-3 - 1) > 0.2
    a = m.tones_lsq(t, v, [100e6, 110e6], 50e-9, 100e-9)
    assert a == pytest.approx([1e-3, 1e-3 * np.exp(2j)], rel=1e-6)


def test_tones_lsq_bad_input_raises():
    t = uneven_time(120e-9, 5e-12)
    v = lsq_record(t)
    f = [100e6, 110e6, 90e6, F_LO]
    with pytest.raises(MeasureError, match="too short"):
        m.tones_lsq([], [], f, 41e-9, 78e-9)  # an empty record
    with pytest.raises(MeasureError, match="inside"):
        m.tones_lsq(t, v, f, 100e-9, 130e-9)  # past the end of the record
    with pytest.raises(MeasureError, match="empty window"):
        m.tones_lsq(t, v, f, 78e-9, 41e-9)
    with pytest.raises(MeasureError, match="points"):
        m.tones_lsq(t[::50], v[::50], f, 41e-9, 78e-9)  # 250 ps steps for an LO line at 1.8 GHz
    with pytest.raises(MeasureError, match="not separable"):
        m.tones_lsq(t, v, [100e6, 100.1e6, F_LO], 41e-9, 78e-9)  # 0.1 MHz apart over 37 ns
    with pytest.raises(MeasureError, match="twice"):
        m.tones_lsq(t, v, [100e6, 100e6], 41e-9, 78e-9)
    with pytest.raises(MeasureError, match="positive"):
        m.tones_lsq(t, v, [0.0, 100e6], 41e-9, 78e-9)
    with pytest.raises(MeasureError, match="positive"):
        m.tones_lsq(t, v, [], 41e-9, 78e-9)
    with pytest.raises(MeasureError, match="NaN"):
        m.tones_lsq(t, np.where(t > 50e-9, np.nan, v), f, 41e-9, 78e-9)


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


def _two_tone_if(p_dbm, k_low, k_high, im3_power=3, seed=1):
    """IF record of a cubic down-converter whose IIP3 is 0 dBm on both sides before the scale
    factors k_low, k_high on its lower and upper third-order products (gain 2, tones at 95 and
    105 MHz, products at 85 and 115 MHz); im3_power is the products' growth with the tone EMF."""
    a = math.sqrt(8 * 100.0 * 10 ** (p_dbm / 10) * 1e-3)  # peak EMF of one tone
    a_ip3 = math.sqrt(8 * 100.0 * 1e-3)  # peak EMF at 0 dBm
    im3 = a * (a / a_ip3) ** (im3_power - 1)  # equals a at the intercept
    t = uneven_time(300e-9, 0.01e-9, seed)  # steps like the bench's (10 ps at most)
    w = 2 * np.pi * t
    v = 2 * (a * (np.cos(w * 95e6) + np.cos(w * 105e6))
             + im3 * (k_low * np.cos(w * 85e6 + 0.3) + k_high * np.cos(w * 115e6 - 0.7)))
    return t, v


@pytest.mark.parametrize("k_low, k_high, side, expect", [(1.0, 2.0, "upper", -3.01), (2.0, 1.0, "lower", -3.01),
                                                         (1.0, 1.0, None, 0.0)])
def test_two_tone_iip3_known_cubic(k_low, k_high, side, expect):
    # IM3 twice as large on one side is 6 dB more IM3, 3 dB less IIP3: the worse side wins, in both orders.
    recs = [_two_tone_if(p, k_low, k_high, seed=i) for i, p in enumerate((-36.0, -30.0))]
    r = m.two_tone_iip3(recs, (-36.0, -30.0))
    assert r["iip3_dbm"] == pytest.approx(expect, abs=0.02)
    if side:
        assert r["side"] == side
    assert r["lower"]["slope_im3"] == pytest.approx(3.0, abs=0.01)


def test_two_tone_iip3_bad_inputs_raise():
    recs = [_two_tone_if(p, 1.0, 1.0, im3_power=2, seed=i) for i, p in enumerate((-36.0, -30.0))]
    with pytest.raises(MeasureError, match="slopes"):  # products rising 2 dB/dB: not third order
        m.two_tone_iip3(recs, (-36.0, -30.0))
    good = [_two_tone_if(p, 1.0, 1.0, seed=i) for i, p in enumerate((-36.0, -30.0))]
    with pytest.raises(MeasureError):
        m.two_tone_iip3(good[:1], (-36.0,))
    with pytest.raises(MeasureError):  # the levels given in the wrong order
        m.two_tone_iip3(good, (-30.0, -36.0))
    t, v = good[1]
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(MeasureError):
        m.two_tone_iip3([good[0], (t, v)], (-36.0, -30.0))
    with pytest.raises(MeasureError, match="whole"):  # a window of no whole number of periods
        m.two_tone_iip3(good, (-36.0, -30.0), t0=100e-9, t1=295e-9)


def _two_tone_filter(a_tone, k_low, k_high, a_ip3=1.778, seed=1):
    """Output of a unity-gain in-band stage with two tones at 98 and 102 MHz of peak a_tone each,
    IM3 at 94 and 106 MHz scaled by k_low and k_high from an intercept a_ip3 (peak volts, +5 dBV),
    a fifth-order pair at 90 and 110 MHz and a DC level; 250 ns, not whole periods of the tones."""
    im3 = a_tone ** 3 / a_ip3 ** 2
    t = uneven_time(350e-9, 0.05e-9, seed)
    w = 2 * np.pi * t
    v = (0.3 + a_tone * (np.cos(w * 98e6) + np.cos(w * 102e6 + 1.0))
         + im3 * (k_low * np.cos(w * 94e6 - 0.4) + k_high * np.cos(w * 106e6 + 0.9))
         + 0.05 * im3 * (np.cos(w * 90e6) + np.cos(w * 110e6)))
    return t, v


@pytest.mark.parametrize("k_low, k_high, side, expect", [(1.0, 2.0, "upper", 5.0 - 3.01), (2.0, 1.0, "lower", 5.0 - 3.01),
                                                         (1.0, 1.0, None, 5.0)])
def test_two_tone_iip3_lsq_in_dbv(k_low, k_high, side, expect):
    # The filter's bench: levels in dBV of EMF (-20 and -14 dBV a tone), a 250 ns least-squares
    # window that holds no whole period of the 4 MHz spacing's lines; the worse side, in both orders.
    levels = (-20.0, -14.0)
    recs = [_two_tone_filter(10 ** (p / 20), k_low, k_high, seed=i) for i, p in enumerate(levels)]
    r = m.two_tone_iip3(recs, levels, f_if=(98e6, 102e6), t0=100e-9, t1=350e-9, lsq=True)
    assert r["iip3_dbm"] == pytest.approx(expect, abs=0.02)
    if side:
        assert r["side"] == side
    assert r["upper"]["slope_im3"] == pytest.approx(3.0, abs=0.01)
    with pytest.raises(MeasureError, match="whole"):  # the same window by DFT is refused
        m.two_tone_iip3(recs, levels, f_if=(98e6, 102e6), t0=100e-9, t1=350e-9)


def test_two_tone_iip3_lsq_extra_lines_are_fitted_and_dropped():
    # a strong line far above the IF (an LO feedthrough at 1.8 GHz, 100 times the tones) over a
    # window of no whole period: listed as extra it leaves the intercept as without it
    levels = (-20.0, -14.0)
    recs = []
    for i, p in enumerate(levels):
        t, v = _two_tone_filter(10 ** (p / 20), 1.0, 1.0, seed=i)
        recs.append((t, v + 10.0 * np.cos(2 * np.pi * 1.8e9 * t + 0.3)))
    r = m.two_tone_iip3(recs, levels, f_if=(98e6, 102e6), t0=100e-9, t1=350e-9, lsq=True, extra=(1.8e9,))
    assert r["iip3_dbm"] == pytest.approx(5.0, abs=0.02)


# ---------------------------------------------------------------- duty cycling


def test_level_crossings_sine_known_answer():
    """sin(2 pi f t) crosses 0.5 upward at t = (1/12 + k) / f and downward at (5/12 + k) / f."""
    t = uneven_time(40e-9, 5e-12, seed=4)
    up, down = m.level_crossings(t, np.sin(2 * np.pi * F_IF * t), 0.5)
    assert np.allclose(up, (np.arange(4) + 1 / 12) * T_IF, atol=1e-13)
    assert np.allclose(down, (np.arange(4) + 5 / 12) * T_IF, atol=1e-13)  # not swapped with up
    with pytest.raises(MeasureError, match="NaN"):
        m.level_crossings(t, np.where(t > 20e-9, np.nan, t), 0.5)


def trapezoids(t, spans, edge=0.5e-9, high=1.2):
    """0 V with a trapezoid pulse for each (start, end) of its 50% crossings, edges of `edge`."""
    x = np.zeros_like(t)
    for a, b in spans:
        x += high * np.clip((t - a) / edge + 0.5, 0, 1) * np.clip((b - t) / edge + 0.5, 0, 1)
    return x


SPANS = [(100e-9, 141e-9), (400e-9, 477e-9), (700e-9, 753e-9)]  # widths 41, 77, 53 ns


def test_pulses_known_widths_and_their_edges():
    t = uneven_time(1e-6, 0.02e-9, seed=5)  # steps well under the edges: crossings on the ramps
    start, end = m.pulses(t, trapezoids(t, SPANS), 0.6)
    assert np.allclose(end - start, [41e-9, 77e-9, 53e-9], atol=1e-13)
    s, e = m.pulses_after(start, end, [99.5e-9, 699.5e-9, 399.5e-9], 5e-9)  # edges in any order
    assert np.allclose(e - s, [41e-9, 53e-9, 77e-9], atol=1e-13)
    with pytest.raises(MeasureError, match="0 pulses"):  # an edge with no pulse after it
        m.pulses_after(start, end, [99.5e-9, 399.5e-9, 699.5e-9, 900e-9], 5e-9)
    with pytest.raises(MeasureError, match="follow no edge"):  # a stray pulse
        m.pulses_after(start, end, [99.5e-9, 399.5e-9], 5e-9)
    with pytest.raises(MeasureError, match="cut"):  # high at the end of the record
        m.pulses(t, trapezoids(t, SPANS + [(990e-9, 1.1e-6)]), 0.6)


def test_match_edges_missing_extra_or_late():
    found = [100.5e-9, 2200.5e-9, 2220.6e-9]
    assert np.allclose(m.match_edges(found, [100.5e-9, 2220.5e-9, 2200.5e-9], 1e-9),
                       [100.5e-9, 2220.6e-9, 2200.5e-9])  # in planned order
    with pytest.raises(MeasureError, match="0 crossings"):  # a missing edge
        m.match_edges(found[:2], [100.5e-9, 2200.5e-9, 2220.5e-9], 1e-9)
    with pytest.raises(MeasureError, match="planned 2"):  # an extra edge
        m.match_edges(found, [100.5e-9, 2200.5e-9], 1e-9)
    with pytest.raises(MeasureError, match="0 crossings"):  # 3 ns late
        m.match_edges([100.5e-9, 2203.5e-9], [100.5e-9, 2200.5e-9], 1e-9)


T_FALL, TAU_W = 1e-6, 60e-9  # a PD fall and the wake's time constant


def wake_rise(t, final, start, tau):
    """`start` until T_FALL, then an exponential approach to `final` with time constant tau."""
    x = np.clip(t - T_FALL, 0, None)
    return final + (start - final) * np.exp(-x / tau)


def test_settle_after_exponential_from_below_and_above():
    t = uneven_time(3e-6, 1e-9, seed=6)
    rising = wake_rise(t, 6e-3, 0.0, TAU_W)  # supply current from 0: |dev| = e^(-x/tau) of 100 %
    assert m.settle_after(t, rising, 6e-3, 0.02, T_FALL, 2.5e-6) == pytest.approx(TAU_W * math.log(50), rel=2e-3)
    falling = wake_rise(t, 0.86, 1.2, TAU_W)  # IF common mode from VDD: 0.34 V of 0.86 V
    expect = TAU_W * math.log(0.34 / (0.02 * 0.86))
    assert m.settle_after(t, falling, 0.86, 0.02, T_FALL, 2.5e-6) == pytest.approx(expect, rel=2e-3)
    assert m.settle_after(t, rising, 6e-3, 0.02, 2e-6, 2.5e-6) == 0.0  # inside all through
    with pytest.raises(MeasureError, match="not settled"):  # final 3% off: outside at the end
        m.settle_after(t, rising, 6e-3 * 1.03, 0.02, T_FALL, 2.5e-6)
    with pytest.raises(MeasureError, match="not settled"):  # window ends too early
        m.settle_after(t, rising, 6e-3, 0.02, T_FALL, T_FALL + 2 * TAU_W)
    with pytest.raises(MeasureError, match="NaN"):
        m.settle_after(t, np.where(t > 2e-6, np.nan, rising), 6e-3, 0.02, T_FALL, 2.5e-6)


def test_settled_final_mean_and_unsettled():
    t = uneven_time(3e-6, 1e-9, seed=7)
    x = wake_rise(t, 6e-3, 0.0, TAU_W) + 50e-6 * np.sin(2 * np.pi * 37e6 * t)
    assert m.settled_final(t, x, 2e-6, 2.5e-6, 0.02) == pytest.approx(6e-3, rel=1e-3)
    slow = wake_rise(t, 6e-3, 0.0, 400e-9)  # 1.5 us after the edge, still 2.2 % short
    with pytest.raises(MeasureError, match="not settled"):
        m.settled_final(t, slow, 2e-6, 2.5e-6, 0.02)


def test_sleep_mean_rule_known_answer():
    """Leakage 20 nA plus a decay of 5 uA, tau 4 ns, from the PD rise at 1 us: the mean is exact."""
    t = uneven_time(3e-6, 0.05e-9, seed=8)
    tau, rise = 4e-9, 1e-6
    x = 20e-9 + 5e-6 * np.exp(-np.clip(t - rise, 0, None) / tau)

    def exact(a, b):  # mean over [rise + a, rise + b]
        return 20e-9 + 5e-6 * tau * (math.exp(-a / tau) - math.exp(-b / tau)) / (b - a)

    # 20 ns sleep: its second half, 10 to 20 ns (to 19 ns with a 1 ns guard)
    assert m.sleep_mean(t, x, rise, rise + 20e-9) == pytest.approx(exact(10e-9, 20e-9), rel=1e-3)
    assert m.sleep_mean(t, x, rise, rise + 20e-9, guard=1e-9) == pytest.approx(exact(10e-9, 19e-9), rel=1e-3)
    # a long sleep: from 500 ns after the rise, as the pd bench
    assert m.sleep_mean(t, x, rise, rise + 1.5e-6) == pytest.approx(exact(500e-9, 1.5e-6), rel=1e-6)
    with pytest.raises(MeasureError, match="no window"):
        m.sleep_mean(t, x, rise, rise - 1e-9)
    with pytest.raises(MeasureError, match="inside"):  # past the end of the record
        m.sleep_mean(t, x, 2.5e-6, 3.5e-6)


def test_time_to_reach_known_answer():
    t = uneven_time(3e-6, 0.5e-9, seed=9)
    x = wake_rise(t, 0.61, 0.0, 40e-9)  # vbn-like: 90 % at tau ln 10
    assert m.time_to_reach(t, x, T_FALL, 0.9 * 0.61) == pytest.approx(40e-9 * math.log(10), rel=1e-3)
    assert m.time_to_reach(t, x, 2e-6, 0.9 * 0.61) == 0.0  # there already
    with pytest.raises(MeasureError, match="never"):
        m.time_to_reach(t, x, T_FALL, 0.7)


@pytest.mark.parametrize("order", [["a", "b", "c"], ["c", "b", "a"]])
def test_pick_worst_both_orders(order):
    values = {"a": 0.16, "b": 0.21, "c": 0.15}
    figures = {k: values[k] for k in order}
    assert m.pick_worst(figures, "max") == ("b", 0.21)
    assert m.pick_worst(figures, "min") == ("c", 0.15)


def test_pick_worst_bad_input():
    for bad in [{}, {"a": 1.0, "b": float("nan")}, {"a": None}]:
        with pytest.raises(MeasureError):
            m.pick_worst(bad)
    with pytest.raises(MeasureError):
        m.pick_worst({"a": 1.0}, "worst")


# ---------------------------------------------------------------- duty bench's post script


def _duty_post():
    import importlib.util
    spec = importlib.util.spec_from_file_location("duty_post", Path(__file__).parents[1] / "benches" / "duty.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


DUTY = _duty_post()
NS = 1e-9
VDD, F_IDD, F_CM = 1.2, 6e-3, 0.86
# per wake case: supply-current and common-mode time constants, pre's width (s); per sleep: its current (A)
DUTY_TAU = {"long": (60, 60), "s20": (75, 75), "s100": (50, 50), "s300": (70, 105), "cut": (60, 60), "rearm": (65, 65)}
DUTY_WIDTH = {"long": 53, "s20": 41, "s100": 77, "s300": 60, "rearm": 45}
DUTY_SLEEP = {"long": 10e-9, "s20": 2.5e-6, "s100": 70e-9, "s300": 30e-9, "precut": 3.1e-6, "rearm": 15e-9}


def duty_record(folder, tau=None, width=None, sleep_i=None, drop_fall=None, flat=False,
                log="No. of Data Rows : 1\n"):
    """A duty.dat (and run.log) in `folder` with the deck's schedule and known answers: in each
    wake the supply current and IF common mode approach their finals exponentially from the
    sleep's levels, pre pulses for its case's width (2 ns edges) after PD's crossing (in the cut
    wake until 0.6 ns after PD's rise, unless a width is given for it), and vbn and ga rise with
    30 and 40 ns time constants. tau, width and sleep_i override DUTY_TAU, DUTY_WIDTH, DUTY_SLEEP."""
    tau, width = {**DUTY_TAU, **(tau or {})}, {**DUTY_WIDTH, **(width or {})}
    sleep_i = {**DUTY_SLEEP, **(sleep_i or {})}
    t = np.linspace(0, DUTY.T_END, round(DUTY.T_END / (0.5 * NS)) + 1)
    pd = np.full_like(t, VDD)
    idd, cm = np.full_like(t, sleep_i["long"]), np.full_like(t, VDD)
    vbn, ga, pre = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for k, (case, sleep, fall, rise) in enumerate(DUTY.SCHEDULE):
        if case != drop_fall:
            pd -= VDD * np.clip((t - fall) / NS, 0, 1)
        if rise:
            pd += VDD * np.clip((t - rise) / NS, 0, 1)
        tf, tr = fall + 0.5 * NS, (rise + 0.5 * NS if rise else 2 * DUTY.T_END)
        awake, x = (t >= tf) & (t < tr), t - tf
        ti, tv = tau[case][0] * NS, tau[case][1] * NS
        idd = np.where(awake, F_IDD + (sleep_i[sleep] - F_IDD) * np.exp(-x / ti), idd)
        cm = np.where(awake, F_CM + (VDD - F_CM) * np.exp(-x / tv), cm)
        vbn = np.where(awake, 0.61 * (1 - np.exp(-x / 30e-9)), vbn)
        ga = np.where(awake, 0.61 * (1 - np.exp(-x / 40e-9)), ga)
        nxt = DUTY.SCHEDULE[k + 1][1] if k + 1 < len(DUTY.SCHEDULE) else None
        if nxt:
            idd = np.where(t >= tr, sleep_i[nxt], idd)
            cm = np.where(t >= tr, VDD, cm)
        end = tr + 0.6 * NS if case == "cut" and case not in width else tf + 1 * NS + width[case] * NS
        pre += trapezoids(t, [(tf + 1 * NS, end)], edge=2e-9, high=VDD)
    ga_name = "v(xdut.xgm_ga)" if flat else "v(xdut.xgm.ga)"
    names = ["time", "i(vdd)", "v(pd)", "v(ifp)", "v(ifn)", "v(xdut.pre)", "v(xdut.vbn)", ga_name]
    cols = [t, -idd, pd, cm + 0.01, cm - 0.01, pre, vbn, ga]
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "duty.dat", np.column_stack(cols), fmt="%.12e", header=" ".join(names), comments="")
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def duty_figures(folder, capsys):
    DUTY.main(folder, VDD)
    out = capsys.readouterr().out
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}


def duty_settle_ns(case, sleep):
    ti, tv = DUTY_TAU[case]
    return max(ti * math.log((F_IDD - DUTY_SLEEP[sleep]) / (0.02 * F_IDD)), tv * math.log((VDD - F_CM) / (0.02 * F_CM)))


@pytest.mark.parametrize("flat", [False, True])  # schematic or extracted (flattened) column names
def test_duty_post_known_answers(tmp_path, capsys, flat):
    f = duty_figures(duty_record(tmp_path / "run", flat=flat), capsys)
    for case, sleep in [("long", "long"), ("s20", "s20"), ("s100", "s100"), ("s300", "s300"), ("rearm", "rearm")]:
        assert f[f"settle_{case}_us"] * 1e3 == pytest.approx(duty_settle_ns(case, sleep), rel=1e-3), case
        assert f[f"pulse_{case}_ns"] == pytest.approx(DUTY_WIDTH[case], abs=1e-3), case
        assert f[f"t90_vbn_{case}_ns"] == pytest.approx(30 * math.log(10), rel=1e-3)
        assert f[f"t90_ga_{case}_ns"] == pytest.approx(40 * math.log(10), rel=1e-3)
    for sleep, i in DUTY_SLEEP.items():
        assert f[f"sleep_{sleep}_ua"] == pytest.approx(i * 1e6, rel=1e-3, abs=1e-4), sleep
    # worst picks: s300's common mode (105 ns) is slower than its current and than every other wake
    assert f["settle_us"] * 1e3 == pytest.approx(duty_settle_ns("s300", "s300"), rel=1e-3)
    assert f["sleep_idd_ua"] == pytest.approx(3.1, rel=1e-3)  # precut, not s20
    assert (f["pulse_min_ns"], f["pulse_max_ns"]) == (pytest.approx(41, abs=1e-3), pytest.approx(77, abs=1e-3))
    assert f["cut_pre_fall_ns"] == pytest.approx(0.6, abs=1e-3)
    assert f["final_idd_ma"] == pytest.approx(6.0, rel=1e-4) and f["final_cm_v"] == pytest.approx(0.86, rel=1e-4)


def test_duty_post_worst_first_in_order(tmp_path, capsys):
    """The worst wake, sleep and pulses first in the schedule (long) this time: still picked."""
    run = duty_record(tmp_path / "run", tau={"long": (100, 100), "s300": (70, 70)}, sleep_i={"long": 4e-6},
                      width={"long": 35, "s20": 41, "s100": 50})
    f = duty_figures(run, capsys)
    assert f["settle_us"] * 1e3 == pytest.approx(100 * math.log((F_IDD - 4e-6) / (0.02 * F_IDD)), rel=1e-3)
    assert f["sleep_idd_ua"] == pytest.approx(4.0, rel=1e-3)
    assert (f["pulse_min_ns"], f["pulse_max_ns"]) == (pytest.approx(35, abs=1e-3), pytest.approx(60, abs=1e-3))


@pytest.mark.parametrize("fault, match", [
    (dict(log=None), "missing"),                                       # no run.log
    (dict(log="Warning: Transient op started\n"), "operating point"),  # ngspice's fallback
    (dict(drop_fall="s100"), "crossings"),                             # a missing PD edge
    (dict(width={"long": 8000}), "pulses"),                            # pre high across later PD falls
    (dict(width={"cut": 15}), "not made"),                             # pre over before PD's re-assertion
    (dict(tau={"s20": (600, 600)}), "not settled"),                    # a wake still settling at its end
    (dict(tau={"long": (400, 400)}), "final"),                         # the reference wake unsettled
])
def test_duty_post_bad_runs_fail(tmp_path, fault, match):
    folder = duty_record(tmp_path / "run", **fault)
    with pytest.raises(MeasureError, match=match):
        DUTY.main(folder, VDD)


def test_duty_post_garbled_file_or_no_supply(tmp_path):
    folder = duty_record(tmp_path / "run")
    lines = (folder / "duty.dat").read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    (folder / "duty.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        DUTY.main(folder, VDD)
    with pytest.raises(MeasureError, match="supply voltage"):
        DUTY.main(duty_record(tmp_path / "ok"), float("nan"))
