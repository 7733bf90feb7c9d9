# ---------------------------------------------------------------------------
# test_noise_budget.py: phase noise arithmetic, loop shaping, integration
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import decks  # noqa: E402
import measure  # noqa: E402
import noise_budget as nb  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

GRID = np.arange(400) / 400
QMAX = 200e-15


def hajimiri_white(gamma_rms, current_psd, offset):
    """L of white current noise, Hajimiri and Lee's closed form."""
    return gamma_rms ** 2 * current_psd / (2 * QMAX ** 2 * (2 * math.pi * offset) ** 2)


# ---- ring: sensitivity to phase noise ---------------------------------------

def test_white_noise_sinusoidal_isf():
    gamma = 0.8 * np.cos(2 * math.pi * GRID) + 0.1
    sensitivity = (gamma / QMAX)[None]
    white = np.full((1, 1, GRID.size), 4e-23)
    flicker = np.zeros((1, 1, GRID.size, 2))
    offsets = np.array([1e5, 1e6])
    white_part, flicker_part = nb.ring_phase_noise(sensitivity, white, flicker, [1e4, 1e7], offsets)
    expected = hajimiri_white(math.sqrt(0.8 ** 2 / 2 + 0.1 ** 2), 4e-23, offsets)
    assert white_part == pytest.approx(expected, rel=1e-6)
    assert np.all(flicker_part == 0)


def test_flicker_noise_takes_the_isf_mean():
    gamma = 0.8 * np.cos(2 * math.pi * GRID) + 0.1
    sensitivity = (gamma / QMAX)[None]
    frequencies = np.array([1e4, 1e5, 1e6, 1e7])
    flicker = np.broadcast_to(1e-18 / frequencies, (1, 1, GRID.size, 4)).copy()
    white = np.zeros((1, 1, GRID.size))
    offsets = np.array([3e4, 2e6])
    white_part, flicker_part = nb.ring_phase_noise(sensitivity, white, flicker, frequencies, offsets)
    expected = hajimiri_white(0.1, 1e-18 / offsets, offsets)
    assert flicker_part == pytest.approx(expected, rel=1e-6)
    assert np.all(white_part == 0)


def test_noise_on_half_the_cycle():
    gamma = np.cos(2 * math.pi * GRID)
    sensitivity = (gamma / QMAX)[None]
    white = np.where(GRID < 0.5, 4e-23, 0.0)[None, None]
    flicker = np.zeros((1, 1, GRID.size, 2))
    white_part, _ = nb.ring_phase_noise(sensitivity, white, flicker, [1e4, 1e7], np.array([1e6]))
    assert white_part[0] == pytest.approx(hajimiri_white(0.5, 4e-23, 1e6), rel=1e-6)


def test_shared_device_adds_coherently():
    sensitivity = np.full((2, GRID.size), 0.5 / QMAX)
    shared = np.full((1, 2, GRID.size), 4e-23)
    apart = np.zeros((2, 2, GRID.size))
    apart[0, 0] = apart[1, 1] = 4e-23
    flicker = np.zeros((1, 2, GRID.size, 2))
    one, _ = nb.ring_phase_noise(sensitivity, shared, flicker, [1e4, 1e7], np.array([1e6]))
    two, _ = nb.ring_phase_noise(sensitivity, apart, np.zeros((2, 2, GRID.size, 2)), [1e4, 1e7], np.array([1e6]))
    assert one[0] == pytest.approx(2 * two[0], rel=1e-9)


def test_ring_noise_shapes_checked():
    with pytest.raises(nb.NoiseError):
        nb.ring_phase_noise(np.ones((3, 10)), np.ones((1, 3, 9)), np.ones((1, 3, 10, 2)), [1e4, 1e7], [1e6])
    with pytest.raises(nb.NoiseError):
        nb.ring_phase_noise(np.ones((1, 10)), -np.ones((1, 1, 10)), np.ones((1, 1, 10, 2)), [1e4, 1e7], [1e6])


# ---- kicks ------------------------------------------------------------------

