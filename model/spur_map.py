# Spur map of the model against bank mismatch

import argparse
import csv
import sys

import numpy as np

import sfdr

LEVELS_DBC = list(np.arange(-60.0, -19.9, 2.5))
FIGURES = ["fc3_dbc", "fc23_dbc", "spur_dbc", "bank_fc3_dbc", "bank_fc23_dbc", "src_fc3_dbc", "src_fc23_dbc"]


def progress(text):
    print(f"spur_map: {text}", flush=True)


def grid():
    """Bank 0 amplitude errors and bank 1 delays whose closed-form source spurs sit at LEVELS_DBC."""
    points = []
    for level in LEVELS_DBC:
        error = round(sfdr.amplitude_for(level), 6)
        points.append({"kind": "amplitude", "bank": 0, "amplitude": error, "delay_ps": 0.0,
                       "closed_dbc": -sfdr.amplitude_sfdr_db(error)})
    for level in LEVELS_DBC:
        delay_ps = round(sfdr.delay_for(level) * 1e12, 3)
        points.append({"kind": "phase", "bank": 1, "amplitude": 0.0, "delay_ps": delay_ps,
                       "closed_dbc": -sfdr.phase_sfdr_db(sfdr.delay_phase(delay_ps * 1e-12))})
    return points


def write_csv(points, path, label):
    names = ["kind", "bank", "amplitude", "delay_ps", "closed_dbc"] + FIGURES
    with open(path, "w", newline="") as handle:
        handle.write(f"# written by model/spur_map.py from {label}; model figures (txpa_model_run), all cells at Fc/3"
                     " (code TTTT), one bank in error; closed_dbc is the closed-form Fc/3 spur of the bank sources"
                     " (Zhang and Chen, A Watt-Level Phase-Interleaved Multi-Subharmonic Switching Digital Power"
                     " Amplifier, Section II.C, eqs. (14) and (19)); fc3_dbc, fc23_dbc and spur_dbc at the load,"
                     " bank_ on the bottom plates, src_ on the open-circuit switched sources; closed_dbc counts the injected"
                     " error alone, while the characterised parameters also carry the divider's own bank-to-bank"
                     " delays\n")
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        for point in points:
            writer.writerow({name: f"{point[name]:.4f}" if isinstance(point[name], float) else point[name]
                             for name in names})


def plot(points, path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.6), dpi=90, sharey=True)
    for panel, kind in zip(panels, ["amplitude", "phase"]):
        chosen = [point for point in points if point["kind"] == kind]
        if kind == "amplitude":
            x = [100.0 * point["amplitude"] for point in chosen]
            panel.set_xlabel("bank 0 amplitude error, %")
        else:
            x = [point["delay_ps"] for point in chosen]
            panel.set_xlabel("bank 1 Fc/3 delay, ps")
        panel.plot(x, [point["closed_dbc"] for point in chosen], color="black", linewidth=1, label="closed form")
        panel.plot(x, [point["src_fc3_dbc"] for point in chosen], "o", markersize=3, label="sources, Fc/3")
        panel.plot(x, [point["bank_fc3_dbc"] for point in chosen], "s", markersize=3, label="plates, Fc/3")
        panel.plot(x, [point["fc3_dbc"] for point in chosen], "^", markersize=3, label="load, Fc/3")
        panel.plot(x, [point["fc23_dbc"] for point in chosen], "v", markersize=3, label="load, 2Fc/3")
        panel.set_xscale("log")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("dBc")
    panels[0].set_ylim(-110.0, -10.0)
    panels[1].legend(fontsize=7)
    figure.suptitle("Model spurs against one bank's mismatch, all cells at Fc/3", fontsize=9)
    figure.text(0.01, 0.005, f"model/spur_map.py, {label}; model", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spur map of the model against bank mismatch")
    parser.add_argument("--model", default=sfdr.MODEL, help="command that runs txpa_model_run")
    parser.add_argument("--params", required=True, help="the characterisation's parameter file")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png")
    parser.add_argument("--run", required=True, help="the run that made the parameters, for the record")
    arguments = parser.parse_args(argv)

    try:
        points = grid()
        progress(f"{len(points)} runs with {arguments.params}")
        for point in points:
            settings = sfdr.settings(point)
            point.update(sfdr.run_model(arguments.model, "TTTT", settings, FIGURES, arguments.params))
            print(f"{point['kind']:9s} {point['amplitude']:+.6f} {point['delay_ps']:7.3f} ps:"
                  f" closed {point['closed_dbc']:8.3f}, sources {point['src_fc3_dbc']:8.3f},"
                  f" plates {point['bank_fc3_dbc']:8.3f}, load {point['spur_dbc']:8.3f} dBc", flush=True)
    except sfdr.Failure as failure:
        print(f"spur_map: {failure}", file=sys.stderr)
        return 1

    write_csv(points, arguments.csv, arguments.run)
    progress(f"wrote {arguments.csv}")
    if arguments.png:
        plot(points, arguments.png, arguments.run)
        progress(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
