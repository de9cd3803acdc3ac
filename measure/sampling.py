# ------------------------------------------------------------------------------
# sampling.py
# Effective sampling lead from the swept input steps
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .record import (CLOCK, INPUT, READ_LEAD, TIME, UNDECIDED_HIGH, UNDECIDED_LOW,
                     THRESHOLDS_UA, MeasureError, clock_edges, crossings, read_record)

DEFAULT_SKIP = None
COMPARATOR   = 4
LEVEL_UA     = THRESHOLDS_UA[COMPARATOR - 1]
OUTPUT       = f"v(t{COMPARATOR})"
WINDOW_START = 0.5e-9    # s after the previous edge, past the hold of the last level
UNSETTLED    = 0.2e-9    # s of leads over which the decision may still change back


@dataclass
class Steps:
    leads: np.ndarray      # step time before its deciding edge (s)
    rising: np.ndarray     # step direction
    bits: np.ndarray       # decision of that edge


def find_steps(table, vdd, level=LEVEL_UA):
    """The last crossing of level (uA) before each deciding edge, and its decision."""
    time = table[TIME]
    edges, period = clock_edges(time, table[CLOCK], vdd)
    times, rising = crossings(time, table[INPUT], level)

    leads, directions, bits = [], [], []
    for edge, next_edge in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((times > edge - period + WINDOW_START) & (times < edge))
        if not len(inside):
            continue
        level = np.interp(next_edge - READ_LEAD * period, time, table[OUTPUT])
        if UNDECIDED_LOW * vdd < level < UNDECIDED_HIGH * vdd:
            raise MeasureError(f"{OUTPUT} is undecided at {level:.3f} V after the edge at "
                               f"{edge * 1e9:.4f} ns")
        leads.append(edge - times[inside[-1]])
        directions.append(rising[inside[-1]])
        bits.append(level > vdd / 2)
    if not leads:
        raise MeasureError(f"the input never crosses {level:g} uA within a cycle")
    return Steps(np.array(leads), np.array(directions), np.array(bits))


def flip_lead(leads, bits, short_lead_bit, unsettled=UNSETTLED):
    """Lead at which the decision changes from short_lead_bit at the shortest leads.

    Near the flip the decision may change back and forth within unsettled (s),
    where the pair's overdrive is nearly nil. The flip is then placed by the
    count of short_lead_bit decisions, as if they had all come first.
    """
    order = np.argsort(leads)
    leads, bits = leads[order], bits[order]
    changes = np.flatnonzero(bits[1:] != bits[:-1])
    if len(changes) == 0:
        raise MeasureError(f"the decision stays {int(bits[0])} for leads from "
                           f"{leads[0] * 1e9:.3f} to {leads[-1] * 1e9:.3f} ns")
    if bits[0] != short_lead_bit or bits[-1] == short_lead_bit:
        raise MeasureError("the decision follows the input before the step, not after it")
    span = leads[changes[-1] + 1] - leads[changes[0]]
    if span > unsettled:
        raise MeasureError(f"the decision changes {len(changes)} times over the sweep, "
                           f"from {leads[changes[0]] * 1e9:.3f} to "
                           f"{leads[changes[-1] + 1] * 1e9:.3f} ns")
    index = int(np.count_nonzero(bits == short_lead_bit))
    return (leads[index - 1] + leads[index]) / 2


def measure(path, vdd, skip=None, level=LEVEL_UA, unsettled=UNSETTLED):
    steps = find_steps(read_record(path, [TIME, CLOCK, INPUT, OUTPUT]), vdd, level)
    figures = {}
    for name, rising in (("rise", True), ("fall", False)):
        chosen = steps.rising == rising
        if chosen.sum() < 2:
            raise MeasureError(f"{int(chosen.sum())} {name} step(s), the sweep needs two or more")
        # A short lead leaves the level before the step in charge of the decision.
        figures[f"sampling_lead_{name}_ns"] = flip_lead(steps.leads[chosen], steps.bits[chosen],
                                                       not rising, unsettled) * 1e9
    figures = {"sampling_lead_ns": (figures["sampling_lead_rise_ns"]
                                    + figures["sampling_lead_fall_ns"]) / 2, **figures}
    return figures
