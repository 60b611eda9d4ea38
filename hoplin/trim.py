"""The IF filter's trim search: the code t4..t0 that puts its centre frequency nearest 100 MHz.

One ngspice run (.ac on the filter alone, 30 to 300 MHz at 60 points a decade, where
hoplin.response.bandpass reads an ideal Q-of-3 response's f0 within 0.02% and its Q within
0.05%, for f0 from 60 to 140 MHz: tests/test_response.py) sweeps all 32 codes with `alter` on
the code's five sources, so one netlist and, under mismatch, one sample serve every code; each
code's response goes to trim_CODE.dat, and hoplin.response.bandpass reads its f0. The code whose
f0 lies nearest 100 MHz (in log frequency) is the trimmed one; the untrimmed f0 is the one at the
middle code 16 (t4 alone), and the codes to spare are how far the trimmed code lies from 0 and 31.
f0 must fall as the code rises (each bit adds capacitance) and 100 MHz must lie inside f0(31) to
f0(0): anything else fails, since the filter could then not be trimmed.

Each command bench that needs a trimmed filter calls search() first itself (benches share no
results), so every figure comes with the code found at its own corner's supply and temperature,
the only conditions where that code holds f0 near 100 MHz. The bench around the filter is the gain
bench's: the input EMF from 270 ohm a side (the mixer's output resistance), 1 pF a side at the
output, the 25 uA reference into IBIASF from VDD through a kit PMOS mirror output
(benches/fixture.spice), PD low.
"""

import math
from pathlib import Path

from hoplin import measure, netlist, response, spice

ROOT = Path(__file__).resolve().parents[1]
TARGET = 100e6  # Hz
CODES = range(32)
MIDDLE = 16  # t4 alone: the untrimmed code
BITS = 5

# The filter alone, as the gain bench drives and loads it: one AC source VE makes the differential
# EMF (VE on the p side, EEN its inverted copy on the n side: EMF = 2 V(VE), so the noise analysis
# can refer to one source), each side through 270 ohm (noisy=0: the source's own noise is not the
# filter's), 1 pF a side at the output; the EMF's DC level is immaterial behind the input coupling.
FILTER_BENCH = """\
.include {root}/benches/fixture.spice
VDD vdd 0 {{vdd}}
VAUX aux 0 {{vdd}}
XREF ibiasf vdd aux hoplin_bench_reff
VCMS vcmsrc 0 {{vdd/2}}
{source}
EEN en vcmsrc ep vcmsrc -1
RSP ep inp 270 noisy=0
RSN en inn 270 noisy=0
VPD pd 0 0
VT0 t0 0 {t0}
VT1 t1 0 {t1}
VT2 t2 0 {t2}
VT3 t3 0 {t3}
VT4 t4 0 {t4}
XDUT inp inn outp outn pd ibiasf t0 t1 t2 t3 t4 vdd 0 hoplin_gmc
COP outp 0 1p
CON outn 0 1p
.option method=gear reltol=1e-4
"""


def bits(code):
    """The five trim bits t0..t4 of a code 0..31, t4 the most significant."""
    if not isinstance(code, int) or code not in CODES:
        raise measure.MeasureError(f"trim: code {code!r} is not 0 to 31")
    return [(code >> k) & 1 for k in range(BITS)]


def levels(vdd, code):
    """The five trim sources' levels at a code, {'t0': ..., 't4': ...} as deck text (0 or VDD)."""
    return {f"t{k}": f"{b * vdd:.6g}" for k, b in enumerate(bits(code))}


AC_SOURCE = "VE ep vcmsrc dc 0 ac 0.5"


def bench(vdd, code, source=AC_SOURCE):
    """The filter's bench lines (fixture, sources, the filter as xdut, the output load) at a code.
    `source` drives ep against vcmsrc (the p side's half of the EMF; EEN copies it inverted)."""
    return FILTER_BENCH.format(root=ROOT, source=source, **levels(vdd, code))


def filter_lines(cells_netlist):
    """The deck lines that bring the filter in: signoff's file of cells (the leaf blocks), then the
    level above as cells/hoplin_gmc.spice writes it (its own lines, not its includes)."""
    return f".include {cells_netlist}\n" + netlist.subckt_text(ROOT / "cells" / "hoplin_gmc.spice", "hoplin_gmc")


def sweep_deck(header, cells_netlist, vdd):
    """One deck: .ac at every code, one table trim_CODE.dat each (frequency, v(outp), v(outn))."""
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(outp) v(outn)"]
    for code in CODES:
        control += [f"alter V{name.upper()} dc={level}" for name, level in levels(vdd, code).items()]
        control += ["ac dec 60 30meg 300meg", f"wrdata trim_{code}.dat v(outp) v(outn)"]
    return ("* Hoplin IF filter, trim search (hoplin/trim.py): .ac at each code\n"
            f".include {header}\n" + filter_lines(cells_netlist) + bench(vdd, 0)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def pick(f0_by_code, target=TARGET):
    """The trimmed code from {code: f0}: every code 0..31 present, f0 falling with the code, the
    target inside [f0(31), f0(0)]. Returns {'code', 'f0', 'f0_untrimmed', 'spare_low', 'spare_high'}."""
    missing = [c for c in CODES if c not in f0_by_code]
    if missing:
        raise measure.MeasureError(f"trim: no f0 for codes {missing}")
    f0 = [f0_by_code[c] for c in CODES]
    if not all(isinstance(f, float) and math.isfinite(f) and f > 0 for f in f0):
        raise measure.MeasureError("trim: an f0 that is not a finite positive number")
    rising = [c for c in CODES[1:] if not f0[c] < f0[c - 1]]
    if rising:
        raise measure.MeasureError(f"trim: f0 does not fall from code {rising[0] - 1} to {rising[0]} "
                                   f"({f0[rising[0] - 1]:.6g} to {f0[rising[0]]:.6g} Hz)")
    if not f0[-1] <= target <= f0[0]:
        raise measure.MeasureError(f"trim: {target:.6g} Hz lies outside the trim range "
                                   f"{f0[-1]:.6g} to {f0[0]:.6g} Hz")
    code = min(CODES, key=lambda c: abs(math.log(f0[c] / target)))
    return {"code": code, "f0": f0[code], "f0_untrimmed": f0[MIDDLE],
            "spare_low": code, "spare_high": CODES[-1] - code}


def search(folder, header, cells_netlist, vdd):
    """Run the sweep in folder (trim.sp, trim.log) and pick the code; fails on any ngspice error
    or a response with no clean peak."""
    folder = Path(folder)
    spice.run_deck(folder, "trim", sweep_deck(header, cells_netlist, vdd), outputs=["trim_*.dat"])
    f0 = {}
    for code in CODES:
        d = measure.read_table(folder / f"trim_{code}.dat", need=["frequency", "v(outp)", "v(outn)"])
        f0[code] = response.bandpass(d["frequency"], d["v(outp)"] - d["v(outn)"])["f0"]
    return pick(f0)
