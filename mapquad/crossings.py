"""Write doc/crossings.md from the runs that `make crossings` leaves in build/crossings."""

import argparse
import subprocess
import sys
from pathlib import Path

from mapquad.datasheet import EXTRACTED, SCHEMATIC, read_configuration, runs_source
from mapquad.errors import MeasurementError

HEADER = """# Crossings

The corners of the sign-off pair the slow process with 1.14 V and the fast process with 1.26 V.
These runs cross them once, outside CI: the slow corners at 1.26 V and the fast corners at 1.14 V
on the bias, loop and stage benches, and the passives' inductance 5 % low and high against the
slow-hot and fast-cold corners on the band bench at 0 dBm. Every figure is from the {source}.
The rows are the sign-off rows that each bench feeds, judged by `signoff sim`; this file is
written by `make crossings` ({commit}) and is not edited by hand.
"""
NETLISTS = {
    EXTRACTED: "extracted layout (the leaf cells as drawn, wiring capacitance only)",
    SCHEMATIC: "schematic (xschem leaf cells with estimated wire loads)",
}


def table_rows(path):
    """The rows of a signoff table.md that have a figure, header first."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header, rule, *body = lines
    measured = [line for line in body if not line.rstrip(" |").endswith("not measured")]
    return [header, rule, *measured]


def case_text(folder):
    command = (folder / "case").read_text().strip() if (folder / "case").exists() else folder.name
    status = (folder / "status").read_text().strip() if (folder / "status").exists() else "missing"
    table = folder / "sim" / "spec" / "table.md"
    lines = [f"## {folder.name}", "", f"Run: `{command}`, exit status {status}.", ""]
    try:
        rows = table_rows(table)
    except (OSError, ValueError) as error:
        rows = []
        lines.append(f"No figures: {error}.")
    if rows:
        lines.extend(rows)
        missed = [row for row in rows[2:] if "missed" in row]
        lines.append("")
        lines.append(f"{len(missed)} of {len(rows) - 2} measured rows missed." if missed else "Every measured row met.")
    if status != "0" or not rows:
        log = folder / "sim.log"
        tail = log.read_text(errors="replace").splitlines()[-5:] if log.exists() else ["(no sim.log)"]
        lines.extend(["", "The run did not finish cleanly; the end of its log:", "", "```", *tail, "```"])
    return "\n".join(lines) + "\n"


def netlist_kind(cases, cells):
    """The netlist that every run of every case simulated, from each run folder's cells.spice."""
    folders = [folder for case in cases for folder in sorted((case / "sim" / "spec").glob("*/*")) if folder.is_dir()]
    kind = runs_source(folders, cells)
    return NETLISTS.get(kind, f"{kind} netlists")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mapquad.crossings", description=__doc__)
    parser.add_argument("folder", help="the crossing runs, one folder a case (build/crossings)")
    parser.add_argument("--config", default="signoff/mapquad.toml", help="configuration that names the cells")
    args = parser.parse_args(argv)
    root = Path(args.folder)
    cases = sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
    if not cases:
        print(f"{root}: no crossing runs", file=sys.stderr)
        return 1
    try:
        source = netlist_kind(cases, read_configuration(Path(args.config), Path.cwd())[2])
    except (MeasurementError, OSError) as error:
        print(f"mapquad.crossings: {error}", file=sys.stderr)
        return 1
    try:
        commit = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True
        ).stdout.strip()
        commit = f"commit {commit}"
    except (OSError, subprocess.CalledProcessError):
        commit = "commit unknown"
    print(HEADER.format(commit=commit, source=source))
    print("\n".join(case_text(case) for case in cases))
    return 0


if __name__ == "__main__":
    sys.exit(main())
