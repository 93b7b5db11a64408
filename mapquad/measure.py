"""Time-domain measurements on non-uniformly stepped records."""

import math
from dataclasses import dataclass

import numpy as np

from mapquad.errors import MeasurementError
from mapquad.harmonics import (
    BIN_TOLERANCE,
    FLOOR_DBM,
    FLOOR_W,
    _check_positive,
    check_record,
    resample,
    spectrum,
    watts_to_dbm,
)

# a window is settled when its halves agree this well
SETTLED_TONE_DB = 0.1
SETTLED_SUPPLY = 0.01


def _window(t, t_start, t_stop):
    t_start = float(t[0]) if t_start is None else float(t_start)
    t_stop = float(t[-1]) if t_stop is None else float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise MeasurementError(f"window {t_start:.6g} to {t_stop:.6g} s is empty")
    slack = 1e-9 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasurementError(
            f"window {t_start * 1e9:.6g} to {t_stop * 1e9:.6g} ns reaches outside the record "
            f"{t[0] * 1e9:.6g} to {t[-1] * 1e9:.6g} ns"
        )
    return max(t_start, float(t[0])), min(t_stop, float(t[-1]))


def _clip(t, y, t_start, t_stop):
    # the window's samples with linearly interpolated end points
    inside = (t > t_start) & (t < t_stop)
    edges = np.interp([t_start, t_stop], t, y)
    t_window = np.concatenate(([t_start], t[inside], [t_stop]))
    y_window = np.concatenate(([edges[0]], y[inside], [edges[1]]))
    return t_window, y_window


