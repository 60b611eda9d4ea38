"""Command bench gmc_ac (and gmc_mm): the IF filter alone, small-signal, at its trimmed code.

signoff runs it once a corner (gmc_mm: once a mismatch sample at tt, with --mismatch). It first
runs the trim search itself (hoplin/trim.py: .ac at all 32 codes, the code that puts f0 nearest
100 MHz), then one deck at that code, on the trim search's bench (hoplin/trim.py: the input EMF
through 270 ohm a side, the mixer's output resistance; 1 pF a side at the output; the 25 uA
reference; PD low):

  op     the output's differential DC (offset) and common mode.
  ac     10 MHz to 3 GHz, differential EMF: f0, Q and the midband gain (hoplin.response.bandpass),
         the rejection below midband at 50 MHz, 200 MHz and 1.8 GHz, and at 100 MHz the input's
         load on the source (the current through the 270 ohm: C and R a side).
  cm     the same EMF on both inputs at the trimmed f0: the differential output per volt of
         common-mode EMF, its magnitude and its in-phase part (projected on the differential
         response's phase: signed, so that mismatch samples spread about zero).
  noise  at the trimmed f0, the output noise referred to the differential EMF; the source
         resistors are noiseless, so it is the filter's own.
  unit   five units in parallel on one output pair with its CMFB and the bias (the CMFB then sets
         the output pair's own operating point), no node capacitance but the blocks' own, at
         10 kHz: the differential open-circuit gain A = Gm / g_o of a unit (so g_o / Gm = 1 / A,
         the figure that design review F1 bounds) and, from a differential test current, g_o and
         Gm a unit.

It prints code, f0_trim_mhz, f0_untrimmed_mhz, spare_low, spare_high, f0_mhz, q, gain_db,
rej_50m_db, rej_200m_db, rej_1g8_db, cin_ff, rin_kohm, vos_mv, out_cm_v, cm_dm_mvv, cm_dm_re_mvv,
noise_nv, unit_gm_ms, unit_go_us, unit_go_ratio. Every figure is from the filter's transistors (its
schematic, with estimated wire loads).

    python3 benches/gmc_ac.py              nominal (bench gmc_ac); refuses mismatch models
    python3 benches/gmc_ac.py --mismatch   one mismatch sample (bench gmc_mm): the trim search, the
                                           operating point and the two runs at f0 (code,
                                           f0_trim_mhz, vos_mv, out_cm_v, cm_dm_mvv, cm_dm_re_mvv)
"""

import cmath
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import gmc, measure, response, spice, trim  # noqa: E402

R_SOURCE = 270.0  # ohm a side
UNITS = 5  # units on the harness's output pair
F_IF = 100e6


