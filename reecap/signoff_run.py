"""A sign-off run read and checked for the datasheet: its configuration, figures, states, report and
commit, and every row at every corner with its figures or the reason it has none."""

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
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# the program that writes the datasheet and its plots, as they name it
GENERATOR = "reecap/datasheet.py"
CONFIGURATIONS = ["reecap", "comp_core"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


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


def project_path(path, top):
    """A path as the project names it, from the root of the checkout that holds it, never the machine's."""
    try:
        return Path(path).resolve().relative_to(Path(top).resolve()).as_posix()
    except ValueError:
        raise DatasheetError(f"{path} is not inside the checkout {top}") from None


# the run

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
