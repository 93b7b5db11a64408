import math
import re
from pathlib import Path

import numpy as np
import pytest

from mapquad import MeasurementError
from mapquad.model import (
    FIN,
    LEVELS_DBM,
    Buffer,
    Chain,
    Coupling,
    Doubler,
    Level,
    Library,
    Passives,
    Timing,
    evaluate,
    fit_buffer,
    fit_chain,
    fit_coupling,
    fit_doubler,
    floor_dbc_hz,
    main,
    measure_blocks,
    measure_chain,
    phase_noise,
    pulse_coefficients,
    pulse_harmonics,
    push_push,
    read_noise,
    source_amplitude,
    spur_levels,
)
from rawwriter import write_raw

ROOT = Path(__file__).resolve().parents[1]


def numeric_pulse(alpha, amplitude=1.0, phase=0.0, points=4096):
    theta = 2 * np.pi * np.arange(points) / points
    return np.maximum(amplitude * (np.cos(theta + phase) - np.cos(alpha)), 0)


def harmonic(samples, n):
    value = np.fft.rfft(samples)[n] / samples.size
    return value.real if n == 0 else 2 * value


@pytest.mark.parametrize("alpha", [0.4, math.pi / 3, math.pi / 2, 2.5, math.pi])
@pytest.mark.parametrize("n", [0, 1, 2, 3, 4, 5])
def test_pulse_coefficients_match_the_transform(alpha, n):
    # a cosine series: every coefficient real, with its sign
    expected = harmonic(numeric_pulse(alpha), n)
    assert abs(expected.imag) < 1e-9
    assert float(pulse_coefficients(alpha, n)) == pytest.approx(expected.real, abs=2e-6)


def test_pulse_coefficients_closed_form():
    # class b: a half-wave rectified cosine; class a: the cosine on its own mean
    assert float(pulse_coefficients(math.pi / 2, 0)) == pytest.approx(1 / math.pi)
    assert float(pulse_coefficients(math.pi / 2, 1)) == pytest.approx(0.5)
    assert float(pulse_coefficients(math.pi / 2, 2)) == pytest.approx(2 / (3 * math.pi))
    assert float(pulse_coefficients(math.pi / 2, 3)) == pytest.approx(0, abs=1e-12)
    assert float(pulse_coefficients(math.pi, 0)) == pytest.approx(1)
    assert float(pulse_coefficients(math.pi, 1)) == pytest.approx(1)
    assert float(pulse_coefficients(math.pi, 2)) == pytest.approx(0, abs=1e-12)
    # 120 degrees of conduction: the second harmonic is largest for a given peak
    alpha = math.radians(60)
    assert float(pulse_coefficients(alpha, 2)) == pytest.approx(math.sqrt(3) / (4 * math.pi))


def test_push_push_doubles_even_and_cancels_odd():
    alpha = math.radians(60)
    for n in (2, 4):
        assert float(push_push(alpha, n)) == pytest.approx(2 * float(pulse_coefficients(alpha, n)))
    for n in (1, 3, 5):
        assert float(push_push(alpha, n)) == 0


def test_half_angle_out_of_range_fails():
    with pytest.raises(MeasurementError):
        pulse_coefficients(4.0, 2)


def unequal_pair(first, second):
    doubler = Doubler(gm=1.0, threshold=0.5, bias_open=0.0, bias_slope=0.0, load_ohm=1.0, passive_ohm=1.0)
    thresholds = np.full((2, 4), 0.5)
    return pulse_harmonics(doubler, 0.0, [{1: first}, {1: -second}], thresholds)


@pytest.mark.parametrize("first, second", [(1.0, 0.6), (0.6, 1.0)])
def test_unequal_pair_against_closed_form(first, second):
    # each side is its own cosine pulse; the second side is driven in antiphase
    current = unequal_pair(first, second)
    alpha_one, alpha_two = math.acos(0.5 / first), math.acos(0.5 / second)
    for n in range(6):
        one = first * float(pulse_coefficients(alpha_one, n))
        two = second * float(pulse_coefficients(alpha_two, n)) * (-1) ** n
        assert current[n].real == pytest.approx(one + two, abs=2e-4)
        assert abs(current[n].imag) < 2e-4