def _integral(t, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def time_average(t, y, t_start=None, t_stop=None):
    """Time-weighted mean of y over the window (trapezoid rule)."""
    t, y = check_record(t, y, "vector")
    t_start, t_stop = _window(t, t_start, t_stop)
    t_window, y_window = _clip(t, y, t_start, t_stop)
    return _integral(t_window, y_window) / (t_stop - t_start)


def mean_power_dbm(t, v, t_start=None, t_stop=None, load=50.0):
    """Mean of v^2/load over the window in dBm; an exactly silent window reads FLOOR_DBM."""
    t, v = check_record(t, v)
    load = _check_positive(load, "load")
    t_start, t_stop = _window(t, t_start, t_stop)
    t_window, v_window = _clip(t, v, t_start, t_stop)
    return watts_to_dbm(_integral(t_window, v_window * v_window) / (t_stop - t_start) / load)


def zero_crossing_frequency(t, v, t_start=None, t_stop=None, hysteresis=0.1):
    """Frequency from the rising zero crossings of v less its mean over the window.

    A crossing counts only when v has fallen below -hysteresis times its
    peak since the last one, so ripple near zero is not counted twice.
    """
    t, v = check_record(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    if not 0.0 <= hysteresis < 1.0:
        raise MeasurementError(f"hysteresis must be from 0 to below 1, got {hysteresis}")
    t_window, v_window = _clip(t, v, t_start, t_stop)
    v_window = v_window - _integral(t_window, v_window) / (t_stop - t_start)
    peak = float(np.max(np.abs(v_window)))
    if peak == 0.0:
        raise MeasurementError("signal is constant over the window, no zero crossings")
    rising = np.flatnonzero((v_window[:-1] < 0.0) & (v_window[1:] >= 0.0))
    armed = np.flatnonzero(v_window < -hysteresis * peak)
    crossings = []
    last = -1
    for i in rising:
        # an arming sample after the last counted crossing and at or before i
        position = np.searchsorted(armed, last, side="right")
        if position < armed.size and armed[position] <= i:
            crossings.append(i)
            last = i
    if len(crossings) < 3:
        raise MeasurementError(f"{len(crossings)} rising zero crossings in the window, need at least 3")
    i = np.array(crossings)
    times = t_window[i] - v_window[i] * (t_window[i + 1] - t_window[i]) / (v_window[i + 1] - v_window[i])
    return (times.size - 1) / (times[-1] - times[0])


def max_of(vectors):
    """Largest value over a set of vectors."""
    vectors = list(vectors)
    if not vectors:
        raise MeasurementError("no vectors to take the maximum of")
    peaks = []
    for vector in vectors:
        vector = np.asarray(vector, dtype=np.float64)
        if vector.size == 0:
            raise MeasurementError("empty vector")
        if not np.all(np.isfinite(vector)):
            raise MeasurementError("vector holds non-finite values")
        peaks.append(float(np.max(vector)))
    return max(peaks)


def saturation_margin(t, collector, bases, t_start=None, t_stop=None, allowance=0.3):
    """Collector's least over the window less (the bases' peak less the allowance), in volts.

    The architecture's saturation check: a pair's common collector stays above the peak of
    either base less 0.3 V, each taken over the whole window, not at the same instant.
    """
    t, collector = check_record(t, collector, "collector")
    bases = list(bases)
    if not bases:
        raise MeasurementError("no base vectors for the saturation margin")
    t_start, t_stop = _window(t, t_start, t_stop)
    least = float(np.min(_clip(t, collector, t_start, t_stop)[1]))
    peak = max(float(np.max(_clip(*check_record(t, base, "base"), t_start, t_stop)[1])) for base in bases)
    return least - (peak - allowance)


def flatness(values_db):
    """Peak minus least of a list of dB values."""
    values = np.asarray(list(values_db), dtype=np.float64)
    if values.size == 0:
        raise MeasurementError("no values for flatness")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("flatness of non-finite values")
    return float(np.max(values) - np.min(values))


@dataclass(frozen=True)
class Envelope:
    """Carrier power in dBm against time; each point averages one span centred on t."""

    t: np.ndarray
    dbm: np.ndarray
    span: float
    fc: float
    f0: float


def carrier_envelope(t, v, fc, f0, load=50.0, points=64):
    """Power of the tone at fc against time, averaged over one period of f0.

    v is resampled uniformly with a whole number of samples in 1/f0 and at
    least `points` a period of fc, mixed down by exp(-j 2 pi fc t) and
    averaged over exactly 1/f0, which removes every other multiple of f0.
    fc must be a multiple of f0.
    """
    t, v = check_record(t, v)
    fc = _check_positive(fc, "fc")
    f0 = _check_positive(f0, "f0")
    load = _check_positive(load, "load")
    ratio = fc / f0
    if abs(ratio - round(ratio)) > BIN_TOLERANCE * ratio:
        raise MeasurementError(f"carrier {fc / 1e9:.6g} GHz is not a multiple of {f0 / 1e9:.6g} GHz")
    per_period = int(math.ceil(points * ratio))
    centres, mean = _period_means(
        t, f0, per_period, lambda grid: resample(t, v, grid) * np.exp(-2j * np.pi * fc * (grid - t[0])))
    amplitude = 2.0 * np.abs(mean)
    power = amplitude * amplitude / (2.0 * load)
    dbm = np.where(power < FLOOR_W, FLOOR_DBM, 10.0 * np.log10(np.maximum(power, FLOOR_W) / 1e-3))
    return Envelope(t=centres, dbm=dbm, span=1.0 / f0, fc=fc, f0=f0)


def _period_means(t, f0, per_period, sample):
    # running means over one period of f0 on a uniform grid of per_period samples a period, of
    # the values that sample gives on that grid, with the centre of each average
    step = 1.0 / (f0 * per_period)
    count = int(math.floor((t[-1] - t[0]) / step * (1.0 + 1e-12))) + 1
    if count <= per_period:
        raise MeasurementError(f"record is shorter than one period of {f0 / 1e9:.6g} GHz")
    grid = t[0] + np.arange(count) * step
    grid[-1] = min(grid[-1], t[-1])
    total = np.concatenate(([0.0], np.cumsum(sample(grid))))
    mean = (total[per_period:] - total[:-per_period]) / per_period
    return grid[: mean.size] + 0.5 * (per_period - 1) * step, mean


def _segment(envelope, t_event, t_end, final_periods):
    # the envelope points from t_event whose averaging span ends by t_end, and those of the final value
    t = envelope.t
    half = 0.5 * envelope.span
    t_event = float(t_event)
    t_end = float(t_end)
    if not t_end > t_event:
        raise MeasurementError(f"segment end {t_end * 1e9:.6g} ns is not after the event {t_event * 1e9:.6g} ns")
    last_centre = t_end - half
    # the last centre may fall up to a grid step short of the record's end
    slack = 2.0 * (t[1] - t[0]) if t.size > 1 else 0.0
    if t_event < t[0] or last_centre > t[-1] + slack:
        raise MeasurementError(
            f"segment {t_event * 1e9:.6g} to {t_end * 1e9:.6g} ns is not inside the envelope "
            f"{(t[0] - half) * 1e9:.6g} to {(t[-1] + half) * 1e9:.6g} ns"
        )
    final_start = last_centre - final_periods * envelope.span
    if final_start < t_event:
        raise MeasurementError(f"segment is shorter than the {final_periods} periods the final value needs")
    segment = (t >= t_event) & (t <= last_centre + 1e-9 * envelope.span)
    tail = segment & (t >= final_start)
    if np.count_nonzero(tail) < 2:
        raise MeasurementError("too few envelope points for the final value")
    return segment, tail


def _mean_dbm(dbm):
    return watts_to_dbm(float(np.mean(10.0 ** (dbm / 10.0))) * 1e-3)


def final_level(envelope, t_event, t_end, final_periods=10):
    """Mean power in dBm over the last final_periods periods of f0 before t_end."""
    _, tail = _segment(envelope, t_event, t_end, final_periods)
    return _mean_dbm(envelope.dbm[tail])


def settling_time(envelope, t_event, t_end, tol_db=1.0, final_periods=10):
    """Time from t_event after which the envelope stays within tol_db of its final value.

    The final value is final_level's. Only points whose averaging span ends
    by t_end are used. An envelope that never leaves the band after t_event
    (nothing moved) or is still outside it at the last point raises.
    """
    t_event = float(t_event)
    tol_db = _check_positive(tol_db, "tolerance")
    segment, tail = _segment(envelope, t_event, t_end, final_periods)
    final = _mean_dbm(envelope.dbm[tail])
    ts = envelope.t[segment]
    deviation = envelope.dbm[segment] - final
    outside = np.flatnonzero(np.abs(deviation) > tol_db)
    if outside.size == 0:
        raise MeasurementError(
            f"the envelope never leaves {tol_db:g} dB of its final value after {t_event * 1e9:.6g} ns: "
            f"nothing moved at the event"
        )
    j = int(outside[-1])
    if j == ts.size - 1:
        raise MeasurementError(
            f"envelope is {deviation[j]:+.3g} dB off its final value at {ts[j] * 1e9:.6g} ns, "
            f"not settled within {tol_db:g} dB"
        )
    edge = math.copysign(tol_db, deviation[j])
    fraction = (deviation[j] - edge) / (deviation[j] - deviation[j + 1])
    crossing = ts[j] + fraction * (ts[j + 1] - ts[j])
    return max(crossing - t_event, 0.0)


@dataclass(frozen=True)
class Drift:
    """Second half of a window against its first: tone change in dB, relative supply current change."""

    tone_db: float
    supply: float


def window_drift(t, v, supply, f0, harmonic, periods, load=50.0, t_stop=None):
    """How the tone at harmonic*f0 in v and the mean of supply move between the halves of the window.

    The window is the `periods` periods of 1/f0 that end at t_stop (default:
    the record's end); each half holds periods // 2 whole periods, so the
    tone falls on a bin in both.
    """
    t, v = check_record(t, v)
    t, supply = check_record(t, supply, "supply")
    f0 = _check_positive(f0, "f0")
    if isinstance(periods, bool) or int(periods) != periods or periods < 2:
        raise MeasurementError(f"a window split in halves needs at least 2 periods, got {periods}")
    half = int(periods) // 2
    t_stop = float(t[-1]) if t_stop is None else float(t_stop)
    t_mid = t_stop - half / f0
    carrier = harmonic * f0
    first = spectrum(t, v, f0, periods=half, load=load, t_stop=t_mid).tone_dbm(carrier)
    second = spectrum(t, v, f0, periods=half, load=load, t_stop=t_stop).tone_dbm(carrier)
    early = time_average(t, supply, t_mid - half / f0, t_mid)
    late = time_average(t, supply, t_mid, t_stop)
    if not early > 0.0:
        raise MeasurementError(f"mean supply current over the first half of the window is {early:.3g} A, not positive")
    return Drift(tone_db=second - first, supply=(late - early) / early)


def check_settled(drift, tone_db=SETTLED_TONE_DB, supply=SETTLED_SUPPLY):
    """Raise unless the window's halves agree within tone_db and the relative supply change."""
    if not (math.isfinite(drift.tone_db) and math.isfinite(drift.supply)):
        raise MeasurementError(f"window drift is not finite: {drift}")
    if abs(drift.tone_db) > tone_db:
        raise MeasurementError(
            f"window not settled: the tone moves {drift.tone_db:+.3g} dB between its halves (at most {tone_db:g})"
        )
    if abs(drift.supply) > supply:
        raise MeasurementError(
            f"window not settled: the supply current moves {100 * drift.supply:+.3g} % between its halves "
            f"(at most {100 * supply:g} %)"
        )
    return drift


def phasor(t, v, f, t_start, t_stop, points=64):
    """Complex amplitude A of the tone at f over the window, v ~ Re(A exp(j 2 pi f t)).

    The window must hold a whole number of periods of f; it is resampled
    with `points` samples a period and mixed down, so every other multiple
    of f averages out.
    """
    t, v = check_record(t, v)
    f = _check_positive(f, "frequency")
    t_start, t_stop = _window(t, t_start, t_stop)
    cycles = (t_stop - t_start) * f
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > BIN_TOLERANCE * max(1.0, cycles):
        raise MeasurementError(f"window holds {cycles:.6g} periods of {f / 1e9:.6g} GHz, not a whole number")
    count = int(whole) * int(points)
    grid = t_start + np.arange(count) * ((t_stop - t_start) / count)
    samples = resample(t, v, grid)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * f * grid)))


