"""Parameters of the chain model from block runs, and the counting of the model's comparator outputs."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

from ._checks import paired_arrays, real_array
from .errors import MeasurementError

# a fit whose rms residual exceeds this share of the response's peak is not a first-order stage
FIT_LIMIT_PCT = 5.0
GRID_POINTS = 2000


@dataclass(frozen=True)
class StageFit:
    """Gain and time constants of one fitted stage, with the fit's rms residual in percent of the peak."""

    gain: float
    tau: float
    second_tau: float
    residual_pct: float


@dataclass(frozen=True)
class Recovery:
    """Exponential settling of a signal towards final: final + amplitude * exp(-(t - start) / tau)."""

    tau: float
    amplitude: float
    final: float


def _window(time, signals, start, stop, names):
    time = real_array(time, "time", minimum=8)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    arrays = []
    for values, name in zip(signals, names):
        _, values = paired_arrays(time, values, ("time", name))
        arrays.append(values)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    grid = np.linspace(start, stop, GRID_POINTS)
    return grid, [np.interp(grid, time, values) for values in arrays]


def _in_steps(polynomial, step):
    # s in units of the grid step, because time constants in seconds leave the conversion ill-conditioned
    polynomial = np.asarray(polynomial, dtype=float)
    return polynomial / step ** np.arange(len(polynomial) - 1, -1, -1)


def _bilinear(polynomial, order):
    # s = 2 (1 - 1/z) / (1 + 1/z) in grid steps, each power of s times (1 + 1/z)^order, as coefficients of 1/z
    result = np.zeros(order + 1)
    for power, coefficient in enumerate(polynomial[::-1]):
        term = np.array([coefficient * 2.0**power])
        for _ in range(power):
            term = np.convolve(term, [1.0, -1.0])
        for _ in range(order - power):
            term = np.convolve(term, [1.0, 1.0])
        result += term
    return result


def _response(numerator, denominator, grid, stimulus):
    # the grid is fine against every time constant fitted, so the bilinear transform is exact enough; it is
    # written out here because scipy's state-space route was too noisy in the parameters for the fit's
    # finite-difference steps
    step = grid[1] - grid[0]
    numerator, denominator = _in_steps(numerator, step), _in_steps(denominator, step)
    order = len(denominator) - 1
    numerator_z, denominator_z = _bilinear(numerator, order), _bilinear(denominator, order)
    return lfilter(numerator_z / denominator_z[0], denominator_z / denominator_z[0], stimulus - stimulus[0])


def _fit(grid, stimulus, response, system, guess, spreads=None):
    """Least-squares fit of a linear system's parameters, started from guess and from each spread of it."""
    if np.ptp(stimulus) <= 0:
        raise MeasurementError("the stimulus does not move in the fit window")
    span = np.max(np.abs(response))
    if span <= 0:
        raise MeasurementError("the response does not move in the fit window")
    scales = np.asarray(guess, dtype=float)

    def residual(scaled):
        numerator, denominator = system(scaled * scales)
        return (_response(numerator, denominator, grid, stimulus) - response) / span

    best = None
    for start in [np.ones(len(scales))] + [np.asarray(spread, dtype=float) for spread in spreads or []]:
        result = least_squares(residual, start, bounds=(np.full(len(scales), 1e-6), np.full(len(scales), np.inf)))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError("the stage fit did not converge")
    values = best.x * scales
    residual_pct = 100 * math.sqrt(np.mean(best.fun**2))
    if residual_pct > FIT_LIMIT_PCT:
        raise MeasurementError(f"the stage fit leaves {residual_pct:.1f} % rms of the peak, so the response is not that stage's")
    return values, residual_pct


def _centroid(grid, values):
    weight = np.abs(values)
    return float(np.sum(grid * weight) / np.sum(weight))


def fit_integrator(time, stimulus, response, start, stop):
    """Inverting first-order stage, response = -gain / (1 + s tau) * stimulus, both from their own baseline.

    A stage that does not invert gives a negative area ratio and raises.
    """
    grid, (stimulus, response) = _window(time, (stimulus, response), start, stop, ("stimulus", "response"))
    area_in, area_out = np.trapezoid(stimulus, grid), np.trapezoid(response, grid)
    if area_in == 0 or -area_out / area_in <= 0:
        raise MeasurementError("the response does not invert the stimulus")
    gain = -area_out / area_in
    tau = max(_centroid(grid, response) - _centroid(grid, stimulus), (stop - start) / GRID_POINTS)
    values, residual = _fit(grid, stimulus, response, lambda p: ([-p[0]], [p[1], 1.0]), (gain, tau), [(1, 0.3), (1, 3)])
    return StageFit(values[0], values[1], 0.0, residual)


def fit_charge_step(time, charge, response, start, stop, inverting=False):
    """Charge step into a decaying output, response = gain s tau / ((1 + s tau) (1 + s rise)) * charge.

    gain is in volts per coulomb, negated for an inverting stage, tau is the decay and second_tau the rise,
    the shorter of the two.
    A response of the other sign raises.
    """
    grid, (charge, response) = _window(time, (charge, response), start, stop, ("charge", "response"))
    step = charge[-1] - charge[0]
    if step == 0:
        raise MeasurementError("the injected charge does not change in the fit window")
    sign = -1.0 if inverting else 1.0
    top = int(np.argmax(np.abs(response)))
    gain = sign * response[top] / step
    if gain <= 0:
        raise MeasurementError("the response has the wrong sign for the injected charge")
    tail = np.abs(response[top:])
    below = np.nonzero(tail < abs(response[top]) / math.e)[0]
    tau = (grid[top + below[0]] - grid[top]) if below.size else (stop - grid[top])
    rise = max((grid[top] - grid[0]) / 5, (stop - start) / GRID_POINTS)

    def system(p):
        gain, tau, rise = p
        return [sign * gain * tau, 0.0], [tau * rise, tau + rise, 1.0]

    # the decay can be far longer than the window, so the fit also starts from longer and shorter ones
    spreads = [(1, factor, rise_factor) for factor in (0.3, 3, 10) for rise_factor in (0.3, 1, 3, 10)]
    (gain, tau, rise), residual = _fit(grid, charge, response, system, (gain, tau, rise), spreads)

    # the two poles can trade places with the gain scaled, so the longer one is always called the decay
    if rise > tau:
        gain, tau, rise = gain * tau / rise, rise, tau
    return StageFit(gain, tau, rise, residual)


