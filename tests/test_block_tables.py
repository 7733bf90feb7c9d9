# ---------------------------------------------------------------------------
# test_block_tables.py: known answers for the block tables
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import block_tables  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
from job_runner import RunError  # noqa: E402
from bench_fakes import GRID, LADDER, SWEEP, admittance  # noqa: E402


# loop filter     G     R      C1      C2
FILTER = (2e-9, 15e3, 24e-12, 0.8e-12)
SWAPPED = (2e-9, 15e3, 0.8e-12, 24e-12)


# ---- filter fit -----------------------------------------------------------

@pytest.mark.parametrize("values", [FILTER, SWAPPED])
def test_fit_recovers_values(values):
    fitted = block_tables.fit_filter(SWEEP, admittance(SWEEP, *values))
    assert fitted == pytest.approx(values, rel=0.01)


def test_fit_swapped_not_taken_for_first():
    fitted = block_tables.fit_filter(SWEEP, admittance(SWEEP, *SWAPPED))
    assert fitted != pytest.approx(FILTER, rel=0.5)


def test_fit_ignores_other_points():
    frequencies = np.concatenate((SWEEP[::-1], [3e9]))
    values = admittance(frequencies, *FILTER)
    values[-1] = 1.0
    assert block_tables.fit_filter(frequencies, values) == pytest.approx(FILTER, rel=0.01)


@pytest.mark.parametrize("missing", [1e3, 1e6, 100e6])
def test_fit_missing_point(missing):
    keep = np.abs(SWEEP / missing - 1) > 1e-3
    with pytest.raises(RunError, match="no point"):
        block_tables.fit_filter(SWEEP[keep], admittance(SWEEP[keep], *FILTER))


def test_fit_garbled():
    values = admittance(SWEEP, *FILTER)
    with pytest.raises(RunError):
        block_tables.fit_filter(SWEEP, values[:-1])
    with pytest.raises(RunError):
        block_tables.fit_filter(SWEEP[:, None], values[:, None])
    with pytest.raises(RunError):
        block_tables.fit_filter(np.where(SWEEP == SWEEP[40], np.nan, SWEEP), values)
    with pytest.raises(RunError):
        block_tables.fit_filter(SWEEP, np.where(SWEEP == SWEEP[10], np.nan, values))
    with pytest.raises(RunError):
        block_tables.fit_filter([], [])


def test_fit_non_positive():
    with pytest.raises(RunError, match="fit gave"):
        block_tables.fit_filter(SWEEP, -admittance(SWEEP, *FILTER))
    with pytest.raises(RunError, match="fit gave"):
        block_tables.fit_filter(SWEEP, admittance(SWEEP, 2e-9, -15e3, 24e-12, 0.8e-12))


def filter_output(fractions, values=FILTER):
    lines = []
    for boost in (0, 1):
        for fraction in fractions:
            for frequency, point in zip(SWEEP, admittance(SWEEP, *values)):
                lines.append(f"filter {boost} {fraction} {frequency:.9g} {point.real:.9g} {point.imag:.9g}")
    return "\n".join(lines) + "\n"


def test_filter_table_one_fraction(monkeypatch):
    seen = {}

    def run(setup, name, values=None, tag=None):
        seen.update(values)
        return filter_output([0.5])

    monkeypatch.setattr(block_tables, "run", run)
    sweeps = block_tables.filter_table(None, [0.5])
    assert seen == {"fraction_first": 0.5, "fraction_last": 0.5}
    assert set(sweeps) == {(0, 0.5), (1, 0.5)}
    assert block_tables.fit_filter(SWEEP, sweeps[(1, 0.5)])[1] == pytest.approx(15e3, rel=1e-6)


def test_filter_table_refuses(monkeypatch):
    monkeypatch.setattr(block_tables, "run", lambda setup, name, values=None, tag=None: filter_output([0.4, 0.5]))
    with pytest.raises(RunError, match="fractions"):
        block_tables.filter_table(None, [0.3, 0.5])
    with pytest.raises(RunError, match="rows"):
        block_tables.filter_table(None, [0.5])
    with pytest.raises(RunError, match="incomplete"):
        block_tables.filter_table(None, [0.5, 0.6])


