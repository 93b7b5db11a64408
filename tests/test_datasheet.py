import hashlib
import math
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mapquad import datasheet, post
from mapquad.errors import MeasurementError
from powerdown_records import WAKE_TAUS, amplitude, off_ns, powerdown_vectors
from rawwriter import write_raw

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

VALUES = """row,where,value,unit,netlist
pout_ho,tt mode=1 pin_dbm=0,-2.523268806,dBm,configured
pout_ho,ss_hot mode=1 pin_dbm=0,-8.376305415,dBm,configured
spur_mismatch,tt imb=1 mode=0 pin_dbm=0 sample 18,24.13505571,dBc,configured
loop_pm,tt mode=0,85.48,deg,schematic
"""


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_values_rows_read_in_order(tmp_path):
    values = datasheet.read_values(write(tmp_path / "values.csv", VALUES))
    assert [value.row for value in values] == ["pout_ho", "pout_ho", "spur_mismatch", "loop_pm"]
    assert values[1].value == pytest.approx(-8.376305415, abs=1e-12)
    assert values[2].where == "tt imb=1 mode=0 pin_dbm=0 sample 18"
    assert values[3].netlist == "schematic"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, match", [
    (VALUES + "pout_lp,tt mode=0 pin_dbm=0,-9.89,dBm\n", "4 fields"),
    (VALUES + "pout_lp,tt mode=0 pin_dbm=0,-9.8x,dBm,configured\n", "not a number"),
    (VALUES + "pout_lp,tt mode=0 pin_dbm=0,nan,dBm,configured\n", "not finite"),
    (VALUES + ",tt mode=0 pin_dbm=0,-9.89,dBm,configured\n", "empty"),
    (VALUES.replace("row,where", "name,where", 1), "header"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("", "header"),
])
def test_garbled_values_fail(tmp_path, text, match):
    with pytest.raises(MeasurementError, match=match):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_where_gives_corner_parameters_sample_and_folder():
    where = datasheet.parse_where("tt imb=1 mode=0 pin_dbm=0 sample 18", CORNERS)
    assert where.corner == "tt"
    assert where.params == {"imb": "1", "mode": "0", "pin_dbm": "0"}
    assert where.sample == 18
    assert where.folder() == "tt_imb_1_mode_0_pin_dbm_0_sample_18"
    assert datasheet.parse_where("ss_hot lscale=1.05 mode=1", CORNERS).folder() == "ss_hot_lscale_1.05_mode_1"
    assert datasheet.parse_where("tt", CORNERS).folder() == "tt"


@pytest.mark.parametrize("text", ["nokit_tt mode=0", "tt mode", "tt sample", "", "tt mode=0=1"])
def test_garbled_where_fails(text):
    with pytest.raises(MeasurementError):
        datasheet.parse_where(text, CORNERS)


@pytest.mark.parametrize("values", [[3.0, -1.0, 2.0], [2.0, -1.0, 3.0], [-1.0, 3.0, 2.0]])
def test_worst_in_every_order(values):
    assert datasheet.worst(values, minimum=-12.0) == -1.0
    assert datasheet.worst(values, maximum=24.0) == 3.0


@pytest.mark.parametrize("values", [[7.4, 8.7], [8.7, 7.4]])
def test_worst_of_two_sided_limit_is_nearest_a_bound(values):
    assert datasheet.worst(values, minimum=7.2, maximum=8.8) == 8.7
    assert datasheet.worst([value - 1.2 for value in values], minimum=6.1, maximum=7.8) == pytest.approx(6.2)


def test_worst_of_nothing_or_without_limit_fails():
    with pytest.raises(MeasurementError):
        datasheet.worst([], minimum=0.0)
    with pytest.raises(MeasurementError):
        datasheet.worst([1.0])


def model_data():
    return json.loads((CASES / "model.json").read_text())


def test_model_fixture_reads():
    model = datasheet.read_model(CASES / "model.json")
    assert model.pin_dbm[0] == 0.0 and model.pin_dbm[-1] == 6.0 and model.pin_dbm.size == 13
    assert model.pout_dbm[0] == pytest.approx(-2.5)
    assert np.interp(3.0, model.pin_dbm, model.pout_dbm) == pytest.approx(-2.5 + 2.7 - 0.36)
    assert set(model.spur_dbc) == set(datasheet.SPURS)
    assert model.fitted["conduction1_0dbm_deg"] == 121.5


@pytest.mark.parametrize("path", [
    *[(key,) for key in datasheet.MODEL_KEYS],
    *[("spur_dbc", name) for name in datasheet.SPURS],
    ("phase_noise", "offset_hz"), ("phase_noise", "dbc_hz"), ("phase_noise", "label"),
])
def test_model_missing_a_key_fails(tmp_path, path):
    data = model_data()
    inner = data
    for key in path[:-1]:
        inner = inner[key]
    del inner[path[-1]]
    with pytest.raises(MeasurementError, match=f"no {path[-1]}"):
        datasheet.read_model(write(tmp_path / "model.json", json.dumps(data)))


def test_model_garbled_fails(tmp_path):
    cases = []
    data = model_data()
    data["pout_dbm"] = data["pout_dbm"][:-1]
    cases.append((data, "12 points"))
    data = model_data()
    data["phase_noise"]["label"] = "measured"
    cases.append((data, "estimate"))
    data = model_data()
    data["pin_dbm"] = list(reversed(data["pin_dbm"]))
    cases.append((data, "rise"))
    data = model_data()
    data["spur_dbc"]["spur30"][2] = "high"
    cases.append((data, "numbers"))
    data = model_data()
    data["fitted"]["conduction1_0dbm_deg"] = None
    cases.append((data, "finite number"))
    for data, match in cases:
        with pytest.raises(MeasurementError, match=match):
            datasheet.read_model(write(tmp_path / "model.json", json.dumps(data)))
    with pytest.raises(MeasurementError, match="not JSON"):
        datasheet.read_model(write(tmp_path / "model.json", '{"pin_dbm": [0, 6'))


