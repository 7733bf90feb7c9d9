# ---------------------------------------------------------------------------
# test_wake_run.py: transistor wake run, controller and agreement
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import block_tables  # noqa: E402
import calibration  # noqa: E402
import measure  # noqa: E402
import model_runs  # noqa: E402
import wake_run  # noqa: E402
from job_runner import RunError  # noqa: E402


# ---- lock run -------------------------------------------------------------------

def ref_edges_moved(step, count=60):
    edges = 10.04e-9 + np.arange(count) * block_tables.T_REF
    edges[model_runs.WAKE_CYCLES + 1:] += step
    return edges


def controls_after(edges, late=0.4e-9, boost_cycles=36):
    return {"t_en_vco": edges[0] + late, "t_release": edges[2] + late, "t_preset": edges[2] + late,
            "t_en_cp": edges[2] + late, "t_en_pfd": edges[2] + 10e-9 + late, "t_boost_on": edges[2] + late,
            "t_boost_off": edges[2 + boost_cycles] + 10e-9 + late}


def test_expected_controls_known():
    edges = ref_edges_moved(1.5e-9)
    expected = wake_run.expected_controls(edges, 36)
    assert expected["t_en_vco"] == pytest.approx(10.04e-9)
    assert expected["t_release"] == pytest.approx(50.04e-9)
    assert expected["t_en_pfd"] == pytest.approx(60.04e-9)
    # boost falls half a cycle after edge 38, which the step has moved
    assert expected["t_boost_off"] == pytest.approx(10.04e-9 + 38.5 * 20e-9 + 1.5e-9)
    assert "t_boost_off" not in wake_run.expected_controls(edges[:3], 36)


def test_check_controls_passes_and_fails():
    edges = ref_edges_moved(-2e-9)
    times = controls_after(edges)
    wake_run.check_controls(times, edges, 36)

    # a control on the wrong edge, too late, missing, or in a probe without its edge
    wrong = [dict(times, t_en_vco=edges[1] + 0.4e-9), dict(times, t_release=edges[2] + 1.2e-9),
             dict(times, t_en_pfd=edges[2] + 0.4e-9), dict(times, t_boost_off=-1.0),
             dict(times, t_en_cp=edges[2] - 0.1e-9)]
    for case in wrong:
        with pytest.raises(measure.MeasureError):
            wake_run.check_controls(case, edges, 36)
    with pytest.raises(measure.MeasureError):
        wake_run.check_controls(times, edges[:3], 36)
    wake_run.check_controls(dict(times, t_boost_off=-1.0), edges[:3], 36)
    with pytest.raises(measure.MeasureError):
        wake_run.check_controls(times, edges[:2], 36)


STANDBY = "lock_ctrl: standby with band 25 icp 13 p 5 s 2, pre-roll ends at 3.100 ns\n"


def test_check_cosim():
    wake_run.check_cosim("Circuit: lock\n" + STANDBY, 25, 13, 22)
    refused = [("", 25, 13, 22), (STANDBY * 2, 25, 13, 22), (STANDBY, 24, 13, 22), (STANDBY, 25, 12, 22),
               (STANDBY, 25, 13, 20),
               (STANDBY + "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\n",
                25, 13, 22),
               ("Cannot open shared library ivlng.so\n" + STANDBY, 25, 13, 22),
               (STANDBY + "error: lock_ctrl: no park within 64 bench cycles\n", 25, 13, 22)]
    for output, band, code, n in refused:
        with pytest.raises(RunError):
            wake_run.check_cosim(output, band, code, n)


def test_ctrl_card():
    card = wake_run.ctrl_card("/run/lock_ctrl.vvp", 25, 13, 18)
    assert card.startswith('.model ctrl d_cosim simulation="ivlng" delay=1.9e-10')
    assert 'sim_args=["/run/lock_ctrl.vvp" "+band=25" "+icp=13" "+p=4" "+s=2"]' in card
    with pytest.raises(RunError):
        wake_run.ctrl_card("/run dir/lock_ctrl.vvp", 25, 13, 18)


def test_lock_values_ref_step():
    probe = wake_run.lock_values(22, 97.3e-9, True)
    assert probe["moved_at"] > probe["stop"] and probe["probe"] == 1 and probe["moved_edge"] == 3
    run = wake_run.lock_values(22, 1.22e-6, False, -1.5e-9)
    assert run["moved_at"] == pytest.approx(10e-9 + 3 * 20e-9 - 1.5e-9)
    assert run["pfd_due"] == pytest.approx(60.3e-9)
    assert run["boost_due"] == pytest.approx(60.3e-9 + 36 * 20e-9)


def test_lock_state():
    assert wake_run.lock_state("lock_state 0\n") == 0
    assert wake_run.lock_state("lock_state 1.8\n") == pytest.approx(1.8)
    for output in ("", "lock_state high\n", "lock_state 0\nlock_state 0\n"):
        with pytest.raises(RunError):
            wake_run.lock_state(output)


CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_ctrl_in_d_cosim(tmp_path):
    # the wrapper in ngspice on an ideal reference: standby held, then the
    # wake edges on k = 0, k = 2 and the falling edge after it
    binary = wake_run.ctrl_binary(str(tmp_path))
    (tmp_path / "ctrl.spice").write_text(wake_run.ctrl_card(binary, 25, 13, 22))
    shutil.copyfile(os.path.join(CASES, "ctrl_cosim.sp"), tmp_path / "ctrl_cosim.sp")
    done = subprocess.run(["ngspice", "-b", "ctrl_cosim.sp"], cwd=tmp_path, capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0
    wake_run.check_cosim(output, 25, 13, 22)
    (en_vco, rst_div, en_pfd), = block_tables.rows(output, "controls", 1, 3)
    edges = 10.04e-9 + np.arange(5) * block_tables.T_REF
    wake_run.check_controls({"t_en_vco": en_vco, "t_release": rst_div, "t_en_pfd": en_pfd}, edges, 36)
    # band 25, p = 5 and s = 2 from the plusargs; rst_div and en_bias high from the operating point
    (levels,) = block_tables.rows(output, "levels", 1, 7)
    assert list(levels) == pytest.approx([0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8])


def test_ctrl_refuses_garbled_plusargs(tmp_path):
    binary = wake_run.ctrl_binary(str(tmp_path))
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
    assert wake_run.locked_ratio(out, ref, ref[5], ref[25]) == pytest.approx(22, abs=1e-9)
    out = np.arange(30 * 21) * 20e-9 / 21
    assert wake_run.locked_ratio(out, ref, ref[5], ref[25]) - 22 == pytest.approx(-1, abs=1e-9)


def test_run_counts():
    text = "Transient iterations = 120\nAccepted timepoints = 50\nTransient iterations = 300\nAccepted timepoints = 90\n"
    assert wake_run.run_counts(text) == (90, 300)
    with pytest.raises(RunError):
        wake_run.run_counts("Accepted timepoints = 90\n")
    with pytest.raises(RunError):
        wake_run.run_counts("")


def wake_file(path, errors, n=20, vdd=1.8, current=-2e-3, step=5e-12, vctl=lambda time: np.full(time.size, 0.9)):
    """wrdata of a wake run: ref from 10 ns, fdiv lagging ref by errors[k]
    at edge k, and out at n times fdiv's rate with its edges evenly between
    fdiv's. Square waves with 20 ps edges, and vctl(time)."""
    cycles = len(errors)
    ref = 10e-9 + np.arange(cycles) * block_tables.T_REF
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
    setup = block_tables.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results, paired, error, vctl0 = wake_run.analyse(setup, str(tmp_path / "lock.txt"), 20)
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
    middle = 10e-9 + len(errors) / 2 * block_tables.T_REF
    wake_file(tmp_path / "lock.txt", errors, vctl=lambda time: np.where(time < middle, 1.26, 0.54))
    setup = block_tables.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results, _, _, vctl0 = wake_run.analyse(setup, str(tmp_path / "lock.txt"), 20)
    assert results["lock_point_vdd"] == pytest.approx(0.3)
    assert vctl0 == pytest.approx(1.26)


@pytest.mark.parametrize("sign", [1, -1])
def test_analyse_drifting_tail(tmp_path, sign):
    # 3 ps a cycle over the judged cycles, within 100 ps throughout
    errors = wake_errors(sign * (90e-12 - 3e-12 * np.arange(16)))
    wake_file(tmp_path / "lock.txt", errors)
    setup = block_tables.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results = wake_run.analyse(setup, str(tmp_path / "lock.txt"), 20)[0]
    assert results["spur_settled"] == 0
    assert results["drift_ps"] == pytest.approx(-3 * sign, abs=0.05)
    assert results["lock_ps"] == pytest.approx(90 - 3 * 6, abs=0.5)


def test_analyse_never_relocks(tmp_path):
    # the last error leaves 100 ps, so no cycle holds to the end
    errors = wake_errors(np.concatenate([np.full(15, 30e-12), [150e-12]]))
    wake_file(tmp_path / "lock.txt", errors)
    setup = block_tables.Setup("h", "c", str(tmp_path), 1.8, "tt")
    results = wake_run.analyse(setup, str(tmp_path / "lock.txt"), 20)[0]
    assert results["relock_ns"] == model_runs.NEVER_NS


def test_analyse_garbled(tmp_path):
    setup = block_tables.Setup("h", "c", str(tmp_path), 1.8, "tt")
    with pytest.raises(measure.MeasureError):
        wake_run.analyse(setup, str(tmp_path / "missing.txt"), 20)
    wake_file(tmp_path / "lock.txt", wake_errors(np.full(16, 30e-12)))
    lines = (tmp_path / "lock.txt").read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join([lines[0].replace("v(out) ", "")] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        wake_run.analyse(setup, str(tmp_path / "cut.txt"), 20)
    wake_file(tmp_path / "short.txt", wake_errors(np.full(2, 30e-12))[-8:])
    with pytest.raises(RunError):
        wake_run.analyse(setup, str(tmp_path / "short.txt"), 20)


def test_settled_drift_known():
    assert wake_run.settled_drift(np.arange(10) * 2e-12) == pytest.approx(2e-12)
    assert wake_run.settled_drift(-np.arange(10) * 2e-12) == pytest.approx(-2e-12)
    with pytest.raises(measure.MeasureError):
        wake_run.settled_drift([1e-12])
    with pytest.raises(measure.MeasureError):
        wake_run.settled_drift([1e-12, np.nan, 0.0])


def test_lock_stop_from_standby_exit():
    # ref edge 0 at 10 ns, standby left 60 ns before it
    assert wake_run.STANDBY_EXIT == pytest.approx(-50e-9)
    assert wake_run.lock_stop(1e-6) == pytest.approx(1220e-9)
    assert wake_run.lock_stop(650e-9) == pytest.approx(870e-9)


def test_agreement_known():
    times = np.arange(10) * 20e-9
    transistor = np.linspace(2e-9, 0, 10)
    model = transistor.copy()
    model[4] += 0.2e-9
    assert wake_run.agreement(times, transistor, times, model) == pytest.approx(10)
    model = transistor.copy()
    model[6] -= 0.4e-9
    assert wake_run.agreement(times, transistor, times, model) == pytest.approx(20)
    assert wake_run.agreement(times, -transistor, times, -model) == pytest.approx(20)


def test_agreement_worst_in_both_orders():
    times = np.arange(4) * 20e-9
    transistor = np.array([1e-9, 0.5e-9, 0.2e-9, 0.0])
    first = transistor + np.array([0, 0.1e-9, 0.3e-9, 0])
    second = transistor + np.array([0, 0.3e-9, 0.1e-9, 0])
    assert wake_run.agreement(times, transistor, times, first) == pytest.approx(30)
    assert wake_run.agreement(times, transistor, times, second) == pytest.approx(30)


def test_agreement_garbled():
    times = np.arange(4) * 20e-9
    errors = np.array([1e-9, 0.5e-9, 0.2e-9, 0.0])
    with pytest.raises(measure.MeasureError):
        wake_run.agreement(times, errors, times[:3], errors[:3])
    with pytest.raises(measure.MeasureError):
        wake_run.agreement(times, errors, times + 5e-9, errors)
    with pytest.raises(measure.MeasureError):
        wake_run.agreement(times, np.zeros(4), times, errors)
    with pytest.raises(measure.MeasureError):
        wake_run.agreement(times, errors[:3], times, errors)


def test_plan_candidates_either_side():
    mids = 1e9 * np.array([0.90, 0.95, 0.99, 1.02, 1.06, 1.10])
    assert wake_run.plan_candidates(mids, 20) == [1, 2, 3, 4]
    assert wake_run.plan_candidates(mids, 18) == [0, 1]
    assert wake_run.plan_candidates(mids, 22) == [4, 5]
    with pytest.raises(RunError):
        wake_run.plan_candidates(np.zeros(0), 20)


# four bands 4% apart, 300 MHz/V around 1 GHz over 0.3 to 0.7 VDD
PLAN_GRID = np.linspace(0.54, 1.26, 9)
PLAN_RING = np.array([(0.9 + 0.3 * (PLAN_GRID - 0.9)) * 1.04 ** (band - 1.5) * 1e9 / 0.9 for band in range(4)])


def test_plan_band_nearest_lock_point():
    locks = [block_tables.lock_voltage(PLAN_GRID, PLAN_RING[band], 1e9) / 1.8 for band in range(4)]
    assert locks[0] > locks[1] > 0.5 > locks[2] > locks[3]
    assert wake_run.plan_band(PLAN_GRID, PLAN_RING, [0, 1, 2, 3], 20, 0.3, 1.8) == (3, pytest.approx(locks[3]))
    assert wake_run.plan_band(PLAN_GRID, PLAN_RING, [3, 2, 1, 0], 20, 0.3, 1.8)[0] == 3
    assert wake_run.plan_band(PLAN_GRID, PLAN_RING, [0, 1, 2, 3], 20, 0.7, 1.8)[0] == 0
    assert wake_run.plan_band(PLAN_GRID, PLAN_RING, [3, 2, 1, 0], 20, 0.7, 1.8)[0] == 0
    assert wake_run.plan_band(PLAN_GRID, PLAN_RING, [0, 1, 2, 3], 20, 0.45, 1.8)[0] == 2
    # a band whose lock lies past the grid is passed over
    assert wake_run.plan_band(PLAN_GRID, PLAN_RING, [2, 3], 20, 0.5, 1.8)[0] == 2
    with pytest.raises(RunError):
        wake_run.plan_band(PLAN_GRID, PLAN_RING, [0], 22, 0.3, 1.8)


def test_lock_plan_covers_the_corners():
    assert set(wake_run.LOCK_PLAN) == {"tt", "ss_hot", "ff_cold"}
    for n, point, sign in wake_run.LOCK_PLAN.values():
        assert n in calibration.DIVIDES and 0.3 <= point <= 0.7 and sign in (1, -1)
