# ------------------------------------------------------------------------------
# run_log.py
# Figures printed by an ngspice run
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

from .record import MeasureError

LINE = re.compile(r"^\s*([\w.]+)\s*=\s*(\S+)\s*$")


class RunLogError(MeasureError):
    """A run log without one of the figures asked for."""


def read_figures(log, names):
    """Figures printed as name = value in a run log, keyed by name; the last one counts."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RunLogError(f"{log}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RunLogError(f"{log}: '{line.strip()}' is not a number") from None
            if not math.isfinite(value):
                raise RunLogError(f"{log}: '{line.strip()}' is not finite")
            figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunLogError(f"{log}: no {', '.join(missing)}")
    return figures
