import shutil
import subprocess

import numpy as np
import pytest

from mapquad import MeasurementError, read_raw, read_raw_plots
from rawwriter import raw_bytes, write_raw


def sample_vectors(points=50):
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(0.5, 1.5, points)) * 1e-12
    return {"time": t, "V(Out)": rng.normal(size=points), "vce_q1": rng.normal(size=points)}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    vectors = sample_vectors()
    data = read_raw(write_raw(tmp_path / "a.raw", vectors, binary=binary))
    assert list(data) == ["time", "v(out)", "vce_q1"]
    for name, values in vectors.items():
        np.testing.assert_allclose(data[name.lower()], values, rtol=1e-14, atol=0)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_record_fails(tmp_path, binary):
    vectors = sample_vectors()
    path = write_raw(tmp_path / "a.raw", vectors, binary=binary, points=51)
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(path)


def test_binary_cut_inside_a_point_fails(tmp_path):
    data = raw_bytes(sample_vectors())
    path = tmp_path / "a.raw"
    path.write_bytes(data[:-12])
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(path)


def test_ascii_cut_inside_a_point_fails(tmp_path):
    text = raw_bytes(sample_vectors(), binary=False).decode()
    path = tmp_path / "a.raw"
    path.write_text(text[: text.rindex("\t")])
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(path)


def test_extra_points_fail(tmp_path):
    path = write_raw(tmp_path / "a.raw", sample_vectors(), binary=False, points=49)
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    assert issubclass(MeasurementError, ValueError)


@pytest.mark.parametrize(
    "content",
    [
        b"",
        b"garbage that is not a raw file\n",
        b"Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: two\n",
        b"Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n",
        b"Title: x\nFlags: real\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1.0\n",
        b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n\t2\tv\tvoltage\n",
        b"Title: x\nthis line has no colon\nFlags: real\n",
        b"Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\tabc\n",
        b"Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t1\n 5\t2\n",
    ],
)
def test_garbled_file_fails(tmp_path, content):
    path = tmp_path / "bad.raw"
    path.write_bytes(content)
    with pytest.raises(MeasurementError):
        read_raw(path)


@pytest.mark.parametrize("flags", ["complex", "real complex", "unpadded", ""])
def test_unknown_flags_fail(tmp_path, flags):
    path = write_raw(tmp_path / "a.raw", sample_vectors(), flags=flags)
    with pytest.raises(MeasurementError, match="flags|complex"):
        read_raw(path)


def test_two_plots_pick_the_transient(tmp_path):
    first = raw_bytes({"time": [0.0, 1.0, 2.0, 3.0], "v": [1.0, 2.0, 3.0, 4.0]})
    second = first.replace(b"Transient Analysis", b"Operating Point")
    path = tmp_path / "a.raw"
    path.write_bytes(second + first)
    assert [name for name, _ in read_raw_plots(path)] == ["Operating Point", "Transient Analysis"]
    np.testing.assert_array_equal(read_raw(path)["v"], [1.0, 2.0, 3.0, 4.0])
    path.write_bytes(first + first)
    with pytest.raises(MeasurementError, match="plots"):
        read_raw(path)


DECK = """sine into rc
v1 in 0 sin(0 1 1g)
r1 in out 1k
c1 out 0 1p
.tran 10p 5n 0 10p
.control
set num_threads=1
run
let vout = v(out)
let vce_q1 = v(in) - v(out)
set filetype=binary
write {folder}/bin.raw vout vce_q1 v(in)
set filetype=ascii
write {folder}/asc.raw vout vce_q1 v(in)
.endc
.end
"""


def test_real_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "rc.cir"
    deck.write_text(DECK.format(folder=tmp_path))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    binary = read_raw(tmp_path / "bin.raw")
    ascii_ = read_raw(tmp_path / "asc.raw")
    assert list(binary) == ["time", "v(vout)", "vce_q1", "v(in)"]
    assert list(ascii_) == list(binary)
    t = binary["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(t) > 0)
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-14, atol=1e-300)
    np.testing.assert_allclose(binary["v(in)"], np.sin(2 * np.pi * 1e9 * t), atol=1e-9)
    np.testing.assert_allclose(binary["vce_q1"] + binary["v(vout)"], binary["v(in)"], atol=1e-12)
    # rc low pass at 1 GHz: tau = 1 ns, gain 1/sqrt(1 + (2 pi)^2) once settled
    late = t > 4e-9
    assert np.max(np.abs(binary["v(vout)"][late])) == pytest.approx(1 / np.sqrt(1 + (2 * np.pi) ** 2), rel=0.05)
