"""Command bench rx_conv: the chain's conversion gain, RF EMF to the filter's output at 100 MHz.

signoff runs it once a corner, on the drawn mixer's reduced extracted netlist and the filter's
schematic. It runs the filter's trim search first itself (hoplin/trim.py), then one transient of
the chain (cells/hoplin_rx.spice) at that code: RF 1.9 GHz at -30 dBm available from 100 ohm
differential (28.28 mV peak EMF), LO 1.8 GHz at 600 mV peak differential EMF, both from 50 ohm a
side and ramped in over 2 ns, PD low, 1 pF a side at the filter's output. The filter's envelope
settles with 2Q/w0, about 10 ns, behind the mixer's own 60 ns (the conv bench's window): the run
lasts 100 ns and one DFT over 90 to 100 ns (1 IF, 19 RF and 18 LO periods) gives the gain at the
filter's output (gain_db) and at the mixer's IF nets inside the chain (if_gain_db, the mixer's
gain into the filter's input), and the chain's supply power (power_mw, both references' mirror
outputs included). Time-step ceiling 10 ps, as the conv bench.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, spice  # noqa: E402

EMF_RF = 28.28e-3
T0, T1 = 90e-9, 100e-9


def figures(folder):
    d = measure.read_table(Path(folder) / "rx_conv.dat",
                           need=["time", "v(outp)", "v(outn)", "v(xdut.ifp)", "v(xdut.ifn)", "i(vdd)", "v(vdd)"])
    t = d["time"]
    out = measure.conversion_gain_db(t, d["v(outp)"] - d["v(outn)"], EMF_RF, measure.F_IF, T0, T1)
    mid = measure.conversion_gain_db(t, d["v(xdut.ifp)"] - d["v(xdut.ifn)"], EMF_RF, measure.F_IF, T0, T1)
    power = measure.window_mean(t, -d["i(vdd)"] * d["v(vdd)"], T0, T1 - T0, T1)
    return {"gain_db": out, "if_gain_db": mid, "filter_gain_db": out - mid, "power_mw": power * 1e3}


def main():
    env = gmc.Env(mismatch=False)
    t = gmc.trimmed(env)
    control = ["save v(outp) v(outn) v(xdut.ifp) v(xdut.ifn) i(vdd) v(vdd)", "tran 5p 100n 0 10p",
               "wrdata rx_conv.dat v(outp) v(outn) v(xdut.ifp) v(xdut.ifn) i(vdd) v(vdd)"]
    deck = gmc.chain_deck(env, "conversion gain (benches/rx_conv.py)", t["code"],
                          gmc.rf_tones(EMF_RF, [1.9e9]), control)
    spice.run_deck(env.folder, "rx_conv", deck, outputs=["rx_conv.dat"])
    gmc.show(figures(env.folder))


if __name__ == "__main__":
    gmc.command("rx_conv", main)
