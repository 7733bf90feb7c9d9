#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_tuning.py: ring frequency against vctl for every band
# ---------------------------------------------------------------------------

import argparse
import sys

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["band", "vfrac", "f_ghz"]
BANDS = 32


def read(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != HEADER:
            raise ValueError(f"{path}: unexpected header {header}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: no usable rows")
    bands = data[:, 0]
    if np.any(bands != np.round(bands)) or bands.min() < 0 or bands.max() >= BANDS:
        raise ValueError(f"{path}: band codes outside 0 to {BANDS - 1}")
    if np.any(data[:, 2] <= 0):
        raise ValueError(f"{path}: frequency not positive")
    return data


def curves(data):
    """Rows of each band sorted by vctl, repeated points dropped."""
    result = {}
    for band in np.unique(data[:, 0]).astype(int):
        rows = data[data[:, 0] == band]
        fractions, first = np.unique(rows[:, 1], return_index=True)
        result[band] = (fractions, rows[first, 2])
    return result


def main():
    parser = argparse.ArgumentParser(prog="plot_tuning.py")
    parser.add_argument("tables", nargs="+", metavar="CORNER=TABLE",
                        help="vco_table.txt of a vco bench run, named by its corner")
    parser.add_argument("--output", default="doc/vco_tuning.png")
    parser.add_argument("--title", help="figure title, naming the run and its source")
    arguments = parser.parse_args()

    corners = []
    for item in arguments.tables:
        corner, separator, path = item.partition("=")
        if not separator or not corner or not path:
            parser.error(f"expected CORNER=TABLE, got {item!r}")
        corners.append((corner, curves(read(path))))

    figure, axes = plt.subplots(1, len(corners), sharey=True, squeeze=False,
                                figsize=(8, 5), dpi=100)
    colours = plt.get_cmap("viridis")
    for axis, (corner, bands) in zip(axes[0], corners):
        for band, (fractions, frequency) in bands.items():
            axis.plot(fractions, frequency, linewidth=0.8, color=colours(band / (BANDS - 1)))
        for target in (0.9, 1.1):
            axis.axhline(target, color="0.5", linestyle="--", linewidth=0.7)
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("vctl / VDD")
        axis.set_xlim(0.3, 0.7)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("frequency (GHz)")

    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, BANDS - 1))
    bar = figure.colorbar(scale, ax=axes[0].tolist(), fraction=0.04, pad=0.02)
    bar.set_label("band code")
    if arguments.title:
        figure.suptitle(arguments.title, fontsize=10)

    # A 64-colour palette keeps the committed plot small.
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    image = Image.fromarray(pixels).quantize(colors=64)
    image.save(arguments.output, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
