"""Post script of the offset0 bench: the IF output offset without mismatch, mV -> vos_mv.

Reads offset.dat from $SIGNOFF_DIR (benches/offset0.sp): the time-weighted mean of
V(IFP) - V(IFN) over whole LO periods from 30 ns to 40 ns.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

T0, T1 = 30e-9, 40e-9  # settled: within 0.0005 mV of the 60 to 90 ns mean (extracted; design notes, item 35)


def main(folder):
    d = measure.read_table(Path(folder) / "offset.dat", need=["time", "v(ifp)", "v(ifn)"])
    vos = measure.window_mean(d["time"], d["v(ifp)"] - d["v(ifn)"], T0, 1 / measure.F_LO, T1)
    print(f"vos_mv = {vos * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
