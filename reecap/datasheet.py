"""Datasheet of the macro from the last sign-off run: doc/datasheet.rst, its plots and the README's results."""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import io
import itertools
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .bench import crossings, signal
from .codes import LEVELS, read_codes
from .raw import RawError, read_raw
from .spectrum import sndr_db

GENERATOR = "reecap/datasheet.py"
README_START = "<!-- results: written by make datasheet -->"
README_END = "<!-- end of results -->"
CONFIGURATIONS = ["reecap", "comp_core"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RAN_DEFAULT = "signoff run on each configuration"
STATE_NOTE = (
    'The state is signoff\'s: "met on the schematic" means that the row\'s configuration simulated '
    "some blocks from their schematic netlists, while the source column says whether the figure "
    "comes from the model, the schematic or the extracted comparator core.")
PLOT_DPI = 100
PLOT_SIZE = (6.4, 3.6)
LAYOUT_PICTURE = "comp_core_layout.png"
PLOTS = {
    "spectrum": "model_spectrum.png",
    "linearity": "model_dnl_inl.png",
    "agreement": "model_agreement.png",
    "wake": "wake_transient.png",
}


class DatasheetError(RuntimeError):
    pass


# configuration

@dataclass
class Row:
    config: str
    name: str
    figure: str
    unit: str
    about: str
    corners: list
    minimum: float = None
    maximum: float = None
    samples: int = 0
    statistic: str = ""
    stretch: bool = False
    at: dict = field(default_factory=dict)
    locked: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def label(self):
        return self.about or self.name

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        elif self.minimum is not None:
            text = f"at least {number(self.minimum)}{unit}"
        else:
            text = f"at most {number(self.maximum)}{unit}"
        if self.statistic:
            text = f"{self.statistic} {text}"
        return text

    def margin(self, value):
        """Distance inside the limit; the worst figure has the smallest."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


@dataclass
class Config:
    name: str
    corners: dict
    rows: list


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None


def load_config(project, relative):
    """Corners and rows of a configuration, its included (locked) files first."""
    own = read_toml(project / relative)
    included = own.get("include", [])
    if isinstance(included, str):
        included = [included]
    layers = [(read_toml(project / path), True) for path in included] + [(own, False)]
    name = own.get("name") or Path(relative).stem
    corners = {}
    for data, _ in layers:
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
    if not corners:
        raise DatasheetError(f"{relative} and its included files define no corner")
    # a mismatch row with no corners of its own runs at the typical corner alone
    typical = [corner for corner, values in corners.items() if values.get("process") == "tt"]
    rows = []
    for data, locked in layers:
        for spec in data.get("spec", []):
            default = typical if spec.get("samples") else list(corners)
            rows.append(Row(
                config=name, name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                about=spec.get("about", ""), corners=list(spec.get("corners", default)),
                minimum=spec.get("min"), maximum=spec.get("max"), samples=spec.get("samples", 0),
                statistic=spec.get("statistic", ""), stretch=spec.get("stretch", False),
                at=spec.get("at", {}), locked=locked))
    for row in rows:
        if row.minimum is None and row.maximum is None:
            raise DatasheetError(f"row {row.name} of {relative} has no limit")
    return Config(name, corners, rows)


def read_pending(path):
    """Keys and reasons of the pending list."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    pending = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        pending.append((parts[0], parts[1].strip() if len(parts) > 1 else ""))
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending:
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return reason
    return None


# run folder

@dataclass
class Figure:
    row: str
    where: str
    value: float
    unit: str
    netlist: str
    corner: str
    at: dict
    sample: int = 0
    statistic: str = ""
    count: int = 0


WHERE = re.compile(
    r"^(?P<corner>\w+)(?P<at>(?: \w+=[^ ,]+)*)"
    r"(?: sample (?P<sample>\d+)|, (?P<statistic>[\w/ ]+?) of (?P<count>\d+) samples)?$")


def parse_where(text):
    match = WHERE.match(text)
    if not match:
        raise DatasheetError(f"cannot read the place {text!r}")
    at = {}
    for item in match["at"].split():
        key, value = item.split("=", 1)
        at[key] = float(value)
    return match["corner"], at, int(match["sample"] or 0), match["statistic"] or "", int(match["count"] or 0)


def read_values(path):
    """Figures of a run, every line checked."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the sign-off run wrote no figures there")
    text = path.read_text()
    if not text.strip():
        raise DatasheetError(f"{path} is empty")
    reader = csv.reader(io.StringIO(text))
    header = next(reader)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {VALUES_HEADER}")
    figures = []
    for line, record in enumerate(reader, start=2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {line}: {len(record)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = record
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {line}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path} line {line}: value {value!r} is not finite")
        try:
            corner, at, sample, statistic, count = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path} line {line}: {error}") from None
        figures.append(Figure(row, where, number_value, unit, netlist, corner, at, sample, statistic, count))
    if not figures:
        raise DatasheetError(f"{path} holds a header and no figure")
    return figures


def read_status(path):
    """State of each row as the run's table states it, by the row's label."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: cannot read the line {line!r}")
        status[cells[0]] = cells[7]
    if not status:
        raise DatasheetError(f"{path} holds no row")
    return status


