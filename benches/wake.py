"""Post script of the wake bench: wake-up time after a long sleep, s -> settle_us.

Reads wake.dat from $SIGNOFF_DIR (benches/wake.sp) and applies the definition in
hoplin.measure.wake_time; a dead, still-settling or never-sleeping mixer fails the bench.
Also prints final_gain_db and sleep_db (the sleeping amplitude relative to final).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

EMF_RF = 28.28e-3
T_EDGE, T_END = 60e-9, 2060e-9   # the PD edge and the run's end: 2.0 us after it


def main(folder):
    d = measure.read_table(Path(folder) / "wake.dat", need=["time", "v(ifp)", "v(ifn)"])
    t, v = d["time"], d["v(ifp)"] - d["v(ifn)"]
    settle = measure.wake_time(t, v, EMF_RF, measure.F_IF, T_EDGE, T_END)
    _, a = measure.period_amplitudes(t, v, measure.F_IF, T_END - 0.5e-6, T_END)
    _, s = measure.period_amplitudes(t, v, measure.F_IF, T_EDGE - 5e-8, T_EDGE)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"final_gain_db = {20 * math.log10(np.mean(a) / EMF_RF):.4f}")
    print(f"sleep_db = {20 * math.log10(max(s.max(), 1e-30) / np.mean(a)):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
