# Back-off efficiency of the model over every code

import argparse
import csv
import itertools
import math
import sys

import sfdr

FIGURES = ["pout_dbm", "pdc_mw", "eff_pct", "spur_dbc"]
CODES = ["".join(code) for code in itertools.product("FT0", repeat=4)]


def progress(text):
    print(f"backoff: {text}", flush=True)


def amplitude(code):
    return (code.count("F") + code.count("T") / 3.0) / 4.0


def ideal_db(code):
    share = amplitude(code)
    return 20.0 * math.log10(share) if share > 0.0 else None


def sweep(model, corner, params):
    rows = []
    for index, code in enumerate(CODES, 1):
        figures = sfdr.run_model(model, code, {}, FIGURES, params)
        rows.append({"corner": corner, "code": code, "amplitude": amplitude(code), **figures})
        if index % 27 == 0:
            progress(f"{corner}: {index} of {len(CODES)} codes")
    peak = next(row for row in rows if row["code"] == "FFFF")["pout_dbm"]
    for row in rows:
        ideal = ideal_db(row["code"])
        row["ideal_db"] = ideal
        row["backoff_db"] = row["pout_dbm"] - peak if ideal is not None else None
    return rows


def write_csv(rows, path, label):
    names = ["corner", "code", "amplitude", "ideal_db", "pout_dbm", "backoff_db", "pdc_mw", "eff_pct", "spur_dbc"]
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by model/backoff.py from {label}; model figures (txpa_model_run), all 81 codes of"
                     " positions 0 to 3 (F Fc, T Fc/3, 0 off); ideal_db is 20 log10((n_Fc + n_Fc3/3)/4) and backoff_db"
                     " the model's output against its all-Fc output; code 0000 has no carrier\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: "" if row[name] is None else
                             (f"{row[name]:.4f}" if isinstance(row[name], float) else row[name]) for name in names})


def plot(rows, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for corner, colour in zip(dict.fromkeys(row["corner"] for row in rows), ["tab:blue", "tab:red", "tab:green"]):
        points = [row for row in rows if row["corner"] == corner and row["ideal_db"] is not None]
        axes.scatter([row["backoff_db"] for row in points], [row["eff_pct"] for row in points], s=10,
                     color=colour, label=f"{corner}, every code")

        # Join the best code of each output level
        best = {}
        for row in points:
            level = round(row["amplitude"], 6)
            if level not in best or row["eff_pct"] > best[level]["eff_pct"]:
                best[level] = row
        ordered = sorted(best.values(), key=lambda row: row["backoff_db"])
        axes.plot([row["backoff_db"] for row in ordered], [row["eff_pct"] for row in ordered], color=colour,
                  linewidth=1)
    axes.set_xlabel("output against all cells at Fc, dB")
    axes.set_ylabel("overall efficiency, %")
    axes.set_title("Back-off efficiency of the model over the 81 codes", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.005, f"model/backoff.py, {label}; model", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Back-off efficiency of the model over every code")
    parser.add_argument("--model", default=sfdr.MODEL, help="command that runs txpa_model_run")
    parser.add_argument("--params", action="append", required=True, metavar="CORNER=FILE",
                        help="the characterisation's parameter file at one corner; repeat for each corner")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png")
    parser.add_argument("--run", required=True, help="the runs that made the parameters, for the record")
    arguments = parser.parse_args(argv)

    try:
        rows = []
        for entry in arguments.params:
            corner, separator, path = entry.partition("=")
            if not separator or not corner or not path:
                raise sfdr.Failure(f"--params {entry} is not CORNER=FILE")
            progress(f"{corner}: {len(CODES)} codes with {path}")
            rows += sweep(arguments.model, corner, path)
    except sfdr.Failure as failure:
        print(f"backoff: {failure}", file=sys.stderr)
        return 1

    write_csv(rows, arguments.csv, arguments.run)
    progress(f"wrote {arguments.csv}")
    if arguments.png:
        plot(rows, arguments.png, arguments.run)
        progress(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
