"""Command bench noise_shares: each device's share of the mixer's output noise, quad held, 1.9 GHz.

The noise bench (benches/noise.sp, a plain deck) makes the noise figure; this bench splits the same
held-switch .noise into its sources. It reads the device under test from $SIGNOFF_NETLIST (the
schematic or the extracted netlist), finds Hoplin's noisy devices there by model and terminal nets
(hoplin.netlist.MIXER: the RF pair M1, M2, Rs, the bleeds, Rb, the switches M3..M6, the loads RL,
the feeds MFP, MFN), and adds the bench's 10 kohm IF load resistor RIF. A device drawn as several
fingers or stripes is summed over them; a missing or extra finger fails.

The circuit is benches/noise.sp's own (sources, fixture, hold on the quad's gates), read from that
deck with its .control part replaced: the hold nets are respelled as the netlist names them
(xdut.xquad.glop in the schematic, xdut.xquad_glop extracted), and the run fails unless the gates
read their hold (vlb +/- 300 mV within 1 mV). It writes noise_shares.sp into $SIGNOFF_DIR, runs
ngspice there (log run.log) and prints held_p, held_n, share_<device> (a fraction of the total
output noise power at 1.9 GHz, largest first) for every device listed, and share_sum, the part of
the total that they make. Any failure exits non-zero.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import measure, netlist, spice  # noqa: E402

DECK = ROOT / "benches" / "noise.sp"
HOLD_V = 0.3          # the hold of noise.sp: glop at vlb + 0.3 V, glon at vlb - 0.3 V
HOLD_TOL = 1e-3
CHUNK = 16            # devices a wrdata line


def circuit(flat):
    """benches/noise.sp's circuit lines for this netlist: no .include of the cells (the command
    brings the netlist in), the fixture by its full path, inner nets of xdut as the netlist spells
    them."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:  # the first line is the title
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            return "\n".join(body) + "\n"
        if not word or word.startswith("*"):
            continue
        if word in (".include", ".inc"):
            name = line.split()[1].strip("'\"")
            if name.endswith("hoplin.spice"):
                continue
            line = f".include {ROOT / 'benches' / name}"
        else:
            line = re.sub(r"\bxdut\.([\w.]+)", lambda m: flat.node(m.group(1)), line)
        body.append(line)
    raise measure.MeasureError(f"{DECK}: no .control section")


def deck(flat, dut_lines, header, groups):
    glop, glon = flat.node("xquad.glop"), flat.node("xquad.glon")
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
               f"let held_p = v({glop}) - v(xdut.vlb)",
               f"let held_n = v({glon}) - v(xdut.vlb)",
               "print held_p held_n",
               "alter @vrf[acmag] = 0.5",
               "noise v(ifp,ifn) vrf lin 1 1.9e9 1.9e9 1"]
    for name, parts in groups.items():
        vectors = [f"onoise_{p.probe}" for p in parts] if parts else ["onoise_rif"]
        for k in range(0, len(vectors), CHUNK):
            control.append(f"wrdata noise_{name}_{k // CHUNK}.dat onoise_spectrum " + " ".join(vectors[k:k + CHUNK]))
    return ("* Hoplin noise shares, command bench (benches/noise_shares.py): written for one netlist and corner\n"
            f".include {header}\n" + dut_lines + circuit(flat)
            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")


def run(folder, deck_text):
    """Run ngspice on the deck in folder (noise_shares.sp; its log noise_shares.log, also run.log)."""
    log = spice.run_deck(folder, "noise_shares", deck_text, outputs=["noise_*.dat", "run.log"])
    (folder / "run.log").write_text(log)
    return log


def shares(folder, groups):
    """{device: share of the total output noise power}, and the total's density (V/sqrt(Hz))."""
    total, out = None, {}
    for name, parts in groups.items():
        vectors = [f"onoise_{p.probe}" for p in parts] if parts else ["onoise_rif"]
        power = 0.0
        for k in range(0, len(vectors), CHUNK):
            chunk = vectors[k:k + CHUNK]
            d = measure.read_table(folder / f"noise_{name}_{k // CHUNK}.dat", need=["onoise_spectrum"] + chunk)
            if d["onoise_spectrum"].size != 1 or abs(d["frequency"][0] / 1.9e9 - 1) > 1e-9:
                raise measure.MeasureError(f"noise_{name}_{k // CHUNK}.dat: expected one point at 1.9 GHz")
            spectrum = float(d["onoise_spectrum"][0])
            if total is None:
                total = spectrum
            elif spectrum != total:
                raise measure.MeasureError(f"noise_{name}_{k // CHUNK}.dat: onoise_spectrum {spectrum} differs from {total}")
            power += sum(float(d[v][0]) ** 2 for v in chunk)
        out[name] = power
    if not total or total <= 0:
        raise measure.MeasureError(f"total output noise {total} is no positive density")
    return {name: power / total ** 2 for name, power in out.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    flat, dut_lines = netlist.dut(os.environ["SIGNOFF_NETLIST"], top_file=ROOT / "cells" / "hoplin.spice")
    groups = {name: netlist.mixer_parts(flat, name) for name in netlist.MIXER}
    groups["rif"] = []  # the bench's IF load resistor RIF: onoise_rif
    log = run(folder, deck(flat, dut_lines, header, groups))
    held_p, held_n = spice.printed(log, "held_p"), spice.printed(log, "held_n")
    if abs(held_p - HOLD_V) > HOLD_TOL or abs(held_n + HOLD_V) > HOLD_TOL:
        raise measure.MeasureError(f"the quad's gates do not read their hold: {held_p:+.4f}, {held_n:+.4f} V "
                                   f"(want +/-{HOLD_V} V)")
    print(f"held_p = {held_p:.4f}")
    print(f"held_n = {held_n:.4f}")
    found = shares(folder, groups)
    for name, share in sorted(found.items(), key=lambda item: -item[1]):
        print(f"share_{name} = {share:.4f}")
    print(f"share_sum = {sum(found.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, KeyError, OSError, ValueError) as err:
        print(f"noise_shares: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(1)