def test_unequal_pair_orders_differ_only_in_odd_sign():
    forward, backward = unequal_pair(1.0, 0.6), unequal_pair(0.6, 1.0)
    assert forward[1].real > 0 > backward[1].real
    assert forward[1].real == pytest.approx(-backward[1].real, rel=1e-3)
    assert forward[2].real == pytest.approx(backward[2].real, rel=1e-3)
    assert forward[2].real > 0


DOUBLER = Doubler(gm=0.03, threshold=0.8, bias_open=0.85, bias_slope=0.4, load_ohm=120.0,
                  passive_ohm=150.0, limit=0.4)


def test_doubler_fit_recovers_its_parameters():
    amplitude = np.array([0.3, 0.45, 0.65])
    vbe = np.array([DOUBLER.bias(a) for a in amplitude])
    idc = np.array([DOUBLER.dc(a, v) for a, v in zip(amplitude, vbe)])
    tone = np.array([DOUBLER.output(a)[0] for a in amplitude])
    fitted = fit_doubler(amplitude, vbe, idc, tone, DOUBLER.passive_ohm)
    assert fitted.gm == pytest.approx(DOUBLER.gm, rel=1e-4)
    assert fitted.threshold == pytest.approx(DOUBLER.threshold, abs=1e-5)
    assert fitted.bias_open == pytest.approx(DOUBLER.bias_open, abs=1e-6)
    assert fitted.bias_slope == pytest.approx(DOUBLER.bias_slope, rel=1e-6)
    assert fitted.load_ohm == pytest.approx(DOUBLER.load_ohm, rel=1e-3)
    assert fitted.limit == pytest.approx(DOUBLER.limit, rel=1e-3)
    assert fitted.loss_db == pytest.approx(20 * math.log10(120 / 150), abs=0.01)


def test_doubler_conduction_falls_with_drive_under_self_bias():
    assert 60 < DOUBLER.conduction_deg(0.3) < 180
    assert DOUBLER.conduction_deg(0.65) < DOUBLER.conduction_deg(0.3)


def test_buffer_and_coupling_fits_recover_their_parameters():
    buffer = Buffer(gain=2.5, limit=0.6, idle_current=8e-3, current_slope=0.03)
    into = np.array([0.08, 0.12, 0.2])
    fitted = fit_buffer(into, np.array([buffer.output(a) for a in into]), np.array([buffer.dc(a) for a in into]))
    assert fitted.gain == pytest.approx(2.5, rel=1e-4)
    assert fitted.limit == pytest.approx(0.6, rel=1e-3)
    assert fitted.idle_current == pytest.approx(8e-3)
    coupling = Coupling(passive=1.3, offset_db=-0.7, slope=0.05)
    fitted = fit_coupling(into, np.array([coupling.output(a) for a in into]), 1.3)
    assert fitted.offset_db == pytest.approx(-0.7, abs=1e-9)
    assert fitted.slope == pytest.approx(0.05, abs=1e-9)


def synthetic_chain():
    return Chain(
        vdd=1.2,
        input=Coupling(passive=1.24, offset_db=0.3, slope=-0.01),
        first=Doubler(gm=0.024, threshold=0.77, bias_open=0.88, bias_slope=0.79, load_ohm=137.0,
                      passive_ohm=155.0, limit=0.43),
        interstage=Coupling(passive=1.40, offset_db=-0.4, slope=0.008),
        second=Doubler(gm=0.047, threshold=0.81, bias_open=0.85, bias_slope=0.67, load_ohm=47.0,
                       passive_ohm=77.9, limit=2.0),
        buffer=Buffer(gain=2.2, limit=0.77, idle_current=8.2e-3, current_slope=0.024),
        bias_power=6.4e-4,
    )


def synthetic_levels(chain):
    levels = []
    for pin in LEVELS_DBM:
        stage = chain.stages(pin)
        levels.append(Level(
            pin_dbm=pin, drive1=stage["drive1"], base1=chain.first.bias(stage["drive1"] / 2), idc1=stage["idc1"],
            collector1=stage["collector1"], drive2=stage["drive2"], base2=chain.second.bias(stage["drive2"] / 2),
            idc2=stage["idc2"], collector2=stage["collector2"], output=stage["output"], ibuf=stage["ibuf"],
            pbias=chain.bias_power))
    return levels


