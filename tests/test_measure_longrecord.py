# ------------------------------------------------------------------------------
# test_measure_longrecord.py
# Spectra and linearity of synthetic long records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import longrecord
from measure.record import MeasureError

POINTS = 1024


def tone(amplitude, signal_bin, points=POINTS):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(points) / points + 0.3)


def longrecord_error(function, *arguments):
    with pytest.raises(MeasureError) as caught:
        function(*arguments)
    return str(caught.value)


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def test_tone_with_two_spurs_larger_first():
    codes = 3 + tone(1.75, 67) + tone(0.0175, 201) + tone(0.00875, 335)
    figures = longrecord.tone_figures(codes, 67)
    assert figures["tone_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(40.0 - 10 * np.log10(1.25), abs=0.01)


def test_tone_with_two_spurs_larger_last():
    codes = 3 + tone(3.5, 67) + tone(0.00875, 201) + tone(0.035, 335)
    figures = longrecord.tone_figures(codes, 67)
    assert figures["tone_dbfs"] == pytest.approx(0.0, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=0.01)


def test_spectrum_puts_a_full_scale_tone_at_zero():
    spectrum = longrecord.spectrum_dbfs(3 + tone(3.5, 67))
    assert spectrum[66] == pytest.approx(0.0, abs=0.01)
    assert np.delete(spectrum, 66).max() < -200


def test_bin_sharing_a_factor_with_the_length_fails():
    assert "share a factor" in longrecord_error(longrecord.tone_figures, tone(1, 64), 64)


def test_record_without_a_tone_fails():
    codes = np.where(np.arange(POINTS) % 2, 1.0, -1.0)
    assert "no signal" in longrecord_error(longrecord.tone_figures, codes, 67)


def test_pure_tone_fails():
    assert "unbounded" in longrecord_error(longrecord.tone_figures, 3 + tone(3.5, 67), 67)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def quantize(inputs, thresholds):
    return (np.asarray(inputs)[:, None] > np.asarray(thresholds)).sum(axis=1)


RAMP = np.linspace(-40, 40, 8001)


def test_shifted_thresholds_give_their_inl_and_dnl():
    thresholds = [-25, -15, -2, 5, 15, 27]
    found = longrecord.linearity(RAMP, quantize(RAMP, thresholds))
    assert found["thresholds_ua"] == pytest.approx(thresholds, abs=0.01)
    assert found["inl_lsb"] == pytest.approx([0, 0, 0.3, 0, 0, 0.2], abs=0.001)
    assert found["dnl_lsb"] == pytest.approx([0, 0.3, -0.3, 0, 0.2], abs=0.001)


def test_falling_code_fails():
    codes = quantize(RAMP, [-25, -15, -5, 5, 15, 25])
    codes[5000] = 2
    assert "falls" in longrecord_error(longrecord.linearity, RAMP, codes)


def test_skipped_code_fails():
    codes = quantize(RAMP, [-25, -15, -5, -5, 15, 25])
    assert "skips from 2 to 4" in longrecord_error(longrecord.linearity, RAMP, codes)


def test_ramp_short_of_full_scale_fails():
    ramp = np.linspace(-20, 40, 6001)
    codes = quantize(ramp, [-25, -15, -5, 5, 15, 25])
    assert "from code 1 to 6" in longrecord_error(longrecord.linearity, ramp, codes)


def test_falling_input_fails():
    codes = quantize(RAMP, [-25, -15, -5, 5, 15, 25])
    assert "does not rise" in longrecord_error(longrecord.linearity, RAMP[::-1], codes)
