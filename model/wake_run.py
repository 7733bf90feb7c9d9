# ---------------------------------------------------------------------------
# wake_run.py: transistor wake run under pll_ctrl and its agreement
# ---------------------------------------------------------------------------

import os
import re
import subprocess

import numpy as np

import measure
from job_runner import RunError, log
from block_tables import (F_REF, ITERATIONS, MID, OUTER, ROOT, TIMING_POINTS, T_REF, deck_file, either_side,
                          lock_voltage, merge_row, ring_grid, ring_outer_run, ring_row_run, ring_table, rows,
                          run, collect_wake, wake_table, wide_table, within_row)
from calibration import DIVIDES, logic_default
from model_runs import (JUDGE_CYCLES, LOGIC_DELAY, NEVER_NS, RELOCK_LIMIT, START_ERROR, STBY_CYCLES,
                        WAKE_CYCLES, WAKE_EDGE, choose_ref_step)


# Wake run of each corner: ratio, lock point as a fraction of VDD, and sign of
# its start error (+1: ref leads). The band run is the one whose lock point on
# the loop bench's own ring lies nearest the planned point. The model bench's
# worst relock case at every corner is the held band moved to lock at 0.7 VDD
# (sign-off run on 240deca, extracted detector and pump), and the plan aims
# there at tt and ff_cold. At ff_cold an N = 22 wake took 306910 Newton
# iterations against the loop_work goal of 295000, so the plan takes N = 18,
# which relocks within 25 ns of the worst case in the model (861 against
# 884 ns). At ss_hot the wake nearest 0.7 VDD (band 25, 0.61 VDD) is still
# 163 ps off when the run ends, and a run long enough to judge it exceeds the
# goal, so the plan keeps the band above 0.9 GHz at mid-rail (0.435 VDD).
LOCK_PLAN = {"tt": (18, 0.70, -1), "ss_hot": (18, 0.435, -1), "ff_cold": (18, 0.70, +1)}


# ---- lock run -------------------------------------------------------------------

# stby falls at the logic's pin just after the ref edge STBY_CYCLES before
# the wake run's edge k = 0
STANDBY_EXIT = WAKE_EDGE - STBY_CYCLES * T_REF

# The wake run lasts the specification's relock limit from standby exit, and
# the judged cycles with a margin. A run to the 650 ns aim judged the lock
# and the spur on the settling tail (spur -41 dBc against -56 dBc settled at tt).
RELOCK_DESIGN = RELOCK_LIMIT
RUN_MARGIN = 3.5
SETTLED_DRIFT = 1e-12        # largest error change a cycle where the spur is read


def lock_stop(relock=RELOCK_DESIGN):
    return STANDBY_EXIT + relock + (JUDGE_CYCLES + RUN_MARGIN) * T_REF


def plan_candidates(mid, n):
    """Bands whose lock point the plan weighs: the nearest either side of n
    times the reference at mid-rail, and the next one beyond each."""
    below, above = either_side(mid, n * F_REF)
    bands = ([below - 1, below] if below is not None else []) + ([above, above + 1] if above is not None else [])
    bands = sorted({band for band in bands if 0 <= band < len(mid)})
    if not bands:
        raise RunError(f"lock plan: no band near {n * F_REF / 1e9:.2f} GHz at mid-rail")
    return bands


def plan_band(grid, frequency, bands, n, point, vdd):
    """Of bands, the one whose lock point at n lies nearest point (a fraction
    of VDD) inside the grid, the first listed of equals, and its lock point."""
    best = None
    for band in bands:
        row = np.asarray(frequency[band], dtype=float)
        if not within_row(row, n * F_REF):
            continue
        lock = lock_voltage(grid, row, n * F_REF) / vdd
        if best is None or abs(lock - point) < abs(best[1] - point):
            best = (band, lock)
    if best is None:
        raise RunError(f"lock plan: none of bands {bands} locks inside the grid at N{n}")
    return best


