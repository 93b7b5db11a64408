import math
import os
import re
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from mapquad import MeasurementError
from mapquad.model import (
    CHAIN_DBM,
    FIN,
    LEVELS_DBM,
    NETWORKS,
    TONES_HZ,
    BaseLoad,
    Buffer,
    Chain,
    Coupling,
    Doubler,
    Level,
    Passives,
    Timing,
    fit_base_load,
    fit_buffer,
    fit_chain,
    fit_coupling,
    fit_doubler,
    floor_dbc_hz,
    main,
    measure_blocks,
    measure_chain,
    networks_deck,
    phase_noise,
    pulse_coefficients,
    pulse_harmonics,
    push_push,
    read_network,
    read_networks,
    read_noise,
    simulate,
    source_amplitude,
    spur_levels,
    worst,
)
from rawwriter import write_raw

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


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


# the passive networks, from ngspice at the typical corner

def solve_networks(folder, imb):
    header = folder / "header.spice"
    header.write_text(f".lib {KIT}/models/cornerRES.lib res_typ\n.lib {KIT}/models/cornerCAP.lib cap_typ\n.temp 27\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(KIT))
        patch.setenv("PDK", "ihp-sg13g2")
        simulate(folder, "networks", networks_deck(header, ROOT, imb))
    return read_networks(folder, imb)


@pytest.fixture(scope="module")
def networks(tmp_path_factory):
    """The networks with balanced baluns and with imb = 1."""
    balanced, imbalanced = solve_networks(tmp_path_factory.mktemp("networks"), 0)
    return {0: balanced, 1: imbalanced}


def side_ratio(first, second):
    """Amplitude (dB) and phase (degrees) of one end against the other, taken in antiphase."""
    return 20 * math.log10(abs(first / second)), math.degrees(np.angle(-first / second))


# the bases' load as the block record gives it at typical: about 13 kohm and 34 fF a side on
# doubler one, 3 kohm and 35 fF on doubler two
BASES1 = 1 / 13e3 + 2j * math.pi * FIN * 34e-15
BASES2 = 1 / 3.05e3 + 2j * math.pi * 2 * FIN * 35e-15


def test_balanced_networks_have_equal_halves(networks):
    for load in (0.0, BASES1):
        first, second = networks[0].input_sides(FIN, load)
        assert abs(first) == pytest.approx(abs(second), rel=1e-3)
        assert abs(first + second) < 2e-3 * abs(first)
    first, second = networks[0].interstage_sides(2 * FIN, BASES2)
    assert abs(first + second) < 2e-3 * abs(first)


def test_imbalance_at_the_bases_as_in_the_circuit(networks):
    # the chain on transistors at tt, imb = 1: 0.27 dB and 0.3 degrees at doubler one's bases,
    # 1.28 dB and 3.0 degrees at doubler two's; the loaded networks alone give the same
    gain, phase = side_ratio(*networks[1].input_sides(FIN, BASES1))
    assert abs(gain) == pytest.approx(0.27, abs=0.05)
    assert abs(phase) == pytest.approx(0.3, abs=0.1)
    gain, phase = side_ratio(*networks[1].interstage_sides(2 * FIN, BASES2))
    assert abs(gain) == pytest.approx(1.28, abs=0.1)
    assert abs(phase) == pytest.approx(3.0, abs=0.3)
    # with the ends open the input balun's halves stand ten times closer in amplitude
    gain, _ = side_ratio(*networks[1].input_sides(FIN, 0.0))
    assert abs(gain) < 0.03


def test_network_transfers_and_impedances(networks):
    passives = networks[0]
    # 50 ohm source to the open secondary at 15 GHz; the interstage primary's own loss at 30 GHz
    first, second = passives.input_sides(FIN, 0.0)
    assert abs(first - second) == pytest.approx(1.24, abs=0.02)
    assert (1 / passives.interstage_impedance(2 * FIN)).real == pytest.approx(1 / 150, rel=0.05)
    assert (1 / passives.tank_impedance(4 * FIN)).real == pytest.approx(1 / 79, rel=0.05)
    # the same by the open-circuit impedances that scikit-rf gives
    for frequency in TONES_HZ:
        z = passives.networks["output"].z[TONES_HZ.index(frequency)]
        impedance = z[0, 0] - z[0, 1] * z[1, 0] / (z[1, 1] + 50)
        assert passives.output_impedance(frequency) == pytest.approx(impedance, rel=1e-9)
        assert passives.output_transfer(frequency) == pytest.approx(z[1, 0] * 50 / (z[1, 1] + 50) / impedance,
                                                                    rel=1e-9)
        z = passives.networks["interstage"].z[TONES_HZ.index(frequency)]
        assert passives.interstage_impedance(frequency) == pytest.approx(z[0, 0], rel=1e-9)
        third, fourth = passives.interstage_sides(frequency, 0.0)
        assert (third, fourth) == pytest.approx((z[1, 0] / z[0, 0], z[2, 0] / z[0, 0]), rel=1e-9)
        z = passives.networks["input"].z[TONES_HZ.index(frequency)]
        first, second = passives.input_sides(frequency, 0.0)
        assert (first, second) == pytest.approx((z[1, 0] / (50 + z[0, 0]), z[2, 0] / (50 + z[0, 0])), rel=1e-9)
    with pytest.raises(MeasurementError, match="no point"):
        passives.tank_impedance(50e9)


def test_base_admittance_known_answer(networks):
    passives = networks[1]
    load = 1 / 5e3 + 2j * math.pi * FIN * 30e-15
    y = passives.admittance("input", FIN) + np.diag([1 / 50, load, load])
    voltages = 0.7 * np.linalg.solve(y, np.array([1 / 50, 0, 0], dtype=complex))
    assert passives.base_admittance("input", FIN, voltages) == pytest.approx(load, rel=1e-6)
    load = 1 / 2e3 + 2j * math.pi * 2 * FIN * 40e-15
    first, second = passives.interstage_sides(2 * FIN, load)
    assert passives.base_admittance("interstage", 2 * FIN, (0.3, 0.3 * first, 0.3 * second)) == pytest.approx(
        load, rel=1e-6)


def write_currents(path, y, frequencies=TONES_HZ):
    """A wrdata table of the deck's short-circuit currents for an admittance matrix y (at every tone)."""
    count = y.shape[0]
    rows = []
    for frequency in frequencies:
        values = [-y[port, driven] for driven in range(count) for port in range(count)]
        rows.append(" ".join([f"{frequency:.8e}"] + [f"{v.real:.12e} {v.imag:.12e}" for v in values]))
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_network_known_answer_and_refusals(tmp_path):
    # two shunt 50 ohm arms joined by a series 100 ohm
    y = np.array([[1 / 50 + 1 / 100, -1 / 100], [-1 / 100, 1 / 50 + 1 / 100]], dtype=complex)
    network = read_network(write_currents(tmp_path / "pi.txt", y), ("a", "b"))
    assert np.allclose(network.y, y)
    assert network.z[0, 0, 0] == pytest.approx(np.linalg.inv(y)[0, 0])
    with pytest.raises(MeasurementError, match="missing"):
        read_network(tmp_path / "none.txt", ("a", "b"))
    with pytest.raises(MeasurementError, match="expected"):
        read_network(write_currents(tmp_path / "three.txt", y), ("a", "b", "c"))
    with pytest.raises(MeasurementError, match="not symmetric"):
        read_network(write_currents(tmp_path / "one_way.txt", y + np.array([[0, 0.01], [0, 0]])), ("a", "b"))
    with pytest.raises(MeasurementError, match="not the tones"):
        read_network(write_currents(tmp_path / "off.txt", y, [f * 1.01 for f in TONES_HZ]), ("a", "b"))
    (tmp_path / "garbled.txt").write_text("1.5e10 abc\n")
    with pytest.raises(MeasurementError):
        read_network(tmp_path / "garbled.txt", ("a", "b"))


def test_missing_network_file_fails(tmp_path, networks):
    with pytest.raises(MeasurementError, match="missing"):
        read_networks(tmp_path, 0)
    with pytest.raises(MeasurementError, match="no network"):
        Passives({})


def test_networks_deck_wires_each_subcircuit_by_its_pins():
    text = (ROOT / "spice" / "mapquad.sp").read_text()
    deck = networks_deck("header.spice", ROOT, 0.5)
    for name, (cell, pins, ports) in NETWORKS.items():
        declared = re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split()
        assert [pin for pin in declared if "=" not in pin] == list(pins)
        instances = re.findall(rf"^x{name}_(?:{'|'.join(ports)}) (.*) {cell}(.*)$", deck, re.M)
        assert len(instances) == len(ports)
        for nodes, parameter in instances:
            assert len(nodes.split()) == len(pins)
            assert parameter == (" imb=0.5" if name in ("input", "interstage") else "")
    assert len(re.findall(r"^xinput_imbalanced_\w+ .* mq_input imb=1$", deck, re.M)) == 3
    assert re.search(r"^ac lin 5 1\.5e\+10 7\.5e\+10$", deck, re.M)


def test_deck_instances_match_the_top_cell_and_core():
    from mapquad.model import _core, _top
    text = (ROOT / "spice" / "mapquad.sp").read_text()
    for cell, line in (("mapquad", _top(1)), ("mq_core", _core(1))):
        declared = [pin for pin in re.search(rf"^\.subckt {cell} (.*)$", text, re.M).group(1).split() if "=" not in pin]
        words = line.split()
        assert words[-2] == cell and words[-1] == "imb=1"
        assert len(words) - 3 == len(declared)


def deck_elements(text):
    """Element lines of a deck's circuit part, by their nodes."""
    circuit = text.split(".control")[0]
    return [line.split() for line in circuit.splitlines()[1:] if line and line[0].isalpha()]


@pytest.mark.parametrize("deck", ["blocks", "chain", "noise"])
def test_decks_feed_exactly_20_microamps_into_iref(deck):
    from mapquad.model import blocks_deck, chain_deck, noise_deck
    text = {"blocks": blocks_deck("h", "n", ROOT, LEVELS_DBM, Timing(), 0.0),
            "chain": chain_deck("h", "n", ROOT, CHAIN_DBM, Timing(), 0.0),
            "noise": noise_deck("h", "n", ROOT, "f", 0.0)}[deck]
    touching = [words for words in deck_elements(text) if {"iref", "refsup"} & set(words[1:3])]
    assert [" ".join(words) for words in touching] == ["vref refsup 0 {vdd}", "iref refsup iref 20u"]
    # the reference pin reaches nothing else but the cell
    others = [words[0] for words in deck_elements(text) if "iref" in words[1:] and words[0] != "iref"]
    assert len(others) == 1 and others[0].startswith("x")


# the chain and its fit

LOAD1 = BaseLoad(conductance=1 / 9e3, conductance_slope=0.0, capacitance=34e-15, capacitance_slope=0.0)
LOAD2 = BaseLoad(conductance=1 / 3e3, conductance_slope=0.0, capacitance=35e-15, capacitance_slope=0.0)


def synthetic_chain(passives):
    first, second = passives.input_sides(FIN, LOAD1.admittance(1.0, FIN))
    third, fourth = passives.interstage_sides(2 * FIN, LOAD2.admittance(1.0, 2 * FIN))
    return Chain(
        vdd=1.2,
        input=Coupling(passive=abs(first - second), offset_db=0.3, slope=-0.01),
        first=Doubler(gm=0.024, threshold=0.77, bias_open=0.88, bias_slope=0.79, load_ohm=137.0,
                      passive_ohm=155.0, limit=0.43),
        interstage=Coupling(passive=abs(third - fourth), offset_db=0.0, slope=0.0),
        second=Doubler(gm=0.047, threshold=0.81, bias_open=0.85, bias_slope=0.67, load_ohm=47.0,
                       passive_ohm=77.9, limit=2.0),
        buffer=Buffer(gain=2.2, limit=0.77, idle_current=8.2e-3, current_slope=0.024),
        bias_power=6.4e-4,
        load1=LOAD1,
        load2=LOAD2,
    )


def synthetic_levels(chain, passives):
    """Block readings that the chain would give, the networks loaded as the chain's bases load them."""
    levels = []
    for pin in LEVELS_DBM:
        stage = chain.stages(pin)
        load = chain.load1.admittance(stage["source"], FIN)
        y = passives.admittance("input", FIN) + np.diag([1 / 50, load, load])
        rfin, s1, s2 = np.linalg.solve(y, np.array([1 / 50, 0, 0], dtype=complex))
        # the coupling's correction scales the three ports alike, which leaves the load as it is
        scale = stage["drive1"] / abs(s1 - s2)
        s3, s4 = passives.interstage_sides(2 * FIN, chain.load2.admittance(stage["collector1"], 2 * FIN))
        c1 = stage["collector1"] * np.exp(0.4j)
        levels.append(Level(
            pin_dbm=pin, rfin=scale * rfin, s1=scale * s1, s2=scale * s2, c1=c1, s3=c1 * s3, s4=c1 * s4,
            c2=stage["collector2"] * np.exp(-1j), lo_out=stage["output"] * np.exp(2j),
            base1=chain.first.bias(stage["drive1"] / 2), base2=chain.second.bias(stage["drive2"] / 2),
            idc1=stage["idc1"], idc2=stage["idc2"], ibuf=stage["ibuf"], pbias=chain.bias_power))
    return levels


def test_chain_fit_predicts_what_it_was_given(networks):
    passives = networks[1]
    chain = synthetic_chain(passives)
    refit = fit_chain(list(reversed(synthetic_levels(chain, passives))), passives, 1.2)
    for pin in (0.0, 1.5, 4.5, 6.0):
        assert refit.pout_dbm(pin) == pytest.approx(chain.pout_dbm(pin), abs=0.02)
        assert refit.pdc_mw(pin) == pytest.approx(chain.pdc_mw(pin), rel=1e-3)
    for fitted, planted in ((refit.load1, LOAD1), (refit.load2, LOAD2)):
        assert fitted.conductance == pytest.approx(planted.conductance, rel=1e-4)
        assert fitted.capacitance == pytest.approx(planted.capacitance, rel=1e-4)
        assert abs(fitted.conductance_slope) < 1e-4 * planted.conductance
        assert abs(fitted.capacitance_slope) < 1e-4 * planted.capacitance


def test_base_load_fit_known_answer():
    into = np.array([0.6, 0.85, 1.2])
    level = 20 * np.log10(into)
    planted = BaseLoad(conductance=1e-4, conductance_slope=2e-5, capacitance=34e-15, capacitance_slope=-1e-16)
    fitted = fit_base_load(into, [planted.admittance(a, FIN) for a in into], FIN)
    assert fitted.conductance == pytest.approx(1e-4, rel=1e-9)
    assert fitted.conductance_slope == pytest.approx(2e-5, rel=1e-9)
    assert fitted.capacitance == pytest.approx(34e-15, rel=1e-9)
    assert fitted.capacitance_slope == pytest.approx(-1e-16, rel=1e-9)
    assert planted.admittance(1.0, FIN).imag == pytest.approx(2 * math.pi * FIN * 34e-15)
    assert level[0] < 0 < level[2]
    with pytest.raises(MeasurementError):
        fit_base_load(into[:1], [1e-4], FIN)
    with pytest.raises(MeasurementError):
        fit_base_load(into, [1e-4, math.nan, 1e-4], FIN)


def test_source_amplitude():
    # 0 dBm into 50 ohm is 0.316 V peak at the load, twice that at the emf
    assert source_amplitude(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3))
    assert source_amplitude(6.0) / source_amplitude(0.0) == pytest.approx(10 ** (6 / 20))


