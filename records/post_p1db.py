"""Post script of the p1db record: the input level and the conversion gain of one run.

Reads p1db.dat that records/p1db.sp wrote in $SIGNOFF_DIR (or the folder given). The input level
is the deck's emf_rf as signoff set it ($SIGNOFF_EMF_RF; the deck's default 28.28 mV when unset),
as available power from the 100 ohm differential source; the source EMF at 1.9 GHz is read from
the run too (one DFT of v(erfp) - v(erfn)) and must agree within 0.05 dB (emf_check_db; the
straight-line record reads about 0.01 dB low at 1.9 GHz with 10 ps steps), so that a level that
did not reach the deck fails. The gain is 20 log10(|IF at 100 MHz| / EMF)
by one DFT over 50 to 150 ns (as benches/conv.py, whose window is 100 to 200 ns), and over each
half of that window: settle_db, the second half's gain less the first's, shows whether the
window is settled at this level. Prints emf_check_db, p_in_dbm, gain_db, gain_first_db, gain_second_db and
settle_db. The figures are the whole mixer's, from its transistors.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402

T0, TM, T1 = 50e-9, 100e-9, 150e-9  # settled window and its middle
EMF_DEFAULT = 28.28e-3  # records/p1db.sp's default emf_rf (benches/conv_circuit.spice)
EMF_TOL_DB = 0.05


def nominal_emf(name, default):
    """The peak EMF that signoff set ($SIGNOFF_<NAME>, in volts, SPICE suffixes allowed), or the default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    scale = {"m": 1e-3, "u": 1e-6}
    try:
        value = float(text[:-1]) * scale[text[-1].lower()] if text[-1].lower() in scale else float(text)
    except ValueError:
        raise measure.MeasureError(f"${'SIGNOFF_' + name.upper()} = {text!r} is not a number") from None
    if not value > 0:
        raise measure.MeasureError(f"{name} = {value!r} must be positive")
    return value


def checked_emf(t, emf, f, name, default, t0, t1):
    """The nominal EMF, checked against the run's source at f; returns (nominal, measured / nominal in dB)."""
    e = nominal_emf(name, default)
    got = abs(measure.tone(t, emf, f, t0, t1))
    diff = 20 * math.log10(got / e) if got > 0 else -math.inf
    if not abs(diff) <= EMF_TOL_DB:
        raise measure.MeasureError(f"{name}: the source reads {got:.6g} V peak at {f:.6g} Hz, "
                                   f"not the {e:.6g} V set ({diff:.3f} dB)")
    return e, diff


def main(folder):
    d = measure.read_table(Path(folder) / "p1db.dat", need=["time", "v(ifp)", "v(ifn)", "v(erfp)", "v(erfn)"])
    t, v_if, emf = d["time"], d["v(ifp)"] - d["v(ifn)"], d["v(erfp)"] - d["v(erfn)"]
    e, diff = checked_emf(t, emf, measure.F_RF, "emf_rf", EMF_DEFAULT, T0, T1)
    p_in = measure.available_power_dbm(e)
    gains = [measure.conversion_gain_db(t, v_if, e, measure.F_IF, a, b) for a, b in ((T0, T1), (T0, TM), (TM, T1))]
    print(f"emf_check_db = {diff:.4f}")
    print(f"p_in_dbm = {p_in:.4f}")
    print(f"gain_db = {gains[0]:.4f}")
    print(f"gain_first_db = {gains[1]:.4f}")
    print(f"gain_second_db = {gains[2]:.4f}")
    print(f"settle_db = {gains[2] - gains[1]:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
