from pathlib import Path

import numpy as np
import pytest

from mapquad import plot
from mapquad.errors import MeasurementError
from rawwriter import write_raw

CELLS = ["mq_bias", "mq_buf"]
EXTRACTED = ("* The cells of bench chain\n* mq_bias, extracted by the project\n* mq_bias\n"
             "* mq_buf, extracted by the project\n* mq_buf\n")
SCHEMATIC = "* The cells of bench chain\n* mq_bias\n* mq_buf\n"


def chain_runs(root, heads):
    t = np.arange(0.0, 3e-9 + 1e-16, 0.25e-12)
    for mode, head in zip(("0", "1"), heads):
        folder = root / f"tt_mode_{mode}_pin_dbm_0"
        folder.mkdir(parents=True)
        level = 0.1 if mode == "1" else 0.03
        write_raw(folder / "chain.raw", {"time": t, "vout": level * np.cos(2 * np.pi * 60e9 * t)})
        if head is not None:
            (folder / "cells.spice").write_text(head)
    return root


@pytest.mark.parametrize("head, kind", [(EXTRACTED, "(extracted layout)"), (SCHEMATIC, "(schematic)")],
                         ids=["extracted", "schematic"])
def test_title_names_the_netlist_of_the_runs(tmp_path, head, kind):
    runs = chain_runs(tmp_path / "chain", (head, head))
    title = plot.plot(runs, tmp_path / "spectrum.png", cells=CELLS)
    assert title.endswith(kind)
    assert (tmp_path / "spectrum.png").stat().st_size > 1000


@pytest.mark.parametrize("heads", [
    (EXTRACTED, SCHEMATIC),
    (SCHEMATIC, EXTRACTED),
    (EXTRACTED, None),  # no cells.spice
    ("* nothing\n",) * 2,
], ids=["extracted_first", "schematic_first", "no_head", "garbled_head"])
def test_runs_that_disagree_or_cannot_be_read_fail(tmp_path, heads):
    runs = chain_runs(tmp_path / "chain", heads)
    with pytest.raises(MeasurementError):
        plot.plot(runs, tmp_path / "spectrum.png", cells=CELLS)
    assert not (tmp_path / "spectrum.png").exists()


def test_command_line_reads_the_cells_from_the_configuration(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    runs = chain_runs(tmp_path / "chain", (SCHEMATIC, SCHEMATIC))
    assert plot.main([str(runs), str(tmp_path / "spectrum.png")]) == 0
    assert "(schematic)" in capsys.readouterr().out