def loop_ring(setup, runner, n, point):
    """Preset taps, the ring's mid-rail column, the wake in the band nearest
    the target, and the whole rows of the bands the plan weighs. The band
    whose lock point on the settled ring lies nearest point is the one run,
    and gets its row past the window as well."""
    blocks = {"preset": runner.result("preset")}
    grid = ring_grid(setup.vdd, blocks["preset"]["taps"])
    blocks["ring_vctl"] = grid
    runner.submit("ring", 0, ring_table, setup, grid, [n * F_REF], False)
    frequency = runner.result("ring")
    log("ring at the mid-rail tap (GHz): " + " ".join(f"{value / 1e9:.4f}" for value in frequency[:, MID]))

    candidates = plan_candidates(frequency[:, MID], n)
    first = min(candidates, key=lambda band: abs(frequency[band, MID] - n * F_REF))
    runner.submit("wake", 0, wake_table, setup, first)
    for band in candidates:
        runner.submit(("ring", band), 0, ring_row_run, setup, grid, band)
    collect_wake(runner, blocks, frequency, first)

    for band in candidates:
        frequency = merge_row(frequency, band, runner.result(("ring", band)))
    band, lock = plan_band(grid, frequency * blocks["ring_settled"], candidates, n, point, setup.vdd)
    blocks["plan_point"] = lock
    log(f"N{n}: band {band} locks at {lock:.3f} VDD on the settled ring, the nearest of bands "
        f"{', '.join(str(candidate) for candidate in candidates)} to the plan's {point:.3f} VDD")
    outer_grid = ring_grid(setup.vdd, blocks["preset"]["taps"], OUTER)
    runner.submit(("ring_outer", band), 0, ring_outer_run, setup, outer_grid, band)
    blocks["ring"] = frequency
    found = runner.result(("ring_outer", band))
    if np.any(np.delete(found, band, axis=0) != 0):
        raise RunError(f"ring: the outer run of band {band} gave other bands")
    blocks["ring_wide_vctl"], blocks["ring_wide"] = wide_table(grid, blocks["ring"], outer_grid, {band: found[band]})
    log(f"ring band {band} from 0.05 to 0.95 VDD (GHz): "
        + " ".join(f"{value / 1e9:.4f}" for value in blocks["ring_wide"][band]))
    return blocks, band


# ---- pll_ctrl in d_cosim ------------------------------------------------------

CTRL_SOURCES = ["rtl/fdiv_counter.sv", "rtl/pll_ctrl.sv", "benches/lock_ctrl.sv"]
CTRL_TOP = "lock_ctrl"

# d_cosim delay from the sensed ref edge to the bridges. The ref node crosses
# mid-rail about 0.1 ns after its source edge, so the bridges start their ramp
# LOGIC_DELAY after the source edge, as the nominal sequence assumes.
CTRL_DELAY = 0.19e-9

# A control arrives within this of the ref edge that sets it.
CONTROL_LATE = 1e-9

STANDBY_LINE = re.compile(r"(?m)^lock_ctrl: standby with band (\d+) icp (\d+) p (\d+) s (\d+),")
COSIM_FAULT = re.compile(r"(?im)^.*(d_cosim failed|cannot open|mismatched xspice/co-simulator|can not be reused"
                         r"|icarus shim failed|impossible delay|event is in the past|time reversal"
                         r"|error: lock_ctrl).*$")


def ctrl_binary(folder):
    """Icarus image of pll_ctrl in its bench wrapper, built in the run folder."""
    binary = os.path.join(folder, f"{CTRL_TOP}.vvp")
    sources = [os.path.join(ROOT, source) for source in CTRL_SOURCES]
    missing = [source for source in sources if not os.path.isfile(source)]
    if missing:
        raise RunError(f"controller: no {', '.join(missing)}")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", CTRL_TOP, "-o", binary, *sources],
                              capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"controller: iverilog cannot run: {error}") from None
    if done.returncode != 0 or not os.path.isfile(binary):
        raise RunError(f"controller: iverilog failed\n{done.stdout}{done.stderr}")
    return binary