def test_spurs_balanced_and_imbalanced(networks):
    chain = synthetic_chain(networks[0])
    balanced = spur_levels(chain, networks[0], 0.0)
    imbalanced = spur_levels(chain, networks[1], 0.0)
    for name in ("spur15", "spur45", "spur75"):
        assert balanced[name] > 80
        assert imbalanced[name] < balanced[name] - 20
    # doubler two's halves, 1.3 dB apart, leave its drive's 30 GHz at the output
    assert imbalanced["spur30"] < 40
    assert worst(imbalanced) == imbalanced["spur30"]


def test_worst_spur_is_the_least_in_either_order():
    assert worst({"spur15": 50.0, "spur30": 26.0, "spur45": 35.0, "spur75": 53.0}) == 26.0
    assert worst({"spur15": 50.0, "spur30": 35.0, "spur45": 26.0, "spur75": 53.0}) == 26.0


def test_phase_noise_floor_and_multiplication():
    assert floor_dbc_hz(1e-9, 1.0) == pytest.approx(-180.0)
    assert floor_dbc_hz(2e-9, 0.5) == pytest.approx(-180.0 + 20 * math.log10(4))
    assert phase_noise([-100.0], -200.0)[0] == pytest.approx(-100 + 20 * math.log10(4), abs=1e-6)
    assert phase_noise([-200.0], -150.0)[0] == pytest.approx(-150.0, abs=1e-3)
    with pytest.raises(MeasurementError):
        floor_dbc_hz(0.0, 1.0)


