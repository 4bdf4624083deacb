import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from leamatch.model.modulator import (
    CH1, CH2, CLOCK, CS1, CS2, F0, OVERSAMPLING, PERIOD, SAMPLE_RATE, SETTLE_TIME, Capacitors, Clock,
    ModelError, Modulator, Ota, cmim_sigma, ktc_rms, least, resonate, settle, simulate, worst)
from leamatch.model.spectrum import Band, measure, tone_bin

BOLTZMANN = 1.380649e-23


def path_capacitors(cs_a, cs_b, ch, c_sum=0.0):
    return Capacitors((cs_a, cs_a, cs_b, cs_b), (ch,) * 4, c_sum)


# plan values

def test_plan_values():
    assert SAMPLE_RATE == pytest.approx(4 * 10.7e6, rel=1e-12)
    assert SAMPLE_RATE == pytest.approx(4 * F0, rel=1e-12)
    assert SAMPLE_RATE == pytest.approx(2 * CLOCK, rel=1e-12)
    assert PERIOD == pytest.approx(23.36e-9, abs=0.01e-9)
    assert OVERSAMPLING == pytest.approx(42.8e6 / (2 * 200e3), rel=1e-12)
    assert OVERSAMPLING == pytest.approx(107, rel=1e-12)

    modulator = Modulator()
    for phase in range(4):
        assert modulator.resonator_1.coefficient(phase) == pytest.approx(0.5 / 2.5, rel=1e-12)
        assert modulator.resonator_2.coefficient(phase) == pytest.approx(0.5 / 2.0, rel=1e-12)
    assert CS1 / CH1 == pytest.approx(0.2, rel=1e-12)
    assert CS2 / CH2 == pytest.approx(0.25, rel=1e-12)

    assert ktc_rms(0.5e-12, 300) == pytest.approx(math.sqrt(BOLTZMANN * 300 / 0.5e-12), rel=1e-9)
    assert ktc_rms(0.5e-12, 300) == pytest.approx(91e-6, abs=1e-6)


# resonator

@pytest.mark.parametrize("first_phase", range(4))
def test_resonator_impulse(first_phase):
    capacitors = path_capacitors(0.5e-12, 0.6e-12, 2.5e-12)
    impulse = np.zeros(16)
    impulse[0] = 1.0
    output = resonate(capacitors, impulse, first_phase=first_phase)

    # the impulse is dumped in phase first_phase + 1, and path B owns the odd phases
    path_b = (first_phase + 1) % 2 == 1
    coefficient = 0.6 / 2.5 if path_b else 0.5 / 2.5
    expected = np.zeros(16)
    expected[1::2] = coefficient * (-1.0) ** np.arange(8)
    assert output == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("gain", [100, 1000])
def test_finite_gain_pole_radius(gain):
    c_sum = 0.5e-12
    capacitors = Capacitors.uniform(CS1, CH1, c_sum)
    impulse = np.zeros(2000)
    impulse[0] = 1.0
    output = resonate(capacitors, impulse, ota=Ota(dc_gain=gain))

    # least-squares fit of y[n] = b y[n-1] - a y[n-2]; a conjugate pair has r^2 = a
    past = np.column_stack([output[1:-1], output[:-2]])
    fit, *_ = np.linalg.lstsq(past, output[2:], rcond=None)
    poles = np.roots([1, -fit[0], -fit[1]])
    assert np.iscomplexobj(poles)
    radius = abs(poles[0])

    coefficient, parasitic = CS1 / CH1, c_sum / CH1
    closed = math.sqrt((1 + 1 / gain) / (1 + (1 + coefficient + parasitic) / gain))
    assert 1 - radius == pytest.approx(1 - closed, rel=0.01)


def test_finite_gbw_settles_charge():
    c_sum = 0.25e-12
    gbw = 50e6
    capacitors = Capacitors.uniform(CS1, CH1, c_sum)
    impulse = np.zeros(8)
    impulse[0] = 1e-3
    output = resonate(capacitors, impulse, ota=Ota(gbw=gbw))

    tau = (1 + CS1 / CH1 + c_sum / CH1) / (2 * math.pi * gbw)
    expected = CS1 / CH1 * 1e-3 * (1 - math.exp(-SETTLE_TIME / tau))
    assert output[1] == pytest.approx(expected, rel=1e-9)
    assert output[3] == pytest.approx(-expected, rel=1e-9)
    assert output[0] == output[2] == 0


