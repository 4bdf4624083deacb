"""Sample-by-sample model of the fourth-order bandpass modulator built from two double-sampled resonators.

Each resonator follows y[n] = -y[n-2] + F x[n-1], with the charge of path A in the even samples and path B
in the odd ones, and the hold capacitors crossed over (X, then IX) on every return. The DAC charge of
resonator 1 enters with its input sample and that of resonator 2 one sample later.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.constants import Boltzmann

from leamatch.capacitance import CMIM_AREA_F_PER_UM2, CMIM_MISMATCH

F0 = 10.7e6
BANDWIDTH = 200e3
CLOCK = 21.4e6
VREF = 1.0
NON_OVERLAP = 0.5e-9
EARLY_LEAD = 0.3e-9
TEMPERATURE = 300.0

CS1, CH1 = 0.5e-12, 2.5e-12
CS2, CH2 = 0.5e-12, 2.0e-12

# one sample in each half period of the clock
SAMPLE_RATE = 2 * CLOCK
PERIOD = 1 / SAMPLE_RATE
SETTLE_TIME = PERIOD - NON_OVERLAP - EARLY_LEAD
OVERSAMPLING = SAMPLE_RATE / (2 * BANDWIDTH)

# phase n % 4 of the block: pax, pbx, paix, pbix
PATH_OF_PHASE = (0, 1, 0, 1)
CROSSED_IN_PHASE = (False, False, True, True)

# one random stream per source, so that switching one source on leaves the draws of the others alone
STREAM_MISMATCH, STREAM_JITTER, STREAM_KTC, STREAM_OTA, STREAM_PHASE = 1, 2, 3, 4, 5

START_SAMPLES = 1024


class ModelError(ValueError):
    pass


def ktc_rms(capacitance, temperature=TEMPERATURE):
    """rms voltage of kT/C on one capacitor."""
    return math.sqrt(Boltzmann * temperature / capacitance)


def cmim_sigma(capacitance):
    """Relative sigma of one cap_cmim by the kit's area law, sigma = 1 % / sqrt(area in um2)."""
    return CMIM_MISMATCH / math.sqrt(capacitance / CMIM_AREA_F_PER_UM2)


def _four(name, values):
    values = tuple(float(value) for value in values)
    if len(values) != 4:
        raise ModelError(f"{name} needs four values (path A p, A n, B p, B n), got {len(values)}")
    for value in values:
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"{name} must be positive and finite, got {value}")
    return values


@dataclass(frozen=True)
class Capacitors:
    """Cs and Ch of one resonator, in farads, each as (path A half p, A n, B p, B n). c_sum is the parasitic
    on each summing node and c_load the load on each output; without c_load only the dumped charge settles."""

    cs: tuple
    ch: tuple
    c_sum: float = 0.0
    c_load: float = None

    def __post_init__(self):
        object.__setattr__(self, "cs", _four("cs", self.cs))
        object.__setattr__(self, "ch", _four("ch", self.ch))
        if not self.c_sum >= 0 or not math.isfinite(self.c_sum):
            raise ModelError(f"c_sum must be zero or positive, got {self.c_sum}")
        if self.c_load is not None and (not self.c_load >= 0 or not math.isfinite(self.c_load)):
            raise ModelError(f"c_load must be zero or positive, got {self.c_load}")

    @classmethod
    def uniform(cls, cs, ch, c_sum=0.0, c_load=None):
        return cls((cs,) * 4, (ch,) * 4, c_sum, c_load)

    def feedback(self, phase):
        """Hold capacitors in the feedback of half p and half n during one phase."""
        path = PATH_OF_PHASE[phase]
        own, other = self.ch[2 * path], self.ch[2 * path + 1]
        return (other, own) if CROSSED_IN_PHASE[phase] else (own, other)

    def coefficient(self, phase):
        """Differential F of one phase, the mean of the two halves' Cs/Ch."""
        path = PATH_OF_PHASE[phase]
        cs = self.cs[2 * path:2 * path + 2]
        ch = self.feedback(phase)
        return 0.5 * (cs[0] / ch[0] + cs[1] / ch[1])

    def parasitic(self, phase):
        ch = self.feedback(phase)
        return 0.5 * (self.c_sum / ch[0] + self.c_sum / ch[1])

    def noise_gain(self, phase):
        """1 / beta of one phase: (Ch + Cs + c_sum) / Ch."""
        return 1 + self.coefficient(phase) + self.parasitic(phase)

    def charge_sharing(self, phase):
        """Share of the held move and of the dumped charge that reaches the output at the start of a phase,
        before the OTA acts. The output moves from its last value towards the held value by the first, and
        against the dumped charge by the second."""
        path = PATH_OF_PHASE[phase]
        held, kick = [], []
        for cs, ch in zip(self.cs[2 * path:2 * path + 2], self.feedback(phase)):
            summing = cs + self.c_sum
            determinant = self.c_load * ch + self.c_load * summing + ch * summing
            held.append(ch * summing / determinant)
            kick.append(ch * ch / determinant)
        return 0.5 * sum(held), 0.5 * sum(kick)

    def path_ratio(self, path):
        cs = self.cs[2 * path:2 * path + 2]
        ch = self.ch[2 * path:2 * path + 2]
        return 0.5 * (cs[0] / ch[0] + cs[1] / ch[1])

    def ratio_error(self):
        """Cs/Ch error between paths A and B, relative to their mean."""
        a, b = self.path_ratio(0), self.path_ratio(1)
        return abs(a - b) / (0.5 * (a + b))

    def drawn(self, rng):
        """A copy with every capacitor drawn from the kit's mismatch model."""
        cs = tuple(c * (1 + cmim_sigma(c) * rng.standard_normal()) for c in self.cs)
        ch = tuple(c * (1 + cmim_sigma(c) * rng.standard_normal()) for c in self.ch)
        return replace(self, cs=cs, ch=ch)


