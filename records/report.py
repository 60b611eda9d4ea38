"""Writes docs/records.md and its plots from the records' runs (the second half of `make records`).

    python3 records/report.py [--out build/records] [--doc docs/records.md] [--plots docs]
                              [--model FILE] [--beside FILE] [--fit-max -30] [--command TEXT]
                              [--no-plots]

Reads OUT/manifest.json (records/run.py) and every planned run's folder (records/results.py):
- p1db: the gain at each RF level and corner, and the input P1dB (records/analysis.py:
  compression_point; the small-signal gain is the gain at -30 dBm);
- twotone_sweep: the fundamentals and IM3 products at each level a tone and corner, the IM3
  slope (free least-squares fit) and the IIP3 extrapolated from lines held to slopes 1 and 3
  (analysis.intercept) over the levels up to --fit-max dBm a tone, for each IM3 side;
- mm_record: mean, sigma, min, max and mean - 3 sigma of gain and one-level IIP3 over the
  samples that finished, and the count of samples run, failed and not run.
A run whose result is missing or garbled, or whose input level is not the one planned, is listed
as failed or not run, never dropped; a corner whose figure can't be made says why.

--model FILE (CSV with the header corner,gain_db,iip3_dbm) draws the model's lines (slope 1 and 3)
beside the transistors' in the two-tone plot and tabulates them; without it the doc says that the
model's curve is not drawn yet.

--beside FILE (CSV figure,corner,value, after comment lines that say where its figures come from)
sets an earlier record's figures beside this one's, with the difference: the record on the reduced
extracted netlist beside the one made finger by finger (records/finger_record.csv).

Plots (matplotlib, Agg, imported only when plotting): records_p1db.png (gain against input power
with the 1 dB point, four corners) and records_twotone.png (fundamental and IM3 against input
power with the intercept, four corners), in --plots. Every figure comes from the extracted layout
(C-only) through `signoff sim`; none from the model unless marked so.

Exit status 1 while any planned run is missing or failed, or a figure could not be made (the doc
is written all the same); 2 when the manifest itself is missing or unreadable.
"""

import argparse
import csv
import datetime
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoplin import plots  # noqa: E402
from records import analysis, results  # noqa: E402
from records.analysis import RecordError  # noqa: E402
from records.run import CONFIG, P1DB_LEVELS, SWEEP_LEVELS, plan  # noqa: E402

LEVEL_TOL_DB = 0.05  # a run's input level against the planned one
SETTLE_DB = 0.05  # |gain over 100-150 ns less gain over 50-100 ns| above this is flagged
SIDES = ("lower", "upper")


class ReportError(Exception):
    """The report can't be made at all (no manifest)."""


def load_manifest(out):
    path = Path(out) / "manifest.json"
    try:
        m = json.loads(path.read_text())
    except OSError as err:
        raise ReportError(f"{path}: cannot read ({err.strerror}); run records/run.py first") from None
    except ValueError as err:
        raise ReportError(f"{path}: not JSON ({err})") from None
    if not isinstance(m, dict) or not isinstance(m.get("runs"), dict):
        raise ReportError(f"{path}: no runs")
    return m