# ---- ring table -------------------------------------------------------------

def test_either_side():
    assert block_tables.either_side(LADDER, 1.01e9) == (16, 17)
    assert block_tables.either_side(LADDER[::-1], 1.01e9) == (15, 14)
    assert block_tables.either_side(LADDER, 1e12) == (31, None)


def test_local_slope_segment():
    frequency = 0.8e9 + 300e6 * GRID + 200e6 * np.maximum(GRID - 0.9, 0)
    assert block_tables.local_slope(GRID, frequency, 0.85) == pytest.approx(300e6)
    assert block_tables.local_slope(GRID, frequency, 1.2) == pytest.approx(500e6)
    assert block_tables.local_slope(GRID, frequency, 0.1) == pytest.approx(300e6)


def test_local_slope_unmeasured():
    frequency = 0.8e9 + 300e6 * GRID
    frequency[0] = 0
    with pytest.raises(RunError):
        block_tables.local_slope(GRID, frequency, 0.9)


def test_lock_voltage():
    frequency = 0.8e9 + 250e6 * GRID
    assert block_tables.lock_voltage(GRID, frequency, 1.025e9) == pytest.approx(0.9)
    with pytest.raises(RunError):
        block_tables.lock_voltage(GRID, frequency, 2e9)
    with pytest.raises(RunError):
        block_tables.lock_voltage(GRID, frequency[::-1], 1.025e9)


def test_ring_grid_taps():
    grid = block_tables.ring_grid(1.8, [0.81, 0.9, 0.99])
    assert grid[3:6].tolist() == [0.81, 0.9, 0.99]
    assert grid[0] == pytest.approx(0.54)
    with pytest.raises(RunError):
        block_tables.ring_grid(1.8, [0.99, 0.9, 0.81])


# ---- preset -------------------------------------------------------------------

def test_preset_resistance_known():
    r, series = 2000.0, 15000.0
    thevenin = r * (series + r) / (2 * r + series)
    assert block_tables.preset_resistance(thevenin, series) == pytest.approx(r)
    with pytest.raises(RunError):
        block_tables.preset_resistance(20000.0, series)
    with pytest.raises(RunError):
        block_tables.preset_resistance(-1.0, series)


# ---- timing tables --------------------------------------------------------------

def test_wake_ratio_known():
    # ring at 0.9 GHz for 20 ns after enable, then 1.0 GHz
    enable = 5e-9
    edges = list(enable + 0.5e-9 + np.arange(18) / 0.9e9)
    while edges[-1] < enable + 120e-9:
        edges.append(edges[-1] + 1e-9)
    times, ratios, settled = block_tables.wake_ratio(np.array(edges), enable)
    assert settled == pytest.approx(1e9, rel=1e-6)
    assert ratios[0] == pytest.approx(0.9, rel=1e-3)
    assert ratios[-1] == 1.0
    assert np.all(np.diff(times) > 0)
    assert np.interp(60e-9, times, ratios) == pytest.approx(1.0, rel=1e-3)


def test_settled_ratio_known():
    # band 7 reads 1.02 GHz at the 10 tap, other points and bands differ
    table = np.outer(1.03 ** np.arange(32), np.linspace(0.8e9, 1.2e9, 9))
    table[7, block_tables.MID] = 1.02e9
    assert block_tables.settled_ratio(table, 7, 1.0098e9) == pytest.approx(0.99, rel=1e-9)
    assert block_tables.settled_ratio(table, 7, 1.0404e9) == pytest.approx(1.02, rel=1e-9)


def test_settled_ratio_garbled():
    table = np.zeros((32, 9))
    with pytest.raises(RunError):
        block_tables.settled_ratio(table, 7, 1e9)
    table[7, block_tables.MID] = 1e9
    with pytest.raises(RunError):
        block_tables.settled_ratio(table, 7, 0.0)


