"""Command bench rx_noise: the chain's DSB noise figure estimate, dB.

signoff runs it once a corner, on the drawn mixer's reduced extracted netlist and the filter's
schematic. ngspice has no periodic noise analysis and its devices are silent in transient, so
this is an estimate, as the mixer's own is: the mixer's held-switch estimate (benches/noise.sp's
method) made inside the chain, with the filter's input as the mixer's load, plus the filter's
own noise referred through the mixer's gain (hoplin.response.chain_nf_db):

    F = F_mixer + v_filter^2 / (2 * 4 k T0 * 100 ohm * G^2)

It runs the filter's trim search first itself (hoplin/trim.py), then two decks at that code:

  chain   the chain with the quad held (its gate nets at the mixer's vlb plus and minus 300 mV,
          through 1 mohm from a noiseless copy of vlb), the RF source resistors noiseless: .ac at
          1.9 GHz gives the held gain at the mixer's IF nets ifp/ifn inside the chain, a test
          current there the IF output impedance at 1.9 GHz and 100 MHz, .noise at 1.9 GHz F_held
          (the source's 4 k 290 K 100 ohm added here); then the holds open and a 70 ns
          transient (RF -30 dBm, the conv bench's stimulus and window) gives the conversion gain G
          at ifp/ifn over 60 to 70 ns, where the mixer has settled (design notes, item 35). F_mixer = F_held (A_eff / G)^2 / 2, A_eff the held gain carried to
          100 MHz by the impedance ratio (hoplin.measure.nf_dsb).
  filter  the filter alone on the trim bench (270 ohm a side, noiseless): .noise and .ac at its
          trimmed f0 give v_filter, referred to its input EMF.

It prints code, f0_trim_mhz, nf_db, mixer_nf_db, mixer_gain_db, filter_noise_nv.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, response, spice, trim  # noqa: E402

EMF_RF = 28.28e-3
T0, T1 = 60e-9, 70e-9
SOURCE_V2 = 4 * measure.K_B * measure.T_REF * 100.0  # the 100 ohm source at 290 K, V^2/Hz


def chain_deck(env, code):
    glop, glon, vlb = (gmc.mixer_node(env.cells, n) for n in ("xquad.glop", "xquad.glon", "vlb"))
    rf = ("BRF erft 0 V = {:.6g}*min(time/2n,1)*sin(2*pi*1.9e9*time)\n".format(EMF_RF / 2)
          + "VRF erfp erft dc 0 ac 0\nERFN erfn 0 erfp 0 -1")
    hold = (f"IZ xdut.ifn xdut.ifp dc 0 ac 0\nEHOLD hvlb 0 {vlb} 0 1\nVHOLDP hp hvlb 0.3\nVHOLDN hvlb hn 0.3\n"
            f"RHOLDP hp {glop} 1m noisy=0\nRHOLDN hn {glon} 1m noisy=0")
    mid = "v(xdut.ifp) - v(xdut.ifn)"
    control = [
        "op",
        f"let held_p = v({glop}) - v({vlb})", f"let held_n = v({glon}) - v({vlb})", "print held_p held_n",
        "alter @vrf[acmag] = 0.5", "ac lin 1 1.9e9 1.9e9", f"let a_rf = {mid}", "wrdata rxn_arf.dat mag(a_rf)",
        "alter @vrf[acmag] = 0", "alter @iz[acmag] = 1",
        "ac lin 1 1.9e9 1.9e9", f"let z_rf = {mid}", "wrdata rxn_zrf.dat mag(z_rf)",
        "ac lin 1 100e6 100e6", f"let z_if = {mid}", "wrdata rxn_zif.dat mag(z_if)",
        "alter @iz[acmag] = 0", "alter @vrf[acmag] = 0.5",
        "noise v(xdut.ifp,xdut.ifn) vrf lin 1 1.9e9 1.9e9", "wrdata rxn_nrf.dat inoise_spectrum onoise_spectrum",
        "alter rholdp = 1e12", "alter rholdn = 1e12",
        "save v(xdut.ifp) v(xdut.ifn)", "tran 5p 70n 0 10p", "wrdata rxn_conv.dat v(xdut.ifp) v(xdut.ifn)",
    ]
    return gmc.chain_deck(env, "noise with the quad held (benches/rx_noise.py)", code, rf + "\n" + hold, control)


def filter_deck(env, t):
    f0 = t["f0"]
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"ac lin 1 {f0:.9g} {f0:.9g}", "wrdata rxn_fac.dat v(outp) v(outn)",
               f"noise v(outp,outn) ve lin 1 {f0:.9g} {f0:.9g}", "wrdata rxn_fnoise.dat onoise_spectrum"]
    return ("* Hoplin IF filter alone, noise at the trimmed f0 (benches/rx_noise.py)\n"
            f".include {env.header}\n" + trim.filter_lines(env.cells) + trim.bench(env.vdd, t["code"])
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def figures(folder, f0):
    a_rf = abs(gmc.point(folder, "rxn_arf.dat", ["mag(a_rf)"], 1.9e9)[0])
    z_rf = abs(gmc.point(folder, "rxn_zrf.dat", ["mag(z_rf)"], 1.9e9)[0])
    z_if = abs(gmc.point(folder, "rxn_zif.dat", ["mag(z_if)"], 100e6)[0])
    # inoise is referred to VRF, half the differential EMF: the EMF's density is 2 x inoise.
    s_rf = (2 * abs(gmc.point(folder, "rxn_nrf.dat", ["inoise_spectrum"], 1.9e9)[0])) ** 2 + SOURCE_V2
    d = measure.read_table(Path(folder) / "rxn_conv.dat", need=["time", "v(xdut.ifp)", "v(xdut.ifn)"])
    gc = 10 ** (measure.conversion_gain_db(d["time"], d["v(xdut.ifp)"] - d["v(xdut.ifn)"], EMF_RF,
                                           measure.F_IF, T0, T1) / 20)
    f_mixer = measure.nf_dsb(measure.f_held(s_rf), measure.a_eff(a_rf, z_if, z_rf), gc)
    out_p, out_n = gmc.point(folder, "rxn_fac.dat", ["v(outp)", "v(outn)"], f0)
    h = out_p - out_n
    onoise = abs(gmc.point(folder, "rxn_fnoise.dat", ["onoise_spectrum"], f0)[0])
    v_f = response.input_noise(onoise ** 2, h)
    nf_mixer = float(measure.db10(f_mixer))
    return {"nf_db": response.chain_nf_db(nf_mixer, v_f, gc), "mixer_nf_db": nf_mixer,
            "mixer_gain_db": float(2 * measure.db10(gc)), "filter_noise_nv": v_f * 1e9}


def main():
    env = gmc.Env(mismatch=False)
    t = gmc.trimmed(env)
    spice.run_deck(env.folder, "rxn_chain", chain_deck(env, t["code"]), outputs=["rxn_*.dat"])
    spice.run_deck(env.folder, "rxn_filter", filter_deck(env, t), outputs=["rxn_f*.dat"])
    gmc.show(figures(env.folder, t["f0"]))


if __name__ == "__main__":
    gmc.command("rx_noise", main)
