# Mode change record of the whole circuit

import argparse
import csv
import importlib.util
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TONES = ROOT / "tools" / "tones.py"
FC_HZ = 915e6
PD_RELEASE_S = 2e-9
CODE_BEFORE = "FFTT"
CODE_AFTER = "TTFF"
PERIODS = 2
RUNT_SHARE = 0.4
READY_LOW_SHARE = 0.1
BUFFER_MARGIN_S = 0.5e-9
PLATES = [f"d{bank}_{position}" for bank in range(3) for position in range(4)]
SELECTS = [f"sel{bit}" for bit in range(8)]
COLUMNS = ["time", "vload", "vddm", "vssm", "ready", "drv_en"] + SELECTS + PLATES
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
TONE_FIGURES = ["pout_dbm", "eff_pct", "spur_dbc", "bank_dbc", "phase_err_deg", "h3_ratio", "wake_ns"]


class Failure(Exception):
    pass


def progress(text):
    print(f"mode_change: {text}", flush=True)


# Reading

def load_tones():
    specification = importlib.util.spec_from_file_location("tones_script", TONES)
    tones_script = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(tones_script)
    return tones_script


def read_record(path):
    tones_script = load_tones()
    try:
        return tones_script.read_record(path, COLUMNS)
    except tones_script.Failure as error:
        raise Failure(str(error))


# Edges and pulses

