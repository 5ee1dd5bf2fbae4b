import math

import numpy as np
import pytest
from scipy.signal import welch

from model import nonius_pole_model as model

GM, CAP = 25e-9, 40e-12


def linear(gm=GM, span=0.06, low=0.3, high=0.9):
    error = np.linspace(-span, span, 61)
    output = np.linspace(low, high, 7)
    return model.Transconductor(error, output, gm * error[:, None] + 0 * output[None, :])


def doublet(gm=GM, scale=0.04, span=0.06, low=0.1, high=1.1):
    """A tanh transconductor with gm at zero and a current limit gm * scale."""
    error = np.linspace(-span, span, 121)
    output = np.linspace(low, high, 11)
    return model.Transconductor(error, output, gm * scale * np.tanh(error / scale)[:, None] + 0 * output[None, :])


def parameters(**changes):
    values = dict(capacitance=CAP, c_ota=0.0, z_b2=0.0, r_s1=0.0, r_s2=0.0, vos_b2=0.0, q_injection=0.0, i_leak=0.0,
                  temperature=27.0)
    return model.Parameters(**(values | changes))


def ideal(transconductor=None, **changes):
    return model.Filter(transconductor or linear(), model.Follower.unity(), parameters(**changes))


# First-order pole with a known answer
@pytest.mark.parametrize("duty", [0.1, 0.05])
def test_ideal_pole_small_signal(duty):
    expected = duty * GM / (2 * math.pi * CAP)
    assert ideal().small_signal_cutoff(duty, 10e3) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("duty", [0.1, 0.05])
def test_ideal_pole_step_fit(duty):
    expected = duty * GM / (2 * math.pi * CAP)
    assert ideal().step_cutoff(duty, 10e3, span=20e-3) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("duty", [0.1, 0.05])
def test_ideal_pole_short_fit_with_the_final_value_held(duty):
    expected = duty * GM / (2 * math.pi * CAP)
    fc = ideal().step_cutoff(duty, 10e3, span=3e-3, delay=1e-3, pinned=True, spread=1e4)
    assert fc == pytest.approx(expected, rel=2e-3)


def test_step_moves_to_the_input():
    times = np.linspace(0, 0.2, 201)
    vout = ideal().step_response(times, 0.575, 0.625, 0.1, 10e3)
    assert vout[0] == pytest.approx(0.575, abs=1e-6)
    assert vout[-1] == pytest.approx(0.625, abs=1e-5)
    assert np.all(np.diff(vout) >= 0)


def test_compressing_transconductor_reads_slower_than_small_signal():
    """A tanh curve has less gm at 50 mV, so a 50 mV step fits a lower cut-off than its small-signal one."""
    fast = ideal(doublet(scale=1.0))
    slow = ideal(doublet(scale=0.03))
    assert fast.step_cutoff(0.1, 10e3, span=20e-3) == pytest.approx(fast.small_signal_cutoff(0.1, 10e3), rel=0.002)
    assert slow.step_cutoff(0.1, 10e3, span=20e-3) < 0.95 * slow.small_signal_cutoff(0.1, 10e3)


# The clocked term
def test_clocked_term_known_case():
    """50 fF through a one-stage B2 of 11 Mohm at 1 kHz: 5.5e-4, 5.5 times d = 1e-4."""
    assert model.clocked_term(1e3, 50e-15, 11e6, 0.0, 0.0) == pytest.approx(5.5e-4, rel=1e-9)


@pytest.mark.parametrize("r_s2, r_s1, expected", [(200e3, 50e3, 1e3 * 30e-15 * 650e3), (50e3, 200e3, 1e3 * 30e-15 * 350e3)])
def test_clocked_term_sign_of_switches(r_s2, r_s1, expected):
    assert model.clocked_term(1e3, 30e-15, 500e3, r_s2, r_s1) == pytest.approx(expected, rel=1e-9)


