# Combiner and unit capacitance sweep of the model

import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import re
import sys

import agreement
import fault_shift
import sfdr

FC_HZ = 915e6
OMEGA = 2.0 * math.pi * FC_HZ
CORNERS = ["tt", "ss_hot", "ss_cold"]
SWEEP_CODES = ["FFFF", "TTTT", "GGGG", "FFTT"]
LETTERS = "FGT0"

# Coils: Q of 12 at Fc and coupling 0.8 are properties of the transformers, never swept
Q_COIL = 12.0
K_COUPLING = 0.8
R_LOAD_OHM = 50.0

# Unit capacitance at the MIM's nominal 2.0 fF/um2, before the extraction's excess
NOMINAL_UNIT_F = 2.0e-12

# The characterised c_unit_f and c_plate_f belong to the unit drawn in the
# array that the model bench characterised. Its MIM halves are read from the
# bank's schematic, and every candidate scales from that unit.
CAPBANK = "design/txpa_capbank.sch"

# Checks of the finalists at FFFF, TTTT and GGGG
# The kit's MIM at its low and high corners against nominal: tt is nominal and
# the ss corners are high, so each corner's own MIM is read from its c_unit_f.
# A final stage and its pre-drivers STAGE_SCALE times wider, on the chosen
# candidate and on STAGE_CANDIDATE: the switch resistance falls by that factor,
# the driver's own output capacitance (c_driver_f of the bench log beside each
# parameter file) and the drivers' energy a cycle grow by it, and the gate edges
# keep their shape.
MIM_CORNERS = {"mim_low": 1.78 / 2.0, "mim_high": 2.23 / 2.0}
CHECK_CODES = ["FFFF", "TTTT", "GGGG"]
STAGE_SCALE = 1.3
STAGE_CANDIDATE = "u1.1_r18_lp0.9"

# Bottom plate of one unit: two square MIM halves on met3 over field
# The model's c_plate_f holds the driver's drains, the layout's wiring and the
# bottom plate. Only the bottom plate grows with the unit: its met3 area and
# edge over field, with Magic's default met3 coefficients, which give 19.5 fF at
# 2.0 pF against 280 to 292 fF characterised. The top plate sits over its own
# bottom plate, so c_top_f is the route to the pin and stays as characterised.
# The extraction's met4-over-met3 excess inside each half scales with its area,
# as the MIM does, so it stays in c_unit_f.
HALF_SIDE_UM = 22.21
MET3_AREA_F_UM2 = 12.37e-18
MET3_EDGE_F_UM = 40.99e-18

# Grid: units and the reflected load at Fc, each primary resonant with four
# nominal units; then each primary resonant with the MIM's high corner (Lp at
# 0.9), where the slow corners sit, at the loads near the targets; then wider
# detunings of Lp and ctune at the middle of that region
UNITS_PF = [2.0, 1.6, 1.45, 1.3, 1.1, 0.95]
LOADS_OHM = [25.0, 21.0, 18.0, 16.0, 14.5, 13.0]
HIGH_MIM_LP = 0.9
HIGH_MIM_LOADS_OHM = [18.0, 16.0, 14.5]
DETUNED_UNITS_PF = [1.45, 1.3]
DETUNED_LOAD_OHM = 16.0
LP_DETUNINGS = [0.85, 0.95, 1.07]
TUNE_DETUNINGS = [0.9, 1.1]

# Targets on the model's figures at tt, ss_hot and ss_cold
# The transistors drew 6% more supply power at peak at tt than the model with
# today's combiner, and their all-Fc/3 efficiency was up to 1.2 points and their
# peak efficiency up to 1.7 points lower (ss_cold), so those targets carry that
# margin. No credit is taken for the model reading the peak output 0.3 dB low
# at ss_hot.
PEAK_DBM = 15.0
PDC_TT_MW = 130.0 / 1.06
FC3_EFF_PCT = 17.0 + 1.2
PEAK_EFF_PCT = 33.0 + 4.0
FC23_EFF_PCT = 33.0

