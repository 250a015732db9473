# Mode change record tests

import csv
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("mode_change_script", ROOT / "model" / "mode_change.py")
mode_change = importlib.util.module_from_spec(specification)
specification.loader.exec_module(mode_change)

FC = 915e6
CARRIER = 1.0 / FC
VDD = 1.8
EDGE = 20e-12
ENABLE = 5e-9
FIRST = ENABLE + 3.0 * CARRIER
HOLD_START = FIRST + 18.0 * CARRIER
HOLD_END = HOLD_START + 7e-9
SECOND = HOLD_END + 3.0 * CARRIER
STOP = SECOND + 15.0 * CARRIER
FULL_AMPLITUDE = math.sqrt(2.0 * 50.0 * 1e-3) * 10.0 ** (16.7 / 20.0)


# Synthetic records

def pulse_wave(time, pulses):
    """0 to VDD wave of (start, width) high pulses with EDGE-long linear edges centred on each crossing."""
    wave = np.zeros_like(time)
    for start, width in pulses:
        rising = np.clip((time - start) / EDGE + 0.5, 0.0, 1.0)
        falling = np.clip((start + width - time) / EDGE + 0.5, 0.0, 1.0)
        wave = np.maximum(wave, np.minimum(rising, falling))
    return VDD * wave


def cell_pulses(mode, bank, begin, end):
    if mode == "F":
        starts = np.arange(begin, end - CARRIER + 1e-15, CARRIER)
        return [(start, 0.5 * CARRIER) for start in starts]
    # Each bank stops at its own phase, as the retimed enable does
    starts = np.arange(begin + bank * CARRIER, end + bank * CARRIER - 3.0 * CARRIER + 1e-15, 3.0 * CARRIER)
    return [(start, 1.5 * CARRIER) for start in starts]


def record_columns(runt=None, ready_glitch=False, sel_early=False):
    time = np.linspace(0.0, STOP, int(STOP / 10e-12) + 1)
    columns = {"time": time}
    for bank in range(3):
        for position in range(4):
            pulses = cell_pulses("FFTT"[position], bank, FIRST, HOLD_START)
            pulses += cell_pulses("TTFF"[position], bank, SECOND, STOP)
            columns[f"d{bank}_{position}"] = pulse_wave(time, pulses)
    if runt is not None:
        plate, start, width = runt
        columns[plate] = np.maximum(columns[plate], pulse_wave(time, [(start, width)]))

    # Load carrier at the code's level, supply and controls
    columns["vload"] = FULL_AMPLITUDE * (2.0 + 2.0 / 3.0) / 4.0 * np.sin(2.0 * math.pi * FC * time)
    columns["isupply"] = np.full_like(time, 0.05)
    columns["vsupply"] = np.full_like(time, VDD)
    columns["vddm"] = np.full_like(time, VDD)
    columns["vssm"] = np.zeros_like(time)
    columns["estore"] = np.zeros_like(time)
    columns["drv_en"] = pulse_wave(time, [(ENABLE, HOLD_START - ENABLE), (HOLD_END, 1.0)])
    ready = [(ENABLE + 0.1e-9, HOLD_START - ENABLE), (HOLD_END + 0.1e-9, 1.0)]
    if ready_glitch:
        ready.append((HOLD_START + 3e-9, 0.3e-9))
    columns["ready"] = pulse_wave(time, ready)
    change = HOLD_START + (-1e-9 if sel_early else 3e-9)
    for bit in range(8):
        before = bit in (0, 2, 5, 7)
        columns[f"sel{bit}"] = pulse_wave(time, [(0.0, change)] if before else [(change, 1.0)])
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    return path


def figures(rows):
    return {row["figure"]: row for row in rows}


# Pulses

@pytest.mark.parametrize("order", [1, -1])
def test_shortest_pulses_in_either_order(order):
    time = np.linspace(0.0, 20e-9, 20001)
    pulses = [(1e-9, 0.8e-9), (4e-9, 0.3e-9), (8e-9, 1.5e-9)]
    if order < 0:
        pulses = [(20e-9 - start - width, width) for start, width in pulses]
    high, low, count = mode_change.shortest_pulses(time, pulse_wave(time, pulses), VDD / 2)
    assert high[0] == pytest.approx(0.3e-9, abs=1e-12)
    assert high[1] == pytest.approx(4e-9 if order > 0 else 15.7e-9, abs=1e-12)
    assert low[0] == pytest.approx(2.2e-9, abs=1e-12)
    assert count == 5


