# ------------------------------------------------------------------------------
# test_measure_curves.py
# Figures of the characterisation curves on synthetic records
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from measure import curves
from measure.record import MeasureError
from test_measure_record import (COLUMNS, PERIOD, VDD, bench_table, ideal_bits,
                                 measure_error, record_text)

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import curve_delay      # noqa: E402
import curve_summing    # noqa: E402
import curve_transfer   # noqa: E402

# comparator 4 at 1 uA, then at 2.5 uA of overdrive
AROUND_T4 = [4.0, 6.0, 4.0, 6.0, 2.5, 7.5, 2.5, 7.5, 2.5]
RISE      = np.array([0.3, 0.3, 0.3, 0.40, 0.3, 0.3]) * 1e-9
FALL      = np.array([0.3, 0.3, 0.3, 0.55, 0.3, 0.3]) * 1e-9


def delay_rows(bits=None):
    table = bench_table(AROUND_T4, bits, rise_delay=RISE, fall_delay=FALL)
    return curves.delay_table(curves.decisions(table, VDD, 4))


# ------------------------------------------------------------------------------
# Delay against overdrive
# ------------------------------------------------------------------------------

def test_rise_and_fall_kept_apart():
    rows = delay_rows()
    assert [row[0] for row in rows] == [1.0, 2.5]
    for _, rise, fall, wrong_rise, wrong_fall in rows:
        assert rise == pytest.approx(0.40e-9, abs=2e-12)
        assert fall == pytest.approx(0.55e-9, abs=2e-12)
        assert (wrong_rise, wrong_fall) == (0, 0)


def test_group_change_is_left_out():
    # cycle 4 steps from 1 uA to 2.5 uA of overdrive and gives no decision
    table = bench_table(AROUND_T4, rise_delay=RISE, fall_delay=FALL)
    found = curves.decisions(table, VDD, 4)
    assert [(d.overdrive, d.rising) for d in found] == [
        (1.0, True), (1.0, False), (1.0, True),
        (2.5, True), (2.5, False), (2.5, True), (2.5, False)]


def test_missed_toggle_is_wrong():
    bits = ideal_bits(AROUND_T4).astype(float)
    bits[5, 3] = 0.0
    bits[6, 3] = 0.0
    rows = delay_rows(bits)
    assert rows[1][3:] == (1, 0)
    assert rows[1][1] == pytest.approx(0.40e-9, abs=2e-12)
    assert rows[1][2] == pytest.approx(0.55e-9, abs=2e-12)


def test_no_crossing_pair_fails():
    table = bench_table([10.0, 20.0, 10.0], rise_delay=RISE, fall_delay=FALL)
    assert "never sees its threshold" in measure_error(curves.decisions, table, VDD, 4)


@pytest.mark.parametrize("rows", [
    [(1.0, 0.30e-9, 0.45e-9, 0, 0), (2.5, 0.40e-9, 0.50e-9, 0, 0)],
    [(2.5, 0.40e-9, 0.50e-9, 0, 0), (1.0, 0.30e-9, 0.45e-9, 0, 0)],
])
def test_spread_in_both_orders(rows):
    edge, total = curves.delay_spread(rows)
    assert edge == pytest.approx(0.15e-9)
    assert total == pytest.approx(0.20e-9)


def test_spread_without_decisions_fails():
    assert "no correct decision" in measure_error(curves.delay_spread,
                                                  [(0.25, np.nan, np.nan, 3, 2)])


# ------------------------------------------------------------------------------
# Summing-node common mode
# ------------------------------------------------------------------------------

def kicked_nodes(rise_mv, fall_mv, inn_scale=1.0):
    """Clock and summing nodes kicked by an alpha pulse after each edge."""
    time = np.arange(0, 10 * PERIOD, 5e-12)
    phase = (time % PERIOD) / PERIOD
    edges = np.arange(0, 11) * PERIOD
    corners = np.concatenate([edges - 25e-12, edges + 25e-12,
                              edges + PERIOD / 2 - 25e-12, edges + PERIOD / 2 + 25e-12])
    levels = np.concatenate([np.zeros(11), np.full(11, VDD), np.full(11, VDD), np.zeros(11)])
    order = np.argsort(corners)
    clock = np.interp(time, corners[order], levels[order])
    since = np.where(phase < 0.5, phase, phase - 0.5) * PERIOD / 100e-12
    pulse = since * np.exp(1 - since)
    kick = np.where(phase < 0.5, rise_mv, -fall_mv) * pulse * 1e-3
    return time, clock, 0.6 + kick, 0.6 + inn_scale * kick


