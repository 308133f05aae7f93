"""Baseline, peak, peaking time and undershoot of shaped pulses."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from ._checks import paired_arrays, real_array
from .errors import MeasurementError

POLARITIES = {"positive": 1.0, "negative": -1.0}
# ngspice may end a run a rounding error short of its stop time
END_SLACK_S = 1e-12


@dataclass(frozen=True)
class Pulse:
    """Figures of one pulse, in the units of the trace."""

    baseline: float
    amplitude: float
    peak_time: float
    peaking_time: float


@dataclass(frozen=True)
class Dip:
    """Lowest point of a trace under a level, after the pulse numbered ``pulse``."""

    depth: float
    time: float
    pulse: int


def baseline(time, values, before, start=None):
    """Mean of the samples taken before ``before`` (and from ``start`` on)."""
    time, values = _trace(time, values)
    selected = time < before
    if start is not None:
        selected &= time >= start
    if not np.any(selected):
        raise MeasurementError(f"no sample lies before {before:g} s to take a baseline from")
    return float(np.mean(values[selected]))


def peak(time, values, polarity="positive", baseline=0.0, start=None, stop=None):
    """Amplitude above ``baseline`` and time of the extremum of a pulse.

    The amplitude is positive for a pulse that goes the way of ``polarity``.
    The extremum is refined by a cubic spline through the seven samples
    around the largest one, which resolves it well below the sample step.
    """
    time, values = _trace(time, values)
    sign = _sign(polarity)
    selected = np.ones(time.size, dtype=bool)
    if start is not None:
        selected &= time >= start
    if stop is not None:
        selected &= time <= stop
    indices = np.flatnonzero(selected)
    if indices.size < 3:
        raise MeasurementError(f"{indices.size} samples lie in the peak search window, at least 3 are needed")

    signed = sign * values
    index = indices[np.argmax(signed[indices])]
    if index in (indices[0], indices[-1]):
        raise MeasurementError(
            f"the {polarity} extremum lies on the edge of the search window (t = {time[index]:g} s), "
            "so no peak is resolved"
        )

    low, high = max(index - 3, 0), min(index + 4, time.size)
    window_time, first = np.unique(time[low:high], return_index=True)
    window_values = signed[low:high][first]
    spline = CubicSpline(window_time, window_values)
    candidates = [time[index]]
    for root in spline.derivative().roots(extrapolate=False):
        if time[index - 1] <= root <= time[index + 1]:
            candidates.append(float(root))
    heights = spline(candidates)
    best = int(np.argmax(heights))
    return float(heights[best] - sign * baseline), float(candidates[best])


def peaking_time(time, values, injection, polarity="positive", stop=None):
    """Time from the charge injection to the peak of the pulse."""
    _, peak_time = peak(time, values, polarity, start=injection, stop=stop)
    return peak_time - injection


def measure_pulse(time, values, injection, polarity="positive", stop=None, baseline_start=None):
    """Baseline before ``injection``, then amplitude and peaking time after it."""
    level = baseline(time, values, injection, baseline_start)
    amplitude, peak_time = peak(time, values, polarity, level, injection, stop)
    return Pulse(level, amplitude, peak_time, peak_time - injection)


def undershoot(time, values, level, injections, stop, search=3e-6):
    """Largest distance of a positive pulse train below ``level`` outside its pulses.

    Each pulse is left out up to its own peak, found within ``search`` of its
    injection. Its window then runs to the next injection, and the last one to
    ``stop``. Past the peak the pulse lies above the baseline that it rides on,
    so it can only make the dip smaller. The depth is positive below ``level``
    and zero when the trace never goes under it.
    """
    time, values = _trace(time, values)
    injections = real_array(injections, "injections")
    if np.any(np.diff(injections) <= 0):
        raise MeasurementError("injections must increase")
    if time[0] > injections[0] or time[-1] < stop - END_SLACK_S:
        raise MeasurementError(
            f"the trace runs from {time[0]:g} to {time[-1]:g} s, so it does not cover "
            f"{injections[0]:g} to {stop:g} s"
        )
    if stop <= injections[-1]:
        raise MeasurementError(f"the last injection at {injections[-1]:g} s is not before the end at {stop:g} s")

    ends = np.append(injections[1:], stop)
    lowest = None
    for number, (injection, end) in enumerate(zip(injections, ends)):
        _, peak_time = peak(time, values, "positive", start=injection, stop=min(injection + search, end))
        closing = time <= end if number == injections.size - 1 else time < end
        index = np.flatnonzero((time >= peak_time) & closing)
        if index.size == 0:
            raise MeasurementError(f"no sample lies between the peak at {peak_time:g} s and {end:g} s")
        low = index[np.argmin(values[index])]
        if lowest is None or values[low] < values[lowest[0]]:
            lowest = (low, number)

    low, number = lowest
    return Dip(max(0.0, float(level - values[low])), float(time[low]), number)


def _sign(polarity):
    if polarity not in POLARITIES:
        raise MeasurementError(f"polarity must be 'positive' or 'negative', not {polarity!r}")
    return POLARITIES[polarity]


def _trace(time, values):
    time, values = paired_arrays(time, values, ("time", "values"))
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease along the trace")
    return time, values
