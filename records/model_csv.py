"""The model's gain and IIP3 at each corner, from a sign-off run's model bench, as the CSV that
records/report.py --model draws beside the transistors' curves.

    python3 records/model_csv.py RUN_DIR OUT.csv

RUN_DIR is a sign-off run of signoff/hoplin.toml (build/signoff/hoplin); each corner's
spec/model/CORNER/command.log holds the figures that benches/model_cmd.py printed. A corner whose
log is missing, or prints gain_db or iip3_dbm other than once, fails.
"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def figure(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise SystemExit(f"model_csv: {name} printed {len(found)} times, not once")
    return float(found[0])


def main(argv):
    if len(argv) != 3:
        raise SystemExit(f"usage: {argv[0]} RUN_DIR OUT.csv")
    run, out = Path(argv[1]), Path(argv[2])
    lines = ["corner,gain_db,iip3_dbm"]
    for c in CORNERS:
        log_path = run / "spec" / "model" / c / "command.log"
        if not log_path.is_file():
            raise SystemExit(f"model_csv: {log_path} is missing")
        log = log_path.read_text()
        lines.append(f"{c},{figure(log, 'gain_db'):.4f},{figure(log, 'iip3_dbm'):.4f}")
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
