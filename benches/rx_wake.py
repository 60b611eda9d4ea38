"""Command bench rx_wake: the chain's wake-up, power-down current and start-up, one deck a corner.

signoff runs it once a corner, on the drawn mixer's reduced extracted netlist and the filter's
schematic. It runs the filter's trim search first itself (hoplin/trim.py), then one deck of the
chain at that code with three transients, the sources altered between them, each by the
specification's definition as the mixer's own benches apply it:

  wake     PD high from t = 0 (a long sleep), falling at 60 ns with a 1 ns edge; RF 1.9 GHz at
           -30 dBm and the LO run throughout; the run lasts 2.0 us after the edge (40 ps
           ceiling; the step is set by the 1.9 GHz signals, not the ceiling). hoplin.measure.wake_time on the filter's output:
           per-IF-period amplitudes, final = mean of the last 0.5 us (spread under 0.2 dB),
           final gain >= 3 dB and the sleeping amplitude >= 20 dB below it, else the bench fails;
           the figure is the time from the edge until the amplitude stays within 1 dB of final.
  pd       PD low (active), rising at 30 ns; LO running, no RF; both references live in sleep;
           the mean VDD current (both mirror outputs included) from 500 ns after the edge over
           whole LO periods, to 630 ns (20 ps ceiling). A failed operating point fails the bench.
  startup  VDD (and the mirrors' own supply) ramps from 0 in 1 us with PD low, RF and LO off;
           the time from VDD reaching 90% until the supply current and both common modes, the
           mixer's IF (ifp/ifn inside the chain) and the filter's output, stay within 2% of
           final (the mean of the last 0.5 us, which must be settled); the later of the two.
           3.4 us, 2 ns ceiling.

The deck runs at reltol 1e-3, not the configuration's 1e-4: the chain holds some 250 MOS against
the mixer's 60, and at 1e-4 its wake run alone took over 17 CPU-minutes at tt; at 1e-3 it takes
half the steps, and over the first 340 ns after the edge the per-period amplitudes read within
2.3% (0.2 dB) of 1e-4's (hand runs at tt, design notes, item 46), inside the 1 dB that the wake
figure is read against.

It prints code, f0_trim_mhz, wake_us, final_gain_db, sleep_db, pd_ua, active_ma, startup_us.
"""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, spice  # noqa: E402

EMF_RF = 28.28e-3
WAKE_EDGE, WAKE_END = 60e-9, 2060e-9
PD_EDGE, PD_END = 31e-9, 630e-9


def deck(env, code):
    vdd = env.vdd
    rf = ("VEN en 0 1\n"
          f"BRFP erfp 0 V = v(en)*{EMF_RF / 2:.6g}*min(time/2n,1)*sin(2*pi*1.9e9*time)\n"
          f"BRFN erfn 0 V = v(en)*{-EMF_RF / 2:.6g}*min(time/2n,1)*sin(2*pi*1.9e9*time)")
    supply = f"VDD vdd 0 PWL(0 {vdd:.6g} 1 {vdd:.6g})\nVAUX aux 0 PWL(0 {vdd:.6g} 1 {vdd:.6g})"
    pd = f"VPD epd 0 PWL(0 {vdd:.6g} 60n {vdd:.6g} 61n 0)\nRPD epd pd 100"
    control = [
        "save v(outp) v(outn)", "tran 5p 2060n 0 40p", "wrdata rx_wake.dat v(outp) v(outn)",
        "destroy all",
        "alter @ven[dc] = 0", f"alter @vpd[pwl] = [ 0 0 30n 0 31n {vdd:.6g} ]",
        "save i(vdd) v(pd)", "tran 10p 630n 0 20p", "wrdata rx_pd.dat i(vdd) v(pd)",
        "destroy all",
        "alter @vpd[pwl] = [ 0 0 1 0 ]", f"alter @vdd[pwl] = [ 0 0 1u {vdd:.6g} ]",
        f"alter @vaux[pwl] = [ 0 0 1u {vdd:.6g} ]", "alter @vloen[dc] = 0",
        "save i(vdd) v(vdd) v(outp) v(outn) v(xdut.ifp) v(xdut.ifn)", "tran 1n 3.4u 0 2n",
        "wrdata rx_startup.dat i(vdd) v(vdd) v(outp) v(outn) v(xdut.ifp) v(xdut.ifn)",
    ]
    # reltol 1e-3 in place of the configuration's 1e-4 (the later .option line wins): design notes,
    # item 46.
    return gmc.chain_deck(env, "wake-up, power-down current and start-up (benches/rx_wake.py)", code,
                          rf, control, pd=pd, supply=supply).replace(".control\n", ".option reltol=1e-3\n.control\n", 1)


def figures(folder, vdd):
    folder = Path(folder)
    log = (folder / "rx_wake.log").read_text(errors="replace")
    if "Transient op" in log:
        raise measure.MeasureError("rx_wake: an operating point failed (ngspice fell back to a transient op)")
    d = measure.read_table(folder / "rx_wake.dat", need=["time", "v(outp)", "v(outn)"])
    t, v = d["time"], d["v(outp)"] - d["v(outn)"]
    wake = measure.wake_time(t, v, EMF_RF, measure.F_IF, WAKE_EDGE, WAKE_END)
    _, a = measure.period_amplitudes(t, v, measure.F_IF, WAKE_END - 0.5e-6, WAKE_END)
    _, s = measure.period_amplitudes(t, v, measure.F_IF, WAKE_EDGE - 5e-8, WAKE_EDGE)
    d = measure.read_table(folder / "rx_pd.dat", need=["time", "i(vdd)"])
    pd = measure.window_mean(d["time"], -d["i(vdd)"], PD_EDGE + 500e-9, 1 / measure.F_LO, PD_END)
    active = measure.window_mean(d["time"], -d["i(vdd)"], 20e-9, 1 / measure.F_LO, 30e-9)
    d = measure.read_table(folder / "rx_startup.dat",
                           need=["time", "i(vdd)", "v(vdd)", "v(outp)", "v(outn)", "v(xdut.ifp)", "v(xdut.ifn)"])
    t, idd = d["time"], -d["i(vdd)"]
    start = max(measure.startup_time(t, idd, (d["v(outp)"] + d["v(outn)"]) / 2, d["v(vdd)"], vdd),
                measure.startup_time(t, idd, (d["v(xdut.ifp)"] + d["v(xdut.ifn)"]) / 2, d["v(vdd)"], vdd))
    return {"wake_us": wake * 1e6, "final_gain_db": 20 * math.log10(np.mean(a) / EMF_RF),
            "sleep_db": 20 * math.log10(max(s.max(), 1e-30) / np.mean(a)),
            "pd_ua": pd * 1e6, "active_ma": active * 1e3, "startup_us": start * 1e6}


def main():
    env = gmc.Env(mismatch=False)
    t = gmc.trimmed(env)
    spice.run_deck(env.folder, "rx_wake", deck(env, t["code"]),
                   outputs=["rx_wake.dat", "rx_pd.dat", "rx_startup.dat"])
    gmc.show(figures(env.folder, env.vdd))


if __name__ == "__main__":
    gmc.command("rx_wake", main)
