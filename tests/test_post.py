import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from mapquad import post
from mapquad.errors import MeasurementError, check_operating_point
import powerdown_records
from rawwriter import raw_bytes, write_raw

ROOT = Path(__file__).resolve().parents[1]
GHZ = 1e9


def jittered_time(duration, step, seed=11):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(2 * duration / step) + 10) * step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < duration - 0.1 * step], duration)


def level(carrier, dbc):
    return carrier * 10 ** (-dbc / 20)


CLEAN_LOG = """Circuit: mapquad chain
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver
Initial Transient Solution
No. of Data Rows : 60001
"""


def run(argv, capsys, monkeypatch, folder=None, log=True):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    if folder is not None:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if log:
        target = Path(argv[argv.index("--dir") + 1]) if "--dir" in argv else folder or Path.cwd()
        if target.is_dir() and not (target / "run.log").exists():
            (target / "run.log").write_text(CLEAN_LOG)
    code = post.main(argv)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    result = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        result[name] = float(value)
    return result


SPUR_DBC = {15: 30.0, 30: 35.0, 45: 28.0, 75: 40.0}
SOURCE_GAIN = 0.6 * np.exp(-0.4j)


def chain_vectors(fin=15 * GHZ, duration=3e-9):
    t = jittered_time(duration, 0.5e-12)
    w = 2 * np.pi * t
    carrier = 0.1
    vout = carrier * np.cos(w * 4 * fin + 0.3) + level(carrier, 45.0) * np.cos(w * 50 * GHZ)
    for ghz, dbc in SPUR_DBC.items():
        vout += level(carrier, dbc) * np.cos(w * (ghz / 15) * fin + ghz / 10)
    pdc = 0.02 + 0.005 * np.sin(w * 4 * fin) ** 2
    pdc[t < 0.5e-9] = 0.1
    vce_a = 0.9 + 0.3 * np.sin(w * fin)
    vce_b = 0.8 + 0.2 * np.sin(w * fin)
    vce_b[np.argmin(np.abs(t - 0.2e-9))] = 1.37
    isup = 0.015 + 0.002 * np.sin(w * 4 * fin)
    # the output comes on at 0.6 ns; the input port reflects SOURCE_GAIN of the EMF
    vout[t < 0.6e-9] = 0.0
    emf = 1.2 * np.cos(w * fin)
    rfin = 1.2 * abs(SOURCE_GAIN) * np.cos(w * fin + np.angle(SOURCE_GAIN))
    return {"time": t, "v(vout)": vout, "pdc": pdc, "isup": isup, "vce_q1": vce_a, "v(vce_q2)": vce_b,
            "v(vsrc)": emf, "v(vrfin)": rfin}


