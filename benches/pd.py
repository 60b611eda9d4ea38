"""Post script of the pd bench: power-down supply current, uA -> idd_ua.

Reads pd.dat from $SIGNOFF_DIR (benches/pd.sp): the mean VDD current (the reference mirror's
output included) from 500 ns after the PD edge at 31 ns over whole LO periods, to 630 ns. Fails
when the run's operating point needed ngspice's transient fallback, or when its log is missing.
Also prints active_idd_ma (20 to 30 ns, before the edge; a figure for the datasheet, judged by no
row) and ibias_v (the IBIAS pin in sleep).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

T_EDGE, T_END = 31e-9, 630e-9


def main(folder):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.exists():
        raise measure.MeasureError(f"pd: no ngspice log {log}")
    if "Transient op" in log.read_text(errors="replace"):
        raise measure.MeasureError("pd: the operating point failed (ngspice fell back to a transient op)")
    d = measure.read_table(folder / "pd.dat", need=["time", "i(vdd)", "v(ibias)"])
    t = d["time"]
    idd = measure.window_mean(t, -d["i(vdd)"], T_EDGE + 500e-9, 1 / measure.F_LO, T_END)
    active = measure.window_mean(t, -d["i(vdd)"], 20e-9, 1 / measure.F_LO, 30e-9)
    vib = measure.window_mean(t, d["v(ibias)"], T_EDGE + 500e-9, 1 / measure.F_LO, T_END)
    print(f"idd_ua = {idd * 1e6:.4f}")
    print(f"active_idd_ma = {active * 1e3:.4f}")
    print(f"ibias_v = {vib:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
