# Tone script tests

import contextlib
import importlib.util
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "tones.py"
CASES = Path(__file__).resolve().parent / "cases"

FC = 915e6
CARRIER = 1.0 / FC
FC3 = 3.0 / FC
VDD = 1.8
EDGE = 20e-12
INTERLEAVE = (0.0, CARRIER, 2.0 * CARRIER)
DRIVERS = [f"d{bank}_{position}" for bank in range(3) for position in range(4)]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Load the script in-process; a fresh interpreter costs half a second of numpy start-up per case
specification = importlib.util.spec_from_file_location("tones_script", SCRIPT)
tones_script = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tones_script)


# Synthetic records

def time_grid(stop, seed=1, shortest=0.5e-12, longest=4e-12):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def trapezoid(time, period, high, delay, edge=EDGE):
    """0 to VDD wave whose edges are centred on delay and delay + high."""
    phase = np.mod(time - delay + 0.5 * edge, period)
    rising = np.clip(phase / edge, 0.0, 1.0)
    falling = np.clip((high + edge - phase) / edge, 0.0, 1.0)
    return VDD * np.minimum(rising, falling)


def cell_waves(time, code, duty=0.5, delays=INTERLEAVE):
    waves = {}
    for bank in range(3):
        for position, mode in enumerate(code):
            if mode == "F":
                wave = trapezoid(time, CARRIER, 0.5 * CARRIER, 0.0)
            elif mode == "T":
                wave = trapezoid(time, FC3, duty * FC3, delays[bank])
            else:
                wave = np.zeros_like(time)
            waves[f"d{bank}_{position}"] = wave
    return waves


def tone(time, amplitude, freq, phase=0.0):
    return amplitude * np.cos(2.0 * math.pi * freq * time + phase)


def record(time, code="TTTT", load=None, **columns):
    data = {
        "vload": tone(time, 1.0, FC, 0.4) if load is None else load,
        "isupply": np.full_like(time, 0.02),
        "vsupply": np.full_like(time, VDD),
        "vddm": np.full_like(time, VDD),
        "vssm": np.zeros_like(time),
        "estore": np.full_like(time, 12800.0),
    }
    data.update(cell_waves(time, code))
    data.update(columns)
    return data


def write(path, time, data):
    names = ["time", "vload", "isupply", "vsupply", "vddm", "vssm", "estore"] + DRIVERS
    names += [name for name in ("txo0", "txo1", "txo2") if name in data]
    table = np.column_stack([time] + [data[name] for name in names[1:]])
    row = " ".join(["% .8e"] * len(names)) + " \n"
    header = "".join(f" {name:<15}" for name in names) + "\n"
    path.write_text(header + (row * len(table)) % tuple(table.ravel()))
    return path


def tones(path, code, *options):
    arguments = ["--code", code] + ([] if path is None else ["--data", str(path)]) + list(options)
    stdout, stderr = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
        returncode = tones_script.main(arguments)
    figures = {}
    for line in stdout.getvalue().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return subprocess.CompletedProcess(arguments, returncode, stdout.getvalue(), stderr.getvalue()), figures


def passes(path, code, *options):
    result, figures = tones(path, code, *options)
    assert result.returncode == 0, result.stderr
    return figures


def fails(path, code, *options, reason):
    result, figures = tones(path, code, *options)
    assert result.returncode != 0
    assert figures == {}
    message = result.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("tones: "), result.stderr
    assert reason in message[0], message[0]


@pytest.fixture
def grid():
    return time_grid(8 * FC3)


# Load figures

def test_carrier_power_and_third_harmonic(tmp_path, grid):
    load = tone(grid, 1.0, FC, 0.7) + tone(grid, 10 ** (-12 / 20), 3 * FC, -1.1)
    figures = passes(write(tmp_path / "tones.dat", grid, record(grid, "FFFF", load)), "FFFF")
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["harm3_dbc"] == pytest.approx(-12.0, abs=0.1)
    assert "spur_dbc" not in figures and "bank_dbc" not in figures


