# ---------------------------------------------------------------------------
# test_ring_figures.py: known answers for the ring bench figures
# ---------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import ring_figures  # noqa: E402
from measure import MeasureError, post_figures, read_wrdata  # noqa: E402

FILES = ("vco_table.txt", "vco_supply.txt", "vco_settled.txt", "vco_pushing.txt")

# bands 0 and 31 at mid-rail: band, last window, window before (GHz)
SETTLED = ((0, 0.705, 0.7051), (31, 1.93, 1.9312))

# Kvco band 25 mV either side of 1.8 V: supply, last window, window before
# (GHz). 45 MHz over 50 mV is 900 MHz/V, and 896 MHz/V over the windows before.
PUSHING = ((1.775, 0.97, 0.9699), (1.825, 1.015, 1.0147))


def runs(mid, kvco_band, curve=None):
    """Sweep and Kvco rows, each band rising 1 GHz per unit of VDD fraction.

    curve maps a VDD fraction to the Kvco band's frequency instead.
    """
    def frequency(band, fraction):
        if curve is not None and band == kvco_band:
            return curve[fraction]
        return mid[band] + fraction - 0.5

    rows = [(band, fraction, frequency(band, fraction))
            for fraction in (0.3, 0.5, 0.7) for band in range(len(mid))]
    rows += [(kvco_band, fraction, frequency(kvco_band, fraction))
             for fraction in ring_figures.KVCO]
    return rows


def figures(tmp_path, rows, vdd="1.8", settled=SETTLED, pushing=PUSHING):
    table = "".join(f"{band} {fraction!r} {f!r}\n" for band, fraction, f in rows)
    (tmp_path / FILES[0]).write_text(" band vfrac f_ghz\n" + table)
    (tmp_path / FILES[1]).write_text(f"vdd\n{vdd}\n")
    ends = "".join(" ".join(repr(value) for value in row) + "\n" for row in settled)
    (tmp_path / FILES[2]).write_text(" band f_ghz f_before_ghz\n" + ends)
    moved = "".join(" ".join(repr(value) for value in row) + "\n" for row in pushing)
    (tmp_path / FILES[3]).write_text(" supply f_ghz f_before_ghz\n" + moved)
    return ring_figures.figures(*(read_wrdata(str(tmp_path / name)) for name in FILES))


def ramp(start, step=0.04):
    return [start + step * band for band in range(32)]


def dent(pair):
    """Bases 30 MHz apart with one 300 MHz step after band pair."""
    return [0.7 + 0.03 * band + (0.27 if band > pair else 0) for band in range(32)]


# ---- known answers --------------------------------------------------------

def test_ramp(tmp_path):
    result = figures(tmp_path, runs(ramp(0.71), 7))
    assert result["f_low_ghz"] == pytest.approx(0.51)
    assert result["f_high_ghz"] == pytest.approx(2.15)
    assert result["overlap_pct"] == pytest.approx(18.6528, rel=1e-5)
    assert result["step_max_pct"] == pytest.approx(5.63380, rel=1e-5)
    assert result["kvco_low_mhz_v"] == pytest.approx(555.556, rel=1e-5)
    assert result["kvco_mid_mhz_v"] == pytest.approx(555.556, rel=1e-5)
    assert result["kvco_high_mhz_v"] == pytest.approx(555.556, rel=1e-5)
    assert result["kvco_spread_pct"] == pytest.approx(0, abs=1e-6)
    assert result["f_mid_low_ghz"] == pytest.approx(0.705)
    assert result["f_mid_high_ghz"] == pytest.approx(1.93)
    assert result["settle_drift_pct"] == pytest.approx(-0.0621375, rel=1e-5)
    assert result["pushing_mhz_v"] == pytest.approx(900, rel=1e-9)


# ---- worst picks in both orders -------------------------------------------

@pytest.mark.parametrize("pair, kvco_band, overlap, step", [
    (2, 3, 10.9890, 39.4737),
    (28, 10, 5.91716, 19.4805),
])
def test_dent(tmp_path, pair, kvco_band, overlap, step):
    result = figures(tmp_path, runs(dent(pair), kvco_band))
    assert result["overlap_pct"] == pytest.approx(overlap, rel=1e-5)
    assert result["step_max_pct"] == pytest.approx(step, rel=1e-5)


@pytest.mark.parametrize("start, kvco_band", [(0.71, 7), (0.69, 8)])
def test_kvco_band_nearest(tmp_path, start, kvco_band):
    result = figures(tmp_path, runs(ramp(start), kvco_band))
    assert result["kvco_mid_mhz_v"] == pytest.approx(555.556, rel=1e-5)


