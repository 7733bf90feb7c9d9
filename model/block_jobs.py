# ---------------------------------------------------------------------------
# block_jobs.py: block measurements on the runner and the parameter file
# ---------------------------------------------------------------------------

import numpy as np

from job_runner import RunError, log
from block_tables import (CAP_KINDS, FILTER_FRACTIONS, FILTER_SWEEP, F_REF, ICP_OFFSET, MID, OUTER,
                          ZERO_CODES, boost_off_table, code_ranges, delivery_delay, divider_table, exact_mids,
                          filter_table, fit_filter, full_bands, merge_pump, merge_row, pfd_table,
                          preset_resistance, preset_table, pump_cap_run, pump_capacitance, pump_on_run,
                          pump_table, moved_reach_bands, ring_grid, ring_outer_run, ring_row_run, ring_table,
                          collect_wake, wake_table, wide_table, zero_offset_table)
from calibration import band_search


# ---- block measurements -------------------------------------------------------

def start_tables(setup, runner, fractions=FILTER_FRACTIONS):
    """Tables that need nothing from the ring."""
    runner.submit("preset", 0, preset_table, setup)
    runner.submit("filter", 2, filter_table, setup, fractions)
    runner.submit("pfd", 2, pfd_table, setup)
    runner.submit("divider", 2, divider_table, setup)


def ring_blocks(setup, runner, targets, wake_n, early=None):
    """Preset taps, ring table and the ring's wake.

    The mid-rail column runs first. The wake then runs in the band that the
    search picks for wake_n, beside the rows of the bands in reach of
    targets with the ring moved by up to MOVED_SPREAD either way, each row a
    run of its own, and each of those rows again on the OUTER grid. early(blocks, table) is called once the wake is in, with the table as far as it is
    known (the mid-rail column).
    """
    blocks = {"preset": runner.result("preset")}
    grid = ring_grid(setup.vdd, blocks["preset"]["taps"])
    outer_grid = ring_grid(setup.vdd, blocks["preset"]["taps"], OUTER)
    blocks["ring_vctl"] = grid
    runner.submit("ring", 0, ring_table, setup, grid, targets, False)
    frequency = runner.result("ring")
    log("ring at the mid-rail tap (GHz): " + " ".join(f"{value / 1e9:.4f}" for value in frequency[:, MID]))

    band, _ = band_search(frequency[:, MID], wake_n)
    runner.submit("wake", 0, wake_table, setup, band)
    # the row nearest the wake's ratio first, as the noise runs wait for it
    reach = sorted(moved_reach_bands(exact_mids(setup), targets),
                   key=lambda row: abs(frequency[row, MID] - wake_n * F_REF))
    for row in reach:
        runner.submit(("ring", row), 1, ring_row_run, setup, grid, row)
    for row in reach:
        runner.submit(("ring_outer", row), 1, ring_outer_run, setup, outer_grid, row)
    collect_wake(runner, blocks, frequency, band)
    if early:
        early(blocks, frequency)

    for row in sorted(reach):
        frequency = merge_row(frequency, row, runner.result(("ring", row)))
    blocks["ring"] = frequency
    outer = {}
    for row in sorted(reach):
        found = runner.result(("ring_outer", row))
        if np.any(np.delete(found, row, axis=0) != 0):
            raise RunError(f"ring: the outer run of band {row} gave other bands")
        outer[row] = found[row]
    blocks["ring_wide_vctl"], blocks["ring_wide"] = wide_table(grid, frequency, outer_grid, outer)
    for band in full_bands(blocks["ring_wide"]):
        log(f"ring band {band} from 0.05 to 0.95 VDD (GHz): "
            + " ".join(f"{value / 1e9:.4f}" for value in blocks["ring_wide"][band]))
    return blocks


def start_pump(setup, runner, codes):
    """One run a pump code, since every point of the deck's sweeps is solved
    from its own start, whatever the codes run with it."""
    for code in codes:
        runner.submit(("pump", code), 1, pump_table, setup, code, code)


def pump_blocks(runner, blocks, codes, fill=True):
    parts = [(code, code, runner.result(("pump", code))) for code in codes]
    blocks["pump_vctl"], blocks["pump"], blocks["pump_codes"] = merge_pump(parts, fill)
    blocks["pump_filled"] = fill


def table_blocks(runner, blocks):
    """Filter fit, preset switches, detector and divider."""
    sweeps = runner.result("filter")
    blocks["filter"] = sweeps
    conductance, resistance, c1, c2 = fit_filter(FILTER_SWEEP, sweeps[(0, 0.5)])
    _, resistance_boost, _, _ = fit_filter(FILTER_SWEEP, sweeps[(1, 0.5)])
    blocks.update(r=resistance, r_boost=resistance_boost, c1=c1, c2=c2, g_leak=max(conductance, 0.0))
    blocks["preset_r"] = preset_resistance(blocks["preset"]["thevenin"], resistance)
    blocks["t_reset"] = runner.result("pfd")
    blocks["t_div"] = runner.result("divider")
    log(f"R {resistance / 1e3:.2f} k (boost {resistance_boost / 1e3:.2f} k), C1 {c1 * 1e12:.2f} p, "
        f"C2 {c2 * 1e12:.3f} p, G {conductance:.3g} S, preset taps "
        + " ".join(f"{tap:.4f}" for tap in blocks["preset"]["taps"])
        + f" V through {blocks['preset_r'] / 1e3:.2f} k, reset pulse {blocks['t_reset'] * 1e12:.0f} ps, "
        f"divider latency {blocks['t_div'] * 1e12:.0f} ps")


