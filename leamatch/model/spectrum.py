"""In-band SNDR and mirror image of a modulator output from its windowed spectrum."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import get_window

from leamatch.model.modulator import BANDWIDTH, F0, SAMPLE_RATE, ModelError

WINDOW = "blackmanharris"
# half-width in bins of the window's main lobe
LOBE = 4


@dataclass(frozen=True)
class Band:
    sample_rate: float = SAMPLE_RATE
    centre: float = F0
    width: float = BANDWIDTH

    def bins(self, samples):
        step = self.sample_rate / samples
        low = math.ceil((self.centre - self.width / 2) / step - 1e-9)
        high = math.floor((self.centre + self.width / 2) / step + 1e-9)
        return low, high


def tone_bin(samples, offset=50e3, band=Band()):
    """Bin of a tone `offset` above the band centre, snapped to a whole bin so that it is coherent."""
    step = band.sample_rate / samples
    return round((band.centre + offset) / step)


def tone_frequency(samples, offset=50e3, band=Band()):
    return tone_bin(samples, offset, band) * band.sample_rate / samples


def image_bin(samples, signal, band=Band()):
    """Bin of the mirror of `signal` about the band centre."""
    centre = band.centre * samples / band.sample_rate
    return round(2 * centre - signal)


@dataclass(frozen=True)
class Measurement:
    sndr_db: np.ndarray
    image_dbc: np.ndarray
    signal: np.ndarray
    noise: np.ndarray

    @property
    def image_rejection_db(self):
        return -self.image_dbc


def power_spectrum(samples_in_rows):
    """|X|^2 of the windowed rows, one-sided, in bins 0 to N/2."""
    data = np.atleast_2d(np.asarray(samples_in_rows, dtype=float))
    if data.shape[-1] < 16:
        raise ModelError(f"a spectrum needs at least 16 samples, got {data.shape[-1]}")
    if not np.all(np.isfinite(data)):
        raise ModelError("the samples hold a value that is not finite")
    window = get_window(WINDOW, data.shape[-1])
    return np.abs(np.fft.rfft(data * window, axis=-1)) ** 2


def check_tone(samples, signal, band=Band()):
    """Fail unless the tone's bins and its mirror's lie apart and inside the band."""
    low, high = band.bins(samples)
    image = image_bin(samples, signal, band)
    if not low + LOBE <= signal <= high - LOBE:
        raise ModelError(f"tone bin {signal} must lie {LOBE} bins inside the band, bins {low} to {high}")
    if abs(signal - image) <= 2 * LOBE:
        raise ModelError(f"tone bin {signal} is within {2 * LOBE} bins of its mirror {image}; "
                         "move the tone off the band centre")


def measure(samples_in_rows, signal, band=Band()):
    """SNDR over the band and mirror level for a tone in bin `signal`. Rows are independent records."""
    power = power_spectrum(samples_in_rows)
    samples = np.atleast_2d(samples_in_rows).shape[-1]
    check_tone(samples, signal, band)
    low, high = band.bins(samples)
    image = image_bin(samples, signal, band)

    in_band = power[:, low:high + 1].sum(axis=-1)
    tone = power[:, signal - LOBE:signal + LOBE + 1].sum(axis=-1)
    mirror = power[:, image - LOBE:image + LOBE + 1].sum(axis=-1)
    # the noise under the tone's bins is taken as that of the rest of the band
    bins = high - low + 1
    noise = (in_band - tone) * bins / (bins - 2 * LOBE - 1)
    if np.any(tone <= 0):
        raise ModelError("no signal power in the tone's bins")
    with np.errstate(divide="ignore"):
        sndr = 10 * np.log10(tone / noise)
        image_dbc = 10 * np.log10(mirror / tone)
    return Measurement(sndr, image_dbc, tone, noise)


def peak(levels, sndr):
    """Index of the greatest SNDR; on equal values the lowest level wins."""
    levels = np.asarray(levels, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if levels.shape != sndr.shape or levels.size == 0:
        raise ModelError(f"peak search needs one SNDR per level, got {levels.shape} and {sndr.shape}")
    if np.any(np.isnan(sndr)):
        raise ModelError("an SNDR of the peak search is not a number")
    best = np.flatnonzero(sndr == sndr.max())
    return int(best[np.argmin(levels[best])])