def test_supply_power_and_efficiency(tmp_path, grid):
    vsupply = VDD + tone(grid, 0.05, FC / 3, 0.3)
    isupply = 0.02 + tone(grid, 0.01, FC / 3, 0.3)
    data = record(grid, "FFFF", vsupply=vsupply, isupply=isupply)
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFFF")
    assert figures["pdc_mw"] == pytest.approx(36.25, abs=0.01)
    assert figures["eff_pct"] == pytest.approx(100 * 10.0 / 36.25, abs=0.01)


@pytest.mark.parametrize("extra", [0.01, -0.005])
def test_stored_energy_is_not_supply_power(tmp_path, grid, extra):
    # 20 mA reach the circuit; a further current charges (or discharges) the
    # board's decoupling, whose stored energy estore (pJ) follows it exactly
    isupply = np.full_like(grid, 0.02 + extra)
    estore = 12800.0 + 1e12 * VDD * extra * grid
    data = record(grid, "FFFF", isupply=isupply, estore=estore)
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFFF")
    assert figures["pdc_mw"] == pytest.approx(36.0, abs=0.01)
    assert figures["eff_pct"] == pytest.approx(100 * 10.0 / 36.0, abs=0.01)


def test_stored_energy_ring_over_the_window(tmp_path, grid):
    # A 92 MHz ring of the board's charge current, with the energy that it moves,
    # over a short window of three Fc/3 periods
    omega = 2 * math.pi * 92e6
    ring = 0.01 * np.sin(omega * grid)
    estore = 12800.0 + 1e12 * VDD * 0.01 * (1 - np.cos(omega * grid)) / omega
    data = record(grid, "FFFF", isupply=0.02 + ring, estore=estore)
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFFF", "--periods", "3")
    assert figures["pdc_mw"] == pytest.approx(36.0, abs=0.01)

    # Without the stored energy the ring reads as power: its mean over the window
    stop = grid[-1]
    start = stop - 3 * FC3
    moved = 1e3 * VDD * 0.01 * (math.cos(omega * start) - math.cos(omega * stop)) / omega / (stop - start)
    flat = record(grid, "FFFF", isupply=0.02 + ring)
    figures = passes(write(tmp_path / "flat.dat", grid, flat), "FFFF", "--periods", "3")
    assert abs(moved) > 0.3
    assert figures["pdc_mw"] == pytest.approx(36.0 + moved, abs=0.01)


@pytest.mark.parametrize("spur1, spur2", [(-35.0, -45.0), (-45.0, -35.0)])
def test_spurs_either_order(tmp_path, grid, spur1, spur2):
    load = (tone(grid, 1.0, FC, 0.4) + tone(grid, 10 ** (spur1 / 20), FC / 3, 2.0)
            + tone(grid, 10 ** (spur2 / 20), 2 * FC / 3, -2.5))
    figures = passes(write(tmp_path / "tones.dat", grid, record(grid, "TTTT", load)), "TTTT")
    assert figures["spur1_dbc"] == pytest.approx(spur1, abs=0.1)
    assert figures["spur2_dbc"] == pytest.approx(spur2, abs=0.1)
    assert figures["spur_dbc"] == pytest.approx(-35.0, abs=0.1)


def test_uneven_steps_match_even_steps(tmp_path):
    figures = []
    for name, grid in [("even", np.linspace(0.0, 8 * FC3, 26001)),
                       ("uneven", time_grid(8 * FC3, seed=7, shortest=0.2e-12, longest=8e-12))]:

        # Repeat some points as ngspice does at breakpoints
        if name == "uneven":
            grid = np.sort(np.concatenate((grid, grid[::997])))
        load = tone(grid, 0.8, FC, 1.0) + tone(grid, 0.02, FC / 3) + tone(grid, 0.005, 2 * FC / 3)
        path = write(tmp_path / f"{name}.dat", grid, record(grid, "FFTT", load))
        figures.append(passes(path, "FFTT"))
    for name in ["pout_dbm", "spur1_dbc", "spur2_dbc", "h3_ratio"]:
        assert figures[1][name] == pytest.approx(figures[0][name], abs=0.01), name

    # Coarse steps across the edges leave a small bank error of their own
    assert figures[1]["phase_err_deg"] < 0.05
    assert max(figures[0]["bank_dbc"], figures[1]["bank_dbc"]) < -60.0


