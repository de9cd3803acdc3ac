# ------------------------------------------------------------------------------
# test_measure_thresholds.py
# Thresholds and hysteresis from synthetic staircases
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import thresholds
from test_measure_record import VDD, ideal_bits, measure_error, write_record

UP        = np.concatenate([np.full(3, -28.5), np.arange(-28.5, 28.51, 0.5)])
DOWN      = np.arange(28.25, -28.26, -0.5)
STAIRCASE = np.concatenate([UP, DOWN])

# Trip points between staircase levels, with the crossings they give by hand
UP_TRIPS   = np.array([-26.4, -14.9, -4.4, 5.1, 16.1, 25.1])
DOWN_TRIPS = np.array([-27.15, -15.15, -5.65, 4.85, 15.85, 24.85])
UP_FOUND   = np.array([-26.25, -14.75, -4.25, 5.25, 16.25, 25.25])
DOWN_FOUND = np.array([-27.0, -15.0, -5.5, 5.0, 16.0, 25.0])

# Worst error last and positive, worst hysteresis ahead of a smaller one
UP_LATE   = np.array([-24.9, -15.9, -4.9, 5.6, 15.1, 27.1])
DOWN_LATE = np.array([-25.15, -16.15, -5.15, 3.85, 14.85, 26.35])


def hysteretic_bits(levels, up_trips, down_trips):
    bits = np.zeros((len(levels), 6), dtype=bool)
    state = np.zeros(6, dtype=bool)
    for cycle, level in enumerate(levels):
        state = np.where(level > up_trips, True, np.where(level < down_trips, False, state))
        bits[cycle] = state
    return bits


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_by_hand():
    found = thresholds.find_thresholds(STAIRCASE,
                                       hysteretic_bits(STAIRCASE, UP_TRIPS, DOWN_TRIPS))
    assert found.up == pytest.approx(UP_FOUND)
    assert found.down == pytest.approx(DOWN_FOUND)
    assert found.threshold == pytest.approx((UP_FOUND + DOWN_FOUND) / 2)
    assert found.hysteresis == pytest.approx([0.75, 0.25, 1.25, 0.25, 0.25, 0.25])
    assert found.error == pytest.approx([-1.625, 0.125, 0.125, 0.125, 1.125, 0.125])


def test_ideal_comparators():
    # trips on a level of the up ramp, which does not exceed them
    found = thresholds.find_thresholds(STAIRCASE, ideal_bits(STAIRCASE))
    assert found.up == pytest.approx(thresholds.THRESHOLDS_UA + 0.25)
    assert found.down == pytest.approx(thresholds.THRESHOLDS_UA)


def test_late_release_lowers_the_down_crossing():
    down_trips = DOWN_TRIPS.copy()
    down_trips[2] -= 1.0
    found = thresholds.find_thresholds(STAIRCASE,
                                       hysteretic_bits(STAIRCASE, UP_TRIPS, down_trips))
    assert found.up[2] == pytest.approx(-4.25)
    assert found.down[2] == pytest.approx(-6.5)
    assert found.hysteresis[2] == pytest.approx(2.25)


def test_noisy_bit_uses_last_change():
    bits = ideal_bits(STAIRCASE)
    up_start = np.flatnonzero(UP == -10.0)[0]
    bits[up_start, 2] = True
    down_start = len(UP) + np.flatnonzero(DOWN == -10.25)[0]
    bits[down_start, 2] = True
    found = thresholds.find_thresholds(STAIRCASE, bits)
    assert found.up[2] == pytest.approx(-4.75)
    assert found.down[2] == pytest.approx(-10.5)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def _figures(tmp_path, up_trips, down_trips):
    bits = hysteretic_bits(STAIRCASE, up_trips, down_trips)
    return thresholds.measure(write_record(tmp_path / "thresholds.txt", STAIRCASE, bits), VDD)


def test_record_figures(tmp_path):
    figures = _figures(tmp_path, UP_TRIPS, DOWN_TRIPS)
    assert list(figures) == [f"threshold_{k}" for k in range(1, 7)] + [
        "hysteresis_max_ua", "error_max_ua"]
    assert [figures[f"threshold_{k}"] for k in range(1, 7)] == pytest.approx(
        [-26.625, -14.875, -4.875, 5.125, 16.125, 25.125])
    assert figures["hysteresis_max_ua"] == pytest.approx(1.25)
    assert figures["error_max_ua"] == pytest.approx(1.625)


def test_record_figures_late_worst(tmp_path):
    figures = _figures(tmp_path, UP_LATE, DOWN_LATE)
    assert [figures[f"threshold_{k}"] for k in range(1, 7)] == pytest.approx(
        [-24.875, -15.875, -4.875, 4.875, 15.125, 26.875])
    assert figures["hysteresis_max_ua"] == pytest.approx(1.75)
    assert figures["error_max_ua"] == pytest.approx(1.875)


def test_negative_hysteresis_counts_by_size(tmp_path):
    # t5 trips up before it releases, the staircase sees it as up 14.75, down 16.5
    bits = hysteretic_bits(STAIRCASE, UP_TRIPS, DOWN_TRIPS)
    bits[:, 4] = False
    for cycle, level in enumerate(STAIRCASE):
        bits[cycle, 4] = level > 14.6 if cycle < len(UP) else level > 16.4
    found = thresholds.find_thresholds(STAIRCASE, bits)
    assert found.hysteresis[4] == pytest.approx(-1.75)
    figures = thresholds.measure(write_record(tmp_path / "t.txt", STAIRCASE, bits), VDD)
    assert figures["hysteresis_max_ua"] == pytest.approx(1.75)
    assert figures["threshold_5"] == pytest.approx(15.625)


# ------------------------------------------------------------------------------
# Refused staircases
# ------------------------------------------------------------------------------

def test_stuck_output(tmp_path):
    bits = ideal_bits(STAIRCASE)
    bits[:, 3] = False
    path = write_record(tmp_path / "t.txt", STAIRCASE, bits)
    assert "v(t4) stays 0 over the whole up ramp" in measure_error(thresholds.measure,
                                                                   path, VDD)


def test_threshold_below_the_ramp(tmp_path):
    bits = ideal_bits(STAIRCASE)
    bits[:, 0] = True
    path = write_record(tmp_path / "t.txt", STAIRCASE, bits)
    message = measure_error(thresholds.measure, path, VDD)
    assert "v(t1) stays 1 over the whole up ramp (-28.50 to +28.50 uA)" in message
    assert "beyond the range" in message


def test_output_that_never_releases(tmp_path):
    bits = ideal_bits(STAIRCASE)
    bits[len(UP):, 5] = True
    path = write_record(tmp_path / "t.txt", STAIRCASE, bits)
    assert "v(t6) stays 1 over the whole down ramp" in measure_error(thresholds.measure,
                                                                    path, VDD)


def test_output_low_at_the_top(tmp_path):
    bits = ideal_bits(STAIRCASE)
    bits[len(UP) - 1, 0] = False
    path = write_record(tmp_path / "t.txt", STAIRCASE, bits)
    assert "v(t1) is still 0 at the end of the up ramp" in measure_error(thresholds.measure,
                                                                        path, VDD)


def test_up_ramp_only(tmp_path):
    path = write_record(tmp_path / "t.txt", UP)
    assert "no room for both ramps" in measure_error(thresholds.measure, path, VDD)


def test_not_a_staircase(tmp_path):
    levels = STAIRCASE.copy()
    levels[20] = -28.0
    path = write_record(tmp_path / "t.txt", levels)
    assert "input falls on the up ramp" in measure_error(thresholds.measure, path, VDD)
