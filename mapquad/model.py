"""Truncated-cosine harmonic model of the Mapquad chain, fitted to block simulations."""

import argparse
import ast
import json
import math
import operator
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import least_squares

from mapquad.errors import MeasurementError, check_operating_point
from mapquad.rawfile import read_table
from mapquad.harmonics import spectrum
from mapquad.measure import check_settled, time_average, window_drift
from mapquad.post import load_vectors, need

FIN = 15e9
LOAD = 50.0
THERMAL_VOLTAGE_PER_KELVIN = 1.380649e-23 / 1.602176634e-19
SPURS = {"spur15": 1, "spur30": 2, "spur45": 3, "spur75": 5}
CARRIER = 4

# the sheet values that spice/mapquad.sp sizes its kit devices with
CMIM_F_PER_M2 = 1.5e-15 / 1e-12
RPPD_OHM_PER_SQUARE = 258.4
RPPD_END_OHM_M = 70.0 * 1e-6


# truncated cosine: i = gm va (cos theta - cos alpha) where positive

def pulse_coefficients(alpha, n):
    """Harmonic n of a cosine pulse of half-angle alpha, per unit of gm times drive amplitude.

    n = 0 gives the mean, n >= 1 the cosine coefficient of the n-th harmonic, its sign included.
    """
    alpha = np.asarray(alpha, dtype=float)
    if np.any(alpha < 0) or np.any(alpha > math.pi):
        raise MeasurementError("conduction half-angle must lie from 0 to pi")
    if n == 0:
        return (np.sin(alpha) - alpha * np.cos(alpha)) / math.pi
    if n == 1:
        return (alpha - np.sin(alpha) * np.cos(alpha)) / math.pi
    return 2 * (np.sin(n * alpha) * np.cos(alpha) - n * np.cos(n * alpha) * np.sin(alpha)) / (math.pi * n * (n * n - 1))


def push_push(alpha, n):
    """Harmonic n of a balanced push-push pair: the halves add on even n and cancel on odd n."""
    return pulse_coefficients(alpha, n) * (2 if n % 2 == 0 else 0)


def half_angle(threshold, vbe, amplitude):
    """Conduction half-angle of a side biased at vbe with a drive of the given peak amplitude."""
    if not amplitude > 0:
        raise MeasurementError(f"drive amplitude {amplitude} V is not positive")
    return float(np.arccos(np.clip((threshold - vbe) / amplitude, -1.0, 1.0)))


@dataclass
class Doubler:
    """One push-push pair: gm of a side, its threshold, self-bias, collector load and swing limit."""

    gm: float
    threshold: float
    bias_open: float
    bias_slope: float
    load_ohm: float
    passive_ohm: float
    limit: float = math.inf

    @property
    def loss_db(self):
        return 20 * math.log10(self.load_ohm / self.passive_ohm)

    def bias(self, amplitude):
        """Base-emitter DC at a side drive amplitude: vbe = bias_open - bias_slope * amplitude."""
        return self.bias_open - self.bias_slope * amplitude

    def dc(self, amplitude, vbe):
        alpha = half_angle(self.threshold, vbe, amplitude)
        return self.gm * amplitude * 2 * float(pulse_coefficients(alpha, 0))

    def second(self, amplitude, vbe):
        alpha = half_angle(self.threshold, vbe, amplitude)
        return self.gm * amplitude * float(push_push(alpha, 2))

    def conduction_deg(self, amplitude):
        return 2 * math.degrees(half_angle(self.threshold, self.bias(amplitude), amplitude))

    def compression(self, linear):
        return 1 / math.sqrt(1 + (linear / self.limit) ** 2)

    def output(self, amplitude):
        """Collector tone at twice the drive frequency, and the pair's DC current."""
        vbe = self.bias(amplitude)
        linear = self.load_ohm * self.second(amplitude, vbe)
        return linear * self.compression(linear), self.dc(amplitude, vbe)


@dataclass
class Buffer:
    """Class-A stage at 60 GHz: small-signal gain and a soft limit (Rapp, smoothness 1)."""

    gain: float
    limit: float
    idle_current: float
    current_slope: float

    def output(self, amplitude):
        linear = self.gain * amplitude
        return linear / math.sqrt(1 + (linear / self.limit) ** 2)

    def compression_db(self, amplitude):
        return 20 * math.log10(self.gain * amplitude / self.output(amplitude))

    def dc(self, amplitude):
        return self.idle_current + self.current_slope * amplitude**2


@dataclass
class Coupling:
    """A network between stages: its passive voltage transfer, corrected in dB linearly in its input level."""

    passive: float
    offset_db: float
    slope: float

    def output(self, amplitude):
        level = 20 * math.log10(amplitude)
        return amplitude * self.passive * 10 ** ((self.offset_db + self.slope * level) / 20)


# passive networks as written in spice/passives.sp and spice/mapquad.sp

_OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.Pow: operator.pow,
}
_FUNCTIONS = {"sqrt": math.sqrt, "pwr": math.pow, "abs": abs}
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


