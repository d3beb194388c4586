"""Post of the lp bench: released in the low-power range, its codes, wake time and power."""

import numpy as np

from .bench import (BenchError, average, crossings, emit, environment_value, load, main_guard,
                    run_folder, signal, supply_current)
from .codes import code_error_lsb, ideal_code, read_codes
from .tran import sampled_inputs
from .wake import CLOCK_PERIOD, bias_off_windows, check_bias_off, frame_cycles, wake_time

# tracks after the wake frame's: two low-power frames, and the start of a third
FRAMES = (44, 44)


def lp_figures(inputs, codes, vref):
    """Code error of the low-power frames after removing their mean error, and the settled code
    of the wake frame's input.

    inputs and codes are those of the wake frame and then of each low-power frame, in order; the
    first low-power frame samples the wake frame's input again, which makes its code the settled one.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(inputs) != len(FRAMES) + 1 or len(codes) != len(inputs):
        raise BenchError(f"{len(codes)} codes of {len(inputs)} inputs, {len(FRAMES) + 1} expected")
    if abs(inputs[1] - inputs[0]) > 1e-4:
        raise BenchError("the first low-power frame does not sample the wake frame's input")
    worst, _ = code_error_lsb(codes[1:], ideal_code(inputs[1:], vref))
    return worst, int(codes[1])


def main():
    folder = run_folder()
    vdd = environment_value("SIGNOFF_VDD")
    vref = environment_value("SIGNOFF_VREF")
    vectors = load(folder, "lp.raw")
    time = vectors["time"]

    releases = crossings(time, signal(vectors, "pd_source"), vdd / 2, rising=False)
    if len(releases) != 1:
        raise BenchError(f"expected one release of power-down, got {len(releases)}")
    release = releases[0]

    # frames: the wake frame, then low-power frames of 44 cycles
    trk = signal(vectors, "xadc.trk")
    starts = crossings(time, trk, vdd / 2, rising=True)
    starts = starts[starts > release]
    if len(starts) != len(FRAMES) + 2:
        raise BenchError(f"{len(starts)} track starts after the release, {len(FRAMES) + 2} expected")
    lengths = frame_cycles(starts[1:])
    if tuple(lengths) != FRAMES:
        raise BenchError(f"frames of {lengths} cycles after the wake frame, {list(FRAMES)} expected")

    # codes and the inputs they sampled
    bits = [signal(vectors, f"dout{i}") for i in range(10)]
    drdy = signal(vectors, "drdy")
    read_times, codes = read_codes(time, bits, drdy, vdd)
    after = read_times > release
    codes, read_times = codes[after], read_times[after]
    ready = crossings(time, drdy, vdd / 2, rising=True)
    ready = np.array([ready[ready < read][-1] for read in read_times])
    sampling = crossings(time, trk, vdd / 2, rising=False)
    vin = signal(vectors, "inp_source") - signal(vectors, "inn_source")
    inputs = sampled_inputs(time, vin, sampling[sampling > release], read_times)
    worst, settled = lp_figures(inputs, codes, vref)
    for value, code in zip(inputs, codes):
        print(f"code {int(code)} at input {value:+.5f} V, ideal {int(ideal_code(value, vref))}")
    emit("code_err_lsb", worst)
    emit("t_wake_ns", wake_time(release, ready, codes[:2], settled) * 1e9)

    # the bias is off in each low-power frame's idle, and nowhere else
    windows = bias_off_windows(time, signal(vectors, "xadc.biasoff"), vdd)
    if len(windows) != len(FRAMES):
        raise BenchError(f"bias_off rose {len(windows)} times, {len(FRAMES)} expected")
    check_bias_off(windows, ready, starts)

    # power over the two whole low-power frames, from track start to track start
    start, stop = starts[1], starts[-1]
    vdd_power = -average(time, signal(vectors, "vdd") * supply_current(vectors, "vdd"), start, stop)
    vref_power = -average(time, signal(vectors, "vref_source") * supply_current(vectors, "vref"), start, stop)
    emit("vdd_power_uw", vdd_power * 1e6)
    emit("vref_power_uw", vref_power * 1e6)
    emit("power_uw", (vdd_power + vref_power) * 1e6)
    emit("window_cycles", (stop - start) / CLOCK_PERIOD)


if __name__ == "__main__":
    main_guard(main)