def deck(env, t, mismatch=False):
    """The small-signal deck at the trimmed code t['code']; noise and cm at the trimmed f0. A
    mismatch sample runs only what its rows read: the operating point and the two runs at f0."""
    f0 = t["f0"]
    at_f0 = f"ac lin 1 {f0:.9g} {f0:.9g}"
    control = [
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op",
        "let vos_mv = (v(outp) - v(outn)) * 1e3",
        "let out_cm_v = (v(outp) + v(outn)) / 2",
        "print vos_mv out_cm_v",
    ]
    if not mismatch:
        control += ["ac dec 200 10meg 3g", "wrdata gmc_dm.dat v(outp) v(outn)",
                    "ac lin 1 100meg 100meg", "wrdata gmc_in.dat v(ep) v(inp)"]
    control += [at_f0, "wrdata gmc_dm0.dat v(outp) v(outn)"]
    if not mismatch:
        control += [f"noise v(outp,outn) ve lin 1 {f0:.9g} {f0:.9g}",
                    "wrdata gmc_noise.dat inoise_spectrum onoise_spectrum"]
    control += ["alter @een[gain]=1", "alter @ve[acmag]=1", at_f0, "wrdata gmc_cm.dat v(outp) v(outn)"]
    return ("* Hoplin IF filter, small-signal bench (benches/gmc_ac.py) at the trimmed code\n"
            f".include {env.header}\n" + trim.filter_lines(env.cells) + trim.bench(env.vdd, t["code"])
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


# Five units with their CMFB and the bias, as on the output pair n1 (five units' loads on one CMFB,
# so the CMFB sets the filter's own operating point): every input at vcm with a 1 V differential
# input (ac), then a differential test current of 1 A into the outputs with the input at rest.
UNIT = """\
.include {root}/benches/fixture.spice
VDD vdd 0 {{vdd}}
VAUX aux 0 {{vdd}}
XREF ibiasf vdd aux hoplin_bench_reff
VPDI pdi 0 0
VPDB pdb 0 {{vdd}}
XB ibiasf vbn vcm vcg pdi pdb vdd 0 hoplin_gmc_bias
VIP ip vcm dc 0 ac 0.5
EIN in vcm ip vcm -1
XU1 ip in op on vcf vcg vbn vdd 0 hoplin_gmc_unit
XU2 ip in op on vcf vcg vbn vdd 0 hoplin_gmc_unit
XU3 ip in op on vcf vcg vbn vdd 0 hoplin_gmc_unit
XU4 ip in op on vcf vcg vbn vdd 0 hoplin_gmc_unit
XU5 ip in op on vcf vcg vbn vdd 0 hoplin_gmc_unit
XC op on vcm vcf vbn pdi pdb vdd 0 hoplin_gmc_cmfb
ITP 0 op dc 0 ac 0
ITN 0 on dc 0 ac 0
.option method=gear reltol=1e-4
"""


def unit_deck(env):
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "ac lin 1 10k 10k", "wrdata gmc_unit_a.dat v(op) v(on)",
               "alter @vip[acmag]=0", "alter @itp[acmag]=1", "alter @itn[acmag]=1", "alter @itn[acphase]=180",
               "ac lin 1 10k 10k", "wrdata gmc_unit_z.dat v(op) v(on)"]
    return ("* Hoplin IF filter, one unit with its CMFB (benches/gmc_ac.py)\n"
            f".include {env.header}\n.include {env.cells}\n" + UNIT.format(root=ROOT)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def cm_figures(folder, t):
    """The common-mode tone's figures at the trimmed f0, and the differential response there."""
    p0, n0 = gmc.point(folder, "gmc_dm0.dat", ["v(outp)", "v(outn)"], t["f0"])
    pc, nc = gmc.point(folder, "gmc_cm.dat", ["v(outp)", "v(outn)"], t["f0"])
    dm, cm = p0 - n0, pc - nc  # cm per volt of common-mode EMF (each input 1 V)
    return dm, {"cm_dm_mvv": abs(cm) * 1e3,
                "cm_dm_re_mvv": (cm * cmath.exp(-1j * cmath.phase(dm))).real * 1e3}


def figures(folder, t):
    """Every figure of the nominal run from its tables (t: the trim search's result)."""
    folder = Path(folder)
    out = {"f0_untrimmed_mhz": t["f0_untrimmed"] / 1e6, "spare_low": t["spare_low"],
           "spare_high": t["spare_high"]}
    d = measure.read_table(folder / "gmc_dm.dat", need=["frequency", "v(outp)", "v(outn)"])
    f, h = d["frequency"], d["v(outp)"] - d["v(outn)"]  # per volt of differential EMF
    bp = response.bandpass(f, h)
    out.update(f0_mhz=bp["f0"] / 1e6, q=bp["q"], gain_db=bp["gain_db"])
    for name, f_at in (("rej_50m_db", 50e6), ("rej_200m_db", 200e6), ("rej_1g8_db", 1.8e9)):
        out[name] = response.rejection_db(f, h, f_at, bp["gain_db"])
    ep, inp = gmc.point(folder, "gmc_in.dat", ["v(ep)", "v(inp)"], F_IF)
    y = (ep - inp) / R_SOURCE / inp  # the input's admittance a side
    if not (y.imag > 0 and y.real > 0):
        raise measure.MeasureError(f"gmc_ac: input admittance {y:.4g} S is not a lossy capacitance")
    out.update(cin_ff=y.imag / (2 * math.pi * F_IF) * 1e15, rin_kohm=1 / y.real / 1e3)
    dm, cm = cm_figures(folder, t)
    out.update(cm)
    noise = measure.read_table(folder / "gmc_noise.dat", need=["frequency", "onoise_spectrum"])
    if noise["onoise_spectrum"].size != 1:
        raise measure.MeasureError("gmc_noise.dat: expected one point")
    out["noise_nv"] = response.input_noise(float(noise["onoise_spectrum"][0]) ** 2, abs(dm)) * 1e9
    a_p, a_n = gmc.point(folder, "gmc_unit_a.dat", ["v(op)", "v(on)"], 1e4)
    z_p, z_n = gmc.point(folder, "gmc_unit_z.dat", ["v(op)", "v(on)"], 1e4)
    a = abs(a_p - a_n)  # differential gain per volt of differential input: one unit's Gm / g_o
    g_o = 1 / abs(z_p) / UNITS  # per side and unit: 1 A into op (and out of on) over v(op)
    out.update(unit_go_ratio=1 / a, unit_go_us=g_o * 1e6, unit_gm_ms=a * g_o * 1e3)
    return out


def main(argv):
    mismatch = argv[1:] == ["--mismatch"]
    if argv[1:] not in ([], ["--mismatch"]):
        raise SystemExit(f"usage: {argv[0]} [--mismatch]")
    env = gmc.Env(mismatch=mismatch)
    t = gmc.trimmed(env)
    log = spice.run_deck(env.folder, "gmc_ac", deck(env, t, mismatch),
                         outputs=["gmc_dm.dat", "gmc_in.dat", "gmc_dm0.dat", "gmc_noise.dat", "gmc_cm.dat"])
    print(f"vos_mv = {spice.printed(log, 'vos_mv')!r}")
    print(f"out_cm_v = {spice.printed(log, 'out_cm_v')!r}")
    if mismatch:
        gmc.show(cm_figures(env.folder, t)[1])
        return
    spice.run_deck(env.folder, "gmc_unit", unit_deck(env), outputs=["gmc_unit_*.dat"])
    gmc.show(figures(env.folder, t))


if __name__ == "__main__":
    gmc.command("gmc_ac", main, sys.argv)
