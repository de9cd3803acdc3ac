# ------------------------------------------------------------------------------
# test_measure_settling.py
# Window currents, settled fractions and node lags
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import settling
from measure.record import THRESHOLDS_UA, MeasureError

PERIOD = 3.33333e-9
TCLK0  = 2e-9
VDD    = 1.8


def two_poles(time, lag):
    """Normalized step response of two equal poles whose time constants add up to lag."""
    tau = lag / 2
    time = np.maximum(time, 0.0)
    return 1 - (1 + time / tau) * np.exp(-time / tau)


# ------------------------------------------------------------------------------
# Window current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale", [0.012, 1666.7])
def test_window_current_is_independent_of_the_scale(scale):
    integrals = scale * (12.3 - THRESHOLDS_UA)
    assert settling.window_current(integrals) == pytest.approx(12.3, abs=1e-9)


def test_window_current_follows_the_sign_of_the_input():
    assert settling.window_current(0.01 * (-33.0 - THRESHOLDS_UA)) == pytest.approx(-33.0)


def compressed(current):
    """Pair integrals whose slope drops to 0.6 beyond 0.4 V from the flip, as the nodes compress."""
    swing = 0.011 * (current - THRESHOLDS_UA)
    return np.where(np.abs(swing) < 0.4, swing, np.sign(swing) * (0.4 + 0.6 * (np.abs(swing) - 0.4)))


def straight_line(integrals):
    slope, intercept = np.polyfit(THRESHOLDS_UA, integrals, 1)
    return intercept / -slope


def test_pairs_near_their_flip_hold_the_fraction_under_compression():
    windows = [40.0, -31.6, -40.0]
    near = [settling.window_current(compressed(current)) for current in windows]
    line = [straight_line(compressed(current)) for current in windows]
    fraction = settling.settled_fraction(np.array(near), 0, 1, 2)
    assert fraction == pytest.approx(71.6 / 80, abs=0.01)
    assert abs(settling.settled_fraction(np.array(line), 0, 1, 2) - 71.6 / 80) > 0.015


def test_integrals_rising_with_the_threshold_fail():
    with pytest.raises(MeasureError, match="do not fall"):
        settling.window_current(0.01 * (THRESHOLDS_UA - 12.3))


@pytest.mark.parametrize("integrals", [[0.1] * 5, [0.1, 0.2, math.nan, 0.3, 0.4, 0.5]])
def test_garbled_integrals_fail(integrals):
    with pytest.raises(MeasureError):
        settling.window_current(integrals)


# ------------------------------------------------------------------------------
# Fractions
# ------------------------------------------------------------------------------

def test_fractions_of_each_jump_by_its_own_edges():
    currents = np.full(14, -40.0)
    currents[4:9] = 40.0
    currents[4] = -40 + 0.9 * 80
    currents[9] = 40 - 0.7 * 80
    jumps = settling.jump_fractions(currents)
    assert jumps.rise == pytest.approx(0.9)
    assert jumps.fall == pytest.approx(0.7)


def test_too_few_windows_fail():
    with pytest.raises(MeasureError, match="windows"):
        settling.jump_fractions(np.zeros(10))


def test_no_jump_fails():
    with pytest.raises(MeasureError, match="no jump"):
        settling.jump_fractions(np.zeros(14))


# ------------------------------------------------------------------------------
# Node lag
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag, direction", [(0.4e-9, 1.0), (0.8e-9, 1.0), (0.8e-9, -1.0)])
def test_node_lag_of_two_poles_under_clock_ripple(lag, direction):
    time = np.arange(0.0, 30e-9, 5e-12)
    jump = TCLK0 + 2 * PERIOD + 0.3e-9
    ripple = 0.02 * np.sin(2 * np.pi * time / PERIOD) ** 7
    values = 0.9 + direction * 0.1 * two_poles(time - jump, lag) + ripple
    found = settling.node_lag(time, values, jump, PERIOD)
    assert found == pytest.approx(lag, rel=0.01)


def test_pole_and_window_of_a_step():
    period = 3.33333e-9
    step = np.ones(int(2 * period / settling.RESOLUTION))
    time = np.arange(len(step)) * settling.RESOLUTION
    assert settling.behind_pole(step, 0.5e-9) == pytest.approx(1 - np.exp(-(time + 1e-12) / 0.5e-9),
                                                               abs=1e-3)
    assert settling.window_mean(step, period) == pytest.approx(1.0)
    ramp = time / period
    # the window runs from 1.3667 to 3.0333 ns after the jump
    assert settling.window_mean(ramp, period) == pytest.approx(2.2 / 3.33333, abs=1e-3)
    with pytest.raises(MeasureError, match="ends before"):
        settling.window_mean(step[:2000], period)


def test_node_lag_needs_the_periods_after_the_jump():
    time = np.arange(0.0, 15e-9, 5e-12)
    with pytest.raises(MeasureError, match="does not hold"):
        settling.node_lag(time, np.ones_like(time), 10e-9, PERIOD)