def ctrl_card(binary, band, code, n):
    """The d_cosim .model card of the controller, the run's settings as plusargs."""
    p, s = DIVIDES[n]
    arguments = [binary, f"+band={band}", f"+icp={code}", f"+p={p}", f"+s={s}"]
    if any('"' in argument or " " in argument for argument in arguments):
        raise RunError(f"controller: argument {arguments!r} cannot go in a model card")
    listed = " ".join(f'"{argument}"' for argument in arguments)
    return f'.model ctrl d_cosim simulation="ivlng" delay={CTRL_DELAY:.4g}\n+ sim_args=[{listed}]\n'


def check_cosim(output, band, code, n):
    """The controller started in d_cosim and held the run's calibration."""
    fault = COSIM_FAULT.search(output)
    if fault:
        raise RunError(f"controller: {fault.group(0).strip()}")
    found = STANDBY_LINE.findall(output)
    if len(found) != 1:
        raise RunError(f"controller: {len(found)} standby lines from lock_ctrl, so d_cosim did not run it once")
    p, s = DIVIDES[n]
    held = tuple(int(value) for value in found[0])
    if held != (band, code, p, s):
        raise RunError(f"controller: standby with band, icp, p, s {held}, the run asks for {(band, code, p, s)}")


def lock_values(n, stop, probe, ref_step=None, step="20p"):
    """Deck values of the wake run. ref_step moves the ref edges from k = W + 1
    on; None leaves them out, as in the probe."""
    moved_at = stop + 1e-9 if ref_step is None else WAKE_EDGE + (WAKE_CYCLES + 1) * T_REF + ref_step
    pfd_due = WAKE_EDGE + (WAKE_CYCLES + 0.5) * T_REF + LOGIC_DELAY
    return {"wake": WAKE_EDGE, "moved_edge": WAKE_CYCLES + 1, "moved_at": moved_at, "pfd_due": pfd_due,
            "boost_due": pfd_due + logic_default("BOOST_DEFAULT") * T_REF,
            "stop": stop, "step": step, "probe": 1 if probe else 0}


def controls(output):
    (en_vco, rst_div, preset, en_cp, en_pfd, boost_on, boost_off), = rows(output, "controls", 1, 7)
    return {"t_en_vco": en_vco, "t_release": rst_div, "t_preset": preset, "t_en_cp": en_cp,
            "t_en_pfd": en_pfd, "t_boost_on": boost_on, "t_boost_off": boost_off}


def lock_state(output):
    (level,), = rows(output, "lock_state", 1, 1)
    return level


def expected_controls(ref_edges, boost_cycles):
    """The ref edge that each control follows: en_vco rises on k = 0, the
    release group on k = W, en_pfd on the falling edge after it, and boost
    falls on the falling edge boost_cycles later."""
    ref_edges = measure._time_axis(ref_edges, "ref edges")
    falling = WAKE_CYCLES + boost_cycles
    if ref_edges.size <= WAKE_CYCLES:
        raise measure.MeasureError(f"controls: {ref_edges.size} ref edges, the release needs {WAKE_CYCLES + 1}")
    release = ref_edges[WAKE_CYCLES]
    expected = {"t_en_vco": ref_edges[0], "t_release": release, "t_preset": release, "t_en_cp": release,
                "t_boost_on": release, "t_en_pfd": release + T_REF / 2}
    if falling < ref_edges.size:
        expected["t_boost_off"] = ref_edges[falling] + T_REF / 2
    return expected


def check_controls(times, ref_edges, boost_cycles):
    """Each control within CONTROL_LATE after its ref edge; a control whose
    edge is not in the run must not have come."""
    expected = expected_controls(ref_edges, boost_cycles)
    for name, measured in times.items():
        if name not in ("t_en_vco", "t_release", "t_preset", "t_en_cp", "t_en_pfd", "t_boost_on", "t_boost_off"):
            continue
        if name not in expected:
            if measured >= 0:
                raise measure.MeasureError(f"controls: {name} at {measured * 1e9:.3f} ns, before its ref edge")
            continue
        edge = expected[name]
        if not edge < measured <= edge + CONTROL_LATE:
            where = "never" if measured < 0 else f"at {measured * 1e9:.3f} ns"
            raise measure.MeasureError(f"controls: {name} {where}, its ref edge is at {edge * 1e9:.3f} ns")