def start_timing(setup, runner, blocks, code):
    """Pump-on and boost-off decks at code with vctl at the 10 tap, and the
    chain's charge at zero offset, which does not depend on the code run."""
    tap = float(blocks["preset"]["taps"][1])
    runner.submit("zero_offset", 1, zero_offset_table, setup)
    runner.submit("boost_off", 0, boost_off_table, setup, code, tap)
    runner.submit("pump_on", 1, pump_on_run, setup, code, tap)
    runner.submit("pump_cap", 1, pump_cap_run, setup, code)


def timing_blocks(runner, blocks, code):
    """Pump delay after enable and excess charge at boost off."""
    tap = float(blocks["preset"]["taps"][1])
    final = float(np.interp(tap, blocks["pump_vctl"], blocks["pump"][("up", 0)][code]))
    time_axis, current, enable = runner.result("pump_on")
    blocks["t_cp_on"] = delivery_delay(time_axis, current, enable, final)
    blocks["q_boost_fall"], blocks["q_boost_next"] = runner.result("boost_off")
    blocks["pump_cap"] = pump_capacitance(runner.result("pump_cap"), blocks["pump_vctl"])
    blocks["zero_vctl"], blocks["zero_charge"] = runner.result("zero_offset")
    middle = int(np.argmin(np.abs(blocks["pump_vctl"] - tap)))
    log(f"pump at code {code} adds " + ", ".join(
        f"{direction}{' boosted' if boost else ''} {blocks['pump_cap'][(direction, boost)][middle] * 1e15:.0f} fF"
        for direction, boost in CAP_KINDS) + f" at vctl while it drives, {blocks['pump_vctl'][middle]:.3f} V")
    log(f"pump at code {code}: on after {blocks['t_cp_on'] * 1e9:.1f} ns, boost off adds "
        f"{blocks['q_boost_fall'] * 1e15:.2f} fC at the edge and {blocks['q_boost_next'] * 1e15:.2f} fC after")


# ---- parameter file -----------------------------------------------------------

def number_text(value):
    return f"{float(value):.9g}"


def parameter_text(blocks, corner, vdd, origin):
    """The model's parameter file, first comment naming the run that made it."""
    codes = ", ".join(f"{first}" if first == last else f"{first} to {last}"
                      for first, last in code_ranges(blocks["pump_codes"]))
    if blocks.get("pump_filled", True):
        pump_note = f"# pump rows simulated at codes {codes}, the others interpolated linearly in {ICP_OFFSET} + code"
    else:
        pump_note = f"# pump rows simulated at codes {codes}, the others hold 0"
    lines = [f"# {origin}",
             "# ring rows hold 0 at points the run did not simulate",
             pump_note,
             f"corner {corner}", f"vdd {number_text(vdd)}", f"f_ref {number_text(F_REF)}",
             f"r {number_text(blocks['r'])}", f"r_boost {number_text(blocks['r_boost'])}",
             f"c1 {number_text(blocks['c1'])}", f"c2 {number_text(blocks['c2'])}",
             f"g_leak {number_text(blocks['g_leak'])}",
             "preset_v " + " ".join(number_text(tap) for tap in blocks["preset"]["taps"]),
             f"preset_r {number_text(blocks['preset_r'])}",
             f"t_reset {number_text(blocks['t_reset'])}", f"t_div {number_text(blocks['t_div'])}",
             f"t_cp_on {number_text(blocks['t_cp_on'])}",
             f"ring_settled {number_text(blocks['ring_settled'])}",
             f"q_boost_fall {number_text(blocks['q_boost_fall'])}",
             f"q_boost_next {number_text(blocks['q_boost_next'])}",
             "ring_vctl " + " ".join(number_text(level) for level in blocks.get("ring_wide_vctl", blocks["ring_vctl"]))]
    lines += [f"f {band} " + " ".join(number_text(value) for value in blocks.get("ring_wide", blocks["ring"])[band])
              for band in range(32)]
    lines.append("pump_vctl " + " ".join(number_text(level) for level in blocks["pump_vctl"]))
    for key, kind in (("up", ("up", 0)), ("dn", ("dn", 0)), ("up_boost", ("up", 1)), ("dn_boost", ("dn", 1))):
        lines += [f"{key} {code} " + " ".join(number_text(value) for value in blocks["pump"][kind][code])
                  for code in range(32)]
    for key, kind in zip(("cap_up", "cap_dn", "cap_up_boost", "cap_dn_boost"), CAP_KINDS):
        lines.append(f"{key} " + " ".join(number_text(value) for value in blocks["pump_cap"][kind]))
    lines.append("q_zero_vctl " + " ".join(number_text(level) for level in blocks["zero_vctl"]))
    for boost in (0, 1):
        for code in ZERO_CODES:
            lines.append(f"q_zero{'_boost' if boost else ''}_code{code} "
                         + " ".join(number_text(value) for value in blocks["zero_charge"][(boost, code)]))
    lines.append("wake_t " + " ".join(number_text(value) for value in blocks["wake_t"]))
    lines.append("wake_ratio " + " ".join(number_text(value) for value in blocks["wake_ratio"]))
    return "\n".join(lines) + "\n"
