# ---------------------------------------------------------------------------
# test_relock_window.py: relock sweep over the lock point
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import block_tables  # noqa: E402
import boost_sweep  # noqa: E402
import calibration  # noqa: E402
import model_runs  # noqa: E402
import relock_window  # noqa: E402

SYNTHETIC = os.path.join(ROOT, "tests", "cases", "params_synthetic.txt")
F_REF = block_tables.F_REF


def synthetic_frequency(band, vctl):
    """The synthetic file's ring (tests/test_model.py)."""
    return 0.6e9 * 2.5 ** (band / 31) * (1 + 0.3 * (vctl - 0.9))


def test_lock_points_parsed():
    assert relock_window.lock_points("0.7,0.3,0.50") == [0.3, 0.5, 0.7]
    for text in ("0.3,x", "0.25,0.5", "0.5,0.75", "", "0.3;0.5"):
        with pytest.raises(relock_window.WindowError):
            relock_window.lock_points(text)


def test_held_bands_synthetic():
    held = relock_window.held_bands(boost_sweep.read_params(SYNTHETIC))
    assert [(n, band) for n, band, _ in held] == [(18, 14), (20, 17), (22, 21)]
    values = boost_sweep.read_params(SYNTHETIC)
    for n, band, code in held:
        assert code == calibration.gain_code(values["ring"][band, 3], values["ring"][band, 5], n)[0]


def test_cases_move_the_lock_point():
    # the synthetic ring is linear in vctl, so the scale is exact, and a lock
    # below mid-rail needs a faster ring, a positive step at mid-rail
    found = relock_window.cases(boost_sweep.read_params(SYNTHETIC), [0.3, 0.7])
    assert [(n, point) for n, _, _, point, _, _ in found] == [(18, 0.3), (18, 0.7), (20, 0.3), (20, 0.7),
                                                             (22, 0.3), (22, 0.7)]
    for n, band, _, point, scale, step in found:
        assert scale * synthetic_frequency(band, point * 1.8) == pytest.approx(n * F_REF, rel=1e-7)
        expected = synthetic_frequency(band, 0.9) / synthetic_frequency(band, point * 1.8) - 1
        assert step == pytest.approx(expected, rel=1e-6)
        assert (step > 0) == (point < 0.5)


def test_start_settings_take_the_nearest_tap():
    values = boost_sweep.read_params(SYNTHETIC)
    assert relock_window.start_settings(values, 0.3) == {}
    assert relock_window.start_settings(values, 0.3, boost_cycles=48) == {"boost_cycles": 48}
    low = relock_window.start_settings(values, 0.3, near=True)
    high = relock_window.start_settings(values, 0.7, near=True)
    assert low == {"preset0": 1, "vctl0": "0.810000"}
    assert high == {"preset0": 3, "vctl0": "0.990000"}
    assert relock_window.start_settings(values, 0.5, near=True)["preset0"] == 2


def window_table(values):
    """Table and details at tt for lock points 0.3 to 0.7, relock values[point]
    at both signs of N = 20."""
    table, details = {}, {}
    for point, relock in values.items():
        details[("tt", 20, point)] = (17, 8, (0.5 - point) * 0.3)
        for sign in (1, -1):
            table[("tt", 20, point, sign)] = (relock, 0)
    return table, details


def test_holding_points_from_mid_rail_outwards():
    table, details = window_table({0.3: 1200.0, 0.4: 800.0, 0.5: 500.0, 0.6: 700.0, 0.7: 900.0})
    assert relock_window.holding_points(table, details, "tt") == [0.4, 0.7]

    # a miss nearer mid-rail ends the side even where a farther point holds
    table, details = window_table({0.3: 900.0, 0.4: 1100.0, 0.5: 500.0, 0.6: 1001.0, 0.7: 900.0})
    assert relock_window.holding_points(table, details, "tt") == [0.5, 0.5]

    # one sign missing is a miss, in either order of the signs
    for sign in (1, -1):
        table, details = window_table({0.4: 800.0, 0.5: 500.0, 0.6: 700.0})
        table[("tt", 20, 0.6, sign)] = (model_runs.NEVER_NS, 0)
        assert relock_window.holding_points(table, details, "tt") == [0.4, 0.5]

    # assertion failures are a miss, and a missed mid-rail holds nothing
    table, details = window_table({0.4: 800.0, 0.5: 500.0, 0.6: 700.0})
    table[("tt", 20, 0.4, 1)] = (800.0, 2)
    assert relock_window.holding_points(table, details, "tt") == [0.5, 0.6]
    table, details = window_table({0.4: 800.0, 0.5: 1500.0, 0.6: 700.0})
    assert relock_window.holding_points(table, details, "tt") == [None, None]
    with pytest.raises(relock_window.WindowError):
        relock_window.holding_points(table, details, "ss_hot")


def test_report_lines():
    table, details = window_table({0.3: 1200.0, 0.5: 500.0, 0.7: 900.0})
    table[("tt", 20, 0.3, -1)] = (model_runs.NEVER_NS, 0)
    table[("tt", 20, 0.7, 1)] = (900.0, 1)
    text = relock_window.report(table, details, "title")
    lines = text.splitlines()
    assert lines[0] == "# title"
    assert lines[2].split() == ["tt", "20", "17", "8", "0.30", "+6.00", "1200", "never"]
    assert lines[4].split() == ["tt", "20", "17", "8", "0.70", "-6.00", "900!", "900"]
    assert ("# tt: every N and start sign relocks within 1000 ns below mid-rail to 0.50 VDD (step +0.00 to "
            "+0.00%) and above mid-rail to 0.50 VDD (step +0.00 to +0.00%); worst never") in lines


def test_sweep_runs_the_model(tmp_path):
    table, details = relock_window.sweep([SYNTHETIC], [0.5], str(tmp_path), jobs=2)
    assert sorted(details) == [("synthetic", n, 0.5) for n in (18, 20, 22)]
    assert sorted(table) == [("synthetic", n, 0.5, sign) for n in (18, 20, 22) for sign in (-1, 1)]
    for relock, failures in table.values():
        assert 100 < relock < 1000 and failures == 0
    assert np.all([abs(details[key][2]) < 1e-3 for key in details])
