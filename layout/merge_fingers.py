#!/usr/bin/env python3
"""Finger merge of a flat Magic extraction"""

import argparse
import sys
from collections import OrderedDict


def number(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def logical_lines(path):
    """Lines of a SPICE file with their + continuations joined."""
    pending = None
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and pending is not None:
            pending += " " + line[1:]
            continue
        if pending is not None:
            yield pending
        pending = line
    if pending is not None:
        yield pending


def femto(text):
    """A capacitance to four significant digits, in fF as Magic writes it"""
    value = float(f"{number(text) * 1e15:.4g}")
    if value == 0:
        return "0"
    return f"{value:.5f}".rstrip("0").rstrip(".") + "f"


def subckt_ports(path, name):
    for line in logical_lines(path):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    sys.exit(f"merge_fingers: no subcircuit {name} in {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--magic", required=True, help="flat ext2spice netlist, unmerged")
    parser.add_argument("--schematic", required=True, help="netlist that sets the port order")
    parser.add_argument("--cell", default="txpa_array")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    ports = subckt_ports(args.schematic, args.cell)
    drawn = subckt_ports(args.magic, args.cell)
    if sorted(ports) != sorted(drawn):
        sys.exit(f"merge_fingers: ports differ, schematic {ports}, layout {drawn}")

    # Group the fingers of one device
    # Magic gives each finger its own share of junction area, but puts a whole
    # net's area on one finger where stripes are shared, and its own merge then
    # multiplies that sum by the count. Summing the shares per group and
    # dividing by the count keeps every net's total.
    groups = OrderedDict()
    others = []
    inside = False
    fingers = 0
    for line in logical_lines(args.magic):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1] == args.cell:
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("*"):
            continue
        if head.startswith("x") and "fet" in words[5]:
            drain, gate, source, bulk, model = words[1:6]
            values = dict(item.split("=") for item in words[6:])
            count = number(values.get("M", values.get("m", "1")))
            w = number(values["w"])
            l = number(values["l"])
            if drain > source:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (model, drain, gate, source, bulk, round(w, 4), round(l, 4))
            group = groups.setdefault(key, {"count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            group["count"] += count
            for item in ("ad", "as", "pd", "ps"):
                group[item] += number(values[item]) * count
            fingers += count
            continue
        others.append(line.rstrip("\n"))

    # Write the merged subcircuit
    with open(args.out, "w") as out:
        out.write(f"* {args.cell}, extracted with Magic, fingers merged\n")
        out.write(f".subckt {args.cell} {' '.join(ports)}\n")
        for index, (key, group) in enumerate(sorted(groups.items())):
            model, drain, gate, source, bulk, w, l = key
            count = group["count"]
            shares = " ".join(f"{item}={group[item] / count:.6g}" for item in ("ad", "pd", "as", "ps"))
            out.write(f"XM{index} {drain} {gate} {source} {bulk} {model} {shares} w={w:g} l={l:g} m={count:g}\n")
        # Sort the rest, because Magic writes wiring in hash order
        parts = [line.split() for line in others]
        mims = sorted((p for p in parts if p[0].upper().startswith("X")), key=lambda p: p[1:])
        wires = sorted((p for p in parts if p[0].upper().startswith("C")), key=lambda p: (min(p[1:3]), max(p[1:3])))
        rest = [p for p in parts if not p[0].upper().startswith(("X", "C"))]
        for index, part in enumerate(mims):
            out.write(" ".join([f"XC{index}"] + part[1:]) + "\n")
        # Round the wiring to four significant digits, because Magic sums a
        # net's capacitance in an order that follows the process's addresses:
        # the last digit of a few values changes from run to run (84.25192 and
        # 84.25193 fF on one plate), and the wake-up bench's turn-on figure
        # follows it. Four digits err by 0.05% at most, far inside the
        # extraction's own error.
        for index, part in enumerate(wires):
            out.write(" ".join([f"C{index}", min(part[1:3]), max(part[1:3]), femto(part[3])] + part[4:]) + "\n")
        for part in rest:
            out.write(" ".join(part) + "\n")
        out.write(f".ends {args.cell}\n")
    print(f"merge_fingers: {fingers:g} fingers in {len(groups)} devices, {len(others)} other lines, wrote {args.out}")


if __name__ == "__main__":
    main()
