# Interleaving SFDR of the model against the closed form

import argparse
import math
import os
import re
import shlex
import subprocess
import sys

FC_HZ = 915e6
MODEL = "vvp -n build/model/txpa_model_run.vvp"
MODEL_SOURCES = ["model/txpa_model.sv", "model/txpa_model_run.sv"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NOISE = [re.compile(r"^txpa_model_run: "), re.compile(r"^\S+:\d+: \$finish called at ")]
CHECK_LEVELS_DBC = [-60.0, -50.0, -40.0, -30.0, -20.0]
NETWORK_STEP_S = 40e-12
PHASE_RISE_S = 295e-12
PHASE_FALL_S = 292.2e-12


class Failure(Exception):
    pass


def progress(text):
    print(f"sfdr: {text}", flush=True)


# Closed forms
# Zhang and Chen, A Watt-Level Phase-Interleaved Multi-Subharmonic Switching
# Digital Power Amplifier, Section II.C. Both take one bank's error with the
# other two ideal, and hold for the banks' source voltages into an all-pass
# combiner.

def amplitude_sfdr_db(error):
    """Eq. (14): one bank's amplitude is (1 + error) times the others'."""
    if error == 0.0 or error <= -3.0:
        raise ValueError(f"no finite SFDR for an amplitude error of {error}")
    return 20.0 * math.log10(abs(3.0 + error) / (3.0 * abs(error)))


def phase_sfdr_db(dtheta):
    """Eq. (19): one bank's Fc/3 phase is off by dtheta radians, so its Fc by 3 dtheta."""
    # dtheta is the error at Fc/3, so the paper's 1.8 degrees at Fc is 0.6 degrees here. The text of
    # eq. (18) has 5 + cos(3 dtheta), but three carriers in phase give 5 + 4 cos(3 dtheta), as eq. (19) uses.

    # Take 1 - cos(dtheta) as 2 sin^2(dtheta / 2), which keeps its digits at small angles
    residue = 2.0 * math.sin(0.5 * dtheta) ** 2
    if residue == 0.0:
        raise ValueError(f"no finite SFDR for a phase error of {dtheta} rad")
    return 10.0 * math.log10((5.0 + 4.0 * math.cos(3.0 * dtheta)) / (18.0 * residue))


def delay_phase(delay_s, fc_hz=FC_HZ):
    """Phase error at Fc/3, in radians, of a delay of one bank's Fc/3 wave."""
    return 2.0 * math.pi * (fc_hz / 3.0) * delay_s


def solve(function, target_db, low, high):
    """Argument in [low, high] where a falling function of it reaches target_db."""
    if not function(low) >= target_db >= function(high):
        raise ValueError(f"{target_db} dB is outside [{function(high):.2f}, {function(low):.2f}] dB")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if function(middle) > target_db:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def amplitude_for(spur_dbc, sign=1.0):
    return sign * solve(lambda error: amplitude_sfdr_db(sign * error), -spur_dbc, 1e-9, 1.0)


def delay_for(spur_dbc, fc_hz=FC_HZ):
    period = 3.0 / fc_hz
    return solve(lambda delay: phase_sfdr_db(delay_phase(delay, fc_hz)), -spur_dbc, 1e-15, 0.1 * period)


# Model runs

def parse_figures(text, names):
    """Figures of one model run; every line is a figure or the simulator's own."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or any(pattern.match(line) for pattern in NOISE):
            continue
        match = FIGURE.match(line)
        if not match:
            raise Failure(f"model output line {number} is not \"name = value\": {line}")
        name, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise Failure(f"model output line {number} has no number: {line}")
        if not math.isfinite(number_value):
            raise Failure(f"model output line {number} holds {value}")
        if name in figures:
            raise Failure(f"model output gives {name} twice")
        figures[name] = number_value
    missing = [name for name in names if name not in figures]
    if missing:
        raise Failure(f"model output lacks {', '.join(missing)}")
    return figures


def run_model(model, code, settings, names, params=None):
    command = shlex.split(model) + [f"+code={code}"]
    if params:
        command.append(f"+params={params}")
    command += [f"+{name}={value:.9g}" for name, value in settings.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"{' '.join(command)}: {error}")
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise Failure(f"{' '.join(command)} exited with {result.returncode}: {' | '.join(tail)}")
    return parse_figures(result.stdout, names)


def build_model(folder):
    """Compile the model's sources into folder; return the command that runs it."""
    image = os.path.join(folder, "txpa_model_run.vvp")
    command = ["iverilog", "-g2012", "-s", "txpa_model_run", "-o", image, *MODEL_SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise Failure(f"{' '.join(command)}: {error}")
    if result.returncode != 0:
        raise Failure(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")
    return f"vvp -n {shlex.quote(image)}"


# Grid

def check_grid(levels=CHECK_LEVELS_DBC):
    """Amplitude errors and delays whose closed-form spurs sit at the levels.

    The amplitude error alternates in sign and the banks take turns, so that
    every bank's arguments and both signs act.
    """
    points = []
    for index, level in enumerate(levels):
        sign = 1.0 if index % 2 == 0 else -1.0
        error = round(amplitude_for(level, sign), 6)
        points.append({"kind": "amplitude", "bank": index % 3, "amplitude": error, "delay_ps": 0.0,
                       "closed_dbc": -amplitude_sfdr_db(error)})
    for index, level in enumerate(levels):
        delay_ps = round(delay_for(level) * 1e12, 3)
        points.append({"kind": "phase", "bank": (index + 1) % 3, "amplitude": 0.0, "delay_ps": delay_ps,
                       "closed_dbc": -phase_sfdr_db(delay_phase(delay_ps * 1e-12))})
    return points


def settings(point):
    bank = point["bank"]
    if point["kind"] == "amplitude":
        return {f"amp{bank}": point["amplitude"]}
    return {f"skew{bank}_ps": point["delay_ps"]}


def worst_error(points, figure="src_fc3_dbc"):
    """The point whose model figure is furthest from the closed form, and that distance."""
    if not points:
        raise Failure("no grid point was run")
    worst = max(points, key=lambda point: abs(point[figure] - point["closed_dbc"]))
    return worst, abs(worst[figure] - worst["closed_dbc"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model spur against the closed-form interleaving SFDR")
    parser.add_argument("--model", help="command that runs txpa_model_run (default: build it from the sources"
                                            " into $SIGNOFF_DIR)")
    parser.add_argument("--params", help="parameter file of the model (default: its own, with a 40 ps step)")
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        model = arguments.model
        if model is None:
            progress("building the model")
            model = build_model(folder)

        # Run the network at a 40 ps step, with the banks' phases matched
        # The source figures come from the switching instants, not from the network, and read the
        # same to 0.001 dB at the default 10 ps and at 40 ps, which takes a third of the time.
        # The model's typical divider delays differ by 0.9 ps from bank to bank, a -62 dBc
        # residue of their own, so every bank takes the same delays and the injected error is
        # the only one.
        params = arguments.params
        if params is None:
            params = os.path.join(folder, "sfdr.params")
            with open(params, "w") as handle:
                handle.write(f"step_s = {NETWORK_STEP_S:g}\n")
                for bank in range(3):
                    handle.write(f"ph_rise{bank}_s = {PHASE_RISE_S:g}\nph_fall{bank}_s = {PHASE_FALL_S:g}\n")
        points = check_grid()
        progress(f"{len(points)} runs, all cells at Fc/3, one bank in error at a time,"
                 " compared on the bank sources (src_fc3_dbc)")
        for point in points:
            point.update(run_model(model, "TTTT", settings(point), ["src_fc3_dbc"], params))
            point["difference_db"] = point["src_fc3_dbc"] - point["closed_dbc"]
            print(f"grid {point['kind']:9s} bank {point['bank']} amplitude {point['amplitude']:+.6f}"
                  f" delay {point['delay_ps']:7.3f} ps closed {point['closed_dbc']:8.3f} dBc"
                  f" model {point['src_fc3_dbc']:8.3f} dBc difference {point['difference_db']:+.4f} dB",
                  flush=True)
        worst, error = worst_error(points)
    except Failure as failure:
        print(f"sfdr: {failure}", file=sys.stderr)
        return 1

    progress(f"worst at {worst['kind']} bank {worst['bank']}, closed {worst['closed_dbc']:.3f} dBc")
    print(f"error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
