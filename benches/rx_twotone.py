"""Command bench rx_twotone: the chain's in-band two-tone IIP3, dBm of available power a tone.

signoff runs it once a corner, on the drawn mixer's reduced extracted netlist and the filter's
schematic. It runs the filter's trim search first itself (hoplin/trim.py), then two transients of
the chain at that code: RF tones at 1.8975 and 1.9025 GHz (IF 97.5 and 102.5 MHz, third-order
products at 92.5 and 107.5 MHz, all in the filter's band) at -36 and -30 dBm available a tone
from 100 ohm differential (the mixer's own two-tone levels), LO 1.8 GHz at 600 mV peak
differential EMF, PD low, 1 pF a side at the filter's output. Each run lasts 250 ns at a 10 ps
time-step ceiling; the lines are read over 100 to 250 ns by one least-squares fit (the two tones,
both third- and both fifth-order products, the mean, and the LO feedthrough and RF tones so that
they do not leak into the others; 150 ns holds no whole period of the
2.5 MHz grid that a DFT would need, 400 ns), at the filter's output and at the mixer's IF nets
inside the chain (the mixer's own line at these tones into the filter's input, for the cascade
in the design notes, item 47).

The figure iip3_dbm (hoplin.measure.two_tone_iip3 with lsq) is the worse IM3 side at the worse
level, referred to the available power of one tone, and exists only when the IM3 rises 3 +/- 0.3
dB per dB and the tones 1 +/- 0.1 on both sides: otherwise the record is not in the weak-signal
range, iip3_dbm is not printed (its row then reads no value and fails) and the bench says why on
its error output. Each level's own intercept on each side (iip3_SIDE_LEVEL_dbm, from that level
alone: P + (fundamental - IM3)/2) and both sides' slopes are printed either way, so that a failed
slope still shows its figures; the same for the mixer's line (mixer_iip3_dbm when its slopes
hold, mixer_iip3_SIDE_LEVEL_dbm always). The step: at 5 ps the chain's figures at tt read as at
10 ps to within 0.1 dB (design notes, item 47).

It prints code, f0_trim_mhz, iip3_dbm (when valid), iip3_lower_m36_dbm, iip3_lower_m30_dbm,
iip3_upper_m36_dbm, iip3_upper_m30_dbm, im3_slope_lower, im3_slope_upper, the same for the mixer
with the prefix mixer_, and tone_gain_db (the lower tone at the filter's output over its EMF, at
-36 dBm).
"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, spice  # noqa: E402

F_RF = (1.8975e9, 1.9025e9)
F_IF = (97.5e6, 102.5e6)
P_TONE = (-36.0, -30.0)  # available power of one tone, dBm
EMF_TONE = (14.17e-3, 28.28e-3)  # peak EMF of one tone at those levels, V
T0, T1 = 100e-9, 250e-9
RUNS = ("rx_tt_low", "rx_tt_high")
COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.ifp)", "v(xdut.ifn)"]
# Lines far from the IF that the records hold, fitted beside the IF lines so that they do not leak
# into them over a window of no whole period: the LO feedthrough and the two RF tones.
EXTRA = (1.8e9, 1.8975e9, 1.9025e9)


def lines(t, v):
    """The tones' and products' levels, dB of peak volts, from one fit (two_tone_iip3's lines)."""
    f1, f2 = F_IF
    freqs = [f1, f2, 2 * f1 - f2, 2 * f2 - f1, 3 * f1 - 2 * f2, 3 * f2 - 2 * f1, *EXTRA]
    a = measure.tones_lsq(t, v, freqs, T0, T1)
    return {k: 20 * math.log10(max(abs(x), 1e-300)) for k, x in zip(("f1", "f2", "im_low", "im_high"), a[:4])}


def per_level(recs, prefix):
    """Each side's intercept at each level alone, and each side's slopes (always printed)."""
    lv = [lines(*r) for r in recs]
    out = {}
    for side, fund, im3 in (("lower", "f1", "im_low"), ("upper", "f2", "im_high")):
        for p, lvl, tag in zip(P_TONE, lv, ("m36", "m30")):
            out[f"{prefix}iip3_{side}_{tag}_dbm"] = measure.iip3_dbm(p, lvl[fund], lvl[im3])
        dp = P_TONE[1] - P_TONE[0]
        out[f"{prefix}im3_slope_{side}"] = (lv[1][im3] - lv[0][im3]) / dp
        out[f"{prefix}fund_slope_{side}"] = (lv[1][fund] - lv[0][fund]) / dp
    return out


def figures(folder):
    """(figures, reasons): every figure that could be decided, and why iip3_dbm or mixer_iip3_dbm
    could not."""
    for p, emf in zip(P_TONE, EMF_TONE):
        if abs(measure.available_power_dbm(emf) - p) > 0.01:
            raise measure.MeasureError(f"rx_twotone: {emf} V peak is not {p} dBm available")
    out, mid = [], []
    for name in RUNS:
        d = measure.read_table(Path(folder) / f"{name}.dat", need=COLUMNS)
        out.append((d["time"], d["v(outp)"] - d["v(outn)"]))
        mid.append((d["time"], d["v(xdut.ifp)"] - d["v(xdut.ifn)"]))
    got, why = {}, []
    for recs, prefix in ((out, ""), (mid, "mixer_")):
        try:
            got[f"{prefix}iip3_dbm"] = measure.two_tone_iip3(recs, P_TONE, f_if=F_IF, t0=T0, t1=T1,
                                                             lsq=True, extra=EXTRA)["iip3_dbm"]
        except measure.MeasureError as err:
            why.append(f"{prefix}iip3_dbm not printed: {err}")
        got.update(per_level(recs, prefix))
    tone = 10 ** (lines(*out[0])["f1"] / 20)
    got["tone_gain_db"] = 20 * math.log10(tone / EMF_TONE[0])
    return got, why


def main():
    env = gmc.Env(mismatch=False)
    t = gmc.trimmed(env)
    for emf, name in zip(EMF_TONE, RUNS):
        control = ["save v(outp) v(outn) v(xdut.ifp) v(xdut.ifn)", "tran 5p 250n 0 10p",
                   f"wrdata {name}.dat " + " ".join(COLUMNS[1:])]
        deck = gmc.chain_deck(env, f"two-tone at {emf} V a tone (benches/rx_twotone.py)", t["code"],
                              gmc.rf_tones(emf, F_RF), control)
        spice.run_deck(env.folder, name, deck, outputs=[f"{name}.dat"])
    got, why = figures(env.folder)
    gmc.show(got)
    for line in why:
        print(f"rx_twotone: {line}", file=sys.stderr)


if __name__ == "__main__":
    gmc.command("rx_twotone", main)