def read_report(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    for key in ("verdict", "checks", "inputs", "version"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def git(folder, *arguments, binary=False):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(arguments)} in {folder}: {result.stderr.decode().strip()}")
    return result.stdout if binary else result.stdout.decode().strip()


def run_commit(folder, inputs, history=200):
    """Commit whose tracked files match the sha256 of every input that the run's report lists.

    The checkout that holds the run folder is searched from its HEAD back, because the HEAD of
    the checkout at generation time need not be the commit that the run simulated.
    """
    top = Path(git(folder, "rev-parse", "--show-toplevel"))
    head = git(top, "rev-parse", "HEAD")
    tracked = set(git(top, "ls-tree", "-r", "--name-only", "HEAD").splitlines())
    compared = sorted(path for path in inputs if path in tracked)
    untracked = sorted(path for path in inputs if path not in tracked)
    if not compared:
        raise DatasheetError(f"none of the run's inputs is tracked in {top}, so no commit can be named")
    digests = {}

    def matches(commit):
        listing = git(top, "ls-tree", "-r", commit, "--", *compared)
        blobs = {}
        for line in listing.splitlines():
            meta, path = line.split("\t", 1)
            blobs[path] = meta.split()[2]
        for path in compared:
            blob = blobs.get(path)
            if blob is None:
                return False
            if blob not in digests:
                digests[blob] = hashlib.sha256(git(top, "cat-file", "blob", blob, binary=True)).hexdigest()
            if digests[blob] != inputs[path]:
                return False
        return True

    for commit in git(top, "rev-list", f"--max-count={history}", "HEAD").splitlines():
        if matches(commit):
            return {"commit": commit, "is_head": commit == head, "compared": compared,
                    "untracked": untracked, "checkout": top}
    raise DatasheetError(
        f"no commit of the last {history} in {top} matches the sha256 of the run's inputs: "
        "the run was made from files that are not committed")


def run_folders(out, row, figure):
    """Run folders that made a figure, by signoff's naming of corners, conditions and samples."""
    name = figure.corner + "".join(f"_{key}_{number(value)}" for key, value in figure.at.items())
    bench = out / "spec" / row.bench
    if figure.statistic:
        folders = sorted(bench.glob(f"{name}_sample_*"))
        if folders and len(folders) != figure.count:
            raise DatasheetError(f"{row.name} at {figure.where}: {len(folders)} run folders in {bench}")
    elif figure.sample:
        folders = [bench / f"{name}_sample_{figure.sample}"]
    else:
        folders = [bench / name]
    if not folders or not all(folder.is_dir() for folder in folders):
        missing = folders[0] if folders else bench / name
        raise DatasheetError(f"run folder of {row.name} at {figure.where} is missing: {missing}")
    return folders


def extracted_cells(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        return []
    return re.findall(r"^\*\s*(\w+), extracted", path.read_text(), flags=re.MULTILINE)


def source(row, figure, folder):
    extracted = extracted_cells(folder)
    if row.bench == "model":
        return "model"
    if figure.netlist == "layout":
        return "extracted"
    if figure.netlist == "configured":
        return "routed netlist (OpenROAD)" if row.bench == "flow" else "RTL"
    text = figure.netlist
    if figure.row == "model_agreement":
        text = f"model and {text}"
    if extracted:
        text += f", {', '.join(extracted)} extracted"
    return text


# entries of the table

@dataclass
class Entry:
    row: Row
    place: str
    figures: list
    folders: list
    source: str = ""
    missing: str = ""

    def worst(self):
        return min(self.figures, key=lambda figure: self.row.margin(figure.value))


def expected_places(row):
    """Corner and conditions of each figure that a row asks for."""
    keys = list(row.at)
    values = [row.at[key] if isinstance(row.at[key], list) else [row.at[key]] for key in keys]
    for corner in row.corners:
        for combination in itertools.product(*values):
            yield corner, {key: float(value) for key, value in zip(keys, combination)}


def place_text(corner, at):
    return " ".join([corner] + [f"{key}={number(value)}" for key, value in at.items()])


def entries_of(config, out, figures, status, pending):
    """Every row at every corner, each with its figures or the reason it has none."""
    by_row = {}
    for figure in figures:
        by_row.setdefault(figure.row, []).append(figure)
    known = {row.name for row in config.rows}
    strangers = sorted(set(by_row) - known)
    if strangers:
        raise DatasheetError(f"{out}/spec/values.csv holds rows that {config.name}'s configuration lacks: {strangers}")
    entries = []
    for row in config.rows:
        if row.label not in status:
            raise DatasheetError(f"{out}/spec/table.md has no line for row {row.name}")
        found = by_row.get(row.name, [])
        for corner, at in expected_places(row):
            here = [figure for figure in found if figure.corner == corner and figure.at == at]
            entry = Entry(row, place_text(corner, at), here, [])
            tags = [figure.sample for figure in here]
            if len(tags) != len(set(tags)):
                raise DatasheetError(f"{out}/spec/values.csv holds {row.name} at {entry.place} twice")
            if here:
                for figure in here:
                    entry.folders += run_folders(out, row, figure)
                worst = entry.worst()
                entry.source = source(row, worst, run_folders(out, row, worst)[0])
                if row.samples and not row.statistic and len(here) != row.samples:
                    entry.missing = f"{row.samples - len(here)} of {row.samples} samples not run"
            else:
                reason = pending_reason(pending, config.name, row.name)
                entry.missing = "pending" if reason is not None else "not run"
            entries.append(entry)
        placed = {(entry.place) for entry in entries if entry.row is row}
        for figure in found:
            if place_text(figure.corner, figure.at) not in placed:
                raise DatasheetError(f"{row.name} has a figure at {figure.where}, a place it does not ask for")
    return entries


def number(value, digits=5):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def figure_text(entry):
    if not entry.figures:
        return entry.missing
    row = entry.row
    worst = entry.worst()
    unit = f" {row.unit}" if row.unit else ""
    if len(entry.figures) == 1:
        text = f"{number(worst.value)}{unit}"
        if worst.statistic:
            text += f" ({worst.statistic} of {len(entry.folders)} samples)"
    else:
        values = [figure.value for figure in entry.figures]
        text = (f"{number(worst.value)}{unit} at sample {worst.sample} "
                f"({len(values)} samples, {number(min(values))} to {number(max(values))})")
    if entry.missing:
        text += f", {entry.missing}"
    return text


def project_path(path, top):
    """A path as the project names it, from the root of the checkout that holds it, never the machine's."""
    try:
        return Path(path).resolve().relative_to(Path(top).resolve()).as_posix()
    except ValueError:
        raise DatasheetError(f"{path} is not inside the checkout {top}") from None


def run_text(entry, top):
    if not entry.folders:
        return ""
    paths = [project_path(folder, top) for folder in entry.folders]
    if len(paths) == 1:
        return paths[0]
    stem = re.sub(r"_\d+$", "", paths[0])
    if all(re.fullmatch(re.escape(stem) + r"_\d+", path) for path in paths):
        return f"{stem}_1..{len(paths)}"
    return ", ".join(paths)


def state_text(row, status, pending):
    text = status[row.label]
    if pending_reason(pending, row.config, row.name) is not None:
        text += ", pending"
    return text


# plot inputs

def required(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the plot needs it")
    text = path.read_text()
    if not text.strip():
        raise DatasheetError(f"{path} is empty")
    return text


def read_table(path, columns, text=None, may_be_empty=()):
    """Numeric columns of a csv file with exactly the given header.

    A cell of a column in may_be_empty may be empty (a figure that has no value there, such as
    the DNL of the end codes); it reads as nan.
    """
    text = required(path) if text is None else text
    lines = [line for line in text.splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].split(",")]
    if header != columns:
        raise DatasheetError(f"{path}: header {header} is not {columns}")
    rows = []
    for number_line, line in enumerate(lines[1:], start=2):
        cells = line.split(",")
        if len(cells) != len(columns):
            raise DatasheetError(f"{path} line {number_line}: {len(cells)} fields, not {len(columns)}")
        empty = [name in may_be_empty and not cell.strip() for name, cell in zip(columns, cells)]
        try:
            values = [math.nan if blank else float(cell) for blank, cell in zip(empty, cells)]
        except ValueError:
            raise DatasheetError(f"{path} line {number_line}: {line!r} is not numbers") from None
        if not all(blank or math.isfinite(value) for blank, value in zip(empty, values)):
            raise DatasheetError(f"{path} line {number_line}: {line!r} is not finite")
        rows.append(values)
    if not rows:
        raise DatasheetError(f"{path} holds a header and no data")
    return {name: np.array(column) for name, column in zip(columns, zip(*rows))}


def read_sine(path):
    """Cycle count and codes of the model's coherent sine record."""
    lines = [line for line in required(path).splitlines() if line.strip()]
    first = lines[0].split(",")
    if len(first) != 2 or first[0].strip() != "cycles":
        raise DatasheetError(f"{path}: first line {lines[0]!r} is not 'cycles,N'")
    try:
        cycles = int(first[1])
    except ValueError:
        raise DatasheetError(f"{path}: cycle count {first[1]!r} is not an integer") from None
    body = lines[1:]
    if body and body[0].replace(" ", "") != "sample,code":
        body = ["sample,code"] + body
    table = read_table(path, ["sample", "code"], "\n".join(body))
    if not np.array_equal(table["sample"], np.arange(len(table["sample"]))):
        raise DatasheetError(f"{path}: samples are not numbered 0 to {len(table['sample']) - 1} in order")
    codes = table["code"]
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > LEVELS - 1):
        raise DatasheetError(f"{path}: codes must be integers from 0 to {LEVELS - 1}")
    if not 1 <= cycles < len(codes) / 2:
        raise DatasheetError(f"{path}: {cycles} cycles do not fit {len(codes)} samples")
    return cycles, codes


def worst_figure(entries, names):
    """Worst figure of the first of the named rows that has one, and the row."""
    for name in names:
        candidates = [(entry.row, figure) for entry in entries if entry.row.name == name
                      for figure in entry.figures]
        if candidates:
            return min(candidates, key=lambda pair: pair[0].margin(pair[1].value))
    return None, None


def gather_plots(entries, out, config):
    """Everything each plot draws, read and checked before anything is written."""
    plots = {}
    row, figure = worst_figure(entries, ["sndr", "sndr_stretch"])
    if figure:
        folder = run_folders(out, row, figure)[0]
        cycles, codes = read_sine(folder / "model_sine.csv")
        record = sndr_db(codes, cycles)
        if abs(record - figure.value) > 0.1:
            raise DatasheetError(
                f"{folder / 'model_sine.csv'} gives {record:.2f} dB, values.csv {figure.value:.2f} dB at "
                f"{figure.where}: the record is not the one of that figure")
        parameters = read_parameters(folder / "model_params.csv")
        plots["spectrum"] = dict(figure=figure, folder=folder, cycles=cycles, codes=codes,
                                 parameters=parameters)
    row, figure = worst_figure(entries, ["dnl_stretch"])
    if figure:
        folder = run_folders(out, row, figure)[0]
        histogram = read_table(folder / "model_hist.csv", ["code", "hits", "dnl_lsb", "inl_lsb"],
                               may_be_empty=("dnl_lsb", "inl_lsb"))
        plots["linearity"] = dict(figure=figure, folder=folder, histogram=histogram, limit=row.maximum)
    agreement = [entry for entry in entries if entry.row.name == "model_agreement" and entry.figures]
    if agreement:
        corners = {}
        for entry in agreement:
            folder = run_folders(out, entry.row, entry.figures[0])[0]
            table = read_table(folder / "model_agreement.csv", ["vdiff_v", "transistor_code", "model_code"])
            corners[entry.place] = dict(folder=folder, table=table, figure=entry.figures[0].value)
        plots["agreement"] = dict(corners=corners, limit=agreement[0].row.maximum)
    row, figure = worst_figure(entries, ["wake_time"])
    if figure:
        folder = run_folders(out, row, figure)[0]
        path = folder / "wake.raw"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: the plot needs it")
        try:
            plots["wake"] = wake_trace(read_raw(path), float(config.corners[figure.corner]["vdd"]), figure.value)
        except (RawError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        plots["wake"].update(figure=figure, folder=folder)
    return plots


def read_parameters(path):
    text = required(path)
    reader = csv.reader(io.StringIO(text))
    header = next(reader)
    if [cell.strip() for cell in header] != ["name", "value", "unit"]:
        raise DatasheetError(f"{path}: header {header} is not ['name', 'value', 'unit']")
    parameters = []
    for line, record in enumerate(reader, start=2):
        if not record:
            continue
        if len(record) != 3:
            raise DatasheetError(f"{path} line {line}: {len(record)} fields, not 3")
        try:
            value = float(record[1])
        except ValueError:
            raise DatasheetError(f"{path} line {line}: value {record[1]!r} is not a number") from None
        parameters.append((record[0].strip(), value, record[2].strip()))
    if not parameters:
        raise DatasheetError(f"{path} holds a header and no parameter")
    return parameters


def wake_trace(vectors, vdd, wake_ns):
    """Waveforms around the last power-down release, and the codes read after it."""
    time = signal(vectors, "time")
    releases = crossings(time, signal(vectors, "pd_source"), vdd / 2, rising=False)
    if not len(releases):
        raise DatasheetError("wake.raw holds no power-down release")
    release = releases[-1]
    bits = [signal(vectors, f"dout{i}") for i in range(10)]
    read_times, codes = read_codes(time, bits, signal(vectors, "drdy"), vdd)
    start, stop = release - 100e-9, release + wake_ns * 1e-9 + 1100e-9
    window = (time >= start) & (time <= stop)
    shown = (read_times > release) & (read_times <= stop)
    return dict(
        nanoseconds=(time[window] - release) * 1e9,
        pd=signal(vectors, "pd_source")[window], drdy=signal(vectors, "drdy")[window],
        vcm=signal(vectors, "xadc.xcore.vcm")[window],
        word=sum((bit[window] > vdd / 2).astype(int) << index for index, bit in enumerate(bits)),
        read_ns=(read_times[shown] - release) * 1e9, codes=codes[shown])


# plots

def save(figure, path):
    from PIL import Image, PngImagePlugin

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=PLOT_DPI, format="png")
    buffer.seek(0)
    # a palette of 64 colours keeps a noisy curve's picture small
    picture = Image.open(buffer).convert("RGB").quantize(colors=64)
    note = PngImagePlugin.PngInfo()
    note.add_text("Comment", f"generated by {GENERATOR} (make datasheet)")
    picture.save(path, format="png", optimize=True, pnginfo=note)


def draw_spectrum(plot, path, pyplot):
    codes = plot["codes"]
    size = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / size ** 2
    power[1:] *= 2
    if size % 2 == 0:
        power[-1] /= 2
    full_scale = (LEVELS / 2) ** 2 / 2
    dbfs = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    bins = np.arange(len(power))
    axes.plot(bins[1:], dbfs[1:], linewidth=0.6, color="tab:blue")
    axes.plot([plot["cycles"]], [dbfs[plot["cycles"]]], "o", color="tab:red", markersize=4)
    axes.set_xlim(0, len(power) - 1)
    axes.set_ylim(max(-160, dbfs[1:].min() - 5), 5)
    axes.set_xlabel(f"bin ({size} samples, signal at bin {plot['cycles']})")
    axes.set_ylabel("dBFS")
    axes.set_title(f"model, {plot['figure'].where}: SNDR {plot['figure'].value:.2f} dB", fontsize=10)
    axes.grid(linewidth=0.3)
    save(figure, path)


def draw_linearity(plot, path, pyplot):
    histogram = plot["histogram"]
    figure, (dnl, inl) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    dnl.plot(histogram["code"], histogram["dnl_lsb"], linewidth=0.6, color="tab:blue")
    inl.plot(histogram["code"], histogram["inl_lsb"], linewidth=0.6, color="tab:green")
    if plot["limit"] is not None:
        for level in (-plot["limit"], plot["limit"]):
            dnl.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    dnl.set_ylabel("DNL (LSB)")
    inl.set_ylabel("INL (LSB)")
    inl.set_xlabel("code")
    inl.set_xlim(0, LEVELS - 1)
    dnl.set_title(f"model, {plot['figure'].where}: largest |DNL| {plot['figure'].value:.3f} LSB", fontsize=10)
    for axes in (dnl, inl):
        axes.grid(linewidth=0.3)
    save(figure, path)


def draw_agreement(plot, path, pyplot):
    figure, (codes, difference) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True,
                                                  gridspec_kw={"height_ratios": [3, 2]})
    places = list(plot["corners"])
    for index, place in enumerate(places):
        table = plot["corners"][place]["table"]
        shift = (index - (len(places) - 1) / 2) * 0.012
        codes.plot(table["vdiff_v"], table["transistor_code"], "o", markersize=5, fillstyle="none",
                   label="transistors" if index == 0 else None, color="tab:blue")
        codes.plot(table["vdiff_v"], table["model_code"], "x", markersize=4,
                   label="model" if index == 0 else None, color="tab:orange")
        difference.plot(table["vdiff_v"] + shift, table["model_code"] - table["transistor_code"], "o",
                        markersize=3, label=place)
    if plot["limit"] is not None:
        for level in (-plot["limit"], plot["limit"]):
            difference.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, loc="upper left")
    difference.set_ylabel("model - transistors\n(LSB)", fontsize=8)
    difference.set_xlabel("differential input (V)")
    difference.legend(fontsize=7, ncol=len(places), loc="lower right")
    for axes in (codes, difference):
        axes.grid(linewidth=0.3)
    codes.set_title("codes of the eight DC inputs of tran", fontsize=10)
    save(figure, path)