def test_path_gain_mismatch_mirror():
    error = 1e-3
    samples = 2 ** 14
    capacitors = path_capacitors(CS1 * (1 + error / 2), CS1 * (1 - error / 2), CH1)

    # 2 MHz off f0, so that neither the tone nor its mirror sits on the ringing at f0
    signal = tone_bin(samples, offset=2e6)
    frequency = signal * SAMPLE_RATE / samples
    tone = np.sin(2 * math.pi * frequency * np.arange(samples) / SAMPLE_RATE)
    output = resonate(capacitors, tone)

    measurement = measure(output, signal, band=Band(width=5e6))
    assert measurement.image_dbc[0] == pytest.approx(20 * math.log10(error / 2), abs=0.5)


# settling

def integrate(step, tau, slew_rate, time):
    if tau == 0:
        # the exponential part ends within one step, so a clamped walk is exact
        count = 10000
        limit = slew_rate * time / count
        output = 0.0
        for _ in range(count):
            output += max(-limit, min(limit, step - output))
        return output
    solution = solve_ivp(lambda t, y: np.clip((step - y) / tau, -slew_rate, slew_rate), (0, time), [0.0],
                         method="DOP853", rtol=1e-12, atol=1e-15, max_step=tau / 20)
    return solution.y[0, -1]


TAU = 8e-9
SLEW_RATE = 1e8
TIME = SETTLE_TIME
SLEW_LIMIT = SLEW_RATE * TAU
WHOLE_TIME = SLEW_RATE * (TIME + TAU)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("step, tau", [
    (0.99 * SLEW_LIMIT, TAU),
    (1.01 * SLEW_LIMIT, TAU),
    (1.0, TAU),
    (0.99 * WHOLE_TIME, TAU),
    (1.01 * WHOLE_TIME, TAU),
    (0.99 * SLEW_RATE * TIME, 0.0),
    (1.01 * SLEW_RATE * TIME, 0.0),
])
def test_settle_matches_integration(step, tau, sign):
    reached = settle(sign * step, tau, SLEW_RATE, TIME)
    assert reached == pytest.approx(integrate(sign * step, tau, SLEW_RATE, TIME), abs=1e-9)


def test_settle_without_slew_limit():
    reached = settle(0.3, TAU, math.inf, TIME)
    assert reached == pytest.approx(0.3 * (1 - math.exp(-TIME / TAU)), rel=1e-12)


@pytest.mark.parametrize("tau, slew_rate, time", [
    (-1e-12, SLEW_RATE, TIME),
    (math.inf, SLEW_RATE, TIME),
    (TAU, 0.0, TIME),
    (TAU, SLEW_RATE, 0.0),
])
def test_settle_rejects(tau, slew_rate, time):
    with pytest.raises(ModelError):
        settle(0.1, tau, slew_rate, time)


# picks

def test_worst_picks_greatest():
    assert worst([1e-3, 2e-3]) == 2e-3
    assert worst([2e-3, 1e-3]) == 2e-3
    assert worst([-1.0, -2.0]) == -1.0


def test_least_picks_smallest():
    assert least([74.1, 73.9]) == 73.9
    assert least([73.9, 74.1]) == 73.9


@pytest.mark.parametrize("error_1, error_2", [(2e-3, 1e-3), (1e-3, 3e-3)])
def test_ratio_error_picks_worse_resonator(error_1, error_2):
    modulator = Modulator(
        resonator_1=path_capacitors(CS1 * (1 + error_1 / 2), CS1 * (1 - error_1 / 2), CH1),
        resonator_2=path_capacitors(CS2 * (1 - error_2 / 2), CS2 * (1 + error_2 / 2), CH2))
    assert modulator.resonator_1.ratio_error() == pytest.approx(error_1, rel=1e-9)
    assert modulator.resonator_2.ratio_error() == pytest.approx(error_2, rel=1e-9)
    assert modulator.ratio_error() == pytest.approx(max(error_1, error_2), rel=1e-9)


