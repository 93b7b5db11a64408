import numpy as np
import pytest

from mapquad import MeasurementError
from mapquad.loop import LOOPS, broken_cell, combine, loop_gains, phase_margin, read_wrdata, worst_loop

FREQ = np.logspace(3, 10, 701)


def two_pole(gain, pole_one, pole_two):
    s = 2j * np.pi * FREQ
    return gain / ((1 + s / (2 * np.pi * pole_one)) * (1 + s / (2 * np.pi * pole_two)))


def test_known_two_pole_margin():
    # 60 dB, poles at 10 kHz and 10 MHz: crossover near 7.86 MHz, margin near 51.8 degrees
    gain, pole_one, pole_two = 1000, 1e4, 1e7
    b = 1 / pole_one**2 + 1 / pole_two**2
    a = 1 / (pole_one * pole_two) ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a))
    expected = 180 - np.degrees(np.arctan(crossing / pole_one) + np.arctan(crossing / pole_two))
    margin, crossover = phase_margin(FREQ, two_pole(gain, pole_one, pole_two))
    assert crossover == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 51 < margin < 53


def rising(gain, zero, pole):
    s = 2j * np.pi * FREQ
    return gain * (1 + s / (2 * np.pi * zero)) / (1 + s / (2 * np.pi * pole)) ** 2


@pytest.mark.parametrize("gain", [
    -two_pole(1000, 1e4, 1e8),  # sign flipped: 264 degrees before
    -two_pole(1000, 1e4, 1e7),
    two_pole(1000, 1e2, 1e7),  # first pole below the sweep: the sign is never read
    rising(0.5, 1e5, 1e8),  # positive but under 1 at the start
], ids=["flipped", "flipped_near", "pole_below_sweep", "under_unity"])
def test_loop_not_positive_real_at_the_lowest_frequency_fails(gain):
    with pytest.raises(MeasurementError, match="positive real"):
        phase_margin(FREQ, gain)


def test_worst_loop_either_order():
    good = ("one", 70.0, 1e7)
    poor = ("two", 40.0, 3e7)
    assert worst_loop([good, poor]) == poor
    assert worst_loop([poor, good]) == poor


def shaped(phase_low, phase_high):
    # |T| falls through unity at 1 MHz, rises again at 100 MHz and falls at 1 GHz
    decades = np.log10(FREQ)
    magnitude_db = np.interp(decades, [3, 6, 7, 8, 9, 10], [40, 0, -10, 0, 0, -20])
    magnitude_db = np.where((decades > 8.02) & (decades < 8.98), 5.0, magnitude_db)
    # from 0 at the sweep's start, as a loop's phase is, to phase_low before the first crossing
    phase = np.where(decades < 7.5, np.interp(decades, [3, 4.5], [0, phase_low]), phase_high)
    return 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def test_worst_crossing_either_order():
    margin, crossover = phase_margin(FREQ, shaped(-150, -100))
    assert margin == pytest.approx(30, abs=0.5)
    assert crossover == pytest.approx(1e6, rel=0.05)
    margin, crossover = phase_margin(FREQ, shaped(-100, -150))
    assert margin == pytest.approx(30, abs=0.5)
    assert crossover > 5e7


def test_double_injection_recovers_loop():
    # amplifier A with output impedance zo driving an input impedance zi
    amplifier, zo, zi = -200.0, 5e3, 20e3
    tv = -amplifier + zo / zi
    ti = (1 - amplifier) * zi / zo
    assert combine(tv, ti) == pytest.approx(-amplifier * zi / (zi + zo))


def test_loop_gains_sign():
    # v_return = -10 v_forward is a gain of +10 in negative feedback
    tv, ti = loop_gains([-10.0], [1.0], [0.5])
    assert tv[0] == pytest.approx(10)
    assert ti[0] == pytest.approx(1)


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, 0.5 * np.ones_like(FREQ))
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, 1e6 * np.ones_like(FREQ))


def test_nan_fails():
    gain = two_pole(1000, 1e4, 1e8)
    gain[10] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(FREQ, gain)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "voltage.txt", 2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "voltage.txt"
    path.write_text("1e3 0.1 0.2 1e3 0.3\nnot a number\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, 2)


def test_truncated_columns_fail(tmp_path):
    path = tmp_path / "current.txt"
    path.write_text("".join(f"{f:g} 0.1\n" for f in (1e3, 1e4, 1e5)))
    with pytest.raises(MeasurementError):
        read_wrdata(path, 1)


def test_read_complex_columns(tmp_path):
    path = tmp_path / "voltage.txt"
    path.write_text("".join(f"{f:g} 1 2 {f:g} 3 -4\n" for f in (1e3, 1e4, 1e5)))
    freq, (first, second) = read_wrdata(path, 2)
    assert freq.tolist() == [1e3, 1e4, 1e5]
    assert first[0] == 1 + 2j
    assert second[2] == 3 - 4j


CELL = """.subckt mq_bias vcc gnd iref en vb1 vb2 vbb pd
XMgain drive sense vcc vcc sg13_lv_pmos w=4u l=0.5u ng=1 m=3
XMdrive_off drive en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMout vbb drive vcc vcc sg13_lv_pmos w=30u l=0.25u ng=4 m=1
XQvb1 vb1 vb1_base gnd gnd npn13G2 Nx=10
XRvb1_bottom vb1_base gnd gnd rppd w=0.5e-6 l=100e-6 m=1 b=0
XQvb2 vb2 vb2_base gnd gnd npn13G2 Nx=10
.ends
"""
REPLICA, LINE_ONE, LINE_TWO = LOOPS


def test_broken_cell_splits_gain_drain():
    text = broken_cell(CELL, REPLICA)
    assert text.split("\n")[0].split()[-2:] == ["drive", "drive_return"]
    assert "XMgain drive_return sense vcc vcc" in text
    assert "XMout vbb drive vcc vcc" in text
    assert "XMdrive_off drive en vcc vcc" in text
    assert "XQvb1 vb1 vb1_base gnd" in text


def test_broken_cell_splits_multiplier_base():
    text = broken_cell(CELL, LINE_ONE)
    assert text.split("\n")[0].split()[-2:] == ["vb1_base_forward", "vb1_base"]
    assert "XQvb1 vb1 vb1_base_forward gnd gnd" in text
    assert "XRvb1_bottom vb1_base gnd" in text
    assert "XQvb2 vb2 vb2_base gnd" in text


def test_broken_cell_without_its_device_fails():
    with pytest.raises(MeasurementError):
        broken_cell(CELL.replace("XMgain drive", "XMgain other"), REPLICA)
    with pytest.raises(MeasurementError):
        broken_cell(CELL.replace("XMout vbb drive", "XMout drive sense"), REPLICA)
    with pytest.raises(MeasurementError):
        broken_cell(CELL.replace("XMdrive_off drive en", "XMdrive_off drive sense"), REPLICA)
    with pytest.raises(MeasurementError):
        broken_cell(CELL.replace("XQvb2 vb2 vb2_base", "XQvb2 vb2 other"), LINE_TWO)
    with pytest.raises(MeasurementError):
        broken_cell("* empty\n", LINE_ONE)