def test_model_file_missing_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0 model.json"):
        datasheet.model_file(tmp_path, "tt", 1)
    write(tmp_path / "model" / "tt_mode_1" / "model.json", "{}")
    assert datasheet.model_file(tmp_path, "tt", 1).parent.name == "tt_mode_1"


def test_post_log_figures_and_garbled_line(tmp_path):
    figures = datasheet.read_figures(write(tmp_path / "post.log", "pout_dbm = -2.523268806\npdc_mw = 15.52\n"))
    assert figures == {"pout_dbm": -2.523268806, "pdc_mw": 15.52}
    with pytest.raises(MeasurementError, match="not a 'name = number'"):
        datasheet.read_figures(write(tmp_path / "post.log", "pout_dbm = -2.5\nTraceback (most recent call last):\n"))
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.read_figures(write(tmp_path / "post.log", "pout_dbm = -2.5dB\n"))
    with pytest.raises(MeasurementError, match="no figures"):
        datasheet.read_figures(write(tmp_path / "post.log", "\n"))


CELLS = ["mq_bias", "mq_dbl1"]


def test_netlist_source_from_cells_head(tmp_path):
    extracted = "* The cells of bench chain\n* mq_bias, extracted by the project\n* mq_bias\n.subckt mq_bias a\n.ends\n" \
                "* mq_dbl1, extracted by the project\n* mq_dbl1\n"
    schematic = "* The cells of bench chain\n* mq_bias\n.subckt mq_bias a\n.ends\n* mq_dbl1\n"
    mixed = "* The cells of bench chain\n* mq_bias\n* mq_dbl1, extracted by the project\n* mq_dbl1\n"
    assert datasheet.netlist_source(write(tmp_path / "a" / "cells.spice", extracted).parent, CELLS) == "extracted layout"
    assert datasheet.netlist_source(write(tmp_path / "b" / "cells.spice", schematic).parent, CELLS) == "schematic"
    assert "mq_dbl1 extracted" in datasheet.netlist_source(write(tmp_path / "c" / "cells.spice", mixed).parent, CELLS)
    with pytest.raises(MeasurementError, match="none of the cells"):
        datasheet.netlist_source(write(tmp_path / "d" / "cells.spice", "* nothing\n").parent, CELLS)
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.netlist_source(tmp_path / "e", CELLS)


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power | at least -12 | -8.3763 | dBm | ss_hot mode=1 pin_dbm=0 | -8.3763 | 1.1309 | met |
| Model agreement | at most 1.5 |  | dB |  |  |  | not measured |
"""


def test_table_rows_by_description(tmp_path):
    rows = datasheet.read_table(write(tmp_path / "table.md", TABLE))
    assert rows["Output power"]["Worst"] == "-8.3763"
    assert rows["Model agreement"]["Status"] == "not measured"
    with pytest.raises(MeasurementError, match="header"):
        datasheet.read_table(write(tmp_path / "table.md", TABLE.replace("| Worst |", "| Value |")))
    with pytest.raises(MeasurementError, match="garbled"):
        datasheet.read_table(write(tmp_path / "table.md", TABLE + "| Short | row |\n"))


def test_cell_area_and_a_missing_figure(tmp_path):
    write(tmp_path / "mq_buf" / "report.json",
          json.dumps({"figures": {"mq_buf.area_um2": 2123.32, "mq_buf.wiring_fF": 59.8}, "verdict": "PASS"}))
    area, wiring, report = datasheet.read_cell(tmp_path, "mq_buf")
    assert (area, wiring, report["verdict"]) == (2123.32, 59.8, "PASS")
    write(tmp_path / "mq_bias" / "report.json", json.dumps({"figures": {"mq_bias.area_um2": 14457.0}}))
    with pytest.raises(MeasurementError, match="wiring_fF"):
        datasheet.read_cell(tmp_path, "mq_bias")
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.read_cell(tmp_path, "mq_dbl1")


def test_blocks_filled_and_a_missing_block_fails():
    text = "intro\n<!-- generated: run -->\nold\n<!-- end: run -->\nmiddle\n<!-- generated: area -->\n<!-- end: area -->\n"
    filled = datasheet.fill(text, {"run": "new run", "area": "| a |"})
    assert "old" not in filled and "new run" in filled and "| a |" in filled and filled.startswith("intro\n")
    assert datasheet.fill(filled, {"run": "new run", "area": "| a |"}) == filled
    with pytest.raises(MeasurementError, match="blocks"):
        datasheet.fill(text, {"run": "x"})
    with pytest.raises(MeasurementError, match="end marker"):
        datasheet.fill("<!-- generated: run -->\nold\n", {"run": "x"})


@pytest.mark.skipif(shutil.which("git") is None, reason="git is not installed")
def test_run_tied_to_its_commit(tmp_path):
    def git(*args):
        return subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@example.com",
                               *args], check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    deck = write(tmp_path / "benches" / "chain.sp", "* chain\n.end\n")
    git("add", ".")
    git("commit", "-q", "-m", "one")
    digest = hashlib.sha256(deck.read_bytes()).hexdigest()
    report = {"inputs": {"benches/../benches/chain.sp": digest, "build/netlist/mq_bias.spice": "0" * 64}}
    assert datasheet.verify_commit(report, "HEAD", tmp_path, "report.json") == 1
    deck.write_text("* chain\n.param x=1\n.end\n")
    git("commit", "-q", "-am", "two")
    with pytest.raises(MeasurementError, match="not the file the run read"):
        datasheet.verify_commit(report, "HEAD", tmp_path, "report.json")
    assert datasheet.verify_commit(report, "HEAD~1", tmp_path, "report.json") == 1
    with pytest.raises(MeasurementError, match="holds no"):
        datasheet.verify_commit({"inputs": {"spice/mapquad.sp": digest}}, "HEAD", tmp_path, "report.json")
    with pytest.raises(MeasurementError, match="no committed input"):
        datasheet.verify_commit({"inputs": {"build/layout/mq_buf.gds": digest}}, "HEAD", tmp_path, "report.json")


def test_generator_without_a_run_fails_loudly(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "nothing"), "--doc", str(tmp_path)]) == 1
    assert "report.json" in capsys.readouterr().err


# a whole run at one corner, with tones of known level

CONFIG = """include = "signoff/limits.toml"

