#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider_figures.py: divider counts, latency and top clock
# ---------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError, column, edge_times, post_figures

RATIOS     = (18, 20, 22)
RING_FIRST = 10
RING_LAST  = 20
CK_SKIP    = 5

FILES = ["divider_ring.txt"] + [f"divider_{n}_{clock}.txt" for n in RATIOS for clock in ("lock", "top")]


def half_supply(table):
    supply = column(table, "v(vdd)")
    if not supply[0] > 0:
        raise MeasureError("supply must be a positive voltage")
    return supply[0] / 2


def count(table, ratio):
    """Worst ck count between fdiv edges, and ck edges from rst falling to fdiv.

    Each fdiv edge lags its own ck edge by the same delay, so the ck edges
    between two fdiv edges number exactly the division ratio. The latency is
    zero when fdiv rose while rst was still high.
    """
    time = column(table, "time")
    half = half_supply(table)
    ck = edge_times(time, column(table, "v(ck)"), half)
    fdiv = edge_times(time, column(table, "v(fdiv)"), half)
    release = edge_times(time, column(table, "v(rst)"), half, rising=False)
    if release.size != 1:
        raise MeasureError(f"rst falls {release.size} times, expected once")

    after = fdiv[fdiv > release[0]]
    if after.size < 3:
        raise MeasureError(f"N = {ratio}: {after.size} fdiv edges after rst falls, need 3")
    counts = [np.count_nonzero((ck > start) & (ck <= stop)) for start, stop in zip(after[:-1], after[1:])]
    worst = max(counts, key=lambda value: abs(value - ratio))

    latency = np.count_nonzero((ck > release[0]) & (ck <= after[0]))
    if np.any(fdiv < release[0]):
        latency = 0
    return worst, latency


def ring_frequency(table):
    """Frequency over ring edges 10 to 20, the window the deck measures."""
    time = column(table, "time")
    edges = edge_times(time, column(table, "v(ring)"), half_supply(table))
    if edges.size < RING_LAST:
        raise MeasureError(f"ring gave {edges.size} edges, need {RING_LAST}")
    return (RING_LAST - RING_FIRST) / (edges[RING_LAST - 1] - edges[RING_FIRST - 1])


def clock_frequency(table):
    time = column(table, "time")
    edges = edge_times(time, column(table, "v(ck)"), half_supply(table))[CK_SKIP:]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} ck edges after the first {CK_SKIP}, need 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def figures(ring, *runs):
    if len(runs) != 2 * len(RATIOS):
        raise MeasureError(f"{len(runs)} divider runs, expected {2 * len(RATIOS)}")
    result = {}
    offsets, top_clocks = [], []
    for index, ratio in enumerate(RATIOS):
        lock, top = runs[2 * index], runs[2 * index + 1]
        result[f"n{ratio}"], latency = count(lock, ratio)
        result[f"n{ratio}_top"], _ = count(top, ratio)
        offsets.append(abs(latency - ratio))
        top_clocks.append(clock_frequency(top))

    f_ring = ring_frequency(ring)
    result["latency_offset_cycles"] = max(offsets)
    result["f_ring_top_ghz"] = f_ring / 1e9
    result["ck_top_ghz"] = min(top_clocks) / 1e9
    result["top_margin"] = min(top_clocks) / f_ring
    return result


if __name__ == "__main__":
    sys.exit(post_figures(figures, *FILES))
