# ------------------------------------------------------------------------------
# test_settling_budget.py
# Lag fit, conversion sweep and budget of the settling script
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.settling import Jumps
from model import bench
from scripts import settling_budget as budget

IDEAL = {f"THRESHOLD_{k}_UA": value
         for k, value in zip(range(1, 7), (-25.0, -15.0, -5.0, 5.0, 15.0, 25.0))}
IDEAL.update(ZIN_OHM=50.0, DELAY_NS=0.6, VDD=1.8, LAG_NS=0.5)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fake_jumps(fall_of_lag):
    def jumps(folder, parameters, lag):
        return Jumps(rise=fall_of_lag(lag / 2), fall=fall_of_lag(lag))
    return jumps


@pytest.mark.parametrize("target", [0.5, 0.8])
def test_fit_finds_the_lag_of_a_known_fraction(target):
    lag, fitted = budget.fit_fall_lag("unused", IDEAL, target, fake_jumps(lambda x: math.exp(-x)))
    assert lag == pytest.approx(-math.log(target), abs=budget.FIT_RESOLUTION_NS)
    assert fitted.fall == pytest.approx(target, abs=0.002)
    assert fitted.rise > fitted.fall


@pytest.mark.parametrize("target", [0.01, 1.2])
def test_fraction_beyond_the_model_fails(target):
    with pytest.raises(bench.BenchError, match="outside the model's reach"):
        budget.fit_fall_lag("unused", IDEAL, target, fake_jumps(lambda x: math.exp(-x)))


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def fake_failures(fall_limit, rise_limit, extra=()):
    def failures(folder, parameters, lag):
        wrong = {cycle for cycle, (low, high) in extra if low < lag < high}
        if lag > fall_limit:
            wrong.add(28)
        if lag > rise_limit:
            wrong.add(31)
        return wrong, 28, 31
    return failures


@pytest.mark.parametrize("fall, rise", [(1.234, 1.111), (1.111, 1.234)])
def test_sweep_places_each_jump_and_names_the_first(fall, rise):
    found = budget.largest_lags("unused", IDEAL, fake_failures(fall, rise))
    assert found.fall_lag_ns == pytest.approx(fall, abs=budget.SWEEP_RESOLUTION_NS)
    assert found.rise_lag_ns == pytest.approx(rise, abs=budget.SWEEP_RESOLUTION_NS)
    assert found.fall_lag_ns <= fall and found.rise_lag_ns <= rise
    side = "fall" if fall < rise else "rise"
    assert found.all_lag_ns == pytest.approx(min(fall, rise), abs=budget.SWEEP_RESOLUTION_NS)
    assert found.first_failure == f"first cycle after the {side}"


def test_a_lag_that_converts_again_cannot_raise_the_limit():
    failures = fake_failures(1.2, 1.4, extra=[(28, (0.52, 0.61))])
    found = budget.largest_lags("unused", IDEAL, failures)
    assert found.fall_lag_ns == pytest.approx(0.52, abs=budget.SWEEP_RESOLUTION_NS)
    assert found.rise_lag_ns == pytest.approx(1.4, abs=budget.SWEEP_RESOLUTION_NS)


def test_staircase_failure_is_named():
    failures = fake_failures(1.2, 1.3, extra=[(12, (1.0, 9.0))])
    found = budget.largest_lags("unused", IDEAL, failures)
    assert found.all_lag_ns == pytest.approx(1.0, abs=budget.SWEEP_RESOLUTION_NS)
    assert found.fall_lag_ns == pytest.approx(1.2, abs=budget.SWEEP_RESOLUTION_NS)
    assert found.first_failure == "cycle 12"


def test_failure_at_the_shortest_lag_fails():
    with pytest.raises(bench.BenchError, match="already"):
        budget.largest_lags("unused", IDEAL, fake_failures(0.01, 1.0))


def test_conversion_past_the_sweep_fails():
    with pytest.raises(bench.BenchError, match="past the sweep"):
        budget.largest_lags("unused", IDEAL, fake_failures(1.0, 99.0))


def test_crossing_of_a_first_order_lag():
    assert budget.crossing_mhz(1.0) == pytest.approx(159.15, abs=0.01)
    with pytest.raises(bench.BenchError, match="no settling time"):
        budget.crossing_mhz(-0.1)


# ------------------------------------------------------------------------------
# Model runs (Icarus)
# ------------------------------------------------------------------------------

def test_model_fraction_falls_with_the_lag(tmp_path):
    short = budget.model_jumps(tmp_path, IDEAL, 0.5)
    long = budget.model_jumps(tmp_path, IDEAL, 1.5)
    assert short.fall == pytest.approx(0.995, abs=0.002)
    assert long.fall == pytest.approx(0.768, abs=0.01)
    assert long.rise == pytest.approx(long.fall, abs=0.005)


