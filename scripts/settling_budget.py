# ------------------------------------------------------------------------------
# settling_budget.py
# Fan-out settling budget from the model and the transistors
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import settling                                  # noqa: E402
from measure.function import DEFAULT_SKIP                     # noqa: E402
from measure.record import MeasureError, ideal_bits           # noqa: E402
from model import bench                                       # noqa: E402
from scripts.model_records import corner_figures, rst_table   # noqa: E402

LAG_LOW_NS          = 0.05
LAG_HIGH_NS         = 3.0
FIT_RESOLUTION_NS   = 0.002
SWEEP_STEP_NS       = 0.05
SWEEP_RESOLUTION_NS = 0.005
JUMP_UA             = 60.0    # least input change that counts as a full-scale jump


@dataclass
class Conversion:
    fall_lag_ns: float       # largest lag at which the first cycle after the fall converts
    rise_lag_ns: float       # and after the rise
    all_lag_ns: float        # largest lag at which every cycle converts
    first_failure: str       # what fails first past that


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_table(folder, parameters, lag, stimulus, record_format, columns, meaning):
    """The model's record of one stimulus at one lag, checked for its columns."""
    program = bench.compile_model(folder, {**parameters, "LAG_NS": lag})
    record = bench.run_model(program, stimulus, Path(folder) / f"{stimulus}.txt", record_format)
    table = np.loadtxt(record, skiprows=1, ndmin=2)
    if table.shape[1] != columns:
        raise MeasureError(f"{record}: {table.shape[1]} columns, not {meaning}")
    return table


def model_jumps(folder, parameters, lag):
    """Settled fractions of the model's first windows after the settling bench's jumps."""
    table = model_table(folder, parameters, lag, "steps", "+format=charge", 7,
                        "an edge and six charges")
    return settling.jump_fractions([settling.window_current(row[1:]) for row in table])


def function_failures(folder, parameters, lag):
    """Wrong cycles of the model on the function stimulus, and the first cycles after its jumps."""
    table = model_table(folder, parameters, lag, "function", "+format=codes", 3,
                        "cycle, input and code")
    inputs, codes = table[:, 1], table[:, 2].astype(int)
    wrong = {int(cycle) for cycle in np.flatnonzero(codes != ideal_bits(inputs).sum(axis=1))
             if cycle >= DEFAULT_SKIP}

    change = np.diff(inputs)
    falls = np.flatnonzero(change <= -JUMP_UA) + 1
    rises = np.flatnonzero(change >= JUMP_UA) + 1
    if len(falls) != 1 or len(rises) != 1:
        raise MeasureError(f"{record}: {len(falls)} falling and {len(rises)} rising jumps, "
                           f"one of each is needed")
    return wrong, int(falls[0]), int(rises[0])


# ------------------------------------------------------------------------------
# Lag fit and sweep
# ------------------------------------------------------------------------------

def fit_fall_lag(folder, parameters, target, jumps=model_jumps):
    """Lag at which the model's falling fraction equals target, by bisection.

    The fraction falls as the lag grows. Returns the lag and the model's
    fractions there.
    """
    low, high = LAG_LOW_NS, LAG_HIGH_NS
    fast, slow = jumps(folder, parameters, low).fall, jumps(folder, parameters, high).fall
    if not slow <= target <= fast:
        raise bench.BenchError(f"falling fraction {target:.4f} lies outside the model's reach, "
                               f"{slow:.4f} at {high:g} ns to {fast:.4f} at {low:g} ns")
    while high - low > FIT_RESOLUTION_NS:
        middle = (low + high) / 2
        if jumps(folder, parameters, middle).fall > target:
            low = middle
        else:
            high = middle
    lag = (low + high) / 2
    return lag, jumps(folder, parameters, lag)


