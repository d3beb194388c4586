"""The sine bench as a command: the whole converter on transistors converting a moving input.

The deck is benches/sine.sp behind the corner's header and the cells' netlist, written and run by the
tran bench's own deck writer. The bench fails when ngspice stops early or converts fewer codes than
the record holds. Beside the record's SINAD it prints an ideal quantiser's on the same samples: the
source's differential value at each code's sampling edge (TRK's fall), quantised to
floor(512 vdiff / vref + 512). A record of a few dozen codes gives only a rough figure either way.

`--reltol VALUE` runs the same deck with its one .options reltol line set to VALUE, so that the
deck's own tolerance can be compared with another on the same input; `--samples M`, `--cycles N`
and `--dbfs X` set the record's length, its input frequency (N periods in the record) and amplitude. `compare A B` prints where
two runs' sine.csv records differ.
"""

import re
import resource
import sys
from math import gcd
from pathlib import Path

import numpy as np

from .bench import BenchError, crossings, emit, environment_value, load, main_guard, run_folder, signal
from .codes import ideal_code, read_codes
from .spectrum import sndr_db
from .tran import code_edges
from .tran_bench import ROOT, environment_path, run_ngspice, write_deck

BENCH = ROOT / "benches" / "sine.sp"
STOPPED = ("timestep too small", "simulation(s) aborted", "simulation interrupted")


def deck_integer(text, name):
    """An integer .param of the deck, so that the record's size is written in one place."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\d+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the deck must set .param {name} to an integer once, found {len(found)}")
    return int(found[0])


def one_number(pattern, text, what):
    """The number that the deck's one line matching pattern sets."""
    found = re.findall(pattern, text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the deck must set {what} in one line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"the deck's {what} {found[0]!r} is not a number") from None


def deck_number(text, name):
    """A numeric .param of the deck, set once."""
    return one_number(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, f".param {name}")


def set_param(deck, name, value):
    """Set the written deck's one .param line of name to value, in place."""
    text = deck.read_text()
    deck_number(text, name)
    deck.write_text(re.sub(rf"^\.param\s+{name}\s*=.*$", f".param {name} = {value:g}", text,
                           flags=re.MULTILINE | re.IGNORECASE))


def check_coherent(samples, cycles):
    """A record whose codes fall on `samples` distinct phases of the sine."""
    if not 1 <= cycles < samples / 2 or gcd(samples, cycles) != 1:
        raise BenchError(f"{cycles} periods in {samples} samples is not a coherent record")


def stopped_early(log_text):
    """The lines in which ngspice says it stopped a transient before its end."""
    return [line.strip() for line in log_text.splitlines()
            if any(mark in line.lower() for mark in STOPPED)]


RELTOL = r"^\.options\s+reltol\s*=\s*(\S+)\s*$"


def deck_reltol(text):
    """The value of the deck's one .options reltol line."""
    return one_number(RELTOL, text, "reltol")


def set_reltol(deck, value):
    """Set the written deck's one .options reltol line to value, in place."""
    if not 0 < value < 1e-2:
        raise BenchError(f"reltol {value:g} is outside 0..1e-2")
    text = deck.read_text()
    deck_reltol(text)
    deck.write_text(re.sub(RELTOL, f".options reltol={value:g}", text,
                           flags=re.MULTILINE | re.IGNORECASE))


def read_record(path):
    """Cycle count and codes of a sine.csv record (rows of sample, code and ideal code)."""
    lines = Path(path).read_text().split()
    if not lines or not lines[0].startswith("cycles,"):
        raise BenchError(f"{path} does not start with its cycle count")
    cycles = int(lines[0].split(",")[1])
    rows = [line.split(",") for line in lines[1:]]
    if any(len(row) != 3 for row in rows):
        raise BenchError(f"{path}: each row must hold a sample, its code and the ideal code")
    if [int(row[0]) for row in rows] != list(range(len(rows))):
        raise BenchError(f"{path}: samples are not numbered 0, 1, 2, ...")
    return cycles, [int(row[1]) for row in rows]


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
    """The values of --reltol, --samples, --cycles and --dbfs that are given, and the arguments left for
    run_folder."""
    kinds = {"--reltol": float, "--samples": int, "--cycles": int, "--dbfs": float}
    given = {}
    rest = list(arguments)
    for flag, kind in kinds.items():
        if flag not in rest:
            continue
        at = rest.index(flag)
        if at + 1 >= len(rest):
            raise BenchError(f"{flag} needs a value")
        try:
            given[flag[2:]] = kind(rest[at + 1])
        except ValueError:
            raise BenchError(f"{flag}: {rest[at + 1]!r} is not a number of its kind") from None
        del rest[at:at + 2]
    return given, rest


def main():
    if sys.argv[1:2] == ["compare"]:
        if len(sys.argv) != 4:
            raise BenchError("compare needs two sine.csv files")
        compare(sys.argv[2], sys.argv[3])
        return
    given, sys.argv[1:] = options(sys.argv[1:])
    folder = run_folder()
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    vdd = environment_value("SIGNOFF_VDD")
    vref = environment_value("SIGNOFF_VREF")

    deck = write_deck(folder, header, netlist, bench=BENCH)
    if "reltol" in given:
        set_reltol(deck, given["reltol"])
    for name in ("samples", "cycles", "dbfs"):
        if name in given:
            set_param(deck, name, given[name])
    text = deck.read_text()
    samples = deck_integer(text, "samples")
    cycles = deck_integer(text, "cycles")
    check_coherent(samples, cycles)
    print(f"record: {cycles} periods in {samples} samples at {deck_number(text, 'dbfs'):g} dBFS")

    try:
        log = run_ngspice(deck)
    finally:
        # a stop is named before any error line that follows it in the log
        log_path = deck.parent / "ngspice.log"
        stops = stopped_early(log_path.read_text(errors="replace")) if log_path.is_file() else []
        if stops:
            vectors = load(folder, "sine.raw") if (folder / "sine.raw").is_file() else None
            end = f" at {vectors['time'][-1]:.4e} s" if vectors is not None else ""
            raise BenchError(f"ngspice stopped early{end}: {stops[0]} (see {log_path})")
    # not a figure: the name = number form is kept for figures
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    print(f"ngspice took {cpu:.1f} CPU-minutes at reltol {deck_reltol(text):g}")

    vectors = load(folder, "sine.raw")
    time = vectors["time"]
    bits = [signal(vectors, f"dout{i}") for i in range(10)]
    read_times, codes = read_codes(time, bits, signal(vectors, "drdy"), vdd)
    emit("conversions", len(codes))
    kept = record(codes, samples)
    edges = crossings(time, signal(vectors, "xadc.trk"), vdd / 2, rising=False)
    vin = signal(vectors, "inp_source") - signal(vectors, "inn_source")
    at = code_edges(edges, record(read_times, samples))
    ideal = ideal_code(np.interp(at, time, vin), vref)
    with open(folder / "sine.csv", "w") as out:
        out.write(f"cycles,{cycles}\n")
        out.writelines(f"{k},{int(c)},{int(i)}\n" for k, (c, i) in enumerate(zip(kept, ideal)))
    print("sample  code  ideal")
    for k, (code, target) in enumerate(zip(kept, ideal)):
        print(f"{k:6d}  {int(code):4d}  {int(target):5d}")
    # rough: a record this short leaves a few bins of noise and distortion
    emit("sndr_short_db", sndr_db(kept, cycles))
    emit("sndr_ideal_db", sndr_db(ideal, cycles))


if __name__ == "__main__":
    main_guard(main)