# Today's combiner and bank, and the choice
TODAY = {"name": "today", "unit_pf": 2.0, "lp_nh": 3.8, "ls_nh": 6.2, "ctune_pf": 1.64}
CHOSEN = "u1.3_r16_lp0.9"

FIGURES = ["pout_dbm", "pdc_mw", "eff_pct", "spur_dbc", "txo_max_v", "txo_min_v"]
CURRENTS = ["rms", "fc3", "fc23", "fc", "fc43", "fc53"]
PRIMARY = [f"primary{bank}_{tone}_ma" for bank in range(3) for tone in CURRENTS]
COLUMNS = ["stage", "candidate", "unit_pf", "lp_nh", "ls_nh", "ctune_pf", "load_ohm", "lp_ratio", "tune_ratio",
           "corner", "variant", "code", "n_fc", "n_fc23", "n_fc3", "n_off", "amplitude", "pout_dbm", "backoff_db", "pdc_mw",
           "eff_pct", "spur_dbc", *[f"primary_{tone}_ma" for tone in CURRENTS], "txo_max_v", "txo_min_v"]


def progress(text):
    print(f"combiner_sweep: {text}", flush=True)


# Combiner arithmetic

def coil_ohm(inductance):
    return OMEGA * inductance / Q_COIL


def reflected_ohm(lp, ls):
    """Resistance that each primary sees at Fc with the secondary loop tuned."""
    return 3.0 * (OMEGA * K_COUPLING) ** 2 * lp * ls / (R_LOAD_OHM + 3.0 * coil_ohm(ls))


def resonant_lp(unit):
    return 1.0 / (OMEGA ** 2 * 4.0 * unit)


def tuned_ctune(ls):
    return 1.0 / (3.0 * OMEGA ** 2 * ls)


def secondary_for(load_ohm, lp):
    """Secondary inductance that reflects load_ohm into each primary."""
    gain = 3.0 * (OMEGA * K_COUPLING) ** 2 * lp - 3.0 * load_ohm * OMEGA / Q_COIL
    if gain <= 0.0:
        raise sfdr.Failure(f"no secondary reflects {load_ohm} ohm into {lp * 1e9:.2f} nH")
    return load_ohm * R_LOAD_OHM / gain


def candidate(name, unit_pf, lp_nh, ls_nh, ctune_pf):
    unit, lp, ls, ctune = unit_pf * 1e-12, lp_nh * 1e-9, ls_nh * 1e-9, ctune_pf * 1e-12
    return {"name": name, "unit_pf": unit_pf, "lp_nh": lp_nh, "ls_nh": ls_nh, "ctune_pf": ctune_pf,
            "load_ohm": reflected_ohm(lp, ls), "lp_ratio": lp / resonant_lp(unit),
            "tune_ratio": ctune / tuned_ctune(ls)}


def designed(unit_pf, load_ohm, lp_detuning=1.0, tune_detuning=1.0):
    """Lp resonant with the nominal bank and Ls for the load, rounded as coils and capacitors are specified."""
    lp = round(resonant_lp(unit_pf * 1e-12) * lp_detuning * 1e9, 2)
    ls = round(secondary_for(load_ohm, lp * 1e-9) * 1e9, 2)
    ctune = round(tuned_ctune(ls * 1e-9) * tune_detuning * 1e12, 3)
    name = f"u{unit_pf:g}_r{load_ohm:g}"
    if lp_detuning != 1.0:
        name += f"_lp{lp_detuning:g}"
    if tune_detuning != 1.0:
        name += f"_ct{tune_detuning:g}"
    return candidate(name, unit_pf, lp, ls, ctune)


def grid():
    points = [candidate(**TODAY)]
    for unit_pf, load_ohm in itertools.product(UNITS_PF, LOADS_OHM):
        points.append(designed(unit_pf, load_ohm))
    for unit_pf, load_ohm in itertools.product(UNITS_PF, HIGH_MIM_LOADS_OHM):
        points.append(designed(unit_pf, load_ohm, lp_detuning=HIGH_MIM_LP))
    for unit_pf in DETUNED_UNITS_PF:
        for detuning in LP_DETUNINGS:
            points.append(designed(unit_pf, DETUNED_LOAD_OHM, lp_detuning=detuning))
        for detuning in TUNE_DETUNINGS:
            points.append(designed(unit_pf, DETUNED_LOAD_OHM, lp_detuning=HIGH_MIM_LP, tune_detuning=detuning))
    return points