def return_loss_db(t, emf, port, f, t_start, t_stop):
    """Return loss at a port driven by a source of EMF emf behind its reference resistance.

    The incident wave is emf/2 and the reflected one port - emf/2, so
    S11 = 2 port/emf - 1; the loss is -20 log10 |S11|.
    """
    source = phasor(t, emf, f, t_start, t_stop)
    if abs(source) == 0.0:
        raise MeasurementError(f"the source carries no tone at {f / 1e9:.6g} GHz")
    reflection = abs(2.0 * phasor(t, port, f, t_start, t_stop) / source - 1.0)
    if reflection == 0.0:
        raise MeasurementError("the port reflects nothing: the return loss is unbounded")
    return -20.0 * math.log10(reflection)


def settling_after(t, v, supply, fc, f0, t_event, t_final, tone_db=0.1, supply_rel=0.01, load=50.0, points=64):
    """Time from t_event after which the carrier and the supply current stay near their final values.

    The final values are the means over the window t_final = (start, stop):
    the carrier's power, and the supply current. From t_event to the
    window's start, the carrier's envelope (averaged over one period of f0)
    must stay within tone_db and the supply current (likewise averaged)
    within supply_rel of them. A record still outside either band when the
    window starts raises.
    """
    t, v = check_record(t, v)
    t, supply = check_record(t, supply, "supply")
    tone_db = _check_positive(tone_db, "tone tolerance")
    supply_rel = _check_positive(supply_rel, "supply tolerance")
    start, stop = _window(t, *t_final)
    t_event = float(t_event)
    if not t[0] <= t_event < start:
        raise MeasurementError(
            f"event at {t_event * 1e9:.6g} ns is not before the final window at {start * 1e9:.6g} ns")
    envelope = carrier_envelope(t, v, fc, f0, load=load, points=points)
    inside = (envelope.t >= start) & (envelope.t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few envelope points in the final window")
    final_dbm = _mean_dbm(envelope.dbm[inside])
    final_supply = time_average(t, supply, start, stop)
    if not final_supply > 0.0:
        raise MeasurementError(f"mean supply current over the final window is {final_supply:.3g} A, not positive")
    centres, current = _period_means(t, f0, points, lambda grid: resample(t, supply, grid))
    # both on the envelope's grid
    current = np.interp(envelope.t, centres, current)
    span = (envelope.t >= t_event + 0.5 * envelope.span) & (envelope.t <= start)
    ts = envelope.t[span]
    if ts.size < 2:
        raise MeasurementError("no envelope points between the event and the final window")
    outside = (np.abs(envelope.dbm[span] - final_dbm) > tone_db) | (np.abs(current[span] / final_supply - 1.0) > supply_rel)
    where = np.flatnonzero(outside)
    if where.size == 0:
        return 0.0
    j = int(where[-1])
    if j == ts.size - 1:
        raise MeasurementError(f"not settled within {tone_db:g} dB and {100 * supply_rel:g} % when the final window starts")
    return float(ts[j + 1] - t_event)
