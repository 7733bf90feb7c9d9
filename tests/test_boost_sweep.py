# ---------------------------------------------------------------------------
# test_boost_sweep.py: relock sweep over boost length
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import boost_sweep  # noqa: E402

SYNTHETIC = os.path.join(ROOT, "tests", "cases", "params_synthetic.txt")


def test_read_params_synthetic():
    values = boost_sweep.read_params(SYNTHETIC)
    assert values["corner"] == "synthetic" and values["vdd"] == 1.8
    assert values["taps"] == [3, 4, 5]
    assert values["ring"].shape == (32, 9)
    assert values["ring"][0, 4] == pytest.approx(0.6e9, rel=1e-7)
    assert values["pump"][("dn_boost", 31)].size == 11


def test_cases_pick_both_sides():
    # 0.6 to 1.5 GHz at mid-rail over 32 bands: each target sits between two bands
    found = boost_sweep.cases(boost_sweep.read_params(SYNTHETIC))
    assert [(n, band) for n, band, _, _ in found] == [(18, 13), (18, 14), (20, 17), (20, 18), (22, 20), (22, 21)]
    assert all((residual < 0) == (index % 2 == 0) for index, (_, _, _, residual) in enumerate(found))


def test_boosted_margin_follows_the_gear():
    values = boost_sweep.read_params(SYNTHETIC)
    fc, margin = boost_sweep.boosted_margin(values, 19, 8, 20)
    assert 2 < fc < 20 and 30 < margin < 80

    # four times the current at half the resistor doubles the crossover
    values["r_boost"] = values["r"]
    for key in list(values["pump"]):
        if key[0] in ("up_boost", "dn_boost"):
            values["pump"][key] = values["pump"][key] / 4
    slow, _ = boost_sweep.boosted_margin(values, 19, 8, 20)
    assert fc / slow == pytest.approx(2, rel=0.1)


@pytest.mark.parametrize("line, message", [("r 15k", "garbled"), ("f x 1 2", "garbled"), (None, "no r")])
def test_read_params_refuses(tmp_path, line, message):
    text = open(SYNTHETIC).read()
    if line is None:
        text = "\n".join(row for row in text.splitlines() if not row.startswith("r "))
    else:
        text += line + "\n"
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(boost_sweep.SweepError, match=message):
        boost_sweep.read_params(str(path))
    with pytest.raises(boost_sweep.SweepError):
        boost_sweep.read_params(str(tmp_path / "absent.txt"))


def test_best_length_takes_least_worst():
    table = {("tt", 20, 19, 16): (700.0, 0, 0), ("tt", 20, 20, 16): (500.0, 0, 0),
             ("tt", 20, 19, 32): (600.0, 0, 0), ("tt", 20, 20, 32): (650.0, 0, 0)}
    assert boost_sweep.best_length(table, [16, 32]) == 32
    swapped = {(corner, n, band, 48 - cycles): value for (corner, n, band, cycles), value in table.items()}
    assert boost_sweep.best_length(swapped, [16, 32]) == 16

    # a length with an assertion failure is never chosen; none left fails
    table[("tt", 20, 19, 32)] = (600.0, 1, 0)
    assert boost_sweep.best_length(table, [16, 32]) == 16
    table[("tt", 20, 19, 16)] = (700.0, 2, 0)
    with pytest.raises(boost_sweep.SweepError):
        boost_sweep.best_length(table, [16, 32])


def test_variant_zeroes_the_boost_off_charges(tmp_path):
    source = tmp_path / "params_tt.txt"
    source.write_text(open(SYNTHETIC).read().replace("q_boost_fall 0", "q_boost_fall 1.5e-14"))
    copy = boost_sweep.variant(str(source), str(tmp_path / "work"), True)
    values = boost_sweep.read_params(copy)
    assert values["q_boost_fall"] == 0 and values["q_boost_next"] == 0
    assert boost_sweep.variant(str(source), str(tmp_path / "work"), False) == str(source)
    assert np.array_equal(values["ring"], boost_sweep.read_params(str(source))["ring"])


def test_sweep_runs_the_model(tmp_path):
    table, margins = boost_sweep.sweep([SYNTHETIC], [0, 40], str(tmp_path), jobs=2)
    assert len(margins) == 6 and len(table) == 12
    for (corner, n, band, cycles), (relock_ns, failures, slips) in table.items():
        assert corner == "synthetic" and failures == 0 and slips == 0
        assert 100 < relock_ns < boost_sweep.NEVER
    text = boost_sweep.report(table, margins, [0, 40], "test")
    assert text.splitlines()[-1].startswith("# worst relock (ns) by boost length: b0 ")


def test_settling_length_counts_from_en_pfd():
    # en_pfd is 100.3 ns after stby; a relock 700 ns after stby is 599.7 ns, 30 cycles, after it
    table = {("tt", 20, 19, 64): (700.0, 0, 0), ("tt", 20, 20, 64): (500.0, 0, 0),
             ("tt", 20, 19, 32): (900.0, 0, 0), ("tt", 20, 20, 32): (500.0, 0, 0)}
    assert boost_sweep.settling_length(table, [32, 64]) == 30 + 10
    table[("tt", 20, 19, 64)] = (720.0, 0, 0)
    assert boost_sweep.settling_length(table, [32, 64]) == 31 + 10
    table[("tt", 20, 20, 64)] = (boost_sweep.NEVER, 0, 0)
    with pytest.raises(boost_sweep.SweepError):
        boost_sweep.settling_length(table, [32, 64])
    table[("tt", 20, 20, 64)] = (500.0, 1, 0)
    with pytest.raises(boost_sweep.SweepError):
        boost_sweep.settling_length(table, [32, 64])


def test_gear_changes_only_the_boost(tmp_path):
    base = boost_sweep.read_params(SYNTHETIC)
    copy = boost_sweep.variant(SYNTHETIC, str(tmp_path), False, boost_sweep.Gear(2.75, 1.5))
    values = boost_sweep.read_params(copy)
    assert values["r_boost"] == pytest.approx(base["r"] / 2.75, rel=1e-8)
    assert values["r"] == base["r"] and values["c2"] == base["c2"]
    assert np.allclose(values["pump"][("dn_boost", 8)], 1.5 * base["pump"][("dn_boost", 8)], rtol=1e-8)
    assert np.array_equal(values["pump"][("dn", 8)], base["pump"][("dn", 8)])
    assert values["q_boost_fall"] == base["q_boost_fall"]
    assert boost_sweep.Gear().name() == "measured gear"
    assert boost_sweep.Gear(2.75).name() == "R/2.75 in boost"
    for bad in (dict(resistance_ratio=0.5), dict(current_scale=0)):
        with pytest.raises(boost_sweep.SweepError):
            boost_sweep.Gear(**bad)