@dataclass(frozen=True)
class Ota:
    """Figures of the OTA shared by both resonators. Infinity or zero leaves a figure ideal."""

    dc_gain: float = math.inf          # V/V
    gbw: float = math.inf              # Hz
    slew_rate: float = math.inf        # V/s of the differential output
    swing: float = math.inf            # linear range of the differential output, Vpp
    noise_density: float = 0.0         # differential, input-referred, V/sqrt(Hz)

    def __post_init__(self):
        for name in ("dc_gain", "gbw", "slew_rate", "swing"):
            value = getattr(self, name)
            if not value > 0:
                raise ModelError(f"OTA {name} must be positive, got {value}")
        if not self.noise_density >= 0 or not math.isfinite(self.noise_density):
            raise ModelError(f"OTA noise_density must be zero or positive, got {self.noise_density}")
        if self.noise_density > 0 and not math.isfinite(self.gbw):
            raise ModelError("OTA noise_density needs a finite gbw for its sampled bandwidth")


@dataclass(frozen=True)
class Clock:
    """Sampling edges of the input: random jitter on every edge, and path B late by the skew."""

    jitter: float = 0.0     # rms, s
    skew: float = 0.0       # s

    def __post_init__(self):
        if not self.jitter >= 0 or not math.isfinite(self.jitter):
            raise ModelError(f"clock jitter must be zero or positive, got {self.jitter}")
        if not math.isfinite(self.skew):
            raise ModelError(f"clock skew must be finite, got {self.skew}")


@dataclass(frozen=True)
class Modulator:
    resonator_1: Capacitors = field(default_factory=lambda: Capacitors.uniform(CS1, CH1))
    resonator_2: Capacitors = field(default_factory=lambda: Capacitors.uniform(CS2, CH2))
    ota: Ota = field(default_factory=Ota)
    clock: Clock = field(default_factory=Clock)
    ktc: bool = False
    temperature: float = TEMPERATURE
    vref: float = VREF
    settle_time: float = SETTLE_TIME

    def __post_init__(self):
        if not self.temperature > 0:
            raise ModelError(f"temperature must be positive, got {self.temperature}")
        if not self.vref > 0:
            raise ModelError(f"vref must be positive, got {self.vref}")
        if not 0 < self.settle_time <= PERIOD:
            raise ModelError(f"settle_time must lie in (0, {PERIOD:.4g}] s, got {self.settle_time}")

    def mismatched(self, seed):
        """A copy whose 16 capacitors are drawn from the kit's mismatch model with this seed."""
        rng = np.random.default_rng([seed, STREAM_MISMATCH])
        return replace(self, resonator_1=self.resonator_1.drawn(rng),
                       resonator_2=self.resonator_2.drawn(rng))

    def ratio_error(self):
        """The worse A/B ratio error of the two resonators."""
        return worst([self.resonator_1.ratio_error(), self.resonator_2.ratio_error()])


def _numbers(values):
    values = [float(value) for value in values]
    if not values:
        raise ModelError("no values to pick from")
    if any(math.isnan(value) for value in values):
        raise ModelError("a value to pick from is not a number")
    return values