def test_chain_fit_predicts_what_it_was_given():
    chain = synthetic_chain()
    passives = Passives(ROOT)
    refit = fit_chain(list(reversed(synthetic_levels(chain))), passives, 1.2)
    for pin in (0.0, 1.5, 4.5, 6.0):
        assert refit.pout_dbm(pin) == pytest.approx(chain.pout_dbm(pin), abs=0.02)
        assert refit.pdc_mw(pin) == pytest.approx(chain.pdc_mw(pin), rel=1e-3)


def test_source_amplitude():
    # 0 dBm into 50 ohm is 0.316 V peak at the load, twice that at the emf
    assert source_amplitude(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3))
    assert source_amplitude(6.0) / source_amplitude(0.0) == pytest.approx(10 ** (6 / 20))


def test_spurs_balanced_and_imbalanced():
    chain, passives = synthetic_chain(), Passives(ROOT)
    balanced = spur_levels(chain, passives, 0.0)
    imbalanced = spur_levels(chain, passives, 0.0, imbalance=True)
    for name in ("spur15", "spur45", "spur75"):
        assert balanced[name] > 80
        assert imbalanced[name] < balanced[name] - 20


def test_phase_noise_floor_and_multiplication():
    assert floor_dbc_hz(1e-9, 1.0) == pytest.approx(-180.0)
    assert floor_dbc_hz(2e-9, 0.5) == pytest.approx(-180.0 + 20 * math.log10(4))
    assert phase_noise([-100.0], -200.0)[0] == pytest.approx(-100 + 20 * math.log10(4), abs=1e-6)
    assert phase_noise([-200.0], -150.0)[0] == pytest.approx(-150.0, abs=1e-3)
    with pytest.raises(MeasurementError):
        floor_dbc_hz(0.0, 1.0)


# the passives as the netlists write them

def test_parameters_read_from_the_netlists():
    text = (ROOT / "spice" / "passives.sp").read_text()
    written = re.search(r"\blp15=([0-9.]+)p", text).group(1)
    library = Library([text, (ROOT / "spice" / "mapquad.sp").read_text()])
    assert library.params["lp15"] == pytest.approx(float(written) * 1e-12)
    winding = library.flatten("mq_winding", ["a", "b"], {"l": 100e-12, "fc": 60e9})
    inductance = next(value for kind, _, value, _ in winding if kind == "l")
    resistance = next(value for kind, _, value, _ in winding if kind == "r")
    # q of 12 at the centre frequency
    assert 2 * math.pi * 60e9 * inductance / resistance == pytest.approx(12)


def test_expression_evaluation():
    assert evaluate("{sqrt(cpri/1.5e-15)*1e-6}", {"cpri": 150e-15}) == pytest.approx(1e-5)
    assert evaluate("2.5k", {}) == pytest.approx(2500)
    assert evaluate("{6.283185307*fc*l*lscale/12}", {"fc": 60e9, "l": 100e-12, "lscale": 1}) == pytest.approx(
        3.1415926535, rel=1e-6)
    with pytest.raises(MeasurementError):
        evaluate("{unknown*2}", {})
    with pytest.raises(MeasurementError):
        evaluate("{__import__('os')}", {})


def test_balun_halves_are_balanced_without_imbalance():
    first, second = Passives(ROOT).input_transfer(FIN)
    assert abs(first) == pytest.approx(abs(second), rel=1e-3)
    assert abs(first + second) < 1e-3 * abs(first)


# bench output

TIMING = Timing(hold=2.5e-9, periods=16, chain_stop=6e-9, chain_periods=30)


