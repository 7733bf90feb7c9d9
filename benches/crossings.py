#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py: short benches at the crossed corners
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import glob
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# name: process, vdd, temperature, res, cap
CROSSINGS = {
    "ss_cold":    ("ss", 1.71, -40, "high", "high"),
    "ff_hot":     ("ff", 1.71, 125, "low",  "low"),
    "ss_rc_low":  ("ss", 1.71, 125, "low",  "low"),
    "ff_rc_high": ("ff", 1.89, -40, "high", "high"),
}

BENCHES = ["bias", "lf", "vco", "divider", "pfdcp", "model"]
SWEEPS  = {"pfdcp": {"vfrac": [0.3, 0.5, 0.7]}}
SAMPLED = {"pfdcp"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FATAL  = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*singular matrix.*|.*no such vector.*)$")
PASSIVE = {"typical": "nom", "high": "high", "low": "low"}


class CrossingError(RuntimeError):
    pass


# ---- header ---------------------------------------------------------------

def template():
    """Header lines of a run that signoff wrote, up to the supply parameter,
    and the .spiceinit that signoff ran it with."""
    for path in sorted(glob.glob(os.path.join(ROOT, "build", "signoff", "**", "run.sp"), recursive=True)):
        with open(path) as handle:
            lines = handle.read().splitlines()
        init = spiceinit(os.path.dirname(path))
        if init is None:
            continue
        for index, line in enumerate(lines):
            if line.startswith(".param vdd="):
                return lines[:index + 1], init
    raise CrossingError("no run.sp with a header and a .spiceinit under build/signoff; "
                        "run one bench with signoff sim first")


def spiceinit(folder):
    """The .spiceinit of signoff's output folder above a run folder, or None."""
    while folder.startswith(os.path.join(ROOT, "build", "signoff")):
        path = os.path.join(folder, "spice", ".spiceinit")
        if os.path.isfile(path):
            with open(path) as handle:
                return handle.read()
        folder = os.path.dirname(folder)
    return None


def substitute(lines, pattern, replacement, expected):
    result, count = [], 0
    for line in lines:
        changed, hits = re.subn(pattern, replacement, line)
        result.append(changed)
        count += hits
    if count != expected:
        raise CrossingError(f"header: {count} lines match {pattern!r}, expected {expected}")
    return result


def header(lines, process, vdd, temp, res, cap, seed, mismatch):
    lines = substitute(lines, r"^\* run at .*$", f"* run at {process}, {vdd} V, {temp} C, res {res}, cap {cap}", 1)
    lines = substitute(lines, r"^\.param MC_MM_SWITCH=\d+$", f".param MC_MM_SWITCH={1 if mismatch else 0}", 1)
    lines = substitute(lines, r"parameters_fet_\w+\.spice", f"parameters_fet_{process}.spice", 1)
    lines = substitute(lines, r"parameters_res_\w+\.spice", f"parameters_res_{PASSIVE[res]}.spice", 1)
    lines = substitute(lines, r"parameters_cap_\w+\.spice", f"parameters_cap_{PASSIVE[cap]}.spice", 1)
    lines = substitute(lines, r"corners/\w+\.spice", f"corners/{process}.spice", 1)
    lines = substitute(lines, r"corners/\w+/specialized_cells", f"corners/{process}/specialized_cells", 1)
    lines = substitute(lines, r"rescap/res_\w+?__cap_[a-z]+", f"rescap/res_{res}__cap_{cap}", 2)
    lines = substitute(lines, r"^\.option seed=\d+\s*$", f".option seed={seed} ", 1)
    lines = substitute(lines, r"^\.temp .*$", f".temp {temp}", 1)
    lines = substitute(lines, r"^\.param vdd=.*$", f".param vdd={vdd}", 1)
    return lines


# ---- one run --------------------------------------------------------------

def deck_body(path, values):
    """Deck without its title line, with $ROOT and swept parameters filled in."""
    with open(os.path.join(ROOT, path)) as handle:
        lines = handle.read().splitlines()[1:]
    text = "\n".join(lines).replace("$ROOT", ROOT)
    for name, value in values.items():
        text, hits = re.subn(rf"(?m)^(\.param\b.*\b{name}\s*=\s*)\S+", rf"\g<1>{value}", text)
        if hits == 0:
            raise CrossingError(f"{path}: no .param {name} to sweep")
    return text


def run_command(job):
    """A command bench run as signoff runs it: header, cells and .spiceinit as
    files, named in the environment."""
    folder, (lines, init), bench, _, cells, environment, mismatch = job
    os.makedirs(os.path.join(folder, "spice"), exist_ok=True)
    with open(os.path.join(folder, "spice", ".spiceinit"), "w") as handle:
        handle.write(init)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("".join(f'.include "{cell}"\n' for cell in cells))
    environment = dict(os.environ, **environment, SIGNOFF_DIR=folder,
                       SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                       SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                       SPICE_USERINIT_DIR=os.path.join(folder, "spice"))

    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    figures = [match.groups() for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    if done.returncode != 0:
        return folder, None, f"exit {done.returncode}: {done.stdout.strip()[-200:]}"
    if not figures:
        return folder, None, "no figures"
    return folder, [(name, float(value), mismatch) for name, value in figures], None


def run_case(job):
    if job[2].get("command"):
        return run_command(job)
    folder, (lines, init), bench, values, cells, environment, mismatch = job
    os.makedirs(folder, exist_ok=True)

    # The kit bins fingered devices by W/nf only under signoff's settings, so
    # every run reads the same .spiceinit as a sign-off run.
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(init)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("".join(f'.include "{cell}"\n' for cell in cells))
    params = [f".param {name}={value}" for name, value in values.items()]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines + params + [".include cells.spice", deck_body(bench["deck"], values)]) + "\n")

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    fault = FATAL.search(output)
    if done.returncode != 0 or fault:
        return folder, None, f"ngspice exit {done.returncode}" + (f", {fault.group(0).strip()}" if fault else "")
    figures = [match.groups() for match in map(FIGURE.match, output.splitlines()) if match]

    if bench.get("post"):
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], cwd=ROOT,
                              capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=folder, **environment))
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(done.stdout + done.stderr)
        if done.returncode != 0:
            return folder, None, f"post exit {done.returncode}: {done.stderr.strip()[-200:]}"
        figures += [match.groups() for match in map(FIGURE.match, done.stdout.splitlines()) if match]
    if not figures:
        return folder, None, "no figures"
    return folder, [(name, float(value), mismatch) for name, value in figures], None


