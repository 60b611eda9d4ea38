"""Post script of the offset bench: the IF output offset of one mismatch sample, mV -> vos_mv.

Reads offset.dat from $SIGNOFF_DIR (benches/offset.sp): the time-weighted mean of
V(IFP) - V(IFN) over whole LO periods from 100 ns to 150 ns. signoff takes mean +/- 3 sigma over
the samples.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402


def main(folder):
    d = measure.read_table(Path(folder) / "offset.dat", need=["time", "v(ifp)", "v(ifn)"])
    vos = measure.window_mean(d["time"], d["v(ifp)"] - d["v(ifn)"], 100e-9, 1 / measure.F_LO, 150e-9)
    print(f"vos_mv = {vos * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