[library]
cells = ["mq_buf"]

[[bench]]
name = "chain"
deck = "benches/chain.sp"
post = "python3 -m mapquad.post chain --fin-ghz 15"

[[bench]]
name = "band"
deck = "benches/band.sp"
post = "python3 -m mapquad.post band"

[[bench]]
name = "settle"
deck = "benches/settle.sp"
post = "python3 -m mapquad.post settle"

[[bench]]
name = "quiet"
deck = "benches/quiet.sp"
post = "python3 -m mapquad.post quiet --window-ns 5"

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"
post = "python3 -m mapquad.post powerdown --fin-ghz 15"

[[bench]]
name = "model"
cell = ["mq_buf"]
command = "python3 -m mapquad.model bench"
"""

LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "pout_ho"
about = "Output power, high-output"
figure = "chain.pout_dbm"
min = -12
unit = "dBm"

[[spec]]
name = "flat_ho"
about = "Flatness, high-output"
figure = "band.flat_db"
max = 3
unit = "dB"

[[spec]]
name = "settle_to_ho"
about = "Settling to high-output"
figure = "settle.settle_ho_ns"
max = 20
unit = "ns"

[[spec]]
name = "model_agree"
about = "Model against transistors"
figure = "model.err_db"
max = 1.5
unit = "dB"

[[spec]]
name = "model_spur_agree"
about = "Model's worst spur against the transistors', baluns unbalanced"
figure = "model.spur_err_db"
max = 3
unit = "dB"

[[spec]]
name = "model_agree_unfitted"
about = "Model against transistors at an unfitted level"
figure = "model.err_unfitted_db"
max = 1.5
unit = "dB"

[[spec]]
name = "pd_supply_idle"
about = "Supply current in power-down, no input"
figure = "powerdown.pd_idle_ua"
max = 5
unit = "uA"

[[spec]]
name = "pd_vbe"
about = "Least Vbe in power-down"
figure = "powerdown.pd_vbe_min_v"
min = -1
unit = "V"

[[spec]]
name = "pd_wake"
about = "Wake at 0 dBm"
figure = "powerdown.wake_ns"
max = 20
unit = "ns"

[[spec]]
name = "pd_wake_toggled"
about = "Wake at 0 dBm with the mode switched"
figure = "powerdown.wake_ns"
max = 20
unit = "ns"
"""

BAND = "band --fin-ghz 15,16 --first-ns 2 --step-ns 1 --periods 15"
SETTLE = "settle --fin-ghz 15 --to-ho-ns 1 --to-lp-ns 3"
EXTRACTED_HEAD = "* The cells of bench x\n* mq_buf, extracted by the project\n* mq_buf\n"
BAND_DBM = {0: (-3.0, -4.0), 1: (-1.0, -2.5)}


def post_folder(folder, arguments, vectors, name, log=""):
    folder.mkdir(parents=True)
    write_raw(folder / name, vectors)
    (folder / "run.log").write_text("Initial Transient Solution\n" + log)
    (folder / "post.log.cmd").write_text(f"cd /project && bash -e -o pipefail -c 'python3 -m mapquad.post {arguments}'\n")
    (folder / "cells.spice").write_text(EXTRACTED_HEAD)
    args = post.parser().parse_args(arguments.split())
    figures = post.BENCHES[args.bench](args, folder)
    (folder / "post.log").write_text("".join(f"{key} = {value:.10g}\n" for key, value in figures.items()))
    return figures


def band_vectors(levels):
    t = np.arange(0.0, 3e-9 + 1e-16, 0.25e-12)
    first = t <= 2e-9
    vout = np.where(first, amplitude(levels[0]) * np.cos(2 * np.pi * 60e9 * t),
                    amplitude(levels[1]) * np.cos(2 * np.pi * 64e9 * t))
    return {"time": t, "vout": vout, "isup": np.full(t.size, 0.01), "vce_buf": np.full(t.size, 1.1)}


def settle_vectors():
    t = np.arange(0.0, 5e-9 + 1e-16, 0.25e-12)
    high = (t >= 1e-9) & (t < 3e-9)
    level = np.where(high, amplitude(-2.0), amplitude(-10.0))
    return {"time": t, "vout": level * np.cos(2 * np.pi * 60e9 * t)}