def fit_recovery(time, values, start, stop):
    """Exponential settling after start, fitted over start to stop."""
    time, values = paired_arrays(time, values, ("time", "values"), minimum=8)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 or time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the record does not cover {start:g} to {stop:g} s")
    t, v = time[inside] - start, values[inside]
    final = v[-1]
    amplitude = v[0] - final
    if amplitude == 0:
        raise MeasurementError("the signal does not settle in the window")
    span = abs(amplitude)

    def residual(p):
        tau, amplitude, final = p
        return (final + amplitude * np.exp(-t / tau) - v) / span

    result = least_squares(residual, (t[-1] / 3, amplitude, final), bounds=((t[1], -np.inf, -np.inf), (np.inf,) * 3))
    tau, amplitude, final = result.x
    if 100 * math.sqrt(np.mean(result.fun**2)) > FIT_LIMIT_PCT:
        raise MeasurementError("the settling is not exponential")
    if tau > 10 * t[-1]:
        raise MeasurementError(f"the settling time constant {tau:g} s is far beyond the window")
    return Recovery(float(tau), float(amplitude), float(final))


def slope(time, values, start, stop):
    """Least-squares slope of values over start to stop, in units per second."""
    time, values = paired_arrays(time, values, ("time", "values"), minimum=3)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples lie within {start:g} to {stop:g} s")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def edges(time, values, level):
    """Times of the rising and of the falling crossings of level, linearly interpolated."""
    time, values = paired_arrays(time, values, ("time", "values"), minimum=2)
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = [], []
    for index in change:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(crossing)
    return np.array(rising), np.array(falling)


def trip_points(time, stimulus, output, level):
    """Stimulus at the output's first rising and first falling crossing of level, for a ramp up then down."""
    time, stimulus = paired_arrays(time, stimulus, ("time", "stimulus"), minimum=2)
    rising, falling = edges(time, output, level)
    if rising.size != 1 or falling.size != 1:
        raise MeasurementError(
            f"the comparator switched {rising.size} times up and {falling.size} times down, once each expected"
        )
    if falling[0] < rising[0]:
        raise MeasurementError("the comparator fell before it rose, so the ramp or the output is inverted")
    return float(np.interp(rising[0], time, stimulus)), float(np.interp(falling[0], time, stimulus))


def window_pulses(time, low, high, level):
    """Low-comparator pulses as (rise, fall, counted), counted when no rising edge of high lies within it."""
    time, low = paired_arrays(time, low, ("time", "low"), minimum=2)
    _, high = paired_arrays(time, high, ("time", "high"), minimum=2)
    if low[0] > level or low[-1] > level:
        raise MeasurementError("the low comparator is high at an end of the record, so a pulse is cut")
    rising, falling = edges(time, low, level)
    if rising.size != falling.size or np.any(falling < rising):
        raise MeasurementError("the low comparator's edges do not pair up")
    high_rising, _ = edges(time, high, level)
    pulses = []
    for start, stop in zip(rising, falling):
        vetoed = np.any((high_rising >= start) & (high_rising <= stop))
        pulses.append((float(start), float(stop), not vetoed))
    return pulses


def count_window_hits(time, low, high, level):
    """Window hits as the channel's logic counts them: low pulses during which high never rose."""
    return sum(1 for _, _, counted in window_pulses(time, low, high, level) if counted)


def lost_percent(injected, counted):
    if injected <= 0:
        raise MeasurementError("no hit was injected")
    return 100.0 * (injected - counted) / injected


def counted_fraction(time, low, injections, window, level):
    """Share of the injections that a rising edge of low follows within window."""
    rising, _ = edges(time, low, level)
    injections = real_array(injections, "injections")
    if injections[-1] + window > np.max(time):
        raise MeasurementError("the record ends inside the last injection's window")
    hits = 0
    for start in injections:
        if np.any((rising >= start) & (rising <= start + window)):
            hits += 1
    return hits / injections.size


def noise_sigma(rms_target, transfer_frequency, transfer, sample_time):
    """Standard deviation of a sampled white source, held for sample_time, that gives rms_target at the output.

    transfer is the output's complex or magnitude response per volt of the source over transfer_frequency (Hz).
    A held sequence of variance s2 has a one-sided density of 2 s2 sample_time well below 1/sample_time.
    """
    frequency, gain = paired_arrays(transfer_frequency, np.abs(transfer), ("frequency", "transfer"), minimum=4)
    if rms_target <= 0 or not math.isfinite(rms_target):
        raise MeasurementError(f"the noise target {rms_target!r} is not a positive number")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the transfer frequencies do not increase")
    bandwidth = np.trapezoid(gain**2, frequency)
    if bandwidth <= 0:
        raise MeasurementError("the noise input does not reach the output")
    return rms_target / math.sqrt(2 * sample_time * bandwidth)
