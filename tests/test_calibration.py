# ---------------------------------------------------------------------------
# test_calibration.py: known answers for the calibration rule and loop gain
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import block_tables  # noqa: E402
import calibration  # noqa: E402
from job_runner import RunError  # noqa: E402
from bench_fakes import LADDER, SWEEP, admittance  # noqa: E402


KVCO = 250e6
N = 20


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
    margin = math.atan(w * resistance * c1) - math.atan(w * resistance * series) - w / (2 * block_tables.F_REF)
    return w / (2 * math.pi), math.degrees(margin)


def current_for(fc):
    """Pump current that puts the ideal loop's crossover at fc."""
    w = 2 * math.pi * fc
    return N * w / (KVCO * abs(1 / admittance(fc, 0.0, 15e3, 24e-12, 0.8e-12)))


# ---- crossover ------------------------------------------------------------

@pytest.mark.parametrize("icp", [20e-6, 75e-6, 200e-6])
def test_crossover_closed_form(icp):
    fc, margin = calibration.crossover(icp, KVCO, ideal_filter(), N)
    expected_fc, expected_margin = closed_form(icp)
    assert fc == pytest.approx(expected_fc, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_crossover_garbled():
    with pytest.raises(ValueError):
        calibration.crossover(75e-6, KVCO, {"impedance": ideal_filter()["impedance"][:-1]}, N)


def test_crossover_nan_impedance():
    impedance = ideal_filter()["impedance"].copy()
    impedance[30] = np.nan
    with pytest.raises(RunError):
        calibration.crossover(75e-6, KVCO, {"impedance": impedance}, N)


@pytest.mark.parametrize("icp", [1e-15, 1e3])
def test_crossover_outside_sweep(icp):
    with pytest.raises(RunError):
        calibration.crossover(icp, KVCO, ideal_filter(), N)


# ---- calibration rule -------------------------------------------------------

@pytest.mark.parametrize("n, band", [(20, 16), (18, 12), (22, 19)])
def test_band_search_known(n, band):
    found, error = calibration.band_search(LADDER, n)
    assert found == band
    assert error <= 2


def test_band_search_nearest_either_side():
    # target between bands 16 and 17, nearer 17 in one case and 16 in the other
    above = LADDER / 1.028
    assert calibration.band_search(above, 20)[0] == 17
    below = LADDER / 1.004
    assert calibration.band_search(below, 20)[0] == 16


def test_band_search_between_two_bands():
    # bands 3 and 4 at 127.47 and 129.74 counts of 128 at N = 18, as at ff_cold;
    # both read one count off on a 128-cycle window
    mid = 896.27e6 * (912.23 / 896.27) ** (np.arange(32) - 3)
    assert calibration.band_search(mid, 18) == (3, 0.75)
    # the same gap with the nearer band above the target
    mid = 887.77e6 * (903.73 / 887.77) ** (np.arange(32) - 3)
    assert calibration.band_search(mid, 18) == (4, 0.5)


def test_band_search_garbled():
    with pytest.raises(RunError):
        calibration.band_search(LADDER[:31], 20)
    with pytest.raises(RunError):
        calibration.band_search(np.where(np.arange(32) == 5, 0.0, LADDER), 20)


def test_gain_code_known(monkeypatch):
    # 48 counts between the taps: 1328 / 48 is nearest 28 = 12 + icp
    monkeypatch.setattr(calibration, "gain_target", lambda: 1328)
    n = 20
    f_low = 1e9
    delta = 48 * n * block_tables.F_REF / calibration.GAIN_WINDOW
    code, saturated = calibration.gain_code(f_low, f_low + delta + 1, n)
    assert (code, saturated) == (16, False)
    code, _ = calibration.gain_code(f_low, f_low + 2 * delta + 1, n)
    assert code == 2


def test_gain_target_from_rtl(monkeypatch, tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_ctrl.sv").write_text("  localparam logic [7:0] GAIN_DEFAULT   = 8'd150;\n")
    monkeypatch.setattr(calibration, "ROOT", str(tmp_path))
    assert calibration.gain_target() == 1200


def test_gain_target_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(calibration, "ROOT", str(tmp_path))
    with pytest.raises(RunError):
        calibration.gain_target()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "pll_ctrl.sv").write_text("localparam GAIN = 1;\n")
    with pytest.raises(RunError):
        calibration.gain_target()


def test_gain_code_saturates_both_ends():
    n = 20
    unit = n * block_tables.F_REF / calibration.GAIN_WINDOW
    assert calibration.gain_code(1e9, 1e9 + 200 * unit, n) == (0, True)
    assert calibration.gain_code(1e9, 1e9 + 10 * unit, n) == (31, True)
    assert calibration.gain_code(1e9 + 40 * unit, 1e9, n) == (0, True)


def test_coarse_band_and_the_fine_step():
    # the ff_cold column: the 128-cycle count keeps band 8, the 512-cycle step moves to 9
    mid = 0.99035e9 * 1.019 ** (np.arange(32) - 8)
    mid[9] = 1.00903e9
    assert calibration.coarse_search(mid, 20) == 8
    assert calibration.band_search(mid, 20)[0] == 9
    assert calibration.coarse_search(LADDER, 20) == calibration.band_search(LADDER, 20)[0] == 16
    with pytest.raises(RunError):
        calibration.coarse_search(LADDER[:31], 20)


def test_logic_default(tmp_path, monkeypatch):
    assert calibration.logic_default("GAIN_DEFAULT") * 8 == calibration.gain_target()
    (tmp_path / "rtl").mkdir()
    source = tmp_path / "rtl" / "pll_ctrl.sv"
    monkeypatch.setattr(calibration, "ROOT", str(tmp_path))
    source.write_text("localparam logic [7:0] BOOST_DEFAULT  = 8'd24;\nlocalparam logic [3:0] WAKE_DEFAULT = 4'd2;\n")
    assert calibration.logic_default("BOOST_DEFAULT") == 24
    assert calibration.logic_default("WAKE_DEFAULT") == 2
    source.write_text("localparam logic [7:0] BOOST_DEFAULT = 8'd24;\nlocalparam logic [7:0] BOOST_DEFAULT = 8'd40;\n")
    with pytest.raises(RunError):
        calibration.logic_default("BOOST_DEFAULT")
    source.write_text("localparam logic [7:0] BOOST_DEFAULT = 8'hx;\n")
    with pytest.raises(RunError):
        calibration.logic_default("BOOST_DEFAULT")
    source.unlink()
    with pytest.raises(RunError):
        calibration.logic_default("BOOST_DEFAULT")