def largest_lags(folder, parameters, failures=function_failures):
    """Largest lags at which the first cycle after each jump still converts.

    A sweep in SWEEP_STEP_NS finds the first lag that fails for each jump,
    and bisection then places each edge to SWEEP_RESOLUTION_NS. The limit is
    the last lag before the first failure, so a lag that fails and a longer
    one that converts again cannot raise it.
    """
    lags = np.arange(LAG_LOW_NS, LAG_HIGH_NS + SWEEP_STEP_NS / 2, SWEEP_STEP_NS)
    results = {}

    def run(lag):
        if lag not in results:
            results[lag] = failures(folder, parameters, lag)
        return results[lag]

    limits = {}
    for side in ("fall", "rise", "all"):
        def fails(lag):
            wrong, fall, rise = run(lag)
            return bool(wrong) if side == "all" else (fall if side == "fall" else rise) in wrong

        name = "the staircase" if side == "all" else f"the first cycle after the {side}"
        if fails(lags[0]):
            raise bench.BenchError(f"{name} fails already at a lag of {lags[0]:g} ns")
        failing = next((lag for lag in lags if fails(lag)), None)
        if failing is None:
            raise bench.BenchError(f"{name} converts up to {lags[-1]:g} ns, past the sweep")
        low, high = failing - SWEEP_STEP_NS, failing
        while high - low > SWEEP_RESOLUTION_NS:
            middle = round((low + high) / 2, 6)
            low, high = (middle, high) if not fails(middle) else (low, middle)
        limits[side] = low

    # what fails first past the staircase's limit
    wrong, fall, rise = run(limits["all"] + SWEEP_RESOLUTION_NS)
    names = {fall: "first cycle after the fall", rise: "first cycle after the rise"}
    first = ", ".join(names.get(cycle, f"cycle {cycle}") for cycle in sorted(wrong))
    return Conversion(limits["fall"], limits["rise"], limits["all"], first)


def crossing_mhz(lag_ns):
    if not lag_ns > 0:
        raise bench.BenchError(f"a lag of {lag_ns:.4g} ns leaves the fan-out no settling time")
    return 1e3 / (2 * math.pi * lag_ns)


def fanout_lag(fold, period, target):
    """First-order lag (ns) behind the fold's own response that leaves target in the first window.

    The window mean falls as the lag grows, so bisection finds it.
    """
    alone = settling.window_mean(fold, period)
    if alone < target:
        raise bench.BenchError(f"the fold node alone reaches {alone:.4f} of the step in the first "
                               f"window, short of {target:.4f}, so no lag is left for the fan-out")
    low, high = 0.0, LAG_HIGH_NS
    if settling.window_mean(settling.behind_pole(fold, high * 1e-9), period) > target:
        raise bench.BenchError(f"a fan-out lag of {high:g} ns still leaves more than {target:.4f}")
    while high - low > FIT_RESOLUTION_NS / 2:
        middle = (low + high) / 2
        if settling.window_mean(settling.behind_pole(fold, middle * 1e-9), period) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def model_figures(runs, corner):
    """The model bench's figures at a corner, from the first run that holds it."""
    for run in runs:
        if (Path(run) / "spec" / "model" / corner).is_dir():
            return corner_figures(run, corner)
    raise bench.BenchError(f"no model bench run at {corner} in {', '.join(map(str, runs))}")


