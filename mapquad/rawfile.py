"""Reader for ngspice raw files holding real data."""

from collections import OrderedDict
from pathlib import Path

import numpy as np

from mapquad.errors import MeasurementError

ALLOWED_FLAGS = {"real", "padded"}


def read_raw(path):
    """Return the vectors of the transient plot in an ngspice raw file.

    The result maps lower-case vector names, in file order, to float64
    arrays. A file with several plots must hold exactly one transient plot.
    """
    plots = read_raw_plots(path)
    if len(plots) == 1:
        return plots[0][1]
    transient = [vectors for name, vectors in plots if name.lower().startswith("transient")]
    if len(transient) != 1:
        names = ", ".join(name for name, _ in plots)
        raise MeasurementError(f"{path}: {len(plots)} plots ({names}), expected one transient plot")
    return transient[0]


def read_raw_plots(path):
    """Return a list of (plot name, vectors) for every plot in a raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read raw file: {error.strerror or error}") from error
    if not data.strip():
        raise MeasurementError(f"{path}: raw file is empty")
    plots = []
    position = 0
    while position < len(data):
        plotname, vectors, position = _read_plot(data, position, path)
        plots.append((plotname, vectors))
        position = _skip_blank(data, position)
    return plots


def _skip_blank(data, position):
    while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t", b"\x00"):
        position += 1
    return position


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise MeasurementError(f"{path}: raw header ends before its data")
    try:
        line = data[position:end].decode("ascii").rstrip("\r")
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: raw header is not text near byte {position}") from error
    return line, end + 1


def _header_int(fields, key, path):
    if key not in fields:
        raise MeasurementError(f"{path}: raw header has no '{key}' line")
    try:
        value = int(fields[key])
    except ValueError as error:
        raise MeasurementError(f"{path}: raw header '{key}: {fields[key]}' is not a whole number") from error
    if value < 1:
        raise MeasurementError(f"{path}: raw header '{key}: {value}', expected at least 1")
    return value


def _read_plot(data, position, path):
    fields = {}
    names = []
    mode = None
    line, position = _next_line(data, position, path)
    if not line.startswith("Title:"):
        raise MeasurementError(f"{path}: not an ngspice raw file (first line {line[:40]!r})")
    while True:
        key, _, value = line.partition(":")
        key = key.strip()
        if key == "Variables":
            nvars = _header_int(fields, "No. Variables", path)
            rest = value.strip()
            for index in range(nvars):
                if index > 0 or not rest:
                    entry, position = _next_line(data, position, path)
                else:
                    entry = rest
                parts = entry.split()
                if len(parts) < 2 or parts[0] != str(index):
                    raise MeasurementError(f"{path}: bad variable line {entry!r}, expected index {index}")
                names.append(parts[1].lower())
        elif key in ("Binary", "Values"):
            if not names:
                raise MeasurementError(f"{path}: raw header has no variables")
            mode = key
            break
        elif not key or ":" not in line:
            raise MeasurementError(f"{path}: garbled raw header line {line[:60]!r}")
        else:
            fields[key] = value.strip()
        line, position = _next_line(data, position, path)

    flags = set(fields.get("Flags", "").lower().split())
    if "complex" in flags:
        raise MeasurementError(f"{path}: complex data (Flags: {fields['Flags']}) is not transient data")
    if "real" not in flags or not flags <= ALLOWED_FLAGS:
        raise MeasurementError(f"{path}: unsupported raw flags {fields.get('Flags', '(none)')!r}")
    npoints = _header_int(fields, "No. Points", path)
    nvars = len(names)
    if len(set(names)) != nvars:
        raise MeasurementError(f"{path}: vector names repeat: {names}")

    if mode == "Binary":
        size = npoints * nvars * 8
        chunk = data[position:position + size]
        if len(chunk) < size:
            got = len(chunk) // (8 * nvars)
            raise MeasurementError(f"{path}: truncated: header says {npoints} points, file holds {got}")
        table = np.frombuffer(chunk, dtype="<f8").reshape(npoints, nvars).astype(np.float64)
        position += size
        rest = _skip_blank(data, position)
        if rest < len(data) and not data.startswith(b"Title:", rest):
            raise MeasurementError(f"{path}: {len(data) - position} bytes after the last point")
    else:
        end = data.find(b"\nTitle:", position)
        end = len(data) if end < 0 else end + 1
        tokens = data[position:end].split()
        expected = npoints * (nvars + 1)
        if len(tokens) < expected:
            raise MeasurementError(
                f"{path}: truncated: header says {npoints} points, file holds {len(tokens) // (nvars + 1)}"
            )
        if len(tokens) > expected:
            raise MeasurementError(f"{path}: {len(tokens) - expected} values beyond the header's {npoints} points")
        try:
            table = np.array(tokens, dtype=np.bytes_).astype(np.float64).reshape(npoints, nvars + 1)
        except ValueError as error:
            raise MeasurementError(f"{path}: garbled values ({error})") from error
        if not np.array_equal(table[:, 0], np.arange(npoints)):
            raise MeasurementError(f"{path}: point indices are out of sequence")
        table = table[:, 1:]
        position = end

    vectors = OrderedDict((name, np.ascontiguousarray(table[:, i])) for i, name in enumerate(names))
    return fields.get("Plotname", ""), vectors, position


def read_table(path):
    """The numbers of an ngspice wrdata file, one row a line; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled ({error})") from None
