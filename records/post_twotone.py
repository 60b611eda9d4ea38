"""Post script of the twotone_sweep and mm_record records: one two-tone level a run.

Reads twotone.dat that records/twotone_sweep.sp or records/mm_record.sp wrote in $SIGNOFF_DIR (or
the folder given). One DFT a tone over 100 to 300 ns (whole periods of every tone):
- the input: the deck's emf_tone as signoff set it ($SIGNOFF_EMF_TONE; the default 28.28 mV,
  -30 dBm, when unset), as available power of one tone from the 100 ohm differential source
  (p_tone_dbm); each tone's EMF read from the run (v(erfp) - v(erfn) at 1.895 and 1.905 GHz)
  must agree with it within 0.05 dB (emf_check_db, the worse), so a level that did not reach the
  deck fails;
- the IF: both fundamentals (95, 105 MHz) and both third-order products (85, 115 MHz), in dB of
  peak differential volts (fund_lower_dbv, fund_upper_dbv, im3_lower_dbv, im3_upper_dbv);
- gain_db, the conversion gain of the lower tone, 20 log10(|IF at 95 MHz| / its EMF), as the
  twotone bench's tone_gain_db;
- iip3_lower_dbm and iip3_upper_dbm, each side's IIP3 from this one level (Pin + (fund - IM3) / 2,
  which assumes the 3:1 slope; the twotone bench checks the slope between two levels), and
  iip3_dbm, the worse of the two.
--one-level only names the use (mm_record); the figures are the same.
"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402
from records.post_p1db import EMF_DEFAULT, checked_emf  # noqa: E402

T0, T1 = 100e-9, 300e-9
F_RF = (1.895e9, 1.905e9)
F_IF = {"fund_lower": 95e6, "fund_upper": 105e6, "im3_lower": 85e6, "im3_upper": 115e6}


def figures(folder):
    d = measure.read_table(Path(folder) / "twotone.dat", need=["time", "v(ifp)", "v(ifn)", "v(erfp)", "v(erfn)"])
    t, v_if, emf = d["time"], d["v(ifp)"] - d["v(ifn)"], d["v(erfp)"] - d["v(erfn)"]
    checks = [checked_emf(t, emf, f, "emf_tone", EMF_DEFAULT, T0, T1) for f in F_RF]
    e = checks[0][0]
    p = measure.available_power_dbm(e)
    out = {"emf_check_db": max((c[1] for c in checks), key=abs), "p_tone_dbm": p}
    for name, f in F_IF.items():
        a = abs(measure.tone(t, v_if, f, T0, T1))
        if a <= 0:
            raise measure.MeasureError(f"twotone: no {name} tone at {f:.6g} Hz")
        out[f"{name}_dbv"] = 20 * math.log10(a)
    out["gain_db"] = out["fund_lower_dbv"] - 20 * math.log10(e)
    for side in ("lower", "upper"):
        out[f"iip3_{side}_dbm"] = measure.iip3_dbm(p, out[f"fund_{side}_dbv"], out[f"im3_{side}_dbv"])
    out["iip3_dbm"] = min(out["iip3_lower_dbm"], out["iip3_upper_dbm"])
    return out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default=None)
    ap.add_argument("--one-level", action="store_true", help="mm_record: IIP3 from this one level")
    a = ap.parse_args(argv)
    for name, value in figures(a.folder or os.environ["SIGNOFF_DIR"]).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
