# ------------------------------------------------------------------------------
# delay.py
# Clock-to-output delay and settling check
# ------------------------------------------------------------------------------

import numpy as np

from .record import (CLOCK, INPUT, OUTPUTS, THRESHOLDS_UA, TIME, MeasureError,
                     crossings, cycles_from, ideal_bits, read_record)

DEFAULT_SKIP    = None
DECIDED_MARGIN  = 2.0    # uA, least overdrive of a checked decision


def output_delays(time, outputs, edges, period, vdd):
    """Delays of rising and of falling output crossings from the last clock edge."""
    rise, fall = [], []
    for values in outputs:
        times, rising = crossings(time, values, vdd / 2)
        edge = np.searchsorted(edges, times, side="right") - 1
        after_edge = edge >= 0
        delays = times[after_edge] - edges[edge[after_edge]]
        rising = rising[after_edge]
        timed = delays <= period
        rise.extend(delays[timed & rising])
        fall.extend(delays[timed & ~rising])
    return np.array(rise), np.array(fall)


def wrong_decisions(cycles):
    """Clear decisions, at least DECIDED_MARGIN from the threshold, that the bits miss."""
    clear = np.abs(cycles.inputs[:, None] - THRESHOLDS_UA) >= DECIDED_MARGIN
    return int(np.count_nonzero(clear & (cycles.bits != ideal_bits(cycles.inputs))))


def measure(path, vdd, skip=None):
    table = read_record(path, [TIME, CLOCK, INPUT, *OUTPUTS])
    cycles = cycles_from(table, vdd)
    outputs = [table[name] for name in OUTPUTS]
    rise, fall = output_delays(table[TIME], outputs, cycles.edges, cycles.period, vdd)

    if not len(rise) and not len(fall):
        raise MeasureError("no output crosses vdd/2 within a period of a clock edge")
    if not len(rise):
        raise MeasureError("no rising output crossing to time")
    if not len(fall):
        raise MeasureError("no falling output crossing to time")

    return {
        "delay_ns":        max(rise.max(), fall.max()) * 1e9,
        "delay_rise_ns":   rise.max() * 1e9,
        "delay_fall_ns":   fall.max() * 1e9,
        "toggles":         len(rise) + len(fall),
        "wrong_decisions": wrong_decisions(cycles),
    }
