"""The real-number model of reecap: its parameters from block simulations, its runs, its bench.

The model is rtl/sar_ctrl.sv around model/adc_analog.sv, built once by `make model` into
build/model/. The `model` bench (python3 -m reecap.model) runs the block simulations of its corner
and sample, then the model, and prints sndr_db, sndr_lp_db (the 500 kS/s low-power range),
dnl_lsb, inl_lsb and dc_code_1..8.
"""

import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks
from .blocks import ROOT, BlockError
from .density import dnl_inl, histogram, middle_hits, worst
from .spectrum import sndr_db

MODEL = ROOT / "build" / "model" / "model"
LEVELS = 1024
TRAN_INPUTS = (-0.9, 0.9, -0.642857, 0.642857, -0.385714, 0.385714, -0.128571, 0.128571)
SINE_SAMPLES, SINE_CYCLES, SINE_DBFS = 4096, 2047, -0.5
SINE_LP_SAMPLES, SINE_LP_CYCLES, SINE_LP_DBFS = 4096, 2047, -0.5
# the low-power record's seed is 3 seed + 1 moved by this, apart from every normal-range seed
# (3 seed + 1 to 3 seed + 3) of any sample seed under 3e8, and within a 32-bit integer
LP_SEED_OFFSET = 1 << 30
HIST_SAMPLES, HIST_CYCLES, HIST_OVERDRIVE = 262144, 31337, 1.01
MIDDLE_HITS = 100
DC_REPEAT = 2

UNITS = {"c_par_p": "F", "c_par_n": "F", "vcm": "V", "vref_source": "V", "r_ref": "ohm",
         "i_ref": "A", "tau_ref": "s", "temperature": "K", "v_os": "V", "sigma_c": "V",
         "t_int": "s", "kick_common": "V", "kick_array": "V"}
UNITS.update({f"c_{side}{arm}": "F" for side in "pn" for arm in range(blocks.ARMS)})
TABLES = {"tau_trk": ("V", "s"), "leak_p": ("V", "A"), "leak_n": ("V", "A")}
NOTES = {"sigma_c": " (estimate from .noise)", "v_os": " (added to the input; search)",
         "i_ref": " (settled, before the decision)", "t_int": " (integration time)",
         "kick_array": " (per unit of P less N array share on VREF)"}


class ModelError(RuntimeError):
    pass


def corner_of(header):
    """Temperature, vdd and vref that the header sets."""
    text = Path(header).read_text()
    found = {}
    for name, pattern in (("temp", r"^\.temp\s+(\S+)"), ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"),
                          ("vref", r"^\.param\s+vref\s*=\s*(\S+)")):
        match = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
        if len(match) != 1:
            raise ModelError(f"header {header}: {name} set {len(match)} times")
        found[name] = float(match[0])
    return found


