"""Command bench model: Hoplin's behavioural model, fitted from block runs on the netlist under test.

signoff runs it once a corner with $SIGNOFF_HEADER (the corner's models) and $SIGNOFF_NETLIST (the
extracted mixer once drawn). Each block run is its own ngspice deck in $SIGNOFF_DIR, written here
with the netlist's own spelling of the inner nets (xdut.xquad_glop after extraction: signoff
respells decks, not command benches), run one after the other, one thread each:

  op     LO and RF off, the IF load: vlb, xa and the IF pins at rest.
  lo     LO only (600 mV peak differential EMF), the IF load, and a 10 uA test current at 100 MHz
         between the IF pins; 60 ns, read over 40 to 60 ns (36 LO periods, 2 IF periods): the gate
         difference dV(t) = glop - glon, the mean of xa and xb with the LO running, the IF offset
         (mean IF difference; this run has no mismatch, so it is the systematic part), and the IF
         output impedance Z_IF at 100 MHz with the quad switching.
  held   the quad held (glop at vlb + dV/2, glon at vlb - dV/2 through 1 ohm from fixed sources at
         the op's vlb), dV from -0.6 to +0.6 V in 20 mV steps (the LO reaches about +/-0.48 V at
         the gates), the IF pins at AC ground (0 V sources into 1 uF), .ac at 1.9 GHz from a 1 V
         differential EMF: the IF current i_if(dV). The hold is read back by .op at -0.6, 0 and
         +0.6 V and must be within 1 mV.
  gm     the RF pair alone: xa and xb forced by sources at their mean with the LO running (from
         lo), LO off. .ac at 1.9 GHz gives G_x (the differential current per volt of EMF); two
         tones at the twotone bench's 1.895 and 1.905 GHz at -30 and -24 dBm available a tone,
         130 ns each, give the pair's cubic g3 (hoplin.model.fit_cubic, which needs the 1:3
         slopes) and its common-mode current at the tones' difference, q2 A^2
         (hoplin.model.fit_square, 2:1), each line from one least-squares fit over 30 to 130 ns
         at the lines that the current holds (gm_lines; a DFT would need 200 ns, the tones'
         common period: the fit reads the model's IIP3 within 0.002 dB of that DFT's over 30 to
         230 ns, design notes, item 35). The tones are the specification's because that line
         depends on their spacing: the RF gates see Rb beside the coupling capacitor at 10 MHz.
  quad   the quad and load with the LO running and the IF load in place, driven at xa and xb by
         the differential current that the pair delivers (G_x times the EMF of each tone, tones
         at 1.88 and 1.92 GHz, the two levels of gm), the RF inputs on their 50 ohm (the pair
         carries its bias current and shows its output impedance); 125 ns each, one DFT over 100
         to 125 ns of the IF voltage: the quad's own conversion c1_quad and cubic c3_quad (as
         transimpedances), and, from a third run at the lower level with 40 uA of common-mode
         current added into xa and xb, the slope c1' of its conversion with that current.
  noise  the quad held at +/-0.3 V with the IF load, the source resistors noiseless: .ac held
         gain at 1.9 GHz, output impedances at 100 MHz and 1.9 GHz, .noise at 1.9 GHz (F_held).
  conv   the whole mixer's conversion transient (the conv bench's stimulus and window: 70 ns,
         one DFT over 60 to 70 ns), for comparison only: no figure of it enters the model.
  twotone  the whole mixer's two-tone (the twotone bench's tones, 1.895 and 1.905 GHz, at its
         upper level, -30 dBm a tone, and its 5 ps time-step ceiling; 300 ns, one DFT over 100
         to 300 ns), for comparison only:
         the transistors' IIP3 of the worse IM3 side at that level (the twotone bench holds the
         3:1 slope between two levels; this run has one).

Time-step ceilings: 5 ps in lo, gm, quad and twotone; 10 ps in conv, as the conv bench. On the
reduced extracted netlist (one instance with m a device) the fit at a 10 ps ceiling read the
model's IIP3 0.09 dB low at tt and the two-tone at 15 ps 0.56 dB low; at 5 ps both read within
0.011 dB of Magic's finger-by-finger netlist (design notes, item 36).

The model (hoplin/model.py):
  alpha(dV) = i_if(dV) / G_x; c1 = the Fourier coefficient a_-1 of alpha(dV(t)) over the LO run;
  gain = |G_x| |c1| |Z_IF|; IIP3 from A_IP3^2 = |c1_quad G_x| / |K +/- (j/2) c1' q2 G_x| (the worse
  side, conj(q2) on the lower), K = (3/4)(c1_quad g3 + c3_quad G_x |G_x|^2);
  NF_DSB = F_held (A_eff / gain)^2 / 2 (hoplin.measure.nf_dsb, the noise bench's estimate with the
  model's gain for the transistors' conversion gain); offset = the mean IF difference of lo.
Currents are differential halves, i = (i_p - i_n) / 2, and voltages differential, v_p - v_n.

It prints gain_db, gain_tr_db (conv), gain_error_db (|gain_db - gain_tr_db|), iip3_dbm, iip3_tr_dbm
(twotone), iip3_error_db (|iip3_dbm - iip3_tr_dbm|), nf_dsb_db, offset_mv and the fitted parameters, and writes every fit input to model_fit.json in $SIGNOFF_DIR.
Any failed run, missing vector, refused fit or hold that does not read back exits non-zero.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import measure, model, netlist, spice  # noqa: E402
import conv as conv_post  # noqa: E402  (benches/conv.py: the conv bench's window)

F_RF, F_LO, F_IF = 1.9e9, 1.8e9, 100e6
TONES = (1.88e9, 1.92e9)                  # quad: 40 MHz apart, so a 25 ns DFT holds them
P_TONE = (-30.0, -24.0)                   # dBm available a tone, the two levels
EMF_TONE = (28.28e-3, 56.42e-3)           # their peak EMF from 100 ohm
EMF_LO = 0.6                              # peak differential LO EMF
EMF_CONV = 28.28e-3                       # the conv bench's tone, -30 dBm
I_TEST = 10e-6                            # IF test current, peak, at 100 MHz
DV_GRID = np.round(np.arange(-0.6, 0.6 + 1e-9, 0.02), 4)
DV_CHECK = (-0.6, 0.0, 0.6)
HOLD_TOL = 1e-3
NOISE_HOLD = 0.3
LO_WINDOW = (40e-9, 60e-9)
GM_WINDOW = (30e-9, 130e-9)                # gm at the twotone bench's tones, by least squares (gm_lines)
QUAD_WINDOW = (100e-9, 125e-9)
CONV_WINDOW = (conv_post.T0, conv_post.T1)  # the conv bench's
TT_TONES = (1.895e9, 1.905e9)            # the twotone bench's tones (5 MHz bins: 200 ns)
# The gm run's lines: in the differential current the tones and the odd-order products beside
# them; in the common-mode current the even-order ones (the tones' difference and its harmonics,
# the sums near 3.8 GHz) and the tones themselves (the extracted pair is not quite symmetric).
_F1, _F2 = TT_TONES
GM_DIFF_LINES = (_F1, _F2, 2 * _F1 - _F2, 2 * _F2 - _F1, 3 * _F1 - 2 * _F2, 3 * _F2 - 2 * _F1)
GM_CM_LINES = (_F2 - _F1, 2 * (_F2 - _F1), 3 * (_F2 - _F1), 2 * _F1, _F1 + _F2, 2 * _F2, _F1, _F2)
I_CM = 40e-6                              # quad: common-mode current added for c1' (2% of I0)
TT_WINDOW = (100e-9, 300e-9)
SOURCE_V2 = 4 * measure.K_B * measure.T_REF * 100.0   # the 100 ohm source at 290 K, V^2/Hz

HEAD = """\
* Hoplin model block run {name} (benches/model_cmd.py): written for one netlist and corner
.include {header}
{dut}.include {root}/benches/fixture.spice
.param tr=2n
VDD vdd 0 {{vdd}}
VAUX aux 0 {{vdd}}
XREF ibias vdd aux hoplin_bench_ref
VPD pd 0 0
XDUT rfp rfn lop lon ifp ifn pd ibias vdd 0 hoplin
"""
RF_OFF = "RRFP rfp 0 50\nRRFN rfn 0 50\n"
LO_OFF = "RLOP lop 0 50\nRLON lon 0 50\n"
LO_ON = (f"BLOP elop 0 V = {EMF_LO / 2}*min(time/tr,1)*sin(2*pi*{F_LO:.6g}*time)\n"
         f"BLON elon 0 V = {-EMF_LO / 2}*min(time/tr,1)*sin(2*pi*{F_LO:.6g}*time)\n"
         "RLOP elop lop 50\nRLON elon lon 50\n")
IF_LOAD = "CIFP ifp 0 1p\nCIFN ifn 0 1p\nRIF ifp ifn 10k\n"
IF_HELD = "VIFPH ifp cifph 0\nCIFPH cifph 0 1u\nVIFNH ifn cifnh 0\nCIFNH cifnh 0 1u\n"
# A 1 V differential AC EMF (VRF, with ERFN its inverse), in series with a transient source ert.
RF_AC = ("VRF erfp ert dc 0 ac 0.5\nERFN erfn 0 erfp 0 -1\n"
         "RRFP erfp rfp 50\nRRFN erfn rfn 50\n")
TAIL = ".option method=gear reltol=1e-4\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"


def two_tones(amp_param, tones=TONES):
    """sin(f1) + sin(f2) ramped in, times the parameter amp_param."""
    return (f"{{{amp_param}}}*min(time/tr,1)*(sin(2*pi*{tones[0]:.6g}*time) + sin(2*pi*{tones[1]:.6g}*time))")


def rf_source(emf, waveform):
    """The differential 100 ohm RF source of the whole mixer's runs: EMF emf (V, differential)
    times waveform, ramped in, half on each side through 50 ohm."""
    return (f"BRFP erfp 0 V = {emf / 2}*min(time/tr,1)*{waveform}\n"
            f"BRFN erfn 0 V = {-emf / 2}*min(time/tr,1)*{waveform}\n"
            "RRFP erfp rfp 50\nRRFN erfn rfn 50\n")


class Bench:
    """The decks of one netlist and corner, with the inner nets spelled as that netlist does."""

    def __init__(self, folder, header, flat, dut_lines):
        self.folder = Path(folder)
        self.header = header
        self.dut = dut_lines
        self.xa, self.xb = flat.node("xa"), flat.node("xb")
        self.glop, self.glon = flat.node("xquad.glop"), flat.node("xquad.glon")
        self.vlb = flat.node("vlb")
        self.inputs = {}

    def deck(self, name, circuit, control):
        return (HEAD.format(name=name, header=self.header, dut=self.dut, root=ROOT) + circuit + TAIL
                + "\n".join(control) + "\n.endc\n.end\n")

    def run(self, name, circuit, control, outputs):
        return spice.run_deck(self.folder, name, self.deck(name, circuit, control), outputs)

    def table(self, name, need):
        return measure.read_table(self.folder / name, need=need)

    # ------------------------------------------------------------------ block runs

    def op(self):
        names = ["vlb_v", "xa_op_v", "xb_op_v", "ifp_op_v", "ifn_op_v", "idd_op_ma"]
        log = self.run("op", RF_OFF + LO_OFF + IF_LOAD,
                       ["op", f"let vlb_v = v({self.vlb})", f"let xa_op_v = v({self.xa})",
                        f"let xb_op_v = v({self.xb})", "let ifp_op_v = v(ifp)", "let ifn_op_v = v(ifn)",
                        "let idd_op_ma = -i(vdd) * 1e3", "print " + " ".join(names)], [])
        return {n: spice.printed(log, n) for n in names}

    def lo(self):
        test = (f"BIZ ifn ifp I = {I_TEST}*min(time/tr,1)*sin(2*pi*{F_IF:.6g}*time)\n")
        self.run("lo", RF_OFF + LO_ON + IF_LOAD + test,
                 ["tran 5p 60n 0 5p",
                  f"wrdata lo.dat v({self.glop}) v({self.glon}) v({self.xa}) v({self.xb}) v(ifp) v(ifn)"],
                 ["lo.dat"])
        d = self.table("lo.dat", ["time", f"v({self.glop})", f"v({self.glon})", f"v({self.xa})",
                                  f"v({self.xb})", "v(ifp)", "v(ifn)"])
        t = d["time"]
        t0, t1 = LO_WINDOW
        v_if = d["v(ifp)"] - d["v(ifn)"]
        # the test current's phasor: sin -> -j
        z_if = complex(measure.tone(t, v_if, F_IF, t0, t1)) / (-1j * I_TEST)
        # dV(t) on a fine uniform grid of the window (whole LO periods), for the Fourier integral
        tw = np.linspace(t0, t1, int(round((t1 - t0) * F_LO)) * 200 + 1)
        dv = np.interp(tw, t, d[f"v({self.glop})"] - d[f"v({self.glon})"])
        return {
            "t": tw, "dv": dv,
            "xa_mean_v": measure.window_mean(t, d[f"v({self.xa})"], t0, 1 / F_LO, t1),
            "xb_mean_v": measure.window_mean(t, d[f"v({self.xb})"], t0, 1 / F_LO, t1),
            "offset_mv": 1e3 * measure.window_mean(t, v_if, t0, 1 / F_LO, t1),
            "z_if": z_if,
        }

    def held(self, vlb):
        control = ["set appendwrite"]
        for dv in DV_GRID:
            control += [f"alter vholdp dc = {vlb + dv / 2:.6f}", f"alter vholdn dc = {vlb - dv / 2:.6f}"]
            if any(abs(dv - c) < 1e-9 for c in DV_CHECK):
                tag = f"{dv:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")
                control += ["op", f"let hold_{tag} = v({self.glop}) - v({self.glon})", f"print hold_{tag}"]
            control += [f"ac lin 1 {F_RF:.6g} {F_RF:.6g}", "let i_if = (i(vifph) - i(vifnh)) / 2",
                        "wrdata held.dat real(i_if) imag(i_if)"]
        hold = (f"VHOLDP hp 0 {vlb:.6f}\nVHOLDN hn 0 {vlb:.6f}\n"
                f"RHOLDP hp {self.glop} 1\nRHOLDN hn {self.glon} 1\n")
        log = self.run("held", RF_AC.replace("ert", "0") + LO_OFF + hold + IF_HELD, control, ["held.dat"])
        for c in DV_CHECK:
            tag = f"{c:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")
            got = spice.printed(log, f"hold_{tag}")
            if abs(got - c) > HOLD_TOL:
                raise measure.MeasureError(f"held: the gates read {got:.4f} V against a hold of {c:+.2f} V")
        rows = held_rows(self.folder / "held.dat")
        if len(rows) != len(DV_GRID):
            raise measure.MeasureError(f"held.dat: {len(rows)} points for a sweep of {len(DV_GRID)}")
        return np.array(rows)

    def gm(self, xa, xb):
        forced = f"VXA {self.xa} 0 {xa:.6f}\nVXB {self.xb} 0 {xb:.6f}\n"
        rf = f".param emf_tone={EMF_TONE[0]}\nBRF ert 0 V = {two_tones('emf_tone/2', TT_TONES)}\n" + RF_AC
        control = [f"ac lin 1 {F_RF:.6g} {F_RF:.6g}", "let i_x = (i(vxa) - i(vxb)) / 2",
                   "let gx_re = real(i_x)", "let gx_im = imag(i_x)", "print gx_re gx_im",
                   "tran 5p 130n 0 5p", "wrdata gm_low.dat i(vxa) i(vxb)",
                   f"alterparam emf_tone={EMF_TONE[1]}", "reset",
                   "tran 5p 130n 0 5p", "wrdata gm_high.dat i(vxa) i(vxb)"]
        log = self.run("gm", rf + LO_OFF + forced + IF_LOAD, control, ["gm_*.dat"])
        g_ac = complex(spice.printed(log, "gx_re"), spice.printed(log, "gx_im"))
        fund, im3, diff = [], [], []
        for name in ("gm_low.dat", "gm_high.dat"):
            d = self.table(name, ["time", "i(vxa)", "i(vxb)"])
            # the differential current, and the common-mode current (injected into xa and xb)
            f, m, q = gm_lines(d["time"], (d["i(vxa)"] - d["i(vxb)"]) / 2, (d["i(vxa)"] + d["i(vxb)"]) / 2)
            fund.append(f)
            im3.append(m)
            diff.append(q)
        g_x, g3 = model.fit_cubic(EMF_TONE, fund, im3)
        q2 = model.fit_square(EMF_TONE, diff)
        return {"g_ac": g_ac, "g_x": g_x, "g3": g3, "q2": q2, "fund": fund, "im3": im3, "diff": diff}

    def quad(self, g_x_mag):
        amps = [g_x_mag * e for e in EMF_TONE]
        drive = (f".param i_tone={amps[0]:.6e}\n.param i_cm=0\n"
                 f"BIXA 0 {self.xa} I = {{i_cm}} + {two_tones('i_tone')}\n"
                 f"BIXB {self.xb} 0 I = {two_tones('i_tone')} - {{i_cm}}\n")
        control = ["tran 5p 125n 0 5p", "wrdata quad_low.dat v(ifp) v(ifn)",
                   f"alterparam i_cm={I_CM:.6e}", "reset",
                   "tran 5p 125n 0 5p", "wrdata quad_cm.dat v(ifp) v(ifn)",
                   "alterparam i_cm=0", f"alterparam i_tone={amps[1]:.6e}", "reset",
                   "tran 5p 125n 0 5p", "wrdata quad_high.dat v(ifp) v(ifn)"]
        self.run("quad", RF_OFF + LO_ON + drive + IF_LOAD, control, ["quad_*.dat"])
        fund, im3 = [], []
        for name in ("quad_low.dat", "quad_high.dat", "quad_cm.dat"):
            d = self.table(name, ["time", "v(ifp)", "v(ifn)"])
            f, m = tone_pair(d["time"], d["v(ifp)"] - d["v(ifn)"], F_LO, QUAD_WINDOW)
            fund.append(f)
            im3.append(m)
        # The drive is the differential half-current delta = i_tone into xa and out of xb; the
        # IF is read as a voltage on the IF load, so c1 and c3 are transimpedances here.
        c1, c3 = model.fit_cubic(amps, fund[:2], im3[:2])
        c1p = model.conversion_slope(fund[0] / amps[0], fund[2] / amps[0], I_CM)
        return {"c1": c1, "c3": c3, "c1p": c1p, "amps": amps, "fund": fund, "im3": im3}

    def noise(self, vlb):
        hold = (f"VHOLDP hp 0 {vlb + NOISE_HOLD:.6f}\nVHOLDN hn 0 {vlb - NOISE_HOLD:.6f}\n"
                f"RHOLDP hp {self.glop} 1 noisy=0\nRHOLDN hn {self.glon} 1 noisy=0\n")
        rf = ("VRF erfp 0 dc 0 ac 0.5\nERFN erfn 0 erfp 0 -1\n"
              "RRFP erfp rfp 50 noisy=0\nRRFN erfn rfn 50 noisy=0\n")
        control = ["op", f"let held_p = v({self.glop}) - v({self.glon})", "print held_p",
                   f"ac lin 1 {F_RF:.6g} {F_RF:.6g}", "let a_rf = mag(v(ifp) - v(ifn))", "print a_rf",
                   "alter @vrf[acmag] = 0", "alter @iz[acmag] = 1",
                   f"ac lin 1 {F_RF:.6g} {F_RF:.6g}", "let z_rf = mag(v(ifp) - v(ifn))", "print z_rf",
                   f"ac lin 1 {F_IF:.6g} {F_IF:.6g}", "let z_if = mag(v(ifp) - v(ifn))", "print z_if",
                   "alter @iz[acmag] = 0", "alter @vrf[acmag] = 0.5",
                   f"noise v(ifp,ifn) vrf lin 1 {F_RF:.6g} {F_RF:.6g}",
                   "let n_rf = inoise_spectrum", "print n_rf"]
        log = self.run("noise", rf + LO_OFF + hold + IF_LOAD + "IZ ifn ifp dc 0 ac 0\n", control, [])
        held = spice.printed(log, "held_p")
        if abs(held - 2 * NOISE_HOLD) > HOLD_TOL:
            raise measure.MeasureError(f"noise: the gates read {held:.4f} V against a hold of {2 * NOISE_HOLD} V")
        return {n: spice.printed(log, n) for n in ("a_rf", "z_rf", "z_if", "n_rf")}

    def conv(self):
        rf = rf_source(EMF_CONV, f"sin(2*pi*{F_RF:.6g}*time)")
        self.run("conv", rf + LO_ON + IF_LOAD, ["tran 5p 70n 0 10p", "wrdata conv.dat v(ifp) v(ifn)"],
                 ["conv.dat"])
        d = self.table("conv.dat", ["time", "v(ifp)", "v(ifn)"])
        return measure.conversion_gain_db(d["time"], d["v(ifp)"] - d["v(ifn)"], EMF_CONV, F_IF, *CONV_WINDOW)

    def twotone(self):
        f1, f2 = TT_TONES
        sines = f"(sin(2*pi*{f1:.6g}*time) + sin(2*pi*{f2:.6g}*time))"
        rf = rf_source(EMF_TONE[0], sines)
        self.run("twotone", rf + LO_ON + IF_LOAD, ["tran 5p 300n 0 5p", "wrdata twotone.dat v(ifp) v(ifn)"],
                 ["twotone.dat"])
        d = self.table("twotone.dat", ["time", "v(ifp)", "v(ifn)"])
        t, v = d["time"], d["v(ifp)"] - d["v(ifn)"]
        t0, t1 = TT_WINDOW
        fund = abs(measure.tone(t, v, f1 - F_LO, t0, t1))
        im3 = max(abs(measure.tone(t, v, 2 * f1 - f2 - F_LO, t0, t1)),
                  abs(measure.tone(t, v, 2 * f2 - f1 - F_LO, t0, t1)))
        if not fund > 0 or not im3 > 0:
            raise measure.MeasureError("twotone: no fundamental or no IM3 at the IF")
        # fund = G A, im3 = k A^3: they meet at A_IP3 = A sqrt(fund / im3)
        return model.available_power_dbm(EMF_TONE[0] * math.sqrt(fund / im3))


def held_rows(path):
    """The held sweep's table: one (real, imag) line a point under repeated headers (appendwrite)."""
    rows = []
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split()
        if not parts or parts[0] == "frequency":
            continue
        if len(parts) != 3:
            raise measure.MeasureError(f"{path}:{n}: {line!r} is not frequency, real, imag")
        try:
            f, re_, im = (float(p) for p in parts)
        except ValueError:
            raise measure.MeasureError(f"{path}:{n}: {line!r} has no numbers") from None
        if abs(f / F_RF - 1) > 1e-9:
            raise measure.MeasureError(f"{path}:{n}: a point at {f:g} Hz, not {F_RF:g}")
        rows.append(complex(re_, im))
    return rows


