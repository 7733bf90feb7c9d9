#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_budget.py: phase noise and random jitter estimate by source
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import measure  # noqa: E402
import ring_figures  # noqa: E402

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

BAND_LOW, BAND_HIGH = 10e3, 25e6
STAGES = 3

# A 2 fC kick moves the ring by 1 ps at most, and twice the charge gives
# twice the step within a few percent.
KICK_CHARGE = 2e-15
KICK_COUNT = 16
KICK_GAP = 3
KICK_SETTLE = 20e-9
KICK_STEPS = 100
KICK_WINDOW = (1.5, 0.3)
LINEARITY = 0.1

BIAS_POINTS = 12
GRID = 360

# Reference crystal oscillator, an assumption of the budget
CRYSTAL_1K = -130.0
CRYSTAL_FLOOR = -155.0

# Supply noise at the ring's pins (V/sqrt(Hz)), an assumption of the budget:
# a regulated 1.8 V rail from the chip's own regulator, white from 10 kHz to
# 25 MHz. The pushing runs move every supply this far either side (V).
SUPPLY_DENSITY = 20e-9
SUPPLY_STEP    = 0.025

SOURCES = ["ring", "pump", "resistor", "reference", "supply"]


TIMEPOINTS = re.compile(r"(?m)^\s*Accepted timepoints\s*=\s*(\d+)")


class NoiseError(RuntimeError):
    pass


def timepoints(output, name):
    """Accepted transient time points of a deck's whole session."""
    found = TIMEPOINTS.findall(output)
    if not found:
        raise NoiseError(f"{name}: no count of accepted time points")
    return int(found[-1])


# ---------------------------------------------------------------------------
# Ring netlist
# ---------------------------------------------------------------------------

def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined)
    if not match:
        raise NoiseError(f"no subcircuit {name} in the cell netlist")
    return match.group(0).splitlines()


def stage_nodes(lines):
    """The ring's three stage outputs, starting at n1.

    Every MOS device links its gate to its drain. The ring is the one loop of
    three such links through n1; spare loads hang off it and close no loop.
    """
    links = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith(("xm", "m")):
            continue
        if "fet" not in fields[5].lower():
            continue
        drain, gate = fields[1].lower(), fields[2].lower()
        if drain != gate:
            links.setdefault(gate, set()).add(drain)
    loops = [(second, third) for second in links.get("n1", ())
             for third in links.get(second, ()) if "n1" in links.get(third, ())
             and len({"n1", second, third}) == STAGES]
    if len(loops) != 1:
        raise NoiseError(f"ring: {len(loops)} loops of three stages through n1, expected 1")
    return ["n1", *loops[0]]


def probe_cells(cells, folder):
    """The cell netlist with vco_probe added, the ring with its stages as ports."""
    if not os.path.isfile(cells):
        raise NoiseError(f"no cell netlist {cells}")
    with open(cells) as handle:
        text = handle.read()
    lines = subcircuit(text, "vco")
    stages = stage_nodes(lines)
    header = lines[0].split()
    if set(stages) & {port.lower() for port in header[2:]}:
        raise NoiseError("ring: a stage output is already a port of vco")
    probe = [" ".join([".subckt", "vco_probe", *header[2:], *stages])] + lines[1:]
    path = os.path.join(folder, "noise_cells.spice")
    with open(path, "w") as handle:
        handle.write(text.rstrip() + "\n\n* ring with its stage outputs as ports\n" + "\n".join(probe) + "\n")
    return path, stages


def band_values(band):
    if not (isinstance(band, (int, np.integer)) and 0 <= band < 32):
        raise NoiseError(f"band {band!r} is not a code from 0 to 31")
    return {f"b{bit}": (int(band) >> bit) & 1 for bit in range(5)}


# ---------------------------------------------------------------------------
# Impulse sensitivity
# ---------------------------------------------------------------------------

def crossings(time, signal, threshold):
    """Rising and falling threshold crossings, merged in time order."""
    both = np.concatenate([measure.edge_times(time, signal, threshold, rising=True),
                           measure.edge_times(time, signal, threshold, rising=False)])
    return np.sort(both)