def test_kick_steps_known_answer():
    period = 1e-9
    reference = np.arange(0, 60) * period / 2 + 0.1e-9
    moments = np.array([5.03e-9, 11.07e-9, 17.2e-9])
    steps = np.array([2e-12, -1e-12, 0.5e-12])
    kicked = reference + np.array([steps[moments < t].sum() for t in reference])
    phase = nb.kick_response(reference, kicked, moments, period)
    assert phase == pytest.approx(-2 * math.pi * steps / period, rel=1e-9)


def test_kick_without_settled_crossings_fails():
    period = 1e-9
    reference = np.arange(0, 20) * period / 2
    with pytest.raises(nb.NoiseError):
        nb.kick_response(reference, reference, np.array([9.2e-9]), period)
    with pytest.raises(nb.NoiseError):
        nb.kick_response(reference[:2], reference[:2], np.array([0.5e-9]), period)


def synthetic_kicks(folder, steps, double_scale=2.0, band=20):
    """Kick run tables of a 1 GHz ring whose phase steps are known, and the
    three runs' outputs: 1000 points of period run and 100, 200, 300 of their own."""
    period, first, count = 1e-9, 20e-9, nb.KICK_COUNT
    spacing = (nb.KICK_GAP + 0.206) * period
    moments = first + np.arange(3 * count) * spacing + 10e-12

    def write(index, scale, stop):
        work = folder / nb.kick_tag(band, index)
        work.mkdir(exist_ok=True)
        time = np.arange(0, stop, 5e-12)
        delay = scale * np.concatenate([[0.0], np.cumsum(steps)])[np.searchsorted(moments, time)]
        with open(work / f"kicks_{nb.KICK_RUNS[index]}.txt", "w") as handle:
            handle.write(" time v(stage1) v(stage2) v(stage3)\n")
            for moment, late in zip(time, delay):
                levels = [0.9 - 0.9 * math.cos(2 * math.pi * ((moment - late) / period - stage / 3))
                          for stage in range(3)]
                handle.write(f" {moment:.12e} " + " ".join(f"{level:.12e}" for level in levels) + "\n")

    write(0, 0.0, first + (3 * count - 0.1) * spacing)
    write(1, 1.0, first + (3 * count - 0.1) * spacing)
    write(2, double_scale, first + (count - 0.1) * spacing)
    outputs = [f"Accepted timepoints = 1000\nkick_schedule {period} {spacing} {first} {count}\nkick_runs 1\n"
               f"Accepted timepoints = {1000 + 100 * (index + 1)}\n" for index in range(3)]
    return outputs, moments


def by_tag(outputs, band=20):
    """A stand-in deck runner that answers each kick run with its own output."""
    def run_deck(name, folder, header, cells, values, tag):
        return outputs[[nb.kick_tag(band, index) for index in range(3)].index(tag)]
    return run_deck


def test_kick_tables_known_answer(tmp_path, monkeypatch):
    steps = 0.5e-12 * np.sin(np.arange(3 * nb.KICK_COUNT))
    outputs, moments = synthetic_kicks(tmp_path, steps)
    monkeypatch.setattr(decks, "run_deck", by_tag(outputs))
    setup = nb.Setup("header", None, str(tmp_path), 1.8, "tt")
    kicks = nb.ring_kicks(setup, "cells", 20, 0.9)
    expected = -2 * math.pi * steps / 1e-9 / nb.KICK_CHARGE
    for stage in range(3):
        tolerance = 1e-4 * np.abs(expected).max()
        assert kicks["sensitivity"][stage] == pytest.approx(expected[stage::3], rel=1e-3, abs=tolerance)
    assert kicks["period"] == pytest.approx(1e-9)
    assert kicks["linearity"] < 1e-3
    # the shared period run counts once
    assert kicks["timepoints"] == 1000 + 100 + 200 + 300
    again = nb.ring_kicks(setup, "cells", 20, 0.9, outputs)
    assert np.array_equal(again["sensitivity"][1], kicks["sensitivity"][1])


