"""docs/run_times.py: the bench-time table from a run's folders, on folders with known file times."""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))

import run_times  # noqa: E402


def run_folder(folder, marker, start, end):
    """A run folder whose first file was written at start and last at end (epoch seconds)."""
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), (marker, end), ("out.dat", (start + end) / 2)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))


def test_known_walls_per_bench(tmp_path):
    run = tmp_path / "hoplin"
    run_folder(run / "spec" / "wake" / "tt", "run.log", 1000.0, 1900.0)
    run_folder(run / "spec" / "wake" / "ss_cold", "run.log", 1000.0, 1300.0)
    run_folder(run / "spec" / "model" / "tt", "command.log", 2000.0, 2600.0)
    (run / "spec" / "table.md").write_text("not a run\n")
    # a planted fault's folder: its own log spans its runs, so it is a stage and not a run
    run_folder(run / "faults" / "f1", "command.log", 500.0, 5000.0)
    run_folder(run / "faults" / "f1" / "run" / "spec" / "pd" / "tt", "run.log", 600.0, 700.0)
    walls = run_times.table([run])
    assert sorted(walls) == ["hoplin:faults/f1/run/spec/pd", "hoplin:spec/model", "hoplin:spec/wake"]
    assert walls["hoplin:faults/f1/run/spec/pd"] == [100.0]
    assert sorted(walls["hoplin:spec/wake"]) == [300.0, 900.0]
    assert walls["hoplin:spec/model"] == [600.0]
    text = run_times.markdown(walls)
    lines = text.splitlines()
    assert lines[2] == "| hoplin:spec/wake | 2 | 300 to 900 | 1200 |"    # the larger sum first
    assert lines[3] == "| hoplin:spec/model | 1 | 600 to 600 | 600 |"
    assert lines[-1] == "| all | 4 | | 1900 |"


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(run_times.TimesError):
        run_times.table([tmp_path / "nothing"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(run_times.TimesError):
        run_times.table([tmp_path / "empty"])
    (tmp_path / "garbled" / "spec" / "conv" / "tt").mkdir(parents=True)
    (tmp_path / "garbled" / "spec" / "conv" / "tt" / "run.log").mkdir()   # a marker that is no file
    with pytest.raises(run_times.TimesError):
        run_times.table([tmp_path / "garbled"])