def worst(values):
    """Greatest of a list of errors."""
    return max(_numbers(values))


def least(values):
    """Smallest of a list of figures, such as the worst SNDR over seeds."""
    return min(_numbers(values))


def settle(step, tau, slew_rate, time):
    """Output reached after `time` by a single-pole amplifier with a slew limit, moving towards `step`.

    Below the slew rate the step settles exponentially. Above it the output slews at slew_rate until the
    remaining error is slew_rate * tau, then settles exponentially from there.
    """
    step = np.asarray(step, dtype=float)
    if not 0 <= tau < math.inf:
        raise ModelError(f"settling needs a finite time constant of zero or more, got {tau}")
    if not slew_rate > 0 or not time > 0:
        raise ModelError(f"settling needs a positive slew rate and time, got {slew_rate} and {time}")
    size = np.abs(step)
    sign = np.sign(step)
    if tau == 0:
        return sign * np.minimum(size, slew_rate * time)
    linear = step * -math.expm1(-time / tau)
    if math.isinf(slew_rate):
        return linear
    slewing = size / slew_rate - tau
    tail = step - sign * slew_rate * tau * np.exp(-np.maximum(time - slewing, 0.0) / tau)
    slewed = np.where(slewing >= time, sign * slew_rate * time, tail)
    return np.where(size <= slew_rate * tau, linear, slewed)


class Stage:
    """One resonator with its OTA. Each step is one phase; the state is the output and summing node of the
    two previous phases."""

    def __init__(self, capacitors, ota, settle_time, shape=()):
        self.coefficient = [capacitors.coefficient(phase) for phase in range(4)]
        self.parasitic = [capacitors.parasitic(phase) for phase in range(4)]
        self.noise_gain = [capacitors.noise_gain(phase) for phase in range(4)]
        self.inverse_gain = 0.0 if math.isinf(ota.dc_gain) else 1 / ota.dc_gain
        self.closed = [1 / (1 + g * self.inverse_gain) for g in self.noise_gain]
        self.tau = [g / (2 * math.pi * ota.gbw) for g in self.noise_gain]
        self.slew_rate = ota.slew_rate
        self.settle_time = settle_time
        self.sharing = None if capacitors.c_load is None else [capacitors.charge_sharing(phase)
                                                                for phase in range(4)]
        self.limit = ota.swing / 2
        self.output = [np.zeros(shape), np.zeros(shape)]
        self.summing = [np.zeros(shape), np.zeros(shape)]

    def step(self, phase, x, noise=None):
        """Output at the end of one phase for input x sampled in the phase before; noise is the OTA's
        input-referred sample."""
        last, before = self.output
        summing_last, summing_before = self.summing

        held = (summing_before - before) - self.parasitic[phase] * summing_last
        charge = self.coefficient[phase] * x
        if noise is not None:
            charge = charge + self.noise_gain[phase] * noise
        if self.inverse_gain:
            held = held * self.closed[phase]
            charge = charge * self.closed[phase]
        if self.tau[phase] == 0 and math.isinf(self.slew_rate):
            output = held + charge
        elif self.sharing is None:
            output = held + settle(charge, self.tau[phase], self.slew_rate, self.settle_time)
        else:
            # the OTA moves the output from where charge sharing leaves it
            share_held, share_kick = self.sharing[phase]
            start = last + share_held * (held - last) - share_kick * charge
            output = start + settle(held + charge - start, self.tau[phase], self.slew_rate, self.settle_time)
        if not math.isinf(self.limit):
            output = np.clip(output, -self.limit, self.limit)

        summing = -self.inverse_gain * output
        if noise is not None:
            summing = summing + noise
        self.output = [output, last]
        self.summing = [summing, summing_last]
        return output


def resonate(capacitors, x, ota=None, settle_time=SETTLE_TIME, first_phase=0):
    """Output of one resonator alone for the input sequence x (the sample of phase n enters at n + 1)."""
    x = np.asarray(x, dtype=float)
    stage = Stage(capacitors, ota or Ota(), settle_time, x.shape[:-1])
    output = np.zeros_like(x)
    previous = np.zeros(x.shape[:-1])
    for n in range(x.shape[-1]):
        output[..., n] = stage.step((first_phase + n) % 4, previous)
        previous = x[..., n]
    return output


