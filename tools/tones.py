# Carrier and spur tones of a transient record

import argparse
import math
import os
import re
import sys
import warnings

import numpy as np

LOAD_OHM = 50.0
ABSENT_DB = 20.0
SETTLED_DB = 0.5
SETTLED_DEG = 5.0
RATIO_FLOOR = 1e-15
DRIVERS = [f"d{bank}_{position}" for bank in range(3) for position in range(4)]
COLUMNS = ["time", "vload", "isupply", "vsupply", "vddm", "vssm", "estore"] + DRIVERS
TOPS = ["txo0", "txo1", "txo2"]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class Failure(Exception):
    pass


def progress(text):
    print(f"tones: {text}", flush=True)


def spice_number(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?\s*", text.lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def mode_code(text):
    code = text.upper()
    if len(code) != 4 or any(mode not in "FT0" for mode in code):
        raise argparse.ArgumentTypeError(f"code must be four of F, T, 0: {text}")
    return code


# Reading

def read_record(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise Failure(f"no data file {path}")
    try:
        with open(path, encoding="ascii") as handle:
            header = handle.readline().split()
            body = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")

    if not header:
        raise Failure(f"{path} is empty")
    if header[0] != "time":
        raise Failure(f"{path} has no column names (write it with wr_vecnames and wr_singlescale)")
    repeated = sorted({name for name in header if header.count(name) > 1})
    if repeated:
        raise Failure(f"{path} repeats columns {', '.join(repeated)} (write it with wr_singlescale)")
    missing = [name for name in columns if name not in header]
    if missing:
        raise Failure(f"{path} lacks columns {', '.join(missing)}")

    # Parse the body in one pass; numpy names the bad row and field
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(body.splitlines(), ndmin=2)
    except ValueError as error:
        raise Failure(f"{path} is garbled: {str(error).split(';')[0]}")
    if table.shape[0] < 2:
        raise Failure(f"{path} holds fewer than two time points")
    if table.shape[1] != len(header):
        raise Failure(f"{path} has {table.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise Failure(f"{path} holds {table[row, column]} in {header[column]} at data row {row + 1}")

    record = {name: table[:, header.index(name)] for name in columns}
    if np.any(np.diff(record["time"]) < 0):
        raise Failure(f"{path} has time running backwards")
    return record


# Tones

def cubic_kernel(theta):
    """(sin x - x cos x) / x^3, by its series near zero."""
    small = np.abs(theta) < 1e-3
    safe = np.where(small, 1.0, theta)
    exact = (np.sin(safe) - safe * np.cos(safe)) / safe**3
    return np.where(small, 1.0 / 3.0 - theta**2 / 30.0, exact)


def clip(time, rows, start, stop):
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    ends = np.array([[np.interp(start, time, row), np.interp(stop, time, row)] for row in rows])
    points = np.concatenate(([start], time[first:last], [stop]))
    values = np.concatenate((ends[:, :1], rows[:, first:last], ends[:, 1:]), axis=1)
    return points, values


def phasors(time, rows, start, stop, freqs):
    """Peak phasors of each row over [start, stop], exact for piecewise-linear data."""
    points, values = clip(time, np.atleast_2d(rows), start, stop)
    step = np.diff(points)
    middle = 0.5 * (points[:-1] + points[1:])
    level = 0.5 * (values[:, :-1] + values[:, 1:])
    rise = np.diff(values, axis=1)
    result = np.empty((values.shape[0], len(freqs)), dtype=complex)
    for index, freq in enumerate(freqs):
        omega = 2.0 * math.pi * freq
        theta = 0.5 * omega * step
        segment = level * step * np.sinc(theta / math.pi) - 0.25j * rise * cubic_kernel(theta) * omega * step**2
        result[:, index] = (segment * np.exp(-1j * omega * middle)).sum(axis=1)
    return result * 2.0 / (stop - start)


def mean(time, values, start, stop):
    points, clipped = clip(time, np.atleast_2d(values), start, stop)
    return float(np.sum(0.5 * (clipped[0, 1:] + clipped[0, :-1]) * np.diff(points))) / (stop - start)


def wrap_deg(angle):
    return 180.0 - ((180.0 - angle) % 360.0)


def phase_error(bank_tones):
    """Worst departure of the bank-to-bank Fc/3 phase steps from 120 degrees."""
    angles = np.degrees(np.angle(bank_tones))
    steps = [wrap_deg(angles[bank - 1] - angles[bank]) for bank in range(3)]
    return max(abs(wrap_deg(step - 120.0)) for step in steps)


def crossings(time, values, level):
    """Times where values cross level, linearly interpolated, with the sense of each (+1 rising)."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level[index] - values[index]) / (values[index + 1] - values[index])
    instants = time[index] + fraction * (time[index + 1] - time[index])
    return instants, np.where(above[index + 1], 1, -1)


def switching_phasors(time, values, level, start, stop, freqs):
    """Peak phasors of the 0-to-1 wave that switches where values cross level."""
    instants, senses = crossings(time, values, level)
    inside = (instants > start) & (instants < stop)
    instants, senses = instants[inside], senses[inside]
    high = np.interp(start, time, values) > np.interp(start, time, level)
    edges = list(zip(instants, senses))
    if high:
        edges.insert(0, (start, 1))
    if edges and edges[-1][1] == 1:
        edges.append((stop, -1))
    result = np.zeros(len(freqs), dtype=complex)
    for index, freq in enumerate(freqs):
        omega = 2.0 * math.pi * freq
        for instant, sense in edges:
            result[index] += sense * np.exp(-1j * omega * instant) / (1j * omega)
    return result * 2.0 / (stop - start)


def db(ratio):
    return 20.0 * math.log10(max(ratio, RATIO_FLOOR))


def dbm(amplitude):
    return 10.0 * math.log10(max(amplitude**2 / (2.0 * LOAD_OHM) / 1e-3, RATIO_FLOOR))


def require(level, implied, what):
    if level < implied * 10.0 ** (-ABSENT_DB / 20.0):
        raise Failure(
            f"{what} is {db(level / implied):.1f} dB against the {implied:.4g} V that the code implies"
            f" (limit -{ABSENT_DB:g} dB)")


# Analysis

class Analysis:
    def __init__(self, record, code, fc, periods, full_dbm):
        self.record = record
        self.code = code
        self.fc = fc
        self.carrier_period = 1.0 / fc
        self.fc3_period = 3.0 / fc
        self.periods = periods
        self.full_dbm = full_dbm
        self.n_fc = code.count("F")
        self.n_fc3 = code.count("T")
        self.amplitude = (self.n_fc + self.n_fc3 / 3.0) / 4.0
        self.time = record["time"]
        self.load = record["vload"]
        self.banks = np.array([
            np.mean([record[f"d{bank}_{position}"] for position in range(4)], axis=0) for bank in range(3)])
        self.freqs = [fc / 3.0, 2.0 * fc / 3.0, fc, 3.0 * fc]

    def window(self, end):
        start = end - self.periods * self.fc3_period
        slack = 1e-6 * self.fc3_period
        if end > self.time[-1] + slack:
            raise Failure(f"record ends at {self.time[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
        if start < self.time[0] - slack:
            raise Failure(
                f"record of {(self.time[-1] - self.time[0]) * 1e9:.3f} ns is too short for"
                f" {self.periods} Fc/3 periods ending at {end * 1e9:.3f} ns")
        return max(start, self.time[0]), min(end, self.time[-1])

    def figures(self, start, stop):
        record = self.record
        time = self.time
        figures = {}

        load = phasors(time, self.load, start, stop, self.freqs)[0]
        # Take the supply power at the source, less the change over the window of the
        # energy stored in the board and the package (estore, pJ), so that their ring
        # after turn-on does not count as power drawn
        power = record["vsupply"] * record["isupply"]
        stored = 1e-12 * (np.interp(stop, time, record["estore"]) - np.interp(start, time, record["estore"]))
        supply = mean(time, power, start, stop) - stored / (stop - start)
        vdd = mean(time, record["vsupply"], start, stop)
        if vdd <= 0.0:
            raise Failure(f"mean supply voltage is {vdd:.4g} V")
        carrier = abs(load[2])
        figures["pout_dbm"] = dbm(carrier)
        figures["pdc_mw"] = supply * 1e3

        # Check the load carrier against the code
        if self.amplitude > 0.0:
            implied = math.sqrt(2.0 * LOAD_OHM * 1e-3) * 10.0 ** (self.full_dbm / 20.0) * self.amplitude
            require(carrier, implied, "load carrier")
            if supply <= 0.0:
                raise Failure(f"supply power is {supply * 1e3:.4g} mW, no efficiency")
            figures["eff_pct"] = 100.0 * carrier**2 / (2.0 * LOAD_OHM) / supply
            figures["harm3_dbc"] = db(abs(load[3]) / carrier)

        # Check the Fc/3 cell and bank tones
        if self.n_fc3:
            cell = self.code.index("T")
            cells = np.array([record[f"d{bank}_{cell}"] for bank in range(3)])
            cell_tones = phasors(time, cells, start, stop, [self.fc / 3.0, self.fc])
            for bank in range(3):
                require(abs(cell_tones[bank, 0]), 2.0 / math.pi * vdd, f"Fc/3 tone of d{bank}_{cell}")
            loaded = np.abs(cell_tones[:, 1]) / np.abs(cell_tones[:, 0])

            # Take the ratio from the cell's switching instants, which the switch's IR drop does not move
            middle = 0.5 * (record["vddm"] + record["vssm"])
            switching = np.array([
                switching_phasors(time, cells[bank], middle, start, stop, [self.fc / 3.0, self.fc])
                for bank in range(3)])
            for bank in range(3):
                require(abs(switching[bank, 0]), 2.0 / math.pi, f"Fc/3 switching of d{bank}_{cell}")
            ratios = np.abs(switching[:, 1]) / np.abs(switching[:, 0])

            bank_tones = phasors(time, self.banks, start, stop, self.freqs[:3])
            for bank in range(3):
                require(abs(bank_tones[bank, 0]), 2.0 / math.pi * vdd * self.n_fc3 / 4.0,
                        f"Fc/3 tone of bank {bank}")
            total = bank_tones.sum(axis=0)
            require(abs(total[2]), 3.0 * 2.0 / math.pi * vdd * self.amplitude, "Fc sum of the banks")

            figures["spur1_dbc"] = db(abs(load[0]) / carrier)
            figures["spur2_dbc"] = db(abs(load[1]) / carrier)
            figures["spur_dbc"] = max(figures["spur1_dbc"], figures["spur2_dbc"])
            figures["bank_dbc"] = db(max(abs(total[0]), abs(total[1])) / abs(total[2]))
            figures["h3_ratio"] = ratios[np.argmax(np.abs(ratios - 1.0 / 3.0))]
            figures["h3_loaded"] = loaded[np.argmax(np.abs(loaded - 1.0 / 3.0))]
            figures["phase_err_deg"] = phase_error(bank_tones[:, 0])

            # Print each bank's phase step and amplitude error
            angles = np.degrees(np.angle(bank_tones[:, 0]))
            levels = np.abs(bank_tones[:, 0])
            for bank in range(3):
                figures[f"step{bank}_deg"] = wrap_deg(wrap_deg(angles[bank - 1] - angles[bank]) - 120.0)
                figures[f"amp{bank}_pct"] = 100.0 * (levels[bank] / levels.mean() - 1.0)

        # Take driver extremes over the whole record
        drivers = np.array([record[name] for name in DRIVERS])
        figures["vmax_v"] = float(drivers.max())
        figures["vmin_v"] = float(drivers.min())

        # Split the excursion past the macro's rails into steady state and turn-on
        past = np.maximum(drivers - record["vddm"], record["vssm"] - drivers).max(axis=0)
        steady = (time >= start) & (time <= stop)
        figures["past_v"] = float(past[steady].max())
        if np.any(time < start):
            figures["turnon_past_v"] = float(past[time < start].max())
        if np.any(time > stop):
            figures["off_past_v"] = float(past[time > stop].max())

        # Take the ripple on the macro's supply, and its vss against the board
        rail = (record["vddm"] - record["vssm"])[steady]
        figures["ripple_mv"] = 1e3 * float(rail.max() - rail.min())
        figures["vss_max_v"] = float(record["vssm"][steady].max())
        figures["vss_min_v"] = float(record["vssm"][steady].min())

        # Take the bank outputs' extremes over the whole record, for the pads' clamps
        if all(name in record for name in TOPS):
            tops = np.array([record[name] for name in TOPS])
            figures["txo_max_v"] = float(tops.max())
            figures["txo_min_v"] = float(tops.min())
        self.vdd = vdd
        self.final = carrier
        return figures

    def wake(self, release, assert_time):
        if self.amplitude == 0.0:
            raise Failure("wake-up needs a code with a carrier")
        if release < self.time[0]:
            raise Failure(f"record starts after pd-release at {release * 1e9:.3f} ns")
        count = int(math.floor((assert_time - release - self.fc3_period) / self.carrier_period + 1e-6)) + 1
        if count < 1:
            raise Failure("no whole Fc/3 period between pd-release and pd-assert")
        progress(f"{count} wake windows from {release * 1e9:.3f} ns")

        # Judge each sliding window
        passed = []
        for index in range(count):
            start = release + index * self.carrier_period
            stop = start + self.fc3_period
            carrier = abs(phasors(self.time, self.load, start, stop, [self.fc])[0, 0])
            good = carrier > 0.0 and abs(db(carrier / self.final)) <= SETTLED_DB
            if good and self.n_fc3:
                tones = phasors(self.time, self.banks, start, stop, [self.fc / 3.0])[:, 0]
                implied = 2.0 / math.pi * self.vdd * self.n_fc3 / 4.0
                present = np.all(np.abs(tones) >= implied * 10.0 ** (-ABSENT_DB / 20.0))
                good = bool(present) and phase_error(tones) <= SETTLED_DEG
            passed.append(good)

        failing = [index for index, good in enumerate(passed) if not good]
        if failing and failing[-1] == count - 1:
            raise Failure(f"output not settled in the last window before pd-assert at {assert_time * 1e9:.3f} ns")
        first = failing[-1] + 1 if failing else 0
        return (first * self.carrier_period + self.fc3_period) * 1e9


def run(arguments):
    path = arguments.data
    if path is None:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tones.dat")
    progress(f"reading {path}")
    record = read_record(path, COLUMNS + (TOPS if arguments.txo else []))
    time = record["time"]
    progress(f"{len(time)} points from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, code {arguments.code}")

    analysis = Analysis(record, arguments.code, arguments.fc, arguments.periods, arguments.full_dbm)
    end = time[-1] if arguments.pd_assert is None else arguments.pd_assert
    start, stop = analysis.window(end)
    if arguments.pd_release is not None and start < arguments.pd_release:
        raise Failure(f"fewer than {arguments.periods} Fc/3 periods between pd-release and the window's end")
    progress(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns, {arguments.periods} Fc/3 periods")
    figures = analysis.figures(start, stop)

    # Time the wake-up from pd-release
    if arguments.pd_release is not None:
        figures["wake_ns"] = analysis.wake(arguments.pd_release, end)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Carrier and spur tones of a transient record")
    parser.add_argument("--code", type=mode_code, required=True, help="F, T or 0 for positions 0 to 3")
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/tones.dat)")
    parser.add_argument("--fc", type=spice_number, default=915e6)
    parser.add_argument("--periods", type=int, default=6, help="whole Fc/3 periods to analyse")
    parser.add_argument("--pd-release", type=spice_number, help="power-down release time, s")
    parser.add_argument("--pd-assert", type=spice_number, help="power-down assertion time, s")
    parser.add_argument("--full-dbm", type=float, default=16.7, help="load carrier at full scale, dBm")
    parser.add_argument("--txo", action="store_true", help="the record holds txo0 to txo2; print their extremes")
    arguments = parser.parse_args(argv)
    if arguments.periods < 1:
        parser.error("--periods must be at least 1")
    if arguments.fc <= 0.0:
        parser.error("--fc must be positive")
    if None not in (arguments.pd_release, arguments.pd_assert) and arguments.pd_assert <= arguments.pd_release:
        parser.error("--pd-assert must come after --pd-release")

    try:
        run(arguments)
    except Failure as failure:
        print(f"tones: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
