# ------------------------------------------------------------------------------
# test_measure_function.py
# Code errors of synthetic staircases
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import function
from test_measure_record import VDD, ideal_bits, measure_error, write_record

# code centres and both ends past full scale, up and down
CENTRES   = [-40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0]
STAIRCASE = np.array([-40.0, -40.0] + CENTRES + CENTRES[::-1])


def test_ideal_quantizer(tmp_path):
    path = write_record(tmp_path / "function.txt", STAIRCASE)
    assert function.measure(path, VDD) == {"code_errors": 0, "cycles": len(STAIRCASE) - 2}


def test_wrong_bit_is_one_error(tmp_path):
    bits = ideal_bits(STAIRCASE)
    bits[6, 4] = ~bits[6, 4]
    path = write_record(tmp_path / "function.txt", STAIRCASE, bits)
    assert function.measure(path, VDD)["code_errors"] == 1


def test_inverted_output(tmp_path):
    # an inverted t2 moves every code by one
    bits = ideal_bits(STAIRCASE)
    bits[:, 1] = ~bits[:, 1]
    path = write_record(tmp_path / "function.txt", STAIRCASE, bits)
    assert function.measure(path, VDD)["code_errors"] == len(STAIRCASE) - 2


def test_swapped_bits_keep_the_code(tmp_path):
    # the code is a count of ones, so a bubble with the right count passes
    levels = [-40.0, -40.0, 0.0, 0.0]
    bits = ideal_bits(levels)
    bits[2] = [True, True, False, True, False, False]
    path = write_record(tmp_path / "function.txt", levels, bits)
    assert function.measure(path, VDD) == {"code_errors": 0, "cycles": 2}


def test_settling_cycles_are_skipped(tmp_path):
    bits = ideal_bits(STAIRCASE)
    bits[:2] = True
    path = write_record(tmp_path / "function.txt", STAIRCASE, bits)
    assert function.measure(path, VDD) == {"code_errors": 0, "cycles": len(STAIRCASE) - 2}
    assert function.measure(path, VDD, skip=1) == {"code_errors": 1,
                                                   "cycles": len(STAIRCASE) - 1}
    assert function.measure(path, VDD, skip=0) == {"code_errors": 2,
                                                   "cycles": len(STAIRCASE)}


@pytest.mark.parametrize("level", [14.5, 15.5, -25.3, 5.0])
def test_level_near_threshold_is_refused(tmp_path, level):
    levels = np.append(STAIRCASE, level)
    path = write_record(tmp_path / "function.txt", levels)
    message = measure_error(function.measure, path, VDD)
    assert f"cycle {len(STAIRCASE)}: input {level:.4g} uA lies within 0.5 uA" in message


def test_level_just_clear_of_threshold(tmp_path):
    levels = np.append(STAIRCASE, [14.4, 15.6])
    path = write_record(tmp_path / "function.txt", levels)
    assert function.measure(path, VDD) == {"code_errors": 0, "cycles": len(levels) - 2}


def test_near_level_in_skipped_cycle(tmp_path):
    levels = np.concatenate([[15.0], STAIRCASE])
    path = write_record(tmp_path / "function.txt", levels)
    assert function.measure(path, VDD)["code_errors"] == 0


def test_nothing_left_after_skip(tmp_path):
    path = write_record(tmp_path / "function.txt", [-40.0, 40.0])
    assert "no cycle left to check after skipping 2" in measure_error(function.measure,
                                                                     path, VDD)
