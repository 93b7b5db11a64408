"""Figures of the Mapquad benches from their ngspice raw files."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from mapquad.errors import MeasurementError, check_operating_point
from mapquad.harmonics import check_record, spectrum
from mapquad.measure import (
    carrier_envelope,
    check_settled,
    final_level,
    flatness,
    max_of,
    mean_power_dbm,
    return_loss_db,
    saturation_margin,
    settling_after,
    settling_time,
    time_average,
    window_drift,
    zero_crossing_frequency,
)
from mapquad.rawfile import read_raw

SPURS = {"spur15_dbc": 1, "spur30_dbc": 2, "spur45_dbc": 3, "spur75_dbc": 5}
CARRIER = 4
# stage bench: the harmonic read at each point, and each stage's input and output point
TONES = {"s12": 1, "c1": 2, "s34": 2, "c2": 4, "out": 4}
STAGE_TONES = {"dbl1": ("s12", "c1"), "dbl2": ("s34", "c2"), "buf": ("c2", "out")}
# stage bench: each pair's common collector and its two bases, for the saturation check
PAIRS = {"dbl1": ("tone_c1", ("base_s1", "base_s2")), "dbl2": ("tone_c2", ("base_s3", "base_s4"))}
# settle bench: the least step between the modes' output levels, so that a dead mode pin fails
MODE_STEP_DB = 3.0
GHZ = 1e9
NS = 1e-9

def check_run_log(folder):
    """Raise unless the simulator's log (run.log beside the raw files) shows every operating point found."""
    path = folder / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: no simulator log to check the operating point ({error})") from error
    check_operating_point(text, path)


def _bare(name):
    # ngspice writes a let vector of voltage or current type as v(name) or i(name)
    match = re.fullmatch(r"[vi]\(([^,()]+)\)", name)
    return match.group(1) if match else name


def load_vectors(path):
    """Vectors of a raw file by bare lower-case name, time first."""
    vectors = {}
    for name, values in read_raw(path).items():
        bare = _bare(name)
        if bare in vectors:
            raise MeasurementError(f"{path}: vectors {bare} and a v() or i() form of it both present")
        vectors[bare] = values
    if "time" not in vectors:
        raise MeasurementError(f"{path}: no time vector (has {', '.join(vectors)})")
    return vectors


def need(vectors, name, path):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name} (has {', '.join(vectors)})")
    return vectors[name]


def vce_vectors(vectors, path):
    return vectors_named(vectors, "vce_", path)


def chain(args, folder):
    path = folder / "chain.raw"
    vectors = load_vectors(path)
    t = vectors["time"]
    vout = need(vectors, "vout", path)
    pdc = need(vectors, "pdc", path)
    supply = need(vectors, "isup", path)
    fin = args.fin_ghz * GHZ
    check_settled(window_drift(t, vout, supply, fin, CARRIER, args.periods, load=args.load))
    analysis = spectrum(t, vout, fin, periods=args.periods, load=args.load)
    carrier = CARRIER * fin
    figures = {
        "fout_ghz": zero_crossing_frequency(t, vout, analysis.t_start, analysis.t_stop) / GHZ,
        "pout_dbm": analysis.tone_dbm(carrier),
    }
    for name, harmonic in SPURS.items():
        figures[name] = analysis.dbc(harmonic * fin, carrier)
    figures["spur_dbc"] = min(figures[name] for name in SPURS)
    figures["spurnh_dbc"] = analysis.nonharmonic(carrier)[1]
    figures["pdc_mw"] = time_average(t, pdc, analysis.t_start, analysis.t_stop) * 1e3
    figures["vce_max_v"] = max_of(vce_vectors(vectors, path))
    # large-signal input match at fin: rfin against the source's EMF behind its 50 ohm
    figures["rl_in_db"] = return_loss_db(
        t, need(vectors, "vsrc", path), need(vectors, "vrfin", path), fin, analysis.t_start, analysis.t_stop)
    figures["settle_ns"] = settling_after(
        t, vout, supply, carrier, fin, args.step_ns * NS, (analysis.t_start, analysis.t_stop), load=args.load) / NS
    return figures