def ring_output(table, failures=0):
    lines = [f"ring {band} " + " ".join(f"{value:.9g}" for value in table[band]) for band in range(32)]
    return "\n".join(lines + [f"ring_failures {failures}"]) + "\n"


def test_ring_row_merged(monkeypatch):
    # values as printed, so that the row's own mid-rail point reads back equal
    ring = np.vectorize(lambda value: float(f"{value:.9g}"))(np.outer(LADDER, np.linspace(0.9, 1.1, 9)))
    mids = np.zeros_like(ring)
    mids[:, block_tables.MID] = ring[:, block_tables.MID]
    seen = {}

    def run(setup, name, values=None, tag=None, inputs=()):
        seen.update(values, tag=tag, inputs=inputs)
        row = np.zeros_like(ring)
        row[values["row_band"]] = ring[values["row_band"]]
        return ring_output(row)

    monkeypatch.setattr(block_tables, "run", run)
    table = block_tables.ring_row(block_tables.Setup("h", "c", "/runs", 1.8, "tt"), GRID, mids, 7)
    assert seen["row_band"] == 7 and seen["tag"] == "table_ring_7"
    assert seen["inputs"] == [os.path.join("/runs", "table_ring", "ring_mid.raw")]
    assert table[7] == pytest.approx(ring[7], rel=1e-8)
    assert table[7, block_tables.MID] == ring[7, block_tables.MID]
    assert np.array_equal(np.delete(table, 7, axis=0), np.delete(mids, 7, axis=0))
    assert not np.any(np.delete(mids, 7, axis=0)[:, 0])


def test_ring_row_refuses(monkeypatch):
    ring = np.outer(LADDER, np.linspace(0.9, 1.1, 9))
    setup = block_tables.Setup("h", "c", "/runs", 1.8, "tt")
    monkeypatch.setattr(block_tables, "run", lambda setup, name, values=None, tag=None, inputs=(): ring_output(ring))
    with pytest.raises(RunError, match="other bands"):
        block_tables.ring_row(setup, GRID, ring, 7)
    shifted = np.zeros_like(ring)
    shifted[7] = ring[7] * 1.001
    monkeypatch.setattr(block_tables, "run", lambda setup, name, values=None, tag=None, inputs=(): ring_output(shifted))
    with pytest.raises(RunError, match="mid-rail"):
        block_tables.ring_row(setup, GRID, ring, 7)
    monkeypatch.setattr(block_tables, "run",
                        lambda setup, name, values=None, tag=None, inputs=(): ring_output(shifted, 1))
    with pytest.raises(RunError, match="without oscillation"):
        block_tables.ring_row(setup, GRID, ring, 7)


def test_ring_table_mids_only(monkeypatch):
    ring = np.outer(LADDER, np.linspace(0.9, 1.1, 9))
    seen = {}

    def run(setup, name, values=None, tag=None, inputs=()):
        seen.update(values)
        return ring_output(ring)

    monkeypatch.setattr(block_tables, "run", run)
    assert block_tables.ring_table(None, GRID, [1e9]) == pytest.approx(ring, rel=1e-8)
    assert seen["row_band"] == block_tables.ROWS_IN_REACH
    with pytest.raises(RunError, match="other points"):
        block_tables.ring_table(None, GRID, [1e9], rows_in_reach=False)
    assert seen["row_band"] == block_tables.NO_ROWS


def test_moved_reach_bands_cover_a_ring_moved_either_way():
    # 1 GHz from a ring 20% slow needs a band 1.25 GHz at mid-rail (band 23
    # of a 3% ladder), and from one 20% fast a band at 0.833 GHz (band 10)
    assert block_tables.moved_reach_bands(LADDER, [1e9]) == list(range(8, 26))
    assert block_tables.moved_reach_bands(LADDER, [0.9e9, 1e9, 1.1e9]) == list(range(5, 29))