def spice_number(text):
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    return value * _SUFFIX.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    """Value of a SPICE parameter expression ({...} or a plain number) in the given scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif _NUMBER.fullmatch(text):
        return spice_number(text)
    text = re.sub(r"(?<![\w.])([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])(?![\w(])",
                  lambda m: repr(spice_number(m.group(0))), text, flags=re.I)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.Name) and node.id.lower() in scope:
            return scope[node.id.lower()]
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in _FUNCTIONS:
            return _FUNCTIONS[node.func.id.lower()](*(walk(argument) for argument in node.args))
        raise MeasurementError(f"cannot evaluate {text!r}")

    try:
        return float(walk(ast.parse(text, mode="eval")))
    except (SyntaxError, ZeroDivisionError, ValueError, TypeError) as error:
        raise MeasurementError(f"cannot evaluate {text!r} ({error})") from None


def _assignments(words, scope):
    values = {}
    for word in words:
        name, _, value = word.partition("=")
        values[name.lower()] = evaluate(value, scope)
    return values


def _join_words(text):
    # key={expression with spaces} stays one word
    words, depth, current = [], 0, ""
    for character in text:
        depth += character == "{"
        depth -= character == "}"
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if current:
        words.append(current)
    return words


class Library:
    """The global .params and the subcircuits of a set of SPICE files."""

    def __init__(self, texts):
        self.params = {}
        self.subcircuits = {}
        for text in texts:
            lines = []
            for raw in text.splitlines():
                line = raw.split(";")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line.strip() and not line.lstrip().startswith("*"):
                    lines.append(line.strip())
            current = None
            for line in lines:
                words = _join_words(line)
                key = words[0].lower()
                if key == ".subckt":
                    pins = [word.lower() for word in words[2:] if "=" not in word]
                    defaults = [word for word in words[2:] if "=" in word]
                    current = {"pins": pins, "defaults": defaults, "lines": []}
                    self.subcircuits[words[1].lower()] = current
                elif key == ".ends":
                    current = None
                elif key == ".param" and current is None:
                    self.params.update(_assignments(words[1:], self.params))
                elif current is not None:
                    current["lines"].append(words)
        if not self.subcircuits:
            raise MeasurementError("no subcircuit found in the passives")

    def flatten(self, name, nodes, overrides=None, prefix=""):
        """Elements (kind, nodes, value) of subcircuit name, its pins on the given nodes."""
        name = name.lower()
        if name not in self.subcircuits:
            raise MeasurementError(f"no subcircuit {name} in the passives")
        cell = self.subcircuits[name]
        if len(nodes) != len(cell["pins"]):
            raise MeasurementError(f"{name} has {len(cell['pins'])} pins, given {len(nodes)}")
        scope = dict(self.params)
        scope.update(_assignments(cell["defaults"], scope))
        scope.update({key.lower(): value for key, value in (overrides or {}).items()})
        mapping = dict(zip(cell["pins"], nodes))

        def node(word):
            word = word.lower()
            return mapping.get(word, "0" if word in ("0", "gnd") else prefix + word)

        elements = []
        inductors = {}
        couplings = []
        for words in cell["lines"]:
            head = words[0].lower()
            if head[0] == "l":
                inductors[head] = len(elements)
                elements.append(("l", (node(words[1]), node(words[2])), evaluate(words[3], scope), prefix + head))
            elif head[0] == "r":
                elements.append(("r", (node(words[1]), node(words[2])), evaluate(words[3], scope), prefix + head))
            elif head[0] == "c":
                elements.append(("c", (node(words[1]), node(words[2])), evaluate(words[3], scope), prefix + head))
            elif head[0] == "k":
                couplings.append((words[1].lower(), words[2].lower(), evaluate(words[3], scope)))
            elif head[0] == "x":
                pins = [word for word in words[1:] if "=" not in word]
                model, pins = pins[-1].lower(), pins[:-1]
                values = _assignments([word for word in words[1:] if "=" in word], scope)
                if model == "cap_cmim":
                    value = values["w"] * values["l"] * values.get("m", 1) * CMIM_F_PER_M2
                    elements.append(("c", (node(pins[0]), node(pins[1])), value, prefix + head))
                elif model == "rppd":
                    value = (RPPD_OHM_PER_SQUARE * values["l"] + RPPD_END_OHM_M) / values["w"] / values.get("m", 1)
                    elements.append(("r", (node(pins[0]), node(pins[1])), value, prefix + head))
                else:
                    elements += self.flatten(model, [node(pin) for pin in pins], values, prefix + head + ".")
            else:
                raise MeasurementError(f"{name}: element {words[0]} is not a passive one")
        for first, second, k in couplings:
            if first not in inductors or second not in inductors:
                raise MeasurementError(f"{name}: coupling of {first} and {second}, not both inductors here")
            one, two = elements[inductors[first]], elements[inductors[second]]
            elements.append(("k", (one[3], two[3]), k * math.sqrt(one[2] * two[2]), prefix + first + second))
        return elements


def impedance_matrix(elements, ports, frequency):
    """Open-circuit impedance matrix at the port nodes (to ground), by nodal analysis."""
    nodes = sorted({n for kind, pair, *_ in elements if kind != "k" for n in pair} - {"0"})
    index = {n: i for i, n in enumerate(nodes)}
    inductors = [e for e in elements if e[0] == "l"]
    where = {e[3]: len(nodes) + i for i, e in enumerate(inductors)}
    size = len(nodes) + len(inductors)
    omega = 2 * math.pi * frequency
    matrix = np.zeros((size, size), dtype=complex)

    def stamp(a, b, admittance):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x != "0" and y != "0":
                matrix[index[x], index[y]] += sign * admittance

    for kind, (a, b), value, name in elements:
        if kind == "r":
            stamp(a, b, 1 / value)
        elif kind == "c":
            stamp(a, b, 1j * omega * value)
        elif kind == "l":
            row = where[name]
            for node_name, sign in ((a, 1), (b, -1)):
                if node_name != "0":
                    matrix[index[node_name], row] += sign
                    matrix[row, index[node_name]] += sign
            matrix[row, row] -= 1j * omega * value
        elif kind == "k":
            first, second = where[a], where[b]
            matrix[first, second] -= 1j * omega * value
            matrix[second, first] -= 1j * omega * value
    drive = np.zeros((size, len(ports)), dtype=complex)
    for column, port in enumerate(ports):
        drive[index[port], column] = 1.0
    solution = np.linalg.solve(matrix, drive)
    return np.array([[solution[index[row], column] for column in range(len(ports))] for row in ports])


def network(library, cell, nodes, ports, frequencies, overrides=None, elements=None):
    """A scikit-rf network of a passive cell between the named port nodes (ground the reference)."""
    if elements is None:
        elements = library.flatten(cell, nodes, overrides)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    z = np.array([impedance_matrix(elements, ports, f) for f in frequencies])
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), z=z, name=cell)


class Passives:
    """The chain's networks, each port to ground; bias and supply nets are AC ground."""

    def __init__(self, root, imbalance=0):
        texts = [(Path(root) / "spice" / name).read_text() for name in ("passives.sp", "mapquad.sp")]
        self.library = Library(texts)
        self.imbalance = imbalance
        self.networks = {}

    def _network(self, cell, nodes, ports, frequency, overrides=None):
        # one network a cell and frequency: the spur statistics ask for the same ones many times
        key = (cell, float(frequency))
        if key not in self.networks:
            elements = self.networks.setdefault((cell, "elements"), self.library.flatten(cell, nodes, overrides))
            found = network(self.library, cell, nodes, ports, frequency, elements=elements)
            self.networks[key] = (found, found.z[0])
        return self.networks[key]

    def input_network(self, frequency):
        """The network and its impedance matrix at one frequency."""
        return self._network("mq_input", ["rfin", "s1", "s2", "0", "0"], ["rfin", "s1", "s2"],
                             frequency, {"imb": self.imbalance})

    def interstage(self, frequency):
        return self._network("mq_interstage", ["c1", "s3", "s4", "0", "0", "0"], ["c1", "s3", "s4"],
                             frequency, {"imb": self.imbalance})

    def tank(self, frequency):
        return self._network("mq_tank", ["c2", "0", "0"], ["c2"], frequency)

    def output(self, frequency):
        return self._network("mq_output", ["c3", "lo_out", "0", "0"], ["c3", "lo_out"], frequency)

    def input_transfer(self, frequency):
        """Each secondary end over the source EMF, 50 ohm source, secondary open: (s1, s2)."""
        z = self.input_network(frequency)[1]
        return z[1, 0] / (LOAD + z[0, 0]), z[2, 0] / (LOAD + z[0, 0])

    def interstage_transfer(self, frequency):
        """Each secondary end over the primary voltage, driven from a current: (s3, s4)."""
        z = self.interstage(frequency)[1]
        return z[1, 0] / z[0, 0], z[2, 0] / z[0, 0]

    def interstage_impedance(self, frequency):
        return self.interstage(frequency)[1][0, 0]

    def tank_impedance(self, frequency):
        return self.tank(frequency)[1][0, 0]

    def output_impedance(self, frequency):
        """At c3, 50 ohm on lo_out."""
        z = self.output(frequency)[1]
        return z[0, 0] - z[0, 1] * z[1, 0] / (z[1, 1] + LOAD)

    def output_transfer(self, frequency):
        """lo_out voltage over c3 voltage, 50 ohm on lo_out."""
        z = self.output(frequency)[1]
        return z[1, 0] * LOAD / (LOAD + z[1, 1]) / self.output_impedance(frequency)


