# ------------------------------------------------------------------------------
# test_measure_sampling.py
# Sampling lead of synthetic step sweeps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import sampling
from test_measure_record import COLUMNS, PERIOD, VDD, _steps, measure_error, record_text

LEADS = 0.10e-9 + 0.05e-9 * np.arange(44)
HOLD  = 0.3e-9
DELAY = 0.4e-9


def sweep_table(rise_lead, fall_lead, *, invert=False, bits=None, center=5.0):
    """Up steps then down steps across 5 uA at each of LEADS before their edge.

    The decision of an up step is 1 when its lead exceeds rise_lead, and that of
    a down step is 0 when its lead exceeds fall_lead.
    """
    leads = np.concatenate([LEADS, LEADS])
    rising = np.repeat([True, False], len(LEADS))
    edges = 4 * PERIOD + PERIOD * np.arange(len(leads) + 1)
    if bits is None:
        bits = np.where(rising, leads > rise_lead, leads <= fall_lead)
        bits = bits ^ invert

    # input: before level until edge - lead, after level until edge + HOLD
    times, values = [], []
    for edge, lead, up in zip(edges, leads, rising):
        before, after = (center - 5, center + 5) if up else (center + 5, center - 5)
        times += [edge - PERIOD + HOLD, edge - lead]
        values += [before, after]
    waves = {"v(id)": _steps(times, values, center - 5, 10e-12)}

    clock_times = np.column_stack([edges, edges + PERIOD / 2]).ravel()
    waves["v(clk)"] = _steps(clock_times, np.tile([VDD, 0.0], len(edges)), 0.0, 50e-12)
    waves["v(t4)"] = _steps(edges[:-1] + DELAY, np.asarray(bits) * VDD, 0.0, 50e-12)

    end = edges[-1] + 0.3 * PERIOD
    time = np.unique(np.concatenate([np.arange(0.0, end, PERIOD / 16), [end]]
                                    + [wave[0] for wave in waves.values()]))
    table = {"time": time}
    for name in COLUMNS[1:]:
        times, values = waves.get(name, (np.array([0.0]), np.array([0.0])))
        table[name] = np.interp(time, times, values)
    return table


def write_sweep(path, *arguments, **options):
    path.write_text(record_text(sweep_table(*arguments, **options)))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rise_earlier_than_fall(tmp_path):
    path = write_sweep(tmp_path / "sampling.txt", 1.42e-9, 1.62e-9)
    figures = sampling.measure(path, VDD)
    assert figures["sampling_lead_rise_ns"] == pytest.approx(1.425, abs=0.03)
    assert figures["sampling_lead_fall_ns"] == pytest.approx(1.625, abs=0.03)
    assert figures["sampling_lead_ns"] == pytest.approx(1.525, abs=0.03)


def test_fall_earlier_than_rise(tmp_path):
    path = write_sweep(tmp_path / "sampling.txt", 1.62e-9, 0.72e-9)
    figures = sampling.measure(path, VDD)
    assert figures["sampling_lead_rise_ns"] == pytest.approx(1.625, abs=0.03)
    assert figures["sampling_lead_fall_ns"] == pytest.approx(0.725, abs=0.03)
    assert figures["sampling_lead_ns"] == pytest.approx(1.175, abs=0.03)


def test_steps_around_a_moved_threshold(tmp_path):
    path = write_sweep(tmp_path / "sampling.txt", 1.42e-9, 1.62e-9, center=-7.5)
    figures = sampling.measure(path, VDD, level=-7.5)
    assert figures["sampling_lead_rise_ns"] == pytest.approx(1.425, abs=0.03)
    assert figures["sampling_lead_fall_ns"] == pytest.approx(1.625, abs=0.03)
    assert "never crosses 5" in measure_error(sampling.measure, path, VDD)


# ------------------------------------------------------------------------------
# Sweeps that give no lead
# ------------------------------------------------------------------------------

def test_decision_following_the_old_level_fails(tmp_path):
    path = write_sweep(tmp_path / "sampling.txt", 1.42e-9, 1.62e-9, invert=True)
    assert "before the step" in measure_error(sampling.measure, path, VDD)


def test_decision_that_never_flips_fails(tmp_path):
    path = write_sweep(tmp_path / "sampling.txt", 5e-9, 1.62e-9)
    assert "stays 0" in measure_error(sampling.measure, path, VDD)


def test_decision_that_flips_twice_fails(tmp_path):
    bits = np.concatenate([LEADS > 1.42e-9, LEADS <= 1.62e-9])
    bits[3] = True
    path = write_sweep(tmp_path / "sampling.txt", 0, 0, bits=bits)
    assert "changes 3 times" in measure_error(sampling.measure, path, VDD)
    figures = sampling.measure(path, VDD, unsettled=float("inf"))
    assert figures["sampling_lead_rise_ns"] == pytest.approx(1.375, abs=0.01)


def test_decision_that_dithers_at_the_flip_is_placed_by_count(tmp_path):
    # 1.40 ns reads 1 and 1.45 ns reads 0: three changes within 0.15 ns
    bits = np.concatenate([LEADS > 1.37e-9, LEADS <= 1.62e-9])
    bits[np.argmin(np.abs(LEADS - 1.45e-9))] = False
    path = write_sweep(tmp_path / "sampling.txt", 0, 0, bits=bits)
    figures = sampling.measure(path, VDD)
    assert figures["sampling_lead_rise_ns"] == pytest.approx(1.425, abs=0.01)
    assert figures["sampling_lead_fall_ns"] == pytest.approx(1.625, abs=0.03)


def test_missing_record_fails(tmp_path):
    assert "no such record" in measure_error(sampling.measure, tmp_path / "none.txt", VDD)


def test_record_without_output_fails(tmp_path):
    table = sweep_table(1.42e-9, 1.62e-9)
    path = tmp_path / "sampling.txt"
    path.write_text(record_text(table, ["time", "v(clk)", "v(id)", "v(t3)"]))
    assert "no column v(t4)" in measure_error(sampling.measure, path, VDD)