def test_kick_tables_not_doubled_fail(tmp_path, monkeypatch):
    steps = 0.5e-12 * np.sin(np.arange(3 * nb.KICK_COUNT))
    outputs, _ = synthetic_kicks(tmp_path, steps, double_scale=1.0)
    monkeypatch.setattr(decks, "run_deck", by_tag(outputs))
    setup = nb.Setup("header", None, str(tmp_path), 1.8, "tt")
    with pytest.raises(nb.NoiseError, match="twice the charge"):
        nb.ring_kicks(setup, "cells", 20, 0.9)


def test_kick_runs_must_agree(tmp_path):
    steps = 0.5e-12 * np.sin(np.arange(3 * nb.KICK_COUNT))
    outputs, _ = synthetic_kicks(tmp_path, steps)
    setup = nb.Setup("header", None, str(tmp_path), 1.8, "tt")
    with pytest.raises(nb.NoiseError, match="different periods"):
        nb.ring_kicks(setup, "cells", 20, 0.9, [outputs[0], outputs[1].replace("1e-09", "1.001e-09"), outputs[2]])
    with pytest.raises(nb.NoiseError, match="2 runs"):
        nb.ring_kicks(setup, "cells", 20, 0.9, outputs[:2])
    with pytest.raises(nb.NoiseError, match="counts of accepted"):
        nb.ring_kicks(setup, "cells", 20, 0.9, [outputs[0], outputs[1].replace("Accepted timepoints = 1000\n", ""),
                                               outputs[2]])


def test_kick_points_count_the_period_once():
    outputs = [f"Accepted timepoints = 50\nAccepted timepoints = {50 + own}\n" for own in (7, 11, 13)]
    assert nb.kick_points(outputs) == 50 + 7 + 11 + 13
    # swapped counts, a run that lost points
    with pytest.raises(nb.NoiseError):
        nb.kick_points(["Accepted timepoints = 60\nAccepted timepoints = 50\n"] + outputs[1:])


def test_kick_phases_from_rising_edges():
    rising = np.array([1e-9, 2e-9, 3e-9])
    assert nb.kick_phases(rising, np.array([1.25e-9, 2.9e-9])) == pytest.approx([0.25, 0.9])
    with pytest.raises(nb.NoiseError):
        nb.kick_phases(rising, np.array([0.5e-9]))


def test_periodic_interpolation_wraps():
    grid = np.array([0.0, 0.95])
    assert nb.periodic([0.1, 0.9], [1.0, 3.0], grid) == pytest.approx([2.0, 2.5])


# ---- netlist ----------------------------------------------------------------

RING = """.subckt vco vctl en ck vdd vss
XM1 n1 c vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16
XM2 n1 c s1 vss sky130_fd_pr__nfet_01v8 L=0.3
+ W=8
XM3 b n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16
XM4 c b vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16
XM5 spare n1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XM6 ck c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
.ends
"""


def test_stage_nodes_follow_the_ring():
    assert nb.stage_nodes(nb.subcircuit(RING, "vco")) == ["n1", "b", "c"]


