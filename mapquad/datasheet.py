"""Tables and plots of the datasheet, from a sign-off run."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

from mapquad import post
from mapquad.errors import MeasurementError
from mapquad.measure import carrier_envelope
from mapquad.model import CHAIN_DBM as MODEL_CHAIN_DBM, IMBALANCED

MODES = {0: "low-power", 1: "high-output"}
SPURS = ("spur15", "spur30", "spur45", "spur75")
SPUR_GHZ = {"spur15": 15, "spur30": 30, "spur45": 45, "spur75": 75}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_KEYS = ("pin_dbm", "pout_dbm", "pdc_mw", "spur_dbc", "phase_noise", "fitted")
CHAIN_PIN_DBM = (0, 6)
MODEL_PLOTS = ("datasheet_phase_noise.png", "datasheet_model.png")
NOT_YET = "Not yet generated: the model bench."
GENERATOR = "python3 -m mapquad.datasheet"
EXTRACTED = "extracted layout"
SCHEMATIC = "schematic"
MODEL = "model"
# fitted figures shown in the model table, in this order
FITTED_COLUMNS = ("conduction1_0dbm_deg", "conduction1_3dbm_deg", "conduction2_0dbm_deg", "conduction2_3dbm_deg",
                  "gm1_ms", "gm2_ms", "loss1_db", "loss2_db", "buffer_gain_db", "buffer_compression_0dbm_db")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
SPUR_COLOURS = {"spur15": "tab:blue", "spur30": "tab:red", "spur45": "tab:green", "spur75": "tab:purple"}
# relative agreement of a value in values.csv with the post log of its run, both printed to 10 digits
SAME = 1e-8
# the same against a simulator log, whose print gives seven digits, and the model bench's six
PRINTED = 1e-6
MODEL_PRINTED = 1e-5
# a figure recomputed from a raw file against its post log
RECOMPUTED = 1e-6


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Where:
    corner: str
    params: dict
    sample: int | None

    def folder(self):
        parts = [self.corner]
        for key, value in self.params.items():
            parts += [key, value]
        if self.sample is not None:
            parts += ["sample", str(self.sample)]
        return "_".join(parts)


@dataclass(frozen=True)
class Model:
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    pdc_mw: np.ndarray
    spur_dbc: dict
    offset_hz: np.ndarray
    noise_dbc_hz: np.ndarray
    fitted: dict


@dataclass(frozen=True)
class Provenance:
    commit: str
    command: str
    verdict: str

    def words(self):
        return f"sign-off run of commit {self.commit} (`{self.command}`, verdict SIGNOFF {self.verdict})"

    def short(self):
        return f"sign-off run of commit {self.commit} (`{self.command}`)"

    def footer(self, source):
        return f"{source}; sign-off run of commit {self.commit} ({self.command}); {GENERATOR}"


# reading

def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read: {error.strerror or error}") from error


def _toml(path):
    try:
        return tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: not TOML: {error}") from error


def read_configuration(path, root):
    """Corners, rows, library cells and benches (by name) of a sign-off configuration and its include."""
    data = _toml(path)
    parts = [data]
    if "include" in data:
        parts.append(_toml(Path(root) / data["include"]))
    corners = [corner for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise MeasurementError(f"{path}: no [[corner]]")
    rows = {}
    for part in parts:
        for spec in part.get("spec", []):
            try:
                rows[spec["name"]] = Row(
                    name=spec["name"], about=spec["about"], figure=spec["figure"],
                    minimum=spec.get("min"), maximum=spec.get("max"), unit=spec.get("unit", ""),
                    stretch=bool(spec.get("stretch", False)),
                )
            except KeyError as error:
                raise MeasurementError(f"{path}: a [[spec]] has no {error.args[0]}") from error
    cells = data.get("library", {}).get("cells")
    if not cells:
        raise MeasurementError(f"{path}: no [library] cells")
    benches = {}
    for part in parts:
        for bench in part.get("bench", []):
            if "name" not in bench:
                raise MeasurementError(f"{path}: a [[bench]] has no name")
            benches[bench["name"]] = bench
    return corners, rows, list(cells), benches


def _number(text, source):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{source}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{source}: {text!r} is not finite")
    return value


def read_values(path):
    """Rows of a spec/values.csv; a missing, empty or garbled file raises."""
    lines = _text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise MeasurementError(f"{path}: header {header}, expected {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(reader, start=2):
        source = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{source}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not netlist:
            raise MeasurementError(f"{source}: empty row, where or netlist")
        values.append(Value(row, where, _number(value, source), unit, netlist))
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def parse_where(text, corners):
    """Corner, parameters and sample of a where field such as 'tt imb=1 mode=0 sample 18'."""
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise MeasurementError(f"where {text!r} does not begin with a corner ({', '.join(corners)})")
    params = {}
    sample = None
    rest = tokens[1:]
    while rest:
        token = rest.pop(0)
        if token == "sample":
            if not rest or not rest[0].isdigit():
                raise MeasurementError(f"where {text!r}: sample without a number")
            sample = int(rest.pop(0))
        elif re.fullmatch(r"[a-z_]+=[^=\s]+", token):
            key, value = token.split("=")
            params[key] = value
        else:
            raise MeasurementError(f"where {text!r}: garbled part {token!r}")
    return Where(tokens[0], params, sample)


def read_table(path):
    """Rows of a spec/table.md by their description."""
    lines = [line for line in _text(path).splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no table rows")

    def cells(line):
        return [cell.strip() for cell in line.strip().strip("|").split("|")]

    if cells(lines[0]) != TABLE_HEADER:
        raise MeasurementError(f"{path}: header {cells(lines[0])}, expected {TABLE_HEADER}")
    rows = {}
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise MeasurementError(f"{path}: garbled line {line[:60]!r}")
        rows[found[0]] = dict(zip(TABLE_HEADER, found))
    return rows


def read_figures(path):
    """The name = number lines of a bench's post log; any other line raises."""
    figures = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = number' line: {line[:60]!r}")
        figures[match.group(1)] = _number(match.group(2), f"{path}:{number}")
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def read_printed(path, name):
    """Every value that a simulator log prints as 'name = number' (print, meas), in order."""
    found = []
    for number, line in enumerate(_text(path).splitlines(), start=1):
        match = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line)
        if match:
            found.append(_number(match.group(1), f"{path}:{number}"))
    return found


def printed_figure(path, name):
    """The one value that a simulator log prints under name; none or several raise."""
    found = read_printed(path, name)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} '{name} = number' lines, expected one")
    return found[0]


