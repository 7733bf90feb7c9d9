# ---------------------------------------------------------------------------
# test_model_runs.py: model runs, cold start and relock cases
# ---------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import block_tables  # noqa: E402
import measure  # noqa: E402
import model_runs  # noqa: E402
from job_runner import RunError  # noqa: E402


# ---- ref step of the relock runs ---------------------------------------------

def test_choose_ref_step_places_error():
    # first fdiv edge 2.26 ns after where edge 3 would be
    for sign, step in ((1, 1.06e-9), (-1, 3.46e-9)):
        chosen = model_runs.choose_ref_step(72.3e-9, 70.04e-9, sign)
        assert chosen == pytest.approx(step, abs=1e-15)
        assert 72.3e-9 - (70.04e-9 + chosen) == pytest.approx(sign * model_runs.START_ERROR, abs=1e-15)
    # fdiv early: the step goes negative
    assert model_runs.choose_ref_step(66.0e-9, 70.04e-9, 1) == pytest.approx(-5.24e-9, abs=1e-15)


def test_choose_ref_step_refused():
    # the moved edge would land before the release's falling edge or a cycle late
    with pytest.raises(measure.MeasureError):
        model_runs.choose_ref_step(62.0e-9, 70.04e-9, 1)
    with pytest.raises(measure.MeasureError):
        model_runs.choose_ref_step(80.5e-9, 70.04e-9, -1)
    for first, edge, sign in ((np.nan, 70e-9, 1), (72e-9, None, 1), ("72n", 70e-9, 1), (72e-9, 70e-9, 0)):
        with pytest.raises(measure.MeasureError):
            model_runs.choose_ref_step(first, edge, sign)


# ---- model runs -------------------------------------------------------------------

def test_model_output_parsed(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = ("error 1 70.0000 1500.000 0.90000\nerror 2 90.0000 -20.000 0.89000\nrelock_ns = 300\n"
                  "assert_failures = 0\nparam_defaults = 0\n")
        stderr = ""
    monkeypatch.setattr(model_runs, "model_binary", lambda folder: "model.vvp")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Done())
    figures, errors = model_runs.run_model(str(tmp_path), "params.txt", {"band": 3}, "case")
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
    monkeypatch.setattr(model_runs, "model_binary", lambda folder: "model.vvp")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(RunError):
        model_runs.run_model(str(tmp_path), "params.txt", {}, "case")


def test_check_relock():
    times = 10 + np.arange(60) * 20.0
    errors = np.column_stack((times, np.where(np.arange(60) < 20, 1500.0, 30.0), np.full(60, 0.9)))
    model_runs.check_relock(400.0, errors, 10e-9)
    with pytest.raises(RunError):
        model_runs.check_relock(800.0, errors, 10e-9)
    errors[-1, 1] = 500.0
    model_runs.check_relock(model_runs.NEVER_NS, errors, 10e-9)
    with pytest.raises(RunError):
        model_runs.check_relock(400.0, errors, 10e-9)


def fake_run(monkeypatch, stdout, code=0):
    class Done:
        returncode = code
        stderr = ""
    Done.stdout = stdout
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Done())


COLD = "band = 21\nicp = 9\ndelta = 50\ncal_fail = 0\nlock = 1\nlock_us = 80.1\nvctl_lock = 0.86\nassert_failures = 0\n"


def test_cold_start_parsed(tmp_path, monkeypatch):
    (tmp_path / "calibrate.vvp").write_text("")
    fake_run(monkeypatch, COLD)
    assert model_runs.cold_start(str(tmp_path), "params.txt", 20) == (21, 9)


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
        model_runs.cold_start(str(tmp_path), "params.txt", 20)


def test_align_model_moves_en_vco(monkeypatch):
    calls = []

    def fake(folder, params, plusargs, tag):
        calls.append(float(plusargs["t_en_vco"]))
        # first fdiv edge follows en_vco one for one
        first = 61.3 + (float(plusargs["t_en_vco"]) - 10.4)
        return {"first_fdiv_ns": first, "relock_ns": 300, "assert_failures": 0}, np.ones((3, 3))

    monkeypatch.setattr(model_runs, "run_model", fake)
    plusargs = {"t_en_vco": "10.400000", "t_wake": "10.0"}
    figures, _ = model_runs.align_model("folder", "params", plusargs, 61.75e-9)
    assert calls[-1] == pytest.approx(10.85)
    assert figures["first_fdiv_ns"] == pytest.approx(61.75)
    assert plusargs["t_en_vco"] == "10.400000"


def test_align_model_gives_up(monkeypatch):
    monkeypatch.setattr(model_runs, "run_model", lambda *args: ({"first_fdiv_ns": 70.0}, np.ones((3, 3))))
    with pytest.raises(RunError):
        model_runs.align_model("folder", "params", {"t_en_vco": "10.4", "t_wake": "10"}, 71e-9)
    monkeypatch.setattr(model_runs, "run_model", lambda *args: ({"first_fdiv_ns": 70.0}, np.ones((0, 3))))
    with pytest.raises(RunError):
        model_runs.align_model("folder", "params", {"t_en_vco": "10.4", "t_wake": "10"}, 70e-9)


# ---- wake sequence from stby ----------------------------------------------------