def run_counts(output):
    points, iterations = TIMING_POINTS.findall(output), ITERATIONS.findall(output)
    if not points or not iterations:
        raise RunError("lock: ngspice printed no time point or iteration count")
    return int(points[-1]), int(iterations[-1])


def locked_ratio(out_edges, ref_edges, start, stop):
    """Output frequency over ref frequency between two ref edges."""
    return measure.frequency(out_edges, start, stop) / measure.frequency(ref_edges, start, stop)


def settled_drift(errors):
    """Slope of a line fitted to the errors, in seconds a cycle."""
    errors = measure._series(errors, "errors", 2)
    return float(np.polyfit(np.arange(errors.size), errors, 1)[0])


def relock_or_never(times, errors, standby_exit):
    """Relock from standby exit by the model's rule, or NEVER_NS."""
    try:
        return measure.relock_time(times, errors, standby_exit, 100e-12, JUDGE_CYCLES) * 1e9
    except measure.MeasureError as error:
        log(f"relock: {error}")
        return NEVER_NS


def analyse(setup, path, n, standby_exit=STANDBY_EXIT):
    table = measure.read_wrdata(path)
    time_axis = measure.column(table, "time")
    half = setup.vdd / 2
    ref = measure.edge_times(time_axis, measure.column(table, "v(ref)"), half)
    fdiv = measure.edge_times(time_axis, measure.column(table, "v(fdiv)"), half)
    out = measure.edge_times(time_axis, measure.column(table, "v(out)"), half)
    paired, error = measure.phase_errors(ref, fdiv)
    if paired.size < JUDGE_CYCLES + 2:
        raise RunError(f"lock: only {paired.size} detector cycles")

    vctl = np.interp(paired, time_axis, measure.column(table, "v(xcore.vctl)"))
    with open(os.path.join(setup.folder, "lock_transient.csv"), "w") as handle:
        handle.write("time_ns,phase_error_ps,vctl_v\n")
        for instant, value, level in zip(paired, error, vctl):
            handle.write(f"{instant * 1e9:.4f},{value * 1e12:.3f},{level:.5f}\n")

    # The spur is read over the judged cycles, and flagged where the error
    # still drifts there, because a settling tail reads as a spur.
    start, stop = paired[-JUDGE_CYCLES], paired[-1]
    locked = out[(out >= start) & (out <= stop)]
    ratio = locked_ratio(out, ref, start, stop)
    drift = settled_drift(error[-JUDGE_CYCLES:])
    return {
        "lock_ps": measure.worst_abs(error[-JUDGE_CYCLES:]) * 1e12,
        "start_ps": abs(error[0]) * 1e12,
        "spur_dbc": measure.spur_dbc(locked, F_REF),
        "spur_settled": 1 if abs(drift) < SETTLED_DRIFT else 0,
        "drift_ps": drift * 1e12,
        "relock_ns": relock_or_never(paired, error, standby_exit),
        "lock_point_vdd": float(np.mean(vctl[-JUDGE_CYCLES:])) / setup.vdd,
        "power_mw": measure.mean_power(time_axis, measure.column(table, "i(vdd)"), setup.vdd, start, stop) * 1e3,
        "ratio": ratio,
        "ratio_error": ratio - n,
    }, paired, error, float(measure.column(table, "v(xcore.vctl)")[0])


