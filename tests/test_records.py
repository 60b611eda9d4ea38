"""Known-answer tests of the records' arithmetic and readers (records/): the P1dB finder, the
intercept fit, the statistics, the post scripts on synthetic records, and missing or garbled
results, which must fail. No ngspice and no matplotlib."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from hoplin.measure import MeasureError
from records import analysis, post_p1db, post_twotone, report, results
from records.analysis import RecordError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


def dbm_of_emf(e, r=100.0):
    return 10 * math.log10((e / math.sqrt(2)) ** 2 / (4 * r) / 1e-3)


# ---------------------------------------------------------------- P1dB finder


def cubic_fund(a, a1=2.0, a3=0.5):
    """Fundamental amplitude of y = a1 x - a3 x^3 driven by x = a cos: a1 a - (3/4) a3 a^3."""
    return a1 * a - 0.75 * a3 * a ** 3


def test_p1db_on_a_cubic_with_known_point():
    a1, a3 = 2.0, 0.5
    a_1db = math.sqrt((1 - 10 ** (-1 / 20)) / 0.75 * a1 / a3)  # amplitude where the gain is 1 dB down
    exact = dbm_of_emf(a_1db)
    p = np.arange(exact - 20, exact + 4, 2.0) + 0.3  # 2 dB steps, none on the point itself
    e = np.array([analysis.emf_peak(x) for x in p])
    g = 20 * np.log10(cubic_fund(e, a1, a3) / e)
    r = analysis.compression_point(p, g)
    assert r["p1db_in_dbm"] == pytest.approx(exact, abs=0.15)  # a factor of 2 would be 3 or 6 dB off
    assert r["gain_ref_db"] == pytest.approx(20 * math.log10(a1), abs=0.02)  # 0.01 dB compressed already
    assert r["gain_at_db"] == pytest.approx(r["gain_ref_db"] - 1)
    # the cubic's IIP3 lies 9.64 dB above its input P1dB
    a_ip3 = math.sqrt(4 / 3 * a1 / a3)
    assert dbm_of_emf(a_ip3) - r["p1db_in_dbm"] == pytest.approx(9.64, abs=0.2)


def test_p1db_on_a_tanh_with_known_point():
    """A tanh limiter's fundamental, from one period of tanh(a cos); the 1 dB point by bisection."""
    th = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def gain(a):
        return 2 * np.mean(np.tanh(a * np.cos(th)) * np.cos(th)) / a

    lo, hi = 0.01, 3.0
    target = gain(1e-4) * 10 ** (-1 / 20)
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gain(mid) > target else (lo, mid)
    exact = dbm_of_emf(lo)
    p = np.arange(exact - 21, exact + 6, 1.5)
    g = [20 * math.log10(gain(analysis.emf_peak(x))) for x in p]
    r = analysis.compression_point(p, g)
    assert r["p1db_in_dbm"] == pytest.approx(exact, abs=0.1)
    # the order of the points given does not matter
    order = np.random.default_rng(3).permutation(len(p))
    assert analysis.compression_point(p[order], np.array(g)[order])["p1db_in_dbm"] == pytest.approx(r["p1db_in_dbm"])


def test_p1db_fails_when_it_cannot_decide():
    p = [-30, -20, -10, 0]
    with pytest.raises(RecordError, match="never falls"):
        analysis.compression_point(p, [5.0, 5.0, 4.8, 4.5])  # the sweep stops before compression
    with pytest.raises(RecordError, match="at least 3"):
        analysis.compression_point([-30, -20], [5.0, 3.0])
    with pytest.raises(RecordError, match="finite"):
        analysis.compression_point(p, [5.0, float("nan"), 4.0, 3.0])
    with pytest.raises(RecordError, match="repeated"):
        analysis.compression_point([-30, -20, -20, 0], [5.0, 5.0, 4.0, 3.0])
    with pytest.raises(RecordError, match="lengths"):
        analysis.compression_point(p, [5.0, 4.0, 3.0])


