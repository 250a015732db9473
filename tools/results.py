#!/usr/bin/env python3
"""README results from a signoff run"""

import argparse
import csv
import glob
import json
import re
import sys
import tomllib
from collections import defaultdict

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
SHEET_BEGIN = "<!-- rows: begin -->"
SHEET_END = "<!-- rows: end -->"

# Views of the benches that simulate no transistor netlist, or not only one
VIEWS = {
    "model": "model against extracted txpa_array, rest schematic",
    "sfdr": "model",
    "seq_bench": "RTL, model as plant",
    "seq_reset": "gate netlist",
    "seq_flow": "routed layout",
}


def drawn_cells(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return [cell["name"] for cell in data.get("cell", []) if cell.get("layout") or cell.get("extracted")]


def holds(run, bench, cell):
    """Whether a run of the bench simulated the cell."""
    for path in glob.glob(f"{run}/spec/{bench}/*/cells.spice")[:1]:
        with open(path) as handle:
            return any(line.lower().startswith(f".subckt {cell} ") for line in handle)
    return False


def load_rows(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = list(data.get("spec", []))
    if "include" in data:
        with open(data["include"], "rb") as handle:
            rows = list(tomllib.load(handle).get("spec", [])) + rows
    return rows


def worst(values, row):
    if "min" in row and "max" not in row:
        return min(values, key=lambda item: item[1])
    if "max" in row and "min" not in row:
        return max(values, key=lambda item: item[1])
    middle = (row["min"] + row["max"]) / 2.0
    return max(values, key=lambda item: abs(item[1] - middle))


def margin(value, row):
    """Distance to the nearer limit, positive when the row is met."""
    gaps = []
    if "min" in row:
        gaps.append(value - row["min"])
    if "max" in row:
        gaps.append(row["max"] - value)
    return min(gaps)


def replace_block(path, begin, end, block):
    text = open(path).read()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        sys.exit(f"results: {path} has no {begin} block")
    open(path, "w").write(pattern.sub(lambda _: "\n".join(block), text))
    print(f"results: wrote {path}")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def cpu_table(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError:
        return ["CPU times: no record in " + path + "."]
    records = list(csv.DictReader(lines))
    corners = [name[len("cpu_s_"):] for name in records[0] if name.startswith("cpu_s_")] if records else []
    table = [f"CPU seconds of one run of each bench against its budget, from {path}, which says",
             "which rows tools/cputime.py wrote and which were measured by hand. The runs column counts",
             "the bench's runs in one CI run.", "",
             "| bench | runs | budget s a run | " + " | ".join(f"CPU s at {corner}" for corner in corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for record in records:
        table.append(f"| {record['bench']} | {record['runs']} | {record['budget_s']} | "
                     + " | ".join(record[f"cpu_s_{corner}"] for corner in corners) + " |")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", action="append", help="configuration; repeat for each")
    parser.add_argument("--run", action="append", help="its signoff run folder, in the same order")
    parser.add_argument("--cputime", default="doc/cputime.csv")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--label", required=True, help="which run made the figures")
    arguments = parser.parse_args()

    configs = arguments.config or ["signoff/txpa.toml", "signoff/txpa_array.toml"]
    runs = arguments.run or ["build/signoff/txpa", "build/signoff/txpa_array"]
    if len(configs) != len(runs):
        sys.exit("results: give one --run for each --config")

    # Gather rows, statuses and values of every configuration
    rows, status, verdicts = [], {}, []
    values = defaultdict(list)
    views = defaultdict(set)
    with open(arguments.pending) as handle:
        pending = {line.split()[0] for line in handle if line.strip() and ":spec:" in line.split()[0]}
    for config, run in zip(configs, runs):
        name = config.rsplit("/", 1)[-1].removesuffix(".toml")
        rows += load_rows(config)
        report = json.load(open(f"{run}/report.json"))
        verdicts.append(f"{name}: SIGNOFF {report['verdict']}")
        for item in report["checks"]["spec"]["items"]:
            status[item["name"]] = item["status"]
            if item["status"] == "fail" and f"{name}:spec:{item['name']}" in pending:
                status[item["name"]] = "open, in signoff/pending"
        # Name the view: signoff calls a run with any cell left on the schematic a schematic run
        drawn = drawn_cells(config)
        with open(f"{run}/spec/values.csv") as handle:
            for record in csv.DictReader(handle):
                values[record["row"]].append((record["where"], float(record["value"])))
                view = record["netlist"]
                bench = next((row["figure"].split(".")[0] for row in rows if row["name"] == record["row"]), "")
                if bench in VIEWS:
                    view = VIEWS[bench]
                elif view == "schematic" and any(holds(run, bench, cell) for cell in drawn):
                    view = f"extracted {', '.join(drawn)}, rest schematic"
                elif view == "layout":
                    view = "extracted"
                views[record["row"]].add(view)
    print(f"results: {len(rows)} rows, {sum(map(len, values.values()))} values, {'; '.join(verdicts)}")

    # Tabulate each row's worst value
    table = ["| row | figure | limit | worst | where | view | runs | status |",
             "|---|---|---|---|---|---|---|---|"]
    sheet = ["| row | limit | worst | corner | margin | view | status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        kind = " (stretch)" if row.get("stretch") else ""
        unit = row.get("unit", "")
        if values[name]:
            where, value = worst(values[name], row)
            shown = f"{value:.4g} {unit}".strip()
            spare = f"{margin(value, row):+.3g} {unit}".strip()
            view = ", ".join(sorted(views[name]))
            count = len(values[name])
        else:
            where, shown, spare, view, count = "", "not measured", "", "", 0
        table.append(f"| {name}{kind} | {row['figure']} | {limit_text(row)} | {shown} | {where} | {view} | {count} |"
                     f" {status.get(name, 'printed')} |")
        sheet.append(f"| {name}{kind} | {limit_text(row)} {unit} | {shown} | {where} | {spare} | {view} |"
                     f" {status.get(name, 'printed')} |")

    block = [BEGIN,
             f"Written by tools/results.py from {arguments.label}; verdicts of that run: {'; '.join(verdicts)}.",
             "'view' is the netlist that signoff simulated for the row. The whole-circuit benches simulate the",
             "extracted bank array in all three bank positions with every other block on the schematic, the",
             "block benches are on the schematic, and array_pout is the extracted array alone. model_peak",
             "compares the model with the extracted whole circuit, model_sfdr the model with closed forms, and",
             "the seq rows come from the sequencer's RTL, its gate netlist and its routed layout.",
             "'where' is the corner, with the mismatch sample where samples were drawn.", "", *table, "",
             *cpu_table(arguments.cputime), END]

    replace_block(arguments.readme, BEGIN, END, block)

    # Write the datasheet's row table
    replace_block(arguments.datasheet, SHEET_BEGIN, SHEET_END,
                  [SHEET_BEGIN, f"Written by tools/results.py from {arguments.label}.", "", *sheet, SHEET_END])


if __name__ == "__main__":
    main()
