"""Writes Hoplin's datasheet (docs/datasheet.md) and its plots from sign-off runs and the GDS.

    python3 docs/datasheet.py --run "TEXT" [--gds build/gds/hoplin.gds] [--out docs/datasheet.md]
        [--plots docs] [--klayout-python $PYTHON_EXE] RUN_DIR[=CONFIG] ...
    $PYTHON_EXE docs/datasheet.py --gds-pins GDS      (KLayout's Python: cell size and pins, JSON)

Each RUN_DIR is a folder that `signoff run` left (build/signoff/NAME); CONFIG is the configuration
that made it (default signoff/NAME.toml, with the files it includes). From each run it reads
spec/values.csv and report.json (through docs/results.py's reader), and from the run whose
configuration has them the wake bench's waveforms (spec/wake/CORNER/wake.dat), the twotone bench's
(spec/twotone/CORNER/twotone_low.dat, twotone_high.dat) and the duty and conv benches' printed
figures (post.log). The GDS gives the cell's size and the pin places (run through KLayout's Python).
Every figure that it recomputes from a waveform must equal the run's own, and the GDS must be the
one the run signed off, or it stops. It judges nothing: every state is signoff's.

Rows: the locked limits' rows (the files a configuration includes) form the key-parameter table,
the configuration's own rows the project's table. A row whose bench has not run prints "not run".
A row's source: "model" for a figure of the bench "model", "layout" for a CELL.area_um2 figure,
else the netlist that signoff simulated ("extracted" where the configuration has a layout).

Plots (matplotlib, Agg, imported only when plotting): datasheet_gain_nf.png, datasheet_twotone.png,
datasheet_wake.png in --plots. The markdown and the plots are generated; this script is their
generator.
"""

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import results  # noqa: E402  (the README table's reader: report.json and values.csv)
from hoplin import plots  # noqa: E402

CORNERS = results.CORNERS
PIN_LAYERS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1"}
PIN_DATATYPE = 2
NOT_RUN = "not run"

# The ports, in the order of `.subckt hoplin`; direction, domain and what each one is.
PINS = (
    ("rfp", "in", "RF", "RF input, positive; AC-coupled on chip (MIM); driven through 50 ohm, DC 0 V"),
    ("rfn", "in", "RF", "RF input, negative; as rfp"),
    ("lop", "in", "LO", "LO input, positive; AC-coupled on chip (MIM); 600 mV peak differential EMF through 50 ohm a side"),
    ("lon", "in", "LO", "LO input, negative; as lop"),
    ("ifp", "out", "IF", "IF output, positive; DC-coupled, load 1 pF to ground (10 kohm across ifp-ifn)"),
    ("ifn", "out", "IF", "IF output, negative; as ifp"),
    ("pd", "in", "control, VDD", "power-down, high = sleep; CMOS 0/VDD"),
    ("ibias", "in", "bias, VDD", "50 uA reference current sunk by the IP from a source with compliance to VDD; opened by the IP in sleep"),
    ("vdd", "supply", "supply", "1.2 V nominal (1.08 to 1.32 V)"),
    ("vss", "supply", "ground", "ground and substrate"),
)

# Short names of the specification's rows; any other row is named by the first clause of its
# configured `about`.
TITLES = {
    "mixes_tt": "Conversion voltage gain, typical corner",
    "conv_gain": "Conversion voltage gain (IF over RF source EMF)",
    "conv_gain_drawn": "Conversion voltage gain, drawn-cell configuration",
    "nf_dsb": "DSB noise figure (estimate)",
    "nf_dsb_stretch": "DSB noise figure at tt (stretch)",
    "iip3": "IIP3, model (worst corner binds)",
    "iip3_stretch": "IIP3, model (stretch)",
    "model_gain": "Model against transistors: gain error magnitude",
    "wake": "Wake-up to 1 dB of final gain, long sleep",
    "pd_current": "Power-down supply current",
    "startup": "Power-on start-up, PD low",
    "offset": "IF output offset, untrimmed, LO running",
    "power": "Supply power, LO running",
}


class DatasheetError(Exception):
    pass


fmt = results.fmt


# ---------------------------------------------------------------- configuration and run


