"""Post script of the twotone_gm bench: the held RF transconductor's two-tone IIP3 -> iip3_dbm.

Reads twotone_gm_low.dat and twotone_gm_high.dat from $SIGNOFF_DIR (benches/twotone_gm.sp: xa and
xb held, -36 and -30 dBm a tone) and applies hoplin.measure.two_tone_iip3 to the differential
current I(VXA) - I(VXB) at the RF tones (1.895, 1.905 GHz; products at 1.885, 1.915 GHz) over 100
to 300 ns. Also prints gm_ms, the stage's transconductance at the lower tone, per volt of the
differential source EMF.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

P_TONE = (-36.0, -30.0)
EMF_TONE = (14.17e-3, 28.28e-3)
T0, T1 = 100e-9, 300e-9
F_TONES = (1.895e9, 1.905e9)


def main(folder):
    recs = []
    for name in ("twotone_gm_low.dat", "twotone_gm_high.dat"):
        d = measure.read_table(Path(folder) / name, need=["time", "i(vxa)", "i(vxb)"])
        recs.append((d["time"], d["i(vxa)"] - d["i(vxb)"]))
    r = measure.two_tone_iip3(recs, P_TONE, f_if=F_TONES, t0=T0, t1=T1)
    gm = abs(measure.tone(*recs[0], F_TONES[0], T0, T1)) / EMF_TONE[0]
    print(f"iip3_dbm = {r['iip3_dbm']:.4f}")
    for side in ("lower", "upper"):
        low, high = r[side]["iip3_each_dbm"]
        print(f"iip3_{side}_m36_dbm = {low:.4f}")
        print(f"iip3_{side}_m30_dbm = {high:.4f}")
    print(f"im3_slope = {r[r['side']]['slope_im3']:.4f}")
    print(f"gm_ms = {gm * 1e3:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