def test_kicks_after_each_edge():
    time, clock, inp, inn = kicked_nodes(5.0, 2.0)
    level, rise, fall = curves.edge_disturbance(time, clock, inp, inn, VDD)
    assert rise.max() == pytest.approx(5e-3, rel=0.05)
    assert fall.max() == pytest.approx(2e-3, rel=0.05)
    assert level == pytest.approx(0.6, abs=1e-3)


def test_common_mode_is_the_mean_of_both_nodes():
    time, clock, inp, inn = kicked_nodes(8.0, 4.0, inn_scale=0.0)
    _, rise, fall = curves.edge_disturbance(time, clock, inp, inn, VDD)
    assert rise.max() == pytest.approx(4e-3, rel=0.05)
    assert fall.max() == pytest.approx(2e-3, rel=0.05)


def summing_run(spec, rise_mv, fall_mv, columns=("time", "v(clk)", "v(inp)", "v(inn)")):
    folder = spec / "summing_cm" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".temp 27\n.param vdd={VDD}\n")
    time, clock, inp, inn = kicked_nodes(rise_mv, fall_mv)
    table = {"time": time, "v(clk)": clock, "v(inp)": inp, "v(inn)": inn}
    (folder / "summing_cm.txt").write_text(record_text(table, list(columns)))


def test_summing_script_table(tmp_path, capsys):
    summing_run(tmp_path, 3.0, 6.0)
    assert curve_summing.main([str(tmp_path), "--runs", "1", "--png", str(tmp_path / "s.png")]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("tt")]
    cells = row[0].split()
    assert float(cells[3]) == pytest.approx(0.6, abs=1e-3)
    assert float(cells[4]) == pytest.approx(3.0, rel=0.05)
    assert float(cells[6]) == pytest.approx(6.0, rel=0.05)


def test_summing_script_without_a_node_fails(tmp_path, capsys):
    summing_run(tmp_path, 3.0, 6.0, columns=("time", "v(clk)", "v(inp)"))
    assert curve_summing.main([str(tmp_path), "--runs", "1", "--png", str(tmp_path / "s.png")]) == 1
    assert "no column v(inn)" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Common-mode input range
# ------------------------------------------------------------------------------

STAIRCASE = [-40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 30.0, 40.0, -40.0, 40.0]


def range_record(path, bits=None):
    table = bench_table(STAIRCASE, bits)
    time = table["time"]
    late = time >= curves.Q_SETTLE
    table["v(xdut.trim)"] = np.full(len(time), 0.7)
    table["v(xdut.q1p)"] = np.where(late, 0.5, 0.1)
    table["v(xdut.q1n)"] = np.full(len(time), 0.9)
    table["v(xdut.q6p)"] = np.full(len(time), 0.9)
    table["v(xdut.q6n)"] = np.where(late, 1.3, 1.7)
    columns = COLUMNS + ["v(xdut.trim)", *curves.Q_NODES]
    path.write_text(record_text(table, columns))
    return path


def test_range_room_after_settling(tmp_path):
    figures = curves.range_figures(range_record(tmp_path / "cm_range.txt"), VDD)
    assert figures["q_low_room_v"] == pytest.approx(0.15)
    assert figures["q_high_room_v"] == pytest.approx(0.10)
    assert figures["trim_v"] == pytest.approx(0.7)
    assert (figures["code_errors"], figures["cycles"]) == (0, len(STAIRCASE) - 2)


def test_range_counts_wrong_codes(tmp_path):
    bits = ideal_bits(STAIRCASE).astype(float)
    bits[6, 5] = 1.0
    figures = curves.range_figures(range_record(tmp_path / "cm_range.txt", bits), VDD)
    assert figures["code_errors"] == 1


def test_range_undecided_output_is_a_failure(tmp_path):
    bits = ideal_bits(STAIRCASE).astype(float)
    bits[6, 5] = 0.5
    figures = curves.range_figures(range_record(tmp_path / "cm_range.txt", bits), VDD)
    assert figures["code_errors"] is None
    assert "undecided" in figures["failure"]


def test_range_record_without_trim_fails(tmp_path):
    path = tmp_path / "cm_range.txt"
    path.write_text(record_text(bench_table(STAIRCASE)))
    assert "no column" in measure_error(curves.range_figures, path, VDD)


# ------------------------------------------------------------------------------
# Impedance sweep
# ------------------------------------------------------------------------------

def impedance_record(path, frequency):
    positive = np.where(frequency <= 1e8, 60.0 * frequency / 1e8, 300.0)
    negative = np.where(np.isclose(frequency, 5e7), 70.0, 10.0)
    path.write_text(record_text({"frequency": frequency, "ac1.zp": positive, "zn": negative},
                                ["frequency", "ac1.zp", "zn"]))
    return path


def test_largest_of_either_node_below_the_limit(tmp_path):
    frequency = np.array([1e6, 1e7, 5e7, 1e8, 5e8, 1e9])
    *_, largest = curves.impedance_figures(impedance_record(tmp_path / "z.txt", frequency))
    assert largest == pytest.approx(70.0)


