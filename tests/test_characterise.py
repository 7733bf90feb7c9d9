# ---------------------------------------------------------------------------
# test_characterise.py: wiring of the model and loop entry points
# ---------------------------------------------------------------------------

import os
import sys
import threading
from concurrent import futures

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import block_tables  # noqa: E402
import calibration  # noqa: E402
import characterise  # noqa: E402
import noise_budget  # noqa: E402
import wake_run  # noqa: E402
from job_runner import RunError  # noqa: E402
from bench_fakes import GRID, LADDER, SWEEP, admittance, fake_grid, outer_rows, patch, tables  # noqa: E402


def test_loop_minutes_by_part(tmp_path):
    folder = str(tmp_path)
    seconds = {os.path.join(folder, "probe"): 60.0, os.path.join(folder, "lock"): 600.0,
               os.path.join(folder, "table_ring"): 30.0, os.path.join(folder, "table_pump_8_8"): 90.0,
               os.path.join(folder + "_other", "lock"): 1000.0}
    parts = characterise.loop_minutes(folder, seconds)
    assert parts == {"probe_cpu_minutes": pytest.approx(1.0), "lock_cpu_minutes": pytest.approx(10.0),
                     "table_cpu_minutes": pytest.approx(2.0)}


def test_loop_entry_wiring(monkeypatch, tmp_path, runner):
    # band 16 sits on 1.0 GHz at mid-rail, so bands 15 to 17 are weighed; on
    # the settled ring, 1% slow, they lock at 0.540, 0.510 and 0.481 VDD, and
    # the plan's 0.45 VDD takes band 17
    ring = np.outer(LADDER, np.linspace(0.8, 1.2, 9))
    monkeypatch.setitem(wake_run.LOCK_PLAN, "tt", (20, 0.45, 1))
    seen = {"pump": [], "rows": []}
    tables_done = threading.Event()

    def wake(setup, band):
        seen["wake"] = band
        return np.array([1e-9, 5e-9]), np.array([0.9, 1.0]), 0.99 * ring[band, block_tables.MID]

    def row(setup, grid, band):
        seen["rows"].append(band)
        table = np.zeros_like(ring)
        table[band] = ring[band]
        return table

    def lock(setup, band, code, n, sign):
        seen["lock"] = (band, code, n, sign)
        seen["lock_started_early"] = not tables_done.is_set()
        return ({"lock_ps": 10.0, "relock_ns": 700.0, "drift_ps": 0.2, "rtl_lock": 0, "lock_point_vdd": 0.48},
                np.array([100e-9, 120e-9]),
                np.array([1000e-12, 50e-12]), 0.9, {"t_first_fdiv": 101e-9, "t_release": 60e-9, "ref_step": 1.5e-9},
                {"lock_points": 1, "lock_iterations": 2}, "release")

    def model(folder, params, plusargs, first_fdiv):
        seen["plusargs"] = plusargs
        times = 100.0 + 20 * np.arange(60)
        errors = np.where(np.arange(60) < 30, 150.0, 50.0)
        errors[0] = 1000.0
        return {"assert_failures": 0}, np.column_stack([times, errors, np.full(60, 0.9)])

    def table(jobs, found):
        jobs.result("lock")
        tables_done.set()

    tables(monkeypatch, wake)
    mids = np.zeros_like(ring)
    mids[:, block_tables.MID] = ring[:, block_tables.MID]
    patch(monkeypatch, "ring_table", lambda setup, grid, targets, rows_in_reach: mids)
    patch(monkeypatch, "ring_row_run", row)
    outer_rows(monkeypatch, ring, seen)
    patch(monkeypatch, "start_tables", lambda setup, jobs, fractions: (
        seen.update(fractions=fractions), jobs.submit("preset", 0, lambda: {"taps": [0.81, 0.9, 0.99]})))
    patch(monkeypatch, "pump_table", lambda setup, first, last: seen["pump"].append((first, last)))
    patch(monkeypatch, "pump_blocks", lambda jobs, found, codes, fill: seen.update(fill=fill))
    patch(monkeypatch, "table_blocks", table)
    patch(monkeypatch, "start_timing", lambda setup, jobs, found, code: None)
    patch(monkeypatch, "timing_blocks", lambda jobs, found, code: seen.update(timing=code))
    patch(monkeypatch, "parameter_text", lambda *args: seen.update(blocks=args[0]) or "corner tt\n")
    patch(monkeypatch, "lock", lock)
    patch(monkeypatch, "align_model", model)
    results = characterise.loop_entry(block_tables.Setup("h", "c", str(tmp_path), 1.8, "tt"), runner)
    code = seen["timing"]
    assert seen["wake"] == 16 and sorted(seen["rows"]) == [15, 16, 17] and seen["outer"] == [17]
    assert seen["lock"] == (17, code, 20, 1)
    assert block_tables.full_bands(seen["blocks"]["ring_wide"]) == [17]
    assert seen["blocks"]["plan_point"] == pytest.approx((0.54 + 0.72 * (1 / (0.99 * 1.03) - 0.8) / 0.4) / 1.8)
    assert code == calibration.gain_code(0.99 * ring[17, 3], 0.99 * ring[17, 5], 20)[0]
    assert seen["pump"] == [(code, code)]
    assert seen["fractions"] == [0.5] and seen["fill"] is False
    assert seen["lock_started_early"]
    assert seen["plusargs"]["band"] == 17 and seen["plusargs"]["icp"] == code
    assert seen["plusargs"]["ref_step"] == "1.500000" and seen["plusargs"]["ref_step_edge"] == 3
    assert results["agree_pct"] == pytest.approx(10.0)
    # the model settles at 700 ns, three reference cycles after standby exit at -50 ns
    assert results["model_relock_ns"] == pytest.approx(750.0)
    assert results["relock_ns"] == 700.0 and results["lock_point_vdd"] == 0.48