@pytest.mark.parametrize("binary", [True, False])
def test_chain_figures(tmp_path, capsys, monkeypatch, binary):
    write_raw(tmp_path / "chain.raw", chain_vectors(), binary=binary)
    code, out, err = run(["chain", "--step-ns", "0.5", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    got = figures(out)
    assert list(got) == [
        "fout_ghz",
        "pout_dbm",
        "spur15_dbc",
        "spur30_dbc",
        "spur45_dbc",
        "spur75_dbc",
        "spur_dbc",
        "spurnh_dbc",
        "pdc_mw",
        "vce_max_v",
        "rl_in_db",
        "settle_ns",
    ]
    assert got["fout_ghz"] == pytest.approx(60.0, abs=0.01)
    assert got["pout_dbm"] == pytest.approx(-10.0, abs=0.05)
    for ghz, dbc in SPUR_DBC.items():
        assert got[f"spur{ghz}_dbc"] == pytest.approx(dbc, abs=0.05)
    assert got["spur_dbc"] == pytest.approx(28.0, abs=0.05)
    assert got["spurnh_dbc"] == pytest.approx(45.0, abs=0.05)
    assert got["pdc_mw"] == pytest.approx(22.5, rel=1e-4)
    assert got["vce_max_v"] == 1.37
    assert got["rl_in_db"] == pytest.approx(-20 * math.log10(abs(2 * SOURCE_GAIN - 1)), abs=1e-3)
    # the first envelope point averaged wholly after the output comes on, against the step at 0.5 ns
    assert got["settle_ns"] == pytest.approx(0.1 + 0.5 / 15, abs=0.003)


def test_chain_settling_reads_from_its_step(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "chain.raw", chain_vectors())
    code, out, err = run(["chain", "--step-ns", "0.3"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(0.3 + 0.5 / 15, abs=0.003)


def test_chain_without_input_port_fails(tmp_path, capsys, monkeypatch):
    vectors = chain_vectors()
    del vectors["v(vrfin)"]
    write_raw(tmp_path / "chain.raw", vectors)
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "") and "vrfin" in err


def test_chain_names_mean_harmonics_at_any_input(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "chain.raw", chain_vectors(fin=14.5 * GHZ))
    code, out, err = run(["chain", "--step-ns", "0.5", "--fin-ghz", "14.5", "--dir", str(tmp_path)], capsys, monkeypatch)
    assert code == 0, err
    got = figures(out)
    assert got["fout_ghz"] == pytest.approx(58.0, abs=0.01)
    assert got["spur45_dbc"] == pytest.approx(28.0, abs=0.05)


def test_dir_option_beats_environment(tmp_path, capsys, monkeypatch):
    good = tmp_path / "good"
    empty = tmp_path / "empty"
    good.mkdir()
    empty.mkdir()
    write_raw(good / "chain.raw", chain_vectors())
    assert run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, empty)[0] == 1
    assert run(["chain", "--step-ns", "0.5", "--dir", str(good)], capsys, monkeypatch, empty)[0] == 0
    monkeypatch.chdir(good)
    assert run(["chain", "--step-ns", "0.5"], capsys, monkeypatch)[0] == 0


def damage(vectors, how):
    if how == "nan":
        vectors["v(vout)"][-10] = np.nan
    elif how == "no vce":
        del vectors["vce_q1"], vectors["v(vce_q2)"]
    elif how == "no pdc":
        del vectors["pdc"]
    elif how == "no isup":
        del vectors["isup"]
    elif how == "short":
        keep = vectors["time"] < 1.5e-9
        for name in vectors:
            vectors[name] = vectors[name][keep]
    return vectors


@pytest.mark.parametrize("how", ["nan", "no vce", "no pdc", "no isup", "short"])
def test_chain_bad_data_fails(tmp_path, capsys, monkeypatch, how):
    write_raw(tmp_path / "chain.raw", damage(chain_vectors(), how))
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert code != 0
    assert out == ""
    assert err.strip()


def test_chain_truncated_or_missing_fails(tmp_path, capsys, monkeypatch):
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "") and "chain.raw" in err
    data = raw_bytes(chain_vectors())
    (tmp_path / "chain.raw").write_bytes(data[: len(data) * 3 // 4])
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "") and "truncated" in err


def test_command_line(tmp_path):
    write_raw(tmp_path / "chain.raw", chain_vectors())
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run(
        [sys.executable, "-m", "mapquad.post", "chain", "--fin-ghz", "15", "--step-ns", "0.5", "--periods", "30", "--load", "50"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["pout_dbm"] == pytest.approx(-10.0, abs=0.05)
    failed = subprocess.run(
        [sys.executable, "-m", "mapquad.post", "quiet"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert failed.returncode != 0 and failed.stdout == "" and "quiet.raw" in failed.stderr


def stepped_band(fins, powers, first=6e-9, step=2e-9, grow=None):
    """One record whose input steps through fins; grow scales the carrier of one step over its window."""
    stop = first + (len(fins) - 1) * step
    t = jittered_time(stop, 0.5e-12, seed=3)
    vout = np.zeros_like(t)
    vce = np.full_like(t, 1.0)
    for index, (fin, power) in enumerate(zip(fins, powers)):
        begin = 0.0 if index == 0 else first + (index - 1) * step
        end = first + index * step
        inside = (t >= begin) & (t < end) if index < len(fins) - 1 else t >= begin
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        if grow is not None and grow[0] == index:
            amplitude = amplitude * (1 + grow[1] * np.clip((t - (end - 1e-9)) / 1e-9, 0, 1))
        w = 2 * np.pi * fin * GHZ * (t - begin)
        part = amplitude * np.sin(4 * w + 0.2 * index) + 0.01 * np.sin(w)
        vout = np.where(inside, part, vout)
        vce = np.where(inside, 1.0 + 0.1 * index + 0.2 * np.sin(w), vce)
    return {"time": t, "v(vout)": vout, "isup": np.full_like(t, 0.015), "vce_q1": vce}


BAND_ARGS = ["--first-ns", "6", "--step-ns", "2", "--periods", "15"]


def test_band(tmp_path, capsys, monkeypatch):
    fins = [14.25, 15.0, 15.75]
    powers = [-10.0, -11.5, -9.2]
    write_raw(tmp_path / "band.raw", stepped_band(fins, powers))
    code, out, err = run(["band", "--fin-ghz", "14.25,15,15.75", *BAND_ARGS], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    got = figures(out)
    for index, power in enumerate(powers):
        assert got[f"pout_dbm_{index}"] == pytest.approx(power, abs=0.02)
    assert got["flat_db"] == pytest.approx(2.3, abs=0.02)
    assert got["vce_max_v"] == pytest.approx(1.4, abs=1e-3)
    # a fourth input would end after the record
    code, out, err = run(["band", "--fin-ghz", "14.25,15,15.75,16", *BAND_ARGS], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "") and "input 3" in err


def test_band_reads_each_step_not_its_neighbour(tmp_path, capsys, monkeypatch):
    # swapping the powers of two steps swaps their readings
    for powers in ([-10.0, -13.0], [-13.0, -10.0]):
        write_raw(tmp_path / "band.raw", stepped_band([14.5, 15.5], powers))
        code, out, err = run(["band", "--fin-ghz", "14.5,15.5", *BAND_ARGS], capsys, monkeypatch, tmp_path)
        assert code == 0, err
        got = figures(out)
        assert [got["pout_dbm_0"], got["pout_dbm_1"]] == pytest.approx(powers, abs=0.02)


def test_quiet(tmp_path, capsys, monkeypatch):
    t = jittered_time(20e-9, 2e-12)
    vout = np.where(t < 5e-9, 0.3, 1e-4) * np.sin(2 * np.pi * 60 * GHZ * t)
    write_raw(tmp_path / "quiet.raw", {"time": t, "v(vout)": vout})
    code, out, err = run(["quiet", "--window-ns", "5"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    # 1e-4 V peak into 50 ohm: 1e-10 W
    assert figures(out) == {"osc_dbm": pytest.approx(-70.0, abs=0.05)}
    code, out, err = run(["quiet", "--window-ns", "25"], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "")


SETTLE_LOW, SETTLE_HIGH = 0.02, 0.12


def settle_record(folder, levels, events, taus, end=35e-9):
    """A 60 GHz tone that steps between levels at each event, settling exponentially with each tau."""
    t = jittered_time(end, 1e-12)
    amplitude = np.full_like(t, levels[0])
    for index, (event, tau) in enumerate(zip(events, taus)):
        after = t >= event
        amplitude[after] = levels[index + 1] + (levels[index] - levels[index + 1]) * np.exp(-(t[after] - event) / tau)
    w = 2 * np.pi * 15 * GHZ * t
    vout = amplitude * np.cos(4 * w) + 0.03 * np.cos(w) + 0.02 * np.cos(3 * w + 1)
    write_raw(folder / "settle.raw", {"time": t, "v(vout)": vout})


def settled_after(tau, start, final):
    """Time for an exponential from start to final to come within 1 dB of final."""
    edge = 10 ** (math.copysign(1, start - final) / 20)
    return tau * math.log((start - final) / (final * (edge - 1)))


def settle_arguments(to_ho, to_lp):
    return ["settle", "--fin-ghz", "15", "--to-ho-ns", f"{to_ho:g}", "--to-lp-ns", f"{to_lp:g}"]


def test_settle(tmp_path, capsys, monkeypatch):
    low, high = SETTLE_LOW, SETTLE_HIGH
    tau_ho, tau_lp = 1e-9, 1.5e-9
    settle_record(tmp_path, (low, high, low), (2e-9, 15e-9), (tau_ho, tau_lp))
    code, out, err = run(settle_arguments(2, 15), capsys, monkeypatch, tmp_path)
    assert code == 0, err
    got = figures(out)
    assert got["settle_ho_ns"] == pytest.approx(settled_after(tau_ho, low, high) * 1e9, abs=0.005)
    assert got["settle_lp_ns"] == pytest.approx(settled_after(tau_lp, high, low) * 1e9, abs=0.005)
    code, out, err = run(settle_arguments(2, 40), capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "")


def test_settle_either_mode_first(tmp_path, capsys, monkeypatch):
    # the record starts in high-output and goes to low-power first; the taus swapped against test_settle
    low, high = SETTLE_LOW, SETTLE_HIGH
    tau_lp, tau_ho = 1e-9, 1.5e-9
    settle_record(tmp_path, (high, low, high), (2e-9, 15e-9), (tau_lp, tau_ho))
    code, out, err = run(settle_arguments(15, 2), capsys, monkeypatch, tmp_path)
    assert code == 0, err
    got = figures(out)
    assert got["settle_lp_ns"] == pytest.approx(settled_after(tau_lp, high, low) * 1e9, abs=0.005)
    assert got["settle_ho_ns"] == pytest.approx(settled_after(tau_ho, low, high) * 1e9, abs=0.005)


@pytest.mark.parametrize("levels, why", [
    ((0.05, 0.05, 0.05), "apart"),  # a dead mode pin: the toggle moves nothing
    ((0.05, 0.05 * 10 ** (2.9 / 20), 0.05), "apart"),
    ((SETTLE_HIGH, SETTLE_LOW, SETTLE_HIGH), "apart"),  # the modes swapped: low-power reads higher
], ids=["nothing", "2.9_db", "swapped"])
def test_settle_toggle_that_moves_too_little_fails(tmp_path, capsys, monkeypatch, levels, why):
    settle_record(tmp_path, levels, (2e-9, 15e-9), (1e-9, 1.5e-9))
    code, out, err = run(settle_arguments(2, 15), capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "")
    assert why in err


def test_settle_toggle_of_3_1_db_passes(tmp_path, capsys, monkeypatch):
    settle_record(tmp_path, (0.05, 0.05 * 10 ** (3.1 / 20), 0.05), (2e-9, 15e-9), (1e-9, 1.5e-9))
    code, out, err = run(settle_arguments(2, 15), capsys, monkeypatch, tmp_path)
    assert code == 0, err
    assert figures(out)["settle_ho_ns"] > 0 and figures(out)["settle_lp_ns"] > 0


@pytest.mark.parametrize("levels, arguments", [
    ((SETTLE_LOW, SETTLE_HIGH, SETTLE_LOW), (4, 15)),
    ((SETTLE_HIGH, SETTLE_LOW, SETTLE_HIGH), (15, 4)),
], ids=["to_ho_late", "to_lp_late"])
def test_settle_first_event_after_its_toggle_fails(tmp_path, capsys, monkeypatch, levels, arguments):
    # the deck toggles at 2 and 15 ns and settles in about 1 ns; the post is told 4 ns for the first
    settle_record(tmp_path, levels, (2e-9, 15e-9), (0.5e-9, 0.5e-9))
    code, out, err = run(settle_arguments(*arguments), capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "")
    assert "never leaves" in err


CHAIN_DECK = """tones into a load
vc out n1 sin(0 0.1 60g 0 0 90)
v15 n1 n2 sin(0 3.1622776601683794e-3 15g)
v30 n2 n3 sin(0 1.7782794100389228e-3 30g)
v45 n3 n4 sin(0 3.9810717055349725e-3 45g)
v75 n4 n5 sin(0 1e-3 75g)
v50 n5 0 sin(0 1e-3 50g)
rload out 0 50
vsup vdd 0 1.2
rsup vdd 0 72
vin src 0 sin(0 1 15g)
rsrc src rfin 50
rin rfin 0 100
.tran 0.2p 3n 0 0.2p
.control
set num_threads=1
run
let vout = v(out)
let pdc = -v(vdd) * i(vsup)
let isup = -i(vsup)
let vce_q1 = v(out) + 1
let vsrc = v(src)
let vrfin = v(rfin)
set filetype={filetype}
write {path} vout pdc isup vce_q1 vsrc vrfin
.endc
.end
"""


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_chain_on_real_ngspice_output(tmp_path, capsys, monkeypatch, filetype):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "chain.cir"
    deck.write_text(CHAIN_DECK.format(filetype=filetype, path=tmp_path / "chain.raw"))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    (tmp_path / "run.log").write_bytes(done.stdout + done.stderr)
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    got = figures(out)
    assert got["fout_ghz"] == pytest.approx(60.0, abs=0.01)
    assert got["pout_dbm"] == pytest.approx(-10.0, abs=0.05)
    expected = {"spur15_dbc": 30.0, "spur30_dbc": 35.0, "spur45_dbc": 28.0, "spur75_dbc": 40.0}
    for name, dbc in expected.items():
        assert got[name] == pytest.approx(dbc, abs=0.1)
    assert got["spur_dbc"] == pytest.approx(28.0, abs=0.1)
    assert got["spurnh_dbc"] == pytest.approx(40.0, abs=0.1)
    # 1.2 V across 72 ohm
    assert got["pdc_mw"] == pytest.approx(20.0, rel=1e-6)
    assert 1.1 < got["vce_max_v"] < 1.12
    # 100 ohm behind the 50 ohm source
    assert got["rl_in_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)
    assert got["settle_ns"] == 0.0


def test_stages_currents_and_vce(tmp_path, capsys, monkeypatch):
    t = jittered_time(3e-9, 0.5e-12)
    w = 2 * np.pi * t
    ramp = np.clip(t / 1e-9, 0.0, 1.0)
    vectors = {
        "time": t,
        "i_dbl1": 2e-3 * ramp + 1e-3 * np.sin(w * 30 * GHZ),
        "i_buf": 8e-3 * ramp,
        "vce_dbl1_xq1": 1.0 + 0.3 * np.sin(w * 30 * GHZ),
        "vce_dbl1_xq5": 1.0 + 0.35 * np.sin(w * 30 * GHZ),
        "vce_buf_xq1": 1.2 + 0.1 * np.sin(w * 60 * GHZ),
    }
    vectors.update(stage_tones(w))
    write_raw(tmp_path / "stages.raw", vectors)
    code, out, err = run(["stages", "--step-ns", "0.5", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    result = figures(out)
    # each point also carries a stronger tone at another harmonic, which must not be read
    assert result["vs12_dbv"] == pytest.approx(20 * math.log10(0.4), abs=0.01)
    assert result["gdbl1_db"] == pytest.approx(20 * math.log10(0.1 / 0.4), abs=0.01)
    assert result["gdbl2_db"] == pytest.approx(20 * math.log10(0.1 / 0.2), abs=0.01)
    assert result["gbuf_db"] == pytest.approx(20 * math.log10(0.4 / 0.1), abs=0.01)
    assert result["idbl1_ma"] == pytest.approx(2.0, abs=0.01)
    assert result["ibuf_ma"] == pytest.approx(8.0, abs=0.01)
    assert result["vce_dbl1_v"] == pytest.approx(1.35, abs=0.002)
    assert result["vce_buf_v"] == pytest.approx(1.3, abs=0.002)
    assert result["vce_max_v"] == pytest.approx(1.35, abs=0.002)


def stage_record():
    """A 3 ns stage-bench record: the buffer's supply and Vce flat, every tone and base from stage_tones."""
    t = jittered_time(3e-9, 0.5e-12)
    w = 2 * np.pi * t
    vectors = {"time": t, "i_buf": 8e-3 * np.ones_like(t), "vce_buf_xq1": np.ones_like(t)}
    vectors.update(stage_tones(w))
    return t, w, vectors


def stage_tones(w):
    return {
        "tone_s12": 0.4 * np.sin(w * 15 * GHZ) + 0.05 * np.sin(w * 30 * GHZ),
        "tone_c1": 0.1 * np.cos(w * 30 * GHZ) + 0.3 * np.sin(w * 15 * GHZ),
        "tone_s34": 0.2 * np.sin(w * 30 * GHZ + 1.0) + 0.3 * np.sin(w * 60 * GHZ),
        "tone_c2": 0.1 * np.sin(w * 60 * GHZ) + 0.2 * np.sin(w * 30 * GHZ),
        "tone_out": 0.4 * np.sin(w * 60 * GHZ) + 0.6 * np.sin(w * 45 * GHZ),
        "base_s1": 0.9 + 0.2 * np.sin(w * 15 * GHZ),
        "base_s2": 0.9 - 0.25 * np.sin(w * 15 * GHZ),
        "base_s3": 1.0 + 0.1 * np.sin(w * 30 * GHZ),
        "base_s4": 1.0 - 0.1 * np.sin(w * 30 * GHZ),
    }


def test_stages_saturation_margin(tmp_path, capsys, monkeypatch):
    # collector least less (either base's peak less 0.3 V): doubler one 0.7 - 0.85, doubler two 0.9 - 0.8
    t, w, vectors = stage_record()
    vectors["tone_c1"] = 1.0 + 0.3 * np.cos(w * 30 * GHZ)
    vectors["tone_c2"] = 1.1 + 0.2 * np.sin(w * 60 * GHZ)
    write_raw(tmp_path / "stages.raw", vectors)
    code, out, err = run(["stages", "--step-ns", "0.5", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    result = figures(out)
    assert result["sat_dbl1_v"] == pytest.approx(-0.15, abs=2e-3)
    assert result["sat_dbl2_v"] == pytest.approx(0.1, abs=2e-3)
    assert result["sat_min_v"] == pytest.approx(-0.15, abs=2e-3)


def test_stages_without_a_base_fails(tmp_path, capsys, monkeypatch):
    t, w, vectors = stage_record()
    del vectors["base_s4"]
    write_raw(tmp_path / "stages.raw", vectors)
    code, out, err = run(["stages", "--step-ns", "0.5", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code != 0 and out == "" and "base_s4" in err


def test_stages_gain_reads_output_over_input(tmp_path, capsys, monkeypatch):
    # buffer output below its input this time: the sign must follow
    t, w, vectors = stage_record()
    vectors["tone_out"] = 0.025 * np.sin(w * 60 * GHZ)
    write_raw(tmp_path / "stages.raw", vectors)
    code, out, err = run(["stages", "--step-ns", "0.5", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    assert figures(out)["gbuf_db"] == pytest.approx(20 * math.log10(0.025 / 0.1), abs=0.01)


def test_stages_without_tone_fails(tmp_path, capsys, monkeypatch):
    t, w, vectors = stage_record()
    del vectors["tone_s34"]
    write_raw(tmp_path / "stages.raw", vectors)
    code, out, err = run(["stages", "--step-ns", "0.5", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code != 0 and out == "" and "tone_s34" in err


def test_stages_silent_point_fails(tmp_path, capsys, monkeypatch):
    t, w, vectors = stage_record()
    vectors["tone_c2"] = np.zeros_like(t)
    write_raw(tmp_path / "stages.raw", vectors)
    code, out, err = run(["stages", "--step-ns", "0.5", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code != 0 and out == "" and "c2" in err


def test_stages_without_supplies_fails(tmp_path, capsys, monkeypatch):
    t = np.linspace(0.0, 3e-9, 3001)
    write_raw(tmp_path / "stages.raw", {"time": t, "vce_buf_xq1": np.ones_like(t)})
    code, out, err = run(["stages", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert code != 0 and out == "" and "i_*" in err


def drifting(vectors, tone_db=0.0, supply=0.0, fin=15 * GHZ):
    """Scale the carrier by tone_db and the supply by (1 + supply) linearly over the last 30 periods."""
    t = vectors["time"]
    start = t[-1] - 30 / fin
    ramp = np.clip((t - start) / (t[-1] - start), 0.0, 1.0)
    w = 2 * np.pi * t
    carrier = 0.1 * np.cos(w * 4 * fin + 0.3)
    vectors["v(vout)"] = vectors["v(vout)"] + carrier * (10 ** (tone_db * ramp / 20) - 1)
    vectors["isup"] = vectors["isup"] * (1 + supply * ramp)
    return vectors


# a linear ramp over the window moves the halves' means by half the ramp
@pytest.mark.parametrize(
    "tone_db, supply",
    [(0.3, 0.0), (-0.3, 0.0), (0.0, 0.03), (0.0, -0.03)],
)
def test_chain_refuses_a_drifting_window(tmp_path, capsys, monkeypatch, tone_db, supply):
    write_raw(tmp_path / "chain.raw", drifting(chain_vectors(), tone_db, supply))
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "")
    assert "not settled" in err


@pytest.mark.parametrize("tone_db, supply", [(0.1, 0.0), (-0.1, 0.0), (0.0, 0.01), (0.0, -0.01)])
def test_chain_takes_a_window_that_barely_moves(tmp_path, capsys, monkeypatch, tone_db, supply):
    write_raw(tmp_path / "chain.raw", drifting(chain_vectors(), tone_db, supply))
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert code == 0, err


def test_band_refuses_a_drifting_step(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "band.raw", stepped_band([14.25, 15.0], [-10.0, -10.0], grow=(1, 0.1)))
    code, out, err = run(["band", "--fin-ghz", "14.25,15", *BAND_ARGS], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "")
    assert "input 1" in err and "not settled" in err


FAILED_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


@pytest.mark.parametrize("bench, raw", [("chain", "chain.raw"), ("quiet", "quiet.raw")])
def test_failed_operating_point_fails_the_run(tmp_path, capsys, monkeypatch, bench, raw):
    if bench == "chain":
        write_raw(tmp_path / raw, chain_vectors())
    else:
        t = jittered_time(20e-9, 2e-12)
        write_raw(tmp_path / raw, {"time": t, "v(vout)": 1e-4 * np.sin(2 * np.pi * 60 * GHZ * t)})
    (tmp_path / "run.log").write_text(CLEAN_LOG + FAILED_LOG)
    code, out, err = run([bench, "--step-ns", "0.5"] if bench == "chain" else [bench], capsys, monkeypatch, tmp_path)
    assert (code, out) == (1, "")
    assert "operating point failed" in err and "run.log:" in err


def test_gmin_stepping_that_succeeds_is_a_found_operating_point(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "chain.raw", chain_vectors())
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                      "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path)
    assert code == 0, err


def test_missing_log_fails(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "chain.raw", chain_vectors())
    code, out, err = run(["chain", "--step-ns", "0.5"], capsys, monkeypatch, tmp_path, log=False)
    assert (code, out) == (1, "")
    assert "run.log" in err


def test_ac_operating_point_failure_fails_the_loop_log_check():
    check_operating_point("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "ok.log")
    with pytest.raises(MeasurementError, match="bad.log:2"):
        check_operating_point("Note: Starting source stepping\nAC operating point failed -\n", "bad.log")


@pytest.mark.parametrize("tone_on_ns, supply_ns, expected_ns", [(0.8, 0.3, 0.5 + 0.5 / 15), (0.4, 1.0, 1.0)])
def test_stages_settling_after_the_input(tmp_path, capsys, monkeypatch, tone_on_ns, supply_ns, expected_ns):
    # the output tone comes on at tone_on_ns; the stages' current is within 1 % supply_ns after the step
    t = jittered_time(6e-9, 0.5e-12)
    w = 2 * np.pi * t
    after = np.clip(t - 0.3e-9, 0.0, None)
    vectors = {"time": t, "vce_buf_xq1": np.ones_like(t),
               "i_buf": 8e-3 * (1 + 0.04 * np.exp(-after * math.log(4.0) / (supply_ns * 1e-9)))}
    vectors.update(stage_tones(w))
    vectors["tone_out"] = np.where(t < tone_on_ns * 1e-9, 0.0, vectors["tone_out"])
    write_raw(tmp_path / "stages.raw", vectors)
    code, out, err = run(["stages", "--step-ns", "0.3", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 0, err
    assert figures(out)["settle_ns"] == pytest.approx(expected_ns, abs=0.02)


# powerdown: records shaped as the bench drives them (powerdown_records), on a jittered time grid

PD_CASE = {"supply": 1.5, "vbe": -0.35, "wake_vbe": -0.45, "tone": -70.0, "tau": 0.3, "pout": -1.5, "vce": 1.25}
PD_WAKE_CASE = {"supply": 0.7, "vbe": -0.15, "wake_vbe": -0.2, "tone": -82.0, "tau": 1.25, "pout": -9.5, "vce": 1.15}
PD_NAMES = {"pd_supply_ua", "pd_tone_dbm", "pd_vbe_min_v", "wake_vce_max_v", "wake_ns", "wake_pout_dbm",
            "wake_vbe_min_v"}


def powerdown_record(folder, case, pin_dbm, **options):
    t = jittered_time(powerdown_records.END_NS[pin_dbm] * 1e-9, 0.5e-12)
    vectors = powerdown_records.powerdown_vectors(case, pin_dbm, t=t, **options)
    write_raw(folder / "powerdown.raw", vectors)
    return vectors


def powerdown_figures(folder, capsys, monkeypatch):
    code, out, err = run(["powerdown", "--fin-ghz", "15"], capsys, monkeypatch, folder)
    assert code == 0, err
    return figures(out)


def test_powerdown_at_6_dbm_has_its_known_answers(tmp_path, capsys, monkeypatch):
    # off with the input on, a wake, off again; the Vce spike and Vbe dip before the input's full
    # drive are not read, nor the wake's Vbe dip as a power-down figure
    powerdown_record(tmp_path, PD_CASE, 6)
    found = powerdown_figures(tmp_path, capsys, monkeypatch)
    assert set(found) == PD_NAMES | {"off_ns"}
    assert found["pd_supply_ua"] == pytest.approx(PD_CASE["supply"], rel=1e-9)
    assert found["pd_tone_dbm"] == pytest.approx(PD_CASE["tone"], abs=0.05)
    assert found["pd_vbe_min_v"] == PD_CASE["vbe"]
    assert found["wake_vbe_min_v"] == PD_CASE["wake_vbe"]
    assert found["wake_vce_max_v"] == PD_CASE["vce"]
    assert found["wake_ns"] == pytest.approx(powerdown_records.WAKE_TAUS * PD_CASE["tau"], abs=0.01)
    assert found["wake_pout_dbm"] == pytest.approx(PD_CASE["pout"], abs=0.01)
    assert found["off_ns"] == pytest.approx(powerdown_records.off_ns(PD_CASE), abs=0.003)


def test_powerdown_at_0_dbm_is_a_wake_alone(tmp_path, capsys, monkeypatch):
    powerdown_record(tmp_path, PD_WAKE_CASE, 0)
    found = powerdown_figures(tmp_path, capsys, monkeypatch)
    assert set(found) == PD_NAMES
    assert found["pd_supply_ua"] == pytest.approx(PD_WAKE_CASE["supply"], rel=1e-9)
    assert found["pd_tone_dbm"] == pytest.approx(PD_WAKE_CASE["tone"], abs=0.05)
    assert found["pd_vbe_min_v"] == PD_WAKE_CASE["vbe"]
    assert found["wake_vbe_min_v"] == PD_WAKE_CASE["wake_vbe"]
    assert found["wake_vce_max_v"] == PD_WAKE_CASE["vce"]
    assert found["wake_ns"] == pytest.approx(powerdown_records.WAKE_TAUS * PD_WAKE_CASE["tau"], abs=0.01)
    assert found["wake_pout_dbm"] == pytest.approx(PD_WAKE_CASE["pout"], abs=0.01)


def test_powerdown_without_the_enable_vector_fails(tmp_path, capsys, monkeypatch):
    t = jittered_time(powerdown_records.END_NS[6] * 1e-9, 0.5e-12)
    vectors = powerdown_records.powerdown_vectors(PD_CASE, 6, t=t)
    del vectors["ven"]
    write_raw(tmp_path / "powerdown.raw", vectors)
    code, out, err = run(["powerdown", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 1 and out == ""
    assert "no vector ven" in err


def test_powerdown_tone_that_stays_loud_after_en_falls_fails(tmp_path, capsys, monkeypatch):
    # decaying with a 100 ns time constant, the tone is still near its level 4 ns after the fall
    powerdown_record(tmp_path, PD_CASE, 6, off_tau_ns=100.0)
    code, out, err = run(["powerdown", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 1 and out == ""
    assert "stays above -40 dBm to the record's end" in err


@pytest.mark.parametrize("pin_dbm, edges_ns", [(6, (1.0, 14.3)), (0, (1.0, None)), (0, (0.1, None))])
def test_powerdown_enable_that_rises_too_early_fails(tmp_path, capsys, monkeypatch, pin_dbm, edges_ns):
    # the off window needs 16 input periods after the input's full drive at 0.3 ns: en low until 1.37 ns
    powerdown_record(tmp_path, PD_CASE if pin_dbm == 6 else PD_WAKE_CASE, pin_dbm, edges_ns=edges_ns)
    code, out, err = run(["powerdown", "--fin-ghz", "15"], capsys, monkeypatch, tmp_path)
    assert code == 1 and out == ""
    assert "must stay low for a window after the input comes on" in err
