# ------------------------------------------------------------------------------
# bench.py
# Model parameters from transistors, and model against transistors
# ------------------------------------------------------------------------------
# Runs from the project's root as the model bench of signoff, which sets
# SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD.

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import delay, sampling, sndr, thresholds          # noqa: E402
from measure.record import MeasureError                        # noqa: E402
from measure.run_log import read_figures                        # noqa: E402

BENCHES       = ("model_thresholds", "sndr", "sampling", "delay", "zin")
MODEL_SOURCES = (ROOT / "model" / "vf_model.sv", ROOT / "model" / "vf_model_tb.sv")
MODEL_TOP     = "vf_model_tb"
PERIOD_NS     = 3.33333
WORKERS       = 4
INCLUDE       = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
ERROR         = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)

# stimulus of each model run: the transistor decks' own
MODEL_RUNS = {
    "sndr":       ["+stimulus=sine", "+amplitude=35", "+bin=7", "+points=128", "+cycles=136"],
    "thresholds": ["+stimulus=thresholds", "+span=45", "+step=2", "+cycles=95"],
    "sampling":   ["+stimulus=sampling", "+sweep_step=10", "+cycles=340"],
    "function":   ["+stimulus=function", "+cycles=35"],
    "steps":      ["+stimulus=steps", "+cycles=13"],
}
SAMPLING_CENTER_UA = 5.0     # benches/sampling.sp as written
SAMPLING_REACH_UA  = 2.5     # of its +-5 uA steps
LEAD_TOLERANCE_NS  = 0.010   # the model's own sweep step
LAG_ITERATIONS     = 12
LAG_RESOLUTION_NS  = 0.005
MINIMUM_LAG_NS     = 0.05
MAXIMUM_LAG_NS     = 1.8       # where the model's lead stops growing
LEAD_SLOPE         = 0.6       # model lead against lag between 0.6 and 0.8 ns


class BenchError(Exception):
    """A simulation or setting from which no figure can be taken."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def listed_cells(netlist):
    """Subcircuits that the sign-off netlist already holds."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: cannot be read ({error.strerror})") from None
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))


def _inline(lines, folder, cells, depth=0):
    if depth > 8:
        raise BenchError(f"includes nested deeper than 8 under {folder}")
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            yield line
            continue
        path = (folder / match.group(1)).resolve()
        if path.parent.name == "cells" and path.stem in cells:
            continue
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: cannot be included ({error.strerror})") from None
        yield from _inline(text.splitlines(), path.parent, cells, depth + 1)


