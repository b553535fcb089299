import math

import numpy as np
import pytest

from measure import spectrum

FS = 32e6
LENGTH = 65536


def tone(bin_index, amplitude, length=LENGTH, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(length) / length + phase)


def white(sigma, length=LENGTH, seed=5):
    return np.random.default_rng(seed).normal(0.0, sigma, length)


# KNOWN ANSWERS
def test_tone_power_in_dbfs():
    result = spectrum.analyse(tone(123, 0.5) + white(1e-5), FS, 250e3, 123)
    assert result["signal_dbfs"] == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_sndr_of_tone_in_known_white_noise_wide_band():
    amplitude, sigma, band = 0.5, 1e-3, 8e6
    last = spectrum.last_band_bin(LENGTH, FS, band)
    exact = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * last / LENGTH))
    result = spectrum.analyse(tone(1001, amplitude) + white(sigma), FS, band, 1001)
    assert result["sndr_db"] == pytest.approx(exact, abs=0.1)


def test_sndr_of_tone_in_known_white_noise_in_band():
    amplitude, sigma = 0.5, 3e-3
    exact = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * 250e3 / FS))
    result = spectrum.analyse(tone(123, amplitude) + white(sigma), FS, 250e3, 123)
    assert result["sndr_db"] == pytest.approx(exact, abs=0.5)
    doubled = spectrum.analyse(tone(123, amplitude) + white(2 * sigma), FS, 250e3, 123)
    assert result["sndr_db"] - doubled["sndr_db"] == pytest.approx(6.02, abs=0.7)


def test_idle_noise_of_known_white_noise():
    sigma = 1e-4
    expected = 10 * math.log10(sigma ** 2 * 2 * 250e3 / FS / 0.5)
    assert spectrum.inband_noise_dbfs(white(sigma), FS, 250e3) == pytest.approx(expected, abs=0.5)


def test_dc_and_strong_tone_above_the_band_stay_out():
    sigma = 1e-5
    quiet = spectrum.inband_noise_dbfs(white(sigma), FS, 250e3)
    loud = spectrum.inband_noise_dbfs(white(sigma) + 0.02 + tone(10001, 1.0), FS, 250e3)
    assert loud == pytest.approx(quiet, abs=0.01)


def test_harmonic_in_band_counts_as_distortion():
    clean = spectrum.analyse(tone(101, 0.5) + white(1e-5), FS, 250e3, 101)
    distorted = spectrum.analyse(tone(101, 0.5) + tone(303, 0.5e-3) + white(1e-5), FS, 250e3, 101)
    assert distorted["sndr_db"] == pytest.approx(60.0, abs=0.2)
    assert clean["sndr_db"] > 80


# BINS
def test_coherent_bin_is_nearest_and_shares_no_factor():
    assert spectrum.coherent_bin(60e3, FS, 65536) == 123
    assert spectrum.coherent_bin(60e3, FS, 65024) == 121          # 65024 = 2^9 127
    assert math.gcd(spectrum.coherent_bin(250e3 * 0.37, FS, 65024), 65024) == 1


def test_window_is_periodic_blackman_harris():
    window = spectrum.blackman_harris(8)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[4] == pytest.approx(1.0)
    assert window[1] == pytest.approx(window[7])


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("samples", [
    np.array([]),
    np.zeros(100),
    np.zeros((2, 4096)),
    np.concatenate((np.zeros(4095), [np.nan])),
])
def test_garbled_record_fails(samples):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.inband_noise_dbfs(samples, FS, 250e3)


def test_bins_outside_the_band_fail():
    record = tone(123, 0.5) + white(1e-5)
    for bin_index in (2, 600, 40000):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.analyse(record, FS, 250e3, bin_index)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(record, FS, 20e6, 123)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_bin(17e6, FS, LENGTH)


def test_silent_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.inband_noise_dbfs(np.zeros(4096), FS, 250e3)
