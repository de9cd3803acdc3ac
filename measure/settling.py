# ------------------------------------------------------------------------------
# settling.py
# Settled fractions and lags after full-scale jumps
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .record import CLOCK, THRESHOLDS_UA, TIME, MeasureError, clock_edges, read_record

DEFAULT_SKIP = None
PAIRS        = range(1, 7)
PAIRS_P      = tuple(f"v(xdut.q{k}p)" for k in PAIRS)
PAIRS_N      = tuple(f"v(xdut.q{k}n)" for k in PAIRS)
FOLD         = ("v(xdut.xcore.xsump_fold)", "v(xdut.xcore.xsumn_fold)")
FANOUT_IN    = ("v(xdut.xcore.dp)", "v(xdut.xcore.dn)")

RISE_EDGE    = 3        # benches/settling.sp: +40 uA from 0.3 ns after edge 3
FALL_EDGE    = 8        # and -40 uA from 0.3 ns after edge 8
SETTLED      = 5        # edges after a jump taken as settled
JUMP_DELAY   = 0.3e-9   # s after its edge
READ_GUARD   = 40e-12   # s before the clock crossing, ahead of the comparator's kickback
NEAREST      = 3        # pairs nearest their flip that give a window's current
LEAST_SLOPE  = 1e-6     # integral per uA of threshold below which no pair integrates
LEAST_STEP   = 1e-9     # step of a node below which it carries no signal
SPAN         = 2        # periods of a node response that are integrated
REFERENCE    = 3        # periods after the jump where the node is periodic again
RESOLUTION   = 1e-12    # s, grid of the node integral


@dataclass
class Jumps:
    rise: float     # settled fraction in the first window after -40 to +40 uA
    fall: float     # and after +40 to -40 uA


# ------------------------------------------------------------------------------
# Comparison windows
# ------------------------------------------------------------------------------

def window_current(integrals, thresholds=THRESHOLDS_UA):
    """Mean signal current (uA) over one window from the six pairs' integrals.

    Pair k integrates the copy less its threshold, so its integral is
    a (i - T_k) for one scale a. A straight line through the NEAREST
    integrals closest to zero, against their thresholds, gives the scale from
    the thresholds' spacing, so integrals in volts and in uA ps give the same
    current. The comparison nodes compress well before their clamp, so the
    pairs far from their flip are left out.
    """
    integrals = np.asarray(integrals, dtype=float)
    thresholds = np.asarray(thresholds, dtype=float)
    if integrals.shape != thresholds.shape:
        raise MeasureError(f"{integrals.size} pair integrals against {thresholds.size} thresholds")
    if not np.isfinite(integrals).all():
        raise MeasureError("a pair integral is not a finite number")
    nearest = np.sort(np.argsort(np.abs(integrals))[:NEAREST])
    slope, intercept = np.polyfit(thresholds[nearest], integrals[nearest], 1)
    if not -slope > LEAST_SLOPE * np.abs(integrals).max():
        raise MeasureError(f"the pair integrals do not fall with the threshold "
                           f"(slope {slope:.4g} a uA), so no pair integrates its copy")
    return intercept / -slope


def settled_fraction(currents, before, first, after):
    """How far the first window after a jump has come from the old level to the new."""
    step = currents[after] - currents[before]
    if abs(step) < LEAST_STEP:
        raise MeasureError(f"windows {before} and {after} carry the same current, no jump")
    return (currents[first] - currents[before]) / step


def jump_fractions(currents):
    """Settled fractions of the rising and the falling jump, by edge index."""
    if len(currents) <= FALL_EDGE + SETTLED:
        raise MeasureError(f"{len(currents)} windows, the jumps need {FALL_EDGE + SETTLED + 1}")
    return Jumps(settled_fraction(currents, RISE_EDGE, RISE_EDGE + 1, RISE_EDGE + SETTLED),
                 settled_fraction(currents, FALL_EDGE, FALL_EDGE + 1, FALL_EDGE + SETTLED))


def pair_currents(table, vdd):
    """Window current of every rising edge in a record of the comparison nodes."""
    time = table[TIME]
    edges, _ = clock_edges(time, table[CLOCK], vdd)
    reads = edges - READ_GUARD
    integrals = np.column_stack([np.interp(reads, time, table[n]) - np.interp(reads, time, table[p])
                                 for p, n in zip(PAIRS_P, PAIRS_N)])
    return edges, np.array([window_current(row) for row in integrals])