def sampling_instants(modulator, total, seed):
    """Sampling instant of each input sample. Sample m is taken by the Cs of the path active in m + 1,
    so path B takes the even samples."""
    times = np.arange(total) * PERIOD
    clock = modulator.clock
    if clock.jitter:
        rng = np.random.default_rng([seed, STREAM_JITTER])
        times = times + clock.jitter * rng.standard_normal(total)
    if clock.skew:
        times[0::2] += clock.skew
    return times


def sample_tone(modulator, amplitudes, frequency, total, seed):
    """Input samples of a sine of each amplitude (rows), taken at the modulator's sampling instants. The
    tone's phase against the clock is drawn from the seed."""
    amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
    phase = 2 * math.pi * np.random.default_rng([seed, STREAM_PHASE]).random()
    wave = np.sin(2 * math.pi * frequency * sampling_instants(modulator, total, seed) + phase)
    return amplitudes[:, None] * wave[None, :]


def one_bit(phase, output):
    return np.where(output >= 0, 1.0, -1.0)


@dataclass
class Trace:
    bits: np.ndarray        # quantizer output in units of vref
    output_1: np.ndarray
    output_2: np.ndarray


def run_loop(modulator, inputs, seed, quantizer=one_bit):
    """Run the loop on input samples (rows are independent modulators) and return every sample."""
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    rows, total = inputs.shape
    vref = modulator.vref
    ota = modulator.ota

    stage_1 = Stage(modulator.resonator_1, ota, modulator.settle_time, (rows,))
    stage_2 = Stage(modulator.resonator_2, ota, modulator.settle_time, (rows,))

    # noise samples, shared by every row
    ktc = [None, None]
    if modulator.ktc:
        rng = np.random.default_rng([seed, STREAM_KTC])
        for index, capacitors in enumerate((modulator.resonator_1, modulator.resonator_2)):
            # sampling and dump each leave kT/Cs on each half
            sigma = [math.sqrt(sum(2 * Boltzmann * modulator.temperature / c
                                   for c in capacitors.cs[2 * path:2 * path + 2]))
                     for path in (0, 1)]
            by_sample = np.where(np.arange(total) % 2 == 0, sigma[0], sigma[1])
            ktc[index] = rng.standard_normal(total) * by_sample
    ota_noise = [None, None]
    if ota.noise_density:
        rng = np.random.default_rng([seed, STREAM_OTA])
        for index, capacitors in enumerate((modulator.resonator_1, modulator.resonator_2)):
            ota_noise[index] = rng.standard_normal(total) * ota_noise_rms(ota, capacitors)

    bits = np.zeros((total, rows))
    output_1 = np.zeros((total, rows))
    output_2 = np.zeros((total, rows))
    zero = np.zeros(rows)
    bit_last, bit_before = zero, zero
    for n in range(total):
        phase = n & 3
        input_1 = (inputs[:, n - 1] if n else zero) + vref * bit_last
        if ktc[0] is not None:
            input_1 = input_1 + ktc[0][n]
        input_2 = stage_1.output[0] + vref * bit_before
        if ktc[1] is not None:
            input_2 = input_2 + ktc[1][n]
        output_1[n] = stage_1.step(phase, input_1, None if ota_noise[0] is None else ota_noise[0][n])
        output_2[n] = stage_2.step(phase, input_2, None if ota_noise[1] is None else ota_noise[1][n])
        bit = quantizer(n, output_2[n])
        bits[n] = bit
        bit_last, bit_before = bit, bit_last
    if not (np.all(np.isfinite(output_1)) and np.all(np.isfinite(output_2))):
        raise ModelError("a resonator output is not finite; a figure is far out of range")
    return Trace(bits.T, output_1.T, output_2.T)


def ota_noise_rms(ota, capacitors):
    """rms of the OTA's input-referred noise as sampled at the end of a phase: the white density over the
    noise bandwidth of the closed loop, pi/2 times beta times GBW."""
    beta = 1 / (sum(capacitors.noise_gain(phase) for phase in range(4)) / 4)
    return ota.noise_density * math.sqrt(math.pi / 2 * beta * ota.gbw)


def simulate(modulator, amplitudes, frequency, samples, seed, start=START_SAMPLES):
    """Tone of each amplitude through the loop; the first `start` samples are dropped."""
    if samples < 16 or samples & (samples - 1):
        raise ModelError(f"samples must be a power of two of at least 16, got {samples}")
    if start < 0:
        raise ModelError(f"start must not be negative, got {start}")
    inputs = sample_tone(modulator, amplitudes, frequency, start + samples, seed)
    trace = run_loop(modulator, inputs, seed)
    return Trace(trace.bits[:, start:], trace.output_1[:, start:], trace.output_2[:, start:])
