# ---------------------------------------------------------------------------
# block_tables.py: block decks and the tables read from them
# ---------------------------------------------------------------------------

import math
import os
import re
import threading

import numpy as np

import decks
import measure
from job_runner import RunError, log


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

F_REF = 50e6
T_REF = 1 / F_REF

# ring grid in fractions of VDD; None marks the three preset taps
GRID = [0.30, 0.35, 0.40, None, None, None, 0.60, 0.65, 0.70]
MID = 4

# the same deck's grid past the window, mid-rail tap at MID, for the model's
# bands only; wide boosted pulses take vctl out there
OUTER = [0.05, 0.10, 0.175, 0.25, None, 0.75, 0.825, 0.90, 0.95]
FILTER_FRACTIONS = [0.3, 0.4, 0.5, 0.6, 0.7]
FILTER_SWEEP = np.logspace(3, 9, 61)
TIMING_POINTS = re.compile(r"(?m)^\s*Accepted timepoints\s*=\s*(\d+)")
ITERATIONS = re.compile(r"(?m)^\s*Transient iterations\s*=\s*(\d+)")


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def code_values(prefix, value, width):
    """.param values of a code's bits, most significant first."""
    return {f"{prefix}{width - 1 - index}": bit for index, bit in enumerate(bits(value, width))}


# ---- decks ------------------------------------------------------------------

Setup = decks.Setup


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def snapshot(cells, folder):
    """The cell netlist with its includes copied in, so that every deck of the
    run simulates the same netlists even if they are rebuilt meanwhile."""
    if not os.path.isfile(cells):
        raise RunError(f"no cell netlist {cells}")
    lines = []
    with open(cells) as handle:
        for line in handle:
            found = INCLUDE.match(line)
            if not found:
                lines.append(line)
                continue
            path = os.path.join(os.path.dirname(os.path.abspath(cells)), found.group(1))
            if not os.path.isfile(path):
                raise RunError(f"{cells}: no included file {path}")
            with open(path) as part:
                lines.append(f"* ---- {found.group(1)}\n" + part.read() + "\n")
    path = os.path.join(folder, "cells_snapshot.spice")
    with open(path, "w") as handle:
        handle.write("".join(lines))
    return path


POINTS_LOCK = threading.Lock()


def run(setup, name, values=None, tag=None, inputs=()):
    """Run benches/NAME.sp and add its accepted time points to the count."""
    os.environ.setdefault("ROOT", ROOT)
    try:
        output = decks.run_deck(name, setup.folder, setup.header, setup.cells, values, tag, inputs)
    except decks.DeckError as error:
        raise RunError(str(error)) from None
    counts = TIMING_POINTS.findall(output)
    if counts:
        with POINTS_LOCK:
            setup.points += int(counts[-1])
    return output


def deck_file(setup, tag, name):
    return os.path.join(setup.folder, tag, name)


def rows(output, tag, count, width):
    try:
        return decks.rows(output, tag, count, width)
    except decks.DeckError as error:
        raise RunError(str(error)) from None


# ---- preset taps ----------------------------------------------------------

def preset_resistance(thevenin, series):
    """Switch resistance r from the tap's source resistance at vctl.

    The tap reaches vctl through r and C1's top through another r, and R joins
    the two, so the resistance at vctl is r || (R + r).
    """
    if not (thevenin > 0 and series > 0 and thevenin < series):
        raise RunError(f"preset: source resistance {thevenin:g} with R {series:g}")
    b = series - 2 * thevenin
    return (-b + math.sqrt(b * b + 4 * series * thevenin)) / 2


def preset_table(setup):
    output = run(setup, "table_preset")
    taps = rows(output, "preset_tap", 3, 2)
    if taps[:, 0].tolist() != [1, 2, 3]:
        raise RunError("preset: taps out of order")
    (thevenin,), = rows(output, "preset_source", 1, 1)
    taps = taps[:, 1]
    if not (0 < taps[0] < taps[1] < taps[2] < setup.vdd):
        raise RunError(f"preset: taps {taps} not rising inside the supply")
    return {"taps": taps, "thevenin": float(thevenin)}


