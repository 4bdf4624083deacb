"""Output spectrum and SNDR against input level of one peak search, as PNG files."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from leamatch.model.spectrum import Band, power_spectrum  # noqa: E402


def plot(search, folder, band=Band()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    # spectrum at the peak, in dB of a full-scale tone
    power = power_spectrum(search.bits)[0]
    samples = search.bits.shape[-1]
    full_scale = power_spectrum(np.sin(2 * np.pi * search.signal_bin * np.arange(samples) / samples))[0].max()
    frequency = np.arange(power.size) * band.sample_rate / samples
    figure, axes = plt.subplots(1, 2, figsize=(11, 4))
    for axis, span in zip(axes, (None, 4 * band.width)):
        shown = slice(None) if span is None else np.abs(frequency - band.centre) <= span
        axis.plot(frequency[shown] / 1e6, 10 * np.log10(power[shown] / full_scale + 1e-30), linewidth=0.6)
        axis.axvspan((band.centre - band.width / 2) / 1e6, (band.centre + band.width / 2) / 1e6,
                     color="tab:green", alpha=0.15)
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("power (dB of full scale)")
        axis.set_ylim(-160, 10)
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"output at {search.peak_level_db:.1f} dB, SNDR {search.sndr_peak_db:.1f} dB")
    axes[1].set_title("band")
    figure.tight_layout()
    path = folder / "spectrum.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    written.append(path)

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(search.levels_db, search.sndr_db, marker=".")
    axis.plot([search.peak_level_db], [search.sndr_peak_db], "o", color="tab:red")
    axis.set_xlabel("input level (dB of the DAC reference)")
    axis.set_ylabel("SNDR in the band (dB)")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    path = folder / "sndr_vs_level.png"
    figure.savefig(path, dpi=110)
    plt.close(figure)
    written.append(path)
    return written