def assemble(deck, header, netlist, parameters=None):
    """The deck with the corner's header and netlist, as signoff builds its own runs.

    Each entry of parameters replaces the deck's own .param line of that name.
    """
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{deck}: cannot be read ({error.strerror})") from None
    if not lines:
        raise BenchError(f"{deck}: empty deck")
    cells = listed_cells(netlist)
    body = list(_inline(lines[1:], deck.parent, cells))
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"^\s*\.param\s+{name}\s*=", re.IGNORECASE)
        places = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(places) != 1:
            raise BenchError(f"{deck}: {len(places)} .param lines for {name}, one is needed")
        body[places[0]] = f".param {name} = {value:.6g}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run_deck(name, folder, header, netlist, parameters=None):
    """One transistor bench in its own folder, whose log shows no error."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = assemble(ROOT / "benches" / f"{name}.sp", header, netlist, parameters)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR.match(line)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"{name} bench failed ({detail}), see {folder / 'run.log'}")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def lag_guess(lead_ns, window_ns):
    """Lag of a pure delay that puts the middle of the window at lead_ns."""
    if not 0 < lead_ns < window_ns:
        raise BenchError(f"sampling lead {lead_ns:.4g} ns lies outside the "
                         f"{window_ns:.4g} ns integration window")
    return max(lead_ns - window_ns / 2, MINIMUM_LAG_NS)


def transistor_figures(folder, header, netlist, vdd):
    """Figures of the transistor benches.

    The delay steps straddle the thresholds found, and the sampling steps are
    rerun about the threshold 4 found when it lies too far off its place for
    the first run's steps to straddle it.
    """
    folder = Path(folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = {name: pool.submit(run_deck, name, folder, header, netlist)
                for name in BENCHES if name != "delay"}
        runs["model_thresholds"].result()
        found = thresholds.measure(folder / "model_thresholds" / "model_thresholds.txt", vdd)
        centers = {f"center{k}": found[f"threshold_{k}"] for k in range(1, 7)}
        runs["delay"] = pool.submit(run_deck, "delay", folder, header, netlist, centers)

        center = SAMPLING_CENTER_UA
        if abs(found["threshold_4"] - center) > SAMPLING_REACH_UA:
            runs["sampling"].result()
            center = found["threshold_4"]
            runs["sampling"] = pool.submit(run_deck, "sampling", folder, header, netlist,
                                           {"center": center})
        for run in runs.values():
            run.result()

    figures = {f"threshold_{k}_ua": found[f"threshold_{k}"] for k in range(1, 7)}
    figures["transistor_sndr_db"] = sndr.measure(folder / "sndr" / "sndr.txt", vdd)["sndr_db"]
    figures["sampling_center_ua"] = center
    figures["sampling_lead_ns"] = sampling.measure(folder / "sampling" / "sampling.txt", vdd,
                                                   level=center)["sampling_lead_ns"]
    figures["delay_ns"] = delay.measure(folder / "delay" / "delay.txt", vdd)["delay_ns"]
    figures["zin_ohm"] = read_figures(folder / "zin" / "run.log", ["zin_max_ohm"])["zin_max_ohm"]
    return figures


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_parameters(figures):
    parameters = {f"THRESHOLD_{k}_UA": figures[f"threshold_{k}_ua"] for k in range(1, 7)}
    parameters["ZIN_OHM"] = figures["zin_ohm"]
    parameters["LAG_NS"] = lag_guess(figures["sampling_lead_ns"], PERIOD_NS / 2)
    parameters["DELAY_NS"] = figures["delay_ns"]
    parameters["VDD"] = figures["vdd"]
    return parameters


def compile_model(folder, parameters):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-P{MODEL_TOP}.{name}={value:.9g}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-s", MODEL_TOP, *overrides, "-o", "model.vvp",
               *map(str, MODEL_SOURCES)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    return folder / "model.vvp"


def run_model(program, stimulus, record, *extra):
    command = ["vvp", "-n", str(program), *MODEL_RUNS[stimulus], *extra, f"+out={record}"]
    result = subprocess.run(command, cwd=Path(program).parent, capture_output=True, text=True)
    if result.returncode != 0 or not Path(record).exists():
        raise BenchError(f"model run '{stimulus}' failed: {(result.stderr or result.stdout).strip()}")
    return record


def model_lead(folder, parameters, center):
    # A 2 ps step keeps the stimulus ramps straight to well under the 10 ps sweep.
    # At long lags the previous cycle can still turn a decision far from the
    # flip, so the model's flip is always placed by the count of decisions.
    program = compile_model(folder, {**parameters, "STEP_PS": 2.0})
    record = run_model(program, "sampling", Path(folder) / "sampling.txt", f"+center={center}")
    return sampling.measure(record, parameters["VDD"], level=center,
                            unsettled=math.inf)["sampling_lead_ns"]


def fit_lag(folder, parameters, lead_ns, center):
    """Fan-out lag at which the model's sampling lead comes closest to the transistors'.

    The stimulus is the transistor bench's, so the previous cycle's level still
    decays in the copy when the window opens. The lag is therefore found on
    the model itself, by secant steps from the guess of a pure delay (the
    first step on the model's own slope near the usual lags), kept
    inside a bracket that bisection shrinks where a step would leave it. The
    model's lead stops growing near a lag of MAXIMUM_LAG_NS, and a lead beyond
    its reach gets the closest lag tried. Returns the lag and the model's lead
    less lead_ns, which the bench prints.
    """
    def error(lag):
        return model_lead(folder, {**parameters, "LAG_NS": lag}, center) - lead_ns

    low, high = MINIMUM_LAG_NS, MAXIMUM_LAG_NS
    start = min(max(parameters["LAG_NS"], low), high)
    lags, errors = [start], [error(start)]
    for _ in range(LAG_ITERATIONS):
        if abs(errors[-1]) <= LEAD_TOLERANCE_NS:
            return lags[-1], errors[-1]
        if errors[-1] < 0:
            low = lags[-1]
        else:
            high = lags[-1]
        if len(lags) == 1:
            trial = lags[-1] - errors[-1] / LEAD_SLOPE
        elif errors[-1] != errors[-2]:
            trial = lags[-1] - errors[-1] * (lags[-1] - lags[-2]) / (errors[-1] - errors[-2])
        else:
            trial = math.nan
        if not low < trial < high:
            trial = (low + high) / 2
        if high - low <= LAG_RESOLUTION_NS:
            break
        lags.append(trial)
        errors.append(error(trial))

    best = min(range(len(lags)), key=lambda index: (abs(errors[index]), -lags[index]))
    return lags[best], errors[best]


def model_figures(folder, parameters):
    program = compile_model(folder, parameters)
    vdd = parameters["VDD"]
    wave = run_model(program, "sndr", Path(folder) / "sndr.txt")
    ramp = run_model(program, "thresholds", Path(folder) / "thresholds.txt")
    return {
        "model_sndr_db":          sndr.measure(wave, vdd)["sndr_db"],
        "threshold_error_max_ua": thresholds.measure(ramp, vdd)["error_max_ua"],
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = '{os.environ['SIGNOFF_VDD']}' is not a voltage") from None
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], vdd)


def main():
    try:
        folder, header, netlist, vdd = _environment()
        figures = transistor_figures(folder, header, netlist, vdd)
        figures["vdd"] = vdd
        parameters = model_parameters(figures)
        parameters["LAG_NS"], lead_error = fit_lag(folder / "model", parameters,
                                                   figures["sampling_lead_ns"],
                                                   figures["sampling_center_ua"])
        figures.update(model_figures(folder / "model", parameters))
    except (BenchError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures["lag_ns"] = parameters["LAG_NS"]
    figures["model_lead_error_ns"] = lead_error
    figures["sndr_error_db"] = abs(figures["model_sndr_db"] - figures["transistor_sndr_db"])
    del figures["vdd"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
