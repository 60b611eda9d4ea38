"""Command bench rx_twotone: the chain's in-band two-tone IIP3, dBm of available power a tone.

signoff runs it once a corner, on the drawn mixer's reduced extracted netlist and the filter's
schematic. It runs the filter's trim search first itself (hoplin/trim.py), then two transients of
the chain at that code: RF tones at 1.8975 and 1.9025 GHz (IF 97.5 and 102.5 MHz, third-order
products at 92.5 and 107.5 MHz, all in the filter's band) at -42 and -36 dBm available a tone
from 100 ohm differential, LO 1.8 GHz at 600 mV peak differential EMF, PD low, 1 pF a side at the
filter's output. Each run lasts 250 ns at a 10 ps time-step ceiling; the lines at the filter's
output are read over 100 to 250 ns by one least-squares fit (hoplin.measure.two_tone_iip3 with
lsq: the two tones, both third- and both fifth-order products and the mean; 150 ns holds no
whole period of the 2.5 MHz grid that a DFT would need, 400 ns). The chain's IM3 is the filter's
(its IIP3 lies some 10 dB under the mixer's own), far above the step error that made the mixer's
own two-tone read about 0.1 dB low at 10 ps (design notes, item 36); the mixer's line at these
tones (mixer_iip3_dbm) carries that error (design notes, item 46). The IIP3 is that of the worse IM3 side at the worse level, referred to the
available power of one tone; the IM3 must rise 3 +/- 0.3 dB per dB. The same fit at the mixer's
IF nets inside the chain gives the mixer's own IIP3 at these tones into the filter's input
(mixer_iip3_dbm), for the cascade in the design notes.

It prints code, f0_trim_mhz, iip3_dbm, iip3_lower_dbm, iip3_upper_dbm, im3_slope, mixer_iip3_dbm
and tone_gain_db (the lower tone at the filter's output over its EMF, at -42 dBm). The levels sit
6 dB under the mixer's own two-tone bench's, since the chain's intercept lies some 10 dB under
the mixer's: at -36 and -30 dBm the IM3 rose 3.4 dB per dB (design notes, item 47).
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, spice  # noqa: E402

F_RF = (1.8975e9, 1.9025e9)
F_IF = (97.5e6, 102.5e6)
P_TONE = (-42.0, -36.0)  # available power of one tone, dBm
EMF_TONE = (7.105e-3, 14.17e-3)  # peak EMF of one tone at those levels, V
T0, T1 = 100e-9, 250e-9
RUNS = ("rx_tt_low", "rx_tt_high")
COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.ifp)", "v(xdut.ifn)"]


def figures(folder):
    for p, emf in zip(P_TONE, EMF_TONE):
        if abs(measure.available_power_dbm(emf) - p) > 0.01:
            raise measure.MeasureError(f"rx_twotone: {emf} V peak is not {p} dBm available")
    out, mid = [], []
    for name in RUNS:
        d = measure.read_table(Path(folder) / f"{name}.dat", need=COLUMNS)
        out.append((d["time"], d["v(outp)"] - d["v(outn)"]))
        mid.append((d["time"], d["v(xdut.ifp)"] - d["v(xdut.ifn)"]))
    r = measure.two_tone_iip3(out, P_TONE, f_if=F_IF, t0=T0, t1=T1, lsq=True)
    m = measure.two_tone_iip3(mid, P_TONE, f_if=F_IF, t0=T0, t1=T1, lsq=True)
    f1, f2 = F_IF
    tone = measure.tones_lsq(*out[0], [f1, f2, 2 * f1 - f2, 2 * f2 - f1, 3 * f1 - 2 * f2, 3 * f2 - 2 * f1],
                             T0, T1)[0]
    return {"iip3_dbm": r["iip3_dbm"], "iip3_lower_dbm": min(r["lower"]["iip3_each_dbm"]),
            "iip3_upper_dbm": min(r["upper"]["iip3_each_dbm"]), "im3_slope": r[r["side"]]["slope_im3"],
            "mixer_iip3_dbm": m["iip3_dbm"], "tone_gain_db": 20 * math.log10(abs(tone) / EMF_TONE[0])}


def main():
    env = gmc.Env(mismatch=False)
    t = gmc.trimmed(env)
    for emf, name in zip(EMF_TONE, RUNS):
        control = ["save v(outp) v(outn) v(xdut.ifp) v(xdut.ifn)", "tran 5p 250n 0 5p",
                   f"wrdata {name}.dat " + " ".join(COLUMNS[1:])]
        deck = gmc.chain_deck(env, f"two-tone at {emf} V a tone (benches/rx_twotone.py)", t["code"],
                              gmc.rf_tones(emf, F_RF), control)
        spice.run_deck(env.folder, name, deck, outputs=[f"{name}.dat"])
    for name, value in figures(env.folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as err:
        print(f"rx_twotone: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
