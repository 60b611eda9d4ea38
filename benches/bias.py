"""Post script of the bias bench: I0 and the headroom of the RF pair and the switches.

Reads bias.dat from $SIGNOFF_DIR (written by the command bench benches/bias_cmd.py, which calls
main() here) and the run's printed Vdsat of M1 (passed in by the
deck through run.log's line 'm1_vdsat_v = ...'). The source of M1, an inner net of hoplin_gm, is
read under either name: v(xdut.xgm.s1) in the schematic, v(xdut.xgm_s1) in an extracted netlist.
Prints, over whole LO periods from 60 ns
to 90 ns: i0_ma (the mean current of pair a, M3 + M4), i0b_ma (pair b), xa_min_v (the least of
V(xa), V(xb): the LO-crossing minimum), m1_margin_v (xa_min_v - V(s1) - Vdsat(M1)) and
sw_vds_min_v (the least, over the cycle, of the lower IF pin less the higher of xa, xb), and
vos_mv, the mean of V(IFP) - V(IFN), which is the IF offset when the run carries a mismatch sample
(the offset bench): the run is the offset's own, LO running and no RF.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure, spice  # noqa: E402

T0, T1 = 60e-9, 90e-9


def one_of(d, names, path):
    """The one column of table d that is listed under one of names (the dotted or flattened spelling)."""
    present = [name for name in names if name in d]
    if len(present) != 1:
        raise measure.MeasureError(f"{path}: need exactly one of {names}, found {present}")
    return d[present[0]]


def main(folder):
    folder = Path(folder)
    vdsat = spice.printed((folder / "run.log").read_text(errors="replace"), "m1_vdsat_v")
    d = measure.read_table(folder / "bias.dat", need=["time", "v(xdut.xa)", "v(xdut.xb)", "v(ifp)", "v(ifn)",
                                                      "ia", "ib"])
    v_s1 = one_of(d, ["v(xdut.xgm.s1)", "v(xdut.xgm_s1)"], folder / "bias.dat")
    t = d["time"]
    period = 1 / measure.F_LO
    n = int(np.floor((T1 - T0) / period))
    inside = (t >= T0) & (t <= T0 + n * period)
    xa_min = float(np.min(np.minimum(d["v(xdut.xa)"], d["v(xdut.xb)"])[inside]))
    s1 = measure.window_mean(t, v_s1, T0, period, T1)
    sw = np.minimum(d["v(ifp)"], d["v(ifn)"]) - np.maximum(d["v(xdut.xa)"], d["v(xdut.xb)"])
    print(f"i0_ma = {measure.window_mean(t, d['ia'], T0, period, T1) * 1e3:.4f}")
    print(f"i0b_ma = {measure.window_mean(t, d['ib'], T0, period, T1) * 1e3:.4f}")
    print(f"xa_min_v = {xa_min:.4f}")
    print(f"m1_margin_v = {xa_min - s1 - vdsat:.4f}")
    print(f"sw_vds_min_v = {float(np.min(sw[inside])):.4f}")
    print(f"vos_mv = {measure.window_mean(t, d['v(ifp)'] - d['v(ifn)'], T0, period, T1) * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
