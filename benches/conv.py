"""Post script of the conv bench: conversion gain, supply power and IF common mode.

Reads conv.dat that benches/conv.sp (or conv_mm.sp) wrote in $SIGNOFF_DIR (or the folder given)
and prints gain_db, power_mw and if_cm_v over the settled window, 60 to 70 ns unless
--window T0 T1 (ns) names another (hoplin.measure fails a window that is empty or not inside
the run). The figures are the whole mixer's, from its transistors.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

EMF_RF = 28.28e-3  # peak differential RF EMF, -30 dBm available from 100 ohm
T0, T1 = 60e-9, 70e-9  # settled window: 1 IF, 19 RF and 18 LO periods (design notes, item 35)


def main(folder, t0=T0, t1=T1):
    d = measure.read_table(Path(folder) / "conv.dat", need=["time", "v(ifp)", "v(ifn)", "i(vdd)", "v(vdd)"])
    t = d["time"]
    gain = measure.conversion_gain_db(t, d["v(ifp)"] - d["v(ifn)"], EMF_RF, measure.F_IF, t0, t1)
    power = measure.window_mean(t, -d["i(vdd)"] * d["v(vdd)"], t0, t1 - t0, t1)
    cm = measure.window_mean(t, (d["v(ifp)"] + d["v(ifn)"]) / 2, t0, t1 - t0, t1)
    print(f"gain_db = {gain:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"if_cm_v = {cm:.4f}")


def cli(argv):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("folder", nargs="?", default=None)
    p.add_argument("--window", nargs=2, type=float, metavar=("T0_NS", "T1_NS"))
    a = p.parse_args(argv)
    t0, t1 = (T0, T1) if a.window is None else (a.window[0] * 1e-9, a.window[1] * 1e-9)
    main(a.folder or os.environ["SIGNOFF_DIR"], t0, t1)


if __name__ == "__main__":
    cli(sys.argv[1:])
