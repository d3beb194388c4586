"""The tran bench as a command: the whole converter on transistors, then the model at the same corner.

The deck is benches/tran.sp behind the corner's header and the cells' netlist that signoff hands to a
command ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); the model's block simulations use the same two files, so
model and transistors share the corner, the passives and the extracted comparator core.
"""

import csv
import os
import subprocess
from pathlib import Path

import numpy as np

from . import model
from .bench import BenchError, emit, environment_value, main_guard, run_folder
from .blocks import BlockError
from .tran import CONVERSIONS, measure

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "tran.sp"
MODEL_SEED = 1


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set: run the bench through signoff")
    path = Path(text)
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which is missing")
    return path


def write_deck(folder, header, netlist, bench=BENCH, root=ROOT):
    """The bench's deck with the corner's header and the cells' netlist in front of its own lines."""
    lines = Path(bench).read_text().replace("$ROOT", str(root)).splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{bench} has no title line")
    deck = Path(folder) / f"{Path(bench).stem}_adc.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n")
    return deck


def run_ngspice(deck, log_name="ngspice.log"):
    """Run one deck in its folder; any ngspice error fails the bench."""
    log = deck.parent / log_name
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {detail} (see {log})")
    return log


def write_agreement(folder, inputs, transistor, model):
    with open(Path(folder) / "model_agreement.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["vdiff_v", "transistor_code", "model_code"])
        for value, mine, theirs in zip(inputs, transistor, model):
            writer.writerow([f"{value:.6f}", int(mine), int(theirs)])


def model_error_lsb(transistor, model):
    """Largest code difference; a code missing on either side fails."""
    transistor = np.asarray(transistor)
    model = np.asarray(model)
    if transistor.ndim != 1 or transistor.size == 0:
        raise BenchError("no transistor codes to compare")
    if model.shape != transistor.shape:
        raise BenchError(f"{model.size} model codes against {transistor.size} transistor codes")
    for name, codes in (("transistor", transistor), ("model", model)):
        if codes.dtype.kind not in "iu" or np.any(codes < 0) or np.any(codes > 1023):
            raise BenchError(f"{name} codes are not all 10-bit integers: {codes.tolist()}")
    return int(np.max(np.abs(model.astype(int) - transistor.astype(int))))


def model_dc_codes(work, header, netlist, inputs):
    """The model's codes for tran's inputs, converted in tran's own schedule, its parameters from
    block simulations in work."""
    try:
        parameters = model.block_parameters(work, header, netlist)
        return np.asarray(model.model_codes(parameters, inputs, MODEL_SEED, work, CONVERSIONS))
    except (model.ModelError, BlockError) as error:
        raise BenchError(f"model: {error}") from None


def main():
    folder = run_folder()
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = environment_value("SIGNOFF_VDD")
    vref = environment_value("SIGNOFF_VREF")

    run_ngspice(write_deck(folder, header, netlist))
    inputs, transistor = measure(folder, vdd, vref)

    codes = model_dc_codes(folder / "model", header, netlist, inputs)
    write_agreement(folder, inputs, transistor, codes)
    print("input_v   transistor  model")
    for value, mine, theirs in zip(inputs, transistor, codes):
        print(f"{value:+.5f}  {int(mine):10d}  {int(theirs):5d}")
    emit("model_err_lsb", model_error_lsb(transistor, codes))


if __name__ == "__main__":
    main_guard(main)
