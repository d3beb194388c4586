"""Datasheet of the macro from the last sign-off run: doc/datasheet.rst, its plots and the README's results."""

import argparse
import re
import sys
from pathlib import Path

from .plots import DRAW, PLOTS, gather_plots
from .raw import RawError
from .signoff_run import (CONFIGURATIONS, GENERATOR, DatasheetError, load_run, number, pending_reason,
                          project_path, run_folders)

README_START = "<!-- results: written by make datasheet -->"
README_END = "<!-- end of results -->"
RAN_DEFAULT = "signoff run on each configuration"
STATE_NOTE = (
    'The state is signoff\'s: "met on the schematic" means that the row\'s configuration simulated '
    "some blocks from their schematic netlists, while the source column says whether the figure "
    "comes from the model, the schematic or the extracted comparator core.")
LAYOUT_PICTURE = "comp_core_layout.png"
CURVES = ["spectrum", "linearity", "agreement", "wake"]
# the low-power range's rows and the figure each reads; a row in the configuration shows its own
LOW_POWER = {
    "lp_codes": "wake.lp_code_err_lsb",
    "mode_change": "wake.mode_change_lsb",
    "lp_codes_tt": "lp.code_err_lsb",
    "lp_power": "lp.power_uw",
    "lp_wake": "lp.t_wake_ns",
    "sndr_lp": "model.sndr_lp_db",
    "sndr_lp_stretch": "model.sndr_lp_db",
}
# a sentence printed below the summary tables for each of these rows that the configuration holds
ROW_NOTES = {
    "pd_current": "pd_current counts the current of VDD alone. In power-down the bias cell's reference diode "
                  "stays on IBIAS, so the whole bias current keeps flowing into IBIAS, outside the row's "
                  "figure: the source of IBIAS is to be gated off in power-down.",
}
# what lp_power's bench prints apart, beside the row's figure, in its run folder's log
POWER_PARTS = [("vdd_power_uw", "VDD"), ("vref_power_uw", "VREF")]
BENCH_LOGS = ["command.log", "run.log"]


# entries as text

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


# text

MACRO = """\
reecap is a 10-bit, 2 MS/s fully differential successive-approximation ADC, a hard macro on IHP SG13G2
at 1.2 V built from sg13_lv MOS devices, cap_cmim capacitors and rppd resistors. It digitises rail voltages
for a power-management chip that sleeps it between readings: a code is valid within 1 µs of power-down
release. Asleep it draws leakage from VDD and VREF, while the bias current keeps flowing into IBIAS, so
the source of IBIAS is to be gated off in power-down.

Each side of the input has a bottom-plate-sampled, binary-weighted charge-scaling DAC with a dummy unit,
and its input switches are NMOS devices whose gates are driven by one bootstrap circuit a side. The top
plates are held at VCM, one third of VDD from a decoupled rppd divider, while the bottom plates track the
input. A PMOS-input latched comparator decides each bit, and a SystemVerilog controller runs the
conversion: 11 cycles of the 22 MHz clock, one to track and ten bit trials from the MSB. The bias cell's
mirror and the divider are gated off in power-down. With the pin LP high the macro converts at 500 kS/s
on the same clock, each frame idling 33 more cycles with the comparator off (see "Low-power range")."""

PINS = [
    ("VINP, VINN", "in", "differential input, ±1.0 V full scale at 0.5 V common mode"),
    ("VREF", "in", "1.0 V reference"),
    ("IBIAS", "in", "10 µA bias current; the bias cell's reference diode stays on IBIAS in power-down, so "
                    "the whole current keeps flowing into it until its source is gated off"),
    ("CLK", "in", "22 MHz conversion clock"),
    ("PD", "in", "power-down, high asserts asynchronously, release synchronised to CLK"),
    ("LP", "in", "high selects the 500 kS/s low-power range, taken at the start of a frame through two "
                 "flip-flops; the first frame that starts three or more clock edges after a change runs "
                 "in the new range"),
    ("DOUT[9:0]", "out", "output code, offset binary"),
    ("DRDY", "out", "high for one cycle when DOUT holds a new code"),
    ("VDD, VSS", "supply", "1.08 V to 1.32 V"),
]

PINS_NOTE = """\
DOUT is valid from one DRDY pulse to the next while PD is low. PD clears DOUT and DRDY at once, so a
code must be captured before PD is raised. Power-down raised during the MSB trial of a full-scale
conversion is not among the stress bench's cases and fails row stress_headroom by far more than its
worst figure under "Performance": the arm left on VREF floats while the top plate is pulled toward VCM,
and its plate rises above the supply (design review R26). The release of PD may come at any time: it
reaches the controller through two flip-flops on CLK, and the first DRDY follows at the 18th rising edge
of CLK after it, within 20 clock cycles, in either range. The ideal code is floor(512·Vdiff/VREF + 512),
clipped to 0 to 1023."""

CONDITIONS = [
    ("supply VDD", "1.08", "1.2", "1.32", "V"),
    ("temperature", "-40", "27", "125", "°C"),
    ("reference VREF", "", "1.0", "", "V"),
    ("bias current into IBIAS", "", "10", "", "µA"),
    ("clock CLK", "", "22", "", "MHz"),
    ("conversion rate, LP low", "", "2", "", "MS/s"),
    ("conversion rate, LP high", "", "0.5", "", "MS/s"),
    ("differential input", "-1.0", "", "1.0", "V"),
    ("input common mode", "", "0.5", "", "V"),
]

CONDITIONS_NOTE = """\
In the testbenches VREF comes through 200 Ω, each input through 100 Ω from a source at 0.5 V common mode,
IBIAS from its own source, and CLK, PD and LP with 50 ps edges in the whole-converter benches
(100 ps in the stress bench). Power excludes the controller and the bias current; offset is taken before trim, since the macro has no trim."""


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


