# Table of figures from signoff sim run folders, for the records in doc/

import argparse
import csv
import os
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
RUN = re.compile(r"^(?P<corner>[a-z]+_[a-z]+|tt)(?:_sample_(?P<sample>\d+))?$")


def figures(folder):
    """Every 'name = number' line of a run's deck log and post log, the post log last."""
    found = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, encoding="utf-8", errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = match.group(2)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one CSV row per run of the given signoff sim folders")
    parser.add_argument("--setup", action="append", nargs=2, metavar=("LABEL", "SPEC"), required=True,
                        help="a label and a signoff sim spec folder (repeatable)")
    parser.add_argument("--bench", action="append", required=True, help="bench name (repeatable)")
    parser.add_argument("--figure", action="append", required=True, help="figure name (repeatable)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--note", default="", help="first comment line")
    parser.add_argument("--match", help="keep only the cases that this setup's label has")
    arguments = parser.parse_args(argv)

    rows = []
    for label, spec in arguments.setup:
        for bench in arguments.bench:
            folder = os.path.join(spec, bench)
            if not os.path.isdir(folder):
                continue
            for run in sorted(os.listdir(folder)):
                match = RUN.match(run)
                if not match:
                    continue
                found = figures(os.path.join(folder, run))
                if not found:
                    print(f"runtable: no figures in {os.path.join(folder, run)}", file=sys.stderr)
                    return 1
                rows.append([bench, match.group("corner"), match.group("sample") or "nominal", label]
                            + [found.get(name, "") for name in arguments.figure])
    if arguments.match:
        cases = {tuple(row[:3]) for row in rows if row[3] == arguments.match}
        rows = [row for row in rows if tuple(row[:3]) in cases]
    if not rows:
        print("runtable: no runs found", file=sys.stderr)
        return 1

    with open(arguments.out, "w", newline="", encoding="ascii") as handle:
        handle.write(f"# written by tools/runtable.py; {arguments.note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["bench", "corner", "sample", "setup"] + arguments.figure)
        writer.writerows(sorted(rows, key=lambda row: (row[0], row[1], row[2], row[3])))
    print(f"runtable: {len(rows)} runs to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
