"""Output spectrum of the chain runs at one corner, as a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from mapquad.datasheet import read_configuration, runs_source
from mapquad.errors import MeasurementError
from mapquad.harmonics import spectrum, watts_to_dbm
from mapquad.post import load_vectors, need

MODES = {"0": "low-power", "1": "high-output"}


def runs(folder, pin_dbm):
    found = []
    for mode, label in MODES.items():
        path = folder / f"tt_mode_{mode}_pin_dbm_{pin_dbm}" / "chain.raw"
        if not path.is_file():
            raise MeasurementError(f"no chain run at {path}")
        found.append((label, path))
    return found


def plot(folder, output, cells, fin=15e9, pin_dbm=0):
    """Write the spectrum of each mode's run; the title, which it returns, names the runs' netlist."""
    found = runs(folder, pin_dbm)
    kind = runs_source([path.parent for _, path in found], cells)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, path in found:
        vectors = load_vectors(path)
        analysis = spectrum(vectors["time"], need(vectors, "vout", path), fin, fmax=8 * fin)
        power = [watts_to_dbm(a * a / (2.0 * analysis.load)) for a in analysis.amplitudes[1:]]
        axes.plot(analysis.freqs[1:] / 1e9, power, label=label, linewidth=1.0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("output power (dBm into 50 ohm)")
    axes.set_ylim(-120, 10)
    axes.set_xticks(np.arange(0, 121, 15))
    axes.grid(True, linewidth=0.3)
    axes.legend()
    title = f"output spectrum, typical corner, {pin_dbm} dBm at {fin / 1e9:g} GHz in ({kind})"
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    return title


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mapquad.plot", description=__doc__)
    parser.add_argument("runs", help="folder of the chain bench's run folders")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--pin-dbm", default="0")
    parser.add_argument("--config", default="signoff/mapquad.toml", help="configuration that names the cells")
    args = parser.parse_args(argv)
    try:
        cells = read_configuration(Path(args.config), Path.cwd())[2]
        title = plot(Path(args.runs), Path(args.output), cells, pin_dbm=args.pin_dbm)
    except (MeasurementError, OSError) as error:
        print(f"mapquad.plot: {error}", file=sys.stderr)
        return 1
    print(f"spectrum written to {args.output}: {title}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