# ------------------------------------------------------------------------------
# Node responses
# ------------------------------------------------------------------------------

def node_response(time, values, jump, period):
    """Normalized step response of a node over SPAN periods after a jump, every RESOLUTION.

    The node is compared with itself REFERENCE periods later, where it is
    periodic again, so its clock ripple drops out. The step is the mean over
    the period before the jump less the mean over that later period.
    """
    end = jump + (REFERENCE + 1) * period
    if jump - period < time[0] or end > time[-1]:
        raise MeasureError(f"the record ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns) does not "
                           f"hold one period before and {REFERENCE + 1} after the jump at "
                           f"{jump * 1e9:.4g} ns")
    grid = np.arange(0.0, period, RESOLUTION)
    before = np.interp(jump - period + grid, time, values).mean()
    after = np.interp(jump + REFERENCE * period + grid, time, values).mean()
    step = before - after
    if abs(step) < LEAST_STEP:
        raise MeasureError(f"the node moves {step:.3g} V across the jump, no response")
    grid = np.arange(0.0, SPAN * period, RESOLUTION)
    late = np.interp(jump + REFERENCE * period + grid, time, values)
    return 1.0 - (np.interp(jump + grid, time, values) - late) / step


def node_lag(time, values, jump, period):
    """Lag (s) of a node after a jump: the area between its response and the new level.

    For two equal poles of total lag L the area of the normalized step
    response is L, and the areas of stages in a chain add up.
    """
    return float(np.sum(1.0 - node_response(time, values, jump, period)) * RESOLUTION)


def behind_pole(response, tau):
    """A response on the RESOLUTION grid followed by one pole of time constant tau (s)."""
    if tau <= 0:
        return np.asarray(response, dtype=float)
    alpha = 1.0 - np.exp(-RESOLUTION / tau)
    output = np.empty(len(response))
    level = 0.0
    for index, value in enumerate(response):
        level += alpha * (value - level)
        output[index] = level
    return output


def window_mean(response, period):
    """Mean of a response from the jump over the first window after it."""
    opens, closes = period / 2 - JUMP_DELAY, period - JUMP_DELAY
    first, last = int(round(opens / RESOLUTION)), int(round(closes / RESOLUTION))
    if last > len(response):
        raise MeasureError(f"a response of {len(response) * RESOLUTION * 1e9:.4g} ns ends "
                           f"before the first window closes")
    return float(np.mean(response[first:last]))


def differential(table, nodes):
    positive, negative = nodes
    return table[positive] - table[negative]


# ------------------------------------------------------------------------------
# Settling bench
# ------------------------------------------------------------------------------

def read_steps(path, vdd):
    """Record, rising edges and period of a benches/settling.sp run."""
    table = read_record(path, [TIME, CLOCK, *PAIRS_P, *PAIRS_N, *FOLD, *FANOUT_IN])
    edges, period = clock_edges(table[TIME], table[CLOCK], vdd)
    return table, edges, period


def fold_response(path, vdd):
    """Normalized response of the fold nodes after the falling jump, and the period."""
    table, edges, period = read_steps(path, vdd)
    if len(edges) <= FALL_EDGE:
        raise MeasureError(f"{len(edges)} rising edges, the falling jump follows edge {FALL_EDGE}")
    jump = edges[FALL_EDGE] + JUMP_DELAY
    return node_response(table[TIME], differential(table, FOLD), jump, period), period


def measure(path, vdd, skip=None):
    """Figures of a benches/settling.sp record."""
    table, edges, period = read_steps(path, vdd)
    _, currents = pair_currents(table, vdd)
    jumps = jump_fractions(currents)
    figures = {"rise_fraction": jumps.rise, "fall_fraction": jumps.fall}
    for name, nodes in (("fold", FOLD), ("fanout_in", FANOUT_IN)):
        for side, edge in (("rise", RISE_EDGE), ("fall", FALL_EDGE)):
            jump = edges[edge] + JUMP_DELAY
            response = node_response(table[TIME], differential(table, nodes), jump, period)
            figures[f"{name}_{side}_lag_ns"] = 1e9 * float(np.sum(1.0 - response)) * RESOLUTION
            figures[f"{name}_{side}_fraction"] = window_mean(response, period)
    return figures
