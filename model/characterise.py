# Model characterisation at one corner

import math
import os
import re
import subprocess
import sys

CARRIER_HZ = 915e6
DECKS = "bench/model"
PEAK_DECK = "bench/peak.spice"
CORE = "design/txpa_core.spice"
PACKAGE = "bench/package.spice"
COMBINER = "bench/combiner.spice"
DECAP = {"rdamp": {"vdd": "decap_vdd", "dec_g": "decap_gate"}, "xdec": {"vss": "0", "dec_g": "decap_gate"}}
RETURN = {"rrtn0": {"rtn0": "return_pin", "vss": "0"}}
COMBINER_PARAMS = {"combiner_lp": "l_primary_h", "combiner_ls": "l_secondary_h", "combiner_k": "k_coupling",
                   "combiner_q": "q_coil", "combiner_ctune": "c_tune_f"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
MODEL_SOURCES = ["model/txpa_model.sv", "model/txpa_model_run.sv"]
KIT_MODELS = re.compile(r"sky130_fd_pr|libs\.tech|/models/", re.I)
EDGE_LEVELS = (0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.98)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Failure(Exception):
    pass


def progress(text):
    print(f"characterise: {text}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Failure(f"${name} is not set; run this as the command of bench model under signoff")
    return value


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{what} is not a number: {text}")
    if not math.isfinite(value):
        raise Failure(f"{what} is {value}")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


# Decks

def deck_lines(path, top=True, parents=()):
    """The deck with the project's includes read in, less its title, comments and .end."""
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle.read().split("\n")]
    if top and lines and not lines[0].startswith("."):
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.lower() not in ("", ".end"):
                yield line
            continue
        name = os.path.expandvars(match.group(2))
        if KIT_MODELS.search(name):
            continue
        if match.group(1).lower() == "lib":
            raise Failure(f"{path}: a deck takes no .lib of its own: {line}")
        beside = os.path.join(os.path.dirname(path), name)
        other = beside if os.path.exists(beside) else name
        if not os.path.exists(other):
            raise Failure(f"{path}: no file for {line}")
        if other not in parents:
            yield from deck_lines(other, False, (*parents, path))


def without_cells(lines, cells):
    """Drop the deck's own definitions of the cells that the netlist gives."""
    kept, inside = [], []
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            inside.append(words[1].lower())
        if not any(name in cells for name in inside):
            kept.append(line)
        if first == ".ends" and inside:
            inside.pop()
    return kept


def netlist_cells(path):
    with open(path) as handle:
        return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read())}


def run_spice(name, body, folder, header, netlist, vdd):
    """Run one deck through the corner's header and netlist; return its log."""
    os.makedirs(folder, exist_ok=True)
    with open(header) as handle:
        header_text = handle.read()
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}, model characterisation\n")
        handle.write(header_text)
        handle.write(f'.include "{netlist}"\n')
        handle.write("\n".join(body) + "\n")
        handle.write(f".param vdd={vdd}\n.end\n")
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise Failure(f"ngspice exited {result.returncode} on {name}; see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*\bfailed!", line)]
    if errors:
        raise Failure(f"ngspice reported on {name}: {errors[0].strip()} (see {log})")
    return text


def block(name, wanted, context, params=None, extra=()):
    """One block deck of bench/model; returns the figures it must print."""
    header, netlist, vdd, folder = context
    body = list(deck_lines(os.path.join(DECKS, f"{name}.spice")))
    control = next((index for index, line in enumerate(body) if line.lower().startswith(".control")), len(body))
    body[control:control] = list(extra)
    body += [f".param {key}={value}" for key, value in (params or {}).items()]
    progress(f"simulating {name}")
    text = run_spice(name, body, os.path.join(folder, "blocks"), header, netlist, vdd)
    found = figures(text)
    missing = [key for key in wanted if key not in found]
    if missing:
        raise Failure(f"{name} printed no {', '.join(missing)}")
    return {key: number(found[key], f"{name}: {key}") for key in wanted}


def core_devices(names):
    """The named instances of txpa_core, with their nodes renamed."""
    found = {}
    for line in deck_lines(CORE, False):
        words = line.split()
        if words and words[0].lower() in names:
            rename = names[words[0].lower()]
            count = 3 if words[0].lower().startswith("r") else 5
            words[1:count] = [rename.get(node, node) for node in words[1:count]]
            found[words[0].lower()] = " ".join(words)
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"{CORE} has no {', '.join(missing)}")
    return list(found.values())


