"""The layout script: drawings started together all finish and draw the same cell.

The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder on
import; the planted faults' builds run `make gds` side by side, and before layout/hoplin.py gave each
import a folder of its own one of four drawings started together died (design notes, the fault
build that died in CI).
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def test_drawings_started_together_all_finish(tmp_path):
    if not os.path.exists(PYTHON_EXE):
        pytest.fail("no Python with KLayout's module at %s (PYTHON_EXE)" % PYTHON_EXE)
    runs = []
    for i in range(6):
        out = tmp_path / ("hoplin%d.gds" % i)
        runs.append((out, subprocess.Popen([PYTHON_EXE, os.path.join(ROOT, "layout", "hoplin.py"), str(out)],
                                           cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                           text=True)))
    for out, proc in runs:
        text = proc.communicate(timeout=300)[0]
        assert proc.returncode == 0, text
        assert "wrote %s, cell hoplin" % out in text
    check = ("import klayout.db as db, sys\n"
             "ls = []\n"
             "for f in sys.argv[1:]:\n"
             "    l = db.Layout(); l.read(f); ls.append(l)\n"
             "print(all(db.LayoutDiff().compare(ls[0], l) for l in ls[1:]))\n")
    res = subprocess.run([PYTHON_EXE, "-c", check] + [str(o) for o, _ in runs], capture_output=True, text=True,
                         timeout=300)
    assert res.stdout.strip() == "True", res.stdout + res.stderr
