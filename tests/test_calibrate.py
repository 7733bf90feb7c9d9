# ---------------------------------------------------------------------------
# test_calibrate.py: cold start of the logic on the loop model
# ---------------------------------------------------------------------------

import glob
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SYNTHETIC = os.path.join(CASES, "params_synthetic.txt")
NO_BAND = os.path.join(CASES, "params_no_band.txt")
RTL = os.path.join(ROOT, "rtl", "pll_ctrl.sv")
SOURCES = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [
    os.path.join(ROOT, "model", "pll_model.sv"),
    os.path.join(ROOT, "tb", "calibrate_tb.sv"),
]

FIGURES = ("band", "icp", "delta", "cal_fail", "lock", "lock_us", "vctl_lock", "assert_failures")
INTEGERS = ("band", "icp", "delta", "cal_fail", "lock", "assert_failures")
REF_PERIOD_US = 0.02
ACQUIRE_US = 40.0                           # closed-loop allowance past the sequence


# ---- harness output ---------------------------------------------------------

class Run:
    """Figures of one harness run. Every line must be a figure, a model
    assertion, or the simulator's own finish or fatal report."""

    def __init__(self, returncode, output):
        self.returncode = returncode
        self.output = output
        self.figures = {}
        self.assertions = 0
        for line in output.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match and match.group(1) in FIGURES:
                name, text = match.groups()
                if name in self.figures:
                    raise AssertionError(f"{name} printed twice")
                self.figures[name] = self.parse(name, text)
            elif line.startswith("ASSERTION "):
                self.assertions += 1
            elif not re.match(r"(\S+: \$finish called at |FATAL: |\s+Time: \d+)", line):
                raise AssertionError(f"unparsed harness line {line!r}")

    @staticmethod
    def parse(name, text):
        if text == "none" and name in ("lock_us", "vctl_lock"):
            return None
        return int(text) if name in INTEGERS else float(text)

    def __getitem__(self, name):
        if name not in self.figures:
            raise AssertionError(f"no {name} line in:\n{self.output}")
        return self.figures[name]


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    # a missing simulator fails the tests, never skips them
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    binary = str(tmp_path_factory.mktemp("calibrate") / "calibrate_tb.vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", binary, *SOURCES],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


def simulate(binary, params=SYNTHETIC, **settings):
    arguments = ["vvp", "-n", binary]
    if params is not None:
        arguments.append(f"+params={params}")
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=120, cwd=ROOT)
    return Run(done.returncode, done.stdout + done.stderr)


# ---- known answers from the parameter file ---------------------------------

