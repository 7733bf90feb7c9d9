# ---------------------------------------------------------------------------
# calibration.py: calibration rule of pll_ctrl and the loop response
# ---------------------------------------------------------------------------

import cmath
import math
import os
import re

import numpy as np

from job_runner import RunError
from block_tables import FILTER_SWEEP, F_REF, ICP_OFFSET, MID, ROOT, either_side


# prescaler p and s at each N
DIVIDES = {18: (4, 2), 20: (5, 0), 22: (5, 2)}

# ---- calibration rule of pll_ctrl ------------------------------------------
SEARCH_WINDOW = 128
FINE_WINDOW   = 512
GAIN_WINDOW = 1024
MULTIPLIERS = range(11, 45)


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