def named(name):
    """A candidate of the grid by its name; None stays None."""
    by_name = {point["name"]: point for point in grid()}
    if name is None:
        return None
    if name not in by_name:
        raise sfdr.Failure(f"candidate {name} is not in the grid")
    return by_name[name]


# Codes

def compositions():
    """One code for each count of positions at F, G, T and 0."""
    return ["".join(code) for code in itertools.combinations_with_replacement(LETTERS, 4)]


def counts(code):
    return {"n_fc": code.count("F"), "n_fc23": code.count("G"), "n_fc3": code.count("T"), "n_off": code.count("0")}


def amplitude(code):
    return (3 * code.count("F") + 2 * code.count("G") + code.count("T")) / 12.0


# Parameter files

def bottom_plate_f(unit):
    side = HALF_SIDE_UM * math.sqrt(unit / NOMINAL_UNIT_F)
    return 2.0 * (side * side * MET3_AREA_F_UM2 + 4.0 * side * MET3_EDGE_F_UM)


def drawn_unit_f(path):
    """The unit of the bank's schematic at the MIM's nominal 2.0 fF/um2: two equal square halves."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise sfdr.Failure(f"cannot read {path}: {error.strerror}")
    halves = re.findall(r"model=cap_mim_m3_1 W=([0-9.]+) L=([0-9.]+)", text)
    sizes = {(float(width), float(length)) for width, length in halves}
    if len(halves) != 8 or len(sizes) != 1:
        raise sfdr.Failure(f"{path} does not hold eight equal cap_mim_m3_1 halves")
    width, length = sizes.pop()
    if width != length:
        raise sfdr.Failure(f"{path} draws {width} by {length} um halves, not squares")
    return NOMINAL_UNIT_F * width * length / (HALF_SIDE_UM * HALF_SIDE_UM)


def read_params(path):
    """A characterised parameter file, which must hold the capacitances, the drivers and the combiner,
    with the driver's own output capacitance from the bench log beside it."""
    params = fault_shift.read_params(path)
    wanted = ["c_unit_f", "c_plate_f", "c_top_f", "l_primary_h", "l_secondary_h", "c_tune_f", "k_coupling", "q_coil",
              "r_up_ohm", "r_down_ohm", "e_driver_j"]
    missing = [name for name in wanted if name not in params]
    if missing:
        raise sfdr.Failure(f"{path} gives no {', '.join(missing)}")
    log = os.path.join(os.path.dirname(path), "command.log")
    try:
        found = agreement.read_log(log)
    except agreement.Failure as failure:
        raise sfdr.Failure(str(failure))
    if "c_driver_f" not in found:
        raise sfdr.Failure(f"{log} gives no c_driver_f")
    return params, found["c_driver_f"]


def scaled(params, point, drawn, mim_share=1.0, stage=1.0, c_driver=0.0):
    """The characterised parameters, from an array of drawn units, with the candidate's unit and combiner,
    the MIM moved by mim_share and the final stage widened by stage."""
    unit = point["unit_pf"] * 1e-12
    result = dict(params)
    result["c_unit_f"] = params["c_unit_f"] * unit / drawn * mim_share
    result["r_up_ohm"] = params["r_up_ohm"] / stage
    result["r_down_ohm"] = params["r_down_ohm"] / stage
    result["e_driver_j"] = params["e_driver_j"] * stage
    result["c_plate_f"] = params["c_plate_f"] - bottom_plate_f(drawn) + bottom_plate_f(unit) \
        + (stage - 1.0) * c_driver
    result["l_primary_h"] = point["lp_nh"] * 1e-9
    result["l_secondary_h"] = point["ls_nh"] * 1e-9
    result["c_tune_f"] = point["ctune_pf"] * 1e-12
    result["k_coupling"] = K_COUPLING
    result["q_coil"] = Q_COIL
    return result


