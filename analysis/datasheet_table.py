"""Electrical characteristics of the datasheet from sign-off runs"""

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from analysis.waveform import MeasurementError  # noqa: E402

GENERATOR = "analysis/datasheet_table.py"
TYPICAL = "tt"
SIZES = ("area_um2", "width_um", "height_um")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_COLUMNS = ("row", "limit", "worst", "unit", "where", "least", "greatest", "status")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
STATUS = re.compile(r"(met|missed|measured)( on the schematic)?|not measured")
STRETCH_NOTE = re.compile(r"stretch row (\S+), (.+?): (.*)", re.S)
SCHEMATIC_NOTE = re.compile(r"(.+): simulated from the SPICE netlist, with no layout extracted")
VERDICTS = {
    "PASS": "every check passed",
    "OPEN": "every failed item is on the pending list",
    "FAIL": "a failed item is not on the pending list",
    "PARTIAL": "some checks were left out",
}
# Figures of the model bench for the noise section, as it prints them
MODEL_NOISE = ("model_vn_running_uvrms", "model_vn_closed_uvrms", "model_vn_b1_running_uvrms")


@dataclasses.dataclass
class Row:
    name: str
    figure: str = ""
    about: str = ""
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False
    status: str = ""
    passed: bool = None
    text: str = ""
    pending: str = ""
    values: list = dataclasses.field(default_factory=list)
    netlist: str = ""
    source: str = ""
    cells: tuple = ((), ())

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def limits(self):
        """The limits as signoff's table writes them."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"


@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    label: str
    name: str
    verdict: str
    rows: list
    notes: list

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise MeasurementError(f"the run {self.folder} has no row {name}")


# Configuration
def read_config(path):
    """(rows, bench names) of a sign-off configuration; the rows of included files come first, as in signoff's table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    rows, benches = [], []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        included, named = read_config(name)
        rows += included
        benches += named
    for entry in data.get("bench", []):
        benches.append(entry.get("name", ""))
    for entry in data.get("spec", []):
        if not isinstance(entry, dict) or not entry.get("name"):
            raise MeasurementError(f"{path}: a [[spec]] row has no name")
        try:
            rows.append(Row(name=entry["name"], figure=entry.get("figure", ""), about=entry.get("about", ""),
                            min=None if entry.get("min") is None else float(entry["min"]),
                            max=None if entry.get("max") is None else float(entry["max"]),
                            unit=entry.get("unit", ""), stretch=bool(entry.get("stretch", False))))
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: the row {entry['name']} has a limit that is not a number") from None
    return rows, benches


def default_config(report_name):
    return pathlib.Path("signoff") / f"{report_name}.toml"


# Run folder
def read_report(folder):
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    try:
        data = json.loads(path.read_text())
        spec = data["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], data["figures"]
        name, verdict = data["name"], data["verdict"]
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError) as error:
        raise MeasurementError(f"{path} has no spec check with items, notes and figures ({error})") from None
    if not (isinstance(items, list) and isinstance(notes, list) and isinstance(figures, dict)):
        raise MeasurementError(f"{path}: the spec check's items, notes or figures are garbled")
    return data


def run_label(report):
    """The run's name, verdict, signoff version and a digest of its inputs."""
    inputs = json.dumps(report.get("inputs", {}), sort_keys=True).encode()
    digest = hashlib.sha256(inputs).hexdigest()[:8]
    return f"signoff run {report['name']} (signoff {report.get('version', '?')}, inputs {digest})"


