# ------------------------------------------------------------------------------
# test_measure_sndr.py
# SNDR of synthetic code records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import sndr
from measure.record import MeasureError
from test_measure_record import VDD, ideal_bits, measure_error, write_record

LENGTH   = 128
SKIP     = 8
PEAK     = 35.0
IDEAL_DB = 18.4717619    # ideal 7-level quantizer, 35 uA sine in bin 7, phase 0


def sine(cycles, signal_bin=7, peak=PEAK, phase=0.0):
    return peak * np.sin(2 * np.pi * signal_bin * np.arange(cycles) / LENGTH + phase)


def reference_db(codes, signal_bin=7):
    """SNDR from an explicit one-sided DFT."""
    n = np.arange(LENGTH)
    codes = np.asarray(codes, dtype=float)
    power = {}
    for k in range(1, LENGTH // 2 + 1):
        value = np.sum(codes * np.exp(-2j * np.pi * k * n / LENGTH))
        power[k] = abs(value) ** 2 * (1 if k == LENGTH // 2 else 2)
    noise = sum(value for k, value in power.items() if k != signal_bin)
    return 10 * np.log10(power[signal_bin] / noise)


def ideal_codes(levels):
    return ideal_bits(levels).sum(axis=1)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_ideal_quantizer_known_answer():
    codes = ideal_codes(sine(LENGTH))
    assert reference_db(codes) == pytest.approx(IDEAL_DB, abs=1e-6)
    assert 18.3 < sndr.sndr_db(codes) < 18.5
    assert sndr.sndr_db(codes) == pytest.approx(IDEAL_DB, abs=1e-6)


@pytest.mark.parametrize("phase", [0.1, 1.0, 2.5])
def test_phase_matches_reference(phase):
    codes = ideal_codes(sine(LENGTH, phase=phase))
    assert sndr.sndr_db(codes) == pytest.approx(reference_db(codes), abs=1e-9)


def test_flipped_codes_lower_the_figure():
    codes = ideal_codes(sine(LENGTH))
    codes[[5, 40, 97]] += [1, -1, 2]
    expected = reference_db(codes)
    assert expected < IDEAL_DB - 1
    assert sndr.sndr_db(codes) == pytest.approx(expected, abs=1e-9)


def test_signal_must_be_in_bin_seven():
    codes = ideal_codes(sine(LENGTH, peak=8) + sine(LENGTH, signal_bin=8, peak=25))
    assert sndr.sndr_db(codes) == pytest.approx(reference_db(codes, signal_bin=7), abs=1e-9)
    assert sndr.sndr_db(codes) < -5
    with pytest.raises(MeasureError, match="no signal in bin 7"):
        sndr.sndr_db(ideal_codes(sine(LENGTH, signal_bin=8)))


def test_nyquist_bin_has_no_mirror():
    # 2-unit sine in bin 7 (power 2) over a unit alternating sequence (power 1)
    codes = 3 + 2 * np.sin(2 * np.pi * 7 * np.arange(LENGTH) / LENGTH) \
        + (-1.0) ** np.arange(LENGTH)
    assert sndr.sndr_db(codes) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_dc_is_left_out():
    codes = ideal_codes(sine(LENGTH))
    assert sndr.sndr_db(codes + 2) == pytest.approx(IDEAL_DB, abs=1e-6)


def test_undefined_figures():
    with pytest.raises(MeasureError, match="no signal in bin 7"):
        sndr.sndr_db(np.full(LENGTH, 3))
    with pytest.raises(MeasureError, match="unbounded"):
        sndr.sndr_db(3 + 2 * np.sin(2 * np.pi * 7 * np.arange(LENGTH) / LENGTH))
    with pytest.raises(MeasureError, match="exactly 128"):
        sndr.sndr_db(np.zeros(127))


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_record_skips_settling_and_takes_128(tmp_path):
    # garbage before the skip and after the 128 codes must not count
    levels = np.concatenate([np.full(SKIP, 30.0), sine(LENGTH), np.full(20, -30.0)])
    path = write_record(tmp_path / "sndr.txt", levels)
    assert sndr.measure(path, VDD) == {"sndr_db": pytest.approx(IDEAL_DB, abs=1e-6)}


def test_record_with_own_skip(tmp_path):
    levels = np.concatenate([np.full(3, 30.0), sine(LENGTH)])
    path = write_record(tmp_path / "sndr.txt", levels)
    assert sndr.measure(path, VDD, skip=3)["sndr_db"] == pytest.approx(IDEAL_DB, abs=1e-6)
    assert sndr.measure(path, VDD, skip=2)["sndr_db"] < IDEAL_DB - 1


def test_record_with_flipped_bit(tmp_path):
    levels = np.concatenate([np.zeros(SKIP), sine(LENGTH)])
    bits = ideal_bits(levels)
    bits[SKIP + 10, 4] = ~bits[SKIP + 10, 4]
    codes = bits.sum(axis=1)[SKIP:]
    path = write_record(tmp_path / "sndr.txt", levels, bits)
    assert sndr.measure(path, VDD)["sndr_db"] == pytest.approx(reference_db(codes), abs=1e-9)
    assert sndr.measure(path, VDD)["sndr_db"] < IDEAL_DB - 0.3


def test_short_record(tmp_path):
    levels = np.concatenate([np.zeros(SKIP), sine(LENGTH - 1)])
    path = write_record(tmp_path / "sndr.txt", levels)
    message = measure_error(sndr.measure, path, VDD)
    assert "127 codes after skipping 8 cycles, 128 are needed" in message
