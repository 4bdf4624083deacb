"""Peak SNDR over input level, with every level carried through one time loop."""

from dataclasses import dataclass

import numpy as np

from leamatch.model.modulator import ModelError, simulate
from leamatch.model.spectrum import Band, measure, peak, tone_bin

SAMPLES = 2 ** 16
SEED = 1
TONE_OFFSET = 50e3
LEVELS_DB = tuple(np.concatenate([np.arange(-80.0, -20.0, 5.0), np.arange(-20.0, 0.01, 0.5)]).round(2))


@dataclass
class Search:
    levels_db: np.ndarray
    sndr_db: np.ndarray
    image_dbc: np.ndarray
    index: int
    signal_bin: int
    trace: object
    vref: float

    @property
    def sndr_peak_db(self):
        return float(self.sndr_db[self.index])

    @property
    def peak_level_db(self):
        return float(self.levels_db[self.index])

    @property
    def peak_amplitude(self):
        return self.vref * 10 ** (self.peak_level_db / 20)

    @property
    def image_rejection_db(self):
        return float(-self.image_dbc[self.index])

    @property
    def output_1_peak(self):
        return float(np.abs(self.trace.output_1[self.index]).max())

    @property
    def output_1_step(self):
        return float(np.abs(np.diff(self.trace.output_1[self.index])).max())

    @property
    def bits(self):
        return self.trace.bits[self.index]


def peak_search(modulator, levels_db=LEVELS_DB, samples=SAMPLES, seed=SEED, offset=TONE_OFFSET, band=Band()):
    """Run a tone `offset` above f0 at each level (dB of the DAC reference) and pick the greatest SNDR."""
    levels = np.asarray(levels_db, dtype=float)
    if levels.ndim != 1 or levels.size == 0:
        raise ModelError("the peak search needs at least one input level")
    if np.any(levels > 0) or not np.all(np.isfinite(levels)):
        raise ModelError("input levels must be finite and at most 0 dB of the reference")
    signal = tone_bin(samples, offset, band)
    frequency = signal * band.sample_rate / samples
    amplitudes = modulator.vref * 10 ** (levels / 20)
    trace = simulate(modulator, amplitudes, frequency, samples, seed)
    result = measure(trace.bits, signal, band)
    return Search(levels, result.sndr_db, result.image_dbc, peak(levels, result.sndr_db), signal, trace,
                  modulator.vref)