def test_coarse_piecewise_linear_record(tmp_path):
    grid = np.arange(49) * CARRIER / 2
    load = np.where(np.arange(49) % 2 == 0, 1.5, -1.5)
    figures = passes(write(tmp_path / "tones.dat", grid, record(grid, "FFFF", load)), "FFFF")
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10((8 * 1.5 / math.pi**2) ** 2 / 0.1), abs=0.001)
    assert figures["harm3_dbc"] == pytest.approx(20 * math.log10(1 / 9), abs=0.001)


def test_coarse_random_record(tmp_path):
    rng = np.random.default_rng(5)
    grid = time_grid(8 * FC3, seed=5, shortest=30e-12, longest=300e-12)
    load = rng.uniform(-1.0, 1.0, len(grid))
    path = write(tmp_path / "tones.dat", grid, record(grid, "FFFF", load))
    figures = passes(path, "FFFF", "--full-dbm", "-10")

    # Integrate the same polyline on a dense grid
    dense = np.linspace(grid[-1] - 6 * FC3, grid[-1], 400001)
    values = np.interp(dense, grid, load)
    step = dense[1] - dense[0]
    carrier, third = [abs(np.sum(values * np.exp(-2j * math.pi * freq * dense)) - 0.5 * (values[0] + values[-1]))
                      * step * 2 / (6 * FC3) for freq in (FC, 3 * FC)]
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(carrier**2 / 0.1), abs=0.001)
    assert figures["harm3_dbc"] == pytest.approx(20 * math.log10(third / carrier), abs=0.001)


# Bank figures