def test_a_short_low_pulse_is_found():
    time = np.linspace(0.0, 10e-9, 10001)
    wave = pulse_wave(time, [(1e-9, 3e-9), (4.2e-9, 3e-9)])
    high, low, _ = mode_change.shortest_pulses(time, wave, VDD / 2)
    assert low[0] == pytest.approx(0.2e-9, abs=1e-12)
    assert high[0] == pytest.approx(3e-9, abs=1e-12)


def test_a_held_plate_has_no_pulse():
    time = np.linspace(0.0, 10e-9, 101)
    assert mode_change.shortest_pulses(time, np.zeros_like(time), VDD / 2)[2] == 0


# Whole record

def test_clean_change_passes(tmp_path):
    path = write(tmp_path / "tones.dat", record_columns())
    rows = figures(mode_change.measure(mode_change.read_record(path), path))
    assert all(row["verdict"] != "fail" for row in rows.values())
    assert rows["d0_0_shortest_high_ps"]["value"] == pytest.approx(0.5e12 * CARRIER, abs=1.0)
    assert rows["d0_2_shortest_low_ps"]["value"] == pytest.approx(0.5e12 * CARRIER, abs=1.0)
    assert rows["d0_2_pulses"]["value"] == 2 * 6 - 1 + 1 + 2 * 15 - 1
    assert rows["drv_en_fall_ns"]["value"] == pytest.approx(HOLD_START * 1e9, abs=0.01)
    assert rows["sel_after_drv_en_fall_ns"]["value"] == pytest.approx(3.0, abs=0.01)
    assert rows["sel_before_drv_en_rise_ns"]["value"] == pytest.approx(4.0, abs=0.01)
    assert rows["pout_change_db"]["value"] == pytest.approx(0.0, abs=0.01)


def test_runt_after_the_change_fails(tmp_path):
    path = write(tmp_path / "tones.dat", record_columns(runt=("d1_2", HOLD_END + 0.3e-9, 0.2e-9)))
    rows = figures(mode_change.measure(mode_change.read_record(path), path))
    assert rows["d1_2_shortest_high_ps"]["verdict"] == "fail"
    assert rows["d1_2_shortest_high_ps"]["value"] == pytest.approx(200.0, abs=1.0)
    assert rows["d1_2_shortest_high_ps"]["at_ns"] == pytest.approx((HOLD_END + 0.3e-9) * 1e9, abs=0.001)
    assert rows["d1_1_shortest_high_ps"]["verdict"] == "pass"
    assert rows["runt_plates"]["value"] == 1


def test_ready_high_in_hold_fails(tmp_path):
    path = write(tmp_path / "tones.dat", record_columns(ready_glitch=True))
    rows = figures(mode_change.measure(mode_change.read_record(path), path))
    assert rows["ready_hold_max_v"]["verdict"] == "fail"


def test_sel_moving_while_enabled_fails(tmp_path):
    path = write(tmp_path / "tones.dat", record_columns(sel_early=True))
    rows = figures(mode_change.measure(mode_change.read_record(path), path))
    assert rows["sel_after_drv_en_fall_ns"]["verdict"] == "fail"


def test_record_is_written_with_its_misses(tmp_path):
    path = write(tmp_path / "tones.dat", record_columns(runt=("d2_0", HOLD_START + 1e-9, 0.1e-9)))
    output = tmp_path / "record.csv"
    assert mode_change.main(["--data", str(path), "--csv", str(output), "--run", "a test", "--strict"]) == 1
    assert mode_change.main(["--data", str(path)]) == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# written by model/mode_change.py from a test")
    rows = {row["figure"]: row for row in csv.DictReader(lines[1:])}
    assert rows["d2_0_shortest_high_ps"]["verdict"] == "fail"


# Bad inputs

def test_missing_file_fails(tmp_path):
    assert mode_change.main(["--data", str(tmp_path / "none.dat")]) == 1


def test_missing_column_fails(tmp_path):
    columns = record_columns()
    del columns["ready"]
    assert mode_change.main(["--data", str(write(tmp_path / "tones.dat", columns))]) == 1


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "tones.dat", record_columns())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert mode_change.main(["--data", str(path)]) == 1


def test_record_cut_before_the_second_enable_fails(tmp_path):
    columns = record_columns()
    keep = columns["time"] < HOLD_END - 1e-9
    path = write(tmp_path / "tones.dat", {name: values[keep] for name, values in columns.items()})
    assert mode_change.main(["--data", str(path)]) == 1
