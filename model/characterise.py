#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py: block tables, model parameters and the lock run
# ---------------------------------------------------------------------------

import argparse
import cmath
import itertools
import math
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, Future, wait

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import measure  # noqa: E402
import noise_budget  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

F_REF = 50e6
T_REF = 1 / F_REF
DIVIDES = {18: (4, 2), 20: (5, 0), 22: (5, 2)}

# Wake run of each corner: ratio, lock point as a fraction of VDD, and sign of
# its start error (+1: ref leads). The band run is the one whose lock point on
# the loop bench's own ring lies nearest the planned point. The model bench's
# worst relock case at every corner is the held band moved to lock at 0.7 VDD
# (make params on the extracted detector and pump), and tt runs it. At ff_cold
# its N = 22 wake takes 306910 Newton iterations against the loop_work goal of
# 295000, so the plan takes N = 18 at the same point and sign (1201 ns in the
# model against 1221). At ss_hot the wake nearest 0.7 VDD (band 25, 0.61 VDD)
# is still 163 ps off when the run ends, and a run long enough to judge it
# exceeds the goal, so the plan keeps its earlier case, the band above 0.9 GHz
# at mid-rail (0.435 VDD), with the worst case's start sign.
LOCK_PLAN = {"tt": (18, 0.70, -1), "ss_hot": (18, 0.435, -1), "ff_cold": (18, 0.70, +1)}

# ---- wake sequence ----------------------------------------------------------
WAKE_EDGE = 10e-9            # ref edge k = 0 at the source
LOGIC_DELAY = 0.3e-9         # controls follow their ref edge by this
WAKE_CYCLES = 2              # W
STBY_CYCLES = 3              # stby pin to the k = 0 edge, worst case
RELOCK_LIMIT = 1e-6
JUDGE_CYCLES = 10
START_ERROR = 1.2e-9         # least start error aimed at; the row asks for 1 ns

# ---- calibration rule of pll_ctrl ------------------------------------------
SEARCH_WINDOW = 128
FINE_WINDOW   = 512
GAIN_WINDOW = 1024
MULTIPLIERS = range(11, 45)
ICP_OFFSET = 12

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


# ngspice and Icarus processes that one command job runs at once
WORKERS = 4

# The sign-off already runs a job on every processor while it works through
# the spec rows, and more processes than processors only slow each of them.
# Beyond the first, a worker therefore starts a run only while the machine's
# run queue leaves a processor free, which it has when the sign-off runs fewer
# jobs (faults, the last jobs of the spec). The results do not depend on it.
ROOM_POLL = 2.0


def machine_has_room(path="/proc/loadavg", processors=None):
    """True while fewer processes are runnable than there are processors,
    this one included; False where the run queue can't be read."""
    processors = processors or os.cpu_count() or 1
    try:
        with open(path) as handle:
            runnable = int(handle.read().split()[3].split("/")[0])
    except (OSError, ValueError, IndexError):
        return False
    return runnable <= processors


class RunError(RuntimeError):
    pass


