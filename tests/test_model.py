# ---------------------------------------------------------------------------
# test_model.py: known answers of the real-number loop model
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SYNTHETIC = os.path.join(ROOT, "tests", "cases", "params_synthetic.txt")
SOURCES = [os.path.join(ROOT, "model", "pll_model.sv"), os.path.join(ROOT, "model", "model_tb.sv")]

# ---- synthetic parameter set ----------------------------------------------

VDD = 1.8
F_REF = 50e6
R, R_BOOST = 15e3, 7.5e3
C1, C2 = 24e-12, 0.8e-12
UNIT = 3.4e-6
RING_GRID = [round(0.54 + 0.09 * index, 2) for index in range(9)]
PUMP_GRID = [round(0.18 * index, 2) for index in range(11)]
GAIN = 0.3                                  # Kvco over f, 1/V
WAKE_TAU = 30e-9
CAP_KEYS = ("cap_up", "cap_dn", "cap_up_boost", "cap_dn_boost")
T_RESET = 2.5e-10
ZERO_GRID = [round(0.54 + 0.18 * index, 2) for index in range(5)]
ZERO_KEYS = ("q_zero_code0", "q_zero_code31", "q_zero_boost_code0", "q_zero_boost_code31")


def band_frequency(band, vctl):
    """Ring frequency: 0.6 to 1.5 GHz at mid-rail over 32 bands, linear in vctl."""
    return 0.6e9 * 2.5 ** (band / 31) * (1 + GAIN * (vctl - VDD / 2))


def pump_currents(code, vctl, boost=False):
    """Up and down currents with a 1% tilt each way and a roll-off past the window."""
    current = UNIT * (12 + code) * (4 if boost else 1)
    tilt = 0.01 * (VDD / 2 - vctl) / 0.36
    roll_up = float(np.interp(vctl, [1.26, 1.44, 1.62, 1.80], [1.0, 0.9, 0.5, 0.0]))
    roll_down = float(np.interp(vctl, [0.0, 0.18, 0.36, 0.54], [0.0, 0.5, 0.9, 1.0]))
    return current * (1 + tilt) * roll_up, current * (1 - tilt) * roll_down


def own_zero_charge(code, vctl, boost=False):
    """Charge of the synthetic pump over the reset pulse at zero offset,
    inside the window where neither current rolls off."""
    up, down = pump_currents(code, vctl, boost)
    return (up - down) * T_RESET


def wake_points():
    times = [index * 10e-9 for index in range(11)]
    scale = 1 - math.exp(-100e-9 / WAKE_TAU)
    return times, [0.95 + 0.05 * (1 - math.exp(-time / WAKE_TAU)) / scale for time in times]


def synthetic_text():
    """The committed synthetic parameter file, line for line."""
    def row(values):
        return " ".join(f"{value:.8g}" for value in values)

    lines = [
        "# Synthetic, hand-made parameter set for the model's own tests (not measured).",
        "# Written by synthetic_text() in tests/test_model.py, which checks this file against it.",
        "corner synthetic",
        "vdd 1.8",
        "f_ref 5e7",
        f"r {R:g}",
        f"r_boost {R_BOOST:g}",
        f"c1 {C1:g}",
        f"c2 {C2:g}",
        "g_leak 1e-9",
        "preset_v 0.81 0.9 0.99",
        "preset_r 2000",
        "t_reset 2.5e-10",
        "t_div 1e-9",
        "t_cp_on 5e-9",
        "ring_vctl " + row(RING_GRID),
    ]
    lines += [f"f {band} " + row(band_frequency(band, v) for v in RING_GRID) for band in range(32)]
    lines.append("pump_vctl " + row(PUMP_GRID))
    for name, boost, side in (("up", False, 0), ("dn", False, 1), ("up_boost", True, 0), ("dn_boost", True, 1)):
        lines += [f"{name} {code} " + row(pump_currents(code, v, boost)[side] for v in PUMP_GRID)
                  for code in range(32)]
    times, ratios = wake_points()
    lines.append("wake_t " + row(times))
    lines.append("wake_ratio " + row(ratios))
    lines += ["ring_settled 1", "q_boost_fall 0", "q_boost_next 0"]
    lines += [f"{key} " + row([0.0] * len(PUMP_GRID)) for key in CAP_KEYS]

    # zero-offset charges equal to the pump table's own, so they add nothing
    lines.append("q_zero_vctl " + row(ZERO_GRID))
    for key, (code, boost) in zip(ZERO_KEYS, ((0, False), (31, False), (0, True), (31, True))):
        lines.append(f"{key} " + row(own_zero_charge(code, v, boost) for v in ZERO_GRID))
    return "\n".join(lines) + "\n"