# block and chain decks, written from the sign-off header and the cells' netlists

LEVELS_DBM = (0.0, 3.0, 6.0)
# the buffer's bias rings for about 8 ns after each drive step (low-power, ff_cold), so a block
# window 4 ns after its step is held to twice the chain's bound; the chain keeps the post's
BLOCK_TONE_DB = 0.2
BLOCK_SUPPLY = 0.02
RAMP = 100e-12
START = 0.2e-9


@dataclass
class Timing:
    """A stepped drive: the first level on at START, each later one after hold seconds."""

    hold: float = 4e-9
    periods: int = 16
    chain_stop: float = 10e-9
    chain_periods: int = 30

    def window_end(self, index):
        return START + (index + 1) * self.hold


def source_amplitude(pin_dbm):
    """Peak EMF of a 50 ohm source that delivers pin_dbm into a matched load."""
    return 2 * math.sqrt(2 * LOAD * 1e-3 * 10 ** (pin_dbm / 10))


def _supplies():
    return """vref refsup 0 {vdd}
iref refsup iref 20u
rref refsup iref 200k
vmode modesrc 0 {vdd*mode}
rmode modesrc mode 1k"""


def _includes(header, netlist, root):
    return f""".include {header}
.include {netlist}
.include {root}/spice/mapquad.sp
.include {root}/spice/passives.sp"""


