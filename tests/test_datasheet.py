import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from mapquad import datasheet
from mapquad.errors import MeasurementError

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
    assert model.fitted["dbl1_angle_deg"] == 121.5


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
    data["fitted"]["dbl1_angle_deg"] = None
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
