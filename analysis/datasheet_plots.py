"""Datasheet plots from sign-off runs"""

import argparse
import dataclasses
import io
import math
import os
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.datasheet_table import (align, cell_views, corner_of, read_config, read_report, read_table,  # noqa: E402
                                      read_values, replace_block, run_label, status_of, write_atomic)
from analysis.waveform import MeasurementError, read_columns  # noqa: E402
from model.nonius_pole_model import ParameterError as NoBalance  # noqa: E402

GENERATOR = "analysis/datasheet_plots.py"
PLOTS = ("step", "cutoff", "gm", "noise")
FILES = {name: f"datasheet_{name}.png" for name in PLOTS}
SIZE, DPI = (6.0, 4.0), 100
COLOURS = {"tt": "tab:blue", "ss_1v08_0c": "tab:orange", "ff_1v32_70c": "tab:red"}

# Acceptance conditions, and the clock codes of the cut-off plot
MASTER_HZ = 10e6
ACCEPTANCE_DUTY = 0.1
OUTPUT_VOLTS = 0.6
PERIODS = (1000, 10000)
TYPICAL = "tt"
# The noise plot's span: the pass band and a decade and a half above the 10 Hz cut-off
NOISE_BAND = (0.1, 1e3)

# The rows whose view each plot's data shares
STEP_ROW, MODEL_ROW = "fc_corners", "model_fc"


@dataclasses.dataclass
class Source:
    """A run folder as the plots read it: its name, signoff's status word for each row, and the rows' values."""

    folder: pathlib.Path
    label: str
    statuses: dict
    values: dict
    rows: dict

    def status(self, name):
        if name not in self.statuses:
            raise MeasurementError(f"{self.folder / 'spec' / 'table.md'} has no row {name}")
        return self.statuses[name]

    def corners(self, name):
        """The corners at which the run holds the row's values, in its order."""
        places = [corner_of(where) for _, where, *_ in self.values.get(name, [])]
        if not places:
            raise MeasurementError(f"{self.folder / 'spec' / 'values.csv'} holds no value of the row {name}")
        return list(dict.fromkeys(corner for corner, _, _ in places))

    def value(self, name, corner):
        found = [value for value, where, *_ in self.values.get(name, []) if corner_of(where)[0] == corner]
        if len(found) != 1:
            raise MeasurementError(f"the row {name} holds {len(found)} values at {corner}")
        return found[0]


def open_run(folder, label, config):
    """A sign-off run, or a `signoff sim` folder when a label names it."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"no run folder {folder}")
    label = label or run_label(read_report(folder))
    rows, _ = read_config(config)
    table = folder / "spec" / "table.md"
    statuses = {row.name: status_of(row, entry, table) for row, entry in align(rows, read_table(table), False, table)}
    return Source(folder, label, statuses, read_values(folder / "spec" / "values.csv"), {row.name: row for row in rows})


def deck_cells(deck):
    """Subcircuits that a deck instantiates."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise MeasurementError(f"no deck {deck}")
    names = []
    for line in deck.read_text().splitlines():
        if re.match(r"x\S*\s", line, re.I):
            words = [word for word in line.split()[1:] if "=" not in word]
            names.append(words[-1])
    return set(names)


def view_words(status, row, extracted, schematic):
    """'view: <signoff's word> (row); <cells> extracted; <cells> schematic', short enough for a title."""
    own = [cell for cell in extracted if not cell.startswith("sg13g2_")]
    own += ["kit drivers"] * (len(own) < len(extracted))
    parts = [f"view: {status} ({row})"]
    parts += [f"{', '.join(own)} extracted"] * bool(own)
    parts += [f"{', '.join(schematic)} schematic"] * bool(schematic)
    return "; ".join(parts)


def new_figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def finish(figure, axes, lines):
    axes.set_title("\n".join(lines), fontsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=DPI)
    plt.close(figure)
    return image.getvalue()


