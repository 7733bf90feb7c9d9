#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# chain_figures.py: static phase and dead-zone gain of the detector
# ---------------------------------------------------------------------------

import csv
import os
import re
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


# ---- wire cases of make pfdcp-wires ---------------------------------------

VFRACS  = ("0.3", "0.5", "0.7")
WIRES   = ("wire_up", "wire_upb", "wire_dn", "wire_dnb")
SAMPLES = 12


def conditions(where):
    """Corner and NAME=VALUE conditions of a sign-off table's place."""
    words = where.split(",")[0].split()
    if not words:
        raise MeasureError(f"empty place in '{where}'")
    pairs = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[1:])))
    return words[0], pairs


def read_values(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise MeasureError(f"{path}: not a sign-off values table")
    found = []
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError:
            raise MeasureError(f"{path}: '{row['value']}' in row {row['row']} is not a number")
        if not np.isfinite(value):
            raise MeasureError(f"{path}: row {row['row']} holds {value}")
        found.append((row["row"], row["where"], value))
    return found


def wire_case(path):
    """Wires, worst static phase of the samples and dead-zone range at each vfrac of one case."""
    values = read_values(path)
    wires, static, dead = None, {}, {}
    for row, where, value in values:
        corner, pairs = conditions(where)
        if corner != "ss_hot":
            raise MeasureError(f"{path}: a run at {corner}, the wire cases run at ss_hot")
        these = tuple(pairs.get(name) for name in WIRES)
        if None in these:
            raise MeasureError(f"{path}: '{where}' names no wire on every output")
        if wires not in (None, these):
            raise MeasureError(f"{path}: two wire settings in one case")
        wires = these
        if row == "static_phase":
            static.setdefault(pairs.get("vfrac"), []).append(value)
        elif row == "dead_zone":
            dead.setdefault(pairs.get("vfrac"), []).append(value)
    for vfrac in VFRACS:
        if len(static.get(vfrac, [])) < SAMPLES:
            raise MeasureError(f"{path}: fewer than {SAMPLES} static phase values at vfrac {vfrac}")
        if not dead.get(vfrac):
            raise MeasureError(f"{path}: no dead-zone gain at vfrac {vfrac}")
    return {
        "wires":  wires,
        "static": {vfrac: max(static[vfrac]) for vfrac in VFRACS},
        "dead":   {vfrac: (min(dead[vfrac]), max(dead[vfrac])) for vfrac in VFRACS},
    }


def wire_table(cases):
    """Text table of the named cases, [(name, values.csv), ...]."""
    lines = [
        "pfdcp bench at ss_hot, schematic netlists, worst of 12 mismatch samples (make pfdcp-wires)",
        "",
        f"{'case':10} {'up, upb':>8} {'dn, dnb':>8} {'vfrac':>6} {'static phase (ps)':>18} {'dead-zone gain (%)':>19}",
    ]
    worst = 0.0
    for name, path in cases:
        case = wire_case(path)
        up, upb, dn, dnb = case["wires"]
        if up != upb or dn != dnb:
            raise MeasureError(f"{path}: up and upb, or dn and dnb, carry different wires")
        for vfrac in VFRACS:
            low, high = case["dead"][vfrac]
            static = case["static"][vfrac]
            worst = max(worst, static)
            lines.append(f"{name:10} {up:>8} {dn:>8} {vfrac:>6} {static:18.1f} {low:9.1f} to {high:5.1f}")
    lines += ["", f"worst static phase over every case: {worst:.1f} ps"]
    return "\n".join(lines)


def wire_main(arguments):
    cases = []
    for argument in arguments:
        name, _, path = argument.partition("=")
        if not name or not path:
            raise MeasureError(f"'{argument}' is not NAME=values.csv")
        cases.append((name, path))
    if not cases:
        raise MeasureError("no wire case given")
    return wire_table(cases)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["--wires"]:
        try:
            print(wire_main(arguments[1:]))
        except MeasureError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0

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