def post_arguments(folder):
    """The arguments that the run's post script was given, from its post.log.cmd."""
    path = Path(folder) / "post.log.cmd"
    tokens = shlex.split(_text(path))
    script = tokens[tokens.index("-c") + 1] if "-c" in tokens[:-1] else " ".join(tokens)
    words = shlex.split(script)
    if "mapquad.post" not in words:
        raise MeasurementError(f"{path}: no mapquad.post command")
    try:
        return post.parser().parse_args(words[words.index("mapquad.post") + 1:])
    except SystemExit as error:
        raise MeasurementError(f"{path}: the post script's arguments do not parse: {script!r}") from error


def _series(data, key, source, length=None):
    values = data.get(key)
    if not isinstance(values, list) or not values:
        raise MeasurementError(f"{source}: {key} is not a list of numbers")
    try:
        array = np.asarray(values, dtype=np.float64)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{source}: {key} is not a list of numbers") from error
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{source}: {key} holds a value that is not a finite number")
    if length is not None and array.size != length:
        raise MeasurementError(f"{source}: {key} has {array.size} points, pin_dbm has {length}")
    return array


def read_model(path):
    """The model bench's model.json at one corner and mode."""
    try:
        data = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    for key in MODEL_KEYS:
        if key not in data:
            raise MeasurementError(f"{path}: no {key}")
    pin = _series(data, "pin_dbm", path)
    if np.any(np.diff(pin) <= 0.0) or pin[0] > 0.0 or pin[-1] < 6.0:
        raise MeasurementError(f"{path}: pin_dbm does not rise from 0 to 6 dBm")
    spurs = data["spur_dbc"]
    if not isinstance(spurs, dict):
        raise MeasurementError(f"{path}: spur_dbc is not an object")
    for name in SPURS:
        if name not in spurs:
            raise MeasurementError(f"{path}: spur_dbc has no {name}")
    noise = data["phase_noise"]
    if not isinstance(noise, dict):
        raise MeasurementError(f"{path}: phase_noise is not an object")
    for key in ("offset_hz", "dbc_hz", "label"):
        if key not in noise:
            raise MeasurementError(f"{path}: phase_noise has no {key}")
    if noise["label"] != "estimate":
        raise MeasurementError(f"{path}: phase_noise label {noise['label']!r}, expected 'estimate'")
    offset = _series(noise, "offset_hz", f"{path} phase_noise")
    if np.any(offset <= 0.0) or np.any(np.diff(offset) <= 0.0):
        raise MeasurementError(f"{path}: phase_noise offset_hz does not rise from above 0")
    fitted = data["fitted"]
    if not isinstance(fitted, dict) or not fitted:
        raise MeasurementError(f"{path}: fitted is not an object of numbers")
    for name, value in fitted.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasurementError(f"{path}: fitted {name} is not a finite number")
    return Model(
        pin_dbm=pin,
        pout_dbm=_series(data, "pout_dbm", path, pin.size),
        pdc_mw=_series(data, "pdc_mw", path, pin.size),
        spur_dbc={name: _series(spurs, name, f"{path} spur_dbc", pin.size) for name in SPURS},
        offset_hz=offset,
        noise_dbc_hz=_series(noise, "dbc_hz", f"{path} phase_noise", offset.size),
        fitted=dict(fitted),
    )


def model_file(spec, corner, mode):
    folder = Path(spec) / "model"
    exact = folder / f"{corner}_mode_{mode}" / "model.json"
    if exact.is_file():
        return exact
    found = sorted(folder.glob(f"{corner}_mode_{mode}_*/model.json"))
    if len(found) != 1:
        raise MeasurementError(f"{folder}: {len(found)} model.json for {corner} mode={mode}, expected one")
    return found[0]


