# ------------------------------------------------------------------------------
# sndr.py
# SNDR of a coherent 128-code record
# ------------------------------------------------------------------------------

import numpy as np

from .record import MeasureError, read_cycles

DEFAULT_SKIP  = 8
RECORD_LENGTH = 128
SIGNAL_BIN    = 7
NOISE_FLOOR   = 1e-12    # power ratio taken as nothing


def sndr_db(codes):
    codes = np.asarray(codes, dtype=float)
    if len(codes) != RECORD_LENGTH:
        raise MeasureError(f"{len(codes)} codes, the record takes exactly {RECORD_LENGTH}")

    # one-sided power, DC dropped
    power = np.abs(np.fft.rfft(codes))[1:] ** 2
    power[:-1] *= 2

    signal = power[SIGNAL_BIN - 1]
    noise = power.sum() - signal
    if signal <= NOISE_FLOOR * noise:
        raise MeasureError(f"no signal in bin {SIGNAL_BIN}")
    if noise <= NOISE_FLOOR * signal:
        raise MeasureError("no noise or distortion in the record, SNDR is unbounded")
    return float(10 * np.log10(signal / noise))


def measure(path, vdd, skip=DEFAULT_SKIP):
    codes = read_cycles(path, vdd, with_input=False).codes
    left = max(len(codes) - skip, 0)
    if left < RECORD_LENGTH:
        raise MeasureError(f"{left} codes after skipping {skip} cycles, "
                           f"{RECORD_LENGTH} are needed")
    return {"sndr_db": sndr_db(codes[skip:skip + RECORD_LENGTH])}