# powerdown records as the bench makes them (powerdown_records): at +6 dBm off, a wake and off
# again; at 0 dBm a wake alone, and the toggled wake at 0 dBm. Each record's known answers:
# supply currents in uA (the idle one at the operating point, where the toggled run is still in
# low-power), the least Vbe while off and through the wake, the 15 GHz leak while off, the wake's
# tau and the level after it, the peak Vce.
POWERDOWN = "powerdown --fin-ghz 15"
PD = {
    (1, 6): {"idle": 1.2, "supply": 1.5, "vbe": -0.35, "wake_vbe": -0.45, "tone": -70.0, "tau": 0.3, "pout": -1.5,
             "vce": 1.25},
    (0, 6): {"idle": 0.8, "supply": 0.9, "vbe": -0.3, "wake_vbe": -0.4, "tone": -75.0, "tau": 0.35, "pout": -8.0,
             "vce": 1.2},
    (1, 0): {"idle": 1.2, "supply": 1.1, "vbe": -0.2, "wake_vbe": -0.25, "tone": -82.0, "tau": 1.0, "pout": -2.5,
             "vce": 1.15},
    (0, 0): {"idle": 0.8, "supply": 0.7, "vbe": -0.15, "wake_vbe": -0.2, "tone": -85.0, "tau": 1.25, "pout": -9.5,
             "vce": 1.12},
    "toggled": {"idle": 0.8, "supply": 0.7, "vbe": -0.15, "wake_vbe": -0.2, "tone": -85.0, "tau": 1.75,
                "pout": -2.5, "vce": 1.15},
}
RL_OUT_DB = {1: 18.5, 0: 17.25}


def pd_name(mode, pin_dbm, toggled=False):
    return f"tt_mode_{mode}_pin_dbm_{pin_dbm}" + ("_toggle_1" if toggled else "")


def powerdown_folder(spec, name, case, pin_dbm):
    return post_folder(spec / "powerdown" / name, POWERDOWN, powerdown_vectors(case, pin_dbm), "powerdown.raw",
                       log=f"pd_idle_ua = {case['idle']:.6e}\n")


@pytest.fixture(scope="module")
def made_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    write(root / "signoff" / "mapquad.toml", CONFIG)
    write(root / "signoff" / "limits.toml", LIMITS)
    spec = root / "signoff_run" / "mapquad" / "spec"
    rows = []
    for mode in MODES_USED:
        for pin in (0, 6):
            folder = write(spec / "chain" / f"tt_mode_{mode}_pin_dbm_{pin}" / "cells.spice", EXTRACTED_HEAD).parent
            pout = -2.5 + pin / 6.0 - 7.0 * (1 - mode)
            (folder / "post.log").write_text(
                f"fout_ghz = 60.001\npout_dbm = {pout}\nspur15_dbc = 70\nspur30_dbc = {40 + pin}\nspur45_dbc = 55\n"
                f"spur75_dbc = 60\nspur_dbc = {40 + pin}\npdc_mw = {7.5 + 8 * mode + 0.1 * pin}\nvce_max_v = 1.2\n"
                f"rl_in_db = {12 + mode + pin / 2}\n")
            levels = tuple(level - 7.0 * (1 - mode) for level in BAND_DBM[pin // 6])
            band = post_folder(spec / "band" / f"tt_mode_{mode}_pin_dbm_{pin}", BAND, band_vectors(levels), "band.raw")
            if mode == 1 and pin == 0:
                rows.append(f"flat_ho,tt mode=1 pin_dbm=0,{band['flat_db']:.10g},dB,configured")
        rows.append(f"model_agree,tt mode={mode},{0.3 + 0.2 * mode},dB,configured")
        rows.append(f"model_agree_unfitted,tt mode={mode},{0.4 + 0.2 * mode:.10g},dB,configured")
        model = model_data()
        model["fitted"].update(err_db=0.3 + 0.2 * mode, err_unfitted_db=0.4 + 0.2 * mode)
        write(spec / "model" / f"tt_mode_{mode}" / "model.json", json.dumps(model))
        (spec / "model" / f"tt_mode_{mode}" / "cells.spice").write_text(EXTRACTED_HEAD)
        # the model bench with both baluns unbalanced
        model["imb"] = 1.0
        model["fitted"].update(spur_model_dbc=22.5 + mode, spur_chain_dbc=24.0 + mode, spur_err_db=1.5)
        write(spec / "model" / f"tt_imb_1_mode_{mode}" / "model.json", json.dumps(model))
        (spec / "model" / f"tt_imb_1_mode_{mode}" / "cells.spice").write_text(EXTRACTED_HEAD)
        rows.append(f"model_spur_agree,tt imb=1 mode={mode},1.5,dB,configured")
        off = powerdown_folder(spec, pd_name(mode, 6), PD[(mode, 6)], 6)
        wake = powerdown_folder(spec, pd_name(mode, 0), PD[(mode, 0)], 0)
        rows.append(f"pd_supply_idle,tt mode={mode} pin_dbm=6,{PD[(mode, 6)]['idle']:.6e},uA,configured")
        rows.append(f"pd_wake,tt mode={mode} pin_dbm=0,{wake['wake_ns']:.10g},ns,configured")
        rows.append(f"pd_vbe,tt mode={mode} pin_dbm=6,{off['pd_vbe_min_v']:.10g},V,configured")
        quiet = write(spec / "quiet" / f"tt_mode_{mode}" / "run.log",
                      f"Initial Transient Solution\nrl_out_db = {RL_OUT_DB[mode]:.6e}\n").parent
        (quiet / "cells.spice").write_text(EXTRACTED_HEAD)
    toggled = powerdown_folder(spec, pd_name(1, 0, toggled=True), PD["toggled"], 0)
    rows.append(f"pd_wake_toggled,tt mode=1 pin_dbm=0 toggle=1,{toggled['wake_ns']:.10g},ns,configured")
    rows.insert(0, "pout_ho,tt mode=1 pin_dbm=0,-2.5,dBm,configured")
    settle = post_folder(spec / "settle" / "tt", SETTLE, settle_vectors(), "settle.raw")
    rows.append(f"settle_to_ho,tt,{settle['settle_ho_ns']:.10g},ns,configured")
    write(spec / "values.csv", "row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    write(spec / "table.md", TABLE_HEAD + "".join([
        "| Output power, high-output | at least -12 | -2.5 | dBm | tt mode=1 pin_dbm=0 | -2.5 | -2.5 | met |\n",
        "| Flatness, high-output | at most 3 | 1.5 | dB | tt mode=1 pin_dbm=0 | 1.5 | 1.5 | met |\n",
        "| Settling to high-output | at most 20 | 0.1 | ns | tt | 0.1 | 0.1 | met |\n",
        "| Model against transistors | at most 1.5 | 0.5 | dB | tt mode=1 | 0.3 | 0.5 | met |\n",
        "| Model's worst spur against the transistors', baluns unbalanced | at most 3 | 1.5 | dB | tt imb=1 mode=0 "
        "| 1.5 | 1.5 | met |\n",
        "| Model against transistors at an unfitted level | at most 1.5 | 0.6 | dB | tt mode=1 | 0.4 | 0.6 | met |\n",
        "| Supply current in power-down, no input | at most 5 | 1.2 | uA | tt mode=1 pin_dbm=6 | 0.8 | 1.2 | met |\n",
        "| Least Vbe in power-down | at least -1 | -0.35 | V | tt mode=1 pin_dbm=6 | -0.35 | -0.3 | met |\n",
        "| Wake at 0 dBm | at most 20 | 2.7739 | ns | tt mode=0 pin_dbm=0 | 2.2191 | 2.7739 | met |\n",
        "| Wake at 0 dBm with the mode switched | at most 20 | 3.8835 | ns | tt mode=1 pin_dbm=0 toggle=1 | 3.8835 "
        "| 3.8835 | met |\n",
    ]))
    write(root / "signoff_run" / "mq_buf" / "report.json",
          json.dumps({"figures": {"mq_buf.area_um2": 2123.32, "mq_buf.wiring_fF": 59.8}, "verdict": "PASS"}))
    doc = root / "doc"
    write(doc / "datasheet.md", (Path(__file__).resolve().parents[1] / "doc" / "datasheet.md").read_text())
    (doc / "mq_buf_layout.png").write_bytes(b"\x89PNG\r\n")
    return root


