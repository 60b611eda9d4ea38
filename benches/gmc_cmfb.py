"""Command bench gmc_cmfb: the phase margin of each of the IF filter's two common-mode loops.

signoff runs it once a corner. Each loop (the CMFB on n1, the output pair outp/outn, and the one
on n2) is broken at its CMFB's output, in a copy of the filter's level above written here from
cells/hoplin_gmc.spice (its own lines; the CMFB instance's output net renamed to a new port cfo,
and the net of the units' load gates, vcf1 or vcf2, made a port too; nothing else changed). The
bench joins the two through VZ (0 V, plus at the load side y, minus at the CMFB's side x) and can
inject a current IZ into x, and measures the loop gain by Middlebrook's double injection, which
keeps the loading on both sides of the break (the units' gates load the CMFB's output):

  voltage injection (VZ ac 1):  Tv = -v(x) / v(y)
  current injection (IZ ac 1):  Ti = i_x / i_y, i_y the current from x into the load side through
                                VZ, i_x = 1 - i_y the current into the CMFB's side
  T = (Tv Ti - 1) / (Tv + Ti + 2)

T is positive at low frequency in a loop with negative feedback; hoplin.response.phase_margin
reads its unity-gain frequency and margin. The node keeps every unit, its bank and fixed
capacitors, its CMFB's Miller capacitors and, on n1, the next stage's 1 pF a side.

The loop's speed follows the node's capacitance, so each loop runs at codes 0 and 31 (least and
most capacitance); the worse margin of the two is the figure. The bench around the filter is the
trim search's (hoplin/trim.py), its input source at rest.

It prints pm_LOOP_codeC_deg for each, pm_n1_deg, pm_n2_deg (the worse code each), fu_n1_mhz,
fu_n2_mhz (unity-gain frequency at that code) and t_dc_n1_db, t_dc_n2_db (loop gain at 10 kHz).
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, netlist, response, spice, trim  # noqa: E402

LOOPS = {"n1": ("XCM1", "vcf1"), "n2": ("XCM2", "vcf2")}
CODES = (0, 31)


def broken(loop):
    """hoplin_gmc with the CMFB of `loop` driving a new port cfo, its units' gate net a port too:
    the subcircuit hoplin_gmc_brk (ports: hoplin_gmc's, then cfo and the gate net)."""
    inst, gates = LOOPS[loop]
    text = netlist.subckt_text(ROOT / "cells" / "hoplin_gmc.spice", "hoplin_gmc")
    lines, done = [], 0
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "hoplin_gmc"]:
            line = line.replace(".subckt hoplin_gmc ", ".subckt hoplin_gmc_brk ", 1) + f" cfo {gates}"
        elif words and words[0].upper() == inst:
            # XCMk ap an vcm vcmfb vbn pdi pdb vdd vss hoplin_gmc_cmfb: the fourth net is the output
            if len(words) != 11 or words[4] != gates:
                raise measure.MeasureError(f"gmc_cmfb: {inst} in cells/hoplin_gmc.spice does not drive {gates}")
            words[4] = "cfo"
            line = " ".join(words)
            done += 1
        elif words and words[0] == ".ends":
            line = ".ends hoplin_gmc_brk"
        lines.append(line)
    if done != 1:
        raise measure.MeasureError(f"gmc_cmfb: {inst} found {done} times in cells/hoplin_gmc.spice, not once")
    return "\n".join(lines) + "\n"


def deck(env, loop, code):
    bench = trim.bench(env.vdd, code).replace(
        "XDUT inp inn outp outn pd ibiasf t0 t1 t2 t3 t4 vdd 0 hoplin_gmc",
        "XDUT inp inn outp outn pd ibiasf t0 t1 t2 t3 t4 vdd 0 x y hoplin_gmc_brk")
    if "hoplin_gmc_brk" not in bench:
        raise measure.MeasureError("gmc_cmfb: the trim bench's filter instance has changed")
    brk = "VZ y x dc 0 ac 0\nIZ 0 x dc 0 ac 0\n"
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "alter @ve[acmag]=0",
               "alter @vz[acmag]=1", "ac dec 100 10k 3g", f"wrdata cmfb_{loop}_{code}_v.dat v(x) v(y)",
               "alter @vz[acmag]=0", "alter @iz[acmag]=1", "ac dec 100 10k 3g",
               f"wrdata cmfb_{loop}_{code}_i.dat i(vz)"]
    return (f"* Hoplin IF filter, CMFB loop {loop} broken at its CMFB's output, code {code} "
            "(benches/gmc_cmfb.py)\n"
            f".include {env.header}\n.include {env.cells}\n" + broken(loop) + bench + brk
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def loop_gain(folder, loop, code):
    """Middlebrook's T from the two injections' tables: (frequency, T)."""
    v = measure.read_table(Path(folder) / f"cmfb_{loop}_{code}_v.dat", need=["frequency", "v(x)", "v(y)"])
    i = measure.read_table(Path(folder) / f"cmfb_{loop}_{code}_i.dat", need=["frequency", "i(vz)"])
    if not np.array_equal(v["frequency"], i["frequency"]):
        raise measure.MeasureError(f"gmc_cmfb: the two injections of {loop} at code {code} differ in frequency")
    tv = -v["v(x)"] / v["v(y)"]
    i_y = -i["i(vz)"]  # i(vz) flows into VZ's plus terminal y, so from x to y it is -i(vz)
    ti = (1 - i_y) / i_y
    return v["frequency"], response.middlebrook(tv, ti)


def margin(folder, loop, code):
    return response.phase_margin(*loop_gain(folder, loop, code))


def worst(margins):
    """The worse of a loop's codes: {code: phase_margin result} -> (code, result), the least margin
    (hoplin.measure.pick_worst)."""
    code, _ = measure.pick_worst({c: m["pm_deg"] for c, m in margins.items()}, worst="min")
    return code, margins[code]


def main():
    env = gmc.Env(mismatch=False)
    for loop in LOOPS:
        margins = {}
        for code in CODES:
            spice.run_deck(env.folder, f"cmfb_{loop}_{code}", deck(env, loop, code),
                           outputs=[f"cmfb_{loop}_{code}_*.dat"])
            margins[code] = margin(env.folder, loop, code)
            print(f"pm_{loop}_code{code}_deg = {margins[code]['pm_deg']:.4f}")
        _, m = worst(margins)
        print(f"pm_{loop}_deg = {m['pm_deg']:.4f}")
        print(f"fu_{loop}_mhz = {m['f_unity'] / 1e6:.4f}")
        print(f"t_dc_{loop}_db = {m['dc_gain_db']:.4f}")


if __name__ == "__main__":
    gmc.command("gmc_cmfb", main)
