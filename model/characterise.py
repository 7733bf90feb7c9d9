#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py: block tables and the transistor lock run
# ---------------------------------------------------------------------------

import argparse
import cmath
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

F_REF = 50e6
N_LOCK = 20
P_LOCK, S_LOCK = 5, 0
FC_TARGET = 2.5e6

BLOCKS = ["bias", "pfd", "cp", "lf", "vco", "outbuf", "divider"]
DIVIDER_CELLS = ["presc45", "pcount", "scount"]


class RunError(RuntimeError):
    pass


def log(text):
    print(text, file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# ---- netlists -------------------------------------------------------------

class Setup:
    """Paths of the header, the cells and the run folder, and the corner."""

    def __init__(self, header, cells, folder, vdd, corner, behavioural=()):
        self.header = header
        self.cells = cells
        self.folder = folder
        self.vdd = vdd
        self.corner = corner
        self.behavioural = set(behavioural)

    def includes(self, blocks):
        lines = [f".include {self.header}"]
        if self.cells:
            lines.append(f".include {self.cells}")
        for block in blocks:
            if block in self.behavioural:
                lines.append(f".include {ROOT}/benches/behavioural/{block}.spice")
            elif block == "divider":
                lines.append(f".include {ROOT}/spice/divider.spice")
        return "\n".join(lines)


def cell_bundle(folder, transistor):
    """One file holding the leaf netlists of the blocks run on transistors."""
    cells = []
    for block in transistor:
        cells += DIVIDER_CELLS if block == "divider" else [block]
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as handle:
        for cell in cells:
            source = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
            if not os.path.isfile(source):
                raise RunError(f"no netlist {source}")
            with open(source) as part:
                handle.write(part.read() + "\n")
    return path


# ---- ngspice --------------------------------------------------------------

FATAL = re.compile(r"(?im)^\s*(error|.*timestep too small|.*singular matrix|.*no such vector|.*not found"
                   r"|warning from checkvalid|warning : ic on non-existent node)")


def ngspice(setup, name, text):
    deck = os.path.join(setup.folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    started = time.time()
    done = subprocess.run(["ngspice", "-b", deck], cwd=setup.folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(setup.folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise RunError(f"{name}: ngspice exit {done.returncode}")
    fault = FATAL.search(output)
    if fault:
        raise RunError(f"{name}: {fault.group(0).strip()}")
    log(f"{name}: {time.time() - started:.1f} s")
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
                raise RunError(f"{tag}: garbled line {line!r}") from None
            if len(found[-1]) != width:
                raise RunError(f"{tag}: {len(found[-1])} numbers in {line!r}, expected {width}")
    if len(found) != count:
        raise RunError(f"{tag}: {len(found)} rows, expected {count}")
    return np.array(found)


def levels(prefix, values):
    return "\n".join(f"V{prefix}{index} {prefix}{index} 0 {{{value} * vdd}}" for index, value in values)


# ---- ring table -----------------------------------------------------------

RING_SETTLE = 10e-9

# The ring is enabled from the operating point, which settles its bias, and is
# started by holding its first stage low in that operating point. Started by
# en instead, it runs up to 20% fast for the first 100 ns at ff_cold while the
# bias output recovers from the rail.
RING_START = {"transistor": "n1", "behavioural": "a"}


def ring_start(setup):
    return RING_START["behavioural" if "vco" in setup.behavioural else "transistor"]


def ring_deck(setup, points, stop, title):
    """Ring with its buffer, 100 fF and the prescaler as load, one tran a point.

    The counters are left out to save time, with 5 fF standing in for their
    clock input on pck.
    """
    runs = []
    for index, (code, fraction) in enumerate(points):
        runs.append("\n".join([
            *(f"alter vband{4 - bit} dc = {level * setup.vdd}" for bit, level in enumerate(bits(code, 5))),
            f"alter vvctl dc = {fraction * setup.vdd}",
            f"tran 20p {stop} 0 20p",
            f"wrdata ring_{index}.txt v(ck)",
            "destroy all"]))
    if "divider" in setup.behavioural:
        load = "xdiv ck p3 p2 p1 p0 s1 s0 rst fdiv vdd 0 divider"
    else:
        load = "xpresc ck lo rst pck vdd 0 presc45\nCpck pck 0 5f"
    return f"""{title}
{setup.includes(["bias", "vco", "outbuf", "divider"])}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vvctl vctl 0 0
{levels("band", [(index, 0) for index in range(5)])}
{levels("p", [(index, level) for index, level in zip((3, 2, 1, 0), bits(P_LOCK, 4))])}
{levels("s", [(index, level) for index, level in zip((1, 0), bits(S_LOCK, 2))])}
Vrst rst 0 0
Vlo lo 0 0
xbias en nc_cp ibias vdd 0 bias
Xdiode nc_cp nc_cp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xvco vctl band4 band3 band2 band1 band0 en ibias ck vdd 0 vco
xbuf ck out vdd 0 outbuf
Cout out 0 100f
{load}
.ic v(xvco.{ring_start(setup)}) = 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ck
{chr(10).join(runs)}
quit
.endc
.end
"""


def ring_run(setup, name, points, stop, title):
    """Frequency of each point, NaN where the ring gave fewer than three edges."""
    ngspice(setup, name, ring_deck(setup, points, stop, title))
    frequencies = []
    for index in range(len(points)):
        table = measure.read_wrdata(os.path.join(setup.folder, f"ring_{index}.txt"))
        time_axis = measure.column(table, "time")
        edges = measure.edge_times(time_axis, measure.column(table, "v(ck)"), setup.vdd / 2)
        edges = edges[edges > RING_SETTLE]
        frequencies.append(measure.frequency(edges) if edges.size >= 3 else math.nan)
        os.remove(os.path.join(setup.folder, f"ring_{index}.txt"))
    return np.array(frequencies)


def nearest_band(bands, target):
    """Index of the band nearest target, skipping bands that gave NaN."""
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 1 or bands.size == 0:
        raise RunError("ring: expected one frequency a band")
    if np.all(np.isnan(bands)):
        raise RunError("ring: no band oscillates")
    return int(np.nanargmin(np.abs(bands - target)))


def ring_table(setup):
    """Band at mid-rail nearest 1.0 GHz, then f against vctl in that band."""
    target = N_LOCK * F_REF
    bands = ring_run(setup, "ring_bands", [(code, 0.5) for code in range(32)], "25n",
                     "ring frequency against band at mid-rail")
    band = nearest_band(bands, target)

    fractions = np.round(np.arange(0.30, 0.701, 0.05), 3)
    frequency = ring_run(setup, "ring_vctl", [(band, fraction) for fraction in fractions], "30n",
                         "ring frequency against vctl")
    vctl = fractions * setup.vdd
    log("ring bands (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in bands))
    log(f"ring band {band} against vctl (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in frequency))
    if np.any(np.isnan(frequency)) or np.any(np.diff(frequency) <= 0):
        raise RunError(f"band {band}: frequency not rising with vctl")
    if not frequency[0] <= target <= frequency[-1]:
        raise RunError(f"band {band}: {frequency[0]/1e9:.3f} to {frequency[-1]/1e9:.3f} GHz misses 1.0 GHz")

    vctl_lock = float(np.interp(target, frequency, vctl))
    nearest = np.argsort(np.abs(vctl - vctl_lock))[:3]
    kvco = float(np.polyfit(vctl[nearest], frequency[nearest], 1)[0])
    return {"band": band, "vctl_lock": vctl_lock, "kvco": kvco, "bands": bands, "sweep": frequency}


# ---- pump table -----------------------------------------------------------

def pump_table(setup, vctl):
    """Up and down currents into vctl at every icp code, DC."""
    runs = []
    for code in range(32):
        for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
            runs.append("\n".join([
                *(f"alter vicp{4 - index} dc = {level * setup.vdd}" for index, level in enumerate(bits(code, 5))),
                f"alter vup dc = {up * setup.vdd}", f"alter vupb dc = {(1 - up) * setup.vdd}",
                f"alter vdn dc = {dn * setup.vdd}", f"alter vdnb dc = {(1 - dn) * setup.vdd}",
                "op",
                "let current = i(vout)",
                f"echo pump_{state} {code} $&current",
                "destroy all"]))
    text = f"""pump currents against icp code
{setup.includes(["bias", "cp"])}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vboost boost 0 0
Vup up 0 0
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 0
{levels("icp", [(index, 0) for index in range(5)])}
Vout out 0 {vctl}
xbias en ibias nc_vco vdd 0 bias
Xdiode nc_vco nc_vco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2
xcp up upb dn dnb icp4 icp3 icp2 icp1 icp0 boost ibias en out vdd 0 cp
.control
set num_threads=1
{chr(10).join(runs)}
quit
.endc
.end
"""
    output = ngspice(setup, "pump", text)
    up = rows(output, "pump_up", 32, 2)[:, 1]
    down = -rows(output, "pump_dn", 32, 2)[:, 1]
    if not (np.all(up > 0) and np.all(down > 0)):
        raise RunError("pump: a current is missing or has the wrong sign")
    return {"up": up, "down": down}


# ---- filter ---------------------------------------------------------------

FILTER_SWEEP = np.logspace(3, 9, 61)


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


def filter_values(setup, band, vctl):
    """Impedance at vctl from 1 kHz to 1 GHz, and R, C1 and C2 fitted to it.

    The pump and the ring stay connected and enabled, so the impedance holds
    their input capacitance as it does in the loop.
    """
    text = f"""vctl admittance
{setup.includes(["bias", "cp", "lf", "vco"])}
Vdd vdd 0 {{vdd}}
Vhi hi 0 {{vdd}}
Vlo lo 0 0
Vsrc vctl 0 DC {vctl} AC 1
xbias hi ibias_cp ibias_vco vdd 0 bias
xcp lo hi lo hi lo lo lo lo lo lo ibias_cp hi vctl vdd 0 cp
xlf vctl lo lo lo vdd 0 lf
xvco vctl {" ".join("hi" if level else "lo" for level in bits(band, 5))} hi ibias_vco ck vdd 0 vco
.control
set num_threads=1
ac dec 10 1k 1g
let conductance = real(-i(vsrc))
let susceptance = imag(-i(vsrc))
let hertz = real(frequency)
let index = 0
while index < length(hertz)
  let point = hertz[index]
  let real_part = conductance[index]
  let imaginary_part = susceptance[index]
  echo filter $&point $&real_part $&imaginary_part
  let index = index + 1
end
quit
.endc
.end
"""
    output = ngspice(setup, "filter", text)
    table = rows(output, "filter", FILTER_SWEEP.size, 3)
    if not np.allclose(table[:, 0], FILTER_SWEEP, rtol=1e-3):
        raise RunError("filter: sweep frequencies differ from the expected ones")
    admittance = table[:, 1] + 1j * table[:, 2]
    conductance, resistance, c1, c2 = fit_filter(FILTER_SWEEP, admittance)
    return {"r": resistance, "c1": c1, "c2": c2, "impedance": 1 / admittance}


# ---- loop response --------------------------------------------------------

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


def choose_icp(pump, kvco, lf):
    mean = (pump["up"] + pump["down"]) / 2
    if mean.size == 0 or not np.all(np.isfinite(mean)):
        raise RunError("pump: the current table is empty or holds NaN")
    fc = np.array([crossover(current, kvco, lf, N_LOCK)[0] for current in mean])
    code = int(np.argmin(np.abs(fc - FC_TARGET)))
    return code, float(mean[code])


# ---- lock run -------------------------------------------------------------

START_ERROR = 1.3e-9
BENCH_DELAY = 0.1e-9


def lock_deck(setup, band, code, vctl, stop, step, solver, ref_delay):
    """Whole loop from preset codes, with no ref edge when ref_delay is None."""
    if ref_delay is None:
        reference = "Vref    refsrc  0 0"
    else:
        reference = f"Vref    refsrc  0 PULSE(0 {{vdd}} {ref_delay * 1e9:.4f}n 80p 80p 9.92n 20n)"
    control = {
        "band": bits(band, 5), "icp": bits(code, 5), "p": bits(P_LOCK, 4), "s": bits(S_LOCK, 2)}
    level = {name: [("hi" if value else "lo") for value in values] for name, values in control.items()}
    return f"""whole loop lock at N = 20
{setup.includes(BLOCKS)}
.include {ROOT}/spice/pll_core.spice
{".options klu" if solver == "klu" else ""}

* supplies and controls
Vdd     vdd     0 {{vdd}}
Vbench  vbench  0 {{vdd}}
Vhi     hi      0 {{vdd}}
Vlo     lo      0 0
Vbias   en_bias 0 {{vdd}}
Vcp     en_cp   0 {{vdd}}
Vvco    en_vco  0 {{vdd}}
Vrst    rst_div 0 PWL(0 {{vdd}} 7.6n {{vdd}} 7.65n 0)
Vpfd    en_pfd  0 PWL(0 0 12n 0 12.05n {{vdd}})

* The pump and the ring are on from the operating point, because both take
* over 100 ns to settle after en rises. The PFD holds the pump off until
* 12 ns, and the divider leaves reset at 7.6 ns.

* reference through 50 ohm and two bench inverters
{reference}
Rref    refsrc  refa 50
Xpa     refb refa vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2
Xna     refb refa 0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1
Xpb     ref  refb vbench vbench sky130_fd_pr__pfet_01v8 L=0.15 W=2
Xnb     ref  refb 0      0      sky130_fd_pr__nfet_01v8 L=0.15 W=1

* loop at band {band}, icp {code}, P = {P_LOCK}, S = {S_LOCK}
xcore ref fdiv out {" ".join(level["band"])} {" ".join(level["icp"])} lo lo lo
+ {" ".join(level["p"])} {" ".join(level["s"])} en_bias en_vco en_pfd en_cp rst_div vdd 0 pll_core
Cout out 0 100f

.ic v(xcore.vctl) = {vctl:.4f} v(xcore.xvco.{ring_start(setup)}) = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref fdiv out xcore.vctl vdd#branch
tran 5p {stop} 0 {step}
wrdata lock.txt v(ref) v(fdiv) v(xcore.vctl) v(out) i(vdd)
quit
.endc
.end
"""


def analyse(setup, path):
    table = measure.read_wrdata(path)
    time_axis = measure.column(table, "time")
    half = setup.vdd / 2
    ref = measure.edge_times(time_axis, measure.column(table, "v(ref)"), half)
    fdiv = measure.edge_times(time_axis, measure.column(table, "v(fdiv)"), half)
    out = measure.edge_times(time_axis, measure.column(table, "v(out)"), half)
    paired, error = measure.phase_errors(ref, fdiv)
    if paired.size < 20:
        raise RunError(f"only {paired.size} detector cycles")

    vctl = np.interp(paired, time_axis, measure.column(table, "v(xcore.vctl)"))
    with open(os.path.join(setup.folder, "lock_transient.csv"), "w") as handle:
        handle.write("time_ns,phase_error_ps,vctl_v\n")
        for instant, value, level in zip(paired, error, vctl):
            handle.write(f"{instant * 1e9:.4f},{value * 1e12:.3f},{level:.5f}\n")

    start, stop = paired[-10], paired[-1]
    locked = out[(out >= start) & (out <= stop)]
    return {
        "lock_ps": measure.worst_abs(error[-10:]) * 1e12,
        "start_ps": abs(error[0]) * 1e12,
        "spur_dbc": measure.spur_dbc(locked, F_REF),
        "power_mw": measure.mean_power(time_axis, measure.column(table, "i(vdd)"), setup.vdd, start, stop) * 1e3,
        "f_lock_ghz": measure.frequency(out, start, stop) / 1e9,
    }


# ---- entry points ---------------------------------------------------------

def characterise(setup):
    ring = ring_table(setup)
    lf = filter_values(setup, ring["band"], ring["vctl_lock"])
    pump = pump_table(setup, ring["vctl_lock"])
    code, icp = choose_icp(pump, ring["kvco"], lf)
    fc, margin = crossover(icp, ring["kvco"], lf, N_LOCK)
    log(f"band {ring['band']}, vctl {ring['vctl_lock']:.3f} V, icp code {code}, "
        f"R {lf['r']/1e3:.2f} k, C1 {lf['c1']*1e12:.2f} p, C2 {lf['c2']*1e12:.3f} p, "
        f"up {pump['up'][code]*1e6:.1f} uA, down {pump['down'][code]*1e6:.1f} uA")
    return ring, lf, pump, code, {
        "kvco_mhz_v": ring["kvco"] / 1e6, "icp_ua": icp * 1e6, "fc_mhz": fc / 1e6, "pm_deg_n20": margin}


def first_fdiv(setup, ring, code, solver):
    """Time of the first fdiv edge after the divider's release, with no ref."""
    ngspice(setup, "release", lock_deck(setup, ring["band"], code, ring["vctl_lock"], "40n", "20p", solver, None))
    table = measure.read_wrdata(os.path.join(setup.folder, "lock.txt"))
    edges = measure.edge_times(measure.column(table, "time"), measure.column(table, "v(fdiv)"), setup.vdd / 2)
    if edges.size < 1:
        raise RunError("release: no fdiv edge in 40 ns")
    return float(edges[0])


def lock(setup, ring, code, stop, step, solver):
    """Lock run with the first ref edge placed START_ERROR ahead of fdiv's.

    The ring and divider start the same way in both runs, so a short run
    without ref finds fdiv's first edge and the start error is set exactly.
    """
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    ref_delay = first_fdiv(setup, ring, code, solver) - START_ERROR - BENCH_DELAY
    if ref_delay < 13e-9:
        raise RunError(f"release: first fdiv edge too early for the PFD enable, ref at {ref_delay * 1e9:.2f} ns")
    ngspice(setup, "lock", lock_deck(setup, ring["band"], code, ring["vctl_lock"], stop, step, solver, ref_delay))
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime) / 60
    return analyse(setup, os.path.join(setup.folder, "lock.txt")), cpu


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set")
    return value


def main():
    parser = argparse.ArgumentParser(prog="characterise.py")
    parser.add_argument("entry", choices=["loop", "swap"])
    parser.add_argument("--behavioural", default="", help="blocks left behavioural (swap)")
    parser.add_argument("--stop", default="1.2u", help="lock run length")
    parser.add_argument("--step", default="20p", help="lock run max step")
    # KLU gave the sparse solver's lock figures to six digits at tt, 20% faster.
    parser.add_argument("--solver", choices=["sparse", "klu"], default="klu")
    arguments = parser.parse_args()

    try:
        if arguments.entry == "loop":
            setup = Setup(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          environment("SIGNOFF_DIR"), float(environment("SIGNOFF_VDD")),
                          environment("SIGNOFF_CORNER"))
        else:
            behavioural = [block for block in arguments.behavioural.split(",") if block]
            unknown = set(behavioural) - set(BLOCKS)
            if unknown:
                raise RunError(f"unknown blocks {', '.join(sorted(unknown))}")
            folder = os.path.abspath(environment("SIGNOFF_DIR"))
            os.makedirs(folder, exist_ok=True)
            transistor = [block for block in BLOCKS if block not in behavioural]
            header = environment("SIGNOFF_HEADER")
            cells = cell_bundle(folder, transistor) if transistor else None
            setup = Setup(header, cells, folder, float(os.environ.get("SIGNOFF_VDD", "1.8")),
                          os.environ.get("SIGNOFF_CORNER", "tt"), behavioural)

        ring, lf, pump, code, figures = characterise(setup)
        results, lock_cpu = lock(setup, ring, code, arguments.stop, arguments.step, arguments.solver)
        log(f"lock at {results.pop('f_lock_ghz'):.4f} GHz, ngspice CPU of the lock run {lock_cpu:.2f} min")
    except (RunError, measure.MeasureError) as error:
        log(f"characterise: {error}")
        return 1

    figures.update(results)
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