def test_probe_cell_brings_out_the_stages(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(RING)
    path, stages = nb.probe_cells(str(cells), str(tmp_path))
    text = open(path).read()
    assert ".subckt vco_probe vctl en ck vdd vss n1 b c" in text
    assert text.count("XM2 n1 c s1 vss") == 2


def test_ring_without_a_loop_fails():
    broken = RING.replace("XM4 c b", "XM4 c z")
    with pytest.raises(nb.NoiseError, match="loops"):
        nb.stage_nodes(nb.subcircuit(broken, "vco"))
    with pytest.raises(nb.NoiseError, match="no subcircuit"):
        nb.subcircuit(RING, "ring")


# ---- noise tables -------------------------------------------------------------

def test_spectra_by_device():
    frequency, power, flicker, devices = nb.read_spectra(os.path.join(CASES, "noise_spectrum.txt"))
    assert frequency.tolist() == [1e4, 1e7]
    assert devices == ["onoise.m.xa.msky130_fd_pr__nfet_01v8", "onoise_r.xb.r0"]
    assert power[0] == pytest.approx([25e-24, 16e-24])
    assert flicker[0] == pytest.approx([9e-24, 0])
    assert power[1] == pytest.approx([144e-24, 9e-24])


def test_spectra_pass_a_nan_generator_of_a_finite_device(tmp_path):
    text = open(os.path.join(CASES, "noise_spectrum.txt")).read()
    path = tmp_path / "idle.txt"
    idle = "5.00000000e-12  3.00000000e-12  -nan"
    path.write_text(text.replace("5.00000000e-12  3.00000000e-12  4.00000000e-12", idle, 1))
    _, power, _, _ = nb.read_spectra(str(path))
    assert power[0, 0] == pytest.approx(25e-24)


def test_garbled_spectra_fail(tmp_path):
    text = open(os.path.join(CASES, "noise_spectrum.txt")).read()
    cases = {
        "number": text.replace("1.20000000e-11  0.00000000e+00", "1.2e-11x  0.00000000e+00", 1),
        "sum": text.replace("1.30000000e-11", "2.60000000e-11"),
        "short": text.splitlines()[0] + "\n",
        "ragged": text.replace("  1.00000000e+04  1.30000000e-11", ""),
        "total nan": text.replace("5.00000000e-12  3.00000000e-12", "nan  3.00000000e-12", 1),
        "flicker nan": text.replace("5.00000000e-12  3.00000000e-12", "5.00000000e-12  inf", 1),
        "total": text.replace("onoise_spectrum", "onoise_other"),
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(garbled)
        with pytest.raises(nb.NoiseError):
            nb.read_spectra(str(path))
    with pytest.raises(nb.NoiseError, match="no such file"):
        nb.read_spectra(str(tmp_path / "absent.txt"))


def test_missing_kick_output_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    setup = nb.Setup(str(header), None, str(tmp_path), 1.8, "tt")
    monkeypatch.setattr(decks, "run_deck", lambda *arguments, **keywords: "kick_runs 1\n")
    with pytest.raises(decks.DeckError, match="kick_schedule"):
        nb.ring_kicks(setup, "cells", 20, 0.9)
    monkeypatch.setattr(decks, "run_deck", lambda *arguments, **keywords:
                        "Accepted timepoints = 9\nkick_schedule 1e-9 3.2e-9 2e-8 16\nkick_runs 1\n"
                        "Accepted timepoints = 99\n")
    with pytest.raises(measure.MeasureError, match="no such file"):
        nb.ring_kicks(setup, "cells", 20, 0.9)


def test_missing_pump_output_fails(tmp_path, monkeypatch):
    setup = nb.Setup("header", None, str(tmp_path), 1.8, "tt")
    monkeypatch.setattr(decks, "run_deck", lambda *arguments, **keywords: "noise_runs 2\n")
    with pytest.raises(decks.DeckError, match="pump_pulse"):
        nb.pump_noise(setup, "cells", 16, 0.9)
    monkeypatch.setattr(decks, "run_deck", lambda *arguments, **keywords: "pump_pulse 2.7e-10 2.6e-10\nnoise_runs 2\n")
    with pytest.raises(nb.NoiseError, match="time points"):
        nb.pump_noise(setup, "cells", 16, 0.9)
    monkeypatch.setattr(decks, "run_deck", lambda *arguments, **keywords:
                        "pump_pulse 2.7e-10 2.6e-10\nnoise_runs 2\nAccepted timepoints = 99\n")
    with pytest.raises(measure.MeasureError, match="no such file"):
        nb.pump_noise(setup, "cells", 16, 0.9)
    with pytest.raises(nb.NoiseError):
        nb.pump_noise(setup, "cells", 32, 0.9)


def test_estimate_refuses_bad_loop_values(tmp_path):
    setup = nb.Setup("header", "cells", str(tmp_path), 1.8, "tt")
    with pytest.raises(nb.NoiseError, match="icp_code"):
        nb.estimate(setup, 20, 0.9, 266e6, 83e-6, 15e3, 24e-12, 0.8e-12, 20)
    with pytest.raises(nb.NoiseError, match="kvco"):
        nb.estimate(setup, 20, 0.9, -266e6, 83e-6, 15e3, 24e-12, 0.8e-12, 20, icp_code=16)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp -40\n.param vdd=1.89\n")
    assert nb.header_temperature(str(header)) == pytest.approx(233.15)
    assert nb.header_supply(str(header)) == pytest.approx(1.89)
    header.write_text("* corner\n.param vdd=1.89\n")
    with pytest.raises(nb.NoiseError):
        nb.header_temperature(str(header))


# ---- pump and reference ---------------------------------------------------------

def test_pump_duty_scales_white_and_flicker_apart():
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    white, corner = 4e-22, 1e6
    on = white * (1 + corner / frequency)
    pump = {"t_on": 0.4e-9, "frequency": frequency, "on": on, "off": np.full(4, 1e-30)}
    offsets = np.array([1e4, 1e5])
    duty = 0.4e-9 * 50e6
    expected = duty * white + duty ** 2 * white * corner / offsets + (1 - duty) * 1e-30
    assert nb.pump_current_noise(pump, 50e6, offsets) == pytest.approx(expected, rel=1e-6)


def test_crystal_reference():
    assert 10 * math.log10(nb.crystal(np.array([1e3]))[0]) == pytest.approx(-130, abs=0.02)
    assert 10 * math.log10(nb.crystal(np.array([1e7]))[0]) == pytest.approx(-155, abs=0.01)


def test_power_law_interpolation():
    frequency = np.array([1e4, 1e5, 1e6])
    values = 3e-10 / frequency ** 1.2
    targets = np.array([3e3, 5e4, 2e7])
    assert nb.loglog(frequency, values, targets) == pytest.approx(3e-10 / targets ** 1.2, rel=1e-9)


# ---- supply -----------------------------------------------------------------------

def test_supply_noise_known_answer():
    # 20 nV/rtHz through 1 GHz/V is 20 Hz/rtHz of frequency noise, so at
    # 1 MHz S_phi = (20 / 1e6)^2 and L = 2e-10, -97.0 dBc/Hz
    offsets = np.array([1e5, 1e6])
    found = nb.supply_noise(offsets, 1e9, 20e-9)
    assert found == pytest.approx([2e-8, 2e-10], rel=1e-12)
    assert nb.supply_noise(offsets, -1e9, 20e-9) == pytest.approx(found, rel=1e-12)
    assert nb.supply_noise(offsets, 5e8, 20e-9) == pytest.approx(found / 4, rel=1e-12)
    for bad in (None, float("nan"), True, "1e9"):
        with pytest.raises(nb.NoiseError):
            nb.supply_noise(offsets, bad)


def test_supply_jitter_free_running():
    # a white frequency noise integrates to Kp^2 Sv (1/f1 - 1/f2) in S_phi
    offsets = nb.band_grid()
    density = nb.supply_noise(offsets, 1e9, 20e-9)
    expected = math.sqrt((20.0 ** 2) * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1e9)
    assert nb.jitter(offsets, density, 1e9) == pytest.approx(expected, rel=1e-4)


def supply_output(low, high):
    return "".join(f"supply_run {row}\n" for row in (low, high))


def test_supply_pushing_from_the_deck(tmp_path, monkeypatch):
    setup = nb.Setup("header", None, str(tmp_path), 1.8, "tt")
    seen = {}

    def deck(name, folder, header, cells, values, tag):
        seen.update(values, name=name, tag=tag)
        return supply_output("1.775 9.6995e8 9.7e8", "1.825 1.01495e9 1.015e9")

    monkeypatch.setattr(decks, "run_deck", deck)
    assert nb.supply_pushing(setup, "cells", 22, 0.9, 1e9) == pytest.approx(9e8, rel=1e-9)
    assert seen["name"] == "noise_supply" and seen["tag"] == nb.supply_tag(22)
    assert seen["supply_step"] == nb.SUPPLY_STEP and seen["period"] == pytest.approx(1e-9)
    assert [seen[f"b{bit}"] for bit in range(5)] == [0, 1, 1, 0, 1]

    # the high supply run first, and a falling ring
    monkeypatch.setattr(decks, "run_deck", lambda *arguments: supply_output(
        "1.825 1.01495e9 1.015e9", "1.775 9.6995e8 9.7e8"))
    assert nb.supply_pushing(setup, "cells", 22, 0.9, 1e9) == pytest.approx(9e8, rel=1e-9)
    monkeypatch.setattr(decks, "run_deck", lambda *arguments: supply_output(
        "1.775 1.01495e9 1.015e9", "1.825 9.6995e8 9.7e8"))
    assert nb.supply_pushing(setup, "cells", 22, 0.9, 1e9) == pytest.approx(-9e8, rel=1e-9)


@pytest.mark.parametrize("output, error", [
    ("supply_run 1.775 9.7e8 9.7e8\n", decks.DeckError),
    (supply_output("1.775 9.7e8 9.7e8", "1.825 1.015e9") , decks.DeckError),
    (supply_output("1.775 9.7e8 9.7e8", "1.825 nan 1.015e9"), decks.DeckError),
    (supply_output("1.775 9.7e8 9.7e8", "1.825 x 1.015e9"), decks.DeckError),
    (supply_output("1.805 9.7e8 9.7e8", "1.825 1.015e9 1.015e9"), nb.NoiseError),
    (supply_output("1.775 9.7e8 9.7e8", "1.825 1.01e9 1.015e9"), nb.NoiseError),
    (supply_output("1.775 9.7e8 9.7e8", "1.825 -1.015e9 -1.015e9"), nb.NoiseError),
])
def test_garbled_supply_runs_fail(tmp_path, monkeypatch, output, error):
    setup = nb.Setup("header", None, str(tmp_path), 1.8, "tt")
    monkeypatch.setattr(decks, "run_deck", lambda *arguments: output)
    with pytest.raises(error):
        nb.supply_pushing(setup, "cells", 22, 0.9, 1e9)
    with pytest.raises(nb.NoiseError):
        nb.supply_pushing(setup, "cells", 22, 0.9, 0.0)


# ---- loop shaping -----------------------------------------------------------------

LOOP = {"icp": 83e-6, "kvco": 266e6, "n": 20, "r": 15e3, "c1": 24e-12, "c2": 0.8e-12}


def closed_loop(offsets, r=LOOP["r"], c1=LOOP["c1"], c2=LOOP["c2"]):
    s = 2j * math.pi * offsets
    impedance = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    gain = LOOP["icp"] * LOOP["kvco"] * impedance / (s * LOOP["n"])
    return impedance, gain


def test_loop_shaping_at_known_gain():
    offsets = np.array([1e4, 1e5, 2.5e6, 2e7])
    impedance, gain = closed_loop(offsets)
    assert nb.filter_impedance(offsets, LOOP["r"], LOOP["c1"], LOOP["c2"]) == pytest.approx(impedance, rel=1e-9)
    ones = np.ones(offsets.size)
    parts = nb.shaped(offsets, LOOP["icp"], LOOP["kvco"], LOOP["n"], LOOP["r"], LOOP["c1"], LOOP["c2"],
                      impedance, ones, 1e-22 * ones, 300.0, 1e-15 * ones, 3 * ones)
    low_pass = np.abs(LOOP["n"] * gain / (1 + gain)) ** 2
    assert parts["ring"] == pytest.approx(np.abs(1 / (1 + gain)) ** 2, rel=1e-9)
    assert parts["supply"] == pytest.approx(3 * np.abs(1 / (1 + gain)) ** 2, rel=1e-9)
    assert parts["reference"] == pytest.approx(1e-15 * low_pass, rel=1e-9)
    assert parts["pump"] == pytest.approx((2 * math.pi / LOOP["icp"]) ** 2 * 1e-22 * low_pass / 2, rel=1e-9)

    # directions: ring suppressed in band and passed outside, reference the other way
    assert parts["ring"][0] < 1e-3 and parts["ring"][-1] > 0.9
    assert parts["reference"][0] == pytest.approx(1e-15 * 400, rel=1e-3)
    assert parts["reference"][-1] < 1e-15 * 400 / 10


def test_resistor_noise_through_the_loop():
    # vctl = Z i + v H with i = -Icp phi / (2 pi N) and phi = 2 pi Kvco vctl / s
    offsets = np.array([3e4, 1e6, 1e7])
    impedance, gain = closed_loop(offsets)
    s = 2j * math.pi * offsets
    divider = (1 / (s * LOOP["c2"])) / (LOOP["r"] + 1 / (s * LOOP["c1"]) + 1 / (s * LOOP["c2"]))
    transfer = 2 * math.pi * LOOP["kvco"] / s * divider / (1 + gain)
    expected = 4 * nb.BOLTZMANN * 300.0 * LOOP["r"] * np.abs(transfer) ** 2 / 2
    parts = nb.shaped(offsets, LOOP["icp"], LOOP["kvco"], LOOP["n"], LOOP["r"], LOOP["c1"], LOOP["c2"],
                      impedance, 0 * offsets, 0 * offsets, 300.0, 0 * offsets, 0 * offsets)
    assert parts["resistor"] == pytest.approx(expected, rel=1e-9)


def test_measured_impedance_is_interpolated():
    sweep = np.logspace(3, 9, 61)
    impedance, _ = closed_loop(sweep)
    offsets = np.array([1.3e4, 2.2e6])
    found = nb.filter_impedance(offsets, 1.0, 1.0, 1.0, impedance, sweep)
    assert found == pytest.approx(closed_loop(offsets)[0], rel=2e-2)
    with pytest.raises(nb.NoiseError):
        nb.filter_impedance(np.array([1e2]), 1.0, 1.0, 1.0, impedance, sweep)
    with pytest.raises(nb.NoiseError):
        nb.filter_impedance(offsets, 1.0, 1.0, 1.0, impedance[:-1], sweep)


# ---- integration ------------------------------------------------------------------

def test_flat_phase_noise_jitter():
    offsets = nb.band_grid()
    density = np.full(offsets.size, 1e-11)
    expected = math.sqrt(2 * 1e-11 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert nb.jitter(offsets, density, 1e9) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(3.558e-12, rel=1e-3)


def test_falling_phase_noise_integral():
    offsets = nb.band_grid()
    density = 1e-2 / offsets ** 2
    assert nb.integrate(offsets, density) == pytest.approx(1e-2 * (1 / 10e3 - 1 / 25e6), rel=1e-5)


def test_bad_density_fails():
    offsets = nb.band_grid(points=5)
    with pytest.raises(nb.NoiseError):
        nb.integrate(offsets, np.array([1, 1, np.nan, 1, 1]))
    with pytest.raises(nb.NoiseError):
        nb.integrate(offsets[::-1], np.ones(5))
    with pytest.raises(nb.NoiseError):
        nb.integrate(offsets, np.ones(4))


# ---- tables -----------------------------------------------------------------------

def test_ring_devices_largest_first(tmp_path):
    kicks = {"phases": [np.arange(8) / 8] * 3, "sensitivity": [np.full(8, 1e13)] * 3}
    power = np.zeros((2, 3, 4, 2))
    power[0, 0] = 1e-24
    power[1, 1] = 4e-24
    noise = (np.array([1e4, 1e7]), power, np.zeros_like(power), ["small", "large"], np.full((4, 3), 1e-13))
    path = tmp_path / "devices.csv"
    nb.ring_devices(kicks, noise, str(path))
    rows = [line.split(",") for line in path.read_text().splitlines()[1:]]
    assert [row[0] for row in rows] == ["large", "small"]
    assert [float(row[3]) for row in rows] == pytest.approx([80, 20])


def test_plot_table_needs_every_column(tmp_path):
    import plot_noise
    path = tmp_path / "phase_noise.csv"
    path.write_text("offset_hz,ring_dbc_hz\n1000,-100\n")
    with pytest.raises(ValueError, match="no column"):
        plot_noise.read_table(str(path))
    path.write_text("")
    with pytest.raises(ValueError, match="no rows"):
        plot_noise.read_table(str(path))