def tone_pair(t, x, f_shift, window):
    """The lower tone's component and its IM3 (2 f1 - f2) in x, shifted down by f_shift (the LO,
    for the IF side), as phasors relative to the input tones' (sin: -j). The worse IM3 side is not
    taken here: the two sides of one block's cubic read alike; the model takes the worse side
    where the second-order path parts them (hoplin.model.iip3_dbm)."""
    f1, f2 = TONES
    t0, t1 = window
    fund = complex(measure.tone(t, x, f1 - f_shift, t0, t1)) / (-1j)
    im3 = complex(measure.tone(t, x, 2 * f1 - f2 - f_shift, t0, t1)) / (-1j)
    return fund, im3


def gm_lines(t, i_x, i_cm, window=GM_WINDOW):
    """The gm run's lines as phasors relative to the input tones' (sin: -j): the lower tone and its
    IM3 (2 f1 - f2) in the differential current i_x, and the tones' difference f2 - f1 in the
    common-mode current i_cm, each current from one least-squares fit over window at its listed
    lines (hoplin.measure.tones_lsq, which fails on a record that does not cover the window)."""
    a = measure.tones_lsq(t, i_x, GM_DIFF_LINES, *window)
    b = measure.tones_lsq(t, i_cm, GM_CM_LINES, *window)
    return complex(a[0]) / (-1j), complex(a[2]) / (-1j), complex(b[0]) / (-1j)


