"""Tests of the benches' post scripts whose windows were set by the runs on the extracted mixer:
conv.py (its --window for conv_mm), offset.py and pd.py. Each writes a wrdata table of known
answer into a temporary folder and runs the script's main on it."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import conv  # noqa: E402
import offset  # noqa: E402
import pd  # noqa: E402
from hoplin import measure  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.12e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def conv_table(folder, t_end, gain_db, early_gain_db=None, t_change=0.0):
    """IF difference at 100 MHz with the gain gain_db after t_change (early_gain_db before)."""
    t = np.arange(0.0, t_end + 1e-15, 2.5e-12)
    amp = conv.EMF_RF * 10 ** (gain_db / 20)
    if early_gain_db is not None:
        amp = np.where(t < t_change, conv.EMF_RF * 10 ** (early_gain_db / 20), amp)
    vd = amp * np.cos(2 * math.pi * measure.F_IF * t)
    write_table(folder / "conv.dat", {"time": t, "v(ifp)": 0.9 + vd / 2, "v(ifn)": 0.9 - vd / 2,
                                      "i(vdd)": np.full_like(t, -6e-3), "v(vdd)": np.full_like(t, 1.2)})


def printed(capsys):
    out = capsys.readouterr().out
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines() if "=" in line)}


def test_conv_known_gain_default_and_short_window(tmp_path, capsys):
    conv_table(tmp_path, 70e-9, 5.0)
    conv.cli([str(tmp_path)])
    assert printed(capsys)["gain_db"] == pytest.approx(5.0, abs=0.01)
    conv.cli([str(tmp_path), "--window", "30", "40"])
    got = printed(capsys)
    assert got["gain_db"] == pytest.approx(5.0, abs=0.01)
    assert got["power_mw"] == pytest.approx(7.2, abs=0.01)


def test_conv_window_is_the_one_named(tmp_path, capsys):
    # 2 dB until 50 ns, 8 dB after: the default window (60 to 70 ns) reads 8 dB, 30 to 40 ns 2 dB
    conv_table(tmp_path, 70e-9, 8.0, early_gain_db=2.0, t_change=50e-9)
    conv.cli([str(tmp_path)])
    assert printed(capsys)["gain_db"] == pytest.approx(8.0, abs=0.01)
    conv.cli([str(tmp_path), "--window", "30", "40"])
    assert printed(capsys)["gain_db"] == pytest.approx(2.0, abs=0.01)


def test_conv_window_past_the_run_or_reversed_fails(tmp_path):
    conv_table(tmp_path, 65e-9, 5.0)
    with pytest.raises(measure.MeasureError):
        conv.cli([str(tmp_path)])                      # the default window ends at 70 ns
    with pytest.raises(measure.MeasureError):
        conv.cli([str(tmp_path), "--window", "40", "30"])


def test_conv_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        conv.cli([str(tmp_path)])                      # no conv.dat
    (tmp_path / "conv.dat").write_text("time v(ifp)\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        conv.cli([str(tmp_path)])


def offset_table(folder, t_end, early_mv, late_mv, t_change=30e-9):
    t = np.arange(0.0, t_end + 1e-15, 5e-12)
    dc = np.where(t < t_change, early_mv, late_mv) * 1e-3
    ripple = 0.05 * np.sin(2 * math.pi * 2 * measure.F_LO * t)   # LO harmonic on the IF
    write_table(folder / "offset.dat", {"time": t, "v(ifp)": 0.9 + dc / 2 + ripple,
                                        "v(ifn)": 0.9 - dc / 2 + ripple})


def test_offset_reads_the_settled_window_with_its_sign(tmp_path, capsys):
    offset_table(tmp_path, 40e-9, early_mv=10.0, late_mv=-3.0)
    offset.main(tmp_path)
    assert printed(capsys)["vos_mv"] == pytest.approx(-3.0, abs=0.01)


def test_offset_short_run_fails(tmp_path):
    offset_table(tmp_path, 35e-9, early_mv=0.0, late_mv=3.0)
    with pytest.raises(measure.MeasureError):
        offset.main(tmp_path)


def pd_folder(folder, log_text="ngspice log\n"):
    t = np.arange(0.0, pd.T_END + 1e-15, 20e-12)
    idd = np.where(t < pd.T_EDGE, 6.0e-3, 2.0e-6)                 # 6 mA active, 2 uA asleep
    idd = idd + 1e-4 * np.sin(2 * math.pi * measure.F_LO * t)     # LO current, cancels over periods
    write_table(folder / "pd.dat", {"time": t, "i(vdd)": -idd, "v(ibias)": np.full_like(t, 0.5)})
    if log_text is not None:
        (folder / "run.log").write_text(log_text)


def test_pd_known_sleep_and_active_current(tmp_path, capsys):
    pd_folder(tmp_path)
    pd.main(tmp_path)
    got = printed(capsys)
    assert got["idd_ua"] == pytest.approx(2.0, abs=0.01)
    assert got["active_idd_ma"] == pytest.approx(6.0, abs=0.001)


def test_pd_missing_log_or_transient_op_fails(tmp_path):
    pd_folder(tmp_path, log_text=None)
    with pytest.raises(measure.MeasureError):
        pd.main(tmp_path)
    pd_folder(tmp_path, log_text="Warning: Transient op started\nTransient op finished successfully\n")
    with pytest.raises(measure.MeasureError):
        pd.main(tmp_path)


def test_conv_command_line_exit_code(tmp_path):
    conv_table(tmp_path, 65e-9, 5.0)                   # ends before the default window's end
    r = subprocess.run([sys.executable, str(ROOT / "benches" / "conv.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0