def lock(setup, band, code, n, sign):
    """Probe where the ring puts the first fdiv edge, then run the wake to lock
    on transistors with the ref step that gives the planned start error. The
    line that states the step is returned for the log."""
    stop = lock_stop()
    boost_cycles = logic_default("BOOST_DEFAULT")
    card = os.path.join(setup.folder, "ctrl.spice")
    with open(card, "w") as handle:
        handle.write(ctrl_card(ctrl_binary(setup.folder), band, code, n))
    half = setup.vdd / 2

    probe_stop = WAKE_EDGE + (WAKE_CYCLES + 2.1) * T_REF + 5.3e-9
    output = run(setup, "lock", lock_values(n, probe_stop, True), tag="probe", inputs=(card,))
    check_cosim(output, band, code, n)
    times = controls(output)
    table = measure.read_wrdata(deck_file(setup, "probe", "probe.txt"))
    time_axis = measure.column(table, "time")
    ref = measure.edge_times(time_axis, measure.column(table, "v(ref)"), half)
    check_controls(times, ref, boost_cycles)
    fdiv = measure.edge_times(time_axis, measure.column(table, "v(fdiv)"), half)
    fdiv = fdiv[fdiv > times["t_release"]]
    if fdiv.size < 1:
        raise RunError("probe: no fdiv edge after the release")
    ref_step = choose_ref_step(float(fdiv[0]), float(ref[0] + (WAKE_CYCLES + 1) * T_REF), sign)
    message = (f"ref edges from k = {WAKE_CYCLES + 1} moved by {ref_step * 1e9:+.3f} ns, planned start error "
               f"{sign * START_ERROR * 1e12:+.0f} ps")

    output = run(setup, "lock", lock_values(n, stop, False, ref_step), tag="lock", inputs=(card,))
    check_cosim(output, band, code, n)
    times = controls(output)
    points, iterations = run_counts(output)
    results, paired, error, vctl0 = analyse(setup, deck_file(setup, "lock", "lock.txt"), n)
    table = measure.read_wrdata(deck_file(setup, "lock", "lock.txt"))
    ref = measure.edge_times(measure.column(table, "time"), measure.column(table, "v(ref)"), half)
    check_controls(times, ref, boost_cycles)
    fdiv = measure.edge_times(measure.column(table, "time"), measure.column(table, "v(fdiv)"), half)
    fdiv = fdiv[fdiv > times["t_release"]]
    if fdiv.size < 1:
        raise RunError("lock: no fdiv edge after the release")
    log("controls from pll_ctrl (ns): " + " ".join(f"{name[2:]} {value * 1e9:.3f}" for name, value in times.items()))
    results["rtl_lock"] = 1 if lock_state(output) > half else 0
    times["t_first_fdiv"] = float(fdiv[0])
    times["t_ref0"] = float(ref[0])
    times["t_wake"] = float(ref[0])
    times["t_stop"] = stop
    times["ref_step"] = ref_step
    return results, paired, error, vctl0, times, {"lock_points": points, "lock_iterations": iterations}, message


def agreement(transistor_times, transistor_errors, model_times, model_errors, tolerance=1e-9):
    """Worst difference of the detector error, paired cycle by cycle on the
    ref edge, in percent of the transistor run's first error."""
    transistor_times = measure._series(transistor_times, "transistor times")
    transistor_errors = measure._series(transistor_errors, "transistor errors", transistor_times.size)
    model_times = measure._series(model_times, "model times")
    model_errors = measure._series(model_errors, "model errors", model_times.size)
    if transistor_errors.size != transistor_times.size or model_errors.size != model_times.size:
        raise measure.MeasureError("agreement: times and errors differ in length")
    if transistor_errors[0] == 0:
        raise measure.MeasureError("agreement: the transistor run starts with no error")
    worst = 0.0
    for instant, value in zip(transistor_times, transistor_errors):
        nearest = int(np.argmin(np.abs(model_times - instant)))
        if abs(model_times[nearest] - instant) > tolerance:
            raise measure.MeasureError(f"agreement: no model cycle at {instant * 1e9:.2f} ns")
        worst = max(worst, abs(model_errors[nearest] - value))
    return 100 * worst / abs(transistor_errors[0])
