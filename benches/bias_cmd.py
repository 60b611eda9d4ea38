"""Command bench bias (and offset): the quad's current I0 and the RF pair's headroom, LO running.

The project's own rows (the headroom budget of the plan): I0 per pair, M1's margin
V(xa) - V(s1) - Vdsat(M1) at the LO-crossing minimum of V(xa), and the least switch Vds (min over
the cycle of the lower IF pin less the higher of xa, xb). .op gives Vdsat(M1) (the model's vdss)
and I0 with no LO; a 90 ns LO-only transient gives the rest, averaged or taken at its extreme over
whole LO periods from 60 ns (benches/bias.py's arithmetic; 90 ns reads as the earlier 100 ns run
did to 0.0004 mA and 0.1 mV: design notes, item 35).

It reads the device under test from $SIGNOFF_NETLIST, the schematic or the extracted netlist, and
finds the devices it probes there by model and terminal nets (hoplin.netlist): pair a is M3 and M4
(source xa), pair b M5 and M6 (source xb), each 20 fingers of 3.75 um; M1 is drain xa, gate xgm.ga,
source xgm.s1, 40 fingers of 6 um; the bleed MP1 is drain xa, gate vbp. Every finger's [ids] is
summed (a missing or extra finger fails). Vdsat is read on one finger of M1 (the first found): the
fingers carry one current density, so one finger's vdss is M1's. It writes bias.sp into
$SIGNOFF_DIR (the kit's corner header, the netlist, the fixture below), runs ngspice there (log
run.log), and prints the .op lines and i0_ma, i0b_ma, xa_min_v, m1_margin_v, sw_vds_min_v and
vos_mv (the mean differential IF voltage). Any failure exits non-zero.

    python3 benches/bias_cmd.py              the nominal run (bench bias); refuses mismatch models
    python3 benches/bias_cmd.py --mismatch   one mismatch sample a run (bench offset: the locked
                                             offset row reads its vos_mv, the bias mismatch rows
                                             its I0 and margin): refuses a header without the kit's
                                             mismatch models

The offset row and the bias rows under mismatch share this run: the specification's offset bench
(LO running at 600 mV peak, no RF, the RF ports on 50 ohm, PD low, the IF load) is this bench's
stimulus exactly, so one LO-only transient a sample serves both.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from hoplin import measure, netlist, spice  # noqa: E402
import bias  # noqa: E402  (the post script's arithmetic)

OP_LINES = ["i0_op_ma", "m1_vdsat_v", "m1_id_ma", "bleed_share", "xa_op_v", "vlb_v", "vbn_v"]

# The bench around the mixer, the plain bias deck's own: the 50 uA reference (fixture.spice), no
# RF (50 ohm to ground), the LO from 50 ohm EMFs with a 2 ns ramp, PD low, the next stage's 1 pF a
# side and 10 kohm across.
FIXTURE = """\
.include {root}/benches/fixture.spice
.param emf_lo=0.6 tr=2n

VDD vdd 0 {{vdd}}
VAUX aux 0 {{vdd}}
XREF ibias vdd aux hoplin_bench_ref
RRFP rfp 0 50
RRFN rfn 0 50
BLOP elop 0 V = {{emf_lo/2}}*min(time/tr,1)*sin(2*pi*1.8e9*time)
BLON elon 0 V = {{-emf_lo/2}}*min(time/tr,1)*sin(2*pi*1.8e9*time)
RLOP elop lop 50
RLON elon lon 50
VPD pd 0 0
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
CIFP ifp 0 1p
CIFN ifn 0 1p
RIF ifp ifn 10k

.option method=gear reltol=1e-4
"""


def deck(flat, dut_lines, header):
    """The bench deck for one netlist: probes named as that netlist names its devices and nets."""
    xa, xb, s1 = "v(xdut.xa)", "v(xdut.xb)", f"v({flat.node('xgm.s1')})"
    m3, m4, m5, m6 = (netlist.mixer_parts(flat, n) for n in ("xquad_xm3", "xquad_xm4", "xquad_xm5", "xquad_xm6"))
    m1 = netlist.mixer_parts(flat, "xgm_xm1")
    mp1 = netlist.mixer_parts(flat, "xgm_xmp1")
    cc = netlist.channel_current

    def pair_currents():
        return (cc("i_m3", m3, "v(ifp)", xa) + cc("i_m4", m4, "v(ifn)", xa)
                + cc("i_m5", m5, "v(ifp)", xb) + cc("i_m6", m6, "v(ifn)", xb)
                + ["let ia = i_m3 + i_m4", "let ib = i_m5 + i_m6"])

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    control += pair_currents()
    control += ["let i0_op_ma = ia * 1e3",
                f"let m1_vdsat_v = @{m1[0].probe}[vdss]"]
    control += cc("m1_id", m1, xa, s1)
    control += cc("i_mp1", mp1, "v(vdd)", xa)
    control += ["let m1_id_ma = m1_id * 1e3",
                "let bleed_share = i_mp1 / m1_id",
                f"let xa_op_v = {xa}",
                f"let vlb_v = v({flat.node('vlb')})",
                f"let vbn_v = v({flat.node('vbn')})",
                "print " + " ".join(OP_LINES)]
    saved = [xa, xb, "v(ifp)", "v(ifn)", s1] + netlist.saves(m3 + m4 + m5 + m6)
    control += [f"save {v}" for v in saved]
    control += ["tran 5p 90n 0 10p"]
    control += pair_currents()
    control += [f"wrdata bias.dat {xa} {xb} v(ifp) v(ifn) {s1} ia ib"]
    return ("* Hoplin bias, command bench (benches/bias_cmd.py): written for one netlist and corner\n"
            f".include {header}\n" + dut_lines + FIXTURE.format(root=ROOT)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def check_header(header, mismatch):
    """The corner header must ask for the kit's mismatch models exactly when the row wants them."""
    has = spice.mismatch_models(header)
    if mismatch and not has:
        raise measure.MeasureError(f"{header}: no mismatch models: the offset bench runs one mismatch sample a run "
                                   "(its row needs samples)")
    if not mismatch and has:
        raise measure.MeasureError(f"{header}: mismatch models in the nominal bias bench")


def run(folder, deck_text):
    """Run ngspice on the deck in folder (bias.sp; log bias.log, also run.log for the post script's
    reader). Fails on any ngspice error."""
    log = spice.run_deck(folder, "bias", deck_text, outputs=["bias.dat", "run.log"])
    (folder / "run.log").write_text(log)
    return log


def main(argv):
    mismatch = argv[1:] == ["--mismatch"]
    if argv[1:] not in ([], ["--mismatch"]):
        raise SystemExit(f"usage: {argv[0]} [--mismatch]")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    check_header(header, mismatch)
    flat, dut_lines = netlist.dut(os.environ["SIGNOFF_NETLIST"], top_file=ROOT / "cells" / "hoplin.spice")
    log = run(folder, deck(flat, dut_lines, header))
    for name in OP_LINES:
        print(f"{name} = {spice.printed(log, name)!r}")
    bias.main(folder)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, netlist.NetlistError, KeyError, OSError) as err:
        print(f"bias: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