def band(args, folder):
    fins = _frequencies(args.fin_ghz)
    if len(fins) < 2:
        raise MeasurementError("flatness needs at least two input frequencies")
    first = args.first_ns * NS
    step = args.step_ns * NS
    if not (first > 0.0 and step > 0.0):
        raise MeasurementError(f"step times {args.first_ns:g} and {args.step_ns:g} ns are not positive")
    path = folder / "band.raw"
    vectors = load_vectors(path)
    t = vectors["time"]
    vout = need(vectors, "vout", path)
    supply = need(vectors, "isup", path)
    figures = {}
    powers = []
    for index, fin in enumerate(fins):
        # each input is held until its window ends
        end = first + index * step
        start = end - args.periods / fin
        if start < (end - step if index else 0.0) or end > t[-1] * (1.0 + 1e-9):
            raise MeasurementError(
                f"{path}: the window of input {index} ({start / NS:.4g} to {end / NS:.4g} ns) is not inside "
                f"its step or the record (ends {t[-1] / NS:.6g} ns)"
            )
        try:
            check_settled(window_drift(t, vout, supply, fin, CARRIER, args.periods, load=args.load, t_stop=end))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: input {index} ({fin / GHZ:g} GHz): {error}") from error
        analysis = spectrum(t, vout, fin, periods=args.periods, load=args.load, t_stop=end)
        power = analysis.tone_dbm(CARRIER * fin)
        figures[f"pout_dbm_{index}"] = power
        powers.append(power)
    figures["flat_db"] = flatness(powers)
    figures["vce_max_v"] = max_of(vce_vectors(vectors, path))
    return figures


def quiet(args, folder):
    path = folder / "quiet.raw"
    vectors = load_vectors(path)
    t = vectors["time"]
    vout = need(vectors, "vout", path)
    window = args.window_ns * NS
    if not window > 0.0:
        raise MeasurementError(f"window {args.window_ns} ns is not positive")
    if t[-1] - window < t[0]:
        raise MeasurementError(f"{path}: record is shorter than the {args.window_ns:g} ns window")
    return {"osc_dbm": mean_power_dbm(t, vout, t[-1] - window, t[-1], load=args.load)}


def settle(args, folder):
    path = folder / "settle.raw"
    vectors = load_vectors(path)
    t = vectors["time"]
    vout = need(vectors, "vout", path)
    fin = args.fin_ghz * GHZ
    events = {"ho": args.to_ho_ns * NS, "lp": args.to_lp_ns * NS}
    first, second = sorted(events, key=events.get)
    if not t[0] <= events[first] < events[second] < t[-1]:
        raise MeasurementError(
            f"{path}: events at {args.to_ho_ns:g} and {args.to_lp_ns:g} ns do not fall apart "
            f"inside the record {t[0] / NS:.6g} to {t[-1] / NS:.6g} ns"
        )
    # each mode holds until the next event or the record's end
    ends = {first: events[second], second: t[-1]}
    envelope = carrier_envelope(t, vout, CARRIER * fin, fin, load=args.load)
    levels = {mode: final_level(envelope, events[mode], ends[mode], args.final_periods) for mode in events}
    if not levels["ho"] - levels["lp"] >= MODE_STEP_DB:
        raise MeasurementError(
            f"{path}: high-output settles at {levels['ho']:.4g} dBm and low-power at {levels['lp']:.4g} dBm, "
            f"not {MODE_STEP_DB:g} dB or more apart with high-output above: the toggle moves too little"
        )
    keywords = {"tol_db": args.tol_db, "final_periods": args.final_periods}
    return {f"settle_{mode}_ns": settling_time(envelope, events[mode], ends[mode], **keywords) / NS
            for mode in ("ho", "lp")}


