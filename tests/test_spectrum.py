import math

import numpy as np
import pytest

from vcomash import spectrum

FS = 5e6
BAND = 250e3
N = 4096


def tone(amplitude, signal_bin, samples=N):
    return amplitude * np.sin(2 * np.pi * signal_bin * np.arange(samples) / samples + 0.3)


def test_coherent_bin_is_odd_and_coprime():
    signal_bin = spectrum.coherent_bin(N, FS, 60e3)
    assert signal_bin % 2 == 1 and math.gcd(signal_bin, N) == 1
    assert abs(signal_bin * FS / N - 60e3) < 2 * FS / N


def test_white_noise_known_sndr():
    # noise of variance v spreads evenly over N/2 bins; the band holds 204 of them
    signal_bin = spectrum.coherent_bin(N, FS, 60e3)
    noise = np.random.default_rng(5).normal(0, 1e-3, N)
    measured = spectrum.sndr_db(tone(0.5, signal_bin) + noise, signal_bin, FS, BAND)
    expected = 10 * math.log10(0.125 / (1e-6 * spectrum.band_bins(N, FS, BAND) / (N / 2)))
    assert measured == pytest.approx(expected, abs=0.5)


def test_harmonic_sets_sndr():
    signal_bin = spectrum.coherent_bin(N, FS, 60e3)
    record = tone(1.0, signal_bin) + tone(1e-3, 3 * signal_bin)
    assert spectrum.sndr_db(record, signal_bin, FS, BAND) == pytest.approx(60.0, abs=0.01)


def test_factor_of_two_in_amplitude_is_six_db():
    signal_bin = spectrum.coherent_bin(N, FS, 60e3)
    distortion = tone(1e-3, 2 * signal_bin)
    low = spectrum.sndr_db(tone(0.5, signal_bin) + distortion, signal_bin, FS, BAND)
    high = spectrum.sndr_db(tone(1.0, signal_bin) + distortion, signal_bin, FS, BAND)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_noise_outside_the_band_does_not_count():
    signal_bin = spectrum.coherent_bin(N, FS, 60e3)
    out_of_band = tone(0.1, 1001)                      # 1.22 MHz
    record = tone(1.0, signal_bin) + tone(1e-3, 3 * signal_bin) + out_of_band
    assert spectrum.sndr_db(record, signal_bin, FS, BAND) == pytest.approx(60.0, abs=0.01)


def test_in_band_power_of_a_tone():
    assert spectrum.in_band_power(tone(0.2, 50), FS, BAND) == pytest.approx(0.02, rel=1e-9)
    assert spectrum.in_band_power(tone(0.2, 900), FS, BAND) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("record", [np.array([1.0, np.nan] * 20), np.zeros(8), np.zeros((64, 2))])
def test_garbled_records_fail(record):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, 3, FS, BAND)


def test_signal_outside_the_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(1.0, 1001), 1001, FS, BAND)


def test_no_noise_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tone(1.0, 3, 64), 3, FS, 2.4e6)
