"""Coherent harmonic analysis of a periodic steady state."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from mapquad.errors import MeasurementError

# powers below this read as FLOOR_DBM, so that a figure is never -inf
FLOOR_W = 1e-33
FLOOR_DBM = -300.0
BIN_TOLERANCE = 1e-6


def watts_to_dbm(power):
    """Convert watts to dBm; powers under FLOOR_W read as FLOOR_DBM."""
    power = float(power)
    if not math.isfinite(power) or power < 0.0:
        raise MeasurementError(f"power {power} W is not a finite non-negative number")
    if power < FLOOR_W:
        return FLOOR_DBM
    return 10.0 * math.log10(power / 1e-3)


def check_record(t, v, name="v"):
    """Return t and v as float arrays after checking they form a usable record."""
    t = np.asarray(t, dtype=np.float64)
    v = np.asarray(v, dtype=np.float64)
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and {name} must be 1-D of equal length, got {t.shape} and {v.shape}")
    if t.size < 4:
        raise MeasurementError(f"record has {t.size} points, need at least 4")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time holds non-finite values")
    if not np.all(np.isfinite(v)):
        raise MeasurementError(f"{name} holds non-finite values")
    steps = np.diff(t)
    if not np.all(steps > 0.0):
        where = int(np.argmin(steps))
        raise MeasurementError(f"time does not increase at point {where + 1} (t = {t[where + 1]:.6g} s)")
    return t, v


def _check_positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise MeasurementError(f"{name} must be a positive number, got {value}")
    return value


def _end_slope(x, y):
    # slope at x[0] of the cubic through the first four points
    scale = x[3] - x[0]
    coefficients = np.polyfit((x[:4] - x[0]) / scale, y[:4], 3)
    return coefficients[2] / scale


def resample(t, v, t_new):
    """Evaluate a clamped cubic spline through (t, v) at t_new.

    For a tone whose period spans s of the longest steps, the error is
    about (5/384) (2 pi / s)^4 of its amplitude: 3e-4 at s = 16, 2e-5 at
    s = 32 (linear interpolation would leave 2e-2 and 5e-3). The end
    slopes come from the cubic through the four end points.
    """
    t_new = np.asarray(t_new, dtype=np.float64)
    span = (t[0], t[-1])
    slack = 1e-9 * (span[1] - span[0])
    if t_new.size and (t_new[0] < span[0] - slack or t_new[-1] > span[1] + slack):
        raise MeasurementError("resampling grid reaches outside the record")
    first = max(int(np.searchsorted(t, t_new[0], side="right")) - 4, 0)
    last = min(int(np.searchsorted(t, t_new[-1], side="left")) + 4, t.size - 1)
    x = t[first:last + 1]
    y = v[first:last + 1]
    n = x.size
    if n < 4:
        raise MeasurementError("too few points to interpolate")
    start = _end_slope(x, y)
    end = _end_slope(x[::-1], y[::-1])
    return CubicSpline(x, y, bc_type=((1, start), (1, end)))(t_new)


@dataclass(frozen=True)
class Spectrum:
    """One-sided spectrum of a record whose bins are f0/periods apart."""

    f0: float
    periods: int
    load: float
    fmax: float
    t_start: float
    t_stop: float
    freqs: np.ndarray
    amplitudes: np.ndarray
    hann_amplitudes: np.ndarray

    @property
    def resolution(self):
        return self.f0 / self.periods

    def bin(self, f):
        """Index of the bin at frequency f, which must be a multiple of f0/periods."""
        f = float(f)
        if not math.isfinite(f) or f < 0.0:
            raise MeasurementError(f"frequency {f} Hz is not a finite non-negative number")
        if f > self.fmax * (1.0 + BIN_TOLERANCE):
            raise MeasurementError(f"{f / 1e9:.6g} GHz is above the analysed range {self.fmax / 1e9:.6g} GHz")
        position = f / self.resolution
        index = round(position)
        if abs(position - index) > BIN_TOLERANCE * max(1.0, position):
            raise MeasurementError(
                f"{f / 1e9:.6g} GHz is not a multiple of the resolution {self.resolution / 1e9:.6g} GHz"
            )
        return int(index)

    def amplitude(self, f):
        """Peak amplitude in volts of the tone at f (the mean at DC)."""
        return float(self.amplitudes[self.bin(f)])

    def tone_dbm(self, f):
        """Power of the tone at f into the load, in dBm."""
        index = self.bin(f)
        amplitude = float(self.amplitudes[index])
        power = amplitude**2 / self.load if index == 0 else amplitude**2 / (2.0 * self.load)
        return watts_to_dbm(power)

    def dbc(self, spur_f, carrier_f):
        """How far the spur at spur_f lies below the carrier, in dB (positive when below)."""
        return self.tone_dbm(carrier_f) - self.tone_dbm(spur_f)

    def worst_spur(self, spur_fs, carrier_f):
        """The spur least far below the carrier, as (frequency, dBc)."""
        spur_fs = list(spur_fs)
        if not spur_fs:
            raise MeasurementError("no spur frequencies given")
        readings = [(float(f), self.dbc(f, carrier_f)) for f in spur_fs]
        return min(readings, key=lambda reading: reading[1])

    def nonharmonic(self, carrier_f, fmin=0.0):
        """The strongest tone above fmin that is not a multiple of f0, as (frequency, dBc).

        Each bin reads the larger of the rectangular and the Hann estimate:
        a tone on a bin reads exactly, a tone between bins reads at most
        1.42 dB low. Hann readings within one bin of a harmonic are left out,
        as Hann spreads every harmonic over its two neighbours.
        """
        carrier = self.tone_dbm(carrier_f)
        index = np.arange(self.amplitudes.size)
        offset = index % self.periods
        low = math.floor(float(fmin) / self.resolution) + 1
        allowed = (offset != 0) & (index >= max(low, 1))
        if not np.any(allowed):
            raise MeasurementError("no bins between the harmonics to search")
        rectangular = np.where(allowed, self.amplitudes, -1.0)
        hann_allowed = allowed & (offset != 1) & (offset != self.periods - 1)
        hann = np.where(hann_allowed, self.hann_amplitudes, -1.0)
        best = np.maximum(rectangular, hann)
        where = int(np.argmax(best))
        power = watts_to_dbm(best[where] ** 2 / (2.0 * self.load))
        return float(self.freqs[where]), carrier - power


def spectrum(t, v, f0, periods=30, load=50.0, fmax=None, points=64, t_stop=None):
    """Spectrum of the `periods` periods of 1/f0 that end at t_stop (default: the record's end).

    The window is resampled on a uniform grid of at least `points` samples
    a period of fmax (default 10 f0) and transformed whole, so every
    multiple of f0/periods falls on a bin.
    """
    t, v = check_record(t, v)
    f0 = _check_positive(f0, "f0")
    load = _check_positive(load, "load")
    if isinstance(periods, bool) or int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)
    fmax = 10.0 * f0 if fmax is None else _check_positive(fmax, "fmax")
    if int(points) != points or points < 4:
        raise MeasurementError(f"points must be a whole number of at least 4, got {points}")
    per_period = int(math.ceil(points * fmax / f0))
    duration = periods / f0
    if t_stop is None:
        t_stop = float(t[-1])
    else:
        t_stop = float(t_stop)
        if not math.isfinite(t_stop) or t_stop > t[-1] + 1e-9 * duration:
            raise MeasurementError(f"window end {t_stop * 1e9:.6g} ns is not inside the record")
        t_stop = min(t_stop, float(t[-1]))
    t_start = t_stop - duration
    if t_start < t[0] - 1e-9 * duration:
        raise MeasurementError(
            f"record spans {(t[-1] - t[0]) * 1e9:.6g} ns, shorter than {periods} periods "
            f"of {f0 / 1e9:.6g} GHz ({duration * 1e9:.6g} ns)"
        )
    t_start = max(t_start, float(t[0]))
    count = periods * per_period
    grid = t_stop - duration + np.arange(count) * (duration / count)
    grid[0] = max(grid[0], t[0])
    samples = resample(t, v, grid)

    top = int(math.floor(fmax / f0 * periods + BIN_TOLERANCE))
    rectangular = np.fft.rfft(samples)[: top + 1] / count
    amplitudes = 2.0 * np.abs(rectangular)
    amplitudes[0] = abs(rectangular[0].real)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    hann_amplitudes = 4.0 * np.abs(np.fft.rfft(samples * window)[: top + 1] / count)
    freqs = np.arange(top + 1) * (f0 / periods)
    return Spectrum(
        f0=f0,
        periods=periods,
        load=load,
        fmax=float(freqs[-1]),
        t_start=t_start,
        t_stop=t_stop,
        freqs=freqs,
        amplitudes=amplitudes,
        hann_amplitudes=hann_amplitudes,
    )