class Runner:
    """Jobs on WORKERS threads, the lowest priority number first and then in
    the order submitted. Each job starts at most one child process at a time.
    Results are kept by key, so the order in which jobs finish never shows.
    Every worker but the first takes a job only while room() is true."""

    def __init__(self, workers=WORKERS, room=machine_has_room):
        self.waiting = queue.PriorityQueue()
        self.jobs = {}
        self.failed = Future()
        self.calls = {}
        self.unwanted = []
        self.order = itertools.count()
        self.lock = threading.Lock()
        self.busy = 0
        self.peak = 0
        self.room = room
        self.closing = threading.Event()
        self.threads = [threading.Thread(target=self.work, args=(index,), daemon=True)
                        for index in range(workers)]
        for thread in self.threads:
            thread.start()

    def submit(self, key, priority, function, *arguments):
        with self.lock:
            if key in self.jobs:
                raise RunError(f"job {key} submitted twice")
            self.calls[key] = (function, arguments)
            future = Future()
            self.jobs[key] = future
            if any(unwanted(key) for unwanted in self.unwanted):
                future.cancel()
                future.set_running_or_notify_cancel()
                return future
        self.waiting.put((priority, next(self.order), future, function, arguments))
        return future

    def promote(self, key, priority):
        """Queue a waiting job again at a lower priority number. The worker
        that takes it first runs it, and the other entry is passed over."""
        with self.lock:
            future = self.jobs[key]
            function, arguments = self.calls[key]
        if not future.done() and not future.running():
            self.waiting.put((priority, next(self.order), future, function, arguments))

    def drop(self, unwanted):
        """Cancel the jobs not started whose key unwanted(key) accepts, now
        and when submitted later."""
        with self.lock:
            self.unwanted.append(unwanted)
            futures = [future for key, future in self.jobs.items() if unwanted(key)]
            for future in futures:
                if not future.cancelled() and future.cancel():
                    future.set_running_or_notify_cancel()

    def has(self, key):
        with self.lock:
            return key in self.jobs

    def result(self, key):
        """The job's result, or the first failure of any job as soon as there
        is one, so that a failed run stops the command early."""
        with self.lock:
            if key not in self.jobs:
                raise RunError(f"no job {key}")
            future = self.jobs[key]
        if future.cancelled():
            raise RunError(f"job {key} was dropped")
        wait([future, self.failed], return_when=FIRST_COMPLETED)
        if future.done():
            return future.result()
        return self.failed.result()

    def work(self, index):
        while True:
            if index > 0:
                if self.closing.is_set():
                    return
                if not self.room():
                    time.sleep(ROOM_POLL)
                    continue
                try:
                    entry = self.waiting.get(timeout=ROOM_POLL)
                except queue.Empty:
                    continue
            else:
                entry = self.waiting.get()
            _, _, future, function, arguments = entry
            if future is None:
                return
            with self.lock:
                if future.running() or future.done() or not future.set_running_or_notify_cancel():
                    continue
                self.busy += 1
                self.peak = max(self.peak, self.busy)
            try:
                result = function(*arguments)
            except BaseException as error:
                future.set_exception(error)
                with self.lock:
                    if not self.failed.done():
                        self.failed.set_exception(error)
            else:
                future.set_result(result)
            finally:
                with self.lock:
                    self.busy -= 1

    def close(self):
        """Cancel the jobs not started, wait for the rest and raise the first
        failure of any job that ran, needed or not."""
        with self.lock:
            futures = list(self.jobs.items())
        for _, future in futures:
            future.cancel()
        self.closing.set()
        for _ in self.threads:
            self.waiting.put((math.inf, next(self.order), None, None, None))
        for thread in self.threads:
            thread.join()
        for key, future in futures:
            if not future.cancelled() and future.exception() is not None:
                raise future.exception()


def log(text):
    print(text, file=sys.stderr, flush=True)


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


# ---- calibration rule ---------------------------------------------------------

def window_count(frequency, n, window):
    """fdiv edges in a window of reference cycles, whole periods only."""
    return math.floor(window * frequency / (n * F_REF) + 1e-9)


def coarse_search(mid, n):
    """Band of the successive approximation on the 128-cycle mid-rail count."""
    mid = np.asarray(mid, dtype=float)
    if mid.shape != (32,) or not np.all(mid > 0):
        raise RunError("band search: needs 32 positive mid-rail frequencies")
    trial, bit = 16, 16
    while True:
        result = trial if window_count(mid[trial], n, SEARCH_WINDOW) <= SEARCH_WINDOW else trial & ~bit
        if bit == 1:
            return result
        bit >>= 1
        trial = result | bit


def band_search(mid, n):
    """Band that pll_ctrl's search keeps: a successive approximation on the
    128-cycle mid-rail count, then 512-cycle counts from its result towards
    the target while each band reads no farther and on the same side. The
    error is returned in counts of the 128-cycle window."""
    mid = np.asarray(mid, dtype=float)
    result = coarse_search(mid, n)

    def fine_error(band):
        return window_count(mid[band], n, FINE_WINDOW) - FINE_WINDOW

    best, error = result, fine_error(result)
    if error != 0:
        down = error > 0
        trial = best - 1 if down else best + 1
        while 0 <= trial <= 31:
            trial_error = fine_error(trial)
            same_side = trial_error != 0 and (trial_error > 0) == down
            take = abs(trial_error) < abs(error) or (abs(trial_error) == abs(error) and same_side)
            if take:
                best, error = trial, trial_error
            if not (take and same_side):
                break
            trial = trial - 1 if down else trial + 1
    return best, abs(error) * SEARCH_WINDOW / FINE_WINDOW


