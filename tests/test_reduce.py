"""The extracted-netlist reduction: exact merges only, and refusals of what it cannot read."""

from pathlib import Path

import pytest

from mapquad.errors import MeasurementError
from mapquad.reduce import main, reduce_netlist

CASES = Path(__file__).parent / "cases"
CASE = CASES / "reduce_cell.spice"
ROOT = Path(__file__).resolve().parents[1]


def devices(text, subckt):
    """Device lines of one subcircuit, by name."""
    body = text.split(f".subckt {subckt} ")[1].split(".ends")[0]
    return {line.split()[0]: line.split() for line in body.splitlines() if line.startswith("X")}


def multiplier(words):
    found = [word for word in words if word.startswith("m=")]
    return float(found[0][2:]) if found else 1.0


def test_parallel_copies_become_one_device_with_the_sum_of_m():
    text, merged, dropped = reduce_netlist(CASE.read_text())
    pair = devices(text, "pair")
    assert "X1" not in pair
    assert multiplier(pair["X0"]) == 3  # 1 + 2


def test_mos_with_drain_and_source_exchanged_is_merged_with_its_sides():
    text, _, _ = reduce_netlist(CASE.read_text())
    pair = devices(text, "pair")
    # X3 is X2 turned round, ad/as and pd/ps exchanged along: one device
    assert "X3" not in pair and multiplier(pair["X2"]) == 2
    # X4 has the large side on out, X2 on gnd: a different device, kept
    assert "X4" in pair and multiplier(pair["X4"]) == 1


def test_other_sizes_other_nets_and_other_subcircuits_are_kept():
    text, _, _ = reduce_netlist(CASE.read_text())
    pair = devices(text, "pair")
    assert "X5" in pair  # w=8u
    assert "X8" in pair and "X9" in pair  # emitters on e1 and e2
    assert multiplier(devices(text, "other")["X0"]) == 1  # same line as pair's X0


def test_tied_off_dummy_is_dropped_and_a_half_tied_one_kept():
    text, merged, dropped = reduce_netlist(CASE.read_text())
    pair = devices(text, "pair")
    assert "X6" not in pair and "X7" in pair
    assert (merged, dropped) == (2, 1)


def test_wiring_and_resistors_are_written_as_they_are():
    source = CASE.read_text()
    text, _, _ = reduce_netlist(source)
    for line in source.splitlines():
        if line.startswith("Cw") or " rsil " in line:
            assert line in text.splitlines()


def test_pair_units_are_never_merged():
    # mq_dbl1's units share every net side by side, which would merge them four by four
    text, merged, dropped = reduce_netlist((CASES / "reduce_pair.spice").read_text())
    for cell in ("mq_dbl1", "mq_dbl2"):
        units = {name: words for name, words in devices(text, cell).items() if "npn13g2" in words}
        assert len(units) == (8 if cell == "mq_dbl1" else 4)
        assert all(multiplier(words) == 1 for words in units.values())
    # the tied-off dummies go, and the mode switch's two fingers still merge
    assert "X8" not in devices(text, "mq_dbl1") and "X4" not in devices(text, "mq_dbl2")
    assert multiplier(devices(text, "mq_dbl1")["X10"]) == 2
    assert (merged, dropped) == (1, 2)


def test_pair_cells_are_the_drawn_doublers():
    from mapquad.reduce import PAIR_CELLS

    assert PAIR_CELLS
    for cell in PAIR_CELLS:
        assert "npn13G2" in (ROOT / "xschem" / f"{cell}.sch").read_text()


def test_buffer_cells_in_parallel_merge():
    text, merged, dropped = reduce_netlist((CASES / "reduce_buffer.spice").read_text())
    buffer = devices(text, "mq_buf")
    cells = [words for words in buffer.values() if "npn13g2" in words]
    assert len(cells) == 1 and multiplier(cells[0]) == 6
    assert (merged, dropped) == (5, 0)


@pytest.mark.parametrize(
    "garble",
    [
        ("X0 out in vdd vdd sg13_lv_pmos", "X0 out in vdd sg13_lv_pmos"),  # a net missing
        ("w=8u l=0.5u", "w=8u l 0.5u"),  # a parameter without its value
        ("m=2", "m=two"),
        (".ends other", ""),  # no .ends
        ("X1 out", "+ X1 out"),  # a continuation line
    ],
)
def test_garbled_netlist_fails(garble):
    old, new = garble
    source = CASE.read_text()
    assert old in source
    with pytest.raises(MeasurementError):
        reduce_netlist(source.replace(old, new, 1))


def test_netlist_without_kit_devices_fails():
    with pytest.raises(MeasurementError):
        reduce_netlist(".subckt empty a b\nC1 a b 1f\n.ends empty\n")


def test_missing_input_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_main_writes_the_reduced_netlist_with_its_origin(tmp_path):
    target = tmp_path / "out.spice"
    assert main([str(CASE), str(target)]) == 0
    first = target.read_text().splitlines()[0]
    assert first.startswith("* reduced by mapquad.reduce") and "2 parallel devices merged, 1 shorted dropped" in first