# bench output

TIMING = Timing(hold=2.5e-9, periods=16, chain_first=6e-9, chain_hold=3e-9, chain_periods=30)
START = 0.2e-9
PHASOR_NAMES = {"rfin": 1, "s1": 1, "s2": 1, "c1": 2, "s3": 2, "s4": 2, "c2": 4, "lo_out": 4}
MEAN_NAMES = ("base1", "base2", "idc1", "idc2", "ibuf", "pbias")


def block_record(levels, drift=0.0, supply_drift=0.0):
    """The block deck's vectors for the given levels; lo_out and the supply grow by the given
    fractions over each hold."""
    t = np.arange(0, TIMING.window_end(len(levels) - 1) + 1e-13, 0.5e-12)
    w = 2 * np.pi * FIN
    vectors = {"time": t}
    for name in (*PHASOR_NAMES, *MEAN_NAMES, "isup"):
        vectors[name] = np.zeros_like(t)
    # a level holds to its window's end, where the deck's next step begins
    step = np.clip(np.ceil((t - START) / TIMING.hold - 1e-6).astype(int) - 1, 0, len(levels) - 1)
    for index, level in enumerate(levels):
        here = step == index
        elapsed = (t[here] - START - index * TIMING.hold) / TIMING.hold
        for name, harmonic in PHASOR_NAMES.items():
            value = getattr(level, name)
            wave = abs(value) * np.cos(harmonic * w * t[here] + np.angle(value))
            vectors[name][here] = wave * (1 + drift * elapsed) if name == "lo_out" else wave
        for name in MEAN_NAMES:
            vectors[name][here] = getattr(level, name)
        vectors["isup"][here] = (level.idc1 + level.idc2 + level.ibuf) * (1 + supply_drift * elapsed)
    return vectors


