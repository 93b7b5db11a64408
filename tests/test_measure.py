import math

import numpy as np
import pytest

from mapquad import (
    Drift,
    MeasurementError,
    carrier_envelope,
    check_settled,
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

F0 = 15e9
FC = 60e9


def jittered_time(duration, step, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(2 * duration / step) + 10) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < duration - 0.1 * step], duration)


def test_zero_crossing_frequency_with_spurs():
    t = jittered_time(2.5e-9, 0.5e-12)
    v = (
        0.2 * np.sin(2 * np.pi * FC * t + 0.3)
        + 0.02 * np.sin(2 * np.pi * 15e9 * t)
        + 0.02 * np.sin(2 * np.pi * 45e9 * t + 1.0)
        + 0.01 * np.sin(2 * np.pi * 75e9 * t)
        + 0.5
    )
    f = zero_crossing_frequency(t, v, 0.5e-9, 2.5e-9)
    assert f == pytest.approx(FC, rel=1e-4)


def test_zero_crossing_ripple_counted_once():
    t = np.linspace(0, 1e-9, 20001)
    base = np.sin(2 * np.pi * 10e9 * t)
    ripple = 0.02 * np.sin(2 * np.pi * 500e9 * t)
    assert zero_crossing_frequency(t, base + ripple) == pytest.approx(10e9, rel=1e-3)


def test_zero_crossing_needs_three():
    t = np.linspace(0, 1e-9, 1001)
    v = np.sin(2 * np.pi * 1.5e9 * t)
    with pytest.raises(MeasurementError, match="crossings"):
        zero_crossing_frequency(t, v)
    with pytest.raises(MeasurementError):
        zero_crossing_frequency(t, np.ones_like(t))


def test_mean_power_of_known_tone():
    t = jittered_time(2e-9, 0.5e-12)
    v = 0.1 * np.sin(2 * np.pi * FC * t)
    # whole periods of 60 GHz in the window: mean of v^2 is 0.005 V^2
    assert mean_power_dbm(t, v, 0.5e-9, 1.5e-9) == pytest.approx(-10.0, abs=0.01)
    assert mean_power_dbm(t, v, 0.5e-9, 1.5e-9, load=100) == pytest.approx(-13.0103, abs=0.01)


def test_mean_power_of_silence_reads_the_floor():
    t = np.linspace(0, 1e-9, 101)
    assert mean_power_dbm(t, np.zeros_like(t)) == -300.0


def test_time_average_on_non_uniform_steps():
    # 1 until 0.5, then 3; the second half sampled ten times as densely
    t = np.concatenate((np.linspace(0.0, 0.5, 11), np.linspace(0.5, 1.0, 101)[1:]))
    y = np.where(t <= 0.5, 1.0, 3.0)
    y[10] = 1.0
    exact = (0.5 * 1.0 + 0.5 * 3.0 - 0.5 * 2.0 * 0.005) / 1.0
    assert time_average(t, y) == pytest.approx(exact, rel=1e-12)
    assert np.mean(y) == pytest.approx(2.8, abs=0.05)
    # window ends between samples, interpolated
    assert time_average(t, y, 0.025, 0.975) == pytest.approx((0.475 * 1.0 + 0.475 * 3.0 - 0.005) / 0.95, rel=1e-12)


def test_time_average_of_pulsed_power():
    t = jittered_time(2e-9, 0.5e-12)
    p = 0.02 + 0.01 * np.sin(2 * np.pi * FC * t) ** 2
    assert time_average(t, p, 0.5e-9, 1.5e-9) == pytest.approx(0.025, rel=1e-4)


def test_window_outside_the_record_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError, match="outside"):
        time_average(t, t, -1e-10, 5e-10)
    with pytest.raises(MeasurementError, match="empty"):
        time_average(t, t, 5e-10, 5e-10)


def test_max_of_vectors():
    assert max_of([np.array([0.1, 1.3, 0.2]), np.array([1.45, -3.0]), [0.0]]) == 1.45
    with pytest.raises(MeasurementError):
        max_of([])
    with pytest.raises(MeasurementError):
        max_of([np.array([1.0, np.nan])])