def draw_wake(plot, path, pyplot):
    nanoseconds = plot["nanoseconds"]
    valid = plot["figure"].value
    figure, (logic, vcm, code) = pyplot.subplots(3, 1, figsize=(6.4, 4.4), sharex=True)
    logic.plot(nanoseconds, plot["pd"], linewidth=0.8, label="PD")
    logic.plot(nanoseconds, plot["drdy"], linewidth=0.8, label="DRDY")
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center right")
    vcm.plot(nanoseconds, plot["vcm"], linewidth=0.8, color="tab:green")
    vcm.set_ylabel("VCM (V)")
    code.plot(nanoseconds, plot["word"], linewidth=0.8, color="tab:purple", label="DOUT")
    code.plot(plot["read_ns"], plot["codes"], "o", markersize=3, color="tab:red", label="read at DRDY")
    for when, value in zip(plot["read_ns"], plot["codes"]):
        code.annotate(str(value), (when, value), textcoords="offset points", xytext=(3, -10), fontsize=7)
    code.set_ylim(-40, LEVELS + 40)
    code.set_ylabel("DOUT")
    code.set_xlabel("time from PD release (ns)")
    code.legend(fontsize=7, loc="center left")
    for axes in (logic, vcm, code):
        axes.axvline(valid, color="tab:red", linewidth=0.6, linestyle="--")
        axes.grid(linewidth=0.3)
    logic.set_title(f"wake at {plot['figure'].where}: first valid code {valid:.1f} ns after release",
                    fontsize=10)
    save(figure, path)


