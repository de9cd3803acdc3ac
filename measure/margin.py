# ------------------------------------------------------------------------------
# margin.py
# Slowest decisions, reset order and register-edge levels
# ------------------------------------------------------------------------------

import numpy as np

from .delay import output_delays
from .record import (CLOCK, OUTPUTS, TIME, MeasureError, clock_edges, crossings,
                     read_record)

DEFAULT_SKIP  = None
DONE          = tuple(f"v(xdut.done{k})" for k in range(1, 7))
RESET         = tuple(f"v(xdut.xrst{k}.rst)" for k in range(1, 7))
VALID_LOW     = 0.1     # vdd fraction, highest valid low level
VALID_HIGH    = 0.9     # vdd fraction, lowest valid high level


def first_rise(time, values, level, start, stop):
    """First rising crossing of level in [start, stop), or nan."""
    times, rising = crossings(time, values, level)
    inside = rising & (times >= start) & (times < stop)
    return times[inside][0] if inside.any() else np.nan


def reset_order(time, done, reset, edges, period, vdd):
    """Reset closing time less decision time, every comparator and cycle (s)."""
    margins = np.empty((len(edges) - 1, len(done)))
    for k, (flag, gate) in enumerate(zip(done, reset)):
        for cycle, edge in enumerate(edges[:-1]):
            decided = first_rise(time, flag, vdd / 2, edge, edge + period / 2)
            closed = first_rise(time, gate, vdd / 2, edge, edge + period / 2)
            if np.isnan(closed):
                raise MeasureError(f"reset {k + 1} does not close within half a period "
                                   f"of the edge at {edge * 1e9:.4f} ns")
            margins[cycle, k] = closed - decided if not np.isnan(decided) else -np.inf
    return margins


def invalid_levels(time, outputs, edges, vdd):
    """Outputs between the valid levels at each register edge after the first."""
    levels = np.column_stack([np.interp(edges[1:], time, values) for values in outputs])
    return int(np.count_nonzero((levels > VALID_LOW * vdd) & (levels < VALID_HIGH * vdd)))


def measure(path, vdd, skip=None):
    table = read_record(path, [TIME, CLOCK, *OUTPUTS, *DONE, *RESET])
    time = table[TIME]
    edges, period = clock_edges(time, table[CLOCK], vdd)
    edges = edges[edges + period / 2 <= time[-1]]
    if len(edges) < 2:
        raise MeasureError("fewer than two whole cycles in the record")

    outputs = [table[name] for name in OUTPUTS]
    rise, fall = output_delays(time, outputs, edges, period, vdd)

    margins = reset_order(time, [table[name] for name in DONE],
                          [table[name] for name in RESET], edges, period, vdd)
    decisions = np.array([[first_rise(time, table[name], vdd / 2, edge, edge + period / 2)
                           - edge for name in DONE] for edge in edges[:-1]])
    figures = {
        "toggles":         len(rise) + len(fall),
        "decision_max_ns": np.nanmax(decisions) * 1e9,
        "reset_margin_ns": max(margins.min(), -period) * 1e9,
        "early_resets":    int(np.count_nonzero(margins < 0)),
        "invalid_outputs": invalid_levels(time, outputs, edges, vdd),
    }

    # A threshold offset beyond 0.25 uA leaves its output still, which is no fault
    # of the timing, so the output delay is given only where outputs move.
    if len(rise) + len(fall):
        figures["delay_ns"] = max(np.concatenate([rise, fall])) * 1e9
    return figures