def test_saturation_margin_takes_the_window_alone():
    t = jittered_time(4e-9, 0.5e-12)
    w = 2 * np.pi * t
    # the collector dips to 0.2 V before the window and to 0.8 V inside it
    collector = np.where(t < 2e-9, 1.0 - 0.8 * np.exp(-((t - 1e-9) / 0.1e-9) ** 2), 1.0 + 0.2 * np.cos(w * 30e9))
    bases = [1.0 + 0.3 * np.sin(w * 15e9), 1.0 - 0.25 * np.sin(w * 15e9)]
    # 0.8 - (1.3 - 0.3)
    assert saturation_margin(t, collector, bases, 2e-9, 4e-9) == pytest.approx(-0.2, abs=2e-3)
    assert saturation_margin(t, collector, bases, 2e-9, 4e-9, allowance=0.5) == pytest.approx(0.0, abs=2e-3)
    with pytest.raises(MeasurementError):
        saturation_margin(t, collector, [], 2e-9, 4e-9)
    with pytest.raises(MeasurementError):
        saturation_margin(t, collector, [np.full_like(t, np.nan)], 2e-9, 4e-9)
    with pytest.raises(MeasurementError):
        saturation_margin(t, collector, bases, 2e-9, 5e-9)


def test_flatness():
    assert flatness([-10.0, -8.5, -11.0]) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        flatness([])


def stepped_carrier(t, amplitude):
    return (
        amplitude(t) * np.cos(2 * np.pi * FC * t + 0.5)
        + 0.05 * np.cos(2 * np.pi * F0 * t)
        + 0.03 * np.cos(2 * np.pi * 2 * F0 * t + 1.0)
        + 0.02 * np.cos(2 * np.pi * 3 * F0 * t)
        + 0.2
    )


def test_envelope_reads_the_carrier_alone():
    t = jittered_time(4e-9, 0.5e-12)
    envelope = carrier_envelope(t, stepped_carrier(t, lambda t: np.where(t < 2e-9, 0.1, 0.02)), FC, F0)
    early = (envelope.t > 0.2e-9) & (envelope.t < 1.9e-9)
    late = envelope.t > 2.1e-9
    np.testing.assert_allclose(envelope.dbm[early], -10.0, atol=0.01)
    np.testing.assert_allclose(envelope.dbm[late], -10.0 + 20 * np.log10(0.2), atol=0.02)
    with pytest.raises(MeasurementError, match="multiple"):
        carrier_envelope(t, t, 50e9, F0)


@pytest.mark.parametrize("start, final", [(0.02, 0.1), (0.1, 0.02)])
def test_settling_of_an_exponential(start, final):
    tau = 0.5e-9
    t_event = 2e-9
    t_end = 14e-9

    def amplitude(t):
        after = np.clip(t - t_event, 0.0, None)
        return np.where(t < t_event, start, final + (start - final) * np.exp(-after / tau))

    t = jittered_time(t_end, 1e-12)
    envelope = carrier_envelope(t, stepped_carrier(t, amplitude), FC, F0)
    # amplitude ratio to final reaches 10^(+-1/20) here
    edge = 10 ** (1 / 20) if start > final else 10 ** (-1 / 20)
    expected = tau * math.log((start - final) / (final * (edge - 1.0)))
    measured = settling_time(envelope, t_event, t_end)
    # one-period averaging leaves a few ps of bias, far below the half-period 33 ps
    assert measured == pytest.approx(expected, abs=5e-12)
    looser = tau * math.log((start - final) / (final * (10 ** (math.copysign(3, edge - 1) / 20) - 1.0)))
    assert settling_time(envelope, t_event, t_end, tol_db=3.0) == pytest.approx(looser, abs=5e-12)


def test_settling_of_an_envelope_that_never_moves_fails():
    # a toggle that moves nothing is no settling time of zero
    t = jittered_time(6e-9, 1e-12)
    envelope = carrier_envelope(t, stepped_carrier(t, lambda t: 0.1 + 0 * t), FC, F0)
    with pytest.raises(MeasurementError, match="never leaves"):
        settling_time(envelope, 2e-9, 6e-9)