DRAW = {"spectrum": draw_spectrum, "linearity": draw_linearity, "agreement": draw_agreement,
        "wake": draw_wake}


# text

MACRO = """\
reecap is a 10-bit, 2 MS/s fully differential successive-approximation ADC, a hard macro on IHP SG13G2
at 1.2 V built from sg13_lv MOS devices, cap_cmim capacitors and rppd resistors. It digitises rail voltages
for a power-management chip that sleeps it between readings: a code is valid within 1 µs of power-down
release, and asleep it draws leakage only.

Each side of the input has a bottom-plate-sampled, binary-weighted charge-scaling DAC with a dummy unit,
and its input switches are NMOS devices whose gates are driven by one bootstrap circuit a side. The top
plates are held at VCM, one third of VDD from a decoupled rppd divider, while the bottom plates track the
input. A PMOS-input latched comparator decides each bit, and a SystemVerilog controller runs the
conversion: 11 cycles of the 22 MHz clock, one to track and ten bit trials from the MSB. The bias cell
and the divider are gated off in power-down."""

PINS = [
    ("VINP, VINN", "in", "differential input, ±1.0 V full scale at 0.5 V common mode"),
    ("VREF", "in", "1.0 V reference"),
    ("IBIAS", "in", "10 µA bias current"),
    ("CLK", "in", "22 MHz conversion clock"),
    ("PD", "in", "power-down, high asserts asynchronously, release synchronised to CLK"),
    ("DOUT[9:0]", "out", "output code, offset binary"),
    ("DRDY", "out", "high for one cycle when DOUT holds a new code"),
    ("VDD, VSS", "supply", "1.08 V to 1.32 V"),
]