def test_model_converts_both_jumps_at_a_short_lag_and_fails_at_a_long_one(tmp_path):
    wrong, fall, rise = budget.function_failures(tmp_path, IDEAL, 0.5)
    assert (fall, rise) == (28, 31)
    assert not wrong
    wrong, _, _ = budget.function_failures(tmp_path, IDEAL, 2.0)
    assert {28, 31} <= wrong


def test_missing_model_run_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no model bench run"):
        budget.corner_budget(tmp_path, [tmp_path], "tt", tmp_path / "work")


def test_model_figures_come_from_the_run_that_holds_the_corner(tmp_path):
    for run, lag in (("first", 0.7), ("second", 0.9)):
        folder = tmp_path / run / "spec" / "model" / ("tt" if run == "first" else "ff_hot")
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(".param vdd = 1.98\n")
        names = [f"threshold_{k}_ua" for k in range(1, 7)] + [
            "zin_ohm", "sampling_lead_ns", "delay_ns"]
        lines = [f"{name} = 1" for name in names] + [f"lag_ns = {lag}"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
    runs = [tmp_path / "first", tmp_path / "second"]
    assert budget.model_figures(runs, "ff_hot")["lag_ns"] == pytest.approx(0.9)
    assert budget.model_figures(runs, "tt")["lag_ns"] == pytest.approx(0.7)
    with pytest.raises(bench.BenchError, match="no model bench run at ss_cold"):
        budget.model_figures(runs, "ss_cold")


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def first_order_window(tau):
    """Window mean of a first-order step, 1.3667 to 3.0333 ns after it (tau in ns)."""
    start, width = 3.33333 / 2 - 0.3, 3.33333 / 2
    return 1 - tau / width * math.exp(-start / tau) * (1 - math.exp(-width / tau))


def test_fanout_lag_behind_an_ideal_fold_is_the_first_order_answer():
    period = 3.33333e-9
    fold = np.ones(int(2 * period / 1e-12))
    lag = budget.fanout_lag(fold, period, 0.85)
    assert first_order_window(lag) == pytest.approx(0.85, abs=0.001)


def test_slower_fold_leaves_less_lag_and_a_fold_too_slow_fails():
    period = 3.33333e-9
    time = np.arange(0.0, 2 * period, 1e-12)
    fast = 1 - np.exp(-time / 0.2e-9)
    slow = 1 - np.exp(-time / 0.6e-9)
    assert budget.fanout_lag(slow, period, 0.8) < budget.fanout_lag(fast, period, 0.8) - 0.1
    with pytest.raises(bench.BenchError, match="no lag is left"):
        budget.fanout_lag(slow, period, first_order_window(0.5))


def test_budget_takes_the_smaller_limit_and_the_falling_fraction(monkeypatch, tmp_path):
    figures = {f"threshold_{k}_ua": value for k, value in zip(range(1, 7), (-25, -15, -5, 5, 15, 25))}
    figures.update(zin_ohm=50.0, sampling_lead_ns=1.5, delay_ns=0.6, lag_ns=0.8, vdd=1.8)
    transistors = {"rise_fraction": 0.95, "fall_fraction": 0.85, "fold_fall_fraction": 0.97,
                   "fold_fall_lag_ns": 0.3, "fold_rise_lag_ns": 0.2,
                   "fanout_in_fall_fraction": 0.9, "fanout_in_fall_lag_ns": 0.6}
    period = 3.33333e-9
    asked = []

    def jumps(folder, parameters, lag):
        asked.append(lag)
        return Jumps(0.9, 0.8)

    monkeypatch.setattr(budget, "model_figures", lambda runs, corner: dict(figures))
    monkeypatch.setattr(budget.settling, "measure", lambda path, vdd: dict(transistors))
    monkeypatch.setattr(budget.settling, "fold_response",
                        lambda path, vdd: (np.ones(int(2 * period / 1e-12)), period))
    monkeypatch.setattr(budget, "model_jumps", jumps)
    monkeypatch.setattr(budget, "fit_fall_lag",
                        lambda folder, parameters, target: (1.1, Jumps(0.86, 0.85)))
    monkeypatch.setattr(budget, "largest_lags", lambda folder, parameters:
                        budget.Conversion(1.40, 1.30, 1.30, "first cycle after the rise"))
    found = budget.corner_budget(tmp_path, [tmp_path], "tt", tmp_path / "work")
    assert asked == [1.30]
    assert found["largest_lag_ns"] == pytest.approx(1.30)
    assert found["margin_ns"] == pytest.approx(0.20)
    assert first_order_window(found["budget_lag_ns"]) == pytest.approx(0.8, abs=0.001)
    assert first_order_window(found["fanout_lag_ns"]) == pytest.approx(0.85, abs=0.001)
    assert found["budget_crossing_mhz"] == pytest.approx(
        1e3 / (2 * math.pi * found["budget_lag_ns"]))
    assert len(budget.tables({"tt": found})) == 4
