#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# relock_window.py: relock against lock point on the loop model
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import block_tables  # noqa: E402
import boost_sweep  # noqa: E402
import calibration  # noqa: E402
import job_runner  # noqa: E402
import measure  # noqa: E402
import model_runs  # noqa: E402

ROOT = block_tables.ROOT
F_REF = block_tables.F_REF
NEVER = model_runs.NEVER_NS
LIMIT_NS = model_runs.RELOCK_LIMIT * 1e9
CORNERS = boost_sweep.CORNERS


class WindowError(RuntimeError):
    pass


def lock_points(text):
    """Fractions of VDD from a comma-separated list, inside the window."""
    try:
        points = sorted({round(float(field), 4) for field in text.split(",")})
    except ValueError:
        raise WindowError(f"lock points {text!r} are not numbers") from None
    if not points or points[0] < 0.3 or points[-1] > 0.7:
        raise WindowError(f"lock points {text!r} must lie in 0.3 to 0.7 VDD, the control window")
    return points


def held_bands(values):
    """(n, band, code) that the calibration rule holds at each N."""
    ring, (low, mid, high) = values["ring"], values["taps"]
    held = []
    for n in calibration.DIVIDES:
        if not np.all(ring[:, mid] > 0):
            raise WindowError(f"corner {values['corner']}: a band has no mid-rail frequency")
        band, _ = calibration.band_search(ring[:, mid], n)
        if not (ring[band, low] > 0 and ring[band, high] > 0):
            raise WindowError(f"corner {values['corner']}: band {band} has no preset points at N{n}")
        code, _ = calibration.gain_code(ring[band, low], ring[band, high], n)
        held.append((n, band, code))
    return held


def cases(values, points):
    """(n, band, code, point, scale, step) of the held band of each N moved
    to lock at each point."""
    grid, ring, mid = values["ring_vctl"], values["ring"], values["taps"][1]
    found = []
    for n, band, code in held_bands(values):
        inside = ring[band] > 0
        for point in points:
            scale = model_runs.drift_scale(grid[inside], ring[band][inside], point * values["vdd"], n * F_REF)
            step = model_runs.frequency_step(ring[band, mid], scale, n * F_REF)
            found.append((n, band, code, point, scale, step))
    return found


def start_settings(values, point, boost_cycles=None, near=False):
    """Model settings of a variant wake: another boost length, and vctl
    preset to the ladder tap nearest the lock point in place of mid-rail."""
    extra = {} if boost_cycles is None else {"boost_cycles": boost_cycles}
    if near:
        taps = values["ring_vctl"][values["taps"]]
        tap = int(np.argmin(np.abs(taps - point * values["vdd"])))
        extra.update(preset0=tap + 1, vctl0=f"{taps[tap]:.6f}")
    return extra


def family(folder, params, n, band, code, point, scale, extra):
    tag = f"{os.path.basename(params)[:-4]}_{n}_{band}_at_{round(point * 1000)}"
    found = model_runs.relock_family(folder, params, n, band, code, scale, False, tag, extra)
    return {sign: (figures["relock_ns"], int(figures["assert_failures"])) for sign, (figures, _) in found.items()}