def test_moved_reach_bands_without_a_move_are_the_deck_reach():
    assert block_tables.moved_reach_bands(LADDER, [1e9], spread=0) == block_tables.reach_bands(LADDER, [1e9])
    assert block_tables.moved_reach_bands(LADDER, [1e9], spread=0.1) == list(range(11, 22))


def test_reach_bands_as_the_deck_picks():
    # nearest below and above each target and one more beyond each
    assert block_tables.reach_bands(LADDER, [0.9e9, 1e9, 1.1e9]) == list(range(11, 22))
    assert block_tables.reach_bands(LADDER, [0.95e9]) == [13, 14, 15, 16]
    assert block_tables.reach_bands(LADDER, [1e9]) == [15, 16, 17]
    # a target below band 0 or above band 31 takes the one side there is
    assert block_tables.reach_bands(LADDER, [1e6]) == [0, 1]
    assert block_tables.reach_bands(LADDER, [1e12]) == [30, 31]
    # equal frequencies: the highest band at or below and the lowest at or above
    flat = np.full(32, 1e9)
    assert block_tables.reach_bands(flat, [1e9]) == [0, 1, 30, 31]


def rawfile(path, names, columns, flags="real"):
    head = ("Title: Constant values\nPlotname: constants\nFlags: " + flags + "\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n"
            + "".join(f"\t{index}\t{name}\tnotype\n" for index, name in enumerate(names)) + "Binary:\n")
    body = np.array(columns, dtype="<f8").T.tobytes()
    path.write_bytes(head.encode() + body)


def test_raw_vector_exact(tmp_path):
    values = 1e9 / 7 * (1 + np.arange(288) / 1e6)
    rawfile(tmp_path / "mid.raw", ["yes", "table"], [np.zeros(288), values])
    found = block_tables.raw_vector(str(tmp_path / "mid.raw"), "table")
    assert np.array_equal(found, values)


def test_raw_vector_garbled(tmp_path):
    path = tmp_path / "mid.raw"
    with pytest.raises(RunError, match="no rawfile"):
        block_tables.raw_vector(str(path), "table")
    rawfile(path, ["yes", "table"], [np.zeros(4), np.ones(4)])
    with pytest.raises(RunError, match="holding"):
        block_tables.raw_vector(str(path), "other")
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RunError, match="bytes"):
        block_tables.raw_vector(str(path), "table")
    rawfile(path, ["yes", "table"], [np.zeros(4), np.ones(4)], flags="complex")
    with pytest.raises(RunError, match="real binary"):
        block_tables.raw_vector(str(path), "table")
    path.write_bytes(b"Title: x\nNo. Points: 4\nBinary:\n" + bytes(64))
    with pytest.raises(RunError, match="count"):
        block_tables.raw_vector(str(path), "table")


def test_wake_ratio_short_run():
    with pytest.raises(measure.MeasureError):
        block_tables.wake_ratio(5e-9 + np.arange(40) * 1e-9, 5e-9)


def test_reset_pulse_both_orders():
    assert block_tables.reset_pulse(1e-9, 1.3e-9, 1e-9, 1.25e-9) == pytest.approx(0.25e-9)
    assert block_tables.reset_pulse(1e-9, 1.25e-9, 1e-9, 1.3e-9) == pytest.approx(0.25e-9)
    with pytest.raises(measure.MeasureError):
        block_tables.reset_pulse(1e-9, 0.9e-9, 1e-9, 1.3e-9)


def test_divider_latency():
    ck = 0.3e-9 + np.arange(40) * 1e-9
    release = 4.8e-9
    fdiv = [ck[ck > release][19] + 0.45e-9]
    assert block_tables.divider_latency(release, ck, fdiv, 20) == pytest.approx(0.45e-9)
    # one count too many shows as a latency past a period
    with pytest.raises(measure.MeasureError):
        block_tables.divider_latency(release, ck, [fdiv[0] + 1e-9], 20)
    with pytest.raises(measure.MeasureError):
        block_tables.divider_latency(release, ck[:10], fdiv, 20)