# Step response
def step_plot(source):
    """The whole filter's step at each corner of the fc_corners row, with each corner's fitted cut-off."""
    corners = source.corners(STEP_ROW)
    records, folders = [], []
    for corner in corners:
        folder = source.folder / "spec" / "step" / corner
        columns = read_columns(folder / "step.dat", ["v(out)", "v(src)"])
        records.append((corner, columns, source.value(STEP_ROW, corner)))
        folders.append(folder)
    view = view_words(source.status(STEP_ROW), STEP_ROW, *cell_views(folders))
    figure, axes = new_figure()
    for corner, columns, fc in records:
        axes.plot(columns["time"] * 1e3, columns["v(out)"] * 1e3, linewidth=1, color=COLOURS.get(corner),
                  label=f"out, {corner}: fc {fc:.4g} Hz")
    first = records[0][1]
    axes.plot(first["time"] * 1e3, first["v(src)"] * 1e3, "k:", linewidth=1, label=f"source, {corners[0]}")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (mV)")
    subject = "Step response of the whole filter, 10 kHz clock, 10% duty, 100 kOhm source, 2 pF load"
    caption = (f"Step response of the whole filter at {', '.join(corners)} (step bench), with the cut-off that the "
               f"fc_corners row fitted at each corner. From {source.label}; {view}.")
    return finish(figure, axes, [subject, source.label, view]), caption


# Cut-off against duty
def default_loader():
    try:
        from model.bench import load_filter
    except ImportError as error:
        raise MeasurementError(f"model/bench.py offers no load_filter: {error}") from None
    return load_filter


def cutoff_curves(model, periods=PERIODS, points=40):
    """{P: (duties, cut-offs in Hz)} of a model over the duty codes D = 1 to P - 1 at a clock of MASTER_HZ / P. Where
    the model's loop has no balance (its ParameterError: the leakage onto the capacitor exceeds what the duty-cycled
    transconductor carries) the cut-off is NaN, a gap in the curve; any other failure, or no balance at any duty, is
    an error."""
    curves = {}
    for period in periods:
        codes = np.unique(np.round(np.logspace(0, np.log10(period - 1), points)).astype(int))
        duties = codes / period
        values = []
        for duty in duties:
            try:
                values.append(float(model.small_signal_cutoff(duty, MASTER_HZ / period)))
            except NoBalance:
                values.append(math.nan)
            except Exception as error:  # the model's other errors, whatever their class
                raise MeasurementError(f"the model gives no cut-off at P = {period}, d = {duty:g}: "
                                       f"{type(error).__name__}: {error}") from None
        values = np.array(values)
        found = np.isfinite(values)
        if not found.any():
            raise MeasurementError(f"the model's loop has no balance at any duty at P = {period}")
        if not np.all(values[found] > 0):
            raise MeasurementError(f"the model's cut-off at P = {period} is not a positive number at every duty")
        curves[period] = (duties, values)
    return curves


def gaps(curves):
    """Text naming, for each period, the duties below which the model's loop has no balance, or ''."""
    parts = []
    for period, (duties, values) in curves.items():
        missing = duties[~np.isfinite(values)]
        if missing.size:
            parts.append(f"P = {period} up to d = {missing.max():.3g}")
    return "; ".join(parts)


def limit_bar(source, name):
    """(min, max) of a row in Hz."""
    row = source.rows.get(name)
    scale = {"Hz": 1.0, "mHz": 1e-3}.get(row.unit if row else None)
    if row is None or scale is None or row.min is None or row.max is None:
        raise MeasurementError(f"the configuration has no row {name} with both limits in Hz or mHz")
    return row.min * scale, row.max * scale


def cutoff_plot(source, loader=None):
    """The model's small-signal cut-off against duty at each corner of the model_fc row, for two clock periods."""
    loader = loader or default_loader()
    corners = source.corners(MODEL_ROW)
    curves = {}
    for corner in corners:
        folder = source.folder / "spec" / "model" / corner
        if not (folder / "model.json").is_file():
            raise MeasurementError(f"no {folder / 'model.json'}, so the model at {corner} cannot be rebuilt")
        try:
            model = loader(folder)
        except Exception as error:  # the loader's own errors, whatever their class
            raise MeasurementError(f"load_filter({folder}) failed: {type(error).__name__}: {error}") from None
        curves[corner] = cutoff_curves(model)
    missing = {corner: gaps(by_period) for corner, by_period in curves.items() if gaps(by_period)}
    view = f"view: model, rebuilt from each corner's model.json; {MODEL_ROW} {source.status(MODEL_ROW)}"
    figure, axes = new_figure()
    for corner, by_period in curves.items():
        for period, style in zip(PERIODS, ("-", "--")):
            duties, values = by_period[period]
            axes.loglog(duties, values, style, linewidth=1, color=COLOURS.get(corner),
                        label=f"{corner}, P = {period} ({MASTER_HZ / period / 1e3:g} kHz clock)")
    bars = [(ACCEPTANCE_DUTY, "fc_corners"), (ACCEPTANCE_DUTY, "fc_typ"), (1 / PERIODS[1], "fc_10mhz")]
    bars = [(duty, name) for duty, name in bars if name in source.rows]
    for duty, name in bars:
        low, high = limit_bar(source, name)
        axes.plot([duty, duty], [low, high], color="k", linewidth=4 if name == "fc_typ" else 2, alpha=0.4)
    if bars:
        names = [f"{name} (thick)" if name == "fc_typ" else name for _, name in bars]
        axes.plot([], [], color="k", linewidth=2, alpha=0.4, label=f"limits of {', '.join(names)}")
    axes.set_xlabel("duty d = D/P")
    axes.set_ylabel("small-signal cut-off (Hz)")
    subject = f"Model: cut-off against duty, {MASTER_HZ / 1e6:g} MHz master clock, 0.6 V input"
    caption = (f"The filter model's small-signal cut-off against the duty d = D/P at {', '.join(corners)}, for "
               f"P = {PERIODS[0]} and P = {PERIODS[1]}"
               + (f", with the limits of the rows {', '.join(name for _, name in bars)}" if bars else "")
               + "".join(f". At {corner} the model's loop has no balance, and its curve stops, for {text}: the "
                         "capacitor node's leakage exceeds what the duty-cycled transconductor carries"
                         for corner, text in missing.items())
               + f". From {source.label}; {view}.")
    return finish(figure, axes, [subject, source.label, view]), caption


