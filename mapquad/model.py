"""Truncated-cosine harmonic model of the Mapquad chain, fitted to block simulations."""

import argparse
import json
import math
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
from mapquad.harmonics import check_record, resample, spectrum
from mapquad.measure import check_settled, time_average, window_drift
from mapquad.post import load_vectors, need

FIN = 15e9
LOAD = 50.0
THERMAL_VOLTAGE_PER_KELVIN = 1.380649e-23 / 1.602176634e-19
SPURS = {"spur15": 1, "spur30": 2, "spur45": 3, "spur75": 5}
CARRIER = 4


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
    """A network between stages: its voltage transfer with the bases loading it, corrected in dB
    linearly in its input level."""

    passive: float
    offset_db: float
    slope: float

    def output(self, amplitude):
        level = 20 * math.log10(amplitude)
        return amplitude * self.passive * 10 ** ((self.offset_db + self.slope * level) / 20)


@dataclass
class BaseLoad:
    """What one side of a pair loads its balun end with: a conductance and a capacitance to ground,
    each a line in the network's input level (dBV)."""

    conductance: float
    conductance_slope: float
    capacitance: float
    capacitance_slope: float

    def admittance(self, amplitude, frequency):
        level = 20 * math.log10(amplitude)
        conductance = self.conductance + self.conductance_slope * level
        capacitance = self.capacitance + self.capacitance_slope * level
        return conductance + 2j * math.pi * frequency * capacitance


# passive networks: the subcircuits of spice/mapquad.sp in ngspice's .ac at the corner

TONES_HZ = tuple(n * FIN for n in range(1, 6))
# each network: its subcircuit, the subcircuit's pins in order, and the ports among them;
# every other pin (bias, supply, ground) is AC ground
NETWORKS = {
    "input": ("mq_input", ("rfin", "s1", "s2", "vb1", "gnd"), ("rfin", "s1", "s2")),
    "interstage": ("mq_interstage", ("c1", "s3", "s4", "vb2", "vcc", "gnd"), ("c1", "s3", "s4")),
    "tank": ("mq_tank", ("c2", "vcc", "gnd"), ("c2",)),
    "output": ("mq_output", ("c3", "lo_out", "vcc", "gnd"), ("c3", "lo_out")),
}
BALUNS = ("input", "interstage")
# the spur curves and statistics of every run take the baluns at this imbalance
IMBALANCED = 1.0


def network_copies(imb):
    """(file tag, network, imb or None) of every network the deck solves."""
    copies = [(name, name, imb if name in BALUNS else None) for name in NETWORKS]
    return copies + [(f"{name}_imbalanced", name, IMBALANCED) for name in BALUNS]


def networks_deck(header, root, imb):
    """Every network once for each of its ports, that port driven with 1 V and the others shorted:
    the currents in the shorts are that column of its admittance matrix.

    ngspice 45's .sp analysis stalls with ten ports or more in a circuit, and the networks have
    fifteen, hence .ac.
    """
    lines = ["mapquad model networks: the passive subcircuits in .ac, each port driven in turn, the others shorted",
             f".include {header}", f".include {root}/spice/mapquad.sp", f".include {root}/spice/passives.sp"]
    writes = []
    for tag, name, value in network_copies(imb):
        cell, pins, ports = NETWORKS[name]
        parameter = "" if value is None else f" imb={value:g}"
        lines.append("")
        for driven in ports:
            node = {pin: f"{tag}_{driven}_{pin}" if pin in ports else "0" for pin in pins}
            lines.append(f"x{tag}_{driven} {' '.join(node[pin] for pin in pins)} {cell}{parameter}")
            for port in ports:
                lines.append(f"v{tag}_{driven}_{port} {node[port]} 0 dc 0 ac {1 if port == driven else 0}")
        currents = " ".join(f"i(v{tag}_{driven}_{port})" for driven in ports for port in ports)
        writes.append(f"wrdata {tag}.txt {currents}")
    return "\n".join(lines) + f"""

.control
set num_threads=1
set wr_singlescale
ac lin {len(TONES_HZ)} {TONES_HZ[0]:g} {TONES_HZ[-1]:g}
""" + "\n".join(writes) + "\n.endc\n.end\n"


