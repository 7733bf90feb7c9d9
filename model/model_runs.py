# ---------------------------------------------------------------------------
# model_runs.py: model runs in Icarus and the relock cases
# ---------------------------------------------------------------------------

import os
import re
import subprocess

import numpy as np

import measure
from job_runner import RunError, log
from block_tables import ROOT, T_REF
from calibration import DIVIDES, logic_default


# ---- wake sequence ----------------------------------------------------------
WAKE_EDGE = 10e-9            # ref edge k = 0 at the source
LOGIC_DELAY = 0.3e-9         # controls follow their ref edge by this
WAKE_CYCLES = 2              # W
STBY_CYCLES = 3              # stby pin to the k = 0 edge, worst case
RELOCK_LIMIT = 1e-6
JUDGE_CYCLES = 10
START_ERROR = 1.2e-9         # least start error aimed at; the row asks for 1 ns


# ---- model runs ---------------------------------------------------------------

MODEL_SOURCES = ["model/pll_model.sv", "model/model_tb.sv"]
MODEL_LINE = re.compile(r"^error\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def model_binary(folder):
    binary = os.path.join(folder, "model.vvp")
    if not os.path.isfile(binary):
        sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
        missing = [source for source in sources if not os.path.isfile(source)]
        if missing:
            raise RunError(f"model: no {', '.join(missing)}")
        done = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
        if done.returncode != 0:
            raise RunError(f"model: iverilog failed\n{done.stdout}{done.stderr}")
    return binary


def run_model(folder, params, plusargs, tag):
    """Run model_tb and return its figures and its detector errors."""
    arguments = [f"+params={params}"] + [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(["vvp", "-n", model_binary(folder), *arguments], cwd=ROOT,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"model_{tag}.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + output)
    if done.returncode != 0 or re.search(r"(?im)^\s*(fatal|error):", output):
        raise RunError(f"model {tag}: run failed, see model_{tag}.log")
    figures, errors = {}, []
    for line in output.splitlines():
        found = MODEL_LINE.match(line)
        if found:
            errors.append([float(found.group(index)) for index in (2, 3, 4)])
            continue
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise RunError(f"model {tag}: garbled line {line!r}") from None
    for name in ("relock_ns", "assert_failures", "param_defaults"):
        if name not in figures:
            raise RunError(f"model {tag}: no {name} in its output")
    if figures["param_defaults"] != 0:
        raise RunError(f"model {tag}: {figures['param_defaults']:g} keys of {params} taken at their defaults")
    return figures, np.array(errors).reshape(-1, 3)


NEVER_NS = 1e9


def check_relock(relock_ns, errors, wake):
    """The model bench's relock against the one read here from its errors."""
    try:
        own = measure.relock_time(errors[:, 0] * 1e-9, errors[:, 1] * 1e-12, wake, 100e-12, JUDGE_CYCLES)
    except measure.MeasureError:
        if relock_ns >= NEVER_NS:
            return
        raise RunError(f"relock: model gives {relock_ns:g} ns, its errors never settle") from None
    if abs(own * 1e9 - relock_ns) > 1:
        raise RunError(f"relock: model gives {relock_ns:g} ns, its errors give {own * 1e9:.1f} ns")


HARNESS_SOURCES = ["rtl/fdiv_counter.sv", "rtl/pll_ctrl.sv", "model/pll_model.sv", "tb/calibrate_tb.sv"]


def harness_binary(folder):
    binary = os.path.join(folder, "calibrate.vvp")
    if not os.path.isfile(binary):
        sources = [os.path.join(ROOT, source) for source in HARNESS_SOURCES]
        done = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
        if done.returncode != 0:
            raise RunError(f"cold start: iverilog failed\n{done.stdout}{done.stderr}")
    return binary


def cold_start(folder, params, n):
    """Band and icp that pll_ctrl picks in a cold start around the model."""
    binary = harness_binary(folder)
    p, s = DIVIDES[n]
    done = subprocess.run(["vvp", "-n", binary, f"+params={params}", f"+p={p}", f"+s={s}"], cwd=ROOT,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"cold_start_{n}.log"), "w") as handle:
        handle.write(output)
    figures = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            figures[fields[0]] = fields[2]
    try:
        band, code = int(figures["band"]), int(figures["icp"])
        failed = int(figures["cal_fail"]) or not int(figures["lock"]) or int(figures["assert_failures"])
    except (KeyError, ValueError):
        raise RunError(f"cold start at N{n}: output incomplete, see cold_start_{n}.log") from None
    if done.returncode != 0 or failed:
        raise RunError(f"cold start at N{n}: no calibrated lock, see cold_start_{n}.log")
    return band, code


ALIGN_TOLERANCE = 20e-12


def align_model(folder, params, plusargs, first_fdiv):
    """Model run whose first fdiv edge falls on the transistor run's.

    The model's ring starts at an arbitrary phase, which moves its first fdiv
    edge by up to one ck period against the transistors'. Its en_vco is moved
    by the difference, twice at most, so that both runs start from the same
    phase error.
    """
    plusargs = dict(plusargs)
    for attempt in range(3):
        figures, errors = run_model(folder, params, plusargs, "agreement")
        if errors.shape[0] == 0 or "first_fdiv_ns" not in figures:
            raise RunError("model: no detector cycle in the agreement run")
        shift = first_fdiv - figures["first_fdiv_ns"] * 1e-9
        if abs(shift) <= ALIGN_TOLERANCE:
            log(f"model en_vco moved by {float(plusargs['t_en_vco']) - float(plusargs['t_wake']):.4f} ns "
                "after the ref edge to align the first fdiv edge")
            return figures, errors
        if attempt == 2 or abs(shift) > 2e-9:
            raise RunError(f"model: first fdiv edge {shift * 1e12:.0f} ps from the transistor run's")
        plusargs["t_en_vco"] = f"{float(plusargs['t_en_vco']) + shift * 1e9:.6f}"


def sequence_plusargs(band, code, n, times):
    p, s = DIVIDES[n]
    plusargs = {"band": band, "icp": code, "p": p, "s": s}
    plusargs.update({name: f"{value * 1e9:.6f}" for name, value in times.items()})
    return plusargs


def nominal_sequence(stop, boost_cycles):
    """Wake sequence at the logic's own edges, in seconds.

    stby falls just after the reference edge STBY_CYCLES before k = 0 and is
    missed by the first of the logic's two synchroniser flip-flops, the
    longest path from the pin to en_vco. Relock is timed from that instant.
    """
    edge = WAKE_EDGE + STBY_CYCLES * T_REF
    release = edge + WAKE_CYCLES * T_REF + LOGIC_DELAY
    pfd_on = edge + WAKE_CYCLES * T_REF + T_REF / 2 + LOGIC_DELAY
    return {"t_ref0": WAKE_EDGE, "t_stby": WAKE_EDGE, "t_wake": edge, "t_en_vco": edge + LOGIC_DELAY,
            "t_release": release, "t_en_cp": release, "t_en_pfd": pfd_on,
            "t_boost_on": release, "t_boost_off": pfd_on + boost_cycles * T_REF, "t_stop": stop}


# ---- relock cases ---------------------------------------------------------------

RELOCK_STOP = WAKE_EDGE + 3e-6
# ref edge of the nominal wake, counted from t_ref0, that the detector compares first
STEP_EDGE = STBY_CYCLES + WAKE_CYCLES + 1
START_SIGNS = (1, -1)
WINDOW_ENDS = (0.3, 0.7)
START_TOLERANCE = 5e-12
START_ATTEMPTS = 4


def relock_plusargs(n, band, code, scale=1.0, ref_step=None, stop=RELOCK_STOP, extra=None):
    """Model settings of a nominal wake, the ring scaled by scale and the ref
    edges from STEP_EDGE on moved by ref_step (s) when given. extra holds
    other settings, boost_cycles among them in place of the logic's default."""
    extra = dict(extra or {})
    boost_cycles = extra.pop("boost_cycles", None)
    boost_cycles = logic_default("BOOST_DEFAULT") if boost_cycles is None else boost_cycles
    plusargs = sequence_plusargs(band, code, n, nominal_sequence(stop, boost_cycles))
    plusargs.update(extra)
    if scale != 1.0:
        plusargs["ring_scale"] = f"{scale:.9g}"
    if ref_step is not None:
        plusargs["ref_step_edge"] = STEP_EDGE
        plusargs["ref_step"] = f"{ref_step * 1e9:.6f}"
    return plusargs


def drift_scale(grid, row, vctl, target):
    """Factor on a band's row that moves its lock to vctl (V)."""
    grid, row = np.asarray(grid, dtype=float), np.asarray(row, dtype=float)
    if grid.shape != row.shape or np.any(row <= 0) or np.any(np.diff(row) <= 0):
        raise RunError("drift: the band's row is not measured and rising over the grid")
    if not grid[0] <= vctl <= grid[-1]:
        raise RunError(f"drift: lock point {vctl:.3f} V outside the grid")
    return float(target / np.interp(vctl, grid, row))


def frequency_step(mid, scale, target):
    """The wake's frequency step: the ring at mid-rail over its target, less one."""
    if not (mid > 0 and scale > 0 and target > 0):
        raise RunError(f"frequency step: {mid:g} Hz at mid-rail, scale {scale:g}, target {target:g} Hz")
    return float(mid * scale / target - 1)


def start_label(sign):
    return {1: "ref leads", -1: "fdiv leads", 0: "as woken"}[sign]


def choose_ref_step(first_fdiv, compared_edge, sign):
    """Step of the ref edges from k = W + 1 on that puts the first compared ref
    edge START_ERROR from the first fdiv edge, fdiv late for sign +1.

    The step must leave the edge after the release edge's falling edge and
    within the cycle after it, so that the detector pairs the same edges.
    """
    for name, value in (("first fdiv edge", first_fdiv), ("compared edge", compared_edge)):
        if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
            raise measure.MeasureError(f"ref step: {name} {value!r} is not a time")
    if sign not in (1, -1):
        raise measure.MeasureError(f"ref step: sign {sign!r} is neither +1 nor -1")
    step = float(first_fdiv - sign * START_ERROR - compared_edge)
    if not -T_REF / 2 + 1e-9 < step < T_REF / 2:
        raise measure.MeasureError(f"ref step: {step * 1e9:.3f} ns would pair other edges")
    return step


def relock_family(folder, params, n, band, code, scale, natural, tag, extra=None):
    """Relocks of one held band and ring in the model: as woken (natural
    only) and with the ref edges from STEP_EDGE on moved, so that the first
    detector error is START_ERROR with each sign. The first fdiv edge comes
    from the natural run, or from a probe that ends after it. Returns
    {sign: (figures, errors)}, sign 0 for the natural run."""
    found = {}
    stop = RELOCK_STOP if natural else WAKE_EDGE + (STEP_EDGE + 1) * T_REF
    figures, errors = run_model(folder, params, relock_plusargs(n, band, code, scale, stop=stop, extra=extra),
                                tag if natural else f"{tag}_probe")
    if natural:
        check_relock(figures["relock_ns"], errors, WAKE_EDGE)
        found[0] = (figures, errors)
    probed = figures.get("first_fdiv_ns", -1.0) * 1e-9
    if not probed > 0:
        raise RunError(f"relock {tag}: no fdiv edge in the run")

    # The pump drives through the ring's last cycles before the first fdiv
    # edge, so the first pulse, longer or shorter once the ref edges move,
    # moves that edge too (by up to 0.2 ns with lock near 0.7 VDD). The step
    # is aimed again at the edge of the last run until the error is planned.
    for sign in START_SIGNS:
        first = probed
        for attempt in range(START_ATTEMPTS):
            try:
                step = choose_ref_step(first, WAKE_EDGE + STEP_EDGE * T_REF, sign)
            except measure.MeasureError as error:
                raise RunError(f"relock {tag}: {error}") from None
            figures, errors = run_model(folder, params, relock_plusargs(n, band, code, scale, step, extra=extra),
                                        f"{tag}_{start_label(sign).replace(' ', '_')}")
            if errors.shape[0] == 0:
                raise RunError(f"relock {tag}: no detector cycle")
            if abs(errors[0, 1] * 1e-12 - sign * START_ERROR) <= START_TOLERANCE:
                break
            first = figures["first_fdiv_ns"] * 1e-9
        else:
            raise RunError(f"relock {tag}: first error {errors[0, 1]:+.1f} ps after {START_ATTEMPTS} runs, "
                           f"planned {sign * START_ERROR * 1e12:+.0f} ps")
        check_relock(figures["relock_ns"], errors, WAKE_EDGE)
        found[sign] = (figures, errors)
    return found


def worst_case(cases):
    """Case with the longest relock, the first listed of equals."""
    if not cases:
        raise RunError("relock: no case ran")
    worst = cases[0]
    for case in cases[1:]:
        if case["relock_ns"] > worst["relock_ns"]:
            worst = case
    return worst


def case_text(case):
    return (f"N{case['n']}, band {case['band']}, icp {case['code']}, {case['kind']}, lock at "
            f"{case['point']:.3f} VDD ({case['step']:+.2%} at mid-rail), {start_label(case['sign'])}: "
            + ("never" if case["relock_ns"] >= NEVER_NS else f"{case['relock_ns']:.0f} ns"))
