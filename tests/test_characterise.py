# ---------------------------------------------------------------------------
# test_characterise.py: known answers for the tables, picks and lock run
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import threading
import time
from concurrent import futures

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402
import measure  # noqa: E402
from characterise import RunError  # noqa: E402

SWEEP = characterise.FILTER_SWEEP
KVCO = 250e6
N = 20

# loop filter     G     R      C1      C2
FILTER = (2e-9, 15e3, 24e-12, 0.8e-12)
SWAPPED = (2e-9, 15e3, 0.8e-12, 24e-12)


def admittance(frequency, conductance, resistance, c1, c2):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return conductance + s * c2 + s * c1 / (1 + s * resistance * c1)


def ideal_filter(resistance=15e3, c1=24e-12, c2=0.8e-12):
    return {"impedance": 1 / admittance(SWEEP, 0.0, resistance, c1, c2)}


def closed_form(icp, resistance=15e3, c1=24e-12, c2=0.8e-12):
    """Crossover and phase margin of Icp Kvco Z / (s N) with the sampling lag."""
    total = c1 + c2
    series = c1 * c2 / total
    gain = icp * KVCO / (N * total)

    # |H| = 1 is a cubic in w^2 with exactly one positive root
    roots = np.roots([(resistance * series) ** 2, 1, -(gain * resistance * c1) ** 2, -gain ** 2])
    square = [root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0]
    assert len(square) == 1
    w = math.sqrt(square[0])
    margin = math.atan(w * resistance * c1) - math.atan(w * resistance * series) - w / (2 * characterise.F_REF)
    return w / (2 * math.pi), math.degrees(margin)


def current_for(fc):
    """Pump current that puts the ideal loop's crossover at fc."""
    w = 2 * math.pi * fc
    return N * w / (KVCO * abs(1 / admittance(fc, 0.0, 15e3, 24e-12, 0.8e-12)))


# ---- filter fit -----------------------------------------------------------

@pytest.mark.parametrize("values", [FILTER, SWAPPED])
def test_fit_recovers_values(values):
    fitted = characterise.fit_filter(SWEEP, admittance(SWEEP, *values))
    assert fitted == pytest.approx(values, rel=0.01)


def test_fit_swapped_not_taken_for_first():
    fitted = characterise.fit_filter(SWEEP, admittance(SWEEP, *SWAPPED))
    assert fitted != pytest.approx(FILTER, rel=0.5)


def test_fit_ignores_other_points():
    frequencies = np.concatenate((SWEEP[::-1], [3e9]))
    values = admittance(frequencies, *FILTER)
    values[-1] = 1.0
    assert characterise.fit_filter(frequencies, values) == pytest.approx(FILTER, rel=0.01)


@pytest.mark.parametrize("missing", [1e3, 1e6, 100e6])
def test_fit_missing_point(missing):
    keep = np.abs(SWEEP / missing - 1) > 1e-3
    with pytest.raises(RunError, match="no point"):
        characterise.fit_filter(SWEEP[keep], admittance(SWEEP[keep], *FILTER))


def test_fit_garbled():
    values = admittance(SWEEP, *FILTER)
    with pytest.raises(RunError):
        characterise.fit_filter(SWEEP, values[:-1])
    with pytest.raises(RunError):
        characterise.fit_filter(SWEEP[:, None], values[:, None])
    with pytest.raises(RunError):
        characterise.fit_filter(np.where(SWEEP == SWEEP[40], np.nan, SWEEP), values)
    with pytest.raises(RunError):
        characterise.fit_filter(SWEEP, np.where(SWEEP == SWEEP[10], np.nan, values))
    with pytest.raises(RunError):
        characterise.fit_filter([], [])


def test_fit_non_positive():
    with pytest.raises(RunError, match="fit gave"):
        characterise.fit_filter(SWEEP, -admittance(SWEEP, *FILTER))
    with pytest.raises(RunError, match="fit gave"):
        characterise.fit_filter(SWEEP, admittance(SWEEP, 2e-9, -15e3, 24e-12, 0.8e-12))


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

    monkeypatch.setattr(characterise, "run", run)
    sweeps = characterise.filter_table(None, [0.5])
    assert seen == {"fraction_first": 0.5, "fraction_last": 0.5}
    assert set(sweeps) == {(0, 0.5), (1, 0.5)}
    assert characterise.fit_filter(SWEEP, sweeps[(1, 0.5)])[1] == pytest.approx(15e3, rel=1e-6)


def test_filter_table_refuses(monkeypatch):
    monkeypatch.setattr(characterise, "run", lambda setup, name, values=None, tag=None: filter_output([0.4, 0.5]))
    with pytest.raises(RunError, match="fractions"):
        characterise.filter_table(None, [0.3, 0.5])
    with pytest.raises(RunError, match="rows"):
        characterise.filter_table(None, [0.5])
    with pytest.raises(RunError, match="incomplete"):
        characterise.filter_table(None, [0.5, 0.6])


# ---- crossover ------------------------------------------------------------