def read_network(path, ports):
    """A scikit-rf network from the deck's short-circuit currents, one column of Y a driven port."""
    data = read_table(path)
    count = len(ports)
    if data.shape != (len(TONES_HZ), 1 + 2 * count * count):
        raise MeasurementError(f"{path}: expected {len(TONES_HZ)} rows of {1 + 2 * count * count} numbers, "
                               f"got {data.shape}")
    if not np.allclose(data[:, 0], TONES_HZ, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: frequencies {data[:, 0]} are not the tones {TONES_HZ}")
    currents = data[:, 1::2] + 1j * data[:, 2::2]
    # a source's current flows out of the network into its positive node
    y = -currents.reshape(-1, count, count).transpose(0, 2, 1)
    if not np.all(np.isfinite(y)):
        raise MeasurementError(f"{path}: admittances are not finite")
    # a passive network is reciprocal: a garbled or misordered file is not
    if np.max(np.abs(y - y.transpose(0, 2, 1))) > 1e-6 * np.max(np.abs(y)):
        raise MeasurementError(f"{path}: the admittance matrix is not symmetric")
    frequency = skrf.Frequency.from_f(data[:, 0], unit="hz")
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, z0=LOAD), z0=LOAD, name=Path(path).stem)


def read_networks(folder, imb):
    """The run's networks and the same with the baluns at IMBALANCED, as Passives."""
    found = {tag: read_network(Path(folder) / f"{tag}.txt", NETWORKS[name][2]) for tag, name, _ in network_copies(imb)}
    imbalanced = {name: found[f"{name}_imbalanced"] if name in BALUNS else found[name] for name in NETWORKS}
    return Passives({name: found[name] for name in NETWORKS}), Passives(imbalanced)


class Passives:
    """The chain's networks at one corner, each port to ground, from ngspice."""

    def __init__(self, networks):
        missing = [name for name in NETWORKS if name not in networks]
        if missing:
            raise MeasurementError(f"no network {', '.join(missing)}")
        self.networks = networks
        # scikit-rf converts s to y at every call: keep each once
        self._y = {name: (network.f, network.y) for name, network in networks.items()}

    def admittance(self, name, frequency):
        """The network's admittance matrix at one of its frequencies."""
        frequencies, y = self._y[name]
        index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9, atol=0))
        if index.size != 1:
            raise MeasurementError(f"the {name} network has no point at {frequency / 1e9:g} GHz")
        return y[index[0]]

    def base_admittance(self, name, frequency, voltages):
        """Mean admittance that loads the two secondary ends, from the phasors of all three ports."""
        voltages = np.asarray(voltages, dtype=complex)
        current = self.admittance(name, frequency) @ voltages
        return complex(np.mean(-current[1:] / voltages[1:]))

    def input_sides(self, frequency, load):
        """Each secondary end over the source EMF: 50 ohm on rfin, each end loaded by the admittance load."""
        y = self.admittance("input", frequency) + np.diag([1 / LOAD, load, load])
        v = np.linalg.solve(y, np.array([1 / LOAD, 0, 0], dtype=complex))
        return v[1], v[2]

    def interstage_sides(self, frequency, load):
        """Each secondary end over the primary voltage at c1, each end loaded by the admittance load."""
        y = self.admittance("interstage", frequency)
        v = np.linalg.solve(y[1:, 1:] + load * np.eye(2), -y[1:, 0])
        return v[0], v[1]

    def interstage_impedance(self, frequency, load=0.0):
        """At c1, each secondary end loaded by the admittance load (open by default)."""
        y = self.admittance("interstage", frequency)
        inner = y[1:, 1:] + load * np.eye(2)
        return 1 / (y[0, 0] - y[0, 1:] @ np.linalg.solve(inner, y[1:, 0]))

    def tank_impedance(self, frequency):
        return 1 / self.admittance("tank", frequency)[0, 0]

    def output_impedance(self, frequency):
        """At c3, 50 ohm on lo_out."""
        y = self.admittance("output", frequency)
        return 1 / (y[0, 0] - y[0, 1] * y[1, 0] / (y[1, 1] + 1 / LOAD))

    def output_transfer(self, frequency):
        """lo_out voltage over c3 voltage, 50 ohm on lo_out."""
        y = self.admittance("output", frequency)
        return -y[1, 0] / (y[1, 1] + 1 / LOAD)


