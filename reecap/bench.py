"""Shared pieces of the transistor benches' post-processing."""

import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawError, read_raw


class BenchError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise BenchError("no run folder: set SIGNOFF_DIR or give it as the first argument")
    return Path(folder)


def environment_value(name):
    text = os.environ.get(name)
    if text is None:
        raise BenchError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None


def load(folder, filename):
    path = Path(folder) / filename
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck did not write it")
    return read_raw(path)


def signal(vectors, *names):
    """The first of several spellings that ngspice may use for one saved vector."""
    for name in names:
        for key in (name.lower(), f"v({name.lower()})"):
            if key in vectors:
                return vectors[key]
    raise RawError(f"none of {names} in the raw file")


def supply_current(vectors, source):
    return signal(vectors, f"i({source})", f"{source}#branch")


def crossings(time, values, level, rising):
    """Times at which values cross level, by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def average(time, values, start, stop):
    """Time average of a sampled waveform between start and stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.3e}..{stop:.3e} s lies outside the transient")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def emit(name, value):
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except (BenchError, RawError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