def test_delivery_delay_known():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where(time > 25e-9, 80e-6, 0.0)
    assert block_tables.delivery_delay(time, current, 5e-9, 80e-6) == pytest.approx(20e-9, abs=0.05e-9)
    ramp = np.clip((time - 5e-9) / 20e-9, 0, 1) * 80e-6
    assert block_tables.delivery_delay(time, ramp, 5e-9, 80e-6) == pytest.approx(10e-9, abs=0.05e-9)


def test_delivery_delay_unsettled():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        block_tables.delivery_delay(time, time * 1e3, 5e-9, 80e-6)
    with pytest.raises(measure.MeasureError):
        block_tables.delivery_delay(time, np.full(time.size, 80e-6), 5e-9, -1.0)


def test_boost_off_known():
    output = "boost_off 2.59362E-13 2.74361E-13 6.2308E-14 1.49995E-14 2.92505E-14\n"
    q_fall, q_rest = block_tables.boost_off_charges(output)
    assert q_fall == pytest.approx(1.49995e-14, rel=1e-9)
    assert q_rest == pytest.approx(2.92505e-14, rel=1e-9)
    q_fall, q_rest = block_tables.boost_off_charges("boost_off 2.6e-13 2.6e-13 6.2e-14 -4e-15 3e-15\n")
    assert (q_fall, q_rest) == (-4e-15, 3e-15)


@pytest.mark.parametrize("output", [
    "",
    "boost_off 2.6e-13 2.7e-13 6.2e-14 1.5e-14\n",
    "boost_off 2.6e-13 2.7e-13 6.2e-14 1.5e-14 x\n",
    "boost_off 2.6e-13 2.7e-13 6.2e-14 1.5e-14 nan\n",
    "boost_off 2.6e-13 2.7e-13 6.2e-14 1.5e-14 2.9e-14\nboost_off 2.6e-13 2.7e-13 6.2e-14 1.5e-14 2.9e-14\n",
    "boost_off 0 2.7e-13 6.2e-14 1.5e-14 2.9e-14\n",
    "boost_off 2.6e-13 2.7e-13 -6.2e-14 1.5e-14 2.9e-14\n",
])
def test_boost_off_garbled(output):
    with pytest.raises(RunError):
        block_tables.boost_off_charges(output)


BOOST_OFF_LINE = "boost_off 1.31384E-13 1.44086E-13 5.2351E-14 1.2702E-14 1.8353E-14\n"


def test_boost_off_table_known(monkeypatch):
    seen = {}

    def run(setup, name, values=None, tag=None):
        seen.update(values, name=name)
        return "boost_off_start 0.901638\n" + BOOST_OFF_LINE

    monkeypatch.setattr(block_tables, "run", run)
    q_fall, q_rest = block_tables.boost_off_table(None, 8, 0.9016)
    assert (q_fall, q_rest) == (1.2702e-14, 1.8353e-14)
    assert seen == {"name": "table_boost_off", "i4": 0, "i3": 1, "i2": 0, "i1": 0, "i0": 0}


@pytest.mark.parametrize("start", ["boost_off_start 0.86\n", "boost_off_start 0.95\n", "",
                                   "boost_off_start 0.9 0.9\n", "boost_off_start nan\n"])
def test_boost_off_table_refuses_start(monkeypatch, start):
    monkeypatch.setattr(block_tables, "run", lambda setup, name, values=None, tag=None: start + BOOST_OFF_LINE)
    with pytest.raises(RunError):
        block_tables.boost_off_table(None, 8, 0.9016)


# ---- pump rows at every code ------------------------------------------------------

def pump_rows(measured, value):
    tables = {kind: np.zeros((32, GRID.size)) for kind in block_tables.PUMP_KINDS}
    for kind in tables:
        for code in measured:
            tables[kind][code] = value(code)
    return tables