@pytest.mark.parametrize("settled, drift", [
    (((0, 0.7, 0.69944), (31, 1.9, 1.90095)), 0.0800640),
    (((0, 0.7, 0.70035), (31, 1.9, 1.90152)), -0.0799360),
])
def test_settle_drift_worst(tmp_path, settled, drift):
    result = figures(tmp_path, runs(ramp(0.71), 7), settled=settled)
    assert result["settle_drift_pct"] == pytest.approx(drift, rel=1e-4)
    assert result["f_mid_low_ghz"] == pytest.approx(0.7)
    assert result["f_mid_high_ghz"] == pytest.approx(1.9)


# ---- supply pushing -------------------------------------------------------

@pytest.mark.parametrize("pushing, slope", [
    (PUSHING, 900),
    (PUSHING[::-1], 900),
    (((1.775, 1.015, 1.0147), (1.825, 0.97, 0.9699)), -900),
    (((1.75, 0.95, 0.9501), (1.85, 1.04, 1.0401)), 900),
])
def test_pushing_known_answer(tmp_path, pushing, slope):
    result = figures(tmp_path, runs(ramp(0.71), 7), pushing=pushing)
    assert result["pushing_mhz_v"] == pytest.approx(slope, rel=1e-9)


# The drift of a run is 100 (last / before - 1), here 0.05% and 0.08% of
# either sign, so the slopes of the two windows stay within 1%.
@pytest.mark.parametrize("runs_, drift", [
    (((1.775, 0.97, 0.97 / 1.0005), (1.825, 1.015, 1.015 / 1.0008)), 0.08),
    (((1.775, 0.97, 0.97 / 1.0008), (1.825, 1.015, 1.015 / 1.0005)), 0.08),
    (((1.775, 0.97, 0.97 / 0.9995), (1.825, 1.015, 1.015 / 0.9992)), -0.08),
    (((1.775, 0.97, 0.97 / 0.9992), (1.825, 1.015, 1.015 / 0.9995)), -0.08),
])
def test_pushing_drift_worst(runs_, drift):
    supply, f_end, f_before = zip(*runs_)
    slope, worst = ring_figures.pushing(supply, f_end, f_before, 1.8)
    assert worst == pytest.approx(drift, rel=1e-6)
    assert slope == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("pushing", [
    ((1.775, 0.97, 0.97 / 1.0005), (1.825, 1.015, 1.015 / 1.002)),
    ((1.775, 0.97, 0.97 / 1.002), (1.825, 1.015, 1.015 / 1.0005)),
])
def test_pushing_unsettled_run_fails(tmp_path, pushing):
    with pytest.raises(MeasureError, match="not settled"):
        figures(tmp_path, runs(ramp(0.71), 7), pushing=pushing)


def test_pushing_windows_must_agree(tmp_path):
    # 900 MHz/V over the last windows against 880 over the ones before
    pushing = ((1.775, 0.97, 0.9705), (1.825, 1.015, 1.0145))
    with pytest.raises(MeasureError, match="ones before"):
        figures(tmp_path, runs(ramp(0.71), 7), pushing=pushing)


@pytest.mark.parametrize("pushing", [
    ((1.775, 0.97, 0.97),),
    ((1.775, 0.97, 0.97), (1.8, 0.99, 0.99), (1.825, 1.015, 1.015)),
    ((1.805, 0.97, 0.97), (1.825, 1.015, 1.015)),
    ((1.775, 0.97, 0.97), (1.795, 1.015, 1.015)),
    ((1.775, 0.97, 0.97), (1.775, 1.015, 1.015)),
    ((1.775, 0.0, 0.97), (1.825, 1.015, 1.015)),
    ((1.775, 0.97, 0.97), (1.825, -1.015, -1.015)),
])
def test_bad_pushing(tmp_path, pushing):
    with pytest.raises(MeasureError):
        figures(tmp_path, runs(ramp(0.71), 7), pushing=pushing)