def test_emf_of_available_power():
    assert analysis.emf_peak(-30) == pytest.approx(28.284e-3, rel=1e-4)  # the benches' -30 dBm
    assert analysis.emf_peak(-36) == pytest.approx(14.17e-3, rel=1e-3)


# ---------------------------------------------------------------- intercept fit


def synthetic(iip3, gain=5.0, levels=(-40, -35, -30)):
    p = np.array(levels, dtype=float)
    fund = p + gain
    im3 = 3 * p - 2 * iip3 + gain  # meets the fundamental at p = iip3
    return p, fund, im3


@pytest.mark.parametrize("iip3", [2.0, -3.5])
def test_intercept_of_lines_of_slope_1_and_3(iip3):
    p, f, m = synthetic(iip3)
    for slopes in ((1.0, 3.0), None):
        r = analysis.intercept(p, f, m, slopes=slopes)
        assert r["iip3_dbm"] == pytest.approx(iip3, abs=1e-9)  # a swapped sign would give -iip3
        assert r["oip3_db"] == pytest.approx(iip3 + 5.0, abs=1e-9)
        assert r["slope_fund"] == pytest.approx(1.0) and r["slope_im3"] == pytest.approx(3.0)
    # one level alone gives the same by Pin + (fund - IM3) / 2
    assert p[0] + (f[0] - m[0]) / 2 == pytest.approx(iip3)


def test_intercept_held_slopes_average_scatter_and_free_slope_shows_it():
    p, f, m = synthetic(1.0, levels=(-40, -35, -30, -25))
    m = m + np.array([0.2, -0.2, -0.2, 0.2])  # scatter with zero mean
    r = analysis.intercept(p, f, m)
    assert r["iip3_dbm"] == pytest.approx(1.0, abs=1e-9)
    m2 = m + 0.1 * (p + 32.5)  # an IM3 slope of 3.1
    assert analysis.intercept(p, f, m2)["slope_im3"] == pytest.approx(3.1, abs=1e-9)


def test_intercept_fails_out_of_range():
    p, f, m = synthetic(-35.0)  # lines meeting inside the levels: not weak-signal data
    with pytest.raises(RecordError, match="below the fundamental|inside"):
        analysis.intercept(p, f, m)
    p, f, m = synthetic(1.0)
    with pytest.raises(RecordError, match="two different"):
        analysis.intercept(p[:1], f[:1], m[:1])
    with pytest.raises(RecordError, match="finite"):
        analysis.intercept(p, f, [m[0], float("inf"), m[2]])
    with pytest.raises(RecordError, match="no crossing"):
        analysis.intercept(p, f, m, slopes=(1.0, 1.0))


def test_model_lines_meet_at_the_iip3():
    fund, im3 = analysis.model_lines([-30.0, 1.5], 5.0, 1.5)
    assert fund[0] == pytest.approx(20 * math.log10(analysis.emf_peak(-30)) + 5.0)
    assert im3[1] == pytest.approx(fund[1])
    assert im3[0] == pytest.approx(fund[0] - 2 * 31.5)


# ---------------------------------------------------------------- statistics


def test_statistics_known_list_in_both_orders():
    v = [4.0, 1.0, 5.0, 2.0, 3.0]
    s = analysis.statistics(v)
    assert s["n"] == 5
    assert s["mean"] == pytest.approx(3.0)
    assert s["sigma"] == pytest.approx(math.sqrt(2.5))  # sample sigma (n - 1)
    assert (s["min"], s["max"]) == (1.0, 5.0)
    assert s["mean_minus_3sigma"] == pytest.approx(3.0 - 3 * math.sqrt(2.5))
    assert analysis.statistics(sorted(v)) == s
    assert analysis.statistics(sorted(v, reverse=True)) == s


def test_statistics_fail_on_too_few_or_garbled():
    with pytest.raises(RecordError, match="at least 2"):
        analysis.statistics([1.0])
    with pytest.raises(RecordError, match="finite"):
        analysis.statistics([1.0, float("nan"), 2.0])


# ---------------------------------------------------------------- run folders


