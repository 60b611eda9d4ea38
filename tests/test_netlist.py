"""Known-answer tests of hoplin.netlist on hand-made netlists in tests/cases (netlist_*).

netlist_top.spice (with netlist_blocks.spice) is a small hierarchical schematic; netlist_extracted.spice
is the same circuit as the extractor writes it. The ngspice test runs the kit's PSP model and
checks the probe lines against the drain source's own current."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hoplin import netlist as nl
from hoplin.netlist import NetlistError, Netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]


@pytest.fixture(scope="module")
def schematic():
    return Netlist.read(CASES / "netlist_top.spice").flat("mix", "xdut")


@pytest.fixture(scope="module")
def extracted():
    return Netlist.read(CASES / "netlist_extracted.spice").flat("mix", "xdut")


def summary(parts):
    return [(p.probe, p.w, p.fingers, p.orientation) for p in parts]


# ---------------------------------------------------------------- finding devices


def test_schematic_paths_sizes_orientation(schematic):
    m1 = schematic.find("sg13_lv_nmos", ("xa", "xgm.s1"), gate="xgm.ga", fingers=4, width=24e-6)
    assert summary(m1) == [("n.xdut.xgm.xm1a.nsg13_lv_nmos", pytest.approx(12e-6), 2, 1),
                           ("n.xdut.xgm.xm1b.nsg13_lv_nmos", pytest.approx(12e-6), 2, 1)]
    # asked the other way round, every part turns
    back = schematic.find("sg13_lv_nmos", ("xgm.s1", "xa"), gate="xgm.ga", fingers=4, width=24e-6)
    assert [p.orientation for p in back] == [-1, -1]
    rs = schematic.find("rppd", ("xgm.s1", "vss"), width=4e-6)
    assert summary(rs) == [("n.xdut.xgm.xrs.nr1", pytest.approx(4e-6), 1, 1)]
    mp = schematic.find("sg13_lv_pmos", ("xa", "vdd"), gate="vbp", fingers=2, width=2.66e-6)
    assert summary(mp) == [("n.xdut.xgm.xmp.nsg13_lv_pmos", pytest.approx(2.66e-6), 2, 1)]


def test_extracted_fingers_swapped_and_renamed(extracted):
    m1 = extracted.find("sg13_lv_nmos", ("xa", "xgm_s1"), gate="xgm_ga", fingers=4, width=24e-6)
    assert summary(m1) == [("n.xdut.x0.nsg13_lv_nmos", pytest.approx(6e-6), 1, -1),
                           ("n.xdut.x3.nsg13_lv_nmos", pytest.approx(6e-6), 1, 1),
                           ("n.xdut.x7.nsg13_lv_nmos", pytest.approx(6e-6), 1, 1),
                           ("n.xdut.x13.nsg13_lv_nmos", pytest.approx(6e-6), 1, -1)]  # the dummy X9 is not one
    m3 = extracted.find("sg13_lv_nmos", ("ifp", "xa"), gate="xquad.glop", fingers=2, width=7.5e-6)
    assert [(p.device.path, p.orientation) for p in m3] == [("xdut.x1", 1), ("xdut.x10", -1)]
    m4 = extracted.find("sg13_lv_nmos", ("ifn", "xa"), gate="xquad.glon", fingers=2, width=7.5e-6)
    assert [(p.device.path, p.orientation) for p in m4] == [("xdut.x5", -1), ("xdut.x14", 1)]
    rs = extracted.find("rppd", ("xgm.s1", "vss"), width=4e-6)
    assert [(p.probe, p.orientation) for p in rs] == [("n.xdut.x4.nr1", 1), ("n.xdut.x11.nr1", -1)]


@pytest.mark.parametrize("spelling", ["xquad.glop", "xquad_glop", "XQUAD.GLOP"])
def test_both_spellings_of_a_net(schematic, extracted, spelling):
    for flat, node in ((schematic, "xdut.xquad.glop"), (extracted, "xdut.xquad_glop")):
        assert flat.node(spelling) == node
        assert len(flat.find("sg13_lv_nmos", ("ifp", "xa"), gate=spelling, fingers=2, width=7.5e-6)) in (1, 2)


def test_same_totals_in_both(schematic, extracted):
    for model, ends, gate, fingers, width in [("sg13_lv_nmos", ("xa", "xgm.s1"), "xgm.ga", 4, 24e-6),
                                              ("sg13_lv_nmos", ("ifn", "xa"), "xquad.glon", 2, 7.5e-6),
                                              ("sg13_lv_pmos", ("xa", "vdd"), "vbp", 2, 2.66e-6),
                                              ("rppd", ("vbn", "xgm.ga"), None, None, 0.5e-6)]:
        a = schematic.find(model, ends, gate=gate, fingers=fingers, width=width)
        b = extracted.find(model, ends, gate=gate, fingers=fingers, width=width)
        assert sum(p.fingers for p in a) == sum(p.fingers for p in b)
        assert sum(p.w for p in a) == pytest.approx(sum(p.w for p in b))


@pytest.mark.parametrize("fingers, width", [(3, 24e-6), (5, 24e-6), (4, 12e-6), (4, 48e-6), (4, 24.1e-6)])
def test_unexpected_count_or_width_fails(schematic, extracted, fingers, width):
    for flat in (schematic, extracted):
        with pytest.raises(NetlistError, match="fingers|width"):
            flat.find("sg13_lv_nmos", ("xa", "xgm.s1"), gate="xgm.ga", fingers=fingers, width=width)


def test_resistor_width_checked(extracted):
    with pytest.raises(NetlistError, match="width"):
        extracted.find("rppd", ("xgm.s1", "vss"), width=2e-6)  # one stripe of two


@pytest.mark.parametrize("call, match", [
    (lambda f: f.find("sg13_lv_nmoz", ("xa", "xgm.s1"), gate="xgm.ga", fingers=4), "unknown model"),
    (lambda f: f.find("rhigh", ("xa", "vss")), "no rhigh"),
    (lambda f: f.find("sg13_lv_nmos", ("xa", "xgm.s9"), gate="xgm.ga", fingers=4), "xgm.s9"),
    (lambda f: f.find("sg13_lv_nmos", ("xa", "xgm.s1"), gate="xgm.gx", fingers=4), "xgm.gx"),
    (lambda f: f.find("sg13_lv_nmos", ("xa", "xgm.s1"), fingers=4), "gate"),
    (lambda f: f.find("sg13_lv_nmos", ("xa", "xgm.s1"), gate="xgm.ga"), "finger count"),
    (lambda f: f.find("sg13_lv_nmos", ("xa", "xa"), gate="xgm.ga", fingers=4), "one net"),
    (lambda f: f.find("sg13_lv_nmos", ("ifp", "xgm.s1"), gate="xgm.ga", fingers=4), "no sg13_lv_nmos"),
    (lambda f: f.find("rppd", ("xgm.s1", "vss"), gate="xgm.ga"), "no gate"),
    (lambda f: f.node("ifp"), "port"),
])
def test_bad_questions_fail(schematic, extracted, call, match):
    for flat in (schematic, extracted):
        with pytest.raises(NetlistError, match=match):
            call(flat)


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("netlist_bad_*.spice")))
def test_garbled_netlists_fail(case):
    with pytest.raises(NetlistError):
        Netlist.read(CASES / case).flat("mix")


def test_missing_file_and_top_fail(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        Netlist.read(tmp_path / "none.spice")
    with pytest.raises(NetlistError, match="no subcircuit 'hoplin'"):
        Netlist.read(CASES / "netlist_top.spice").flat("hoplin")


@pytest.mark.parametrize("text, value", [("60u", 60e-6), ("13.2p", 13.2e-12), ("5meg", 5e6), ("1e15", 1e15),
                                         ("4.9384e-16", 4.9384e-16), ("2", 2.0), ("1.7U", 1.7e-6), ("10k", 1e4),
                                         ("3m", 3e-3)])
def test_number(text, value):
    assert nl.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "two", "{w}", "1..2", "nan"])
def test_number_garbled(text):
    with pytest.raises(NetlistError):
        nl.number(text)


# ---------------------------------------------------------------- the device under test of a command bench


def test_dut_top_from_its_file_or_the_netlist(tmp_path):
    # blocks alone (kind models lists them): the level above comes from its own file, without its includes
    flat, lines = nl.dut(CASES / "netlist_blocks.spice", top="mix", top_file=CASES / "netlist_top.spice")
    assert lines.splitlines()[0] == f".include {CASES / 'netlist_blocks.spice'}"
    assert ".subckt mix" in lines and ".ends mix" in lines and "netlist_blocks.spice" not in lines.split("\n", 1)[1]
    assert len(flat.find("sg13_lv_nmos", ("xa", "xgm.s1"), gate="xgm.ga", fingers=4, width=24e-6)) == 2
    # the netlist holds the top (the drawn cell, extracted): it alone
    flat, lines = nl.dut(CASES / "netlist_extracted.spice", top="mix", top_file=CASES / "netlist_top.spice")
    assert lines == f".include {CASES / 'netlist_extracted.spice'}\n"
    assert len(flat.find("sg13_lv_nmos", ("xa", "xgm.s1"), gate="xgm.ga", fingers=4, width=24e-6)) == 4


def test_mixer_table_matches_the_cells():
    flat = Netlist.read(ROOT / "cells" / "hoplin.spice").flat("hoplin", "xdut")
    for name in nl.MIXER:
        parts = nl.mixer_parts(flat, name)
        assert all(p.orientation == 1 for p in parts), name
        # the group's name is the schematic's instance path, as the noise shares print it
        assert all(p.device.path.startswith("xdut." + name.replace("_", ".")) for p in parts), name


# ---------------------------------------------------------------- the probes on the kit's PSP model


def run_pair(tmp_path, vdrain):
    flat = Netlist.read(CASES / "netlist_psp_pair.spice").flat("pair", "xdut")
    parts = flat.find("sg13_lv_nmos", ("d", "s"), gate="g", fingers=2, width=12e-6)
    assert [p.orientation for p in parts] == [1, -1]
    probes = nl.channel_current("i_pair", parts, "v(d)", "0")
    probes += [f"let ids_fwd = @{parts[0].probe}[ids]", f"let ids_rev = @{parts[1].probe}[ids]",
               "let i_known = -i(vd)"]
    (rppd,) = flat.find("rppd", ("o", "b"), width=0.5e-6)
    pdk = os.environ["PDK_ROOT"]
    deck = (CASES / "netlist_psp_pair.cir").read_text().replace("$PDK_ROOT", pdk)
    deck = deck.replace("VDRAIN", repr(vdrain)).replace("PROBES", "\n".join(probes))
    deck = deck.replace("onoise_RPROBE", f"onoise_{rppd.probe}")
    where = tmp_path / f"vd{vdrain}"
    where.mkdir()
    (where / "pair.cir").write_text(deck)
    (where / "netlist_psp_pair.spice").write_text((CASES / "netlist_psp_pair.spice").read_text())
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (where / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))
    run = subprocess.run(["ngspice", "-b", "pair.cir"], cwd=where, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(where)})
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"(?i)error|no such vector", run.stdout + run.stderr), run.stdout + run.stderr
    values = dict(re.findall(r"(?m)^(\S+) = (\S+)\s*$", run.stdout))
    return {k: float(v) for k, v in values.items()}


@pytest.mark.parametrize("vdrain", [0.4, -0.3])
def test_channel_current_on_psp(tmp_path, vdrain):
    got = run_pair(tmp_path, vdrain)
    # PSP's [ids] is the same for the finger netlisted either way: multiplying by the orientation
    # would cancel the pair. The probe's sum has the drain source's own current, sign included.
    assert got["ids_fwd"] > 1e-5 and got["ids_rev"] == pytest.approx(got["ids_fwd"], rel=1e-9)
    assert got["i_pair"] == pytest.approx(got["i_known"], rel=1e-6)
    assert np.sign(got["i_pair"]) == np.sign(vdrain)
    onoise = [v for k, v in got.items() if k.startswith("onoise_n.xdut.x2.nr1")]
    assert len(onoise) == 1 and onoise[0] > 0  # the rppd's noise is found under its probe name


# ---------------------------------------------------------------- m in the reduced extracted netlist


def test_m_read_as_fingers_only_in_an_extraction(tmp_path):
    flat = Netlist.read(CASES / "netlist_m_copies_b.spice").flat("one", "xdut")
    (part,) = flat.find("sg13_lv_nmos", ("d", "s"), gate="g", fingers=40, width=240e-6)
    assert part.fingers == 40 and part.w == pytest.approx(240e-6) and part.probe == "n.xdut.x0.nsg13_lv_nmos"
    # signoff's own copy of a configuration's netlist says "extracted by the project"
    text = (CASES / "netlist_m_copies_b.spice").read_text()
    (tmp_path / "given.spice").write_text(text.replace("extracted by Magic", "extracted by the project", 1))
    assert Netlist.read(tmp_path / "given.spice").flat("one").find("sg13_lv_nmos", ("d", "s"), gate="g",
                                                                   fingers=40)[0].fingers == 40
    # as a bench's file of cells holds it: its own first line, then the extraction's
    (tmp_path / "cells.spice").write_text("* The cells of bench bias\n* xyz\n" + text.replace("* mix,", "* one,", 1))
    assert Netlist.read(tmp_path / "cells.spice").flat("one").find("sg13_lv_nmos", ("d", "s"), gate="g",
                                                                   fingers=40)[0].fingers == 40
    # the same line without the extraction's first line (a schematic) is refused, as is m on a resistor
    # of an extraction, and an m that is no count
    for name, body in (("schematic.spice", text.split("\n", 1)[1]),
                       ("rppd.spice", text.replace("pre_layout=0 m=40", "pre_layout=0\nX1 d s b rppd w=1u l=2u m=2")),
                       ("half.spice", text.replace("m=40", "m=2.5"))):
        (tmp_path / name).write_text(body)
        with pytest.raises(NetlistError, match="m="):
            Netlist.read(tmp_path / name).flat("one")
    # an extraction included by a schematic gives its own subcircuits m, not the includer's
    (tmp_path / "top.spice").write_text(f".include {CASES / 'netlist_m_copies_b.spice'}\n"
                                        ".subckt top d g s b\nX1 d g s b one\n"
                                        "X2 d g s b sg13_lv_nmos w=6u l=0.13u m=2\n.ends top\n")
    with pytest.raises(NetlistError, match="m=2"):
        Netlist.read(tmp_path / "top.spice").flat("top")


def test_m_copies_equal_fingers_on_psp(tmp_path):
    """One 6 um finger as 40 copies and as one instance with m = 40: equal ids, vdss and noise."""
    n = 40
    copies = "\n".join(f"X{i} d g s b sg13_lv_nmos ad=1.14p pd=6.38u as=1.32p ps=7.64u w=6u l=0.13u pre_layout=0"
                        for i in range(n))
    (tmp_path / "netlist_m_copies_a.spice").write_text(f".subckt copies d g s b\n{copies}\n.ends copies\n")
    (tmp_path / "netlist_m_copies_b.spice").write_text((CASES / "netlist_m_copies_b.spice").read_text())
    flat_a = Netlist.read(tmp_path / "netlist_m_copies_a.spice").flat("copies", "xa")
    flat_b = Netlist.read(tmp_path / "netlist_m_copies_b.spice").flat("one", "xb")
    parts_a = flat_a.find("sg13_lv_nmos", ("d", "s"), gate="g", fingers=n, width=n * 6e-6)
    parts_b = flat_b.find("sg13_lv_nmos", ("d", "s"), gate="g", fingers=n, width=n * 6e-6)
    probes = nl.channel_current("ids_a", parts_a, "v(da)", "0") + nl.channel_current("ids_b", parts_b, "v(db)", "0")
    probes += [f"let vdss_a = @{parts_a[0].probe}[vdss]", f"let vdss_b = @{parts_b[0].probe}[vdss]"]
    noise_a = ["let noise_a = 0"] + [f"let noise_a = noise_a + onoise_{p.probe}^2" for p in parts_a]
    noise_a.append("let noise_a = sqrt(noise_a)")
    noise_b = [f"let noise_b = onoise_{parts_b[0].probe}"]
    pdk = os.environ["PDK_ROOT"]
    deck = (CASES / "netlist_m_copies.cir").read_text().replace("$PDK_ROOT", pdk).replace("FINGERS", str(n))
    deck = deck.replace("PROBES", "\n".join(probes)).replace("NOISE_A", "\n".join(noise_a))
    deck = deck.replace("NOISE_B", "\n".join(noise_b))
    (tmp_path / "m.cir").write_text(deck)
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi")))
    run = subprocess.run(["ngspice", "-b", "m.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout + run.stderr
    assert not re.search(r"(?i)error|no such vector", run.stdout + run.stderr), run.stdout + run.stderr
    got = {k: float(v) for k, v in re.findall(r"(?m)^(\S+) = (\S+)\s*$", run.stdout)}
    # about 6 mA through 100 ohm: a per-copy [ids] (a factor of 40) or a lost m would show at once
    assert 3e-3 < got["ids_a"] < 1e-2
    assert got["ids_b"] == pytest.approx(got["ids_a"], rel=1e-6)
    assert got["v(db)"] == pytest.approx(got["v(da)"], rel=1e-6)
    assert got["vdss_a"] > 0.05 and got["vdss_b"] == pytest.approx(got["vdss_a"], rel=1e-6)
    assert got["noise_a"] > 1e-10 and got["noise_b"] == pytest.approx(got["noise_a"], rel=1e-6)


# ---------------------------------------------------------------- the bias bench's post script


def test_bias_post_takes_either_column_name(tmp_path, capsys):
    sys.path.insert(0, str(ROOT / "benches"))
    import bias

    t = np.linspace(0, 100e-9, 20001)
    cols = {"v(xdut.xa)": 0.45 - 0.02 * np.cos(2 * np.pi * 3.6e9 * t), "v(xdut.xb)": 0.45 + 0.0 * t,
            "v(ifp)": 0.9 + 0.0 * t, "v(ifn)": 0.8 + 0.0 * t, "S1": 0.08 + 0.0 * t, "ia": 2e-3 + 0.0 * t,
            "ib": 1.5e-3 + 0.0 * t}
    for name in ("v(xdut.xgm.s1)", "v(xdut.xgm_s1)"):
        folder = tmp_path / name
        folder.mkdir()
        names = [name if k == "S1" else k for k in cols]
        rows = np.column_stack([t] + list(cols.values()))
        (folder / "bias.dat").write_text(" ".join(["time"] + names) + "\n"
                                         + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")
        (folder / "run.log").write_text("m1_vdsat_v = 1.5e-01\n")
        bias.main(folder)
        got = dict(re.findall(r"(?m)^(\S+) = (\S+)$", capsys.readouterr().out))
        # xa dips to 0.43 V; margin 0.43 - 0.08 - 0.15; switch Vds 0.8 - 0.47; IFP - IFN +100 mV
        assert got == {"i0_ma": "2.0000", "i0b_ma": "1.5000", "xa_min_v": "0.4300", "m1_margin_v": "0.2000",
                       "sw_vds_min_v": "0.3300", "vos_mv": "100.0000"}
    both = tmp_path / "both"
    both.mkdir()
    (both / "bias.dat").write_text("time v(xdut.xa) v(xdut.xb) v(ifp) v(ifn) v(xdut.xgm.s1) v(xdut.xgm_s1) ia ib\n"
                                   "0 1 1 1 1 1 1 1 1\n1e-7 1 1 1 1 1 1 1 1\n")
    (both / "run.log").write_text("m1_vdsat_v = 1.5e-01\n")
    with pytest.raises(Exception, match="exactly one"):
        bias.main(both)


def test_bias_command_wants_mismatch_exactly_in_the_offset_bench(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import bias_cmd
    from hoplin.measure import MeasureError

    lib = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    nominal, mismatch = tmp_path / "nominal.spice", tmp_path / "mismatch.spice"
    nominal.write_text(f"* tt\n.lib {lib} mos_tt\n")
    mismatch.write_text(f"* tt sample 1\n.lib {lib} mos_tt_mismatch\n")
    bias_cmd.check_header(nominal, mismatch=False)
    bias_cmd.check_header(mismatch, mismatch=True)
    with pytest.raises(MeasureError, match="no mismatch"):
        bias_cmd.check_header(nominal, mismatch=True)
    with pytest.raises(MeasureError, match="mismatch models in the nominal"):
        bias_cmd.check_header(mismatch, mismatch=False)