def write_params(params, path):
    with open(path, "w") as handle:
        handle.write("# txpa_model parameters, written by model/combiner_sweep.py\n")
        for name, value in params.items():
            handle.write(f"{name} = {value:.9g}\n")


# Runs

def variant_params(corner_params, drawn, corner, point, variant):
    """The parameter set of one candidate at one corner: as characterised, the MIM moved, or the stage widened."""
    params, c_driver = corner_params[corner]
    if variant in MIM_CORNERS:
        share = MIM_CORNERS[variant] * corner_params["tt"][0]["c_unit_f"] / params["c_unit_f"]
        return scaled(params, point, drawn, mim_share=share)
    if variant == "stage":
        return scaled(params, point, drawn, stage=STAGE_SCALE, c_driver=c_driver)
    return scaled(params, point, drawn)


def params_path(folder, corner, point, variant):
    return os.path.join(folder, f"{corner}_{point['name']}_{variant}.params")


def run(model, folder, corner, variant, point, code, stage):
    figures = sfdr.run_model(model, code, {}, FIGURES + PRIMARY, params_path(folder, corner, point, variant))
    row = {"stage": stage, "candidate": point["name"], "corner": corner, "variant": variant, "code": code,
           **counts(code), "amplitude": amplitude(code)}
    row.update({name: point[name] for name in ("unit_pf", "lp_nh", "ls_nh", "ctune_pf", "load_ohm", "lp_ratio",
                                                 "tune_ratio")})
    row.update({name: figures[name] for name in FIGURES})

    # The three primaries carry the same currents within the phase error, so the largest stands for them
    for tone in CURRENTS:
        row[f"primary_{tone}_ma"] = max(figures[f"primary{bank}_{tone}_ma"] for bank in range(3))
    return row


def run_all(model, folder, corner_params, drawn, jobs_list, jobs):
    # Write every parameter file before any run reads one
    written = set()
    for _, corner, variant, point, _ in jobs_list:
        path = params_path(folder, corner, point, variant)
        if path not in written:
            write_params(variant_params(corner_params, drawn, corner, point, variant), path)
            written.add(path)

    rows = []
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    futures = [pool.submit(run, model, folder, corner, variant, point, code, stage)
               for stage, corner, variant, point, code in jobs_list]
    try:
        for index, future in enumerate(futures, 1):
            rows.append(future.result())
            if index % 25 == 0 or index == len(futures):
                progress(f"{index} of {len(futures)} runs")
    finally:
        # Drop the queued runs once one has failed
        pool.shutdown(wait=True, cancel_futures=True)
    return rows


def add_backoff(rows):
    def key(row):
        return row["stage"], row["candidate"], row["corner"], row["variant"]

    peak = {key(row): row["pout_dbm"] for row in rows if row["code"] == "FFFF"}
    for row in rows:
        reference = peak.get(key(row))
        row["backoff_db"] = None if reference is None or row["amplitude"] == 0.0 else row["pout_dbm"] - reference


# Summary of each candidate over the corners

def summary(rows):
    table = {}
    for row in rows:
        if row["stage"] != "sweep":
            continue
        entry = table.setdefault(row["candidate"], {"candidate": row["candidate"]})
        code, corner = row["code"], row["corner"]
        entry[f"{code}_{corner}_eff"] = row["eff_pct"]
        entry[f"{code}_{corner}_pout"] = row["pout_dbm"]
        entry[f"{code}_{corner}_pdc"] = row["pdc_mw"]
    for entry in table.values():
        entry["peak_pout_worst"] = min(entry[f"FFFF_{corner}_pout"] for corner in CORNERS)
        for code in ("FFFF", "TTTT", "GGGG", "FFTT"):
            entry[f"{code}_eff_worst"] = min(entry[f"{code}_{corner}_eff"] for corner in CORNERS)
        entry["peak_pdc_tt"] = entry["FFFF_tt_pdc"]

    # Targets that each candidate misses; the all-Fc/3 efficiency must not fall below today's at any corner
    today = table.get("today")
    for entry in table.values():
        misses = []
        if entry["peak_pout_worst"] < PEAK_DBM:
            misses.append("peak")
        if entry["peak_pdc_tt"] > PDC_TT_MW:
            misses.append("pdc")
        if entry["TTTT_eff_worst"] < FC3_EFF_PCT or (today and any(
                entry[f"TTTT_{corner}_eff"] < today[f"TTTT_{corner}_eff"] for corner in CORNERS)):
            misses.append("fc3")
        if entry["FFFF_eff_worst"] < PEAK_EFF_PCT:
            misses.append("eff")
        if entry["GGGG_eff_worst"] < FC23_EFF_PCT:
            misses.append("fc23")
        entry["misses"] = " ".join(misses) or "none"
    return table