# Transconductance
def gm_curve(columns, output=OUTPUT_VOLTS):
    """(error, gm) at one output voltage of the model bench's grid, by central differences."""
    chosen = np.abs(columns["v(vo)"] - output) < 1e-6
    if chosen.sum() < 7:
        raise MeasurementError(f"the grid holds {chosen.sum()} points at vo = {output} V")
    error = columns["v(inp)"][chosen] - columns["v(vo)"][chosen]
    current = columns["iout"][chosen]
    order = np.argsort(error)
    error, current = error[order], current[order]
    if np.any(np.diff(error) <= 0):
        raise MeasurementError(f"the grid repeats an input at vo = {output} V")
    slope = (current[2:] - current[:-2]) / (error[2:] - error[:-2])
    error = error[1:-1]
    if not error[0] < 0 < error[-1] or not np.interp(0.0, error, slope) > 0:
        raise MeasurementError("the grid does not span zero input, or its gm there is not positive")
    return error, slope


def gm_plot(source):
    """gm against the differential input at each corner of the model bench, from its model_gm grid."""
    corners = source.corners(MODEL_ROW)
    curves, extracted, schematic = [], set(), set()
    for corner in corners:
        folder = source.folder / "spec" / "model" / corner
        columns = read_columns(folder / "model_gm" / "gm_fine.dat", ["v(inp)", "v(vo)", "iout"], scale=None)
        curves.append((corner, *gm_curve(columns)))
        used = deck_cells(folder / "model_gm" / "model_gm.sp")
        done, held = cell_views([folder])
        extracted |= used & set(done)
        schematic |= used & set(held)
    view = view_words(source.status(MODEL_ROW), f"{MODEL_ROW}, model bench", sorted(extracted), sorted(schematic))
    figure, axes = new_figure()
    for corner, error, slope in curves:
        axes.plot(error * 1e3, slope * 1e9, linewidth=1, color=COLOURS.get(corner), label=corner)
    for edge in (-50, 50):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("gm (nS)")
    subject = f"Transconductor gm, biased by the reference, inn and output at {OUTPUT_VOLTS} V"
    caption = (f"gm of the transconductor against its differential input at {', '.join(corners)}, by central "
               f"differences on the model bench's grid (model_gm) at an output of {OUTPUT_VOLTS} V; the dotted lines "
               f"mark ±50 mV. From {source.label}; {view}.")
    return finish(figure, axes, [subject, source.label, view]), caption


