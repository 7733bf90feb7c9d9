#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# filter_figures.py: preset settling, leakage and boost switch
# ---------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, column, post_figures

TAPS         = {1: 0.45, 2: 0.50, 3: 0.55}
NAMES        = {1: "low", 2: "mid", 3: "high"}
TOLERANCE    = 2e-3
GUARD        = 5e-9
TEST_CURRENT = 1e-6
ICP_MIN      = 40e-6
T_REF        = 20e-9


def static_figures(table):
    """Leakage into the released filter, R2 with and without the switch, and
    the whole R with boost low and high.

    The leakage is held against the lowest pump current as the static phase
    error it would cause, one reference period times their ratio. A switch
    that does not lower R2 has no resistance to print, and the boosted R
    over R shows it.
    """
    names = ("fraction", "leak", "half", "shorted", "whole", "boosted")
    fraction, leak, half, shorted, whole, boosted = (column(table, name) for name in names)
    if fraction.size < 1:
        raise MeasureError("no static points")
    if np.any(half <= 0) or np.any(shorted <= 0):
        raise MeasureError("a test drop across R2 is not positive")
    if np.any(whole <= 0) or np.any(boosted <= 0):
        raise MeasureError("a test drop across R is not positive")
    resistance = half / TEST_CURRENT
    parallel = shorted / TEST_CURRENT
    worst_leak = np.max(np.abs(leak))
    result = {
        "leak_na":         worst_leak * 1e9,
        "leak_ps":         worst_leak / ICP_MIN * T_REF * 1e12,
        "r_half_kohm":     np.mean(resistance) / 1e3,
        "r_kohm":          np.mean(whole) / TEST_CURRENT / 1e3,
        "r_boost_kohm":    np.max(boosted) / TEST_CURRENT / 1e3,
        "r_boost_ratio":   np.max(boosted / whole),
        "boost_error_pct": 100 * np.max(parallel / resistance),
    }
    if np.all(parallel < resistance):
        result["switch_ohm"] = np.max(parallel * resistance / (resistance - parallel))
    return result


def boost_figures(table):
    """Net charge into C1 and C2 as boost falls, and vctl's largest swing.

    Each row is one starting vctl, with the charge into C1 and into C2 and
    the route (C) over the edge and the rise and fall of vctl from its level
    before the edge (V).
    """
    fraction, c1, c2, rise, fall = (column(table, name) for name in ("fraction", "c1", "c2", "rise", "fall"))
    if fraction.size < 1:
        raise MeasureError("no boost edge points")
    if np.any(rise < 0) or np.any(fall < 0):
        raise MeasureError("a swing of vctl is negative")
    return {
        "boost_charge_fc": np.max(np.abs(c1 + c2)) * 1e15,
        "boost_swing_mv":  max(np.max(rise), np.max(fall)) * 1e3,
    }


def segments(time, code):
    """Start and stop indices of each run of one preset code."""
    change = np.nonzero(np.diff(code) != 0)[0] + 1
    starts = np.concatenate(([0], change))
    stops = np.concatenate((change, [code.size]))
    return list(zip(starts, stops))


def settle_figures(table):
    """Settling of vctl after each preset change, and the tap it reaches.

    A segment settles at the last sample further than TOLERANCE from its end
    value. A segment still moving over its last tenth has not settled. The
    last GUARD of a segment is dropped, because the switches start to move
    while the next code's edges are still short of half the supply.
    """
    time = column(table, "time")
    vctl = column(table, "v(vctl)")
    supply = column(table, "v(vdd)")
    if not supply[0] > 0:
        raise MeasureError("supply must be a positive voltage")
    half = supply[0] / 2
    code = 2 * (column(table, "v(p1)") > half) + (column(table, "v(p0)") > half)

    settle, taps, errors = {}, {}, []
    parts = segments(time, code)
    for number, (start, stop) in enumerate(parts):
        value = int(code[start])
        if value not in TAPS:
            raise MeasureError(f"preset code {value} at {time[start]:g} s is not a tap")
        window = time[start:stop]
        level = vctl[start:stop]
        if number < len(parts) - 1:
            kept = window <= window[-1] - GUARD
            window, level = window[kept], level[kept]
        if window.size < 2:
            raise MeasureError(f"preset {value:02b} at {time[start]:g} s holds too few samples")
        final = level[-1]
        tail = window >= window[-1] - 0.1 * (window[-1] - window[0])
        if np.ptp(level[tail]) > TOLERANCE:
            raise MeasureError(f"vctl still moves at the end of preset {value:02b} at {window[-1]:g} s")
        away = np.nonzero(np.abs(level - final) > TOLERANCE)[0]
        elapsed = (window[away[-1] + 1] - window[0]) if away.size else 0.0
        name = NAMES[value]
        settle[name] = max(settle.get(name, 0.0), elapsed)
        taps[name] = final / supply[0]
        errors.append(abs(final / supply[0] - TAPS[value]))

    missing = [NAMES[value] for value in TAPS if NAMES[value] not in settle]
    if missing:
        raise MeasureError(f"no segment for tap {', '.join(missing)}")
    result = {f"settle_{name}_ns": settle[name] * 1e9 for name in ("low", "mid", "high")}
    result["preset_settle_ns"] = max(settle.values()) * 1e9
    result.update({f"tap_{name}_pct": taps[name] * 100 for name in ("low", "mid", "high")})
    result["tap_error_pct"] = max(errors) * 100
    return result


def figures(static, settle, boost):
    result = static_figures(static)
    result.update(settle_figures(settle))
    result.update(boost_figures(boost))
    return result


if __name__ == "__main__":
    sys.exit(post_figures(figures, "lf_static.txt", "lf_settle.txt", "lf_boost.txt"))