PINS_NOTE = """\
DOUT is valid from one DRDY pulse to the next while PD is low. PD clears DOUT and DRDY at once, so a
code must be captured before PD is raised. The release of PD may come at any time: it reaches the
controller through two flip-flops on CLK, and the first DRDY follows at the 18th rising edge of CLK
after it, within 20 clock cycles. The ideal code is floor(512·Vdiff/VREF + 512), clipped to 0 to 1023."""

CONDITIONS = [
    ("supply VDD", "1.08", "1.2", "1.32", "V"),
    ("temperature", "-40", "27", "125", "°C"),
    ("reference VREF", "", "1.0", "", "V"),
    ("bias current into IBIAS", "", "10", "", "µA"),
    ("clock CLK", "", "22", "", "MHz"),
    ("conversion rate", "", "2", "", "MS/s"),
    ("differential input", "-1.0", "", "1.0", "V"),
    ("input common mode", "", "0.5", "", "V"),
]

CONDITIONS_NOTE = """\
In the testbenches VREF comes through 200 Ω, each input through 100 Ω from a source at 0.5 V common mode,
IBIAS from its own source, and CLK with 100 ps edges. Power excludes the controller and the bias
current; offset is taken before trim, since the macro has no trim."""


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            text = str(cell).replace("\n", " ") or " "
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}")
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def row_kind(row):
    if row.stretch:
        return "stretch"
    return "locked" if row.locked else "own"