# ---- ring table -------------------------------------------------------------

def ring_grid(vdd, taps, fractions=GRID):
    grid, tap = [], iter(taps if fractions is GRID else taps[1:2])
    for fraction in fractions:
        grid.append(float(next(tap)) if fraction is None else fraction * vdd)
    if np.any(np.diff(grid) <= 0):
        raise RunError(f"ring: grid {grid} is not rising")
    return np.array(grid)


ROWS_IN_REACH = -1
NO_ROWS = -2
MID_RAW = "ring_mid.raw"


def ring_run(setup, grid, targets, row_band, tag="table_ring", inputs=()):
    targets = list(targets) + [targets[-1]] * (3 - len(targets))
    values = {f"g{index}": float(level) for index, level in enumerate(grid)}
    values.update(target_a=float(targets[0]), target_b=float(targets[1]), target_c=float(targets[2]),
                  row_band=int(row_band))
    output = run(setup, "table_ring", values, tag=tag, inputs=inputs)
    table = rows(output, "ring", 32, len(grid) + 1)
    (failures,), = rows(output, "ring_failures", 1, 1)
    if failures:
        raise RunError(f"ring: {int(failures)} points without oscillation")
    if table[:, 0].tolist() != list(range(32)):
        raise RunError("ring: bands out of order")
    return table[:, 1:]


def ring_table(setup, grid, targets, rows_in_reach=True):
    """f(band, vctl), every band at the mid-rail tap and, unless told not
    to, bands in reach of a target over the whole grid. Points not run hold 0."""
    frequency = ring_run(setup, grid, targets, ROWS_IN_REACH if rows_in_reach else NO_ROWS)
    if np.any(frequency[:, MID] <= 0):
        raise RunError("ring: a band has no mid-rail frequency")
    if not rows_in_reach and np.count_nonzero(frequency) != 32:
        raise RunError("ring: a run of the mid-rail tap gave other points")
    return frequency


def raw_vector(path, name):
    """One real vector of an ngspice binary rawfile, as written."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError:
        raise RunError(f"no rawfile {path}") from None
    head, marker, body = data.partition(b"Binary:\n")
    lines = head.decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    names = [line.split()[1] for line in lines if line.startswith("\t")]
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RunError(f"{path}: no variable or point count") from None
    if not marker or fields.get("Flags", "").strip() != "real" or len(names) != count or name not in names:
        raise RunError(f"{path}: not a real binary rawfile holding {name}")
    if len(body) != 8 * count * points:
        raise RunError(f"{path}: {len(body)} bytes for {count} vectors of {points} points")
    return np.frombuffer(body, dtype="<f8").reshape(points, count)[:, names.index(name)].copy()


def exact_mids(setup, tag="table_ring"):
    """Mid-rail column as the ring deck holds it, before its print rounds it."""
    table = raw_vector(os.path.join(setup.folder, tag, MID_RAW), "table")
    if table.size != 32 * len(GRID):
        raise RunError(f"ring: {table.size} values in {MID_RAW}")
    return table.reshape(32, len(GRID))[:, MID]


def reach_bands(mids, targets):
    """Bands whose whole row the ring deck runs: the nearest either side of
    each target at mid-rail, and one more beyond each, as the deck picks them."""
    targets = list(targets) + [targets[-1]] * (3 - len(targets))
    reach = set()
    for target in targets:
        below = max((band for band in range(32) if mids[band] <= target), default=-1)
        above = min((band for band in range(32) if mids[band] >= target), default=-1)
        if below >= 0:
            reach.update(band for band in (below - 1, below) if band >= 0)
        if above >= 0:
            reach.update(band for band in (above, above + 1) if band <= 31)
    return sorted(reach)


# A held band whose ring moves after calibration (temperature, supply) can
# take the band search up to this far from the bands in reach of a target.
MOVED_SPREAD = 0.2


def moved_reach_bands(mids, targets, spread=MOVED_SPREAD):
    """Bands in reach of a target once the ring has moved by up to spread
    either way: every band whose mid-rail point a moved ring takes onto a
    target, the bands either side of those, and the bands in reach as the
    deck picks them."""
    reach = set(reach_bands(mids, targets))
    for target in targets:
        low, high = target / (1 + spread), target / (1 - spread)
        reach.update(band for band in range(32) if low <= mids[band] <= high)
        reach.update(reach_bands(mids, [low, high]))
    return sorted(reach)


def ring_row_run(setup, grid, band, mid_tag="table_ring"):
    """Band's whole row, run from the mid-rail column of an earlier run."""
    return ring_run(setup, grid, [0.0], band, tag=f"table_ring_{band}",
                    inputs=[os.path.join(setup.folder, mid_tag, MID_RAW)])