def _csv_table(path, header):
    """(comment lines, [(row number, fields)]) of a small CSV whose first line after its '#'
    comment lines is `header`; every row has as many fields as the header."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise RecordError(f"{path}: cannot read ({err.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    notes = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    if not rows or [c.strip() for c in rows[0]] != header:
        raise RecordError(f"{path}: the first line after any comments must be {','.join(header)}")
    for n, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise RecordError(f"{path}: row {n}: {len(row)} fields, need {len(header)}")
    return notes, list(enumerate(rows[1:], 2))


def _finite(path, n, text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}: row {n}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}: row {n}: {what} is not finite")
    return value


def read_model(path):
    """{corner: (gain_db, iip3_dbm)} from a CSV with the header corner,gain_db,iip3_dbm."""
    model = {}
    for n, row in _csv_table(path, ["corner", "gain_db", "iip3_dbm"])[1]:
        corner = row[0].strip()
        if corner in model:
            raise RecordError(f"{path}: row {n}: corner {corner} twice")
        model[corner] = (_finite(path, n, row[1], "gain"), _finite(path, n, row[2], "IIP3"))
    if not model:
        raise RecordError(f"{path}: no corner")
    return model


# The figures that --beside may name: key -> (label, the corner's figure of this record, digits).
def _mm(fig, stat):
    return lambda data, corner: (data["mm"]["stats"][fig][stat]
                                 if data["mm"]["run"]["corner"] == corner and isinstance(data["mm"]["stats"][fig], dict)
                                 else None)


def _fit(part, key):
    return lambda data, corner: (data[part][corner][key] if isinstance(data[part].get(corner), dict) else None)


def _sweep_worse(data, corner):
    r = data["sweep_fit"].get(corner)
    return min(r[s]["iip3_dbm"] for s in SIDES) if isinstance(r, dict) else None


BESIDE = {
    "gain_m30_db": ("gain at -30 dBm (P1dB runs), dB", _fit("p1db_fit", "gain_ref_db"), 2),
    "p1db_dbm": ("input P1dB, dBm", _fit("p1db_fit", "p1db_in_dbm"), 2),
    "sweep_iip3_dbm": ("two-tone sweep IIP3, worse side, dBm", _sweep_worse, 2),
    **{f"mm_{fig}_{stat}_{unit}": (f"mismatch record, {label} {what}, {shown}", _mm(f"{fig}_{unit}", key), 3)
       for fig, label, unit, shown in (("gain", "gain", "db", "dB"), ("iip3", "IIP3", "dbm", "dBm"))
       for stat, key, what in (("mean", "mean", "mean"), ("sigma", "sigma", "sigma"), ("min", "min", "least"),
                               ("max", "max", "greatest"), ("m3s", "mean_minus_3sigma", "mean - 3 sigma"))},
}


def read_beside(path):
    """(note, {(figure, corner): value}) from a CSV figure,corner,value after '#' comment lines
    (the note: where the figures come from, which must be said)."""
    notes, rows = _csv_table(path, ["figure", "corner", "value"])
    if not notes:
        raise RecordError(f"{path}: no comment line saying where its figures come from")
    figures = {}
    for n, row in rows:
        figure, corner = row[0].strip(), row[1].strip()
        if figure not in BESIDE:
            raise RecordError(f"{path}: row {n}: unknown figure {figure!r}")
        if (figure, corner) in figures:
            raise RecordError(f"{path}: row {n}: {figure} at {corner} twice")
        figures[(figure, corner)] = _finite(path, n, row[2], "value")
    if not figures:
        raise RecordError(f"{path}: no figure")
    return " ".join(notes), figures


def run_result(out, manifest, run):
    """(figures, None) for a finished single run, else (None, reason)."""
    entry = manifest["runs"].get(run["name"])
    folder = Path(out) / run["name"]
    if entry is None and not folder.exists():
        return None, "not run"
    if entry is not None and entry.get("stopped"):
        return None, f"stopped at the deadline after {entry['seconds']:.0f} s"
    try:
        figures = results.single(folder, run["bench"])
    except results.RecordError as err:
        if entry is None:
            return None, "no result and no manifest entry: running, or stopped before the runner recorded it"
        return None, f"failed: {str(err).replace(str(ROOT) + '/', '')}"
    if entry is not None and entry.get("exit") != 0:
        return None, f"failed: signoff exited {entry.get('exit')}"
    p = figures.get("p_in_dbm", figures.get("p_tone_dbm"))
    if abs(p - run["level"]) > LEVEL_TOL_DB:
        return None, f"failed: input {p:.3f} dBm, planned {run['level']} dBm"
    return figures, None


def sample_result(out, run):
    """(ok, bad, folder used) of the sample record: the main folder, or its .previous one when
    that holds more finished samples (an interrupted rerun)."""
    best = None
    for name in (run["name"], run["name"] + ".previous"):
        folder = Path(out) / name
        ok, bad = results.samples(folder, run["bench"], run["corner"], run["samples"])
        if best is None or len(ok) > len(best[0]):
            best = (ok, bad, folder)
    return best


def p1db_corner(levels):
    """{level: figures} of one corner -> compression result or raises RecordError."""
    if -30 not in levels:
        raise RecordError("no result at -30 dBm, the small-signal reference")
    ps = sorted(levels)
    return analysis.compression_point([levels[p]["p_in_dbm"] for p in ps], [levels[p]["gain_db"] for p in ps])


def sweep_corner(levels, fit_max):
    """{level: figures} of one corner -> {side: intercept result} over the levels up to fit_max."""
    fit = sorted(p for p in levels if p <= fit_max)
    if len(fit) < 2:
        raise RecordError(f"{len(fit)} level(s) at or below {fit_max} dBm finished, need 2")
    out = {}
    for side in SIDES:
        p = [levels[x]["p_tone_dbm"] for x in fit]
        f = [levels[x][f"fund_{side}_dbv"] for x in fit]
        m = [levels[x][f"im3_{side}_dbv"] for x in fit]
        out[side] = analysis.intercept(p, f, m)
        out[side]["levels"] = fit
    allp = sorted(levels)
    if len(allp) >= 2:
        for side in SIDES:
            out[side]["slope_im3_all"] = analysis.fit_line([levels[x]["p_tone_dbm"] for x in allp],
                                                           [levels[x][f"im3_{side}_dbv"] for x in allp])[0]
    return out


def fmt(v, digits=2):
    return f"{v:.{digits}f}"


def build(out, manifest, fit_max, model):
    """Everything the doc and plots need, and the list of problems."""
    corners = manifest.get("corners")
    if not corners:
        raise ReportError("manifest names no corners")
    runs = plan(["p1db", "twotone_sweep", "mm_record"], corners, samples_of(manifest))
    problems, grouped = [], {}
    data = {"p1db": {c: {} for c in corners}, "sweep": {c: {} for c in corners}, "missing": [],
            "p1db_fit": {}, "sweep_fit": {}, "mm": None, "runs": runs}
    for run in runs:
        if run["samples"]:
            continue
        figures, why = run_result(out, manifest, run)
        key = "p1db" if run["bench"] == "p1db" else "sweep"
        if figures is None:
            data["missing"].append((run["name"], why))
            grouped.setdefault((run["bench"], run["corner"], why), []).append(run["level"])
        else:
            data[key][run["corner"]][run["level"]] = figures
    for (bench, corner, why), levels in grouped.items():
        problems.append(f"{bench} at {corner}, {', '.join(f'{p:g}' for p in levels)} dBm: {why}")
    for c in corners:
        unsettled = {p: f["settle_db"] for p, f in sorted(data["p1db"][c].items()) if abs(f["settle_db"]) > SETTLE_DB}
        if unsettled:
            problems.append(f"p1db at {c}: the gain window is not settled at "
                            + ", ".join(f"{p:g} dBm ({v:+.3f} dB)" for p, v in unsettled.items()))
        try:
            data["p1db_fit"][c] = p1db_corner(data["p1db"][c])
        except RecordError as err:
            data["p1db_fit"][c] = str(err)
            problems.append(f"P1dB at {c}: {err}")
        try:
            data["sweep_fit"][c] = sweep_corner(data["sweep"][c], fit_max)
        except RecordError as err:
            data["sweep_fit"][c] = str(err)
            problems.append(f"IIP3 at {c}: {err}")
    (mm_run,) = [r for r in runs if r["samples"]]
    ok, bad, folder = sample_result(out, mm_run)
    stats = {}
    for fig in ("gain_db", "iip3_dbm"):
        try:
            stats[fig] = analysis.statistics([ok[k][fig] for k in sorted(ok)])
        except RecordError as err:
            stats[fig] = str(err)
            problems.append(f"mismatch record {fig}: {err}")
    entry = manifest["runs"].get(mm_run["name"])
    ended = entry is not None and not entry.get("stopped") and folder.name == mm_run["name"]
    # A sample without a post.log failed only if signoff ended the record itself; else it was
    # running when this was read, or stopped at the deadline: not run to its end.
    bad = {k: ("stopped or running" if v == results.NO_POST and not ended else v).replace(str(ROOT) + "/", "")
           for k, v in bad.items()}
    failed = {k: v for k, v in bad.items() if v not in ("not run", "stopped or running")}
    if bad:
        problems.append(f"mismatch record: {len(ok)} of {mm_run['samples']} samples finished "
                        f"({len(failed)} failed, {len(bad) - len(failed)} not run or not run to the end)")
    data["mm"] = {"run": mm_run, "ok": ok, "bad": bad, "folder": folder, "stats": stats}
    return data, problems


def samples_of(manifest):
    counts = [r["samples"] for r in manifest["runs"].values() if r.get("bench") == "mm_record" and r.get("samples")]
    return counts[-1] if counts else 100


def run_dates(manifest):
    starts = sorted(r["started_utc"] for r in manifest["runs"].values() if r.get("started_utc"))
    return (starts[0], starts[-1]) if starts else ("none", "none")


def run_end(manifest):
    """The end of the last run: its start plus its wall time, UTC."""
    ends = [datetime.datetime.strptime(r["started_utc"], "%Y-%m-%d %H:%M:%S UTC") + datetime.timedelta(seconds=r["seconds"])
            for r in manifest["runs"].values() if r.get("started_utc") and "seconds" in r]
    return max(ends).strftime("%Y-%m-%d %H:%M UTC") if ends else "none"


def write_doc(path, data, problems, manifest, args, plots, model, beside=None):
    corners = manifest["corners"]
    first, last = run_dates(manifest)
    commands = [i["command"] for i in manifest.get("invocations", [])]
    L = ["# Hoplin records: P1dB, two-tone sweep and 100 mismatch samples", "",
         "Generated by records/report.py from the runs of `make records` (records/run.py); do not edit by hand.",
         f"Command: `{args.command or 'python3 records/report.py'}`; runs started {first} to {last}, the last "
         f"ended {run_end(manifest)}.", ""]
    L += ["- Netlist: **extracted layout** (C-only, build/gds/hoplin.gds through signoff's extraction): every",
          "  figure below is the drawn mixer's transistors in ngspice through `signoff sim` on the configuration",
          f"  {CONFIG} (which includes the sign-off configuration); none is from the schematic or the model",
          "  except the model's lines where a model file is named.",
          "- Why: the specification's \"Its check\": records too long for CI are make targets whose results are",
          "  recorded, failures too; the design review's row R3 asks for P1dB at tt, ss_cold, ss_hot and ff_hot.",
          "  These runs are not part of the sign-off run and judge nothing against a limit.",
          f"- Runs: in {args.out}/ (one folder a run, named below); {len(manifest['runs'])} runs in the manifest.",
          "  Runner invocations:"]
    L += [f"  - `{c}`" for c in commands] or ["  - none"]
    L.append("")
    L += ["## Not done or failed", ""]
    L += [f"- {p}" for p in problems] or ["- Nothing: every planned run finished."]
    if model is None:
        L.append("- The model's curve is not drawn yet: no model file (--model corner,gain_db,iip3_dbm) was given.")
    L.append("")

    # P1dB
    L += ["## Input P1dB", "",
          "Single tone at 1.9 GHz (the conv bench's circuit: LO 1.8 GHz, 600 mV peak differential EMF), the RF",
          "level one run each (`--at emf_rf=...`), available power from the 100 ohm differential source.",
          "Gain: one DFT of the 100 MHz IF over 50 to 150 ns, over the source's peak EMF. P1dB: where the gain",
          "first falls 1 dB under the gain at -30 dBm, by straight-line interpolation between levels.", ""]
    if plots.get("p1db"):
        L += [f"![Gain against input power, four corners]({plots['p1db']})", "",
              "Gain against input power with the 1 dB point, extracted layout; runs "
              f"{args.out}/p1db.CORNER.LEVEL.", ""]
    L += ["| corner | gain at -30 dBm, dB | input P1dB, dBm | worst settle, dB |", "|---|---|---|---|"]
    for c in corners:
        r = data["p1db_fit"][c]
        settle = [abs(f["settle_db"]) for f in data["p1db"][c].values()]
        s = fmt(max(settle), 3) if settle else "none"
        if isinstance(r, dict):
            L.append(f"| {c} | {fmt(r['gain_ref_db'])} | {fmt(r['p1db_in_dbm'])} | {s} |")
        else:
            L.append(f"| {c} | not made | not made: {r} | {s} |")
    L += ["", "Worst settle: the largest |gain over 100 to 150 ns less gain over 50 to 100 ns| at any level "
          f"(over {SETTLE_DB} dB would mean the window is not settled).", ""]
    levels = P1DB_LEVELS
    L += ["Gain, dB, at each level (available dBm):", "",
          "| dBm | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for p in levels:
        cells = []
        for c in corners:
            f = data["p1db"][c].get(p)
            cells.append(fmt(f["gain_db"]) if f else why_of(data, f"p1db.{c}", p))
        L.append(f"| {p:g} | " + " | ".join(cells) + " |")
    L.append("")

    # two-tone sweep
    L += ["## Two-tone sweep", "",
          "The twotone bench's tones (1.895 and 1.905 GHz, LO 1.8 GHz), one level a run (`--at emf_tone=...`),",
          "-40 to -20 dBm available a tone. One DFT a tone over 100 to 300 ns: fundamentals at 95 and 105 MHz,",
          "third-order products at 85 (lower side) and 115 MHz (upper side), in dB of peak differential IF volts.",
          f"Extrapolated IIP3: lines held to slopes 1 and 3, fitted (least squares) over the levels up to {args.fit_max:g} dBm",
          "a tone, each side paired with its own fundamental; the worse side is listed. IM3 slope: the free",
          "least-squares slope over the same levels (and over all levels).", ""]
    if plots.get("twotone"):
        L += [f"![Fundamental and IM3 against input power, four corners]({plots['twotone']})", "",
              "Fundamental and IM3 (worse side) against input power with the intercept, extracted layout"
              + (", and the model's lines (dashed, from the model file)" if model else "")
              + f"; runs {args.out}/twotone_sweep.CORNER.LEVEL.", ""]
    L += ["| corner | IIP3 lower, dBm | IIP3 upper, dBm | IIP3 (worse), dBm | IM3 slope lower / upper | IM3 slope, all levels |",
          "|---|---|---|---|---|---|"]
    for c in corners:
        r = data["sweep_fit"][c]
        if isinstance(r, dict):
            worse = min(SIDES, key=lambda s: r[s]["iip3_dbm"])
            allsl = " / ".join(fmt(r[s]["slope_im3_all"]) for s in SIDES)
            L.append(f"| {c} | {fmt(r['lower']['iip3_dbm'])} | {fmt(r['upper']['iip3_dbm'])} | "
                     f"{fmt(r[worse]['iip3_dbm'])} ({worse}) | {fmt(r['lower']['slope_im3'])} / "
                     f"{fmt(r['upper']['slope_im3'])} | {allsl} |")
        else:
            L.append(f"| {c} | not made: {r} | | | | |")
    L.append("")
    for c in corners:
        L += [f"At {c}:", "",
              "| dBm a tone | fund lower, dBV | IM3 lower, dBV | fund upper, dBV | IM3 upper, dBV | gain, dB | IIP3 from this level, dBm |",
              "|---|---|---|---|---|---|---|"]
        for p in SWEEP_LEVELS:
            f = data["sweep"][c].get(p)
            if f:
                L.append(f"| {p:g} | {fmt(f['fund_lower_dbv'])} | {fmt(f['im3_lower_dbv'])} | "
                         f"{fmt(f['fund_upper_dbv'])} | {fmt(f['im3_upper_dbv'])} | {fmt(f['gain_db'])} | {fmt(f['iip3_dbm'])} |")
            else:
                L.append(f"| {p:g} | {why_of(data, f'twotone_sweep.{c}', p)} | | | | | |")
        L.append("")

    # model
    L += ["## The model beside the transistors", ""]
    if model is None:
        L += ["The model's curve is not drawn yet: no model file was given (records/report.py --model FILE,",
              "a CSV corner,gain_db,iip3_dbm).", ""]
    else:
        L += [f"Model file: {args.model}. Its lines are drawn dashed in the two-tone plot.", "",
              "| corner | model gain, dB | transistors' gain at -30 dBm, dB | model IIP3, dBm | transistors' IIP3 (worse), dBm |",
              "|---|---|---|---|---|"]
        for c in corners:
            g, i = model.get(c, (None, None))
            r, s = data["p1db_fit"][c], data["sweep_fit"][c]
            tg = fmt(r["gain_ref_db"]) if isinstance(r, dict) else "not made"
            ti = fmt(min(s[x]["iip3_dbm"] for x in SIDES)) if isinstance(s, dict) else "not made"
            L.append(f"| {c} | {fmt(g) if g is not None else 'none'} | {tg} | {fmt(i) if i is not None else 'none'} | {ti} |")
        L.append("")

    # mismatch
    mm = data["mm"]
    run = mm["run"]
    failed = {k: v for k, v in mm["bad"].items() if v not in ("not run", "stopped or running")}
    stopped = sorted(k for k, v in mm["bad"].items() if v == "stopped or running")
    notrun = sorted(k for k, v in mm["bad"].items() if v == "not run")
    L += ["## Mismatch record", "",
          f"{run['samples']} fixed-seed mismatch samples at {run['corner']} (signoff's `--samples {run['samples']}`: sample k has",
          "seed k), one two-tone transient a sample at -30 dBm a tone (300 ns, window 100 to 300 ns). Gain: the",
          "lower tone's fundamental (95 MHz IF) over its source EMF. IIP3: from this one level, assuming the 3:1",
          "slope (Pin + (fund - IM3) / 2), the worse side; the two-level slope check is the CI twotone bench's.",
          f"Folder: {mm['folder'].relative_to(ROOT) if mm['folder'].is_absolute() else mm['folder']}.", "",
          f"Samples run and finished: {len(mm['ok'])}; failed: {len(failed)}; started and not finished (running when "
          f"read, or stopped at the deadline): {len(stopped)}; not run: {len(notrun)}.", ""]
    L += ["| figure | mean | sigma | min | max | mean - 3 sigma | samples |", "|---|---|---|---|---|---|---|"]
    for fig, label in (("gain_db", "gain, dB"), ("iip3_dbm", "IIP3, dBm")):
        s = mm["stats"][fig]
        if isinstance(s, dict):
            L.append(f"| {label} | {fmt(s['mean'], 3)} | {fmt(s['sigma'], 3)} | {fmt(s['min'], 3)} | "
                     f"{fmt(s['max'], 3)} | {fmt(s['mean_minus_3sigma'], 3)} | {s['n']} |")
        else:
            L.append(f"| {label} | not made: {s} | | | | | |")
    L.append("")
    if failed:
        L += ["Failed samples:", ""] + [f"- sample {k}: {v}" for k, v in sorted(failed.items())] + [""]
    if stopped:
        L += [f"Samples started and not finished: {ranges(stopped)}.", ""]
    if notrun:
        L += [f"Samples not run: {ranges(notrun)}. `make mm-record` runs the record again (all "
              f"{run['samples']}: signoff cannot run one sample alone).", ""]
    if beside is not None:
        note, figures = beside
        L += ["## Beside the earlier record", "",
              f"File: {args.beside}. {note}", "",
              "| figure | corner | this record | earlier record | this less earlier |", "|---|---|---|---|---|"]
        for (figure, corner), then in figures.items():
            label, get, digits = BESIDE[figure]
            now = get(data, corner)
            if now is None:
                L.append(f"| {label} | {corner} | not made | {fmt(then, digits)} | |")
            else:
                L.append(f"| {label} | {corner} | {fmt(now, digits)} | {fmt(then, digits)} | {fmt(now - then, digits)} |")
        L.append("")
    Path(path).write_text("\n".join(L).rstrip() + "\n")


def ranges(ks):
    out, start = [], None
    for i, k in enumerate(ks):
        if start is None:
            start = k
        if i + 1 == len(ks) or ks[i + 1] != k + 1:
            out.append(f"{start}" if start == k else f"{start} to {k}")
            start = None
    return ", ".join(out)


def why_of(data, prefix, p):
    from records.run import level_tag
    name = f"{prefix}.{level_tag(p)}"
    for n, why in data["missing"]:
        if n == name:
            return why.split(":")[0]
    return "none"


# ---------------------------------------------------------------- plots


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return plt


def plot_p1db(data, corners, path, note):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.6, 3.4))
    for c in corners:
        lv = data["p1db"][c]
        if not lv:
            continue
        ps = sorted(lv)
        r = data["p1db_fit"][c]
        label = f"{c}: P1dB {r['p1db_in_dbm']:.1f} dBm" if isinstance(r, dict) else f"{c}: P1dB not made"
        line, = ax.plot([lv[p]["p_in_dbm"] for p in ps], [lv[p]["gain_db"] for p in ps], "o-", ms=3, label=label)
        if isinstance(r, dict):
            ax.plot([r["p1db_in_dbm"]], [r["gain_at_db"]], "x", ms=9, mew=2, color=line.get_color())
    ax.set_xlabel("RF input, dBm available")
    ax.set_ylabel("conversion gain, dB")
    ax.set_title("Hoplin gain compression, extracted layout (x: input P1dB)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="lower left")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    _save(fig, path, note)


def plot_twotone(data, corners, path, note, model):
    plt = _plt()
    import numpy as np
    fig, axes = plt.subplots(2, 2, figsize=(7.0, 5.4), sharex=True, sharey=True)
    for ax, c in zip(axes.flat, corners):
        lv = data["sweep"][c]
        r = data["sweep_fit"][c]
        ax.set_title(c)
        ax.grid(True, lw=0.3)
        if not lv:
            ax.text(0.5, 0.5, "no runs", transform=ax.transAxes, ha="center")
            continue
        side = min(SIDES, key=lambda s: r[s]["iip3_dbm"]) if isinstance(r, dict) else "lower"
        ps = sorted(lv)
        x = [lv[p]["p_tone_dbm"] for p in ps]
        ax.plot(x, [lv[p][f"fund_{side}_dbv"] for p in ps], "o", ms=3, color="C0", label="fundamental")
        ax.plot(x, [lv[p][f"im3_{side}_dbv"] for p in ps], "s", ms=3, color="C3", label=f"IM3 ({side})")
        if isinstance(r, dict):
            f = r[side]
            xi = f["iip3_dbm"]
            xx = np.array([min(x) - 2, xi + 2])
            ax.plot(xx, xx + f["offset_fund"], "-", lw=0.8, color="C0")
            ax.plot(xx, 3 * xx + f["offset_im3"], "-", lw=0.8, color="C3")
            ax.plot([xi], [xi + f["offset_fund"]], "kx", ms=8, mew=2)
            ax.annotate(f"IIP3 {xi:+.2f} dBm", (xi, xi + f["offset_fund"]), textcoords="offset points",
                        xytext=(-66, -14), fontsize=7)
        if model and c in model:
            g, i = model[c]
            xx = np.array([min(x) - 2, i + 2])
            fm, im = analysis.model_lines(xx, g, i)
            ax.plot(xx, fm, "--", lw=0.8, color="0.3", label="model, slope 1")
            ax.plot(xx, im, ":", lw=1.0, color="0.3", label="model, slope 3")
        ax.legend(loc="lower right")
    for ax in axes[1]:
        ax.set_xlabel("input, dBm available a tone")
    for ax in axes[:, 0]:
        ax.set_ylabel("IF, dB of peak differential V")
    fig.suptitle("Hoplin two-tone sweep, extracted layout" + (" (dashed: model)" if model else ""), fontsize=9)
    fig.tight_layout(rect=(0, 0.03, 1, 0.97))
    _save(fig, path, note)


def _save(fig, path, note, dpi=100):
    """Save with the note at the foot, as a palette PNG (hoplin/plots.py)."""
    plots.save_png(fig, path, note, dpi)


# ---------------------------------------------------------------- main


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/records", help="the runs' folder, relative to the project")
    ap.add_argument("--doc", default="docs/records.md")
    ap.add_argument("--plots", default="docs", help="folder for the PNGs")
    ap.add_argument("--no-plots", action="store_true")
    ap.add_argument("--model", default=None, help="CSV corner,gain_db,iip3_dbm: the model's lines beside the transistors'")
    ap.add_argument("--beside", default=None, help="CSV figure,corner,value of an earlier record, set beside this one")
    ap.add_argument("--fit-max", type=float, default=-30.0, help="highest level a tone (dBm) in the intercept fit")
    ap.add_argument("--command", default=None, help="the command to name in the doc (the Makefile gives its own)")
    a = ap.parse_args(argv)
    out = ROOT / a.out
    try:
        manifest = load_manifest(out)
        model = read_model(a.model) if a.model else None
        beside = read_beside(ROOT / a.beside) if a.beside else None
        data, problems = build(out, manifest, a.fit_max, model)
    except (ReportError, RecordError) as err:
        print(f"records report: {err}", file=sys.stderr)
        return 2
    plots = {}
    if not a.no_plots:
        first, last = run_dates(manifest)
        plot_dir = ROOT / a.plots
        note = "records/report.py; extracted layout (C-only), signoff sim; runs {} of {}"
        days = first[:10] if first[:10] == last[:10] else f"{first[:10]} to {last[:10]}"
        p = plot_dir / "records_p1db.png"
        plot_p1db(data, manifest["corners"], p, note.format(f"{a.out}/p1db.*", days))
        plots["p1db"] = p.name
        p = plot_dir / "records_twotone.png"
        plot_twotone(data, manifest["corners"], p, note.format(f"{a.out}/twotone_sweep.*", days)
                     + ("; dashed: model file" if model else ""), model)
        plots["twotone"] = p.name
    doc = ROOT / a.doc
    write_doc(doc, data, problems, manifest, a, plots, model, beside)
    print(f"records report: wrote {a.doc}" + (f" and {len(plots)} plots" if plots else "")
          + f"; {len(problems)} problem(s)")
    for p in problems:
        print(f"  {p}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