def test_impedance_frequencies_out_of_order_fail(tmp_path):
    frequency = np.array([1e6, 5e7, 1e7, 1e8, 1e9])
    path = impedance_record(tmp_path / "z.txt", frequency)
    assert "not rising" in measure_error(curves.impedance_figures, path)


# ------------------------------------------------------------------------------
# Run folders and tables
# ------------------------------------------------------------------------------

def test_run_settings_take_the_last_definition(tmp_path):
    (tmp_path / "run.sp").write_text(".temp 27\n.param vdd=1.8\n.param icm = 0\n"
                                     ".param tclk = 3.3n\n.temp -40\n.param vdd=1.62\n"
                                     ".param icm=-30.0\n")
    run = curves.run_settings(tmp_path)
    assert (run.vdd, run.temp, run.params["icm"]) == (1.62, -40.0, -30.0)
    assert "tclk" not in run.params


def test_run_without_supply_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".temp 27\n")
    assert "no numeric .param vdd" in measure_error(curves.run_settings, tmp_path)
    assert "run.sp" in measure_error(curves.run_settings, tmp_path / "missing")


def write_run(folder, vdd, temp, **params):
    folder.mkdir(parents=True)
    lines = [f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def test_unique_runs_in_corner_order(tmp_path):
    write_run(tmp_path / "a" / "zin_sweep" / "tt", 1.8, 27)
    write_run(tmp_path / "a" / "zin_sweep" / "ss_cold", 1.62, -40)
    write_run(tmp_path / "b" / "zin_sweep" / "ss_cold_temp_-40.0", 1.62, -40)
    write_run(tmp_path / "b" / "zin_sweep" / "ss_cold_temp_125.0", 1.62, 125)
    write_run(tmp_path / "b" / "zin_sweep" / "ff_hot_temp_-40.0", 1.98, -40)
    failures = []
    labels = [label for label, _ in curves.unique_runs(
        [tmp_path / "a", tmp_path / "b", tmp_path / "c"], "zin_sweep", failures, 4)]
    assert labels == ["tt, 27 C", "ss_cold, -40 C", "ss_cold, 125 C", "ff_hot, -40 C"]
    assert len(failures) == 1 and "no runs of bench zin_sweep" in failures[0]


def test_missing_run_is_a_failure(tmp_path):
    write_run(tmp_path / "zin_sweep" / "tt", 1.8, 27)
    write_run(tmp_path / "zin_sweep" / "ss_cold", 1.62, -40)
    failures = []
    assert len(list(curves.unique_runs([tmp_path], "zin_sweep", failures, 3))) == 2
    assert failures == ["2 settings of bench zin_sweep, 3 expected"]


def test_unique_runs_keep_each_parameter(tmp_path):
    write_run(tmp_path / "cm_range" / "tt_icm_10.0", 1.8, 27, icm=10.0)
    write_run(tmp_path / "cm_range" / "tt_icm_-10.0", 1.8, 27, icm=-10.0)
    write_run(tmp_path / "thresholds" / "tt_sample_1", 1.8, 27)
    write_run(tmp_path / "thresholds" / "tt_sample_2", 1.8, 27)
    failures = []
    runs = list(curves.unique_runs([tmp_path], "cm_range", failures, 2))
    assert sorted(run.params["icm"] for _, run in runs) == [-10.0, 10.0]
    assert len(list(curves.unique_runs([tmp_path], "thresholds", failures, 2))) == 2
    assert failures == []


def test_rst_table():
    lines = curves.rst_table(["a", "bb"], [["long", 1]])
    assert lines == ["====  ==", "a     bb", "====  ==", "long  1", "====  =="]


# ------------------------------------------------------------------------------
# Scripts
# ------------------------------------------------------------------------------

def test_threshold_statistics():
    mean, sigma, least, greatest = curve_transfer.threshold_statistics(
        [[-25.0, -15.0, -5.0, 5.0, 15.0, 27.0], [-23.0, -15.0, -5.0, 5.0, 15.0, 25.0]])
    assert mean[0] == pytest.approx(-24.0)
    assert sigma[0] == pytest.approx(2 ** 0.5)
    assert (least[5], greatest[5]) == (25.0, 27.0)


def test_threshold_statistics_of_one_sample_fail():
    with pytest.raises(MeasureError):
        curve_transfer.threshold_statistics([[0.0] * 6])


def test_delay_script_without_runs_fails(tmp_path, capsys):
    assert curve_delay.main([str(tmp_path), "--runs", "1", "--png", str(tmp_path / "d.png")]) == 1
    assert "no runs of bench delay_overdrive" in capsys.readouterr().err