def test_fill_pump_binary_weighted():
    unit = 5e-6 * (1 + GRID / 10)
    tables = pump_rows([0, 9, 10, 31], lambda code: unit * (12 + code))
    filled = block_tables.fill_pump(tables, [0, 9, 10, 31])
    for kind in block_tables.PUMP_KINDS:
        for code in range(32):
            assert np.allclose(filled[kind][code], unit * (12 + code), rtol=1e-12)


def test_fill_pump_between_nearest_codes():
    # rows off the binary weights, so each filled code must use its own neighbours
    levels = {0: 10e-6, 9: 40e-6, 10: 50e-6, 31: 100e-6}
    tables = pump_rows(levels, lambda code: np.full(GRID.size, levels[code]))
    filled = block_tables.fill_pump(tables, list(levels))
    for kind in block_tables.PUMP_KINDS:
        assert filled[kind][3] == pytest.approx(np.full(GRID.size, 20e-6), rel=1e-12)
        assert filled[kind][20] == pytest.approx(np.full(GRID.size, 50e-6 + 50e-6 * 10 / 21), rel=1e-12)
        assert filled[kind][9] == pytest.approx(np.full(GRID.size, 40e-6))
        assert filled[kind][31] == pytest.approx(np.full(GRID.size, 100e-6))
    assert np.all(tables[("up", 0)][3] == 0)


@pytest.mark.parametrize("measured, rows", [
    ([0, 9, 31], [0, 31]),
    ([9, 31], [9, 31]),
    ([0, 9], [0, 9]),
    ([], []),
])
def test_fill_pump_missing(measured, rows):
    tables = pump_rows(rows, lambda code: np.full(GRID.size, 1e-5 * (12 + code)))
    with pytest.raises(RunError):
        block_tables.fill_pump(tables, measured)


def test_fill_pump_missing_one_kind():
    tables = pump_rows([0, 31], lambda code: np.full(GRID.size, 1e-5 * (12 + code)))
    tables[("dn", 1)][31, 4] = 0
    with pytest.raises(RunError):
        block_tables.fill_pump(tables, [0, 31])


def test_code_ranges():
    assert block_tables.code_ranges([31, 9, 0, 10, 8, 11]) == [(0, 0), (8, 11), (31, 31)]
    assert block_tables.code_ranges([0, 31, 30]) == [(0, 0), (30, 31)]


def test_pump_codes_merges_groups(monkeypatch):
    runs = []

    def table(setup, first, last):
        runs.append((first, last))
        return GRID, pump_rows(range(first, last + 1), lambda code: np.full(GRID.size, 1e-5 * (12 + code)))

    monkeypatch.setattr(block_tables, "pump_table", table)
    grid, tables, measured = block_tables.pump_codes(None, [(0, 0), (9, 10), (31, 31)])
    assert runs == [(0, 0), (9, 10), (31, 31)]
    assert measured == [0, 9, 10, 31]
    assert tables[("up", 1)][20] == pytest.approx(np.full(GRID.size, 32e-5), rel=1e-12)


def test_pump_codes_unfilled(monkeypatch):
    monkeypatch.setattr(block_tables, "pump_table", lambda setup, first, last: (
        GRID, pump_rows(range(first, last + 1), lambda code: np.full(GRID.size, 1e-5 * (12 + code)))))
    grid, tables, measured = block_tables.pump_codes(None, [(9, 9)], fill=False)
    assert measured == [9]
    assert tables[("dn", 0)][9] == pytest.approx(np.full(GRID.size, 21e-5), rel=1e-12)
    assert not np.any(np.delete(tables[("dn", 0)], 9, axis=0))
    with pytest.raises(RunError, match="codes 0 and 31"):
        block_tables.pump_codes(None, [(9, 9)])


def test_pump_codes_other_grid(monkeypatch):
    def table(setup, first, last):
        grid = GRID if first == 0 else GRID + 0.01
        return grid, pump_rows(range(first, last + 1), lambda code: np.full(GRID.size, 1e-5))

    monkeypatch.setattr(block_tables, "pump_table", table)
    with pytest.raises(RunError):
        block_tables.pump_codes(None, [(0, 0), (31, 31)])


