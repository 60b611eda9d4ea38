"""Tests of docs/datasheet.py, which writes the datasheet from sign-off runs (no ngspice, no plots).

The case tests/cases/datasheet_run is a small run (report.json, spec/values.csv) of the
configuration tests/cases/datasheet_conf.toml, which includes tests/cases/datasheet_limits.toml.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))

import datasheet  # noqa: E402
import results  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONF = CASES / "datasheet_conf.toml"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def copy_run(tmp_path):
    run = tmp_path / "datasheet_run"
    shutil.copytree(CASES / "datasheet_run", run)
    return run


def table_lines(run_dir, locked=True):
    run = datasheet.read_run(run_dir, CONF)
    return {line.split(" | ")[1]: line for line in datasheet.param_table([run], locked).splitlines()[2:]}


def cells_of(line):
    return [c.strip() for c in line.strip("|").split("|")]


def test_min_typ_max_in_both_orders():
    rows = table_lines(CASES / "datasheet_run")
    # gain: the greatest (ss_cold) comes before the least (ff_hot); nf: the least (ss_cold) first
    assert cells_of(rows["gain"])[2:6] == ["4 (ff_hot)", "5", "6 (ss_cold)", "dB"]
    assert cells_of(rows["nf"])[2:6] == ["8 (ss_cold)", "9", "10.5 (ss_hot)", "dB"]
    g = cells_of(rows["gain"])
    assert g[6:] == ["at least 3", "every corner", "met", "extracted, run datasheet_run"]
    assert cells_of(rows["nf"])[6] == "at most 13"
    # a 3-sigma row: its two bounds, the mean between them, at tt
    off = cells_of(rows["offset"])
    assert off[2:5] == ["-9 (tt, 3 sigma)", "-1 (mean)", "7 (tt, 3 sigma)"]
    assert off[6:8] == ["at least -25, at most 25", "tt; 24 mismatch samples, mean +/- 3 sigma"]
    # the project's own row over samples at ss_hot alone: no tt figure, least and greatest sample
    mm = cells_of(table_lines(CASES / "datasheet_run", locked=False)["gain_mm"])
    assert mm[2:5] == ["4.6 (ss_hot, sample 2)", "no tt figure", "4.9 (ss_hot, sample 3)"]


def test_rows_not_run_print_not_run_never_blank_or_zero():
    rows = table_lines(CASES / "datasheet_run")
    for name, state in (("iip3", "pending, not run"), ("iip3_stretch", "not run (stretch)")):
        c = cells_of(rows[name])
        assert c[2:5] == ["not run"] * 3, rows[name]
        assert c[5] == "dBm" and c[8] == state and c[9].startswith("model, run ")
    assert "| 0 |" not in "\n".join(rows.values())


def test_model_figures_fill_the_model_rows(tmp_path):
    run = copy_run(tmp_path)
    with open(run / "spec" / "values.csv", "a") as f:
        for corner, v in (("tt", -1.5), ("ss_cold", -2.5), ("ss_hot", -1.0), ("ff_hot", -3.0)):
            f.write(f"iip3,{corner},{v},dBm,configured\n")
            f.write(f"iip3_stretch,{corner},{v},dBm,configured\n")
    report = json.loads((run / "report.json").read_text())
    items = report["checks"]["spec"]["items"]
    items[2] = {"name": "iip3", "status": "pass", "text": "-3 dBm (at least -4) at ff_hot; 4 values from -3 to -1"}
    report["checks"]["spec"]["notes"] = ["stretch row iip3_stretch, missed: -3 dBm (at least 0) at ff_hot"]
    (run / "report.json").write_text(json.dumps(report))
    rows = table_lines(run)
    c = cells_of(rows["iip3"])
    assert c[2:5] == ["-3 (ff_hot)", "-1.5", "-1 (ss_hot)"]
    assert c[8:] == ["met", "model, run datasheet_run"]
    assert cells_of(rows["iip3_stretch"])[8] == "unmet (stretch)"
    # the gain plot's model series comes from a model.gain_db row, when there is one
    vals, row, _ = datasheet.row_values([datasheet.read_run(run, CONF)], "model.iip3_dbm")
    assert vals == {"tt": -1.5, "ss_cold": -2.5, "ss_hot": -1.0, "ff_hot": -3.0} and row["name"] == "iip3"


@pytest.mark.parametrize("line", [
    "gain,tt",                              # short line
    "gain,tt,5.0,dB,configured,extra",      # long line
    "gain,tt,five,dB,configured",           # no number
    "gain,fast_cold,5.0,dB,configured",     # no such corner
    "nothing,tt,5.0,dB,configured",         # a row the configuration does not have
])
def test_garbled_values_line_fails(tmp_path, line):
    run = copy_run(tmp_path)
    with open(run / "spec" / "values.csv", "a") as f:
        f.write(line + "\n")
    with pytest.raises((datasheet.DatasheetError, results.ResultsError)):
        datasheet.read_run(run, CONF)


@pytest.mark.parametrize("missing", ["spec/values.csv", "report.json"])
def test_missing_run_file_fails(tmp_path, missing):
    run = copy_run(tmp_path)
    (run / missing).unlink()
    with pytest.raises((datasheet.DatasheetError, results.ResultsError)):
        datasheet.read_run(run, CONF)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(CASES / "datasheet_run", tmp_path / "no_such.toml")


def test_run_judged_another_limit_or_lost_a_row_fails(tmp_path):
    run = copy_run(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][0]["text"] = "4 dB (at least 2) at ff_hot"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="at least 2"):
        datasheet.param_table([datasheet.read_run(run, CONF)])
    del report["checks"]["spec"]["items"][0]
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="0 items for the row gain"):
        datasheet.param_table([datasheet.read_run(run, CONF)])


def test_source_follows_signoffs_netlist_column(tmp_path):
    run = copy_run(tmp_path)
    csv = run / "spec" / "values.csv"
    csv.write_text(csv.read_text().replace("configured", "layout", 4))
    assert cells_of(table_lines(run)["gain"])[9] == "extracted, run datasheet_run"
    csv.write_text(csv.read_text().replace("layout", "schematic", 4))
    assert cells_of(table_lines(run)["gain"])[9] == "schematic, run datasheet_run"


def test_pending_rows_each_shortened(tmp_path):
    rows = datasheet.read_pending(CASES / "datasheet_pending")
    assert rows == [
        ("hoplin:spec:iip3", "the model is not built yet, so no model IIP3 exists"),
        ("hoplin:spec:i0mm", "missed at ss_cold after three attempts (design notes, items 9 to 11; and 15)"),
        ("model", 'not built: the model bench "model"'),
    ]
    bad = tmp_path / "pending"
    bad.write_text("hoplin:spec:iip3\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(bad)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(tmp_path / "none")


def test_readme_section_needed(tmp_path):
    p = tmp_path / "README.md"
    p.write_text("# x\n\n## What is not done\n\n- the model\n\n## Files\n\n- a\n")
    assert datasheet.readme_not_done(p) == "- the model"
    p.write_text("# x\n\n## Files\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.readme_not_done(p)


def test_two_tone_levels_known_answer():
    # fundamentals at -26 dBV (peak), lower IM3 at -90 dBV and upper at -92 dBV at -36 dBm a tone;
    # 6 dB more input: fundamentals +6 dB, IM3 +18 dB. Lower side: IIP3 = -36 + 64/2 = -4 dBm,
    # OIP3 = -26 + 32 = +6 dBV; upper side -3 dBm, so the lower one is the figure.
    t = np.arange(0, 300e-9 + 1e-13, 0.05e-9)
    recs = []
    for step in (0.0, 6.0):
        a, lo, hi = (10 ** ((x + k * step) / 20) for x, k in ((-26, 1), (-90, 3), (-92, 3)))
        v = (a * np.cos(2 * np.pi * 95e6 * t) + a * np.cos(2 * np.pi * 105e6 * t + 0.3)
             + lo * np.cos(2 * np.pi * 85e6 * t + 1.0) + hi * np.cos(2 * np.pi * 115e6 * t - 0.7))
        recs.append((t, v))
    r = datasheet.two_tone_levels(recs, (-36.0, -30.0))
    assert r["side"] == "lower"
    assert r["iip3"] == pytest.approx(-4.0, abs=0.01)
    assert r["oip3"] == pytest.approx(6.0, abs=0.01)
    assert r["fund"] == pytest.approx([-26.0, -20.0], abs=0.01)
    assert r["im3"] == pytest.approx([-90.0, -72.0], abs=0.01)
    assert r["slope_im3"] == pytest.approx(3.0, abs=0.01)


def test_wake_curve_known_answer():
    # IF tone of final amplitude 2 x EMF (6.02 dB) rising as 1 - exp(-t/40 ns) after the PD edge
    # at 100 ns; asleep 100 dB below. 1 dB below final at 40 ns x ln(1/0.109) = 88.6 ns after the
    # edge, so the last IF period outside the band ends 90 ns after it. Common mode 1.2 V asleep,
    # settling to 0.9 V.
    emf, edge, end, tau = 28.28e-3, 100e-9, 2200e-9, 40e-9
    t = np.arange(0, end + 1e-13, 0.1e-9)   # fine: the linear interpolant of a sine reads (w h)^2 / 12 low
    x = np.clip(t - edge, 0, None)
    env = np.where(t < edge, 2 * emf * 1e-5, 2 * emf * (1 - np.exp(-x / tau)))
    vd = env * np.cos(2 * np.pi * 100e6 * t)
    cm = np.where(t < edge, 1.2, 0.9 + 0.3 * np.exp(-x / tau))
    w = datasheet.wake_curve(t, cm + vd / 2, cm - vd / 2, emf, edge, end, 100e6)
    assert w["settle"] == pytest.approx(90e-9, abs=1e-12)
    assert w["final_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert w["t"][0] == pytest.approx(-45e-9) and np.all(w["rel_db"][:5] < -90)
    assert w["cm"][:5] == pytest.approx(1.2) and w["cm"][-1] == pytest.approx(0.9, abs=1e-6)
    late = w["t"] > 1e-6
    assert np.all(np.abs(w["rel_db"][late]) < 0.01)


def test_gds_pins_known_places(tmp_path):
    if not os.path.exists(PYTHON_EXE):
        pytest.fail(f"no Python with KLayout's module at {PYTHON_EXE} (PYTHON_EXE)")
    gds = tmp_path / "cell.gds"
    make = ("import klayout.db as db, sys\n"
            "ly = db.Layout(); ly.dbu = 0.001; c = ly.create_cell('hoplin')\n"
            "def pin(layer, box, name, text=True):\n"
            "    b = db.DBox(*box); c.shapes(ly.layer(layer, 2)).insert(b)\n"
            "    if text: c.shapes(ly.layer(layer, 2)).insert(db.DText(name, b.center().x, b.center().y))\n"
            "c.shapes(ly.layer(8, 0)).insert(db.DBox(-10, 0, 90, 50))\n"
            "pin(126, (10, 0, 22, 2), 'rfp')\n"
            "pin(30, (-10, 20, -9.4, 20.3), 'pd')\n"
            "pin(50, (40, 48, 42, 50), 'ifp')\n"
            "pin(8, (30, 30, 31, 31), 'x', text=False)\n"
            "ly.write(sys.argv[1])\n")
    res = subprocess.run([PYTHON_EXE, "-c", make, str(gds)], capture_output=True, text=True, timeout=120)
    assert res.returncode == 0, res.stderr
    info = datasheet.read_gds(gds, PYTHON_EXE, ["rfp", "pd", "ifp"])
    assert info["cell"] == "hoplin" and info["box"] == pytest.approx([-10, 0, 90, 50])
    cx, cy, w, h, edge = datasheet.pin_place(info, "rfp")
    assert (cx, cy, w, h, edge) == (pytest.approx(26.0), pytest.approx(1.0), pytest.approx(12.0),
                                    pytest.approx(2.0), "bottom")
    assert info["pins"]["rfp"]["layer"] == "TopMetal1"
    assert datasheet.pin_place(info, "pd")[2:] == (pytest.approx(0.6), pytest.approx(0.3), "left")
    assert datasheet.pin_place(info, "pd")[:2] == (pytest.approx(0.3), pytest.approx(20.15))
    assert datasheet.pin_place(info, "ifp")[4] == "top" and info["pins"]["ifp"]["layer"] == "Metal4"
    with pytest.raises(datasheet.DatasheetError, match="ports"):
        datasheet.read_gds(gds, PYTHON_EXE, ["rfp", "pd", "ifp", "vdd"])
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_gds(tmp_path / "none.gds", PYTHON_EXE, ["rfp"])


def test_whole_run_stops_on_a_missing_run(tmp_path):
    out = tmp_path / "datasheet.md"
    with pytest.raises((datasheet.DatasheetError, results.ResultsError)):
        datasheet.main(["--run", "x", "--out", str(out), str(tmp_path / "nothing") + "=" + str(CONF)])
    assert not out.exists()
