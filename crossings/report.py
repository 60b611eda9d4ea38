"""Write docs/crossings.md from the runs of crossings/run.py (the second half of `make crossings`).

For every row of the sign-off configuration (signoff/hoplin.toml with its locked include, read
through crossings/hoplin_crossings.toml) whose figure one of the crossing benches prints, and for
every crossing, the table gives the figure and marks it met or missed against the row's limit.
The figure is read from the run's spec/values.csv; signoff's own verdict on the row (its "row NAME,
STATUS" line in the run's log) must agree, the run's deck must carry the crossing's process,
supply, temperature and passives, and the netlist must be the schematic. signoff sim exits 0 when
no row missed and 1 when one did; a run that exited otherwise or against its own verdicts, a
missing or unparsed figure, a disagreement or a wrong corner is marked "not run" (or "disagrees",
"wrong netlist") and counts as a failure, never as met.

A failure's likely cause, found by other runs, is recorded by hand in crossings/causes.toml (row,
crossings, text) and printed under it; a recorded cause whose failure did not occur is flagged.

Exit status: 0 when every figure is present and met, 1 otherwise (the file is written either way),
2 when the runs' manifest or the configuration can't be read.

    python3 crossings/report.py [--out build/crossings] [--doc docs/crossings.md]
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/hoplin_crossings.toml"
CAUSES = "crossings/causes.toml"


class ReportError(Exception):
    pass


def load_config(path):
    """A signoff configuration with its includes added up: tables merged, lists joined."""
    with open(ROOT / path, "rb") as f:
        own = tomllib.load(f)
    merged = {}
    inc = own.pop("include", None)
    for p in [inc] if isinstance(inc, str) else (inc or []):
        merged = merge(merged, load_config(p))
    return merge(merged, own)


def merge(a, b):
    out = dict(a)
    for k, v in b.items():
        if k in out and isinstance(out[k], list) and isinstance(v, list):
            out[k] = out[k] + v
        elif k in out and isinstance(out[k], dict) and isinstance(v, dict):
            out[k] = merge(out[k], v)
        else:
            out[k] = v
    return out


def limit_text(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    if lo is not None:
        return f">= {lo:g}"
    if hi is not None:
        return f"<= {hi:g}"
    raise ReportError(f"row {row['name']} has no limit")


def meets(row, value):
    lo, hi = row.get("min"), row.get("max")
    return (lo is None or value >= lo) and (hi is None or value <= hi)


def read_values(folder, corner):
    """{row: (value, netlist)} of one run's spec/values.csv at this corner."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    out = {}
    with open(path, newline="") as f:
        rd = csv.DictReader(f)
        if rd.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(rd.fieldnames):
            raise ReportError(f"{path}: no header row,where,value,...,netlist")
        for r in rd:
            if r["where"] != corner:
                raise ReportError(f"{path}: a value at {r['where']!r}, not at {corner}")
            try:
                v = float(r["value"])
            except ValueError:
                raise ReportError(f"{path}: row {r['row']}: unparsed value {r['value']!r}") from None
            if not math.isfinite(v):
                raise ReportError(f"{path}: row {r['row']}: value {r['value']}")
            out[r["row"]] = (v, r["netlist"])
    return out


ROW_LINE = re.compile(r"^row (\S+), (.+?): (\S+) .* at (\S+)$")


def read_verdicts(log, corner):
    """{row: signoff's status words} from the 'row NAME, STATUS: value ... at CORNER' lines."""
    out = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = ROW_LINE.match(line.strip())
        if m and m.group(4) == corner:
            out[m.group(1)] = m.group(2)
    return out


CORNER_LINES = {
    "process": re.compile(r"(?m)^\.lib \S*cornerMOSlv\.lib mos_(\w+)\s*$"),
    "res": re.compile(r"(?m)^\.lib \S*cornerRES\.lib res_(\w+)\s*$"),
    "cap": re.compile(r"(?m)^\.lib \S*cornerCAP\.lib cap_(\w+)\s*$"),
    "hbt": re.compile(r"(?m)^\.lib \S*cornerHBT\.lib hbt_(\w+)\s*$"),
    "temp": re.compile(r"(?m)^\.temp (\S+)\s*$"),
    "vdd": re.compile(r"(?m)^\.param vdd=(\S+)\s*$"),
}


