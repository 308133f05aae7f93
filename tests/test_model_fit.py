import math

import numpy as np
import pytest
from scipy.signal import lsim

from hoardcount import (
    MeasurementError,
    count_window_hits,
    counted_fraction,
    edges,
    fit_charge_step,
    fit_integrator,
    fit_recovery,
    lost_percent,
    noise_sigma,
    slope,
    trip_points,
)

TIME = np.linspace(0, 5e-6, 5001)
START = 1e-6
GAIN = 1.66
TAU = 150e-9


def cr_pulse(amplitude=-0.117, decay=135e-9):
    after = np.clip(TIME - START, 0, None)
    return np.where(TIME >= START, amplitude * (np.exp(-after / decay) - np.exp(-after / 5e-9)), 0.0)


def integrator(stimulus, gain=GAIN, tau=TAU):
    _, output, _ = lsim(([-gain], [tau, 1.0]), stimulus, TIME)
    return output


def charge_step(charge=5e-15, gain=10e12, tau=2e-6, rise=20e-9, sign=1.0):
    stimulus = np.where(TIME >= START, charge, 0.0)
    _, output, _ = lsim(([sign * gain * tau, 0.0], [tau * rise, tau + rise, 1.0]), stimulus, TIME)
    return stimulus, output


# stage fits

def test_integrator_known_answer():
    stimulus = cr_pulse()

    fit = fit_integrator(TIME, stimulus, integrator(stimulus), 0.9e-6, 4e-6)

    assert fit.gain == pytest.approx(GAIN, rel=0.01)
    assert fit.tau == pytest.approx(TAU, rel=0.01)
    assert fit.residual_pct < 1


def test_integrator_doubled_gain_and_tau():
    stimulus = cr_pulse()

    fit = fit_integrator(TIME, stimulus, integrator(stimulus, 2 * GAIN, 2 * TAU), 0.9e-6, 4e-6)

    assert fit.gain == pytest.approx(2 * GAIN, rel=0.01)
    assert fit.tau == pytest.approx(2 * TAU, rel=0.01)


def test_integrator_that_does_not_invert_fails():
    stimulus = cr_pulse()

    with pytest.raises(MeasurementError, match="invert"):
        fit_integrator(TIME, stimulus, -integrator(stimulus), 0.9e-6, 4e-6)


def test_integrator_garbled_response_fails():
    stimulus = cr_pulse()
    response = integrator(stimulus)
    response[2000:2100] = 0.5

    with pytest.raises(MeasurementError, match="rms"):
        fit_integrator(TIME, stimulus, response, 0.9e-6, 4e-6)


def test_integrator_nan_fails():
    stimulus = cr_pulse()
    response = integrator(stimulus)
    response[10] = np.nan

    with pytest.raises(MeasurementError, match="NaN"):
        fit_integrator(TIME, stimulus, response, 0.9e-6, 4e-6)


def test_integrator_window_outside_record_fails():
    stimulus = cr_pulse()

    with pytest.raises(MeasurementError, match="window"):
        fit_integrator(TIME, stimulus, integrator(stimulus), 0.9e-6, 6e-6)


def test_charge_step_known_answer():
    charge, response = charge_step()

    fit = fit_charge_step(TIME, charge, response, 0.9e-6, 1.5e-6)

    assert fit.gain == pytest.approx(10e12, rel=0.01)
    assert fit.tau == pytest.approx(2e-6, rel=0.05)
    assert fit.second_tau == pytest.approx(20e-9, rel=0.05)


def test_inverting_charge_step():
    charge, response = charge_step(gain=30e12, tau=100e-9, rise=50e-9, sign=-1.0)

    fit = fit_charge_step(TIME, charge, response, 0.9e-6, 4e-6, inverting=True)

    assert fit.gain == pytest.approx(30e12, rel=0.01)
    assert fit.tau == pytest.approx(100e-9, rel=0.01)
    assert fit.second_tau == pytest.approx(50e-9, rel=0.02)


def test_charge_step_with_a_rise_longer_than_its_decay():
    charge, response = charge_step(gain=30e12, tau=50e-9, rise=100e-9, sign=-1.0)

    fit = fit_charge_step(TIME, charge, response, 0.9e-6, 4e-6, inverting=True)

    assert fit.tau == pytest.approx(100e-9, rel=0.02)
    assert fit.second_tau == pytest.approx(50e-9, rel=0.02)
    assert fit.gain == pytest.approx(15e12, rel=0.02)


def test_charge_step_of_the_wrong_sign_fails():
    charge, response = charge_step(sign=-1.0)

    with pytest.raises(MeasurementError, match="wrong sign"):
        fit_charge_step(TIME, charge, response, 0.9e-6, 1.5e-6)
    with pytest.raises(MeasurementError, match="wrong sign"):
        fit_charge_step(TIME, charge, -response, 0.9e-6, 1.5e-6, inverting=True)


def test_charge_step_without_charge_fails():
    _, response = charge_step()

    with pytest.raises(MeasurementError, match="charge"):
        fit_charge_step(TIME, np.zeros_like(TIME), response, 0.9e-6, 1.5e-6)


# holder settling and slew

