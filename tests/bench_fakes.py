# ---------------------------------------------------------------------------
# bench_fakes.py: fake decks shared by the characterisation tests
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import block_jobs  # noqa: E402
import block_tables  # noqa: E402
import calibration  # noqa: E402
import characterise  # noqa: E402
import job_runner  # noqa: E402
import model_runs  # noqa: E402
import wake_run  # noqa: E402

PARTS = (job_runner, block_tables, calibration, block_jobs, model_runs, wake_run, characterise)

SWEEP = block_tables.FILTER_SWEEP

# 32 bands 3% apart, band 16 at 1.0 GHz
LADDER = 1e9 * 1.03 ** (np.arange(32) - 16)

GRID = np.array([0.54, 0.63, 0.72, 0.81, 0.90, 0.99, 1.08, 1.17, 1.26])
OUTER_GRID = np.array([0.09, 0.18, 0.315, 0.45, 0.90, 1.35, 1.485, 1.62, 1.71])


def patch(monkeypatch, name, value):
    """Set name in every module of the script that holds it. Each module calls
    what it imported through its own namespace, so a fake set in one module
    only would miss the callers in the others."""
    held = [part for part in PARTS if hasattr(part, name)]
    assert held, f"no module holds {name}"
    for part in held:
        monkeypatch.setattr(part, name, value)


def admittance(frequency, conductance, resistance, c1, c2):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return conductance + s * c2 + s * c1 / (1 + s * resistance * c1)


def fake_grid(vdd, taps, fractions=block_tables.GRID):
    return GRID if fractions is block_tables.GRID else OUTER_GRID


def outer_rows(monkeypatch, ring, seen=None):
    """Outer runs that give each band's row scaled off its mid-rail point."""
    def outer(setup, grid, band):
        if seen is not None:
            seen.setdefault("outer", []).append(band)
        table = np.zeros_like(ring)
        table[band] = ring[band, block_tables.MID] * np.array([0.5, 0.55, 0.6, 0.65, 1.0, 1.35, 1.4, 1.45, 1.5])
        table[band, block_tables.MID] = ring[band, block_tables.MID]
        return table
    patch(monkeypatch, "ring_outer_run", outer)


def tables(monkeypatch, wake):
    """Preset, grid, wake and the ring-free tables of a fake bench."""
    patch(monkeypatch, "preset_table", lambda setup: {"taps": [0.81, 0.9, 0.99], "thevenin": 3e3})
    patch(monkeypatch, "ring_grid", fake_grid)
    patch(monkeypatch, "wake_table", wake)
    patch(monkeypatch, "filter_table", lambda setup, fractions: {(0, 0.5): None, (1, 0.5): None})
    patch(monkeypatch, "pfd_table", lambda setup: 3e-10)
    patch(monkeypatch, "divider_table", lambda setup: 4.6e-10)
