"""Post script of the twotone bench: the transistor two-tone IIP3, dBm -> iip3_dbm.

Reads twotone_low.dat and twotone_high.dat from $SIGNOFF_DIR (benches/twotone.sp: -36 and -30 dBm
available a tone) and applies hoplin.measure.two_tone_iip3 over 100 to 300 ns: IIP3 referred to
the available power of one tone, the worse of the two IM3 sides at the worse level. Also prints
each side's IIP3 at each level, the IM3 slope of the worse side, and the gain of the lower tone.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

P_TONE = (-36.0, -30.0)  # available power of one tone, dBm, at the two levels
EMF_TONE = (14.17e-3, 28.28e-3)  # the bench's peak EMF of one tone at those levels
T0, T1 = 100e-9, 300e-9


def main(folder):
    for p, emf in zip(P_TONE, EMF_TONE):  # the deck's EMFs must be the powers named here
        if abs(measure.available_power_dbm(emf) - p) > 0.01:
            raise measure.MeasureError(f"twotone: {emf} V peak is not {p} dBm available")
    recs = []
    for name in ("twotone_low.dat", "twotone_high.dat"):
        d = measure.read_table(Path(folder) / name, need=["time", "v(ifp)", "v(ifn)"])
        recs.append((d["time"], d["v(ifp)"] - d["v(ifn)"]))
    r = measure.two_tone_iip3(recs, P_TONE, t0=T0, t1=T1)
    g = abs(measure.tone(*recs[0], 95e6, T0, T1)) / EMF_TONE[0]
    print(f"iip3_dbm = {r['iip3_dbm']:.4f}")
    for side in ("lower", "upper"):
        low, high = r[side]["iip3_each_dbm"]
        print(f"iip3_{side}_m36_dbm = {low:.4f}")
        print(f"iip3_{side}_m30_dbm = {high:.4f}")
    print(f"im3_slope = {r[r['side']]['slope_im3']:.4f}")
    print(f"tone_gain_db = {20 * math.log10(g):.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