def package(name):
    """One element value of the package model, in SI units."""
    with open(PACKAGE) as handle:
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([\d.]+)(n|p)?\s*$", handle.read())
    if not match:
        raise Failure(f"{PACKAGE} has no element {name}")
    return float(match.group(1)) * {"n": 1e-9, "p": 1e-12, None: 1.0}[match.group(2)]


def spice_value(text, what):
    """A SPICE number with its scale suffix, in SI units."""
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise Failure(f"{what} is not a SPICE number: {text}")
    return number(match.group(1), what) * SCALE.get((match.group(2) or "").lower(), 1.0)


def combiner():
    """The combiner's coils, coupling, tuning capacitor and load, in the model's names and SI units."""
    lines = list(deck_lines(COMBINER, False))
    values = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(words[1:])):
                if not value.startswith("{"):
                    values[name.lower()] = spice_value(value, f"{COMBINER}: {name}")
    missing = [name for name in (*COMBINER_PARAMS, "combiner_f") if name not in values]
    if missing:
        raise Failure(f"{COMBINER} sets no {', '.join(missing)}")

    # The coils' resistance is omega L / Q at combiner_f, and the model takes it at the carrier
    if abs(values["combiner_f"] - CARRIER_HZ) > 1.0:
        raise Failure(f"{COMBINER} takes its coil Q at {values['combiner_f']:g} Hz, not the carrier's {CARRIER_HZ:g} Hz")
    params = {model: values[name] for name, model in COMBINER_PARAMS.items()}
    # Take the load of the three-way combiner, not of its one-bank share
    inside, load = False, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == "txpa_combiner"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == "rload":
            load.append(words)
    if len(load) != 1 or len(load[0]) != 4:
        raise Failure(f"{COMBINER} has no single load resistor rload in txpa_combiner")
    params["r_load_ohm"] = spice_value(load[0][3], f"{COMBINER}: rload")
    for name, value in params.items():
        if not value > 0.0:
            raise Failure(f"{COMBINER}: {name} comes out at {value:g}")
    return params


def wire_load(name):
    """An estimated wire load of txpa_core, in farads."""
    with open(CORE) as handle:
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+([\d.]+)f\s*$", handle.read())
    if not match:
        raise Failure(f"{CORE} has no wire load {name}")
    return float(match.group(1)) * 1e-15