def test_blocks_read_back_each_level(tmp_path, networks):
    levels = synthetic_levels(synthetic_chain(networks[1]), networks[1])
    path = write_raw(tmp_path / "blocks.raw", block_record(levels))
    measured = measure_blocks(path, LEVELS_DBM, TIMING)
    for got, given in zip(measured, levels):
        assert got.drive1 == pytest.approx(given.drive1, rel=1e-3)
        assert got.collector2 == pytest.approx(given.collector2, rel=1e-3)
        assert got.output == pytest.approx(given.output, rel=1e-3)
        assert got.idc2 == pytest.approx(given.idc2, rel=1e-3)
    assert measured[2].output > measured[0].output


PAIRS = (("s1", "s2"), ("s3", "s4"), ("c1", "c2"), ("base1", "base2"), ("idc1", "idc2"), ("ibuf", "pbias"))


def distinct_levels(order):
    """Three levels whose every field differs from every other and from level to level; order -1
    swaps the values of each pair of like fields (base one's and two's, doubler one's current and
    two's, ...)."""
    values = {
        "rfin": 0.61 * np.exp(0.3j), "s1": 0.43 * np.exp(0.2j), "s2": 0.37 * np.exp(-2.9j),
        "s3": 0.23 * np.exp(1.1j), "s4": 0.19 * np.exp(-1.8j), "c1": 0.31 * np.exp(0.7j),
        "c2": 0.52 * np.exp(-0.4j), "lo_out": 0.27 * np.exp(2.6j), "base1": 0.71, "base2": 0.78,
        "idc1": 1.6e-3, "idc2": 2.9e-3, "ibuf": 8.3e-3, "pbias": 6.1e-4,
    }
    if order < 0:
        for first, second in PAIRS:
            values[first], values[second] = values[second], values[first]
    levels = []
    for index, pin in enumerate(LEVELS_DBM):
        # each field moves by its own factor from level to level
        level = {name: value * (1 + (0.11 + 0.013 * position) * index)
                 for position, (name, value) in enumerate(values.items())}
        levels.append(Level(pin_dbm=pin, **level))
    return levels


