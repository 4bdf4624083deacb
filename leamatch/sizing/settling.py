"""Settling time of the resonator's OTA in one phase: charge sharing, slewing, booster recovery and linear settling."""

import cmath
import math
from dataclasses import dataclass

from leamatch.sizing import SizingError


@dataclass(frozen=True)
class Settling:
    shared: float      # error left at once after charge sharing, V
    knee: float        # error at the end of slewing, V
    slewing: float     # time spent slewing, s
    recovery: float    # booster recovery, s
    linear: float      # linear settling from the end of slewing, s

    @property
    def total(self):
        return self.slewing + self.recovery + self.linear


def closed_loop_poles(crossover, phase_margin):
    """Poles in rad/s of the closed loop whose loop gain has one pole at the origin and a second one
    placed to give the phase margin at the crossover frequency (in Hz)."""
    if not crossover > 0:
        raise SizingError(f"the crossover frequency must be positive, got {crossover!r}")
    if not 0 < phase_margin < 90:
        raise SizingError(f"a two-pole loop has a phase margin between 0 and 90 degrees, got {phase_margin!r}")
    wc = 2 * math.pi * crossover
    w2 = wc / math.tan(math.radians(90 - phase_margin))
    gain = wc * math.hypot(1, wc / w2)
    # s^2 / w2 + s + gain = 0
    root = cmath.sqrt(1 - 4 * gain / w2)
    return (-w2 / 2 * (1 - root), -w2 / 2 * (1 + root))


def error(poles, t):
    """Error of the closed loop's step response at t, as a fraction of the step, starting at 1 with
    zero slope."""
    if len(poles) == 1:
        return math.exp(poles[0] * t)
    p1, p2 = poles
    if abs(p1 - p2) < 1e-9 * abs(p1):
        return ((1 - p1 * t) * cmath.exp(p1 * t)).real
    return ((p2 * cmath.exp(p1 * t) - p1 * cmath.exp(p2 * t)) / (p2 - p1)).real


def linear_time(poles, ratio):
    """Time after which the error stays within ratio of where it started (the last exit from the
    band), for one real pole or a pair of closed-loop poles."""
    if not 0 < ratio:
        raise SizingError(f"the settling band must be positive, got {ratio!r}")
    if ratio >= 1:
        return 0.0
    if len(poles) == 1:
        if not poles[0].real < 0:
            raise SizingError(f"the closed loop is not stable: pole at {poles[0]!r}")
        return math.log(ratio) / poles[0].real
    slowest = max(pole.real for pole in poles)
    if not slowest < 0:
        raise SizingError(f"the closed loop is not stable: poles at {poles!r}")

    # The envelope of the error falls with the slowest real part, so past a few envelope spans
    # the error cannot leave the band again; step back from there to the last exit.
    span = 1 / -slowest
    horizon = span * (math.log(1 / ratio) + math.log(1 + max(abs(pole) for pole in poles) * span) + 5)
    steps = 20000
    dt = horizon / steps
    last = 0.0
    for index in range(steps + 1):
        t = index * dt
        if abs(error(poles, t)) > ratio:
            last = t
    return last


def settle(step, shared_fraction, slew_rate, poles, accuracy, recovery=0.0):
    """Time for an output step to come within accuracy (a fraction of the step) of its final value.

    A fraction of the step appears at once by charge sharing. The rest slews at slew_rate until the
    error has fallen to slew_rate over the slowest pole's rate, where the linear response has the
    same slope, and from there it settles as the closed loop does. recovery, the boosters' own
    slewing back, is added once when the output has slewed.
    """
    for name, value in (("step", step), ("slew rate", slew_rate), ("accuracy", accuracy)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not value > 0:
            raise SizingError(f"settling needs a positive {name}, got {value!r}")
    if not 0 <= shared_fraction < 1:
        raise SizingError(f"the charge-sharing fraction must lie in [0, 1), got {shared_fraction!r}")
    if not recovery >= 0:
        raise SizingError(f"the booster recovery time must not be negative, got {recovery!r}")
    rate = -max(complex(pole).real for pole in poles)
    if not rate > 0:
        raise SizingError(f"the closed loop is not stable: poles at {poles!r}")

    remaining = (1 - shared_fraction) * step
    knee = slew_rate / rate
    if remaining > knee:
        slewing = (remaining - knee) / slew_rate
        start = knee
    else:
        slewing = 0.0
        start = remaining
    linear = linear_time([complex(pole) for pole in poles], accuracy * step / start)
    return Settling(remaining, start, slewing, recovery if slewing > 0 else 0.0, linear)