def stages(args, folder):
    path = folder / "stages.raw"
    vectors = load_vectors(path)
    t = vectors["time"]
    t_stop = t[-1]
    t_start = t_stop - args.periods / (args.fin_ghz * GHZ)
    if t_start < t[0]:
        raise MeasurementError(f"{path}: record is shorter than {args.periods} input periods")
    supplies = {name[2:]: values for name, values in vectors.items() if name.startswith("i_")}
    if not supplies:
        raise MeasurementError(f"{path}: no i_* supply vectors")
    figures = {}
    for stage, current in supplies.items():
        figures[f"i{stage}_ma"] = time_average(t, current, t_start, t_stop) * 1e3
    groups = {}
    for name, values in vectors.items():
        if name.startswith("vce_"):
            groups.setdefault(name.split("_")[1], []).append(values)
    if not groups:
        raise MeasurementError(f"{path}: no vce_* vectors")
    for stage, found in groups.items():
        figures[f"vce_{stage}_v"] = max_of(found)
    figures["vce_max_v"] = max(figures[f"vce_{stage}_v"] for stage in groups)
    fin = args.fin_ghz * GHZ
    levels = {}
    for point, harmonic in TONES.items():
        analysis = spectrum(t, need(vectors, f"tone_{point}", path), fin, periods=args.periods)
        amplitude = analysis.amplitudes[analysis.bin(harmonic * fin)]
        if not amplitude > 0.0:
            raise MeasurementError(f"{path}: no tone at {harmonic} x {args.fin_ghz:g} GHz on {point}")
        levels[point] = 20.0 * math.log10(amplitude)
        figures[f"v{point}_dbv"] = levels[point]
    for stage, (into, out) in STAGE_TONES.items():
        figures[f"g{stage}_db"] = levels[out] - levels[into]
    for stage, (collector, bases) in PAIRS.items():
        figures[f"sat_{stage}_v"] = saturation_margin(
            t, need(vectors, collector, path), [need(vectors, base, path) for base in bases], t_start, t_stop)
    figures["sat_min_v"] = min(figures[f"sat_{stage}_v"] for stage in PAIRS)
    # after the input switches on: the output tone and the stages' total current
    total = sum(supplies.values())
    figures["settle_ns"] = settling_after(
        t, need(vectors, "tone_out", path), total, CARRIER * fin, fin, args.step_ns * NS, (t_start, t_stop)) / NS
    return figures


def edges(t, signal, rising):
    """Times where signal crosses half its peak, upward (rising) or downward."""
    t, signal = check_record(t, signal, "enable")
    half = 0.5 * float(np.max(signal))
    if not half > 0.0:
        raise MeasurementError("the enable pin never rises")
    above = signal > half
    where = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return [float(t[i] + (half - signal[i]) * (t[i + 1] - t[i]) / (signal[i + 1] - signal[i])) for i in where]


def vectors_named(vectors, prefix, path):
    found = [values for name, values in vectors.items() if name.startswith(prefix)]
    if not found:
        raise MeasurementError(f"{path}: no {prefix}* vectors")
    return found


def powerdown(args, folder):
    path = folder / "powerdown.raw"
    vectors = load_vectors(path)
    t = vectors["time"]
    vout = need(vectors, "vout", path)
    supply = need(vectors, "isup", path)
    enable = need(vectors, "ven", path)
    fin = args.fin_ghz * GHZ
    carrier = CARRIER * fin
    rises = edges(t, enable, rising=True)
    falls = edges(t, enable, rising=False)
    if not rises or rises[0] < args.periods / fin + args.on_ns * NS:
        raise MeasurementError(f"{path}: the enable pin must stay low for a window after the input comes on")
    # off with the input on: the window that ends where the enable pin starts to rise
    first = rises[0]
    quiet = np.flatnonzero((t < first) & (enable < 1e-3 * float(np.max(enable))))
    if quiet.size == 0:
        raise MeasurementError(f"{path}: the enable pin is never low before it rises")
    off = spectrum(t, vout, fin, periods=args.periods, load=args.load, t_stop=float(t[quiet[-1]]))
    figures = {
        "pd_supply_ua": time_average(t, supply, off.t_start, off.t_stop) * 1e6,
        "pd_tone_dbm": max(off.tone_dbm(f) for f in off.freqs[off.periods::off.periods]),
        "pd_vbe_min_v": min(float(np.min(values[(t >= args.on_ns * NS) & (t <= off.t_stop)]))
                            for values in vectors_named(vectors, "vbe_", path)),
        "wake_vce_max_v": max(float(np.max(values[t >= off.t_stop])) for values in vectors_named(vectors, "vce_", path)),
    }
    envelope = carrier_envelope(t, vout, carrier, fin, load=args.load)
    # the wake after the first rise, up to the next fall or the record's end
    falls = [fall for fall in falls if fall > first]
    end = falls[0] if falls else float(t[-1])
    quiet_end = np.flatnonzero((t < end) & (enable > 0.95 * float(np.max(enable))))
    if quiet_end.size == 0:
        raise MeasurementError(f"{path}: the enable pin never settles high after it rises")
    end = float(t[quiet_end[-1]])
    # the tone is read on its own: the buffer still warms for a few ns after a wake
    # (self-heating, about 5 ns), which moves its current more than the tone
    check_settled(window_drift(t, vout, supply, fin, CARRIER, args.periods, load=args.load, t_stop=end),
                  supply=math.inf)
    figures["wake_ns"] = settling_time(envelope, first, end, tol_db=args.tol_db, final_periods=args.periods) / NS
    figures["wake_pout_dbm"] = final_level(envelope, first, end, args.periods)
    through = (t >= off.t_stop) & (t <= end)
    figures["wake_vbe_min_v"] = min(float(np.min(values[through])) for values in vectors_named(vectors, "vbe_", path))
    if falls:
        # after en falls, the tone must drop below the floor and stay there to the record's end
        fall = falls[0]
        span = envelope.t >= fall + 0.5 * envelope.span
        loud = np.flatnonzero(envelope.dbm[span] > args.floor_dbm)
        ts = envelope.t[span]
        if ts.size < 2:
            raise MeasurementError(f"{path}: the record ends too soon after en falls")
        if loud.size and loud[-1] == ts.size - 1:
            raise MeasurementError(f"{path}: lo_out stays above {args.floor_dbm:g} dBm to the record's end")
        figures["off_ns"] = (float(ts[loud[-1] + 1]) - fall) / NS if loud.size else 0.0
    return figures


