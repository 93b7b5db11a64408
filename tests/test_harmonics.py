import numpy as np
import pytest

from mapquad import MeasurementError, spectrum, watts_to_dbm

F0 = 15e9
GHZ = 1e9


def uniform_time(duration=2.5e-9, step=0.25e-12):
    return np.arange(int(round(duration / step)) + 1) * step


def jittered_time(duration=2.5e-9, step=0.5e-12, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(2 * duration / step)) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= duration]


def tones(t, levels):
    # levels: frequency in Hz to (peak volts, phase)
    v = np.zeros_like(t)
    for f, (amplitude, phase) in levels.items():
        v += amplitude * np.cos(2 * np.pi * f * t + phase)
    return v


def test_dbm_of_known_powers():
    assert watts_to_dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
    assert watts_to_dbm(1e-4) == pytest.approx(-10.0, abs=1e-12)
    assert watts_to_dbm(0.0) == -300.0
    with pytest.raises(MeasurementError):
        watts_to_dbm(float("nan"))


@pytest.mark.parametrize("make_time", [uniform_time, jittered_time])
def test_known_tone_level(make_time):
    t = make_time()
    v = tones(t, {60 * GHZ: (0.1, 0.4)}) + 0.3
    analysis = spectrum(t, v, F0)
    # 0.1 V peak into 50 ohm is 0.1 mW
    assert analysis.tone_dbm(60 * GHZ) == pytest.approx(-10.0, abs=0.05)
    assert analysis.tone_dbm(60 * GHZ) == pytest.approx(-10.0, abs=1e-3)
    assert analysis.amplitude(60 * GHZ) == pytest.approx(0.1, rel=1e-4)
    assert analysis.amplitude(0.0) == pytest.approx(0.3, rel=1e-6)
    assert analysis.tone_dbm(0.0) == pytest.approx(10 * np.log10(0.09 / 50 / 1e-3), abs=1e-4)


def test_load_scales_power():
    t = uniform_time()
    v = tones(t, {60 * GHZ: (0.1, 0.0)})
    assert spectrum(t, v, F0, load=100.0).tone_dbm(60 * GHZ) == pytest.approx(-13.0103, abs=1e-3)


@pytest.mark.parametrize("first, second", [(30.0, 42.0), (42.0, 30.0)])
def test_spurs_of_unequal_size_both_orders(first, second):
    t = jittered_time()
    carrier = 0.2
    v = tones(
        t,
        {
            60 * GHZ: (carrier, 0.0),
            15 * GHZ: (carrier * 10 ** (-first / 20), 1.0),
            45 * GHZ: (carrier * 10 ** (-second / 20), 2.0),
        },
    )
    analysis = spectrum(t, v, F0)
    assert analysis.dbc(15 * GHZ, 60 * GHZ) == pytest.approx(first, abs=0.05)
    assert analysis.dbc(45 * GHZ, 60 * GHZ) == pytest.approx(second, abs=0.05)
    worst_f, worst = analysis.worst_spur([15 * GHZ, 30 * GHZ, 45 * GHZ, 75 * GHZ], 60 * GHZ)
    assert worst == pytest.approx(30.0, abs=0.05)
    assert worst_f == (15 * GHZ if first < second else 45 * GHZ)
    assert analysis.dbc(30 * GHZ, 60 * GHZ) > 150


def test_non_uniform_steps_give_the_same_answer():
    levels = {60 * GHZ: (0.15, 0.2), 30 * GHZ: (0.004, 1.1), 75 * GHZ: (0.002, -0.5)}
    results = []
    for make_time in (uniform_time, jittered_time):
        t = make_time()
        analysis = spectrum(t, tones(t, levels), F0)
        results.append([analysis.tone_dbm(60 * GHZ), analysis.dbc(30 * GHZ, 60 * GHZ), analysis.dbc(75 * GHZ, 60 * GHZ)])
    np.testing.assert_allclose(results[0], results[1], atol=0.01)


def test_non_harmonic_tone_found():
    t = jittered_time()
    v = tones(t, {60 * GHZ: (0.1, 0.0), 50 * GHZ: (0.1 * 10 ** (-15 / 20), 0.7), 15 * GHZ: (0.01, 0.0)})
    f, dbc = spectrum(t, v, F0).nonharmonic(60 * GHZ)
    assert f == pytest.approx(50 * GHZ)
    assert dbc == pytest.approx(15.0, abs=0.05)


def test_non_harmonic_tone_between_bins_reads_within_scalloping():
    t = jittered_time()
    v = tones(t, {60 * GHZ: (0.1, 0.0), 37.23 * GHZ: (0.1 * 10 ** (-20 / 20), 0.7)})
    f, dbc = spectrum(t, v, F0).nonharmonic(60 * GHZ)
    assert abs(f - 37.23 * GHZ) <= 0.5 * F0 / 30
    assert 20.0 - 1e-6 <= dbc <= 21.5


def test_harmonics_alone_leave_no_non_harmonic_tone():
    t = jittered_time()
    v = tones(t, {60 * GHZ: (0.1, 0.0), 15 * GHZ: (0.05, 0.3), 45 * GHZ: (0.02, 0.1)})
    assert spectrum(t, v, F0).nonharmonic(60 * GHZ)[1] > 80


def test_record_shorter_than_the_periods_fails():
    t = uniform_time(duration=1.9e-9)
    v = tones(t, {60 * GHZ: (0.1, 0.0)})
    with pytest.raises(MeasurementError, match="shorter"):
        spectrum(t, v, F0, periods=30)
    assert spectrum(t, v, F0, periods=28).tone_dbm(60 * GHZ) == pytest.approx(-10.0, abs=1e-3)


def test_only_the_last_periods_are_used():
    t = uniform_time(duration=4e-9)
    v = tones(t, {60 * GHZ: (0.1, 0.0)})
    v[t < 1.9e-9] *= 3.0
    assert spectrum(t, v, F0).tone_dbm(60 * GHZ) == pytest.approx(-10.0, abs=1e-3)


def test_bad_records_fail():
    t = uniform_time()
    v = tones(t, {60 * GHZ: (0.1, 0.0)})
    backwards = t.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(MeasurementError, match="increase"):
        spectrum(backwards, v, F0)
    repeated = t.copy()
    repeated[101] = repeated[100]
    with pytest.raises(MeasurementError, match="increase"):
        spectrum(repeated, v, F0)
    broken = v.copy()
    broken[-5] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        spectrum(t, broken, F0)
    with pytest.raises(MeasurementError):
        spectrum(t, v[:-1], F0)


def test_frequency_off_the_bins_fails():
    t = uniform_time()
    analysis = spectrum(t, tones(t, {60 * GHZ: (0.1, 0.0)}), F0)
    with pytest.raises(MeasurementError, match="resolution"):
        analysis.tone_dbm(60.1 * GHZ)
    with pytest.raises(MeasurementError, match="above"):
        analysis.tone_dbm(300 * GHZ)
