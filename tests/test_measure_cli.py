# ------------------------------------------------------------------------------
# test_measure_cli.py
# Command line of the measurement package
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_measure_record import CASES, ideal_bits, write_record
from test_measure_sndr import sine
from test_measure_thresholds import DOWN_TRIPS, STAIRCASE, UP_TRIPS, hysteretic_bits

ROOT = Path(__file__).resolve().parents[1]


def run(*arguments, **environment):
    env = {name: value for name, value in os.environ.items()
           if name not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    env.update(environment)
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def assert_refused(result, words):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert words in result.stderr


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_sndr(tmp_path):
    path = write_record(tmp_path / "sndr.txt", np.concatenate([np.zeros(8), sine(128)]))
    result = run("sndr", "--record", str(path), "--vdd", "1.8")
    assert (result.returncode, result.stdout, result.stderr) == (0, "sndr_db = 18.4718\n", "")


def test_thresholds(tmp_path):
    bits = hysteretic_bits(STAIRCASE, UP_TRIPS, DOWN_TRIPS)
    path = write_record(tmp_path / "t.txt", STAIRCASE, bits)
    result = run("thresholds", "--record", str(path), "--vdd", "1.8")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "threshold_1 = -26.625",
        "threshold_2 = -14.875",
        "threshold_3 = -4.875",
        "threshold_4 = 5.125",
        "threshold_5 = 16.125",
        "threshold_6 = 25.125",
        "hysteresis_max_ua = 1.25",
        "error_max_ua = 1.625",
    ]


def test_delay(tmp_path):
    path = write_record(tmp_path / "d.txt", np.tile([-30.0, 30.0], 3),
                        rise_delay=0.45e-9, fall_delay=0.5e-9)
    result = run("delay", "--record", str(path), "--vdd", "1.8")
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "delay_ns = 0.5",
        "delay_rise_ns = 0.45",
        "delay_fall_ns = 0.5",
        "toggles = 30",
        "wrong_decisions = 0",
    ]


def test_function_from_environment(tmp_path):
    levels = [-40.0, -40.0, -30.0, 0.0, 30.0, 40.0]
    bits = ideal_bits(levels)
    bits[0] = True
    write_record(tmp_path / "function.txt", levels, bits, vdd=1.62)
    result = run("function", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.62")
    assert (result.returncode, result.stdout) == (0, "code_errors = 0\ncycles = 4\n")
    result = run("function", "--skip", "0", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.62")
    assert result.stdout == "code_errors = 1\ncycles = 6\n"


def test_options_override_environment(tmp_path):
    path = write_record(tmp_path / "other.txt", [-40.0, -40.0, 0.0], vdd=1.98)
    result = run("function", "--record", str(path), "--vdd", "1.98",
                 SIGNOFF_DIR=str(tmp_path / "absent"), SIGNOFF_VDD="1.8")
    assert (result.returncode, result.stdout) == (0, "code_errors = 0\ncycles = 1\n")


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_record(tmp_path):
    result = run("sndr", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    assert_refused(result, "sndr.txt: no such record")


@pytest.mark.parametrize("case, words", [
    ("text_value.txt", "v(id) reads 'overflow'"),
    ("truncated.txt", "4 values under 9 column names"),
    ("decreasing_time.txt", "time steps back"),
    ("no_names.txt", "not column names"),
])
def test_garbled_record(case, words):
    assert_refused(run("function", "--record", str(CASES / case), "--vdd", "1.8"), words)


def test_missing_column(tmp_path):
    path = write_record(tmp_path / "d.txt", [-30.0, 30.0, -30.0],
                        columns=["time", "v(clk)", "v(t1)", "v(t2)", "v(t3)", "v(t4)",
                                 "v(t5)", "v(t6)"])
    assert_refused(run("delay", "--record", str(path), "--vdd", "1.8"), "no column v(id)")


def test_short_sndr_record(tmp_path):
    path = write_record(tmp_path / "sndr.txt", sine(130))
    assert_refused(run("sndr", "--record", str(path), "--vdd", "1.8"),
                   "122 codes after skipping 8 cycles")


@pytest.mark.parametrize("arguments, words", [
    (["sndr", "--vdd", "1.8"], "no record"),
    (["sndr", "--record", "x.txt"], "no supply"),
    (["sndr", "--record", "x.txt", "--vdd", "high"], "--vdd = 'high'"),
    (["sndr", "--record", "x.txt", "--vdd", "-1.8"], "--vdd = '-1.8'"),
    (["sndr", "--record", "x.txt", "--vdd", "1.8", "--skip", "-1"], "--skip = '-1'"),
    (["thresholds", "--record", "x.txt", "--vdd", "1.8", "--skip", "2"], "takes no --skip"),
    (["delay", "--record", "x.txt", "--vdd", "1.8", "--skip", "2"], "takes no --skip"),
    (["zin", "--record", "x.txt", "--vdd", "1.8"], "invalid choice: 'zin'"),
    ([], "required: bench"),
])
def test_bad_command_line(arguments, words):
    assert_refused(run(*arguments), words)


def test_garbled_supply_in_environment(tmp_path):
    assert_refused(run("sndr", SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1,8"),
                   "SIGNOFF_VDD = '1,8'")
