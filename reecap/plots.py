"""Plots of the datasheet: what each draws, read from a sign-off run's folders and checked, and the
drawing."""

import csv
import io
import math

import numpy as np

from .bench import crossings, signal
from .codes import LEVELS, read_codes
from .raw import RawError, read_raw
from .signoff_run import GENERATOR, DatasheetError, run_folders
from .spectrum import sndr_db

PLOT_DPI = 100
PLOT_SIZE = (6.4, 3.6)
PLOTS = {
    "spectrum": "model_spectrum.png",
    "linearity": "model_dnl_inl.png",
    "agreement": "model_agreement.png",
    "wake": "wake_transient.png",
    "spectrum_lp": "model_spectrum_lp.png",
}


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


def sine_record(out, row, figure, filename):
    """Run folder, cycle count and codes of the model's sine record behind an SNDR figure."""
    folder = run_folders(out, row, figure)[0]
    cycles, codes = read_sine(folder / filename)
    record = sndr_db(codes, cycles)
    if abs(record - figure.value) > 0.1:
        raise DatasheetError(
            f"{folder / filename} gives {record:.2f} dB, values.csv {figure.value:.2f} dB at "
            f"{figure.where}: the record is not the one of that figure")
    return folder, cycles, codes


def gather_plots(entries, out, config):
    """Everything each plot draws, read and checked before anything is written."""
    plots = {}
    row, figure = worst_figure(entries, ["sndr", "sndr_stretch"])
    if figure:
        folder, cycles, codes = sine_record(out, row, figure, "model_sine.csv")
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
    row, figure = worst_figure(entries, ["sndr_lp", "sndr_lp_stretch"])
    if figure:
        folder, cycles, codes = sine_record(out, row, figure, "model_sine_lp.csv")
        plots["spectrum_lp"] = dict(figure=figure, folder=folder, cycles=cycles, codes=codes,
                                    title="model at 500 kS/s")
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
    axes.set_title(f"{plot.get('title', 'model')}, {plot['figure'].where}: SNDR {plot['figure'].value:.2f} dB",
                   fontsize=10)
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
        "wake": draw_wake, "spectrum_lp": draw_spectrum}
