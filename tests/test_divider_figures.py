# ---------------------------------------------------------------------------
# test_divider_figures.py: known answers for the divider bench figures
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import divider_figures  # noqa: E402
from measure import MeasureError, post_figures, read_wrdata  # noqa: E402

VDD    = 1.8
STEPS  = 40
RISE   = 0.15
DELAY  = 0.3


# ---- synthetic waveforms --------------------------------------------------

def square(time, period, start=0.0):
    """Clock with linear edges of RISE periods, rising at start + k period."""
    phase = np.mod((time - start) / period, 1.0)
    level = np.clip(phase / RISE, 0, 1) - np.clip((phase - 0.5) / RISE, 0, 1)
    return VDD * level


def pulses(time, rises, widths):
    level = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        level += np.clip((time - rise) / 0.05e-9, 0, 1) - np.clip((time - rise - width) / 0.05e-9, 0, 1)
    return VDD * np.clip(level, 0, 1)


def divider_run(counts, period=1e-9, latency=None, widths=None, early=False):
    """ck, fdiv and rst of a divider whose successive periods are counts.

    fdiv rises DELAY periods after the ck edge that ends each count, and the
    first count after rst falls is latency edges (the first of counts unless
    given). With early, fdiv also pulses once while rst is high.
    """
    latency = counts[0] if latency is None else latency
    release = 4.3 * period
    first_edge = 5 * period
    edges = [first_edge + (latency - 1) * period]
    for value in counts:
        edges.append(edges[-1] + value * period)
    rises = [edge + DELAY * period for edge in edges]
    widths = widths or [3 * period] * len(rises)
    if early:
        rises, widths = [2.2 * period] + rises, [period] + widths
    stop = rises[-1] + 4 * period
    time = np.arange(0, stop, period / STEPS)
    rst = VDD * (1 - np.clip((time - release) / 0.1e-9, 0, 1))
    return {"time": time, "v(ck)": square(time, period), "v(fdiv)": pulses(time, rises, widths),
            "v(rst)": rst, "v(vdd)": np.full_like(time, VDD)}


def ring_run(period):
    time = np.arange(0, 25 * period, period / STEPS)
    return {"time": time, "v(ring)": square(time, period, 0.3 * period), "v(vdd)": np.full_like(time, VDD)}


def bench(ring_period=1 / 1.5e9, top_period=1 / 1.875e9, changes=None):
    changes = changes or {}
    runs = []
    for ratio in divider_figures.RATIOS:
        runs.append(changes.get((ratio, "lock"), divider_run([ratio, ratio], 1 / (ratio * 50e6))))
        runs.append(changes.get((ratio, "top"), divider_run([ratio, ratio], top_period)))
    return divider_figures.figures(ring_run(ring_period), *runs)


# ---- known answers --------------------------------------------------------

def test_exact_counts():
    result = bench()
    for ratio in divider_figures.RATIOS:
        assert result[f"n{ratio}"] == ratio
        assert result[f"n{ratio}_top"] == ratio
    assert result["latency_offset_cycles"] == 0
    assert result["f_ring_top_ghz"] == pytest.approx(1.5, rel=1e-3)
    assert result["ck_top_ghz"] == pytest.approx(1.875, rel=1e-3)
    assert result["top_margin"] == pytest.approx(1.25, rel=1e-3)


def test_half_and_double_ratio():
    result = bench(changes={(20, "lock"): divider_run([10, 10], 1e-9), (18, "top"): divider_run([36, 36], 0.5e-9)})
    assert result["n20"] == 10
    assert result["n18_top"] == 36


def test_rising_edges_only():
    # falling edges spaced 22 and 18 would give a different answer
    run = divider_run([20, 20], 1e-9, widths=[1e-9, 3e-9, 1e-9])
    assert divider_figures.count(run, 20) == (20, 20)


def test_latency_offset():
    result = bench(changes={(22, "lock"): divider_run([22, 22], 1 / 1.1e9, latency=23)})
    assert result["latency_offset_cycles"] == 1
    assert result["n22"] == 22


def test_fdiv_during_reset():
    assert divider_figures.count(divider_run([18, 18], 1e-9, early=True), 18) == (18, 0)


def test_slow_top_clock():
    assert bench(ring_period=1 / 2.0e9)["top_margin"] == pytest.approx(0.9375, rel=1e-3)


# ---- worst picks in both orders -------------------------------------------

@pytest.mark.parametrize("counts", [[20, 21], [21, 20], [20, 19], [19, 20]])
def test_worst_period(counts):
    worst = counts[0] if counts[0] != 20 else counts[1]
    assert divider_figures.count(divider_run(counts, 1e-9, latency=20), 20)[0] == worst


@pytest.mark.parametrize("order", [(1.9e9, 2.1e9, 2.0e9), (2.1e9, 1.9e9, 2.0e9), (2.0e9, 2.1e9, 1.9e9)])
def test_lowest_top_clock(order):
    changes = {(ratio, "top"): divider_run([ratio, ratio], 1 / frequency)
               for ratio, frequency in zip(divider_figures.RATIOS, order)}
    result = bench(changes=changes)
    assert result["ck_top_ghz"] == pytest.approx(1.9, rel=1e-3)


# ---- missing and garbled input --------------------------------------------

def test_too_few_fdiv_edges():
    with pytest.raises(MeasureError):
        divider_figures.count(divider_run([20], 1e-9), 20)


def test_no_reset_edge():
    run = divider_run([20, 20], 1e-9)
    run["v(rst)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        divider_figures.count(run, 20)


def test_missing_column():
    run = divider_run([20, 20], 1e-9)
    del run["v(fdiv)"]
    with pytest.raises(MeasureError):
        divider_figures.count(run, 20)


def test_stopped_ring():
    run = ring_run(1e-9)
    run["v(ring)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        divider_figures.ring_frequency(run)


def test_wrong_run_count():
    with pytest.raises(MeasureError):
        divider_figures.figures(ring_run(1e-9), divider_run([18, 18], 1e-9))


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def test_post_reads_files(tmp_path, monkeypatch, capsys):
    write(tmp_path / divider_figures.FILES[0], ring_run(1 / 1.5e9))
    for name, ratio in zip(divider_figures.FILES[1:], np.repeat(divider_figures.RATIOS, 2)):
        write(tmp_path / name, divider_run([int(ratio)] * 2, 1 / (int(ratio) * 50e6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(divider_figures.figures, *divider_figures.FILES) == 0
    assert "n22 = 22" in capsys.readouterr().out


def test_post_fails_on_missing_file(tmp_path, monkeypatch):
    write(tmp_path / divider_figures.FILES[0], ring_run(1 / 1.5e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_figures(divider_figures.figures, *divider_figures.FILES) == 1


def test_garbled_file():
    path = os.path.join(os.path.dirname(__file__), "cases", "divider_garbled.txt")
    with pytest.raises(MeasureError):
        read_wrdata(path)
