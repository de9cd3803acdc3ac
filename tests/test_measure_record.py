# ------------------------------------------------------------------------------
# test_measure_record.py
# Synthetic records and the record reader
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure.record import MeasureError, crossings, read_cycles, read_record

CASES      = Path(__file__).parent / "cases"
PERIOD     = 3.333e-9
VDD        = 1.8
THRESHOLDS = np.array([-25.0, -15.0, -5.0, 5.0, 15.0, 25.0])
OUTPUTS    = [f"v(t{k})" for k in range(1, 7)]
COLUMNS    = ["time", "v(clk)", "v(id)", *OUTPUTS]

CLOCK_RAMP  = 50e-12
OUTPUT_RAMP = 50e-12
INPUT_RAMP  = 10e-12
INPUT_STEP  = 0.1      # period fraction after the edge


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def ideal_bits(levels):
    return np.asarray(levels, dtype=float)[:, None] > THRESHOLDS


def _steps(times, values, initial, ramp):
    """Breakpoints of a signal that ramps to each value, centred on its time."""
    points = [(0.0, initial)]
    level = initial
    for time, value in zip(times, values):
        if value != level:
            points += [(time - ramp / 2, level), (time + ramp / 2, value)]
            level = value
    return np.array(points).T


def bench_table(levels, bits=None, *, vdd=VDD, period=PERIOD, rise_delay=0.4e-9,
                fall_delay=0.4e-9, first_edge=None, initial=None):
    """Columns of a record with one clock cycle per input level.

    Edge n decides levels[n], held from just after edge n-1 to just after edge n, and
    its outputs move to bits[n] (fractions of vdd) after the rise or fall delay of
    each comparator. One more edge ends the last cycle.
    """
    levels = np.asarray(levels, dtype=float)
    bits = ideal_bits(levels) if bits is None else np.asarray(bits, dtype=float)
    first_edge = period / 2 if first_edge is None else first_edge
    edges = first_edge + period * np.arange(len(levels) + 1)
    end = edges[-1] + 0.3 * period

    # clock and input
    waves = {}
    clock_times = np.column_stack([edges, edges + period / 2]).ravel()
    clock_values = np.tile([vdd, 0.0], len(edges))
    waves["v(clk)"] = _steps(clock_times, clock_values, 0.0, CLOCK_RAMP)
    waves["v(id)"] = _steps(edges[:-1] + INPUT_STEP * period, levels[1:], levels[0],
                            INPUT_RAMP)

    # outputs
    rise_delay = np.broadcast_to(rise_delay, (6,))
    fall_delay = np.broadcast_to(fall_delay, (6,))
    start = np.zeros(6) if initial is None else np.asarray(initial, dtype=float)
    for k, name in enumerate(OUTPUTS):
        previous = np.concatenate([[start[k]], bits[:-1, k]])
        delays = np.where(bits[:, k] > previous, rise_delay[k], fall_delay[k])
        waves[name] = _steps(edges[:-1] + delays, bits[:, k] * vdd, start[k] * vdd,
                             OUTPUT_RAMP)

    grid = [np.arange(0.0, end, period / 16), [end]]
    time = np.unique(np.concatenate(grid + [wave[0] for wave in waves.values()]))
    table = {"time": time}
    for name, (times, values) in waves.items():
        table[name] = np.interp(time, times, values)
    return table


def record_text(table, columns=COLUMNS):
    header = "".join(f" {name:<15}" for name in columns)
    rows = np.column_stack([table[name] for name in columns])
    lines = [" ".join(f"{value: .8e}" for value in row) for row in rows]
    return "\n".join([header] + lines) + "\n"


def write_record(path, levels, bits=None, columns=COLUMNS, **options):
    path.write_text(record_text(bench_table(levels, bits, **options), columns))
    return path


def measure_error(function, *arguments):
    with pytest.raises(MeasureError) as caught:
        function(*arguments)
    return str(caught.value)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

STAIRCASE = [-30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 0.0]


def test_cycles_follow_edges(tmp_path):
    cycles = read_cycles(write_record(tmp_path / "r.txt", STAIRCASE), VDD)
    assert cycles.period == pytest.approx(PERIOD, rel=1e-6)
    assert cycles.starts == pytest.approx(PERIOD / 2 + PERIOD * np.arange(8), abs=1e-14)
    assert cycles.inputs == pytest.approx(STAIRCASE)
    assert cycles.codes.tolist() == [0, 1, 2, 3, 4, 5, 6, 3]


def test_bits_are_read_before_the_next_edge(tmp_path):
    # outputs that settle at 0.9 period still count, a later one belongs to the cycle after
    path = write_record(tmp_path / "r.txt", STAIRCASE, rise_delay=0.9 * PERIOD,
                        fall_delay=0.9 * PERIOD)
    assert read_cycles(path, VDD).codes.tolist() == [0, 1, 2, 3, 4, 5, 6, 3]

    path = write_record(tmp_path / "r.txt", STAIRCASE, rise_delay=0.97 * PERIOD,
                        fall_delay=0.97 * PERIOD)
    assert read_cycles(path, VDD).codes.tolist() == [0, 0, 1, 2, 3, 4, 5, 6]


def test_inverted_output_reads_inverted(tmp_path):
    bits = ideal_bits(STAIRCASE).astype(float)
    bits[:, 2] = 1 - bits[:, 2]
    cycles = read_cycles(write_record(tmp_path / "r.txt", STAIRCASE, bits), VDD)
    assert (cycles.bits[:, 2] == ~ideal_bits(STAIRCASE)[:, 2]).all()