@pytest.mark.parametrize("icp", [20e-6, 75e-6, 200e-6])
def test_crossover_closed_form(icp):
    fc, margin = characterise.crossover(icp, KVCO, ideal_filter(), N)
    expected_fc, expected_margin = closed_form(icp)
    assert fc == pytest.approx(expected_fc, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_crossover_garbled():
    with pytest.raises(ValueError):
        characterise.crossover(75e-6, KVCO, {"impedance": ideal_filter()["impedance"][:-1]}, N)


def test_crossover_nan_impedance():
    impedance = ideal_filter()["impedance"].copy()
    impedance[30] = np.nan
    with pytest.raises(RunError):
        characterise.crossover(75e-6, KVCO, {"impedance": impedance}, N)


@pytest.mark.parametrize("icp", [1e-15, 1e3])
def test_crossover_outside_sweep(icp):
    with pytest.raises(RunError):
        characterise.crossover(icp, KVCO, ideal_filter(), N)


# ---- calibration rule -------------------------------------------------------

# 32 bands 3% apart, band 16 at 1.0 GHz
LADDER = 1e9 * 1.03 ** (np.arange(32) - 16)


@pytest.mark.parametrize("n, band", [(20, 16), (18, 12), (22, 19)])
def test_band_search_known(n, band):
    found, error = characterise.band_search(LADDER, n)
    assert found == band
    assert error <= 2


def test_band_search_nearest_either_side():
    # target between bands 16 and 17, nearer 17 in one case and 16 in the other
    above = LADDER / 1.028
    assert characterise.band_search(above, 20)[0] == 17
    below = LADDER / 1.004
    assert characterise.band_search(below, 20)[0] == 16


def test_band_search_between_two_bands():
    # bands 3 and 4 at 127.47 and 129.74 counts of 128 at N = 18, as at ff_cold;
    # both read one count off on a 128-cycle window
    mid = 896.27e6 * (912.23 / 896.27) ** (np.arange(32) - 3)
    assert characterise.band_search(mid, 18) == (3, 0.75)
    # the same gap with the nearer band above the target
    mid = 887.77e6 * (903.73 / 887.77) ** (np.arange(32) - 3)
    assert characterise.band_search(mid, 18) == (4, 0.5)


def test_band_search_garbled():
    with pytest.raises(RunError):
        characterise.band_search(LADDER[:31], 20)
    with pytest.raises(RunError):
        characterise.band_search(np.where(np.arange(32) == 5, 0.0, LADDER), 20)


def test_gain_code_known(monkeypatch):
    # 48 counts between the taps: 1328 / 48 is nearest 28 = 12 + icp
    monkeypatch.setattr(characterise, "gain_target", lambda: 1328)
    n = 20
    f_low = 1e9
    delta = 48 * n * characterise.F_REF / characterise.GAIN_WINDOW
    code, saturated = characterise.gain_code(f_low, f_low + delta + 1, n)
    assert (code, saturated) == (16, False)
    code, _ = characterise.gain_code(f_low, f_low + 2 * delta + 1, n)
    assert code == 2


def test_gain_target_from_rtl(monkeypatch, tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_ctrl.sv").write_text("  localparam logic [7:0] GAIN_DEFAULT   = 8'd150;\n")
    monkeypatch.setattr(characterise, "ROOT", str(tmp_path))
    assert characterise.gain_target() == 1200


def test_gain_target_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "ROOT", str(tmp_path))
    with pytest.raises(RunError):
        characterise.gain_target()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_ctrl.sv").write_text("localparam GAIN = 1;\n")
    with pytest.raises(RunError):
        characterise.gain_target()


def test_gain_code_saturates_both_ends():
    n = 20
    unit = n * characterise.F_REF / characterise.GAIN_WINDOW
    assert characterise.gain_code(1e9, 1e9 + 200 * unit, n) == (0, True)
    assert characterise.gain_code(1e9, 1e9 + 10 * unit, n) == (31, True)
    assert characterise.gain_code(1e9 + 40 * unit, 1e9, n) == (0, True)


def test_either_side():
    assert characterise.either_side(LADDER, 1.01e9) == (16, 17)
    assert characterise.either_side(LADDER[::-1], 1.01e9) == (15, 14)
    assert characterise.either_side(LADDER, 1e12) == (31, None)


# ---- ring table -------------------------------------------------------------

GRID = np.array([0.54, 0.63, 0.72, 0.81, 0.90, 0.99, 1.08, 1.17, 1.26])


def test_local_slope_segment():
    frequency = 0.8e9 + 300e6 * GRID + 200e6 * np.maximum(GRID - 0.9, 0)
    assert characterise.local_slope(GRID, frequency, 0.85) == pytest.approx(300e6)
    assert characterise.local_slope(GRID, frequency, 1.2) == pytest.approx(500e6)
    assert characterise.local_slope(GRID, frequency, 0.1) == pytest.approx(300e6)


def test_local_slope_unmeasured():
    frequency = 0.8e9 + 300e6 * GRID
    frequency[0] = 0
    with pytest.raises(RunError):
        characterise.local_slope(GRID, frequency, 0.9)


def test_lock_voltage():
    frequency = 0.8e9 + 250e6 * GRID
    assert characterise.lock_voltage(GRID, frequency, 1.025e9) == pytest.approx(0.9)
    with pytest.raises(RunError):
        characterise.lock_voltage(GRID, frequency, 2e9)
    with pytest.raises(RunError):
        characterise.lock_voltage(GRID, frequency[::-1], 1.025e9)


def test_ring_grid_taps():
    grid = characterise.ring_grid(1.8, [0.81, 0.9, 0.99])
    assert grid[3:6].tolist() == [0.81, 0.9, 0.99]
    assert grid[0] == pytest.approx(0.54)
    with pytest.raises(RunError):
        characterise.ring_grid(1.8, [0.99, 0.9, 0.81])


# ---- preset -------------------------------------------------------------------

def test_preset_resistance_known():
    r, series = 2000.0, 15000.0
    thevenin = r * (series + r) / (2 * r + series)
    assert characterise.preset_resistance(thevenin, series) == pytest.approx(r)
    with pytest.raises(RunError):
        characterise.preset_resistance(20000.0, series)
    with pytest.raises(RunError):
        characterise.preset_resistance(-1.0, series)


# ---- timing tables --------------------------------------------------------------

def test_wake_ratio_known():
    # ring at 0.9 GHz for 20 ns after enable, then 1.0 GHz
    enable = 5e-9
    edges = list(enable + 0.5e-9 + np.arange(18) / 0.9e9)
    while edges[-1] < enable + 120e-9:
        edges.append(edges[-1] + 1e-9)
    times, ratios, settled = characterise.wake_ratio(np.array(edges), enable)
    assert settled == pytest.approx(1e9, rel=1e-6)
    assert ratios[0] == pytest.approx(0.9, rel=1e-3)
    assert ratios[-1] == 1.0
    assert np.all(np.diff(times) > 0)
    assert np.interp(60e-9, times, ratios) == pytest.approx(1.0, rel=1e-3)


def test_settled_ratio_known():
    # band 7 reads 1.02 GHz at the 10 tap, other points and bands differ
    table = np.outer(1.03 ** np.arange(32), np.linspace(0.8e9, 1.2e9, 9))
    table[7, characterise.MID] = 1.02e9
    assert characterise.settled_ratio(table, 7, 1.0098e9) == pytest.approx(0.99, rel=1e-9)
    assert characterise.settled_ratio(table, 7, 1.0404e9) == pytest.approx(1.02, rel=1e-9)


def test_settled_ratio_garbled():
    table = np.zeros((32, 9))
    with pytest.raises(RunError):
        characterise.settled_ratio(table, 7, 1e9)
    table[7, characterise.MID] = 1e9
    with pytest.raises(RunError):
        characterise.settled_ratio(table, 7, 0.0)


@pytest.fixture
def runner():
    jobs = characterise.Runner(room=lambda: True)
    yield jobs
    jobs.close()


OUTER_GRID = np.array([0.09, 0.18, 0.315, 0.45, 0.90, 1.35, 1.485, 1.62, 1.71])


def fake_grid(vdd, taps, fractions=characterise.GRID):
    return GRID if fractions is characterise.GRID else OUTER_GRID


def outer_rows(monkeypatch, ring, seen=None):
    """Outer runs that give each band's row scaled off its mid-rail point."""
    def outer(setup, grid, band):
        if seen is not None:
            seen.setdefault("outer", []).append(band)
        table = np.zeros_like(ring)
        table[band] = ring[band, characterise.MID] * np.array([0.5, 0.55, 0.6, 0.65, 1.0, 1.35, 1.4, 1.45, 1.5])
        table[band, characterise.MID] = ring[band, characterise.MID]
        return table
    monkeypatch.setattr(characterise, "ring_outer_run", outer)


def tables(monkeypatch, wake):
    """Preset, grid, wake and the ring-free tables of a fake bench."""
    monkeypatch.setattr(characterise, "preset_table", lambda setup: {"taps": [0.81, 0.9, 0.99], "thevenin": 3e3})
    monkeypatch.setattr(characterise, "ring_grid", fake_grid)
    monkeypatch.setattr(characterise, "wake_table", wake)
    monkeypatch.setattr(characterise, "filter_table", lambda setup, fractions: {(0, 0.5): None, (1, 0.5): None})
    monkeypatch.setattr(characterise, "pfd_table", lambda setup: 3e-10)
    monkeypatch.setattr(characterise, "divider_table", lambda setup: 4.6e-10)


def test_ring_blocks_scales_ring(monkeypatch, runner):
    # ring 2% slow once settled; rows of the bands in reach come from their own runs
    ring = np.outer(LADDER, np.linspace(0.9, 1.1, 9))
    mids = np.zeros_like(ring)
    mids[:, characterise.MID] = ring[:, characterise.MID]
    seen = {"rows": []}

    def wake(setup, band):
        seen["band"] = band
        return np.array([1e-9, 5e-9]), np.array([0.9, 1.0]), 0.98 * ring[band, characterise.MID]

    def row(setup, grid, band):
        seen["rows"].append(band)
        table = np.zeros_like(ring)
        table[band] = ring[band]
        return table

    tables(monkeypatch, wake)
    monkeypatch.setattr(characterise, "ring_table", lambda setup, grid, targets, rows_in_reach: (
        seen.update(rows_in_reach=rows_in_reach) or mids))
    monkeypatch.setattr(characterise, "exact_mids", lambda setup: ring[:, characterise.MID])
    monkeypatch.setattr(characterise, "ring_row_run", row)
    outer_rows(monkeypatch, ring, seen)
    setup = characterise.Setup("h", "c", ".", 1.8, "tt")
    characterise.start_tables(setup, runner)
    blocks = characterise.ring_blocks(setup, runner, [1e9], 20)
    assert seen["rows_in_reach"] is False
    assert seen["band"] == 16
    # band 16 sits exactly on 1 GHz, so it is the nearest on both sides
    assert sorted(seen["rows"]) == [15, 16, 17] and seen["rows"][0] == 16
    assert blocks["ring_settled"] == pytest.approx(0.98, rel=1e-9)
    assert characterise.full_bands(blocks["ring"]) == [15, 16, 17]
    assert np.array_equal(blocks["ring"][15], ring[15])
    assert np.array_equal(blocks["ring"][:, characterise.MID], ring[:, characterise.MID])
    assert sorted(seen["outer"]) == [15, 16, 17]
    assert characterise.full_bands(blocks["ring_wide"]) == [15, 16, 17]
    assert blocks["ring_wide_vctl"][0] == OUTER_GRID[0] and blocks["ring_wide_vctl"][-1] == OUTER_GRID[-1]


def ring_output(table, failures=0):
    lines = [f"ring {band} " + " ".join(f"{value:.9g}" for value in table[band]) for band in range(32)]
    return "\n".join(lines + [f"ring_failures {failures}"]) + "\n"


def test_ring_row_merged(monkeypatch):
    # values as printed, so that the row's own mid-rail point reads back equal
    ring = np.vectorize(lambda value: float(f"{value:.9g}"))(np.outer(LADDER, np.linspace(0.9, 1.1, 9)))
    mids = np.zeros_like(ring)
    mids[:, characterise.MID] = ring[:, characterise.MID]
    seen = {}

    def run(setup, name, values=None, tag=None, inputs=()):
        seen.update(values, tag=tag, inputs=inputs)
        row = np.zeros_like(ring)
        row[values["row_band"]] = ring[values["row_band"]]
        return ring_output(row)

    monkeypatch.setattr(characterise, "run", run)
    table = characterise.ring_row(characterise.Setup("h", "c", "/runs", 1.8, "tt"), GRID, mids, 7)
    assert seen["row_band"] == 7 and seen["tag"] == "table_ring_7"
    assert seen["inputs"] == [os.path.join("/runs", "table_ring", "ring_mid.raw")]
    assert table[7] == pytest.approx(ring[7], rel=1e-8)
    assert table[7, characterise.MID] == ring[7, characterise.MID]
    assert np.array_equal(np.delete(table, 7, axis=0), np.delete(mids, 7, axis=0))
    assert not np.any(np.delete(mids, 7, axis=0)[:, 0])


def test_ring_row_refuses(monkeypatch):
    ring = np.outer(LADDER, np.linspace(0.9, 1.1, 9))
    setup = characterise.Setup("h", "c", "/runs", 1.8, "tt")
    monkeypatch.setattr(characterise, "run", lambda setup, name, values=None, tag=None, inputs=(): ring_output(ring))
    with pytest.raises(RunError, match="other bands"):
        characterise.ring_row(setup, GRID, ring, 7)
    shifted = np.zeros_like(ring)
    shifted[7] = ring[7] * 1.001
    monkeypatch.setattr(characterise, "run", lambda setup, name, values=None, tag=None, inputs=(): ring_output(shifted))
    with pytest.raises(RunError, match="mid-rail"):
        characterise.ring_row(setup, GRID, ring, 7)
    monkeypatch.setattr(characterise, "run",
                        lambda setup, name, values=None, tag=None, inputs=(): ring_output(shifted, 1))
    with pytest.raises(RunError, match="without oscillation"):
        characterise.ring_row(setup, GRID, ring, 7)


def test_ring_table_mids_only(monkeypatch):
    ring = np.outer(LADDER, np.linspace(0.9, 1.1, 9))
    seen = {}

    def run(setup, name, values=None, tag=None, inputs=()):
        seen.update(values)
        return ring_output(ring)

    monkeypatch.setattr(characterise, "run", run)
    assert characterise.ring_table(None, GRID, [1e9]) == pytest.approx(ring, rel=1e-8)
    assert seen["row_band"] == characterise.ROWS_IN_REACH
    with pytest.raises(RunError, match="other points"):
        characterise.ring_table(None, GRID, [1e9], rows_in_reach=False)
    assert seen["row_band"] == characterise.NO_ROWS


def test_reach_bands_as_the_deck_picks():
    # nearest below and above each target and one more beyond each
    assert characterise.reach_bands(LADDER, [0.9e9, 1e9, 1.1e9]) == list(range(11, 22))
    assert characterise.reach_bands(LADDER, [0.95e9]) == [13, 14, 15, 16]
    assert characterise.reach_bands(LADDER, [1e9]) == [15, 16, 17]
    # a target below band 0 or above band 31 takes the one side there is
    assert characterise.reach_bands(LADDER, [1e6]) == [0, 1]
    assert characterise.reach_bands(LADDER, [1e12]) == [30, 31]
    # equal frequencies: the highest band at or below and the lowest at or above
    flat = np.full(32, 1e9)
    assert characterise.reach_bands(flat, [1e9]) == [0, 1, 30, 31]


def rawfile(path, names, columns, flags="real"):
    head = ("Title: Constant values\nPlotname: constants\nFlags: " + flags + "\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n"
            + "".join(f"\t{index}\t{name}\tnotype\n" for index, name in enumerate(names)) + "Binary:\n")
    body = np.array(columns, dtype="<f8").T.tobytes()
    path.write_bytes(head.encode() + body)


def test_raw_vector_exact(tmp_path):
    values = 1e9 / 7 * (1 + np.arange(288) / 1e6)
    rawfile(tmp_path / "mid.raw", ["yes", "table"], [np.zeros(288), values])
    found = characterise.raw_vector(str(tmp_path / "mid.raw"), "table")
    assert np.array_equal(found, values)


def test_raw_vector_garbled(tmp_path):
    path = tmp_path / "mid.raw"
    with pytest.raises(RunError, match="no rawfile"):
        characterise.raw_vector(str(path), "table")
    rawfile(path, ["yes", "table"], [np.zeros(4), np.ones(4)])
    with pytest.raises(RunError, match="holding"):
        characterise.raw_vector(str(path), "other")
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(RunError, match="bytes"):
        characterise.raw_vector(str(path), "table")
    rawfile(path, ["yes", "table"], [np.zeros(4), np.ones(4)], flags="complex")
    with pytest.raises(RunError, match="real binary"):
        characterise.raw_vector(str(path), "table")
    path.write_bytes(b"Title: x\nNo. Points: 4\nBinary:\n" + bytes(64))
    with pytest.raises(RunError, match="count"):
        characterise.raw_vector(str(path), "table")


def test_wake_ratio_short_run():
    with pytest.raises(measure.MeasureError):
        characterise.wake_ratio(5e-9 + np.arange(40) * 1e-9, 5e-9)


def test_reset_pulse_both_orders():
    assert characterise.reset_pulse(1e-9, 1.3e-9, 1e-9, 1.25e-9) == pytest.approx(0.25e-9)
    assert characterise.reset_pulse(1e-9, 1.25e-9, 1e-9, 1.3e-9) == pytest.approx(0.25e-9)
    with pytest.raises(measure.MeasureError):
        characterise.reset_pulse(1e-9, 0.9e-9, 1e-9, 1.3e-9)


def test_divider_latency():
    ck = 0.3e-9 + np.arange(40) * 1e-9
    release = 4.8e-9
    fdiv = [ck[ck > release][19] + 0.45e-9]
    assert characterise.divider_latency(release, ck, fdiv, 20) == pytest.approx(0.45e-9)
    # one count too many shows as a latency past a period
    with pytest.raises(measure.MeasureError):
        characterise.divider_latency(release, ck, [fdiv[0] + 1e-9], 20)
    with pytest.raises(measure.MeasureError):
        characterise.divider_latency(release, ck[:10], fdiv, 20)


def test_delivery_delay_known():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where(time > 25e-9, 80e-6, 0.0)
    assert characterise.delivery_delay(time, current, 5e-9, 80e-6) == pytest.approx(20e-9, abs=0.05e-9)
    ramp = np.clip((time - 5e-9) / 20e-9, 0, 1) * 80e-6
    assert characterise.delivery_delay(time, ramp, 5e-9, 80e-6) == pytest.approx(10e-9, abs=0.05e-9)


def test_delivery_delay_unsettled():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        characterise.delivery_delay(time, time * 1e3, 5e-9, 80e-6)
    with pytest.raises(measure.MeasureError):
        characterise.delivery_delay(time, np.full(time.size, 80e-6), 5e-9, -1.0)


# ---- lock run -------------------------------------------------------------------

def test_choose_ref_step_places_error():
    # first fdiv edge 2.26 ns after where edge 3 would be
    for sign, step in ((1, 1.06e-9), (-1, 3.46e-9)):
        chosen = characterise.choose_ref_step(72.3e-9, 70.04e-9, sign)
        assert chosen == pytest.approx(step, abs=1e-15)
        assert 72.3e-9 - (70.04e-9 + chosen) == pytest.approx(sign * characterise.START_ERROR, abs=1e-15)
    # fdiv early: the step goes negative
    assert characterise.choose_ref_step(66.0e-9, 70.04e-9, 1) == pytest.approx(-5.24e-9, abs=1e-15)


def test_choose_ref_step_refused():
    # the moved edge would land before the release's falling edge or a cycle late
    with pytest.raises(measure.MeasureError):
        characterise.choose_ref_step(62.0e-9, 70.04e-9, 1)
    with pytest.raises(measure.MeasureError):
        characterise.choose_ref_step(80.5e-9, 70.04e-9, -1)
    for first, edge, sign in ((np.nan, 70e-9, 1), (72e-9, None, 1), ("72n", 70e-9, 1), (72e-9, 70e-9, 0)):
        with pytest.raises(measure.MeasureError):
            characterise.choose_ref_step(first, edge, sign)


def ref_edges_moved(step, count=60):
    edges = 10.04e-9 + np.arange(count) * characterise.T_REF
    edges[characterise.WAKE_CYCLES + 1:] += step
    return edges


def controls_after(edges, late=0.4e-9, boost_cycles=36):
    return {"t_en_vco": edges[0] + late, "t_release": edges[2] + late, "t_preset": edges[2] + late,
            "t_en_cp": edges[2] + late, "t_en_pfd": edges[2] + 10e-9 + late, "t_boost_on": edges[2] + late,
            "t_boost_off": edges[2 + boost_cycles] + 10e-9 + late}


def test_expected_controls_known():
    edges = ref_edges_moved(1.5e-9)
    expected = characterise.expected_controls(edges, 36)
    assert expected["t_en_vco"] == pytest.approx(10.04e-9)
    assert expected["t_release"] == pytest.approx(50.04e-9)
    assert expected["t_en_pfd"] == pytest.approx(60.04e-9)
    # boost falls half a cycle after edge 38, which the step has moved
    assert expected["t_boost_off"] == pytest.approx(10.04e-9 + 38.5 * 20e-9 + 1.5e-9)
    assert "t_boost_off" not in characterise.expected_controls(edges[:3], 36)


def test_check_controls_passes_and_fails():
    edges = ref_edges_moved(-2e-9)
    times = controls_after(edges)
    characterise.check_controls(times, edges, 36)

    # a control on the wrong edge, too late, missing, or in a probe without its edge
    wrong = [dict(times, t_en_vco=edges[1] + 0.4e-9), dict(times, t_release=edges[2] + 1.2e-9),
             dict(times, t_en_pfd=edges[2] + 0.4e-9), dict(times, t_boost_off=-1.0),
             dict(times, t_en_cp=edges[2] - 0.1e-9)]
    for case in wrong:
        with pytest.raises(measure.MeasureError):
            characterise.check_controls(case, edges, 36)
    with pytest.raises(measure.MeasureError):
        characterise.check_controls(times, edges[:3], 36)
    characterise.check_controls(dict(times, t_boost_off=-1.0), edges[:3], 36)
    with pytest.raises(measure.MeasureError):
        characterise.check_controls(times, edges[:2], 36)


STANDBY = "lock_ctrl: standby with band 25 icp 13 p 5 s 2, pre-roll ends at 3.100 ns\n"


def test_check_cosim():
    characterise.check_cosim("Circuit: lock\n" + STANDBY, 25, 13, 22)
    refused = [("", 25, 13, 22), (STANDBY * 2, 25, 13, 22), (STANDBY, 24, 13, 22), (STANDBY, 25, 12, 22),
               (STANDBY, 25, 13, 20),
               (STANDBY + "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\n",
                25, 13, 22),
               ("Cannot open shared library ivlng.so\n" + STANDBY, 25, 13, 22),
               (STANDBY + "error: lock_ctrl: no park within 64 bench cycles\n", 25, 13, 22)]
    for output, band, code, n in refused:
        with pytest.raises(RunError):
            characterise.check_cosim(output, band, code, n)


def test_ctrl_card():
    card = characterise.ctrl_card("/run/lock_ctrl.vvp", 25, 13, 18)
    assert card.startswith('.model ctrl d_cosim simulation="ivlng" delay=1.9e-10')
    assert 'sim_args=["/run/lock_ctrl.vvp" "+band=25" "+icp=13" "+p=4" "+s=2"]' in card
    with pytest.raises(RunError):
        characterise.ctrl_card("/run dir/lock_ctrl.vvp", 25, 13, 18)


def test_lock_values_ref_step():
    probe = characterise.lock_values(22, 97.3e-9, True)
    assert probe["moved_at"] > probe["stop"] and probe["probe"] == 1 and probe["moved_edge"] == 3
    run = characterise.lock_values(22, 1.22e-6, False, -1.5e-9)
    assert run["moved_at"] == pytest.approx(10e-9 + 3 * 20e-9 - 1.5e-9)
    assert run["pfd_due"] == pytest.approx(60.3e-9)
    assert run["boost_due"] == pytest.approx(60.3e-9 + 36 * 20e-9)


def test_lock_state():
    assert characterise.lock_state("lock_state 0\n") == 0
    assert characterise.lock_state("lock_state 1.8\n") == pytest.approx(1.8)
    for output in ("", "lock_state high\n", "lock_state 0\nlock_state 0\n"):
        with pytest.raises(RunError):
            characterise.lock_state(output)


CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_ctrl_in_d_cosim(tmp_path):
    # the wrapper in ngspice on an ideal reference: standby held, then the
    # wake edges on k = 0, k = 2 and the falling edge after it
    binary = characterise.ctrl_binary(str(tmp_path))
    (tmp_path / "ctrl.spice").write_text(characterise.ctrl_card(binary, 25, 13, 22))
    shutil.copyfile(os.path.join(CASES, "ctrl_cosim.sp"), tmp_path / "ctrl_cosim.sp")
    done = subprocess.run(["ngspice", "-b", "ctrl_cosim.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0
    characterise.check_cosim(output, 25, 13, 22)
    (en_vco, rst_div, en_pfd), = characterise.rows(output, "controls", 1, 3)
    edges = 10.04e-9 + np.arange(5) * characterise.T_REF
    characterise.check_controls({"t_en_vco": en_vco, "t_release": rst_div, "t_en_pfd": en_pfd}, edges, 36)
    # band 25, p = 5 and s = 2 from the plusargs; rst_div and en_bias high from the operating point
    (levels,) = characterise.rows(output, "levels", 1, 7)
    assert list(levels) == pytest.approx([0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])


def test_ctrl_refuses_garbled_plusargs(tmp_path):
    binary = characterise.ctrl_binary(str(tmp_path))
    for arguments in (["+band=2x", "+icp=13", "+p=5", "+s=2"], ["+band=25", "+p=5", "+s=2"],
                      ["+band=32", "+icp=13", "+p=5", "+s=2"]):
        done = subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True)
        assert "error: lock_ctrl" in done.stdout
        assert "standby with" not in done.stdout
    # a divide that pll_ctrl refuses leaves it without a calibration
    done = subprocess.run(["vvp", "-n", binary, "+band=25", "+icp=13", "+p=3", "+s=2"],
                          capture_output=True, text=True)
    assert "error: lock_ctrl" in done.stdout


def test_locked_ratio():
    ref = np.arange(30) * 20e-9
    out = np.arange(30 * 22) * 20e-9 / 22
    assert characterise.locked_ratio(out, ref, ref[5], ref[25]) == pytest.approx(22, abs=1e-9)
    out = np.arange(30 * 21) * 20e-9 / 21
    assert characterise.locked_ratio(out, ref, ref[5], ref[25]) - 22 == pytest.approx(-1, abs=1e-9)


def test_run_counts():
    text = "Transient iterations = 120\nAccepted timepoints = 50\nTransient iterations = 300\nAccepted timepoints = 90\n"
    assert characterise.run_counts(text) == (90, 300)
    with pytest.raises(RunError):
        characterise.run_counts("Accepted timepoints = 90\n")
    with pytest.raises(RunError):
        characterise.run_counts("")


def wake_file(path, errors, n=20, vdd=1.8, current=-2e-3, step=5e-12, vctl=lambda time: np.full(time.size, 0.9)):
    """wrdata of a wake run: ref from 10 ns, fdiv lagging ref by errors[k]
    at edge k, and out at n times fdiv's rate with its edges evenly between
    fdiv's. Square waves with 20 ps edges, and vctl(time)."""
    cycles = len(errors)
    ref = 10e-9 + np.arange(cycles) * characterise.T_REF
    fdiv = ref + np.asarray(errors)
    out = np.concatenate([edge + np.arange(n) * (following - edge) / n
                          for edge, following in zip(fdiv[:-1], fdiv[1:])])
    time = np.arange(0, ref[-1] + 5e-9, step)

    def wave(edges, high):
        level = np.zeros_like(time)
        for edge in edges:
            level += np.clip((time - edge) / 20e-12, 0, 1)
            level -= np.clip((time - edge - high) / 20e-12, 0, 1)
        return vdd * level

    with open(path, "w") as handle:
        handle.write("time v(ref) v(fdiv) v(out) v(xcore.vctl) i(vdd)\n")
        for row in zip(time, wave(ref, 10e-9), wave(fdiv, 4e-9), wave(out, 0.4e-9), vctl(time)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + f" {current:.6e}\n")


def wake_errors(tail):
    """1.5 ns at edge 0, 70% of it left at each edge, down to the tail."""
    decay = 1.5e-9 * 0.7 ** np.arange(40)
    return np.concatenate([decay[decay > 150e-12], tail])


def test_analyse_settled_run(tmp_path):
    errors = wake_errors(np.full(16, 30e-12))
    wake_file(tmp_path / "lock.txt", errors)
    setup = characterise.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results, paired, error, vctl0 = characterise.analyse(setup, str(tmp_path / "lock.txt"), 20)
    assert error == pytest.approx(errors, abs=0.5e-12)
    assert results["start_ps"] == pytest.approx(1500, abs=0.5)
    assert results["lock_ps"] == pytest.approx(30, abs=0.5)
    assert results["spur_settled"] == 1 and abs(results["drift_ps"]) < 0.1
    assert results["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert results["ratio_error"] == pytest.approx(0, abs=1e-4)
    # first cycle inside 100 ps is the first of the tail; standby exit three cycles before edge 0
    first = np.count_nonzero(errors > 100e-12)
    assert results["relock_ns"] == pytest.approx((first + 3) * 20, abs=0.02)
    assert vctl0 == pytest.approx(0.9)
    assert results["lock_point_vdd"] == pytest.approx(0.5)


def test_analyse_lock_point_from_the_judged_cycles(tmp_path):
    # vctl falls from 1.26 V and settles at 0.54 V (0.3 VDD) halfway through
    # the run, so the lock point is the late level, not the early one
    errors = wake_errors(np.full(16, 30e-12))
    middle = 10e-9 + len(errors) / 2 * characterise.T_REF
    wake_file(tmp_path / "lock.txt", errors, vctl=lambda time: np.where(time < middle, 1.26, 0.54))
    setup = characterise.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results, _, _, vctl0 = characterise.analyse(setup, str(tmp_path / "lock.txt"), 20)
    assert results["lock_point_vdd"] == pytest.approx(0.3)
    assert vctl0 == pytest.approx(1.26)


@pytest.mark.parametrize("sign", [1, -1])
def test_analyse_drifting_tail(tmp_path, sign):
    # 3 ps a cycle over the judged cycles, within 100 ps throughout
    errors = wake_errors(sign * (90e-12 - 3e-12 * np.arange(16)))
    wake_file(tmp_path / "lock.txt", errors)
    setup = characterise.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results = characterise.analyse(setup, str(tmp_path / "lock.txt"), 20)[0]
    assert results["spur_settled"] == 0
    assert results["drift_ps"] == pytest.approx(-3 * sign, abs=0.05)
    assert results["lock_ps"] == pytest.approx(90 - 3 * 6, abs=0.5)


def test_analyse_never_relocks(tmp_path):
    # the last error leaves 100 ps, so no cycle holds to the end
    errors = wake_errors(np.concatenate([np.full(15, 30e-12), [150e-12]]))
    wake_file(tmp_path / "lock.txt", errors)
    setup = characterise.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results = characterise.analyse(setup, str(tmp_path / "lock.txt"), 20)[0]
    assert results["relock_ns"] == characterise.NEVER_NS


def test_analyse_garbled(tmp_path):
    setup = characterise.Setup("h", "c", str(tmp_path), 1.8, "tt")
    with pytest.raises(measure.MeasureError):
        characterise.analyse(setup, str(tmp_path / "missing.txt"), 20)
    wake_file(tmp_path / "lock.txt", wake_errors(np.full(16, 30e-12)))
    lines = (tmp_path / "lock.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join([lines[0].replace("v(out) ", "")] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        characterise.analyse(setup, str(tmp_path / "cut.txt"), 20)
    wake_file(tmp_path / "short.txt", wake_errors(np.full(2, 30e-12))[-8:])
    with pytest.raises(RunError):
        characterise.analyse(setup, str(tmp_path / "short.txt"), 20)


def test_settled_drift_known():
    assert characterise.settled_drift(np.arange(10) * 2e-12) == pytest.approx(2e-12)
    assert characterise.settled_drift(-np.arange(10) * 2e-12) == pytest.approx(-2e-12)
    with pytest.raises(measure.MeasureError):
        characterise.settled_drift([1e-12])
    with pytest.raises(measure.MeasureError):
        characterise.settled_drift([1e-12, np.nan, 0.0])


def test_lock_stop_from_standby_exit():
    # ref edge 0 at 10 ns, standby left 60 ns before it
    assert characterise.STANDBY_EXIT == pytest.approx(-50e-9)
    assert characterise.lock_stop(1e-6) == pytest.approx(1220e-9)
    assert characterise.lock_stop(650e-9) == pytest.approx(870e-9)


def test_loop_minutes_by_part(tmp_path):
    folder = str(tmp_path)
    seconds = {os.path.join(folder, "probe"): 60.0, os.path.join(folder, "lock"): 600.0,
               os.path.join(folder, "table_ring"): 30.0, os.path.join(folder, "table_pump_8_8"): 90.0,
               os.path.join(folder + "_other", "lock"): 1000.0}
    parts = characterise.loop_minutes(folder, seconds)
    assert parts == {"probe_cpu_minutes": pytest.approx(1.0), "lock_cpu_minutes": pytest.approx(10.0),
                     "table_cpu_minutes": pytest.approx(2.0)}


def test_agreement_known():
    times = np.arange(10) * 20e-9
    transistor = np.linspace(2e-9, 0, 10)
    model = transistor.copy()
    model[4] += 0.2e-9
    assert characterise.agreement(times, transistor, times, model) == pytest.approx(10)
    model = transistor.copy()
    model[6] -= 0.4e-9
    assert characterise.agreement(times, transistor, times, model) == pytest.approx(20)
    assert characterise.agreement(times, -transistor, times, -model) == pytest.approx(20)


def test_agreement_worst_in_both_orders():
    times = np.arange(4) * 20e-9
    transistor = np.array([1e-9, 0.5e-9, 0.2e-9, 0.0])
    first = transistor + np.array([0, 0.1e-9, 0.3e-9, 0])
    second = transistor + np.array([0, 0.3e-9, 0.1e-9, 0])
    assert characterise.agreement(times, transistor, times, first) == pytest.approx(30)
    assert characterise.agreement(times, transistor, times, second) == pytest.approx(30)


def test_agreement_garbled():
    times = np.arange(4) * 20e-9
    errors = np.array([1e-9, 0.5e-9, 0.2e-9, 0.0])
    with pytest.raises(measure.MeasureError):
        characterise.agreement(times, errors, times[:3], errors[:3])
    with pytest.raises(measure.MeasureError):
        characterise.agreement(times, errors, times + 5e-9, errors)
    with pytest.raises(measure.MeasureError):
        characterise.agreement(times, np.zeros(4), times, errors)
    with pytest.raises(measure.MeasureError):
        characterise.agreement(times, errors[:3], times, errors)


def test_boost_off_known():
    output = "boost_off 2.59362E-13 2.74361E-13 6.2308E-14 1.49995E-14 2.92505E-14\n"
    q_fall, q_rest = characterise.boost_off_charges(output)
    assert q_fall == pytest.approx(1.49995e-14, rel=1e-9)
    assert q_rest == pytest.approx(2.92505e-14, rel=1e-9)
    q_fall, q_rest = characterise.boost_off_charges("boost_off 2.6e-13 2.6e-13 6.2e-14 -4e-15 3e-15\n")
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
        characterise.boost_off_charges(output)


BOOST_OFF_LINE = "boost_off 1.31384E-13 1.44086E-13 5.2351E-14 1.2702E-14 1.8353E-14\n"


def test_boost_off_table_known(monkeypatch):
    seen = {}

    def run(setup, name, values=None, tag=None):
        seen.update(values, name=name)
        return "boost_off_start 0.901638\n" + BOOST_OFF_LINE

    monkeypatch.setattr(characterise, "run", run)
    q_fall, q_rest = characterise.boost_off_table(None, 8, 0.9016)
    assert (q_fall, q_rest) == (1.2702e-14, 1.8353e-14)
    assert seen == {"name": "table_boost_off", "i4": 0, "i3": 1, "i2": 0, "i1": 0, "i0": 0}


@pytest.mark.parametrize("start", ["boost_off_start 0.86\n", "boost_off_start 0.95\n", "",
                                   "boost_off_start 0.9 0.9\n", "boost_off_start nan\n"])
def test_boost_off_table_refuses_start(monkeypatch, start):
    monkeypatch.setattr(characterise, "run", lambda setup, name, values=None, tag=None: start + BOOST_OFF_LINE)
    with pytest.raises(RunError):
        characterise.boost_off_table(None, 8, 0.9016)


# ---- pump rows at every code ------------------------------------------------------

def pump_rows(measured, value):
    tables = {kind: np.zeros((32, GRID.size)) for kind in characterise.PUMP_KINDS}
    for kind in tables:
        for code in measured:
            tables[kind][code] = value(code)
    return tables


def test_fill_pump_binary_weighted():
    unit = 5e-6 * (1 + GRID / 10)
    tables = pump_rows([0, 9, 10, 31], lambda code: unit * (12 + code))
    filled = characterise.fill_pump(tables, [0, 9, 10, 31])
    for kind in characterise.PUMP_KINDS:
        for code in range(32):
            assert np.allclose(filled[kind][code], unit * (12 + code), rtol=1e-12)


def test_fill_pump_between_nearest_codes():
    # rows off the binary weights, so each filled code must use its own neighbours
    levels = {0: 10e-6, 9: 40e-6, 10: 50e-6, 31: 100e-6}
    tables = pump_rows(levels, lambda code: np.full(GRID.size, levels[code]))
    filled = characterise.fill_pump(tables, list(levels))
    for kind in characterise.PUMP_KINDS:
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
        characterise.fill_pump(tables, measured)


def test_fill_pump_missing_one_kind():
    tables = pump_rows([0, 31], lambda code: np.full(GRID.size, 1e-5 * (12 + code)))
    tables[("dn", 1)][31, 4] = 0
    with pytest.raises(RunError):
        characterise.fill_pump(tables, [0, 31])


def test_code_ranges():
    assert characterise.code_ranges([31, 9, 0, 10, 8, 11]) == [(0, 0), (8, 11), (31, 31)]
    assert characterise.code_ranges([0, 31, 30]) == [(0, 0), (30, 31)]


def test_pump_codes_merges_groups(monkeypatch):
    runs = []

    def table(setup, first, last):
        runs.append((first, last))
        return GRID, pump_rows(range(first, last + 1), lambda code: np.full(GRID.size, 1e-5 * (12 + code)))

    monkeypatch.setattr(characterise, "pump_table", table)
    grid, tables, measured = characterise.pump_codes(None, [(0, 0), (9, 10), (31, 31)])
    assert runs == [(0, 0), (9, 10), (31, 31)]
    assert measured == [0, 9, 10, 31]
    assert tables[("up", 1)][20] == pytest.approx(np.full(GRID.size, 32e-5), rel=1e-12)


def test_pump_codes_unfilled(monkeypatch):
    monkeypatch.setattr(characterise, "pump_table", lambda setup, first, last: (
        GRID, pump_rows(range(first, last + 1), lambda code: np.full(GRID.size, 1e-5 * (12 + code)))))
    grid, tables, measured = characterise.pump_codes(None, [(9, 9)], fill=False)
    assert measured == [9]
    assert tables[("dn", 0)][9] == pytest.approx(np.full(GRID.size, 21e-5), rel=1e-12)
    assert not np.any(np.delete(tables[("dn", 0)], 9, axis=0))
    with pytest.raises(RunError, match="codes 0 and 31"):
        characterise.pump_codes(None, [(9, 9)])


def test_pump_codes_other_grid(monkeypatch):
    def table(setup, first, last):
        grid = GRID if first == 0 else GRID + 0.01
        return grid, pump_rows(range(first, last + 1), lambda code: np.full(GRID.size, 1e-5))

    monkeypatch.setattr(characterise, "pump_table", table)
    with pytest.raises(RunError):
        characterise.pump_codes(None, [(0, 0), (31, 31)])


# ---- model runs -------------------------------------------------------------------

def test_model_output_parsed(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = ("error 1 70.0000 1500.000 0.90000\nerror 2 90.0000 -20.000 0.89000\nrelock_ns = 300\n"
                  "assert_failures = 0\nparam_defaults = 0\n")
        stderr = ""
    monkeypatch.setattr(characterise, "model_binary", lambda folder: "model.vvp")
    monkeypatch.setattr(characterise.subprocess, "run", lambda *args, **kwargs: Done())
    figures, errors = characterise.run_model(str(tmp_path), "params.txt", {"band": 3}, "case")
    assert figures == {"relock_ns": 300, "assert_failures": 0, "param_defaults": 0}
    assert errors.tolist() == [[70.0, 1500.0, 0.9], [90.0, -20.0, 0.89]]


@pytest.mark.parametrize("stdout, code", [
    ("relock_ns = 300\nparam_defaults = 0\n", 0),
    ("relock_ns = 300\nassert_failures = x\nparam_defaults = 0\n", 0),
    ("relock_ns = 300\nassert_failures = 0\nparam_defaults = 0\n", 1),
    ("FATAL: bad file\nrelock_ns = 300\nassert_failures = 0\nparam_defaults = 0\n", 0),
    ("relock_ns = 300\nassert_failures = 0\n", 0),
    ("relock_ns = 300\nassert_failures = 0\nparam_defaults = 3\n", 0),
    ("relock_ns = 300\nassert_failures = 0\nparam_defaults = x\n", 0),
])
def test_model_output_garbled(tmp_path, monkeypatch, stdout, code):
    class Done:
        returncode = code
        stderr = ""
    Done.stdout = stdout
    monkeypatch.setattr(characterise, "model_binary", lambda folder: "model.vvp")
    monkeypatch.setattr(characterise.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(RunError):
        characterise.run_model(str(tmp_path), "params.txt", {}, "case")


def test_parameter_text_keys():
    grid = GRID
    blocks = {
        "r": 15e3, "r_boost": 7.5e3, "c1": 24e-12, "c2": 0.8e-12, "g_leak": 1e-9,
        "preset": {"taps": [0.81, 0.9, 0.99]}, "preset_r": 2e3, "t_reset": 3e-10, "t_div": 4.6e-10,
        "t_cp_on": 5e-9, "ring_vctl": grid, "ring": np.outer(1.03 ** np.arange(32), 0.8e9 + 250e6 * grid),
        "pump_vctl": grid, "pump": {kind: np.full((32, grid.size), 80e-6) for kind in characterise.PUMP_KINDS},
        "wake_t": np.array([1e-9, 5e-9]), "wake_ratio": np.array([0.9, 1.0]), "pump_codes": [0, 8, 9, 10, 31],
        "ring_settled": 0.99268, "q_boost_fall": 1.5e-14, "q_boost_next": 2.93e-14,
        "pump_cap": {kind: np.full(grid.size, 2e-13) for kind in characterise.CAP_KINDS},
        "zero_vctl": np.array([0.54, 0.9, 1.26]),
        "zero_charge": {(boost, code): np.array([-1.0, 0.5, 2.0]) * (1 + 3 * boost) * (1 + code / 31) * 1e-15
                        for boost, code in characterise.ZERO_KINDS}}
    text = characterise.parameter_text(blocks, "tt", 1.8, "generated by a test")
    lines = text.splitlines()
    assert lines[0] == "# generated by a test"
    keys = [line.split()[0] for line in lines if not line.startswith("#")]
    for key in ("f", "up", "dn", "up_boost", "dn_boost"):
        assert keys.count(key) == 32
    singles = {"corner", "vdd", "f_ref", "r", "r_boost", "c1", "c2", "g_leak", "preset_v", "preset_r",
               "t_reset", "t_div", "t_cp_on", "ring_vctl", "pump_vctl", "wake_t", "wake_ratio",
               "ring_settled", "q_boost_fall", "q_boost_next", "cap_up", "cap_dn", "cap_up_boost",
               "cap_dn_boost", "q_zero_vctl", "q_zero_code0", "q_zero_code31", "q_zero_boost_code0",
               "q_zero_boost_code31"}
    assert {key for key in keys if keys.count(key) == 1} == singles
    assert "# pump rows simulated at codes 0, 8 to 10, 31, the others interpolated linearly in 12 + code" in lines
    blocks.update(pump_filled=False, pump_codes=[9])
    assert "# pump rows simulated at codes 9, the others hold 0" in \
        characterise.parameter_text(blocks, "tt", 1.8, "generated by a test").splitlines()
    values = {line.split()[0]: line.split()[1:] for line in lines if not line.startswith("#")}
    assert [float(values[key][0]) for key in ("ring_settled", "q_boost_fall", "q_boost_next")] == \
        [0.99268, 1.5e-14, 2.93e-14]
    assert [float(value) for value in values["q_zero_vctl"]] == [0.54, 0.9, 1.26]
    assert [float(value) for value in values["q_zero_code31"]] == pytest.approx([-2e-15, 1e-15, 4e-15])
    assert [float(value) for value in values["q_zero_boost_code0"]] == pytest.approx([-4e-15, 2e-15, 8e-15])
    ring_line = next(line for line in lines if line.startswith("f 31 "))
    assert float(ring_line.split()[2]) == pytest.approx(1.03 ** 31 * (0.8e9 + 250e6 * 0.54), rel=1e-8)


def test_check_relock():
    times = 10 + np.arange(60) * 20.0
    errors = np.column_stack((times, np.where(np.arange(60) < 20, 1500.0, 30.0), np.full(60, 0.9)))
    characterise.check_relock(400.0, errors, 10e-9)
    with pytest.raises(RunError):
        characterise.check_relock(800.0, errors, 10e-9)
    errors[-1, 1] = 500.0
    characterise.check_relock(characterise.NEVER_NS, errors, 10e-9)
    with pytest.raises(RunError):
        characterise.check_relock(400.0, errors, 10e-9)


def test_snapshot_copies_includes(tmp_path):
    (tmp_path / "a.spice").write_text(".subckt a x\n.ends\n")
    (tmp_path / "b.spice").write_text(".subckt b y\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{tmp_path}/a.spice"\n.include b.spice\n')
    text = open(characterise.snapshot(str(cells), str(tmp_path))).read()
    assert ".subckt a x" in text and ".subckt b y" in text and ".include" not in text


def test_snapshot_missing(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text('.include "absent.spice"\n')
    with pytest.raises(RunError):
        characterise.snapshot(str(cells), str(tmp_path))
    with pytest.raises(RunError):
        characterise.snapshot(str(tmp_path / "none.spice"), str(tmp_path))


def fake_run(monkeypatch, stdout, code=0):
    class Done:
        returncode = code
        stderr = ""
    Done.stdout = stdout
    monkeypatch.setattr(characterise.subprocess, "run", lambda *args, **kwargs: Done())


COLD = "band = 21\nicp = 9\ndelta = 50\ncal_fail = 0\nlock = 1\nlock_us = 80.1\nvctl_lock = 0.86\nassert_failures = 0\n"


def test_cold_start_parsed(tmp_path, monkeypatch):
    (tmp_path / "calibrate.vvp").write_text("")
    fake_run(monkeypatch, COLD)
    assert characterise.cold_start(str(tmp_path), "params.txt", 20) == (21, 9)


@pytest.mark.parametrize("stdout, code", [
    (COLD.replace("icp = 9", "icp = x"), 0),
    (COLD.replace("band = 21\n", ""), 0),
    (COLD.replace("cal_fail = 0", "cal_fail = 1"), 0),
    (COLD.replace("lock = 1", "lock = 0"), 0),
    (COLD.replace("assert_failures = 0", "assert_failures = 2"), 0),
    (COLD, 1),
])
def test_cold_start_refused(tmp_path, monkeypatch, stdout, code):
    (tmp_path / "calibrate.vvp").write_text("")
    fake_run(monkeypatch, stdout, code)
    with pytest.raises(RunError):
        characterise.cold_start(str(tmp_path), "params.txt", 20)


def test_align_model_moves_en_vco(monkeypatch):
    calls = []

    def fake(folder, params, plusargs, tag):
        calls.append(float(plusargs["t_en_vco"]))
        # first fdiv edge follows en_vco one for one
        first = 61.3 + (float(plusargs["t_en_vco"]) - 10.4)
        return {"first_fdiv_ns": first, "relock_ns": 300, "assert_failures": 0}, np.ones((3, 3))

    monkeypatch.setattr(characterise, "run_model", fake)
    plusargs = {"t_en_vco": "10.400000", "t_wake": "10.0"}
    figures, _ = characterise.align_model("folder", "params", plusargs, 61.75e-9)
    assert calls[-1] == pytest.approx(10.85)
    assert figures["first_fdiv_ns"] == pytest.approx(61.75)
    assert plusargs["t_en_vco"] == "10.400000"


def test_align_model_gives_up(monkeypatch):
    monkeypatch.setattr(characterise, "run_model", lambda *args: ({"first_fdiv_ns": 70.0}, np.ones((3, 3))))
    with pytest.raises(RunError):
        characterise.align_model("folder", "params", {"t_en_vco": "10.4", "t_wake": "10"}, 71e-9)
    monkeypatch.setattr(characterise, "run_model", lambda *args: ({"first_fdiv_ns": 70.0}, np.ones((0, 3))))
    with pytest.raises(RunError):
        characterise.align_model("folder", "params", {"t_en_vco": "10.4", "t_wake": "10"}, 70e-9)


def test_loop_entry_wiring(monkeypatch, tmp_path, runner):
    # band 16 sits on 1.0 GHz at mid-rail, so bands 15 to 17 are weighed; on
    # the settled ring, 1% slow, they lock at 0.540, 0.510 and 0.481 VDD, and
    # the plan's 0.45 VDD takes band 17
    ring = np.outer(LADDER, np.linspace(0.8, 1.2, 9))
    monkeypatch.setitem(characterise.LOCK_PLAN, "tt", (20, 0.45, 1))
    seen = {"pump": [], "rows": []}
    tables_done = threading.Event()

    def wake(setup, band):
        seen["wake"] = band
        return np.array([1e-9, 5e-9]), np.array([0.9, 1.0]), 0.99 * ring[band, characterise.MID]

    def row(setup, grid, band):
        seen["rows"].append(band)
        table = np.zeros_like(ring)
        table[band] = ring[band]
        return table

    def lock(setup, band, code, n, sign):
        seen["lock"] = (band, code, n, sign)
        seen["lock_started_early"] = not tables_done.is_set()
        return ({"lock_ps": 10.0, "relock_ns": 700.0, "drift_ps": 0.2, "rtl_lock": 0, "lock_point_vdd": 0.48},
                np.array([100e-9, 120e-9]),
                np.array([1000e-12, 50e-12]), 0.9, {"t_first_fdiv": 101e-9, "t_release": 60e-9, "ref_step": 1.5e-9},
                {"lock_points": 1, "lock_iterations": 2}, "release")

    def model(folder, params, plusargs, first_fdiv):
        seen["plusargs"] = plusargs
        times = 100.0 + 20 * np.arange(60)
        errors = np.where(np.arange(60) < 30, 150.0, 50.0)
        errors[0] = 1000.0
        return {"assert_failures": 0}, np.column_stack([times, errors, np.full(60, 0.9)])

    def table(jobs, found):
        jobs.result("lock")
        tables_done.set()

    tables(monkeypatch, wake)
    mids = np.zeros_like(ring)
    mids[:, characterise.MID] = ring[:, characterise.MID]
    monkeypatch.setattr(characterise, "ring_table", lambda setup, grid, targets, rows_in_reach: mids)
    monkeypatch.setattr(characterise, "ring_row_run", row)
    outer_rows(monkeypatch, ring, seen)
    monkeypatch.setattr(characterise, "start_tables", lambda setup, jobs, fractions: (
        seen.update(fractions=fractions), jobs.submit("preset", 0, lambda: {"taps": [0.81, 0.9, 0.99]})))
    monkeypatch.setattr(characterise, "pump_table", lambda setup, first, last: seen["pump"].append((first, last)))
    monkeypatch.setattr(characterise, "pump_blocks", lambda jobs, found, codes, fill: seen.update(fill=fill))
    monkeypatch.setattr(characterise, "table_blocks", table)
    monkeypatch.setattr(characterise, "start_timing", lambda setup, jobs, found, code: None)
    monkeypatch.setattr(characterise, "timing_blocks", lambda jobs, found, code: seen.update(timing=code))
    monkeypatch.setattr(characterise, "parameter_text", lambda *args: seen.update(blocks=args[0]) or "corner tt\n")
    monkeypatch.setattr(characterise, "lock", lock)
    monkeypatch.setattr(characterise, "align_model", model)
    results = characterise.loop_entry(characterise.Setup("h", "c", str(tmp_path), 1.8, "tt"), runner)
    code = seen["timing"]
    assert seen["wake"] == 16 and sorted(seen["rows"]) == [15, 16, 17] and seen["outer"] == [17]
    assert seen["lock"] == (17, code, 20, 1)
    assert characterise.full_bands(seen["blocks"]["ring_wide"]) == [17]
    assert seen["blocks"]["plan_point"] == pytest.approx((0.54 + 0.72 * (1 / (0.99 * 1.03) - 0.8) / 0.4) / 1.8)
    assert code == characterise.gain_code(0.99 * ring[17, 3], 0.99 * ring[17, 5], 20)[0]
    assert seen["pump"] == [(code, code)]
    assert seen["fractions"] == [0.5] and seen["fill"] is False
    assert seen["lock_started_early"]
    assert seen["plusargs"]["band"] == 17 and seen["plusargs"]["icp"] == code
    assert seen["plusargs"]["ref_step"] == "1.500000" and seen["plusargs"]["ref_step_edge"] == 3
    assert results["agree_pct"] == pytest.approx(10.0)
    # the model settles at 700 ns, three reference cycles after standby exit at -50 ns
    assert results["model_relock_ns"] == pytest.approx(750.0)
    assert results["relock_ns"] == 700.0 and results["lock_point_vdd"] == 0.48


def test_plan_candidates_either_side():
    mids = 1e9 * np.array([0.90, 0.95, 0.99, 1.02, 1.06, 1.10])
    assert characterise.plan_candidates(mids, 20) == [1, 2, 3, 4]
    assert characterise.plan_candidates(mids, 18) == [0, 1]
    assert characterise.plan_candidates(mids, 22) == [4, 5]
    with pytest.raises(RunError):
        characterise.plan_candidates(np.zeros(0), 20)


# four bands 4% apart, 300 MHz/V around 1 GHz over 0.3 to 0.7 VDD
PLAN_GRID = np.linspace(0.54, 1.26, 9)
PLAN_RING = np.array([(0.9 + 0.3 * (PLAN_GRID - 0.9)) * 1.04 ** (band - 1.5) * 1e9 / 0.9 for band in range(4)])


def test_plan_band_nearest_lock_point():
    locks = [characterise.lock_voltage(PLAN_GRID, PLAN_RING[band], 1e9) / 1.8 for band in range(4)]
    assert locks[0] > locks[1] > 0.5 > locks[2] > locks[3]
    assert characterise.plan_band(PLAN_GRID, PLAN_RING, [0, 1, 2, 3], 20, 0.3, 1.8) == (3, pytest.approx(locks[3]))
    assert characterise.plan_band(PLAN_GRID, PLAN_RING, [3, 2, 1, 0], 20, 0.3, 1.8)[0] == 3
    assert characterise.plan_band(PLAN_GRID, PLAN_RING, [0, 1, 2, 3], 20, 0.7, 1.8)[0] == 0
    assert characterise.plan_band(PLAN_GRID, PLAN_RING, [3, 2, 1, 0], 20, 0.7, 1.8)[0] == 0
    assert characterise.plan_band(PLAN_GRID, PLAN_RING, [0, 1, 2, 3], 20, 0.45, 1.8)[0] == 2
    # a band whose lock lies past the grid is passed over
    assert characterise.plan_band(PLAN_GRID, PLAN_RING, [2, 3], 20, 0.5, 1.8)[0] == 2
    with pytest.raises(RunError):
        characterise.plan_band(PLAN_GRID, PLAN_RING, [0], 22, 0.3, 1.8)


def test_lock_plan_covers_the_corners():
    assert set(characterise.LOCK_PLAN) == {"tt", "ss_hot", "ff_cold"}
    for n, point, sign in characterise.LOCK_PLAN.values():
        assert n in characterise.DIVIDES and 0.3 <= point <= 0.7 and sign in (1, -1)


# ---- runner -----------------------------------------------------------------

def test_runner_keeps_results_by_key():
    # the first job finishes last; results stay with their keys
    jobs = characterise.Runner(room=lambda: True)
    for index, delay in enumerate([0.3, 0.2, 0.1, 0.0]):
        jobs.submit(("job", index), 0, lambda index, delay: time.sleep(delay) or index * 10, index, delay)
    assert [jobs.result(("job", index)) for index in range(4)] == [0, 10, 20, 30]
    jobs.close()


def counting_job(delay):
    """A job returning its argument, and the most jobs seen running at once."""
    lock, state = threading.Lock(), {"now": 0, "most": 0}

    def job(index):
        with lock:
            state["now"] += 1
            state["most"] = max(state["most"], state["now"])
        time.sleep(delay)
        with lock:
            state["now"] -= 1
        return index

    return job, state


def test_runner_bound_holds():
    jobs = characterise.Runner(room=lambda: True)
    job, state = counting_job(0.05)
    for index in range(12):
        jobs.submit(index, 0, job, index)
    for index in range(12):
        jobs.result(index)
    jobs.close()
    assert state["most"] == characterise.WORKERS == 4
    assert jobs.peak == 4


def test_runner_waits_for_room():
    # with the machine full only the first worker runs, one job at a time,
    # and every job still completes and close returns
    jobs = characterise.Runner(room=lambda: False)
    job, state = counting_job(0.02)
    for index in range(6):
        jobs.submit(index, 0, job, index)
    assert [jobs.result(index) for index in range(6)] == list(range(6))
    jobs.close()
    assert state["most"] == 1 and jobs.peak == 1


@pytest.mark.parametrize("text, processors, expected", [
    ("0.52 0.40 0.31 3/208 4711\n", 8, True),
    ("8.24 10.03 8.33 8/208 6983\n", 8, True),
    ("8.24 10.03 8.33 9/208 6983\n", 8, False),
    ("9.10 9.00 8.90 12/208 6983\n", 4, False),
    ("0.52 0.40 0.31\n", 8, False),
    ("0.52 0.40 0.31 x/208 4711\n", 8, False),
])
def test_machine_has_room(tmp_path, text, processors, expected):
    path = tmp_path / "loadavg"
    path.write_text(text)
    assert characterise.machine_has_room(str(path), processors) is expected


def test_machine_has_room_without_the_file(tmp_path):
    assert characterise.machine_has_room(str(tmp_path / "missing"), 8) is False


def test_runner_priority_then_order():
    jobs = characterise.Runner(workers=1)
    gate, order = threading.Event(), []
    jobs.submit("gate", 0, gate.wait)
    for key, priority in [("late", 2), ("first", 0), ("second", 0), ("middle", 1)]:
        jobs.submit(key, priority, order.append, key)
    gate.set()
    jobs.result("late")
    jobs.close()
    assert order == ["first", "second", "middle", "late"]


def test_runner_failure_raised():
    jobs = characterise.Runner(room=lambda: True)
    jobs.submit("good", 0, lambda: 1)
    jobs.submit("bad", 0, lambda: (_ for _ in ()).throw(RunError("deck failed")))
    with pytest.raises(RunError, match="deck failed"):
        jobs.result("bad")
    assert jobs.result("good") == 1
    with pytest.raises(RunError, match="deck failed"):
        jobs.close()


def test_runner_failure_stops_the_wait():
    # a failed job ends the wait for another job at once
    jobs = characterise.Runner(room=lambda: True)
    gate = threading.Event()
    jobs.submit("slow", 0, gate.wait)
    jobs.submit("bad", 0, lambda: (_ for _ in ()).throw(RunError("deck failed")))
    with pytest.raises(RunError, match="deck failed"):
        jobs.result("slow")
    gate.set()
    with pytest.raises(RunError, match="deck failed"):
        jobs.close()


def test_runner_unneeded_failure_still_fails():
    # nobody asks for the failed job's result, and close still raises it
    jobs = characterise.Runner(room=lambda: True)
    jobs.submit("unread", 0, lambda: (_ for _ in ()).throw(RunError("unread run failed")))
    jobs.submit("read", 0, lambda: 2)
    assert jobs.result("read") == 2
    with pytest.raises(RunError, match="unread run failed"):
        jobs.close()


def test_runner_refuses_a_key_twice_and_unknown_keys():
    jobs = characterise.Runner(room=lambda: True)
    jobs.submit("one", 0, lambda: 1)
    with pytest.raises(RunError, match="twice"):
        jobs.submit("one", 0, lambda: 2)
    with pytest.raises(RunError, match="no job"):
        jobs.result("two")
    jobs.close()


def test_runner_drop_cancels_waiting_jobs():
    jobs = characterise.Runner(workers=1)
    gate, ran = threading.Event(), []
    jobs.submit("gate", 0, gate.wait)
    jobs.submit(("noise", 3), 1, ran.append, 3)
    jobs.submit(("noise", 4), 1, ran.append, 4)
    jobs.drop(lambda key: key[0] == "noise" and key[1] != 4)
    jobs.submit(("noise", 5), 1, ran.append, 5)
    jobs.drop(lambda key: key == ("noise", 5))
    with pytest.raises(RunError, match="dropped"):
        jobs.result(("noise", 3))
    with pytest.raises(RunError, match="dropped"):
        jobs.result(("noise", 5))
    gate.set()
    jobs.result(("noise", 4))
    jobs.close()
    assert ran == [4]


def test_runner_promote_runs_once_and_first():
    jobs = characterise.Runner(workers=1)
    gate, order = threading.Event(), []
    jobs.submit("gate", 0, gate.wait)
    jobs.submit("other", 1, order.append, "other")
    jobs.submit("guess", 2, order.append, "guess")
    jobs.promote("guess", 0)
    gate.set()
    jobs.result("other")
    jobs.close()
    assert order == ["guess", "other"]


def test_main_fails_on_a_failed_run(monkeypatch, tmp_path):
    # a run whose result the entry never reads still fails the command
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["characterise.py", "model"])

    def entry(setup, jobs):
        spare = jobs.submit("spare", 2, lambda: (_ for _ in ()).throw(RunError("spare run failed")))
        futures.wait([spare])
        return {"bw_mhz": [2.5]}, 0

    monkeypatch.setattr(characterise, "model_entry", entry)
    assert characterise.main() == 1

    monkeypatch.setattr(characterise, "model_entry", lambda setup, jobs: ({"bw_mhz": [2.5]}, 0))
    assert characterise.main() == 0


def fake_model_bench(monkeypatch, tmp_path, harness_band_shift):
    """Every deck of the model bench replaced by known tables; the cold start
    picks the rule's band moved by harness_band_shift at N = 20."""
    ring = np.outer(LADDER, np.linspace(0.8, 1.2, 9))
    mids = np.zeros_like(ring)
    mids[:, characterise.MID] = ring[:, characterise.MID]
    used = {"kicks": set(), "pump_noise": set(), "budget": None}

    def row(setup, grid, band):
        table = np.zeros_like(ring)
        table[band] = ring[band]
        return table

    def pump(setup, first, last):
        tables = {kind: np.zeros((32, GRID.size)) for kind in characterise.PUMP_KINDS}
        for kind in tables:
            tables[kind][first:last + 1] = 1e-6 * (characterise.ICP_OFFSET + np.arange(first, last + 1))[:, None]
        return GRID, tables

    def filter_table(setup, fractions):
        return {(boost, fraction): admittance(SWEEP, 2e-9, 15e3 / (1 + boost), 24e-12, 0.8e-12)
                for boost in (0, 1) for fraction in fractions}

    rule = {}

    def cold_start(folder, params, n):
        band, code = rule[n]
        return (band + harness_band_shift, code + 1) if n == 20 else (band, code)

    def kick_run(setup, cells, band, vctl, kick):
        used["kicks"].add((band, kick))
        return f"kicks {band} {kick}"

    def budget(setup, kicks, noise, pump_found, kvco, icp, r, c1, c2, n, f_ref, impedance, frequencies, pushing):
        used["budget"] = (kicks, noise, pump_found)
        used["pushing"] = pushing
        return {"rj_ps": 9.0}

    monkeypatch.setattr(characterise, "preset_table", lambda setup: {"taps": [0.81, 0.9, 0.99], "thevenin": 3e3})
    monkeypatch.setattr(characterise, "ring_grid", fake_grid)
    monkeypatch.setattr(characterise, "ring_table", lambda setup, grid, targets, rows_in_reach: mids)
    monkeypatch.setattr(characterise, "exact_mids", lambda setup: ring[:, characterise.MID])
    monkeypatch.setattr(characterise, "ring_row_run", row)
    outer_rows(monkeypatch, ring)
    monkeypatch.setattr(characterise, "pump_cap_run", lambda setup, code: "pump capacitance")
    monkeypatch.setattr(characterise, "pump_capacitance", lambda output, grid: {
        kind: np.full(grid.size, 1e-13) for kind in characterise.CAP_KINDS})
    monkeypatch.setattr(characterise, "wake_table", lambda setup, band: (
        np.array([1e-9, 5e-9]), np.array([0.9, 1.0]), ring[band, characterise.MID]))
    monkeypatch.setattr(characterise, "filter_table", filter_table)
    monkeypatch.setattr(characterise, "pfd_table", lambda setup: 3e-10)
    monkeypatch.setattr(characterise, "divider_table", lambda setup: 4.6e-10)
    monkeypatch.setattr(characterise, "pump_table", pump)
    monkeypatch.setattr(characterise, "pump_on_run", lambda setup, code, vctl: (
        np.linspace(0, 100e-9, 101), np.full(101, 1e-6 * (characterise.ICP_OFFSET + code)), 10e-9))
    monkeypatch.setattr(characterise, "boost_off_table", lambda setup, code, vctl: (15e-15, 15e-15))
    monkeypatch.setattr(characterise, "model_binary", lambda folder: "model.vvp")
    monkeypatch.setattr(characterise, "harness_binary", lambda folder: "calibrate.vvp")
    monkeypatch.setattr(characterise, "cold_start", cold_start)
    used["relock"] = {}

    def model(folder, params, plusargs, tag):
        # first fdiv edge 0.5 ns after the first compared ref edge at 130 ns;
        # a ref step puts the first error where the plan wants it
        step = float(plusargs.get("ref_step", 0.0))
        error = 130.5 - (130.0 + step)
        scale = float(plusargs.get("ring_scale", 1.0))
        relock = 400.0 + 1000 * abs(scale - 1) + (100.0 if "ref_step" in plusargs and error > 0 else 0.0)
        used["relock"][tag] = (relock, plusargs)
        return ({"relock_ns": relock, "assert_failures": 0.0, "first_fdiv_ns": 130.5},
                np.array([[130.5, error * 1e3, 0.9]]))

    monkeypatch.setattr(characterise, "run_model", model)
    monkeypatch.setattr(characterise, "zero_offset_table", lambda setup: (
        np.array([0.54, 0.9, 1.26]), {kind: np.zeros(3) for kind in characterise.ZERO_KINDS}))
    monkeypatch.setattr(characterise, "check_relock", lambda relock_ns, errors, wake: None)
    monkeypatch.setattr(characterise.noise_budget, "probe_cells", lambda cells, folder: ("noise_cells", []))
    monkeypatch.setattr(characterise.noise_budget, "kick_run", kick_run)
    monkeypatch.setattr(characterise.noise_budget, "kick_reference", lambda setup, band, output: {"band": band})
    monkeypatch.setattr(characterise.noise_budget, "bias_points", lambda found, vdd: (None, np.zeros((2, 3))))
    monkeypatch.setattr(characterise.noise_budget, "ring_noise_point",
                        lambda setup, cells, band, vctl, points, index: ("point", band, index))
    monkeypatch.setattr(characterise.noise_budget, "pump_noise", lambda setup, cells, code, vctl, tag: (
        used["pump_noise"].add(tag) or tag))
    monkeypatch.setattr(characterise.noise_budget, "ring_kicks", lambda setup, cells, band, vctl, outputs: outputs)
    monkeypatch.setattr(characterise.noise_budget, "ring_noise", lambda setup, cells, band, vctl, points, results:
                        results)
    monkeypatch.setattr(characterise.noise_budget, "supply_pushing", lambda setup, cells, band, vctl, f_out: (
        ("pushing", band, f_out)))
    monkeypatch.setattr(characterise.noise_budget, "budget", budget)
    monkeypatch.setattr(characterise.noise_budget, "cpu_minutes", lambda setup, tags: 0.5)
    frequency = ring
    rule.update({n: characterise.calibrate(frequency, n)[:2] for n in characterise.DIVIDES})
    return rule, used


@pytest.mark.parametrize("shift", [0, -1])
def test_model_entry_noise_from_the_picks(monkeypatch, tmp_path, runner, shift):
    # the noise is that of the cold start's pick, whether the early guess held or not
    rule, used = fake_model_bench(monkeypatch, tmp_path, shift)
    setup = characterise.Setup("h", "c", str(tmp_path), 1.8, "tt")
    figures, failures = characterise.model_entry(setup, runner)
    band, code = rule[20][0] + shift, rule[20][1] + 1
    kicks, noise, pump = used["budget"]
    assert kicks == [f"kicks {band} {kick}" for kick in range(3)]
    assert noise == [("point", band, index) for index in range(2)]
    assert pump == f"noise_pump_{band}_{code}"
    assert used["pushing"] == ("pushing", band, 20 * characterise.F_REF)
    assert list(figures) == ["bw_mhz", "pm_deg", "boost_bw_mhz", "boost_pm_deg", "rj_ps", "relock_ns",
                             "assert_failures", "table_points"]
    assert len(figures["bw_mhz"]) == 9 and failures == 0
    params = (tmp_path / "params.txt").read_text()
    assert "# pump rows simulated at codes" in params and "t_cp_on" in params and "q_zero_boost_code31" in params

    # bands either side of each target as woken and with both start signs,
    # and the held band of each N moved to lock at 0.3 and 0.7 VDD with both
    runs = used["relock"]
    judged = {tag: value for tag, value in runs.items() if not tag.endswith("_probe")}
    assert len([tag for tag in runs if tag.endswith("_probe")]) == 6
    assert len([tag for tag in judged if "_at_" in tag]) == 12
    assert len(judged) == 12 + 3 * len([tag for tag in judged if tag.count("_") == 2])
    for n in characterise.DIVIDES:
        band = rule[n][0] + (shift if n == 20 else 0)
        for point in (30, 70):
            plusargs = judged[f"relock_{n}_{band}_at_{point}_ref_leads"][1]
            assert plusargs["band"] == band and plusargs["ref_step_edge"] == 6
    assert figures["relock_ns"] == [max(value[0] for value in judged.values())]
    worst = max(judged, key=lambda tag: judged[tag][0])
    assert "_at_" in worst and worst.endswith("_ref_leads")


def test_coarse_band_and_the_fine_step():
    # the ff_cold column: the 128-cycle count keeps band 8, the 512-cycle step moves to 9
    mid = 0.99035e9 * 1.019 ** (np.arange(32) - 8)
    mid[9] = 1.00903e9
    assert characterise.coarse_search(mid, 20) == 8
    assert characterise.band_search(mid, 20)[0] == 9
    assert characterise.coarse_search(LADDER, 20) == characterise.band_search(LADDER, 20)[0] == 16
    with pytest.raises(RunError):
        characterise.coarse_search(LADDER[:31], 20)


# ---- wake sequence from stby ----------------------------------------------------

def test_nominal_sequence_from_stby():
    times = characterise.nominal_sequence(3e-6, 16)
    edge = characterise.WAKE_EDGE + 3 * characterise.T_REF
    assert times["t_stby"] == characterise.WAKE_EDGE
    assert times["t_en_vco"] == pytest.approx(edge + characterise.LOGIC_DELAY)
    assert times["t_release"] == pytest.approx(edge + 2 * characterise.T_REF + characterise.LOGIC_DELAY)
    assert times["t_boost_off"] - times["t_en_pfd"] == pytest.approx(16 * characterise.T_REF)
    assert characterise.nominal_sequence(3e-6, 40)["t_boost_off"] - times["t_boost_off"] == pytest.approx(480e-9)


def test_logic_default(tmp_path, monkeypatch):
    assert characterise.logic_default("GAIN_DEFAULT") * 8 == characterise.gain_target()
    (tmp_path / "rtl").mkdir()
    source = tmp_path / "rtl" / "pll_ctrl.sv"
    monkeypatch.setattr(characterise, "ROOT", str(tmp_path))
    source.write_text("localparam logic [7:0] BOOST_DEFAULT  = 8'd24;\nlocalparam logic [3:0] WAKE_DEFAULT = 4'd2;\n")
    assert characterise.logic_default("BOOST_DEFAULT") == 24
    assert characterise.logic_default("WAKE_DEFAULT") == 2
    source.write_text("localparam logic [7:0] BOOST_DEFAULT = 8'd24;\nlocalparam logic [7:0] BOOST_DEFAULT = 8'd40;\n")
    with pytest.raises(characterise.RunError):
        characterise.logic_default("BOOST_DEFAULT")
    source.write_text("localparam logic [7:0] BOOST_DEFAULT = 8'hx;\n")
    with pytest.raises(characterise.RunError):
        characterise.logic_default("BOOST_DEFAULT")
    source.unlink()
    with pytest.raises(characterise.RunError):
        characterise.logic_default("BOOST_DEFAULT")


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
    caps = characterise.pump_capacitance(cap_output(grid, rows), grid)
    assert np.allclose(caps[("up", 0)], 50e-15) and np.allclose(caps[("dn", 0)], 20e-15)
    assert np.allclose(caps[("up", 1)], 295e-15) and np.allclose(caps[("dn", 1)], 115e-15)

    # a driving state below idle reads zero, never a negative capacitance
    rows[(1, 2)] = idle
    assert np.all(characterise.pump_capacitance(cap_output(grid, rows), grid)[("dn", 1)] == 0)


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
    with pytest.raises((characterise.RunError, characterise.decks.DeckError)):
        characterise.pump_capacitance(text, grid)


def test_wide_table_places_outer_rows():
    grid = np.array([0.54, 0.63, 0.72, 0.81, 0.9, 0.99, 1.08, 1.17, 1.26])
    outer_grid = np.array([0.09, 0.18, 0.315, 0.45, 0.9, 1.35, 1.485, 1.62, 1.71])
    frequency = np.zeros((32, 9))
    frequency[:, 4] = np.linspace(0.5e9, 1.5e9, 32)
    frequency[20] = np.linspace(0.9e9, 1.1e9, 9)
    outer_row = np.array([0.7e9, 0.75e9, 0.8e9, 0.85e9, frequency[20, 4], 1.15e9, 1.17e9, 1.18e9, 1.19e9])
    wide, table = characterise.wide_table(grid, frequency, outer_grid, {20: outer_row})
    assert wide.size == 17 and np.all(np.diff(wide) > 0)
    assert np.array_equal(table[20], np.concatenate((outer_row[:4], frequency[20], outer_row[5:])))
    assert np.array_equal(table[3, 4:13], frequency[3]) and not np.any(table[3, :4]) and not np.any(table[3, 13:])

    # a lost point, another mid-rail point or another mid-rail grid point fail
    for broken in (np.where(np.arange(9) == 0, 0.0, outer_row), outer_row * 1.01):
        with pytest.raises(characterise.RunError):
            characterise.wide_table(grid, frequency, outer_grid, {20: broken})
    with pytest.raises(characterise.RunError):
        characterise.wide_table(grid, frequency, np.where(np.arange(9) == 4, 0.91, outer_grid), {20: outer_row})


def test_deck_minutes_groups_by_kind(tmp_path):
    folder = str(tmp_path)
    seconds = {os.path.join(folder, "table_ring"): 21.0, os.path.join(folder, "table_ring_27"): 6.0,
               os.path.join(folder, "table_ring_28"): 9.0, os.path.join(folder, "table_ring_outer_27"): 12.0,
               os.path.join(folder, "table_pump_14_14"): 30.0, os.path.join(folder, "noise_kicks_29_single"): 60.0,
               os.path.join(folder, "noise_kicks_29_reference"): 60.0, "/elsewhere/table_ring": 600.0}
    kinds = characterise.deck_minutes(folder, seconds)
    assert kinds == {"noise_kicks": (2, 2.0), "table_pump": (1, 0.5), "table_ring": (3, 0.6),
                     "table_ring_outer": (1, 0.2)}
    assert list(kinds)[0] == "noise_kicks"
    assert characterise.deck_minutes(str(tmp_path / "none"), seconds) == {}


# ---- chain charge at zero offset ----------------------------------------------

ZERO_OUTPUT = ("zero_offset 0 0 -1.00109E-15 -4.82717E-16 4.27082E-16\n"
               "zero_offset 0 31 -1.27987E-15 -1.69422E-15 -8.1278E-16\n"
               "zero_offset 1 0 -6.16867E-15 2.89573E-16 7.54668E-15\n"
               "zero_offset 1 31 -1.43735E-14 -4.98705E-15 1.47454E-14\n"
               "zero_offset_vctl 0.513 0.855 1.197\n")


def test_zero_offset_charges_known():
    # the ss_hot deck's figures: the boosted chain sinks at 0.3 VDD and
    # sources at 0.7 VDD, more so at code 31
    grid, charges = characterise.zero_offset_charges(ZERO_OUTPUT)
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
        characterise.zero_offset_charges(output)


# ---- relock cases ---------------------------------------------------------------

def test_relock_plusargs():
    plain = characterise.relock_plusargs(18, 27, 12)
    assert plain["band"] == 27 and plain["p"] == 4 and plain["s"] == 2
    assert "ring_scale" not in plain and "ref_step" not in plain
    assert plain["t_stby"] == "10.000000" and plain["t_stop"] == "3010.000000"
    moved = characterise.relock_plusargs(18, 27, 12, 1.0421, -0.9e-9, stop=150e-9)
    assert moved["ring_scale"] == "1.0421" and moved["ref_step"] == "-0.900000"
    assert moved["ref_step_edge"] == 6 and moved["t_stop"] == "150.000000"
    # the moved edge is the first that the detector compares, after en_pfd
    edges = 10 + 20 * np.arange(10)
    assert edges[characterise.STEP_EDGE] == 130 > float(moved["t_en_pfd"]) > edges[characterise.STEP_EDGE - 1]


def test_drift_scale_known():
    # 300 MHz/V through 1 GHz at 0.9 V: the row moved to lock 1 GHz at 0.54 V
    # runs 0.108 GHz faster, and at 1.26 V as much slower
    grid = np.linspace(0.54, 1.26, 9)
    row = 1e9 + 300e6 * (grid - 0.9)
    fast = characterise.drift_scale(grid, row, 0.54, 1e9)
    slow = characterise.drift_scale(grid, row, 1.26, 1e9)
    assert fast == pytest.approx(1e9 / 0.892e9) and slow == pytest.approx(1e9 / 1.108e9)
    assert characterise.drift_scale(grid, row, 0.9, 1e9) == pytest.approx(1.0)
    assert characterise.frequency_step(row[4], fast, 1e9) == pytest.approx(1 / 0.892 - 1)
    assert characterise.frequency_step(row[4], slow, 1e9) == pytest.approx(1 / 1.108 - 1)


@pytest.mark.parametrize("grid, row, vctl", [
    (np.linspace(0.54, 1.26, 9), np.linspace(0.9e9, 1.1e9, 9), 0.5),
    (np.linspace(0.54, 1.26, 9), np.concatenate([[0], np.linspace(0.9e9, 1.1e9, 8)]), 0.9),
    (np.linspace(0.54, 1.26, 9), np.linspace(1.1e9, 0.9e9, 9), 0.9),
    (np.linspace(0.54, 1.26, 9), np.linspace(0.9e9, 1.1e9, 8), 0.9),
])
def test_drift_scale_refused(grid, row, vctl):
    with pytest.raises(RunError):
        characterise.drift_scale(grid, row, vctl, 1e9)
    with pytest.raises(RunError):
        characterise.frequency_step(0.0, 1.0, 1e9)


def relock_cases(values):
    return [dict(kind="drift", n=18, band=27, code=12, point=0.3, step=0.05, sign=1, relock_ns=value)
            for value in values]


def test_worst_case_both_orders():
    assert characterise.worst_case(relock_cases([600.0, 920.0]))["relock_ns"] == 920.0
    assert characterise.worst_case(relock_cases([920.0, 600.0]))["relock_ns"] == 920.0
    never = relock_cases([characterise.NEVER_NS, 600.0])
    assert characterise.worst_case(never) is never[0]
    equal = relock_cases([700.0, 700.0])
    assert characterise.worst_case(equal) is equal[0]
    assert "never" in characterise.case_text(never[0]) and "ref leads" in characterise.case_text(never[0])
    assert "920 ns" in characterise.case_text(relock_cases([920.0])[0])
    with pytest.raises(RunError):
        characterise.worst_case([])


def fake_relock_model(monkeypatch, lag=0.1, first=130.5):
    """Model runs whose first fdiv edge comes earlier by lag times the time
    that the first compared ref edge leads first, as a longer up pulse speeds
    the ring before that edge."""
    runs = []

    def model(folder, params, plusargs, tag):
        step = float(plusargs.get("ref_step", 0.0))
        edge = 130.0 + step
        fdiv = first - lag * (first - edge) if first > 0 else first
        runs.append((tag, plusargs))
        relock = 500.0 if "ref_step" not in plusargs else 600.0 + 100 * np.sign(fdiv - edge)
        return ({"relock_ns": relock, "assert_failures": 0.0, "first_fdiv_ns": fdiv},
                np.array([[edge, (fdiv - edge) * 1e3, 0.9], [1000.0, 0.0, 0.9]]))

    monkeypatch.setattr(characterise, "run_model", model)
    monkeypatch.setattr(characterise, "check_relock", lambda relock_ns, errors, wake: None)
    return runs


@pytest.mark.parametrize("natural", [True, False])
def test_relock_family_aims_the_start(monkeypatch, natural):
    runs = fake_relock_model(monkeypatch)
    found = characterise.relock_family("folder", "params.txt", 18, 27, 12, 1.05, natural, "relock_18_27")
    assert sorted(found) == ([-1, 0, 1] if natural else [-1, 1])
    for sign in (1, -1):
        figures, errors = found[sign]
        assert errors[0, 1] == pytest.approx(sign * 1200, abs=5)
        assert figures["relock_ns"] == (700.0 if sign > 0 else 500.0)
    # the first run stops after the first fdiv edge unless it is judged
    first = runs[0][1]
    assert first["t_stop"] == ("3010.000000" if natural else "150.000000") and "ref_step" not in first
    assert all(plusargs["ring_scale"] == "1.05" for _, plusargs in runs)
    assert runs[0][0] == ("relock_18_27" if natural else "relock_18_27_probe")


def test_relock_family_refused(monkeypatch):
    fake_relock_model(monkeypatch, first=-0.001)
    with pytest.raises(RunError, match="no fdiv edge"):
        characterise.relock_family("folder", "params.txt", 18, 27, 12, 1.0, False, "relock_18_27")

    # a first edge that runs away from every aim is refused
    fake_relock_model(monkeypatch, lag=-2.0)
    with pytest.raises(RunError, match="after 4 runs"):
        characterise.relock_family("folder", "params.txt", 18, 27, 12, 1.0, False, "relock_18_27")
