import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist"

# kit device models, each netlisted as an X instance of the kit's subcircuit
KIT = {
    "npn13g2", "npn13g2l", "npn13g2v",
    "rsil", "rppd", "rhigh",
    "cap_cmim", "cap_rfcmim",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "dantenna", "dpantenna", "ntap1", "ptap1",
}
TERMINALS = {"npn13g2": 4, "rsil": 3, "rppd": 3, "cap_cmim": 2, "sg13_lv_nmos": 4, "sg13_hv_nmos": 4}

DOUBLER_PORTS = ["bp", "bn", "c", "gnd", "mode"]
DOUBLER_DEVICES = {"npn13g2": 8, "rsil": 8, "rppd": 2, "cap_cmim": 1, "sg13_lv_nmos": 1}
CELLS = {
    # doubler one also shorts its drive in power-down, through a thick-oxide switch
    "mq_dbl1": (DOUBLER_PORTS + ["pd"], {**DOUBLER_DEVICES, "sg13_hv_nmos": 1}),
    "mq_dbl2": (DOUBLER_PORTS, DOUBLER_DEVICES),
    "mq_buf": (["in", "vbb", "out", "gnd", "mode"],
               {"npn13g2": 1, "rppd": 1, "rsil": 2, "cap_cmim": 2, "sg13_lv_nmos": 1}),
}
DOUBLERS = ["mq_dbl1", "mq_dbl2"]
SCHEMATICS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))


class Device:
    def __init__(self, line):
        tokens = line.split()
        self.name = tokens[0].lower()
        self.params = {}
        positional = []
        for token in tokens[1:]:
            if "=" in token:
                key, value = token.split("=", 1)
                self.params[key.lower()] = value
            else:
                positional.append(token.lower())
        self.model = positional[-1] if positional else ""
        self.nodes = positional[:-1]

    def __repr__(self):
        return f"{self.name} {' '.join(self.nodes)} {self.model}"


class Cell:
    def __init__(self, name, text):
        lines = []
        for raw in text.splitlines():
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        self.lines = lines
        heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
        matching = [head for head in heads if len(head) > 1 and head[1].lower() == name]
        self.ports = [port.lower() for port in matching[0][2:]] if matching else None
        self.ends = any(line.lower().split()[0] == ".ends" for line in lines)
        self.devices = [Device(line) for line in lines if not line.startswith(".")]

    def of(self, model):
        return [device for device in self.devices if device.model == model]


@pytest.fixture(scope="module")
def make_netlist():
    # -k so that one broken cell does not hide the others
    run = subprocess.run(["make", "-k", "netlist"], cwd=ROOT, capture_output=True, text=True)
    return run.stdout + run.stderr


@pytest.fixture(scope="module")
def cells(make_netlist):
    loaded = {}

    def load(name):
        if name not in loaded:
            path = NETLIST / f"{name}.spice"
            assert path.is_file(), f"no netlist {path}\n{make_netlist}"
            text = path.read_text()
            assert text.strip(), f"empty netlist {path}\n{make_netlist}"
            loaded[name] = Cell(name, text)
        return loaded[name]

    return load


def test_cells_drawn():
    assert set(CELLS) <= set(SCHEMATICS)


@pytest.mark.parametrize("name", SCHEMATICS)
def test_subckt_present(cells, name):
    cell = cells(name)
    assert cell.ports is not None, f".subckt {name} missing"
    assert cell.ends


@pytest.mark.parametrize("name", SCHEMATICS)
def test_kit_devices_only(cells, name):
    cell = cells(name)
    for line in cell.lines:
        word = line.split()[0].lower()
        if word.startswith("."):
            assert word in (".subckt", ".ends", ".end"), line
        else:
            assert word.startswith("x"), f"not a kit device: {line}"
            assert Device(line).model in KIT, f"not a kit device: {line}"
    names = [device.name for device in cell.devices]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("name", CELLS)
def test_ports_in_symbol_order(cells, name):
    assert cells(name).ports == CELLS[name][0]


@pytest.mark.parametrize("name", CELLS)
def test_device_count(cells, name):
    cell = cells(name)
    assert Counter(device.model for device in cell.devices) == Counter(CELLS[name][1])
    for device in cell.devices:
        assert len(device.nodes) == TERMINALS[device.model], device


@pytest.mark.parametrize("name", CELLS)
def test_resistor_body_on_gnd(cells, name):
    for device in cells(name).of("rsil") + cells(name).of("rppd"):
        assert device.nodes[2] == "gnd", device


@pytest.mark.parametrize("name", DOUBLERS)
def test_doubler_units(cells, name):
    npn = cells(name).of("npn13g2")
    assert len(npn) == 8
    for device in npn:
        assert device.params.get("nx") == "1", device
        assert device.params.get("m", "1") == "1", device


@pytest.mark.parametrize("name", DOUBLERS)
def test_doubler_wiring(cells, name):
    cell = cells(name)
    npn = cell.of("npn13g2")
    assert Counter(device.nodes[1] for device in npn) == {"bp": 4, "bn": 4}
    assert {device.nodes[0] for device in npn} == {"c"}
    assert {device.nodes[3] for device in npn} == {"gnd"}
    # each unit has its own emitter resistor into the joined, bypassed self-bias node
    emitters = [device.nodes[2] for device in npn]
    assert len(set(emitters)) == 8 and "e" not in emitters
    degeneration = cell.of("rsil")
    assert sorted(device.nodes[0] for device in degeneration) == sorted(emitters)
    assert {device.nodes[1] for device in degeneration} == {"e"}
    assert {(device.params["w"], device.params["l"]) for device in degeneration} == {
        (degeneration[0].params["w"], degeneration[0].params["l"])}
    # self-bias: one rppd always, a second switched in by the mode for high-output
    assert sorted(device.nodes for device in cell.of("rppd")) == [["e", "gnd", "gnd"], ["e", "shunt", "gnd"]]
    (switch,) = cell.of("sg13_lv_nmos")
    assert switch.nodes == ["shunt", "mode", "gnd", "gnd"]
    # doubler one's power-down switch across its drive, thick oxide; doubler two has none
    power_down = [device.nodes for device in cell.of("sg13_hv_nmos")]
    assert power_down == ([["bp", "pd", "bn", "gnd"]] if name == "mq_dbl1" else [])
    assert sorted(cell.of("cap_cmim")[0].nodes) == ["e", "gnd"]


def test_buffer(cells):
    cell = cells("mq_buf")
    (npn,) = cell.of("npn13g2")
    assert npn.nodes == ["out", "b", "e", "gnd"]
    assert npn.params.get("nx") == "6"
    assert npn.params.get("m", "1") == "1"
    assert cell.of("rppd")[0].nodes == ["vbb", "b", "gnd"]
    # the mode acts on the emitter: one rsil always, a second switched in for high-output
    assert sorted(device.nodes for device in cell.of("rsil")) == [["e", "gnd", "gnd"], ["e", "hi", "gnd"]]
    (switch,) = cell.of("sg13_lv_nmos")
    assert switch.nodes == ["hi", "mode", "gnd", "gnd"]
    assert sorted(sorted(device.nodes) for device in cell.of("cap_cmim")) == [["b", "in"], ["e", "gnd"]]