MODES_USED = (0, 1)
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def open_run(root, pending=()):
    provenance = datasheet.Provenance(commit="abc1234", command="make signoff", verdict="OPEN")
    return datasheet.Run(root / "signoff_run" / "mapquad", root / "signoff_run", root / "signoff" / "mapquad.toml",
                         root, provenance, pending)


def test_band_curves_have_their_known_levels(made_run):
    run = open_run(made_run)
    fout, powers, source = datasheet.band_curves(run, 1, 0)["tt"]
    assert list(fout) == [60.0, 64.0]
    assert powers == pytest.approx([-3.0, -4.0], abs=0.02)
    assert datasheet.band_curves(run, 0, 6)["tt"][1] == pytest.approx([-8.0, -9.5], abs=0.02)
    assert source == "extracted layout"


def test_datasheet_without_the_model(made_run, tmp_path):
    doc = tmp_path / "doc"
    shutil.copytree(made_run / "doc", doc)
    text = datasheet.generate(open_run(made_run, {"mapquad:spec:model_agree"}), doc, with_model=False).read_text()
    assert text.count(datasheet.NOT_YET) == 2
    assert "commit abc1234" in text and "| `mq_buf` | 2120 | 59.8 | SIGNOFF PASS |" in text
    assert "| Model against transistors (`model_agree`) | at most 1.5 dB | 0.500 | 0.500 dB | tt mode=1 |" in text
    assert "met, pending" in text
    assert HIGH_PD_LINE in text and LOW_PD_LINE in text
    assert "| tt | high-output | 13.00 | 16.00 | 18.50 |\n| tt | low-power | 12.00 | 15.00 | 17.25 |" in text
    for name in ("pout", "band", "spurs", "pdc", "settle", "wake"):
        assert (doc / f"datasheet_{name}.png").stat().st_size > 1000
    for name in datasheet.MODEL_PLOTS:
        assert not (doc / name).exists()


def test_datasheet_with_the_model(made_run, tmp_path):
    doc = tmp_path / "doc"
    shutil.copytree(made_run / "doc", doc)
    text = datasheet.generate(open_run(made_run), doc).read_text()
    assert datasheet.NOT_YET not in text
    assert ("| corner | mode | model (dBm) | transistors (dBm) | err_db | err_unfitted_db | spur_model_dbc, imb = 1 "
            "| spur_chain_dbc, imb = 1 | conduction1_0dbm_deg |") in text
    assert ("| tt | high-output | -2.50 | -2.50 | 0.500 | 0.600 | 23.5 | 25.0 | 121.5 | 110.0 | 118.0 | 116.0 | 18.00 "
            "| 24.0 | -3.10 | -2.40 | 6.50 | 1.000 |") in text
    assert "| tt | low-power | -2.50 | -9.50 | 0.300 | 0.400 | 22.5 | 24.0 |" in text
    assert "err_unfitted_db the same agreement at +1.5 dBm in" in text
    assert "as the circuit's imb = 1 unbalances their components" in text
    assert "0.5 dB and 5 degrees apart" not in text
    assert "| tt mode=1 | model against extracted layout | met |" in text
    for name in datasheet.MODEL_PLOTS:
        assert (doc / name).stat().st_size > 1000


