"""Peak SNDR of the modulator with given figures: python -m leamatch.model [options]"""

import argparse
import math
import sys
from pathlib import Path

from leamatch.model.modulator import (CH1, CH2, CS1, CS2, PERIOD, TEMPERATURE, Capacitors, Clock, ModelError,
                                      Modulator, Ota)
from leamatch.model.search import LEVELS_DB, SAMPLES, SEED, TONE_OFFSET, peak_search


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"must be positive, got {text}")
    return value


def not_negative(text):
    value = number(text)
    if value < 0:
        raise argparse.ArgumentTypeError(f"must not be negative, got {text}")
    return value


def whole(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a whole number: {text!r}") from None
    if value < 0:
        raise argparse.ArgumentTypeError(f"must not be negative, got {text}")
    return value


def level(text):
    value = number(text)
    if value > 0:
        raise argparse.ArgumentTypeError(f"an input level is at most 0 dB of the reference, got {text}")
    return value


def parser():
    options = argparse.ArgumentParser(
        prog="python -m leamatch.model",
        description="Peak SNDR and mirror rejection of the bandpass modulator over input level. "
                    "Every figure left out is ideal.")
    ota = options.add_argument_group("OTA")
    ota.add_argument("--dc-gain-db", type=number, help="DC gain")
    ota.add_argument("--gbw-mhz", type=positive, help="gain-bandwidth product")
    ota.add_argument("--slew-v-per-us", type=positive, help="slew rate of the differential output")
    ota.add_argument("--swing-vpp", type=positive, help="linear range of the differential output")
    ota.add_argument("--ota-noise-nv", type=not_negative,
                     help="input-referred differential noise density in nV/sqrt(Hz); needs --gbw-mhz")
    caps = options.add_argument_group(
        "capacitors", "one value for all four, or four: path A half p, A n, B p, B n")
    for name, value in (("cs1", CS1), ("ch1", CH1), ("cs2", CS2), ("ch2", CH2)):
        caps.add_argument(f"--{name}-pf", type=positive, nargs="+", metavar="PF",
                          help=f"default {value * 1e12:g}")
    caps.add_argument("--c-sum-pf", type=not_negative, default=0.0,
                      help="parasitic capacitance on each summing node")
    caps.add_argument("--mismatch", action="store_true",
                      help="draw every capacitor from the kit's mismatch model with --seed")
    noise = options.add_argument_group("noise and clock")
    noise.add_argument("--ktc", action="store_true", help="kT/C noise of the sampling capacitors")
    noise.add_argument("--temperature-k", type=positive, default=TEMPERATURE)
    noise.add_argument("--jitter-ps", type=not_negative, default=0.0, help="rms jitter of every sampling edge")
    noise.add_argument("--skew-ps", type=number, default=0.0, help="path B's sampling edges late by this")
    run = options.add_argument_group("run")
    run.add_argument("--seed", type=whole, default=SEED)
    run.add_argument("--samples", type=whole, default=SAMPLES, help="a power of two")
    run.add_argument("--tone-offset-khz", type=number, default=TONE_OFFSET / 1e3,
                     help="tone frequency above f0")
    run.add_argument("--levels-db", type=level, nargs="+", metavar="DB",
                     help="input levels of the search, dB of the DAC reference")
    run.add_argument("--plot", type=Path, metavar="DIR", help="write the spectrum and SNDR against level here")
    return options


def capacitors(values, default, name):
    if values is None:
        return (default,) * 4
    if len(values) == 1:
        return (values[0] * 1e-12,) * 4
    if len(values) == 4:
        return tuple(value * 1e-12 for value in values)
    raise ModelError(f"--{name}-pf takes one value or four, got {len(values)}")


def modulator_of(arguments):
    if arguments.ota_noise_nv and arguments.gbw_mhz is None:
        raise ModelError("--ota-noise-nv needs --gbw-mhz, which sets the bandwidth the noise is sampled over")
    ota = Ota(
        dc_gain=math.inf if arguments.dc_gain_db is None else 10 ** (arguments.dc_gain_db / 20),
        gbw=math.inf if arguments.gbw_mhz is None else arguments.gbw_mhz * 1e6,
        slew_rate=math.inf if arguments.slew_v_per_us is None else arguments.slew_v_per_us * 1e6,
        swing=math.inf if arguments.swing_vpp is None else arguments.swing_vpp,
        noise_density=(arguments.ota_noise_nv or 0.0) * 1e-9)
    c_sum = arguments.c_sum_pf * 1e-12
    modulator = Modulator(
        resonator_1=Capacitors(capacitors(arguments.cs1_pf, CS1, "cs1"),
                               capacitors(arguments.ch1_pf, CH1, "ch1"), c_sum),
        resonator_2=Capacitors(capacitors(arguments.cs2_pf, CS2, "cs2"),
                               capacitors(arguments.ch2_pf, CH2, "ch2"), c_sum),
        ota=ota,
        clock=Clock(jitter=arguments.jitter_ps * 1e-12, skew=arguments.skew_ps * 1e-12),
        ktc=arguments.ktc,
        temperature=arguments.temperature_k)
    if arguments.mismatch:
        modulator = modulator.mismatched(arguments.seed)
    return modulator


def figures(search, modulator, arguments):
    """The `name = value` lines of one peak search."""
    first, second = modulator.resonator_1, modulator.resonator_2
    return [
        ("sndr_peak_db", f"{search.sndr_peak_db:.2f}"),
        ("peak_level_db", f"{search.peak_level_db:.2f}"),
        ("peak_amplitude_v", f"{search.peak_amplitude:.4f}"),
        ("image_rejection_db", f"{search.image_rejection_db:.2f}"),
        ("output_1_peak_v", f"{search.output_1_peak:.4f}"),
        ("output_1_step_v", f"{search.output_1_step:.4f}"),
        ("f1_a", f"{first.path_ratio(0):.6f}"),
        ("f1_b", f"{first.path_ratio(1):.6f}"),
        ("f2_a", f"{second.path_ratio(0):.6f}"),
        ("f2_b", f"{second.path_ratio(1):.6f}"),
        ("ab_ratio_error_pct", f"{100 * modulator.ratio_error():.5f}"),
        ("jitter_pct_of_t", f"{100 * modulator.clock.jitter / PERIOD:.4f}"),
        ("skew_pct_of_t", f"{100 * modulator.clock.skew / PERIOD:.4f}"),
        ("seed", str(arguments.seed)),
        ("samples", str(arguments.samples)),
    ]


def run(argv=None):
    """Parse, run and return (search, modulator, arguments); raises ModelError on a bad figure."""
    arguments = parser().parse_args(argv)
    samples = arguments.samples
    if samples < 16 or samples & (samples - 1):
        raise ModelError(f"--samples must be a power of two of at least 16, got {samples}")
    modulator = modulator_of(arguments)
    levels = LEVELS_DB if arguments.levels_db is None else arguments.levels_db
    search = peak_search(modulator, levels, arguments.samples, arguments.seed,
                         arguments.tone_offset_khz * 1e3)
    return search, modulator, arguments


def main(argv=None):
    try:
        search, modulator, arguments = run(argv)
    except ModelError as error:
        print(f"python -m leamatch.model: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures(search, modulator, arguments):
        print(f"{name} = {value}")
    if arguments.plot:
        from leamatch.model.plot import plot
        for path in plot(search, arguments.plot):
            print(f"plot = {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
