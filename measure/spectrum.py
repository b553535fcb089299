import math

import numpy as np

# Periodic four-term Blackman-Harris: a coherent tone falls in exactly seven bins and nothing else
# leaks, however strong the shaped noise above the band.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
SPREAD_BINS = 3
DC_BINS = SPREAD_BINS + 1
FULL_SCALE_POWER = 0.5            # a sine of amplitude 1, in full-scale units
SHORTEST = 256


class SpectrumError(ValueError):
    pass


# WINDOW AND BINS
def blackman_harris(length):
    phase = 2 * math.pi * np.arange(length) / length
    window = np.zeros(length)
    for order, weight in enumerate(BLACKMAN_HARRIS):
        window += (-1) ** order * weight * np.cos(order * phase)
    return window


def coherent_bin(frequency_hz, fs_hz, length):
    """The bin nearest the frequency whose index shares no factor with the record length."""
    target = frequency_hz * length / fs_hz
    if not DC_BINS + SPREAD_BINS <= target < length / 2 - SPREAD_BINS:
        raise SpectrumError(f"{frequency_hz} Hz has no clear bin in a record of {length}")
    candidates = [k for k in range(DC_BINS + SPREAD_BINS, length // 2 - SPREAD_BINS)
                  if math.gcd(k, length) == 1]
    if not candidates:
        raise SpectrumError(f"no coherent bin in a record of {length}")
    return min(candidates, key=lambda k: (abs(k - target), k))


def last_band_bin(length, fs_hz, band_hz):
    if not 0 < band_hz < fs_hz / 2:
        raise SpectrumError(f"band of {band_hz} Hz does not fit below fs/2")
    last = int(math.floor(band_hz * length / fs_hz))
    if last < DC_BINS + 2 * SPREAD_BINS + 2:
        raise SpectrumError("the record is too short to resolve the band")
    return last


# POWER PER BIN
def power_spectrum(samples):
    """One-sided power per bin in full-scale units squared; white noise of variance s^2 gives 2 s^2 / N."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < SHORTEST:
        raise SpectrumError(f"need one record of at least {SHORTEST} samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a non-finite sample")
    window = blackman_harris(len(samples))
    spectrum = np.fft.rfft(samples * window)
    return 2 * np.abs(spectrum) ** 2 / (len(samples) * np.sum(window ** 2))


# The noise is the mean of the bins counted, times the bins from 1 to the band edge, so that the
# DC and signal bins left out are filled with the noise around them.
def inband_noise(power, last, excluded):
    counted = [k for k in range(DC_BINS, last + 1) if k not in excluded]
    return float(np.mean(power[counted])) * last


def analyse(samples, fs_hz, band_hz, signal_bin):
    """SNDR of a coherent tone in the band, with its power in dBFS."""
    power = power_spectrum(samples)
    last = last_band_bin(len(samples), fs_hz, band_hz)
    if not DC_BINS + SPREAD_BINS <= signal_bin <= last - SPREAD_BINS:
        raise SpectrumError(f"bin {signal_bin} is not clear of DC and inside the band")
    signal_bins = set(range(signal_bin - SPREAD_BINS, signal_bin + SPREAD_BINS + 1))
    signal = float(np.sum(power[sorted(signal_bins)]))
    noise = inband_noise(power, last, signal_bins)
    if not signal > 0 or not noise > 0:
        raise SpectrumError("signal or noise power is zero")
    return {"sndr_db": 10 * math.log10(signal / noise),
            "signal_dbfs": 10 * math.log10(signal / FULL_SCALE_POWER),
            "noise_dbfs": 10 * math.log10(noise / FULL_SCALE_POWER)}


def inband_noise_dbfs(samples, fs_hz, band_hz):
    """Noise in the band, DC bins left out, in dB relative to a full-scale sine."""
    power = power_spectrum(samples)
    noise = inband_noise(power, last_band_bin(len(samples), fs_hz, band_hz), set())
    if not noise > 0:
        raise SpectrumError("the record holds no noise at all")
    return 10 * math.log10(noise / FULL_SCALE_POWER)
