#!/usr/bin/env python3
"""CPU time of every bench against its budget"""

import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor


def read_budget(path):
    with open(path) as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def timed_run(config, bench, corner):
    folder = f"build/cputime/{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", folder]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, _, usage = os.wait4(process.pid, 0)
    seconds = usage.ru_utime + usage.ru_stime
    os.makedirs(folder, exist_ok=True)
    with open(f"{folder}/console.log", "w") as log:
        log.write(output)

    # Judge the run by its figure line; the exit code also reflects missed rows
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} {corner}:")]
    failed = not lines or "gave no value" in output
    print(f"cputime: {bench} at {corner}: {seconds:.0f} s{' (failed)' if failed else ''}", flush=True)
    return f"{seconds:.0f}" + (" failed" if failed else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--budget", default="doc/cpubudget.csv")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--output", default="doc/cputime.csv")
    arguments = parser.parse_args()

    # Run every budgeted bench at each corner, a few at a time
    budget = read_budget(arguments.budget)
    corners = arguments.corners.split(",")
    jobs = [(row["config"], row["bench"], corner) for row in budget for corner in corners]
    print(f"cputime: {len(budget)} benches at {', '.join(corners)}, {arguments.jobs} at a time", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        measured = list(pool.map(lambda job: timed_run(*job), jobs))

    # Keep the hand-added record of the clean-clone CI run
    ci_lines = []
    if os.path.exists(arguments.output):
        with open(arguments.output) as handle:
            ci_lines = [line for line in handle if line.startswith("# clean-clone run")]

    # Write the table with each bench's share of one CI run
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    total = sum(int(row["runs"]) * float(row["budget_s"]) for row in budget) / 60.0
    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# written by tools/cputime.py from {arguments.budget} at commit {commit or 'unknown'};"
                     " CPU seconds of one signoff sim run without mismatch\n")
        handle.write(f"# budgets add up to {total:.0f} CPU minutes of simulation in one CI run\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "runs", "budget_s"] + [f"cpu_s_{corner}" for corner in corners])
        for index, row in enumerate(budget):
            writer.writerow([row["bench"], row["runs"], row["budget_s"]]
                            + measured[index * len(corners):(index + 1) * len(corners)])
        handle.writelines(ci_lines)
    print(f"cputime: wrote {arguments.output}")
    return 1 if any("failed" in value for value in measured) else 0


if __name__ == "__main__":
    sys.exit(main())