def crossings(time, values, level):
    """Instants where values cross level, linearly interpolated, and the sense of each (+1 rising)."""
    level = np.broadcast_to(level, values.shape)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level[index] - values[index]) / (values[index + 1] - values[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    return instants, np.where(above[index + 1], 1, -1)


def shortest_pulses(time, values, level):
    """Shortest whole high and low pulse as (width, start) in s, (inf, nan) where there is none,
    and the number of pulses."""
    instants, senses = crossings(time, values, level)
    widths = np.diff(instants)
    result = []
    for sense in (1, -1):
        chosen = np.nonzero(senses[:-1] == sense)[0]
        if chosen.size:
            index = chosen[np.argmin(widths[chosen])]
            result.append((float(widths[index]), float(instants[index])))
        else:
            result.append((math.inf, math.nan))
    return result[0], result[1], int(widths.size)


def edge(time, values, level, sense, after=-math.inf):
    instants, senses = crossings(time, values, level)
    found = instants[(senses == sense) & (instants > after)]
    if not found.size:
        name = "rising" if sense > 0 else "falling"
        raise Failure(f"no {name} edge after {after * 1e9:.3f} ns")
    return float(found[0])


# Tones

def tones(path, code, release, end=None):
    command = [sys.executable, str(TONES), "--data", str(path), "--code", code, "--periods", str(PERIODS),
               "--pd-release", f"{release:.6e}"]
    if end is not None:
        command += ["--pd-assert", f"{end:.6e}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise Failure(f"tools/tones.py for {code}: {result.stderr.strip() or result.stdout.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("tones: "):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise Failure(f"tools/tones.py printed an unparsed line: {line}")
        figures[match.group(1)] = float(match.group(2))
    missing = [name for name in TONE_FIGURES if name not in figures]
    if missing:
        raise Failure(f"tools/tones.py for {code} gave no {', '.join(missing)}")
    return figures


# Record

def measure(record, path):
    time = record["time"]
    vdd = float(np.mean(record["vddm"] - record["vssm"]))
    half = 0.5 * vdd
    middle = 0.5 * (record["vddm"] + record["vssm"])
    runt_s = RUNT_SHARE / FC_HZ
    rows = []

    def add(name, value, unit, bound="", verdict="", at=math.nan):
        rows.append({"figure": name, "value": value, "unit": unit, "bound": bound, "verdict": verdict,
                     "at_ns": at * 1e9})

    # Find the enables around the change
    first_rise = edge(time, record["drv_en"], half, 1)
    hold_start = edge(time, record["drv_en"], half, -1, first_rise)
    hold_end = edge(time, record["drv_en"], half, 1, hold_start)
    progress(f"drv_en rises at {first_rise * 1e9:.3f} ns, falls at {hold_start * 1e9:.3f} ns,"
             f" rises again at {hold_end * 1e9:.3f} ns")
    add("drv_en_rise_ns", first_rise * 1e9, "ns")
    add("drv_en_fall_ns", hold_start * 1e9, "ns")
    add("drv_en_rise_again_ns", hold_end * 1e9, "ns")

    # Check that sel moves only while drv_en is low
    changes = np.concatenate([crossings(time, record[name], half)[0] for name in SELECTS])
    changes = changes[changes > first_rise]
    if not changes.size:
        raise Failure("sel never changes after the first enable")
    after_fall = float(changes.min() - hold_start)
    before_rise = float(hold_end - changes.max())
    add("sel_after_drv_en_fall_ns", after_fall * 1e9, "ns", "> 0", "pass" if after_fall > 0 else "fail")
    add("sel_before_drv_en_rise_ns", before_rise * 1e9, "ns", "> 0", "pass" if before_rise > 0 else "fail")

    # Check ready through HOLD, after its buffer's delay
    hold = (time >= hold_start + BUFFER_MARGIN_S) & (time <= hold_end)
    ready_max = float(record["ready"][hold].max())
    limit = READY_LOW_SHARE * vdd
    add("ready_hold_max_v", ready_max, "V", f"<= {limit:.3f}", "pass" if ready_max <= limit else "fail")
    add("ready_fall_ns", edge(time, record["ready"], half, -1, first_rise) * 1e9, "ns")
    add("ready_rise_ns", edge(time, record["ready"], half, 1, hold_start) * 1e9, "ns")

    # Take the shortest pulses of every bottom plate
    worst = math.inf
    runts = 0
    for name in PLATES:
        high, low, count = shortest_pulses(time, record[name], middle)
        if count == 0:
            raise Failure(f"{name} never switches")
        for kind, (width, start) in (("high", high), ("low", low)):
            verdict = "pass" if width >= runt_s else "fail"
            add(f"{name}_shortest_{kind}_ps", width * 1e12, "ps", f">= {runt_s * 1e12:.1f}", verdict, start)
            worst = min(worst, width)
        runts += min(high[0], low[0]) < runt_s
        add(f"{name}_pulses", count, "")
    add("shortest_pulse_ps", worst * 1e12, "ps", f">= {runt_s * 1e12:.1f}", "pass" if worst >= runt_s else "fail")
    add("runt_plates", runts, "", "0", "pass" if runts == 0 else "fail")
    progress(f"shortest plate pulse {worst * 1e12:.1f} ps against {runt_s * 1e12:.1f} ps")

    # Read the tones before and after the change
    before = tones(path, CODE_BEFORE, PD_RELEASE_S, hold_start)
    after = tones(path, CODE_AFTER, hold_end)
    for name in TONE_FIGURES:
        unit = name.rsplit("_", 1)[-1] if "_" in name else ""
        unit = {"dbm": "dBm", "pct": "%", "dbc": "dBc", "deg": "deg", "ns": "ns", "ratio": ""}[unit]
        add(f"before_{name}", before[name], unit)
        add(f"after_{name}", after[name], unit)
    add("pout_change_db", after["pout_dbm"] - before["pout_dbm"], "dB")
    return rows


def write_csv(rows, path, label):
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by model/mode_change.py from {label}; whole circuit with the sequencer acting,"
                     f" extracted txpa_array in all three banks, every other block on the schematic;"
                     f" code {CODE_BEFORE} to {CODE_AFTER} (mode pins 01 01 10 10 to 10 10 01 01) in RUN;"
                     f" before_ and after_ figures from tools/tones.py over the last {PERIODS} Fc/3 periods"
                     f" before drv_en falls and before the record ends, their wake_ns from pd's release"
                     f" and from drv_en's second rise; at_ns is where the shortest pulse starts\n")
        writer = csv.DictWriter(handle, fieldnames=["figure", "value", "unit", "bound", "verdict", "at_ns"])
        writer.writeheader()
        for row in rows:
            at = "" if math.isnan(row["at_ns"]) else f"{row['at_ns']:.3f}"
            writer.writerow({**row, "value": f"{row['value']:.6g}", "at_ns": at})


def plot(record, rows, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tones_script = load_tones()

    # Slide one Fc/3 window along the load
    values = {row["figure"]: row["value"] for row in rows}
    time = record["time"]
    carrier = 1.0 / FC_HZ
    ends = np.arange(values["drv_en_rise_ns"] * 1e-9 + 3.0 * carrier, time[-1], carrier)
    levels = []
    for end in ends:
        phasor = tones_script.phasors(time, record["vload"], end - 3.0 * carrier, end, [FC_HZ])[0, 0]
        levels.append(tones_script.dbm(abs(phasor)))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=90)
    upper.plot(ends * 1e9, levels, color="tab:blue", label="load carrier, one Fc/3 period")
    upper.set_ylabel("dBm")
    upper.set_ylim(bottom=max(min(levels), -10.0) - 2.0)
    upper.axvspan(values["drv_en_fall_ns"], values["drv_en_rise_again_ns"], color="0.9", label="drv_en low (HOLD)")
    ready = upper.twinx()
    ready.plot(time * 1e9, record["ready"], color="tab:orange", linewidth=0.8, label="ready")
    ready.set_ylabel("ready, V")
    upper.set_xlabel("time, ns")
    upper.legend(loc="lower left", fontsize=7)
    upper.set_title(f"Mode change {CODE_BEFORE} to {CODE_AFTER} at tt", fontsize=9)

    # Show each plate's shortest pulses against the runt bound
    names = [name.replace("_", ".") for name in PLATES]
    high = [values[f"{name}_shortest_high_ps"] for name in PLATES]
    low = [values[f"{name}_shortest_low_ps"] for name in PLATES]
    high, low = ([width if math.isfinite(width) else 0.0 for width in widths] for widths in (high, low))
    position = np.arange(len(PLATES))
    lower.bar(position - 0.2, high, 0.4, label="shortest high")
    lower.bar(position + 0.2, low, 0.4, label="shortest low")
    lower.axhline(RUNT_SHARE / FC_HZ * 1e12, color="tab:red", linewidth=1, label="40% of a carrier period")
    lower.set_xticks(position, names, fontsize=7)
    lower.set_ylabel("ps")
    lower.set_ylim(0.0, 1.4 * max(high + low + [500.0]))
    lower.legend(loc="upper center", ncol=3, fontsize=7)
    footer = textwrap.fill(f"model/mode_change.py, extracted txpa_array, rest schematic, {label}", 125)
    figure.text(0.01, 0.005, footer, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def describe_tree():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mode change record of the whole circuit")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/tones.dat)")
    parser.add_argument("--csv", help="record to write")
    parser.add_argument("--png", help="plot to write")
    parser.add_argument("--run", help="the run that made the data, for the record")
    parser.add_argument("--strict", action="store_true", help="exit 1 when the record shows a miss")
    arguments = parser.parse_args(argv)
    path = arguments.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tones.dat")

    try:
        progress(f"reading {path}")
        record = read_record(path)
        rows = measure(record, path)
    except Failure as failure:
        print(f"mode_change: {failure}", file=sys.stderr)
        return 1

    for row in rows:
        print(f"{row['figure']} = {row['value']:.6g}")
    label = f"{arguments.run or 'signoff sim signoff/txpa.toml mode_change --corner tt'} at {describe_tree()}"
    if arguments.csv:
        write_csv(rows, arguments.csv, label)
        progress(f"wrote {arguments.csv}")
    if arguments.png:
        plot(record, rows, arguments.png, label)
        progress(f"wrote {arguments.png}")

    misses = [row["figure"] for row in rows if row["verdict"] == "fail"]
    if misses:
        progress(f"missed: {', '.join(misses)}")
        return 1 if arguments.strict else 0
    progress("no runt, ready low through HOLD, sel moved only while drv_en was low")
    return 0


if __name__ == "__main__":
    sys.exit(main())
