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
"""

BAND = "band --fin-ghz 15,16 --first-ns 2 --step-ns 1 --periods 15"
SETTLE = "settle --fin-ghz 15 --to-ho-ns 1 --to-lp-ns 3"
EXTRACTED_HEAD = "* The cells of bench x\n* mq_buf, extracted by the project\n* mq_buf\n"
BAND_DBM = {0: (-3.0, -4.0), 1: (-1.0, -2.5)}


def amplitude(dbm, load=50.0):
    return math.sqrt(2.0 * load * 1e-3 * 10 ** (dbm / 10.0))


def post_folder(folder, arguments, vectors, name):
    folder.mkdir(parents=True)
    write_raw(folder / name, vectors)
    (folder / "run.log").write_text("Initial Transient Solution\n")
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
                f"spur75_dbc = 60\nspur_dbc = {40 + pin}\npdc_mw = {7.5 + 8 * mode + 0.1 * pin}\nvce_max_v = 1.2\n")
            levels = tuple(level - 7.0 * (1 - mode) for level in BAND_DBM[pin // 6])
            band = post_folder(spec / "band" / f"tt_mode_{mode}_pin_dbm_{pin}", BAND, band_vectors(levels), "band.raw")
            if mode == 1 and pin == 0:
                rows.append(f"flat_ho,tt mode=1 pin_dbm=0,{band['flat_db']:.10g},dB,configured")
        rows.append(f"model_agree,tt mode={mode},{0.3 + 0.2 * mode},dB,configured")
        write(spec / "model" / f"tt_mode_{mode}" / "model.json", (CASES / "model.json").read_text())
        (spec / "model" / f"tt_mode_{mode}" / "cells.spice").write_text(EXTRACTED_HEAD)
    rows.insert(0, "pout_ho,tt mode=1 pin_dbm=0,-2.5,dBm,configured")
    settle = post_folder(spec / "settle" / "tt", SETTLE, settle_vectors(), "settle.raw")
    rows.append(f"settle_to_ho,tt,{settle['settle_ho_ns']:.10g},ns,configured")
    write(spec / "values.csv", "row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    write(spec / "table.md", TABLE_HEAD + "".join([
        "| Output power, high-output | at least -12 | -2.5 | dBm | tt mode=1 pin_dbm=0 | -2.5 | -2.5 | met |\n",
        "| Flatness, high-output | at most 3 | 1.5 | dB | tt mode=1 pin_dbm=0 | 1.5 | 1.5 | met |\n",
        "| Settling to high-output | at most 20 | 0.1 | ns | tt | 0.1 | 0.1 | met |\n",
        "| Model against transistors | at most 1.5 | 0.5 | dB | tt mode=1 | 0.3 | 0.5 | met |\n",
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
    assert "commit abc1234" in text and "| `mq_buf` | 2123 | 60 | SIGNOFF PASS |" in text
    assert "| Model against transistors (`model_agree`) | at most 1.5 dB | 0.5 | 0.5 dB | tt mode=1 |" in text
    assert "met, pending" in text
    for name in ("pout", "band", "spurs", "pdc", "settle"):
        assert (doc / f"datasheet_{name}.png").stat().st_size > 1000
    for name in datasheet.MODEL_PLOTS:
        assert not (doc / name).exists()


def test_datasheet_with_the_model(made_run, tmp_path):
    doc = tmp_path / "doc"
    shutil.copytree(made_run / "doc", doc)
    text = datasheet.generate(open_run(made_run), doc).read_text()
    assert datasheet.NOT_YET not in text
    assert "| tt | high-output | -2.5 | -2.5 | 0.5 | 121.5 | 110 | 118 | 116 | 18 | 24 | -3.1 | -2.4 | 6.5 | 1 |" in text
    assert "| tt | low-power | -2.5 | -9.5 | 0.3 |" in text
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
