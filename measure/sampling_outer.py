# ------------------------------------------------------------------------------
# sampling_outer.py
# Sampling lead of full-scale steps about T1 or T6
# ------------------------------------------------------------------------------

import numpy as np

from .record import (CLOCK, INPUT, READ_LEAD, TIME, THRESHOLDS_UA, UNDECIDED_HIGH,
                     UNDECIDED_LOW, MeasureError, clock_edges, crossings, read_record)
from .sampling import UNSETTLED, WINDOW_START, flip_lead

DEFAULT_SKIP = None
OUTPUTS      = ("v(t1)", "v(t6)")


def sweep_side(first_ua):
    """Comparator and step direction of a sweep that starts at first_ua."""
    if first_ua < THRESHOLDS_UA[0]:
        return 6, True
    if first_ua > THRESHOLDS_UA[-1]:
        return 1, False
    raise MeasureError(f"the input starts at {first_ua:.4g} uA, between T1 and T6, so the "
                       f"sweep steps toward neither")


def find_steps(table, vdd, comparator, rising):
    """Lead and decision of every step across T_k.

    A step may pass its threshold more than a cycle before the edge that
    decides it. That edge is the last one before the input crosses back,
    which it must do within WINDOW_START after the edge.
    """
    time, output = table[TIME], table[f"v(t{comparator})"]
    edges, period = clock_edges(time, table[CLOCK], vdd)
    times, up = crossings(time, table[INPUT], THRESHOLDS_UA[comparator - 1])

    leads, bits = [], []
    for index in np.flatnonzero(up == rising):
        step = times[index]
        if index + 1 == len(times):
            raise MeasureError(f"the step at {step * 1e9:.4f} ns never crosses back")
        back = times[index + 1]
        before = edges[(edges > step) & (edges < back)]
        if not len(before) or back - before[-1] > WINDOW_START:
            raise MeasureError(f"the step at {step * 1e9:.4f} ns crosses back at "
                               f"{back * 1e9:.4f} ns, not just after an edge")
        if before[-1] == edges[-1]:
            raise MeasureError(f"the record ends before the edge after {step * 1e9:.4f} ns "
                               f"can be read")
        edge = before[-1]
        next_edge = edges[np.searchsorted(edges, edge, side="right")]
        decided = np.interp(next_edge - READ_LEAD * period, time, output)
        if UNDECIDED_LOW * vdd < decided < UNDECIDED_HIGH * vdd:
            raise MeasureError(f"t{comparator} is undecided at {decided:.3f} V after the "
                               f"edge at {edge * 1e9:.4f} ns")
        leads.append(edge - step)
        bits.append(decided > vdd / 2)
    if len(leads) < 2:
        raise MeasureError(f"{len(leads)} step(s) across T{comparator}, the sweep needs two "
                           f"or more")
    return np.array(leads), np.array(bits)


def measure(path, vdd, skip=None, unsettled=UNSETTLED):
    table = read_record(path, [TIME, CLOCK, INPUT, *OUTPUTS])
    comparator, rising = sweep_side(table[INPUT][0])
    leads, bits = find_steps(table, vdd, comparator, rising)

    # A short lead leaves the level before the step in charge of the decision.
    lead = flip_lead(leads, bits, not rising, unsettled)
    return {f"sampling_lead_t{comparator}_ns": lead * 1e9}
