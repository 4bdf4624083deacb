import math

import numpy as np
import pytest
from scipy.signal import get_window

from leamatch.model.modulator import (
    CH1, CH2, CS1, CS2, OVERSAMPLING, SETTLE_TIME, Capacitors, Modulator, Ota, Stage, ota_noise_rms, simulate)
from leamatch.model.spectrum import measure, tone_bin, tone_frequency

BOLTZMANN = 1.380649e-23
SAMPLES = 2 ** 16
AMPLITUDE = 0.5
SEED = 5
DENSITY = 300e-9
GBW = 263e6
C_SUM = 0.425e-12


def in_band_noise(modulator):
    """In-band noise of the bits as an input-referred variance, with the tone's bins left out."""
    trace = simulate(modulator, AMPLITUDE, tone_frequency(SAMPLES), SAMPLES, SEED)
    measurement = measure(trace.bits, tone_bin(SAMPLES))

    # white noise of variance s^2 puts s^2 N sum(w^2) / (2 OSR) of windowed |X|^2 into the band
    window = get_window("blackmanharris", SAMPLES)
    return measurement.noise[0] * 2 / (SAMPLES * np.sum(window ** 2))


@pytest.fixture(scope="module")
def quantization():
    """In-band noise of the ideal loop with the same tone and seed."""
    return in_band_noise(Modulator())


def compare(measured, predicted):
    error = 10 * math.log10(measured / predicted)
    return error, f"measured {measured:.3e} V2, predicted {predicted:.3e} V2, {error:+.2f} dB"


# kT/C

def test_ktc_noise(quantization):
    temperature = 3e4

    # The ideal loop's own noise is only about 7 dB below kT/C here, so we take it off.
    measured = in_band_noise(Modulator(ktc=True, temperature=temperature)) - quantization

    # sampling and dump each leave kT/Cs on each half
    predicted = 4 * BOLTZMANN * temperature / CS1 / OVERSAMPLING
    error, note = compare(measured, predicted)
    assert abs(error) < 1, note


# OTA noise

@pytest.mark.parametrize("c_sum", [0.0, C_SUM])
@pytest.mark.parametrize("cs, ch", [(CS1, CH1), (CS2, CH2)])
def test_ota_noise_rms(cs, ch, c_sum):
    ota = Ota(gbw=GBW, noise_density=DENSITY)
    beta = ch / (ch + cs + c_sum)
    expected = DENSITY * math.sqrt(math.pi / 2 * beta * GBW)
    assert ota_noise_rms(ota, Capacitors.uniform(cs, ch, c_sum)) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("c_sum", [0.0, C_SUM])
def test_ota_noise_transfer(c_sum):
    stage = Stage(Capacitors.uniform(CS1, CH1, c_sum), Ota(), SETTLE_TIME)
    response = [float(stage.step(n % 4, 0.0, 1.0 if n == 0 else 0.0)) for n in range(12)]

    # numerator over 1 + z^-2; c_sum still holds the noise of the phase before, which gives -Fp z^-1
    coefficient, parasitic = CS1 / CH1, c_sum / CH1
    numerator = np.convolve([1, 0, 1], response)[:12]
    expected = [1 + coefficient + parasitic, -parasitic, 1] + [0] * 9
    assert numerator == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("c_sum", [0.0, C_SUM])
def test_ota_noise(quantization, c_sum):
    ota = Ota(gbw=GBW, noise_density=DENSITY)
    first = Capacitors.uniform(CS1, CH1, c_sum)
    modulator = Modulator(resonator_1=first, resonator_2=Capacitors.uniform(CS2, CH2, c_sum), ota=ota)
    measured = in_band_noise(modulator) - quantization

    # At f0 (z = j) the noise reaches the output as (F + Fp + j Fp) e against F x for the signal. The
    # j Fp part is the -Fp z^-1 term, and leaving it out would predict 0.83 dB too little at 0.425 pF.
    coefficient, parasitic = CS1 / CH1, c_sum / CH1
    factor = ((coefficient + parasitic) ** 2 + parasitic ** 2) / coefficient ** 2
    predicted = factor * ota_noise_rms(ota, first) ** 2 / OVERSAMPLING
    error, note = compare(measured, predicted)
    assert abs(error) < 1, note
