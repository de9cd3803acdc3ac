# ------------------------------------------------------------------------------
# __main__.py
# Command line of the measurement package
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

from . import delay, function, margin, sampling, sampling_outer, settling, sndr, thresholds, vmid
from .record import MeasureError

MODULES = {
    "sndr":           sndr,
    "thresholds":     thresholds,
    "delay":          delay,
    "function":       function,
    "margin":         margin,
    "sampling":       sampling,
    "sampling_outer": sampling_outer,
    "settling":       settling,
    "vmid":           vmid,
}


class _Parser(argparse.ArgumentParser):
    # argparse would print its usage over several lines and exit with 2
    def error(self, message):
        raise MeasureError(message)


def _parser():
    parser = _Parser(prog="python3 -m measure",
                     description="Print the figures of one bench record.")
    parser.add_argument("bench", choices=MODULES)
    parser.add_argument("--record", help="wrdata table (default $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("--vdd", help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--skip", help="settling cycles left out (sndr and function)")
    return parser


def _vdd(text, source):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{source} = '{text}' is not a supply voltage")
    return value


def _settings(arguments):
    module = MODULES[arguments.bench]

    # record
    if arguments.record:
        record = Path(arguments.record)
    elif os.environ.get("SIGNOFF_DIR"):
        record = Path(os.environ["SIGNOFF_DIR"]) / f"{arguments.bench}.txt"
    else:
        raise MeasureError("no record, give --record or set SIGNOFF_DIR")

    # supply
    if arguments.vdd is not None:
        vdd = _vdd(arguments.vdd, "--vdd")
    elif os.environ.get("SIGNOFF_VDD"):
        vdd = _vdd(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
    else:
        raise MeasureError("no supply, give --vdd or set SIGNOFF_VDD")

    # settling skip
    skip = module.DEFAULT_SKIP
    if arguments.skip is not None:
        if skip is None:
            raise MeasureError(f"{arguments.bench} takes no --skip")
        if not (arguments.skip.isdigit()):
            raise MeasureError(f"--skip = '{arguments.skip}' is not a cycle count")
        skip = int(arguments.skip)
    return module, record, vdd, skip


def _format(value):
    if isinstance(value, int):
        return str(value)
    return f"{float(value) + 0.0:.6g}"


def main(argv=None):
    arguments = None
    try:
        arguments = _parser().parse_args(argv)
        module, record, vdd, skip = _settings(arguments)
        figures = module.measure(record, vdd, skip)
    except MeasureError as error:
        bench = f" {arguments.bench}" if arguments else ""
        print(f"measure{bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