def print_summary(table):
    progress("candidate: worst-corner peak dBm, worst-corner efficiency % at FFFF, TTTT, GGGG, FFTT,"
             " peak supply mW at tt, targets missed")
    for entry in table.values():
        print(f"  {entry['candidate']:24s} {entry['peak_pout_worst']:7.2f} {entry['FFFF_eff_worst']:6.2f}"
              f" {entry['TTTT_eff_worst']:6.2f} {entry['GGGG_eff_worst']:6.2f} {entry['FFTT_eff_worst']:6.2f}"
              f" {entry['peak_pdc_tt']:7.2f}  {entry['misses']}", flush=True)


def print_currents(rows, names):
    for row in rows:
        if row["stage"] == "codes" and row["candidate"] in names and row["code"] in ("FFFF", "TTTT", "GGGG"):
            print(f"  {row['candidate']:24s} {row['corner']:8s} {row['code']} primary rms {row['primary_rms_ma']:.2f} mA"
                  f" (Fc/3 {row['primary_fc3_ma']:.2f}, 2Fc/3 {row['primary_fc23_ma']:.2f},"
                  f" Fc {row['primary_fc_ma']:.2f}, 4Fc/3 {row['primary_fc43_ma']:.2f},"
                  f" 5Fc/3 {row['primary_fc53_ma']:.2f}), txo {row['txo_min_v']:.2f} to {row['txo_max_v']:.2f} V",
                  flush=True)


# Record

def write_csv(rows, path, label, chosen_name, drawn):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by model/combiner_sweep.py (make combiner-sweep) from the parameter files of {label};"
                     f" model figures (txpa_model_run) with every coil at Q {Q_COIL:g} and k {K_COUPLING:g};"
                     " stage sweep runs FFFF, TTTT, GGGG and FFTT for every candidate, stage codes every composition"
                     f" of the four positions over F, G, T and 0 for {chosen_name} and today; the positions are"
                     " identical, so a code's figures depend only on how many positions take each letter;"
                     " stage check runs both at FFFF, TTTT and GGGG with each corner's MIM moved to the kit's low"
                     " (1.78 fF/um2, variant mim_low) and high (2.23 fF/um2, mim_high) value, and with the final stage"
                     f" and its pre-drivers {STAGE_SCALE:g} times wider (variant stage) on {chosen_name} and"
                     f" {STAGE_CANDIDATE}, a what-if of the output stage;"
                     " load_ohm is the resistance each primary sees at Fc with the secondary loop tuned, lp_ratio Lp"
                     " over Lp resonant with four nominal units, tune_ratio ctune over the value tuned to 3 Ls;"
                     f" c_unit_f scales with the unit from the characterised array's {drawn * 1e12:.3f} pF unit and"
                     " c_plate_f by its bottom plate only;"
                     " primary currents are rms, the largest of the three primaries\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: "" if row.get(name) is None else
                             (f"{row[name]:.4f}" if isinstance(row[name], float) else row[name]) for name in COLUMNS})