def half_means(index, growth):
    """Mean of 1 + growth x (time into the hold / hold) over each half of level index's window."""
    end = TIMING.window_end(index)
    half = TIMING.periods / 2 / FIN
    begin = START + index * TIMING.hold
    return [1 + growth * ((end - (1.5 - k) * half) - begin) / TIMING.hold for k in (0, 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_blocks_read_every_field_of_every_level(tmp_path, order):
    levels = distinct_levels(order)
    drift, supply_drift = 0.03 * order, 0.01 * order
    path = write_raw(tmp_path / "blocks.raw", block_record(levels, drift, supply_drift))
    measured = measure_blocks(path, LEVELS_DBM, TIMING)
    assert [entry.pin_dbm for entry in measured] == list(LEVELS_DBM)
    for index, (got, given) in enumerate(zip(measured, levels)):
        got, given = asdict(got), asdict(given)
        assert set(got) == set(given)
        early, late = half_means(index, drift)
        # lo_out grows through its window: the reading is its mean
        given["lo_out"] *= (early + late) / 2
        for name in (*PHASOR_NAMES, *MEAN_NAMES):
            assert abs(got[name] - given[name]) < 1e-3 * abs(given[name]), name
        assert got["drift_db"] == pytest.approx(20 * math.log10(late / early), abs=2e-3)
        early, late = half_means(index, supply_drift)
        assert got["drift_supply"] == pytest.approx((late - early) / early, rel=1e-3)
        assert abs(got["drift_db"]) > 0.02 and abs(got["drift_supply"]) > 1e-3


def test_blocks_refuse_a_drifting_level(tmp_path, networks):
    levels = synthetic_levels(synthetic_chain(networks[1]), networks[1])
    path = write_raw(tmp_path / "blocks.raw", block_record(levels, drift=0.2))
    with pytest.raises(MeasurementError, match="not settled"):
        measure_blocks(path, LEVELS_DBM, TIMING)


def test_blocks_missing_garbled_or_short_fail(tmp_path, networks):
    levels = synthetic_levels(synthetic_chain(networks[1]), networks[1])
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


def chain_record(amplitudes, drift=0.0, spurs=({}, {})):
    """The chain deck's record: the 60 GHz tone at each level's amplitude with the given spurs
    (harmonic of 15 GHz: dBc), each level growing by drift over its window."""
    t = np.arange(0, TIMING.chain_window_end(len(amplitudes) - 1) + 1e-13, 0.5e-12)
    vout = np.zeros_like(t)
    ends = [TIMING.chain_window_end(index) for index in range(len(amplitudes))]
    level = np.clip(np.searchsorted(ends, t - 1e-15), 0, len(amplitudes) - 1)
    for index, amplitude in enumerate(amplitudes):
        here = level == index
        grow = 1 + drift * (t[here] - t[here][0]) / (ends[index] - t[here][0])
        vout[here] = amplitude * grow * np.cos(2 * np.pi * 4 * FIN * t[here])
        for harmonic, dbc in spurs[index].items():
            vout[here] += amplitude * 10 ** (-dbc / 20) * np.cos(2 * np.pi * harmonic * FIN * t[here] + 0.3)
    return {"time": t, "vout": vout, "isup": np.full_like(t, 0.012)}


def test_chain_power_and_spurs_at_each_level(tmp_path):
    # 0 dBm with a 30 GHz spur, then +1.5 dBm with a 45 GHz one: each window reads its own level
    amplitudes = [math.sqrt(2 * 50 * 1e-3), math.sqrt(2 * 50 * 1e-3 * 10 ** 0.15)]
    record = chain_record(amplitudes, spurs=({2: 26.0, 3: 35.0}, {3: 24.0, 5: 41.0}))
    first, second = measure_chain(write_raw(tmp_path / "chain.raw", record), CHAIN_DBM, TIMING)
    assert (first["pin_dbm"], second["pin_dbm"]) == CHAIN_DBM
    assert first["pout_dbm"] == pytest.approx(0.0, abs=1e-3)
    assert second["pout_dbm"] == pytest.approx(1.5, abs=1e-3)
    assert first["spur30"] == pytest.approx(26.0, abs=0.01)
    assert first["spur45"] == pytest.approx(35.0, abs=0.01)
    assert first["spur15"] > 100 and first["spur75"] > 100
    assert second["spur45"] == pytest.approx(24.0, abs=0.01)
    assert second["spur75"] == pytest.approx(41.0, abs=0.01)
    assert second["spur30"] > 100
    assert worst(first) == pytest.approx(26.0, abs=0.01)
    assert worst(second) == pytest.approx(24.0, abs=0.01)


def test_chain_refuses_an_unsettled_level_or_a_short_record(tmp_path):
    amplitudes = [0.3, 0.35]
    path = write_raw(tmp_path / "drift.raw", chain_record(amplitudes, drift=0.1))
    with pytest.raises(MeasurementError, match="level 0 dBm: window not settled"):
        measure_chain(path, CHAIN_DBM, TIMING)
    record = chain_record(amplitudes[:1])
    with pytest.raises(MeasurementError, match="not inside"):
        measure_chain(write_raw(tmp_path / "short.raw", record), CHAIN_DBM, TIMING)
    short = Timing(chain_first=6e-9, chain_hold=1e-9)
    with pytest.raises(MeasurementError, match="not inside its step"):
        measure_chain(write_raw(tmp_path / "chain.raw", chain_record(amplitudes)), CHAIN_DBM, short)


def test_chain_deck_steps_to_the_unfitted_level():
    from mapquad.model import chain_deck
    timing = Timing(chain_first=10e-9, chain_hold=5e-9)
    deck = chain_deck("h", "n", ROOT, (0.0, 1.5), timing, 0.0)
    assert re.search(r"^tran 0\.5p 1\.5e-08 0 0\.5p$", deck, re.M)
    steps = re.findall(r"([-0-9.e]+)\*min\(max\(\(time-([0-9.e-]+)\)", deck)
    assert [float(at) for _, at in steps] == pytest.approx([0.2e-9, 10e-9])
    assert [float(size) for size, _ in steps] == pytest.approx(
        [source_amplitude(0.0), source_amplitude(1.5) - source_amplitude(0.0)], rel=1e-5)
    assert 1.5 not in LEVELS_DBM and 0.0 in LEVELS_DBM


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


def test_imb_that_is_not_a_number_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_MODE", "SIGNOFF_TEMP"):
        monkeypatch.setenv(name, "1")
    monkeypatch.setenv("SIGNOFF_IMB", "one")
    assert main(["bench", "--dir", str(tmp_path)]) == 1
    assert "SIGNOFF_IMB" in capsys.readouterr().err


def test_a_model_with_no_output_fails(networks):
    chain = synthetic_chain(networks[0])
    chain.second.bias_open = 0.0
    with pytest.raises(MeasurementError, match="no output"):
        chain.pout_dbm(0.0)