def test_main_fails_on_a_failed_run(monkeypatch, tmp_path):
    # a run whose result the entry never reads still fails the command
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(header)),
                        ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(sys, "argv", ["characterise.py", "model"])

    def entry(setup, jobs):
        spare = jobs.submit("spare", 2, lambda: (_ for _ in ()).throw(RunError("spare run failed")))
        futures.wait([spare])
        return {"bw_mhz": [2.5]}, 0

    monkeypatch.setattr(characterise, "model_entry", entry)
    assert characterise.main() == 1

    monkeypatch.setattr(characterise, "model_entry", lambda setup, jobs: ({"bw_mhz": [2.5]}, 0))
    assert characterise.main() == 0


def fake_model_bench(monkeypatch, tmp_path, harness_band_shift):
    """Every deck of the model bench replaced by known tables; the cold start
    picks the rule's band moved by harness_band_shift at N = 20."""
    ring = np.outer(LADDER, np.linspace(0.8, 1.2, 9))
    mids = np.zeros_like(ring)
    mids[:, block_tables.MID] = ring[:, block_tables.MID]
    used = {"kicks": set(), "pump_noise": set(), "budget": None}

    def row(setup, grid, band):
        table = np.zeros_like(ring)
        table[band] = ring[band]
        return table

    def pump(setup, first, last):
        tables = {kind: np.zeros((32, GRID.size)) for kind in block_tables.PUMP_KINDS}
        for kind in tables:
            tables[kind][first:last + 1] = 1e-6 * (block_tables.ICP_OFFSET + np.arange(first, last + 1))[:, None]
        return GRID, tables

    def filter_table(setup, fractions):
        return {(boost, fraction): admittance(SWEEP, 2e-9, 15e3 / (1 + boost), 24e-12, 0.8e-12)
                for boost in (0, 1) for fraction in fractions}

    rule = {}

    def cold_start(folder, params, n):
        band, code = rule[n]
        return (band + harness_band_shift, code + 1) if n == 20 else (band, code)

    def kick_run(setup, cells, band, vctl, kick):
        used["kicks"].add((band, kick))
        return f"kicks {band} {kick}"

    def budget(setup, kicks, noise, pump_found, kvco, icp, r, c1, c2, n, f_ref, impedance, frequencies, pushing):
        used["budget"] = (kicks, noise, pump_found)
        used["pushing"] = pushing
        return {"rj_ps": 9.0}

    patch(monkeypatch, "preset_table", lambda setup: {"taps": [0.81, 0.9, 0.99], "thevenin": 3e3})
    patch(monkeypatch, "ring_grid", fake_grid)
    patch(monkeypatch, "ring_table", lambda setup, grid, targets, rows_in_reach: mids)
    patch(monkeypatch, "exact_mids", lambda setup: ring[:, block_tables.MID])
    patch(monkeypatch, "ring_row_run", row)
    outer_rows(monkeypatch, ring)
    patch(monkeypatch, "pump_cap_run", lambda setup, code: "pump capacitance")
    patch(monkeypatch, "pump_capacitance", lambda output, grid: {
        kind: np.full(grid.size, 1e-13) for kind in block_tables.CAP_KINDS})
    patch(monkeypatch, "wake_table", lambda setup, band: (
        np.array([1e-9, 5e-9]), np.array([0.9, 1.0]), ring[band, block_tables.MID]))
    patch(monkeypatch, "filter_table", filter_table)
    patch(monkeypatch, "pfd_table", lambda setup: 3e-10)
    patch(monkeypatch, "divider_table", lambda setup: 4.6e-10)
    patch(monkeypatch, "pump_table", pump)
    patch(monkeypatch, "pump_on_run", lambda setup, code, vctl: (
        np.linspace(0, 100e-9, 101), np.full(101, 1e-6 * (block_tables.ICP_OFFSET + code)), 10e-9))
    patch(monkeypatch, "boost_off_table", lambda setup, code, vctl: (15e-15, 15e-15))
    patch(monkeypatch, "model_binary", lambda folder: "model.vvp")
    patch(monkeypatch, "harness_binary", lambda folder: "calibrate.vvp")
    patch(monkeypatch, "cold_start", cold_start)
    used["relock"] = {}

    def model(folder, params, plusargs, tag):
        # first fdiv edge 0.5 ns after the first compared ref edge at 130 ns;
        # a ref step puts the first error where the plan wants it
        step = float(plusargs.get("ref_step", 0.0))
        error = 130.5 - (130.0 + step)
        scale = float(plusargs.get("ring_scale", 1.0))
        relock = 400.0 + 1000 * abs(scale - 1) + (100.0 if "ref_step" in plusargs and error > 0 else 0.0)
        used["relock"][tag] = (relock, plusargs)
        return ({"relock_ns": relock, "assert_failures": 0.0, "first_fdiv_ns": 130.5},
                np.array([[130.5, error * 1e3, 0.9]]))

    patch(monkeypatch, "run_model", model)
    patch(monkeypatch, "zero_offset_table", lambda setup: (
        np.array([0.54, 0.9, 1.26]), {kind: np.zeros(3) for kind in block_tables.ZERO_KINDS}))
    patch(monkeypatch, "check_relock", lambda relock_ns, errors, wake: None)
    monkeypatch.setattr(noise_budget, "probe_cells", lambda cells, folder: ("noise_cells", []))
    monkeypatch.setattr(noise_budget, "kick_run", kick_run)
    monkeypatch.setattr(noise_budget, "kick_reference", lambda setup, band, output: {"band": band})
    monkeypatch.setattr(noise_budget, "bias_points", lambda found, vdd: (None, np.zeros((2, 3))))
    monkeypatch.setattr(noise_budget, "ring_noise_point",
                        lambda setup, cells, band, vctl, points, index: ("point", band, index))
    monkeypatch.setattr(noise_budget, "pump_noise", lambda setup, cells, code, vctl, tag: (
        used["pump_noise"].add(tag) or tag))
    monkeypatch.setattr(noise_budget, "ring_kicks", lambda setup, cells, band, vctl, outputs: outputs)
    monkeypatch.setattr(noise_budget, "ring_noise", lambda setup, cells, band, vctl, points, results:
                        results)
    monkeypatch.setattr(noise_budget, "supply_pushing", lambda setup, cells, band, vctl, f_out: (
        ("pushing", band, f_out)))
    monkeypatch.setattr(noise_budget, "budget", budget)
    monkeypatch.setattr(noise_budget, "cpu_minutes", lambda setup, tags: 0.5)
    frequency = ring
    rule.update({n: calibration.calibrate(frequency, n)[:2] for n in calibration.DIVIDES})
    return rule, used