def kick_response(reference, kicked, kick_times, period, window=KICK_WINDOW):
    """Phase step (rad) after each kick, from matched crossing times.

    Crossings of the kicked run are paired with the reference run's. The
    shift is averaged over the settled crossings before and after each kick,
    and a delay counts as a negative phase.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    if reference.size < 4 or kicked.size < 4:
        raise NoiseError("kicks: too few crossings")
    nearest = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    before, after = kicked[nearest - 1], kicked[nearest]
    paired = np.where(reference - before <= after - reference, before, after)
    shift = paired - reference
    if np.any(np.abs(shift) > period / 12):
        raise NoiseError("kicks: a crossing moved by more than a twelfth of a period")

    steps = []
    kick_times = np.asarray(kick_times, dtype=float)
    bounds = np.concatenate([kick_times, [np.inf]])
    start = -np.inf
    for index, moment in enumerate(kick_times):
        ahead = (reference > max(start, moment - (KICK_GAP - window[0]) * period)) & (reference < moment - period / 4)
        behind = (reference > moment + window[0] * period) & (reference < bounds[index + 1] - window[1] * period)
        if not ahead.any() or not behind.any():
            raise NoiseError(f"kicks: no settled crossings around the kick at {moment:g} s")
        steps.append(np.mean(shift[behind]) - np.mean(shift[ahead]))
        start = moment + window[0] * period
    return -2 * math.pi * np.array(steps) / period


def kick_phases(rising, moments):
    """Fraction of the cycle at each moment, counted from the last rising n1 crossing."""
    rising = np.asarray(rising, dtype=float)
    index = np.searchsorted(rising, moments) - 1
    if np.any(index < 0) or np.any(index + 1 >= rising.size):
        raise NoiseError("kicks: a kick lies outside the ring's settled cycles")
    return (moments - rising[index]) / (rising[index + 1] - rising[index])


KICK_RUNS = ["reference", "single", "double"]


def kick_tag(band, run):
    return f"noise_kicks_{band}_{KICK_RUNS[run]}"


def kick_run(setup, cells, band, vctl, run):
    """One of the three kick runs (reference, one charge, twice the charge).
    Returns its output."""
    values = {"vctl": float(vctl), **band_values(band), "gap": KICK_GAP, "kicks": KICK_COUNT,
              "settle": KICK_SETTLE, "charge": KICK_CHARGE, "steps": KICK_STEPS, "kick_run": run}
    return decks.run_deck("noise_kicks", setup.folder, setup.header, cells, values, kick_tag(band, run))


def kick_points(outputs):
    """Accepted time points of the three kick runs, their shared period run once."""
    total = 0
    for index, output in enumerate(outputs):
        found = [int(count) for count in TIMEPOINTS.findall(output)]
        if len(found) != 2 or found[1] < found[0]:
            raise NoiseError(f"kicks: {len(found)} counts of accepted time points in run {KICK_RUNS[index]}")
        total += found[1] - found[0] + (found[0] if index == 0 else 0)
    return total


def kick_schedule(output):
    """Period, kick spacing, first kick and kick count of a kick run."""
    (period, spacing, first, count), = decks.rows(output, "kick_schedule", 1, 4)
    count = int(round(count))
    if count != KICK_COUNT or not 0 < period < spacing:
        raise NoiseError(f"kicks: schedule of {count} kicks at {spacing:g} s for a period of {period:g} s")
    decks.rows(output, "kick_runs", 1, 1)
    return float(period), float(spacing), float(first), count


def kick_reference(setup, band, output):
    """The reference run's table, its rising n1 crossings, the period and
    the first kick: what the bias points are taken from."""
    period, _, first, _ = kick_schedule(output)
    table = measure.read_wrdata(os.path.join(setup.folder, kick_tag(band, 0), "kicks_reference.txt"))
    time = measure.column(table, "time")
    rising = measure.edge_times(time, measure.column(table, "v(stage1)"), setup.vdd / 2)
    return {"period": period, "first": first, "reference": table, "rising": rising}


def ring_kicks(setup, cells, band, vctl, outputs=None):
    """Impulse sensitivity of each stage output, in rad per coulomb, from the
    three kick runs (run here unless their outputs are given)."""
    if outputs is None:
        outputs = [kick_run(setup, cells, band, vctl, run) for run in range(len(KICK_RUNS))]
    if len(outputs) != len(KICK_RUNS):
        raise NoiseError(f"kicks: {len(outputs)} runs, expected {len(KICK_RUNS)}")
    schedules = [kick_schedule(output) for output in outputs]
    if any(schedule != schedules[0] for schedule in schedules):
        raise NoiseError("kicks: the runs measured different periods")
    period, spacing, first, count = schedules[0]
    points = kick_points(outputs)

    found = kick_reference(setup, band, outputs[0])
    runs = {"reference": found["reference"]}
    runs.update({name: measure.read_wrdata(os.path.join(setup.folder, kick_tag(band, index), f"kicks_{name}.txt"))
                 for index, name in enumerate(KICK_RUNS) if index > 0})
    half = setup.vdd / 2

    def edges(table):
        time = measure.column(table, "time")
        return np.sort(np.concatenate([crossings(time, measure.column(table, f"v(stage{stage})"), half)
                                       for stage in range(1, STAGES + 1)]))

    reference = edges(runs["reference"])
    rising = found["rising"]

    # pulse centre: delay, 5 ps rise and half the 10 ps top
    moments = first + np.arange(STAGES * count) * spacing + 10e-12
    ends = {name: measure.column(table, "time")[-1] - period / 4 for name, table in runs.items()}
    single = kick_response(reference[reference < ends["single"]], edges(runs["single"]), moments, period)
    double = kick_response(reference[reference < ends["double"]], edges(runs["double"]), moments[:count], period)
    error = np.linalg.norm(double - 2 * single[:count]) / np.linalg.norm(2 * single[:count])
    if not error <= LINEARITY:
        raise NoiseError(f"kicks: twice the charge moves the phase {error:.1%} away from twice the step")

    phases = kick_phases(rising, moments)
    stage = np.arange(STAGES * count) % STAGES
    return {
        "period": period,
        "phases": [phases[stage == index] for index in range(STAGES)],
        "sensitivity": [single[stage == index] / KICK_CHARGE for index in range(STAGES)],
        "linearity": float(error),
        "reference": runs["reference"],
        "rising": rising,
        "first": first,
        "timepoints": points,
    }


def bias_points(kicks, vdd, count=BIAS_POINTS):
    """Stage voltages at evenly spaced points of one settled cycle before the kicks."""
    rising = kicks["rising"]
    settled = rising[rising < kicks["first"] - kicks["period"]]
    if settled.size < 3:
        raise NoiseError("kicks: fewer than three ring cycles before the first kick")
    start, stop = settled[-2], settled[-1]
    moments = start + (stop - start) * np.arange(count) / count
    table = kicks["reference"]
    time = measure.column(table, "time")
    points = np.array([np.interp(moments, time, measure.column(table, f"v(stage{stage})"))
                       for stage in range(1, STAGES + 1)]).T
    if np.any(points < -0.1 * vdd) or np.any(points > 1.1 * vdd):
        raise NoiseError("kicks: stage voltages outside the supply")
    return np.arange(count) / count, np.clip(points, 0, vdd)


# ---------------------------------------------------------------------------
# Device noise
# ---------------------------------------------------------------------------

def read_spectra(path):
    """Noise amplitude of each device from a wrdata table of a noise plot.

    Returns the frequencies, the total and the flicker spectra (A^2/Hz, one
    row a device) and the device names. The devices' sum must give the total
    that ngspice reports.
    """
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: no spectrum rows")
    names = lines[0]
    if any(len(row) != len(names) for row in lines[1:]):
        raise NoiseError(f"{path}: rows and header differ in width")
    try:
        data = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: not a number") from None

    columns = {}
    for index, name in enumerate(names):
        if name.startswith(("onoise.", "onoise_")) and name not in ("onoise_spectrum", "onoise_total"):
            if name in columns:
                raise NoiseError(f"{path}: column {name} repeated")
            columns[name] = data[:, index]
    if "onoise_spectrum" not in names or "frequency" not in names:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum column")
    total = data[:, names.index("onoise_spectrum")]
    frequency = data[:, names.index("frequency")]

    def generator(name):
        return any(name[:cut] in columns for cut, mark in enumerate(name) if mark in "._" and cut > 7)

    devices = sorted(name for name in columns if not generator(name))
    if not devices:
        raise NoiseError(f"{path}: no device spectra")

    # ngspice gives NaN channel noise for a switch held at exactly zero
    # drain-source voltage (an idle band switch) and leaves it out of the
    # device total. Such a generator is let through, since the devices must
    # still add up to the total below. Every column used must be finite.
    used = {"frequency", "onoise_spectrum", *devices, *(name + ".1overf" for name in devices),
            *(name + "_1overf" for name in devices)}
    for index, name in enumerate(names):
        if not np.all(np.isfinite(data[:, index])):
            if name in used or not generator(name):
                raise NoiseError(f"{path}: column {name} holds NaN or infinity")
    power = np.array([columns[name] ** 2 for name in devices])
    flicker = np.array([(columns.get(name + ".1overf", columns.get(name + "_1overf", 0 * frequency))) ** 2
                        for name in devices])
    if not np.allclose(power.sum(axis=0), total ** 2, rtol=0.02, atol=0):
        raise NoiseError(f"{path}: device spectra do not add up to the total")
    return frequency, power, flicker, devices


def ring_noise_point(setup, cells, band, vctl, points, index):
    """Stage capacitances and device noise spectra of one bias point."""
    values = {"vctl": float(vctl), **band_values(band),
              **{f"hold{stage + 1}": float(points[index, stage]) for stage in range(STAGES)}}
    tag = f"noise_ring_{band}_{index}"
    output = decks.run_deck("noise_ring", setup.folder, setup.header, cells, values, tag)
    decks.rows(output, "noise_runs", 1, 1)
    farad = decks.rows(output, "stage_farad", STAGES, 2)[:, 1]
    spectra = [read_spectra(os.path.join(setup.folder, tag, f"noise_stage{stage + 1}.txt"))
               for stage in range(STAGES)]
    return farad, spectra


def ring_noise(setup, cells, band, vctl, points, workers=2, results=None):
    """Device noise into each stage output at each bias point (run here
    unless the points' results are given, in point order).

    Returns the frequencies and arrays of total and flicker power indexed
    [device, stage, point, frequency] in A^2/Hz, and the stage capacitances.
    """
    if results is None:
        results = parallel(lambda index: ring_noise_point(setup, cells, band, vctl, points, index),
                           range(len(points)), workers)
    if len(results) != len(points):
        raise NoiseError(f"ring noise: {len(results)} results for {len(points)} bias points")
    frequency, _, _, devices = results[0][1][0]
    shape = (len(devices), STAGES, len(points), frequency.size)
    power, flicker = np.zeros(shape), np.zeros(shape)
    for index, (_, spectra) in enumerate(results):
        for stage, (hertz, total, slow, names) in enumerate(spectra):
            if names != devices or not np.allclose(hertz, frequency):
                raise NoiseError("ring noise: runs differ in devices or frequencies")
            power[:, stage, index] = total
            flicker[:, stage, index] = slow
    farads = np.array([farad for farad, _ in results])
    return frequency, power, flicker, devices, farads


def parallel(function, items, workers):
    items = list(items)
    if workers <= 1:
        return [function(item) for item in items]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))


# ---------------------------------------------------------------------------
# Ring phase noise
# ---------------------------------------------------------------------------

def periodic(phases, values, grid):
    """Values sampled at phases of a cycle, linearly interpolated on a grid."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    return np.interp(grid, phases[order], values[order], period=1.0)


def ring_phase_noise(sensitivity, white, flicker, noise_frequencies, offsets):
    """Free-running phase noise L(f) of the ring from its impulse sensitivity.

    sensitivity[stage, x] is the phase step per charge (rad/C) on a uniform
    grid of one cycle, white[device, stage, x] the white noise current
    (A^2/Hz) and flicker[device, stage, x, frequency] the flicker noise at
    noise_frequencies. White noise enters through the mean square of the
    noise-weighted sensitivity, flicker noise through its mean. A device that
    feeds several stages adds its currents coherently.

    Returns the white and the flicker parts of L at the offsets (1/Hz).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    noise_frequencies = np.asarray(noise_frequencies, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if white.shape[1:] != sensitivity.shape or flicker.shape[1:3] != sensitivity.shape:
        raise NoiseError("ring: sensitivity and noise arrays differ in shape")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("ring: negative noise power")

    weighted = np.sum(sensitivity[None] * np.sqrt(white), axis=1)
    white_sum = np.sum(np.mean(weighted ** 2, axis=1))

    slow = np.sum(sensitivity[None, :, :, None] * np.sqrt(flicker), axis=1)
    flicker_sum = np.sum(np.mean(slow, axis=1) ** 2, axis=0)

    scale = 8 * math.pi ** 2
    white_part = white_sum / (scale * offsets ** 2)
    flicker_part = loglog(noise_frequencies, flicker_sum / (scale * noise_frequencies ** 2), offsets)
    return white_part, flicker_part


def loglog(frequencies, values, targets):
    """Power-law interpolation, extended beyond the ends by the end slopes."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if np.all(values == 0):
        return np.zeros_like(targets)
    if frequencies.size < 2 or np.any(values <= 0) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError("spectrum: needs two or more rising frequencies with positive values")
    x, y, t = np.log(frequencies), np.log(values), np.log(targets)
    result = np.interp(t, x, y)
    low, high = t < x[0], t > x[-1]
    result[low] = y[0] + (t[low] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    result[high] = y[-1] + (t[high] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return np.exp(result)


def ring_grid(kicks, noise):
    """Sensitivity and device noise of every stage on one grid of the cycle."""
    frequency, power, flicker, devices, farads = noise
    grid = np.arange(GRID) / GRID
    points = np.arange(power.shape[2]) / power.shape[2]
    sensitivity = np.array([periodic(kicks["phases"][stage], kicks["sensitivity"][stage], grid)
                            for stage in range(STAGES)])

    def on_grid(array):
        amplitude = np.sqrt(np.clip(array, 0, None))
        moved = np.moveaxis(amplitude, 2, -1)
        result = np.apply_along_axis(lambda column: periodic(points, column, grid), -1, moved)
        return np.moveaxis(result, -1, 2) ** 2

    white = on_grid(np.clip(power[..., -1] - flicker[..., -1], 0, None))
    return sensitivity, white, on_grid(flicker), frequency


def ring_estimate(kicks, noise, vdd, offsets):
    """Ring L(f) by part, and the rms ISF of the first stage."""
    sensitivity, white, slow, frequency = ring_grid(kicks, noise)
    white_part, flicker_part = ring_phase_noise(sensitivity, white, slow, frequency, offsets)

    farads = noise[4]
    capacitance = np.array([np.median(farads[:, stage][farads[:, stage] > 0]) if np.any(farads[:, stage] > 0)
                            else np.nan for stage in range(STAGES)])
    if not np.all(np.isfinite(capacitance)):
        raise NoiseError("ring: no positive stage capacitance")
    gamma = sensitivity[0] * capacitance[0] * vdd
    return white_part, flicker_part, {
        "gamma_rms": float(np.sqrt(np.mean(gamma ** 2))),
        "stage_ff": float(capacitance[0] * 1e15),
    }


def ring_devices(kicks, noise, path, offset=1e6):
    """Each device's share of the ring's L at one offset, largest first, as CSV."""
    sensitivity, white, slow, frequency = ring_grid(kicks, noise)
    rows = []
    for index, name in enumerate(noise[3]):
        parts = ring_phase_noise(sensitivity, white[index:index + 1], slow[index:index + 1], frequency,
                                 np.array([offset]))
        rows.append((name, parts[0][0], parts[1][0]))
    total = sum(white + flicker for _, white, flicker in rows)
    rows.sort(key=lambda row: row[1] + row[2], reverse=True)
    with open(path, "w") as handle:
        handle.write("device,white_dbc_hz,flicker_dbc_hz,share_pct\n")
        for name, white, flicker in rows:
            handle.write(f"{name},{10 * math.log10(max(white, 1e-300)):.2f},"
                         f"{10 * math.log10(max(flicker, 1e-300)):.2f},{100 * (white + flicker) / total:.2f}\n")


# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

def pump_noise(setup, cells, code, vctl, tag="noise_pump"):
    """Reset pulse width and the held pump's noise current, on and off."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < 32):
        raise NoiseError(f"pump code {code!r} is not a code from 0 to 31")
    values = {"vctl": float(vctl), **{f"c{bit}": (int(code) >> bit) & 1 for bit in range(5)}}
    output = decks.run_deck("noise_pump", setup.folder, setup.header, cells, values, tag)
    (up, down), = decks.rows(output, "pump_pulse", 1, 2)
    decks.rows(output, "noise_runs", 1, 1)
    points = timepoints(output, "pump")
    work = os.path.join(setup.folder, tag)
    spectra = {}
    for state in ("on", "off"):
        table = measure.read_wrdata(os.path.join(work, f"noise_pump_{state}.txt"))
        spectra[state] = measure.column(table, "onoise_spectrum") ** 2
        frequency = measure.column(table, "frequency")
    if not (0 < up < 2e-9 and 0 < down < 2e-9):
        raise NoiseError(f"pump: reset pulses of {up:g} and {down:g} s")
    return {"t_on": float((up + down) / 2), "frequency": frequency, "timepoints": points, **spectra}


def pump_current_noise(pump, f_ref, offsets):
    """Pump noise current averaged over a reference cycle (A^2/Hz).

    The switches pass the sources' noise for t_on in each cycle. White noise
    is scaled by that duty, flicker noise, which is slow against the cycle, by
    its square.
    """
    duty = pump["t_on"] * f_ref
    if not 0 < duty < 0.5:
        raise NoiseError(f"pump: duty {duty:g} out of range")
    frequency, on, off = pump["frequency"], pump["on"], pump["off"]
    white = on[-1]
    slow = np.clip(on - white, 0, None)
    slow_part = loglog(frequency[:-1], slow[:-1], offsets) if np.all(slow[:-1] > 0) else 0 * offsets
    return duty * white + duty ** 2 * slow_part + (1 - duty) * loglog(frequency, off, offsets)


# ---------------------------------------------------------------------------
# Supply
# ---------------------------------------------------------------------------

def supply_tag(band):
    return f"noise_supply_{band}"


def supply_pushing(setup, cells, band, vctl, f_out):
    """Ring frequency change per volt of supply (Hz/V) at band and vctl, from
    two short runs with every supply moved SUPPLY_STEP either side of the
    corner's."""
    if not (isinstance(f_out, (int, float, np.number)) and math.isfinite(f_out) and f_out > 0):
        raise NoiseError(f"supply: output frequency {f_out!r} is not a positive number")
    values = {"vctl": float(vctl), **band_values(band), "supply_step": SUPPLY_STEP, "period": 1 / f_out}
    output = decks.run_deck("noise_supply", setup.folder, setup.header, cells, values, supply_tag(band))
    runs = decks.rows(output, "supply_run", 2, 3)
    try:
        slope, _ = ring_figures.pushing(runs[:, 0], runs[:, 2], runs[:, 1], setup.vdd)
    except measure.MeasureError as error:
        raise NoiseError(f"supply: {error}") from None
    return float(slope)


def supply_noise(offsets, pushing, density=SUPPLY_DENSITY):
    """Free-running L(f) (1/Hz) that white supply noise gives the ring
    through its pushing (Hz/V)."""
    if isinstance(pushing, bool) or not (isinstance(pushing, (int, float, np.number)) and math.isfinite(pushing)):
        raise NoiseError(f"supply pushing {pushing!r} is not a number")
    return (density * pushing / np.asarray(offsets, dtype=float)) ** 2 / 2


# ---------------------------------------------------------------------------
# Loop shaping
# ---------------------------------------------------------------------------

def filter_impedance(offsets, r, c1, c2, impedance=None, frequencies=None):
    """Impedance at vctl, measured when given, else R in series with C1, all across C2."""
    offsets = np.asarray(offsets, dtype=float)
    if impedance is None:
        s = 2j * math.pi * offsets
        return (1 + s * r * c1) / (s * (c1 + c2) + s ** 2 * r * c1 * c2)
    impedance = np.asarray(impedance, dtype=complex)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != impedance.shape or frequencies.size < 2:
        raise NoiseError("loop: impedance and frequencies differ in length")
    if not (np.all(np.isfinite(impedance)) and np.all(np.diff(frequencies) > 0)):
        raise NoiseError("loop: impedance holds NaN, or frequencies do not rise")
    if offsets.min() < frequencies[0] * 0.999 or offsets.max() > frequencies[-1] * 1.001:
        raise NoiseError("loop: offsets reach beyond the measured impedance")
    position = np.log10(offsets)
    magnitude = np.interp(position, np.log10(frequencies), np.log(np.abs(impedance)))
    angle = np.interp(position, np.log10(frequencies), np.unwrap(np.angle(impedance)))
    return np.exp(magnitude + 1j * angle)


def open_loop(offsets, icp, kvco, n, impedance):
    """Icp Kvco Z / (s N), with Kvco in Hz/V."""
    return icp * kvco * impedance / (2j * math.pi * np.asarray(offsets, dtype=float) * n)


def shaped(offsets, icp, kvco, n, r, c1, c2, impedance, ring, pump_current, temperature, reference, supply):
    """Output L(f) (1/Hz) of each source through the closed loop."""
    offsets = np.asarray(offsets, dtype=float)
    gain = open_loop(offsets, icp, kvco, n, impedance)
    low_pass = np.abs(n * gain / (1 + gain)) ** 2
    high_pass = np.abs(1 / (1 + gain)) ** 2
    s = 2j * math.pi * offsets

    # Resistor noise in series with R reaches vctl through C1 and C2, then
    # the ring integrates it.
    divider = c1 / (c1 + c2 + s * r * c1 * c2)
    resistor = 4 * BOLTZMANN * temperature * r * np.abs(divider * 2 * math.pi * kvco / s / (1 + gain)) ** 2

    return {
        "ring": ring * high_pass,
        "pump": (2 * math.pi / icp) ** 2 * pump_current * low_pass / 2,
        "resistor": resistor / 2,
        "reference": reference * low_pass,
        "supply": supply * high_pass,
    }


def crystal(offsets, at_1k=CRYSTAL_1K, floor=CRYSTAL_FLOOR):
    """Reference L(f): falls 20 dB a decade from its 1 kHz value to a floor."""
    offsets = np.asarray(offsets, dtype=float)
    return 10 ** (at_1k / 10) * (1e3 / offsets) ** 2 + 10 ** (floor / 10)


# ---------------------------------------------------------------------------
# Integration
# ---------------------------------------------------------------------------

def band_grid(low=BAND_LOW, high=BAND_HIGH, points=2001):
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(offsets, density):
    """Trapezoid integral of L over the offsets (rad^2 / 2)."""
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.shape != density.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise NoiseError("integral: offsets must rise and match the density")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("integral: density is negative or not finite")
    return float(np.sum((density[1:] + density[:-1]) * np.diff(offsets)) / 2)


def jitter(offsets, density, f_out):
    """RMS jitter (s) of a carrier at f_out from its single-sideband L(f)."""
    return math.sqrt(2 * integrate(offsets, density)) / (2 * math.pi * f_out)


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

def header_temperature(header):
    """Temperature of the corner (K) from the header's .temp line."""
    if not os.path.isfile(header):
        raise NoiseError(f"no header {header}")
    with open(header) as handle:
        found = re.findall(r"(?im)^\s*\.temp\s+([-+0-9.eE]+)\s*$", handle.read())
    if len(found) != 1:
        raise NoiseError(f"{header}: {len(found)} .temp lines, expected 1")
    return float(found[0]) + CELSIUS


def cpu_minutes(setup, tags):
    """CPU minutes of the runs in the given folders of setup.folder."""
    seconds = 0.0
    for tag in tags:
        work = os.path.join(os.path.abspath(setup.folder), tag)
        if work not in decks.CPU_SECONDS:
            raise NoiseError(f"no CPU time for the run in {tag}")
        seconds += decks.CPU_SECONDS[work]
    return seconds / 60


def write_table(path, offsets, parts):
    names = ["ring_free", *SOURCES, "total"]
    with open(path, "w") as handle:
        handle.write("offset_hz," + ",".join(f"{name}_dbc_hz" for name in names) + "\n")
        for index, offset in enumerate(offsets):
            cells = [f"{10 * math.log10(max(parts[name][index], 1e-300)):.3f}" for name in names]
            handle.write(f"{offset:.6g}," + ",".join(cells) + "\n")


def check_loop(setup, vctl, kvco, icp, r, c1, c2, n, f_ref, icp_code):
    """Refuse loop values that no locked loop has."""
    if icp_code is None:
        raise NoiseError("the pump code (icp_code) is needed to set the held pump")
    for name, value in (("kvco", kvco), ("icp", icp), ("r", r), ("c1", c1), ("c2", c2), ("n", n), ("f_ref", f_ref)):
        if not (isinstance(value, (int, float, np.number)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} must be a positive number, not {value!r}")
    if not 0 < vctl < setup.vdd:
        raise NoiseError(f"vctl {vctl!r} lies outside the supply")


def estimate(setup, band, vctl, kvco, icp, r, c1, c2, n, f_ref=50e6, impedance=None, frequencies=None,
             icp_code=None, workers=2):
    """Random jitter estimate of the locked loop from 10 kHz to 25 MHz.

    The ring's noise comes from its impulse sensitivity (charge kicks) and
    the device noise at points of its cycle, the pump's from .noise with its
    switches held on, scaled by the reset pulse's duty, and the supply's from
    the ring's measured pushing. Every source is shaped by the loop and
    integrated over the band. Writes phase_noise.csv, and each ring device's
    share of L at 1 MHz as ring_devices.csv, into setup.folder.
    """
    check_loop(setup, vctl, kvco, icp, r, c1, c2, n, f_ref, icp_code)
    header_temperature(setup.header)
    os.makedirs(setup.folder, exist_ok=True)
    cells, _ = probe_cells(setup.cells, setup.folder)

    # pump beside the kicks, then the ring's bias points
    runs = range(len(KICK_RUNS))
    if workers > 1:
        with ThreadPoolExecutor(max_workers=1) as pool:
            waiting = pool.submit(pump_noise, setup, setup.cells, icp_code, vctl)
            moved = pool.submit(supply_pushing, setup, cells, band, vctl, n * f_ref)
            kicks = ring_kicks(setup, cells, band, vctl,
                               parallel(lambda run: kick_run(setup, cells, band, vctl, run), runs, workers - 1))
            pump = waiting.result()
            pushing = moved.result()
    else:
        pump = pump_noise(setup, setup.cells, icp_code, vctl)
        pushing = supply_pushing(setup, cells, band, vctl, n * f_ref)
        kicks = ring_kicks(setup, cells, band, vctl)
    _, points = bias_points(kicks, setup.vdd)
    noise = ring_noise(setup, cells, band, vctl, points, workers)

    figures = budget(setup, kicks, noise, pump, kvco, icp, r, c1, c2, n, f_ref, impedance, frequencies,
                     pushing=pushing)
    tags = ["noise_pump", supply_tag(band), *(kick_tag(band, run) for run in runs),
            *(f"noise_ring_{band}_{index}" for index in range(len(points)))]
    figures["noise_cpu_minutes"] = cpu_minutes(setup, tags)
    return figures


def budget(setup, kicks, noise, pump, kvco, icp, r, c1, c2, n, f_ref=50e6, impedance=None, frequencies=None, *,
           pushing):
    """Figures of the estimate from the ring's kicks, noise and supply
    pushing (Hz/V) and the pump's noise, each source shaped by the loop."""
    temperature = header_temperature(setup.header)
    band_offsets = band_grid()
    table_offsets = np.logspace(3, 8, 101)
    if impedance is not None:
        table_offsets = table_offsets[(table_offsets >= frequencies[0]) & (table_offsets <= frequencies[-1])]
    results = {}
    for name, offsets in (("band", band_offsets), ("table", table_offsets)):
        white, slow, isf = ring_estimate(kicks, noise, setup.vdd, offsets)
        ring = white + slow
        parts = shaped(offsets, icp, kvco, n, r, c1, c2, filter_impedance(offsets, r, c1, c2, impedance, frequencies),
                       ring, pump_current_noise(pump, f_ref, offsets), temperature, crystal(offsets),
                       supply_noise(offsets, pushing))
        parts["total"] = sum(parts[source] for source in SOURCES)
        parts["ring_free"] = ring
        results[name] = parts
    write_table(os.path.join(setup.folder, "phase_noise.csv"), table_offsets, results["table"])
    ring_devices(kicks, noise, os.path.join(setup.folder, "ring_devices.csv"))

    f_out = n * f_ref
    figures = {f"rj_{source}_ps": jitter(band_offsets, results["band"][source], f_out) * 1e12 for source in SOURCES}
    figures["rj_ps"] = jitter(band_offsets, results["band"]["total"], f_out) * 1e12
    white, slow, isf = ring_estimate(kicks, noise, setup.vdd, np.array([1e6]))
    figures["ring_l1m_dbc"] = 10 * math.log10(white[0] + slow[0])
    figures["ring_white_l1m_dbc"] = 10 * math.log10(white[0])
    figures["ring_gamma_rms"] = isf["gamma_rms"]
    figures["ring_stage_ff"] = isf["stage_ff"]
    figures["ring_period_ps"] = kicks["period"] * 1e12
    figures["supply_pushing_mhz_v"] = pushing / 1e6
    figures["supply_density_nv"] = SUPPLY_DENSITY * 1e9
    figures["kick_linearity_pct"] = kicks["linearity"] * 100
    figures["t_on_ps"] = pump["t_on"] * 1e12
    figures["noise_timepoints"] = kicks["timepoints"] + pump["timepoints"]
    return figures


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

Setup = decks.Setup


def header_supply(header):
    with open(header) as handle:
        found = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", handle.read())
    if len(found) != 1:
        raise NoiseError(f"{header}: {len(found)} '.param vdd' lines, expected 1")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser(prog="noise_budget.py")
    parser.add_argument("--header", required=True, help="sign-off header: models, .temp, .param vdd")
    parser.add_argument("--cells", required=True, help="one file holding the leaf netlists")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True, help="control voltage at lock (V)")
    parser.add_argument("--kvco", type=float, required=True, help="ring gain at lock (Hz/V)")
    parser.add_argument("--icp", type=float, required=True, help="pump current (A)")
    parser.add_argument("--icp-code", type=int, required=True)
    parser.add_argument("--r", type=float, required=True)
    parser.add_argument("--c1", type=float, required=True)
    parser.add_argument("--c2", type=float, required=True)
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--f-ref", type=float, default=50e6)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    try:
        setup = Setup(os.path.abspath(arguments.header), os.path.abspath(arguments.cells),
                      os.path.abspath(arguments.folder), header_supply(arguments.header), arguments.corner)
        figures = estimate(setup, arguments.band, arguments.vctl, arguments.kvco, arguments.icp, arguments.r,
                           arguments.c1, arguments.c2, arguments.n, arguments.f_ref,
                           icp_code=arguments.icp_code, workers=arguments.workers)
    except (NoiseError, decks.DeckError, measure.MeasureError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
