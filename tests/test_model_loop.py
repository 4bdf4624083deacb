import math

import numpy as np
import pytest
from scipy.signal import get_window

from leamatch.model.modulator import (
    CH1, CH2, OVERSAMPLING, PERIOD, Capacitors, Clock, Modulator, run_loop, simulate)
from leamatch.model.spectrum import measure, tone_bin, tone_frequency

SAMPLES = 2 ** 16
AMPLITUDE = 0.5


def noise_response(modulator, total=1000):
    """Output of the loop for an impulse added to the quantizer's output, with a linear quantizer."""
    error = np.zeros(total)
    error[0] = 1.0
    trace = run_loop(modulator, np.zeros((1, total)), seed=0, quantizer=lambda n, output: output + error[n])
    return trace.bits[0]


def fit_denominator(response, start=10, stop=300):
    past = np.column_stack([response[start - k:stop - k] for k in range(1, 5)])
    fit, *_ = np.linalg.lstsq(past, -response[start:stop], rcond=None)
    return np.concatenate([[1.0], fit])


# noise transfer function

@pytest.mark.parametrize("cs_1, cs_2", [(0.5e-12, 0.5e-12), (0.6e-12, 0.5e-12), (0.5e-12, 0.3e-12)])
def test_noise_transfer_function(cs_1, cs_2):
    modulator = Modulator(resonator_1=Capacitors.uniform(cs_1, CH1),
                          resonator_2=Capacitors.uniform(cs_2, CH2))
    coefficient_1, coefficient_2 = cs_1 / CH1, cs_2 / CH2
    response = noise_response(modulator)
    denominator = fit_denominator(response)

    expected = [1, 0, 2 - coefficient_2 - coefficient_1 * coefficient_2, 0, 1 - coefficient_2]
    assert denominator == pytest.approx(expected, abs=1e-9)
    radius = np.abs(np.roots(denominator))
    assert radius == pytest.approx((1 - coefficient_2) ** 0.25, rel=1e-6)

    # numerator (1 + z^-2)^2, a double zero at fs/4
    numerator = np.convolve(denominator, response)[:5]
    assert numerator == pytest.approx([1, 0, 2, 0, 1], abs=1e-9)
    at_quarter = np.sum(response * (-1j) ** np.arange(response.size))
    assert abs(at_quarter) < 1e-9


def test_pole_radius_of_plan():
    radius = np.abs(np.roots(fit_denominator(noise_response(Modulator()))))
    assert radius == pytest.approx(0.9306, abs=1e-4)


# clock

def test_jitter_noise():
    jitter = 0.01 * PERIOD
    frequency = tone_frequency(SAMPLES)
    trace = simulate(Modulator(clock=Clock(jitter=jitter)), AMPLITUDE, frequency, SAMPLES, seed=5)
    measurement = measure(trace.bits, tone_bin(SAMPLES))

    # a tone of amplitude A has A^2/2 of power and A^2/4 N sum(w^2) of windowed |X|^2
    window = get_window("blackmanharris", SAMPLES)
    noise = measurement.noise[0] * 2 / (SAMPLES * np.sum(window ** 2))
    expected = AMPLITUDE ** 2 / 2 * (2 * math.pi * frequency * jitter) ** 2 / OVERSAMPLING
    assert 10 * math.log10(noise / expected) == pytest.approx(0, abs=1)


def test_skew_mirror():
    skew = 0.001 * PERIOD
    frequency = tone_frequency(SAMPLES)
    trace = simulate(Modulator(clock=Clock(skew=skew)), AMPLITUDE, frequency, SAMPLES, seed=5)
    measurement = measure(trace.bits, tone_bin(SAMPLES))
    assert measurement.image_dbc[0] == pytest.approx(20 * math.log10(math.pi * frequency * skew), abs=0.5)
