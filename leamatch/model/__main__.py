"""Peak SNDR of the modulator with given figures: python -m leamatch.model [options]"""

import argparse
import math
import sys
from pathlib import Path

from leamatch.model.modulator import (CH1, CH2, CS1, CS2, PERIOD, TEMPERATURE, Capacitors, Clock, ModelError,
                                      Modulator, Ota)
from leamatch.model.search import LEVELS_DB, SAMPLES, SEED, TONE_OFFSET, peak_search
from leamatch.model.spectrum import check_tone, tone_bin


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


def gain_db(text):
    value = number(text)
    if not 0 < value <= 200:
        raise argparse.ArgumentTypeError(f"must lie above 0 dB and at most 200 dB, got {text}")
    return value


def noise_nv(text):
    value = not_negative(text)
    if value > 1000:
        raise argparse.ArgumentTypeError(f"must be at most 1000 nV/sqrt(Hz), got {text}")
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
    ota.add_argument("--dc-gain-db", type=gain_db, help="DC gain, above 0 dB and at most 200 dB")
    ota.add_argument("--gbw-mhz", type=positive, help="gain-bandwidth product")
    ota.add_argument("--slew-v-per-us", type=positive, help="slew rate of the differential output")
    ota.add_argument("--swing-vpp", type=positive, help="linear range of the differential output")
    ota.add_argument("--ota-noise-nv", type=noise_nv,
                     help="input-referred differential noise density in nV/sqrt(Hz), at most 1000; "
                          "needs --gbw-mhz")
    caps = options.add_argument_group(
        "capacitors", "one value for all four, or four: path A half p, A n, B p, B n")
    for name, value in (("cs1", CS1), ("ch1", CH1), ("cs2", CS2), ("ch2", CH2)):
        caps.add_argument(f"--{name}-pf", type=positive, nargs="+", metavar="PF",
                          help=f"default {value * 1e12:g}")
    caps.add_argument("--c-sum-pf", type=not_negative,
                      help="parasitic capacitance on each summing node, default 0")
    caps.add_argument("--c-load-pf", type=not_negative,
                      help="load on each output; with it the OTA settles its whole output move after charge "
                           "sharing, without it only the dumped charge (the reference paper's model)")
    caps.add_argument("--mismatch", action="store_true",
                      help="draw every capacitor from the kit's mismatch model with --seed")
    noise = options.add_argument_group("noise and clock")
    noise.add_argument("--ktc", action="store_true", help="kT/C noise of the sampling capacitors")
    noise.add_argument("--temperature-k", type=positive, default=TEMPERATURE)
    noise.add_argument("--jitter-ps", type=not_negative,
                       help=f"rms jitter of every sampling edge, below a tenth of T ({PERIOD * 1e11:.0f} ps)")
    noise.add_argument("--skew-ps", type=number,
                       help=f"path B's sampling edges late by this, within half of T ({PERIOD * 5e11:.0f} ps)")
    run = options.add_argument_group("run")
    run.add_argument("--seed", type=whole, default=SEED)
    run.add_argument("--samples", type=whole, default=SAMPLES, help="a power of two")
    run.add_argument("--tone-offset-khz", type=number, default=TONE_OFFSET / 1e3,
                     help="tone frequency above f0")
    run.add_argument("--levels-db", type=level, nargs="+", metavar="DB",
                     help="input levels of the search, dB of the DAC reference")
    run.add_argument("--plot", type=Path, metavar="DIR", help="write the spectrum and SNDR against level here")
    run.add_argument("--strict", action="store_true",
                     help="fail unless every figure of the OTA, the noise and the clock is given")
    return options


def capacitors(values, default, name):
    if values is None:
        return (default,) * 4
    if len(values) == 1:
        return (values[0] * 1e-12,) * 4
    if len(values) == 4:
        return tuple(value * 1e-12 for value in values)
    raise ModelError(f"--{name}-pf takes one value or four, got {len(values)}")


STRICT = ("dc_gain_db", "gbw_mhz", "slew_v_per_us", "swing_vpp", "ota_noise_nv", "c_sum_pf", "c_load_pf",
          "jitter_ps", "skew_ps")


def modulator_of(arguments):
    if arguments.strict:
        missing = [f"--{name.replace('_', '-')}" for name in STRICT if getattr(arguments, name) is None]
        missing += [] if arguments.ktc else ["--ktc"]
        if missing:
            raise ModelError(f"--strict needs every figure; missing {' '.join(missing)}")
    if arguments.ota_noise_nv and arguments.gbw_mhz is None:
        raise ModelError("--ota-noise-nv needs --gbw-mhz, which sets the bandwidth the noise is sampled over")
    jitter = (arguments.jitter_ps or 0.0) * 1e-12
    skew = (arguments.skew_ps or 0.0) * 1e-12
    if jitter >= PERIOD / 10:
        raise ModelError(f"--jitter-ps must be below a tenth of T, {PERIOD * 1e11:.1f} ps")
    if abs(skew) >= PERIOD / 2:
        raise ModelError(f"--skew-ps must lie within half of T, {PERIOD * 5e11:.1f} ps")
    ota = Ota(
        dc_gain=math.inf if arguments.dc_gain_db is None else 10 ** (arguments.dc_gain_db / 20),
        gbw=math.inf if arguments.gbw_mhz is None else arguments.gbw_mhz * 1e6,
        slew_rate=math.inf if arguments.slew_v_per_us is None else arguments.slew_v_per_us * 1e6,
        swing=math.inf if arguments.swing_vpp is None else arguments.swing_vpp,
        noise_density=(arguments.ota_noise_nv or 0.0) * 1e-9)
    c_sum = (arguments.c_sum_pf or 0.0) * 1e-12
    c_load = None if arguments.c_load_pf is None else arguments.c_load_pf * 1e-12
    modulator = Modulator(
        resonator_1=Capacitors(capacitors(arguments.cs1_pf, CS1, "cs1"),
                               capacitors(arguments.ch1_pf, CH1, "ch1"), c_sum, c_load),
        resonator_2=Capacitors(capacitors(arguments.cs2_pf, CS2, "cs2"),
                               capacitors(arguments.ch2_pf, CH2, "ch2"), c_sum, c_load),
        ota=ota,
        clock=Clock(jitter=jitter, skew=skew),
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
    try:
        check_tone(samples, tone_bin(samples, arguments.tone_offset_khz * 1e3))
    except ModelError as error:
        raise ModelError(f"--tone-offset-khz: {error}") from None
    modulator = modulator_of(arguments)
    if arguments.plot:
        arguments.plot.mkdir(parents=True, exist_ok=True)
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
    except OSError as error:
        print(f"python -m leamatch.model: error: --plot: {error}", file=sys.stderr)
        return 2
    for name, value in figures(search, modulator, arguments):
        print(f"{name} = {value}")
    if arguments.plot:
        from leamatch.model.plot import plot
        try:
            written = plot(search, arguments.plot)
        except OSError as error:
            print(f"python -m leamatch.model: error: --plot: {error}", file=sys.stderr)
            return 2
        for path in written:
            print(f"plot = {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
