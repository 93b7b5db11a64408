"""Measurements on ngspice transient results for the Mapquad benches."""

from mapquad.errors import MeasurementError
from mapquad.harmonics import Spectrum, spectrum, watts_to_dbm
from mapquad.measure import (
    Envelope,
    carrier_envelope,
    flatness,
    max_of,
    mean_power_dbm,
    settling_time,
    time_average,
    zero_crossing_frequency,
)
from mapquad.rawfile import read_raw, read_raw_plots

__all__ = [
    "Envelope",
    "MeasurementError",
    "Spectrum",
    "carrier_envelope",
    "flatness",
    "max_of",
    "mean_power_dbm",
    "read_raw",
    "read_raw_plots",
    "settling_time",
    "spectrum",
    "time_average",
    "watts_to_dbm",
    "zero_crossing_frequency",
]
