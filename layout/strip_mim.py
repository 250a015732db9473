#!/usr/bin/env python3
"""The bank's extraction without the coupling inside each MIM"""

import argparse
import re
import sys


def fail(text):
    sys.exit(f"strip_mim: {text}")


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpn]?)", text.lower())
    if not match:
        fail(f"not a capacitance: {text}")
    return float(match.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match.group(2)]


def lone_coupling(path):
    """Capacitance between the two plates of the lone MIM half."""
    found = []
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("C") and "VSUBS" not in words[1:3]:
            found.append(farads(words[3]))
    if len(found) != 1:
        fail(f"{path} holds {len(found)} plate-to-plate capacitances, not one")
    return found[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--array", required=True, help="merged extraction of txpa_array")
    parser.add_argument("--lone", required=True, help="extraction of one MIM half")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    coupling = lone_coupling(args.lone)
    lines = open(args.array).read().splitlines()

    # Count the MIM halves on each plate pair
    halves = {}
    for line in lines:
        words = line.split()
        if words and words[0].upper().startswith("XC") and "cap_mim" in line:
            pair = tuple(sorted(words[1:3]))
            halves[pair] = halves.get(pair, 0) + 1
    if not halves:
        fail(f"{args.array} has no MIM")

    # Take the lone coupling off each pair's wiring capacitance
    out = []
    done = set()
    for line in lines:
        words = line.split()
        if words and words[0] == ".subckt" and words[1] == "txpa_array":
            line = line.replace(".subckt txpa_array", ".subckt txpa_array_nomim", 1)
        elif words and words[0] == ".ends":
            line = ".ends txpa_array_nomim"
        elif words and words[0].upper().startswith("C") and len(words) >= 4:
            pair = tuple(sorted(words[1:3]))
            if pair in halves:
                left = farads(words[3]) - halves[pair] * coupling
                if left < 0:
                    fail(f"{words[1]} to {words[2]} holds {words[3]}, less than {halves[pair]} MIM halves' coupling")
                line = f"{words[0]} {words[1]} {words[2]} {left * 1e15:.6g}f"
                done.add(pair)
        out.append(line)
    missing = sorted(set(halves) - done)
    if missing:
        fail(f"no wiring capacitance between the plates {missing}")
    with open(args.out, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"strip_mim: {coupling * 1e15:.2f} fF a MIM half off {len(done)} plate pairs, wrote {args.out}")


if __name__ == "__main__":
    main()
