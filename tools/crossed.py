#!/usr/bin/env python3
"""Block benches at the crossed corners"""

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

FIGURES = re.compile(r"^(\S+) (\S+): (.*)$")
ROW = re.compile(r"^row (\S+), (.*) at (\S+)$")


def run(config, bench, corner):
    folder = f"build/crossed/{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    result = subprocess.run(command, capture_output=True, text=True)
    figures, rows = "", []
    for line in result.stdout.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            figures = match.group(3)
        match = ROW.match(line)
        if match:
            rows.append(f"{match.group(1)}: {match.group(2)}")

    # Record a run that printed nothing as failed, with its last words
    if not figures:
        tail = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        figures = f"run failed: {tail[0]}"
    print(f"crossed: {bench} at {corner}: {'; '.join(rows) or figures}", flush=True)
    return bench, corner, figures, "; ".join(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="bench/crossed.toml")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default="doc/crossed_corners.csv")
    parser.add_argument("--benches", help="rerun only these, with commas between them, keeping the other rows")
    arguments = parser.parse_args()

    with open(arguments.config, "rb") as handle:
        config = tomllib.load(handle)
    benches = [bench["name"] for bench in config["bench"]]
    corners = [corner["name"] for corner in config["corner"]]
    print(f"crossed: {len(benches)} benches at {len(corners)} corners, {arguments.jobs} at a time", flush=True)

    # Keep the recorded rows of the benches not rerun
    kept = []
    if arguments.benches:
        chosen = arguments.benches.split(",")
        unknown = [bench for bench in chosen if bench not in benches]
        if unknown:
            sys.exit(f"crossed: no bench {', '.join(unknown)} in {arguments.config}")
        with open(arguments.output) as handle:
            kept = [tuple(row.values()) for row in csv.DictReader(line for line in handle if not line.startswith("#"))
                    if row["bench"] not in chosen]
        benches = chosen

    # Run every bench once at every corner
    jobs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = kept + list(pool.map(lambda job: run(arguments.config, *job), jobs))

    # Write the record
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# written by tools/crossed.py from {arguments.config} at commit {commit or 'unknown'};"
                     " schematic, one run per bench and corner, no mismatch\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figures", "rows"])
        writer.writerows(results)
    print(f"crossed: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
