# ---------------------------------------------------------------------------
# test_filter_figures.py: known answers for the filter bench figures
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import filter_figures  # noqa: E402
from measure import MeasureError, post_figures  # noqa: E402

VDD     = 1.8
SEGMENT = 3e-6
TAU     = 150e-9


# ---- synthetic tables -----------------------------------------------------

def static(leak=(1e-10, -3e-10, 2e-10), half=(7.5e-3,) * 3, shorted=(0.1e-3, 0.15e-3, 0.2e-3)):
    return {"fraction": np.array([0.3, 0.5, 0.7]), "leak": np.array(leak, dtype=float),
            "half": np.array(half, dtype=float), "shorted": np.array(shorted, dtype=float)}


def settle(codes=(2, 1, 3, 2), taus=(TAU,) * 4, start=0.3, taps=None):
    """vctl relaxing exponentially to each code's tap, one segment each."""
    taps = taps or filter_figures.TAPS
    time = np.arange(0, SEGMENT * len(codes), 2e-9)
    vctl, p1, p0 = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    level = start * VDD
    for index, (code, tau) in enumerate(zip(codes, taus)):
        inside = (time >= index * SEGMENT) & (time < (index + 1) * SEGMENT)
        elapsed = time[inside] - index * SEGMENT
        target = taps.get(code, 0.5) * VDD
        vctl[inside] = target + (level - target) * np.exp(-elapsed / tau)
        p1[inside], p0[inside] = VDD * (code >> 1), VDD * (code & 1)
        level = vctl[inside][-1]
    return {"time": time, "v(vctl)": vctl, "v(p1)": p1, "v(p0)": p0, "v(vdd)": np.full_like(time, VDD)}


def settle_time(step, tau=TAU):
    return tau * math.log(abs(step) / filter_figures.TOLERANCE)


# ---- known answers --------------------------------------------------------

def test_static_known():
    result = filter_figures.static_figures(static())
    assert result["leak_na"] == pytest.approx(0.3)
    assert result["leak_ps"] == pytest.approx(0.3e-9 / 40e-6 * 20e-9 * 1e12)
    assert result["r_half_kohm"] == pytest.approx(7.5)
    assert result["switch_ohm"] == pytest.approx(200 * 7500 / 7300)
    assert result["boost_error_pct"] == pytest.approx(100 * 200 / 7500)


def test_settle_known():
    result = filter_figures.settle_figures(settle())
    assert result["settle_mid_ns"] == pytest.approx(settle_time(0.2 * VDD) * 1e9, abs=3)
    assert result["settle_low_ns"] == pytest.approx(settle_time(0.05 * VDD) * 1e9, abs=3)
    assert result["settle_high_ns"] == pytest.approx(settle_time(0.1 * VDD) * 1e9, abs=3)
    assert result["preset_settle_ns"] == pytest.approx(result["settle_mid_ns"])
    assert result["tap_low_pct"] == pytest.approx(45, abs=1e-3)
    assert result["tap_error_pct"] == pytest.approx(0, abs=1e-3)


def test_double_tau():
    fast = filter_figures.settle_figures(settle())["preset_settle_ns"]
    slow = filter_figures.settle_figures(settle(taus=(2 * TAU,) * 4))["preset_settle_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_swapped_preset_bits():
    # the ladder giving 0.55 on code 01 and 0.45 on code 11
    swapped = {1: 0.55, 2: 0.50, 3: 0.45}
    result = filter_figures.settle_figures(settle(taps=swapped))
    assert result["tap_error_pct"] == pytest.approx(10, abs=1e-3)
    assert result["tap_low_pct"] == pytest.approx(55, abs=1e-3)


def test_glitch_before_next_code():
    # the switches move while the next code's edges rise, 1 ns before the change
    table = settle()
    edge = np.searchsorted(table["time"], SEGMENT) - 1
    table["v(vctl)"][edge] += 0.01
    result = filter_figures.settle_figures(table)
    assert result["settle_mid_ns"] == pytest.approx(settle_time(0.2 * VDD) * 1e9, abs=3)


# ---- worst picks in both orders -------------------------------------------

@pytest.mark.parametrize("leak", [(1e-10, -5e-10, 2e-10), (-5e-10, 1e-10, 2e-10), (2e-10, 1e-10, 5e-10)])
def test_worst_leak(leak):
    assert filter_figures.static_figures(static(leak=leak))["leak_na"] == pytest.approx(0.5)


@pytest.mark.parametrize("shorted", [(0.3e-3, 0.1e-3, 0.2e-3), (0.1e-3, 0.2e-3, 0.3e-3)])
def test_worst_switch(shorted):
    assert filter_figures.static_figures(static(shorted=shorted))["boost_error_pct"] == pytest.approx(4)


@pytest.mark.parametrize("taus", [(TAU, TAU, TAU, 2 * TAU), (2 * TAU, TAU, TAU, TAU)])
def test_worst_mid_segment(taus):
    result = filter_figures.settle_figures(settle(taus=taus))
    first = settle_time(0.2 * VDD, taus[0])
    last = settle_time(0.05 * VDD, taus[3])
    assert result["settle_mid_ns"] == pytest.approx(max(first, last) * 1e9, abs=3)


# ---- missing and garbled input --------------------------------------------

def test_unsettled_segment():
    with pytest.raises(MeasureError, match="still moves"):
        filter_figures.settle_figures(settle(taus=(TAU, TAU, 2e-6, TAU)))


def test_released_code_fails():
    with pytest.raises(MeasureError, match="not a tap"):
        filter_figures.settle_figures(settle(codes=(2, 0, 3, 2)))


def test_missing_tap_fails():
    with pytest.raises(MeasureError, match="no segment"):
        filter_figures.settle_figures(settle(codes=(2, 1, 2, 1)))


def test_switch_that_does_not_short():
    with pytest.raises(MeasureError):
        filter_figures.static_figures(static(shorted=(8e-3, 0.1e-3, 0.1e-3)))


def test_missing_column():
    table = static()
    del table["half"]
    with pytest.raises(MeasureError):
        filter_figures.static_figures(table)


def test_post_fails_on_missing_file(tmp_path, monkeypatch):
    (tmp_path / "lf_static.txt").write_text("fraction leak half shorted\n0.5 1e-12 7.5e-3 1e-4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(filter_figures.figures, "lf_static.txt", "lf_settle.txt") == 1


def test_post_fails_on_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "lf_static.txt").write_text("fraction leak half shorted\n0.5 1e-12 seven 1e-4\n")
    (tmp_path / "lf_settle.txt").write_text("time v(vctl) v(p1) v(p0) v(vdd)\n0 0.9 1.8 0 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(filter_figures.figures, "lf_static.txt", "lf_settle.txt") == 1
