# ------------------------------------------------------------------------------
# test_measure_vmid.py
# Charge and bounce of synthetic vmid records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import vmid
from test_measure_record import PERIOD, VDD, _steps, measure_error

COLUMNS    = ["time", "v(clk)", "v(vmid)", "v(xdut.xrst4.rst)", "ipin"]
CYCLES     = 14
LEVEL      = 0.9
OPEN_DELAY = 0.1e-9
WIDTH      = 0.2e-9     # base of each triangular pulse


def triangle(time, start, area):
    """A triangular pulse of the given area on a base of WIDTH from start."""
    height = 2 * area / WIDTH
    return height * np.clip(1 - np.abs(time - start - WIDTH / 2) / (WIDTH / 2), 0, None)


def vmid_table(rise_charge, fall_charge, *, high_current=20e-6, low_current=60e-6,
               rise_bounce=0.05, fall_bounce=-0.18, residue=0.002):
    """Pin current and vmid with a pulse after every clock edge.

    The pin carries high_current while the clock is high and low_current while it
    is low, plus rise_charge in a pulse 0.3 ns after each rising edge and
    fall_charge 0.05 ns after each falling edge. vmid peaks by rise_bounce and
    fall_bounce at the pulses, and still sits residue above its level from
    0.2 ns before each falling edge until the reset has opened.
    """
    edges = PERIOD * (1 + np.arange(CYCLES + 1))
    falls = edges + PERIOD / 2
    end = edges[-1] + 0.3 * PERIOD
    time = np.unique(np.concatenate([np.arange(0.0, end, 5e-12), [end]]))
    phase = np.mod(time - PERIOD, PERIOD)
    high = phase < PERIOD / 2

    current = np.where(high, high_current, low_current)
    voltage = np.full_like(time, LEVEL)
    for edge, fall in zip(edges, falls):
        current += triangle(time, edge + 0.3e-9, rise_charge)
        current += triangle(time, fall + 0.05e-9, fall_charge)
        voltage += rise_bounce * triangle(time, edge + 0.3e-9, WIDTH / 2)
        voltage += fall_bounce * triangle(time, fall + 0.15e-9, WIDTH / 2)

        # residue from just before the fall until the opening is over
        voltage += residue * ((time > fall - 0.2e-9) & (time < fall + OPEN_DELAY + 0.02e-9))

    clock_times = np.column_stack([edges, falls]).ravel()
    clock = _steps(clock_times, np.tile([VDD, 0.0], len(edges)), 0.0, 50e-12)
    reset = _steps(np.column_stack([edges + 0.4e-9, falls + OPEN_DELAY]).ravel(),
                   np.tile([VDD, 0.0], len(edges)), 0.0, 20e-12)
    return {"time": time, "v(clk)": np.interp(time, *clock), "v(vmid)": voltage,
            "v(xdut.xrst4.rst)": np.interp(time, *reset), "ipin": current}