def block_record(levels, drift=0.0):
    t = np.arange(0, TIMING.window_end(len(levels) - 1) + 1e-13, 0.5e-12)
    w = 2 * np.pi * FIN
    vectors = {"time": t}
    names = ("drive1", "drive2", "base1", "base2", "collector1", "collector2", "output", "idc1", "idc2", "ibuf",
             "pbias", "isup")
    for name in names:
        vectors[name] = np.zeros_like(t)
    step = np.clip(((t - 0.2e-9) // TIMING.hold).astype(int), 0, len(levels) - 1)
    for index, level in enumerate(levels):
        here = step == index
        grow = 1 + drift * (t[here] - t[here][0]) / TIMING.hold
        vectors["drive1"][here] = level.drive1 * np.cos(w * t[here])
        vectors["drive2"][here] = level.drive2 * np.cos(2 * w * t[here])
        vectors["collector1"][here] = level.collector1 * np.cos(2 * w * t[here])
        vectors["collector2"][here] = level.collector2 * np.cos(4 * w * t[here])
        vectors["output"][here] = level.output * grow * np.cos(4 * w * t[here])
        for name in ("base1", "base2", "idc1", "idc2", "ibuf", "pbias"):
            vectors[name][here] = getattr(level, name)
        vectors["isup"][here] = level.idc1 + level.idc2 + level.ibuf
    return vectors


def test_blocks_read_back_each_level(tmp_path):
    levels = synthetic_levels(synthetic_chain())
    path = write_raw(tmp_path / "blocks.raw", block_record(levels))
    measured = measure_blocks(path, LEVELS_DBM, TIMING)
    for got, given in zip(measured, levels):
        assert got.drive1 == pytest.approx(given.drive1, rel=1e-3)
        assert got.collector2 == pytest.approx(given.collector2, rel=1e-3)
        assert got.output == pytest.approx(given.output, rel=1e-3)
        assert got.idc2 == pytest.approx(given.idc2, rel=1e-3)
    assert measured[2].output > measured[0].output


def test_blocks_refuse_a_drifting_level(tmp_path):
    levels = synthetic_levels(synthetic_chain())
    path = write_raw(tmp_path / "blocks.raw", block_record(levels, drift=0.2))
    with pytest.raises(MeasurementError, match="not settled"):
        measure_blocks(path, LEVELS_DBM, TIMING)


def test_blocks_missing_garbled_or_short_fail(tmp_path):
    levels = synthetic_levels(synthetic_chain())
    with pytest.raises(MeasurementError):
        measure_blocks(tmp_path / "none.raw", LEVELS_DBM, TIMING)
    record = block_record(levels)
    del record["idc2"]
    with pytest.raises(MeasurementError, match="idc2"):
        measure_blocks(write_raw(tmp_path / "less.raw", record), LEVELS_DBM, TIMING)
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nnonsense\n")
    with pytest.raises(MeasurementError):
        measure_blocks(tmp_path / "garbled.raw", LEVELS_DBM, TIMING)
    record = block_record(levels[:2])
    with pytest.raises(MeasurementError):
        measure_blocks(write_raw(tmp_path / "short.raw", record), LEVELS_DBM, TIMING)


def chain_record(amplitude, drift=0.0):
    t = np.arange(0, TIMING.chain_stop + 1e-13, 0.5e-12)
    return {"time": t, "vout": amplitude * (1 + drift * t / t[-1]) * np.cos(2 * np.pi * 4 * FIN * t),
            "isup": np.full_like(t, 0.012)}


def test_chain_power_and_drift(tmp_path):
    amplitude = math.sqrt(2 * 50 * 1e-3)
    path = write_raw(tmp_path / "chain.raw", chain_record(amplitude))
    assert measure_chain(path, TIMING) == pytest.approx(0.0, abs=1e-3)
    path = write_raw(tmp_path / "drift.raw", chain_record(amplitude, drift=0.5))
    with pytest.raises(MeasurementError, match="not settled"):
        measure_chain(path, TIMING)


def test_noise_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 5.7e10 5e-9\n 6.05e10 4e-9\n 6.4e10 3e-9\n")
    assert read_noise(path) == pytest.approx(5e-9 - (6e10 - 5.7e10) / 3.5e9 * 1e-9)
    with pytest.raises(MeasurementError):
        read_noise(tmp_path / "none.txt")
    path.write_text("5.7e10 abc\n")
    with pytest.raises(MeasurementError):
        read_noise(path)
    path.write_text(" 5.7e10 5e-9\n 6.05e10 -4e-9\n")
    with pytest.raises(MeasurementError):
        read_noise(path)


def test_bench_without_its_environment_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_MODE", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert main(["bench", "--dir", str(tmp_path)]) == 1
    assert "must be set" in capsys.readouterr().err


def test_a_model_with_no_output_fails():
    chain = synthetic_chain()
    chain.second.bias_open = 0.0
    with pytest.raises(MeasurementError, match="no output"):
        chain.pout_dbm(0.0)
