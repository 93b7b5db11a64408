"""Writer of small ngspice-style raw files for the tests."""

import numpy as np


def raw_bytes(vectors, binary=True, points=None, flags="real", title="test"):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=np.float64) for name in names])
    count = table.shape[0] if points is None else points
    lines = [
        f"Title: {title}",
        "Date: Thu Jan  1 00:00:00  2026",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {count}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    if binary:
        lines.append("Binary:")
        return ("\n".join(lines) + "\n").encode("ascii") + table.astype("<f8").tobytes()
    lines.append("Values:")
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines.extend(f"\t{value:.15e}" for value in row[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode("ascii")


def write_raw(path, vectors, binary=True, **options):
    path.write_bytes(raw_bytes(vectors, binary=binary, **options))
    return path
