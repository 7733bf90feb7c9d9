# ---------------------------------------------------------------------------
# decks.py: run a bench deck in a folder of its own
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# Lines that void a run even when ngspice exits 0.
FATAL = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*singular matrix.*|.*no such vector.*"
                   r"|.*not found.*|warning from checkvalid.*|warning : ic on non-existent node.*)$")


# CPU seconds of the latest run in each run folder
CPU_SECONDS = {}
CPU_LOCK = threading.Lock()


class DeckError(RuntimeError):
    pass


def child(command, folder, stem="run"):
    """Run command in folder and return its exit code, its output (stdout,
    then stderr) and its own CPU seconds.

    Both streams go to STEM.stdout and STEM.stderr in folder as the run goes,
    so that a long transient can be followed while it runs."""
    with open(os.path.join(folder, f"{stem}.stdout"), "w+") as out, \
            open(os.path.join(folder, f"{stem}.stderr"), "w+") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read() + err.read(), usage.ru_utime + usage.ru_stime


class Setup:
    """Header, cell netlist, run folder and corner of one bench run."""

    def __init__(self, header, cells, folder, vdd, corner):
        self.header = header
        self.cells = cells
        self.folder = folder
        self.vdd = vdd
        self.corner = corner
        self.points = 0


def value_lines(values):
    """One .param line a value, in the order given."""
    lines = []
    for name, value in values.items():
        if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
            raise DeckError(f"bad parameter name {name!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise DeckError(f"parameter {name}: {value!r} is not a number or a string")
        if isinstance(value, float) and not np.isfinite(value):
            raise DeckError(f"parameter {name}: {value!r} is not finite")
        lines.append(f".param {name} = {value:.9g}" if isinstance(value, float) else f".param {name} = {value}")
    return "\n".join(lines) + "\n"


def run_deck(name, folder, header, cells=None, values=None, tag=None, inputs=()):
    """Copy benches/NAME.sp into FOLDER/TAG and run it there.

    The deck includes header.spice, cells.spice and values.spice from its own
    folder, which are written here from the sign-off header, the cell netlist
    and the values given. Files in inputs are copied in beside them. Returns
    ngspice's output.
    """
    source = os.path.join(BENCHES, f"{name}.sp")
    if not os.path.isfile(source):
        raise DeckError(f"no deck {source}")
    if not os.path.isfile(header):
        raise DeckError(f"no header {header}")
    if cells is not None and not os.path.isfile(cells):
        raise DeckError(f"no cell netlist {cells}")
    missing = [path for path in inputs if not os.path.isfile(path)]
    if missing:
        raise DeckError(f"{tag or name}: no input {', '.join(missing)}")

    work = os.path.join(os.path.abspath(folder), tag or name)
    os.makedirs(work, exist_ok=True)
    shutil.copyfile(source, os.path.join(work, f"{name}.sp"))
    for path in inputs:
        shutil.copyfile(path, os.path.join(work, os.path.basename(path)))
    with open(os.path.join(work, "header.spice"), "w") as handle:
        handle.write(f".include {os.path.abspath(header)}\n")
    with open(os.path.join(work, "cells.spice"), "w") as handle:
        handle.write(f".include {os.path.abspath(cells)}\n" if cells else "* no cells\n")
    with open(os.path.join(work, "values.spice"), "w") as handle:
        handle.write(value_lines(values or {}))

    returncode, output, seconds = child(["ngspice", "-b", f"{name}.sp"], work, name)
    with CPU_LOCK:
        CPU_SECONDS[work] = seconds
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(output)
    if returncode != 0:
        raise DeckError(f"{tag or name}: ngspice exit {returncode}")
    fault = FATAL.search(output)
    if fault:
        raise DeckError(f"{tag or name}: {fault.group(0).strip()}")
    return output


def rows(output, tag, count, width):
    """Numbers echoed on lines that start with tag, exactly count rows of width."""
    found = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                found.append([float(field) for field in fields[1:]])
            except ValueError:
                raise DeckError(f"{tag}: garbled line {line!r}") from None
            if len(found[-1]) != width:
                raise DeckError(f"{tag}: {len(found[-1])} numbers in {line!r}, expected {width}")
    if len(found) != count:
        raise DeckError(f"{tag}: {len(found)} rows, expected {count}")
    table = np.array(found, dtype=float).reshape(count, width)
    if not np.all(np.isfinite(table)):
        raise DeckError(f"{tag}: holds NaN or infinity")
    return table