def test_recovery_known_answer():
    time = np.linspace(0, 30e-6, 3001)
    values = 0.3 + 0.011 * np.exp(-time / 8e-6)

    fit = fit_recovery(time, values, 0, 30e-6)

    assert fit.tau == pytest.approx(8e-6, rel=1e-3)
    assert fit.amplitude == pytest.approx(0.011, rel=1e-3)
    assert fit.final == pytest.approx(0.3, abs=1e-6)


def test_recovery_of_a_ramp_fails():
    time = np.linspace(0, 30e-6, 3001)

    with pytest.raises(MeasurementError):
        fit_recovery(time, 0.3 + 1e3 * time, 0, 30e-6)


def test_slope_known_answer_and_sign():
    time = np.linspace(0, 4e-6, 401)

    assert slope(time, 0.5 - 8e3 * time, 1e-6, 3e-6) == pytest.approx(-8e3, rel=1e-9)
    assert slope(time, 0.5 + 8e3 * time, 1e-6, 3e-6) == pytest.approx(8e3, rel=1e-9)


# comparators

def comparator(stimulus, rise, fall):
    output = np.zeros_like(stimulus)
    state = False
    for index, value in enumerate(stimulus):
        state = value > fall if state else value > rise
        output[index] = 1.2 if state else 0.0
    return output


def test_trip_points_known_answer():
    time = np.linspace(0, 8e-6, 8001)
    ramp = np.interp(time, [0, 2e-6, 5e-6, 8e-6], [0.37, 0.37, 0.43, 0.37])

    rise, fall = trip_points(time, ramp, comparator(ramp, 0.401, 0.391), 0.6)

    assert rise == pytest.approx(0.401, abs=1e-4)
    assert fall == pytest.approx(0.391, abs=1e-4)


def test_inverted_comparator_fails():
    time = np.linspace(0, 8e-6, 8001)
    ramp = np.interp(time, [0, 2e-6, 5e-6, 8e-6], [0.37, 0.37, 0.43, 0.37])
    inverted = 1.2 - comparator(ramp, 0.401, 0.391)

    with pytest.raises(MeasurementError):
        trip_points(time, ramp, inverted, 0.6)


def test_edges_in_order():
    time = np.arange(10.0)
    values = np.array([0, 0, 1, 1, 0, 0, 1, 0, 0, 0], dtype=float)

    rising, falling = edges(time, values, 0.5)

    assert rising == pytest.approx([1.5, 5.5])
    assert falling == pytest.approx([3.5, 6.5])


# window counting

def digital(time, pulses):
    values = np.zeros_like(time)
    for start, stop in pulses:
        values[(time >= start) & (time < stop)] = 1.2
    return values


def test_window_hits_skip_a_vetoed_pulse():
    time = np.linspace(0, 100e-6, 100001)
    low = digital(time, [(10e-6, 11e-6), (30e-6, 31.5e-6), (60e-6, 61e-6)])
    high = digital(time, [(30.3e-6, 30.8e-6)])

    assert count_window_hits(time, low, high, 0.6) == 2


def test_window_hits_ignore_high_outside_low():
    time = np.linspace(0, 100e-6, 100001)
    low = digital(time, [(10e-6, 11e-6), (30e-6, 31e-6)])
    high = digital(time, [(50e-6, 51e-6)])

    assert count_window_hits(time, low, high, 0.6) == 2


def test_window_hits_with_a_cut_pulse_fail():
    time = np.linspace(0, 100e-6, 100001)
    low = digital(time, [(10e-6, 11e-6), (99e-6, 101e-6)])

    with pytest.raises(MeasurementError, match="cut"):
        count_window_hits(time, low, np.zeros_like(time), 0.6)


def test_lost_percent():
    assert lost_percent(400, 361) == pytest.approx(9.75)
    assert lost_percent(400, 400) == 0
    with pytest.raises(MeasurementError):
        lost_percent(0, 0)


def test_counted_fraction():
    time = np.linspace(0, 50e-6, 50001)
    injections = [5e-6, 15e-6, 25e-6, 35e-6]
    low = digital(time, [(5.4e-6, 5.6e-6), (25.4e-6, 25.7e-6)])

    assert counted_fraction(time, low, injections, 2e-6, 0.6) == pytest.approx(0.5)


def test_counted_fraction_past_the_record_fails():
    time = np.linspace(0, 50e-6, 50001)

    with pytest.raises(MeasurementError, match="window"):
        counted_fraction(time, np.zeros_like(time), [5e-6, 49e-6], 2e-6, 0.6)


# noise source

def test_noise_sigma_of_a_first_order_lowpass():
    frequency = np.logspace(0, 10, 20001)
    tau = 150e-9
    transfer = 1 / np.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)

    sigma = noise_sigma(1.4e-3, frequency, transfer, 5e-9)

    # one-sided noise bandwidth of the lowpass is 1 / (4 tau)
    assert sigma == pytest.approx(1.4e-3 / math.sqrt(2 * 5e-9 / (4 * tau)), rel=1e-3)
    assert noise_sigma(2.8e-3, frequency, 2 * transfer, 5e-9) == pytest.approx(sigma, rel=1e-9)


def test_noise_sigma_without_a_target_fails():
    frequency = np.logspace(0, 10, 101)

    with pytest.raises(MeasurementError):
        noise_sigma(0.0, frequency, np.ones_like(frequency), 5e-9)
    with pytest.raises(MeasurementError):
        noise_sigma(float("nan"), frequency, np.ones_like(frequency), 5e-9)
