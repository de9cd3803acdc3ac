# ------------------------------------------------------------------------------
# thresholds.py
# Comparator thresholds from the up and down staircase
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .record import OUTPUTS, THRESHOLDS_UA, MeasureError, read_cycles

DEFAULT_SKIP   = None
STEP_SLACK     = 0.05    # uA, level noise allowed against the ramp direction


@dataclass
class Thresholds:
    up: np.ndarray       # crossing on the rising staircase (uA)
    down: np.ndarray     # crossing on the falling staircase (uA)

    @property
    def threshold(self):
        return (self.up + self.down) / 2

    @property
    def hysteresis(self):
        return self.up - self.down

    @property
    def error(self):
        return self.threshold - THRESHOLDS_UA


def _last_cycle(bits, value, name, ramp, levels):
    """Last cycle of a ramp part whose bit equals value, checked to have a successor."""
    if bits.all() or not bits.any():
        raise MeasureError(f"{name} stays {int(bits[0])} over the whole {ramp} ramp "
                           f"({levels.min():+.2f} to {levels.max():+.2f} uA), so its "
                           f"threshold lies beyond the range that the bench can measure")
    last = np.flatnonzero(bits == value)[-1]
    if last == len(bits) - 1:
        raise MeasureError(f"{name} is still {value} at the end of the {ramp} ramp")
    return last


def find_thresholds(levels, bits):
    """Up and down crossings of every comparator, levels in uA, bits cycles x 6."""
    levels = np.asarray(levels, dtype=float)
    top = int(np.argmax(levels))
    up_levels, down_levels = levels[:top + 1], levels[top + 1:]
    if len(up_levels) < 2 or len(down_levels) < 2:
        raise MeasureError(f"staircase peaks at cycle {top} of {len(levels)}, "
                           f"no room for both ramps")

    # ramp direction
    if np.any(np.diff(up_levels) < -STEP_SLACK):
        raise MeasureError("input falls on the up ramp, not a staircase")
    if np.any(np.diff(down_levels) > STEP_SLACK):
        raise MeasureError("input rises on the down ramp, not a staircase")

    up, down = np.empty(len(OUTPUTS)), np.empty(len(OUTPUTS))
    for k, name in enumerate(OUTPUTS):
        last = _last_cycle(bits[:top + 1, k], 0, name, "up", up_levels)
        up[k] = (up_levels[last] + up_levels[last + 1]) / 2
        last = _last_cycle(bits[top + 1:, k], 1, name, "down", down_levels)
        down[k] = (down_levels[last] + down_levels[last + 1]) / 2
    return Thresholds(up, down)


def measure(path, vdd, skip=None):
    cycles = read_cycles(path, vdd)
    found = find_thresholds(cycles.inputs, cycles.bits)
    figures = {f"threshold_{k}": value for k, value in enumerate(found.threshold, 1)}
    figures["hysteresis_max_ua"] = np.abs(found.hysteresis).max()
    figures["error_max_ua"] = np.abs(found.error).max()
    return figures