def block_parameters(work, header, netlist):
    """Parameters of the model from block simulations run in the folder work.

    header and netlist are the files that signoff gives a command bench ($SIGNOFF_HEADER with
    the corner's .lib lines, .temp, vdd and vref, and for a sample its mismatch libraries and
    seed; $SIGNOFF_NETLIST with the cells). Returns a dict of floats in SI units (each arm's
    capacitance c_p0..c_p10 and c_n0..c_n10, arm 10 the dummy; c_par_p, c_par_n; vcm; i_ref;
    tau_ref; v_os; sigma_c; t_int; kick_common; kick_array; vref_source; r_ref; temperature) and
    three tables as (n, 2) arrays on even grids: tau_trk (input voltage, tracking time constant),
    leak_p and leak_n (top-plate voltage, current leaving the plate). Raises BlockError when any
    simulation fails or any value was not measured in this run.

    ngspice needs the kit's OSDI models, which signoff's start-up file loads: a command bench gets
    it through SPICE_USERINIT_DIR; elsewhere, point that variable at a signoff run's spice folder.
    The decks run in five groups side by side.
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} is missing")
    corner = corner_of(header)
    parameters = {"vref_source": corner["vref"], "r_ref": blocks.VREF_RESISTOR,
                  "temperature": corner["temp"] + 273.15}

    # five groups side by side, each deck of its own files: a fault reruns this bench at every
    # corner and sample one run after another, so its time is the longest group's
    def passives():
        found = blocks.arrays(work, header, netlist)
        found.update(blocks.tracking(work, header, netlist))
        return found

    groups = (passives, lambda: blocks.reference(work, header, netlist, corner["vdd"]),
              lambda: blocks.comparator(work, header, netlist),
              lambda: blocks.kick_one(work, header, netlist, corner["vdd"], "a"),
              lambda: blocks.kick_one(work, header, netlist, corner["vdd"], "b"))
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        running = [pool.submit(group) for group in groups]
        found = [job.result() for job in running]
    for group in found[:3]:
        parameters.update(group)
    parameters.update(blocks.kick_split(found[3], found[4]))
    return parameters


def ideal_parameters(vref=1.0):
    """Parameters of an ideal converter: exact binary arms, no noise, offset, leakage or delay.

    The unit, the common mode and the parasitic are chosen so that every sum in the model is
    exact in binary floating point: an input on a DAC level compares as equal, as the SAR search
    defines it (reecap.codes.sar_code).
    """
    unit = 2.0 ** -49
    parameters = {f"c_{side}{arm}": unit * (1 if arm == blocks.DUMMY else 2 ** arm)
                  for side in "pn" for arm in range(blocks.ARMS)}
    parameters.update({"c_par_p": 0.0, "c_par_n": 0.0, "vcm": 0.0, "vref_source": vref,
                       "r_ref": blocks.VREF_RESISTOR, "i_ref": 0.0, "tau_ref": 1e-15,
                       "temperature": 0.0, "v_os": 0.0, "sigma_c": 0.0, "t_int": 2e-9,
                       "kick_common": 0.0, "kick_array": 0.0})
    flat = np.arange(blocks.LEAK_START, blocks.LEAK_STOP + blocks.LEAK_STEP / 2, blocks.LEAK_STEP)
    parameters["leak_p"] = np.column_stack([flat, np.zeros_like(flat)])
    parameters["leak_n"] = np.column_stack([flat, np.zeros_like(flat)])
    grid = np.arange(blocks.TRACK_START, blocks.TRACK_STOP + blocks.TRACK_STEP / 2, blocks.TRACK_STEP)
    parameters["tau_trk"] = np.column_stack([grid, np.zeros_like(grid)])
    return parameters


def parameter_rows(parameters):
    """(name, value, unit) of every parameter, tables point by point."""
    rows = []
    for name in sorted(UNITS, key=_order):
        rows.append((name, parameters[name], UNITS[name]))
    for name, (x_unit, y_unit) in TABLES.items():
        for x, y in parameters[name]:
            rows.append((f"{name}({x:+.3f} {x_unit})", y, y_unit))
    return rows


def _order(name):
    match = re.fullmatch(r"c_([pn])(\d+)", name)
    return (0, match.group(1), int(match.group(2))) if match else (1, name, 0)


def write_parameters(parameters, path):
    """The model's +params file: lines 'name x value'."""
    lines = []
    for name in UNITS:
        if name == "t_int":
            continue
        match = re.fullmatch(r"c_([pn])(\d+)", name)
        if match:
            lines.append(f"c_{match.group(1)} {match.group(2)} {float(parameters[name])!r}")
        else:
            lines.append(f"{name} 0 {float(parameters[name])!r}")
    for name in TABLES:
        for x, y in parameters[name]:
            lines.append(f"{name} {x:.6f} {float(y)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path, expected):
    """Codes of one model run, checked line by line; a short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["model", "reecap", str(expected)]:
        raise ModelError(f"{path.name}: missing or wrong header line")
    if len(lines) != expected + 2 or lines[-1].split() != ["end", str(expected)]:
        raise ModelError(f"{path.name}: {len(lines) - 2} lines of codes or no end line, {expected} expected")
    codes = np.empty(expected, dtype=int)
    for number, line in enumerate(lines[1:-1]):
        parts = line.split()
        if len(parts) != 3 or parts[0] != "code" or parts[1] != str(number) or not parts[2].isdigit():
            raise ModelError(f"{path.name}: line {number + 2} garbled: {line!r}")
        codes[number] = int(parts[2])
        if codes[number] > LEVELS - 1:
            raise ModelError(f"{path.name}: code {codes[number]} out of range")
    return codes


def run_model(parameters, work, name, seed, arguments, expected, lp=False, timeout=120):
    """One run of the built model, in the low-power range when lp is true; returns its codes."""
    if not MODEL.is_file():
        raise ModelError(f"{MODEL} is missing: run make model")
    work = Path(work)
    params = work / f"{name}_params.txt"
    output = work / f"{name}_codes.txt"
    write_parameters(parameters, params)
    if output.exists():
        output.unlink()
    command = [str(MODEL), f"+params={params}", f"+seed={seed}", f"+out={output}",
               f"+lp={1 if lp else 0}"] + arguments
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run {name} ran out of time") from None
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run {name} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    return read_codes(output, expected)


def model_codes(parameters, vdiffs, seed, work=None, conversions=None):
    """Model codes for differential DC inputs (V, common mode 0.5 V), one code an input.

    parameters is what block_parameters returns. Each input is converted conversions[i] times in a
    row (DC_REPEAT times when conversions is None), in the order given, and the last code of each
    input is returned, so that a bench's own schedule of levels is followed conversion for
    conversion; seed (an integer) seeds the model's kT/C and comparator noise. work is a folder for
    the run's files (a temporary folder when None). Raises ModelError when the model is not built or
    its output is incomplete.
    """
    vdiffs = [float(v) for v in vdiffs]
    if not vdiffs or not all(np.isfinite(vdiffs)):
        raise ModelError("need one or more finite inputs")
    conversions = [DC_REPEAT] * len(vdiffs) if conversions is None else [int(n) for n in conversions]
    if len(conversions) != len(vdiffs) or min(conversions) < 1:
        raise ModelError(f"{len(conversions)} conversion counts for {len(vdiffs)} inputs, each 1 or more")
    if work is None:
        with tempfile.TemporaryDirectory() as folder:
            return model_codes(parameters, vdiffs, seed, folder, conversions)
    work = Path(work)
    inputs = work / "dc_inputs.txt"
    inputs.write_text("".join(f"{v:.9f}\n" * n for v, n in zip(vdiffs, conversions)))
    codes = run_model(parameters, work, "dc", seed, ["+mode=dc", f"+inputs={inputs}", "+repeat=1"],
                      sum(conversions))
    return [int(codes[last]) for last in np.cumsum(conversions) - 1]


def sine_codes(parameters, work, seed, samples, cycles, amplitude, name, lp=False):
    """Codes of a coherent sine, sample k at k frames (500 ns, or 2 us with lp) from the first."""
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi)
    return run_model(parameters, work, name, seed,
                     ["+mode=sine", f"+samples={samples}", f"+cycles={cycles}",
                      f"+amplitude={amplitude:.9f}", f"+phase={phase:.9f}"], samples, lp)


def measure(parameters, work, seed):
    """Figures of the model and the records behind them."""
    full_scale = parameters["vref_source"]
    sine = sine_codes(parameters, work, 3 * seed + 1, SINE_SAMPLES, SINE_CYCLES,
                      full_scale * 10 ** (SINE_DBFS / 20), "sine")
    sndr = sndr_db(sine, SINE_CYCLES)
    overdriven = sine_codes(parameters, work, 3 * seed + 2, HIST_SAMPLES, HIST_CYCLES,
                            full_scale * HIST_OVERDRIVE, "histogram")
    hits = histogram(overdriven)
    if middle_hits(hits) < MIDDLE_HITS:
        raise ModelError(f"histogram holds {middle_hits(hits):.0f} hits a middle code, under {MIDDLE_HITS}")
    dnl, inl = dnl_inl(hits)
    dc = model_codes(parameters, TRAN_INPUTS, 3 * seed + 3, work)
    sine_lp = sine_codes(parameters, work, LP_SEED_OFFSET + 3 * seed + 1, SINE_LP_SAMPLES, SINE_LP_CYCLES,
                         full_scale * 10 ** (SINE_LP_DBFS / 20), "sine_lp", lp=True)
    sndr_lp = sndr_db(sine_lp, SINE_LP_CYCLES)
    return {"sndr_db": sndr, "sndr_lp_db": sndr_lp, "dnl_lsb": worst(dnl), "inl_lsb": worst(inl),
            "sine": sine, "sine_lp": sine_lp, "hits": hits, "dnl": dnl, "inl": inl, "dc": dc}


def write_records(folder, parameters, result):
    folder = Path(folder)
    for filename, cycles, record in (("model_sine.csv", SINE_CYCLES, result["sine"]),
                                     ("model_sine_lp.csv", SINE_LP_CYCLES, result["sine_lp"])):
        with open(folder / filename, "w") as out:
            out.write(f"cycles,{cycles}\n")
            out.writelines(f"{k},{c}\n" for k, c in enumerate(record))
    dnl, inl = result["dnl"], result["inl"]
    with open(folder / "model_hist.csv", "w") as out:
        out.write("code,hits,dnl_lsb,inl_lsb\n")
        for code in range(LEVELS):
            out.write(f"{code},{result['hits'][code]},{_cell(dnl[code])},{_cell(inl[code])}\n")
    with open(folder / "model_dc.csv", "w") as out:
        out.write("vdiff_v,code\n")
        out.writelines(f"{v},{c}\n" for v, c in zip(TRAN_INPUTS, result["dc"]))
    with open(folder / "model_params.csv", "w") as out:
        out.write("name,value,unit\n")
        out.writelines(f"{name},{value:.6e},{unit}\n" for name, value, unit in parameter_rows(parameters))


def _cell(value):
    return "" if not np.isfinite(value) else f"{value:.4f}"


def main():
    start = time.monotonic()
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not folder.is_dir() or not header or not netlist:
            raise ModelError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        work = folder / "blocks"
        work.mkdir(exist_ok=True)
        parameters = block_parameters(work, header, netlist)
        for name, value, unit in parameter_rows(parameters):
            print(f"parameter {name}: {value:.5e} {unit}{NOTES.get(name, '')}")
        blocks_done = time.monotonic()
        result = measure(parameters, work, seed)
        write_records(folder, parameters, result)
    except (ModelError, BlockError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"time: block simulations {blocks_done - start:.1f} s, model {time.monotonic() - blocks_done:.1f} s")
    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sndr_lp_db = {result['sndr_lp_db']:.3f}")
    print(f"dnl_lsb = {result['dnl_lsb']:.4f}")
    print(f"inl_lsb = {result['inl_lsb']:.4f}")
    for number, code in enumerate(result["dc"], start=1):
        print(f"dc_code_{number} = {code}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--ideal":
        write_parameters(ideal_parameters(), sys.argv[2])
        sys.exit(0)
    sys.exit(main())