@pytest.mark.parametrize("values", [[], [1e-3, math.nan], [math.nan]])
def test_worst_rejects(values):
    with pytest.raises(ModelError):
        worst(values)
    with pytest.raises(ModelError):
        least(values)


# parameters

@pytest.mark.parametrize("make", [
    lambda: Ota(gbw=-1e6),
    lambda: Ota(gbw=0.0),
    lambda: Ota(dc_gain=0.0),
    lambda: Ota(noise_density=-1e-9, gbw=1e9),
    lambda: Ota(noise_density=5e-9),
    lambda: Clock(jitter=-1e-15),
    lambda: Clock(skew=math.inf),
    lambda: Capacitors((CS1,) * 3, (CH1,) * 4),
    lambda: Capacitors((CS1,) * 5, (CH1,) * 4),
    lambda: Capacitors((CS1,) * 4, (CH1,) * 3),
    lambda: Capacitors((CS1, CS1, CS1, 0.0), (CH1,) * 4),
    lambda: Capacitors((CS1,) * 4, (CH1, -CH1, CH1, CH1)),
    lambda: Capacitors((CS1,) * 4, (CH1,) * 4, c_sum=-1e-15),
])
def test_rejects_parameter(make):
    with pytest.raises(ModelError):
        make()


def test_accepts_parameter_at_limit():
    Ota(gbw=1.0)
    Ota(noise_density=5e-9, gbw=1e9)
    Ota(noise_density=0.0)
    Clock(jitter=0.0)
    Capacitors((1e-18,) * 4, (1e-18,) * 4, c_sum=0.0)


@pytest.mark.parametrize("samples", [8, 15, 1000, 2 ** 10 + 1])
def test_simulate_rejects_sample_count(samples):
    with pytest.raises(ModelError):
        simulate(Modulator(), 0.5, F0 + 50e3, samples, seed=1)


def test_simulate_accepts_sample_count():
    trace = simulate(Modulator(), 0.5, F0 + 50e3, 16, seed=1)
    assert trace.bits.shape == (1, 16)


# mismatch draws

def test_mismatch_draw_reproducible():
    assert Modulator().mismatched(3) == Modulator().mismatched(3)
    assert Modulator().mismatched(3) != Modulator().mismatched(4)
    assert Modulator().mismatched(3) != Modulator()


def test_mismatch_spread():
    # kit's area law: 1 % / sqrt(area in um2) at 1.5 fF/um2
    expected_cs = 0.01 / math.sqrt(CS1 / 1.5e-15)
    expected_ch = 0.01 / math.sqrt(CH1 / 1.5e-15)
    assert cmim_sigma(CS1) == pytest.approx(expected_cs, rel=1e-9)
    assert expected_cs == pytest.approx(0.055e-2, abs=0.001e-2)

    rng = np.random.default_rng(11)
    nominal = Capacitors.uniform(CS1, CH1)
    draws = [nominal.drawn(rng) for _ in range(3000)]
    cs = np.array([drawn.cs for drawn in draws]) / CS1 - 1
    ch = np.array([drawn.ch for drawn in draws]) / CH1 - 1
    assert np.std(cs[:, 0]) == pytest.approx(expected_cs, rel=0.1)
    assert np.std(cs) == pytest.approx(expected_cs, rel=0.1)
    assert np.std(ch) == pytest.approx(expected_ch, rel=0.1)
    assert abs(np.mean(cs)) < 4 * expected_cs / math.sqrt(cs.size)


# X and IX

def test_crossed_configuration_coefficient():
    cs_p, cs_n, ch_p, ch_n = 0.501e-12, 0.499e-12, 2.52e-12, 2.48e-12
    capacitors = Capacitors((cs_p, cs_n, CS1, CS1), (ch_p, ch_n, CH1, CH1))
    straight, crossed = capacitors.coefficient(0), capacitors.coefficient(2)
    assert straight == pytest.approx(0.5 * (cs_p / ch_p + cs_n / ch_n), rel=1e-12)
    assert crossed == pytest.approx(0.5 * (cs_p / ch_n + cs_n / ch_p), rel=1e-12)
    assert straight - crossed == pytest.approx(0.5 * (cs_p - cs_n) * (1 / ch_p - 1 / ch_n), rel=1e-9)
    # path B is untouched in both of its phases
    assert capacitors.coefficient(1) == capacitors.coefficient(3) == pytest.approx(0.2)


