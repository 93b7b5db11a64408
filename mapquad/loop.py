"""Loop gain of every feedback loop of the bias generator, broken in place (Middlebrook's double injection)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mapquad.errors import MeasurementError, check_operating_point
from mapquad.rawfile import read_table

CELL = "mq_bias"
# T at the lowest frequency must lie this close to the positive real axis: 10 degrees of lag
# puts the first pole 5.7 times above the sweep's start (the bias loops read under 2), and a
# sign error reads 180 degrees off, where the margin would read 180 plus the phase
LOW_PHASE_DEG = 10.0


class Break:
    """One loop, opened at one pin of the one device of a kind that has that pin on a net.

    Where several such devices share the net, gate names the net on the device's pin 2.
    """

    def __init__(self, name, kind, pin, net, side, gate=None):
        self.name, self.kind, self.pin, self.net, self.side = name, kind, pin, net, side
        self.gate = gate

    @property
    def split(self):
        return f"{self.net}_{self.side}"

    @property
    def forward(self):
        return self.split if self.side == "forward" else self.net

    @property
    def back(self):
        return self.split if self.side == "return" else self.net


# the replica loop and the local loop through the miller capacitor share the
# gain stage's drain (pin 1 of the pmos on drive whose gate is sense; the power-down
# pull-up also has its drain there), so both open there; each line's vbe multiplier
# opens at its npn's base (pin 2). drive, sense, vb1_base and vb2_base are labelled
# nets, to be labelled in the layout too
LOOPS = [
    Break("replica", "pmos", 1, "drive", "return", gate="sense"),
    Break("vb1", "npn13g2", 2, "vb1_base", "forward"),
    Break("vb2", "npn13g2", 2, "vb2_base", "forward"),
]


def combine(tv, ti):
    """Loop gain from the voltage and current loop gains: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gains(v_return, v_forward, i_probe):
    """Tv and Ti from the two injections.

    Voltage run: Tv = -v_return / v_forward across the series source.
    Current run: 1 A into the forward side; i_probe flows from there into the return side.
    """
    v_return = np.asarray(v_return, dtype=complex)
    v_forward = np.asarray(v_forward, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if np.any(v_forward == 0) or np.any(i_probe == 1):
        raise MeasurementError("probe data has a zero denominator")
    return -v_return / v_forward, i_probe / (1 - i_probe)


def phase_margin(freq, gain):
    """Worst phase margin and its crossover over every unity crossing of |T|.

    T is positive at low frequency for negative feedback, so the margin is 180
    degrees plus the unwrapped phase at each crossing; a T that is not positive
    real and above 1 at the lowest frequency raises.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.size != gain.size:
        raise MeasurementError("loop gain needs matching frequency and gain vectors of three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("loop gain has a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency does not rise monotonically")
    low_phase = np.degrees(np.angle(gain[0]))
    if not (abs(gain[0]) > 1 and abs(low_phase) < LOW_PHASE_DEG):
        raise MeasurementError(
            f"loop gain at {freq[0]:.4g} Hz is {abs(gain[0]):.4g} at {low_phase:+.1f} degrees, not positive real "
            f"above 1 within {LOW_PHASE_DEG:g} degrees: positive feedback, or a sweep that starts above the first pole"
        )
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    # start the unwrap within half a turn of zero
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    above = magnitude_db > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if crossings.size == 0:
        raise MeasurementError("the loop gain does not cross unity in the swept range")
    worst = None
    for k in crossings:
        # interpolate on log frequency
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k]))
        phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
        margin = 180 + np.degrees(phase_at)
        if worst is None or margin < worst[0]:
            worst = (margin, 10**log_f)
    return worst


def worst_loop(margins):
    """The loop with the least margin, from (name, margin, crossover) entries."""
    margins = list(margins)
    if not margins:
        raise MeasurementError("no loop was measured")
    return min(margins, key=lambda entry: entry[1])


def read_wrdata(path, columns):
    """Complex vectors from an ngspice wrdata file of complex data: freq, re, im for each vector."""
    data = read_table(path)
    if data.shape[0] < 3 or data.shape[1] != 3 * columns:
        raise MeasurementError(f"{path}: expected {3 * columns} columns and three rows or more, got {data.shape}")
    freq = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return freq, vectors


def broken_cell(netlist, loop):
    """A copy of the cell with one device pin split off its net, both halves as pins."""
    match = re.search(rf"^\.subckt\s+{CELL}\b(.*?)^\.ends\b", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no .subckt {CELL} in the netlist")
    lines = match.group(0).split("\n")
    hits = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > loop.pin and words[0][0] in "Xx" and any(loop.kind in word.lower() for word in words):
            if words[loop.pin] == loop.net and (loop.gate is None or words[2] == loop.gate):
                hits.append(index)
    if len(hits) != 1:
        where = f" and its gate on {loop.gate}" if loop.gate else ""
        raise MeasurementError(
            f"loop {loop.name}: expected one {loop.kind} with pin {loop.pin} on {loop.net}{where}, found {len(hits)}")
    words = lines[hits[0]].split()
    words[loop.pin] = loop.split
    lines[hits[0]] = " ".join(words)
    header = lines[0].split()
    header[1] = f"{CELL}_{loop.name}"
    lines[0] = " ".join(header + [loop.forward, loop.back])
    return "\n".join(lines)


# a singular matrix met on the way to the operating point is only a warning
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no convergence|iteration limit", re.I | re.M)


def deck(header, cell, loop, root, vdd, mode, folder):
    return f"""{CELL} loop gain of {loop.name}, opened at {loop.net}
.include {header}
{cell}
.include {root}/build/netlist/mq_buf.spice

vsupply vcc 0 {vdd}
iref vcc iref 20u
ven en 0 {vdd}
vmode mode 0 {mode * vdd}
xbias vcc 0 iref en vb1 vb2 vbb pd {loop.forward} {loop.back} {CELL}_{loop.name}

* probe: series source from the return side to the forward side, current into the forward side
vprobe {loop.forward} {loop.back} dc 0 ac 1
iprobe 0 {loop.forward} dc 0 ac 0

xbuf in vbb out 0 mode mq_buf
rin in 0 50
rcol vcc out 20
xrct1 vb1 ct1 0 rppd w=0.5e-6 l=3.62e-6
xcct1 ct1 0 cap_cmim w=20e-6 l=20e-6
ict1 ct1 0 5u
xrct2 vb2 ct2 0 rppd w=0.5e-6 l=3.62e-6
xcct2 ct2 0 cap_cmim w=20e-6 l=20e-6
ict2 ct2 0 5u

.control
set num_threads=1
set wr_singlescale=false
ac dec 40 10k 20g
wrdata {folder}/{loop.name}_voltage.txt v({loop.back}) v({loop.forward})
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10k 20g
wrdata {folder}/{loop.name}_current.txt i(vprobe)
.endc
.end
"""


def run(folder, loop):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    netlist_text = Path(netlist).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = float(os.environ["SIGNOFF_MODE"])
    root = Path.cwd().resolve()
    folder = Path(folder).resolve()
    name = f"loop_{loop.name}"
    voltage, current = (folder / f"{loop.name}_{kind}.txt" for kind in ("voltage", "current"))
    for path in (voltage, current):
        path.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck(header, broken_cell(netlist_text, loop), loop, root, vdd, mode, folder))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILURE.search(result.stdout + result.stderr):
        raise MeasurementError(f"ngspice failed, see {folder / name}.log")
    check_operating_point(result.stdout + result.stderr, folder / f"{name}.log")
    freq, (v_return, v_forward) = read_wrdata(voltage, 2)
    freq_i, (i_probe,) = read_wrdata(current, 1)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise MeasurementError(f"loop {loop.name}: the two injections were swept over different frequencies")
    tv, ti = loop_gains(v_return, v_forward, i_probe)
    return phase_margin(freq, combine(tv, ti))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        margins = [(loop.name, *run(folder, loop)) for loop in LOOPS]
        name, margin, crossover = worst_loop(margins)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for each, each_margin, each_crossover in margins:
        print(f"pm_{each}_deg = {each_margin:.4g}")
        print(f"crossover_{each}_mhz = {each_crossover / 1e6:.4g}")
    print(f"pm_deg = {margin:.4g}")
    print(f"crossover_mhz = {crossover / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
