#!/usr/bin/env python3
"""Random-state deposit for the sequencer's gate netlist"""

import argparse
import re
import sys

# Pins held inactive while a value is clocked in
INACTIVE = {"RESET_B": "1'b1", "SET_B": "1'b1", "RESET": "1'b0", "SET": "1'b0",
            "DE": "1'b1", "SCE": "1'b0", "SLEEP_B": "1'b1"}
DATA = {"D", "SCD", "GATE"}
OUTPUTS = {"Q", "Q_N", "GCLK"}


def reference(instance, pin):
    if instance.startswith("\\"):
        return f"dut.{instance} .{pin}"
    return f"dut.{instance}.{pin}"


def instances(path):
    text = re.sub(r"/\*.*?\*/", "", open(path).read(), flags=re.S)
    pattern = r"(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);"
    for cell, name, body in re.findall(pattern, text, flags=re.S):
        pins = re.findall(r"\.(\w+)\(", body)
        yield cell, name, pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()

    flops, latches, gates = [], [], []
    for cell, name, pins in instances(args.netlist):
        pinset = set(pins)
        clocks = pinset & {"CLK", "CLK_N", "GATE_N"}
        if "GATE" in pinset and "CLK" in pinset:
            gates.append((cell, name, pins))
        elif clocks or "GATE" in pinset:
            known = DATA | OUTPUTS | set(INACTIVE) | {"CLK", "CLK_N", "GATE_N"}
            unknown = pinset - known
            if unknown:
                sys.exit(f"seq_deposit: {name} ({cell}) has pins {sorted(unknown)} of no known use")
            (flops if pinset & {"CLK", "CLK_N"} else latches).append((cell, name, pins))
    if not flops:
        sys.exit(f"seq_deposit: no flop in {args.netlist}")
    print(f"seq_deposit: {len(flops)} flops, {len(latches)} latches, {len(gates)} clock gates")

    lines = ["// Written by tb/seq_deposit.py from the gate netlist; do not edit\n\n",
             "task automatic deposit();\n"]

    # Load every clock-gate and plain latch while it is transparent
    lines.append("  // Open every latch on a random value\n")
    for cell, name, pins in gates:
        lines.append(f"  `DEPOSIT({reference(name, 'GATE')})\n")
        lines.append(f"  force {reference(name, 'CLK')} = 1'b0;\n")
    for cell, name, pins in latches:
        lines.append(f"  `DEPOSIT({reference(name, 'D')})\n")
        for pin in pins:
            if pin in INACTIVE:
                lines.append(f"  force {reference(name, pin)} = {INACTIVE[pin]};\n")
        enable = "GATE" if "GATE" in pins else "GATE_N"
        lines.append(f"  force {reference(name, enable)} = {'1' if enable == 'GATE' else '0'};\n")
    lines.append("  #1;\n")

    # Clock a random value into every flop
    lines.append("  // Clock a random value into every flop\n")
    for cell, name, pins in flops:
        for pin in pins:
            if pin in ("D", "SCD"):
                lines.append(f"  `DEPOSIT({reference(name, pin)})\n")
            elif pin in INACTIVE:
                lines.append(f"  force {reference(name, pin)} = {INACTIVE[pin]};\n")
        clock = "CLK" if "CLK" in pins else "CLK_N"
        lines.append(f"  force {reference(name, clock)} = {'0' if clock == 'CLK' else '1'};\n")
    lines.append("  #1;\n")
    for cell, name, pins in flops:
        clock = "CLK" if "CLK" in pins else "CLK_N"
        lines.append(f"  force {reference(name, clock)} = {'1' if clock == 'CLK' else '0'};\n")
    lines.append("  #1;\n")

    # Close the latches, then let every net go
    lines.append("  // Close the latches and release every pin\n")
    for cell, name, pins in latches:
        enable = "GATE" if "GATE" in pins else "GATE_N"
        lines.append(f"  force {reference(name, enable)} = {'0' if enable == 'GATE' else '1'};\n")
    lines.append("  #1;\n")
    for cell, name, pins in gates + latches + flops:
        for pin in pins:
            if pin not in OUTPUTS:
                lines.append(f"  release {reference(name, pin)};\n")
    lines.append("endtask\n\n")
    lines.append(f"localparam int SEQUENTIAL_CELLS = {len(flops) + len(latches) + len(gates)};\n")

    with open(args.output, "w") as handle:
        handle.writelines(lines)
    print(f"seq_deposit: wrote {args.output}")


if __name__ == "__main__":
    main()