def test_snapshot_copies_includes(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt a x\n.ends\n")
    (tmp_path / "b.spice").write_text(".subckt b y\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{tmp_path}/a.spice"\n.include b.spice\n')
    text = open(block_tables.snapshot(str(cells), str(tmp_path))).read()
    assert ".subckt a x" in text and ".subckt b y" in text and ".include" not in text


def test_snapshot_missing(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text('.include "absent.spice"\n')
    with pytest.raises(RunError):
        block_tables.snapshot(str(cells), str(tmp_path))
    with pytest.raises(RunError):
        block_tables.snapshot(str(tmp_path / "none.spice"), str(tmp_path))


# ---- pump capacitance and the wide ring table -------------------------------------

def cap_output(grid, rows, vctl=None):
    lines = [f"pump_cap {boost} {state} " + " ".join(f"{value:.6e}" for value in rows[(boost, state)])
             for boost in (0, 1) for state in (0, 1, 2)]
    lines.append("pump_cap_vctl " + " ".join(f"{value:.6g}" for value in (grid if vctl is None else vctl)))
    return "\n".join(lines) + "\n"


def test_pump_capacitance_known():
    grid = np.linspace(0.09, 1.71, 10)
    idle = np.full(10, 80e-15)
    rows = {(0, 0): idle, (0, 1): idle + 50e-15, (0, 2): idle + 20e-15,
            (1, 0): idle + 5e-15, (1, 1): idle + 300e-15, (1, 2): idle + 120e-15}
    caps = block_tables.pump_capacitance(cap_output(grid, rows), grid)
    assert np.allclose(caps[("up", 0)], 50e-15) and np.allclose(caps[("dn", 0)], 20e-15)
    assert np.allclose(caps[("up", 1)], 295e-15) and np.allclose(caps[("dn", 1)], 115e-15)

    # a driving state below idle reads zero, never a negative capacitance
    rows[(1, 2)] = idle
    assert np.all(block_tables.pump_capacitance(cap_output(grid, rows), grid)[("dn", 1)] == 0)


@pytest.mark.parametrize("garble", ["grid", "order", "missing", "zero"])
def test_pump_capacitance_refuses(garble):
    grid = np.linspace(0.09, 1.71, 10)
    rows = {(boost, state): np.full(10, 1e-13 * (1 + state)) for boost in (0, 1) for state in (0, 1, 2)}
    text = cap_output(grid, rows)
    if garble == "grid":
        text = cap_output(grid, rows, grid * 0.9)
    elif garble == "order":
        text = text.replace("pump_cap 0 1 ", "pump_cap 0 9 ")
    elif garble == "missing":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("pump_cap 1 2"))
    else:
        rows[(1, 1)] = np.zeros(10)
        text = cap_output(grid, rows)
    with pytest.raises((RunError, decks.DeckError)):
        block_tables.pump_capacitance(text, grid)


def test_wide_table_places_outer_rows():
    grid = np.array([0.54, 0.63, 0.72, 0.81, 0.9, 0.99, 1.08, 1.17, 1.26])
    outer_grid = np.array([0.09, 0.18, 0.315, 0.45, 0.9, 1.35, 1.485, 1.62, 1.71])
    frequency = np.zeros((32, 9))
    frequency[:, 4] = np.linspace(0.5e9, 1.5e9, 32)
    frequency[20] = np.linspace(0.9e9, 1.1e9, 9)
    outer_row = np.array([0.7e9, 0.75e9, 0.8e9, 0.85e9, frequency[20, 4], 1.15e9, 1.17e9, 1.18e9, 1.19e9])
    wide, table = block_tables.wide_table(grid, frequency, outer_grid, {20: outer_row})
    assert wide.size == 17 and np.all(np.diff(wide) > 0)
    assert np.array_equal(table[20], np.concatenate((outer_row[:4], frequency[20], outer_row[5:])))
    assert np.array_equal(table[3, 4:13], frequency[3]) and not np.any(table[3, :4]) and not np.any(table[3, 13:])

    # a lost point, another mid-rail point or another mid-rail grid point fail
    for broken in (np.where(np.arange(9) == 0, 0.0, outer_row), outer_row * 1.01):
        with pytest.raises(RunError):
            block_tables.wide_table(grid, frequency, outer_grid, {20: broken})
    with pytest.raises(RunError):
        block_tables.wide_table(grid, frequency, np.where(np.arange(9) == 4, 0.91, outer_grid), {20: outer_row})


# ---- chain charge at zero offset ----------------------------------------------

ZERO_OUTPUT = ("zero_offset 0 0 -1.00109E-15 -4.82717E-16 4.27082E-16\n"
               "zero_offset 0 31 -1.27987E-15 -1.69422E-15 -8.1278E-16\n"
               "zero_offset 1 0 -6.16867E-15 2.89573E-16 7.54668E-15\n"
               "zero_offset 1 31 -1.43735E-14 -4.98705E-15 1.47454E-14\n"
               "zero_offset_vctl 0.513 0.855 1.197\n")


def test_zero_offset_charges_known():
    # the ss_hot deck's figures: the boosted chain sinks at 0.3 VDD and
    # sources at 0.7 VDD, more so at code 31
    grid, charges = block_tables.zero_offset_charges(ZERO_OUTPUT)
    assert grid.tolist() == [0.513, 0.855, 1.197]
    assert charges[(1, 0)].tolist() == [-6.16867e-15, 2.89573e-16, 7.54668e-15]
    assert charges[(0, 31)][1] == -1.69422e-15
    assert charges[(1, 31)][0] < charges[(1, 0)][0] < 0 < charges[(1, 0)][2] < charges[(1, 31)][2]


@pytest.mark.parametrize("output", [
    ZERO_OUTPUT.replace("zero_offset_vctl 0.513 0.855 1.197\n", ""),
    ZERO_OUTPUT.replace("0.855 1.197\n", "1.197 0.855\n"),
    ZERO_OUTPUT.replace("zero_offset 1 0 ", "zero_offset 1 1 "),
    "".join(sorted(ZERO_OUTPUT.splitlines(True), key=lambda line: line.split()[1], reverse=True)),
    ZERO_OUTPUT.replace("-6.16867E-15", "-6.16867E-13"),
    ZERO_OUTPUT.replace("7.54668E-15\n", "\n"),
    ZERO_OUTPUT.replace("-4.98705E-15", "nan"),
    ZERO_OUTPUT.replace("2.89573E-16", "2.9fC"),
    "",
])
def test_zero_offset_charges_garbled(output):
    with pytest.raises(RunError):
        block_tables.zero_offset_charges(output)


# ---- vctl grid of a table deck --------------------------------------------------

def test_rising_grid_read():
    output = "x 1\npump_vctl 0.54 0.72 0.9\npump 1 2 3\n"
    assert block_tables.rising_grid(output, "pump_vctl", "pump").tolist() == [0.54, 0.72, 0.9]


def test_rising_grid_missing_or_falling_fails():
    with pytest.raises(RunError, match="pump: no rising vctl grid"):
        block_tables.rising_grid("pump 1 2 3\n", "pump_vctl", "pump")
    with pytest.raises(RunError, match="zero offset: no rising vctl grid"):
        block_tables.rising_grid("zero_offset_vctl 0.9 0.72 0.54\n", "zero_offset_vctl", "zero offset")


# ---- wake run into the blocks -----------------------------------------------

def test_collect_wake_scales_to_the_table():
    class Done:
        def result(self, key):
            assert key == "wake"
            return np.array([1e-9, 5e-9]), np.array([0.9, 1.0]), 0.98e9

    table = np.zeros((32, 9))
    table[7] = 1e9
    blocks = {}
    block_tables.collect_wake(Done(), blocks, table, 7)
    assert blocks["ring_settled"] == pytest.approx(0.98, rel=1e-9)
    assert blocks["wake_ratio"].tolist() == [0.9, 1.0]
