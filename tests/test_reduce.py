"""Known-answer tests of layout/reduce.py, the reduced extracted netlist's generator, on hand-made
netlists in tests/cases (reduce_*): what it writes, what it refuses, and what its self-check
catches in an output that was tampered with."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import reduce as rd  # noqa: E402

from hoplin.netlist import Netlist  # noqa: E402


@pytest.fixture(scope="module")
def known():
    text = (CASES / "reduce_known.spice").read_text()
    return text, rd.reduce(text, "reduce_known.spice")


def instance(result, name):
    """The parameters of one instance line of the output, by name."""
    (line,) = [line for line in result.splitlines() if line.split()[:1] == [name]]
    return line.split()[1:6], dict(w.split("=") for w in line.split() if "=" in w)


def test_fingers_become_one_instance_with_m(known):
    _, result = known
    nets, p = instance(result, "X0")
    # four 6 um fingers, two of them written the other way round: the first finger's orientation
    assert nets == ["xa", "ga", "s1", "vss", "sg13_lv_nmos"]
    assert p["m"] == "4" and p["w"] == "6u" and p["l"] == "0.13u" and p["pre_layout"] == "0"
    # drain junction on xa: 1.14 (X0) + 1.14 (X1's as) + 1.14 + 1.14 (X3's as), mean 1.14 pF;
    # source on s1: 1.32 + 1.32 (X1's ad) + 1.14 + 1.14, mean 1.23 pF. A swapped finger read as
    # it stands would put 1.185 on both.
    assert float(p["ad"]) == pytest.approx(1.14e-12, rel=1e-9)
    assert float(p["as"]) == pytest.approx(1.23e-12, rel=1e-9)
    assert float(p["pd"]) == pytest.approx(6.38e-6, rel=1e-9)
    assert float(p["ps"]) == pytest.approx(7.01e-6, rel=1e-9)
    # the 3 um fingers on the same nets and gate are another device, X10 swapped into X4's sense
    nets, p = instance(result, "X4")
    assert nets == ["xa", "ga", "s1", "vss", "sg13_lv_nmos"] and p["m"] == "2" and p["w"] == "3u"
    assert not any(line.startswith(("X1 ", "X2 ", "X3 ", "X9 ", "X10 ")) for line in result.splitlines())


def test_shorted_dummy_keeps_its_areas_summed(known):
    _, result = known
    nets, p = instance(result, "X6")
    assert nets == ["vss", "vss", "vss", "vss", "sg13_lv_nmos"] and p["m"] == "2"
    assert float(p["ad"]) == pytest.approx(0.7e-12) and float(p["as"]) == pytest.approx(1.15e-12)
    assert float(p["ps"]) == pytest.approx(5.5e-6)


def test_every_other_line_verbatim_and_in_order(known):
    text, result = known
    src = text.splitlines()
    out = result.splitlines()
    assert out[0] == src[0] and out[1].startswith("* reduced by layout/reduce.py")
    mos = re.compile(r"^X\d+ .* sg13_lv_[np]mos ")
    kept_src = [line for line in src[1:] if not mos.match(line)]
    kept_out = [line for line in out[2:] if not (mos.match(line) and " m=" in line)]
    # the one-finger PMOS X7 is written as Magic wrote it, on its two lines, with no m
    assert "X7 ifp vbf vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u" in kept_out
    assert "+ as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0" in kept_out
    assert [line for line in kept_src if not mos.match(line)] == [line for line in kept_out if not mos.match(line)]
    assert "Cw1 ga" in out and "+ xa 3e-18" in out
    # standing where the first finger stood: X0 before Cw0, X4 before X5
    assert out.index(next(line for line in out if line.startswith("X0 "))) < out.index("Cw0 xa vss 1.2e-16")
    assert out.index(next(line for line in out if line.startswith("X4 "))) < out.index("X5 s1 vss vss rppd l=1.7u w=5u b=0")


def test_reduced_reads_as_the_same_fingers(known, tmp_path):
    text, result = known
    (tmp_path / "magic.spice").write_text(text)
    (tmp_path / "reduced.spice").write_text(result)
    flats = [Netlist.read(tmp_path / name).flat("mix") for name in ("magic.spice", "reduced.spice")]
    for flat in flats:
        parts = flat.find("sg13_lv_nmos", ("xa", "s1"), gate="ga", fingers=6, width=30e-6)
        assert sum(p.fingers for p in parts) == 6
    assert len(flats[1].find("sg13_lv_nmos", ("xa", "s1"), gate="ga", fingers=6)) == 2


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("reduce_bad_*.spice")))
def test_garbled_or_foreign_input_fails(case, tmp_path):
    target = tmp_path / "out.spice"
    target.write_text("stale\n")
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(CASES / case), str(target)],
                         capture_output=True, text=True)
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stderr.startswith("reduce.py: ") and not target.exists()


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode == 1 and "cannot read" in run.stderr


def tamper(result, old, new):
    assert result.count(old) == 1, old
    return result.replace(old, new)


@pytest.mark.parametrize("old, new, match", [
    (" m=4", " m=3", "m differs"),                       # one finger lost
    (" m=4", " m=5", "m differs"),                       # one finger too many
    ("as=1.23e-12", "as=1.14e-12", "junction"),          # the swapped fingers' areas taken as written
    ("ps=7.01e-06", "ps=7.02e-06", "junction"),          # a perimeter off
    ("Cw0 xa vss 1.2e-16\n", "", "verbatim"),            # a capacitor dropped
    ("Cw0 xa vss 1.2e-16", "Cw0 xa vss 1.3e-16", "verbatim"),   # a capacitor changed
    ("X5 s1 vss vss rppd l=1.7u w=5u b=0\nX6", "X6", "verbatim"),  # a resistor dropped
    ("+ as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0\n", "+ as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0\n"
     "X7b ifp vbf vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0\n", "second instance"),
])
def test_self_check_catches_a_tampered_output(known, old, new, match):
    text, result = known
    rd.check(text, result)  # the generator's own output checks
    with pytest.raises(rd.ReduceError, match=match):
        rd.check(text, tamper(result, old, new))


def test_self_check_catches_reordered_lines(known):
    text, result = known
    lines = result.splitlines()
    i, j = lines.index("X5 s1 vss vss rppd l=1.7u w=5u b=0"), lines.index("X8 rf ga cap_cmim l=52u w=52u")
    lines[i], lines[j] = lines[j], lines[i]
    with pytest.raises(rd.ReduceError, match="verbatim"):
        rd.check(text, "\n".join(lines) + "\n")
