# ------------------------------------------------------------------------------
# longrecord.py
# Spectra and static linearity of long code records
# ------------------------------------------------------------------------------

import numpy as np

from .record import THRESHOLDS_UA, MeasureError

LSB_UA      = 10.0
FULL_SCALE  = 3.5        # code amplitude of a 35 uA peak
NOISE_FLOOR = 1e-12      # power ratio taken as nothing


def one_sided_power(codes):
    """Power of each bin from 1 to N/2, DC dropped."""
    power = np.abs(np.fft.rfft(np.asarray(codes, dtype=float)))[1:] ** 2
    power[:-1] *= 2
    return power


def tone_figures(codes, signal_bin):
    """SNDR, SFDR and tone level (dB against a 35 uA peak) of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    length = len(codes)
    if length < 16:
        raise MeasureError(f"{length} codes, too short for a spectrum")
    if not 0 < signal_bin < length // 2:
        raise MeasureError(f"signal bin {signal_bin} lies outside 1 to {length // 2 - 1}")
    if np.gcd(signal_bin, length) != 1:
        raise MeasureError(f"bin {signal_bin} and length {length} share a factor, "
                           f"so the record is not coherent over every sample")

    power = one_sided_power(codes)
    signal = power[signal_bin - 1]
    rest = np.delete(power, signal_bin - 1)
    noise = rest.sum()
    if signal <= NOISE_FLOOR * noise:
        raise MeasureError(f"no signal in bin {signal_bin}")
    if noise <= NOISE_FLOOR * signal:
        raise MeasureError("no noise or distortion in the record, SNDR is unbounded")

    amplitude = 2 * np.sqrt(signal / 2) / length
    return {
        "sndr_db":    float(10 * np.log10(signal / noise)),
        "sfdr_db":    float(10 * np.log10(signal / rest.max())),
        "tone_dbfs":  float(20 * np.log10(amplitude / FULL_SCALE)),
    }


def spectrum_dbfs(codes):
    """Bin power of a record in dB against a full-scale tone, DC dropped."""
    full_scale = (FULL_SCALE * len(codes) / 2) ** 2 * 2
    return 10 * np.log10(np.maximum(one_sided_power(codes) / full_scale, 1e-30))


def transitions(inputs, codes):
    """Input of each code step on a rising ramp, the mean of the two samples around it."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(inputs) != len(codes) or len(codes) < 2:
        raise MeasureError(f"{len(inputs)} inputs against {len(codes)} codes")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the input does not rise over the whole ramp")

    steps = np.diff(codes)
    if np.any(steps < 0):
        cycle = int(np.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(f"the code falls at cycle {cycle} of a rising ramp")
    if np.any(steps > 1):
        cycle = int(np.flatnonzero(steps > 1)[0]) + 1
        raise MeasureError(f"the code skips from {codes[cycle - 1]} to {codes[cycle]} "
                           f"at cycle {cycle}")
    if codes[0] != 0 or codes[-1] != len(THRESHOLDS_UA):
        raise MeasureError(f"the ramp runs from code {codes[0]} to {codes[-1]}, "
                           f"not over every code")

    index = np.flatnonzero(steps == 1)
    return (inputs[index] + inputs[index + 1]) / 2


def linearity(inputs, codes):
    """Thresholds, INL of each threshold and DNL of each inner code, in LSB."""
    found = transitions(inputs, codes)
    widths = np.diff(found)
    return {
        "thresholds_ua": found,
        "inl_lsb":       (found - THRESHOLDS_UA) / LSB_UA,
        "dnl_lsb":       widths / LSB_UA - 1,
    }
