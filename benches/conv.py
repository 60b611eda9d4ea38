"""Post script of the conv bench: conversion gain, supply power and IF common mode.

Reads conv.dat that benches/conv.sp wrote in $SIGNOFF_DIR (or the folder given) and prints
gain_db, power_mw and if_cm_v. The figures are the whole mixer's, from its transistors.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

EMF_RF = 28.28e-3  # peak differential RF EMF, -30 dBm available from 100 ohm
T0, T1 = 100e-9, 200e-9  # settled window: 10 IF, 190 RF and 180 LO periods


def main(folder):
    d = measure.read_table(Path(folder) / "conv.dat", need=["time", "v(ifp)", "v(ifn)", "i(vdd)", "v(vdd)"])
    t = d["time"]
    gain = measure.conversion_gain_db(t, d["v(ifp)"] - d["v(ifn)"], EMF_RF, measure.F_IF, T0, T1)
    power = measure.window_mean(t, -d["i(vdd)"] * d["v(vdd)"], T0, T1 - T0, T1)
    cm = measure.window_mean(t, (d["v(ifp)"] + d["v(ifn)"]) / 2, T0, T1 - T0, T1)
    print(f"gain_db = {gain:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"if_cm_v = {cm:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
