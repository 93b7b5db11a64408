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


def junctions(words):
    return {word.split("=")[0]: float(word.split("=")[1].rstrip("pu")) if word[-1] in "pu" else
            float(word.split("=")[1]) * (1e12 if word.startswith(("ad", "as")) else 1e6)
            for word in words if word.split("=")[0] in ("ad", "as", "pd", "ps")}


def test_mos_with_drain_and_source_exchanged_is_merged_with_its_sides():
    text, _, _ = reduce_netlist(CASE.read_text())
    pair = devices(text, "pair")
    # X3 is X2 turned round, ad/as and pd/ps exchanged along; X4 has its large side on out
    # where X2 has it on gnd: all three one device, each side's area and perimeter summed
    assert "X3" not in pair and "X4" not in pair and multiplier(pair["X2"]) == 3
    got = junctions(pair["X2"])
    # X2's drain is gnd: 3.4 + 3.4 + 1.9 pF of area there, 1.9 + 1.9 + 3.4 on out
    assert got["ad"] * 3 == pytest.approx(8.7) and got["as"] * 3 == pytest.approx(7.2)
    assert got["pd"] * 3 == pytest.approx(50) and got["ps"] * 3 == pytest.approx(40)


def test_mos_merge_in_either_order_keeps_the_sums():
    lines = ["X0 a g b gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=0.13u m=2",
             "X1 b g a gnd sg13_lv_nmos ad=5p pd=12u as=7p ps=16u w=1u l=0.13u"]
    for order in (lines, lines[::-1]):
        text, merged, _ = reduce_netlist("\n".join([".subckt c a b g gnd", *order, ".ends c"]))
        (words,) = devices(text, "c").values()
        got = junctions(words)
        m = multiplier(words)
        assert merged == 1 and m == 3
        # on net a: 2 x 1 + 7; on net b: 2 x 3 + 5 (pF); perimeters likewise
        drain_net = words[1]
        on_a = got["ad"] * m if drain_net == "a" else got["as"] * m
        on_b = got["as"] * m if drain_net == "a" else got["ad"] * m
        assert (on_a, on_b) == (pytest.approx(9), pytest.approx(11))


def test_mos_with_a_junction_missing_is_kept_apart():
    text, merged, _ = reduce_netlist("\n".join([
        ".subckt c a b g gnd",
        "X0 a g b gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=0.13u",
        "X1 a g b gnd sg13_lv_nmos w=1u l=0.13u",
        ".ends c"]))
    assert merged == 0 and set(devices(text, "c")) == {"X0", "X1"}


def test_a_garbled_junction_value_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        reduce_netlist("\n".join([
            ".subckt c a b g gnd",
            "X0 a g b gnd sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=1u l=0.13u",
            "X1 a g b gnd sg13_lv_nmos ad=1x5p pd=4u as=3p ps=8u w=1u l=0.13u",
            ".ends c"]))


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
    assert (merged, dropped) == (3, 1)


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
    assert first.startswith("* reduced by mapquad.reduce") and "3 parallel devices merged, 1 shorted dropped" in first
