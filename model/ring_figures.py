#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ring_figures.py: ring range, band overlap, band step and Kvco
# ---------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, column, post_figures

BANDS     = 32
SWEEP     = (0.3, 0.5, 0.7)
KVCO      = (0.45, 0.5, 0.55)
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


def figures(table, supply):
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

    # sweep first, then the three Kvco runs
    sweep, tail = slice(None, -len(KVCO)), slice(-len(KVCO), None)
    low, mid, high = curves(band[sweep], vfrac[sweep], f_ghz[sweep])

    # Kvco band: mid-rail frequency nearest 1 GHz, lowest code on a tie
    nearest = np.argmin(np.abs(mid - 1))
    if np.any(band[tail] != nearest) or not np.allclose(vfrac[tail], KVCO, rtol=0, atol=TOLERANCE):
        raise MeasureError(f"the last {len(KVCO)} runs are not band {nearest} at {KVCO} VDD")
    kvco_low, _, kvco_high = f_ghz[tail]

    return {
        "f_low_ghz":      low.min(),
        "f_high_ghz":     high.max(),
        "overlap_pct":    np.min(200 * (high[:-1] - low[1:]) / (high[:-1] + low[1:])),
        "step_max_pct":   np.max(100 * (mid[1:] - mid[:-1]) / mid[:-1]),
        "kvco_mhz_v":     (kvco_high - kvco_low) * 1e3 / (0.1 * vdd[0]),
        "f_mid_low_ghz":  mid[0],
        "f_mid_high_ghz": mid[-1],
    }


if __name__ == "__main__":
    sys.exit(post_figures(figures, "vco_table.txt", "vco_supply.txt"))