def run_folder(tmp_path, bench, points):
    """A run folder as signoff leaves it: {point name: case file or None (no post.log)}."""
    folder = tmp_path / "run"
    for name, case in points.items():
        d = folder / "spec" / bench / name
        d.mkdir(parents=True)
        (d / "run.log").write_text("ngspice\n")
        if case:
            shutil.copy(CASES / case, d / "post.log")
    return folder


def test_single_run_reads_a_good_result(tmp_path):
    f = results.single(run_folder(tmp_path, "p1db", {"tt_emf_rf_0.0282843": "records_post_p1db_good.log"}), "p1db")
    assert f["gain_db"] == 5.1622 and f["p_in_dbm"] == -30.0013
    f = results.single(run_folder(tmp_path / "b", "twotone_sweep", {"tt_x": "records_post_twotone_good.log"}),
                       "twotone_sweep")
    assert f["iip3_dbm"] == 0.1867


@pytest.mark.parametrize("case,match", [
    ("records_post_p1db_garbled.log", "not finite"),
    ("records_post_p1db_cut.log", "no gain_first_db"),
    ("records_post_p1db_twice.log", "twice"),
    ("records_post_p1db_traceback.log", "no gain_db"),
    (None, "cannot read"),
])
def test_single_run_fails_on_missing_or_garbled_result(tmp_path, case, match):
    folder = run_folder(tmp_path, "p1db", {"tt_emf_rf_0.0282843": case})
    with pytest.raises(results.RecordError, match=match):
        results.single(folder, "p1db")
    assert results.state(folder, "p1db").startswith("failed")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(results.RecordError, match="no such folder"):
        results.single(tmp_path / "nothing", "p1db")
    assert results.state(tmp_path / "nothing", "p1db") == "missing"


def test_sample_record_counts_finished_failed_and_not_run(tmp_path):
    folder = run_folder(tmp_path, "mm_record", {"ss_hot_sample_1": "records_post_twotone_good.log",
                                               "ss_hot_sample_2": "records_post_p1db_good.log",  # wrong figures
                                               "ss_hot_sample_4": "records_post_twotone_good.log",
                                               "ss_hot_sample_5": None})  # started, no post.log
    ok, bad = results.samples(folder, "mm_record", "ss_hot", 6)
    assert sorted(ok) == [1, 4]
    assert bad[3] == "not run" and bad[6] == "not run"
    assert bad[5] == results.NO_POST
    assert "no p_tone_dbm, fund_lower_dbv" in bad[2]
    assert results.state(folder, "mm_record", 6) == "partial: 2 of 6 samples"


# ---------------------------------------------------------------- post scripts on synthetic records


def write_dat(path, t, cols):
    names = ["time", *cols]
    data = np.column_stack([t, *cols.values()])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, data, fmt="%.12e")


def twotone_record(folder, p_tone=-30.0, gain=5.0, iip3=(1.0, 2.0), t_stop=300e-9):
    t = np.linspace(0, t_stop, int(round(t_stop / 5e-12)) + 1)
    e = analysis.emf_peak(p_tone)
    emf = e * (np.sin(2 * np.pi * 1.895e9 * t) + np.sin(2 * np.pi * 1.905e9 * t))
    a = e * 10 ** (gain / 20)
    im = [a * 10 ** (-2 * (x - p_tone) / 20) for x in iip3]  # fund - IM3 = 2 (IIP3 - Pin) dB
    vif = (a * np.cos(2 * np.pi * 95e6 * t) + a * np.cos(2 * np.pi * 105e6 * t + 1)
           + im[0] * np.cos(2 * np.pi * 85e6 * t + 2) + im[1] * np.cos(2 * np.pi * 115e6 * t + 3))
    write_dat(folder / "twotone.dat", t, {"v(ifp)": vif / 2, "v(ifn)": -vif / 2, "v(erfp)": emf / 2, "v(erfn)": -emf / 2})


