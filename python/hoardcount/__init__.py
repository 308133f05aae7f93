"""Measurements for the hoardcount benches.

See README.md beside this file for the functions and their units.
"""

from .bench import check_corner, check_transistors, emit, run_directory
from .errors import HoardcountError, MeasurementError, MissingVariableError, RawFileError
from .linearity import Linearity, fit_linearity
from .model_fit import (
    Recovery,
    StageFit,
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
    window_pulses,
)
from .noise import (
    MILLIVOLT_PER_FEMTOCOULOMB,
    enc_electrons,
    enc_electrons_from_mv_per_fc,
    integrated_rms,
    volts_per_coulomb,
)
from .pulse import Dip, Pulse, baseline, measure_pulse, peak, peaking_time, undershoot
from .raw import Plot, read_plot, read_raw, read_wrdata
from .scurve import Scurve, fit_scurve, scurve
from .settling import settling_time
from .worst import TieWarning, Worst, pick_worst

__all__ = [
    "check_corner",
    "check_transistors",
    "emit",
    "run_directory",
    "Dip",
    "HoardcountError",
    "Linearity",
    "MILLIVOLT_PER_FEMTOCOULOMB",
    "MeasurementError",
    "MissingVariableError",
    "Plot",
    "Pulse",
    "RawFileError",
    "Recovery",
    "Scurve",
    "StageFit",
    "TieWarning",
    "Worst",
    "baseline",
    "count_window_hits",
    "counted_fraction",
    "edges",
    "enc_electrons",
    "enc_electrons_from_mv_per_fc",
    "fit_charge_step",
    "fit_integrator",
    "fit_linearity",
    "fit_recovery",
    "fit_scurve",
    "integrated_rms",
    "lost_percent",
    "measure_pulse",
    "noise_sigma",
    "peak",
    "peaking_time",
    "pick_worst",
    "read_plot",
    "read_raw",
    "read_wrdata",
    "scurve",
    "settling_time",
    "slope",
    "trip_points",
    "undershoot",
    "volts_per_coulomb",
    "window_pulses",
]