# ---- configuration --------------------------------------------------------

def configuration(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        config = tomllib.load(handle)
    rows = list(config.get("spec", []))
    if "include" in config:
        with open(os.path.join(ROOT, config["include"]), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    benches = {bench["name"]: bench for bench in config.get("bench", []) if "deck" in bench or "cell" in bench}
    cells = [os.path.join(ROOT, "build", "xschem", f"{cell}.spice") for cell in config["library"]["cells"]]
    return benches, rows, cells


def cases(name, samples):
    sweep = SWEEPS.get(name, {})
    points = [{}]
    for parameter, levels in sweep.items():
        points = [dict(point, **{parameter: level}) for point in points for level in levels]
    seeds = [(1, False)] + ([(seed, True) for seed in range(1, samples + 1)] if name in SAMPLED else [])
    for point in points:
        for seed, mismatch in seeds:
            tag = "".join(f"_{key}_{value}" for key, value in point.items())
            yield tag + (f"_sample_{seed}" if mismatch else ""), point, seed, mismatch


# ---- table ----------------------------------------------------------------

def table(results, rows, failures):
    """Worst figure of each bench at each crossing, beside its row's limits.

    A row with samples is read from the mismatch runs, as sign-off reads it,
    and every other figure from the nominal runs.
    """
    limits = {}
    for row in rows:
        if row.get("stretch"):
            continue
        limits.setdefault((row["figure"], bool(row.get("samples"))), []).append(row)

    lines = ["| crossing | figure | lowest | highest | limit | status |", "|---|---|---|---|---|---|"]
    for crossing in CROSSINGS:
        values = {}
        for (where, bench), figures in results.items():
            if where != crossing:
                continue
            for name, value, mismatch in figures:
                values.setdefault((f"{bench}.{name}", mismatch), []).append(value)
        for figure, mismatch in sorted(values):
            if mismatch and (figure, True) not in limits:
                continue
            low, high = min(values[figure, mismatch]), max(values[figure, mismatch])
            bounds, status = [], ""
            for row in limits.get((figure, mismatch), []):
                if "min" in row:
                    bounds.append(f"≥ {row['min']:g}")
                    status = "miss" if low < row["min"] else status or "met"
                if "max" in row:
                    bounds.append(f"≤ {row['max']:g}")
                    status = "miss" if high > row["max"] else status or "met"
            label = figure + (" (samples)" if mismatch else "")
            lines.append(f"| {crossing} | {label} | {low:.6g} | {high:.6g} | {', '.join(bounds)} | {status} |")
    for folder, reason in failures:
        lines.append(f"| {os.path.relpath(folder, ROOT)} | run failed | | | | {reason} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--config", default="signoff/pll.toml")
    parser.add_argument("--output", default="build/crossings")
    parser.add_argument("--samples", type=int, default=4, help="mismatch samples of the sampled benches")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", default="", help="comma-separated crossings")
    parser.add_argument("--benches", default=",".join(BENCHES))
    arguments = parser.parse_args()

    try:
        benches, rows, cells = configuration(arguments.config)
        missing = [cell for cell in cells if not os.path.isfile(cell)]
        if missing:
            raise CrossingError(f"no netlist {missing[0]}; run make netlists")
        lines, init = template()
        chosen = [name for name in arguments.only.split(",") if name] or list(CROSSINGS)
        unknown = [name for name in chosen if name not in CROSSINGS]
        names = [name for name in arguments.benches.split(",") if name]
        unknown += [name for name in names if name not in benches]
        if unknown:
            raise CrossingError(f"unknown crossing or bench {', '.join(unknown)}")

        jobs = []
        for crossing in chosen:
            process, vdd, temp, res, cap = CROSSINGS[crossing]
            environment = {"SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": process,
                           "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": str(temp),
                           "SIGNOFF_RES": res, "SIGNOFF_CAP": cap}
            for name in names:
                for tag, values, seed, mismatch in cases(name, arguments.samples):
                    folder = os.path.join(ROOT, arguments.output, crossing, name + tag)
                    text = header(lines, process, vdd, temp, res, cap, seed, mismatch)
                    jobs.append(((crossing, name), (folder, (text, init), benches[name], values, cells,
                                                    dict(environment, SIGNOFF_SEED=str(seed)), mismatch)))
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_case, job): key for key, job in jobs}
        for future in concurrent.futures.as_completed(futures):
            folder, figures, reason = future.result()
            print(f"{os.path.relpath(folder, ROOT)}: {reason or 'done'}", flush=True)
            if reason:
                failures.append((folder, reason))
            else:
                results.setdefault(futures[future], []).extend(figures)

    report = table(results, rows, failures)
    with open(os.path.join(ROOT, arguments.output, "table.md"), "w") as handle:
        handle.write(report)
    print(report)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