def test_hold_halves_alone_leave_x_and_ix_equal():
    capacitors = Capacitors((CS1,) * 4, (2.52e-12, 2.48e-12, CH1, CH1))
    assert capacitors.coefficient(0) == pytest.approx(capacitors.coefficient(2), rel=1e-12)


# charge sharing at the start of a phase

def network_start(cs, ch, c_sum, c_load, last, held, dump):
    """Output of the two-node network (output and summing node) just after Ch and Cs connect, before the
    OTA acts: the driven plate of Cs moves by -dump and Ch carries the held voltage."""
    matrix = np.array([[c_load + ch, -ch], [-ch, ch + cs + c_sum]])
    charge = np.array([c_load * last + ch * held, -ch * held - cs * dump])
    output, _ = np.linalg.solve(matrix, charge)
    return output


@pytest.mark.parametrize("c_load", [0.0, 0.5e-12, 1.6e-12, 10e-12])
def test_charge_sharing_against_network(c_load):
    capacitors = Capacitors.uniform(CS1, CH1, c_sum=0.425e-12, c_load=c_load)
    share_held, share_kick = capacitors.charge_sharing(0)
    last, held, dump = 0.3, -0.7, 0.25
    expected = network_start(CS1, CH1, 0.425e-12, c_load, last, held, dump)
    charge = CS1 / CH1 * dump
    assert last + share_held * (held - last) - share_kick * charge == pytest.approx(expected, rel=1e-12)


def test_charge_sharing_follows_the_crossed_hold():
    capacitors = Capacitors((CS1,) * 4, (2.6e-12, 2.4e-12, CH1, CH1), c_sum=0.4e-12, c_load=1.6e-12)
    straight, crossed = capacitors.charge_sharing(0), capacitors.charge_sharing(2)
    halves = [network_start(CS1, ch, 0.4e-12, 1.6e-12, 0.0, 1.0, 0.0) for ch in (2.6e-12, 2.4e-12)]
    assert straight[0] == pytest.approx(sum(halves) / 2, rel=1e-12)
    assert crossed[0] == pytest.approx(straight[0], rel=1e-12)
    assert capacitors.charge_sharing(1)[0] != pytest.approx(straight[0], rel=1e-6)


def test_load_settles_the_whole_move():
    # at 15 V/us the 0.2 V charge step slews for 12.5 ns and settles, but the 0.36 V move left after the
    # kick through Ch needs 24 ns, more than the phase has
    x = np.zeros(12)
    x[0] = 1.0
    slow = Ota(gbw=263e6, slew_rate=15e6)
    charge_only = resonate(Capacitors.uniform(CS1, CH1, 0.425e-12), x, slow)
    whole_move = resonate(Capacitors.uniform(CS1, CH1, 0.425e-12, 1.6e-12), x, slow)
    ideal = resonate(Capacitors.uniform(CS1, CH1), x)
    assert charge_only[1] == pytest.approx(ideal[1], abs=1e-6)
    assert ideal[1] - whole_move[1] == pytest.approx(0.36 - 15e6 * SETTLE_TIME, abs=0.01)


def test_load_with_ideal_ota_changes_nothing():
    x = np.sin(np.arange(40) * 0.7)
    loaded = resonate(Capacitors.uniform(CS1, CH1, 0.425e-12, 1.6e-12), x, Ota(gbw=263e6, slew_rate=452e6))
    plain = resonate(Capacitors.uniform(CS1, CH1, 0.425e-12), x, Ota(gbw=263e6, slew_rate=452e6))
    assert loaded == pytest.approx(plain, abs=1e-9)


def test_rejects_negative_load():
    with pytest.raises(ModelError):
        Capacitors.uniform(CS1, CH1, c_load=-1e-15)


def test_loop_that_overflows_fails():
    modulator = Modulator(ota=Ota(gbw=1e9, noise_density=1e305))
    with pytest.raises(ModelError, match="not finite"), np.errstate(over="ignore", invalid="ignore"):
        simulate(modulator, [0.5], 10.75e6, 64, seed=1)
