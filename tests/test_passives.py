import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PASSIVES = ROOT / "spice" / "passives.sp"


def ngspice(tmp_path, circuit, analysis):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"passives\n.include {PASSIVES}\n{circuit}\n.control\n{analysis}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M):
        values[name] = float(value)
    return values


def quality(tmp_path, circuit, fc):
    values = ngspice(tmp_path, f"vin a 0 dc 0 ac 1\n{circuit}",
                     f"ac lin 1 {fc} {fc}\nlet z = v(a)/(-i(vin))\nlet qre = real(z)\nlet qim = imag(z)\nprint qre qim")
    return values["qim"] / values["qre"]


WINDINGS = [
    ("xw a 0 mq_tank60", 60.4e9),
    ("xw a 0 mq_load60", 60.4e9),
    ("xw a 0 mq_match60", 60.4e9),
    ("xb a 0 s1 0 s2 mq_balun15", 15.1e9),
    ("xb a 0 s1 0 s2 mq_balun30", 30.2e9),
    ("xb p 0 a 0 s2 mq_balun15", 15.1e9),
    ("xb p 0 a 0 s2 mq_balun30", 30.2e9),
]


@pytest.mark.parametrize("circuit, fc", WINDINGS)
def test_each_winding_has_q_12_at_its_centre(tmp_path, circuit, fc):
    assert quality(tmp_path, circuit, fc) == pytest.approx(12.0, rel=0.01)


def test_q_is_not_12_off_centre(tmp_path):
    assert quality(tmp_path, "xw a 0 mq_tank60", 30.2e9) == pytest.approx(6.0, rel=0.01)


def reactance(tmp_path, circuit, fc):
    values = ngspice(tmp_path, f"vin a 0 dc 0 ac 1\n{circuit}",
                     f"ac lin 1 {fc} {fc}\nlet z = v(a)/(-i(vin))\nlet xim = imag(z)\nprint xim")
    return values["xim"]


@pytest.mark.parametrize("circuit, fc", [WINDINGS[0], WINDINGS[3], WINDINGS[4]])
@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_lscale_moves_inductance_and_keeps_q(tmp_path, circuit, fc, scale):
    nominal = reactance(tmp_path, circuit, fc)
    scaled = reactance(tmp_path, f"{circuit}\n.param lscale={scale}", fc)
    assert scaled / nominal == pytest.approx(scale, rel=0.002)
    assert quality(tmp_path, f"{circuit}\n.param lscale={scale}", fc) == pytest.approx(12.0, rel=0.01)


def imbalance(tmp_path, balun, fc, imb):
    circuit = (f"vin src 0 dc 0 ac 1\nrs src p1 50\nxb p1 0 s1 0 s2 {balun} imb={imb}\n"
               "ra s1 0 100\nrb s2 0 100")
    values = ngspice(tmp_path, circuit,
                     f"ac lin 1 {fc} {fc}\nlet r = v(s1)/(-v(s2))\nlet gain = db(r)\nlet phase = ph(r)\nprint gain phase")
    return values["gain"], math.degrees(values["phase"])


@pytest.mark.parametrize("balun, fc", [("mq_balun15", 15.1e9), ("mq_balun30", 30.2e9)])
def test_imbalance_is_half_a_db_and_five_degrees(tmp_path, balun, fc):
    gain, phase = imbalance(tmp_path, balun, fc, 1)
    assert gain == pytest.approx(0.5, abs=0.02)
    assert phase == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("balun, fc", [("mq_balun15", 15.1e9), ("mq_balun30", 30.2e9)])
def test_balanced_without_imb(tmp_path, balun, fc):
    gain, phase = imbalance(tmp_path, balun, fc, 0)
    assert abs(gain) < 0.01
    assert abs(phase) < 0.1