def test_datasheet_without_model_json_fails(made_run, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(made_run, root, symlinks=True)
    (root / "signoff_run" / "mapquad" / "spec" / "model" / "tt_mode_0" / "model.json").unlink()
    before = (root / "doc" / "datasheet.md").read_text()
    with pytest.raises(MeasurementError, match="model.json"):
        datasheet.generate(open_run(root), root / "doc")
    assert (root / "doc" / "datasheet.md").read_text() == before
    assert not (root / "doc" / "datasheet_pout.png").exists()


def test_value_that_disagrees_with_its_post_log_fails(made_run, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(made_run, root, symlinks=True)
    values = root / "signoff_run" / "mapquad" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("-2.5,dBm", "-5,dBm"))
    with pytest.raises(MeasurementError, match="pout_dbm = -2.5"):
        datasheet.generate(open_run(root), root / "doc")


def test_bench_with_a_post_script_and_no_post_log_fails(made_run, tmp_path):
    # the edited value would be printed unchecked; the model bench, a command, has no post log and passes
    root = tmp_path / "project"
    shutil.copytree(made_run, root, symlinks=True)
    spec = root / "signoff_run" / "mapquad" / "spec"
    (spec / "chain" / "tt_mode_1_pin_dbm_0" / "post.log").unlink()
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("-2.5,dBm", "-1,dBm"))
    with pytest.raises(MeasurementError, match="post script"):
        open_run(root).check_values()
    with pytest.raises(MeasurementError, match="post script"):
        datasheet.generate(open_run(root), root / "doc")