def test_garbled_pushing_table(tmp_path):
    figures(tmp_path, runs(ramp(0.71), 7))
    (tmp_path / FILES[3]).write_text(" vdd f_ghz f_before_ghz\n1.775 0.97 0.97\n1.825 1.015 1.015\n")
    with pytest.raises(MeasureError, match="no column supply"):
        ring_figures.figures(*(read_wrdata(str(tmp_path / name)) for name in FILES))
    (tmp_path / FILES[3]).write_text(" supply f_ghz f_before_ghz\n1.775 0.97\n1.825 1.015 1.015\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / FILES[3]))


def test_missing_pushing(tmp_path, monkeypatch, capsys):
    figures(tmp_path, runs(ramp(0.71), 7))
    (tmp_path / FILES[3]).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(ring_figures.figures, *FILES) == 1
    assert capsys.readouterr().out == ""


# ---- local gain over the window -------------------------------------------

# Band 7 of ramp(0.71) sits at 0.99 GHz at mid-rail. Over 0.05 VDD (90 mV) a
# 10 MHz step is 111.1 MHz/V and a 30 MHz step 333.3 MHz/V; the mid gain is
# 50 MHz over 180 mV, 277.8 MHz/V.
SLOW_LOW  = {0.3: 0.90, 0.35: 0.91, 0.45: 0.965, 0.5: 0.99, 0.55: 1.015, 0.65: 1.06, 0.7: 1.09}
SLOW_HIGH = {0.3: 0.87, 0.35: 0.90, 0.45: 0.965, 0.5: 0.99, 0.55: 1.015, 0.65: 1.07, 0.7: 1.08}


@pytest.mark.parametrize("curve, low, high, spread", [
    (SLOW_LOW, 111.111, 333.333, 60),
    (SLOW_HIGH, 333.333, 111.111, 60),
])
def test_local_gain(tmp_path, curve, low, high, spread):
    result = figures(tmp_path, runs(ramp(0.71), 7, curve))
    assert result["kvco_low_mhz_v"] == pytest.approx(low, rel=1e-5)
    assert result["kvco_mid_mhz_v"] == pytest.approx(277.778, rel=1e-5)
    assert result["kvco_high_mhz_v"] == pytest.approx(high, rel=1e-5)
    assert result["kvco_spread_pct"] == pytest.approx(spread, rel=1e-5)


def test_gain_from_kvco_runs(tmp_path):
    rows = [(band, fraction, f + 0.05 if band == 7 and fraction in (0.3, 0.7) else f)
            for band, fraction, f in runs(ramp(0.71), 7)[:96]] + runs(ramp(0.71), 7)[96:]
    result = figures(tmp_path, rows)
    assert result["kvco_low_mhz_v"] == pytest.approx(555.556, rel=1e-5)
    assert result["kvco_high_mhz_v"] == pytest.approx(555.556, rel=1e-5)


def test_falling_gain(tmp_path):
    curve = {fraction: 1.5 - fraction for fraction in (0.3, 0.35, 0.45, 0.5, 0.55, 0.65, 0.7)}
    with pytest.raises(MeasureError):
        figures(tmp_path, runs(ramp(0.71), 7, curve))


def test_kvco_band_other(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path, runs(ramp(0.71), 8))


# ---- missing and garbled tables -------------------------------------------

def short(rows):
    return rows[:-1]


def no_band(rows):
    return rows[:64] + [(1,) + rows[64][1:]] + rows[65:]


def no_fraction(rows):
    return [(band, 0.65 if fraction == 0.7 else fraction, f) for band, fraction, f in rows]


def dead(rows):
    return rows[:40] + [rows[40][:2] + (-1e-9,)] + rows[41:]


@pytest.mark.parametrize("garble", [short, no_band, no_fraction, dead])
def test_garbled(tmp_path, garble):
    with pytest.raises(MeasureError):
        figures(tmp_path, garble(runs(ramp(0.71), 7)))


@pytest.mark.parametrize("settled", [
    ((0, 0.7, 0.7), (31, 1.9, 1.9057)),
    ((0, 0.7, 0.6979), (31, 1.9, 1.9)),
    ((0, 0.7, 0.69925), (31, 1.9, 1.9)),
    ((31, 1.9, 1.9), (0, 0.7, 0.7)),
    ((0, 0.7, 0.7),),
    ((0, 0.7, 0.7), (30, 1.9, 1.9)),
    ((0, 0.7, 0.7), (31, 0.0, 1.9)),
    ((0, 0.7, -0.7), (31, 1.9, 1.9)),
])
def test_bad_settled(tmp_path, settled):
    with pytest.raises(MeasureError):
        figures(tmp_path, runs(ramp(0.71), 7), settled=settled)


@pytest.mark.parametrize("vdd", ["0", "x"])
def test_bad_supply(tmp_path, vdd):
    with pytest.raises(MeasureError):
        figures(tmp_path, runs(ramp(0.71), 7), vdd)


def test_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(ring_figures.figures, *FILES) == 1
    assert capsys.readouterr().out == ""


def test_prints_figures(tmp_path, monkeypatch, capsys):
    figures(tmp_path, runs(ramp(0.71), 7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(ring_figures.figures, *FILES) == 0
    assert "kvco_mid_mhz_v = 555.556\n" in capsys.readouterr().out


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post_figures(ring_figures.figures, *FILES) == 1


def test_missing_settled(tmp_path, monkeypatch, capsys):
    figures(tmp_path, runs(ramp(0.71), 7))
    (tmp_path / FILES[2]).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(ring_figures.figures, *FILES) == 1
    assert capsys.readouterr().out == ""