@pytest.mark.parametrize("code", ["TTTT", "FFTT", "0T0F"])
def test_interleaved_squares(tmp_path, grid, code):
    figures = passes(write(tmp_path / "tones.dat", grid, record(grid, code)), code)
    assert figures["bank_dbc"] < -60.0
    assert figures["phase_err_deg"] < 0.05
    assert figures["h3_ratio"] == pytest.approx(1.0 / 3.0, abs=0.01)
    assert figures["vmax_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["vmin_v"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_bank_order(tmp_path, grid):
    data = record(grid, "TTTT")
    data.update(cell_waves(grid, "TTTT", delays=(0.0, 2 * CARRIER, CARRIER)))
    figures = passes(write(tmp_path / "tones.dat", grid, data), "TTTT")
    assert figures["phase_err_deg"] == pytest.approx(120.0, abs=0.5)
    assert figures["bank_dbc"] < -60.0


def test_one_bank_late(tmp_path, grid):
    late = 20e-12
    data = record(grid, "TTTT")
    data.update(cell_waves(grid, "TTTT", delays=(0.0, CARRIER + late, 2 * CARRIER)))
    figures = passes(write(tmp_path / "tones.dat", grid, data), "TTTT")

    # Expect the phasor sums of a 50% trapezoid
    omega = 2 * math.pi * FC / 3
    delays = np.array(INTERLEAVE) + np.array([0.0, late, 0.0])
    edge = [np.sinc(harmonic * omega * EDGE / 2 / math.pi) / harmonic for harmonic in (1, 3)]
    fc3_sum = abs(np.exp(-1j * omega * delays).sum()) * edge[0]
    fc_sum = abs(np.exp(-3j * omega * delays).sum()) * edge[1]
    assert figures["bank_dbc"] == pytest.approx(20 * math.log10(fc3_sum / fc_sum), abs=0.1)
    assert figures["bank_dbc"] == pytest.approx(-28.3, abs=0.2)
    assert figures["phase_err_deg"] == pytest.approx(math.degrees(omega * late), abs=0.05)


def test_one_third_duty_in_mixed_code(tmp_path, grid):
    data = record(grid, "FFTT", load=tone(grid, 1.2, FC))
    data.update(cell_waves(grid, "FFTT", duty=1 / 3))
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFTT")
    assert figures["h3_ratio"] == pytest.approx(0.0, abs=0.01)
    assert figures["phase_err_deg"] < 0.05


def test_one_third_duty_in_one_bank(tmp_path, grid):
    data = record(grid, "FFTT", load=tone(grid, 1.2, FC))
    data.update({name: wave for name, wave in cell_waves(grid, "FFTT", duty=1 / 3).items() if name.startswith("d2_")})
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFTT")
    assert figures["h3_ratio"] == pytest.approx(0.0, abs=0.01)


def test_one_third_duty_in_fc3_code_fails(tmp_path, grid):
    data = record(grid, "TTTT", load=tone(grid, 0.01, FC) + tone(grid, 0.2, 2 * FC / 3))
    data.update(cell_waves(grid, "TTTT", duty=1 / 3))
    fails(write(tmp_path / "tones.dat", grid, data), "TTTT", reason="load carrier")

    # Restore the load carrier so that the banks' Fc sum is the absent divisor
    data["vload"] = tone(grid, 1.0, FC)
    fails(write(tmp_path / "tones.dat", grid, data), "TTTT", reason="Fc sum of the banks")


# Fc/3 drive from the switching instants

def test_switch_drop_leaves_h3_ratio(tmp_path, grid):
    data = record(grid, "FFTT", load=tone(grid, 1.2, FC))

    # Sag each high level by a carrier-rate drop, as the bank's current through the switch does
    for bank in range(3):
        for position in (2, 3):
            wave = data[f"d{bank}_{position}"]
            data[f"d{bank}_{position}"] = wave - (wave / VDD) * 0.15 * (1 + np.cos(2 * math.pi * FC * grid))
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFTT")
    assert figures["h3_ratio"] == pytest.approx(1.0 / 3.0, abs=0.005)
    assert abs(figures["h3_loaded"] - 1.0 / 3.0) > 0.005


@pytest.mark.parametrize("duty", [1 / 3, 2 / 3])
def test_edge_on_the_wrong_carrier_edge(tmp_path, grid, duty):
    data = record(grid, "TF00", load=tone(grid, 1.0, FC))
    data.update(cell_waves(grid, "TF00", duty=duty))
    figures = passes(write(tmp_path / "tones.dat", grid, data), "TF00")
    assert figures["h3_ratio"] == pytest.approx(0.0, abs=0.01)


def test_duty_error_moves_h3_ratio(tmp_path, grid):
    data = record(grid, "FFTT", load=tone(grid, 1.2, FC))
    duty = 5 / 12
    data.update({name: wave for name, wave in cell_waves(grid, "FFTT", duty=duty).items() if name.endswith("_2")})
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFTT")
    expected = abs(math.sin(3 * math.pi * duty)) / (3 * math.sin(math.pi * duty))
    assert figures["h3_ratio"] == pytest.approx(expected, abs=0.002)
    assert figures["h3_ratio"] < 0.25


def test_missing_phase(tmp_path, grid):
    data = record(grid, "TTTT")
    data["d1_0"] = np.zeros_like(grid)
    fails(write(tmp_path / "tones.dat", grid, data), "TTTT", reason="Fc/3 tone of d1_0")


# Bank errors, rail excursion and ripple

def test_bank_steps_and_amplitudes(tmp_path, grid):
    late = 30e-12
    data = record(grid, "TTTT")
    data.update(cell_waves(grid, "TTTT", delays=(0.0, CARRIER + late, 2 * CARRIER)))
    data.update({f"d2_{position}": 0.9 * data[f"d2_{position}"] for position in range(4)})
    figures = passes(write(tmp_path / "tones.dat", grid, data), "TTTT")
    shift = math.degrees(2 * math.pi * FC / 3 * late)
    assert figures["step1_deg"] == pytest.approx(shift, abs=0.05)
    assert figures["step2_deg"] == pytest.approx(-shift, abs=0.05)
    assert figures["step0_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["amp2_pct"] == pytest.approx(100 * (0.9 / (2.9 / 3) - 1), abs=0.05)
    assert figures["amp0_pct"] == pytest.approx(100 * (1 / (2.9 / 3) - 1), abs=0.05)


def test_excursion_and_ripple(tmp_path, grid):
    data = record(grid, "FFTT", load=tone(grid, 1.2, FC))
    data["vddm"] = VDD + tone(grid, 0.04, FC, 0.3)
    data["vssm"] = tone(grid, 0.01, FC, 0.3)

    # Let the plates ride on the macro's rails
    for name in DRIVERS:
        data[name] = data["vssm"] + data[name] / VDD * (data["vddm"] - data["vssm"])

    # Put a spike past vdd on a high plate inside the window, a deeper one below vss on a low plate before it
    steady = 5 * FC3 + CARRIER + 0.25 * FC3
    early = FC3 + 0.75 * FC3
    data["d1_2"] = data["d1_2"] + 0.25 * np.exp(-(((grid - steady) / 15e-12) ** 2))
    data["d0_3"] = data["d0_3"] - 0.4 * np.exp(-(((grid - early) / 15e-12) ** 2))
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFTT")
    assert figures["past_v"] == pytest.approx(0.25, abs=0.005)
    assert figures["turnon_past_v"] == pytest.approx(0.4, abs=0.005)
    assert figures["ripple_mv"] == pytest.approx(60.0, abs=0.5)


def test_vss_against_the_board(tmp_path, grid):
    data = record(grid, "FFFF", load=tone(grid, 1.2, FC))
    data["vssm"] = tone(grid, 0.05, FC, 0.3) + 0.02
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFFF")
    assert figures["vss_max_v"] == pytest.approx(0.07, abs=0.001)
    assert figures["vss_min_v"] == pytest.approx(-0.03, abs=0.001)


def test_txo_extremes(tmp_path, grid):
    data = record(grid, "FFFF", load=tone(grid, 1.2, FC))
    data["txo0"] = tone(grid, 2.0, FC)
    data["txo1"] = tone(grid, 2.0, FC) - 0.6 * np.exp(-(((grid - FC3 - 0.5 * CARRIER) / 20e-12) ** 2))
    data["txo2"] = tone(grid, 2.0, FC) + 0.4 * np.exp(-(((grid - 6 * FC3) / 20e-12) ** 2))
    figures = passes(write(tmp_path / "tones.dat", grid, data), "FFFF", "--txo")
    assert figures["txo_max_v"] == pytest.approx(2.4, abs=0.01)
    assert figures["txo_min_v"] == pytest.approx(-2.6, abs=0.01)


def test_txo_missing(tmp_path, grid):
    data = record(grid, "FFFF", load=tone(grid, 1.2, FC))
    data["txo0"] = tone(grid, 2.0, FC)
    fails(write(tmp_path / "tones.dat", grid, data), "FFFF", "--txo", reason="lacks columns txo1, txo2")


# Absent tones

def test_absent_load_carrier(tmp_path, grid):
    data = record(grid, "FFFF", load=tone(grid, 0.05, FC) + tone(grid, 0.3, 3 * FC))
    fails(write(tmp_path / "tones.dat", grid, data), "FFFF", reason="load carrier")


def test_absent_cell_fc3_tone(tmp_path, grid):
    data = record(grid, "TTTT")
    data.update({f"d{bank}_0": trapezoid(grid, CARRIER, 0.5 * CARRIER, 0.0) for bank in range(3)})
    fails(write(tmp_path / "tones.dat", grid, data), "TTTT", reason="Fc/3 tone of d0_0")


def test_absent_bank_fc3_tone(tmp_path, grid):
    data = record(grid, "TT00")
    for bank in range(3):
        data[f"d{bank}_1"] = trapezoid(grid, FC3, 0.5 * FC3, INTERLEAVE[bank] + 0.5 * FC3)
    fails(write(tmp_path / "tones.dat", grid, data), "TT00", reason="Fc/3 tone of bank 0")


@pytest.mark.parametrize("divisor, level, reason", [
    ("load", -18.5, None), ("load", -21.5, "load carrier"),
    ("cell", -18.5, None), ("cell", -21.5, "Fc/3 tone of d0_0"),
    ("bank", -18.5, None), ("bank", -21.5, "Fc/3 tone of bank 0"),
    ("sum", -18.5, None), ("sum", -21.5, "Fc sum of the banks"),
])
def test_absent_tone_limit(tmp_path, grid, divisor, level, reason):
    ratio = 10 ** (level / 20)
    code = {"load": "FFFF", "bank": "TT00"}.get(divisor, "TTTT")
    full_scale = math.sqrt(0.1) * 10 ** (16.7 / 20)
    data = record(grid, code, load=tone(grid, ratio * full_scale if divisor == "load" else 1.0, FC))
    if divisor == "cell":
        data.update({f"d{bank}_0": ratio * (data[f"d{bank}_0"] - VDD / 2) + VDD / 2 for bank in range(3)})

    # Turn position 1 until the two Fc/3 tones of a bank nearly cancel
    if divisor == "bank":
        turn = math.acos(ratio) / math.pi * FC3
        data.update({f"d{bank}_1": trapezoid(grid, FC3, 0.5 * FC3, INTERLEAVE[bank] + turn) for bank in range(3)})

    # Shorten the duty until the third harmonic nearly vanishes
    if divisor == "sum":
        data.update(cell_waves(grid, code, duty=(math.pi - math.asin(ratio)) / (3 * math.pi)))

    if reason is None:
        passes(write(tmp_path / "tones.dat", grid, data), code)
    else:
        fails(write(tmp_path / "tones.dat", grid, data), code, reason=reason)


# Bad records

def test_truncated_record(tmp_path):
    grid = time_grid(5.9 * FC3)
    fails(write(tmp_path / "tones.dat", grid, record(grid)), "TTTT", reason="too short")
    passes(tmp_path / "tones.dat", "TTTT", "--periods", "5")


def test_record_cut_mid_line(tmp_path, grid):
    path = write(tmp_path / "tones.dat", grid, record(grid))
    text = path.read_text()
    path.write_text(text[: len(text) - 100])
    fails(path, "TTTT", reason="garbled")


def test_missing_file(tmp_path):
    fails(tmp_path / "absent.dat", "TTTT", reason="no data file")


@pytest.mark.parametrize("name, reason", [
    ("garbled_field.dat", "garbled"),
    ("short_row.dat", "garbled"),
    ("no_names.dat", "no column names"),
    ("missing_column.dat", "lacks columns d2_3"),
    ("nan_value.dat", "nan in isupply"),
    ("separate_scales.dat", "repeats columns"),
])
def test_bad_files(name, reason):
    fails(CASES / name, "TTTT", "--periods", "1", reason=reason)


def test_default_data_path(tmp_path, grid, monkeypatch):
    write(tmp_path / "tones.dat", grid, record(grid))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    figures = passes(None, "TTTT")
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_command_line(tmp_path, grid):
    path = write(tmp_path / "tones.dat", grid, record(grid, "FFTT"))
    command = [sys.executable, str(SCRIPT), "--code", "FFX", "--data", str(path), "--fc", "915meg"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2 and "four of F, T, 0" in result.stderr

    command[3] = "fftt"
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    names = [FIGURE.match(line).group(1) for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert names == ["pout_dbm", "pdc_mw", "eff_pct", "harm3_dbc", "spur1_dbc", "spur2_dbc", "spur_dbc",
                     "bank_dbc", "h3_ratio", "h3_loaded", "phase_err_deg", "step0_deg", "amp0_pct", "step1_deg",
                     "amp1_pct", "step2_deg", "amp2_pct", "vmax_v", "vmin_v", "past_v", "turnon_past_v",
                     "ripple_mv", "vss_max_v", "vss_min_v"]

    result = subprocess.run(command[:-4] + ["--data", str(tmp_path / "absent.dat")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1 and result.stdout.count(" = ") == 0


# Wake-up

RELEASE = 5e-9
ASSERT = RELEASE + 120 * CARRIER
WAKE = ["--pd-release", "5n", "--pd-assert", f"{ASSERT:.12e}"]


def write_wake(path, code, start, settled=None):
    """Off until start with bank 2 inverted until settled, and off from pd-assert with stray extremes."""
    grid = time_grid(ASSERT + 3e-9, seed=3, shortest=2e-12, longest=7e-12)
    on = (grid >= start) & (grid < ASSERT)
    delays = [0.0, CARRIER, 2 * CARRIER]
    if settled is not None:
        delays[2] = delays[2] + np.where(grid < settled, 0.5 * FC3, 0.0)
    data = record(grid, code, load=tone(grid, 1.0, FC, 0.4) * on)
    data.update({name: wave * on for name, wave in cell_waves(grid, code, delays=delays).items()})
    data["d2_3"] = data["d2_3"] + 2.4 * np.exp(-(((grid - ASSERT - 1e-9) / 20e-12) ** 2))
    data["d1_1"] = data["d1_1"] - 0.3 * np.exp(-(((grid - ASSERT - 2e-9) / 20e-12) ** 2))
    return write(path, grid, data)


@pytest.fixture(scope="module")
def carrier_wake(tmp_path_factory):
    return write_wake(tmp_path_factory.mktemp("wake") / "tones.dat", "FFFF", RELEASE + 40.5 * CARRIER)


def test_wake_on_amplitude(carrier_wake):
    figures = passes(carrier_wake, "FFFF", *WAKE)
    assert figures["wake_ns"] == pytest.approx(44 * CARRIER * 1e9, abs=1e-3)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert figures["vmax_v"] == pytest.approx(2.4, abs=0.01)
    assert figures["vmin_v"] == pytest.approx(-0.3, abs=0.01)

    # Keep the stray extremes after pd-assert out of the turn-on and steady figures
    assert figures["off_past_v"] == pytest.approx(0.6, abs=0.01)
    assert figures["past_v"] < 0.01 and figures["turnon_past_v"] < 0.01


def test_wake_record_ends_before_assert(carrier_wake):
    fails(carrier_wake, "FFFF", "--pd-release", "5n", "--pd-assert", "200n", reason="before 200.000 ns")


def test_wake_window_before_release(carrier_wake):
    fails(carrier_wake, "FFFF", "--pd-release", "120n", "--pd-assert", f"{ASSERT:.12e}", reason="pd-release")


def test_wake_on_bank_phase(tmp_path):
    path = write_wake(tmp_path / "tones.dat", "TTTT", RELEASE + 40.5 * CARRIER, RELEASE + 79.99 * CARRIER)
    figures = passes(path, "TTTT", *WAKE)
    assert figures["wake_ns"] == pytest.approx(83 * CARRIER * 1e9, abs=1e-3)
    assert figures["phase_err_deg"] < 0.05


def test_wake_never_settles(tmp_path):
    path = write_wake(tmp_path / "tones.dat", "TTTT", RELEASE + 40.5 * CARRIER, ASSERT - 2 * CARRIER)
    fails(path, "TTTT", *WAKE, "--periods", "1", reason="not settled")
