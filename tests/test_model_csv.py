"""records/model_csv.py: the model's figures a corner from a sign-off run's model bench logs."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "records" / "model_csv.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def make_run(tmp_path, logs):
    for c, text in logs.items():
        d = tmp_path / "run" / "spec" / "model" / c
        d.mkdir(parents=True)
        (d / "command.log").write_text(text)
    return tmp_path / "run"


def run(args):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(a) for a in args], capture_output=True, text=True)


def test_each_corner_its_own_figures(tmp_path):
    logs = {c: f"gain_tr_db = 9\ngain_db = {5 + k}.5\niip3_dbm = -{k}.25\niip3_tr_dbm = 7\n"
            for k, c in enumerate(CORNERS)}
    out = tmp_path / "m.csv"
    done = run([make_run(tmp_path, logs), out])
    assert done.returncode == 0, done.stderr
    assert out.read_text().splitlines() == ["corner,gain_db,iip3_dbm", "tt,5.5000,-0.2500",
                                            "ss_cold,6.5000,-1.2500", "ss_hot,7.5000,-2.2500",
                                            "ff_hot,8.5000,-3.2500"]


def test_missing_corner_or_figure_fails(tmp_path):
    good = "gain_db = 5\niip3_dbm = 1\n"
    logs = {c: good for c in CORNERS[:3]}
    assert run([make_run(tmp_path / "a", logs), tmp_path / "a.csv"]).returncode != 0
    logs = {c: good for c in CORNERS}
    logs["ss_hot"] = "gain_db = 5\n"
    assert run([make_run(tmp_path / "b", logs), tmp_path / "b.csv"]).returncode != 0
    logs["ss_hot"] = "gain_db = 5\niip3_dbm = 1\niip3_dbm = 2\n"
    assert run([make_run(tmp_path / "c", logs), tmp_path / "c.csv"]).returncode != 0