def blocks_deck(header, netlist, root, levels, timing):
    steps = []
    previous = 0.0
    for index, level in enumerate(levels):
        amplitude = source_amplitude(level)
        begin = START + index * timing.hold
        steps.append(f"{amplitude - previous:.6g}*min(max((time-{begin:.6g})/{RAMP:g}, 0), 1)")
        previous = amplitude
    envelope = " + ".join(steps)
    stop = timing.window_end(len(levels) - 1)
    return f"""mapquad model blocks: the core driven at {len(levels)} levels in turn, each stage metered on its own supply
{_includes(header, netlist, root)}

vbias vbias 0 {{vdd}}
vdbl1 vdbl1 0 {{vdd}}
vdbl2 vdbl2 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
{_supplies()}

* 50 ohm source, its level stepped
bsrc src 0 v=({envelope})*sin(6.283185307*{FIN:g}*time)
rsrc src rfin 50

xcore vbias vdbl1 vdbl2 vbuf 0 rfin lo_out mode iref mq_core
rload lo_out 0 50

.save v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4) v(xcore.c1) v(xcore.c2) v(lo_out)
.save v(xcore.xdbl1.e) v(xcore.xdbl2.e) v(iref) v(vbias) i(vbias) i(vdbl1) i(vdbl2) i(vbuf) i(vref)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p {stop:.6g} 0 0.5p
let drive1 = v(xcore.s1) - v(xcore.s2)
let drive2 = v(xcore.s3) - v(xcore.s4)
let base1 = (v(xcore.s1) + v(xcore.s2))/2 - v(xcore.xdbl1.e)
let base2 = (v(xcore.s3) + v(xcore.s4))/2 - v(xcore.xdbl2.e)
let collector1 = v(xcore.c1)
let collector2 = v(xcore.c2)
let output = v(lo_out)
let idc1 = -i(vdbl1)
let idc2 = -i(vdbl2)
let ibuf = -i(vbuf)
let pbias = v(vbias)*(-i(vbias)) + v(iref)*(-i(vref))
let isup = idc1 + idc2 + ibuf
write blocks.raw drive1 drive2 base1 base2 collector1 collector2 output idc1 idc2 ibuf pbias isup
.endc
.end
"""


def chain_deck(header, netlist, root, pin_dbm, timing):
    return f"""mapquad model chain: the top cell at {pin_dbm:g} dBm, mode held from the start
{_includes(header, netlist, root)}

vvcc vcc 0 {{vdd}}
{_supplies()}

bsrc src 0 v={source_amplitude(pin_dbm):.6g}*sin(6.283185307*{FIN:g}*time)*min(max((time-{START:g})/{RAMP:g}, 0), 1)
rsrc src rfin 50

xdut vcc 0 rfin lo_out mode iref mapquad
rload lo_out 0 50

.save v(lo_out) i(vvcc)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p {timing.chain_stop:.6g} 0 0.5p
let vout = v(lo_out)
let isup = -i(vvcc)
write chain.raw vout isup
.endc
.end
"""


def noise_deck(header, netlist, root, folder):
    return f"""mapquad model noise: output noise at the bias point, no drive
{_includes(header, netlist, root)}

vvcc vcc 0 {{vdd}}
{_supplies()}

vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xdut vcc 0 rfin lo_out mode iref mapquad
rload lo_out 0 50

.control
set num_threads=1
* no klu: it breaks .noise
option method=gear reltol=1e-4
noise v(lo_out) vsrc lin 3 57g 64g
setplot noise1
wrdata {folder}/noise.txt onoise_spectrum
.endc
.end
"""


# measurements on the block record

@dataclass
class Level:
    """What the block record gives at one input level; tones as peak volts, currents in A."""

    pin_dbm: float
    drive1: float
    base1: float
    idc1: float
    collector1: float
    drive2: float
    base2: float
    idc2: float
    collector2: float
    output: float
    ibuf: float
    pbias: float
    drift_db: float = 0.0
    drift_supply: float = 0.0