def check_corner(folder, bench, corner):
    """What ngspice ran must carry the crossing's own process, supply, temperature and passives:
    the kit's corner sections, .temp and vdd in the deck (run.sp, a deck bench's) or in the header
    that signoff gave a command bench (header.spice); every such line must agree."""
    run = Path(folder) / "spec" / bench / corner["name"]
    deck = next((run / f for f in ("run.sp", "header.spice") if (run / f).is_file()), None)
    if deck is None:
        raise ReportError(f"{run} holds neither run.sp nor header.spice")
    text = deck.read_text(errors="replace")
    for key, pattern in CORNER_LINES.items():
        found = pattern.findall(text)
        if not found:
            raise ReportError(f"{deck}: no line sets {key}")
        want = corner[key]
        for got in found:
            same = float(got) == float(want) if key in ("temp", "vdd") else got == want
            if not same:
                raise ReportError(f"{deck}: {key} is {got}, not the crossing's {want}")


def fmt(v):
    return f"{v:.4g}"


def judge(manifest, cfg):
    """Every (row, crossing): a cell {value, state, why}; and the runs' own problems."""
    benches = list(manifest["benches"])
    corners = {c["name"]: c for c in cfg.get("corner", [])}
    missing = [c for c in manifest["corners"] if c not in corners]
    if missing:
        raise ReportError(f"crossings {missing} are not corners of {CONFIG}")
    # Rows with mismatch samples are the sign-off's, at their own corners; none is run here.
    rows = [r for r in cfg.get("spec", []) if r["figure"].split(".")[0] in benches and "samples" not in r]
    if not rows:
        raise ReportError("no row of the configuration judges a crossing bench")
    runs = {(r["corner"], r["bench"]): r for r in manifest["runs"]}
    cells, problems = {}, []
    for c in manifest["corners"]:
        for b in benches:
            brows = [r for r in rows if r["figure"].split(".")[0] == b]
            run = runs.get((c, b))
            values, verdicts, why = {}, {}, None
            if run is None:
                why = "not run"
            elif run["exit"] not in (0, 1):
                why = f"signoff exited {run['exit']} (log {run['log']})"
            else:
                try:
                    check_corner(run["folder"], b, corners[c])
                    values = read_values(run["folder"], c)
                    verdicts = read_verdicts(run["log"], c)
                    # signoff sim exits 1 when a row misses, 0 when none does; anything else is
                    # a run that did not finish as a judged run.
                    said_missed = any(v.split()[0] == "missed" for v in verdicts.values())
                    if run["exit"] != int(said_missed):
                        raise ReportError(f"signoff exited {run['exit']} but its verdicts say "
                                          f"{'a row missed' if said_missed else 'no row missed'} "
                                          f"(log {run['log']})")
                except (ReportError, OSError) as e:
                    why = str(e)
            if why:
                problems.append(f"{b} at {c}: {why}")
            for r in brows:
                n = r["name"]
                if why:
                    cells[n, c] = {"state": "not run", "why": why}
                elif n not in values:
                    cells[n, c] = {"state": "not run", "why": f"no figure {r['figure']} in the run"}
                    problems.append(f"{b} at {c}: row {n} has no figure")
                else:
                    v, netlist = values[n]
                    state = "met" if meets(r, v) else "missed"
                    said = verdicts.get(n)
                    cell = {"value": v, "state": state}
                    if netlist != "schematic":
                        cell.update(state="wrong netlist", why=f"judged on {netlist}")
                    elif said is None:
                        cell.update(state="not judged", why="signoff printed no verdict for the row")
                    elif said.split()[0] != state:
                        cell.update(state="disagrees", why=f"signoff: {said}")
                    if cell["state"] not in ("met", "missed"):
                        problems.append(f"{b} at {c}: row {n}: {cell['why']}")
                    cells[n, c] = cell
    return rows, cells, problems