def read_config(path, root=ROOT):
    """Rows of a configuration and the files it includes: [{name, figure, min, max, unit, corners,
    samples, statistic, stretch, about, locked}], with its corners and whether it has a layout."""
    path = Path(path)
    try:
        conf = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DatasheetError(f"{path}: cannot read the configuration ({err})") from None
    parts = [(conf, False)]
    inc = conf.get("include", [])
    for name in [inc] if isinstance(inc, str) else inc:
        p = Path(name) if Path(name).is_absolute() else Path(root) / name
        try:
            parts.append((tomllib.loads(p.read_text()), True))
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise DatasheetError(f"{path}: its include {name} cannot be read ({err})") from None
    rows, corners = [], []
    for part, locked in parts:
        corners += part.get("corner", [])
        for s in part.get("spec", []):
            if "name" not in s or "figure" not in s or not ("min" in s or "max" in s):
                raise DatasheetError(f"{path}: a [[spec]] row without name, figure or limit: {s}")
            rows.append({"name": s["name"], "figure": s["figure"], "min": s.get("min"),
                         "max": s.get("max"), "unit": s.get("unit", ""),
                         "corners": s.get("corners"), "samples": s.get("samples"),
                         "statistic": s.get("statistic"), "stretch": bool(s.get("stretch")),
                         "about": s.get("about", ""), "locked": locked})
    names = [r["name"] for r in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name appears twice")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    has_layout = "layout" in conf.get("library", {})
    benches = [b.get("name") for b in conf.get("bench", [])]
    return {"path": path, "rows": rows, "corners": corners, "layout": has_layout, "benches": benches}


def read_run(run_dir, config_path=None, root=ROOT):
    """One run: its configuration, signoff's checks and the values, each row's figures grouped."""
    run_dir = Path(run_dir)
    name = run_dir.name
    conf = read_config(config_path or Path(root) / "signoff" / f"{name}.toml", root)
    checks, rows = results.load(run_dir)
    for n, r in enumerate(rows, 2):   # csv.DictReader leaves None for a short line, a None key for a long one
        if None in r or any(v is None for v in r.values()):
            raise DatasheetError(f"{run_dir}/spec/values.csv:{n}: not the header's five columns: {r}")
    names = {r["name"] for r in conf["rows"]}
    stray = sorted({r["row"] for r in rows} - names)
    if stray:
        raise DatasheetError(f"{run_dir}/spec/values.csv: rows {stray} are not in {conf['path']}")
    for r in conf["rows"]:
        results.cells(r["name"], rows)   # checks every value is a number at a known corner
    return {"dir": run_dir, "name": name, "conf": conf, "checks": checks, "rows": rows}


def figures(name, rows):
    """[(value, corner, kind, where)] of one row; kind 'plain', '3sigma' or 'sample'."""
    out = []
    for r in rows:
        if r["row"] != name:
            continue
        where = r["where"]
        corner = where.split(",")[0].split(" ")[0]
        kind = "3sigma" if "3sigma" in where else "sample" if "sample" in where else "plain"
        out.append((float(r["value"]), corner, kind, where))
    return out


def short_where(corner, kind, where):
    if kind == "3sigma":
        return f"{corner}, 3 sigma"
    if kind == "sample":
        m = re.search(r"sample (\d+)", where)
        return f"{corner}, sample {m.group(1)}" if m else where
    return corner


def min_typ_max(figs):
    """Texts for min, typ and max. typ is the tt figure (the mean of tt's 3-sigma bounds or
    samples); min and max the least and greatest over every corner and sample, with where."""
    if not figs:
        return NOT_RUN, NOT_RUN, NOT_RUN
    lo = min(figs, key=lambda f: f[0])
    hi = max(figs, key=lambda f: f[0])
    tt = [f[0] for f in figs if f[1] == "tt"]
    if not tt:
        typ = "no tt figure"
    elif len(tt) == 1:
        typ = fmt(tt[0])
    else:
        typ = f"{fmt(sum(tt) / len(tt))} (mean)"
    return (f"{fmt(lo[0])} ({short_where(*lo[1:])})", typ, f"{fmt(hi[0])} ({short_where(*hi[1:])})")


def limit_text(row):
    lo, hi = row["min"], row["max"]
    parts = ([f"at least {fmt(lo)}"] if lo is not None else []) + \
            ([f"at most {fmt(hi)}"] if hi is not None else [])
    return ", ".join(parts)


def scope_text(row):
    corners = row["corners"]
    # a mismatch row with no corners of its own runs at the typical corner
    where = ", ".join(corners) if corners else "tt" if row["samples"] else "every corner"
    if row["samples"]:
        stat = {"3sigma": "mean +/- 3 sigma", "mean": "mean", "sigma": "sigma",
                "sigma/mean": "sigma/mean"}.get(row["statistic"], "each sample")
        where += f"; {row['samples']} mismatch samples, {stat}"
    return where


def source_of(row, run, figs):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if row["figure"].endswith(("area_um2", "width_um", "height_um")):
        return "layout"
    if not figs:
        return "extracted" if run["conf"]["layout"] else "schematic"
    # signoff's netlist column: "layout" (extracted from the drawn cell), "schematic", or
    # "configured" (the configuration's netlist: extracted where it names a layout)
    said = {"layout": "extracted", "schematic": "schematic",
            "configured": "extracted" if run["conf"]["layout"] else "schematic"}
    nets = {said.get(r["netlist"], r["netlist"]) for r in run["rows"] if r["row"] == row["name"]}
    return "/".join(sorted(nets))


def state_of(row, run, figs):
    """signoff's verdict on the row: met, unmet or pending (with not run where nothing ran)."""
    spec = run["checks"]["spec"]
    if row["stretch"]:
        for note in spec.get("notes", []):
            m = re.match(r"stretch row (\w+), ([^:]+)(?:: (.*))?$", note)
            if m and m.group(1) == row["name"]:
                said = m.group(2)
                if said.startswith("met"):
                    return "met (stretch)", m.group(3) or ""
                if not figs or "not measured" in said:
                    return "not run (stretch)", m.group(3) or ""
                return "unmet (stretch)", m.group(3) or ""
        raise DatasheetError(f"{run['dir']}/report.json: no note on the stretch row {row['name']}")
    items = [it for it in spec["items"] if it.get("name") == row["name"]]
    if len(items) != 1:
        raise DatasheetError(f"{run['dir']}/report.json: {len(items)} items for the row {row['name']}")
    it = items[0]
    status, text = it.get("status"), it.get("text", "")
    said = results.limit_of(text)
    if said and said != limit_text(row):
        raise DatasheetError(f"{run['dir']}: row {row['name']}: the run judged '{said}', the "
                             f"configuration says '{limit_text(row)}'")
    if status == "pass":
        return "met", text
    if status == "fail":
        if "pending" in it:
            return ("unmet, pending" if figs else "pending, not run"), text
        return ("unmet" if figs else "not run, failed"), text
    if status == "skip":
        return "not run", text
    raise DatasheetError(f"{run['dir']}/report.json: row {row['name']}: unknown status {status!r}")


def first_clause(text):
    """(text up to the first ';' or ': ' outside brackets, the rest)."""
    depth = 0
    for i, ch in enumerate(text):
        depth += ch == "("
        depth -= ch == ")"
        if depth == 0 and (ch == ";" or (ch == ":" and text[i + 1:i + 2] == " ")):
            return text[:i].strip(), text[i + 1:].strip()
    return text.strip(), ""


def cut(text, limit):
    return text if len(text) <= limit else text[:limit].rsplit(" ", 1)[0] + " ..."


def title_of(row):
    if row["name"] in TITLES:
        return TITLES[row["name"]]
    about = cut(first_clause(row["about"])[0], 110)
    return about[:1].upper() + about[1:] if about else row["name"]


def row_summaries(runs, locked):
    """One summary a row, in the configurations' order; locked rows or the project's own."""
    out = []
    for run in runs:
        for row in run["conf"]["rows"]:
            if row["locked"] != locked:
                continue
            figs = figures(row["name"], run["rows"])
            lo, typ, hi = min_typ_max(figs)
            state, _ = state_of(row, run, figs)
            units = {r["unit"] for r in run["rows"] if r["row"] == row["name"]}
            if len(units) > 1:
                raise DatasheetError(f"{run['dir']}: row {row['name']} in units {sorted(units)}")
            unit = units.pop() if units else row["unit"]
            out.append({"name": row["name"], "title": title_of(row), "min": lo, "typ": typ,
                        "max": hi, "unit": unit, "limit": limit_text(row),
                        "scope": scope_text(row), "state": state, "figs": figs,
                        "source": f"{source_of(row, run, figs)}, run {run['name']}",
                        "figure": row["figure"]})
    return out


def param_table(runs, locked=True):
    lines = ["| parameter | row | min | typ | max | unit | limit | judged at | state | from |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for s in row_summaries(runs, locked):
        lines.append(f"| {s['title']} | {s['name']} | {s['min']} | {s['typ']} | {s['max']} | "
                     f"{s['unit']} | {s['limit']} | {s['scope']} | {s['state']} | {s['source']} |")
    return "\n".join(lines)


def row_values(runs, figure):
    """({corner: value}, row, run) of the row whose figure is `figure` with plain figures at the
    most corners (a locked row before the project's, then the first); (None, None, None) if none."""
    best, key = (None, None, None), None
    for run in runs:
        for row in run["conf"]["rows"]:
            if row["figure"] != figure or row["stretch"]:
                continue
            figs = [f for f in figures(row["name"], run["rows"]) if f[2] == "plain"]
            k = (len(figs), row["locked"])
            if figs and (key is None or k > key):
                best, key = ({f[1]: f[0] for f in figs}, row, run), k
    return best


# ---------------------------------------------------------------- bench records in a run


def bench_dir(runs, bench, corner):
    for run in runs:
        if bench in run["conf"]["benches"]:
            d = run["dir"] / "spec" / bench / corner
            if not d.is_dir():
                raise DatasheetError(f"{d}: missing (the run has no {bench} bench at {corner})")
            return d, run
    raise DatasheetError(f"no run's configuration has the bench {bench}")


def printed(path, need):
    """{name: value} of the 'name = number' lines a post script printed; every name in need."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DatasheetError(f"{path}: cannot read ({err.strerror})") from None
    out = {}
    for line in text.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} is no number") from None
    missing = [n for n in need if n not in out]
    if missing:
        raise DatasheetError(f"{path}: no {missing}")
    return out


def same(a, b, tol, what):
    if not abs(a - b) <= tol:
        raise DatasheetError(f"{what}: {a:.6g} recomputed from the records, the run says {b:.6g}")


def wake_curve(t, v_ifp, v_ifn, emf, t_edge, t_end, f_if, before=5):
    """Per-IF-period amplitude relative to final (dB) and IF common mode against time after the PD
    edge, with the wake-up time by hoplin.measure.wake_time. Times in s after the edge."""
    import numpy as np
    from hoplin import measure
    v = v_ifp - v_ifn
    settle = measure.wake_time(t, v, emf, f_if, t_edge, t_end)
    tm_s, a_s = measure.period_amplitudes(t, v, f_if, t_edge - before / f_if, t_edge)
    tm, a = measure.period_amplitudes(t, v, f_if, t_edge, t_end)
    final = a[tm - 0.5 / f_if >= t_end - 0.5e-6 - 1e-15].mean()
    tt = np.concatenate((tm_s, tm))
    amp = np.concatenate((a_s, a))
    cm = 0.5 * (v_ifp + v_ifn)
    cmv = np.array([measure.window_mean(t, cm, x - 0.5 / f_if, 1 / f_if, x + 0.5 / f_if) for x in tt])
    return {"t": tt - t_edge, "rel_db": 20 * np.log10(np.maximum(amp, 1e-300) / final),
            "cm": cmv, "settle": settle, "final_gain_db": 20 * math.log10(final / emf)}


def read_wake(runs, corners):
    import wake as wake_post   # benches/wake.py: the bench's EMF, edge and end
    from hoplin import measure
    out = {}
    for c in corners:
        d, run = bench_dir(runs, "wake", c)
        rec = measure.read_table(d / "wake.dat", need=["time", "v(ifp)", "v(ifn)"])
        w = wake_curve(rec["time"], rec["v(ifp)"], rec["v(ifn)"], wake_post.EMF_RF,
                       wake_post.T_EDGE, wake_post.T_END, measure.F_IF)
        vals, _, _ = row_values(runs, "wake.settle_us")
        if vals is None or c not in vals:
            raise DatasheetError(f"no wake.settle_us figure at {c} in the runs")
        same(w["settle"] * 1e6, vals[c], 1e-3, f"wake at {c}, us")
        out[c] = w
    return out


def two_tone_levels(records, p_in, f_if=(95e6, 105e6), t0=100e-9, t1=300e-9):
    """IF tone levels (dB re 1 V peak) of both fundamentals and IM3 products at each input level,
    and the two-tone IIP3 by hoplin.measure.two_tone_iip3: the worse side at the worse level, with
    the fundamental and IM3 points and the intercept (IIP3, OIP3) through that level's points."""
    from hoplin import measure
    f1, f2 = f_if
    freqs = {"f1": f1, "f2": f2, "im_low": 2 * f1 - f2, "im_high": 2 * f2 - f1}
    levels = [{k: 20 * math.log10(max(abs(measure.tone(t, v, f, t0, t1)), 1e-300))
               for k, f in freqs.items()} for t, v in records]
    r = measure.two_tone_iip3(records, p_in, f_if=f_if, t0=t0, t1=t1)
    fund, im3 = ("f1", "im_low") if r["side"] == "lower" else ("f2", "im_high")
    each = r[r["side"]]["iip3_each_dbm"]
    k = min(range(2), key=lambda i: each[i])
    iip3 = p_in[k] + (levels[k][fund] - levels[k][im3]) / 2
    same(iip3, r["iip3_dbm"], 1e-9, "two-tone intercept")
    return {"p_in": tuple(p_in), "fund": [lv[fund] for lv in levels], "im3": [lv[im3] for lv in levels],
            "side": r["side"], "level": k, "iip3": iip3,
            "oip3": levels[k][fund] + (iip3 - p_in[k]), "slope_im3": r[r["side"]]["slope_im3"],
            "result": r}


def read_twotone(runs, corners):
    import twotone as tt_post   # benches/twotone.py: the bench's levels and window
    from hoplin import measure
    out = {}
    for c in corners:
        d, run = bench_dir(runs, "twotone", c)
        recs = []
        for name in ("twotone_low.dat", "twotone_high.dat"):
            rec = measure.read_table(d / name, need=["time", "v(ifp)", "v(ifn)"])
            recs.append((rec["time"], rec["v(ifp)"] - rec["v(ifn)"]))
        tl = two_tone_levels(recs, tt_post.P_TONE, t0=tt_post.T0, t1=tt_post.T1)
        vals, _, _ = row_values(runs, "twotone.iip3_dbm")
        if vals is None or c not in vals:
            raise DatasheetError(f"no twotone.iip3_dbm figure at {c} in the runs")
        same(tl["iip3"], vals[c], 6e-4, f"two-tone IIP3 at {c}, dBm")
        out[c] = tl
    return out


DUTY = ("settle_long_us", "settle_s20_us", "settle_s100_us", "settle_s300_us", "settle_rearm_us",
        "sleep_long_ua", "sleep_s20_ua", "sleep_s100_ua", "sleep_s300_ua", "sleep_rearm_ua",
        "pulse_min_ns", "pulse_max_ns", "t90_vbn_long_ns", "t90_ga_long_ns", "settle_us", "sleep_idd_ua")


def read_duty(runs, corners):
    out = {}
    for c in corners:
        d, _ = bench_dir(runs, "duty", c)
        p = printed(d / "post.log", DUTY)
        vals, _, _ = row_values(runs, "duty.settle_us")
        if vals is None or c not in vals:
            raise DatasheetError(f"no duty.settle_us figure at {c} in the runs")
        same(p["settle_us"], vals[c], 6e-5, f"duty wake at {c}, us")
        out[c] = p
    return out


def read_conv(runs, corners):
    out = {}
    for c in corners:
        d, _ = bench_dir(runs, "conv", c)
        out[c] = printed(d / "post.log", ("gain_db", "power_mw", "if_cm_v"))
    return out


# ---------------------------------------------------------------- GDS (KLayout's Python)


def gds_pins(gds):
    """Run under KLayout's Python: the one top cell's box and each port's pin shape (a box on a
    pin layer, datatype 2, holding a text of the port's name), in um."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{gds}: {len(tops)} top cells, need one")
    top = tops[0]
    b = top.dbbox()
    pins = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != PIN_DATATYPE or info.layer not in PIN_LAYERS:
            continue
        shapes = list(top.shapes(li).each())
        boxes = [s.dbox for s in shapes if s.is_box()]
        for s in shapes:
            if not s.is_text():
                continue
            p = s.dtext.position()
            near = [x for x in boxes if x.contains(p)]
            if len(near) != 1:
                raise DatasheetError(f"{gds}: label {s.text_string} on {info}: {len(near)} pin shapes under it")
            if s.text_string in pins:
                raise DatasheetError(f"{gds}: pin {s.text_string} labelled twice")
            x = near[0]
            pins[s.text_string] = {"layer": PIN_LAYERS[info.layer],
                                   "box": [x.left, x.bottom, x.right, x.top]}
    return {"cell": top.name, "box": [b.left, b.bottom, b.right, b.top], "pins": pins}


def read_gds(gds, python, ports):
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: missing (make gds)")
    try:
        res = subprocess.run([python, str(Path(__file__).resolve()), "--gds-pins", str(gds)],
                             capture_output=True, text=True, timeout=300)
    except OSError as err:
        raise DatasheetError(f"cannot run KLayout's Python {python} ({err})") from None
    if res.returncode:
        raise DatasheetError(f"reading {gds} failed: {res.stderr.strip() or res.stdout.strip()}")
    try:
        info = json.loads(res.stdout)
    except ValueError:
        raise DatasheetError(f"reading {gds}: no JSON from {python}: {res.stdout[:200]!r}") from None
    if sorted(info["pins"]) != sorted(ports):
        raise DatasheetError(f"{gds}: pins {sorted(info['pins'])}, the subcircuit's ports {sorted(ports)}")
    info["sha256"] = hashlib.sha256(gds.read_bytes()).hexdigest()
    return info


def pin_place(info, name, tol=0.01):
    l, b, r, t = info["box"]
    x1, y1, x2, y2 = info["pins"][name]["box"]
    edges = [e for e, hit in (("left", abs(x1 - l) < tol), ("right", abs(x2 - r) < tol),
                              ("bottom", abs(y1 - b) < tol), ("top", abs(y2 - t) < tol)) if hit]
    cx, cy = (x1 + x2) / 2 - l, (y1 + y2) / 2 - b
    return cx, cy, x2 - x1, y2 - y1, ", ".join(edges) or "inside"


def subckt_ports(path, cell="hoplin"):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DatasheetError(f"{path}: cannot read ({err.strerror})") from None
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise DatasheetError(f"{path}: no .subckt {cell}")
    return m.group(1).split()


# ---------------------------------------------------------------- what is not done


def shorten(reason, limit=220):
    """The pending reason's first clause: up to the first ';' or ': ' outside brackets; a leading
    'not built' keeps its next clause; at most `limit` characters, cut at a word."""
    head, rest = first_clause(reason)
    if head in ("not built", "not done", "missed") and rest:
        head = head + ": " + first_clause(rest)[0]
    return cut(head, limit)


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise DatasheetError(f"{path}: cannot read ({err.strerror})") from None
    out = []
    for n, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{n}: a key without its reason")
        out.append((parts[0], shorten(parts[1])))
    return out


def readme_not_done(path):
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DatasheetError(f"{path}: cannot read ({err.strerror})") from None
    m = re.search(r"^## What is not done\s*\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not m or not m.group(1).strip():
        raise DatasheetError(f"{path}: no section 'What is not done'")
    return m.group(1).strip()


# ---------------------------------------------------------------- plots


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def _save(fig, path, note, dpi=100):
    size = plots.save_png(fig, path, note, dpi)
    if size > 60_000:
        raise DatasheetError(f"{path}: {size} bytes, over the 60 kB a plot may take")


def plot_gain_nf(runs, path, note):
    plt = _plt()
    fig, axes = plt.subplots(1, 2, figsize=(7.0, 2.7))
    for ax, fig_name, model_fig, what in ((axes[0], "conv.gain_db", "model.gain_db", "conversion gain, dB"),
                                          (axes[1], "noise.nf_dsb_db", "model.nf_dsb_db", "DSB NF estimate, dB")):
        vals, row, run = row_values(runs, fig_name)
        if vals is None:
            raise DatasheetError(f"no {fig_name} figures in the runs")
        xs = [c for c in CORNERS if c in vals]
        src = source_of(row, run, figures(row["name"], run["rows"]))
        ax.plot(range(len(xs)), [vals[c] for c in xs], "o-", color="C0", label=f"transistors ({src})")
        mv, _, _ = row_values(runs, model_fig)
        if mv:
            ax.plot([xs.index(c) for c in xs if c in mv], [mv[c] for c in xs if c in mv], "s--",
                    mfc="none", color="C1", label="model")
        lim = row["min"] if row["min"] is not None else row["max"]
        ax.axhline(lim, color="C3", ls=":", label=f"limit {fmt(lim)} dB")
        ax.set_xticks(range(len(xs)), xs)
        ax.set_ylabel(what)
        ax.grid(alpha=0.3)
        ax.legend(loc="best")
    axes[0].set_title("Conversion gain over corners")
    axes[1].set_title("DSB noise figure estimate over corners")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    _save(fig, path, note)


def plot_twotone(tt, path, note, limit_dbm=None):
    plt = _plt()
    import numpy as np
    fig, axes = plt.subplots(2, 2, figsize=(7.0, 5.0), sharex=True, sharey=True)
    for ax, c in zip(axes.flat, [c for c in CORNERS if c in tt]):
        r = tt[c]
        p, k = np.array(r["p_in"]), r["level"]
        x = np.linspace(-45, r["iip3"] + 4, 50)
        ax.plot(p, r["fund"], "o", color="C0", label="fundamental")
        ax.plot(p, r["im3"], "s", color="C1", label="IM3")
        ax.plot(x, r["fund"][k] + (x - p[k]), "-", color="C0", lw=0.8, label="slope 1")
        ax.plot(x, r["im3"][k] + 3 * (x - p[k]), "-", color="C1", lw=0.8, label="slope 3")
        ax.plot([r["iip3"]], [r["oip3"]], "k+", ms=8)
        ax.axvline(r["iip3"], color="k", ls=":", lw=0.8)
        if limit_dbm is not None:
            ax.axvline(limit_dbm, color="C3", ls="--", lw=0.8, label=f"limit {fmt(limit_dbm)} dBm")
        ax.set_title(f"{c}: IIP3 {r['iip3']:+.2f} dBm ({r['side']} IM3, {p[k]:.0f} dBm level)")
        ax.grid(alpha=0.3)
    for ax in axes[1]:
        ax.set_xlabel("available input power of one tone, dBm")
    for ax in axes[:, 0]:
        ax.set_ylabel("IF tone, dBV (peak, differential)")
    axes[0, 0].legend(loc="lower right")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, path, note)


def plot_wake(wk, path, note, span_us=0.6):
    plt = _plt()
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for i, c in enumerate([c for c in CORNERS if c in wk]):
        w = wk[c]
        keep = w["t"] <= span_us * 1e-6
        t = w["t"][keep] * 1e6
        a1.plot(t, w["rel_db"][keep].clip(-30, None), ".-", ms=2, lw=0.8, color=f"C{i}",
                label=f"{c}: {w['settle'] * 1e6:.2f} us")
        a1.axvline(w["settle"] * 1e6, color=f"C{i}", ls=":", lw=0.8)
        a2.plot(t, w["cm"][keep], "-", lw=0.9, color=f"C{i}", label=c)
    a1.axhspan(-1, 1, color="0.85", label="+/- 1 dB of final")
    a1.set_ylim(-31, 3)
    a1.set_ylabel("IF amplitude per IF period,\ndB re final (floor -30)")
    a1.set_title("Wake-up after a long sleep: PD falls at 0 (RF -30 dBm, LO on)")
    a1.legend(loc="lower right", ncol=2)
    a2.set_ylabel("IF common mode, V\n(mean per IF period)")
    a2.set_xlabel("time after the PD falling edge, us")
    a2.legend(loc="upper right", ncol=4)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    _save(fig, path, note)


# ---------------------------------------------------------------- the datasheet


def corner_table(conf):
    lines = ["| corner | process | VDD, V | temperature, C | resistors | capacitors |",
             "|---|---|---|---|---|---|"]
    for c in conf["corners"]:
        lines.append(f"| {c['name']} | {c.get('process', '')} | {c.get('vdd', '')} | {c.get('temp', '')} | "
                     f"{c.get('res', '')} | {c.get('cap', '')} |")
    return "\n".join(lines)


def per_corner(label, unit, vals, digits=3):
    return (f"| {label} | {unit} | " +
            " | ".join(f"{vals[c]:.{digits}g}" if c in vals else "" for c in CORNERS) + " |")


def layout_checks(runs):
    out = []
    for run in runs:
        for check in ("drc", "lvs", "pex"):
            for it in run["checks"].get(check, {}).get("items", []):
                ok = "met" if it.get("status") == "pass" else "FAILED"
                out.append(f"- {check.upper()} ({it.get('name', '')}, run {run['name']}): {ok}: {it.get('text', '')}")
    return out


def area_of(runs, cell):
    for run in runs:
        for check in run["checks"].values():
            f = check.get("figures", {}).get(f"{cell}.area_um2") if isinstance(check, dict) else None
            if isinstance(f, dict) and "value" in f:
                return float(f["value"]), run
    return None, None


def gds_signed_off(runs, gds_path, sha):
    """The GDS's sha256 as each run recorded it among its inputs: equal, or stop."""
    seen = False
    for run in runs:
        try:
            inputs = json.loads((run["dir"] / "report.json").read_text()).get("inputs", {})
        except (OSError, ValueError) as err:
            raise DatasheetError(f"{run['dir']}/report.json: cannot read ({err})") from None
        for key, val in inputs.items():
            if key.endswith(".gds"):
                seen = True
                if val != sha:
                    raise DatasheetError(f"{gds_path} is not the GDS that run {run['name']} signed off "
                                         f"({key}: {val[:12]}, this file {sha[:12]})")
    if not seen:
        raise DatasheetError("no run lists a GDS among its inputs")


def write_datasheet(a, runs, gds, wk, tt, duty, conv, pending, not_done, plots):
    name_list = " and ".join(r["name"] for r in runs)
    gvals, grow, grun = row_values(runs, "conv.gain_db")
    nvals, _, _ = row_values(runs, "noise.nf_dsb_db")
    pvals, _, _ = row_values(runs, "conv.power_mw")
    for vals, fig in ((gvals, "conv.gain_db"), (nvals, "noise.nf_dsb_db"), (pvals, "conv.power_mw")):
        if not vals:
            raise DatasheetError(f"no {fig} figures in the runs")
    l, b, r, t = gds["box"]
    w, h = r - l, t - b
    area, arun = area_of(runs, gds["cell"])
    if area is None:
        raise DatasheetError(f"no run records {gds['cell']}.area_um2")
    if abs(area - w * h) > 1e-4 * area:
        raise DatasheetError(f"the GDS's box {w:.2f} x {h:.2f} um is not the run's area {area:.1f} um2")
    cm = {c: conv[c]["if_cm_v"] for c in conv}
    src = source_of(grow, grun, figures(grow["name"], grun["rows"]))
    L = []
    add = L.append
    add("<!-- Generated by docs/datasheet.py (make datasheet); edit the generator, not this file. -->")
    add(f"<!-- Figures from: {a.run}; sign-off runs {name_list}; GDS {gds['cell']} sha256 {gds['sha256'][:12]}. -->")
    add("")
    add("# Hoplin: datasheet")
    add("")
    add(f"Every figure here comes from one sign-off: **{a.run}** (configurations {name_list}, "
        "`signoff run signoff/NAME.toml`). Each says where it comes from: *extracted* is the netlist "
        "that Magic extracts (C-only) from the drawn cell, with sg13_lv transistors and the kit's rppd "
        "and MIM: in run hoplin as `make extracted` reduces it (each device's parallel fingers as one "
        "instance of the finger with m, layout/reduce.py), in run hoplin_layout finger by finger; *schematic* is cells/hoplin.spice; *model* is the behavioural model (bench \"model\"). "
        "\"not run\" marks a row whose bench has not run. State is signoff's verdict.")
    add("")
    add("## What Hoplin is")
    add("")
    add("Hoplin is a 1.9 GHz double-balanced Gilbert-cell down-conversion mixer (LO 1.8 GHz, IF 100 MHz), "
        "a hard macro on IHP SG13G2 sg13_lv devices at 1.2 V for a duty-cycled heterodyne receiver. Its "
        "RF pair is degenerated by rppd source resistors, so its transconductance gm/(1 + gm Rs) tends "
        "to 1/Rs: it trades noise for IIP3. PMOS bleeds carry part of the RF pair's current past the "
        "switching quad and PMOS feeds part of the quad's current past the load resistors, so the 1.2 V "
        "stack keeps its headroom. A PD pin puts it to sleep at microamps; it wakes within a "
        "microsecond. It has no logic to synthesise and no feedback amplifier.")
    add("")
    add(f"At a glance ({src}, run {grun['name']}): conversion gain "
        f"{min(gvals.values()):.2f} to {max(gvals.values()):.2f} dB over {len(gvals)} corners, DSB noise "
        f"figure estimate {min(nvals.values()):.2f} to {max(nvals.values()):.2f} dB, transistor two-tone "
        f"IIP3 {min(x['iip3'] for x in tt.values()):+.2f} to {max(x['iip3'] for x in tt.values()):+.2f} dBm, "
        f"supply power {pvals.get('tt', float('nan')):.2f} mW at tt, wake-up "
        f"{min(x['settle'] for x in wk.values()) * 1e6:.2f} to {max(x['settle'] for x in wk.values()) * 1e6:.2f} us, "
        f"cell {w:.1f} x {h:.1f} um.")
    add("")
    add("## Pins")
    add("")
    add(f"`.subckt {gds['cell']} {' '.join(pin for pin, *_ in PINS)}`. Places are pin centres from the "
        "cell's lower-left corner, read from the GDS.")
    add("")
    add("| pin | direction | domain | what | metal | place x, y (um) | pin size (um) | edge |")
    add("|---|---|---|---|---|---|---|---|")
    for pin, d, dom, what in PINS:
        cx, cy, pw, ph, edge = pin_place(gds, pin)
        if pin in ("ifp", "ifn"):
            what += (f"; common mode {min(cm.values()):.2f} to {max(cm.values()):.2f} V over the corners "
                     f"({cm.get('tt', float('nan')):.2f} V at tt, conv bench, {src})")
        add(f"| {pin} | {d} | {dom} | {what} | {gds['pins'][pin]['layer']} | {cx:.2f}, {cy:.2f} | "
            f"{pw:.2f} x {ph:.2f} | {edge} |")
    add("")
    add("## Key parameters")
    add("")
    add("The specification's rows (its locked limits). min and max are the least and greatest figure "
        "over the corners (or the mismatch bounds and samples), each with where it falls; typ is the tt "
        "figure (the mean, for mismatch rows).")
    add("")
    add(param_table(runs, locked=True))
    add("")
    add("### The project's own rows")
    add("")
    add("Headroom, transistor two-tone linearity, the plan's budgets, duty cycling and the drawn "
        "layout's own offset, held by the project's configuration beside the specification's rows.")
    add("")
    add(param_table(runs, locked=False))
    add("")
    add("## Operating conditions")
    add("")
    add("- Supply: one VDD, 1.2 V nominal, 1.08 to 1.32 V; VSS is ground and substrate.")
    add("- Temperature: -40 to 85 C.")
    add("- Source: RF from 100 ohm differential (50 ohm a side, EMF DC 0 V); gain is referred to the "
        "differential source EMF and IIP3 to the available power from 100 ohm. Benches ramp each tone in "
        "over 2 ns; PD moves with 1 ns edges through 100 ohm.")
    add("- Tones: gain at -30 dBm available at 1.9 GHz; two-tone at 1.895 and 1.905 GHz, -36 and "
        "-30 dBm a tone.")
    add("- LO: 1.8 GHz sine, 600 mV peak differential EMF, 50 ohm a side.")
    add("- Load: 1 pF from each of ifp and ifn to ground and 10 kohm across ifp-ifn.")
    add("- Reference: 50 uA into ibias from VDD through a PMOS mirror output (a source with "
        "compliance), live in sleep too; its current counts in the supply current and power.")
    add("- Corners (every row is judged at each unless it names fewer):")
    add("")
    add(corner_table(runs[0]["conf"]))
    add("")
    add("## Gain and noise over corners")
    add("")
    add(f"![Conversion gain and DSB noise figure estimate over the corners]({plots['gain_nf']})")
    add("")
    add("The noise figure is an estimate, as the specification defines it: ngspice has no periodic "
        "noise analysis, so .noise runs at 1.9 GHz with the quad held, and the switching factor "
        "measured in the same bench (conversion gain over the held gain carried to 100 MHz) is applied.")
    add("")
    add("## Linearity: transistor two-tone")
    add("")
    add(f"![IF fundamental and IM3 against input power, with the intercept, at each corner]({plots['twotone']})")
    add("")
    add(f"The twotone bench ({src}, run {grun['name']}) at two levels a corner; the points are the "
        "fundamental and the IM3 product of the worse side, the lines of slope 1 and 3 pass through the "
        "level that sets the figure, and they meet at the intercept. The specification's IIP3 row is "
        "judged on the model (above).")
    add("")
    add("| figure | unit | " + " | ".join(CORNERS) + " |")
    add("|---|---|" + "---|" * len(CORNERS))
    add(per_corner("IIP3, worse side and level", "dBm", {c: tt[c]["iip3"] for c in tt}, 3))
    add(per_corner("OIP3 (IF, peak differential)", "dBV", {c: tt[c]["oip3"] for c in tt}, 3))
    add(per_corner("IM3 slope between the levels", "dB/dB", {c: tt[c]["slope_im3"] for c in tt}, 3))
    add("")
    add("## Power-down and wake-up")
    add("")
    add("PD high is sleep: the IP opens its ibias path, pulls the bias nodes to the rails and the switch "
        "gates to VSS, and draws only leakage. **Hold PD high until the supply is good**, then lower it: "
        "the one-shot that precharges the bias nodes fires on every PD fall, but at power-on with PD "
        "low it runs out during a slow supply ramp (design notes, item 7), so the precharge does not "
        "act then. Start-up with PD low still settles (row startup), but the wake-up figures below "
        "assume a PD fall with the supply up.")
    add("")
    ga = [duty[c]["t90_ga_long_ns"] for c in duty]
    add("**Wake-up scales with the reference current.** While the precharge pulse is high after PD "
        "falls, the 50 uA reference alone charges both RF coupling capacitors and the RF gates to the "
        f"bias voltage vbn (design notes, item 13); the RF gate reaches 90% of its final "
        f"{min(ga):.0f} to {max(ga):.0f} ns after the edge over the corners (duty bench, {src}), and the "
        "IF stays dead until about then (plot below). A weaker reference stretches this part in "
        "proportion: every wake-up figure here holds for 50 uA.")
    add("")
    add(f"![Wake-up transient at each corner]({plots['wake']})")
    add("")
    add(f"Wake bench (RF and LO running, long sleep) and duty bench (LO and RF off; sleeps of 20, "
        f"100 and 300 ns and a long one; PD re-asserted 20 ns into the precharge pulse), {src}, run "
        f"{grun['name']}:")
    add("")
    add("| figure | unit | " + " | ".join(CORNERS) + " |")
    add("|---|---|" + "---|" * len(CORNERS))
    add(per_corner("wake to 1 dB of final gain (wake bench)", "us", {c: wk[c]["settle"] * 1e6 for c in wk}))
    add(per_corner("final gain in the wake bench", "dB", {c: wk[c]["final_gain_db"] for c in wk}))
    for key, label in (("settle_long_us", "duty: wake to 2% after a long sleep"),
                       ("settle_s20_us", "duty: wake after a 20 ns sleep"),
                       ("settle_s100_us", "duty: wake after a 100 ns sleep"),
                       ("settle_s300_us", "duty: wake after a 300 ns sleep"),
                       ("settle_rearm_us", "duty: wake after PD re-asserted in the pulse")):
        add(per_corner(label, "us", {c: duty[c][key] for c in duty}))
    for key, label in (("t90_ga_long_ns", "duty: RF gate at 90% of final, long sleep"),
                       ("t90_vbn_long_ns", "duty: vbn at 90% of final, long sleep"),
                       ("pulse_min_ns", "duty: precharge pulse, shortest"),
                       ("pulse_max_ns", "duty: precharge pulse, longest")):
        add(per_corner(label, "ns", {c: duty[c][key] for c in duty}))
    for key, label in (("sleep_long_ua", "duty: sleep current, long sleep"),
                       ("sleep_s20_ua", "duty: sleep current, 20 ns sleep"),
                       ("sleep_s100_ua", "duty: sleep current, 100 ns sleep"),
                       ("sleep_s300_ua", "duty: sleep current, 300 ns sleep")):
        add(per_corner(label, "uA", {c: duty[c][key] for c in duty}))
    pd, _, _ = row_values(runs, "pd.idd_ua")
    if pd:
        add(per_corner("power-down current, LO running (pd bench)", "uA", pd))
    add("")
    add("The duty bench's wake time is to 2% of the settled supply current and IF common mode; its sleep "
        "current is the mean from min(500 ns, half the sleep) after PD rises (the reference mirror's "
        "output included).")
    add("")
    add("## Layout")
    add("")
    add(f"![Hoplin's layout]({plots['layout']})")
    add("")
    add(f"One drawn cell `{gds['cell']}` (layout/hoplin.py, `make gds`): **{w:.1f} x {h:.1f} um, "
        f"{w * h:,.0f} um2** (the GDS's box; signoff's {gds['cell']}.area_um2 in run {arun['name']} "
        f"reads {area:,.1f} um2). The RF pair, its source resistors, the quad and the loads stand in "
        "common-centroid rows; the bias and wake blocks stand at the left. Pin places are in the pin "
        "table above: RF at the bottom edge, LO at the right, IF, VDD and VSS at the top, PD and ibias at "
        "the left.")
    add("")
    L.extend(layout_checks(runs))
    add("")
    add("## What is not done")
    add("")
    add("Every row of signoff/pending (the row or part, and its reason, shortened):")
    add("")
    add("| key | reason |")
    add("|---|---|")
    for key, reason in pending:
        add(f"| {key} | {reason.replace('|', '/')} |")
    add("")
    add("The README's summary (\"What is not done\"):")
    add("")
    for line in not_done.splitlines():
        add(f"> {line}" if line.strip() else ">")
    add("")
    return "\n".join(L)


def parse_runs(specs):
    out = []
    for s in specs:
        d, _, conf = s.partition("=")
        out.append((d, conf or None))
    return out


def main(argv):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("runs", nargs="+", metavar="RUN_DIR[=CONFIG]")
    p.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    p.add_argument("--gds", default=str(ROOT / "build/gds/hoplin.gds"))
    p.add_argument("--out", default=str(ROOT / "docs/datasheet.md"))
    p.add_argument("--plots", default=None, help="folder of the PNG plots (default: the --out folder)")
    p.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))
    p.add_argument("--subckt", default=str(ROOT / "cells/hoplin.spice"))
    p.add_argument("--pending", default=str(ROOT / "signoff/pending"))
    p.add_argument("--readme", default=str(ROOT / "README.md"))
    a = p.parse_args(argv)
    runs = [read_run(d, c) for d, c in parse_runs(a.runs)]
    corner_sets = {tuple(c["name"] for c in r["conf"]["corners"]) for r in runs}
    if len(corner_sets) != 1:
        raise DatasheetError(f"the runs' configurations differ in their corners: {sorted(corner_sets)}")
    corners = [c for c in corner_sets.pop()]
    ports = subckt_ports(a.subckt)
    if tuple(ports) != tuple(pin for pin, *_ in PINS):
        raise DatasheetError(f"{a.subckt}: ports {ports}, the datasheet's pin table {[p[0] for p in PINS]}")
    gds = read_gds(a.gds, a.klayout_python, ports)
    gds_signed_off(runs, a.gds, gds["sha256"])
    pending = read_pending(a.pending)
    not_done = readme_not_done(a.readme)
    wk = read_wake(runs, corners)
    tt = read_twotone(runs, corners)
    duty = read_duty(runs, corners)
    conv = read_conv(runs, corners)
    out = Path(a.out)
    plot_dir = Path(a.plots) if a.plots else out.parent
    plot_dir.mkdir(parents=True, exist_ok=True)
    names = {k: f"datasheet_{k}.png" for k in ("gain_nf", "twotone", "wake")}
    rel = {k: os.path.relpath(plot_dir / v, out.parent) for k, v in names.items()}
    rel["layout"] = os.path.relpath(ROOT / "docs" / "layout.png", out.parent)   # make layout-png
    _, trow, trun = row_values(runs, "twotone.iip3_dbm")
    src = source_of(trow, trun, figures(trow["name"], trun["rows"]))
    note = f"docs/datasheet.py; {a.run}; {src} (run {trun['name']})"
    plot_gain_nf(runs, plot_dir / names["gain_nf"], note)
    plot_twotone(tt, plot_dir / names["twotone"], note, limit_dbm=trow["min"])
    plot_wake(wk, plot_dir / names["wake"], note)
    text = write_datasheet(a, runs, gds, wk, tt, duty, conv, pending, not_done, rel)
    out.write_text(text)
    print(f"datasheet.py: wrote {out} and {len(names)} plots in {plot_dir}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--gds-pins":   # under KLayout's Python
        try:
            print(json.dumps(gds_pins(sys.argv[2])))
        except DatasheetError as err:
            sys.exit(f"datasheet.py: {err}")
    else:
        from hoplin import measure
        try:
            main(sys.argv[1:])
        except (DatasheetError, results.ResultsError, measure.MeasureError) as err:
            sys.exit(f"datasheet.py: {err}")