def measure_blocks(path, levels, timing):
    vectors = load_vectors(path)
    t = vectors["time"]
    found = {name: need(vectors, name, path) for name in
             ("drive1", "drive2", "base1", "base2", "collector1", "collector2", "output",
              "idc1", "idc2", "ibuf", "pbias", "isup")}
    result = []
    for index, level in enumerate(levels):
        end = timing.window_end(index)
        start = end - timing.periods / FIN
        if start < end - timing.hold + RAMP or end > t[-1] * (1 + 1e-9):
            raise MeasurementError(f"{path}: the window of level {index} is not inside its step or the record")
        try:
            drift = window_drift(t, found["output"], found["isup"], FIN, CARRIER, timing.periods, t_stop=end)
            check_settled(drift, tone_db=BLOCK_TONE_DB, supply=BLOCK_SUPPLY)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: level {level:g} dBm: {error}") from None

        def tone(name, harmonic):
            analysis = spectrum(t, found[name], FIN, periods=timing.periods, t_stop=end)
            value = analysis.amplitude(harmonic * FIN)
            if not value > 0:
                raise MeasurementError(f"{path}: no tone at {harmonic} x 15 GHz in {name} at {level:g} dBm")
            return value

        def mean(name):
            return time_average(t, found[name], start, end)

        result.append(Level(
            pin_dbm=level,
            drive1=tone("drive1", 1), base1=mean("base1"), idc1=mean("idc1"), collector1=tone("collector1", 2),
            drive2=tone("drive2", 2), base2=mean("base2"), idc2=mean("idc2"), collector2=tone("collector2", 4),
            output=tone("output", 4), ibuf=mean("ibuf"), pbias=mean("pbias"),
            drift_db=drift.tone_db, drift_supply=drift.supply,
        ))
    for entry in result:
        for name, value in asdict(entry).items():
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {name} at {entry.pin_dbm:g} dBm came out as {value}")
        if not (entry.idc1 > 0 and entry.idc2 > 0 and entry.ibuf > 0):
            raise MeasurementError(f"{path}: a stage draws no current at {entry.pin_dbm:g} dBm")
    return result


# fits

def parallel_resistance(impedance):
    """The network's own loss at a tone, as the resistance of 1/Re(Y)."""
    return 1 / (1 / impedance).real


def fit_doubler(amplitude, vbe, idc, tone, passive_ohm):
    """Doubler parameters from side drive amplitudes, base-emitter DC, pair DC current and collector tone."""
    amplitude, vbe, idc, tone = (np.asarray(x, dtype=float) for x in (amplitude, vbe, idc, tone))
    if amplitude.size < 3 or not (amplitude.size == vbe.size == idc.size == tone.size):
        raise MeasurementError("a doubler fit needs three levels or more of every quantity")
    if np.any(amplitude <= 0) or np.any(idc <= 0) or np.any(tone <= 0):
        raise MeasurementError("a doubler fit needs positive drive, current and tone")

    def dc(parameters):
        gm, threshold = math.exp(parameters[0]), parameters[1]
        alpha = np.arccos(np.clip((threshold - vbe) / amplitude, -1, 1))
        return 2 * gm * amplitude * pulse_coefficients(alpha, 0)

    def residual(parameters):
        return np.log(np.maximum(dc(parameters), 1e-15) / idc)

    start = [math.log(0.05), float(np.max(vbe) + 0.3 * np.min(amplitude))]
    solution = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    gm, threshold = math.exp(solution.x[0]), float(solution.x[1])
    slope, intercept = np.polyfit(amplitude, vbe, 1)
    doubler = Doubler(gm=gm, threshold=threshold, bias_open=float(intercept), bias_slope=float(-slope),
                      load_ohm=1.0, passive_ohm=float(passive_ohm))
    second = np.array([doubler.second(a, v) for a, v in zip(amplitude, vbe)])
    if np.any(second <= 0):
        raise MeasurementError("the fitted doubler gives no second harmonic at a measured level")

    def swing(parameters):
        linear = math.exp(parameters[0]) * second
        return 20 * np.log10(linear / np.sqrt(1 + (linear / math.exp(parameters[1])) ** 2) / tone)

    start = [math.log(float(np.max(tone / second))) + 0.1, math.log(3 * float(np.max(tone)))]
    solution = least_squares(swing, start, bounds=([-5, math.log(1e-3)], [15, math.log(10.0)]))
    doubler.load_ohm, doubler.limit = (math.exp(value) for value in solution.x)
    return doubler


def fit_coupling(into, out, passive):
    into, out = np.asarray(into, dtype=float), np.asarray(out, dtype=float)
    if into.size < 2 or into.size != out.size or np.any(into <= 0) or np.any(out <= 0):
        raise MeasurementError("a coupling fit needs two levels or more of positive tones")
    level = 20 * np.log10(into)
    correction = 20 * np.log10(out / (into * passive))
    slope, offset = np.polyfit(level, correction, 1)
    return Coupling(passive=float(passive), offset_db=float(offset), slope=float(slope))


def fit_buffer(into, out, current):
    into, out, current = (np.asarray(x, dtype=float) for x in (into, out, current))
    if into.size < 3 or not (into.size == out.size == current.size) or np.any(into <= 0) or np.any(out <= 0):
        raise MeasurementError("a buffer fit needs three levels or more of positive tones")

    def residual(parameters):
        gain, limit = math.exp(parameters[0]), math.exp(parameters[1])
        linear = gain * into
        return 20 * np.log10(linear / np.sqrt(1 + (linear / limit) ** 2) / out)

    start = [math.log(float(np.max(out / into))) + 0.1, math.log(3 * float(np.max(out)))]
    solution = least_squares(residual, start, bounds=([-10, math.log(1e-3)], [10, math.log(10.0)]))
    slope, idle = np.polyfit(into**2, current, 1)
    return Buffer(gain=math.exp(solution.x[0]), limit=math.exp(solution.x[1]),
                  idle_current=float(idle), current_slope=float(slope))


