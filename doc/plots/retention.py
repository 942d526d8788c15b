"""Hold margin and retention failure against temperature, from the model bench's model_yield.csv."""
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ("temp_c", "source", "mean_one_mv", "sigma_one_mv", "mean_zero_mv", "sigma_zero_mv",
           "fail_bit_0mv", "fail_bit_120mv", "yield_macro_120mv")


def load(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise ValueError(f"{path}: missing columns, expected {COLUMNS}")
    table = {column: np.array([float(row[column]) for row in rows]) for column in COLUMNS if column != "source"}
    table["simulated"] = np.array([row["source"] == "simulated" for row in rows])
    return table


def finish(figure, axis, output, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def margin_plot(tables, output):
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for corner, table in tables.items():
        temp = table["temp_c"]
        low = table["mean_one_mv"] - 3 * table["sigma_one_mv"]
        line, = axis.plot(temp, table["mean_one_mv"], label=f"one, mean, {corner}")
        axis.plot(temp, low, "--", color=line.get_color(), label=f"one, mean - 3 sigma, {corner}")
        simulated = table["simulated"]
        axis.plot(temp[simulated], table["mean_one_mv"][simulated], "o", color=line.get_color(), markersize=3)
    axis.axhline(120, color="grey", linewidth=0.8)
    axis.text(temp[0], 125, "120 mV", color="grey", fontsize=7)
    finish(figure, axis, output, "temperature (C), dots simulated", "hold margin (mV)",
           "Hold margin of a stored one, model")


def failure_plot(tables, output):
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    floor = 1e-300
    for corner, table in tables.items():
        temp = table["temp_c"]
        line, = axis.semilogy(temp, np.maximum(table["fail_bit_120mv"], floor), label=f"margin under 120 mV, {corner}")
        axis.semilogy(temp, np.maximum(table["fail_bit_0mv"], floor), "--", color=line.get_color(),
                      label=f"margin under 0 mV, {corner}")
    axis.set_ylim(1e-80, 1)
    finish(figure, axis, output, "temperature (C)", "probability per bit", "Retention failure per bit, model")


if __name__ == "__main__":
    if len(sys.argv) < 5 or (len(sys.argv) - 3) % 2:
        sys.exit("usage: retention.py MARGIN.png FAILURE.png CORNER CSV [CORNER CSV ...]")
    pairs = sys.argv[3:]
    tables = {pairs[index]: load(pairs[index + 1]) for index in range(0, len(pairs), 2)}
    margin_plot(tables, sys.argv[1])
    failure_plot(tables, sys.argv[2])