def test_value_from_a_bench_the_configuration_does_not_list_fails(made_run, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(made_run, root, symlinks=True)
    config = root / "signoff" / "mapquad.toml"
    config.write_text(config.read_text().replace('name = "band"', 'name = "sweep"'))
    with pytest.raises(MeasurementError, match="band"):
        open_run(root).check_values()


# figures to three significant digits, four where the leading digit is 1

@pytest.mark.parametrize("value, text", [
    (-2.523268806, "-2.52"), (-14.688, "-14.69"), (60.001, "60.0"), (114.11, "114.1"), (0.56565, "0.566"),
    (1.3436, "1.344"), (5.0, "5.00"), (9.996, "10.0"), (0.99996, "1.000"), (-160.79, "-160.8"), (255.4, "255"),
    (14457.0, "14460"), (23449.0, "23400"), (3.696e-05, "3.70e-05"), (1.435e-04, "1.435e-04"), (0.0, "0"),
])
def test_figure_text_to_three_or_four_digits(value, text):
    assert datasheet.figure_text(value) == text


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_figure_text_of_no_number_fails(value):
    with pytest.raises(MeasurementError, match="not finite"):
        datasheet.figure_text(value)


def test_worst_column_in_three_or_four_digits_and_garbled_worst_fails(made_run, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(made_run, root, symlinks=True)
    table = datasheet.electrical_table(open_run(root))
    assert "| -2.50 dBm | tt mode=1 pin_dbm=0 |" in table and "| 2.77 ns | tt mode=0 pin_dbm=0 |" in table
    table = root / "signoff_run" / "mapquad" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 2.7739 | ns |", "| 2.77x | ns |"))
    with pytest.raises(MeasurementError, match="worst of pd_wake"):
        datasheet.electrical_table(open_run(root))


# figures that a deck prints in its simulator log

def test_printed_figure_from_a_simulator_log(tmp_path):
    log = write(tmp_path / "run.log", "Initial Transient Solution\nNo. of Data Rows : 1\n"
                                      "rl_out_db = 1.850000e+01\nrl_out_db_x = 3.0e+00\n")
    assert datasheet.printed_figure(log, "rl_out_db") == 18.5
    with pytest.raises(MeasurementError, match="0 'pd_idle_ua = number' lines"):
        datasheet.printed_figure(log, "pd_idle_ua")
    write(tmp_path / "run.log", "rl_out_db = 1.850000e+01\nrl_out_db = 1.20e+01\n")
    with pytest.raises(MeasurementError, match="2 'rl_out_db = number' lines"):
        datasheet.printed_figure(log, "rl_out_db")
    write(tmp_path / "run.log", "rl_out_db = 1.85e+01dB\n")
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.printed_figure(log, "rl_out_db")
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.printed_figure(tmp_path / "none.log", "rl_out_db")


def copied(made_run, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(made_run, root, symlinks=True)
    return root, root / "signoff_run" / "mapquad" / "spec"


def test_value_printed_by_a_deck_is_held_to_its_simulator_log(made_run, tmp_path):
    root, spec = copied(made_run, tmp_path)
    values = spec / "values.csv"
    text = values.read_text()
    # within the seven digits of ngspice's print, and a factor of 2 off
    values.write_text(text.replace("tt mode=1 pin_dbm=6,1.200000e+00,uA", "tt mode=1 pin_dbm=6,1.2000004,uA"))
    open_run(root).check_values()
    values.write_text(text.replace("tt mode=1 pin_dbm=6,1.200000e+00,uA", "tt mode=1 pin_dbm=6,2.4,uA"))
    with pytest.raises(MeasurementError, match="run.log: pd_idle_ua = 1.2, values.csv 2.4"):
        open_run(root).check_values()
    values.write_text(text)
    log = spec / "powerdown" / "tt_mode_0_pin_dbm_6" / "run.log"
    log.write_text(log.read_text().replace("pd_idle_ua", "pd_idle"))
    with pytest.raises(MeasurementError, match="no pd_idle_ua in post.log or run.log"):
        open_run(root).check_values()


def test_model_value_is_held_to_its_model_json(made_run, tmp_path):
    root, spec = copied(made_run, tmp_path)
    values = spec / "values.csv"
    text = values.read_text()
    values.write_text(text.replace("model_agree_unfitted,tt mode=1,0.6,", "model_agree_unfitted,tt mode=1,0.3,"))
    with pytest.raises(MeasurementError, match="model.json: err_unfitted_db = 0.6, values.csv 0.3"):
        open_run(root).check_values()
    values.write_text(text)
    path = spec / "model" / "tt_imb_1_mode_0" / "model.json"
    data = json.loads(path.read_text())
    del data["fitted"]["spur_err_db"]
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match="no fitted spur_err_db"):
        open_run(root).check_values()


# power-down

PD_RUNS = [(1, 6, False), (0, 6, False), (1, 0, False), (0, 0, False), (1, 0, True)]


def pd_case(mode, pin_dbm, toggled):
    return PD["toggled" if toggled else (mode, pin_dbm)]


@pytest.mark.parametrize("mode, pin_dbm, toggled", PD_RUNS, ids=["high_6", "low_6", "high_0", "low_0", "toggled"])
def test_powerdown_figures_have_their_known_answers(made_run, mode, pin_dbm, toggled):
    case = pd_case(mode, pin_dbm, toggled)
    folder, _, figures = datasheet.powerdown_figures(open_run(made_run), "tt", mode, pin_dbm, toggled)
    assert folder.name == pd_name(mode, pin_dbm, toggled)
    assert figures["pd_idle_ua"] == case["idle"]
    assert figures["pd_supply_ua"] == pytest.approx(case["supply"], rel=1e-9)
    # the spike of Vce and the dip of Vbe before the input's full drive are not read, nor the wake's dip while off
    assert figures["pd_vbe_min_v"] == case["vbe"]
    assert figures["wake_vbe_min_v"] == case["wake_vbe"]
    assert figures["wake_vce_max_v"] == case["vce"]
    assert figures["pd_tone_dbm"] == pytest.approx(case["tone"], abs=0.05)
    assert figures["wake_ns"] == pytest.approx(WAKE_TAUS * case["tau"], abs=0.01)
    assert figures["wake_pout_dbm"] == pytest.approx(case["pout"], abs=0.01)
    if pin_dbm == 6:
        assert figures["off_ns"] == pytest.approx(off_ns(case), abs=0.003)
    else:
        assert "off_ns" not in figures


def test_wake_curve_starts_where_en_rises(made_run):
    run = open_run(made_run)
    for mode, pin_dbm, toggled, rise_ns in ((1, 0, False, 1.55), (0, 0, False, 1.55), (1, 0, True, 1.55),
                                            (1, 6, False, 2.35)):
        folder, args, figures = datasheet.powerdown_figures(run, "tt", mode, pin_dbm, toggled)
        envelope, rise = datasheet.wake_curve(folder, args)
        assert rise / 1e-9 == pytest.approx(rise_ns, abs=1e-4)
        settled = (envelope.t >= rise + (figures["wake_ns"] + 0.1) * 1e-9) & (envelope.t <= 14.0e-9)
        assert np.all(np.abs(envelope.dbm[settled] - figures["wake_pout_dbm"]) < 1.0)


def test_powerdown_table_rows_by_corner_and_mode(made_run):
    table, source, settings = datasheet.powerdown_table(open_run(made_run))
    lines = table.splitlines()
    assert lines[0] == (
        "| corner | mode | supply, no input (uA) | supply, +6 dBm in (uA) | least Vbe, +6 dBm in (V) "
        "| largest output tone, +6 dBm in (dBm) | off after en falls, +6 dBm in (ns) "
        "| least Vbe through a wake, +6 dBm in (V) | highest Vce from a wake on, +6 dBm in (V) "
        "| wake, 0 dBm in (ns) | output after the wake, 0 dBm in (dBm) "
        "| wake with the mode switched on en's edge, 0 dBm in (ns) |")
    assert lines[2] == HIGH_PD_LINE
    assert lines[3] == LOW_PD_LINE
    assert source == "extracted layout"
    assert settings == (-40.0, 1.0, 16, 15.0)


HIGH_PD_LINE = "| tt | high-output | 1.200 | 1.500 | -0.350 | -70.0 | 1.109 | -0.450 | 1.250 | 2.22 | -2.50 | 3.88 |"
LOW_PD_LINE = "| tt | low-power | 0.800 | 0.900 | -0.300 | -75.0 | 0.924 | -0.400 | 1.200 | 2.77 | -9.50 |  |"


def test_powerdown_worst_of_the_modes_in_both_orders(made_run, tmp_path):
    root, spec = copied(made_run, tmp_path)
    values = spec / "values.csv"
    lines = values.read_text().splitlines()
    wake = [line for line in lines if line.startswith("pd_wake,")]
    vbe = [line for line in lines if line.startswith("pd_vbe,")]
    rest = [line for line in lines if line not in wake + vbe]
    for order in (1, -1):
        values.write_text("\n".join(rest + wake[::order] + vbe[::order]) + "\n")
        table = datasheet.electrical_table(open_run(root))
        assert "| Wake at 0 dBm (`pd_wake`) | at most 20 ns | 2.77 |" in table
        assert "| Least Vbe in power-down (`pd_vbe`) | at least -1 V | -0.350 |" in table


def test_powerdown_run_missing_or_garbled_fails(made_run, tmp_path):
    root, spec = copied(made_run, tmp_path)
    off = spec / "powerdown" / pd_name(0, 6)
    wake = spec / "powerdown" / pd_name(0, 0)
    log = (off / "run.log").read_text()
    cases = [
        (off / "run.log", log.replace("pd_idle_ua", "pd_idle"), "0 'pd_idle_ua = number' lines"),
        (off / "run.log", log + "pd_idle_ua = 2.0e+00\n", "2 'pd_idle_ua = number' lines"),
        (off / "run.log", log + "Warning: transient op started\n", "operating point failed"),
        (off / "post.log", (off / "post.log").read_text().replace("off_ns = 0.9", "off_ns = 1.8"),
         "off_ns from powerdown.raw"),
        (wake / "post.log", (wake / "post.log").read_text().replace("wake_ns = 2.7", "wake_ns = 5.4"),
         "wake_ns from powerdown.raw"),
        (wake / "post.log.cmd", "python3 -m mapquad.post settle --to-ho-ns 1 --to-lp-ns 3\n", "expected powerdown"),
        # a setting that changes none of the 0 dBm run's figures, so that only the comparison can catch it
        (wake / "post.log.cmd", "python3 -m mapquad.post powerdown --fin-ghz 15 --floor-dbm -45\n",
         rf"differ in their settings: .*{pd_name(0, 0)}: .*floor_dbm=-45"),
    ]
    for path, text, match in cases:
        before = path.read_text()
        path.write_text(text)
        with pytest.raises(MeasurementError, match=match):
            datasheet.powerdown_table(open_run(root))
        path.write_text(before)
    datasheet.powerdown_table(open_run(root))
    for folder in (off, wake):
        raw = (folder / "powerdown.raw").read_bytes()
        (folder / "powerdown.raw").unlink()
        with pytest.raises(MeasurementError, match=f"{folder.name}/powerdown.raw"):
            datasheet.powerdown_table(open_run(root))
        (folder / "powerdown.raw").write_bytes(raw)
    datasheet.powerdown_table(open_run(root))
    for mode, pin_dbm, toggled in PD_RUNS:
        name = pd_name(mode, pin_dbm, toggled)
        shutil.move(spec / "powerdown" / name, tmp_path / name)
        with pytest.raises(MeasurementError, match=f"{name}: no powerdown run"):
            datasheet.powerdown_table(open_run(root))
        if pin_dbm == 0:
            with pytest.raises(MeasurementError, match=f"{name}: no powerdown run"):
                datasheet.plot_wake(open_run(root), tmp_path / "wake.png")
        shutil.move(tmp_path / name, spec / "powerdown" / name)


def test_powerdown_run_at_the_wrong_input_level_fails(made_run, tmp_path):
    # the +6 dBm folder holding a wake alone gives no time off after en falls
    root, spec = copied(made_run, tmp_path)
    shutil.rmtree(spec / "powerdown" / pd_name(0, 6))
    powerdown_folder(spec, pd_name(0, 6), PD[(0, 0)], 0)
    with pytest.raises(MeasurementError, match=f"{pd_name(0, 6)}: no off_ns from powerdown.raw"):
        datasheet.powerdown_table(open_run(root))


def test_wake_plot_is_a_small_png(made_run, tmp_path):
    source = datasheet.plot_wake(open_run(made_run), tmp_path / "wake.png")
    assert source == "extracted layout"
    assert 1000 < (tmp_path / "wake.png").stat().st_size < 60000


# port match

def test_match_table_and_a_missing_figure_fails(made_run, tmp_path):
    table, source = datasheet.match_table(open_run(made_run))
    assert table.splitlines()[2:] == ["| tt | high-output | 13.00 | 16.00 | 18.50 |",
                                      "| tt | low-power | 12.00 | 15.00 | 17.25 |"]
    assert "large-signal, 0 dBm in" in table and "large-signal, +6 dBm in" in table
    assert "small-signal at the bias point" in table and source == "extracted layout"
    root, spec = copied(made_run, tmp_path)
    log = spec / "quiet" / "tt_mode_0" / "run.log"
    log.write_text("Initial Transient Solution\n")
    with pytest.raises(MeasurementError, match="0 'rl_out_db = number' lines"):
        datasheet.match_table(open_run(root))
    log.unlink()
    with pytest.raises(MeasurementError, match="cannot read|no simulator log"):
        datasheet.match_table(open_run(root))
    shutil.rmtree(log.parent)
    with pytest.raises(MeasurementError, match="no quiet run"):
        datasheet.match_table(open_run(root))
    root, spec = copied(made_run, tmp_path / "again")
    chain = spec / "chain" / "tt_mode_1_pin_dbm_6" / "post.log"
    chain.write_text(chain.read_text().replace("rl_in_db", "rl_db"))
    with pytest.raises(MeasurementError, match="no rl_in_db"):
        datasheet.match_table(open_run(root))


# the model with unbalanced baluns

def test_imbalanced_spurs_where_the_run_has_them(made_run, tmp_path):
    assert datasheet.imbalanced_spurs(open_run(made_run)) == {("tt", 0): (22.5, 24.0), ("tt", 1): (23.5, 25.0)}
    root, spec = copied(made_run, tmp_path)
    path = spec / "model" / "tt_imb_1_mode_1" / "model.json"
    data = json.loads(path.read_text())
    for change, match in (({"imb": 0.0}, "imb 0.0"), ({"imb": None}, "imb None")):
        path.write_text(json.dumps({**data, **change}))
        with pytest.raises(MeasurementError, match=match):
            datasheet.imbalanced_spurs(open_run(root))
    broken = json.loads(json.dumps(data))
    del broken["fitted"]["spur_chain_dbc"]
    path.write_text(json.dumps(broken))
    with pytest.raises(MeasurementError, match="no fitted spur_chain_dbc"):
        datasheet.imbalanced_spurs(open_run(root))
    shutil.rmtree(path.parent)
    with pytest.raises(MeasurementError, match="tt_imb_1_mode_1: no run folder"):
        datasheet.imbalanced_spurs(open_run(root))


def test_post_arguments_that_do_not_parse_fail(tmp_path):
    write(tmp_path / "post.log.cmd", "bash -e -c 'python3 -m mapquad.post powerdown --fin-ghz 15'\n")
    assert datasheet.post_arguments(tmp_path).fin_ghz == 15.0
    write(tmp_path / "post.log.cmd", "bash -e -c 'python3 -m mapquad.post powerdown --fin-ghz fifteen'\n")
    with pytest.raises(MeasurementError, match="do not parse"):
        datasheet.post_arguments(tmp_path)