@dataclass
class Run:
    config: Config
    out: Path
    report: dict
    entries: list
    status: dict
    commit: dict
    finished: datetime.datetime

    def path(self, path):
        """path from the root of the checkout that holds this run, such as build/signoff/reecap/..."""
        return project_path(path, self.commit["checkout"])


def load_run(project, out_root, name):
    config = load_config(project, f"signoff/{name}.toml")
    out = out_root / name
    if not out.is_dir():
        raise DatasheetError(f"{out} is missing: run signoff on signoff/{name}.toml first")
    report = read_report(out / "report.json")
    figures = read_values(out / "spec" / "values.csv")
    status = read_status(out / "spec" / "table.md")
    pending = read_pending(project / "signoff" / "pending")
    entries = entries_of(config, out, figures, status, pending)
    commit = run_commit(out, report["inputs"])
    finished = datetime.datetime.fromtimestamp((out / "report.json").stat().st_mtime, datetime.timezone.utc)
    return Run(config, out, report, entries, status, commit, finished), pending


def summary_rows(runs, pending):
    rows = []
    for run in runs:
        for row in run.config.rows:
            entries = [entry for entry in run.entries if entry.row is row]
            measured = [entry for entry in entries if entry.figures]
            if measured:
                worst = min(measured, key=lambda entry: row.margin(entry.worst().value))
                figure = f"{number(worst.worst().value)} {row.unit}".strip()
                where = worst.worst().where
                sources = sorted({entry.source for entry in measured})
                source_text = "; ".join(sources)
            else:
                reason = pending_reason(pending, run.config.name, row.name)
                figure = "not run" if reason is None else f"pending: {reason}"
                where, source_text = "", ""
            corners = ", ".join(dict.fromkeys(entry.place for entry in entries))
            name = row.name if run.config.name == "reecap" else f"{row.name} ({run.config.name})"
            rows.append([name, row_kind(row), row.limit_text(), figure, where, corners, source_text,
                         state_text(row, run.status, pending)])
    return rows


def duration(seconds):
    return f"{seconds:.0f} s" if seconds < 120 else f"{seconds / 60:.0f} minutes"


def run_origin(runs, ran):
    """Which run, by commit and by what ran, with the run folders from the checkout's root."""
    commits = list(dict.fromkeys(run.commit["commit"][:7] for run in runs))
    folders = ", ".join(run.path(run.out) for run in runs)
    return f"the sign-off run of commit {' and '.join(commits)} made by {ran} ({folders})"