@pytest.mark.parametrize("shift", [0, -1])
def test_model_entry_noise_from_the_picks(monkeypatch, tmp_path, runner, shift):
    # the noise is that of the cold start's pick, whether the early guess held or not
    rule, used = fake_model_bench(monkeypatch, tmp_path, shift)
    setup = block_tables.Setup("h", "c", str(tmp_path), 1.8, "tt")
    figures, failures = characterise.model_entry(setup, runner)
    band, code = rule[20][0] + shift, rule[20][1] + 1
    kicks, noise, pump = used["budget"]
    assert kicks == [f"kicks {band} {kick}" for kick in range(3)]
    assert noise == [("point", band, index) for index in range(2)]
    assert pump == f"noise_pump_{band}_{code}"
    assert used["pushing"] == ("pushing", band, 20 * block_tables.F_REF)
    assert list(figures) == ["bw_mhz", "pm_deg", "boost_bw_mhz", "boost_pm_deg", "rj_ps", "relock_ns",
                             "assert_failures", "table_points"]
    assert len(figures["bw_mhz"]) == 9 and failures == 0
    params = (tmp_path / "params.txt").read_text()
    assert "# pump rows simulated at codes" in params and "t_cp_on" in params and "q_zero_boost_code31" in params

    # bands either side of each target as woken and with both start signs,
    # and the held band of each N moved to lock at 0.3 and 0.7 VDD with both
    runs = used["relock"]
    judged = {tag: value for tag, value in runs.items() if not tag.endswith("_probe")}
    assert len([tag for tag in runs if tag.endswith("_probe")]) == 6
    assert len([tag for tag in judged if "_at_" in tag]) == 12
    assert len(judged) == 12 + 3 * len([tag for tag in judged if tag.count("_") == 2])
    for n in calibration.DIVIDES:
        band = rule[n][0] + (shift if n == 20 else 0)
        for point in (30, 70):
            plusargs = judged[f"relock_{n}_{band}_at_{point}_ref_leads"][1]
            assert plusargs["band"] == band and plusargs["ref_step_edge"] == 6
    assert figures["relock_ns"] == [max(value[0] for value in judged.values())]
    worst = max(judged, key=lambda tag: judged[tag][0])
    assert "_at_" in worst and worst.endswith("_ref_leads")


def test_deck_minutes_groups_by_kind(tmp_path):
    folder = str(tmp_path)
    seconds = {os.path.join(folder, "table_ring"): 21.0, os.path.join(folder, "table_ring_27"): 6.0,
               os.path.join(folder, "table_ring_28"): 9.0, os.path.join(folder, "table_ring_outer_27"): 12.0,
               os.path.join(folder, "table_pump_14_14"): 30.0, os.path.join(folder, "noise_kicks_29_single"): 60.0,
               os.path.join(folder, "noise_kicks_29_reference"): 60.0, "/elsewhere/table_ring": 600.0}
    kinds = characterise.deck_minutes(folder, seconds)
    assert kinds == {"noise_kicks": (2, 2.0), "table_pump": (1, 0.5), "table_ring": (3, 0.6),
                     "table_ring_outer": (1, 0.2)}
    assert list(kinds)[0] == "noise_kicks"
    assert characterise.deck_minutes(str(tmp_path / "none"), seconds) == {}
