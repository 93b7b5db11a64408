"""Measurements on ngspice transient results for the Mapquad benches."""

from mapquad.errors import MeasurementError
from mapquad.harmonics import Spectrum, spectrum, watts_to_dbm
from mapquad.measure import (
    Drift,
    Envelope,
    carrier_envelope,
    check_settled,
    final_level,
    flatness,
    max_of,
    mean_power_dbm,
    phasor,
    return_loss_db,
    saturation_margin,
    settling_after,
    settling_time,
    time_average,
    window_drift,
    zero_crossing_frequency,
)
from mapquad.rawfile import read_raw, read_raw_plots

__all__ = [
    "Drift",
    "Envelope",
    "MeasurementError",
    "Spectrum",
    "carrier_envelope",
    "check_settled",
    "final_level",
    "flatness",
    "max_of",
    "mean_power_dbm",
    "phasor",
    "read_raw",
    "read_raw_plots",
    "return_loss_db",
    "saturation_margin",
    "settling_after",
    "settling_time",
    "spectrum",
    "time_average",
    "watts_to_dbm",
    "window_drift",
    "zero_crossing_frequency",
]
