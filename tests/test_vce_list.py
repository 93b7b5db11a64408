import re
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


def npn_terminals(cells, cell, path, nets):
    for name, nodes, model in cells[cell]["instances"]:
        here = f"{path}.{name}"
        mapped = [nets.get(node, node if node in GROUND else f"{path}.{node}") for node in nodes]
        if model == "npn13g2":
            yield here, mapped[0], mapped[2]
        elif model in cells:
            inner = dict(zip(cells[model]["ports"], mapped))
            yield from npn_terminals(cells, model, here, inner)


@pytest.fixture(scope="module")
def cells():
    subprocess.run(["make", "-s", "netlist"], cwd=ROOT, check=True)
    leaves = sorted(NETLISTS.glob("*.spice"))
    assert {path.stem for path in leaves} >= {"mq_bias", "mq_dbl1", "mq_dbl2", "mq_buf"}
    return subcircuits(leaves + [ROOT / "spice" / "mapquad.sp", ROOT / "spice" / "passives.sp"])


def deck_pairs(deck):
    text = (ROOT / "benches" / deck).read_text()
    block = re.search(r"VCE-LIST-BEGIN(.*?)VCE-LIST-END", text, re.S)
    assert block, f"{deck} has no VCE list"
    pairs = {}
    for name, expression in re.findall(r"let\s+(vce_\w+)\s*=\s*(.+)", block.group(1)):
        nodes = re.findall(r"v\(([^)]+)\)", expression)
        assert len(nodes) in (1, 2), f"{deck}: {name} = {expression}"
        pairs[name] = (nodes[0].lower(), nodes[1].lower() if len(nodes) == 2 else "0")
    return pairs


def expected(cells, top, path):
    nets = {port: port for port in cells[top]["ports"]}
    return {inst: (c, "0" if e in GROUND else e) for inst, c, e in npn_terminals(cells, top, path, nets)}


@pytest.mark.parametrize("deck, top, path", [
    ("chain.sp", "mapquad", "xdut"),
    ("band.sp", "mapquad", "xdut"),
    ("stages.sp", "mq_core", "xcore"),
])
def test_every_npn_has_its_vce(cells, deck, top, path):
    wanted = expected(cells, top, path)
    assert len(wanted) >= 17
    listed = deck_pairs(deck)
    by_instance = {}
    for name, pair in listed.items():
        by_instance.setdefault(pair, []).append(name)
    missing = [inst for inst, pair in wanted.items() if pair not in by_instance]
    assert not missing, f"{deck}: no vce line for {missing}"
    names = {inst.replace(path + ".", "").replace("xcore.", "").replace(".", "_") for inst in wanted}
    unnamed = sorted(n for n in names if not any(line.endswith(n) for line in listed))
    assert not unnamed, f"{deck}: instances without their own vce line: {unnamed}"


def test_npn_walk_finds_the_pairs(cells):
    wanted = expected(cells, "mapquad", "xdut")
    doubler_one = [inst for inst in wanted if ".xdbl1." in inst]
    assert len(doubler_one) == 8
    assert {wanted[inst] for inst in doubler_one} == {
        ("xdut.xcore.c1", f"xdut.xcore.xdbl1.emitter{k}") for k in range(1, 9)}