@dataclass
class Chain:
    """The fitted chain: input network, doubler one, interstage, doubler two, buffer."""

    vdd: float
    input: Coupling
    first: Doubler
    interstage: Coupling
    second: Doubler
    buffer: Buffer
    bias_power: float

    def stages(self, pin_dbm):
        drive1 = self.input.output(source_amplitude(pin_dbm))
        collector1, idc1 = self.first.output(drive1 / 2)
        drive2 = self.interstage.output(collector1)
        collector2, idc2 = self.second.output(drive2 / 2)
        output = self.buffer.output(collector2)
        return {"drive1": drive1, "collector1": collector1, "idc1": idc1, "drive2": drive2,
                "collector2": collector2, "idc2": idc2, "output": output, "ibuf": self.buffer.dc(collector2)}

    def pout_dbm(self, pin_dbm):
        output = self.stages(pin_dbm)["output"]
        if not output > 0:
            raise MeasurementError(f"the fitted model gives no output at {pin_dbm:g} dBm")
        return 10 * math.log10(output**2 / (2 * LOAD) / 1e-3)

    def pdc_mw(self, pin_dbm):
        stage = self.stages(pin_dbm)
        return 1e3 * (self.vdd * (stage["idc1"] + stage["idc2"] + stage["ibuf"]) + self.bias_power)

    def conduction_deg(self, pin_dbm):
        stage = self.stages(pin_dbm)
        return self.first.conduction_deg(stage["drive1"] / 2), self.second.conduction_deg(stage["drive2"] / 2)


def fit_chain(levels, passives, vdd):
    levels = sorted(levels, key=lambda entry: entry.pin_dbm)

    def column(name):
        return np.array([getattr(entry, name) for entry in levels])

    into = np.array([source_amplitude(entry.pin_dbm) for entry in levels])
    s1, s2 = passives.input_transfer(FIN)
    s3, s4 = passives.interstage_transfer(2 * FIN)
    return Chain(
        vdd=vdd,
        input=fit_coupling(into, column("drive1"), abs(s1 - s2)),
        first=fit_doubler(column("drive1") / 2, column("base1"), column("idc1"), column("collector1"),
                          parallel_resistance(passives.interstage_impedance(2 * FIN))),
        interstage=fit_coupling(column("collector1"), column("drive2"), abs(s3 - s4)),
        second=fit_doubler(column("drive2") / 2, column("base2"), column("idc2"), column("collector2"),
                           parallel_resistance(passives.tank_impedance(4 * FIN))),
        buffer=fit_buffer(column("collector2"), column("output"), column("ibuf")),
        bias_power=float(np.mean(column("pbias"))),
    )


def measure_chain(path, timing):
    """60 GHz output power of the chain record, refused unless its window has settled."""
    vectors = load_vectors(path)
    t = vectors["time"]
    vout = need(vectors, "vout", path)
    supply = need(vectors, "isup", path)
    check_settled(window_drift(t, vout, supply, FIN, CARRIER, timing.chain_periods))
    return spectrum(t, vout, FIN, periods=timing.chain_periods).tone_dbm(CARRIER * FIN)


def read_noise(path, frequency=CARRIER * FIN):
    """Output noise density in V/sqrt(Hz) at the tone, from an ngspice wrdata file of onoise_spectrum."""
    data = read_table(path)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasurementError(f"{path}: expected two columns and two rows or more, got {data.shape}")
    if not (np.all(np.isfinite(data)) and np.all(data[:, 1] > 0) and np.all(np.diff(data[:, 0]) > 0)):
        raise MeasurementError(f"{path}: noise densities must be positive and finite over rising frequencies")
    if not data[0, 0] <= frequency <= data[-1, 0]:
        raise MeasurementError(f"{path}: {frequency / 1e9:g} GHz lies outside the swept range")
    return float(np.interp(frequency, data[:, 0], data[:, 1]))


# phase noise: the input's raised by 20 log 4, with an additive floor (an estimate)

MULTIPLICATION_DB = 20 * math.log10(CARRIER)
OFFSETS_HZ = (1e3, 1e4, 1e5, 1e6, 1e7, 1e8)


def assumed_input_dbc_hz(offset):
    """The input's phase noise taken for the estimate: -90 dBc/Hz to 100 kHz, then -20 dB a decade."""
    return -90.0 - 20 * max(0.0, math.log10(offset / 1e5))


def floor_dbc_hz(density, amplitude):
    """Phase-noise floor of additive white noise of density V/sqrt(Hz) on a carrier of peak amplitude: half of it is PM."""
    if not (density > 0 and amplitude > 0):
        raise MeasurementError("noise floor needs a positive density and carrier")
    return 20 * math.log10(density / amplitude)


def phase_noise(input_dbc_hz, floor):
    return [10 * math.log10(10 ** ((value + MULTIPLICATION_DB) / 10) + 10 ** (floor / 10)) for value in input_dbc_hz]


# spurs: the pairs as cosine pulses of each drawn unit, harmonics carried through the passives

UNITS = 4
AREA_SIGMA = 0.1
POINTS = 256