# Noise
def noise_plot(source):
    """Input-referred noise density of the transconductor and of B1 at tt, with the model's running transconductor."""
    try:
        from model import nonius_pole_model as model
    except ImportError as error:
        raise MeasurementError(f"the filter model cannot be imported: {error}") from None

    folder = source.folder / "spec" / "model" / TYPICAL
    gm = read_columns(folder / "model_noise" / "noise_gm.dat", ["density"], scale="frequency")
    b1 = read_columns(folder / "model_noise" / "noise_b1.dat", ["density"], scale="frequency")
    for columns in (gm, b1):
        if not (np.all(columns["density"] > 0) and np.all(columns["frequency"] > 0)):
            raise MeasurementError(f"a noise record in {folder / 'model_noise'} holds a density or frequency "
                                   "that is not positive")
    try:
        white, flicker, exponent = model.split_noise(gm["frequency"], gm["density"])
    except model.ParameterError as error:
        raise MeasurementError(f"the transconductor's noise record: {error}") from None
    running = np.sqrt(model.running_density(gm["frequency"], white, flicker, exponent, ACCEPTANCE_DUTY))
    used = deck_cells(folder / "model_noise" / "model_noise.sp")
    done, held = cell_views([folder])
    view = view_words(source.status(MODEL_ROW), f"{MODEL_ROW}, model bench", sorted(used & set(done)),
                      sorted(used & set(held)))
    figure, axes = new_figure()
    axes.loglog(gm["frequency"], gm["density"] * 1e6, linewidth=1, label="transconductor, switch closed (.noise)")
    axes.loglog(b1["frequency"], b1["density"] * 1e6, linewidth=1, label="B1, output buffer (.noise)")
    axes.loglog(gm["frequency"], running * 1e6, "--", linewidth=1,
                label=f"transconductor at d = {ACCEPTANCE_DUTY:g}, white part x 1/d (model)")
    axes.set_xlim(NOISE_BAND)
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (uV/sqrt(Hz))")
    subject = f"Input-referred noise density at {TYPICAL}, blocks as in the filter, 0.6 V common mode"
    caption = (f"Input-referred noise density of the transconductor and of the output buffer B1 at {TYPICAL}, from "
               "`.noise` on the blocks (model bench, model_noise), and the model's density of the transconductor "
               f"clocked at d = {ACCEPTANCE_DUTY:g}, its white part folded by 1/d, shown from {NOISE_BAND[0]:g} Hz to "
               f"{NOISE_BAND[1]:g} Hz. From {source.label}; {view}.")
    return finish(figure, axes, [subject, source.label, view]), caption


TITLES = {"step": "step response", "cutoff": "cut-off against duty", "gm": "gm against input", "noise": "noise density"}


def section(drawn, skipped, out, doc):
    """The plots section: each drawn plot with its caption, and a line for each plot left out."""
    lines = [f"Generated by {GENERATOR}.", ""]
    for name in PLOTS:
        if name in drawn:
            link = os.path.relpath(out / FILES[name], doc.parent)
            lines += [f"![{TITLES[name]}]({link})", "", drawn[name], ""]
        elif name in skipped:
            lines += [f"The {TITLES[name]} plot is not drawn from this run.", ""]
    return "\n".join(lines).rstrip()


def main(argv=None, loader=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/nonius_pole", type=pathlib.Path, help="a sign-off run folder")
    parser.add_argument("--label", help="the run's name in the plots (default: from its report.json)")
    parser.add_argument("--model-run", type=pathlib.Path,
                        help="the run folder of the model bench's plots, if not --run; "
                             "a `signoff sim` folder needs --model-label")
    parser.add_argument("--model-label")
    parser.add_argument("--config", default="signoff/nonius_pole.toml", type=pathlib.Path)
    parser.add_argument("--out", default="doc", type=pathlib.Path, help="folder of the PNG files")
    parser.add_argument("--doc", type=pathlib.Path, help="document whose plots section to write (default: none)")
    parser.add_argument("--skip", action="append", default=[], choices=PLOTS,
                        help="leave a plot out; the plots section says so")
    args = parser.parse_args(argv)
    drawn, images = {}, {}
    try:
        run = open_run(args.run, args.label, args.config)
        model_run = run if args.model_run is None else open_run(args.model_run, args.model_label, args.config)
        makers = {"step": lambda: step_plot(run), "cutoff": lambda: cutoff_plot(model_run, loader),
                  "gm": lambda: gm_plot(model_run), "noise": lambda: noise_plot(model_run)}
        for name in PLOTS:
            if name in args.skip:
                print(f"datasheet_plots: {name} left out", flush=True)
                continue
            print(f"datasheet_plots: drawing {name}", flush=True)
            images[name], drawn[name] = makers[name]()
        text = None
        if args.doc:
            if not args.doc.is_file():
                raise MeasurementError(f"no {args.doc}")
            # Name the runs, never their folders, which belong to one machine
            sources = "; ".join(dict.fromkeys(source.label for source in (run, model_run)))
            text = replace_block(args.doc.read_text(), "plots", section(drawn, args.skip, args.out, args.doc), sources,
                                 args.doc, GENERATOR)
    except MeasurementError as error:
        print(f"datasheet_plots: {error}; nothing written", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        (args.out / FILES[name]).write_bytes(image)
        print(f"datasheet_plots: wrote {args.out / FILES[name]}")
    if text is not None:
        write_atomic(args.doc, text)
        print(f"datasheet_plots: wrote the plots section of {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
