"""Command bench gmc_twotone: the IF filter's in-band two-tone IIP3, and its power, at its trimmed code.

signoff runs it once a corner. It runs the trim search first itself (hoplin/trim.py), then two
transients at that code on the trim search's bench (the EMF through 270 ohm a side, 1 pF a side
at the output, the 25 uA reference, PD low): tones at 98 and 102 MHz, each of peak differential
EMF 0.1 V (-20 dBV) in the first run and 0.2 V (-14 dBV) in the second, ramped in over 2 ns.
Each run lasts 350 ns; the filter's envelope settles with 2Q/w0, about 10 ns, and the input
coupling's high-pass carries no tone energy, so the lines are read over 100 to 350 ns by one
least-squares fit (hoplin.measure.two_tone_iip3 with lsq: the two tones, IM3 at 94 and 106 MHz,
the fifth-order pair at 90 and 110 MHz and the mean). The IIP3 is referred to the source EMF of
one tone, in dBV of its peak, from the worse IM3 side at the worse level; the IM3 must rise
3 +/- 0.3 dB per dB. Time-step ceiling 50 ps (200 points a period of 100 MHz).

The supply power is the mean VDD current times VDD over the first run's window (the bench's
reference mirror output included, since it comes from VDD), on the filter's transistors.

It prints code, f0_trim_mhz, iip3_dbv, iip3_lower_dbv, iip3_upper_dbv, im3_slope, tone_gain_db
(output tone over EMF at 98 MHz, low level) and power_mw.
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, spice, trim  # noqa: E402

F1, F2 = 98e6, 102e6
EMF_TONE = (0.025, 0.05)  # peak differential EMF of one tone, V: -32 and -26 dBV
T0, T1, T_STOP = 100e-9, 350e-9, 350e-9


def source(emf):
    """The p side's half of the two-tone EMF (EEN copies it inverted), ramped in over 2 ns."""
    return (f"BE ep vcmsrc V = {emf / 2:.6g}*min(time/2n,1)*(sin(2*pi*{F1:.6g}*time)"
            f"+sin(2*pi*{F2:.6g}*time))")


def deck(env, code, emf, name):
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(outp) v(outn) i(vdd)", f"tran 50p {T_STOP:.6g} 0 50p",
               f"wrdata {name}.dat v(outp) v(outn) i(vdd)"]
    return ("* Hoplin IF filter, two-tone bench (benches/gmc_twotone.py) at the trimmed code\n"
            f".include {env.header}\n" + trim.filter_lines(env.cells) + trim.bench(env.vdd, code, source(emf))
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def figures(folder, vdd):
    recs, supply = [], None
    for name in ("gmc_tt_low", "gmc_tt_high"):
        d = measure.read_table(Path(folder) / f"{name}.dat", need=["time", "v(outp)", "v(outn)", "i(vdd)"])
        recs.append((d["time"], d["v(outp)"] - d["v(outn)"]))
        if supply is None:
            supply = (d["time"], -d["i(vdd)"] * vdd)
    levels = tuple(gmc.emf_dbv(e) for e in EMF_TONE)
    r = measure.two_tone_iip3(recs, levels, f_if=(F1, F2), t0=T0, t1=T1, lsq=True)
    tone = measure.tones_lsq(*recs[0], [F1, F2, 2 * F1 - F2, 2 * F2 - F1, 3 * F1 - 2 * F2, 3 * F2 - 2 * F1], T0, T1)[0]
    return {"iip3_dbv": r["iip3_dbm"], "iip3_lower_dbv": min(r["lower"]["iip3_each_dbm"]),
            "iip3_upper_dbv": min(r["upper"]["iip3_each_dbm"]), "im3_slope": r[r["side"]]["slope_im3"],
            "tone_gain_db": 20 * math.log10(abs(tone) / EMF_TONE[0]),
            "power_mw": measure.window_mean(*supply, T0, T1 - T0, T1) * 1e3}


def main():
    env = gmc.Env(mismatch=False)
    t = gmc.trimmed(env)
    for emf, name in zip(EMF_TONE, ("gmc_tt_low", "gmc_tt_high")):
        spice.run_deck(env.folder, name, deck(env, t["code"], emf, name), outputs=[f"{name}.dat"])
    gmc.show(figures(env.folder, env.vdd))


if __name__ == "__main__":
    gmc.command("gmc_twotone", main)
