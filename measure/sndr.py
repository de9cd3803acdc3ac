# ------------------------------------------------------------------------------
# sndr.py
# SNDR of a coherent 128-code record
# ------------------------------------------------------------------------------

from .longrecord import tone_figures
from .record import MeasureError, read_cycles

DEFAULT_SKIP  = 8
RECORD_LENGTH = 128
SIGNAL_BIN    = 7


def sndr_db(codes):
    if len(codes) != RECORD_LENGTH:
        raise MeasureError(f"{len(codes)} codes, the record takes exactly {RECORD_LENGTH}")
    return tone_figures(codes, SIGNAL_BIN)["sndr_db"]


def measure(path, vdd, skip=DEFAULT_SKIP):
    codes = read_cycles(path, vdd, with_input=False).codes
    left = max(len(codes) - skip, 0)
    if left < RECORD_LENGTH:
        raise MeasureError(f"{left} codes after skipping {skip} cycles, "
                           f"{RECORD_LENGTH} are needed")
    return {"sndr_db": sndr_db(codes[skip:skip + RECORD_LENGTH])}