def _frequencies(text):
    try:
        values = [float(item) * GHZ for item in text.split(",") if item.strip()]
    except ValueError as error:
        raise MeasurementError(f"bad frequency list {text!r}") from error
    if not values or not all(math.isfinite(v) and v > 0.0 for v in values):
        raise MeasurementError(f"bad frequency list {text!r}")
    return values


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", help="folder of the raw files (default $SIGNOFF_DIR, else the current one)")
    common.add_argument("--load", type=float, default=50.0, help="load resistance in ohm")
    main = argparse.ArgumentParser(prog="python3 -m mapquad.post", description=__doc__)
    benches = main.add_subparsers(dest="bench", required=True, metavar="BENCH")

    one = benches.add_parser("chain", parents=[common], help="tone, spurs, DC power and peak Vce")
    one.add_argument("--fin-ghz", type=float, default=15.0)
    one.add_argument("--periods", type=int, default=30)
    one.add_argument("--step-ns", type=float, required=True, help="when the last step (input or mode) is complete")

    many = benches.add_parser("band", parents=[common], help="output power flatness over the band")
    many.add_argument("--fin-ghz", required=True, help="input frequencies, comma separated, in the order of the steps")
    many.add_argument("--first-ns", type=float, required=True, help="end of the first input's window")
    many.add_argument("--step-ns", type=float, required=True, help="how long each later input is held")
    many.add_argument("--periods", type=int, default=15)

    still = benches.add_parser("quiet", parents=[common], help="output power after the input stops")
    still.add_argument("--window-ns", type=float, default=5.0)

    step = benches.add_parser("settle", parents=[common], help="settling after mode changes")
    step.add_argument("--fin-ghz", type=float, default=15.0)
    step.add_argument("--to-ho-ns", type=float, required=True)
    step.add_argument("--to-lp-ns", type=float, required=True)
    step.add_argument("--tol-db", type=float, default=1.0)
    step.add_argument("--final-periods", type=int, default=10)
    split = benches.add_parser("stages", parents=[common], help="supply current, peak Vce and conversion gain of each stage")
    split.add_argument("--fin-ghz", type=float, default=15.0)
    split.add_argument("--periods", type=int, default=30)
    split.add_argument("--step-ns", type=float, required=True, help="when the input reaches full drive")

    sleep = benches.add_parser("powerdown", parents=[common], help="off with the input on, a wake, and off again where en falls")
    sleep.add_argument("--fin-ghz", type=float, default=15.0)
    sleep.add_argument("--periods", type=int, default=16)
    sleep.add_argument("--on-ns", type=float, default=0.3, help="when the input reaches full drive")
    sleep.add_argument("--tol-db", type=float, default=1.0)
    sleep.add_argument("--floor-dbm", type=float, default=-40.0)
    return main


BENCHES = {"chain": chain, "band": band, "quiet": quiet, "settle": settle, "stages": stages, "powerdown": powerdown}


def main(argv=None):
    args = parser().parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if not math.isfinite(args.load) or args.load <= 0.0:
            raise MeasurementError(f"load {args.load} ohm is not positive")
        check_run_log(folder)
        figures = BENCHES[args.bench](args, folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except (MeasurementError, OSError) as error:
        print(f"mapquad.post {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {float(value):.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
