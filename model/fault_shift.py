# Model parameters and figures with and without a planted fault

import argparse
import csv
import math
import re
import sys

import agreement
import sfdr

CODES = ["FFFF", "FFTT", "TTTT"]
FIGURES = ["pout_dbm", "pdc_mw", "eff_pct", "spur_dbc", "bank_fc3_dbc", "bank_fc23_dbc", "runts"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def progress(text):
    print(f"fault_shift: {text}", flush=True)


def read_params(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise sfdr.Failure(f"cannot read {path}: {error}")
    params = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise sfdr.Failure(f"{path} line {number} is not \"name = value\": {line}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise sfdr.Failure(f"{path} line {number} has no number: {line}")
        if not math.isfinite(value):
            raise sfdr.Failure(f"{path} line {number} holds {match.group(2)}")
        params[match.group(1)] = value
    if not params:
        raise sfdr.Failure(f"{path} holds no parameter")
    return params


def compare(model, clean_path, faulted_path, logs=None):
    clean = read_params(clean_path)
    faulted = read_params(faulted_path)
    if set(clean) != set(faulted):
        raise sfdr.Failure(f"the two parameter files name different parameters:"
                           f" {', '.join(sorted(set(clean) ^ set(faulted)))}")
    rows = [{"item": f"parameter {name}", "clean": clean[name], "faulted": faulted[name]} for name in clean]

    # Take the model bench's own comparison with the transistor peak run
    if logs:
        try:
            before, after = (agreement.read_log(path) for path in logs)
        except agreement.Failure as failure:
            raise sfdr.Failure(str(failure))
        names = ["error_db"] + [f"{side}_{name}" for name in agreement.PAIRS for side in ("model", "transistor")]
        rows += [{"item": f"bench {name}", "clean": before[name], "faulted": after[name]} for name in names]
    for code in CODES:
        progress(f"code {code}")
        before = sfdr.run_model(model, code, {}, FIGURES, clean_path)
        after = sfdr.run_model(model, code, {}, FIGURES, faulted_path)
        rows += [{"item": f"{code} {name}", "clean": before[name], "faulted": after[name]} for name in FIGURES]
    for row in rows:
        row["change"] = row["faulted"] - row["clean"]
    return rows


def write_csv(rows, path, label):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by model/fault_shift.py from {label}; parameters that the model bench's"
                     " characterisation wrote at tt (SI units), model figures (txpa_model_run) at three codes and the"
                     " bench's own model and transistor peak figures, on the clean tree and on a copy with the fault"
                     " applied\n")
        writer = csv.DictWriter(handle, fieldnames=["item", "clean", "faulted", "change"])
        writer.writeheader()
        for row in rows:
            writer.writerow({"item": row["item"], **{name: f"{row[name]:.6g}" for name in ("clean", "faulted", "change")}})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model parameters and figures with and without a planted fault")
    parser.add_argument("--model", default=sfdr.MODEL, help="command that runs txpa_model_run")
    parser.add_argument("--clean", required=True, help="parameter file of the clean tree")
    parser.add_argument("--faulted", required=True, help="parameter file of the faulted copy")
    parser.add_argument("--logs", nargs=2, metavar=("CLEAN", "FAULTED"),
                        help="the model bench's output on the clean tree and on the faulted copy")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--run", required=True, help="the runs that made the two files, for the record")
    arguments = parser.parse_args(argv)

    try:
        rows = compare(arguments.model, arguments.clean, arguments.faulted, arguments.logs)
    except sfdr.Failure as failure:
        print(f"fault_shift: {failure}", file=sys.stderr)
        return 1

    moved = [row["item"] for row in rows if row["change"] != 0.0]
    progress(f"{len(moved)} of {len(rows)} items moved: {', '.join(moved) or 'none'}")
    write_csv(rows, arguments.csv, arguments.run)
    progress(f"wrote {arguments.csv}")
    return 0 if moved else 1


if __name__ == "__main__":
    sys.exit(main())