def plot(table, path, label, chosen_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    entries = list(table.values())
    points = axes.scatter([entry["peak_pout_worst"] for entry in entries], [entry["TTTT_eff_worst"] for entry in entries],
                          c=[entry["GGGG_eff_worst"] for entry in entries], cmap="viridis", s=18)
    for entry in entries:
        if entry["candidate"] in ("today", chosen_name):
            axes.annotate(entry["candidate"], (entry["peak_pout_worst"], entry["TTTT_eff_worst"]), fontsize=7,
                          xytext=(4, 4), textcoords="offset points")
    colour = figure.colorbar(points, ax=axes)
    colour.set_label("all 2Fc/3, worst corner, %", fontsize=8)
    axes.set_xlabel("all Fc output, worst corner, dBm")
    axes.set_ylabel("all Fc/3 efficiency, worst corner, %")
    axes.set_title("Combiner and unit sweep of the model, tt, ss_hot and ss_cold", fontsize=9)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.005, f"model/combiner_sweep.py, {label}; model", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Combiner and unit capacitance sweep of the model")
    parser.add_argument("--model", default=sfdr.MODEL, help="command that runs txpa_model_run")
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=FILE",
                        help="the characterisation's parameter file at one corner; give tt, ss_hot and ss_cold")
    parser.add_argument("--capbank", default=CAPBANK,
                        help="the bank schematic of the characterised array, whose MIM halves set the drawn unit")
    parser.add_argument("--work", required=True, help="folder for the candidates' parameter files")
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png")
    parser.add_argument("--run", required=True, help="the runs that made the parameter files, for the record")
    arguments = parser.parse_args(argv)

    try:
        corner_params = {}
        for entry in arguments.params:
            corner, separator, path = entry.partition("=")
            if not separator or not corner or not path:
                raise sfdr.Failure(f"--params {entry} is not CORNER=FILE")
            if corner in corner_params:
                raise sfdr.Failure(f"--params names {corner} twice")
            corner_params[corner] = read_params(path)
        if sorted(corner_params) != sorted(CORNERS):
            raise sfdr.Failure(f"--params must give exactly {', '.join(CORNERS)}, not {', '.join(corner_params)}")
        if arguments.jobs < 1:
            raise sfdr.Failure("--jobs must be at least 1")
        drawn = drawn_unit_f(arguments.capbank)
        progress(f"characterised on {drawn * 1e12:.3f} pF units ({arguments.capbank})")
        os.makedirs(arguments.work, exist_ok=True)

        # Every candidate at the four sweep codes
        points = grid()
        pick = named(CHOSEN)
        widened = named(STAGE_CANDIDATE)
        progress(f"{len(points)} candidates at {', '.join(CORNERS)}, codes {', '.join(SWEEP_CODES)}")
        jobs_list = [("sweep", corner, "corner", point, code) for point in points for corner in CORNERS
                     for code in SWEEP_CODES]

        # Every composition for the choice and today's combiner, then both at the MIM's low and high corners
        # and with the wider output stage
        finalists = [point for point in points if point["name"] == "today"] + ([pick] if pick else [])
        jobs_list += [("codes", corner, "corner", point, code) for point in finalists for corner in CORNERS
                      for code in compositions()]
        jobs_list += [("check", corner, variant, point, code) for point in finalists for corner in CORNERS
                      for variant in MIM_CORNERS for code in CHECK_CODES]
        stage_points = list({point["name"]: point for point in finalists + [widened]}.values())
        jobs_list += [("check", corner, "stage", point, code) for point in stage_points
                      for corner in CORNERS for code in CHECK_CODES]
        rows = run_all(arguments.model, arguments.work, corner_params, drawn, jobs_list, arguments.jobs)
        add_backoff(rows)
        table = summary(rows)
    except sfdr.Failure as failure:
        print(f"combiner_sweep: {failure}", file=sys.stderr)
        return 1

    print_summary(table)
    print_currents(rows, [point["name"] for point in finalists])
    chosen_name = pick["name"] if pick else "no choice"
    write_csv(rows, arguments.csv, arguments.run, chosen_name, drawn)
    progress(f"wrote {arguments.csv}")
    if arguments.png:
        plot(table, arguments.png, arguments.run, chosen_name)
        progress(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
