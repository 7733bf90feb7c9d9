# ---------------------------------------------------------------------------
# test_measure.py: known answers for the loop measurements
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return str(path)


# ---- wrdata ---------------------------------------------------------------

def test_wrdata_columns(tmp_path):
    path = write(tmp_path, " time v(ref) v(fdiv)\n 0 0.1 1.7\n 1e-9 0.2 1.6\n")
    table = measure.read_wrdata(path)
    assert list(table) == ["time", "v(ref)", "v(fdiv)"]
    assert table["v(fdiv)"][1] == pytest.approx(1.6)
    assert table["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", [
    "",
    " time v(ref)\n",
    " 0 1\n 1 2\n",
    " time v(ref)\n 0 1\n 1\n",
    " time v(ref)\n 0 1\n 1 nan\n",
    " time v(ref)\n 0 1\n 1 x\n",
])
def test_wrdata_garbled(tmp_path, text):
    with pytest.raises(MeasureError):
        measure.read_wrdata(write(tmp_path, text))


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


def test_column_missing():
    with pytest.raises(MeasureError):
        measure.column({"time": np.zeros(2)}, "v(out)")


# ---- edges ----------------------------------------------------------------

def test_edges_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert measure.edge_times(time, signal, 0.6) == pytest.approx([0.6, 3.1])
    assert measure.edge_times(time, signal, 0.6, rising=False) == pytest.approx([1.4])


def test_edges_garbled():
    with pytest.raises(MeasureError):
        measure.edge_times([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.edge_times([], [], 0.5)


def test_frequency():
    edges = np.arange(11) * 1e-9 + 3e-9
    assert measure.frequency(edges) == pytest.approx(1e9)
    assert measure.frequency(edges, start=5e-9, stop=9e-9) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        measure.frequency(edges, start=20e-9)


# ---- phase error ----------------------------------------------------------

def test_phase_sign_and_pairing():
    ref = np.arange(6) * 20e-9
    fdiv = ref[1:] + np.array([1.5e-9, -0.3e-9, 0.2e-9, -2e-9, 9e-9])
    paired, error = measure.phase_errors(ref, fdiv)
    assert paired == pytest.approx(ref[1:])
    assert error == pytest.approx([1.5e-9, -0.3e-9, 0.2e-9, -2e-9, 9e-9])


def test_phase_wraps_to_nearest_ref():
    ref = np.arange(4) * 20e-9
    paired, error = measure.phase_errors(ref, [31e-9])
    assert paired == pytest.approx([40e-9])
    assert error == pytest.approx([-9e-9])


def test_phase_no_pairs():
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, 20e-9], [100e-9])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0], [1e-9])


# ---- worst ----------------------------------------------------------------

@pytest.mark.parametrize("values, worst", [
    ([-3e-12, 2e-12], 3e-12),
    ([2e-12, -3e-12], 3e-12),
    ([3e-12, -2e-12], 3e-12),
    ([-2e-12, 3e-12], 3e-12),
])
def test_worst_abs(values, worst):
    assert measure.worst_abs(values) == pytest.approx(worst)


def test_worst_abs_garbled():
    with pytest.raises(MeasureError):
        measure.worst_abs([])
    with pytest.raises(MeasureError):
        measure.worst_abs([1.0, float("nan")])


# ---- spur -----------------------------------------------------------------

def modulated_edges(amplitude, f_out=1e9, f_ref=50e6, cycles=20, phase=0.3):
    ideal = np.arange(int(cycles * f_out / f_ref) + 1) / f_out
    return ideal + amplitude * np.sin(2 * math.pi * f_ref * ideal + phase)


@pytest.mark.parametrize("amplitude", [1e-12, 4e-12])
def test_spur_known(amplitude):
    expected = 20 * math.log10(2 * math.pi * amplitude * 1e9 / 2)
    edges = modulated_edges(amplitude) + 7e-9
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(expected, abs=0.2)


def test_spur_ignores_other_tones():
    edges = modulated_edges(1e-12)
    edges += 5e-12 * np.sin(2 * math.pi * 150e6 * edges)
    expected = 20 * math.log10(2 * math.pi * 1e-12 * 1e9 / 2)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(expected, abs=0.3)


def test_spur_short():
    with pytest.raises(MeasureError):
        measure.spur_dbc(np.arange(10) * 1e-9, 50e6)


# ---- power ----------------------------------------------------------------

def test_power_uneven_steps():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    current[3:] = -3e-3
    window_power = measure.mean_power(time, current, 1.8, 4e-9, 10e-9)
    assert window_power == pytest.approx(1.8 * 3e-3)
    ramp = measure.mean_power([0.0, 1e-9, 4e-9], [0.0, -1e-3, -4e-3], 2.0, 0.0, 4e-9)
    assert ramp == pytest.approx(2.0 * 2e-3)


def test_power_window_outside():
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1e-9], [-1e-3, -1e-3], 1.8, 0.0, 2e-9)
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1e-9], [-1e-3], 1.8, 0.0, 1e-9)


# ---- relock ---------------------------------------------------------------

def test_relock_known():
    times = 10e-9 + np.arange(40) * 20e-9
    errors = np.where(np.arange(40) < 12, 1.5e-9, 50e-12)
    assert measure.relock_time(times, errors, 10e-9) == pytest.approx(12 * 20e-9)
    assert measure.relock_time(times, -errors, 10e-9) == pytest.approx(12 * 20e-9)


def test_relock_late_excursion_counts():
    times = np.arange(40) * 20e-9
    errors = np.full(40, 20e-12)
    errors[:5] = 1e-9
    errors[20] = -150e-12
    assert measure.relock_time(times, errors, 0.0) == pytest.approx(21 * 20e-9)


def test_relock_not_settled():
    times = np.arange(40) * 20e-9
    errors = np.full(40, 20e-12)
    errors[35] = 200e-12
    with pytest.raises(MeasureError):
        measure.relock_time(times, errors, 0.0)
    with pytest.raises(MeasureError):
        measure.relock_time(times, errors[:30], 0.0)
    with pytest.raises(MeasureError):
        measure.relock_time(times, np.where(times > 1e-7, np.nan, errors), 0.0)
