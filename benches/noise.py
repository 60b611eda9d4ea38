"""Post script of the noise bench: the DSB noise figure estimate from a held-switch .noise.

The bench's source resistors are noiseless, so its inoise is the circuit's own; the source's
4 k T0 R (T0 = 290 K, R = 100 ohm) is added here to make F_held. Each device's share of the output
noise is the command bench noise_shares (benches/noise_shares.py): this script reads no device
and no inner net, so it serves the schematic and the extracted netlist alike.

Reads the tables that benches/noise.sp wrote in $SIGNOFF_DIR and prints nf_dsb_db, nf_held_db,
nf_held_if_db (F_held at 100 MHz, not the figure), switch_factor_db (10 log10 of (A_eff/Gc)^2/2,
0.91 dB for ideal switching), a_eff, gc and zout_ratio. It is an estimate: ngspice has no periodic
noise analysis, so the held .noise is carried to the switching mixer by the measured factor.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from hoplin import measure  # noqa: E402
import conv  # noqa: E402  (benches/conv.py: the conv bench's window)

EMF_RF = 28.28e-3  # peak differential RF EMF of the transient, -30 dBm available
T0, T1 = conv.T0, conv.T1  # Gc's window: the conv bench's (design notes, item 35)


SOURCE_V2 = 4 * measure.K_B * measure.T_REF * 100.0  # the 100 ohm source at 290 K, V^2/Hz


def one(folder, name, column, freq):
    """The single value of a one-point AC or noise table at frequency freq."""
    d = measure.read_table(Path(folder) / name, need=["frequency", column])
    if d[column].size != 1 or abs(d["frequency"][0] / freq - 1) > 1e-9:
        raise measure.MeasureError(f"{name}: expected one point at {freq:g} Hz")
    return float(abs(d[column][0]))


def main(folder):
    a_rf = one(folder, "noise_arf.dat", "mag(a_rf)", 1.9e9)  # held gain at 1.9 GHz, per volt of EMF
    z_rf = one(folder, "noise_zrf.dat", "mag(z_rf)", 1.9e9)
    z_if = one(folder, "noise_zif.dat", "mag(z_if)", 100e6)
    # inoise is referred to VRF, half the differential EMF: the EMF's density is 2 x inoise.
    s_rf = (2 * one(folder, "noise_nrf.dat", "inoise_spectrum", 1.9e9)) ** 2 + SOURCE_V2
    s_if = (2 * one(folder, "noise_nif.dat", "inoise_spectrum", 100e6)) ** 2 + SOURCE_V2
    d = measure.read_table(Path(folder) / "noise_conv.dat", need=["time", "v(ifp)", "v(ifn)"])
    gc = 10 ** (measure.conversion_gain_db(d["time"], d["v(ifp)"] - d["v(ifn)"], EMF_RF,
                                           measure.F_IF, T0, T1) / 20)
    f_held = measure.f_held(s_rf)
    a_eff = measure.a_eff(a_rf, z_if, z_rf)
    f_dsb = measure.nf_dsb(f_held, a_eff, gc)
    print(f"nf_dsb_db = {measure.db10(f_dsb):.4f}")
    print(f"nf_held_db = {measure.db10(f_held):.4f}")
    print(f"nf_held_if_db = {measure.db10(measure.f_held(s_if)):.4f}")
    print(f"switch_factor_db = {measure.db10((a_eff / gc) ** 2 / 2):.4f}")
    print(f"a_eff = {a_eff:.4f}")
    print(f"gc = {gc:.4f}")
    print(f"zout_ratio = {z_if / z_rf:.4f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