def read_cell(folder, cell):
    """Area, wiring capacitance and verdict of one cell's sign-off run."""
    path = Path(folder) / cell / "report.json"
    report = _json(path)
    figures = report.get("figures", {})
    try:
        area = float(figures[f"{cell}.area_um2"])
        wiring = float(figures[f"{cell}.wiring_fF"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: no {cell}.area_um2 and {cell}.wiring_fF figures") from error
    if not (area > 0.0 and math.isfinite(area) and wiring >= 0.0 and math.isfinite(wiring)):
        raise MeasurementError(f"{path}: area {area} um2 or wiring {wiring} fF is not a size")
    return area, wiring, report


def _json(path):
    try:
        data = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON: {error}") from error
    if not isinstance(data, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    return data


def netlist_source(folder, cells):
    """Whether a run simulated the cells extracted or as schematics, from the head of its cells.spice."""
    path = Path(folder) / "cells.spice"
    lines = {line.strip() for line in _text(path).splitlines() if line.startswith("* ")}
    kinds = {}
    for cell in cells:
        if any(line.startswith(f"* {cell}, extracted") for line in lines):
            kinds[cell] = EXTRACTED
        elif f"* {cell}" in lines:
            kinds[cell] = SCHEMATIC
    if not kinds:
        raise MeasurementError(f"{path}: none of the cells {', '.join(cells)} named in its head")
    found = set(kinds.values())
    if len(found) == 1:
        return found.pop()
    extracted = [cell for cell, kind in kinds.items() if kind == EXTRACTED]
    return f"mixed ({', '.join(extracted)} extracted, the rest schematic)"


def runs_source(folders, cells):
    """The one netlist kind that every run folder names; runs that disagree, or none, raise."""
    found = {Path(folder): netlist_source(folder, cells) for folder in folders}
    if not found:
        raise MeasurementError("no run folders to read the netlist kind from")
    kinds = set(found.values())
    if len(kinds) != 1:
        listed = "; ".join(f"{folder}: {kind}" for folder, kind in sorted(found.items()))
        raise MeasurementError(f"the runs simulated different netlists: {listed}")
    return kinds.pop()


# picking

def worst(values, minimum=None, maximum=None):
    """The value nearest its limit: least against a floor, greatest against a ceiling, least margin for both."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    if minimum is not None and maximum is not None:
        return min(values, key=lambda value: min(value - minimum, maximum - value))
    if minimum is not None:
        return min(values)
    if maximum is not None:
        return max(values)
    raise MeasurementError("a row without a limit has no worst")


def figure_text(value):
    """A figure to three significant digits, four where its leading digit is 1."""
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"figure {value} is not finite")
    if value == 0.0:
        return "0"
    digits = 4 if f"{abs(value):.3e}".startswith("1") else 3
    if abs(value) < 1e-3:
        return f"{value:.{digits - 1}e}"
    exponent = int(f"{value:.{digits - 1}e}".split("e")[1])
    if exponent >= digits:
        return f"{round(value, digits - 1 - exponent):.0f}"
    return f"{value:#.{digits}g}".rstrip(".")


# the run

class Run:
    def __init__(self, folder, cells_folder, configuration, root, provenance, pending):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        self.cells_folder = Path(cells_folder)
        self.root = Path(root)
        self.provenance = provenance
        corners, self.rows, self.cells, self.benches = read_configuration(configuration, root)
        self.corners = [corner["name"] for corner in corners]
        self.corner_table = corners
        self.values = read_values(self.spec / "values.csv")
        self.table = read_table(self.spec / "table.md")
        self.pending = set(pending)
        self._sources = {}
        self._logs = {}

    def bench_folder(self, bench, where, missing="run folder"):
        folder = self.spec / bench / where.folder()
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no {missing}")
        return folder

    def source(self, folder):
        if folder not in self._sources:
            self._sources[folder] = netlist_source(folder, self.cells)
        return self._sources[folder]

    def row_values(self, name):
        return [value for value in self.values if value.row == name]

    def check_values(self):
        """Each value against its run folder: the folder exists and the run printed the same figure.

        A figure comes from the post log where the bench has a post script (which must have left its
        post log), else from what the deck printed in its simulator log (run.log); the model bench's
        from its model.json. Another command bench leaves nothing to check against.
        """
        unknown = sorted({value.row for value in self.values} - set(self.rows))
        if unknown:
            raise MeasurementError(
                f"{self.spec / 'values.csv'}: rows {', '.join(unknown)} are not in the configuration"
            )
        for value in self.values:
            row = self.rows[value.row]
            bench, figure = row.figure.split(".", 1)
            if bench not in self.benches:
                raise MeasurementError(
                    f"{self.spec / 'values.csv'}: {value.row} comes from bench {bench}, which the configuration "
                    f"does not list"
                )
            folder = self.bench_folder(bench, parse_where(value.where, self.corners))
            found = self.printed(bench, folder, figure, f"{value.row} at {value.where}")
            if found is None:
                continue
            source, printed, tolerance = found
            if not any(abs(item - value.value) <= tolerance * max(abs(item), abs(value.value), 1e-30)
                       for item in printed):
                shown = ", ".join(f"{item:.10g}" for item in printed)
                raise MeasurementError(
                    f"{source}: {figure} = {shown}, values.csv {value.value:.10g} for {value.row} at {value.where}"
                )

    def printed(self, bench, folder, figure, what):
        """(source, values, relative tolerance) of a figure as its run printed it, or None for a command
        bench other than the model's."""
        config = self.benches[bench]
        if "command" in config:
            if bench != "model":
                return None
            path = folder / "model.json"
            fitted = _json(path).get("fitted")
            if not isinstance(fitted, dict) or figure not in fitted:
                raise MeasurementError(f"{path}: no fitted {figure}, which values.csv gives for {what}")
            return path, [_number(str(fitted[figure]), f"{path} fitted {figure}")], MODEL_PRINTED
        log = folder / "post.log"
        if config.get("post"):
            if not log.is_file():
                raise MeasurementError(
                    f"{log}: missing, though bench {bench} has a post script; {what} cannot be checked against it"
                )
            if log not in self._logs:
                self._logs[log] = read_figures(log)
            if figure in self._logs[log]:
                return log, [self._logs[log][figure]], SAME
        simulator = folder / "run.log"
        printed = read_printed(simulator, figure)
        if not printed:
            logs = f"{log.name} or {simulator.name}" if config.get("post") else simulator.name
            raise MeasurementError(f"{folder}: no {figure} in {logs}, which values.csv gives for {what}")
        return simulator, printed, PRINTED

    def row_source(self, name):
        found = set()
        row = self.rows[name]
        bench = row.figure.split(".", 1)[0]
        for value in self.row_values(name):
            if value.netlist == "schematic":
                found.add(SCHEMATIC)
            elif value.netlist == "configured":
                source = self.source(self.bench_folder(bench, parse_where(value.where, self.corners)))
                found.add(f"{MODEL} against {source}" if bench == "model" else source)
            else:
                raise MeasurementError(
                    f"values.csv: netlist {value.netlist!r} for {name}, expected configured or schematic"
                )
        if not found:
            return ""
        return found.pop() if len(found) == 1 else "mixed"

    def chain_folder(self, corner, mode, pin_dbm):
        folder = self.spec / "chain" / f"{corner}_mode_{mode}_pin_dbm_{pin_dbm}"
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no chain run")
        return folder

    def chain(self, corner, mode, pin_dbm):
        return read_figures(self.chain_folder(corner, mode, pin_dbm) / "post.log")

    def chain_source(self):
        found = {self.source(self.chain_folder(corner, mode, pin))
                 for corner in self.corners for mode in MODES for pin in CHAIN_PIN_DBM}
        return found.pop() if len(found) == 1 else "mixed"


def verify_commit(report, commit, root, source):
    """Every committed input that a run hashed must be the same file at the named commit."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise MeasurementError(f"{source}: no inputs to tie the run to a commit")
    checked = 0
    for name, digest in inputs.items():
        path = os.path.normpath(name)
        if path.startswith("build" + os.sep) or path == "build":
            continue
        result = subprocess.run(["git", "-C", str(root), "cat-file", "blob", f"{commit}:{path}"],
                                capture_output=True, check=False)
        if result.returncode != 0:
            raise MeasurementError(f"{source}: commit {commit} holds no {path}, which the run read")
        if hashlib.sha256(result.stdout).hexdigest() != digest:
            raise MeasurementError(f"{source}: {path} at commit {commit} is not the file the run read")
        checked += 1
    if not checked:
        raise MeasurementError(f"{source}: no committed input to tie the run to a commit")
    return checked


def short_commit(commit, root):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", f"{commit}^{{commit}}"],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasurementError(f"no commit {commit} in {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def read_pending(commit, root):
    """The names on the pending list of the run's commit."""
    result = subprocess.run(["git", "-C", str(root), "show", f"{commit}:signoff/pending"],
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise MeasurementError(f"commit {commit} has no signoff/pending: {result.stderr.strip()}")
    return {line.split()[0] for line in result.stdout.splitlines() if line.strip() and not line.startswith("#")}


def verify_layout(commit, root):
    """The layout scripts of the working tree, which the pictures are rendered from, are the run's."""
    result = subprocess.run(["git", "-C", str(root), "diff", "--quiet", commit, "--", "layout"],
                            capture_output=True, check=False)
    if result.returncode != 0:
        raise MeasurementError(
            f"the layout scripts differ from commit {commit}, so the pictures would not show the run's layout"
        )


# curves

def recompute(folder, bench):
    """The post script's arguments and figures of a run, recomputed from its raw file and held to its post log."""
    args = post_arguments(folder)
    if args.bench != bench:
        raise MeasurementError(f"{folder / 'post.log.cmd'}: post script of bench {args.bench}, expected {bench}")
    post.check_run_log(folder)
    figures = post.BENCHES[bench](args, folder)
    printed = read_figures(folder / "post.log")
    for name, value in figures.items():
        if name not in printed or abs(printed[name] - value) > RECOMPUTED * max(abs(value), 1.0):
            raise MeasurementError(
                f"{folder}: {name} from {bench}.raw is {value:.10g}, its post log {printed.get(name)}"
            )
    return args, figures


def band_curves(run, mode, pin_dbm):
    """Output power at each band step, per corner, recomputed from band.raw and checked against its post log."""
    curves = {}
    for corner in run.corners:
        folder = run.spec / "band" / f"{corner}_mode_{mode}_pin_dbm_{pin_dbm}"
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no band run")
        args, figures = recompute(folder, "band")
        fins = [float(item) for item in args.fin_ghz.split(",")]
        powers = [figures[f"pout_dbm_{index}"] for index in range(len(fins))]
        curves[corner] = (np.asarray(fins) * post.CARRIER, np.asarray(powers), run.source(folder))
    return curves


def settle_curve(run):
    folder = run.spec / "settle" / run.corners[0]
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no settle run")
    args, figures = recompute(folder, "settle")
    vectors = post.load_vectors(folder / "settle.raw")
    fin = args.fin_ghz * post.GHZ
    envelope = carrier_envelope(vectors["time"], post.need(vectors, "vout", folder / "settle.raw"),
                                post.CARRIER * fin, fin, load=args.load)
    return envelope, args, figures, run.source(folder)


# the powerdown bench's two input levels: off, a wake and off again at +6 dBm; a wake alone at 0 dBm
PD_OFF_DBM = 6
PD_WAKE_DBM = 0


def powerdown_folder(run, corner, mode, pin_dbm, toggled=False):
    """A powerdown run's folder, named as the rows' conditions order them: mode, pin_dbm, toggle."""
    params = {"mode": str(mode), "pin_dbm": str(pin_dbm), **({"toggle": "1"} if toggled else {})}
    return run.bench_folder("powerdown", Where(corner, params, None), "powerdown run")


def powerdown_figures(run, corner, mode, pin_dbm, toggled=False):
    """A powerdown run's figures, recomputed from powerdown.raw and held to its post log, with the
    idle current that its deck prints from the operating point."""
    folder = powerdown_folder(run, corner, mode, pin_dbm, toggled)
    args, figures = recompute(folder, "powerdown")
    figures["pd_idle_ua"] = printed_figure(folder / "run.log", "pd_idle_ua")
    return folder, args, figures


def wake_curve(folder, args):
    """The 60 GHz envelope of a powerdown run and the time en first rises, from which its post reads the wake."""
    path = folder / "powerdown.raw"
    vectors = post.load_vectors(path)
    t = vectors["time"]
    rises = post.edges(t, post.need(vectors, "ven", path), rising=True)
    if not rises:
        raise MeasurementError(f"{path}: the enable pin never rises")
    fin = args.fin_ghz * post.GHZ
    envelope = carrier_envelope(t, post.need(vectors, "vout", path), post.CARRIER * fin, fin, load=args.load)
    return envelope, rises[0]


def quiet_folder(run, corner, mode):
    return run.bench_folder("quiet", Where(corner, {"mode": str(mode)}, None), "quiet run")


# plots

def _figure(panels=2, share=False):
    figure, axes = plt.subplots(1, panels, figsize=(7.6, 3.3), dpi=90, squeeze=False, sharey=share)
    return figure, list(axes[0])


def _save(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    # a 128-colour palette keeps each plot at a few tens of kB
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Description", footer)
    picture = Image.open(buffer).convert("RGB").quantize(colors=128)
    picture.save(path, optimize=True, pnginfo=info)


def chain_words(run, models):
    chain = f"the chain on the {run.chain_source()}"
    return f"lines the {MODEL}, points {chain}" if models else chain


def plot_against_input(run, models, path, figure_name, ylabel):
    """One figure of each mode against input power: the model's lines and the chain's points."""
    figure, axes = _figure()
    for axis, (mode, label) in zip(axes, sorted(MODES.items(), reverse=True)):
        for corner in run.corners:
            colour = COLOURS.get(corner)
            if models:
                model = models[(corner, mode)]
                axis.plot(model.pin_dbm, getattr(model, figure_name), color=colour, linewidth=1.0, label=corner)
            points = [run.chain(corner, mode, pin)[figure_name] for pin in CHAIN_PIN_DBM]
            axis.plot(CHAIN_PIN_DBM, points, "o", color=colour, markersize=4,
                      label=None if models else corner)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("input power (dBm, 15 GHz)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel(ylabel)
    axes[0].legend(fontsize=7)
    source = chain_words(run, models)
    _save(figure, path, run.provenance.footer(source))
    return source


def plot_pout(run, models, path):
    return plot_against_input(run, models, path, "pout_dbm", "output power at 60 GHz (dBm)")


def plot_band(run, path):
    figure, axes = _figure()
    sources = set()
    for axis, (mode, label) in zip(axes, sorted(MODES.items(), reverse=True)):
        for pin, style in zip(CHAIN_PIN_DBM, ("-", "--")):
            for corner, (fout, powers, source) in band_curves(run, mode, pin).items():
                sources.add(source)
                axis.plot(fout, powers, style, color=COLOURS.get(corner), linewidth=1.0,
                          label=f"{corner}" if pin == 0 else None)
        axis.set_title(f"{label}; solid 0 dBm in, dashed +6 dBm", fontsize=9)
        axis.set_xlabel("output frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("output power (dBm)")
    axes[0].legend(fontsize=7)
    source = sources.pop() if len(sources) == 1 else "mixed"
    _save(figure, path, run.provenance.footer(f"band bench on the {source}"))
    return source


def plot_spurs(run, models, path):
    figure, axes = _figure(share=True)
    for axis, (mode, label) in zip(axes, sorted(MODES.items(), reverse=True)):
        for name in SPURS:
            colour = SPUR_COLOURS[name]
            if models:
                pin = models[(run.corners[0], mode)].pin_dbm
                least = np.min([np.interp(pin, models[(corner, mode)].pin_dbm, models[(corner, mode)].spur_dbc[name])
                                for corner in run.corners], axis=0)
                axis.plot(pin, least, color=colour, linewidth=1.0, label=f"{SPUR_GHZ[name]} GHz")
            points = [min(run.chain(corner, mode, p)[f"{name}_dbc"] for corner in run.corners) for p in CHAIN_PIN_DBM]
            axis.plot(CHAIN_PIN_DBM, points, "o", color=colour, markersize=4,
                      label=None if models else f"{SPUR_GHZ[name]} GHz")
        axis.axhline(25.0, color="gray", linewidth=0.8, linestyle=":")
        axis.set_title(f"{label}, least over the corners", fontsize=9)
        axis.set_xlabel("input power (dBm, 15 GHz)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("spur below the 60 GHz tone (dBc)")
    axes[0].legend(fontsize=7)
    source = chain_words(run, models)
    _save(figure, path, run.provenance.footer(source))
    return source


def plot_pdc(run, models, path):
    return plot_against_input(run, models, path, "pdc_mw", "DC power, buffer included (mW)")


def plot_settle(run, path):
    envelope, args, figures, source = settle_curve(run)
    figure, axes = _figure(1)
    axis = axes[0]
    ns = envelope.t / post.NS
    axis.plot(ns, envelope.dbm, color="black", linewidth=1.0)
    for event, settled, text in ((args.to_ho_ns, figures["settle_ho_ns"], "to high-output"),
                                 (args.to_lp_ns, figures["settle_lp_ns"], "to low-power")):
        axis.axvline(event, color="tab:blue", linewidth=0.8, linestyle=":")
        axis.axvline(event + settled, color="tab:red", linewidth=0.8, linestyle="--")
        axis.annotate(f"{text}, within 1 dB after {settled:.2f} ns", (event, 0.04), xycoords=("data", "axes fraction"),
                      fontsize=7, xytext=(3, 0), textcoords="offset points")
    start = min(args.to_ho_ns, args.to_lp_ns) - 3.0
    shown = ns > start
    axis.set_xlim(start, float(ns[-1]))
    axis.set_ylim(float(np.min(envelope.dbm[shown])) - 6.0, float(np.max(envelope.dbm[shown])) + 3.0)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("60 GHz output power (dBm)")
    axis.set_title(f"mode change at {run.corners[0]}, 0 dBm in; dotted the mode edge, dashed settled", fontsize=9)
    axis.grid(True, linewidth=0.3)
    _save(figure, path, run.provenance.footer(f"settle bench on the {source}"))
    return source, figures


def plot_wake(run, path):
    """The 60 GHz envelope through the wake at 0 dBm at the typical corner, both modes and the toggled wake."""
    corner = run.corners[0]
    cases = ((1, False, "high-output", "tab:red", "-"), (0, False, "low-power", "tab:blue", "-"),
             (1, True, "low-power to high-output on en's edge", "dimgray", "--"))
    figure, axes = _figure(1)
    axis = axes[0]
    sources = set()
    ends = []
    finals = []
    tops = []
    for mode, toggled, label, colour, style in cases:
        folder, args, figures = powerdown_figures(run, corner, mode, PD_WAKE_DBM, toggled)
        sources.add(run.source(folder))
        envelope, rise = wake_curve(folder, args)
        ns = (envelope.t - rise) / post.NS
        axis.plot(ns, envelope.dbm, style, color=colour, linewidth=1.0, label=label)
        axis.axvline(figures["wake_ns"], color=colour, linewidth=0.8, linestyle=":")
        ends.append(float(ns[-1]))
        finals.append(figures["wake_pout_dbm"])
        tops.append(float(np.max(envelope.dbm[ns >= 0.0])))
    axis.axvline(0.0, color="black", linewidth=0.8)
    axis.annotate("en rises", (0.0, 0.04), xycoords=("data", "axes fraction"), fontsize=7,
                  xytext=(3, 0), textcoords="offset points")
    axis.set_xlim(-1.5, min(ends))
    axis.set_ylim(min(finals) - 70.0, max(tops) + 3.0)
    axis.set_xlabel("time after en rises (ns)")
    axis.set_ylabel("60 GHz output power (dBm)")
    axis.set_title(f"wake at {corner}, {PD_WAKE_DBM} dBm in; solid line en's edge, dotted within 1 dB", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="center right")
    source = sources.pop() if len(sources) == 1 else "mixed"
    _save(figure, path, run.provenance.footer(f"powerdown bench on the {source}"))
    return source


def plot_phase_noise(run, models, path):
    figure, axes = _figure()
    for axis, (mode, label) in zip(axes, sorted(MODES.items(), reverse=True)):
        for corner in run.corners:
            model = models[(corner, mode)]
            axis.semilogx(model.offset_hz, model.noise_dbc_hz, color=COLOURS.get(corner), linewidth=1.0, label=corner)
        axis.set_title(f"{label} (estimate)", fontsize=9)
        axis.set_xlabel("offset from 60 GHz (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("phase noise, estimate (dBc/Hz)")
    axes[0].legend(fontsize=7)
    _save(figure, path, run.provenance.footer(f"{MODEL} (estimate)"))


def plot_model(run, errors, path):
    figure, axes = _figure(1)
    axis = axes[0]
    positions = np.arange(len(run.corners))
    for offset, (mode, label) in zip((-0.18, 0.18), sorted(MODES.items(), reverse=True)):
        heights = [errors[(corner, mode)] for corner in run.corners]
        axis.bar(positions + offset, heights, width=0.34, label=label)
    limit = run.rows["model_agree"].maximum
    axis.axhline(0.0, color="black", linewidth=0.6)
    if limit is not None:
        axis.axhline(limit, color="gray", linewidth=0.8, linestyle=":")
        if min(errors.values()) < 0.0:
            axis.axhline(-limit, color="gray", linewidth=0.8, linestyle=":")
    axis.set_xticks(positions, run.corners)
    axis.set_ylabel("model against the chain, err_db (dB)")
    axis.set_title("harmonic model against the transistors, 60 GHz output, 0 dBm in", fontsize=9)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7)
    _save(figure, path, run.provenance.footer(f"{MODEL} against the chain on the {run.chain_source()}"))


# tables

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def electrical_table(run):
    header = ["parameter", "limit", *run.corners, "worst", "where", "from", "status"]
    lines = []
    by_about = {row.about: row for row in run.rows.values()}
    for about, entry in run.table.items():
        row = by_about.get(about)
        if row is None:
            raise MeasurementError(f"{run.spec / 'table.md'}: row {about!r} is not in the configuration")
        values = run.row_values(row.name)
        per_corner = []
        for corner in run.corners:
            found = [value.value for value in values if parse_where(value.where, run.corners).corner == corner]
            per_corner.append(figure_text(worst(found, row.minimum, row.maximum)) if found else "")
        unit = f" {entry['Unit']}" if entry["Unit"] else ""
        if entry["Worst"]:
            worst_text = figure_text(_number(entry["Worst"], f"{run.spec / 'table.md'}: worst of {row.name}")) + unit
        else:
            worst_text = "not measured"
        parameter = f"{about} (`{row.name}`{', stretch' if row.stretch else ''})"
        status = entry["Status"]
        if f"{run.folder.name}:spec:{row.name}" in run.pending:
            status += ", pending"
        lines.append([parameter, f"{entry['Limit']}{unit}", *per_corner, worst_text, entry["Where"],
                      run.row_source(row.name), status])
    return markdown_table(header, lines)


def typical_table(run):
    corner = run.corners[0]
    names = (("fout_ghz", "output frequency", "GHz"), ("pout_dbm", "output power at 60 GHz", "dBm"),
             ("spur_dbc", "worst of the four spurs", "dBc"), ("pdc_mw", "DC power, buffer included", "mW"),
             ("vce_max_v", "highest collector-emitter voltage", "V"))
    levels = [f"{MODES[mode]}, {pin:+d} dBm in".replace("+0 ", "0 ") for mode in (1, 0) for pin in CHAIN_PIN_DBM]
    header = ["figure", "unit", *levels]
    figures = {(mode, pin): run.chain(corner, mode, pin) for mode in (1, 0) for pin in CHAIN_PIN_DBM}
    rows = []
    for name, text, unit in names:
        cells = []
        for key in figures:
            if name not in figures[key]:
                raise MeasurementError(f"chain at {corner} mode={key[0]} pin_dbm={key[1]}: no {name}")
            cells.append(figure_text(figures[key][name]))
        rows.append([text, unit, *cells])
    return markdown_table(header, rows)


# (figure, heading) of each column, the first group from the +6 dBm run, the second from the 0 dBm run
POWERDOWN_COLUMNS = {
    PD_OFF_DBM: (
        ("pd_idle_ua", "supply, no input (uA)"),
        ("pd_supply_ua", "supply, +6 dBm in (uA)"),
        ("pd_vbe_min_v", "least Vbe, +6 dBm in (V)"),
        ("pd_tone_dbm", "largest output tone, +6 dBm in (dBm)"),
        ("off_ns", "off after en falls, +6 dBm in (ns)"),
        ("wake_vbe_min_v", "least Vbe through a wake, +6 dBm in (V)"),
        ("wake_vce_max_v", "highest Vce from a wake on, +6 dBm in (V)"),
    ),
    PD_WAKE_DBM: (
        ("wake_ns", "wake, 0 dBm in (ns)"),
        ("wake_pout_dbm", "output after the wake, 0 dBm in (dBm)"),
    ),
}
TOGGLED_COLUMN = "wake with the mode switched on en's edge, 0 dBm in (ns)"


def _settings(args):
    """Every setting of a post script but its folder, to hold the runs of a table to the same ones."""
    return tuple(sorted((key, value) for key, value in vars(args).items() if key != "dir"))


def powerdown_table(run):
    """The powerdown bench's figures by corner and mode, each from the run at its input level, and the
    post's settings that every run shares: (floor_dbm, tol_db, periods, fin_ghz)."""
    rows = []
    sources = set()
    settings = {}

    def figures_of(corner, mode, pin_dbm, names, toggled=False):
        folder, args, figures = powerdown_figures(run, corner, mode, pin_dbm, toggled)
        sources.add(run.source(folder))
        settings.setdefault(_settings(args), (folder, args))
        cells = []
        for name in names:
            if name not in figures:
                raise MeasurementError(f"{folder}: no {name} from powerdown.raw")
            cells.append(figure_text(figures[name]))
        return cells

    for corner in run.corners:
        for mode in (1, 0):
            cells = []
            for pin_dbm, columns in POWERDOWN_COLUMNS.items():
                cells += figures_of(corner, mode, pin_dbm, [name for name, _ in columns])
            toggled = figures_of(corner, mode, PD_WAKE_DBM, ["wake_ns"], toggled=True)[0] if mode == 1 else ""
            rows.append([corner, MODES[mode], *cells, toggled])
    if len(settings) != 1:
        listed = "; ".join(f"{folder}: {' '.join(f'{key}={value}' for key, value in found if key != 'bench')}"
                           for found, (folder, _) in settings.items())
        raise MeasurementError(f"the powerdown runs' post scripts differ in their settings: {listed}")
    header = ["corner", "mode", *(text for columns in POWERDOWN_COLUMNS.values() for _, text in columns),
              TOGGLED_COLUMN]
    source = sources.pop() if len(sources) == 1 else "mixed"
    (_, args), = settings.values()
    return markdown_table(header, rows), source, (args.floor_dbm, args.tol_db, args.periods, args.fin_ghz)


def match_table(run):
    """Input return loss from the chain at both input levels and output return loss from the quiet bench."""
    rows = []
    sources = set()
    for corner in run.corners:
        for mode in (1, 0):
            cells = []
            for pin in CHAIN_PIN_DBM:
                folder = run.chain_folder(corner, mode, pin)
                figures = read_figures(folder / "post.log")
                if "rl_in_db" not in figures:
                    raise MeasurementError(f"{folder / 'post.log'}: no rl_in_db")
                sources.add(run.source(folder))
                cells.append(figure_text(figures["rl_in_db"]))
            folder = quiet_folder(run, corner, mode)
            post.check_run_log(folder)
            sources.add(run.source(folder))
            cells.append(figure_text(printed_figure(folder / "run.log", "rl_out_db")))
            rows.append([corner, MODES[mode], *cells])
    levels = [f"{pin:+d} dBm in".replace("+0 ", "0 ") for pin in CHAIN_PIN_DBM]
    header = ["corner", "mode", *(f"input at 15 GHz, large-signal, {level} (dB)" for level in levels),
              "output at 60 GHz, small-signal at the bias point (dB)"]
    source = sources.pop() if len(sources) == 1 else "mixed"
    return markdown_table(header, rows), source


def corner_table(run):
    header = ["corner", "process", "supply (V)", "temperature (C)", "resistors", "capacitors", "HBT"]
    rows = [[c["name"], c.get("process", ""), f"{c.get('vdd', '')}", f"{c.get('temp', '')}",
             c.get("res", "typical"), c.get("cap", "typical"), c.get("hbt", "typical")] for c in run.corner_table]
    return markdown_table(header, rows)


def model_errors(run):
    errors = {}
    for value in run.row_values("model_agree"):
        where = parse_where(value.where, run.corners)
        errors[(where.corner, int(where.params.get("mode", "-1")))] = value.value
    missing = [f"{corner} mode={mode}" for corner in run.corners for mode in MODES if (corner, mode) not in errors]
    if missing:
        raise MeasurementError(f"values.csv: no model_agree value at {', '.join(missing)}")
    return errors


def imbalanced_spurs(run):
    """The worst spur at 0 dBm from the model and from its own chain, both with the baluns unbalanced, by
    corner and mode: from the model.json of each run of a row on spur_err_db, the only figure that the
    model bench prints with imb set."""
    spurs = {}
    names = [row.name for row in run.rows.values() if row.figure == "model.spur_err_db"]
    for value in (value for name in names for value in run.row_values(name)):
        where = parse_where(value.where, run.corners)
        path = run.bench_folder("model", where) / "model.json"
        data = _json(path)
        if "imb" not in where.params or data.get("imb") != _number(where.params["imb"], value.where) \
                or data.get("imb") == 0:
            raise MeasurementError(f"{path}: imb {data.get('imb')!r}, where {value.where!r} sets unbalanced baluns")
        fitted = read_model(path).fitted
        for name in ("spur_model_dbc", "spur_chain_dbc"):
            if name not in fitted:
                raise MeasurementError(f"{path}: no fitted {name}")
        key = (where.corner, int(_number(where.params.get("mode", "nan"), value.where)))
        if key in spurs:
            raise MeasurementError(f"{path}: a second run with unbalanced baluns at {where.corner} mode={key[1]}")
        spurs[key] = (fitted["spur_model_dbc"], fitted["spur_chain_dbc"])
    return spurs


# the document

def image(name, title, caption):
    return f"![{title}]({name})\n\n{caption}"


def fill(text, blocks):
    """Replace each generated block of the document; a block missing from either side raises."""
    found = re.findall(r"<!-- generated: (\w+) -->", text)
    if sorted(found) != sorted(blocks):
        raise MeasurementError(
            f"the datasheet's generated blocks {sorted(found)} are not the generator's {sorted(blocks)}"
        )
    for name, body in blocks.items():
        pattern = re.compile(rf"<!-- generated: {name} -->\n.*?<!-- end: {name} -->", re.DOTALL)
        if len(pattern.findall(text)) != 1:
            raise MeasurementError(f"the datasheet's block {name} has no single end marker")
        text = pattern.sub(lambda _: f"<!-- generated: {name} -->\n{body.strip()}\n<!-- end: {name} -->", text)
    return text


def generate(run, doc, with_model=True):
    """Write the datasheet's plots and blocks; nothing in doc changes unless every part succeeds."""
    with tempfile.TemporaryDirectory() as scratch:
        path, blocks, plots = _generate(run, Path(doc), Path(scratch), with_model)
        text = fill(_text(path), blocks)
        for name in MODEL_PLOTS:
            if name not in plots:
                (Path(doc) / name).unlink(missing_ok=True)
        for name in plots:
            shutil.move(Path(scratch) / name, Path(doc) / name)
        path.write_text(text)
    return path


def _generate(run, doc, scratch, with_model):
    run.check_values()
    provenance = run.provenance
    said = provenance.words()
    blocks = {}
    blocks["run"] = (
        f"The tables and plots of this datasheet are generated by `make datasheet` (`{GENERATOR}`) from the "
        f"{said}, and each names where its figures come from. Text between the generated markers and the "
        "plots are rewritten on every run."
    )
    blocks["corners"] = corner_table(run)
    blocks["typical"] = (typical_table(run) + "\n\n" +
                         f"Chain bench at {run.corners[0]} on the {run.chain_source()}, {said}.")
    blocks["electrical"] = (
        electrical_table(run) + "\n\n"
        f"Each corner's column is the worst value of that row at the corner, over the modes, input levels and "
        f"samples that the row sets, and is blank where the row names fewer corners; worst, where and status are "
        f"the sign-off's, and a row on the pending list of that commit says so. From: the netlist of each run (its "
        f"cells extracted from the layout, or their schematics). {said[0].upper()}{said[1:]}."
    )

    models = {}
    if with_model:
        for corner in run.corners:
            for mode in MODES:
                models[(corner, mode)] = read_model(model_file(run.spec, corner, mode))
        errors = model_errors(run)

    rows = []
    total = 0.0
    for cell in run.cells:
        area, wiring, report = read_cell(run.cells_folder, cell)
        if not (doc / f"{cell}_layout.png").is_file():
            raise MeasurementError(f"{doc / f'{cell}_layout.png'}: no layout picture (make pictures)")
        total += area
        rows.append([f"`{cell}`", figure_text(area), figure_text(wiring), f"SIGNOFF {report.get('verdict', '?')}"])
    rows.append(["core, the sum of the cells", figure_text(total), "", ""])
    pictures = "\n\n".join(f"![layout of {cell}]({cell}_layout.png)" for cell in run.cells)
    blocks["area"] = (
        markdown_table(["cell", "area (um2)", "wiring (fF)", "cell's own sign-off"], rows) + "\n\n"
        f"Area and wiring capacitance of each drawn cell from its own configuration (extracted layout, wiring "
        f"capacitance only) in the {provenance.short()}; the core's area is the sum of the cells, without the "
        "passive networks, which are models.\n\n" + pictures + "\n\n"
        f"Layout of each cell, rendered by `make pictures` from the layout scripts of commit {provenance.commit}."
    )

    pout = plot_pout(run, models, scratch / "datasheet_pout.png")
    blocks["pout"] = image("datasheet_pout.png", "output power against input power",
                           f"Output power at 60 GHz against input power, each corner ({pout}), {said}.")
    band = plot_band(run, scratch / "datasheet_band.png")
    blocks["band"] = image("datasheet_band.png", "output across the band",
                           f"Output power across 57 to 64 GHz, the eight steps of the band bench at each corner "
                           f"(the {band}), {said}.")
    spurs = plot_spurs(run, models, scratch / "datasheet_spurs.png")
    blocks["spurs"] = image("datasheet_spurs.png", "spurs against input power",
                            f"Spurs below the 60 GHz tone against input power, the least over the corners "
                            f"({spurs}), {said}."
                            + (f" The model's lines have both baluns unbalanced as the circuit's imb = {IMBALANCED:g} "
                               "unbalances their components, the networks taken from ngspice and loaded at the doubler "
                               "bases by the bases' fitted conductance and capacitance, and nominal devices; the "
                               "chain's points have balanced baluns. The rows spur_mismatch (imbalanced baluns and "
                               "mismatch samples) and spur15 to spur75 are in the electrical table."
                               if with_model else ""))
    pdc = plot_pdc(run, models, scratch / "datasheet_pdc.png")
    blocks["pdc"] = image("datasheet_pdc.png", "DC power against input power",
                          f"DC power against input power, each corner ({pdc}), {said}.")
    settle, settled = plot_settle(run, scratch / "datasheet_settle.png")
    blocks["settle"] = image(
        "datasheet_settle.png", "mode change",
        f"60 GHz output power through the mode changes, settle bench at {run.corners[0]} on the {settle}: within 1 dB "
        f"{settled['settle_ho_ns']:.2f} ns after the change to high-output and {settled['settle_lp_ns']:.2f} ns after the "
        f"change to low-power, {said}.",
    )

    pd_table, pd_source, (floor_dbm, tol_db, periods, fin_ghz) = powerdown_table(run)
    blocks["powerdown"] = (
        pd_table + "\n\n"
        f"Power-down at each corner and mode, powerdown bench on the {pd_source}, each run from the off operating "
        f"point: at +6 dBm at rfin en low, a wake and en low again; at 0 dBm a wake alone, and in "
        f"high-output the same wake with the mode switched from low-power on en's edge (the bench with toggle = 1). "
        f"Supply current (iref's own current not included) with no input, at the deck's operating point, and with "
        f"+6 dBm in, over the last {periods} input periods before en rises; the largest output tone at a multiple of "
        f"{fin_ghz:g} GHz over the same periods; the least base-emitter voltage of any npn13G2 from the input's full "
        f"drive until en rises, and from then until en falls; the time from en's fall until the 60 GHz tone stays "
        f"below {floor_dbm:g} dBm; the highest collector-emitter voltage of any npn13G2 through the wake and "
        f"after en falls, to the record's end. From the 0 dBm runs, the time from en's rise until the output stays "
        f"within {tol_db:g} dB of its final value, and that value. Each figure is recomputed from the run's raw file "
        f"and held to its post log, the idle current read from the deck's own log; {said}."
    )
    wake = plot_wake(run, scratch / "datasheet_wake.png")
    blocks["wake"] = image(
        "datasheet_wake.png", "wake",
        f"60 GHz output power through the wake at 0 dBm in, powerdown bench at {run.corners[0]} on the {wake}, time "
        f"from en's half swing; the wake times are in the table above, {said}.",
    )
    rl_table, rl_source = match_table(run)
    blocks["match"] = (
        rl_table + "\n\n"
        f"Return loss against 50 ohm at each corner and mode on the {rl_source}. The input's is a large-signal "
        f"figure from the chain bench at each input level: the tone at rfin against the source's EMF over the "
        f"chain's window. The output's is small-signal, from an AC run of the quiet bench at the bias point, as its "
        f"deck prints it in its log; {said}."
    )

    if with_model:
        plot_phase_noise(run, models, scratch / "datasheet_phase_noise.png")
        blocks["phase_noise"] = image(
            "datasheet_phase_noise.png", "phase noise, estimate",
            f"Output phase noise, an estimate: the input's raised by 20 log 4 = 12.04 dB, with a floor from .noise at "
            f"the bias point ({MODEL}), {said}.",
        )
        plot_model(run, errors, scratch / "datasheet_model.png")
        fitted = [name for name in FITTED_COLUMNS if any(name in model.fitted for model in models.values())]
        unfitted = any("err_unfitted_db" in model.fitted for model in models.values())
        spurs = imbalanced_spurs(run)
        rows = []
        for corner in run.corners:
            for mode in (1, 0):
                model = models[(corner, mode)]
                if "pout_chain_dbm" in model.fitted:
                    transistors = model.fitted["pout_chain_dbm"]
                else:
                    transistors = run.chain(corner, mode, 0)["pout_dbm"]
                agreement = [figure_text(errors[(corner, mode)])]
                if unfitted:
                    agreement.append(figure_text(model.fitted["err_unfitted_db"])
                                     if "err_unfitted_db" in model.fitted else "")
                if spurs:
                    agreement += [figure_text(item) for item in spurs[(corner, mode)]] \
                        if (corner, mode) in spurs else ["", ""]
                rows.append([corner, MODES[mode], figure_text(float(np.interp(0.0, model.pin_dbm, model.pout_dbm))),
                             figure_text(transistors), *agreement,
                             *(figure_text(model.fitted[name]) if name in model.fitted else "" for name in fitted)])
        imbalanced = f"imb = {IMBALANCED:g}"
        header = ["corner", "mode", "model (dBm)", "transistors (dBm)", "err_db",
                  *(["err_unfitted_db"] if unfitted else []),
                  *([f"spur_model_dbc, {imbalanced}", f"spur_chain_dbc, {imbalanced}"] if spurs else []), *fitted]
        table = markdown_table(header, rows)
        blocks["model"] = (
            image("datasheet_model.png", "model against the transistors",
                  f"The harmonic model against the transistors at 0 dBm in (model bench, err_db of the row model_agree; "
                  f"the chain on the {run.chain_source()}), {said}.")
            + "\n\n" + table + "\n\n"
            f"Output power at 0 dBm in from the {MODEL} and from the model bench's own chain on the "
            f"{run.chain_source()}, err_db as the model bench prints it"
            + (f", err_unfitted_db the same agreement at {MODEL_CHAIN_DBM[1]:+g} dBm in, a level that the fit does not "
               f"use" if unfitted else "")
            + (f", the worst of the four spurs at 0 dBm in from the {MODEL} and from its own chain with both baluns at "
               f"{imbalanced} (spur_model_dbc and spur_chain_dbc, in dBc, where the run has the row "
               f"{', '.join(sorted({row.name for row in run.rows.values() if row.figure == 'model.spur_err_db'}))})"
               if spurs else "")
            + f", and the figures fitted at each corner and mode (conduction angles in degrees at 0 and +3 dBm, gm in "
            f"mS, tank losses and buffer gain and compression in dB), {said}."
        )
    else:
        blocks["phase_noise"] = NOT_YET
        blocks["model"] = NOT_YET
        for name in ("pout", "spurs", "pdc"):
            blocks[name] += (f" The points are the chain's at {CHAIN_PIN_DBM[0]} and +{CHAIN_PIN_DBM[1]} dBm; the "
                             f"model's curve between them is not yet generated: the model bench.")

    plots = sorted(item.name for item in scratch.iterdir())
    return doc / "datasheet.md", blocks, plots


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--run", default="build/signoff/mapquad", help="folder of the core's sign-off run")
    parser.add_argument("--cells", help="folder of the cells' sign-off runs (default the run's parent)")
    parser.add_argument("--config", default="signoff/mapquad.toml")
    parser.add_argument("--commit", default="HEAD", help="the commit that the run was made from")
    parser.add_argument("--command", default="make signoff", help="the command that made the run")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet")
    parser.add_argument("--without-model", action="store_true",
                        help="write the model's curves as not yet generated, and plot the chain's points alone")
    args = parser.parse_args(argv)
    root = Path.cwd()
    run_folder = Path(args.run)
    try:
        report = _json(run_folder / "report.json")
        commit = short_commit(args.commit, root)
        verify_commit(report, commit, root, run_folder / "report.json")
        verify_layout(commit, root)
        provenance = Provenance(commit=commit, command=args.command, verdict=str(report.get("verdict", "?")))
        cells_folder = Path(args.cells) if args.cells else run_folder.parent
        run = Run(run_folder, cells_folder, Path(args.config), root, provenance, read_pending(commit, root))
        for cell in run.cells:
            verify_commit(read_cell(cells_folder, cell)[2], commit, root, cells_folder / cell / "report.json")
        path = generate(run, Path(args.doc), with_model=not args.without_model)
    except (MeasurementError, OSError) as error:
        print(f"mapquad.datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{path} written from the {provenance.words()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
