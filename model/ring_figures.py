#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ring_figures.py: ring range, bands, Kvco, settled ends, pushing
# ---------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, column, post_figures

BANDS     = 32
SWEEP     = (0.3, 0.5, 0.7)
KVCO      = (0.3, 0.35, 0.45, 0.55, 0.65, 0.7)
SETTLED   = (0, BANDS - 1)
DRIFT_PCT = 0.1
AGREE_PCT = 1.0
TOLERANCE = 1e-6


def curves(band, vfrac, f_ghz):
    """Frequency against band code at each control fraction of the sweep."""
    result = []
    for fraction in SWEEP:
        rows = np.isclose(vfrac, fraction, rtol=0, atol=TOLERANCE)
        codes = band[rows]
        if not np.array_equal(np.sort(codes), np.arange(BANDS)):
            raise MeasureError(f"{fraction} VDD: {codes.size} runs, need each band once")
        result.append(f_ghz[rows][np.argsort(codes)])
    return result


def settled_ends(settled):
    """Settled frequency of bands 0 and 31 at mid-rail and the drift between
    the last two windows of each run (percent)."""
    band, f_end, f_before = (column(settled, name) for name in ("band", "f_ghz", "f_before_ghz"))
    if band.size != len(SETTLED) or not np.array_equal(band, SETTLED):
        raise MeasureError(f"settled runs are bands {band.tolist()}, need {list(SETTLED)} in that order")
    if np.any(f_end <= 0) or np.any(f_before <= 0):
        raise MeasureError("a settled run has no frequency")
    drift = 100 * (f_end / f_before - 1)
    worst = np.argmax(np.abs(drift))
    if abs(drift[worst]) > DRIFT_PCT:
        raise MeasureError(f"band {band[worst]:g} moves {drift[worst]:.3f}% between its last two windows, "
                           f"so it has not settled")
    return f_end[0], f_end[1], drift[worst]


def pushing(supply, f_end, f_before, vdd):
    """Frequency change per volt of supply from two runs either side of vdd,
    read over the last window of each run, and the worst drift between the
    two windows of a run (percent).

    The slope from the windows before must agree within AGREE_PCT, so that
    the figure is settled even where each frequency still creeps.
    """
    supply, f_end, f_before = (np.asarray(values, dtype=float) for values in (supply, f_end, f_before))
    if not supply.shape == f_end.shape == f_before.shape == (2,):
        raise MeasureError(f"pushing needs two runs, have {supply.size}")
    if not (np.all(np.isfinite([*supply, *f_end, *f_before])) and np.isfinite(vdd) and vdd > 0):
        raise MeasureError("pushing: a supply or frequency is not a number")
    if np.any(f_end <= 0) or np.any(f_before <= 0):
        raise MeasureError("pushing: a run has no frequency")
    order = np.argsort(supply)
    supply, f_end, f_before = supply[order], f_end[order], f_before[order]
    if not supply[0] < vdd < supply[1]:
        raise MeasureError(f"pushing: runs at {supply.tolist()} V do not sit either side of {vdd:g} V")

    drift = 100 * (f_end / f_before - 1)
    worst = np.argmax(np.abs(drift))
    if abs(drift[worst]) > DRIFT_PCT:
        raise MeasureError(f"pushing: the run at {supply[worst]:g} V moves {drift[worst]:.3f}% between its "
                           f"windows, so it has not settled")
    slope = (f_end[1] - f_end[0]) / (supply[1] - supply[0])
    before = (f_before[1] - f_before[0]) / (supply[1] - supply[0])
    if abs(slope - before) > AGREE_PCT / 100 * abs(slope):
        raise MeasureError(f"pushing: {slope:g} a volt over the last windows, {before:g} over the ones before")
    return slope, drift[worst]


def figures(table, supply, settled, supply_runs):
    band, vfrac, f_ghz = (column(table, name) for name in ("band", "vfrac", "f_ghz"))
    vdd = column(supply, "vdd")
    runs = len(SWEEP) * BANDS + len(KVCO)
    if band.size != runs:
        raise MeasureError(f"{band.size} runs, expected {runs}")
    if np.any(f_ghz <= 0):
        index = np.argmax(f_ghz <= 0)
        raise MeasureError(f"band {band[index]:g} at {vfrac[index]:g} VDD has no frequency")
    if vdd.size != 1 or not vdd[0] > 0:
        raise MeasureError("supply must be one positive voltage")

    # sweep first, then the six Kvco runs
    sweep, tail = slice(None, -len(KVCO)), slice(-len(KVCO), None)
    low, mid, high = curves(band[sweep], vfrac[sweep], f_ghz[sweep])

    # Kvco band: mid-rail frequency nearest 1 GHz, lowest code on a tie
    nearest = np.argmin(np.abs(mid - 1))
    if np.any(band[tail] != nearest) or not np.allclose(vfrac[tail], KVCO, rtol=0, atol=TOLERANCE):
        raise MeasureError(f"the last {len(KVCO)} runs are not band {nearest} at {KVCO} VDD")

    # local gain at the window ends and at mid-rail, each from its nearest pair
    f_030, f_035, f_045, f_055, f_065, f_070 = f_ghz[tail]
    volt = 0.05 * vdd[0]
    gain_low  = (f_035 - f_030) * 1e3 / volt
    gain_mid  = (f_055 - f_045) * 1e3 / (2 * volt)
    gain_high = (f_070 - f_065) * 1e3 / volt
    if not gain_mid > 0:
        raise MeasureError(f"band {nearest} gains {gain_mid:g} MHz/V at mid-rail, need a positive gain")
    spread = 100 * max(abs(gain_low / gain_mid - 1), abs(gain_high / gain_mid - 1))

    # search ends from the settled runs
    settled_low, settled_high, drift = settled_ends(settled)

    # supply pushing of the Kvco band at mid-rail
    moved, _ = pushing(*(column(supply_runs, name) for name in ("supply", "f_ghz", "f_before_ghz")), vdd[0])

    return {
        "f_low_ghz":        low.min(),
        "f_high_ghz":       high.max(),
        "overlap_pct":      np.min(200 * (high[:-1] - low[1:]) / (high[:-1] + low[1:])),
        "step_max_pct":     np.max(100 * (mid[1:] - mid[:-1]) / mid[:-1]),
        "kvco_low_mhz_v":   gain_low,
        "kvco_mid_mhz_v":   gain_mid,
        "kvco_high_mhz_v":  gain_high,
        "kvco_spread_pct":  spread,
        "f_mid_low_ghz":    settled_low,
        "f_mid_high_ghz":   settled_high,
        "settle_drift_pct": drift,
        "pushing_mhz_v":    moved * 1e3,
    }


if __name__ == "__main__":
    sys.exit(post_figures(figures, "vco_table.txt", "vco_supply.txt", "vco_settled.txt", "vco_pushing.txt"))
