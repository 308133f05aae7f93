import numpy as np
import pytest

from hoardcount import MeasurementError, settling_time

START = 10e-6
FINAL = 0.3
TAU = 20e-6
STEP = 0.1
TOLERANCE = 3e-3


def recovery(time, amplitude=STEP):
    return FINAL + np.where(time < START, 0.0, amplitude * np.exp(-(time - START) / TAU))


def test_exponential_recovery():
    time = np.arange(0, 400e-6, 1e-6) + 0.3e-6

    settled = settling_time(time, recovery(time), FINAL, TOLERANCE, START)

    assert settled == pytest.approx(TAU * np.log(STEP / TOLERANCE), rel=0.005)


def test_negative_step_settles_alike():
    time = np.arange(0, 400e-6, 1e-6) + 0.3e-6

    settled = settling_time(time, recovery(time, -STEP), FINAL, TOLERANCE, START)

    assert settled == pytest.approx(TAU * np.log(STEP / TOLERANCE), rel=0.005)


def test_a_late_excursion_counts():
    time = np.arange(0, 400e-6, 0.5e-6)
    values = recovery(time) + 0.01 * ((time > 200e-6) & (time < 210e-6))

    assert settling_time(time, values, FINAL, TOLERANCE, START) == pytest.approx(210e-6 - START, abs=1e-6)


def test_inside_from_the_start():
    time = np.linspace(0, 100e-6, 101)

    assert settling_time(time, np.full(time.size, FINAL + 1e-3), FINAL, TOLERANCE, START) == 0.0


def test_unsettled_trace_raises():
    time = np.arange(0, 60e-6, 1e-6)

    with pytest.raises(MeasurementError, match="end of the record"):
        settling_time(time, recovery(time), FINAL, TOLERANCE, START)


@pytest.mark.parametrize("time, values", [([], []), (None, None), ([0.0, 1e-6], [FINAL])])
def test_missing_trace_raises(time, values):
    with pytest.raises(MeasurementError):
        settling_time(time, values, FINAL, TOLERANCE, START)


def test_record_that_ends_before_the_start_raises():
    time = np.linspace(0, 5e-6, 51)

    with pytest.raises(MeasurementError, match="no record after"):
        settling_time(time, np.full(time.size, FINAL), FINAL, TOLERANCE, START)
