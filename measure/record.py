# ------------------------------------------------------------------------------
# record.py
# Bench records, clock edges and latched decisions
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TIME    = "time"
CLOCK   = "v(clk)"
INPUT   = "v(id)"
OUTPUTS = tuple(f"v(t{k})" for k in range(1, 7))

THRESHOLDS_UA = np.array([-25.0, -15.0, -5.0, 5.0, 15.0, 25.0])

SAMPLE_LEAD     = 0.25    # period fraction before the deciding edge
READ_LEAD       = 0.05    # period fraction before the next edge
CLOCK_SPREAD    = 0.10    # period fraction of edge spacing error
CLOCK_HIGH_GAP  = 0.05    # vdd fraction allowed for the clock high level
UNDECIDED_LOW   = 0.25    # vdd fraction
UNDECIDED_HIGH  = 0.75    # vdd fraction


class MeasureError(Exception):
    """A record or setting from which no figure can be taken."""


# ------------------------------------------------------------------------------
# Record tables
# ------------------------------------------------------------------------------

def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_record(path, names):
    """Columns named in names from a wrdata table, as float arrays."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such record") from None
    except IsADirectoryError:
        raise MeasureError(f"{path}: is a directory, not a record") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text record") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty record")
    (_, header), rows = rows[0], rows[1:]

    # column names
    if _number(header[0]) is not None:
        raise MeasureError(f"{path}: first line holds numbers, not column names "
                           f"(written without wr_vecnames)")
    columns = {}
    for index, name in enumerate(header):
        name = name.lower()
        if name in columns and name in names:
            raise MeasureError(f"{path}: column {name} appears twice "
                               f"(written without wr_singlescale)")
        columns.setdefault(name, index)
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    # row shape
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), too short for a record")
    for number, fields in rows:
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} values under "
                               f"{len(header)} column names (truncated or garbled row)")

    # numbers
    table = {}
    for name in names:
        fields = [row[columns[name]] for _, row in rows]
        try:
            values = np.array(fields, dtype=float)
        except ValueError:
            values = None
        if values is None or not np.isfinite(values).all():
            values = []
            for (number, _), field in zip(rows, fields):
                values.append(_number(field))
                if values[-1] is None:
                    raise MeasureError(f"{path} line {number}: {name} reads '{field}', "
                                       f"not a finite number")
            values = np.array(values)
        table[name] = values

    # time order
    if TIME in table:
        time = table[TIME]
        backwards = np.flatnonzero(np.diff(time) < 0)
        if len(backwards):
            row = backwards[0] + 1
            raise MeasureError(f"{path} line {rows[row][0]}: time steps back from "
                               f"{time[row - 1]:.9g} s to {time[row]:.9g} s")
    return table


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, values, level):
    """Interpolated times where values pass level, and which of them rise."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1]) + 1
    before, after = values[index - 1], values[index]
    fraction = (level - before) / (after - before)
    times = time[index - 1] + fraction * (time[index] - time[index - 1])
    return times, above[index]


def clock_edges(time, clock, vdd):
    """Rising clock edges and their mean period."""
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, not {vdd:g} V")

    # A wrong corner vdd would shift every threshold, so the clock high level is checked.
    high = clock[clock > vdd / 2]
    if not len(high):
        raise MeasureError(f"clock never rises above vdd/2 = {vdd / 2:.4g} V")
    level = float(np.median(high))
    if abs(level - vdd) > CLOCK_HIGH_GAP * vdd:
        raise MeasureError(f"clock high level is {level:.4g} V, not vdd = {vdd:.4g} V")

    times, rising = crossings(time, clock, vdd / 2)
    edges = times[rising]
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} rising clock edge(s), at least two are needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)

    spacing = np.diff(edges)
    irregular = np.flatnonzero(np.abs(spacing - period) > CLOCK_SPREAD * period)
    if len(irregular):
        edge = irregular[0] + 1
        raise MeasureError(f"irregular clock, the edge at {edges[edge] * 1e9:.4f} ns comes "
                           f"{spacing[edge - 1] * 1e9:.4f} ns after the one before "
                           f"(mean period {period * 1e9:.4f} ns)")
    return edges, period


# ------------------------------------------------------------------------------
# Cycles
# ------------------------------------------------------------------------------

@dataclass
class Cycles:
    edges: np.ndarray      # every rising clock edge (s)
    period: float          # mean clock period (s)
    starts: np.ndarray     # deciding edge of each cycle (s)
    inputs: np.ndarray     # sampled I_d (uA), None when not read
    bits: np.ndarray       # latched outputs, cycles x 6

    @property
    def codes(self):
        return self.bits.sum(axis=1)


def cycles_from(table, vdd, with_input=True):
    time = table[TIME]
    edges, period = clock_edges(time, table[CLOCK], vdd)

    # An edge whose input sample falls before the record start gives no cycle, like
    # the last edge, which has no next edge to read its bits at.
    starts = edges[:-1]
    samples = starts - SAMPLE_LEAD * period
    reads = edges[1:] - READ_LEAD * period
    whole = samples >= time[0]
    starts, samples, reads = starts[whole], samples[whole], reads[whole]
    if not len(starts):
        raise MeasureError("no complete clock cycle in the record")

    # latched outputs
    levels = np.column_stack([np.interp(reads, time, table[name]) for name in OUTPUTS])
    undecided = (levels > UNDECIDED_LOW * vdd) & (levels < UNDECIDED_HIGH * vdd)
    if undecided.any():
        cycle, output = np.argwhere(undecided)[0]
        raise MeasureError(f"{OUTPUTS[output]} is undecided at {levels[cycle, output]:.3f} V "
                           f"at {reads[cycle] * 1e9:.4f} ns (cycle {cycle})")
    bits = levels > vdd / 2

    inputs = np.interp(samples, time, table[INPUT]) if with_input else None
    return Cycles(edges, period, starts, inputs, bits)


def read_cycles(path, vdd, with_input=True):
    names = [TIME, CLOCK, *OUTPUTS] + ([INPUT] if with_input else [])
    return cycles_from(read_record(path, names), vdd, with_input)


def ideal_bits(inputs):
    return np.asarray(inputs)[:, None] > THRESHOLDS_UA