def test_node_without_a_step_fails():
    time = np.arange(0.0, 30e-9, 5e-12)
    with pytest.raises(MeasureError, match="no response"):
        settling.node_lag(time, np.ones_like(time), 5e-9, PERIOD)


# ------------------------------------------------------------------------------
# Whole record
# ------------------------------------------------------------------------------

def record(path, rise_lag, fall_lag, fold_rise, fold_fall):
    """A settling record with first-order copies, integrating pairs and moving nodes."""
    time = np.arange(0.0, 45.8e-9, 5e-12)
    phase = np.mod(time - TCLK0, PERIOD)
    clock = np.where(phase < PERIOD / 2, VDD, 0.0)
    rise = TCLK0 + 3 * PERIOD + 0.3e-9
    fall = TCLK0 + 8 * PERIOD + 0.3e-9

    def first_order(lag):
        return lambda t: 1 - np.exp(-np.maximum(t, 0.0) / lag)

    copy = np.where(time < fall, -40 + 80 * first_order(rise_lag)(time - rise),
                    40 - 80 * first_order(fall_lag)(time - fall))
    low = clock == 0.0
    columns = {"time": time, "v(clk)": clock}
    for k, threshold in zip(settling.PAIRS, THRESHOLDS_UA):
        integrand = np.where(low, copy - threshold, 0.0)
        window = np.floor((time - TCLK0 - PERIOD / 2) / PERIOD)
        integral = np.zeros_like(time)
        for index in np.unique(window):
            inside = window == index
            integral[inside] = np.cumsum(integrand[inside]) * 5e-12 * 1e9 * 4e-3
        columns[f"v(xdut.q{k}p)"] = 0.9 - integral / 2
        columns[f"v(xdut.q{k}n)"] = 0.9 + integral / 2

    def node(rise_node, fall_node, sign):
        level = np.where(time < fall, two_poles(time - rise, rise_node),
                         1 - two_poles(time - fall, fall_node))
        return 1.1 + sign * 0.05 * level

    columns["v(xdut.xcore.xsump_fold)"] = node(fold_rise, fold_fall, -1)
    columns["v(xdut.xcore.xsumn_fold)"] = node(fold_rise, fold_fall, 1)
    columns["v(xdut.xcore.dp)"] = node(2 * fold_rise, 2 * fold_fall, 1)
    columns["v(xdut.xcore.dn)"] = node(2 * fold_rise, 2 * fold_fall, -1)
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.9e")
    return path


def window_fraction(lag):
    """Mean of a first-order step over the first window, 1.3667 to 3.0333 ns after it."""
    start, width = PERIOD / 2 - 0.3e-9, PERIOD / 2
    return 1 - lag / width * math.exp(-start / lag) * (1 - math.exp(-width / lag))


def test_record_gives_each_jump_its_own_fraction_and_lags(tmp_path):
    path = record(tmp_path / "settling.txt", 0.5e-9, 1.0e-9, 0.3e-9, 0.6e-9)
    found = settling.measure(path, VDD)
    # the pairs are read 40 ps before each edge, a small part of the window
    assert found["rise_fraction"] == pytest.approx(window_fraction(0.5e-9), abs=0.01)
    assert found["fall_fraction"] == pytest.approx(window_fraction(1.0e-9), abs=0.01)
    assert found["fall_fraction"] < found["rise_fraction"] - 0.1
    assert found["fold_rise_lag_ns"] == pytest.approx(0.3, rel=0.02)
    assert found["fold_fall_lag_ns"] == pytest.approx(0.6, rel=0.02)
    assert found["fanout_in_fall_lag_ns"] == pytest.approx(1.2, rel=0.02)


def test_truncated_record_fails(tmp_path):
    path = record(tmp_path / "settling.txt", 0.5e-9, 1.0e-9, 0.3e-9, 0.6e-9)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2] + [lines[len(lines) // 2][:20]]) + "\n")
    with pytest.raises(MeasureError, match="truncated"):
        settling.measure(path, VDD)


def test_record_without_the_fold_nodes_fails(tmp_path):
    path = record(tmp_path / "settling.txt", 0.5e-9, 1.0e-9, 0.3e-9, 0.6e-9)
    text = path.read_text().replace("v(xdut.xcore.xsump_fold)", "v(other)", 1)
    path.write_text(text)
    with pytest.raises(MeasureError, match="no column"):
        settling.measure(path, VDD)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such record"):
        settling.measure(tmp_path / "settling.txt", VDD)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_prints_the_figures_and_refuses_a_garbled_record(tmp_path):
    root = Path(__file__).resolve().parents[1]
    env = {**os.environ, "PYTHONPATH": str(root), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.8"}
    record(tmp_path / "settling.txt", 0.5e-9, 1.0e-9, 0.3e-9, 0.6e-9)
    result = subprocess.run([sys.executable, "-m", "measure", "settling"], cwd=root, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:2] == ["rise_fraction", "fall_fraction"]
    assert "fold_fall_lag_ns" in names

    (tmp_path / "settling.txt").write_text("time v(clk)\n0 1.8\n1e-9 x\n")
    result = subprocess.run([sys.executable, "-m", "measure", "settling"], cwd=root, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "measure settling" in result.stderr