def test_early_edge_gives_no_cycle(tmp_path):
    # the sample of the first edge would fall before the record starts
    path = write_record(tmp_path / "r.txt", STAIRCASE, first_edge=0.1 * PERIOD)
    cycles = read_cycles(path, VDD)
    assert len(cycles.starts) == len(STAIRCASE) - 1
    assert cycles.inputs == pytest.approx(STAIRCASE[1:])


def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 2.0, 4.0])
    values = np.array([0.0, 1.0, 0.2, 1.8, 0.0])
    times, rising = crossings(time, values, 0.9)
    assert times == pytest.approx([0.9, 1.0 + 0.1 / 0.8, 2.0, 2.0 + 2 * 0.9 / 1.8])
    assert rising.tolist() == [True, False, True, False]


def test_repeated_time_is_accepted(tmp_path):
    table = bench_table(STAIRCASE)
    text = record_text(table).splitlines()
    text.insert(40, text[40])
    path = tmp_path / "r.txt"
    path.write_text("\n".join(text) + "\n")
    assert read_cycles(path, VDD).codes.tolist() == [0, 1, 2, 3, 4, 5, 6, 3]


def test_extra_columns_and_order(tmp_path):
    table = bench_table(STAIRCASE)
    table["v(vmid)"] = np.full_like(table["time"], 0.9)
    columns = ["time", "v(vmid)", *OUTPUTS[::-1], "v(id)", "v(clk)"]
    path = tmp_path / "r.txt"
    path.write_text(record_text(table, columns))
    assert read_cycles(path, VDD).codes.tolist() == [0, 1, 2, 3, 4, 5, 6, 3]


# ------------------------------------------------------------------------------
# Faulty records
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    message = measure_error(read_cycles, tmp_path / "absent.txt", VDD)
    assert "absent.txt: no such record" in message


def test_missing_column(tmp_path):
    path = write_record(tmp_path / "r.txt", STAIRCASE,
                        columns=[name for name in COLUMNS if name != "v(t4)"])
    assert "no column v(t4)" in measure_error(read_cycles, path, VDD)


def test_text_value():
    message = measure_error(read_cycles, CASES / "text_value.txt", VDD)
    assert "line 4: v(id) reads 'overflow'" in message


def test_nan_value():
    message = measure_error(read_cycles, CASES / "nan_value.txt", VDD)
    assert "line 3: v(t2) reads 'nan'" in message


def test_truncated_record(tmp_path):
    text = record_text(bench_table(STAIRCASE))
    path = tmp_path / "r.txt"
    path.write_text(text[:len(text) - 40])
    lines = len(text.splitlines())
    assert f"line {lines}: 7 values under 9 column names" in measure_error(read_cycles,
                                                                          path, VDD)


def test_truncated_case():
    assert "line 5: 4 values under 9" in measure_error(read_cycles,
                                                       CASES / "truncated.txt", VDD)


def test_decreasing_time():
    message = measure_error(read_cycles, CASES / "decreasing_time.txt", VDD)
    assert "line 4: time steps back" in message


def test_no_column_names():
    message = measure_error(read_cycles, CASES / "no_names.txt", VDD)
    assert "not column names" in message


def test_repeated_time_column():
    message = measure_error(read_cycles, CASES / "multiscale.txt", VDD)
    assert "column time appears twice" in message


def test_empty_and_header_only(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("")
    assert "empty record" in measure_error(read_cycles, path, VDD)
    path.write_text(" ".join(COLUMNS) + "\n")
    assert "0 data row(s)" in measure_error(read_cycles, path, VDD)


def test_reader_returns_named_columns():
    table = read_record(CASES / "short.txt", ["time", "v(t3)"])
    assert table["time"].tolist() == [0.0, 1e-10, 2e-10]
    assert table["v(t3)"].tolist() == [0.0, 0.5, 1.8]


# ------------------------------------------------------------------------------
# Unusable clock or outputs
# ------------------------------------------------------------------------------

def test_one_edge_gives_no_cycle(tmp_path):
    path = write_record(tmp_path / "r.txt", [0.0])
    assert read_cycles(path, VDD).codes.tolist() == [3]
    table = bench_table([0.0])
    keep = table["time"] < PERIOD
    path.write_text(record_text({name: values[keep] for name, values in table.items()}))
    assert "1 rising clock edge(s)" in measure_error(read_cycles, path, VDD)


def test_irregular_clock(tmp_path):
    table = bench_table(STAIRCASE)
    gap = (table["time"] > 4 * PERIOD) & (table["time"] < 5.2 * PERIOD)
    table["v(clk)"][gap] = 0.0
    path = tmp_path / "r.txt"
    path.write_text(record_text(table))
    assert "irregular clock" in measure_error(read_cycles, path, VDD)


def test_wrong_vdd(tmp_path):
    path = write_record(tmp_path / "r.txt", STAIRCASE, vdd=1.62)
    assert "clock high level is 1.62 V, not vdd = 1.8 V" in measure_error(read_cycles,
                                                                          path, VDD)
    assert read_cycles(path, 1.62).codes.tolist() == [0, 1, 2, 3, 4, 5, 6, 3]


def test_undecided_output(tmp_path):
    bits = ideal_bits(STAIRCASE).astype(float)
    bits[5, 3] = 0.5
    path = write_record(tmp_path / "r.txt", STAIRCASE, bits)
    assert "v(t4) is undecided at 0.900 V" in measure_error(read_cycles, path, VDD)