def unit_thresholds(doubler, rng, temp_c):
    """Thresholds of every unit, [side][unit]: a larger emitter turns on earlier by VT ln(area)."""
    if rng is None:
        return np.full((2, UNITS), doubler.threshold)
    area = np.clip(1 + AREA_SIGMA * rng.standard_normal((2, UNITS)), 0.5, 1.5)
    return doubler.threshold - THERMAL_VOLTAGE_PER_KELVIN * (temp_c + 273.15) * np.log(area)


def pulse_harmonics(doubler, vbe, sides, thresholds, harmonics=6):
    """Complex harmonic amplitudes (n = 0 to harmonics) of the collector current of a pair.

    sides[k][n] is the complex amplitude of harmonic n of 15 GHz at side k's base, about vbe.
    """
    theta = 2 * math.pi * np.arange(POINTS) / POINTS
    current = np.zeros(POINTS)
    for side in range(2):
        base = vbe + np.real(sum(amplitude * np.exp(1j * n * theta) for n, amplitude in sides[side].items()))
        for threshold in thresholds[side]:
            current += doubler.gm / UNITS * np.maximum(base - threshold, 0)
    transform = np.fft.rfft(current) / POINTS
    transform[1:] *= 2
    return transform[: harmonics + 1]


class Loaded:
    """A collector network resonated at its tone by the shunt capacitance that the devices add,
    and loaded to the fitted resistance."""

    def __init__(self, impedance, tone, load_ohm=None):
        admittance = 1 / impedance(tone)
        self.impedance = impedance
        self.capacitance = -admittance.imag / (2 * math.pi * tone)
        self.conductance = 0.0 if load_ohm is None else 1 / load_ohm - admittance.real

    def __call__(self, frequency):
        return 1 / (1 / self.impedance(frequency) + 2j * math.pi * frequency * self.capacitance + self.conductance)


# balun imbalance of the spur statistics: side b against side a
IMBALANCE_DB = 0.5
IMBALANCE_DEG = 5.0


def split(differential, first, second, imbalance):
    """Each side's share of a differential drive, the halves set apart by the given imbalance."""
    if imbalance:
        skew = 10 ** (IMBALANCE_DB / 40) * np.exp(1j * math.radians(IMBALANCE_DEG) / 2)
        first, second = first * skew, second / skew
    scale = differential / (first - second)
    return scale * first, scale * second


def spur_levels(chain, passives, pin_dbm, rng=None, temp_c=27.0, imbalance=False):
    """Each spur below the 60 GHz tone at the output in dB, from the pulse model; rng draws the units."""
    stage = chain.stages(pin_dbm)
    harmonics = range(1, 6)
    s1, s2 = split(stage["drive1"], *passives.input_transfer(FIN), imbalance)
    vbe1 = chain.first.bias(stage["drive1"] / 2)
    current1 = pulse_harmonics(chain.first, vbe1, [{1: s1}, {1: s2}], unit_thresholds(chain.first, rng, temp_c))
    first_load = Loaded(passives.interstage_impedance, 2 * FIN, chain.first.load_ohm)
    correction = stage["drive2"] / (stage["collector1"] * chain.interstage.passive)
    sides = [{}, {}]
    current1[2] *= chain.first.compression(chain.first.load_ohm * abs(current1[2]))
    for n in harmonics:
        collector = current1[n] * first_load(n * FIN)
        s3, s4 = passives.interstage_transfer(n * FIN)
        s3, s4 = split(correction * collector * (s3 - s4), s3, s4, imbalance)
        sides[0][n], sides[1][n] = s3, s4
    vbe2 = chain.second.bias(stage["drive2"] / 2)
    current2 = pulse_harmonics(chain.second, vbe2, sides, unit_thresholds(chain.second, rng, temp_c))
    second_load = Loaded(passives.tank_impedance, CARRIER * FIN, chain.second.load_ohm)
    buffer_load = Loaded(passives.output_impedance, CARRIER * FIN)
    out = {n: abs(current2[n] * second_load(n * FIN) * buffer_load(n * FIN) * passives.output_transfer(n * FIN))
           for n in harmonics}
    compression = chain.buffer.output(stage["collector2"]) / (chain.buffer.gain * stage["collector2"])
    out[CARRIER] *= compression * chain.second.compression(chain.second.load_ohm * abs(current2[CARRIER]))
    return {name: 20 * math.log10(out[CARRIER] / max(out[n], 1e-30)) for name, n in SPURS.items()}


def spur_statistics(chain, passives, pin_dbm, draws, seed, temp_c):
    """Spurs over seeded draws of every unit's area, with the balun imbalance."""
    rng = np.random.default_rng(seed)
    samples = [spur_levels(chain, passives, pin_dbm, rng, temp_c, imbalance=True) for _ in range(draws)]
    result = {}
    for name in SPURS:
        values = np.array([sample[name] for sample in samples])
        result[name] = {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
                        "least": float(np.min(values)), "median": float(np.median(values))}
    return result


# the bench: block decks, fit, the chain on transistors, the comparison

FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no convergence|iteration limit", re.I | re.M)
SWEEP_DBM = [0.5 * step for step in range(13)]
STATISTICS_DBM = (0.0, 6.0)
DRAWS = 100
SEED = 1