# block and chain decks, written from the sign-off header and the cells' netlists

LEVELS_DBM = (0.0, 3.0, 6.0)
# the chain at a level of the fit and at one between two of them, which the fit does not use
CHAIN_DBM = (0.0, 1.5)
# a block window 4 ns after its step is held to twice the chain's bound (the buffer's bias rang
# for 8 ns in the first design; it now settles within 2.4 ns); the chain keeps the post's
BLOCK_TONE_DB = 0.2
BLOCK_SUPPLY = 0.02
RAMP = 100e-12
START = 0.2e-9


@dataclass
class Timing:
    """Holds and windows of the stepped decks. Each level is on from its step to the end of its
    window; the first step is at START."""

    # blocks: each level held this long, its window this many input periods at its end
    hold: float = 4e-9
    periods: int = 16
    # chain: the first level's window ends here, 4.8 ns after the input's ramp (twice the worst
    # settling after a drive step) and 2 ns of window; each later level is held chain_hold after it
    chain_first: float = 7.1e-9
    chain_hold: float = 5e-9
    chain_periods: int = 30

    def window_end(self, index):
        return START + (index + 1) * self.hold

    def steps(self, count):
        return [START + index * self.hold for index in range(count)]

    def chain_window_end(self, index):
        return self.chain_first + index * self.chain_hold

    def chain_steps(self, count):
        return [START] + [self.chain_window_end(index) for index in range(count - 1)]


def source_amplitude(pin_dbm):
    """Peak EMF of a 50 ohm source that delivers pin_dbm into a matched load."""
    return 2 * math.sqrt(2 * LOAD * 1e-3 * 10 ** (pin_dbm / 10))


# the decks' supplies and instances, one place each
def _supplies():
    # exactly 20 uA into iref, drawn from a supply so that its power counts
    return """vref refsup 0 {vdd}
iref refsup iref 20u
vmode modesrc 0 {vdd*mode}
rmode modesrc mode 1k
ven ensrc 0 {vdd}
ren ensrc en 1k"""


def _top(imb):
    return f"xdut vcc 0 rfin lo_out mode en iref mapquad imb={imb:g}"


def _core(imb):
    return f"xcore vbias vdbl1 vdbl2 vbuf 0 rfin lo_out mode en iref mq_core imb={imb:g}"


def _includes(header, netlist, root):
    return f""".include {header}
.include {netlist}
.include {root}/spice/mapquad.sp
.include {root}/spice/passives.sp"""


def stepped_source(levels, begins):
    """The 50 ohm source's EMF, stepped to each level at its time over RAMP."""
    steps = []
    previous = 0.0
    for level, begin in zip(levels, begins):
        amplitude = source_amplitude(level)
        steps.append(f"{amplitude - previous:.6g}*min(max((time-{begin:.6g})/{RAMP:g}, 0), 1)")
        previous = amplitude
    return f"bsrc src 0 v=({' + '.join(steps)})*sin(6.283185307*{FIN:g}*time)"


def blocks_deck(header, netlist, root, levels, timing, imb=0.0):
    stop = timing.window_end(len(levels) - 1)
    return f"""mapquad model blocks: the core driven at {len(levels)} levels in turn, each stage metered on its own supply
{_includes(header, netlist, root)}

vbias vbias 0 {{vdd}}
vdbl1 vdbl1 0 {{vdd}}
vdbl2 vdbl2 0 {{vdd}}
vbuf vbuf 0 {{vdd}}
{_supplies()}

* 50 ohm source, its level stepped
{stepped_source(levels, timing.steps(len(levels)))}
rsrc src rfin 50

{_core(imb)}
rload lo_out 0 50

.save v(rfin) v(xcore.s1) v(xcore.s2) v(xcore.s3) v(xcore.s4) v(xcore.c1) v(xcore.c2) v(lo_out)
.save v(xcore.xdbl1.e) v(xcore.xdbl2.e) v(iref) v(vbias) i(vbias) i(vdbl1) i(vdbl2) i(vbuf) i(vref)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p {stop:.6g} 0 0.5p
let s1 = v(xcore.s1)
let s2 = v(xcore.s2)
let s3 = v(xcore.s3)
let s4 = v(xcore.s4)
let c1 = v(xcore.c1)
let c2 = v(xcore.c2)
let base1 = (v(xcore.s1) + v(xcore.s2))/2 - v(xcore.xdbl1.e)
let base2 = (v(xcore.s3) + v(xcore.s4))/2 - v(xcore.xdbl2.e)
let idc1 = -i(vdbl1)
let idc2 = -i(vdbl2)
let ibuf = -i(vbuf)
let pbias = v(vbias)*(-i(vbias)) + v(iref)*(-i(vref))
let isup = idc1 + idc2 + ibuf
write blocks.raw v(rfin) s1 s2 c1 s3 s4 c2 v(lo_out) base1 base2 idc1 idc2 ibuf pbias isup
.endc
.end
"""


