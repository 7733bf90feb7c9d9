#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_lock.py: phase error and vctl of the lock run
# ---------------------------------------------------------------------------

import argparse
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if header != ["time_ns", "phase_error_ps", "vctl_v"]:
            raise ValueError(f"{path}: unexpected header {header}")
        data = np.loadtxt(handle, delimiter=",", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: no usable rows")
    return data


def main():
    parser = argparse.ArgumentParser(prog="plot_lock.py")
    parser.add_argument("transient", help="lock_transient.csv of a loop run")
    parser.add_argument("--output", default="doc/lock_transient.png")
    parser.add_argument("--title", default="Wake to lock, loop bench at tt, schematic netlists")
    arguments = parser.parse_args()

    data = read(arguments.transient)
    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(5, 3.4), dpi=100)
    phase.plot(data[:, 0], data[:, 1], ".-", markersize=2, linewidth=0.8)
    phase.axhspan(-100, 100, color="0.9")
    phase.set_ylabel("phase error (ps)")
    phase.set_title(arguments.title, fontsize=9)
    control.plot(data[:, 0], data[:, 2], ".-", markersize=2, linewidth=0.8, color="C1")
    control.set_ylabel("vctl (V)")
    control.set_xlabel("time (ns)")
    for axis in (phase, control):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)
        axis.xaxis.label.set_size(8)
    figure.tight_layout()
    figure.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
