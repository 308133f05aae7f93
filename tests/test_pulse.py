import numpy as np
import pytest

from hoardcount import MeasurementError, baseline, measure_pulse, peak, peaking_time, undershoot

TAU = 500e-9 / 3
INJECTION = 1.0e-6


def crrc3(time, amplitude, injection=INJECTION, level=0.0):
    x = np.clip((time - injection) / TAU, 0.0, None)
    return level + amplitude * x**3 * np.exp(-x) / (27 * np.exp(-3))


@pytest.mark.parametrize("step", [5e-9, 7e-9, 10e-9])
@pytest.mark.parametrize("amplitude, polarity", [(0.2, "positive"), (-0.2, "negative")])
def test_crrc3_peak_and_peaking_time(step, amplitude, polarity):
    # the grid offset keeps every sample off the true peak at 1.5 us
    time = np.arange(0, 4e-6, step) + 0.37 * step
    values = crrc3(time, amplitude, level=0.6)

    pulse = measure_pulse(time, values, INJECTION, polarity)

    assert pulse.baseline == pytest.approx(0.6, abs=1e-12)
    assert pulse.amplitude == pytest.approx(0.2, rel=1e-4)
    assert pulse.peaking_time == pytest.approx(500e-9, abs=1e-9)
    assert pulse.peak_time == pytest.approx(INJECTION + 500e-9, abs=1e-9)


def test_uneven_grid():
    generator = np.random.default_rng(11)
    time = np.cumsum(generator.uniform(2e-9, 10e-9, 800))
    values = crrc3(time, 0.05)

    amplitude, peak_time = peak(time, values, start=INJECTION)

    assert amplitude == pytest.approx(0.05, rel=1e-4)
    assert peak_time - INJECTION == pytest.approx(500e-9, abs=1e-9)


def test_peaking_time_follows_injection():
    time = np.arange(0, 4e-6, 8e-9) + 3e-9
    values = crrc3(time, 0.1, injection=1.3e-6)

    assert peaking_time(time, values, 1.3e-6) == pytest.approx(500e-9, abs=1e-9)


def test_wrong_polarity_raises():
    time = np.arange(0, 4e-6, 10e-9)
    values = crrc3(time, -0.2, level=0.6)

    with pytest.raises(MeasurementError, match="edge"):
        measure_pulse(time, values, INJECTION, "positive")
    with pytest.raises(MeasurementError, match="polarity"):
        measure_pulse(time, values, INJECTION, "down")


def test_baseline_stops_before_edge():
    time = np.linspace(0, 2e-6, 201)
    values = np.where(time < 1e-6, 0.45, 0.9)

    assert baseline(time, values, 1e-6) == pytest.approx(0.45)
    assert baseline(time, values, 2e-6, start=1e-6) == pytest.approx(0.9)
    with pytest.raises(MeasurementError, match="before"):
        baseline(time, values, -1e-9)


def test_nan_in_trace_raises():
    time = np.arange(0, 4e-6, 10e-9)
    values = crrc3(time, 0.2)
    values[50] = np.nan

    with pytest.raises(MeasurementError, match="NaN"):
        measure_pulse(time, values, INJECTION)


LEVEL = 0.3
PEAK = 0.206
DEPTH = 0.014
# a slow negative lobe that starts once the pulse has died away, so its depth is exactly DEPTH
LOBE_DELAY = 3e-6
LOBE_RISE = 0.5e-6
LOBE_FALL = 5e-6


def lobe(time, depth, injection=INJECTION):
    x = np.clip(time - injection - LOBE_DELAY, 0.0, None)
    shape = np.exp(-x / LOBE_FALL) - np.exp(-x / LOBE_RISE)
    turn = np.log(LOBE_FALL / LOBE_RISE) * LOBE_RISE * LOBE_FALL / (LOBE_FALL - LOBE_RISE)
    scale = np.exp(-turn / LOBE_FALL) - np.exp(-turn / LOBE_RISE)
    return -depth * shape / scale


def lobe_bottom(injection=INJECTION):
    turn = np.log(LOBE_FALL / LOBE_RISE) * LOBE_RISE * LOBE_FALL / (LOBE_FALL - LOBE_RISE)
    return injection + LOBE_DELAY + turn


def single_pulse(step=10e-9, end=22e-6):
    time = np.arange(0, end, step) + 0.37 * step
    return time, crrc3(time, PEAK, level=LEVEL) + lobe(time, DEPTH)


def test_undershoot_after_one_pulse():
    time, values = single_pulse()

    dip = undershoot(time, values, LEVEL, [INJECTION], 21e-6)

    assert dip.depth == pytest.approx(DEPTH, rel=1e-3)
    assert dip.time == pytest.approx(lobe_bottom(), abs=20e-9)
    assert dip.pulse == 0


def test_undershoot_on_a_coarse_grid():
    time, values = single_pulse(step=200e-9)

    assert undershoot(time, values, LEVEL, [INJECTION], 21e-6).depth == pytest.approx(DEPTH, rel=0.01)


def test_undershoot_is_zero_above_the_level():
    time = np.arange(0, 22e-6, 10e-9)
    values = crrc3(time, PEAK, level=LEVEL) - lobe(time, DEPTH)

    assert undershoot(time, values, LEVEL, [INJECTION], 21e-6).depth == 0.0


def test_undershoot_leaves_out_the_pulse_rise():
    # a dip of 30 mV between the injection and the peak belongs to the pulse itself
    time, values = single_pulse()
    values = values - 0.030 * ((time > INJECTION + 20e-9) & (time < INJECTION + 60e-9))

    assert undershoot(time, values, LEVEL, [INJECTION], 21e-6).depth == pytest.approx(DEPTH, rel=1e-3)


def test_lowest_point_of_a_train():
    period = 40e-6
    injections = [INJECTION + period * k for k in range(5)]
    depths = [0.010, 0.012, 0.021, 0.015, 0.008]
    time = np.arange(0, injections[-1] + period + 1e-6, 10e-9) + 3.7e-9
    values = np.full(time.size, LEVEL)
    for injection, depth in zip(injections, depths):
        values += crrc3(time, PEAK, injection=injection) + lobe(time, depth, injection)

    dip = undershoot(time, values, LEVEL, injections, injections[-1] + period)

    assert dip.depth == pytest.approx(0.021, rel=1e-3)
    assert dip.pulse == 2
    assert dip.time == pytest.approx(lobe_bottom(injections[2]), abs=20e-9)


def test_undershoot_of_a_truncated_trace_raises():
    time, values = single_pulse()
    kept = time < 8e-6

    with pytest.raises(MeasurementError, match="does not cover"):
        undershoot(time[kept], values[kept], LEVEL, [INJECTION], 21e-6)


@pytest.mark.parametrize("time, values", [([], []), (None, None)])
def test_undershoot_of_a_missing_trace_raises(time, values):
    with pytest.raises(MeasurementError):
        undershoot(time, values, LEVEL, [INJECTION], 21e-6)


def test_undershoot_without_a_pulse_raises():
    time = np.arange(0, 22e-6, 10e-9)

    with pytest.raises(MeasurementError, match="edge"):
        undershoot(time, np.full(time.size, LEVEL), LEVEL, [INJECTION], 21e-6)
