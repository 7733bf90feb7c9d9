#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_figures.py: static phase and dead-zone gain of the detector
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

from measure import MeasureError, column, read_wrdata

CYCLES = 11

# rows of -10 and +10 ps, then -200 and +200 ps, in the deck's cycle order
SMALL = (4, 6)
LARGE = (0, 10)

# lowest and highest icp code, which bound any code the calibration picks
CODES = (0, 31)


def crossing(offset, charge):
    """Interpolated zero crossing of charge nearest zero offset, first on a tie."""
    found = []
    for k in range(offset.size - 1):
        a, b = charge[k], charge[k + 1]
        if a * b <= 0 and a != b:
            found.append(offset[k] - a * (offset[k + 1] - offset[k]) / (b - a))
    if not found:
        raise MeasureError("charge keeps one sign over every offset")
    return min(found, key=abs)


def gain(offset, charge, pair):
    first, second = pair
    return (charge[second] - charge[first]) / (offset[second] - offset[first])


def figures(table):
    offset, charge = column(table, "offset"), column(table, "charge")
    if offset.size != CYCLES:
        raise MeasureError(f"{offset.size} cycles, expected {CYCLES}")
    if np.any(np.diff(offset) <= 0):
        raise MeasureError("offsets do not rise from cycle to cycle")
    large = gain(offset, charge, LARGE)
    if large == 0:
        raise MeasureError("no charge gain between -200 and +200 ps")

    return {
        "static_phase_ps": 1e12 * abs(crossing(offset, charge)),
        "dz_gain_pct":     100 * gain(offset, charge, SMALL) / large,
    }


def code_figures(directory):
    """Figures of every code's table, each under its shared name and its own."""
    lines = []
    for code in CODES:
        values = figures(read_wrdata(os.path.join(directory, f"pfdcp_code{code}.txt")))
        for name, value in values.items():
            lines.append((name, value))
            lines.append((f"code{code}_{name}", value))
    return lines


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set")
        lines = code_figures(directory)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # six significant digits, as the decks' echo prints them
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
