"""Datasheet plots from the sign-off run folders"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.step_fit import cutoff  # noqa: E402
from analysis.waveform import read_columns  # noqa: E402

CORNERS = ("tt", "ss_1v08_0c", "ff_1v32_70c")


def step_plot(runs, target):
    """Step response at each corner with its fitted cut-off."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in CORNERS:
        columns = read_columns(runs / "step" / corner / "step.dat", ["v(out)", "v(src)"])
        fc, *_ = cutoff(columns["time"], columns["v(out)"], 1e-3, 1e-4, 20e-3)
        axes.plot(columns["time"] * 1e3, columns["v(out)"] * 1e3, linewidth=1, label=f"{corner}: fc {fc:.2f} Hz")
    axes.plot(columns["time"] * 1e3, columns["v(src)"] * 1e3, "k:", linewidth=1, label="source")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("output (mV)")
    axes.set_title("50 mV step, 10 kHz clock, 10% duty (schematic)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/nonius_pole/spec", type=pathlib.Path)
    parser.add_argument("--out", default="doc", type=pathlib.Path)
    args = parser.parse_args(argv)
    step_plot(args.runs, args.out / "step_response.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
