# Model figures beside the transistors' at every corner

import argparse
import csv
import math
import os
import re
import sys

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
PAIRS = ["pout_dbm", "pdc_mw", "eff_pct"]


class Failure(Exception):
    pass


def progress(text):
    print(f"agreement: {text}", flush=True)


def read_log(path):
    """Figures that the model bench printed at one corner."""
    if not os.path.isfile(path):
        raise Failure(f"no bench output {path}")
    figures = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise Failure(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise Failure(f"{path}: {match.group(1)} is {match.group(2)}")
            figures[match.group(1)] = value
    wanted = ["error_db"] + [f"{side}_{name}" for name in PAIRS for side in ("model", "transistor")]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise Failure(f"{path} lacks {', '.join(missing)}")
    return figures


def rows_of(corner, figures):
    rows = []
    for name in PAIRS:
        model, transistor = figures[f"model_{name}"], figures[f"transistor_{name}"]
        rows.append({"corner": corner, "item": name, "model": model, "transistor": transistor,
                     "difference": model - transistor})
    rows.append({"corner": corner, "item": "error_db", "model": figures["error_db"], "transistor": None,
                 "difference": None})
    skipped = {"error_db"} | {f"{side}_{name}" for name in PAIRS for side in ("model", "transistor")}
    for name, value in figures.items():
        if name not in skipped:
            rows.append({"corner": corner, "item": f"parameter {name}", "model": value, "transistor": None,
                         "difference": None})
    return rows


def write_csv(rows, path, label, view):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by model/agreement.py from {label}; the model bench's own output at each corner:"
                     " model figures (txpa_model_run with the parameters that the bench's characterisation"
                     " wrote at that corner) beside the transistor peak run that the bench makes, all cells at Fc;"
                     f" error_db is the row model_peak's figure; transistor view: {view}\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "item", "model", "transistor", "difference"])
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if value is None else (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures beside the transistors' at every corner")
    parser.add_argument("--corner", action="append", required=True, metavar="CORNER=FOLDER",
                        help="signoff sim output folder of bench model at one corner; repeat for each corner")
    parser.add_argument("--view", required=True, help="the netlist line that signoff sim printed")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--run", required=True, help="the run that made the folder, for the record")
    arguments = parser.parse_args(argv)

    try:
        rows = []
        for entry in arguments.corner:
            corner, separator, folder = entry.partition("=")
            if not separator or not corner or not folder:
                raise Failure(f"--corner {entry} is not CORNER=FOLDER")
            figures = read_log(os.path.join(folder, "spec", "model", corner, "command.log"))
            progress(f"{corner}: model {figures['model_pout_dbm']:.3f} dBm, transistors"
                     f" {figures['transistor_pout_dbm']:.3f} dBm, error {figures['error_db']:.3f} dB")
            rows += rows_of(corner, figures)
    except Failure as failure:
        print(f"agreement: {failure}", file=sys.stderr)
        return 1

    write_csv(rows, arguments.csv, arguments.run, arguments.view)
    progress(f"wrote {arguments.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