def simulate(folder, name, text):
    """Run one deck in folder; returns its CPU seconds. Raises on any failure the log shows."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    if process.returncode != 0 or FAILURE.search(output):
        raise MeasurementError(f"ngspice failed on {name}, see {log}")
    check_operating_point(output, log)
    return usage.ru_utime + usage.ru_stime


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_MODE", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} must be set")
    return {name: os.environ[name] for name in names}


def bench(folder, root, timing=Timing()):
    settings = environment()
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    vdd, mode, temp = float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_MODE"]), float(settings["SIGNOFF_TEMP"])
    folder = Path(folder).resolve()
    for stale in ("blocks.raw", "chain.raw", "noise.txt", "model.json"):
        (folder / stale).unlink(missing_ok=True)
    cpu = {
        "blocks": simulate(folder, "blocks", blocks_deck(header, netlist, root, LEVELS_DBM, timing)),
        "chain": simulate(folder, "chain", chain_deck(header, netlist, root, 0.0, timing)),
        "noise": simulate(folder, "noise", noise_deck(header, netlist, root, folder)),
    }
    levels = measure_blocks(folder / "blocks.raw", LEVELS_DBM, timing)
    passives = Passives(root)
    chain = fit_chain(levels, passives, vdd)
    transistors = measure_chain(folder / "chain.raw", timing)
    predicted = chain.pout_dbm(0.0)
    density = read_noise(folder / "noise.txt")

    pout = [chain.pout_dbm(pin) for pin in SWEEP_DBM]
    imbalanced = [spur_levels(chain, passives, pin, temp_c=temp, imbalance=True) for pin in SWEEP_DBM]
    statistics = {pin: spur_statistics(chain, passives, pin, DRAWS, SEED, temp) for pin in STATISTICS_DBM}
    carrier = chain.stages(0.0)["output"]
    floor = floor_dbc_hz(density, carrier)
    document = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "mode": mode,
        "source": "model fitted to the extracted cells' block benches at this corner and mode",
        "pin_dbm": SWEEP_DBM,
        "pout_dbm": pout,
        "pdc_mw": [chain.pdc_mw(pin) for pin in SWEEP_DBM],
        "spur_dbc": {name: [entry[name] for entry in imbalanced] for name in SPURS},
        "spur_statistics": {
            "pin_dbm": list(STATISTICS_DBM), "draws": DRAWS, "seed": SEED,
            "balun": f"{IMBALANCE_DB} dB and {IMBALANCE_DEG} degrees", "area_sigma": AREA_SIGMA,
            "spurs": {name: [statistics[pin][name] for pin in STATISTICS_DBM] for name in SPURS},
        },
        "conduction_deg": {"doubler1": [chain.conduction_deg(pin)[0] for pin in SWEEP_DBM],
                           "doubler2": [chain.conduction_deg(pin)[1] for pin in SWEEP_DBM]},
        "phase_noise": {
            "offset_hz": list(OFFSETS_HZ),
            "input_dbc_hz": [assumed_input_dbc_hz(offset) for offset in OFFSETS_HZ],
            "dbc_hz": phase_noise([assumed_input_dbc_hz(offset) for offset in OFFSETS_HZ], floor),
            "floor_dbc_hz": floor,
            "label": "estimate",
        },
        "parameters": {
            "input": asdict(chain.input), "doubler1": asdict(chain.first), "interstage": asdict(chain.interstage),
            "doubler2": asdict(chain.second), "buffer": asdict(chain.buffer), "bias_power_w": chain.bias_power,
        },
        "blocks": [asdict(entry) for entry in levels],
        "pout_transistors_dbm": transistors,
        "cpu_s": cpu,
    }

    first0, second0 = chain.conduction_deg(0.0)
    first3, second3 = chain.conduction_deg(3.0)
    figures = {
        "err_db": abs(predicted - transistors),
        "pout_model_dbm": predicted,
        "pout_chain_dbm": transistors,
        "conduction1_0dbm_deg": first0,
        "conduction1_3dbm_deg": first3,
        "conduction2_0dbm_deg": second0,
        "conduction2_3dbm_deg": second3,
        "gm1_ms": 1e3 * chain.first.gm,
        "gm2_ms": 1e3 * chain.second.gm,
        "loss1_db": chain.first.loss_db,
        "loss2_db": chain.second.loss_db,
        "buffer_gain_db": 20 * math.log10(chain.buffer.gain),
        "buffer_compression_0dbm_db": chain.buffer.compression_db(chain.stages(0.0)["collector2"]),
        "pdc_model_0dbm_mw": chain.pdc_mw(0.0),
        "spur_least_model_dbc": min(entry[name]["least"] for entry in statistics.values() for name in SPURS),
        "phase_noise_floor_estimate_dbc_hz": floor,
        "cpu_blocks_s": cpu["blocks"],
        "cpu_chain_s": cpu["chain"],
        "cpu_noise_s": cpu["noise"],
    }
    document["fitted"] = figures
    (folder / "model.json").write_text(json.dumps(document, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mapquad.model", description=__doc__)
    parser.add_argument("action", choices=["bench"])
    parser.add_argument("--dir", help="working folder (default $SIGNOFF_DIR, else the current one)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR") or "."
    try:
        figures = bench(folder, Path.cwd().resolve())
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"mapquad.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