def charge_transfer_rate(duty, fclk, c_ota, z_b2, r_s2, r_s1, periods=400):
    """Decay rate of vin - vc from a period-by-period charge balance, with no averaging."""
    vin, vc = 0.0, -0.01
    samples = []
    for _ in range(periods):
        current = GM * (vin - vc)
        held = vc + current * (z_b2 + r_s2)
        # S1 closes: C_ota's charge is shared with C, ota ends at vc + I * R_S1
        vc = (CAP * vc + c_ota * held - c_ota * current * r_s1) / (CAP + c_ota)
        # the window: the transconductor's current onto C
        steps = 50
        for _ in range(steps):
            vc += GM * (vin - vc) * duty / fclk / steps / CAP
        samples.append(vin - vc)
    samples = np.array(samples)
    return -np.polyfit(np.arange(periods) / fclk, np.log(samples), 1)[0]


@pytest.mark.parametrize("c_ota, z_b2", [(50e-15, 11e6), (30e-15, 0.5e6)])
def test_clocked_term_against_charge_transfer(c_ota, z_b2):
    duty, fclk, r_s2, r_s1 = 1e-3, 1e3, 80e3, 300e3
    filter_ = ideal(c_ota=c_ota, z_b2=z_b2, r_s2=r_s2, r_s1=r_s1)
    rate = charge_transfer_rate(duty, fclk, c_ota, z_b2, r_s2, r_s1)
    assert filter_.effective_duty(duty, fclk) * GM / CAP == pytest.approx(rate, rel=0.01)


# Offset terms
def test_pumped_offset_known_case():
    """fclk * C_ota * Vos_B2 over d_eff * gm: 10 kHz, 20 fF, 2 mV, d = 0.1 gives +0.16 uV."""
    filter_ = ideal(c_ota=20e-15, vos_b2=2e-3)
    expected = 10e3 * 20e-15 * 2e-3 / (0.1 * GM)
    assert filter_.offset(0.1, 10e3) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("charge", [1e-16, -1e-16])
def test_injection_offset_sign(charge):
    """Charge onto the capacitor raises the output: vout - vin = fclk * q / (d * gm)."""
    offset = ideal(q_injection=charge).offset(1e-4, 1e3)
    assert offset == pytest.approx(1e3 * charge / (1e-4 * GM), rel=1e-3)


# Noise: the white part folds by 1/d (finding R6)
@pytest.mark.parametrize("duty", [0.1, 0.25])
def test_duty_cycled_white_current_folds(duty):
    rng = np.random.default_rng(20250101)
    rate, period = 1e6, 100
    density = 2e-28  # A^2/Hz, one-sided
    current = rng.normal(0.0, math.sqrt(density * rate / 2), 2**22)
    switch = (np.arange(current.size) % period) < duty * period
    frequency, power = welch(current * switch, fs=rate, nperseg=2**16)
    low = (frequency > 0) & (frequency < rate / period / 20)
    assert np.mean(power[low]) == pytest.approx(duty * density, rel=0.05)
    # referred to the input through d * gm, the white voltage density grows by 1/d
    white = density / GM**2
    assert model.running_density(np.array([1.0]), white, 0.0, 1.0, duty)[0] == pytest.approx(
        duty * density / (duty * GM) ** 2, rel=1e-9)


def test_flicker_does_not_fold():
    assert model.running_density(np.array([2.0]), 0.0, 4e-12, 1.0, 0.1)[0] == pytest.approx(2e-12, rel=1e-9)


def test_split_noise_recovers_white_and_flicker():
    frequency = np.logspace(-1, 5, 61)
    density = np.sqrt(7e-12 + 9e-11 / frequency**1.1)
    white, flicker, exponent = model.split_noise(frequency, density)
    assert white == pytest.approx(7e-12, rel=0.02)
    assert flicker == pytest.approx(9e-11, rel=0.02)
    assert exponent == pytest.approx(1.1, abs=0.02)


