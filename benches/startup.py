"""Post script of the startup bench: power-on settling time, us -> settle_us.

Reads startup.dat from $SIGNOFF_DIR (benches/startup.sp) and applies
hoplin.measure.startup_time to the VDD current and the IF common mode. Also prints final_idd_ma
and final_cm_v.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402


def main(folder, vdd):
    d = measure.read_table(Path(folder) / "startup.dat", need=["time", "i(vdd)", "v(vdd)", "v(ifp)", "v(ifn)"])
    t, idd, vcm = d["time"], -d["i(vdd)"], (d["v(ifp)"] + d["v(ifn)"]) / 2
    settle = measure.startup_time(t, idd, vcm, d["v(vdd)"], vdd)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"final_idd_ma = {measure.window_mean(t, idd, t[-1] - 0.5e-6, 0.5e-6, t[-1]) * 1e3:.4f}")
    print(f"final_cm_v = {measure.window_mean(t, vcm, t[-1] - 0.5e-6, 0.5e-6, t[-1]):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"], float(os.environ.get("SIGNOFF_VDD", "nan")))