def write_table(path, table, columns=COLUMNS):
    header = "".join(f" {name:<18}" for name in columns)
    rows = np.column_stack([table[name] for name in columns])
    lines = [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join([header] + lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rising_pulse_larger(tmp_path):
    path = write_table(tmp_path / "vmid.txt", vmid_table(0.3e-12, -0.7e-12))
    figures = vmid.measure(path, VDD, skip=2)
    assert figures["pulse_rise_pc"] == pytest.approx(0.3, abs=0.005)
    assert figures["pulse_fall_pc"] == pytest.approx(-0.7, abs=0.005)
    assert figures["charge_high_pc"] == pytest.approx(0.3 + 20e-6 * PERIOD / 2 * 1e12,
                                                      abs=0.005)
    assert figures["charge_low_pc"] == pytest.approx(-0.7 + 60e-6 * PERIOD / 2 * 1e12,
                                                     abs=0.005)
    assert figures["current_mean_ua"] == pytest.approx(40 - 0.4e-12 / PERIOD * 1e6, abs=0.01)
    assert figures["bounce_rise_mv"] == pytest.approx(50, abs=0.5)
    # the fall's own level still holds the 2 mV residue
    assert figures["bounce_fall_mv"] == pytest.approx(-182, abs=1)
    assert figures["residue_fall_mv"] == pytest.approx(2, abs=0.01)
    assert figures["residue_rise_mv"] == pytest.approx(-2, abs=0.01)
    assert figures["open_delay_ns"] == pytest.approx(0.1, abs=0.002)
    assert figures["open_spread_mv"] == pytest.approx(0, abs=0.01)
    # the mean of both triangles and the residue over a period
    offset = ((50 - 180) * WIDTH / 2 + 2 * (0.2e-9 + OPEN_DELAY + 0.02e-9)) / PERIOD
    assert figures["level_offset_mv"] == pytest.approx(offset, abs=0.1)


def test_falling_pulse_larger_and_signs_swapped(tmp_path):
    table = vmid_table(-0.9e-12, 0.2e-12, high_current=70e-6, low_current=10e-6,
                       rise_bounce=-0.03, fall_bounce=0.12, residue=-0.0005)
    path = write_table(tmp_path / "vmid.txt", table)
    figures = vmid.measure(path, VDD, skip=2)
    assert figures["pulse_rise_pc"] == pytest.approx(-0.9, abs=0.005)
    assert figures["pulse_fall_pc"] == pytest.approx(0.2, abs=0.005)
    assert figures["bounce_rise_mv"] == pytest.approx(-30, abs=0.5)
    assert figures["bounce_fall_mv"] == pytest.approx(120.5, abs=1)
    assert figures["residue_fall_mv"] == pytest.approx(-0.5, abs=0.01)
    assert figures["residue_rise_mv"] == pytest.approx(0.5, abs=0.01)


def test_spread_of_the_opening_level(tmp_path):
    table = vmid_table(0.3e-12, -0.7e-12)
    fall = PERIOD * 7.5
    table["v(vmid)"] += 0.0007 * ((table["time"] > fall) & (table["time"] < fall + 0.3e-9))
    path = write_table(tmp_path / "vmid.txt", table)
    figures = vmid.measure(path, VDD, skip=2)
    assert figures["open_spread_mv"] == pytest.approx(0.7, abs=0.01)


def test_worst_pulse_of_unequal_cycles(tmp_path):
    table = vmid_table(0.3e-12, -0.7e-12)
    edge = PERIOD * 6
    table["ipin"] += triangle(table["time"], edge + 0.3e-9, 0.5e-12)
    path = write_table(tmp_path / "vmid.txt", table)
    figures = vmid.measure(path, VDD, skip=2)
    assert figures["pulse_rise_worst_pc"] == pytest.approx(0.8, abs=0.005)
    assert figures["pulse_fall_worst_pc"] == pytest.approx(-0.7, abs=0.005)


# ------------------------------------------------------------------------------
# Records that give no figure
# ------------------------------------------------------------------------------

def test_reset_that_never_opens_fails(tmp_path):
    table = vmid_table(0.3e-12, -0.7e-12)
    table["v(xdut.xrst4.rst)"][:] = VDD
    path = write_table(tmp_path / "vmid.txt", table)
    assert "does not open" in measure_error(vmid.measure, path, VDD, 2)


def test_too_short_after_settling_fails(tmp_path):
    path = write_table(tmp_path / "vmid.txt", vmid_table(0.3e-12, -0.7e-12))
    assert "at least three" in measure_error(vmid.measure, path, VDD, 13)


def test_missing_pin_current_fails(tmp_path):
    path = write_table(tmp_path / "vmid.txt", vmid_table(0.3e-12, -0.7e-12), COLUMNS[:-1])
    assert "no column ipin" in measure_error(vmid.measure, path, VDD, 2)


def test_truncated_record_fails(tmp_path):
    path = write_table(tmp_path / "vmid.txt", vmid_table(0.3e-12, -0.7e-12))
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    assert "truncated or garbled" in measure_error(vmid.measure, path, VDD, 2)
