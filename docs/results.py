"""Writes the README's results table from a sign-off run: every row at every corner.

    python3 docs/results.py --run "TEXT" [--readme README.md] [--table NAME]
                            [--prefix-source PREFIX=SOURCE ...] CONFIG_RUN_DIR[=SOURCE] ...

Each CONFIG_RUN_DIR is a folder that `signoff run` left (build/signoff/NAME): its report.json
gives each row's state as signoff judged it, with the limit it printed, and spec/values.csv the
figure at each corner or sample, and its drc, lvs and pex checks (where it has them) one line each.
SOURCE says where the figures come from ("extracted", "schematic"); a row whose figure the model
bench prints (figure = "model.*" in the configuration or its locked limits) reads "model, fitted on"
SOURCE.
--prefix-source gives the rows whose names start with PREFIX a SOURCE of their own (the chain's
rows, on the extracted mixer and the filter's schematic, beside the filter's own, on its schematic).
The table replaces what lies between the README's two marker lines; the first marker names this
script and the run (--run). --table NAME selects another pair of markers ("<!-- NAME results
table: made by docs/results.py" and "<!-- end of NAME results table -->"), so the README can hold a
table a configuration. It judges nothing itself: the state column is signoff's.
"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LIMIT = re.compile(r"\((at (?:least|most)[^)]*)\)")   # signoff's printed limit, "(at least 3)"
BEGIN = "<!-- results table: made by docs/results.py"
END = "<!-- end of results table -->"


class ResultsError(Exception):
    pass


ROOT = Path(__file__).resolve().parents[1]
CONFIGS = (ROOT / "signoff" / "hoplin.limits.toml", ROOT / "signoff" / "hoplin.toml")


def model_rows(configs=CONFIGS):
    """The rows whose figure the model bench prints."""
    names = set()
    for path in configs:
        try:
            conf = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise ResultsError(f"{path}: cannot read ({err})") from None
        names |= {r["name"] for r in conf.get("spec", []) if str(r.get("figure", "")).startswith("model.")}
    return names


def fmt(x):
    return f"{x:.4g}" if abs(x) >= 1e-3 or x == 0 else f"{x:.2e}"


def load(run_dir):
    run_dir = Path(run_dir)
    try:
        report = json.loads((run_dir / "report.json").read_text())
        rows = list(csv.DictReader((run_dir / "spec" / "values.csv").read_text().splitlines()))
    except (OSError, ValueError) as err:
        raise ResultsError(f"{run_dir}: cannot read the run ({err})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(checks.get("spec", {}).get("items"), list):
        raise ResultsError(f"{run_dir}/report.json: no spec check")
    need = {"row", "where", "value", "unit"}
    if not rows or not need <= set(rows[0]):
        raise ResultsError(f"{run_dir}/spec/values.csv: no rows, or not the columns {sorted(need)}")
    for n, r in enumerate(rows, 2):   # csv gives a short line None fields, a long one a None key
        if None in r or any(v is None for v in r.values()):
            raise ResultsError(f"{run_dir}/spec/values.csv:{n}: not one field a column")
    return checks, rows


def cells(name, rows):
    """{corner: text} for one row: a plain figure, '3-sigma a to b', or 'n samples a to b'."""
    out, samples = {}, {}
    for r in rows:
        if r["row"] != name:
            continue
        try:
            v = float(r["value"])
        except ValueError:
            raise ResultsError(f"values.csv: row {name} at {r['where']}: {r['value']!r} is no number") from None
        where = r["where"]
        corner = where.split(",")[0].split(" ")[0]
        if corner not in CORNERS:
            raise ResultsError(f"values.csv: row {name}: unknown corner in {where!r}")
        if "3sigma" in where:
            samples.setdefault((corner, "3-sigma"), []).append(v)
        elif "sample" in where:
            samples.setdefault((corner, "samples"), []).append(v)
        else:
            out[corner] = fmt(v)
    for (corner, kind), vs in samples.items():
        lo, hi = min(vs), max(vs)
        out[corner] = (f"{fmt(lo)} to {fmt(hi)} (3 sigma)" if kind == "3-sigma"
                       else f"{fmt(lo)} to {fmt(hi)} ({len(vs)} samples)")
    return out


def row_line(name, limit, unit, figures, source, state):
    return (f"| {name} | {limit} | {unit} | " + " | ".join(figures.get(k, "") for k in CORNERS)
            + f" | {source} | {state} |")


def limit_of(text):
    m = LIMIT.search(text)
    return m.group(1) if m else ""


def markers(name=None):
    """The two marker lines of the table `name` (None: the README's first table)."""
    if name is None:
        return BEGIN, END
    if not re.fullmatch(r"[a-z][a-z0-9_-]*", name):
        raise ResultsError(f"table name {name!r}: lower-case letters, digits, - and _ only")
    return (f"<!-- {name} results table: made by docs/results.py", f"<!-- end of {name} results table -->")


def source_of(name, source, prefixes):
    """The row's source: the first prefix that the row's name starts with, else the run's."""
    for prefix, label in prefixes:
        if name.startswith(prefix):
            return label
    return source


def table(runs, prefixes=()):
    lines = ["| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | from | state |",
             "|---|---|---|---|---|---|---|---|---|"]
    model = model_rows()
    for run_dir, source in runs:
        checks, rows = load(run_dir)
        units = {r["row"]: r["unit"] for r in rows}
        for it in checks["spec"]["items"]:
            name, status, text = it.get("name"), it.get("status"), it.get("text", "")
            if not name or status not in ("pass", "fail", "skip"):
                raise ResultsError(f"{run_dir}/report.json: an item without a name or known status: {it}")
            c = cells(name, rows)
            if status == "pass":
                state = "met" if c else f"met: {text}"
            elif "pending" in it:
                state = "missed: pending" if c else "not measured: pending"
            else:
                state = "FAILED"
            own = source_of(name, source, prefixes)
            src = (f"model, fitted on {own}" if name in model else own) if c else ""
            lines.append(row_line(name, limit_of(text), units.get(name, ""), c, src, state))
        for check in ("drc", "lvs", "pex"):
            for it in checks.get(check, {}).get("items", []):
                ok = it.get("status") == "pass"
                lines.append(row_line(f"{check} ({it.get('name', '')})", "", "", {}, "layout",
                                      f"{'met' if ok else 'FAILED'}: {it.get('text', '')}"))
        for note in checks["spec"].get("notes", []):
            m = re.match(r"stretch row (\w+), ([^:]+)(?:: (.*))?$", note)
            if not m:
                continue
            name, said, text = m.group(1), m.group(2), m.group(3) or ""
            c = cells(name, rows)
            own = source_of(name, source, prefixes)
            src = (f"model, fitted on {own}" if name in model else own) if c else ""
            lines.append(row_line(f"{name} (stretch)", limit_of(text), units.get(name, ""), c, src, said))
    return "\n".join(lines)


def main(argv):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("runs", nargs="+", metavar="RUN_DIR[=SOURCE]")
    p.add_argument("--run", required=True, help="the run that made the figures, as the README names it")
    p.add_argument("--readme", default="README.md")
    p.add_argument("--table", default=None, help="the name of another table's markers")
    p.add_argument("--prefix-source", action="append", default=[], metavar="PREFIX=SOURCE")
    a = p.parse_args(argv)
    runs = [(r.split("=", 1) + ["extracted"])[:2] for r in a.runs]
    prefixes = []
    for item in a.prefix_source:
        if "=" not in item or not item.split("=", 1)[0] or not item.split("=", 1)[1]:
            raise ResultsError(f"--prefix-source {item!r}: give PREFIX=SOURCE")
        prefixes.append(tuple(item.split("=", 1)))
    BEGIN, END = markers(a.table)
    body = table(runs, prefixes)
    readme = Path(a.readme)
    text = readme.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultsError(f"{readme}: needs one '{BEGIN}' line and one '{END}' line after it")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    new = f"{head}{BEGIN} from {a.run} -->\n{body}\n{END}{tail}"
    readme.write_text(new)
    print(f"results.py: wrote {len(body.splitlines()) - 2} rows into {readme}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ResultsError as err:
        sys.exit(f"results.py: {err}")