def datasheet_text(runs, pending, plots, drawn, ran=RAN_DEFAULT):
    top = runs[0]
    lines = [f".. generated by {GENERATOR} (make datasheet) from {run_origin(runs, ran)};",
             "   edit the generator, not this file.", ""]
    lines += ["=================", "reecap datasheet", "=================", ""]
    lines += MACRO.splitlines() + [""]

    lines += heading("Pins", "=")
    lines += list_table(["pin", "direction", "function"], [list(pin) for pin in PINS], [20, 12, 68])
    lines += PINS_NOTE.splitlines() + [""]

    lines += heading("Operating conditions", "=")
    lines += list_table(["quantity", "least", "typical", "greatest", "unit"], [list(c) for c in CONDITIONS])
    lines += CONDITIONS_NOTE.splitlines() + [""]
    corners = runs[0].config.corners
    lines += ["Every figure below is simulated at these corners of process, supply and temperature:", ""]
    lines += list_table(
        ["corner", "MOS", "VDD (V)", "temperature (°C)", "resistors, capacitors", "VREF (V)"],
        [[name, corner["process"], number(corner["vdd"]), number(corner["temp"]),
          corner.get("res", "typical"), number(corner.get("params", {}).get("vref", 1.0))]
         for name, corner in corners.items()])

    lines += heading("Performance", "=")
    lines += [
        "Each row is held to the limit shown by the sign-off run described under \"The run\". The figure",
        "is the worst over the corners named. Locked rows hold the specification's limits, own rows",
        "are the project's, and stretch rows gate nothing. The source says whether a figure comes from",
        "the model, the schematic or the extracted layout: it is the netlist column of the run's figures,",
        "and \"extracted\" names a cell whose run folder holds its netlist extracted by Magic.",
        STATE_NOTE, ""]
    lines += list_table(["row", "kind", "limit", "worst figure", "at", "corners", "source", "state"],
                        summary_rows(runs, pending))

    lines += heading("Figures at every corner", "-")
    lines += ["A row whose figure is missing at a corner says \"not run\", or \"pending\" where the pending",
              "list holds it (its reason is under \"Open items\"). The run column is the run folder, from",
              "the root of the checkout that holds the run.", ""]
    table = []
    for run in runs:
        for entry in run.entries:
            table.append([entry.row.name if run.config.name == "reecap" else f"{entry.row.name} ({run.config.name})",
                          entry.place, figure_text(entry), entry.row.limit_text(), entry.source,
                          run_text(entry, run.commit["checkout"])])
    lines += list_table(["row", "corner", "figure", "limit", "source", "run"], table, [16, 12, 26, 14, 14, 18])

    lines += heading("Curves", "=")
    captions = {
        "spectrum": "Spectrum of the model's coherent sine record near Nyquist at the sample with the lowest "
                    "SNDR, one-sided, in dB below a full-scale sine, against FFT bin.",
        "linearity": "DNL and INL by code density of the model at the sample with the largest DNL.",
        "agreement": "Codes of the model against the transistor codes for the eight DC inputs of tran, "
                     "at each corner, with the row's limit dashed.",
        "wake": "Wake-up on transistors at the corner with the longest wake time: PD, DRDY, VCM and the "
                "codes read at each DRDY, from PD release; the dashed line is the first valid code.",
    }
    sources = {
        "spectrum": lambda plot: top.path(plot["folder"] / "model_sine.csv"),
        "linearity": lambda plot: top.path(plot["folder"] / "model_hist.csv"),
        "agreement": lambda plot: ", ".join(top.path(corner["folder"] / "model_agreement.csv")
                                            for corner in plot["corners"].values()),
        "wake": lambda plot: top.path(plot["folder"] / "wake.raw"),
    }
    reasons = {"spectrum": "sndr", "linearity": "dnl_stretch", "agreement": "model_agreement",
               "wake": "wake_time"}
    for key, filename in PLOTS.items():
        if key in drawn:
            lines += [f".. figure:: {filename}", "", f"   {captions[key]} Drawn from {sources[key](plots[key])}.", ""]
        else:
            lines += [f"No plot of {key}: row {reasons[key]} has no figure in this run.", ""]
    lines += [f".. figure:: {LAYOUT_PICTURE}", "",
              "   The comparator core's layout (input pair, mirror and both latches), drawn by "
              "layout/comp_core.py; the picture is made by layout/picture.py (make layout).", ""]

    spectrum = plots.get("spectrum")
    if spectrum:
        lines += heading("Model parameters", "=")
        lines += [f"The model's parameters at {spectrum['figure'].where}, from the block simulations of that",
                  f"corner and sample ({top.path(spectrum['folder'] / 'model_params.csv')}):", ""]
        lines += list_table(["name", "value", "unit"],
                            [[name, f"{value:.6g}", unit] for name, value, unit in spectrum["parameters"]])

    lines += heading("Open items", "=")
    items = [[key, reason] for key, reason in pending]
    if items:
        lines += ["The project's pending list at generation time:", ""]
        lines += list_table(["item", "reason"], items, [25, 75])
    else:
        lines += ["The pending list is empty.", ""]

    lines += heading("The run", "=")
    lines += [f"What ran: {ran}. The run folders, from the root of the checkout that holds them: "
              f"{', '.join(run.path(run.out) for run in runs)}.", ""]
    for run in runs:
        report, commit = run.report, run.commit
        spec = report["checks"].get("spec", {})
        checks = ", ".join(f"{name} {check['status']}" for name, check in report["checks"].items()
                           if check["status"] != "n/a")
        head = ("the HEAD of the checkout that holds the run folder" if commit["is_head"]
                else "the newest commit of the checkout that holds the run folder whose files match, "
                     "not its HEAD")
        untracked = (f" The built file{'s' if len(commit['untracked']) > 1 else ''} "
                     f"{', '.join(commit['untracked'])} {'are' if len(commit['untracked']) > 1 else 'is'} "
                     "not tracked, so not compared." if commit["untracked"] else "")
        lines += [f"``signoff run signoff/{run.config.name}.toml`` (signoff {report['version']}) ended "
                  f"{run.finished:%Y-%m-%d %H:%M} UTC, the time its report.json was written, with the verdict "
                  f"{report['verdict']} (checks: {checks}; the spec check took "
                  f"{duration(spec.get('seconds', 0))}). The commit is {commit['commit'][:7]}, {head}: "
                  f"the sha256 of each of the {len(commit['compared'])} tracked inputs that report.json "
                  f"lists matches that commit.{untracked} The commit is taken from the run's own inputs, "
                  "not from the checkout at generation time.", ""]
        if report.get("not_run"):
            lines += [f"Not run in {run.config.name}: {', '.join(map(str, report['not_run']))}.", ""]
    return "\n".join(lines).rstrip() + "\n"