def sweep(files, points, folder, jobs=2, gear=None, boost_cycles=None, near=False):
    """Relock (ns) and assertion failures by (corner, n, point, sign), and
    each case's band, code and frequency step by (corner, n, point)."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "model.vvp")
    if os.path.exists(binary):
        os.remove(binary)
    model_runs.model_binary(folder)
    work, details = [], {}
    for path in files:
        path = boost_sweep.variant(path, folder, False, gear)
        values = boost_sweep.read_params(path)
        for n, band, code, point, scale, step in cases(values, points):
            details[(values["corner"], n, point)] = (band, code, step)
            work.append(((values["corner"], n, point), path, n, band, code, point, scale,
                         start_settings(values, point, boost_cycles, near)))
    table = {}
    with ThreadPoolExecutor(jobs) as pool:
        futures = {key: pool.submit(family, folder, path, n, band, code, point, scale, extra)
                   for key, path, n, band, code, point, scale, extra in work}
        for key, future in futures.items():
            for sign, result in future.result().items():
                table[key + (sign,)] = result
    return table, details


def corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def holding_points(table, details, corner):
    """Lowest and highest lock point (VDD) reached from mid-rail outwards
    on each side over which every N and start sign relocks within the limit,
    without assertion failures; None on a side whose nearest point misses."""
    points = sorted({key[2] for key in details if key[0] == corner})
    if not points:
        raise WindowError(f"no case at {corner}")

    def holds(point):
        return all(value[0] <= LIMIT_NS and not value[1] for key, value in table.items()
                   if key[0] == corner and key[2] == point)

    ends = []
    for side in ([point for point in points if point <= 0.5][::-1], [point for point in points if point >= 0.5]):
        reached = None
        for point in side:
            if not holds(point):
                break
            reached = point
        ends.append(reached)
    return ends


def step_range(details, corner, point):
    steps = [details[key][2] * 100 for key in details if key[0] == corner and key[2] == point]
    return f"{min(steps):+.2f} to {max(steps):+.2f}%"


def report(table, details, title):
    lines = [f"# {title}",
             "# corner   N  band  icp  lock (VDD)  step (%)  ref leads (ns)  fdiv leads (ns)"]
    for (corner, n, point) in sorted(details, key=lambda key: (corner_order(key[0]), key[1], key[2])):
        band, code, step = details[(corner, n, point)]
        cells = []
        for sign in model_runs.START_SIGNS:
            relock_ns, failures = table[(corner, n, point, sign)]
            cells.append("never" if relock_ns >= NEVER else f"{relock_ns:.0f}" + ("!" if failures else ""))
        lines.append(f"{corner:8s} {n:3d} {band:5d} {code:4d} {point:11.2f} {step * 100:+9.2f} "
                     f"{cells[0]:>15s} {cells[1]:>16s}")
    for corner in sorted({key[0] for key in details}, key=corner_order):
        ends = holding_points(table, details, corner)
        worst = max(value[0] for key, value in table.items() if key[0] == corner)
        sides = [f"{word} mid-rail to no point" if end is None else
                 f"{word} mid-rail to {end:.2f} VDD (step {step_range(details, corner, end)})"
                 for word, end in zip(("below", "above"), ends)]
        lines.append(f"# {corner}: every N and start sign relocks within {LIMIT_NS:.0f} ns {sides[0]} and "
                     f"{sides[1]}; worst " + ("never" if worst >= NEVER else f"{worst:.0f} ns"))
    lines.append("# '!' marks a run with assertion failures")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="relock_window.py")
    parser.add_argument("files", nargs="*", default=[os.path.join(ROOT, "tests", "cases", f"params_{corner}.txt")
                                                     for corner in CORNERS])
    parser.add_argument("--points", default="0.30,0.35,0.40,0.45,0.50,0.55,0.60,0.65,0.70")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "relock_window"))
    parser.add_argument("--output", default=os.path.join(ROOT, "doc", "relock_window.txt"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--boost-cycles", type=int, default=None,
                        help="boost length in reference cycles, in place of the logic's default")
    parser.add_argument("--boost-current-scale", type=float, default=1.0,
                        help="factor on the boosted pump rows and their switch capacitance")
    parser.add_argument("--start-near", action="store_true",
                        help="preset vctl to the ladder tap nearest the lock point, in place of mid-rail")
    arguments = parser.parse_args()
    try:
        points = lock_points(arguments.points)
        if arguments.boost_cycles is not None and not 0 <= arguments.boost_cycles <= 255:
            raise WindowError("boost length must lie in 0 to 255, the register's range")
        gear = boost_sweep.Gear(None, arguments.boost_current_scale)
        table, details = sweep(arguments.files, points, arguments.folder, arguments.jobs, gear,
                               arguments.boost_cycles, arguments.start_near)
        files = ", ".join(os.path.relpath(path, ROOT) for path in arguments.files)
        variant = "".join([f", boost of {arguments.boost_cycles} cycles" if arguments.boost_cycles is not None else "",
                           "" if gear.measured() else f", {gear.name()}",
                           ", vctl preset to the tap nearest the lock point" if arguments.start_near else ""])
        text = report(table, details, "relock (ns) from stby against the lock point of the held band, its ring "
                      f"moved after calibration, start error of 1.2 ns{variant}, model; files {files}")
    except (WindowError, boost_sweep.SweepError, job_runner.RunError, measure.MeasureError) as error:
        print(f"relock_window: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write("# generated by 'make relock-window' (model/relock_window.py), loop model\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