def chain_deck(header, netlist, root, levels, timing, imb=0.0):
    stop = timing.chain_window_end(len(levels) - 1)
    named = ", ".join(f"{level:g}" for level in levels)
    return f"""mapquad model chain: the top cell at {named} dBm in turn, mode held from the start
{_includes(header, netlist, root)}

vvcc vcc 0 {{vdd}}
{_supplies()}

{stepped_source(levels, timing.chain_steps(len(levels)))}
rsrc src rfin 50

{_top(imb)}
rload lo_out 0 50

.save v(lo_out) i(vvcc)

.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 0.5p {stop:.6g} 0 0.5p
let vout = v(lo_out)
let isup = -i(vvcc)
write chain.raw vout isup
.endc
.end
"""


def noise_deck(header, netlist, root, folder, imb=0.0):
    return f"""mapquad model noise: output noise at the bias point, no drive
{_includes(header, netlist, root)}

vvcc vcc 0 {{vdd}}
{_supplies()}

vsrc src 0 dc 0 ac 1
rsrc src rfin 50
{_top(imb)}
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

# phasors: complex peak volts against cos(2 pi f t) of the record's own time
PHASORS = {"rfin": 1, "s1": 1, "s2": 1, "c1": 2, "s3": 2, "s4": 2, "c2": 4, "lo_out": 4}
MEANS = ("base1", "base2", "idc1", "idc2", "ibuf", "pbias")
POINTS_PER_PERIOD = 128


def phasor(t, v, frequency, periods, t_stop):
    """The tone at frequency over the periods of 1/FIN that end at t_stop, as a complex peak amplitude."""
    t, v = check_record(t, v)
    duration = periods / FIN
    if t_stop - duration < t[0] or t_stop > t[-1] * (1 + 1e-9):
        raise MeasurementError(f"window ending at {t_stop * 1e9:.6g} ns is not inside the record")
    count = periods * POINTS_PER_PERIOD
    grid = t_stop - duration + np.arange(count) * (duration / count)
    return complex(2 * np.mean(resample(t, v, grid) * np.exp(-2j * math.pi * frequency * grid)))


@dataclass
class Level:
    """What the block record gives at one input level: each net's phasor at its network's tone
    (rfin, s1, s2 at 15 GHz; c1, s3, s4 at 30 GHz; c2, lo_out at 60 GHz), DC levels and currents."""

    pin_dbm: float
    rfin: complex
    s1: complex
    s2: complex
    c1: complex
    s3: complex
    s4: complex
    c2: complex
    lo_out: complex
    base1: float
    base2: float
    idc1: float
    idc2: float
    ibuf: float
    pbias: float
    drift_db: float = 0.0
    drift_supply: float = 0.0

    @property
    def drive1(self):
        return abs(self.s1 - self.s2)

    @property
    def collector1(self):
        return abs(self.c1)

    @property
    def drive2(self):
        return abs(self.s3 - self.s4)

    @property
    def collector2(self):
        return abs(self.c2)

    @property
    def output(self):
        return abs(self.lo_out)


def measure_blocks(path, levels, timing):
    vectors = load_vectors(path)
    t = vectors["time"]
    found = {name: need(vectors, name, path) for name in (*PHASORS, *MEANS, "isup")}
    result = []
    for index, level in enumerate(levels):
        end = timing.window_end(index)
        start = end - timing.periods / FIN
        if start < end - timing.hold + RAMP or end > t[-1] * (1 + 1e-9):
            raise MeasurementError(f"{path}: the window of level {index} is not inside its step or the record")
        try:
            drift = window_drift(t, found["lo_out"], found["isup"], FIN, CARRIER, timing.periods, t_stop=end)
            check_settled(drift, tone_db=BLOCK_TONE_DB, supply=BLOCK_SUPPLY)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: level {level:g} dBm: {error}") from None
        values = {name: phasor(t, found[name], harmonic * FIN, timing.periods, end)
                  for name, harmonic in PHASORS.items()}
        values.update({name: time_average(t, found[name], start, end) for name in MEANS})
        for name in PHASORS:
            if not abs(values[name]) > 0:
                raise MeasurementError(f"{path}: no tone at {PHASORS[name]} x 15 GHz in {name} at {level:g} dBm")
        result.append(Level(pin_dbm=level, **values, drift_db=drift.tone_db, drift_supply=drift.supply))
    for entry in result:
        for name, value in asdict(entry).items():
            if not np.isfinite(value):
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


def fit_base_load(into, admittances, frequency):
    """A side's load as conductance and capacitance, each a line in the network's input level."""
    into, admittances = np.asarray(into, dtype=float), np.asarray(admittances, dtype=complex)
    if into.size < 2 or into.size != admittances.size or np.any(into <= 0) or not np.all(np.isfinite(admittances)):
        raise MeasurementError("a base load fit needs two levels or more of finite admittances")
    level = 20 * np.log10(into)
    conductance_slope, conductance = np.polyfit(level, admittances.real, 1)
    capacitance_slope, capacitance = np.polyfit(level, admittances.imag / (2 * math.pi * frequency), 1)
    return BaseLoad(conductance=float(conductance), conductance_slope=float(conductance_slope),
                    capacitance=float(capacitance), capacitance_slope=float(capacitance_slope))


@dataclass
class Chain:
    """The fitted chain: input network, doubler one, interstage, doubler two, buffer; each balun's
    secondary loaded by its pair's bases."""

    vdd: float
    input: Coupling
    first: Doubler
    interstage: Coupling
    second: Doubler
    buffer: Buffer
    bias_power: float
    load1: BaseLoad
    load2: BaseLoad

    def stages(self, pin_dbm):
        source = source_amplitude(pin_dbm)
        drive1 = self.input.output(source)
        collector1, idc1 = self.first.output(drive1 / 2)
        drive2 = self.interstage.output(collector1)
        collector2, idc2 = self.second.output(drive2 / 2)
        output = self.buffer.output(collector2)
        return {"source": source, "drive1": drive1, "collector1": collector1, "idc1": idc1, "drive2": drive2,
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
    collector1 = column("collector1")
    load1 = fit_base_load(into, [passives.base_admittance("input", FIN, (entry.rfin, entry.s1, entry.s2))
                                 for entry in levels], FIN)
    load2 = fit_base_load(collector1, [passives.base_admittance("interstage", 2 * FIN, (entry.c1, entry.s3, entry.s4))
                                       for entry in levels], 2 * FIN)
    # each coupling's passive transfer is the loaded network's at the middle level; its
    # correction line takes up the rest, so the choice of level moves no prediction
    middle = len(levels) // 2
    s1, s2 = passives.input_sides(FIN, load1.admittance(into[middle], FIN))
    s3, s4 = passives.interstage_sides(2 * FIN, load2.admittance(collector1[middle], 2 * FIN))
    return Chain(
        vdd=vdd,
        input=fit_coupling(into, column("drive1"), abs(s1 - s2)),
        first=fit_doubler(column("drive1") / 2, column("base1"), column("idc1"), collector1,
                          parallel_resistance(passives.interstage_impedance(2 * FIN))),
        interstage=fit_coupling(collector1, column("drive2"), abs(s3 - s4)),
        second=fit_doubler(column("drive2") / 2, column("base2"), column("idc2"), column("collector2"),
                           parallel_resistance(passives.tank_impedance(4 * FIN))),
        buffer=fit_buffer(column("collector2"), column("output"), column("ibuf")),
        bias_power=float(np.mean(column("pbias"))),
        load1=load1,
        load2=load2,
    )


def measure_chain(path, levels, timing):
    """60 GHz output power and each spur below it at every level of the chain record, each window
    refused unless it has settled as the chain bench's post requires."""
    vectors = load_vectors(path)
    t = vectors["time"]
    vout = need(vectors, "vout", path)
    supply = need(vectors, "isup", path)
    readings = []
    for index, (level, begin) in enumerate(zip(levels, timing.chain_steps(len(levels)))):
        end = timing.chain_window_end(index)
        if end - timing.chain_periods / FIN < begin + RAMP or end > t[-1] * (1 + 1e-9):
            raise MeasurementError(f"{path}: the window of level {index} is not inside its step or the record")
        try:
            drift = check_settled(window_drift(t, vout, supply, FIN, CARRIER, timing.chain_periods, t_stop=end))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: level {level:g} dBm: {error}") from None
        analysis = spectrum(t, vout, FIN, periods=timing.chain_periods, t_stop=end)
        reading = {"pin_dbm": level, "pout_dbm": analysis.tone_dbm(CARRIER * FIN)}
        reading.update({name: analysis.dbc(n * FIN, CARRIER * FIN) for name, n in SPURS.items()})
        reading.update({"drift_db": drift.tone_db, "drift_supply": drift.supply})
        readings.append(reading)
    return readings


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



def spur_levels(chain, passives, pin_dbm, rng=None, temp_c=27.0):
    """Each spur below the 60 GHz tone at the output in dB, from the pulse model; rng draws the units.

    The baluns' halves stand as far apart as their networks, loaded by the fitted bases, put them.
    """
    stage = chain.stages(pin_dbm)
    harmonics = range(1, 6)
    t1, t2 = passives.input_sides(FIN, chain.load1.admittance(stage["source"], FIN))
    s1, s2 = stage["drive1"] * t1 / (t1 - t2), stage["drive1"] * t2 / (t1 - t2)
    vbe1 = chain.first.bias(stage["drive1"] / 2)
    current1 = pulse_harmonics(chain.first, vbe1, [{1: s1}, {1: s2}], unit_thresholds(chain.first, rng, temp_c))

    def load2(frequency):
        return chain.load2.admittance(stage["collector1"], frequency)

    first_load = Loaded(lambda frequency: passives.interstage_impedance(frequency, load2(frequency)), 2 * FIN,
                        chain.first.load_ohm)
    t3, t4 = passives.interstage_sides(2 * FIN, load2(2 * FIN))
    correction = stage["drive2"] / (stage["collector1"] * abs(t3 - t4))
    sides = [{}, {}]
    current1[2] *= chain.first.compression(chain.first.load_ohm * abs(current1[2]))
    for n in harmonics:
        collector = current1[n] * first_load(n * FIN)
        s3, s4 = passives.interstage_sides(n * FIN, load2(n * FIN))
        sides[0][n], sides[1][n] = correction * collector * s3, correction * collector * s4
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
    """Spurs over seeded draws of every unit's area, with the given networks."""
    rng = np.random.default_rng(seed)
    samples = [spur_levels(chain, passives, pin_dbm, rng, temp_c) for _ in range(draws)]
    result = {}
    for name in SPURS:
        values = np.array([sample[name] for sample in samples])
        result[name] = {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
                        "least": float(np.min(values)), "median": float(np.median(values))}
    return result


# the bench: networks, block decks, fit, the chain on transistors, the comparison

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
    settings = {name: os.environ[name] for name in names}
    # a row that sets imb passes it on; without one the baluns are balanced
    settings["SIGNOFF_IMB"] = os.environ.get("SIGNOFF_IMB", "0")
    for name in ("SIGNOFF_VDD", "SIGNOFF_MODE", "SIGNOFF_TEMP", "SIGNOFF_IMB"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise MeasurementError(f"{name} = {settings[name]!r} is not a number") from None
    return settings


def worst(spurs):
    return min(spurs[name] for name in SPURS)


def _plain(value):
    """JSON form of a model.json entry: complex phasors as [real, imaginary]."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    if isinstance(value, complex):
        return [value.real, value.imag]
    return value


def bench(folder, root, timing=Timing()):
    settings = environment()
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    vdd, mode, temp, imb = (settings[name] for name in ("SIGNOFF_VDD", "SIGNOFF_MODE", "SIGNOFF_TEMP", "SIGNOFF_IMB"))
    folder = Path(folder).resolve()
    stale = ["blocks.raw", "chain.raw", "noise.txt", "model.json"] + [f"{tag}.txt" for tag, *_ in network_copies(imb)]
    for name in stale:
        (folder / name).unlink(missing_ok=True)
    cpu = {
        "networks": simulate(folder, "networks", networks_deck(header, root, imb)),
        "blocks": simulate(folder, "blocks", blocks_deck(header, netlist, root, LEVELS_DBM, timing, imb)),
        "chain": simulate(folder, "chain", chain_deck(header, netlist, root, CHAIN_DBM, timing, imb)),
        "noise": simulate(folder, "noise", noise_deck(header, netlist, root, folder, imb)),
    }
    passives, imbalanced = read_networks(folder, imb)
    for name, network in passives.networks.items():
        network.write_touchstone(filename=name, dir=str(folder))
    levels = measure_blocks(folder / "blocks.raw", LEVELS_DBM, timing)
    chain = fit_chain(levels, passives, vdd)
    transistors, unfitted = measure_chain(folder / "chain.raw", CHAIN_DBM, timing)
    predicted = chain.pout_dbm(0.0)
    spurs = spur_levels(chain, passives, 0.0, temp_c=temp)
    density = read_noise(folder / "noise.txt")

    pout = [chain.pout_dbm(pin) for pin in SWEEP_DBM]
    swept = [spur_levels(chain, imbalanced, pin, temp_c=temp) for pin in SWEEP_DBM]
    statistics = {pin: spur_statistics(chain, imbalanced, pin, DRAWS, SEED, temp) for pin in STATISTICS_DBM}
    carrier = chain.stages(0.0)["output"]
    floor = floor_dbc_hz(density, carrier)
    document = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "mode": mode,
        "imb": imb,
        "source": "model fitted to the extracted cells' block benches at this corner and mode",
        "pin_dbm": SWEEP_DBM,
        "pout_dbm": pout,
        "pdc_mw": [chain.pdc_mw(pin) for pin in SWEEP_DBM],
        "spur_dbc": {name: [entry[name] for entry in swept] for name in SPURS},
        "spur_balun": f"imb = {IMBALANCED:g}, carried by the networks with the fitted base loads",
        "spur_statistics": {
            "pin_dbm": list(STATISTICS_DBM), "draws": DRAWS, "seed": SEED,
            "balun": f"imb = {IMBALANCED:g}", "area_sigma": AREA_SIGMA,
            "spurs": {name: [statistics[pin][name] for pin in STATISTICS_DBM] for name in SPURS},
        },
        "spurs_0dbm": {"imb": imb, "model_dbc": spurs,
                       "chain_dbc": {name: transistors[name] for name in SPURS}},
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
            "base_load1": asdict(chain.load1), "base_load2": asdict(chain.load2),
        },
        "blocks": [_plain(asdict(entry)) for entry in levels],
        "pout_transistors_dbm": transistors["pout_dbm"],
        "chain": [{**reading, "pout_model_dbm": chain.pout_dbm(reading["pin_dbm"])}
                  for reading in (transistors, unfitted)],
        "cpu_s": cpu,
    }

    first0, second0 = chain.conduction_deg(0.0)
    first3, second3 = chain.conduction_deg(3.0)
    figures = {
        "err_db": abs(predicted - transistors["pout_dbm"]),
        "pout_model_dbm": predicted,
        "pout_chain_dbm": transistors["pout_dbm"],
        "err_unfitted_db": abs(chain.pout_dbm(unfitted["pin_dbm"]) - unfitted["pout_dbm"]),
        "pout_model_unfitted_dbm": chain.pout_dbm(unfitted["pin_dbm"]),
        "pout_chain_unfitted_dbm": unfitted["pout_dbm"],
        "spur_model_dbc": worst(spurs),
        "spur_chain_dbc": worst(transistors),
    }
    # with balanced baluns the model's odd spurs cancel to nothing, so only unbalanced ones compare
    if imb != 0:
        figures["spur_err_db"] = abs(worst(spurs) - worst(transistors))
    figures.update({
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
        "cpu_networks_s": cpu["networks"],
        "cpu_blocks_s": cpu["blocks"],
        "cpu_chain_s": cpu["chain"],
        "cpu_noise_s": cpu["noise"],
    })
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