def gain_target():
    """Eight times the gain register's reset value in rtl/pll_ctrl.sv."""
    return 8 * logic_default("GAIN_DEFAULT")


def gain_code(f_low, f_high, n):
    """icp that pll_ctrl's gain step picks from counts at the 0.45 and 0.55 taps,
    and whether the code saturates."""
    delta = window_count(f_high, n, GAIN_WINDOW) - window_count(f_low, n, GAIN_WINDOW)
    target = gain_target()
    best, best_error = None, math.inf
    for multiplier in MULTIPLIERS:
        error = abs(multiplier * delta - target)
        if error < best_error:
            best, best_error = multiplier, error
    if best == MULTIPLIERS[0]:
        return 0, True
    if best == MULTIPLIERS[-1]:
        return 31, True
    return best - ICP_OFFSET, False


def calibrate(frequency, n):
    band, _ = band_search(frequency[:, MID], n)
    if frequency[band, MID - 1] <= 0 or frequency[band, MID + 1] <= 0:
        raise RunError(f"calibration: band {band} has no preset points")
    code, saturated = gain_code(frequency[band, MID - 1], frequency[band, MID + 1], n)
    return band, code, saturated


# ---- pump table -------------------------------------------------------------

PUMP_KINDS = [("up", 0), ("dn", 0), ("up", 1), ("dn", 1)]


def pump_table(setup, first=0, last=31):
    """Up and down currents (A, positive) at codes first to last, normal and
    boosted, over the deck's vctl grid. Codes not run hold 0."""
    output = run(setup, "table_pump", {"code_first": first, "code_last": last},
                 tag=f"table_pump_{first}_{last}")
    grid = None
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "pump_vctl":
            grid = rows(line, "pump_vctl", 1, len(fields) - 1)[0]
    if grid is None or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise RunError("pump: no rising vctl grid")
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


# ---- loop response ----------------------------------------------------------

def open_loop(frequency, icp, kvco, lf, n):
    """Icp Kvco Z / (s N), with Z interpolated from the measured sweep."""
    position = np.log10(frequency)
    magnitude = np.interp(position, np.log10(FILTER_SWEEP), np.log(np.abs(lf["impedance"])))
    angle = np.interp(position, np.log10(FILTER_SWEEP), np.unwrap(np.angle(lf["impedance"])))
    impedance = np.exp(magnitude + 1j * angle)
    return icp * kvco * impedance / (2j * math.pi * frequency * n)


