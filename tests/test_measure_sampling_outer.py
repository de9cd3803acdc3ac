# ------------------------------------------------------------------------------
# test_measure_sampling_outer.py
# Sampling lead of synthetic full-scale step sweeps
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import sampling_outer
from test_measure_record import COLUMNS, PERIOD, VDD, _steps, measure_error, record_text

LEADS = 1.0e-9 + 0.1e-9 * np.arange(52)
SLOT  = 3        # cycles a step
HOLD  = 0.3e-9
DELAY = 0.4e-9


def sweep_table(flip_lead, *, side=1, bits=None, after=None):
    """Steps of three cycles from -35 to +30 uA (side 1, t6) or +35 to -30 uA (t1).

    Each step holds the level before it from 0.3 ns after the previous deciding
    edge, and the decision follows the new level where the step's lead exceeds
    flip_lead.
    """
    before = -35.0 * side
    after = 30.0 * side if after is None else after
    outer = "v(t6)" if side > 0 else "v(t1)"
    edges = 4 * PERIOD + PERIOD * np.arange(SLOT * len(LEADS) + 2)
    decisions = np.full(len(edges) - 1, before > 0, dtype=float)
    times, values = [], []
    for slot, lead in enumerate(LEADS):
        decided = SLOT * slot + SLOT - 1
        times += [edges[decided] - SLOT * PERIOD + HOLD, edges[decided] - lead]
        values += [before, after]
        follows = lead > flip_lead if bits is None else bits[slot]
        decisions[decided] = (after > 0) if follows else (before > 0)
    times.append(edges[SLOT * len(LEADS) - 1] + HOLD)
    values.append(before)

    # The step passes its threshold at its time, since the ramp is short.
    waves = {"v(id)": _steps(times, values, before, 2e-12)}
    waves[outer] = _steps(edges[:-1] + DELAY, decisions * VDD, decisions[0] * VDD, 50e-12)
    other = "v(t1)" if side > 0 else "v(t6)"
    level = VDD if side > 0 else 0.0
    waves[other] = (np.array([0.0]), np.array([level]))
    clock_times = np.column_stack([edges, edges + PERIOD / 2]).ravel()
    waves["v(clk)"] = _steps(clock_times, np.tile([VDD, 0.0], len(edges)), 0.0, 50e-12)

    end = edges[-1] + 0.3 * PERIOD
    time = np.unique(np.concatenate([np.arange(0.0, end, PERIOD / 16), [end]]
                                    + [wave[0] for wave in waves.values()]))
    table = {"time": time}
    for name in COLUMNS[1:]:
        points = waves.get(name, (np.array([0.0]), np.array([0.0])))
        table[name] = np.interp(time, *points)
    return table


def write_sweep(path, *arguments, **options):
    path.write_text(record_text(sweep_table(*arguments, **options)))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_step_toward_t6(tmp_path):
    path = write_sweep(tmp_path / "sampling_outer.txt", 4.52e-9)
    figures = sampling_outer.measure(path, VDD)
    assert figures == {"sampling_lead_t6_ns": pytest.approx(4.55, abs=0.011)}


def test_step_toward_t1(tmp_path):
    path = write_sweep(tmp_path / "sampling_outer.txt", 2.12e-9, side=-1)
    figures = sampling_outer.measure(path, VDD)
    assert figures == {"sampling_lead_t1_ns": pytest.approx(2.15, abs=0.011)}


def test_lead_across_a_whole_period(tmp_path):
    # 3.30 ns lies within 0.5 ns before the edge a cycle ahead of its own
    path = write_sweep(tmp_path / "sampling_outer.txt", 3.25e-9, side=-1)
    figures = sampling_outer.measure(path, VDD)
    assert figures["sampling_lead_t1_ns"] == pytest.approx(3.25, abs=0.011)


# ------------------------------------------------------------------------------
# Sweeps that give no lead
# ------------------------------------------------------------------------------

def test_decision_following_the_old_level_fails(tmp_path):
    path = write_sweep(tmp_path / "sampling_outer.txt", 0, bits=LEADS <= 4.52e-9)
    assert "before the step" in measure_error(sampling_outer.measure, path, VDD)


def test_decision_that_never_flips_fails(tmp_path):
    path = write_sweep(tmp_path / "sampling_outer.txt", 7e-9, side=-1)
    assert "stays 1" in measure_error(sampling_outer.measure, path, VDD)


def test_steps_that_miss_t1_fail(tmp_path):
    path = write_sweep(tmp_path / "sampling_outer.txt", 2.12e-9, side=-1, after=-20.0)
    assert "0 step(s) across T1" in measure_error(sampling_outer.measure, path, VDD)


def test_step_held_past_its_edge_fails(tmp_path):
    table = sweep_table(4.52e-9)
    # the level after the last step now holds until 1.0 ns past its edge
    last = 4 * PERIOD + PERIOD * (SLOT * len(LEADS) - 1)
    late = (table["time"] > last + HOLD) & (table["time"] < last + 1.0e-9)
    table["v(id)"][late] = 30.0
    path = tmp_path / "sampling_outer.txt"
    path.write_text(record_text(table))
    assert "not just after an edge" in measure_error(sampling_outer.measure, path, VDD)


def test_sweep_from_inside_the_thresholds_fails(tmp_path):
    table = sweep_table(2.12e-9)
    table["v(id)"] = table["v(id)"] * 0.1
    path = tmp_path / "sampling_outer.txt"
    path.write_text(record_text(table))
    assert "toward neither" in measure_error(sampling_outer.measure, path, VDD)


def test_missing_output_fails(tmp_path):
    table = sweep_table(4.52e-9)
    path = tmp_path / "sampling_outer.txt"
    path.write_text(record_text(table, [name for name in COLUMNS if name != "v(t1)"]))
    assert "no column v(t1)" in measure_error(sampling_outer.measure, path, VDD)


def test_missing_record_fails(tmp_path):
    assert "no such record" in measure_error(sampling_outer.measure, tmp_path / "none.txt",
                                             VDD)