def ring_outer_run(setup, grid, band, mid_tag="table_ring"):
    """Band's row on the OUTER grid, run from the mid-rail column."""
    return ring_run(setup, grid, [0.0], band, tag=f"table_ring_outer_{band}",
                    inputs=[os.path.join(setup.folder, mid_tag, MID_RAW)])


def wide_table(grid, frequency, outer_grid, outer):
    """Grid and table from 0.05 to 0.95 VDD: the window's points, and past
    them the OUTER points of the bands in outer (band: OUTER row). Points
    not run hold 0."""
    grid, outer_grid = np.asarray(grid, dtype=float), np.asarray(outer_grid, dtype=float)
    if outer_grid[MID] != grid[MID]:
        raise RunError("ring: the outer grid's mid-rail point is not the window's")
    below, above = outer_grid[:MID], outer_grid[MID + 1:]
    wide = np.concatenate((below, grid, above))
    if np.any(np.diff(wide) <= 0):
        raise RunError(f"ring: wide grid {wide} is not rising")
    table = np.zeros((32, wide.size))
    table[:, below.size:below.size + grid.size] = frequency
    for band, row in outer.items():
        if np.any(row <= 0) or row[MID] != frequency[band, MID]:
            raise RunError(f"ring: the outer run of band {band} lost a point or its mid-rail point")
        table[band, :below.size] = row[:MID]
        table[band, below.size + grid.size:] = row[MID + 1:]
    return wide, table


def merge_row(frequency, band, row):
    """The table with band's row from its own run added."""
    frequency = np.array(frequency, dtype=float)
    others = np.delete(row, band, axis=0)
    if np.any(others != 0) or np.any(row[band] <= 0) or row[band, MID] != frequency[band, MID]:
        raise RunError(f"ring: the run of band {band} gave other bands or lost its mid-rail point")
    frequency[band] = row[band]
    return frequency


def ring_row(setup, grid, frequency, band):
    """The table with band's whole row added, run from its mid-rail point."""
    return merge_row(frequency, band, ring_row_run(setup, grid, band))


def full_bands(frequency):
    return [band for band in range(32) if np.all(frequency[band] > 0)]


def either_side(mid, target):
    """Bands nearest target at mid-rail from below and from above."""
    mid = np.asarray(mid, dtype=float)
    below = [band for band in range(mid.size) if mid[band] <= target]
    above = [band for band in range(mid.size) if mid[band] >= target]
    return (max(below, key=lambda band: mid[band]) if below else None,
            min(above, key=lambda band: mid[band]) if above else None)


