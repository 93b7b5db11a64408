"""Loop gain of the bias generator's replica loop, broken in place (Middlebrook's double injection)."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from mapquad.errors import MeasurementError

CELL = "mq_bias"

# the replica loop and the local loop through the miller capacitor share
# the gain stage's drain, so both are opened there: the pmos whose drain is
# on drive; the net keeps the name drive in the layout
FORWARD_NET = "drive"
RETURN_NET = "drive_return"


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

    T is taken positive at low frequency for negative feedback, so the margin
    is 180 degrees plus the unwrapped phase at each crossing.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.size != gain.size:
        raise MeasurementError("loop gain needs matching frequency and gain vectors of three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasurementError("loop gain has a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency does not rise monotonically")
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
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled ({error})") from None
    if data.shape[0] < 3 or data.shape[1] != 3 * columns:
        raise MeasurementError(f"{path}: expected {3 * columns} columns and three rows or more, got {data.shape}")
    freq = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return freq, vectors


def broken_cell(netlist):
    """A copy of the cell with the gain stage's drain split off the drive net, both halves as pins."""
    match = re.search(rf"^\.subckt\s+{CELL}\b(.*?)^\.ends\b", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasurementError(f"no .subckt {CELL} in the netlist")
    body = match.group(0)
    lines = body.split("\n")
    hits = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 5 and words[0][0] in "Xx" and any("pmos" in word for word in words):
            if words[1] == FORWARD_NET:
                hits.append(index)
    if len(hits) != 1:
        raise MeasurementError(f"expected one pmos with its drain on {FORWARD_NET}, found {len(hits)}")
    words = lines[hits[0]].split()
    words[1] = RETURN_NET
    lines[hits[0]] = " ".join(words)
    header = lines[0].split()
    header[1] = f"{CELL}_broken"
    lines[0] = " ".join(header + [FORWARD_NET, RETURN_NET])
    return "\n".join(lines)


# a singular matrix met on the way to the operating point is only a warning
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|no convergence|iteration limit", re.I | re.M)


def deck(header, cell, root, vdd, mode, folder):
    return f"""{CELL} loop gain, opened at the gain stage's drain
.include {header}
{cell}
.include {root}/build/netlist/mq_buf.spice

vsupply vcc 0 {vdd}
iref vcc iref 20u
rref vcc iref 200k
vmode mode 0 {mode * vdd}
xbias vcc 0 iref mode vb1 vb2 vbb {FORWARD_NET} {RETURN_NET} {CELL}_broken

* probe: series source from the return side to the forward side, current into the forward side
vprobe {FORWARD_NET} {RETURN_NET} dc 0 ac 1
iprobe 0 {FORWARD_NET} dc 0 ac 0

xbuf in vbb out 0 mq_buf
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
wrdata {folder}/voltage.txt v({RETURN_NET}) v({FORWARD_NET})
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10k 20g
wrdata {folder}/current.txt i(vprobe)
.endc
.end
"""


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    netlist_text = Path(netlist).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    mode = float(os.environ.get("SIGNOFF_MODE", "1"))
    root = Path.cwd().resolve()
    folder = Path(folder).resolve()
    (folder / "loop.sp").write_text(deck(header, broken_cell(netlist_text), root, vdd, mode, folder))
    for name in ("voltage.txt", "current.txt"):
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILURE.search(result.stdout + result.stderr):
        raise MeasurementError(f"ngspice failed, see {folder / 'loop.log'}")
    freq, (v_return, v_forward) = read_wrdata(folder / "voltage.txt", 2)
    freq_i, (i_probe,) = read_wrdata(folder / "current.txt", 1)
    if freq.shape != freq_i.shape or not np.allclose(freq, freq_i):
        raise MeasurementError("the two injections were swept over different frequencies")
    tv, ti = loop_gains(v_return, v_forward, i_probe)
    return phase_margin(freq, combine(tv, ti))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        margin, crossover = worst_loop([("replica", *run(folder))])[1:]
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.4g}")
    print(f"crossover_mhz = {crossover / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
