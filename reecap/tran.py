"""Measurements of the tran bench: codes against ideal, step recovery, power and bridged levels."""

import numpy as np

from .bench import (BenchError, average, crossings, emit, environment_value, load, main_guard,
                    run_folder, signal, supply_current)
from .codes import code_error_lsb, ideal_code, read_codes

CLOCK_PERIOD = 1 / 22e6
# conversions of each of the eight levels in the deck's order; the two largest steps are converted
# twice, so that step recovery sets the first code after each against the second
CONVERSIONS = (1, 2, 2, 1, 1, 1, 1, 1)
STEPPED = (1, 2)
# first line of the table of the eight dc codes in the bench's log, which make tran prints (tran_report)
CODES_HEADER = "input_v      code  ideal  error_lsb  code_after_step"
BRIDGED = ["xadc.trk", "xadc.cmpen", "xadc.pda", "xadc.wake", "xadc.biasoff", "xadc.b0", "xadc.b9",
           "xadc.bn0", "xadc.bn9", "drdy"] + [f"dout{i}" for i in range(10)]


def code_edges(sampling_edges, read_times):
    """The sampling edge of each code: the last edge more than five clock periods before its read."""
    edges = []
    for read in read_times:
        earlier = sampling_edges[sampling_edges < read - 5 * CLOCK_PERIOD]
        if not len(earlier):
            raise BenchError(f"code read at {read:.3e} s has no sampling edge before it")
        edges.append(earlier[-1])
    return np.array(edges)


def sampled_inputs(time, vin, sampling_edges, read_times):
    """Differential input at the sampling edge of each code, checked to be flat around it."""
    values = []
    for edge in code_edges(sampling_edges, read_times):
        level = np.interp(edge, time, vin)
        before = np.interp(edge - 2 * CLOCK_PERIOD, time, vin)
        if abs(level - before) > 1e-4:
            raise BenchError(f"input moved near the sampling edge at {edge:.3e} s")
        values.append(level)
    return np.array(values)


def group_levels(inputs, codes):
    """(level, codes) of each run of equal inputs, in the order of the deck's schedule: two codes
    after each of the two largest steps (levels 1 and 2), one code at every other level."""
    levels = []
    for value, code in zip(inputs, codes):
        if levels and abs(levels[-1][0] - value) < 1e-4:
            levels[-1][1].append(int(code))
        else:
            levels.append((value, [int(code)]))
    found = [len(codes_of_level) for _, codes_of_level in levels]
    if found != list(CONVERSIONS):
        raise BenchError(f"codes at each input level {found}, {list(CONVERSIONS)} expected")
    return levels


def bridge_error(vectors, vdd):
    """Largest distance from its rail of any bridged output while it is flat."""
    worst = 0.0
    for name in BRIDGED:
        values = signal(vectors, name)
        flat = np.abs(np.diff(values)) < 1e-6
        steady = values[1:-1][flat[:-1] & flat[1:]]
        if not len(steady):
            raise BenchError(f"{name} never settles")
        worst = max(worst, float(np.max(np.minimum(np.abs(steady), np.abs(steady - vdd)))))
    return worst


def measure(folder, vdd, vref):
    """Print tran's figures from tran.raw in folder; return the 8 dc input levels and their codes."""
    vectors = load(folder, "tran.raw")
    time = vectors["time"]

    # codes and the input each one sampled
    bits = [signal(vectors, f"dout{i}") for i in range(10)]
    read_times, codes = read_codes(time, bits, signal(vectors, "drdy"), vdd)
    sampling_edges = crossings(time, signal(vectors, "xadc.trk"), vdd / 2, rising=False)
    vin = signal(vectors, "inp_source") - signal(vectors, "inn_source")
    inputs = sampled_inputs(time, vin, sampling_edges, read_times)

    # first code of a level follows a large step; its last code is the dc code
    levels = group_levels(inputs, codes)
    level_inputs = np.array([value for value, _ in levels])
    dc_codes = np.array([found[-1] for _, found in levels])
    ideal = ideal_code(level_inputs, vref)
    worst, errors = code_error_lsb(dc_codes, ideal)
    print(CODES_HEADER)
    for (value, found), target, error in zip(levels, ideal, errors):
        print(f"{value:+.5f}  {found[-1]:5d}  {target:5d}  {error:+9.2f}  {found[0]:5d}")
    emit("code_err_lsb", worst)
    step = max(abs(levels[index][1][0] - levels[index][1][-1]) for index in STEPPED)
    emit("step_err_lsb", step)
    emit("conversions", len(codes))

    # power over whole frames, from the third sampling edge on
    start, stop = sampling_edges[2], sampling_edges[-1]
    power = -(average(time, signal(vectors, "vdd") * supply_current(vectors, "vdd"), start, stop)
              + average(time, signal(vectors, "vref_source") * supply_current(vectors, "vref"), start, stop))
    emit("power_uw", power * 1e6)
    emit("bridge_err_mv", bridge_error(vectors, vdd) * 1e3)
    return level_inputs, dc_codes


def main():
    measure(run_folder(), environment_value("SIGNOFF_VDD"), environment_value("SIGNOFF_VREF"))


if __name__ == "__main__":
    main_guard(main)