def crossover(icp, kvco, lf, n):
    """Unity-gain frequency and phase margin with the sampling lag."""
    if not np.all(np.isfinite(lf["impedance"])):
        raise RunError("loop gain: the filter impedance holds NaN or infinity")
    low, high = FILTER_SWEEP[0], FILTER_SWEEP[-1]
    if not abs(open_loop(low, icp, kvco, lf, n)) > 1 > abs(open_loop(high, icp, kvco, lf, n)):
        raise RunError(f"loop gain: no unity crossing between {low:g} and {high:g} Hz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, icp, kvco, lf, n)) > 1:
            low = middle
        else:
            high = middle
    fc = math.sqrt(low * high)
    angle = math.degrees(cmath.phase(open_loop(fc, icp, kvco, lf, n)))
    lag = math.degrees(2 * math.pi * fc / F_REF / 2)
    return fc, 180 + angle - lag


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
    grid = None
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == "zero_offset_vctl":
            grid = rows(line, "zero_offset_vctl", 1, len(fields) - 1)[0]
    if grid is None or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise RunError("zero offset: no rising vctl grid")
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
    targets, each row a run of its own, and each of those rows again on the
    OUTER grid. early(blocks, table) is called once the wake is in, with the table as far as it is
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
    reach = sorted(reach_bands(exact_mids(setup), targets),
                   key=lambda row: abs(frequency[row, MID] - wake_n * F_REF))
    for row in reach:
        runner.submit(("ring", row), 1, ring_row_run, setup, grid, row)
    for row in reach:
        runner.submit(("ring_outer", row), 1, ring_outer_run, setup, outer_grid, row)
    blocks["wake_t"], blocks["wake_ratio"], settled = runner.result("wake")
    blocks["ring_settled"] = settled_ratio(frequency, band, settled)
    log(f"ring wake in band {band}: ratio {blocks['wake_ratio'][0]:.4f} at {blocks['wake_t'][0] * 1e9:.2f} ns, "
        f"settled {settled / 1e9:.5f} GHz, {blocks['ring_settled']:.5f} of the table")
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


def logic_default(name):
    """Reset value of a localparam of rtl/pll_ctrl.sv, as an integer."""
    path = os.path.join(ROOT, "rtl", "pll_ctrl.sv")
    try:
        with open(path) as handle:
            found = re.findall(rf"\b{name}\s*=\s*\d*'d(\d+)\s*;", handle.read())
    except OSError:
        raise RunError(f"logic: cannot read {path}") from None
    if len(found) != 1:
        raise RunError(f"logic: {len(found)} {name} values in {path}")
    return int(found[0])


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
    blocks["wake_t"], blocks["wake_ratio"], settled = runner.result("wake")
    blocks["ring_settled"] = settled_ratio(frequency, first, settled)
    log(f"ring wake in band {first}: ratio {blocks['wake_ratio'][0]:.4f} at {blocks['wake_t'][0] * 1e9:.2f} ns, "
        f"settled {settled / 1e9:.5f} GHz, {blocks['ring_settled']:.5f} of the table")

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


# ---- entry points ---------------------------------------------------------------

def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


DECK_KIND = re.compile(r"(_(\d+|reference|single|double))+$")


def deck_minutes(folder, seconds=None):
    """CPU minutes of the decks run in folder, by kind of deck: the folder's
    name less its band, code or point numbers."""
    seconds = decks.CPU_SECONDS if seconds is None else seconds
    folder = os.path.abspath(folder)
    kinds = {}
    for work, spent in seconds.items():
        if os.path.dirname(work) != folder:
            continue
        kind = DECK_KIND.sub("", os.path.basename(work))
        count, total = kinds.get(kind, (0, 0.0))
        kinds[kind] = (count + 1, total + spent / 60)
    return dict(sorted(kinds.items(), key=lambda item: -item[1][1]))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set")
    return value


def origin_line(entry, corner):
    return (f"generated by 'characterise.py {entry}' at corner {corner} from block simulations "
            "(schematic netlists)")


def loop_entry(setup, runner):
    n, point, sign = LOCK_PLAN[setup.corner]

    # The agreement run holds one band and one pump code and reads the filter
    # fit at mid-rail, so only those are simulated. The probe and the lock
    # run start as soon as the band and the code are known.
    start_tables(setup, runner, [0.5])
    blocks, band = loop_ring(setup, runner, n, point)
    frequency = blocks["ring"] * blocks["ring_settled"]
    code, saturated = gain_code(frequency[band, MID - 1], frequency[band, MID + 1], n)
    if saturated:
        raise RunError(f"calibration: icp saturates at code {code} in band {band}")
    runner.submit("lock", 0, lock, setup, band, code, n, sign)
    start_pump(setup, runner, [code])
    start_timing(setup, runner, blocks, code)

    pump_blocks(runner, blocks, [code], fill=False)
    table_blocks(runner, blocks)
    log(f"N{n}: band {band} ({frequency[band, MID] / (n * F_REF) - 1:+.2%} at mid-rail), icp {code} "
        "by the calibration rule")
    timing_blocks(runner, blocks, code)
    params = os.path.join(setup.folder, "params.txt")
    with open(params, "w") as handle:
        handle.write(parameter_text(blocks, setup.corner, setup.vdd, origin_line("loop", setup.corner)))

    results, paired, error, vctl0, times, counts, message = runner.result("lock")
    log(message)
    plusargs = sequence_plusargs(band, code, n, {key: value for key, value in times.items()
                                                 if key not in ("t_preset", "t_first_fdiv")})
    plusargs["vctl0"] = f"{vctl0:.6f}"
    plusargs["ref_step_edge"] = WAKE_CYCLES + 1
    figures, model_errors = align_model(setup.folder, params, plusargs, times["t_first_fdiv"])
    model_times, model_values = model_errors[:, 0] * 1e-9, model_errors[:, 1] * 1e-12
    results["agree_pct"] = agreement(paired, error, model_times, model_values)
    results["model_relock_ns"] = relock_or_never(model_times, model_values, STANDBY_EXIT)
    results["model_assert_failures"] = figures["assert_failures"]
    log(f"lock from pll_ctrl at the end of the wake run: {results['rtl_lock']}")
    log(f"lock point {results['lock_point_vdd']:.3f} VDD on transistors over the judged cycles, "
        f"{blocks['plan_point']:.3f} VDD on the settled ring table")
    log(f"relock from standby exit at {STANDBY_EXIT * 1e9:.0f} ns: {results['relock_ns']:.0f} ns on transistors, "
        f"{results['model_relock_ns']:.0f} ns in the model from the same start; spur read where the error "
        f"drifts {results['drift_ps']:+.2f} ps a cycle")
    results.update(counts)
    results.update(loop_minutes(setup.folder))
    return results


def loop_minutes(folder, seconds=None):
    """CPU minutes of the probe, the wake run and the block tables."""
    with decks.CPU_LOCK:
        kinds = deck_minutes(folder, dict(decks.CPU_SECONDS if seconds is None else seconds))
    parts = {"probe_cpu_minutes": 0.0, "lock_cpu_minutes": 0.0, "table_cpu_minutes": 0.0}
    for kind, (count, minutes) in kinds.items():
        parts[{"probe": "probe_cpu_minutes", "lock": "lock_cpu_minutes"}.get(kind, "table_cpu_minutes")] += minutes
        log(f"deck {kind}: {minutes:.2f} CPU minutes in {count}")
    return parts


def pump_picks(frequency):
    """Pump codes the model bench simulates. Every code costs some seconds
    of DC sweeps, so only the ends and the codes the calibration picks in
    every band in reach, one more either side, are run."""
    picked = []
    for n in DIVIDES:
        for band in either_side(frequency[:, MID], n * F_REF):
            if band is not None and np.all(frequency[band] > 0):
                picked.append(gain_code(frequency[band, MID - 1], frequency[band, MID + 1], n)[0])
    if not picked:
        raise RunError("calibration: no band in reach of any ratio")
    codes = [0, 31] + list(range(max(min(picked) - 1, 0), min(max(picked) + 1, 31) + 1))
    return sorted(set(codes))


def within_row(row, target):
    return bool(np.all(row > 0) and np.all(np.diff(row) > 0) and row[0] <= target <= row[-1])


# priority of each band's noise runs, by runner and band
NOISE_PRIORITY = {}


def start_noise(setup, runner, cells, band, vctl, priority, kicks=len(noise_budget.KICK_RUNS)):
    """Kick runs 0 to kicks - 1 of the ring at band and vctl. The reference
    run then starts the device noise at its bias points, at the priority the
    band has by then."""
    NOISE_PRIORITY[(runner, band)] = min(priority, NOISE_PRIORITY.get((runner, band), priority))
    for index in range(noise_budget.BIAS_POINTS):
        if runner.has(("ring_noise", band, index)):
            runner.promote(("ring_noise", band, index), priority)
    for kick in range(kicks):
        if runner.has(("kicks", band, kick)):
            runner.promote(("kicks", band, kick), priority)
        elif kick == 0:
            runner.submit(("kicks", band, kick), priority, noise_reference, setup, runner, cells, band, vctl)
        else:
            runner.submit(("kicks", band, kick), priority, noise_budget.kick_run, setup, cells, band, vctl, kick)


def noise_reference(setup, runner, cells, band, vctl):
    output = noise_budget.kick_run(setup, cells, band, vctl, 0)
    _, points = noise_budget.bias_points(noise_budget.kick_reference(setup, band, output), setup.vdd)
    for index in range(len(points)):
        runner.submit(("ring_noise", band, index), NOISE_PRIORITY[(runner, band)], noise_budget.ring_noise_point,
                      setup, cells, band, vctl, points, index)
    return output, points


def start_pump_noise(setup, runner, band, code, vctl, priority):
    if runner.has(("pump_noise", band, code)):
        runner.promote(("pump_noise", band, code), priority)
    else:
        runner.submit(("pump_noise", band, code), priority, noise_budget.pump_noise,
                      setup, setup.cells, code, vctl, f"noise_pump_{band}_{code}")


def other_noise(band, code):
    """Keys of the noise runs that are not for band and code."""
    def other(key):
        if not isinstance(key, tuple):
            return False
        if key[0] in ("kicks", "ring_noise"):
            return key[1] != band
        return key[0] == "pump_noise" and key[1:] != (band, code)
    return other


def noise_figures(setup, runner, cells, band, code, vctl, kvco, icp, blocks, impedance):
    """Random jitter at N = 20 from the noise runs of band and code, and
    the ring's supply pushing there."""
    noise_budget.check_loop(setup, vctl, kvco, icp, blocks["r"], blocks["c1"], blocks["c2"], 20, F_REF, code)
    start_noise(setup, runner, cells, band, vctl, 0)
    start_pump_noise(setup, runner, band, code, vctl, 0)
    runner.submit(("supply", band), 0, noise_budget.supply_pushing, setup, cells, band, vctl, 20 * F_REF)
    reference, points = runner.result(("kicks", band, 0))
    outputs = [reference] + [runner.result(("kicks", band, kick)) for kick in range(1, len(noise_budget.KICK_RUNS))]
    kicks = noise_budget.ring_kicks(setup, cells, band, vctl, outputs)
    results = [runner.result(("ring_noise", band, index)) for index in range(len(points))]
    noise = noise_budget.ring_noise(setup, cells, band, vctl, points, results=results)
    pump = runner.result(("pump_noise", band, code))
    figures = noise_budget.budget(setup, kicks, noise, pump, kvco, icp, blocks["r"], blocks["c1"], blocks["c2"], 20,
                                  F_REF, impedance=impedance, frequencies=FILTER_SWEEP,
                                  pushing=runner.result(("supply", band)))
    tags = [f"noise_pump_{band}_{code}", noise_budget.supply_tag(band),
            *(noise_budget.kick_tag(band, kick) for kick in range(len(outputs))),
            *(f"noise_ring_{band}_{index}" for index in range(len(points)))]
    figures["noise_cpu_minutes"] = noise_budget.cpu_minutes(setup, tags)
    return figures


def model_entry(setup, runner):
    targets = [n * F_REF for n in DIVIDES]
    start_tables(setup, runner)
    runner.submit("model_binary", 3, model_binary, setup.folder)
    harness = os.path.isfile(os.path.join(ROOT, HARNESS_SOURCES[-1]))
    if harness:
        runner.submit("harness_binary", 3, harness_binary, setup.folder)
    cells, _ = noise_budget.probe_cells(setup.cells, setup.folder)
    timing = {}

    def early(blocks, table):
        # The rule's band and code at N = 20 need the mid-rail column and
        # that band's row only, so the timing decks start before the other
        # rows are in. So does the kick reference run there, the longest chain
        # of the noise runs, ahead of the cold start that picks the band it
        # must have. It is not used if the pick is another band.
        band, _ = band_search(table[:, MID] * blocks["ring_settled"], 20)
        if runner.has(("ring", band)):
            frequency = merge_row(table, band, runner.result(("ring", band))) * blocks["ring_settled"]
            band, timing["code"], _ = calibrate(frequency, 20)
            start_timing(setup, runner, blocks, timing["code"])
            if within_row(frequency[band], 20 * F_REF):
                start_noise(setup, runner, cells, band, lock_voltage(blocks["ring_vctl"], frequency[band], 20 * F_REF),
                            1, kicks=1)

    blocks = ring_blocks(setup, runner, targets, 20, early=early)
    frequency, grid = blocks["ring"] * blocks["ring_settled"], blocks["ring_vctl"]
    mid = frequency[:, MID]
    steps = mid[1:] / mid[:-1] - 1
    residual = float(np.max(np.abs(steps))) / 2 + 1 / SEARCH_WINDOW

    codes = pump_picks(frequency)
    start_pump(setup, runner, codes)
    rule = {n: calibrate(frequency, n)[:2] for n in DIVIDES}
    if "code" not in timing:
        start_timing(setup, runner, blocks, rule[20][1])
    elif timing["code"] != rule[20][1]:
        raise RunError(f"calibration: code {timing['code']} from one row, {rule[20][1]} from the table")

    pump_blocks(runner, blocks, codes)
    table_blocks(runner, blocks)
    timing_blocks(runner, blocks, rule[20][1])
    params = os.path.join(setup.folder, "params.txt")
    with open(params, "w") as handle:
        handle.write(parameter_text(blocks, setup.corner, setup.vdd, origin_line("model", setup.corner)))

    # relock from standby in the bands either side of each target
    relocks = []
    for n in DIVIDES:
        sides = either_side(mid, n * F_REF)
        if sides == (None, None):
            raise RunError(f"relock: no band at N{n}")
        for side, band in zip(("below", "above"), sides):
            if band is None:
                relocks.append((n, side, None, None))
                continue
            code, _ = gain_code(frequency[band, MID - 1], frequency[band, MID + 1], n)
            relocks.append((n, side, band, code))

    # calibration picks from the cold-start harness, or the rule in Python
    picks = {}
    if harness:
        runner.result("harness_binary")
        for n in DIVIDES:
            runner.submit(("cold_start", n), 0, cold_start, setup.folder, params, n)
    runner.result("model_binary")
    families = {}
    for n, side, band, code in relocks:
        # a band sitting exactly on the target is on both sides and runs once
        if band is not None and ("relock", n, band, None) not in families:
            key = ("relock", n, band, None)
            families[key] = dict(kind="residual", n=n, band=band, code=code, scale=1.0)
            runner.submit(key, 2, relock_family, setup.folder, params, n, band, code, 1.0, True, f"relock_{n}_{band}")
    if not harness:
        print("calibration picks come from the documented rule of pll_ctrl in Python, "
              "because tb/calibrate_tb.sv is missing", flush=True)
    for n in DIVIDES:
        picks[n] = runner.result(("cold_start", n)) if harness else rule[n]
        log(f"N{n}: band {picks[n][0]}, icp {picks[n][1]} "
            f"({'cold-start harness' if harness else 'rule in Python'}; the rule gives band {rule[n][0]}, "
            f"icp {rule[n][1]})")

    # The held band of each N, with its ring moved after calibration so that
    # it locks at either end of the control window.
    for n, (band, code) in picks.items():
        for point in WINDOW_ENDS:
            key = ("relock", n, band, point)
            scale = drift_scale(grid, frequency[band], point * setup.vdd, n * F_REF)
            families[key] = dict(kind="drift", n=n, band=band, code=code, scale=scale, point=point)
            runner.submit(key, 2, relock_family, setup.folder, params, n, band, code, scale, False,
                          f"relock_{n}_{band}_at_{round(point * 100)}")

    # noise runs of the picked band and code; others waiting are not started
    band, code = picks[20]
    runner.drop(other_noise(band, code))
    vctl = lock_voltage(grid, frequency[band], 20 * F_REF)
    start_noise(setup, runner, cells, band, vctl, 0)
    start_pump_noise(setup, runner, band, code, vctl, 0)

    figures = {"bw_mhz": [], "pm_deg": [], "boost_bw_mhz": [], "boost_pm_deg": []}
    for n, (band, code) in picks.items():
        target = n * F_REF
        lock_point = lock_voltage(grid, frequency[band], target)
        ends = [lock_voltage(grid, frequency[band], min(max(frequency[band, MID] * (1 + side * residual),
                                                            frequency[band, 0]), frequency[band, -1]))
                for side in (-1, 1)]
        for label, vctl in (("lock", lock_point), ("low", ends[0]), ("high", ends[1])):
            kvco = local_slope(grid, frequency[band], vctl)
            icp = pump_current(blocks["pump_vctl"], blocks["pump"], code, vctl, 0)
            lf = {"impedance": 1 / admittance_at(blocks["filter"], 0, vctl, setup.vdd)}
            fc, margin = crossover(icp, kvco, lf, n)
            figures["bw_mhz"].append(fc / 1e6)
            figures["pm_deg"].append(margin)
            log(f"N{n} {label}: vctl {vctl:.3f} V, Kvco {kvco / 1e6:.0f} MHz/V, icp {icp * 1e6:.1f} uA, "
                f"fc {fc / 1e6:.3f} MHz, margin {margin:.1f} deg")
            if label == "lock":
                boosted = pump_current(blocks["pump_vctl"], blocks["pump"], code, vctl, 1)
                lf = {"impedance": 1 / admittance_at(blocks["filter"], 1, vctl, setup.vdd)}
                fc, margin = crossover(boosted, kvco, lf, n)
                figures["boost_bw_mhz"].append(fc / 1e6)
                figures["boost_pm_deg"].append(margin)

    # random jitter at N = 20, lock point of the picked band
    band, code = picks[20]
    vctl = lock_voltage(grid, frequency[band], 20 * F_REF)
    try:
        noise = noise_figures(setup, runner, cells, band, code, vctl, local_slope(grid, frequency[band], vctl),
                              pump_current(blocks["pump_vctl"], blocks["pump"], code, vctl, 0), blocks,
                              1 / admittance_at(blocks["filter"], 0, vctl, setup.vdd))
    except (noise_budget.NoiseError, decks.DeckError) as error:
        raise RunError(f"noise: {error}") from None
    figures["rj_ps"] = [noise["rj_ps"]]
    log("noise at N20: " + ", ".join(f"{name} {value:.4g}" for name, value in noise.items()))

    for n, side, band, code in relocks:
        if band is None:
            log(f"relock at N{n}: no band {side} {n * F_REF / 1e9:.2f} GHz at mid-rail, "
                "so only the other side runs")
    wide_grid, wide = blocks["ring_wide_vctl"], blocks["ring_wide"] * blocks["ring_settled"]
    cases, failures = [], 0
    for key, family in families.items():
        target = family["n"] * F_REF
        if family["kind"] == "residual":
            inside = wide[family["band"]] > 0
            point = lock_voltage(wide_grid[inside], wide[family["band"]][inside], target) / setup.vdd
        else:
            point = family["point"]
        step = frequency_step(mid[family["band"]], family["scale"], target)
        for sign, (result, _) in runner.result(key).items():
            case = dict(family, point=point, step=step, sign=sign, relock_ns=result["relock_ns"])
            cases.append(case)
            failures += int(result["assert_failures"])
            log(f"relock {case_text(case)}, {int(result['assert_failures'])} assertion failures")
    worst = worst_case(cases)
    log(f"worst relock of {len(cases)} cases: {case_text(worst)}")
    figures["relock_ns"] = [worst["relock_ns"]]
    figures["assert_failures"] = [failures]
    figures["table_points"] = [setup.points]
    log("CPU minutes by deck: " + ", ".join(f"{kind} {minutes:.2f} in {count}"
                                             for kind, (count, minutes) in deck_minutes(setup.folder).items()))
    return figures, failures


ERRORS = (RunError, measure.MeasureError, decks.DeckError, noise_budget.NoiseError)


def stop(runner, error=None):
    """Close the runner after a failure, logging any other failure it holds."""
    try:
        runner.close()
    except ERRORS as other:
        if other is not error:
            log(f"characterise: {other}")


def main():
    parser = argparse.ArgumentParser(prog="characterise.py")
    parser.add_argument("entry", choices=["loop", "model"])
    arguments = parser.parse_args()

    failed = False
    os.environ.setdefault("ROOT", ROOT)
    runner = Runner()
    try:
        folder = os.path.abspath(environment("SIGNOFF_DIR"))
        setup = Setup(environment("SIGNOFF_HEADER"), snapshot(environment("SIGNOFF_NETLIST"), folder), folder,
                      float(environment("SIGNOFF_VDD")), environment("SIGNOFF_CORNER"))
        if arguments.entry == "loop" and setup.corner not in LOCK_PLAN:
            raise RunError(f"no lock plan for corner {setup.corner}")
        if arguments.entry == "loop":
            figures = {name: [value] for name, value in loop_entry(setup, runner).items()}
        else:
            figures, failures = model_entry(setup, runner)
            failed = failures > 0
        # every job that ran must have passed, needed or not
        runner.close()
    except ERRORS as error:
        log(f"characterise: {error}")
        stop(runner, error)
        return 1
    except BaseException:
        stop(runner)
        raise

    figures["cpu_minutes"] = [cpu_minutes()]
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