def corner_budget(steps, model_runs, corner, work):
    folder = Path(work) / corner
    folder.mkdir(parents=True, exist_ok=True)
    figures = model_figures(model_runs, corner)
    record = Path(steps) / corner / "settling.txt"
    transistors = settling.measure(record, figures["vdd"])
    fold, period = settling.fold_response(record, figures["vdd"])

    parameters = bench.model_parameters(figures)
    lag, fitted = fit_fall_lag(folder, parameters, transistors["fall_fraction"])
    conversion = largest_lags(folder, parameters)
    largest = min(conversion.fall_lag_ns, conversion.rise_lag_ns)
    least = model_jumps(folder, parameters, largest).fall
    budget = fanout_lag(fold, period, least)
    present = fanout_lag(fold, period, transistors["fall_fraction"])
    return {
        **transistors,
        "sampling_lag_ns":       figures["lag_ns"],
        "step_lag_ns":           lag,
        "model_fall_fraction":   fitted.fall,
        "model_rise_fraction":   fitted.rise,
        "largest_fall_lag_ns":   conversion.fall_lag_ns,
        "largest_rise_lag_ns":   conversion.rise_lag_ns,
        "largest_lag_ns":        largest,
        "staircase_lag_ns":      conversion.all_lag_ns,
        "first_failure":         conversion.first_failure,
        "least_fraction":        least,
        "margin_ns":             largest - lag,
        "budget_lag_ns":         budget,
        "budget_crossing_mhz":   crossing_mhz(budget),
        "fanout_lag_ns":         present,
        "fanout_crossing_mhz":   crossing_mhz(present),
    }


def tables(results):
    fit = [["corner", "fall, transistors", "rise, transistors", "step lag (ns)", "fall, model",
            "rise, model", "sampling lag (ns)"]]
    nodes = [["corner", "fold, fall", "fold lag, fall (ns)", "fold lag, rise (ns)",
              "fan-out input, fall", "fan-out input lag, fall (ns)"]]
    limits = [["corner", "fall (ns)", "rise (ns)", "staircase (ns)", "least fraction",
               "step lag (ns)", "margin (ns)"]]
    budget = [["corner", "fan-out budget (ns)", "crossing (MHz)", "fan-out now (ns)",
               "crossing now (MHz)"]]
    for corner, found in results.items():
        fit.append([corner, f"{found['fall_fraction']:.4f}", f"{found['rise_fraction']:.4f}",
                    f"{found['step_lag_ns']:.3f}", f"{found['model_fall_fraction']:.4f}",
                    f"{found['model_rise_fraction']:.4f}", f"{found['sampling_lag_ns']:.3f}"])
        nodes.append([corner, f"{found['fold_fall_fraction']:.4f}", f"{found['fold_fall_lag_ns']:.3f}",
                      f"{found['fold_rise_lag_ns']:.3f}", f"{found['fanout_in_fall_fraction']:.4f}",
                      f"{found['fanout_in_fall_lag_ns']:.3f}"])
        limits.append([corner, f"{found['largest_fall_lag_ns']:.3f}",
                       f"{found['largest_rise_lag_ns']:.3f}", f"{found['staircase_lag_ns']:.3f}",
                       f"{found['least_fraction']:.4f}", f"{found['step_lag_ns']:.3f}",
                       f"{found['margin_ns']:+.3f}"])
        budget.append([corner, f"{found['budget_lag_ns']:.3f}", f"{found['budget_crossing_mhz']:.0f}",
                       f"{found['fanout_lag_ns']:.3f}", f"{found['fanout_crossing_mhz']:.0f}"])
    return [rst_table(rows) for rows in (fit, nodes, limits, budget)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Settling budget of the fan-out.")
    parser.add_argument("--steps", required=True,
                        help="spec/settling folder of signoff sim ... settling")
    parser.add_argument("--model", required=True, nargs="+",
                        help="output folders of signoff sim ... model")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--work", default="build/settling/model")
    arguments = parser.parse_args()

    results, failures = {}, []
    for corner in arguments.corners.split(","):
        try:
            results[corner] = corner_budget(arguments.steps, arguments.model, corner,
                                            Path(arguments.work).resolve())
        except (bench.BenchError, MeasureError, OSError, ValueError) as error:
            failures.append(corner)
            print(f"settling_budget {corner}: {error}", file=sys.stderr)

    for corner, found in results.items():
        for name, value in found.items():
            text = value if isinstance(value, str) else f"{value:.6g}"
            print(f"{corner}.{name} = {text}")
    if results:
        for table in tables(results):
            print()
            print(table)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