def array_probe(netlist):
    """txpa_array of the netlist as txpa_array_probe, with the first cell's final gates as two more ports."""
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    match = re.search(r"(?ims)^\.subckt\s+txpa_array\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise Failure(f"{netlist} has no txpa_array")
    ports = match.group(1).split()
    body = [line for line in match.group(2).split("\n") if line.strip() and not line.startswith("*")]

    # The first plate follows vdd, vss and the four pg and ng pairs
    plate = ports[10]
    gates = {}
    for line in body:
        words = line.split()
        # The bleed device's gate is a port; the final devices' gates are not
        if len(words) > 5 and words[0][0] in "xXmM" and words[1] == plate and words[2] not in ports:
            model = words[5].lower()
            side = "up" if "pfet" in model else "down" if "nfet" in model else None
            if side in gates and gates[side] != words[2]:
                raise Failure(f"txpa_array in {netlist}: the first plate has two {side} gates")
            if side:
                gates[side] = words[2]
    if set(gates) != {"up", "down"}:
        raise Failure(f"txpa_array in {netlist}: no final device on {plate}; the model needs the extracted array")
    return [f".subckt txpa_array_probe {' '.join(ports)} {gates['up']} {gates['down']}", *body, ".ends"]


# Gate edges of the held cell

def crossing(times, values, level, start, stop, rising):
    """First time in (start, stop) at which values cross level in the given sense."""
    for n in range(1, len(times)):
        if times[n] <= start or times[n - 1] >= stop:
            continue
        a, b = values[n - 1], values[n]
        if (a < level <= b) if rising else (a > level >= b):
            return times[n - 1] + (level - a) / (b - a) * (times[n] - times[n - 1])
    return None


def edge_shapes(path, fc_rise, fc_fall):
    """The time at which each held gate edge has gone each level of its way, from its 50% point."""
    if not os.path.exists(path):
        raise Failure(f"cell_timing wrote no {path}")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        for line in handle:
            rows.append([number(word, f"{path}: a value") for word in line.split()])
    if header[:3] != ["time", "gate_up", "gate_down"] or len(rows) < 100:
        raise Failure(f"{path} does not hold time, gate_up and gate_down")
    times = [row[0] for row in rows]
    period = 1.0 / CARRIER_HZ

    # Each edge by the gate's progress: on edges rise towards 1, off edges towards 0
    edges = {"up_on": (1, fc_rise, True), "up_off": (1, fc_fall, False),
             "down_on": (2, fc_fall, True), "down_off": (2, fc_rise, False)}
    shapes = {}
    for name, (column, start, on) in edges.items():
        progress = [row[column] if on else 1.0 - row[column] for row in rows]
        middle = crossing(times, progress, 0.5, start, start + period, True)
        if middle is None:
            raise Failure(f"cell_timing: the held cell's {name} edge has no 50% point")
        for level in EDGE_LEVELS:
            if level < 0.5:
                # Back from the middle to the level's last crossing
                found = None
                for n in range(len(times) - 1, 0, -1):
                    if times[n] > middle or times[n] <= start - period:
                        continue
                    if progress[n - 1] < level <= progress[n]:
                        share = (level - progress[n - 1]) / (progress[n] - progress[n - 1])
                        found = times[n - 1] + share * (times[n] - times[n - 1])
                        break
            else:
                found = crossing(times, progress, level, middle - 1e-15, middle + period, True)
            if found is None:
                raise Failure(f"cell_timing: the held cell's {name} edge never reaches {level:g}")
            shapes[f"edge_{name}_{round(100 * level)}"] = found - middle
    return shapes


# Parameters from the block simulations

def parameters(context, vdd):
    tables = [f"{kind}_{side}_{10 * step}" for kind in ("g", "i") for side in ("up", "down") for step in range(11)]
    tables += [f"i_{side}_half_{10 * step}" for side in ("up", "down") for step in range(11)]
    array = block("array_ac", ["r_up_ohm", "r_down_ohm", "c_unit_f", "c_top_f", "c_plate_f", "c_driver_f", "c_rail_f",
                               "r_decap_ohm", "c_decap_f", "miller_up", "miller_down", "c_gate_up_f", "c_gate_down_f",
                               *tables, "r_return_ohm"], context, extra=core_devices({**DECAP, **RETURN}))
    clock = block("clock", ["fc_rise_s", "fc_fall_s", "ph_rise0_s", "ph_rise1_s", "ph_rise2_s", "ph_fall0_s",
                            "ph_fall1_s", "ph_fall2_s", "p_divider_w", "c_clock_f", "fc_rise_edge_s", "fc_fall_edge_s"],
                  context)
    cell = block("cell_timing", ["mux_rise_s", "mux_fall_s", "dead_rise_s", "dead_fall_s", "fc_rise_at_s", "fc_fall_at_s",
                                 "stretch_up_on", "stretch_up_off", "stretch_down_on", "stretch_down_off",
                                 "mux_w", "driver_w", "pin_w", "pin_a2"], context,
                 {"fc_rise_edge": f"{clock['fc_rise_edge_s']:.6g}", "fc_fall_edge": f"{clock['fc_fall_edge_s']:.6g}",
                  "c_wire_pg": f"{wire_load('cw_pg0_0'):.6g}", "c_wire_ng": f"{wire_load('cw_ng0_0'):.6g}"},
                 array_probe(context[1]))
    buffer = block("buffer", ["buffer_settle_s", "clkb_lag_s", "p_buffer_w"], context,
                   {"c_clock": f"{clock['c_clock_f']:.6g}"})

    params = {"vdd_v": vdd}
    params.update({key: array[key] for key in ("r_up_ohm", "r_down_ohm", "c_unit_f", "c_plate_f", *tables)})
    params["c_top_f"] = array["c_top_f"] + wire_load("cw_txo0")
    params.update({key: array[key] for key in ("c_rail_f", "r_decap_ohm", "c_decap_f", "miller_up", "miller_down")})
    params.update({"r_source_ohm": package("rreg"), "l_lead_h": package("lvdd"), "r_lead_ohm": package("rvdd")})
    params.update(combiner())
    params["r_return_ohm"] = array["r_return_ohm"]
    params.update({key: cell[key] for key in ("mux_rise_s", "mux_fall_s", "dead_rise_s", "dead_fall_s", "stretch_up_on",
                                              "stretch_up_off", "stretch_down_on", "stretch_down_off")})
    held = os.path.join(context[3], "blocks", "held_gates.dat")
    params.update(edge_shapes(held, cell["fc_rise_at_s"], cell["fc_fall_at_s"]))
    params.update({key: clock[key] for key in ("fc_rise_s", "fc_fall_s", "ph_rise0_s", "ph_rise1_s", "ph_rise2_s",
                                               "ph_fall0_s", "ph_fall1_s", "ph_fall2_s", "p_divider_w")})
    params.update({key: buffer[key] for key in ("buffer_settle_s", "clkb_lag_s", "p_buffer_w")})

    # Take the driver's own energy a cycle: its supply less what leaves its pin, its
    # switch loss and the charge of its own output capacitance, which the model's
    # network already counts
    conduction = cell["pin_a2"] * 0.5 * (array["r_up_ohm"] + array["r_down_ohm"])
    params["e_driver_j"] = (cell["driver_w"] - cell["pin_w"] - conduction) / CARRIER_HZ - array["c_driver_f"] * vdd**2
    params["e_mux_j"] = cell["mux_w"] / CARRIER_HZ
    if params["e_driver_j"] <= 0.0:
        raise Failure(f"driver energy a cycle came out at {params['e_driver_j']:.4g} J")
    return params, {"c_driver_f": array["c_driver_f"], "c_clock_f": clock["c_clock_f"],
                    "c_gate_up_f": array["c_gate_up_f"], "c_gate_down_f": array["c_gate_down_f"]}


# The model at the peak code

def run_model(params, folder):
    path = os.path.join(folder, "model.params")
    with open(path, "w") as handle:
        handle.write("# txpa_model parameters, written by model/characterise.py\n")
        for key, value in params.items():
            handle.write(f"{key} = {value:.6g}\n")
    image = os.path.join(folder, "txpa_model_run.vvp")
    progress("building the model")
    build = subprocess.run(["iverilog", "-g2012", "-s", "txpa_model_run", "-o", image, *MODEL_SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise Failure(f"iverilog exited {build.returncode}: {build.stderr.strip()}")
    progress("running the model at code FFFF")
    run = subprocess.run(["vvp", "-n", image, f"+params={path}", "+code=FFFF"], capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise Failure(f"the model run failed: {(run.stdout + run.stderr).strip().splitlines()[-1:]}")
    found = figures(run.stdout)
    wanted = ["pout_dbm", "pdc_mw", "eff_pct"]
    if any(key not in found for key in wanted):
        raise Failure("the model run printed no pout_dbm, pdc_mw or eff_pct")
    return {key: number(found[key], f"model: {key}") for key in wanted}


# The transistor peak run, as signoff runs bench peak

def run_peak(context):
    header, netlist, vdd, folder = context
    body = without_cells(list(deck_lines(PEAK_DECK)), netlist_cells(netlist))
    peak = os.path.join(folder, "peak")
    progress("simulating the transistor core at code FFFF")
    run_spice("peak", body, peak, header, netlist, vdd)
    data = os.path.join(peak, "tones.dat")
    tones = subprocess.run([sys.executable, "tools/tones.py", "--code", "FFFF", "--periods", "2", "--data", data],
                           capture_output=True, text=True)
    with open(os.path.join(peak, "tones.log"), "w") as handle:
        handle.write(tones.stdout + tones.stderr)
    if tones.returncode != 0:
        raise Failure(f"tools/tones.py exited {tones.returncode}: {tones.stderr.strip()}")
    found = figures(tones.stdout)
    wanted = ["pout_dbm", "pdc_mw", "eff_pct"]
    if any(key not in found for key in wanted):
        raise Failure("tools/tones.py printed no pout_dbm, pdc_mw or eff_pct")
    return {key: number(found[key], f"tones: {key}") for key in wanted}


def main():
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder = environment("SIGNOFF_DIR")
        vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
        progress(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd:g} V")
        context = (header, netlist, vdd, folder)

        params, extra = parameters(context, vdd)
        model = run_model(params, folder)
        transistor = run_peak(context)
    except Failure as failure:
        print(f"characterise: {failure}", file=sys.stderr)
        return 1

    print(f"error_db = {abs(model['pout_dbm'] - transistor['pout_dbm']):.4f}")
    for key in ("pout_dbm", "pdc_mw", "eff_pct"):
        print(f"model_{key} = {model[key]:.4f}")
        print(f"transistor_{key} = {transistor[key]:.4f}")
    for key, value in {**params, **extra}.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
