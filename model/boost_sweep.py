#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# boost_sweep.py: relock against boost length on the loop model
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_tables  # noqa: E402
import calibration  # noqa: E402
import job_runner  # noqa: E402
import measure  # noqa: E402
import model_runs  # noqa: E402

ROOT = block_tables.ROOT
F_REF = block_tables.F_REF
STOP = model_runs.WAKE_EDGE + 3e-6
CORNERS = ["tt", "ss_hot", "ff_cold"]
NEVER = model_runs.NEVER_NS


class SweepError(RuntimeError):
    pass


# ---- parameter file -----------------------------------------------------------

def read_params(path):
    """Scalars, grids and table rows of a model parameter file."""
    values, rows = {}, {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise SweepError(f"cannot read {path}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "corner":
                values["corner"] = fields[1]
            elif fields[0] in ("f", "up", "dn", "up_boost", "dn_boost"):
                rows[(fields[0], int(fields[1]))] = np.array([float(field) for field in fields[2:]])
            else:
                numbers = [float(field) for field in fields[1:]]
                values[fields[0]] = numbers[0] if len(numbers) == 1 else np.array(numbers)
        except (ValueError, IndexError):
            raise SweepError(f"{path}:{number}: garbled line {line!r}") from None
    for key in ("corner", "vdd", "r", "r_boost", "c1", "c2", "preset_v", "ring_vctl", "pump_vctl"):
        if key not in values:
            raise SweepError(f"{path}: no {key}")
    grid = values["ring_vctl"]
    ring = np.zeros((32, grid.size))
    for band in range(32):
        row = rows.get(("f", band))
        if row is None or row.size != grid.size:
            raise SweepError(f"{path}: f row of band {band} missing or off the grid")
        ring[band] = row
    values["ring"] = ring * values.get("ring_settled", 1.0)
    taps = []
    for tap in values["preset_v"]:
        found = np.flatnonzero(np.isclose(grid, tap, rtol=0, atol=1e-9))
        if found.size != 1:
            raise SweepError(f"{path}: preset tap {tap:g} V is not a ring grid point")
        taps.append(int(found[0]))
    values["taps"] = taps
    values["pump"] = rows
    return values


def boosted_margin(values, band, code, n):
    """Boosted crossover (MHz) and phase margin (deg) at the lock point, from
    the file's R_boost, C1, C2 and boosted pump rows."""
    grid, row = values["ring_vctl"], values["ring"][band]
    inside = row > 0
    vctl = block_tables.lock_voltage(grid[inside], row[inside], n * F_REF)
    kvco = block_tables.local_slope(grid[inside], row[inside], vctl)
    pump_grid = values["pump_vctl"]
    icp = (np.interp(vctl, pump_grid, values["pump"][("up_boost", code)])
           + np.interp(vctl, pump_grid, values["pump"][("dn_boost", code)])) / 2
    s = 2j * math.pi * block_tables.FILTER_SWEEP
    c1, c2, r = values["c1"], values["c2"], values["r_boost"]
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    fc, margin = calibration.crossover(icp, kvco, {"impedance": impedance}, n)
    return fc / 1e6, margin


# ---- cases --------------------------------------------------------------------

def cases(values):
    """(n, band, code, residual) of the bands either side of each target at
    mid-rail, with the code that the calibration rule gives there."""
    ring, (low, mid, high) = values["ring"], values["taps"]
    found = []
    for n in calibration.DIVIDES:
        for band in block_tables.either_side(ring[:, mid], n * F_REF):
            if band is None or not np.all(ring[band, low:high + 1] > 0):
                continue
            code, _ = calibration.gain_code(ring[band, low], ring[band, high], n)
            found.append((n, band, code, ring[band, mid] / (n * F_REF) - 1))
    if not found:
        raise SweepError(f"corner {values['corner']}: no band in reach of any ratio")
    return found


class Gear:
    """A boost gear other than the measured one: R/resistance_ratio in boost
    and the boosted pump rows, with the capacitance behind their switches,
    scaled by current_scale."""

    def __init__(self, resistance_ratio=None, current_scale=1.0):
        if resistance_ratio is not None and not resistance_ratio > 1:
            raise SweepError(f"boost resistance ratio {resistance_ratio} must exceed 1")
        if not current_scale > 0:
            raise SweepError(f"boost current scale {current_scale} must be positive")
        self.resistance_ratio = resistance_ratio
        self.current_scale = current_scale

    def measured(self):
        return self.resistance_ratio is None and self.current_scale == 1.0

    def name(self):
        return "measured gear" if self.measured() else (
            f"R/{self.resistance_ratio:g} in boost" if self.resistance_ratio else "measured R in boost") + (
            f", boosted current x{self.current_scale:g}" if self.current_scale != 1.0 else "")


def variant(path, folder, no_kick, gear=None):
    """The file as given, or a copy with the boost-off charges at zero and
    the boost gear changed."""
    gear = gear or Gear()
    if not no_kick and gear.measured():
        return path
    os.makedirs(folder, exist_ok=True)
    copy = os.path.join(folder, ("no_kick_" if no_kick else "kick_") + os.path.basename(path))
    with open(path) as handle:
        lines = handle.read().splitlines()
    resistance = None
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "r":
            resistance = float(fields[1])
    out = []
    for line in lines:
        fields = line.split()
        key = fields[0] if fields else ""
        if no_kick and key in ("q_boost_fall", "q_boost_next"):
            line = f"{key} 0"
        elif key == "r_boost" and gear.resistance_ratio:
            if resistance is None:
                raise SweepError(f"{path}: no r to divide")
            line = f"r_boost {resistance / gear.resistance_ratio:.9g}"
        elif key in ("up_boost", "dn_boost", "cap_up_boost", "cap_dn_boost") and gear.current_scale != 1.0:
            start = 2 if key in ("up_boost", "dn_boost") else 1
            line = " ".join(fields[:start] + [f"{float(value) * gear.current_scale:.9g}" for value in fields[start:]])
        out.append(line)
    with open(copy, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return copy


def relock(folder, params, n, band, code, cycles):
    plusargs = model_runs.sequence_plusargs(band, code, n, model_runs.nominal_sequence(STOP, cycles))
    figures, errors = model_runs.run_model(folder, params, plusargs, f"{os.path.basename(params)[:-4]}_{n}_{band}_{cycles}")
    model_runs.check_relock(figures["relock_ns"], errors, model_runs.WAKE_EDGE)
    return figures


# ---- table ------------------------------------------------------------------

def sweep(files, lengths, folder, no_kick=False, jobs=2, gear=None):
    """Relock (ns) and assertion failures by (corner, n, band, cycles)."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "model.vvp")
    if os.path.exists(binary):
        os.remove(binary)
    model_runs.model_binary(folder)
    table, margins, work = {}, {}, []
    for path in files:
        params = variant(path, folder, no_kick, gear)
        values = read_params(params)
        for n, band, code, residual in cases(values):
            margins[(values["corner"], n, band)] = (residual, code) + boosted_margin(values, band, code, n)
            for cycles in lengths:
                work.append(((values["corner"], n, band, cycles), params, n, band, code, cycles))
    with ThreadPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(relock, folder, params, n, band, code, cycles)
                   for key, params, n, band, code, cycles in work}
        for key, future in futures.items():
            figures = future.result()
            table[key] = (figures["relock_ns"], int(figures["assert_failures"]), int(figures["slips"]))
    return table, margins


def report(table, margins, lengths, title):
    lines = [f"# {title}", "# corner  N  band  residual  icp  boost_fc_mhz  boost_pm_deg  "
             + "  ".join(f"b{cycles}" for cycles in lengths)]
    for (corner, n, band), (residual, code, fc, margin) in sorted(margins.items(), key=lambda item: (
            CORNERS.index(item[0][0]) if item[0][0] in CORNERS else 99, item[0][1], item[0][2])):
        cells = []
        for cycles in lengths:
            relock_ns, failures, _ = table[(corner, n, band, cycles)]
            cells.append("never" if relock_ns >= NEVER else f"{relock_ns:.0f}" + ("!" if failures else ""))
        lines.append(f"{corner:8s} {n:2d} {band:5d} {residual * 100:+8.2f}% {code:4d} {fc:12.2f} {margin:13.1f}  "
                     + "  ".join(f"{cell:>5s}" for cell in cells))
    corners = sorted({key[0] for key in table}, key=lambda corner: CORNERS.index(corner) if corner in CORNERS else 99)
    for corner in corners:
        lines.append(f"# worst relock (ns) at {corner} by boost length: " + ", ".join(
            f"b{cycles} {max(value[0] for key, value in table.items() if key[0] == corner and key[3] == cycles):.0f}"
            for cycles in lengths))
    worst = []
    for cycles in lengths:
        found = [value[0] for key, value in table.items() if key[3] == cycles]
        failures = sum(value[1] for key, value in table.items() if key[3] == cycles)
        worst.append(f"b{cycles} {max(found):.0f}" + (f" ({failures} assertion failures)" if failures else ""))
    lines.append("# worst relock (ns) by boost length: " + ", ".join(worst))
    return "\n".join(lines) + "\n"


def best_length(table, lengths):
    """Shortest boost length whose worst relock over every case is least,
    among runs without assertion failures."""
    scores = []
    for cycles in lengths:
        runs = [value for key, value in table.items() if key[3] == cycles]
        if any(value[1] for value in runs):
            continue
        scores.append((max(value[0] for value in runs), cycles))
    if not scores:
        raise SweepError("every boost length fails an assertion")
    return min(scores)[1]


def settling_length(table, lengths):
    """Boost length that outlasts the boosted loop's own settling: the
    cycles from en_pfd to the worst relock under the longest boost, and the
    JUDGE_CYCLES that confirm it."""
    longest = max(lengths)
    runs = [value for key, value in table.items() if key[3] == longest]
    if not runs or any(value[1] for value in runs) or any(value[0] >= NEVER for value in runs):
        raise SweepError(f"the loop does not settle cleanly under a boost of {longest} cycles")
    times = model_runs.nominal_sequence(STOP, longest)
    settled = max(value[0] for value in runs) * 1e-9 + times["t_stby"] - times["t_en_pfd"]
    return math.ceil(settled / block_tables.T_REF - 1e-9) + model_runs.JUDGE_CYCLES


def main():
    parser = argparse.ArgumentParser(prog="boost_sweep.py")
    parser.add_argument("files", nargs="*",
                        default=[os.path.join(ROOT, "tests", "cases", f"params_{corner}.txt") for corner in CORNERS])
    parser.add_argument("--lengths", default="0,8,16,24,28,32,36,40,44,48,64")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "boost_sweep"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "boost_sweep.txt"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--boost-resistance-ratio", type=float, default=None,
                        help="R over the boosted resistance, in place of the measured one")
    parser.add_argument("--boost-current-scale", type=float, default=1.0,
                        help="factor on the boosted pump rows and their switch capacitance")
    arguments = parser.parse_args()
    try:
        lengths = sorted({int(text) for text in arguments.lengths.split(",")})
    except ValueError:
        print(f"boost_sweep: lengths {arguments.lengths!r} are not integers", file=sys.stderr)
        return 1
    if not lengths or lengths[0] < 0 or lengths[-1] > 255:
        print("boost_sweep: lengths must lie in 0 to 255, the register's range", file=sys.stderr)
        return 1

    text = ""
    try:
        gear = Gear(arguments.boost_resistance_ratio, arguments.boost_current_scale)
        for no_kick, label in ((False, "boost-off charges as measured"), (True, "boost-off charges set to zero")):
            table, margins = sweep(arguments.files, lengths, arguments.folder, no_kick, arguments.jobs, gear)
            label += f", {gear.name()}"
            chosen = best_length(table, lengths)
            files = ", ".join(os.path.relpath(path, ROOT) for path in arguments.files)
            text += report(table, margins, lengths, f"relock (ns) from stby, model, {label}; files {files}")
            text += f"# least worst relock at boost length {chosen}\n"
            if no_kick:
                text += (f"# boosted settling with the ten judging cycles: {settling_length(table, lengths)} "
                         "reference cycles of boost\n")
            text += "\n"
    except (SweepError, job_runner.RunError, measure.MeasureError) as error:
        print(f"boost_sweep: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write("# generated by 'make boost-sweep' (model/boost_sweep.py), loop model\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