def read_table(path):
    """Lines of signoff's spec/table.md as dicts of its columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * 8 + "|":
        raise MeasurementError(f"{path} does not begin with signoff's table header")
    entries = []
    for line in lines[2:]:
        cells = line[2:-2].split(" | ") if line.startswith("| ") and line.endswith(" |") else []
        if len(cells) != len(TABLE_COLUMNS):
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        entries.append(dict(zip(TABLE_COLUMNS, (cell.replace("\\|", "|") for cell in cells))))
    return entries


def read_values(path):
    """{row: [(value, where, unit, netlist)]} from signoff's spec/values.csv."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    found = {}
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    for line in lines[1:]:
        if len(line) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}: unreadable line {','.join(line)!r}")
        name, where, word, unit, netlist = line
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{path}: {name} at {where} is {word!r}, not a number") from None
        if not math.isfinite(value) or netlist not in NETLISTS:
            raise MeasurementError(f"{path}: {name} at {where} reads {word} on the netlist {netlist!r}")
        found.setdefault(name, []).append((value, where, unit, netlist))
    return found


def align(config, entries, whole, path):
    """Pair table.md's lines with the configuration's rows, in order, by their words and limits."""
    pairs, position = [], 0
    for entry in entries:
        while position < len(config):
            row = config[position]
            if entry["row"] == (row.about or row.name) and entry["limit"] == row.limits and entry["unit"] == row.unit:
                break
            if whole:
                raise MeasurementError(f"{path}: the line {entry['row']!r} stands where the configuration has the row "
                                       f"{row.name}; the run was made with another configuration")
            position += 1
        else:
            raise MeasurementError(f"{path}: the line {entry['row']!r} is no row of the configuration")
        pairs.append((config[position], entry))
        position += 1
    if whole and position != len(config):
        raise MeasurementError(f"{path} lacks the rows {', '.join(row.name for row in config[position:])}")
    return pairs


def status_of(row, entry, path):
    """signoff's status word for the row, with the stretch mark checked and removed."""
    word = entry["status"]
    if row.stretch != word.endswith(" (stretch)"):
        raise MeasurementError(f"{path}: the row {row.name} is {'' if row.stretch else 'not '}a stretch row, "
                               f"but its status reads {word!r}")
    word = word.removesuffix(" (stretch)")
    if not STATUS.fullmatch(word):
        raise MeasurementError(f"{path}: the row {row.name} has the unknown status {word!r}")
    return word


def cell_views(folders):
    """(extracted, schematic) cells named in the cells.spice of these run folders, in order of first mention."""
    extracted, schematic = {}, {}
    for folder in folders:
        path = pathlib.Path(folder) / "cells.spice"
        if not path.is_file():
            raise MeasurementError(f"no {path}, so the view of its figures is unknown")
        with path.open(errors="replace") as stream:
            for line in stream:
                if not line.startswith("* ") or line.startswith("* The cells of bench"):
                    continue
                match = re.fullmatch(r"\* (\w+)(, extracted by \w+)?\s*", line)
                if match:
                    (extracted if match.group(2) else schematic)[match.group(1)] = True
    return sorted(extracted), sorted(schematic)


def describe_cells(extracted, schematic):
    """A table's words for what a bench simulated: extracted, schematic, both, or no circuit at all."""
    if not extracted and not schematic:
        return "command (figure as printed)"
    if not schematic:
        return "extracted"
    if not extracted:
        return "schematic"
    return "extracted; schematic: " + ", ".join(schematic)


def spell_cells(extracted, schematic):
    """The same in a sentence, the kit's cells named as its drivers."""
    own = [cell for cell in extracted if not cell.startswith("sg13g2_")]
    own += ["the kit's driver cells"] * (len(own) < len(extracted))
    parts = [f"{' and '.join([', '.join(own[:-1]), own[-1]] if len(own) > 1 else own)} extracted"] * bool(own)
    parts += [f"{' and '.join([', '.join(schematic[:-1]), schematic[-1]] if len(schematic) > 1 else schematic)} "
              f"as {'schematics' if len(schematic) > 1 else 'a schematic'}"] * bool(schematic)
    return ", ".join(parts) or "no circuit"


def bench_cells(folder, row, benches):
    """(extracted, schematic) cells of the row's bench in the run, or None where no bench simulated it."""
    if not row.values or row.bench not in benches:
        return None
    place = pathlib.Path(folder) / "spec" / row.bench
    runs = sorted(path for path in place.glob("*") if path.is_dir())
    if not runs:
        raise MeasurementError(f"the run measured {row.name}, but {place} holds no run folder")
    return cell_views(runs)


