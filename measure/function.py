# ------------------------------------------------------------------------------
# function.py
# Output codes against the ideal quantizer
# ------------------------------------------------------------------------------

import numpy as np

from .record import THRESHOLDS_UA, MeasureError, ideal_bits, read_cycles

DEFAULT_SKIP   = 2
STIMULUS_GAP   = 0.5     # uA, least distance of a level from a threshold


def code_errors(cycles, skip=DEFAULT_SKIP):
    """Wrong codes and checked cycles after the first skip cycles."""
    inputs = cycles.inputs[skip:]
    codes = cycles.codes[skip:]
    if not len(codes):
        raise MeasureError(f"no cycle left to check after skipping {skip}")

    # Such a level is a stimulus fault, and a code read there proves nothing.
    near = np.abs(inputs[:, None] - THRESHOLDS_UA) <= STIMULUS_GAP
    if near.any():
        cycle, k = np.argwhere(near)[0]
        raise MeasureError(f"cycle {skip + cycle}: input {inputs[cycle]:.4g} uA lies within "
                           f"{STIMULUS_GAP:g} uA of threshold {THRESHOLDS_UA[k]:g} uA")

    ideal = ideal_bits(inputs).sum(axis=1)
    return int(np.count_nonzero(codes != ideal)), len(codes)


def measure(path, vdd, skip=DEFAULT_SKIP):
    errors, checked = code_errors(read_cycles(path, vdd), skip)
    return {"code_errors": errors, "cycles": checked}