def load_causes(path=ROOT / CAUSES):
    """The causes recorded by hand for failures met at the crossings: {(row, crossing): text}."""
    if not path.is_file():
        return {}
    with open(path, "rb") as f:
        entries = tomllib.load(f).get("cause", [])
    out = {}
    for e in entries:
        for key in ("row", "crossings", "text"):
            if key not in e:
                raise ReportError(f"{path}: a [[cause]] without {key}")
        for c in e["crossings"]:
            out[e["row"], c] = " ".join(e["text"].split())
    return out


def margin(row, v):
    """How far v lies inside the row's limit, as a share of the limit; negative outside it."""
    out = []
    if row.get("min") is not None:
        out.append((v - row["min"]) / abs(row["min"]) if row["min"] else v)
    if row.get("max") is not None:
        out.append((row["max"] - v) / abs(row["max"]) if row["max"] else -v)
    return min(out)


def least_margin(row, cells):
    judged = [(margin(row, c["value"]), n) for n, c in cells if c["state"] in ("met", "missed")]
    if len(judged) < len(cells):
        return "incomplete"
    m, n = min(judged)
    return f"{m * 100:+.0f}% at {n}"


def write_doc(manifest, cfg, rows, cells, problems, doc, causes):
    corners = [c for c in cfg["corner"] if c["name"] in manifest["corners"]]
    names = [c["name"] for c in corners]
    L = []
    L.append("# Hoplin at the crossings")
    L.append("")
    L.append("Generated by crossings/report.py from the runs of `make crossings` (crossings/run.py); do not edit")
    L.append("by hand: run `make crossings` again.")
    L.append("")
    L.append(f"- Run: `{manifest['command']}`, started {manifest['started_utc']}, {len(manifest['runs'])} "
             f"bench runs, {manifest['jobs']} at once, {manifest['wall_seconds'] / 60:.1f} minutes in all.")
    L.append("- Netlist: **schematic**: every figure below is the schematic's (cells/ as at the run, by `signoff sim")
    L.append("  --schematic`: sg13_lv transistors, the kit's rppd and MIM, and, in runs made before the mixer was drawn,")
    L.append("  the floorplan wire loads), from ngspice on the configuration")
    L.append(f"  {CONFIG} (which includes the sign-off configuration); none is extracted or from a model.")
    L.append("- Why: the specification's \"Its check\" (last paragraph) asks each block's shortest bench to run")
    L.append("  once, outside CI, at the crossings of supply, temperature, process and passives that its ranges")
    L.append("  allow, before the corners count as closed. These runs are not part of the sign-off run.")
    L.append("")
    L.append("## Crossings")
    L.append("")
    L.append("| crossing | process | VDD, V | temp, C | res | cap | hbt (unused) |")
    L.append("|---|---|---|---|---|---|---|")
    for c in corners:
        L.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c['res']} | {c['cap']} | {c['hbt']} |")
    L.append("")
    L.append("Benches, each block's shortest:")
    L.append("")
    for b, what in manifest["benches"].items():
        L.append(f"- {b}: {what}")
    L.append("")
    L.append("## Figures")
    L.append("")
    L.append("Each figure is judged against its row's limit in the sign-off configuration. A row that the")
    L.append("sign-off holds at fewer corners (its `corners` key) is still judged here, as `signoff sim --corner`")
    L.append("judges it, and is marked (a).")
    L.append("")
    L.append("The last column is the least margin over the crossings, as a share of the limit (negative: missed).")
    L.append("")
    L.append("| row | figure | limit | unit | " + " | ".join(names) + " | least margin |")
    L.append("|---|---|---|---|" + "---|" * len(names) + "---|")
    for r in rows:
        tag = " (a)" if r.get("corners") else ""
        tag += " (stretch)" if r.get("stretch") else ""
        line = f"| {r['name']}{tag} | {r['figure']} | {limit_text(r)} | {r.get('unit', '')} |"
        for n in names:
            cell = cells[r["name"], n]
            if "value" in cell:
                line += f" {fmt(cell['value'])} {cell['state']} |"
            else:
                line += f" {cell['state']} |"
        worst = least_margin(r, [(n, cells[r["name"], n]) for n in names])
        L.append(line + f" {worst} |")
    L.append("")
    ta = sorted({", ".join(r["corners"]) for r in rows if r.get("corners")})
    if ta:
        L.append(f"(a) The sign-off holds this row at {' / '.join(ta)} only.")
        L.append("")
    L.append("## Failures")
    L.append("")
    missed = [(r, n, cells[r["name"], n]) for r in rows for n in names if cells[r["name"], n]["state"] == "missed"]
    if not missed and not problems:
        L.append("None: every figure above was measured and meets its row's limit at every crossing.")
    told = {}
    for r, n, cell in missed:
        corner = next(c for c in corners if c["name"] == n)
        where = (f"{corner['process']} transistors, {corner['vdd']:g} V, {corner['temp']:g} C, "
                 f"{corner['res']} resistors and {corner['cap']} capacitors")
        scope = (f" The sign-off holds this row at {', '.join(r['corners'])} only, so this is no miss of"
                 " the sign-off's own corners." if r.get("corners") else "")
        L.append(f"- {r['name']} missed at {n} ({where}): {r['figure']} reads {fmt(cell['value'])} "
                 f"{r.get('unit', '')}, against the row's limit {limit_text(r)} {r.get('unit', '')}. "
                 f"Row: {r.get('about', '')}.{scope}")
        text = causes.get((r["name"], n))
        if text and text in told:
            L.append(f"  Likely cause: as for {told[text]} above.")
        elif text:
            told[text] = f"{r['name']} at {n}"
            L.append(f"  Likely cause (recorded in {CAUSES}): {text}")
        else:
            L.append(f"  No cause is recorded for it in {CAUSES}.")
    for p in problems:
        L.append(f"- Could not judge: {p}.")
    explained = {(r["name"], n) for r, n, _ in missed}
    for (row, c) in sorted(set(causes) - explained):
        L.append(f"- {CAUSES} records a cause for {row} at {c}, which this run did not miss: the record is "
                 "stale and should go.")
    L.append("")
    left = [r for r in cfg.get("spec", []) if r not in rows]
    if left:
        L.append("## Rows not run here")
        L.append("")
        L.append("These rows of the sign-off configuration are judged by benches that are not a block's shortest")
        L.append("(or on mismatch samples), so the crossings leave them to the sign-off run's corners:")
        L.append("")
        L.append(", ".join(f"{r['name']} ({r['figure']})" for r in left) + ".")
        L.append("")
    L.append("## Runs")
    L.append("")
    L.append("Each run is `signoff sim crossings/hoplin_crossings.toml BENCH --corner CROSSING -j 1` in its own")
    L.append("folder; signoff sim exits 0 when no row missed and 1 when one did.")
    L.append("")
    L.append("| crossing | bench | exit | seconds |")
    L.append("|---|---|---|---|")
    blist = list(manifest["benches"])
    for run in sorted(manifest["runs"], key=lambda r: (names.index(r["corner"]) if r["corner"] in names
                                                      else len(names), blist.index(r["bench"]))):
        L.append(f"| {run['corner']} | {run['bench']} | {run['exit']} | {run['seconds']:.0f} |")
    L.append("")
    Path(doc).write_text("\n".join(L))
    return missed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/crossings", help="the runs' folder, as given to crossings/run.py")
    ap.add_argument("--doc", default="docs/crossings.md")
    a = ap.parse_args(argv)
    try:
        manifest = json.loads((ROOT / a.out / "manifest.json").read_text())
        for k in ("command", "started_utc", "wall_seconds", "jobs", "benches", "corners", "runs"):
            if k not in manifest:
                raise ReportError(f"manifest.json has no {k}")
        cfg = load_config(CONFIG)
        rows, cells, problems = judge(manifest, cfg)
        causes = load_causes()
    except (ReportError, OSError, ValueError, KeyError) as e:
        print(f"report: {e}", file=sys.stderr)
        return 2
    missed = write_doc(manifest, cfg, rows, cells, problems, ROOT / a.doc, causes)
    print(f"report: wrote {a.doc}: {len(rows)} rows at {len(manifest['corners'])} crossings; "
          f"{len(missed)} missed, {len(problems)} not judged")
    return 0 if not missed and not problems else 1


if __name__ == "__main__":
    sys.exit(main())
