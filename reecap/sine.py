"""The sine bench as a command: the whole converter on transistors converting a moving input.

The deck is benches/sine.sp behind the corner's header and the cells' netlist, written and run by the
tran bench's own deck writer. The bench fails when ngspice stops early or converts fewer codes than
the record holds; its SNDR comes from a few dozen codes and is only a rough figure.

`--reltol VALUE` runs the same deck with its one .options reltol line set to VALUE, so that the
deck's own tolerance can be compared with another on the same input; `compare A B` prints where two
runs' sine.csv records differ.
"""

import re
import resource
import sys
from pathlib import Path

from .bench import BenchError, emit, environment_value, load, main_guard, run_folder, signal
from .codes import read_codes
from .spectrum import sndr_db
from .tran_bench import ROOT, environment_path, run_ngspice, write_deck

BENCH = ROOT / "benches" / "sine.sp"
STOPPED = ("timestep too small", "simulation(s) aborted", "simulation interrupted")


def deck_integer(text, name):
    """An integer .param of the deck, so that the record's size is written in one place."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\d+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the deck must set .param {name} to an integer once, found {len(found)}")
    return int(found[0])


def stopped_early(log_text):
    """The lines in which ngspice says it stopped a transient before its end."""
    return [line.strip() for line in log_text.splitlines()
            if any(mark in line.lower() for mark in STOPPED)]


RELTOL = r"^\.options\s+reltol\s*=\s*(\S+)\s*$"


def deck_reltol(text):
    """The value of the deck's one .options reltol line."""
    found = re.findall(RELTOL, text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the deck must set reltol in one .options line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the deck's reltol {found[0]!r} is not a number") from None


def set_reltol(deck, value):
    """Set the written deck's one .options reltol line to value, in place."""
    if not 0 < value < 1e-2:
        raise BenchError(f"reltol {value:g} is outside 0..1e-2")
    text = deck.read_text()
    deck_reltol(text)
    deck.write_text(re.sub(RELTOL, f".options reltol={value:g}", text,
                           flags=re.MULTILINE | re.IGNORECASE))


def read_record(path):
    """Cycle count and codes of a sine.csv record."""
    lines = Path(path).read_text().split()
    if not lines or not lines[0].startswith("cycles,"):
        raise BenchError(f"{path} does not start with its cycle count")
    cycles = int(lines[0].split(",")[1])
    rows = [line.split(",") for line in lines[1:]]
    if [int(k) for k, _ in rows] != list(range(len(rows))):
        raise BenchError(f"{path}: samples are not numbered 0, 1, 2, ...")
    return cycles, [int(code) for _, code in rows]


def compare(first, second):
    """Print the samples at which two records differ; fails on records of another shape."""
    cycles_a, codes_a = read_record(first)
    cycles_b, codes_b = read_record(second)
    if cycles_a != cycles_b or len(codes_a) != len(codes_b):
        raise BenchError(f"{first} and {second} are records of different sines")
    differ = [(k, a, b) for k, (a, b) in enumerate(zip(codes_a, codes_b)) if a != b]
    if not differ:
        print(f"same {len(codes_a)} codes")
    for k, a, b in differ:
        print(f"sample {k}: {a} against {b} ({b - a:+d} LSB)")
    worst = max((abs(b - a) for _, a, b in differ), default=0)
    print(f"{len(differ)} of {len(codes_a)} codes differ, by at most {worst} LSB")


def record(codes, samples):
    """The last `samples` codes: the record, after any code converted while waking."""
    if len(codes) < samples:
        raise BenchError(f"{len(codes)} codes converted, the record needs {samples}")
    return codes[-samples:]


def options(arguments):
    """The --reltol value, if given, and the arguments left for run_folder."""
    if "--reltol" not in arguments:
        return None, arguments
    at = arguments.index("--reltol")
    if at + 1 >= len(arguments):
        raise BenchError("--reltol needs a value")
    try:
        value = float(arguments[at + 1])
    except ValueError:
        raise BenchError(f"--reltol: {arguments[at + 1]!r} is not a number") from None
    return value, arguments[:at] + arguments[at + 2:]


def main():
    if sys.argv[1:2] == ["compare"]:
        if len(sys.argv) != 4:
            raise BenchError("compare needs two sine.csv files")
        compare(sys.argv[2], sys.argv[3])
        return
    reltol, sys.argv[1:] = options(sys.argv[1:])
    folder = run_folder()
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = environment_value("SIGNOFF_VDD")
    text = BENCH.read_text()
    samples = deck_integer(text, "samples")
    cycles = deck_integer(text, "cycles")

    deck = write_deck(folder, header, netlist, bench=BENCH)
    if reltol is not None:
        set_reltol(deck, reltol)
    log = run_ngspice(deck)
    # not a figure: the name = number form is kept for figures
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"ngspice took {cpu:.1f} CPU-minutes at reltol {deck_reltol(deck.read_text()):g}")
    stops = stopped_early(log.read_text(errors="replace"))
    if stops:
        vectors = load(folder, "sine.raw") if (folder / "sine.raw").is_file() else None
        end = f" at {vectors['time'][-1]:.4e} s" if vectors is not None else ""
        raise BenchError(f"ngspice stopped early{end}: {stops[0]} (see {log})")

    vectors = load(folder, "sine.raw")
    bits = [signal(vectors, f"dout{i}") for i in range(10)]
    _, codes = read_codes(vectors["time"], bits, signal(vectors, "drdy"), vdd)
    emit("conversions", len(codes))
    kept = record(codes, samples)
    with open(folder / "sine.csv", "w") as out:
        out.write(f"cycles,{cycles}\n")
        out.writelines(f"{k},{int(c)}\n" for k, c in enumerate(kept))
    print("sample  code")
    for k, code in enumerate(kept):
        print(f"{k:6d}  {int(code):4d}")
    # rough: a record this short leaves a few bins of noise and distortion
    emit("sndr_short_db", sndr_db(kept, cycles))


if __name__ == "__main__":
    main_guard(main)