def readme_text(runs, pending, ran=RAN_DEFAULT):
    run = runs[0]
    verdicts = ", ".join(f"{other.config.name} {other.report['verdict']}" for other in runs)
    lines = [README_START,
             f"Written by `make datasheet` ({GENERATOR}) from {run_origin(runs, ran)}; "
             f"verdicts {verdicts}, finished {run.finished:%Y-%m-%d %H:%M} UTC. Each figure is the worst "
             "over the corners named; doc/datasheet.rst has every corner, the run folders and the open items.",
             "",
             STATE_NOTE,
             "",
             "| row | kind | limit | worst figure | at | corners | source | state |",
             "|---|---|---|---|---|---|---|---|"]
    for cells in summary_rows(runs, pending):
        lines.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |")
    lines.append(README_END)
    return "\n".join(lines)


def replace_results(readme, block):
    text = readme.read_text() if readme.is_file() else None
    if text is None:
        raise DatasheetError(f"{readme} is missing")
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == README_START]
    ends = [index for index, line in enumerate(lines) if line.strip() == README_END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"{readme} needs one line {README_START} and, below it, one line {README_END}")
    return "\n".join(lines[:starts[0]] + [block] + lines[ends[0] + 1:])


def generate(project, out_root, doc, readme, ran=RAN_DEFAULT):
    project, out_root, doc = Path(project), Path(out_root), Path(doc)
    runs = []
    pending = []
    for name in CONFIGURATIONS:
        run, pending = load_run(project, out_root, name)
        runs.append(run)
    picture = doc / LAYOUT_PICTURE
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing: make layout draws it")
    plots = gather_plots(runs[0].entries, runs[0].out, runs[0].config)
    readme_new = replace_results(Path(readme), readme_text(runs, pending, ran))

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    doc.mkdir(parents=True, exist_ok=True)
    drawn = []
    for key, filename in PLOTS.items():
        path = doc / filename
        if key in plots:
            DRAW[key](plots[key], path, pyplot)
            pyplot.close("all")
            drawn.append(key)
        elif path.exists():
            path.unlink()
    text = datasheet_text(runs, pending, plots, drawn, ran)
    (doc / "datasheet.rst").write_text(text)
    Path(readme).write_text(readme_new)
    return drawn


def main(arguments=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.rst, its plots and the README's results")
    parser.add_argument("--signoff-out", default="build/signoff",
                        help="folder holding the runs reecap and comp_core (default build/signoff)")
    parser.add_argument("--project", default=".", help="project root, for signoff/ (default .)")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet and its plots")
    parser.add_argument("--readme", default="README.md", help="README with the results markers")
    parser.add_argument("--ran", default=RAN_DEFAULT,
                        help=f"what made the run, in words for the texts (default {RAN_DEFAULT!r}); "
                             ".ci/run passes '.ci/run'")
    options = parser.parse_args(arguments)
    try:
        if not options.ran.strip() or "\n" in options.ran:
            raise DatasheetError("--ran needs a one-line label of what made the run")
        drawn = generate(options.project, options.signoff_out, options.doc, options.readme, options.ran.strip())
    except (DatasheetError, RawError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {options.doc}/datasheet.rst, plots {', '.join(drawn) or 'none'}, "
          f"and the results of {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