def read_params(path):
    """Scalars, the ring grid and the ring rows of a parameter file."""
    values, rows = {}, {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "f":
                rows[int(fields[1])] = np.array([float(field) for field in fields[2:]])
            elif fields[0] in ("f_ref", "preset_v", "ring_vctl"):
                values[fields[0]] = np.array([float(field) for field in fields[1:]])
    assert sorted(rows) == list(range(32)), f"{path}: ring rows incomplete"
    return values["f_ref"][0], values["preset_v"], values["ring_vctl"], rows


def count_errors(frequencies, n, f_ref):
    """Count error of each band in a 128-cycle window at mid-rail."""
    return np.abs(128.0 * np.asarray(frequencies) / (n * f_ref) - 128.0)


def acceptable_bands(frequencies, n, f_ref):
    """The nearest band, and any other band within one count of it, which a
    128-cycle window cannot tell apart from the nearest."""
    errors = count_errors(frequencies, n, f_ref)
    nearest = int(np.argmin(errors))
    return nearest, {band for band, error in enumerate(errors) if error < errors[nearest] + 1.0}


def rtl_constant(name):
    with open(RTL) as handle:
        text = handle.read()
    match = re.search(rf"localparam\s+[^=;]*\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", text)
    if match is None:
        raise AssertionError(f"{name} not found in {RTL}")
    return int(match.group(1))


def icp_rule(delta, target):
    """Pump code whose (12 + icp) delta is nearest 8 target, the first of a
    tie winning; a best multiplier at either end of 11 to 44 saturates."""
    best, best_size = 11, None
    for multiplier in range(11, 45):
        size = abs(multiplier * delta - 8 * target)
        if best_size is None or size < best_size:
            best, best_size = multiplier, size
    return 0 if best == 11 else 31 if best == 44 else best - 12


def sequence_us():
    """Shortest time from reset release to lock: bias, five 128-cycle search
    windows, at least one 512-cycle search window, two gain windows and four
    exact lock windows."""
    settle = rtl_constant("SETTLE_DEFAULT")
    cycles = (rtl_constant("BIAS_CYCLES") + 5 * (settle + rtl_constant("SEARCH_WINDOW"))
              + settle + rtl_constant("FINE_WINDOW")
              + 2 * (settle + rtl_constant("GAIN_WINDOW")) + 4 * rtl_constant("LOCK_WINDOW"))
    return cycles * REF_PERIOD_US


# ---- helpers ---------------------------------------------------------------

@pytest.mark.parametrize("frequencies, nearest, accepted", [
    ([0.90e9, 0.97e9, 1.04e9], 1, {1}),
    ([1.04e9, 0.97e9, 0.90e9], 1, {1}),
    ([0.985e9, 1.0145e9, 1.06e9], 1, {0, 1}),
    ([1.06e9, 1.0145e9, 0.985e9], 1, {1, 2}),
])
def test_acceptable_bands_in_both_orders(frequencies, nearest, accepted):
    assert acceptable_bands(frequencies, 20, 50e6) == (nearest, accepted)


@pytest.mark.parametrize("delta, target, icp", [
    (55, 166, 12),                          # 24 x 55 = 1320 against 1328
    (100, 166, 1),                          # 13 x 100 = 1300
    (83, 166, 4),                           # 16 x 83 = 1328 exactly
    (32, 166, 29),                          # 41 x 32 and 42 x 32 tie, the lower wins
    (30, 166, 31),                          # best at 44, saturated
    (200, 166, 0),                          # best at 11, saturated
])
def test_icp_rule_known_answers(delta, target, icp):
    assert icp_rule(delta, target) == icp


# ---- cold start ------------------------------------------------------------

@pytest.mark.parametrize("n, p, s", [(18, 4, 2), (20, 5, 0), (22, 5, 2)])
def test_cold_start_calibrates_and_locks(compiled, n, p, s):
    run = simulate(compiled, p=p, s=s)
    assert run.returncode == 0, run.output
    assert run["lock"] == 1 and run["cal_fail"] == 0
    assert run["assert_failures"] == 0 and run.assertions == 0

    f_ref, presets, grid, rows = read_params(SYNTHETIC)
    mid = [np.interp(presets[1], grid, rows[band]) for band in range(32)]
    nearest, accepted = acceptable_bands(mid, n, f_ref)
    band = run["band"]
    assert band in accepted, f"band {band}, nearest {nearest}"

    # gain count between the outer presets and the pump code it gives
    row = rows[band]
    expected_delta = 1024 * (np.interp(presets[2], grid, row) - np.interp(presets[0], grid, row)) / (n * f_ref)
    assert abs(run["delta"] - expected_delta) <= 2.0, f"delta {run['delta']}, expected {expected_delta:.1f}"
    assert run["icp"] == icp_rule(run["delta"], rtl_constant("GAIN_DEFAULT"))

    # vctl where the band runs at exactly N f_ref
    assert abs(run["vctl_lock"] - np.interp(n * f_ref, row, grid)) < 5e-3

    shortest = sequence_us()
    assert shortest <= run["lock_us"] <= shortest + ACQUIRE_US, f"lock {run['lock_us']} us"


def test_band_out_of_reach_fails_calibration(compiled):
    run = simulate(compiled, NO_BAND, p=5, s=0)
    assert run.returncode != 0
    assert run["cal_fail"] == 1 and run["lock"] == 0
    assert run["lock_us"] is None and run["vctl_lock"] is None
    assert "calibration failed" in run.output


# ---- inputs that must stop the run -----------------------------------------

def test_missing_parameter_file_stops(compiled, tmp_path):
    run = simulate(compiled, str(tmp_path / "absent.txt"), p=5, s=0)
    assert run.returncode != 0
    assert "cannot open parameter file" in run.output
    assert not run.figures


def test_parameter_plusarg_required(compiled):
    run = simulate(compiled, None, p=5, s=0)
    assert run.returncode != 0
    assert "no parameter file" in run.output


@pytest.mark.parametrize("settings, message", [
    (dict(p="5x", s=0), "+p=5x is not an integer"),
    (dict(p=5, s=""), "+s= is not an integer"),
    (dict(p=5, s=-1), "+s=-1 is not an integer"),
    (dict(p=16, s=0), "+p=16 is not an integer from 0 to 15"),
    (dict(s=0), "+p= is required"),
    (dict(p=5), "+s= is required"),
    (dict(p=4, s=0), "P = 4, S = 0 refused"),
])
def test_garbled_divide_setting_stops(compiled, settings, message):
    run = simulate(compiled, **settings)
    assert run.returncode != 0
    assert message in run.output
    assert not run.figures
