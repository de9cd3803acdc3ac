# ------------------------------------------------------------------------------
# test_measure_margin.py
# Reset order and register-edge levels of synthetic records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import margin
from test_measure_record import (COLUMNS, PERIOD, VDD, bench_table, measure_error,
                                 record_text)

ALTERNATING = np.tile([-25.25, -24.75], 5)
FLAGS       = [*margin.DONE, *margin.RESET]


def _pulses(time, edges, delay, width):
    """0 to vdd pulses starting delay after each edge, width long, 20 ps ramps."""
    values = np.zeros_like(time)
    for edge in edges:
        start, stop = edge + delay, edge + delay + width
        rising = np.clip((time - start) / 20e-12 + 0.5, 0, 1)
        falling = np.clip((stop - time) / 20e-12 + 0.5, 0, 1)
        values = np.maximum(values, VDD * np.minimum(rising, falling))
    return values


def _record(path, done_delay, reset_delay, table=None):
    """Record with every comparator done and reset after the given delays (s)."""
    table = bench_table(ALTERNATING) if table is None else table
    edges = PERIOD / 2 + PERIOD * np.arange(len(ALTERNATING) + 1)
    done_delay = np.broadcast_to(done_delay, (6,))
    reset_delay = np.broadcast_to(reset_delay, (6,))

    # breakpoints of every pulse edge on the time grid
    corners = [edges[:, None] + np.array([delay - 10e-12, delay + 10e-12, PERIOD / 2 - 10e-12,
                                          PERIOD / 2 + 10e-12])
               for delay in np.concatenate([done_delay, reset_delay])]
    old_time = table["time"]
    time = np.unique(np.concatenate([old_time, *[c.ravel() for c in corners]]))
    time = time[time <= old_time[-1]]
    table = {name: np.interp(time, old_time, values) for name, values in table.items()}
    for k in range(6):
        table[margin.DONE[k]] = _pulses(time, edges, done_delay[k], PERIOD / 2 - done_delay[k])
        table[margin.RESET[k]] = _pulses(time, edges, reset_delay[k],
                                         PERIOD / 2 - reset_delay[k])
    path.write_text(record_text(table, COLUMNS + FLAGS))
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_reset_after_decision(tmp_path):
    path = _record(tmp_path / "margin.txt", 0.5e-9, 0.65e-9)
    figures = margin.measure(path, VDD)
    assert figures["decision_max_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["reset_margin_ns"] == pytest.approx(0.15, abs=1e-3)
    assert figures["early_resets"] == 0
    assert figures["invalid_outputs"] == 0
    assert figures["delay_ns"] == pytest.approx(0.4, abs=1e-3)


def test_backup_before_decision_on_last_comparator(tmp_path):
    done = [0.5e-9] * 5 + [0.9e-9]
    reset = [0.65e-9] * 5 + [0.8e-9]
    figures = margin.measure(_record(tmp_path / "margin.txt", done, reset), VDD)
    assert figures["reset_margin_ns"] == pytest.approx(-0.1, abs=1e-3)
    assert figures["early_resets"] == len(ALTERNATING)
    assert figures["decision_max_ns"] == pytest.approx(0.9, abs=1e-3)


def test_backup_before_decision_on_first_comparator(tmp_path):
    done = [0.9e-9] + [0.5e-9] * 5
    reset = [0.8e-9] + [0.65e-9] * 5
    figures = margin.measure(_record(tmp_path / "margin.txt", done, reset), VDD)
    assert figures["reset_margin_ns"] == pytest.approx(-0.1, abs=1e-3)
    assert figures["early_resets"] == len(ALTERNATING)


def test_never_decided_counts_as_early(tmp_path):
    done = [0.5e-9] * 5 + [2.0e-9]
    figures = margin.measure(_record(tmp_path / "margin.txt", done, 0.65e-9), VDD)
    assert figures["early_resets"] == len(ALTERNATING)
    assert figures["reset_margin_ns"] == pytest.approx(-PERIOD * 1e9)


def test_still_outputs_give_no_delay(tmp_path):
    table = bench_table(np.full(10, -30.0))
    figures = margin.measure(_record(tmp_path / "margin.txt", 0.5e-9, 0.65e-9, table), VDD)
    assert figures["toggles"] == 0
    assert "delay_ns" not in figures
    assert figures["early_resets"] == 0


def test_mid_level_at_register_edge(tmp_path):
    table = bench_table(ALTERNATING)
    edges = PERIOD / 2 + PERIOD * np.arange(len(ALTERNATING) + 1)
    near = np.abs(table["time"] - edges[3]) < 0.2e-9
    table["v(t2)"][near] = 0.5 * VDD
    figures = margin.measure(_record(tmp_path / "margin.txt", 0.5e-9, 0.65e-9, table), VDD)
    assert figures["invalid_outputs"] == 1


# ------------------------------------------------------------------------------
# Refused records
# ------------------------------------------------------------------------------

def test_reset_that_never_closes(tmp_path):
    reset = [0.65e-9] * 3 + [2.0e-9] + [0.65e-9] * 2
    path = _record(tmp_path / "margin.txt", 0.5e-9, reset)
    assert "reset 4 does not close" in measure_error(margin.measure, path, VDD)


def test_missing_flag_column(tmp_path):
    table = bench_table(ALTERNATING)
    path = tmp_path / "margin.txt"
    path.write_text(record_text(table))
    assert "no column v(xdut.done1)" in measure_error(margin.measure, path, VDD)


def test_missing_record(tmp_path):
    assert "no such record" in measure_error(margin.measure, tmp_path / "none.txt", VDD)