def fit(bench):
    """Every block run, then the model's figures; returns (figures, fit inputs)."""
    op = bench.op()
    lo = bench.lo()
    i_if = bench.held(op["vlb_v"])
    gm = bench.gm(lo["xa_mean_v"], lo["xb_mean_v"])
    g_x = gm["g_ac"]
    alpha = model.steering(DV_GRID, i_if / g_x)
    c1 = model.conversion_factor(alpha, lo["t"], lo["dv"], F_LO)
    quad = bench.quad(abs(g_x))
    nz = bench.noise(op["vlb_v"])
    gain_db = model.gain_db(g_x, c1, lo["z_if"])
    iip3 = model.iip3_dbm(g_x, gm["g3"], quad["c1"], quad["c3"], gm["q2"], quad["c1p"])
    f_held = measure.f_held((2 * nz["n_rf"]) ** 2 + SOURCE_V2)
    a_eff = measure.a_eff(nz["a_rf"], nz["z_if"], nz["z_rf"])
    nf = measure.nf_dsb(f_held, a_eff, 10 ** (gain_db / 20))
    gain_tr = bench.conv()
    iip3_tr = bench.twotone()
    figures = {
        "gain_db": gain_db,
        "gain_tr_db": gain_tr,
        "gain_error_db": abs(gain_db - gain_tr),
        "iip3_dbm": iip3,
        "iip3_tr_dbm": iip3_tr,
        "iip3_error_db": abs(iip3 - iip3_tr),
        "nf_dsb_db": measure.db10(nf),
        "offset_mv": lo["offset_mv"],
        "gx_ms": 1e3 * abs(g_x),
        "gx_tone_ms": 1e3 * abs(gm["g_x"]),
        "iip3_gm_dbm": model.iip3_dbm(g_x, gm["g3"], 1.0),
        "iip3_quad_dbm": model.iip3_dbm(g_x, 0.0, quad["c1"], quad["c3"]),
        "iip3_cubic_dbm": model.iip3_dbm(g_x, gm["g3"], quad["c1"], quad["c3"]),
        "c1": abs(c1),
        "z1_quad_ohm": abs(quad["c1"]),
        "c1p_rel_per_ma": 1e-3 * abs(quad["c1p"]) / abs(quad["c1"]),
        "q2_ma_per_v2": 1e3 * abs(gm["q2"]),
        "z_if_ohm": abs(lo["z_if"]),
        "xa_mean_v": lo["xa_mean_v"],
        "dv_peak_v": float(np.max(np.abs(lo["dv"]))),
        "nf_held_db": measure.db10(f_held),
    }
    inputs = {
        "op": op,
        "dv_grid_v": DV_GRID.tolist(),
        "i_if_held": [[z.real, z.imag] for z in i_if],
        "g_x_ac": [g_x.real, g_x.imag],
        "gm_levels_dbm": P_TONE, "gm_fund": [[z.real, z.imag] for z in gm["fund"]],
        "gm_im3": [[z.real, z.imag] for z in gm["im3"]], "g3": [gm["g3"].real, gm["g3"].imag],
        "gm_diff_line": [[z.real, z.imag] for z in gm["diff"]], "q2": [gm["q2"].real, gm["q2"].imag],
        "c1": [c1.real, c1.imag],
        "quad_drive_a": quad["amps"], "quad_fund": [[z.real, z.imag] for z in quad["fund"]],
        "quad_im3": [[z.real, z.imag] for z in quad["im3"]],
        "c1_quad": [quad["c1"].real, quad["c1"].imag], "c3_quad": [quad["c3"].real, quad["c3"].imag],
        "quad_cm_a": I_CM, "c1p_quad": [quad["c1p"].real, quad["c1p"].imag],
        "z_if_lo": [lo["z_if"].real, lo["z_if"].imag], "xa_mean_v": lo["xa_mean_v"], "xb_mean_v": lo["xb_mean_v"],
        "noise": nz,
    }
    return figures, inputs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    flat, dut_lines = netlist.dut(os.environ["SIGNOFF_NETLIST"], top_file=ROOT / "cells" / "hoplin.spice")
    figures, inputs = fit(Bench(folder, header, flat, dut_lines))
    (folder / "model_fit.json").write_text(json.dumps(inputs, indent=1) + "\n")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise measure.MeasureError(f"model: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError, netlist.NetlistError, KeyError, OSError) as err:
        print(f"model: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