def test_post_twotone_known_answer(tmp_path, monkeypatch):
    twotone_record(tmp_path, p_tone=-35.0, gain=5.0, iip3=(1.0, 2.5))
    monkeypatch.setenv("SIGNOFF_EMF_TONE", f"{analysis.emf_peak(-35.0):.7g}")
    f = post_twotone.figures(tmp_path)
    assert f["p_tone_dbm"] == pytest.approx(-35.0, abs=1e-4)
    assert f["gain_db"] == pytest.approx(5.0, abs=0.01)
    assert f["iip3_lower_dbm"] == pytest.approx(1.0, abs=0.01)
    assert f["iip3_upper_dbm"] == pytest.approx(2.5, abs=0.01)
    assert f["iip3_dbm"] == pytest.approx(1.0, abs=0.01)
    assert f["fund_lower_dbv"] - f["im3_lower_dbv"] == pytest.approx(72.0, abs=0.01)


def test_post_twotone_fails_when_the_level_did_not_reach_the_deck(tmp_path, monkeypatch):
    twotone_record(tmp_path, p_tone=-35.0)
    monkeypatch.delenv("SIGNOFF_EMF_TONE", raising=False)  # the default is -30 dBm: 5 dB off
    with pytest.raises(MeasureError, match="not the"):
        post_twotone.figures(tmp_path)


