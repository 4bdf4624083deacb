import math

import numpy as np
import pytest
from scipy.signal import periodogram

from leamatch.model.modulator import F0, SAMPLE_RATE, ModelError
from leamatch.model.spectrum import LOBE, measure, peak, power_spectrum, tone_bin, tone_frequency

SAMPLES = 2 ** 16
AMPLITUDE = 0.5
TIME = np.arange(SAMPLES) / SAMPLE_RATE
CENTRE = SAMPLES // 4
BIN = SAMPLE_RATE / SAMPLES
LOW = math.ceil(10.6e6 / BIN)
HIGH = math.floor(10.8e6 / BIN)


def tone_at(signal, noise=1e-6, seed=2):
    rng = np.random.default_rng(seed)
    tone = AMPLITUDE * np.sin(2 * math.pi * signal * np.arange(SAMPLES) / SAMPLES)
    return tone + noise * rng.standard_normal(SAMPLES)


# estimator

def test_known_snr():
    snr_db = 60.0
    frequency = tone_frequency(SAMPLES)

    # white noise of variance s^2 puts s^2 2 B / fs into the band
    sigma = math.sqrt(AMPLITUDE ** 2 / 2 / 10 ** (snr_db / 10) * SAMPLE_RATE / (2 * 200e3))
    rng = np.random.default_rng(7)
    samples = AMPLITUDE * np.sin(2 * math.pi * frequency * TIME + 0.3) + sigma * rng.standard_normal(SAMPLES)
    measurement = measure(samples, tone_bin(SAMPLES))
    assert measurement.sndr_db[0] == pytest.approx(snr_db, abs=1)

    frequencies, density = periodogram(samples, SAMPLE_RATE, window="blackmanharris")
    band = np.abs(frequencies - F0) <= 100e3 + 1e-3
    tone = np.abs(frequencies - frequency) <= 4 * BIN + 1e-3
    reference = 10 * math.log10(density[tone].sum() / (density[band].sum() - density[tone].sum()))
    assert measurement.sndr_db[0] == pytest.approx(reference, abs=0.5)


def test_mirror_caps_sndr():
    frequency = tone_frequency(SAMPLES)
    mirror = AMPLITUDE * 10 ** (-62 / 20) * np.sin(2 * math.pi * (2 * F0 - frequency) * TIME + 1.0)
    samples = AMPLITUDE * np.sin(2 * math.pi * frequency * TIME) + mirror
    measurement = measure(samples, tone_bin(SAMPLES))
    assert measurement.sndr_db[0] == pytest.approx(62, abs=0.2)
    assert measurement.image_dbc[0] == pytest.approx(-62, abs=0.2)
    assert measurement.image_rejection_db[0] == pytest.approx(62, abs=0.2)


def test_f0_tone_caps_sndr():
    frequency = tone_frequency(SAMPLES)
    charge_tone = AMPLITUDE * 10 ** (-66 / 20) * np.sin(2 * math.pi * F0 * TIME + 0.4)
    samples = AMPLITUDE * np.sin(2 * math.pi * frequency * TIME) + charge_tone
    measurement = measure(samples, tone_bin(SAMPLES))
    assert measurement.sndr_db[0] == pytest.approx(66, abs=0.2)


def test_rows_are_independent():
    rows = np.stack([tone_at(CENTRE + 77, seed=1), 0.1 * tone_at(CENTRE + 77, seed=1)])
    measurement = measure(rows, CENTRE + 77)
    assert measurement.signal[0] == pytest.approx(100 * measurement.signal[1], rel=1e-9)


# tone placement

@pytest.mark.parametrize("signal", [
    CENTRE + LOBE + 1, CENTRE - LOBE - 1, LOW + LOBE, HIGH - LOBE])
def test_accepts_tone(signal):
    measurement = measure(tone_at(signal), signal)
    assert np.isfinite(measurement.sndr_db[0])


@pytest.mark.parametrize("signal, reason", [
    (CENTRE, "mirror"),
    (CENTRE + LOBE, "mirror"),
    (CENTRE - LOBE, "mirror"),
    (LOW + LOBE - 1, "inside the band"),
    (HIGH - LOBE + 1, "inside the band"),
    (tone_bin(SAMPLES, offset=2e6), "inside the band"),
])
def test_rejects_tone(signal, reason):
    with pytest.raises(ModelError, match=reason):
        measure(tone_at(signal), signal)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_rejects_non_finite(bad):
    samples = tone_at(CENTRE + 77)
    samples[100] = bad
    with pytest.raises(ModelError):
        measure(samples, CENTRE + 77)


def test_sample_count_limit():
    assert power_spectrum(np.ones(16)).shape == (1, 9)
    with pytest.raises(ModelError):
        power_spectrum(np.ones(15))
    with pytest.raises(ModelError):
        measure(np.ones(15), 4)


# peak search

@pytest.mark.parametrize("levels, sndr, expected", [
    ([0.3, 0.5, 0.7], [70.0, 72.0, 75.0], 2),
    ([0.7, 0.5, 0.3], [75.0, 72.0, 70.0], 0),
    ([0.3, 0.5, 0.7], [70.0, 75.0, 72.0], 1),
    ([0.7, 0.3, 0.5], [75.0, 75.0, 70.0], 1),
    ([0.3, 0.7, 0.5], [75.0, 75.0, 70.0], 0),
    ([0.3, 0.7], [75.0, 75.0 + 1e-9], 1),
])
def test_peak(levels, sndr, expected):
    assert peak(levels, sndr) == expected


@pytest.mark.parametrize("levels, sndr", [
    ([], []),
    ([0.5], [math.nan]),
    ([0.3, 0.5], [70.0, math.nan]),
    ([0.3, 0.5], [70.0]),
])
def test_peak_rejects(levels, sndr):
    with pytest.raises(ModelError):
        peak(levels, sndr)


def test_short_record_counts_the_noise_under_the_tone():
    # 4096 samples leave 19 bins in the band, 9 of them under the tone
    samples = 4096
    signal = tone_bin(samples)
    time = np.arange(samples)
    sigma = math.sqrt(AMPLITUDE ** 2 / 2 / 1e6 * SAMPLE_RATE / (2 * 200e3))
    readings = []
    for seed in range(40):
        rng = np.random.default_rng(seed)
        record = AMPLITUDE * np.sin(2 * math.pi * signal * time / samples) + sigma * rng.standard_normal(samples)
        readings.append(10 ** (-measure(record, signal).sndr_db[0] / 10))
    assert -10 * math.log10(np.mean(readings)) == pytest.approx(60, abs=0.3)


@pytest.mark.parametrize("levels", [[], [-3.0, math.nan], [-3.0, 0.5], [[-3.0]]])
def test_peak_search_rejects_levels(levels):
    from leamatch.model.modulator import Modulator
    from leamatch.model.search import peak_search
    with pytest.raises(ModelError):
        peak_search(Modulator(), levels, samples=1024)
