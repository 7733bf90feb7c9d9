#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_noise.py: output phase noise by source
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CURVES = [
    ("ring_free_dbc_hz", "ring, free running", "0.6", "--"),
    ("ring_dbc_hz",      "ring",               "C0", "-"),
    ("pump_dbc_hz",      "pump",               "C1", "-"),
    ("resistor_dbc_hz",  "filter resistor",    "C2", "-"),
    ("reference_dbc_hz", "reference (assumed)", "C3", "-"),
    ("supply_dbc_hz",    "supply (assumed)",   "C4", "-"),
    ("total_dbc_hz",     "total",              "k",  "-"),
]


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    needed = ["offset_hz"] + [name for name, *_ in CURVES]
    missing = [name for name in needed if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [float(row[name]) for row in rows] for name in needed}
    for name, values in columns.items():
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: column {name} is not finite")
    return columns


def main():
    parser = argparse.ArgumentParser(prog="plot_noise.py")
    parser.add_argument("table", help="phase_noise.csv of a noise estimate")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--band", type=float, nargs=2, default=(10e3, 25e6))
    arguments = parser.parse_args()

    try:
        columns = read_table(arguments.table)
    except (OSError, ValueError) as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, label, colour, style in CURVES:
        axes.semilogx(columns["offset_hz"], columns[name], style, color=colour, label=label, linewidth=1.2)
    axes.axvspan(*arguments.band, color="0.93", zorder=0)
    axes.set_xlabel("Offset from 1 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -60)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title(textwrap.fill(arguments.title, 72), fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