def test_nominal_sequence_from_stby():
    times = model_runs.nominal_sequence(3e-6, 16)
    edge = model_runs.WAKE_EDGE + 3 * block_tables.T_REF
    assert times["t_stby"] == model_runs.WAKE_EDGE
    assert times["t_en_vco"] == pytest.approx(edge + model_runs.LOGIC_DELAY)
    assert times["t_release"] == pytest.approx(edge + 2 * block_tables.T_REF + model_runs.LOGIC_DELAY)
    assert times["t_boost_off"] - times["t_en_pfd"] == pytest.approx(16 * block_tables.T_REF)
    assert model_runs.nominal_sequence(3e-6, 40)["t_boost_off"] - times["t_boost_off"] == pytest.approx(480e-9)


# ---- relock cases ---------------------------------------------------------------

def test_relock_plusargs():
    plain = model_runs.relock_plusargs(18, 27, 12)
    assert plain["band"] == 27 and plain["p"] == 4 and plain["s"] == 2
    assert "ring_scale" not in plain and "ref_step" not in plain
    assert plain["t_stby"] == "10.000000" and plain["t_stop"] == "3010.000000"
    moved = model_runs.relock_plusargs(18, 27, 12, 1.0421, -0.9e-9, stop=150e-9)
    assert moved["ring_scale"] == "1.0421" and moved["ref_step"] == "-0.900000"
    assert moved["ref_step_edge"] == 6 and moved["t_stop"] == "150.000000"
    # the moved edge is the first that the detector compares, after en_pfd
    edges = 10 + 20 * np.arange(10)
    assert edges[model_runs.STEP_EDGE] == 130 > float(moved["t_en_pfd"]) > edges[model_runs.STEP_EDGE - 1]


def test_drift_scale_known():
    # 300 MHz/V through 1 GHz at 0.9 V: the row moved to lock 1 GHz at 0.54 V
    # runs 0.108 GHz faster, and at 1.26 V as much slower
    grid = np.linspace(0.54, 1.26, 9)
    row = 1e9 + 300e6 * (grid - 0.9)
    fast = model_runs.drift_scale(grid, row, 0.54, 1e9)
    slow = model_runs.drift_scale(grid, row, 1.26, 1e9)
    assert fast == pytest.approx(1e9 / 0.892e9) and slow == pytest.approx(1e9 / 1.108e9)
    assert model_runs.drift_scale(grid, row, 0.9, 1e9) == pytest.approx(1.0)
    assert model_runs.frequency_step(row[4], fast, 1e9) == pytest.approx(1 / 0.892 - 1)
    assert model_runs.frequency_step(row[4], slow, 1e9) == pytest.approx(1 / 1.108 - 1)


@pytest.mark.parametrize("grid, row, vctl", [
    (np.linspace(0.54, 1.26, 9), np.linspace(0.9e9, 1.1e9, 9), 0.5),
    (np.linspace(0.54, 1.26, 9), np.concatenate([[0], np.linspace(0.9e9, 1.1e9, 8)]), 0.9),
    (np.linspace(0.54, 1.26, 9), np.linspace(1.1e9, 0.9e9, 9), 0.9),
    (np.linspace(0.54, 1.26, 9), np.linspace(0.9e9, 1.1e9, 8), 0.9),
])
def test_drift_scale_refused(grid, row, vctl):
    with pytest.raises(RunError):
        model_runs.drift_scale(grid, row, vctl, 1e9)
    with pytest.raises(RunError):
        model_runs.frequency_step(0.0, 1.0, 1e9)


def relock_cases(values):
    return [dict(kind="drift", n=18, band=27, code=12, point=0.3, step=0.05, sign=1, relock_ns=value)
            for value in values]


def test_worst_case_both_orders():
    assert model_runs.worst_case(relock_cases([600.0, 920.0]))["relock_ns"] == 920.0
    assert model_runs.worst_case(relock_cases([920.0, 600.0]))["relock_ns"] == 920.0
    never = relock_cases([model_runs.NEVER_NS, 600.0])
    assert model_runs.worst_case(never) is never[0]
    equal = relock_cases([700.0, 700.0])
    assert model_runs.worst_case(equal) is equal[0]
    assert "never" in model_runs.case_text(never[0]) and "ref leads" in model_runs.case_text(never[0])
    assert "920 ns" in model_runs.case_text(relock_cases([920.0])[0])
    with pytest.raises(RunError):
        model_runs.worst_case([])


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

    monkeypatch.setattr(model_runs, "run_model", model)
    monkeypatch.setattr(model_runs, "check_relock", lambda relock_ns, errors, wake: None)
    return runs


@pytest.mark.parametrize("natural", [True, False])
def test_relock_family_aims_the_start(monkeypatch, natural):
    runs = fake_relock_model(monkeypatch)
    found = model_runs.relock_family("folder", "params.txt", 18, 27, 12, 1.05, natural, "relock_18_27")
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
        model_runs.relock_family("folder", "params.txt", 18, 27, 12, 1.0, False, "relock_18_27")

    # a first edge that runs away from every aim is refused
    fake_relock_model(monkeypatch, lag=-2.0)
    with pytest.raises(RunError, match="after 4 runs"):
        model_runs.relock_family("folder", "params.txt", 18, 27, 12, 1.0, False, "relock_18_27")