def test_never_settling_fails():
    t = jittered_time(6e-9, 1e-12)
    # 3 dB swing in the last periods: never within 1 dB
    wobble = lambda t: 0.1 * (1 + 0.4 * np.sin(2 * np.pi * 2.5e9 * t))
    envelope = carrier_envelope(t, stepped_carrier(t, wobble), FC, F0)
    with pytest.raises(MeasurementError, match="settled"):
        settling_time(envelope, 2e-9, 6e-9)


def test_settling_segment_must_fit():
    t = jittered_time(6e-9, 1e-12)
    envelope = carrier_envelope(t, stepped_carrier(t, lambda t: 0.1 + 0 * t), FC, F0)
    with pytest.raises(MeasurementError):
        settling_time(envelope, 2e-9, 7e-9)
    with pytest.raises(MeasurementError):
        settling_time(envelope, 2e-9, 2.3e-9)


def stepped(first, second, supply_first, supply_second, f0=15e9, periods=30):
    t = np.linspace(0.0, 3e-9, 60001)
    t_mid = t[-1] - (periods // 2) / f0
    amplitude = np.where(t < t_mid, first, second)
    v = amplitude * np.cos(2 * np.pi * 4 * f0 * t + 0.4) + 0.01 * np.cos(2 * np.pi * f0 * t)
    supply = np.where(t < t_mid, supply_first, supply_second)
    return t, v, supply


@pytest.mark.parametrize("first, second", [(0.1, 0.12), (0.12, 0.1)])
def test_window_drift_reads_each_half(first, second):
    t, v, supply = stepped(first, second, 10e-3, 10.3e-3)
    drift = window_drift(t, v, supply, 15e9, 4, 30)
    assert drift.tone_db == pytest.approx(20 * math.log10(second / first), abs=0.02)
    assert drift.supply == pytest.approx(0.03, rel=0.01)
    t, v, supply = stepped(first, second, 10.3e-3, 10e-3)
    assert window_drift(t, v, supply, 15e9, 4, 30).supply == pytest.approx(-0.3 / 10.3, rel=0.01)


def test_check_settled_limits_both_ways():
    assert check_settled(Drift(0.09, -0.009)).tone_db == 0.09
    for bad in (Drift(0.11, 0.0), Drift(-0.11, 0.0), Drift(0.0, 0.011), Drift(0.0, -0.011), Drift(math.nan, 0.0)):
        with pytest.raises(MeasurementError):
            check_settled(bad)


def test_window_drift_bad_input():
    t, v, supply = stepped(0.1, 0.1, 0.0, 0.0)
    with pytest.raises(MeasurementError):
        window_drift(t, v, supply, 15e9, 4, 30)
    t, v, supply = stepped(0.1, 0.1, 1e-3, 1e-3)
    with pytest.raises(MeasurementError):
        window_drift(t, v, supply, 15e9, 4, 1)
    with pytest.raises(MeasurementError):
        window_drift(t, v, supply[:-5], 15e9, 4, 30)
    with pytest.raises(MeasurementError):
        window_drift(t[:2000], v[:2000], supply[:2000], 15e9, 4, 30)


# phasor, return loss and settling after a drive step

def tone_record(amplitude, phase, f=15e9, stop=2e-9, step=0.25e-12):
    t = np.arange(0.0, stop + step / 2, step)
    return t, amplitude * np.cos(2 * np.pi * f * t + phase)


def test_phasor_reads_amplitude_and_phase():
    t, v = tone_record(0.3, math.radians(40))
    value = phasor(t, v, 15e9, 0.0, 2e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-5)
    assert math.degrees(np.angle(value)) == pytest.approx(40.0, abs=1e-3)
    # a sine lags the cosine by 90 degrees
    value = phasor(t, 0.3 * np.sin(2 * np.pi * 15e9 * t), 15e9, 0.0, 2e-9)
    assert math.degrees(np.angle(value)) == pytest.approx(-90.0, abs=1e-3)


def test_phasor_ignores_other_harmonics():
    t, v = tone_record(0.3, 0.0)
    v = v + 0.5 * np.cos(2 * np.pi * 30e9 * t) + 0.2
    assert abs(phasor(t, v, 15e9, 0.0, 2e-9)) == pytest.approx(0.3, rel=1e-5)


def test_phasor_needs_whole_periods():
    t, v = tone_record(0.3, 0.0)
    with pytest.raises(MeasurementError):
        phasor(t, v, 15e9, 0.0, 1.98e-9)


@pytest.mark.parametrize(
    "ratio, expected",
    [(2.0 / 3.0, 20 * math.log10(3.0)), (0.25, 20 * math.log10(2.0)), (1.0, 0.0), (0.0, 0.0)],
)
def test_return_loss_of_known_loads(ratio, expected):
    # 100 ohm, 16.7 ohm, open and short behind a 50 ohm source
    t, emf = tone_record(2.0, 0.3)
    assert return_loss_db(t, emf, ratio * emf, 15e9, 0.0, 2e-9) == pytest.approx(expected, abs=1e-6)


def test_return_loss_of_a_reactance():
    # j50 ohm reflects all: port = emf j50 / (50 + j50)
    t, emf = tone_record(2.0, 0.0)
    gain = 1j / (1 + 1j)
    port = 2.0 * abs(gain) * np.cos(2 * np.pi * 15e9 * t + np.angle(gain))
    assert return_loss_db(t, emf, port, 15e9, 0.0, 2e-9) == pytest.approx(0.0, abs=1e-6)


def test_return_loss_of_a_matched_port_or_no_source_fails():
    t, emf = tone_record(2.0, 0.0)
    with pytest.raises(MeasurementError):
        return_loss_db(t, emf, emf / 2, 15e9, 0.0, 2e-9)
    with pytest.raises(MeasurementError):
        return_loss_db(t, 0 * emf, emf / 2, 15e9, 0.0, 2e-9)


def stepped_record(tone_tau, supply_tau, supply_step=0.05, stop=12e-9, event=1e-9):
    t = np.arange(0.0, stop + 0.25e-12, 0.5e-12)
    after = np.clip(t - event, 0.0, None)
    on = (t >= event).astype(float)
    amplitude = 0.4 * on * (1 + 0.2 * np.exp(-after / tone_tau))
    v = amplitude * np.cos(2 * np.pi * 60e9 * t)
    supply = 0.01 * (1 + supply_step * np.exp(-after / supply_tau))
    return t, v, supply


def supply_crossing(tau, step=0.05, event=1e-9, window=(10e-9, 12e-9)):
    # the supply's final value is its mean over the window, a little above the asymptote
    start, stop = (x - event for x in window)
    offset = step * tau / (stop - start) * (math.exp(-start / tau) - math.exp(-stop / tau))
    return tau * math.log(step / (0.01 * (1 + offset) + offset))


def test_settling_after_takes_the_later_of_tone_and_supply():
    # tone within 0.1 dB after 2.85 tau, supply within 1 % after about 1.6 tau
    t, v, supply = stepped_record(1e-9, 2e-9)
    value = settling_after(t, v, supply, 60e9, 15e9, 1e-9, (10e-9, 12e-9))
    assert value == pytest.approx(supply_crossing(2e-9), abs=0.02e-9)
    t, v, supply = stepped_record(1e-9, 0.5e-9)
    value = settling_after(t, v, supply, 60e9, 15e9, 1e-9, (10e-9, 12e-9))
    assert value == pytest.approx(1e-9 * math.log(0.2 / (10 ** 0.005 - 1)), abs=0.02e-9)


def test_settling_after_a_record_still_moving_fails():
    t, v, supply = stepped_record(1e-9, 8e-9, supply_step=0.5)
    with pytest.raises(MeasurementError):
        settling_after(t, v, supply, 60e9, 15e9, 1e-9, (10e-9, 12e-9))
    with pytest.raises(MeasurementError):
        settling_after(t, v, supply, 60e9, 15e9, 11e-9, (10e-9, 12e-9))
