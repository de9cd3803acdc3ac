# ------------------------------------------------------------------------------
# test_measure_delay.py
# Clock-to-output delay of synthetic records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import delay
from test_measure_record import (PERIOD, VDD, bench_table, ideal_bits, measure_error,
                                 record_text, write_record)

ALTERNATING = np.tile([-30.0, 30.0], 5)


def _delays(values):
    return np.array(values) * 1e-9


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_worst_fall_first_rise_last(tmp_path):
    path = write_record(tmp_path / "delay.txt", ALTERNATING,
                        rise_delay=_delays([0.30, 0.35, 0.40, 0.45, 0.50, 0.62]),
                        fall_delay=_delays([0.70, 0.55, 0.50, 0.45, 0.40, 0.30]))
    figures = delay.measure(path, VDD)
    assert figures == {
        "delay_ns":        pytest.approx(0.70, abs=1e-6),
        "delay_rise_ns":   pytest.approx(0.62, abs=1e-6),
        "delay_fall_ns":   pytest.approx(0.70, abs=1e-6),
        "toggles":         6 * 9,
        "wrong_decisions": 0,
    }


def test_worst_rise_first_fall_last(tmp_path):
    path = write_record(tmp_path / "delay.txt", ALTERNATING,
                        rise_delay=_delays([0.80, 0.35, 0.40, 0.45, 0.50, 0.52]),
                        fall_delay=_delays([0.20, 0.25, 0.30, 0.35, 0.40, 0.61]))
    figures = delay.measure(path, VDD)
    assert figures["delay_ns"] == pytest.approx(0.80, abs=1e-6)
    assert figures["delay_rise_ns"] == pytest.approx(0.80, abs=1e-6)
    assert figures["delay_fall_ns"] == pytest.approx(0.61, abs=1e-6)


def test_counts_each_direction(tmp_path):
    # t1 rises once and falls once, the others never move
    levels = [-30.0, -30.0, -20.0, -30.0, -30.0]
    path = write_record(tmp_path / "delay.txt", levels, rise_delay=0.5e-9, fall_delay=0.3e-9)
    figures = delay.measure(path, VDD)
    assert figures["toggles"] == 2
    assert figures["delay_rise_ns"] == pytest.approx(0.5, abs=1e-6)
    assert figures["delay_fall_ns"] == pytest.approx(0.3, abs=1e-6)


def test_crossing_before_first_edge_is_ignored(tmp_path):
    table = bench_table(ALTERNATING, rise_delay=0.4e-9, fall_delay=0.4e-9)
    early = table["time"] < 0.3 * PERIOD
    table["v(t2)"][early] = VDD
    path = tmp_path / "delay.txt"
    path.write_text(record_text(table))
    figures = delay.measure(path, VDD)
    assert figures["toggles"] == 6 * 9
    assert figures["delay_fall_ns"] == pytest.approx(0.4, abs=1e-6)


# ------------------------------------------------------------------------------
# Wrong decisions
# ------------------------------------------------------------------------------

def test_slow_output_misses_every_decision(tmp_path):
    # t3 settles after the read point, so each cycle shows the decision before it
    rise = np.full(6, 0.4e-9)
    rise[2] = 0.98 * PERIOD
    fall = np.full(6, 0.4e-9)
    fall[2] = 0.98 * PERIOD
    path = write_record(tmp_path / "delay.txt", ALTERNATING, rise_delay=rise, fall_delay=fall)
    figures = delay.measure(path, VDD)
    assert figures["wrong_decisions"] == len(ALTERNATING) - 1
    assert figures["delay_ns"] == pytest.approx(0.98 * PERIOD * 1e9, abs=1e-6)


def test_small_overdrive_is_not_judged(tmp_path):
    levels = [-30.0, 30.0, -24.0, 30.0, -27.0, 30.0, -30.0]
    bits = ideal_bits(levels)
    bits[2, 0] = False     # 1 uA above T1
    bits[4, 0] = True      # 2 uA below T1
    path = write_record(tmp_path / "delay.txt", levels, bits)
    assert delay.measure(path, VDD)["wrong_decisions"] == 1


# ------------------------------------------------------------------------------
# No figure
# ------------------------------------------------------------------------------

def test_no_crossing(tmp_path):
    path = write_record(tmp_path / "delay.txt", np.full(6, -30.0))
    assert "no output crosses vdd/2" in measure_error(delay.measure, path, VDD)


def test_no_falling_crossing(tmp_path):
    path = write_record(tmp_path / "delay.txt", [-30.0, 30.0, 30.0])
    assert "no falling output crossing" in measure_error(delay.measure, path, VDD)
