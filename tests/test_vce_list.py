import re
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
GROUND = {"0", "gnd"}


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    found = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                current = found.setdefault(words[1].lower(), {"ports": ports, "instances": []})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                current["instances"].append((keyword, nodes[:-1], nodes[-1]))
    return found


RESISTORS = {"rsil", "rppd", "rhigh"}


def emitter_resistor_end(instances, ports, emitter):
    """The far end of a lone resistor on an inner emitter net: the unit's emitter current
    flows out through it, so the collector to that end bounds the unit's Vce from above."""
    if emitter in ports or emitter in GROUND:
        return None
    touching = [(model, nodes) for _, nodes, model in instances if emitter in nodes]
    resistors = [nodes for model, nodes in touching if model in RESISTORS]
    if len(touching) != 2 or len(resistors) != 1:
        return None
    ends = [node for node in resistors[0][:2] if node != emitter]
    return ends[0] if len(ends) == 1 else None


def npn_terminals(cells, cell, path, nets):
    def outer(node):
        return nets.get(node, node if node in GROUND else f"{path}.{node}")

    for name, nodes, model in cells[cell]["instances"]:
        here = f"{path}.{name}"
        mapped = [outer(node) for node in nodes]
        if model == "npn13g2":
            end = emitter_resistor_end(cells[cell]["instances"], cells[cell]["ports"], nodes[2])
            yield here, mapped[0], mapped[1], mapped[2], None if end is None else outer(end)
        elif model in cells:
            inner = dict(zip(cells[model]["ports"], mapped))
            yield from npn_terminals(cells, model, here, inner)


@pytest.fixture(scope="module")
def cells():
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True)
    leaves = sorted(NETLISTS.glob("*.spice"))
    assert {path.stem for path in leaves} >= {"mq_bias", "mq_dbl1", "mq_dbl2", "mq_buf"}
    return subcircuits(leaves + [ROOT / "spice" / "mapquad.sp", ROOT / "spice" / "passives.sp"])


def deck_pairs(deck, kind="vce"):
    text = (ROOT / "benches" / deck).read_text()
    tag = kind.upper()
    block = re.search(rf"{tag}-LIST-BEGIN(.*?){tag}-LIST-END", text, re.S)
    assert block, f"{deck} has no {tag} list"
    pairs = {}
    for name, expression in re.findall(rf"let\s+({kind}_\w+)\s*=\s*(.+)", block.group(1)):
        nodes = re.findall(r"v\(([^)]+)\)", expression)
        assert len(nodes) in (1, 2), f"{deck}: {name} = {expression}"
        pairs[name] = (nodes[0].lower(), nodes[1].lower() if len(nodes) == 2 else "0")
    return pairs


def ground(node):
    return "0" if node in GROUND else node


def expected(cells, top, path):
    """Each npn with the pairs that cover it: its own (c, e), or (c, far end) of its emitter resistor."""
    nets = {port: port for port in cells[top]["ports"]}
    wanted = {}
    for inst, c, _, e, end in npn_terminals(cells, top, path, nets):
        wanted[inst] = {(c, ground(e))} | ({(c, ground(end))} if end else set())
    return wanted


def expected_vbe(cells, top, path):
    """Each npn with the pairs that give its least Vbe: its own (b, e), or (b, far end) of its
    emitter resistor, exact where the unit is off and no current crosses the resistor."""
    nets = {port: port for port in cells[top]["ports"]}
    wanted = {}
    for inst, _, b, e, end in npn_terminals(cells, top, path, nets):
        wanted[inst] = {(b, ground(e))} | ({(b, ground(end))} if end else set())
    return wanted


@pytest.mark.parametrize("deck, top, path", [
    ("chain.sp", "mapquad", "xdut"),
    ("band.sp", "mapquad", "xdut"),
    ("stages.sp", "mq_core", "xcore"),
    ("powerdown.sp", "mapquad", "xdut"),
])
def test_every_npn_has_its_vce(cells, deck, top, path):
    wanted = expected(cells, top, path)
    assert len(wanted) >= 17
    listed = deck_pairs(deck)
    by_pair = {}
    for name, pair in listed.items():
        by_pair.setdefault(pair, []).append(name)
    missing = [inst for inst, pairs in wanted.items() if not pairs & set(by_pair)]
    assert not missing, f"{deck}: no vce line for {missing}"
    for inst, pairs in wanted.items():
        short = inst.replace(path + ".", "").replace("xcore.", "")
        cell, device = short.rsplit(".", 1)
        names = [name for pair in pairs & set(by_pair) for name in by_pair[pair]]
        own = [name for name in names if name.endswith(f"_{device}")]
        shared = [name for name in names if name == f"vce_{cell.replace('.', '_')}_units"]
        assert own or shared, f"{deck}: {short} has neither its own vce line nor its cell's units line"


def test_npn_walk_finds_the_pairs(cells):
    wanted = expected(cells, "mapquad", "xdut")
    doubler_one = [inst for inst in wanted if ".xdbl1." in inst]
    assert len(doubler_one) == 8
    assert {frozenset(wanted[inst]) for inst in doubler_one} == {
        frozenset({("xdut.xcore.c1", f"xdut.xcore.xdbl1.emitter{k}"), ("xdut.xcore.c1", "xdut.xcore.xdbl1.e")})
        for k in range(1, 9)}


def test_a_bound_needs_the_resistor_alone_on_the_emitter():
    instances = [("xq1", ["c", "b", "em", "gnd"], "npn13g2"), ("xr1", ["em", "e", "gnd"], "rsil")]
    assert emitter_resistor_end(instances, ["c", "b"], "em") == "e"
    shunted = instances + [("xc1", ["em", "gnd"], "cap_cmim")]
    assert emitter_resistor_end(shunted, ["c", "b"], "em") is None
    assert emitter_resistor_end(instances, ["c", "b", "em"], "em") is None
    two = instances + [("xq2", ["c", "b", "em", "gnd"], "npn13g2")]
    assert emitter_resistor_end(two, ["c", "b"], "em") is None


def test_every_npn_has_its_least_vbe_in_the_powerdown_deck(cells):
    wanted = expected_vbe(cells, "mapquad", "xdut")
    assert len(wanted) >= 17
    listed = set(deck_pairs("powerdown.sp", "vbe").values())
    missing = [inst for inst, pairs in wanted.items() if not pairs & listed]
    assert not missing, f"powerdown.sp: no vbe line for {missing}"


def test_a_vbe_list_missing_a_doubler_side_is_found(cells, tmp_path, monkeypatch):
    text = (ROOT / "benches" / "powerdown.sp").read_text()
    line = "let vbe_xdbl1_bn = v(xdut.xcore.s2) - v(xdut.xcore.xdbl1.e)\n"
    assert line in text
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "powerdown.sp").write_text(text.replace(line, ""))
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    wanted = expected_vbe(cells, "mapquad", "xdut")
    listed = set(deck_pairs("powerdown.sp", "vbe").values())
    missing = [inst for inst, pairs in wanted.items() if not pairs & listed]
    assert len(missing) == 4 and all(".xdbl1." in inst for inst in missing)