def low_power(row):
    return row.config == "reecap" and row.name in LOW_POWER


def row_notes(runs, keep=lambda row: True):
    """The sentences of ROW_NOTES whose rows the configurations hold and `keep` takes."""
    names = {row.name for run in runs for row in run.config.rows if keep(row)}
    return [note for name, note in ROW_NOTES.items() if name in names]


def summary_rows(runs, pending, keep=lambda row: True):
    rows = []
    for run in runs:
        for row in run.config.rows:
            if not keep(row):
                continue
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


def corner_rows(runs, keep):
    rows = []
    for run in runs:
        for entry in run.entries:
            if keep(entry.row):
                name = entry.row.name if run.config.name == "reecap" else f"{entry.row.name} ({run.config.name})"
                rows.append([name, entry.place, figure_text(entry), entry.row.limit_text(), entry.source,
                             run_text(entry, run.commit["checkout"])])
    return rows


def printed_figure(folder, name):
    """A figure that a bench printed as 'name = number' in its logs, with the log; None where it is not."""
    found = []
    for filename in BENCH_LOGS:
        path = folder / filename
        if path.is_file():
            for text in re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", path.read_text(), re.MULTILINE):
                try:
                    found.append((float(text), path))
                except ValueError:
                    raise DatasheetError(f"{path}: {name} = {text!r} is not a number") from None
    if not found:
        return None
    if len({value for value, _ in found}) > 1:
        raise DatasheetError(f"{folder}: {name} printed {len(found)} times with different values")
    return found[0]


def power_parts(run):
    """VDD and VREF parts that lp_power's bench printed, at each place where the row has a figure."""
    lines = []
    for entry in run.entries:
        if entry.row.name != "lp_power" or not entry.figures:
            continue
        folder = run_folders(run.out, entry.row, entry.worst())[0]
        parts = []
        for name, supply in POWER_PARTS:
            printed = printed_figure(folder, name)
            if printed is None:
                parts.append(f"{supply} missing ({name} is not printed in {', '.join(BENCH_LOGS)} of "
                             f"{run.path(folder)})")
            else:
                parts.append(f"{supply} {number(printed[0])} µW ({run.path(printed[1])})")
        lines.append(f"lp_power at {entry.place}: {entry.row.bench} prints the power's parts apart, "
                     f"{' and '.join(parts)}.")
    return lines


def low_power_text(run, pending, plots, drawn):
    """The low-power range's section: its rows and figures, each with its run."""
    lines = heading("Low-power range", "-")
    lines += [
        "With LP high the macro converts at 500 kS/s on the same 22 MHz clock. Each frame is 44 cycles: one",
        "to track, ten bit trials, then 33 idle cycles in which the input switches stay off, the arms hold",
        "the last code and the comparator's clock and bias are off; the bias comes back with the track, one",
        "cycle before the first trial, so the sampling edge is the one of the 2 MS/s range. LP passes two",
        "flip-flops and is taken at a frame's first edge, so a frame never changes length once started and",
        "the first frame that starts three or more clock edges after a change runs in the new range. The wake",
        "frame after a power-down release is the same in both ranges: with LP high the first code comes 11",
        "cycles before the second, and every later code 44 cycles after the one before.", ""]
    configured = {row.name: row for row in run.config.rows if low_power(row)}
    absent = [f"{name} ({figure})" for name, figure in LOW_POWER.items() if name not in configured]
    if configured:
        lines += ["The range's rows, held by the same run as the rows above, with the figure each reads:", ""]
        rows = summary_rows([run], pending, low_power)
        for cells, row in zip(rows, configured.values()):
            cells.insert(1, row.figure)
        lines += list_table(["row", "figure", "kind", "limit", "worst figure", "at", "corners", "source", "state"],
                            rows)
        lines += ["Each of its figures at every corner, with its run folder:", ""]
        lines += list_table(["row", "corner", "figure", "limit", "source", "run"], corner_rows([run], low_power),
                            [16, 12, 26, 14, 14, 18])
        lines += power_parts(run)
        lines += [""] if lines[-1] else []
    if absent:
        lines += [f"Rows of the range not in the configuration of this run: {', '.join(absent)}.", ""]
    if "spectrum_lp" in drawn:
        plot = plots["spectrum_lp"]
        lines += [f".. figure:: {PLOTS['spectrum_lp']}", "",
                  "   Spectrum of the model's coherent sine record near the Nyquist frequency of the 500 kS/s "
                  "range (a sample every 44 clock cycles) at the sample with the lowest SNDR, one-sided, in dB "
                  "below a full-scale sine, against FFT bin. "
                  f"Drawn from {run.path(plot['folder'] / 'model_sine_lp.csv')}.", ""]
    else:
        lines += ["No plot of the low-power spectrum: row sndr_lp has no figure in this run.", ""]
    return lines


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
                        summary_rows(runs, pending, lambda row: not low_power(row)))
    notes = row_notes(runs, lambda row: not low_power(row))
    lines += [" ".join(notes), ""] if notes else []

    lines += heading("Figures at every corner", "-")
    lines += ["A row whose figure is missing at a corner says \"not run\", or \"pending\" where the pending",
              "list holds it (its reason is under \"Open items\"). The run column is the run folder, from",
              "the root of the checkout that holds the run.", ""]
    lines += list_table(["row", "corner", "figure", "limit", "source", "run"],
                        corner_rows(runs, lambda row: not low_power(row)), [16, 12, 26, 14, 14, 18])
    lines += low_power_text(top, pending, plots, drawn)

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
    for key in CURVES:
        filename = PLOTS[key]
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
    notes = row_notes(runs)
    lines += ["", " ".join(notes)] if notes else []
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