def local_slope(grid, frequency, vctl):
    """Slope of the table segment holding vctl (Hz/V)."""
    grid = np.asarray(grid, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise RunError("slope: the band is not measured over the whole grid")
    segment = int(np.clip(np.searchsorted(grid, vctl) - 1, 0, grid.size - 2))
    return float((frequency[segment + 1] - frequency[segment]) / (grid[segment + 1] - grid[segment]))


def lock_voltage(grid, frequency, target):
    """vctl where the band's table meets target, inside the grid."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) <= 0):
        raise RunError("ring: frequency not rising with vctl")
    if not frequency[0] <= target <= frequency[-1]:
        raise RunError(f"ring: {target / 1e9:.4f} GHz outside {frequency[0] / 1e9:.4f} to "
                       f"{frequency[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequency, grid))


def within_row(row, target):
    return bool(np.all(row > 0) and np.all(np.diff(row) > 0) and row[0] <= target <= row[-1])


# ---- pump table -------------------------------------------------------------

PUMP_KINDS = [("up", 0), ("dn", 0), ("up", 1), ("dn", 1)]

# pump weight of code c is ICP_OFFSET + c
ICP_OFFSET = 12


def rising_grid(output, tag, what):
    """The vctl grid that a table deck echoes on its line TAG, rising."""
    grid = None
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            grid = rows(line, tag, 1, len(fields) - 1)[0]
    if grid is None or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise RunError(f"{what}: no rising vctl grid")
    return grid


def pump_table(setup, first=0, last=31):
    """Up and down currents (A, positive) at codes first to last, normal and
    boosted, over the deck's vctl grid. Codes not run hold 0."""
    output = run(setup, "table_pump", {"code_first": first, "code_last": last},
                 tag=f"table_pump_{first}_{last}")
    grid = rising_grid(output, "pump_vctl", "pump")
    count = last - first + 1
    tables = {}
    for direction, boost in PUMP_KINDS:
        found = rows(output, f"pump_{direction}", 2 * count, grid.size + 2)
        found = found[found[:, 0] == boost]
        if found.shape[0] != count or found[:, 1].tolist() != list(range(first, last + 1)):
            raise RunError(f"pump: {direction} rows of boost {boost} out of order")
        table = np.zeros((32, grid.size))
        table[first:last + 1] = found[:, 2:]
        if np.any(table[first:last + 1] <= 0):
            raise RunError(f"pump: {direction} current of boost {boost} missing or of the wrong sign")
        tables[(direction, boost)] = table
    return grid, tables


def pump_codes(setup, groups, fill=True):
    """Pump tables over every code: the code ranges in groups are simulated
    and the rest filled by fill_pump, or held at 0 without fill. Returns grid,
    tables and the codes run."""
    return merge_pump([(first, last, pump_table(setup, first, last)) for first, last in groups], fill)


def merge_pump(parts, fill=True):
    """Pump tables over every code from (first, last, pump_table result) parts."""
    grid, merged, measured = None, None, set()
    for first, last, (part_grid, tables) in parts:
        if grid is None:
            grid = part_grid
            merged = {kind: np.zeros((32, grid.size)) for kind in PUMP_KINDS}
        elif part_grid.shape != grid.shape or not np.allclose(part_grid, grid):
            raise RunError(f"pump: codes {first} to {last} ran on another vctl grid")
        for kind in PUMP_KINDS:
            merged[kind][first:last + 1] = tables[kind][first:last + 1]
        measured.update(range(first, last + 1))
    if grid is None:
        raise RunError("pump: no codes to simulate")
    measured = sorted(measured)
    return grid, fill_pump(merged, measured) if fill else merged, measured


def fill_pump(tables, measured):
    """Rows of the codes not simulated, linear in ICP_OFFSET + code between
    the nearest simulated codes on either side, as the pump is binary weighted."""
    measured = sorted(set(measured))
    if not measured or measured[0] != 0 or measured[-1] != 31:
        raise RunError("pump: codes 0 and 31 must both be simulated")
    weights = ICP_OFFSET + np.array(measured, dtype=float)
    filled = {}
    for kind, table in tables.items():
        table = np.array(table, dtype=float)
        missing = [code for code in measured if not np.all(table[code] > 0)]
        if missing:
            raise RunError(f"pump: {kind[0]} rows of boost {kind[1]} missing at simulated codes {missing}")
        for code in range(32):
            if code in measured:
                continue
            upper = int(np.searchsorted(measured, code))
            lower = upper - 1
            share = (ICP_OFFSET + code - weights[lower]) / (weights[upper] - weights[lower])
            table[code] = (1 - share) * table[measured[lower]] + share * table[measured[upper]]
        filled[kind] = table
    return filled


def code_ranges(codes):
    """Runs of consecutive codes as (first, last) pairs."""
    ranges = []
    for code in sorted(set(codes)):
        if ranges and code == ranges[-1][1] + 1:
            ranges[-1] = (ranges[-1][0], code)
        else:
            ranges.append((code, code))
    return ranges


def pump_current(grid, tables, code, vctl, boost):
    """Mean of up and down at vctl, held flat beyond the grid."""
    up = np.interp(vctl, grid, tables[("up", boost)][code])
    down = np.interp(vctl, grid, tables[("dn", boost)][code])
    if not (up > 0 and down > 0):
        raise RunError(f"pump: code {code} not measured")
    return float((up + down) / 2)


# ---- filter -----------------------------------------------------------------

def fit_filter(frequencies, admittance):
    """Conductance, R, C1 and C2 fitted to the admittance at vctl."""
    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size == 0 or admittance.shape != frequencies.shape:
        raise RunError(f"filter: {admittance.size} admittances for {frequencies.size} frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittance))):
        raise RunError("filter: sweep holds NaN or infinity")

    points = []
    for frequency in (1e3, 1e6, 100e6):
        point = int(np.argmin(np.abs(frequencies - frequency)))
        if abs(frequencies[point] / frequency - 1) > 1e-3:
            raise RunError(f"filter: sweep has no point at {frequency:g} Hz")
        points.append(point)
    w_low, w_middle, w_high = 2 * math.pi * frequencies[points]
    low, middle, high = admittance[points]

    # Fixed point on Y = G + jwC2 + jwC1 / (1 + jwRC1): G at 1 kHz, C2 at
    # 100 MHz, then R and C1 from the series branch at 1 MHz.
    conductance, c2, resistance, c1 = low.real, high.imag / w_high, 0.0, 0.0
    for _ in range(30):
        branch = 1 / (middle - conductance - 1j * w_middle * c2)
        resistance, c1 = branch.real, -1 / (w_middle * branch.imag)
        conductance = (low - 1j * w_low * c1 / (1 + 1j * w_low * resistance * c1)).real
        c2 = (high - 1j * w_high * c1 / (1 + 1j * w_high * resistance * c1)).imag / w_high
    values = (conductance, resistance, c1, c2)
    if not (all(math.isfinite(value) for value in values) and resistance > 0 and c1 > 0 and c2 > 0):
        raise RunError(f"filter: fit gave R {resistance:g}, C1 {c1:g}, C2 {c2:g}, G {conductance:g}")
    return float(conductance), float(resistance), float(c1), float(c2)


def filter_table(setup, fractions=FILTER_FRACTIONS):
    """Admittance at vctl per boost and control fraction, pump and ring
    attached. The fractions rise in steps of 0.1."""
    fractions = list(fractions)
    if not fractions or not np.allclose(np.diff(fractions), 0.1) or any(
            value not in FILTER_FRACTIONS for value in fractions):
        raise RunError(f"filter: fractions {fractions} are not a run of the table's")
    output = run(setup, "table_filter", {"fraction_first": float(fractions[0]),
                                         "fraction_last": float(fractions[-1])})
    table = rows(output, "filter", 2 * len(fractions) * FILTER_SWEEP.size, 5)
    sweeps = {}
    for boost in (0, 1):
        for fraction in fractions:
            part = table[(table[:, 0] == boost) & np.isclose(table[:, 1], fraction)]
            if part.shape[0] != FILTER_SWEEP.size or not np.allclose(part[:, 2], FILTER_SWEEP, rtol=1e-3):
                raise RunError(f"filter: sweep of boost {boost} at {fraction} VDD is incomplete")
            sweeps[(boost, fraction)] = part[:, 3] + 1j * part[:, 4]
    return sweeps


def admittance_at(sweeps, boost, vctl, vdd):
    """Admittance interpolated in vctl between the swept fractions."""
    fraction = float(np.clip(vctl / vdd, FILTER_FRACTIONS[0], FILTER_FRACTIONS[-1]))
    upper = next(index for index, value in enumerate(FILTER_FRACTIONS) if value >= fraction - 1e-12)
    lower = max(upper - 1, 0)
    if upper == lower:
        return sweeps[(boost, FILTER_FRACTIONS[upper])]
    share = (fraction - FILTER_FRACTIONS[lower]) / (FILTER_FRACTIONS[upper] - FILTER_FRACTIONS[lower])
    return ((1 - share) * sweeps[(boost, FILTER_FRACTIONS[lower])]
            + share * sweeps[(boost, FILTER_FRACTIONS[upper])])


# ---- timing tables ------------------------------------------------------------

WAKE_BIN = 2.5e-9
WAKE_SETTLED = 30e-9


def wake_ratio(ck_edges, enable, bin_width=WAKE_BIN, settled=WAKE_SETTLED):
    """Ring frequency after enable over its mean in the last `settled` seconds,
    averaged over bins of whole periods. Returns bin times, ratios and the
    settled frequency."""
    ck_edges = measure._time_axis(ck_edges, "ck edges")
    ck_edges = ck_edges[ck_edges > enable]
    if ck_edges.size < 8:
        raise measure.MeasureError(f"wake: {ck_edges.size} ck edges after enable")
    end = ck_edges[-1]
    if end - enable < 2 * settled:
        raise measure.MeasureError("wake: run shorter than twice the settling window")
    final = measure.frequency(ck_edges, end - settled, end)
    times, ratios = [], []
    start = ck_edges[0]
    while start < end - settled:
        inside = ck_edges[(ck_edges >= start) & (ck_edges <= start + bin_width)]
        if inside.size < 2:
            inside = ck_edges[ck_edges >= start][:2]
        times.append((inside[0] + inside[-1]) / 2 - enable)
        ratios.append((inside.size - 1) / (inside[-1] - inside[0]) / final)
        start = inside[-1]
    times.append(end - enable)
    ratios.append(1.0)
    return np.array(times), np.array(ratios), final


def settled_ratio(frequency, band, settled):
    """Settled wake frequency over the ring table in band at the 10 tap,
    the grid point the wake deck holds vctl at."""
    table = frequency[band, MID]
    if not (table > 0 and settled > 0):
        raise RunError(f"wake: band {band} reads {table:g} Hz in the table and {settled:g} Hz settled")
    return float(settled / table)


def collect_wake(runner, blocks, frequency, band):
    """The wake run of band from the runner, with the ring's settled ratio to
    the table, into blocks."""
    blocks["wake_t"], blocks["wake_ratio"], settled = runner.result("wake")
    blocks["ring_settled"] = settled_ratio(frequency, band, settled)
    log(f"ring wake in band {band}: ratio {blocks['wake_ratio'][0]:.4f} at {blocks['wake_t'][0] * 1e9:.2f} ns, "
        f"settled {settled / 1e9:.5f} GHz, {blocks['ring_settled']:.5f} of the table")


def wake_table(setup, band):
    run(setup, "table_wake", code_values("b", band, 5))
    table = measure.read_wrdata(deck_file(setup, "table_wake", "wake.txt"))
    time_axis = measure.column(table, "time")
    half = setup.vdd / 2
    enable = measure.edge_times(time_axis, measure.column(table, "v(en_vco)"), half)
    if enable.size != 1:
        raise RunError(f"wake: {enable.size} en_vco edges")
    ck = measure.edge_times(time_axis, measure.column(table, "v(ck)"), half)
    return wake_ratio(ck, enable[0])


def boost_off_charges(output):
    """Excess charge into the filter at boost's falling edge and over the
    pulses after it, from the deck's `boost_off` line (C)."""
    q_boosted, q_edge, q_after, q_fall, q_rest = rows(output, "boost_off", 1, 5)[0]
    if not (q_boosted > 0 and q_after > 0):
        raise RunError(f"boost off: settled charges {q_boosted:g} and {q_after:g} C, expected positive")
    return float(q_fall), float(q_rest)


def boost_off_table(setup, code, vctl, tolerance=5e-3):
    """Boost-off charges at code, with the filter's ladder holding vctl at
    its 10 tap (vctl, V) until the release."""
    output = run(setup, "table_boost_off", code_values("i", code, 5))
    (start,), = rows(output, "boost_off_start", 1, 1)
    if not abs(start - vctl) <= tolerance:
        raise RunError(f"boost off: vctl starts at {start:.4f} V, the 10 tap is {vctl:.4f} V")
    return boost_off_charges(output)


# ---- chain charge at zero offset ------------------------------------------------

ZERO_CODES = (0, 31)
ZERO_KINDS = [(boost, code) for boost in (0, 1) for code in ZERO_CODES]
ZERO_LARGEST = 1e-13          # a charge this large is no offset of a matched chain


def zero_offset_charges(output):
    """Charge per detector cycle at zero phase offset (C, into vctl) by
    (boost, code), over the deck's vctl grid (V)."""
    grid = rising_grid(output, "zero_offset_vctl", "zero offset")
    table = rows(output, "zero_offset", len(ZERO_KINDS), grid.size + 2)
    if [tuple(line) for line in table[:, :2].astype(int).tolist()] != ZERO_KINDS:
        raise RunError("zero offset: rows out of order")
    if np.any(np.abs(table[:, 2:]) > ZERO_LARGEST):
        raise RunError(f"zero offset: a charge of {np.max(np.abs(table[:, 2:])) * 1e15:.1f} fC a cycle")
    return grid, {kind: table[index, 2:].copy() for index, kind in enumerate(ZERO_KINDS)}


def zero_offset_table(setup):
    grid, charges = zero_offset_charges(run(setup, "table_zero_offset"))
    for boost in (0, 1):
        log(f"chain charge at zero offset{' in boost' if boost else ''} (fC) at vctl "
            + " ".join(f"{level:.3f}" for level in grid) + " V: "
            + "; ".join(f"code {code} " + " ".join(f"{value * 1e15:+.2f}" for value in charges[(boost, code)])
                        for code in ZERO_CODES))
    return grid, charges


CAP_KINDS = [("up", 0), ("dn", 0), ("up", 1), ("dn", 1)]


def pump_capacitance(output, grid):
    """Capacitance that the pump adds at vctl while each switch conducts,
    over the pump grid (F): the driving state's less the idle state's."""
    found = None
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "pump_cap_vctl":
            found = rows(line, "pump_cap_vctl", 1, len(fields) - 1)[0]
    grid = np.asarray(grid, dtype=float)
    if found is None or found.shape != grid.shape or not np.allclose(found, grid, rtol=1e-4, atol=1e-6):
        raise RunError("pump capacitance: the deck ran on another grid than the pump table")
    table = rows(output, "pump_cap", 6, grid.size + 2)
    if [tuple(line) for line in table[:, :2].astype(int).tolist()] != [(b, s) for b in (0, 1) for s in (0, 1, 2)]:
        raise RunError("pump capacitance: states out of order")
    if np.any(table[:, 2:] <= 0):
        raise RunError("pump capacitance: a state reads no capacitance")
    caps = {}
    for direction, boost in CAP_KINDS:
        state = 1 if direction == "up" else 2
        caps[(direction, boost)] = np.clip(table[3 * boost + state, 2:] - table[3 * boost, 2:], 0.0, None)
    return caps


def pump_cap_run(setup, code):
    return run(setup, "table_pump_cap", code_values("i", code, 5))


def reset_pulse(up_on, up_off, dn_on, dn_off):
    """Shorter of the up and dn pulses with aligned inputs."""
    widths = (up_off - up_on, dn_off - dn_on)
    if not all(0 < width < T_REF / 2 for width in widths):
        raise measure.MeasureError(f"detector: pulse widths {widths}")
    return min(widths)


def pfd_table(setup):
    output = run(setup, "table_pfd")
    (up_on, up_off, dn_on, dn_off), = rows(output, "pfd_pulse", 1, 4)
    return reset_pulse(up_on, up_off, dn_on, dn_off)


def divider_latency(release, ck_edges, fdiv_edges, n):
    """First fdiv edge after release less the n-th ck edge after release."""
    ck_edges = measure._time_axis(ck_edges, "ck edges")
    after = ck_edges[ck_edges > release]
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    fdiv_edges = fdiv_edges[fdiv_edges > release]
    if after.size < n or fdiv_edges.size < 1:
        raise measure.MeasureError(f"divider: {after.size} ck and {fdiv_edges.size} fdiv edges after release")
    latency = fdiv_edges[0] - after[n - 1]
    period = np.median(np.diff(after))
    if not 0 < latency < period:
        raise measure.MeasureError(f"divider: first fdiv edge {latency * 1e12:.0f} ps after ck edge {n}, "
                                   "so the count is off")
    return float(latency)


def divider_table(setup):
    run(setup, "table_divider")
    table = measure.read_wrdata(deck_file(setup, "table_divider", "divider.txt"))
    time_axis = measure.column(table, "time")
    half = setup.vdd / 2
    release = measure.edge_times(time_axis, measure.column(table, "v(rst)"), half, rising=False)
    if release.size != 1:
        raise RunError(f"divider: {release.size} reset releases")
    return divider_latency(release[0], measure.edge_times(time_axis, measure.column(table, "v(ck)"), half),
                           measure.edge_times(time_axis, measure.column(table, "v(fdiv)"), half), 20)


def delivery_delay(time, current, enable, final):
    """Charge-equivalent delay of the pump after enable: the time a step of
    the final current would need to deliver the same charge by the run's end."""
    time = measure._time_axis(time)
    current = measure._series(current, "current", time.size)
    if not final > 0:
        raise measure.MeasureError("pump on: final current must be positive")
    if not time[0] <= enable < time[-1]:
        raise measure.MeasureError("pump on: enable outside the run")
    late = time >= time[-1] - 10e-9
    if abs(np.mean(current[late]) / final - 1) > 0.03:
        raise measure.MeasureError(f"pump on: {np.mean(current[late]) * 1e6:.2f} uA at the end of the run, "
                                   f"table gives {final * 1e6:.2f} uA")
    inside = time >= enable
    window = np.concatenate(([enable], time[inside]))
    delivered = np.interp(window, time, current)
    charge = np.sum((delivered[1:] + delivered[:-1]) * np.diff(window)) / 2
    return float(max(time[-1] - enable - charge / final, 0.0))


def pump_on_run(setup, code, vctl):
    """Time axis, pump current and enable edge of the pump-on deck."""
    values = code_values("i", code, 5)
    values["vctl"] = float(vctl)
    run(setup, "table_pump_on", values)
    table = measure.read_wrdata(deck_file(setup, "table_pump_on", "pump_on.txt"))
    time_axis = measure.column(table, "time")
    enable = measure.edge_times(time_axis, measure.column(table, "v(en_cp)"), setup.vdd / 2)
    if enable.size != 1:
        raise RunError(f"pump on: {enable.size} en_cp edges")
    return time_axis, measure.column(table, "i(vout)"), enable[0]


def pump_on_table(setup, code, vctl, final):
    time_axis, current, enable = pump_on_run(setup, code, vctl)
    return delivery_delay(time_axis, current, enable, final)