def test_white_noise_through_first_order_pole():
    frequency = np.logspace(-1, 1, 2001)
    white, cutoff = 1e-12, 10.0
    expected = math.sqrt(white * cutoff * (math.atan(10 / cutoff) - math.atan(0.1 / cutoff)))
    flat = np.full_like(frequency, white)
    assert model.output_noise(frequency, flat, 0 * flat, 0.0, cutoff) == pytest.approx(expected, rel=1e-3)
    # B1 through 1 - H, the same density, passes the rest
    high = math.sqrt(white * (9.9 - cutoff * (math.atan(10 / cutoff) - math.atan(0.1 / cutoff))))
    assert model.output_noise(frequency, 0 * flat, flat, 0.0, cutoff) == pytest.approx(high, rel=1e-3)


def test_resistor_noise():
    assert math.sqrt(model.resistor_power(100e3, 26.85)) == pytest.approx(40.7e-9, rel=2e-3)


# Dynamic range
def test_dynamic_range_known_case():
    assert model.dynamic_range_db(1.0, 1e-3 / math.sqrt(2)) == pytest.approx(60.0, abs=1e-9)


def test_distortion_grows_as_the_square_of_amplitude():
    filter_ = ideal(doublet(scale=0.05))
    small, _ = filter_.distortion(0.02, 5.0, 0.1, 10e3)
    double, _ = filter_.distortion(0.04, 5.0, 0.1, 10e3)
    assert double / small == pytest.approx(4.0, rel=0.1)


def test_amplitude_at_one_percent_distortion():
    filter_ = ideal(doublet(scale=0.01))
    amplitude, at_edge = filter_.amplitude_at_distortion(5.0, 0.1, 10e3)
    thd, _ = filter_.distortion(amplitude, 5.0, 0.1, 10e3)
    assert thd == pytest.approx(0.01, rel=0.02)
    assert not at_edge


def test_linear_filter_gives_the_grid_edge_as_a_lower_bound():
    filter_ = ideal(linear(span=0.06, low=0.1, high=1.1))
    amplitude, at_edge = filter_.amplitude_at_distortion(1.0, 0.1, 10e3)
    assert at_edge
    # the output may swing from 0.1 to 1.1 V about 0.6 V, less the error the grid must also hold
    assert 0.4 < amplitude <= 0.5
    thd, _ = filter_.distortion(amplitude, 1.0, 0.1, 10e3)
    assert thd < 0.01


# Missing or garbled parameters
@pytest.mark.parametrize("name, value", [("c_ota", float("nan")), ("capacitance", "40p"), ("z_b2", None),
                                         ("r_s1", -1.0), ("vos_b2", float("inf"))])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(model.ParameterError):
        parameters(**{name: value})


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        model.Parameters(capacitance=CAP, c_ota=0.0, z_b2=0.0, r_s1=0.0, r_s2=0.0, vos_b2=0.0, q_injection=0.0, temperature=27)


def test_grid_with_a_hole_fails():
    error = np.repeat(np.linspace(-0.06, 0.06, 7), 2)
    output = np.tile([0.55, 0.65], 7)
    current = GM * error
    with pytest.raises(model.ParameterError):
        model.Transconductor.from_samples(error[:-1], output[:-1], current[:-1])


def test_grid_from_samples_keeps_values():
    error = np.repeat(np.linspace(-0.06, 0.06, 7), 2)
    output = np.tile([0.55, 0.65], 7)
    grid = model.Transconductor.from_samples(error, output, GM * error + 1e-9 * output)
    assert grid.gm(0.0, 0.6) == pytest.approx(GM, rel=1e-6)
    assert grid.output_slope(0.0, 0.6) == pytest.approx(1e-9, rel=1e-6)


def test_leaving_the_grid_fails():
    with pytest.raises(model.ParameterError):
        linear()(0.1, 0.6)


def test_non_monotonic_follower_fails():
    with pytest.raises(model.ParameterError):
        model.Follower([0.1, 0.2, 0.3, 0.4], [0.1, 0.25, 0.2, 0.4])
