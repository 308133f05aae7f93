"""Settling of a trace towards a known final value."""

import numpy as np

from ._checks import paired_arrays
from .errors import MeasurementError


def settling_time(time, values, final, tolerance, start):
    """Time from ``start`` until the trace is within ``tolerance`` of ``final`` for the rest of the record.

    The entry into the band is interpolated between the last sample outside it
    and the next one. A trace that is outside the band at its last sample has
    not settled, and raises.
    """
    time, values = paired_arrays(time, values, ("time", "values"), minimum=2)
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease along the trace")
    if tolerance <= 0:
        raise MeasurementError(f"the tolerance must be positive, not {tolerance!r}")
    after = np.flatnonzero(time >= start)
    if after.size < 2 or time[0] > start:
        raise MeasurementError(f"the trace from {time[0]:g} to {time[-1]:g} s holds no record after {start:g} s")

    error = np.abs(values[after] - final)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == after.size - 1:
        raise MeasurementError(
            f"the trace is still {values[after[-1]] - final:+.4g} from its final value at the end of the record "
            f"({time[-1]:g} s), outside the tolerance of {tolerance:g}"
        )

    early, late = after[last], after[last + 1]
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[early] + share * (time[late] - time[early]) - start)
