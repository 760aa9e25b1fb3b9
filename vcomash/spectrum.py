"""Coherent-sine spectrum: SNDR over a band, and the in-band power of a record."""

import math

import numpy as np


class SpectrumError(ValueError):
    """A record that cannot be measured."""


def coherent_bin(samples, f_sample, f_target):
    """Odd FFT bin nearest f_target that shares no factor with the record length."""
    if samples < 16 or f_sample <= 0 or not 0 < f_target < f_sample / 2:
        raise SpectrumError("coherent_bin needs at least 16 samples and 0 < f_target < fs/2")
    target = max(1, round(f_target / f_sample * samples))
    for offset in range(samples // 2):
        for candidate in (target - offset, target + offset):
            if 0 < candidate < samples // 2 and math.gcd(candidate, samples) == 1:
                return candidate
    raise SpectrumError("no coherent bin")


def _power_bins(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 16:
        raise SpectrumError("a record needs at least 16 samples")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a non-finite value")
    spectrum = np.fft.rfft(record - record.mean()) / len(record)
    power = 2 * np.abs(spectrum) ** 2              # one-sided: a sine of amplitude A reads A^2/2
    power[0] /= 2
    return power


def band_bins(samples, f_sample, bandwidth):
    """Last bin inside the band [0, bandwidth]."""
    last = int(math.floor(bandwidth / f_sample * samples))
    if last < 2:
        raise SpectrumError("the band holds fewer than two bins")
    return last


def sndr_db(record, signal_bin, f_sample, bandwidth):
    """Signal against every other bin of the band (DC left out), rectangular window.

    The record must hold a whole number of periods (coherent), so the signal stays in its bin.
    """
    power = _power_bins(record)
    last = band_bins(len(record), f_sample, bandwidth)
    if not 0 < signal_bin <= last:
        raise SpectrumError(f"signal bin {signal_bin} lies outside the band (bins 1-{last})")
    signal = power[signal_bin]
    noise = power[1:last + 1].sum() - signal
    if signal <= 0 or noise <= 1e-15 * signal:
        raise SpectrumError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def in_band_power(record, f_sample, bandwidth):
    """Power in bins 1 to the band edge (mean removed), in the record's unit squared."""
    power = _power_bins(record)
    return float(power[1:band_bins(len(record), f_sample, bandwidth) + 1].sum())


def spectrum_db(record, full_scale):
    """One-sided power per bin in dB against a full-scale sine (A^2/2)."""
    power = _power_bins(record)
    return 10 * np.log10(np.maximum(power, 1e-30) / (full_scale ** 2 / 2))
