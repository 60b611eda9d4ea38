"""Tests of the IF filter's bench readings that are not in hoplin.response: the CMFB bench's
double-injection reading on a known loop in ngspice, and its copy of the filter's level above."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gmc_cmfb  # noqa: E402
from hoplin.measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_cmfb_reading_on_a_known_loop(tmp_path):
    shutil.copy(CASES / "middlebrook_loop.cir", tmp_path)
    run = subprocess.run(["ngspice", "-b", "middlebrook_loop.cir"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    f, t = gmc_cmfb.loop_gain(tmp_path, "n1", 0)
    # T = 8 / (1 + j f / 796 kHz): the loading of both sides kept, the sign positive
    want = 8 / (1 + 1j * f / (1 / (2 * np.pi * 200 * 1e-9)))
    assert np.allclose(t, want, rtol=1e-3)
    m = gmc_cmfb.margin(tmp_path, "n1", 0)
    assert m["f_unity"] == pytest.approx(796e3 * np.sqrt(63), rel=0.01)
    assert m["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(63))), abs=0.5)


def test_cmfb_reading_refuses_a_missing_injection(tmp_path):
    (tmp_path / "cmfb_n1_0_v.dat").write_text(" frequency v(x) v(x) v(y) v(y)\n 1e3 1 0 1 0\n")
    with pytest.raises(MeasureError):
        gmc_cmfb.loop_gain(tmp_path, "n1", 0)


def test_broken_copy_moves_only_the_cmfb_output():
    text = gmc_cmfb.broken("n2")
    lines = text.splitlines()
    assert lines[0].startswith(".subckt hoplin_gmc_brk ") and lines[0].endswith(" cfo vcf2")
    assert lines[-1] == ".ends hoplin_gmc_brk"
    cm2 = [l for l in lines if l.startswith("XCM2 ")]
    assert cm2 == ["XCM2 n2p n2n vcm cfo vbn pdi pdb vdd vss hoplin_gmc_cmfb"]
    original = (ROOT / "cells" / "hoplin_gmc.spice").read_text()
    units = [l for l in lines if l.endswith("hoplin_gmc_unit")]
    assert len(units) == 8 and all(l in original for l in units)


def test_cmfb_worse_code_in_both_orders():
    a = {"pm_deg": 50.0, "f_unity": 1e7, "dc_gain_db": 40.0}
    b = {"pm_deg": 70.0, "f_unity": 2e7, "dc_gain_db": 41.0}
    assert gmc_cmfb.worst({0: a, 31: b}) == (0, a)
    assert gmc_cmfb.worst({0: b, 31: a}) == (31, a)
    with pytest.raises(MeasureError):
        gmc_cmfb.worst({0: {"pm_deg": float("nan")}, 31: b})


def test_env_needs_signoff(monkeypatch):
    from hoplin import gmc
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="not run by signoff"):
        gmc.Env()
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/c")
    monkeypatch.setenv("SIGNOFF_VDD", "12")
    with pytest.raises(MeasureError, match="not a supply"):
        gmc.Env()
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(MeasureError, match="not a number"):
        gmc.Env()
