"""The eight codes of make tran against ideal, read from the log that the tran bench left in each run folder.

signoff sim prints a bench's figures and rows; the codes table that reecap.tran prints stays in the
command's log, OUT/spec/tran/<corner>/command.log. This prints that table for every run folder of
the run in OUT.
"""

import argparse
import sys
from pathlib import Path

from .tran import CODES_HEADER

INPUTS = 8
LOG = "command.log"


class ReportError(RuntimeError):
    pass


def read_codes_table(text, where="log"):
    """(input V, code, ideal code, error after offset removal in LSB) of the eight dc inputs.

    The table must be whole: eight lines of numbers, codes from 0 to 1023, and the error column
    must be the code minus ideal with the mean of that difference removed.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == CODES_HEADER]
    if not starts:
        raise ReportError(f"{where} holds no codes table: the bench stopped before its codes were read")
    if len(starts) > 1:
        raise ReportError(f"{where} holds {len(starts)} codes tables, not one")
    rows = []
    for number, line in enumerate(lines[starts[0] + 1:starts[0] + 1 + INPUTS], start=starts[0] + 2):
        cells = line.split()
        try:
            if len(cells) != 5:
                raise ValueError
            value, code, ideal, error = float(cells[0]), int(cells[1]), int(cells[2]), float(cells[3])
        except ValueError:
            raise ReportError(f"{where} line {number}: {line!r} is not a line of the codes table") from None
        if not all(0 <= c <= 1023 for c in (code, ideal)):
            raise ReportError(f"{where} line {number}: a code outside 0 to 1023")
        rows.append((value, code, ideal, error))
    if len(rows) != INPUTS:
        raise ReportError(f"{where}: the codes table has {len(rows)} lines, not {INPUTS}")
    mean = sum(code - ideal for _, code, ideal, _ in rows) / INPUTS
    for value, code, ideal, error in rows:
        if abs(code - ideal - mean - error) > 0.006:
            raise ReportError(f"{where}: at {value:+.5f} V the error {error:+.2f} LSB is not "
                              f"code - ideal - mean = {code - ideal - mean:+.2f} LSB")
    return rows


def format_table(rows):
    lines = ["  input (V)   code  ideal  code-ideal  error after offset removal (LSB)"]
    for value, code, ideal, error in rows:
        lines.append(f"  {value:+9.5f}  {code:5d}  {ideal:5d}  {code - ideal:+10d}  {error:+10.2f}")
    worst = max(rows, key=lambda row: abs(row[3]))
    lines.append(f"  largest error after offset removal: {abs(worst[3]):.2f} LSB, at {worst[0]:+.5f} V")
    return lines


def shown(path):
    """path from the working folder where it lies below it, as make prints it."""
    try:
        return Path(path).resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return str(path)


def report(out, bench="tran"):
    """Lines of the codes table of each run folder of bench in the signoff sim run in out, and the
    reason for each run folder that has none."""
    folder = Path(out) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise ReportError(f"{shown(folder)} holds no run folder: signoff sim made no run of {bench}")
    lines, errors = [], []
    for run in runs:
        log = run / LOG
        try:
            if not log.is_file():
                raise ReportError(f"{shown(log)} is missing: the bench's command left no log")
            rows = read_codes_table(log.read_text(errors="replace"), shown(log))
        except ReportError as error:
            errors.append(str(error))
            continue
        lines += ["", f"{bench} at {run.name}: the eight dc inputs against the ideal code "
                      f"floor(512 Vdiff/VREF + 512), from {shown(log)}"]
        lines += format_table(rows)
    return lines, errors


def main(arguments=None):
    parser = argparse.ArgumentParser(description="print the eight codes of the tran bench against ideal")
    parser.add_argument("out", help="folder that signoff sim --out wrote")
    parser.add_argument("--bench", default="tran", help="the bench's name (default tran)")
    options = parser.parse_args(arguments)
    try:
        lines, errors = report(options.out, options.bench)
    except (ReportError, OSError) as error:
        print(f"tran_report: {error}", file=sys.stderr)
        return 1
    if lines:
        print("\n".join(lines))
    for error in errors:
        print(f"tran_report: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
