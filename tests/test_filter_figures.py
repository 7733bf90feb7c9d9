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

def static(leak=(1e-10, -3e-10, 2e-10), half=(7.5e-3,) * 3, shorted=(0.1e-3, 0.15e-3, 0.2e-3),
           whole=(15e-3,) * 3, boosted=(7.6e-3, 7.65e-3, 7.7e-3)):
    return {"fraction": np.array([0.3, 0.5, 0.7]), "leak": np.array(leak, dtype=float),
            "half": np.array(half, dtype=float), "shorted": np.array(shorted, dtype=float),
            "whole": np.array(whole, dtype=float), "boosted": np.array(boosted, dtype=float)}


def boost(c1=(-1e-16, 2e-16, 0.5e-16), c2=(1e-18, 2e-18, 3e-18), rise=(1e-4, 1e-3, 11e-3), fall=(17e-3, 19e-3, 1e-4)):
    return {"fraction": np.array([0.3, 0.5, 0.7]), "c1": np.array(c1, dtype=float),
            "c2": np.array(c2, dtype=float), "rise": np.array(rise, dtype=float),
            "fall": np.array(fall, dtype=float)}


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
    assert result["r_kohm"] == pytest.approx(15)
    assert result["r_boost_kohm"] == pytest.approx(7.7)
    assert result["r_boost_ratio"] == pytest.approx(7.7 / 15)


def test_boost_known():
    result = filter_figures.boost_figures(boost())
    assert result["boost_charge_fc"] == pytest.approx(0.202)
    assert result["boost_swing_mv"] == pytest.approx(19)


def test_boost_charge_sums_both_capacitors():
    # 30 fC into C1 and 0.3 fC into C2 at 0.7, the old switch's sign
    result = filter_figures.boost_figures(boost(c1=(-28e-15, 5e-15, 55e-15), c2=(-0.2e-15, 0, 0.5e-15)))
    assert result["boost_charge_fc"] == pytest.approx(55.5)


def test_swapped_boost_gates():
    # the switch conducts with boost low, so R2 is shorted in normal running
    result = filter_figures.static_figures(static(half=(0.17e-3,) * 3, shorted=(7.5e-3,) * 3,
                                                  whole=(7.67e-3,) * 3, boosted=(15e-3,) * 3))
    assert result["r_boost_ratio"] == pytest.approx(15 / 7.67)
    assert "switch_ohm" not in result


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


@pytest.mark.parametrize("boosted", [(7.6e-3, 7.9e-3, 7.7e-3), (7.9e-3, 7.6e-3, 7.7e-3), (7.6e-3, 7.7e-3, 7.9e-3)])
def test_worst_boost_ratio(boosted):
    assert filter_figures.static_figures(static(boosted=boosted))["r_boost_ratio"] == pytest.approx(7.9 / 15)


@pytest.mark.parametrize("c1", [(-40e-15, 10e-15, 30e-15), (30e-15, 10e-15, -40e-15), (10e-15, -40e-15, 30e-15)])
def test_worst_boost_charge(c1):
    assert filter_figures.boost_figures(boost(c1=c1, c2=(0, 0, 0)))["boost_charge_fc"] == pytest.approx(40)


@pytest.mark.parametrize("rise, fall", [((25e-3, 1e-3, 2e-3), (3e-3, 4e-3, 5e-3)),
                                        ((1e-3, 2e-3, 3e-3), (4e-3, 5e-3, 25e-3))])
def test_worst_boost_swing(rise, fall):
    assert filter_figures.boost_figures(boost(rise=rise, fall=fall))["boost_swing_mv"] == pytest.approx(25)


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
    result = filter_figures.static_figures(static(shorted=(8e-3, 0.1e-3, 0.1e-3)))
    assert "switch_ohm" not in result


def test_negative_drop_fails():
    with pytest.raises(MeasureError, match="across R is"):
        filter_figures.static_figures(static(boosted=(7.6e-3, -7.6e-3, 7.6e-3)))


def test_negative_swing_fails():
    with pytest.raises(MeasureError, match="negative"):
        filter_figures.boost_figures(boost(fall=(1e-3, -1e-3, 1e-3)))


def test_missing_boost_column():
    table = boost()
    del table["c2"]
    with pytest.raises(MeasureError):
        filter_figures.boost_figures(table)


def test_missing_column():
    table = static()
    del table["half"]
    with pytest.raises(MeasureError):
        filter_figures.static_figures(table)


FILES = ("lf_static.txt", "lf_settle.txt", "lf_boost.txt")


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def write_all(folder, skip=None):
    for name, table in zip(FILES, (static(), settle(), boost())):
        if name != skip:
            write_table(folder / name, table)


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    write_all(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(filter_figures.figures, *FILES) == 0
    printed = capsys.readouterr().out
    assert "r_boost_ratio = 0.513333" in printed
    assert "boost_charge_fc = 0.202" in printed


@pytest.mark.parametrize("missing", FILES)
def test_post_fails_on_missing_file(tmp_path, monkeypatch, missing):
    write_all(tmp_path, skip=missing)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(filter_figures.figures, *FILES) == 1


@pytest.mark.parametrize("garbled", FILES)
def test_post_fails_on_garbled_file(tmp_path, monkeypatch, garbled):
    write_all(tmp_path)
    path = tmp_path / garbled
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[1] = "seven"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(filter_figures.figures, *FILES) == 1