def source_of(row, benches, cells):
    """model, layout, or what the row's bench simulated."""
    if row.bench == "model":
        return "model"
    if row.figure.rpartition(".")[2] in SIZES and row.bench not in benches:
        return "layout"
    return describe_cells(*cells) if cells else ""


def read_run(folder, config=None, label=None):
    """Every row of a sign-off run with its values, signoff's status word and what simulated it."""
    folder = pathlib.Path(folder)
    report = read_report(folder)
    config, benches = read_config(config or default_config(report["name"]))
    spec = report["checks"]["spec"]
    table_path, values_path = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    pairs = align(config, read_table(table_path), True, table_path)
    values = read_values(values_path)
    if unknown := sorted(set(values) - {row.name for row in config}):
        raise MeasurementError(f"{values_path} holds rows that the configuration lacks: {', '.join(unknown)}")
    items = {item.get("name"): item for item in spec["items"] if isinstance(item, dict)}
    stretch = {}
    for note in spec["notes"]:
        if isinstance(note, str) and (match := STRETCH_NOTE.fullmatch(note)):
            stretch[match.group(1)] = (match.group(2), match.group(3))

    rows = []
    for row, entry in pairs:
        row.status = status_of(row, entry, table_path)

        # Pass or fail as the report holds it, against the table's word
        if row.stretch:
            if row.name not in stretch:
                raise MeasurementError(f"{folder / 'report.json'} has no note on the stretch row {row.name}")
            word, row.text = stretch[row.name]
            if word != row.status:
                raise MeasurementError(f"the report calls the stretch row {row.name} {word!r}, table.md {row.status!r}")
        else:
            item = items.get(row.name)
            if item is None or item.get("status") not in ("pass", "fail", "error"):
                raise MeasurementError(f"{folder / 'report.json'} has no judged item for the row {row.name}")
            row.passed = item["status"] == "pass"
            row.text, row.pending = str(item.get("text", "")), str(item.get("pending", ""))
            no_layout = "has no layout yet" in row.text
            if row.passed != row.status.startswith("met") and not (no_layout and not row.passed):
                raise MeasurementError(f"the report calls the row {row.name} {item['status']}, table.md {row.status!r}")

        # Values, each of them in the row's unit and on one netlist
        found = values.get(row.name, [])
        if (row.status == "not measured") != (not found):
            raise MeasurementError(f"the row {row.name} is {row.status!r}, but {values_path} holds {len(found)} values")
        if found:
            if {unit for _, _, unit, _ in found} != {row.unit} or len({netlist for *_, netlist in found}) != 1:
                raise MeasurementError(f"{values_path}: the row {row.name} mixes units or netlists")
            figure = report["figures"].get(f"spec.{row.name}", report["figures"].get(f"spec.{row.name}.schematic"))
            numbers = [value for value, *_ in found]
            if not isinstance(figure, (int, float)) or [entry["worst"], entry["least"], entry["greatest"]] != [
                    f"{figure:.5g}", f"{min(numbers):.5g}", f"{max(numbers):.5g}"]:
                raise MeasurementError(f"the row {row.name}'s worst, least and greatest in table.md do not match its "
                                       f"figure in report.json and its values in {values_path}")
            row.values = [(value, where) for value, where, *_ in found]
            row.netlist = found[0][3]
        cells = bench_cells(folder, row, benches)
        row.cells = cells or ((), ())
        row.source = source_of(row, benches, cells)
        rows.append(row)
    notes = [note for note in spec["notes"] if isinstance(note, str)]
    return Run(folder, label or run_label(report), report["name"], report["verdict"], rows, notes)


# Table
def corner_of(where):
    """(corner, sample number or None, statistic or None) of a values.csv 'where'."""
    if match := re.fullmatch(r"(\S+) sample (\d+)", where):
        return match.group(1), int(match.group(2)), None
    if match := re.fullmatch(r"(\S+), (.+ of \d+ samples)", where):
        return match.group(1), None, match.group(2)
    return where, None, None


