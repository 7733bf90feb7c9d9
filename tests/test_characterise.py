# ---------------------------------------------------------------------------
# test_characterise.py: known answers for the filter fit and loop choices
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402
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


# ---- pump code ------------------------------------------------------------

@pytest.mark.parametrize("targets, code", [
    ([1.0e6, 2.0e6, 2.45e6, 2.7e6, 4.0e6, 6.0e6], 2),
    ([6.0e6, 4.0e6, 2.7e6, 2.45e6, 2.0e6, 1.0e6], 3),
    ([1.0e6, 1.8e6, 2.2e6, 2.55e6, 3.5e6], 3),
    ([3.5e6, 2.55e6, 2.2e6, 1.8e6, 1.0e6], 1),
])
def test_choose_icp_nearest(targets, code):
    mean = np.array([current_for(fc) for fc in targets])
    pump = {"up": 1.25 * mean, "down": 0.75 * mean}
    chosen, current = characterise.choose_icp(pump, KVCO, ideal_filter())
    assert chosen == code
    assert current == pytest.approx(mean[code])


def test_choose_icp_garbled():
    with pytest.raises(RunError):
        characterise.choose_icp({"up": np.array([]), "down": np.array([])}, KVCO, ideal_filter())
    with pytest.raises(ValueError):
        characterise.choose_icp({"up": np.full(32, 7e-5), "down": np.full(31, 7e-5)}, KVCO, ideal_filter())
    with pytest.raises(KeyError):
        characterise.choose_icp({"up": np.full(32, 7e-5)}, KVCO, ideal_filter())


def test_choose_icp_nan_current():
    pump = {"up": np.array([np.nan, 7e-5]), "down": np.array([np.nan, 7e-5])}
    with pytest.raises(RunError):
        characterise.choose_icp(pump, KVCO, ideal_filter())


# ---- band -----------------------------------------------------------------

@pytest.mark.parametrize("bands, band", [
    ([0.80e9, 0.97e9, 1.05e9, 1.30e9], 1),
    ([1.30e9, 1.05e9, 0.97e9, 0.80e9], 2),
    ([0.90e9, 1.02e9, 1.10e9, 1.20e9], 1),
    ([1.20e9, 1.10e9, 1.02e9, 0.90e9], 2),
    ([math.nan, 0.96e9, 1.03e9, math.nan], 2),
    ([math.nan, 1.03e9, 0.96e9, math.nan], 1),
])
def test_nearest_band(bands, band):
    assert characterise.nearest_band(bands, 1e9) == band


@pytest.mark.parametrize("bands", [[], [math.nan, math.nan], [[1e9, 1.1e9]]])
def test_nearest_band_garbled(bands):
    with pytest.raises(RunError):
        characterise.nearest_band(bands, 1e9)
