# ------------------------------------------------------------------------------
# curves.py
# Figures of the datasheet characterisation curves
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .function import code_errors
from .record import (CLOCK, INPUT, OUTPUTS, THRESHOLDS_UA, TIME, MeasureError, clock_edges,
                     crossings, cycles_from, read_record)

SUMMING       = ("v(inp)", "v(inn)")
FREQUENCY     = "frequency"
IMPEDANCE     = ("ac1.zp", "zn")
Q_NODES       = tuple(f"v(xdut.{node})" for node in ("q1p", "q1n", "q6p", "q6n"))
TRIM          = "v(xdut.trim)"
Q_FLOOR       = 0.35       # V, lowest allowed comparison node
Q_CEILING     = 0.4        # V below vdd, highest allowed comparison node
Q_SETTLE      = 8.67e-9    # s, start of the function bench's window
OVERDRIVE_GAP = 0.01       # uA, levels closer than this share an overdrive
CORNERS       = ("tt", "ss_cold", "ff_hot")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

@dataclass
class Run:
    folder: Path
    vdd: float
    temp: float
    params: dict


def run_settings(folder):
    """Supply, temperature and parameters of one signoff sim run, from its deck."""
    deck = Path(folder) / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise MeasureError(f"{deck}: {error.strerror}") from None

    # The last definition of a parameter is the one that holds.
    params = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text,
                                  re.MULTILINE | re.IGNORECASE):
        try:
            params[name.lower()] = float(value)
        except ValueError:
            pass
    temp = re.findall(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if "vdd" not in params or not temp:
        raise MeasureError(f"{deck}: no numeric .param vdd or no .temp line")
    try:
        temp = float(temp[-1])
    except ValueError:
        raise MeasureError(f"{deck}: temp '{temp[-1]}' is not a number") from None
    return Run(Path(folder), params["vdd"], temp, params)


def run_folders(spec, bench):
    """Run folders of one bench in a signoff sim spec folder, corner by corner."""
    folders = [path for path in (Path(spec) / bench).glob("*") if path.is_dir()]
    if not folders:
        raise MeasureError(f"{spec}: no runs of bench {bench}")
    runs = [run_settings(folder) for folder in folders]
    runs.sort(key=lambda run: (CORNERS.index(corner_of(run)) if corner_of(run) in CORNERS
                               else len(CORNERS), run.temp, run.folder.name))
    return {run.folder.name: run for run in runs}


def unique_runs(specs, bench, failures, expected):
    """Runs of bench in the spec folders, each setting once, in corner order.

    A spec folder without runs, or fewer or more settings than expected, adds
    a message to failures, so that a run that signoff never wrote is not
    passed over.
    """
    seen = set()
    for spec in specs:
        try:
            runs = run_folders(spec, bench)
        except MeasureError as error:
            failures.append(str(error))
            continue
        for run in runs.values():
            sample = re.findall(r"_sample_\d+$", run.folder.name)
            key = (run_label(run), tuple(sorted(run.params.items())), tuple(sample))
            if key not in seen:
                seen.add(key)
                yield run_label(run), run
    if len(seen) != expected:
        failures.append(f"{len(seen)} settings of bench {bench}, {expected} expected")


def corner_of(run):
    """Corner name of a run folder such as ss_cold_temp_125.0 or tt_sample_3."""
    return re.split(r"_(?:temp|icm|sample|side|rsource|cdec)_", run.folder.name)[0]


def run_label(run):
    return f"{corner_of(run)}, {run.temp:g} C"


# ------------------------------------------------------------------------------
# Delay against overdrive
# ------------------------------------------------------------------------------

@dataclass
class Decision:
    overdrive: float    # uA
    rising: bool
    delay: float        # s, nan where the output did not move
    correct: bool


def decisions(table, vdd, comparator):
    """Every toggle decision of one comparator (1..6) between equal overdrives.

    A cycle counts when the input crosses the threshold from the level before
    with the same overdrive. The delay is nan where the output does not move,
    which follows a wrong decision in the cycle before.
    """
    cycles = cycles_from(table, vdd)
    time, output = table[TIME], table[OUTPUTS[comparator - 1]]
    threshold = THRESHOLDS_UA[comparator - 1]
    above = cycles.inputs > threshold
    overdrive = np.abs(cycles.inputs - threshold)
    times, rising = crossings(time, output, vdd / 2)

    found = []
    for cycle in range(1, len(cycles.starts)):
        if above[cycle] == above[cycle - 1]:
            continue
        if abs(overdrive[cycle] - overdrive[cycle - 1]) > OVERDRIVE_GAP:
            continue
        start = cycles.starts[cycle]
        inside = (times >= start) & (times < start + cycles.period)
        bit = cycles.bits[cycle, comparator - 1]
        moved = inside & (rising == above[cycle])
        delay = times[moved][0] - start if moved.any() else np.nan
        found.append(Decision(round(float(overdrive[cycle]), 2), bool(above[cycle]),
                              delay, bool(bit == above[cycle])))
    if not found:
        raise MeasureError(f"t{comparator} never sees its threshold crossed at one "
                           f"overdrive on consecutive cycles")
    return found


def delay_table(found):
    """Rows of overdrive, slowest rise and fall (s), wrong rising and falling decisions."""
    rows = []
    for overdrive in sorted({decision.overdrive for decision in found}):
        group = [decision for decision in found if decision.overdrive == overdrive]
        row = [overdrive]
        for rising in (True, False):
            timed = [d.delay for d in group
                     if d.rising == rising and d.correct and np.isfinite(d.delay)]
            row.append(max(timed, default=np.nan))
        for rising in (True, False):
            row.append(sum(not d.correct for d in group if d.rising == rising))
        rows.append(tuple(row))
    return rows


def delay_spread(rows):
    """Largest rise-fall difference and full range of the delays over overdrive (s)."""
    rise = np.array([row[1] for row in rows])
    fall = np.array([row[2] for row in rows])
    both = np.concatenate([rise, fall])
    if np.isnan(both).all():
        raise MeasureError("no correct decision to take a spread from")
    edge = np.nanmax(np.abs(rise - fall)) if np.isfinite(rise - fall).any() else np.nan
    return edge, np.nanmax(both) - np.nanmin(both)


# ------------------------------------------------------------------------------
# Summing-node common mode
# ------------------------------------------------------------------------------

def edge_disturbance(time, clock, inp, inn, vdd):
    """Common-mode level and its peak deviation after rising and falling edges.

    The deviation is taken from the level at the edge, over the half period that
    follows it. Returns the mean level (V) and the deviations of every rising and
    every falling edge (V).
    """
    edges, period = clock_edges(time, clock, vdd)
    times, rising = crossings(time, clock, vdd / 2)
    common = (np.asarray(inp) + np.asarray(inn)) / 2

    def peaks(starts):
        found = []
        for start in starts:
            if start + period / 2 > time[-1]:
                continue
            inside = (time > start) & (time < start + period / 2)
            base = np.interp(start, time, common)
            found.append(np.max(np.abs(common[inside] - base), initial=0.0))
        return np.array(found)

    after_rise, after_fall = peaks(times[rising]), peaks(times[~rising])
    if not len(after_rise) or not len(after_fall):
        raise MeasureError("no whole half period after a rising and a falling edge")
    inside = (time >= edges[0]) & (time <= edges[-1])
    return float(np.mean(common[inside])), after_rise, after_fall


# ------------------------------------------------------------------------------
# Common-mode input range
# ------------------------------------------------------------------------------

def range_figures(path, vdd):
    """Wrong codes, comparison-node room and trim gate of one cm_range record.

    An undecided output is a result here, not an error: code_errors is then
    None and failure gives the reason.
    """
    table = read_record(path, [TIME, CLOCK, INPUT, TRIM, *OUTPUTS, *Q_NODES])
    time = table[TIME]
    window = time >= Q_SETTLE
    if not window.any():
        raise MeasureError(f"{path}: record ends before {Q_SETTLE * 1e9:g} ns")
    low = min(table[name][window].min() for name in Q_NODES)
    high = max(table[name][window].max() for name in Q_NODES)
    figures = {"q_low_room_v": low - Q_FLOOR, "q_high_room_v": vdd - Q_CEILING - high,
               "trim_v": float(np.median(table[TRIM][window]))}
    try:
        figures["code_errors"], figures["cycles"] = code_errors(cycles_from(table, vdd))
    except MeasureError as error:
        if "undecided" not in str(error):
            raise
        figures["code_errors"], figures["cycles"] = None, 0
        figures["failure"] = str(error)
    return figures


# ------------------------------------------------------------------------------
# Impedance sweep
# ------------------------------------------------------------------------------

def impedance_figures(path, limit_hz=1e8):
    """Both nodes' impedance (Ohm) and the largest of either up to limit_hz."""
    table = read_record(path, [FREQUENCY, *IMPEDANCE])
    frequency = table[FREQUENCY]
    if np.any(np.diff(frequency) <= 0) or frequency[0] > limit_hz:
        raise MeasureError(f"{path}: frequencies not rising from below {limit_hz:g} Hz")
    below = frequency <= limit_hz
    largest = max(table[name][below].max() for name in IMPEDANCE)
    return frequency, table[IMPEDANCE[0]], table[IMPEDANCE[1]], float(largest)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    """A reStructuredText simple table of text cells, as lines."""
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule]
