"""What the IF filter's and the chain's command benches share: signoff's environment, the levels
above the leaf blocks, and the trim search that each bench runs first itself.

signoff runs a command bench once a corner (and once a sample) with $SIGNOFF_DIR (its folder),
$SIGNOFF_HEADER (the corner's models, temperature and vdd), $SIGNOFF_NETLIST (its file of cells:
the drawn mixer's reduced extracted netlist and the filter's leaf blocks) and $SIGNOFF_VDD. The
levels above the leaves, hoplin_gmc and hoplin_rx, are taken from cells/ as the plain decks take
them (their own lines, not their includes).
"""

import math
import os
import sys
from pathlib import Path

from hoplin import measure, netlist, spice, trim

ROOT = trim.ROOT


class Env:
    """signoff's environment for one run of a command bench."""

    def __init__(self, mismatch=None):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.cells = os.environ["SIGNOFF_NETLIST"]
            vdd = os.environ["SIGNOFF_VDD"]
        except KeyError as err:
            raise measure.MeasureError(f"not run by signoff: {err.args[0]} is not set") from None
        try:
            self.vdd = float(vdd)
        except ValueError:
            raise measure.MeasureError(f"SIGNOFF_VDD {vdd!r} is not a number") from None
        if not 0.9 < self.vdd < 1.5:
            raise measure.MeasureError(f"SIGNOFF_VDD {self.vdd} V is not a supply of this kit's lv devices")
        if mismatch is not None:
            check_header(self.header, mismatch)


def check_header(header, mismatch):
    """The corner header must ask for the kit's mismatch models exactly when the row wants them."""
    has = spice.mismatch_models(header)
    if mismatch and not has:
        raise measure.MeasureError(f"{header}: no mismatch models, but this run is a mismatch sample")
    if not mismatch and has:
        raise measure.MeasureError(f"{header}: mismatch models in a nominal run")


def chain_lines(cells):
    """The deck lines that bring the chain in: the file of cells, then hoplin_gmc and hoplin_rx."""
    return trim.filter_lines(cells) + netlist.subckt_text(ROOT / "cells" / "hoplin_rx.spice", "hoplin_rx")


def mixer_node(cells, name, instance="xdut.xmix"):
    """How a deck reaches the mixer's inner net `name` (schematic spelling, e.g. xquad.glop) inside
    the chain: xdut.xmix.xquad.glop on the schematic, xdut.xmix.xquad_glop on the extracted mixer."""
    blocks = netlist.Netlist.read(cells)
    if "hoplin" not in blocks.subckts:
        raise measure.MeasureError(f"{cells}: no subcircuit hoplin (the mixer)")
    return blocks.flat("hoplin", instance).node(name)


def trimmed(env):
    """Run the trim search in the bench's folder and print the code's figures."""
    t = trim.search(env.folder, env.header, env.cells, env.vdd)
    print(f"code = {t['code']}")
    print(f"f0_trim_mhz = {t['f0'] / 1e6:.4f}")
    return t


def point(folder, name, columns, freq):
    """The complex values of a one-point .ac or .noise table at freq, in the order of columns."""
    d = measure.read_table(Path(folder) / name, need=["frequency", *columns])
    if d["frequency"].size != 1 or abs(d["frequency"][0] / freq - 1) > 1e-6:
        raise measure.MeasureError(f"{name}: expected one point at {freq:g} Hz")
    return [complex(d[c][0]) for c in columns]


def emf_dbv(emf_peak):
    """dBV of a peak voltage."""
    if not (emf_peak > 0 and math.isfinite(emf_peak)):
        raise measure.MeasureError(f"dBV: {emf_peak!r} V is not a positive amplitude")
    return 20 * math.log10(emf_peak)


# The chain as the mixer's benches drive it: RF through 50 ohm a side (noiseless: the chain's noise
# bench adds the source's own noise itself; devices are silent in transient anyway), the LO at 600 mV peak
# differential EMF through 50 ohm a side (both ramped in over 2 ns), both references (50 uA into
# IBIAS, 25 uA into IBIASF, each from VDD through a kit PMOS mirror output), the trim code, and
# the next stage's 1 pF a side at the filter's output. VLOEN (1 V) scales the LO, so a bench can
# stop it with `alter`. {rf} drives erfp and erfn, {pd} the pin pd,
# {supply} the nets vdd and aux.
CHAIN_BENCH = """\
.include {root}/benches/fixture.spice
{supply}
XREF ibias vdd aux hoplin_bench_ref
XREFF ibiasf vdd aux hoplin_bench_reff
{rf}
RRFP erfp rfp 50 noisy=0
RRFN erfn rfn 50 noisy=0
VLOEN loen 0 1
BLOP elop 0 V = v(loen)*{lo_half:.6g}*min(time/2n,1)*sin(2*pi*1.8e9*time)
BLON elon 0 V = v(loen)*{lo_neg:.6g}*min(time/2n,1)*sin(2*pi*1.8e9*time)
RLOP elop lop 50
RLON elon lon 50
{pd}
VT0 t0 0 {t0}
VT1 t1 0 {t1}
VT2 t2 0 {t2}
VT3 t3 0 {t3}
VT4 t4 0 {t4}
XDUT rfp rfn lop lon outp outn pd ibias ibiasf t0 t1 t2 t3 t4 vdd 0 hoplin_rx
COP outp 0 1p
CON outn 0 1p
.option method=gear reltol=1e-4
"""

EMF_LO = 0.6  # peak differential LO EMF, V


def rf_tones(emf_tone, freqs):
    """RF EMF of one or more tones (peak differential EMF of each), ramped in over 2 ns."""
    tones = "+".join(f"sin(2*pi*{f:.9g}*time)" for f in freqs)
    return (f"BRFP erfp 0 V = {emf_tone / 2:.6g}*min(time/2n,1)*({tones})\n"
            f"BRFN erfn 0 V = {-emf_tone / 2:.6g}*min(time/2n,1)*({tones})")


def chain_bench(vdd, code, rf, pd="VPD pd 0 0", supply=None, lo_emf=EMF_LO):
    supply = supply or "VDD vdd 0 {vdd}\nVAUX aux 0 {vdd}"
    return CHAIN_BENCH.format(root=ROOT, rf=rf, pd=pd, supply=supply, lo_half=lo_emf / 2,
                              lo_neg=-lo_emf / 2, **trim.levels(vdd, code))


def chain_deck(env, title, code, rf, control, **bench):
    """A deck of the chain at a code: header, cells, the two levels above, the bench, .control."""
    return (f"* Hoplin chain: {title}\n.include {env.header}\n" + chain_lines(env.cells)
            + chain_bench(env.vdd, code, rf, **bench)
            + ".control\n" + "\n".join(["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
                                       + control) + "\n.endc\n.end\n")


def show(figures):
    """Print each figure as signoff reads it, `name = value`."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def command(name, main, *args):
    """Run a command bench's main; any failure prints its reason and exits non-zero, so that
    signoff voids the run."""
    try:
        main(*args)
    except (measure.MeasureError, netlist.NetlistError, KeyError, OSError) as err:
        print(f"{name}: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