# ---- running the testbench ------------------------------------------------

class Run:
    """Detector cycles and figures printed by one testbench run."""

    def __init__(self, returncode, output):
        self.returncode = returncode
        self.output = output
        self.cycles = []
        self.figures = {}
        self.assertions = []
        self.notes = []
        for line in output.splitlines():
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "error" and len(fields) == 5:
                index, time, error, vctl = int(fields[1]), *map(float, fields[2:])
                self.cycles.append((index, time * 1e-9, error * 1e-12, vctl))
            elif len(fields) == 3 and fields[1] == "=":
                self.figures[fields[0]] = float(fields[2])
            elif fields[0] == "ASSERTION":
                self.assertions.append(line)
            elif fields[0] in ("relock:", "FATAL:", "Time:") or "$finish called" in line:
                self.notes.append(line)
            else:
                raise AssertionError(f"unparsed testbench line {line!r}")

    def errors(self):
        return np.array([cycle[2] for cycle in self.cycles])

    def times(self):
        return np.array([cycle[1] for cycle in self.cycles])


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    # a missing simulator fails the tests, never skips them
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = str(tmp_path_factory.mktemp("model") / "model_tb.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", binary, *SOURCES], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def simulate(binary, params=SYNTHETIC, **settings):
    arguments = ["vvp", "-n", binary, f"+params={params}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=120)
    return Run(done.returncode, done.stdout + done.stderr)


def lock_voltage(band, n):
    """vctl at which the synthetic ring runs at exactly N times the reference."""
    return VDD / 2 + (n * F_REF / band_frequency(band, VDD / 2) - 1) / GAIN


# ---- linear sampled loop --------------------------------------------------

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    squarings = 12
    scaled = matrix / 2 ** squarings
    term = np.eye(len(matrix))
    total = term.copy()
    for order in range(1, 20):
        term = term @ scaled / order
        total = total + term
    for _ in range(squarings):
        total = total @ total
    return total


def linear_errors(first, count, icp, kvco, n):
    """Detector errors of the third-order loop, with each pump pulse taken
    as a charge Icp times the error placed at its ref edge."""
    state_matrix = np.array([
        [-1 / (R * C2), 1 / (R * C2), 0],
        [1 / (R * C1), -1 / (R * C1), 0],
        [kvco, 0, 0]])
    transition = expm(state_matrix / F_REF)
    state = np.zeros(3)                     # vctl, C1 top, excess ring cycles
    errors = [first]
    for _ in range(count - 1):
        state[0] += icp * errors[-1] / C2
        state = transition @ state
        errors.append(first - state[2] / (n * F_REF))
    return np.array(errors)


def linear_impulse(charge, count, icp, kvco, n):
    """Detector errors of the same loop after a charge lands on C2 just
    after a ref edge, with no phase error before it."""
    state_matrix = np.array([
        [-1 / (R * C2), 1 / (R * C2), 0],
        [1 / (R * C1), -1 / (R * C1), 0],
        [kvco, 0, 0]])
    transition = expm(state_matrix / F_REF)
    state = np.array([charge / C2, 0.0, 0.0])
    errors = [0.0]
    for _ in range(count - 1):
        state[0] += icp * errors[-1] / C2
        state = transition @ state
        errors.append(-state[2] / (n * F_REF))
    return np.array(errors)


# ---- tests ----------------------------------------------------------------

def test_synthetic_file_matches_its_formulas():
    with open(SYNTHETIC) as handle:
        assert handle.read() == synthetic_text()


def test_linear_loop_reference_responds_to_its_gain():
    # the reference must tell a doubled pump current from the right one
    icp = UNIT * 20
    kvco = GAIN * band_frequency(17, VDD / 2)
    normal = linear_errors(500e-12, 40, icp, kvco, 20)
    doubled = linear_errors(500e-12, 40, 2 * icp, kvco, 20)
    assert np.max(np.abs(normal - doubled)) > 0.1 * 500e-12
    assert abs(normal[-1]) < 0.05 * 500e-12


@pytest.mark.parametrize("n, p, s, band, step", [
    (20, 5, 0, 17, 500e-12),
    (20, 5, 0, 17, -500e-12),
    (22, 5, 2, 20, 400e-12),
])
def test_phase_step_follows_linear_loop(compiled, n, p, s, band, step):
    # the ring starts at the lock voltage, so the first fdiv edge is N ring
    # cycles plus t_div after time zero
    first_fdiv = n / (n * F_REF) + 1e-9
    run = simulate(compiled, band=band, icp=8, p=p, s=s, vctl0=f"{lock_voltage(band, n):.7f}",
                   t_en_vco=0, t_release=0, t_en_cp=0, t_en_pfd=first_fdiv * 1e9 - 5,
                   t_ref0=f"{(first_fdiv - step) * 1e9:.4f}", t_stop=2000)
    assert run.returncode == 0, run.output
    errors = run.errors()
    assert errors.size >= 95
    assert errors[0] == pytest.approx(step, abs=1e-12)

    up, down = pump_currents(8, lock_voltage(band, n))
    kvco = GAIN * band_frequency(band, VDD / 2)
    expected = linear_errors(errors[0], errors.size, (up + down) / 2, kvco, n)
    assert np.max(np.abs(errors - expected)) < 0.02 * abs(step)
    assert run.figures["assert_failures"] == 0
    assert run.figures["slips"] == 0


@pytest.mark.parametrize("step", [-0.5e-9, 0.4e-9])
def test_ref_step_moves_later_edges(compiled, step):
    # unmoved, edge 1 lands on the first fdiv edge; the step from edge 1 on
    # gives the first detector cycle an error of minus the step
    n, band = 20, 17
    first_fdiv = 1 / F_REF + 1e-9
    run = simulate(compiled, band=band, icp=8, p=5, s=0, vctl0=f"{lock_voltage(band, n):.7f}",
                   t_en_vco=0, t_release=0, t_en_cp=0, t_en_pfd=first_fdiv * 1e9 - 5,
                   t_ref0=f"{(first_fdiv - 1 / F_REF) * 1e9:.4f}", t_stop=400,
                   ref_step_edge=1, ref_step=f"{step * 1e9:.4f}")
    assert run.returncode == 0, run.output
    errors, times = run.errors(), run.times()
    assert errors[0] == pytest.approx(-step, abs=1e-12)
    assert times[0] == pytest.approx(first_fdiv + step, abs=1e-12)
    # later edges keep the step: one reference period apart
    assert np.diff(times[:5]) == pytest.approx(np.full(4, 1 / F_REF), abs=1e-12)


@pytest.mark.parametrize("setting, message", [
    (dict(ref_step=1), "+ref_step= needs +ref_step_edge="),
    (dict(ref_step_edge=3), "+ref_step= is required"),
    (dict(ref_step_edge=3, ref_step=10), "moves an edge past its neighbour"),
    (dict(ref_step_edge=3, ref_step=-10), "moves an edge past its neighbour"),
    (dict(ref_step_edge=0, ref_step=1), "moves an edge past its neighbour"),
    (dict(ref_step_edge=3, ref_step="1ns"), "+ref_step=1ns is not a number"),
])
def test_garbled_ref_step_stops(compiled, setting, message):
    run = simulate(compiled, band=17, icp=8, p=5, s=0, t_en_vco=0, t_release=0, t_en_cp=0, t_en_pfd=0,
                   t_ref0=0, t_stop=100, **setting)
    assert run.returncode != 0
    assert message in run.output


@pytest.mark.parametrize("boost_on, boost_off, failures", [(0, 30, 0), (20.7, 30, 1), (0, 20.7, 1)])
def test_boost_change_during_pulse_asserts(compiled, boost_on, boost_off, failures):
    # ref at 20.5 ns and fdiv at 21 ns give an up pulse to 21.25 ns
    run = simulate(compiled, band=17, icp=8, p=5, s=0, vctl0=f"{lock_voltage(17, 20):.7f}",
                   t_en_vco=0, t_release=0, t_en_cp=0, t_en_pfd=16, t_ref0=20.5,
                   t_boost_on=boost_on, t_boost_off=boost_off, t_stop=200)
    assert run.returncode == 0, run.output
    assert run.figures["assert_failures"] == failures == len(run.assertions)
    assert all("boost changed while the pump was driving" in line for line in run.assertions)


@pytest.mark.parametrize("band", [16, 18])
def test_wake_from_mid_rail_relocks(compiled, band):
    # band 16 runs 3.8% slow and band 18 2.1% fast at mid-rail for N = 20
    run = simulate(compiled, band=band, icp=8, p=5, s=0, t_ref0=10, t_en_vco=10, t_release=50,
                   t_en_cp=50, t_en_pfd=60, t_boost_on=50, t_boost_off=860, t_stop=3000,
                   t_lock_seen=1500)
    assert run.returncode == 0, run.output
    relock = run.figures["relock_ns"]
    assert 100 < relock < 1000
    assert run.figures["f_vco_hz"] == pytest.approx(20 * F_REF, rel=1e-4)
    assert run.figures["assert_failures"] == 0 and not run.assertions
    assert run.figures["slips"] == 0

    # relock_ns recomputed from the printed cycles
    errors, times = run.errors(), run.times()
    outside = np.nonzero(np.abs(errors) > 100e-12)[0]
    settled = times[outside[-1] + 1] if outside.size else times[0]
    assert relock == pytest.approx((settled - 10e-9) * 1e9, abs=1e-3)


def test_relock_timed_from_stby(compiled):
    # the same wake timed from stby 60 ns before the ring's enable reads 60 ns longer
    timing = dict(band=16, icp=8, p=5, s=0, t_ref0=10, t_en_vco=70, t_release=110, t_en_cp=110,
                  t_en_pfd=120, t_boost_on=110, t_boost_off=920, t_stop=3000)
    ring = simulate(compiled, **timing)
    stby = simulate(compiled, t_stby=10, **timing)
    assert ring.returncode == 0 and stby.returncode == 0, ring.output + stby.output
    assert ring.figures["stby_ns"] == 70 and stby.figures["stby_ns"] == 10
    assert stby.figures["relock_ns"] - ring.figures["relock_ns"] == pytest.approx(60, abs=1e-3)
    assert simulate(compiled, t_stby="x1", **timing).returncode != 0
    assert simulate(compiled, t_stby=-5, **timing).returncode != 0


@pytest.mark.parametrize("residual", [0.028, -0.048])
def test_forced_residual_moves_lock_point(compiled, residual):
    # band 17 scaled to run the given fraction off 1 GHz at mid-rail
    scale = 20 * F_REF * (1 + residual) / band_frequency(17, VDD / 2)
    run = simulate(compiled, band=17, icp=8, p=5, s=0, ring_scale=f"{scale:.9f}", t_ref0=10,
                   t_en_vco=10, t_release=50, t_en_cp=50, t_en_pfd=60, t_boost_on=50,
                   t_boost_off=860, t_stop=3000)
    assert run.returncode == 0, run.output
    locked = VDD / 2 - residual / (1 + residual) / GAIN
    assert run.figures["vctl_v"] == pytest.approx(locked, abs=2e-3)
    assert run.figures["relock_ns"] < 1000
    assert run.figures["assert_failures"] == 0


@pytest.mark.parametrize("settled", [0.98, 1.02])
def test_ring_settled_moves_lock_point(compiled, tmp_path, settled):
    params = edited(tmp_path, replace=("ring_settled ", f"ring_settled {settled}"))
    run = simulate(compiled, params, band=17, icp=8, p=5, s=0, t_ref0=10, t_en_vco=10,
                   t_release=50, t_en_cp=50, t_en_pfd=60, t_boost_on=50, t_boost_off=860,
                   t_stop=3000)
    assert run.returncode == 0, run.output
    locked = VDD / 2 + (20 * F_REF / (settled * band_frequency(17, VDD / 2)) - 1) / GAIN
    assert run.figures["vctl_v"] == pytest.approx(locked, abs=2e-3)
    assert run.figures["f_vco_hz"] == pytest.approx(20 * F_REF, rel=1e-4)


@pytest.mark.parametrize("charge", [2e-13, -2e-13])
def test_boost_fall_charge_steps_vctl(compiled, tmp_path, charge):
    # detector held off, so only the charge at the boost edge and the leak
    # move vctl; the next-pulse charge must not land without a pulse
    settings = dict(band=17, icp=8, p=5, s=0, vctl0=0.9, preset0=0, t_en_vco=0, t_release=20,
                    t_en_cp=20, t_en_pfd=5000, t_ref0=10, t_boost_on=40, t_boost_off=300,
                    t_stop=800)
    still = simulate(compiled, edited(tmp_path, replace=("q_boost_next ", "q_boost_next 5e-13")),
                     **settings)
    assert still.returncode == 0, still.output
    assert still.figures["vctl_v"] == pytest.approx(0.9, abs=1e-4)

    params = edited(tmp_path, replace=("q_boost_fall ", f"q_boost_fall {charge}"))
    run = simulate(compiled, params, **settings)
    assert run.returncode == 0, run.output
    step = run.figures["vctl_v"] - still.figures["vctl_v"]
    assert step == pytest.approx(charge / (C1 + C2), rel=0.01)


@pytest.mark.parametrize("charge", [2e-14, -2e-14])
def test_boost_next_charge_follows_linear_loop(compiled, tmp_path, charge):
    # locked with no phase error; boost falls at a falling ref edge, and the
    # charge lands with the pulse at the next ref edge (index 10)
    first_fdiv = 1 / F_REF + 1e-9
    settings = dict(band=17, icp=8, p=5, s=0, vctl0=f"{lock_voltage(17, 20):.7f}", t_en_vco=0,
                    t_release=0, t_en_cp=0, t_en_pfd=first_fdiv * 1e9 - 5,
                    t_ref0=f"{first_fdiv * 1e9:.4f}", t_boost_on=0,
                    t_boost_off=f"{(first_fdiv + 9.5 / F_REF) * 1e9:.4f}", t_stop=2000)
    plain = simulate(compiled, **settings)
    kicked = simulate(compiled, edited(tmp_path, replace=("q_boost_next ", f"q_boost_next {charge}")),
                      **settings)
    assert plain.returncode == 0 and kicked.returncode == 0, plain.output + kicked.output
    difference = kicked.errors() - plain.errors()
    assert np.all(np.abs(difference[:11]) < 1e-13)

    up, down = pump_currents(8, lock_voltage(17, 20))
    kvco = GAIN * band_frequency(17, VDD / 2)
    expected = linear_impulse(charge, difference.size - 10, (up + down) / 2, kvco, 20)
    assert np.sign(difference[11]) == -np.sign(charge)
    assert np.max(np.abs(difference[10:] - expected)) < 0.03 * np.max(np.abs(expected))


@pytest.mark.parametrize("error, key, share", [(200, "cap_up", 0.5), (200, "cap_dn", 1.0),
                                                (-200, "cap_dn", 0.5), (-200, "cap_up", 1.0)])
def test_pump_capacitance_takes_its_share(compiled, tmp_path, error, key, share):
    # locked, then one 200 ps pulse, up when fdiv lags and down when it leads;
    # a capacitance of C2 behind the conducting switch takes half of the
    # pulse's step of vctl, one behind the other switch none of it
    first_fdiv = 1 / F_REF + 1e-9
    locked = lock_voltage(17, 20)
    settings = dict(band=17, icp=8, p=5, s=0, vctl0=f"{locked:.7f}", t_en_vco=0, t_release=0,
                    t_en_cp=0, t_en_pfd=first_fdiv * 1e9 - 5, t_ref0=f"{first_fdiv * 1e9 - error / 1000:.4f}",
                    t_stop=100)
    row = " ".join([f"{C2:g}"] * len(PUMP_GRID))
    plain = simulate(compiled, **settings)
    loaded = simulate(compiled, edited(tmp_path, replace=(f"{key} ", f"{key} {row}")), **settings)
    assert plain.returncode == 0 and loaded.returncode == 0, plain.output + loaded.output
    assert plain.errors()[0] == pytest.approx(error * 1e-12, abs=1e-12)
    step = plain.cycles[0][3] - locked
    assert abs(step) > 5e-3 and np.sign(step) == np.sign(error)
    assert (loaded.cycles[0][3] - locked) / step == pytest.approx(share, abs=0.02)


def test_file_without_new_keys_loads_as_before(compiled, tmp_path):
    settings = dict(band=16, icp=8, p=5, s=0, t_ref0=10, t_en_vco=10, t_release=50, t_en_cp=50,
                    t_en_pfd=60, t_boost_on=50, t_boost_off=860, t_stop=1500)
    old = tmp_path / "old.txt"
    old.write_text("".join(line + "\n" for line in synthetic_text().splitlines()
                           if not line.startswith(("ring_settled", "q_boost_fall", "q_boost_next", "cap_",
                                                   "q_zero_"))))
    before = simulate(compiled, str(old), **settings)
    now = simulate(compiled, **settings)
    assert before.returncode == 0 and now.returncode == 0, before.output + now.output
    # the synthetic zero-offset rows equal the pump's own charge to 8 digits
    assert np.max(np.abs(before.errors() - now.errors())) < 2e-15
    assert before.figures["param_defaults"] == 12
    assert now.figures["param_defaults"] == 0


def zero_rows(tmp_path, extra, boost, name="params.txt"):
    """Synthetic file whose zero-offset rows of one chain exceed the pump's
    own charge by extra[0] at code 0 and extra[1] at code 31."""
    keys = ZERO_KEYS[2:] if boost else ZERO_KEYS[:2]
    lines = []
    for line in synthetic_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        if key in keys:
            code, charge = (0, extra[0]) if key.endswith("code0") else (31, extra[1])
            line = f"{key} " + " ".join(f"{own_zero_charge(code, v, boost) + charge:.8g}" for v in ZERO_GRID)
        lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.parametrize("boost, extra, code", [
    (True, (1.5e-14, 1.5e-14), 8),
    (True, (-1.5e-14, -1.5e-14), 8),
    (False, (4e-15, 4e-15), 8),
    (True, (0.0, 3.1e-14), 20),
])
def test_zero_offset_charge_sets_static_error(compiled, tmp_path, boost, extra, code):
    # locked at N = 20; the chain's extra charge each cycle must be taken back
    # by the pump, so the loop settles with the error -Q/Icp of the chain
    # that runs, boosted or not, and Q interpolated in the code
    first_fdiv = 1 / F_REF + 1e-9
    settings = dict(band=17, icp=code, p=5, s=0, vctl0=f"{lock_voltage(17, 20):.7f}", t_en_vco=0,
                    t_release=0, t_en_cp=0, t_en_pfd=first_fdiv * 1e9 - 5, t_ref0=f"{first_fdiv * 1e9:.4f}",
                    t_stop=6000)
    if boost:
        settings.update(t_boost_on=0, t_boost_off=7000)
    plain = simulate(compiled, **settings)
    run = simulate(compiled, zero_rows(tmp_path, extra, boost), **settings)
    other = simulate(compiled, zero_rows(tmp_path, extra, not boost, "other.txt"), **settings)
    assert plain.returncode == run.returncode == other.returncode == 0, run.output + other.output
    charge = extra[0] + (extra[1] - extra[0]) * code / 31
    up, down = pump_currents(code, lock_voltage(17, 20), boost)
    settled = run.errors()[-20:] - plain.errors()[-20:]
    assert np.ptp(settled) < 0.5e-12
    assert np.mean(settled) == pytest.approx(-charge / ((up + down) / 2), rel=0.03)
    # the rows of the chain that does not run add nothing
    assert np.max(np.abs(other.errors() - plain.errors())) < 0.01e-12
    assert run.figures["assert_failures"] == 0


@pytest.mark.parametrize("p, s, n", [(4, 2, 18), (5, 0, 20), (5, 2, 22)])
def test_divider_counts_n_edges_after_release(compiled, p, s, n):
    # ring at exactly 1 GHz from time zero, so its edges fall on whole ns;
    # the release at 5.5 ns makes the edge at 6 ns the first one counted
    run = simulate(compiled, band=17, icp=8, p=p, s=s, vctl0=f"{lock_voltage(17, 20):.7f}",
                   preset0=0, t_en_vco=0, t_release=5.5, t_en_cp=200, t_en_pfd=200, t_ref0=200,
                   t_stop=100)
    assert run.returncode == 0, run.output
    assert run.figures["first_fdiv_ns"] == pytest.approx(5 + n + 1, abs=1e-3)


def test_run_that_never_settles_prints_sentinel(compiled):
    # band 5 cannot reach 1 GHz anywhere in the window, so the loop slips
    run = simulate(compiled, band=5, icp=8, p=5, s=0, t_ref0=10, t_en_vco=10, t_release=50,
                   t_en_cp=50, t_en_pfd=60, t_stop=1500, t_lock_seen=500)
    assert run.returncode == 0, run.output
    assert run.figures["relock_ns"] >= 1e9
    assert any(note.startswith("relock: not settled") for note in run.notes)
    assert run.figures["slips"] > 0
    assert run.figures["assert_failures"] == len(run.assertions) > 0
    assert all("cycle slip" in line for line in run.assertions)


def edited(tmp_path, replace=None, drop=None, add=None):
    lines = synthetic_text().splitlines()
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    if replace is not None:
        lines = [replace[1] if line.startswith(replace[0]) else line for line in lines]
    if add is not None:
        lines.append(add)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def standby(compiled, params, **settings):
    """Ring running on a preset with the pump off, as in gain calibration."""
    base = dict(band=17, icp=8, p=5, s=0, t_ref0=10, t_en_vco=10, t_release=900, t_en_cp=900,
                t_en_pfd=910, t_stop=800)
    base.update(settings)
    return simulate(compiled, params, **base)


def test_preset_window_assertion(compiled, tmp_path):
    # the 10 tap at mid-rail passes; moved to 0.5 V (0.28 VDD) it must fire
    run = standby(compiled, SYNTHETIC)
    assert run.returncode == 0 and run.figures["assert_failures"] == 0, run.output
    assert run.figures["vctl_v"] == pytest.approx(0.9, abs=1e-3)

    run = standby(compiled, edited(tmp_path, replace=("preset_v ", "preset_v 0.81 0.5 0.99")))
    assert run.returncode == 0, run.output
    assert run.figures["assert_failures"] == 1
    assert "outside 0.35 to 0.65 VDD" in run.assertions[0]


def test_rail_assertion(compiled, tmp_path):
    # ring held off, so fdiv never comes and up stays on; a pump table that
    # does not fall off at the rail drives vctl past VDD
    settings = dict(t_en_vco=5000, t_release=20, t_en_cp=20, t_en_pfd=25, t_stop=1000)
    run = standby(compiled, SYNTHETIC, **settings)
    assert run.returncode == 0 and run.figures["assert_failures"] == 0, run.output
    assert run.figures["vctl_v"] > 1.7

    # the model takes the current to zero only past the grid, which here ends
    # at VDD, so each step across the rail fires again
    flat = edited(tmp_path, replace=("up 8 ", "up 8 " + " ".join(["6.8e-05"] * len(PUMP_GRID))))
    run = standby(compiled, flat, **settings)
    assert run.returncode == 0, run.output
    assert run.figures["assert_failures"] >= 1
    assert "outside 0 to 1.80 V" in run.assertions[0]


def test_pump_falls_to_zero_past_the_grid(compiled, tmp_path):
    # grid ending at 0.9 VDD with the up current still flat there: past the
    # grid it falls to zero at VDD, so vctl climbs toward the rail but stays
    # inside it
    settings = dict(t_en_vco=5000, t_release=20, t_en_cp=20, t_en_pfd=25, t_stop=1000)
    short = " ".join(f"{0.9 * value:.3f}" for value in PUMP_GRID)
    flat = " ".join(["6.8e-05"] * len(PUMP_GRID))
    lines = [("pump_vctl " + short if line.startswith("pump_vctl ") else
              "up 8 " + flat if line.startswith("up 8 ") else line)
             for line in synthetic_text().splitlines()]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    run = standby(compiled, str(path), **settings)
    assert run.returncode == 0, run.output
    assert run.figures["assert_failures"] == 0, run.output
    assert 1.62 < run.figures["vctl_v"] < 1.8


@pytest.mark.parametrize("change, message", [
    (dict(drop="c2 "), "missing key c2"),
    (dict(add="q_pump 1"), "unknown key 'q_pump'"),
    (dict(add="r 15000"), "key r given twice"),
    (dict(replace=("r ", "r 15k")), "'15k' is not a number"),
    (dict(replace=("f 3 ", "f 3 1e9 1e9")), "f row of band 3 has 2 values"),
    (dict(drop="dn_boost 31 "), "dn_boost row of code 31 has 0 values"),
    (dict(replace=("wake_ratio ", "wake_ratio 0.95 1")), "wake_ratio has 2 values"),
    (dict(add="f 32 " + " ".join(["1e9"] * 9)), "index 32 outside"),
    (dict(replace=("ring_settled ", "ring_settled 0")), "ring_settled must be positive"),
    (dict(replace=("q_boost_fall ", "q_boost_fall 1e-14 2e-14")), "q_boost_fall"),
    (dict(add="q_boost_next 0"), "key q_boost_next given twice"),
    (dict(replace=("cap_dn ", "cap_dn 1e-13 1e-13")), "cap_dn has 2 values, pump_vctl has 11"),
    (dict(replace=("cap_up_boost ", "cap_up_boost " + " ".join(["-1e-13"] * 11))), "negative pump capacitance"),
    (dict(replace=("cap_up ", "cap_up " + " ".join(["1f"] * 11))), "'1f' is not a number"),
    (dict(drop="q_zero_vctl "), "zero-offset charges without q_zero_vctl"),
    (dict(drop="q_zero_boost_code31 "), "q_zero_boost_code0 and q_zero_boost_code31 come together"),
    (dict(replace=("q_zero_code0 ", "q_zero_code0 1e-15 2e-15")), "q_zero_code0 has 2 values, q_zero_vctl has 5"),
    (dict(replace=("q_zero_vctl ", "q_zero_vctl 0.54 0.72 0.72 1.08 1.26")), "q_zero_vctl is not rising"),
    (dict(replace=("q_zero_code31 ", "q_zero_code31 1e-15 x 0 0 0")), "'x' is not a number"),
])
def test_malformed_parameter_file_stops(compiled, tmp_path, change, message):
    run = simulate(compiled, edited(tmp_path, **change), band=17, icp=8, p=5, s=0, t_en_vco=0,
                   t_release=0, t_en_cp=0, t_en_pfd=0, t_ref0=0, t_stop=100)
    assert run.returncode != 0
    assert message in run.output
    assert "error " not in run.output


@pytest.mark.parametrize("setting, message", [
    (dict(band="17x"), "+band=17x is not a number"),
    (dict(band=32), "+band=32 is not an integer from 0 to 31"),
    (dict(vctl0="0.9V"), "+vctl0=0.9V is not a number"),
    (dict(t_stop=None), "+t_stop= is required"),
])
def test_garbled_setting_stops(compiled, setting, message):
    settings = dict(band=17, icp=8, p=5, s=0, t_en_vco=0, t_release=0, t_en_cp=0, t_en_pfd=0,
                    t_ref0=0, t_stop=100)
    settings.update(setting)
    run = simulate(compiled, **{name: value for name, value in settings.items() if value is not None})
    assert run.returncode != 0
    assert message in run.output


def test_missing_parameter_file_stops(compiled, tmp_path):
    run = simulate(compiled, str(tmp_path / "absent.txt"), band=17, icp=8, p=5, s=0, t_en_vco=0,
                   t_release=0, t_en_cp=0, t_en_pfd=0, t_ref0=0, t_stop=100)
    assert run.returncode != 0
    assert "cannot open parameter file" in run.output


if __name__ == "__main__":
    with open(SYNTHETIC, "w") as handle:
        handle.write(synthetic_text())
