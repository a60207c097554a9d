"""Draws the datasheet's plots from the signoff runs' tables, the model and the model testbench's waveforms.

Usage: datasheet_plots.py --runs build/signoff/column --sweep build/sweep --out doc/plots
"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from thorn_quench import model as column_model
from thorn_quench.deadtime import read_waveforms

CORNERS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:green"}
LIMITS = (95, 105)
SIZE = (6.0, 3.6)


def run_folders(spec):
    """Model testbench folders by corner and excess level."""
    found = {}
    for folder in sorted((spec / "model").glob("*")):
        match = re.fullmatch(r"(\w+?)_vex_([\d.]+)", folder.name)
        if match and (folder / "parameters.json").exists():
            found[(match.group(1), float(match.group(2)))] = folder
    return found


def printed(folder):
    """Figures that the model testbench printed in its run."""
    figures = {}
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.exists():
            for line in log.read_text().splitlines():
                match = re.match(r"^(\w+) = ([-+\d.eE]+)$", line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def limits(axis, horizontal=True):
    for limit in LIMITS:
        if horizontal:
            axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
        else:
            axis.axvline(limit, color="tab:red", linestyle="--", linewidth=1)


def save(figure, path):
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)
    print(f"wrote {path}")


def dead_time_plot(values, folders, out):
    figure, axis = plt.subplots(figsize=SIZE)
    column = {}
    for row in values:
        if row["row"] == "dead_time":
            corner, vex = row["where"].split(" vex=")
            column.setdefault(corner, []).append((float(vex), float(row["value"])))
    for corner, colour in CORNERS.items():
        points = sorted((vex, printed(folder)) for (name, vex), folder in folders.items() if name == corner)
        shortened = [(vex, figures["column_dead_time_ns"]) for vex, figures in points if "column_dead_time_ns" in figures]
        modelled = [(vex, figures["model_dead_time_ns"]) for vex, figures in points if "model_dead_time_ns" in figures]
        if shortened:
            axis.plot(*zip(*shortened), "o-", color=colour, label=f"{corner}, shortened column")
        if modelled:
            axis.plot(*zip(*modelled), "x--", color=colour, label=f"{corner}, model")
        if corner in column:
            axis.plot(*zip(*sorted(column[corner])), "s", color=colour, markerfacecolor="none", markersize=9,
                      label=f"{corner}, column mean of seven")
    limits(axis)
    axis.set_xlabel("excess bias vex (V)")
    axis.set_ylabel("dead time (ns)")
    axis.set_ylim(93, 107)
    axis.legend(fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.18))
    save(figure, out / "dead_time_vs_excess.png")


def waveforms(path):
    return {name: np.asarray(values) for name, values in read_waveforms(path).items()}


def calibration_plot(waves, vex, out):
    columns = waveforms(waves)
    time = columns["time"] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time, columns["v(anode_replica)"], label="replica anode")
    upper.plot(time, columns["v(xcore.tap)"], label="ladder tap")
    upper.set_ylabel("V")
    upper.set_ylim(-0.05, 1.15 * vex)
    upper.legend(fontsize=7, loc="upper right")
    lower.plot(time, columns["v(xcore.charge_hv)"], label="charge", color="tab:purple")
    lower.plot(time, columns["v(xcore.clock_hv)"], label="strobe (clk_n)", color="tab:gray")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    lower.legend(fontsize=7, loc="center right")
    lower.set_xlim(0, 1550)
    save(figure, out / "calibration.png")


def recharge_plot(waves, vex, out):
    columns = waveforms(waves)
    time = columns["time"] * 1e9
    trigger = columns["v(trigger)"]
    start = time[np.argmax(trigger > 0.5)]
    window = (time > start - 10) & (time < start + 125)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time[window] - start, columns["v(anode)"][window], label="pixel anode")
    axis.plot(time[window] - start, trigger[window] * 0.1 * vex, label="trigger (scaled)", color="tab:gray")
    axis.axhline(0.2 * vex, color="tab:red", linestyle="--", linewidth=1, label="20% of vex")
    axis.set_xlabel("time from the trigger (ns)")
    axis.set_ylabel("anode (V)")
    axis.legend(fontsize=7)
    save(figure, out / "pixel_recharge.png")


def dac_plot(folders, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], 4.4), sharex=True)
    for corner, colour in CORNERS.items():
        folder = folders.get((corner, 1.0))
        if folder is None:
            continue
        current = np.array(json.loads((folder / "parameters.json").read_text())["dac"]["current_a"]) * 1e6
        lsb = (current[-1] - current[0]) / (len(current) - 1)
        upper.plot(current, color=colour, label=corner)
        lower.plot(np.arange(1, len(current)), np.diff(current) / lsb - 1, color=colour, label=corner)
    upper.set_ylabel("sink current (uA)")
    upper.legend(fontsize=7)
    lower.set_ylabel("step error (LSB)")
    lower.set_xlabel("code")
    save(figure, out / "dac_current.png")


def yield_plot(folders, out):
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.arange(94, 106.01, 0.25)
    for vex, colour in ((1.0, "tab:blue"), (2.0, "tab:orange")):
        folder = folders.get(("typical", vex))
        if folder is None:
            continue
        run = column_model.monte_carlo(column_model.load(folder / "parameters.json"), 10000, 1)
        axis.hist(run.column_means * 1e9, bins=bins, alpha=0.6, color=colour,
                  label=f"vex {vex:.1f} V, mean of seven pixels")
    limits(axis, horizontal=False)
    axis.set_xlabel("calibrated mean dead time (ns)")
    axis.set_ylabel("columns of 10,000")
    axis.legend(fontsize=7)
    save(figure, out / "yield_histogram.png")


def count_loss_plot(folders, out):
    folder = folders.get(("typical", 1.0))
    built = column_model.load(folder / "parameters.json")
    dead_time = column_model.nominal(built).dead_time
    pixels = column_model.monte_carlo(built, 1000, 1).dead_times
    rates = np.logspace(5, 8, 10)
    single, column = [], []
    for rate in rates:
        frames = int(np.ceil(column_model.EVENTS * (1 + rate * dead_time) / (rate * column_model.FRAME)))
        single.append(column_model.count_loss(rate, dead_time, frames=frames) * 100)
        column.append(column_model.column_count_loss(rate, pixels, frames=max(1, frames // pixels.size)) * 100)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(rates, single, "o-", label=f"one pixel, {dead_time * 1e9:.1f} ns")
    axis.loglog(rates, column, "x--", label="column, Monte Carlo dead times")
    axis.set_xlabel("photon rate per pixel (1/s)")
    axis.set_ylabel("photons lost (%)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, out / "count_loss.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, required=True, help="signoff output folder of the column configuration")
    parser.add_argument("--sweep", type=Path, help="signoff output folder of the excess-bias sweep")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()

    spec = arguments.runs / "spec"
    with open(spec / "values.csv") as handle:
        values = list(csv.DictReader(handle))
    folders = run_folders(spec)
    if ("typical", 1.0) not in folders:
        sys.exit(f"no model testbench run at typical, vex 1.0 V under {spec}")
    everything = dict(folders)
    if arguments.sweep:
        everything.update(run_folders(arguments.sweep / "spec"))

    arguments.out.mkdir(parents=True, exist_ok=True)
    waves = folders[("typical", 1.0)] / "column" / "waves.txt"
    dead_time_plot(values, everything, arguments.out)
    calibration_plot(waves, 1.0, arguments.out)
    recharge_plot(waves, 1.0, arguments.out)
    dac_plot(folders, arguments.out)
    yield_plot(folders, arguments.out)
    count_loss_plot(folders, arguments.out)


if __name__ == "__main__":
    main()
