"""Tests of docs/results.py, which writes the README's results table from a sign-off run."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))

import results  # noqa: E402


def make_run(folder, items, values, notes=()):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(
        {"checks": {"spec": {"status": "open", "items": items, "notes": list(notes)}}}))
    lines = ["row,where,value,unit,netlist"] + [",".join(v) for v in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def readme(tmp_path):
    p = tmp_path / "README.md"
    p.write_text(f"# x\n\n{results.BEGIN} -->\nstale line\n{results.END}\nafter\n")
    return p


def test_every_corner_in_its_column_and_signoffs_state(tmp_path):
    run = tmp_path / "run"
    make_run(run, [{"name": "gain", "status": "pass", "text": "4.0 dB (at least 3) at ff_hot"},
                   {"name": "i0mm", "status": "fail", "text": "1.6 mA (at least 1.75) at ss_cold",
                    "pending": "missed"}],
             [("gain", "tt", "5.0", "dB", "c"), ("gain", "ss_cold", "6.0", "dB", "c"),
              ("gain", "ss_hot", "4.5", "dB", "c"), ("gain", "ff_hot", "4.0", "dB", "c"),
              ("i0mm", '"ss_cold, 3sigma of 24 samples"', "2.1", "mA", "c"),
              ("i0mm", '"ss_cold, 3sigma of 24 samples"', "1.6", "mA", "c")],
             notes=["stretch row nf_s, met: 9 dB (at most 10) at tt"])
    p = readme(tmp_path)
    results.main([f"{run}=extracted", "--run", "run A", "--readme", str(p)])
    text = p.read_text()
    assert "| gain | at least 3 | dB | 5 | 6 | 4.5 | 4 | extracted | met |" in text
    assert "| i0mm | at least 1.75 | mA |  | 1.6 to 2.1 (3 sigma) |  |  | extracted | missed: pending |" in text
    assert "| nf_s (stretch) | at most 10 |" in text
    assert "from run A -->" in text and "stale line" not in text and text.endswith("after\n")


def test_missing_or_garbled_run_fails(tmp_path):
    p = readme(tmp_path)
    with pytest.raises(results.ResultsError):
        results.main([str(tmp_path / "nothing"), "--run", "x", "--readme", str(p)])
    run = tmp_path / "run"
    make_run(run, [{"name": "gain", "status": "pass", "text": "5 dB (at least 3) at tt"}],
             [("gain", "tt", "five", "dB", "c")])
    with pytest.raises(results.ResultsError):
        results.main([str(run), "--run", "x", "--readme", str(p)])


def test_unknown_corner_or_missing_markers_fail(tmp_path):
    run = tmp_path / "run"
    make_run(run, [{"name": "gain", "status": "pass", "text": "5 dB (at least 3) at tt"}],
             [("gain", "fast_cold", "5", "dB", "c")])
    p = readme(tmp_path)
    with pytest.raises(results.ResultsError):
        results.main([str(run), "--run", "x", "--readme", str(p)])
    run2 = tmp_path / "run2"
    make_run(run2, [{"name": "gain", "status": "pass", "text": "5 dB (at least 3) at tt"}],
             [("gain", "tt", "5", "dB", "c")])
    p.write_text("# no markers\n")
    with pytest.raises(results.ResultsError):
        results.main([str(run2), "--run", "x", "--readme", str(p)])


def test_layout_checks_one_line_each_with_their_verdict(tmp_path):
    run = tmp_path / "run"
    make_run(run, [{"name": "gain", "status": "pass", "text": "5 dB (at least 3) at tt"}],
             [("gain", "tt", "5", "dB", "layout")])
    report = json.loads((run / "report.json").read_text())
    report["checks"]["drc"] = {"items": [{"name": "hoplin", "status": "pass", "text": "no violation"}]}
    report["checks"]["lvs"] = {"items": [{"name": "hoplin", "status": "fail", "text": "3 nets differ"}]}
    (run / "report.json").write_text(json.dumps(report))
    p = readme(tmp_path)
    results.main([f"{run}=extracted", "--run", "x", "--readme", str(p)])
    text = p.read_text()
    assert "| drc (hoplin) |  |  |  |  |  |  | layout | met: no violation |" in text
    assert "| lvs (hoplin) |  |  |  |  |  |  | layout | FAILED: 3 nets differ |" in text


@pytest.mark.parametrize("line", [("gain", "tt", "5.0"), ("gain", "tt", "5.0", "dB", "c", "extra")])
def test_short_or_long_csv_line_fails(tmp_path, line):
    run = tmp_path / "run"
    make_run(run, [{"name": "gain", "status": "pass", "text": "5 dB (at least 3) at tt"}], [line])
    with pytest.raises(results.ResultsError):
        results.load(run)


def test_model_rows_say_so(tmp_path):
    assert {"iip3", "iip3_stretch", "model_gain", "model_iip3_agreement"} <= results.model_rows()
    assert "conv_gain" not in results.model_rows()
    run = tmp_path / "run"
    make_run(run, [{"name": "iip3", "status": "pass", "text": "1.6 dBm (at least -4) at ss_cold"}],
             [("iip3", "tt", "1.6", "dBm", "c")])
    p = readme(tmp_path)
    results.main([f"{run}=extracted", "--run", "run A", "--readme", str(p)])
    assert "| iip3 | at least -4 | dBm | 1.6 |  |  |  | model, fitted on extracted | met |" in p.read_text()
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]\n")
    with pytest.raises(results.ResultsError):
        results.model_rows([bad])


def test_named_table_and_prefix_sources(tmp_path):
    # the chain's configuration: its own pair of markers beside the first table, which stays as
    # it was; rows named rx_* take the chain's source, the others the run's
    run = tmp_path / "run"
    make_run(run, [{"name": "gmc_q", "status": "pass", "text": "3.0 (at least 2.4) at tt"},
                   {"name": "rx_gain", "status": "pass", "text": "5.5 dB (at least 3) at tt"}],
             [("gmc_q", "tt", "3.0", "", "c"), ("rx_gain", "tt", "5.5", "dB", "c")])
    begin, end = results.markers("filter")
    p = tmp_path / "README.md"
    p.write_text(f"{results.BEGIN} -->\nfirst\n{results.END}\n{begin} -->\nstale-filter-line\n{end}\n")
    results.main([f"{run}=schematic", "--run", "run B", "--readme", str(p), "--table", "filter",
                  "--prefix-source", "rx_=extracted mixer, schematic filter"])
    text = p.read_text()
    assert "first" in text and "stale-filter-line" not in text
    assert "| gmc_q | at least 2.4 |  | 3 |  |  |  | schematic | met |" in text
    assert "| rx_gain | at least 3 | dB | 5.5 |  |  |  | extracted mixer, schematic filter | met |" in text
    with pytest.raises(results.ResultsError):
        results.main([f"{run}", "--run", "x", "--readme", str(p), "--table", "Bad Name"])
    with pytest.raises(results.ResultsError):
        results.main([f"{run}", "--run", "x", "--readme", str(p), "--prefix-source", "rx_"])
    with pytest.raises(results.ResultsError):  # no such markers in the README
        results.main([f"{run}", "--run", "x", "--readme", str(p), "--table", "other"])