def spread(row):
    """(min, typical, max, where) over the row's values; typical is the one plain value at tt, or None."""
    if not row.values:
        return None, None, None, ""
    numbers = [value for value, _ in row.values]
    places = [corner_of(where) for _, where in row.values]
    typical = [value for value, (corner, sample, _) in zip(numbers, places) if corner == TYPICAL and sample is None]
    corners = list(dict.fromkeys(corner for corner, _, _ in places))
    statistics = list(dict.fromkeys(statistic for _, _, statistic in places if statistic))
    counts = {corner: sum(1 for name, sample, _ in places if name == corner and sample is not None)
              for corner in corners}
    where = ", ".join(corners)
    if statistics:
        where += f" ({'; '.join(statistics)})"
    if sampled := {count for count in counts.values() if count}:
        where += f" ({max(sampled)} samples{' each' if len(corners) > 1 else ''})"
    return min(numbers), typical[0] if len(typical) == 1 else None, max(numbers), where


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)}"
    if row.max is not None:
        return f"≤ {number(row.max)}"
    if row.min is not None:
        return f"≥ {number(row.min)}"
    return "none"


def signed_off(row):
    if row.stretch:
        return f"{row.status}; stretch row, gates nothing"
    if row.passed:
        return row.status
    words = f"failed, {row.status}: {row.text}"
    return words + (f"; pending: {row.pending}" if row.pending else "; not on the pending list")


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table_text(run):
    verdict = VERDICTS.get(run.verdict, "")
    lines = [f"Generated by {GENERATOR} from {run.label}, whose verdict is {run.verdict}"
             + (f" ({verdict})." if verdict else "."), "",
             "| Figure | At | Min | Typ (tt) | Max | Limit | Unit | From | Signed off |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in run.rows:
        low, typical, high, where = spread(row)
        lines.append("| " + " | ".join(cell(part) for part in (
            f"{row.about or row.name} ({row.name})", where, number(low), number(typical), number(high), limit_text(row),
            row.unit, row.source, signed_off(row))) + " |")
    extracted = sorted({name for row in run.rows for name in row.cells[0]})
    schematic = sorted({name for row in run.rows for name in row.cells[1]})
    noted = sorted({name for note in run.notes if (match := SCHEMATIC_NOTE.fullmatch(note))
                    for name in match.group(1).split(", ")})
    if extracted or schematic:
        lines += ["", f"The benches of this run simulated {spell_cells(extracted, schematic)}, as the cells.spice of "
                  "their run folders record."]
    if noted:
        lines.append(f"The run's report notes {', '.join(noted)} as simulated from the SPICE netlist, with no layout "
                     "extracted, which signoff's status words mark as \"on the schematic\".")
    return "\n".join(lines)


def printed(path, names):
    """The last 'name = number' of each name in a log."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    text, found = path.read_text(errors="replace"), {}
    for name in names:
        words = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        try:
            found[name] = float(words[-1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path} prints no number {name}") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{path}: {name} is {words[-1]}")
    return found


def noise_text(run):
    """The noise row and, where the run holds the model bench at tt, the model's running-filter estimate."""
    row = run.row("noise")
    lines = [f"Generated by {GENERATOR} from {run.label}.", ""]
    if row.values:
        value = [value for value, where in row.values if corner_of(where)[0] == TYPICAL]
        if len(value) != 1:
            raise MeasurementError(f"the noise row holds {len(value)} values at {TYPICAL}")
        lines.append(f"The noise row reads {number(value[0])} {row.unit} at {TYPICAL}, {row.status}, with "
                     f"{spell_cells(*row.cells)}. "
                     "It is an estimate from `.noise` with S1 held closed and S2 open by DC levels, referred to the "
                     "input and shaped by an ideal 10 Hz first-order response over 0.1 to 10 Hz, because ngspice has "
                     "no periodic noise analysis and its devices are silent in a transient.")
    else:
        lines.append(f"The noise row is {row.status} in this run: {row.text}")
    log = run.folder / "spec" / "model" / TYPICAL / "command.log"
    if not log.parent.is_dir():
        lines += ["", "This run holds no model bench, so the running filter's estimate (model_vn_running_uvrms) is "
                  "not given here."]
        return "\n".join(lines)
    figures = printed(log, MODEL_NOISE)
    lines += ["", "While the filter runs, the transconductor is clocked, and the white part of its noise folds by 1/d "
              "in power. The filter model takes the transconductor's and B1's noise from `.noise` on the blocks, folds "
              "the transconductor's white part by 1/d, adds the source resistance's noise, and passes these "
              "through the running filter's response H and B1's noise through 1 − H. At "
              f"{TYPICAL} it gives {number(figures['model_vn_running_uvrms'])} µVrms over 0.1 to 10 Hz "
              f"(model_vn_running_uvrms), against {number(figures['model_vn_closed_uvrms'])} µVrms for the "
              "switch-closed estimate from the same block simulations (model_vn_closed_uvrms). B1's noise alone "
              f"gives {number(figures['model_vn_b1_running_uvrms'])} µVrms of the running figure "
              "(model_vn_b1_running_uvrms). These are the "
              "model's figures, printed by the model bench in this run; no row holds them."]
    return "\n".join(lines)


# Document
def replace_block(text, key, body, source, path, generator=GENERATOR):
    """Put body between the '<!-- key: generated by ... -->' and '<!-- end of key -->' lines."""
    pattern = re.compile(rf"^<!-- {key}: generated by .*?-->\n.*?^<!-- end of {key} -->$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise MeasurementError(f"{path} needs one '<!-- {key}: generated by ... -->' line "
                               f"and one '<!-- end of {key} -->'")
    start = f"<!-- {key}: generated by {generator} from {source}; do not edit -->"
    return pattern.sub(lambda _: f"{start}\n{body}\n<!-- end of {key} -->", text)


def write_atomic(path, text):
    path = pathlib.Path(path)
    scratch = path.with_name(f".{path.name}.tmp")
    scratch.write_text(text)
    os.replace(scratch, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="append", type=pathlib.Path, required=True,
                        help="a sign-off run folder (build/signoff/NAME); "
                             "the first one's noise row goes in the noise section")
    parser.add_argument("--config", action="append", type=pathlib.Path,
                        help="its configuration, once for each run (default signoff/NAME.toml)")
    parser.add_argument("--label", action="append",
                        help="its name in the datasheet, once for each run; empty for the name from its report.json")
    parser.add_argument("--doc", default="doc/datasheet.md", type=pathlib.Path)
    args = parser.parse_args(argv)
    for option in ("config", "label"):
        given = getattr(args, option)
        if given is not None and len(given) != len(args.run):
            parser.error(f"give --{option} once for each --run, or not at all")
    try:
        runs = []
        for index, folder in enumerate(args.run):
            print(f"datasheet_table: reading {folder}", flush=True)
            runs.append(read_run(folder, args.config[index] if args.config else None,
                                 args.label[index] or None if args.label else None))
            print(f"datasheet_table: {len(runs[-1].rows)} rows from {runs[-1].label}", flush=True)
        tables = "\n\n".join(table_text(run) for run in runs)
        noise = noise_text(runs[0])
        if not args.doc.is_file():
            raise MeasurementError(f"no {args.doc}")
        # Name the runs, never their folders, which belong to one machine
        source = "; ".join(run.label for run in runs)
        text = replace_block(args.doc.read_text(), "table", tables, source, args.doc)
        text = replace_block(text, "noise", noise, runs[0].label, args.doc)
    except MeasurementError as error:
        print(f"datasheet_table: {error}; {args.doc} left as it was", file=sys.stderr)
        return 1
    write_atomic(args.doc, text)
    print(f"datasheet_table: wrote the table and the noise section into {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