def test_post_twotone_fails_on_missing_record(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post_twotone.figures(tmp_path)


def test_post_p1db_known_answer(tmp_path, monkeypatch, capsys):
    t = np.linspace(0, 150e-9, 30001)
    e = analysis.emf_peak(-9.0)
    emf = e * np.sin(2 * np.pi * 1.9e9 * t)
    vif = e * 10 ** (3.2 / 20) * np.cos(2 * np.pi * 100e6 * t + 0.4)
    write_dat(tmp_path / "p1db.dat", t, {"v(ifp)": vif / 2, "v(ifn)": -vif / 2, "v(erfp)": emf / 2, "v(erfn)": -emf / 2})
    monkeypatch.setenv("SIGNOFF_EMF_RF", f"{e * 1e3:.7g}m")  # signoff may pass SPICE suffixes
    post_p1db.main(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["p_in_dbm"]) == pytest.approx(-9.0, abs=1e-4)
    assert float(out["gain_db"]) == pytest.approx(3.2, abs=0.005)
    assert abs(float(out["settle_db"])) < 0.005
    (tmp_path / "p1db.dat").write_text("time v(ifp)\n0 1\n1e-9 nan\n")
    with pytest.raises(MeasureError):
        post_p1db.main(tmp_path)


# ---------------------------------------------------------------- runner plan


def test_runner_plans_each_level_and_the_sample_record():
    from records import run
    runs = {r["name"]: r for r in run.plan(["p1db", "twotone_sweep", "mm_record"], ["tt", "ss_hot"], 100)}
    assert len(runs) == 2 * 13 + 2 * 5 + 1
    r = runs["p1db.tt.m30dbm"]
    assert r["at"] == "emf_rf=0.02828427" and r["level"] == -30
    assert runs["p1db.ss_hot.p3dbm"]["at"] == "emf_rf=1.263412"
    assert runs["twotone_sweep.tt.m40dbm"]["at"] == "emf_tone=0.008944272"
    cmd = run.command(runs["mm_record.ss_hot.s100"], Path("/x"), 4)
    assert cmd[cmd.index("--samples") + 1] == "100" and cmd[cmd.index("-j") + 1] == "4"
    assert cmd[cmd.index("--corner") + 1] == "ss_hot" and "--at" not in cmd
    cmd = run.command(r, Path("/x"), 1)
    assert cmd[:4] == ["signoff", "sim", "records/hoplin_records.toml", "p1db"] and "--samples" not in cmd


# ---------------------------------------------------------------- report


def test_report_lists_missing_runs_and_fails(tmp_path):
    out = tmp_path / "records"
    out.mkdir()
    (out / "manifest.json").write_text(json.dumps({"corners": ["tt"], "runs": {}}))
    manifest = report.load_manifest(out)
    data, problems = report.build(out, manifest, -30.0, None)
    assert "p1db at tt, -30, -24, -20, -17, -15, -13, -11, -9, -7, -5, -3, 0, 3 dBm: not run" in problems
    assert any(p.startswith("P1dB at tt") for p in problems)
    assert any("0 of 100 samples finished" in p for p in problems)
    with pytest.raises(report.ReportError, match="cannot read"):
        report.load_manifest(tmp_path / "none")


def test_report_model_file(tmp_path):
    assert report.read_model(CASES / "records_model_good.csv") == {"tt": (5.2, 0.5), "ss_hot": (4.9, -0.4)}
    with pytest.raises(RecordError, match="not a number"):
        report.read_model(CASES / "records_model_garbled.csv")
    with pytest.raises(RecordError, match="cannot read"):
        report.read_model(tmp_path / "none.csv")


def test_report_beside_file(tmp_path):
    note, figures = report.read_beside(ROOT / "records" / "finger_record.csv")
    assert "finger" in note and figures[("p1db_dbm", "ss_hot")] == -10.47
    assert figures[("mm_iip3_m3s_dbm", "ss_hot")] == -1.087 and len(figures) == 22
    # each figure names this record's own: a mean read as sigma, or a swapped corner, would show
    data = {"p1db_fit": {"tt": {"gain_ref_db": 5.1, "p1db_in_dbm": -9.6}, "ss_hot": "no runs"},
            "sweep_fit": {"tt": {"lower": {"iip3_dbm": 0.3}, "upper": {"iip3_dbm": -0.2}}},
            "mm": {"run": {"corner": "ss_hot"}, "stats": {"gain_db": {"mean": 4.8, "sigma": 0.05, "min": 4.6, "max": 4.9,
                                                                      "mean_minus_3sigma": 4.65},
                                                          "iip3_dbm": "too few"}}}
    assert report.BESIDE["p1db_dbm"][1](data, "tt") == -9.6 and report.BESIDE["p1db_dbm"][1](data, "ss_hot") is None
    assert report.BESIDE["sweep_iip3_dbm"][1](data, "tt") == -0.2  # the worse side, in either order
    data["sweep_fit"]["tt"] = {"lower": {"iip3_dbm": -0.4}, "upper": {"iip3_dbm": 0.1}}
    assert report.BESIDE["sweep_iip3_dbm"][1](data, "tt") == -0.4
    assert report.BESIDE["mm_gain_sigma_db"][1](data, "ss_hot") == 0.05
    assert report.BESIDE["mm_gain_m3s_db"][1](data, "ss_hot") == 4.65
    assert report.BESIDE["mm_gain_mean_db"][1](data, "tt") is None  # the record ran at ss_hot only
    assert report.BESIDE["mm_iip3_mean_dbm"][1](data, "ss_hot") is None


@pytest.mark.parametrize("text, match", [
    ("figure,corner,value\np1db_dbm,tt,-9.5\n", "comment"),
    ("# note\nfigure,value\np1db_dbm,-9.5\n", "figure,corner,value"),
    ("# note\nfigure,corner,value\np1db,tt,-9.5\n", "unknown figure"),
    ("# note\nfigure,corner,value\np1db_dbm,tt,minus nine\n", "not a number"),
    ("# note\nfigure,corner,value\np1db_dbm,tt,-9.5,1\n", "fields"),
    ("# note\nfigure,corner,value\np1db_dbm,tt,-9.5\np1db_dbm,tt,-9.6\n", "twice"),
    ("# note\nfigure,corner,value\np1db_dbm,tt,nan\n", "finite"),
    ("# note\nfigure,corner,value\n", "no figure"),
])
def test_report_beside_file_garbled(tmp_path, text, match):
    path = tmp_path / "beside.csv"
    path.write_text(text)
    with pytest.raises(RecordError, match=match):
        report.read_beside(path)
    with pytest.raises(RecordError, match="cannot read"):
        report.read_beside(tmp_path / "none.csv")
