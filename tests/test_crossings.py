from pathlib import Path

import pytest

from mapquad import crossings

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = "* The cells of bench bias\n* mq_bias, extracted by the project\n* mq_bias\n.subckt mq_bias a\n.ends\n"
SCHEMATIC = "* The cells of bench bias\n* mq_bias\n.subckt mq_bias a\n.ends\n"

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer current, high-output | at least 7.2, at most 8.8 | 8.2 | mA | ss_hot vdd=1.26 mode=1 | 8.2 | 8.2 | met on the schematic |
| Buffer current, low-power | at least 2.25, at most 2.75 | 2.9 | mA | ss_hot vdd=1.26 mode=0 | 2.9 | 2.9 | missed on the schematic |
| Start-up | at most 2 |  | % |  |  |  | not measured |
"""


def make_case(root, name, status="0", table=TABLE, head=EXTRACTED):
    folder = root / name
    (folder / "sim" / "spec").mkdir(parents=True)
    run = folder / "sim" / "spec" / name.split("-")[0] / "ss_hot_mode_1"
    run.mkdir(parents=True)
    if head is not None:
        (run / "cells.spice").write_text(head)
    (folder / "case").write_text(f"signoff sim {name}\n")
    (folder / "status").write_text(status + "\n")
    (folder / "sim.log").write_text("line one\nrow x, missed\n")
    if table is not None:
        (folder / "sim" / "spec" / "table.md").write_text(table)
    return folder


def test_case_lists_measured_rows_and_misses(tmp_path):
    text = crossings.case_text(make_case(tmp_path, "bias-ss_hot-vdd1.26"))
    assert "8.2" in text and "2.9" in text
    assert "Start-up" not in text
    assert "1 of 2 measured rows missed." in text
    assert "did not finish" not in text


def test_failed_or_empty_run_is_said(tmp_path):
    text = crossings.case_text(make_case(tmp_path, "band-ff_cold-lscale0.95", status="1", table=None))
    assert "exit status 1" in text and "No figures" in text and "row x, missed" in text


def test_no_runs_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert crossings.main([str(tmp_path)]) == 1
    make_case(tmp_path, "stages-ff_hot-vdd1.14")
    assert crossings.main([str(tmp_path)]) == 0
    assert "## stages-ff_hot-vdd1.14" in capsys.readouterr().out


@pytest.mark.parametrize("head, said", [(EXTRACTED, "from the extracted layout"), (SCHEMATIC, "from the schematic")],
                         ids=["extracted", "schematic"])
def test_header_names_the_netlist_of_the_runs(tmp_path, capsys, monkeypatch, head, said):
    monkeypatch.chdir(ROOT)
    make_case(tmp_path, "bias-ss_hot-vdd1.26", head=head)
    make_case(tmp_path, "loop-ss_hot-vdd1.26", head=head)
    assert crossings.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert said in out
    assert ("from the schematic" in out) == (head == SCHEMATIC)


@pytest.mark.parametrize("heads", [(EXTRACTED, SCHEMATIC), (SCHEMATIC, EXTRACTED), (EXTRACTED, None)],
                         ids=["extracted_first", "schematic_first", "no_head"])
def test_runs_that_disagree_or_cannot_be_read_fail(tmp_path, capsys, monkeypatch, heads):
    monkeypatch.chdir(ROOT)
    make_case(tmp_path, "bias-ss_hot-vdd1.26", head=heads[0])
    make_case(tmp_path, "loop-ss_hot-vdd1.26", head=heads[1])
    assert crossings.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "crossings" in captured.err
