"""Post of the wake bench: power-down current, time to the first valid code, VCM at wake, and the
codes of the frames around a change to the low-power range and back."""

import numpy as np

from .bench import (BenchError, average, crossings, emit, environment_value, load, main_guard,
                    run_folder, signal, supply_current)
from .codes import read_codes

CLOCK_PERIOD = 1 / 22e6
VALID_LSB = 2
# tracks after the wake frame's: a normal frame in which lp rises, a low-power frame in which lp
# falls, a normal frame
FRAMES = (11, 44, 11)
LP_FRAME = 1


def frame_cycles(starts):
    """Clock cycles from each track start to the next; a spacing off the clock grid fails."""
    spacing = np.diff(np.asarray(starts, dtype=float)) / CLOCK_PERIOD
    cycles = np.rint(spacing)
    if np.any(np.abs(spacing - cycles) > 0.1):
        raise BenchError(f"track starts off the clock grid: {np.round(spacing, 3).tolist()} cycles")
    return [int(c) for c in cycles]


def wake_time(release, ready, codes, settled):
    """Release to the rising DRDY of the first code within VALID_LSB of the settled code."""
    close = np.nonzero(np.abs(np.asarray(codes, dtype=int) - int(settled)) <= VALID_LSB)[0]
    if not len(close):
        raise BenchError("no code after the release lies near the settled code")
    return ready[close[0]] - release


def window_index(starts, moment):
    """Index of the frame whose track start is the last one at or before moment."""
    index = int(np.searchsorted(starts, moment, side="right")) - 1
    if index < 0:
        raise BenchError(f"{moment:.4e} s lies before the first track start")
    return index


def mode_figures(starts, codes, lp_rise, lp_fall):
    """lp_code_err_lsb and mode_change_lsb from the frames after the wake frame.

    starts are the track starts after the release, the wake frame's first; codes are the codes of
    the frames that those tracks start, in order, the last one the settled code of the normal range.
    The low-power code's offset is taken as the normal range's own error at the same input, so its
    error after offset removal is its distance from the settled code.
    """
    starts = np.asarray(starts, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if len(starts) != len(FRAMES) + 2 or len(codes) != len(FRAMES) + 1:
        raise BenchError(f"{len(starts)} track starts and {len(codes)} codes after the release, "
                         f"{len(FRAMES) + 2} and {len(FRAMES) + 1} expected")
    lengths = frame_cycles(starts[1:])
    if tuple(lengths) != FRAMES:
        raise BenchError(f"frames of {lengths} cycles after the wake frame, {list(FRAMES)} expected")
    rose_in = window_index(starts, lp_rise) - 1
    fell_in = window_index(starts, lp_fall) - 1
    if (rose_in, fell_in) != (LP_FRAME - 1, LP_FRAME):
        raise BenchError(f"lp rose in frame {rose_in} and fell in frame {fell_in} after the wake "
                         f"frame, {LP_FRAME - 1} and {LP_FRAME} expected")
    settled = codes[-1]
    errors = np.abs(codes[1:] - settled)
    return {"lp_code_err_lsb": int(errors[LP_FRAME]),
            "mode_change_lsb": int(max(errors[rose_in], errors[fell_in]))}


def bias_off_windows(time, bias_off, vdd):
    """(rise, fall) of every pulse of the comparator's bias-off signal."""
    rises = crossings(time, bias_off, vdd / 2, rising=True)
    falls = crossings(time, bias_off, vdd / 2, rising=False)
    if len(rises) != len(falls) or np.any(falls < rises):
        raise BenchError("bias_off does not end high-going pulses within the run")
    return list(zip(rises, falls))


def check_bias_off(windows, ready, starts):
    """Each pulse from a low-power frame's code to the next track start, and none elsewhere."""
    for rise, fall in windows:
        after_code = np.min(np.abs(np.asarray(ready) - rise)) < 1e-9
        at_track = np.min(np.abs(np.asarray(starts) - fall)) < 1e-9
        if not (after_code and at_track):
            raise BenchError(f"bias_off high from {rise:.4e} to {fall:.4e} s, not from a code to a track start")


def main():
    folder = run_folder()
    vdd = environment_value("SIGNOFF_VDD")
    vectors = load(folder, "wake.raw")
    time = vectors["time"]

    # power-down window: the last 20 cycles before the second release
    pd = signal(vectors, "pd_source")
    releases = crossings(time, pd, vdd / 2, rising=False)
    entries = crossings(time, pd, vdd / 2, rising=True)
    if len(releases) != 2 or len(entries) != 1:
        raise BenchError(f"expected two releases and one entry of power-down, got {len(releases)} and {len(entries)}")
    release = releases[1]
    if release - entries[0] < 30 * CLOCK_PERIOD:
        raise BenchError("power-down held too briefly to settle")
    current = -average(time, supply_current(vectors, "vdd"), release - 20 * CLOCK_PERIOD, release - 1e-9)
    emit("i_pd_ua", current * 1e6)

    # codes after the release, the last one settled in the normal range
    bits = [signal(vectors, f"dout{i}") for i in range(10)]
    drdy = signal(vectors, "drdy")
    read_times, codes = read_codes(time, bits, drdy, vdd)
    ready = crossings(time, drdy, vdd / 2, rising=True)
    after = read_times > release
    if np.count_nonzero(after) < 4:
        raise BenchError("fewer than four codes after the release")
    codes, read_times = codes[after], read_times[after]
    ready = np.array([ready[ready < read][-1] for read in read_times])
    settled = int(codes[-1])
    emit("t_wake_ns", wake_time(release, ready, codes, settled) * 1e9)
    emit("first_code", int(codes[0]))
    emit("settled_code", settled)

    # the frames around the change of range
    trk = signal(vectors, "xadc.trk")
    starts = crossings(time, trk, vdd / 2, rising=True)
    starts = starts[starts > release]
    lp = signal(vectors, "lp_source")
    lp_rise = crossings(time, lp, vdd / 2, rising=True)
    lp_fall = crossings(time, lp, vdd / 2, rising=False)
    if len(lp_rise) != 1 or len(lp_fall) != 1:
        raise BenchError(f"lp rose {len(lp_rise)} and fell {len(lp_fall)} times, once each expected")
    for name, value in mode_figures(starts, codes, lp_rise[0], lp_fall[0]).items():
        emit(name, value)
    windows = bias_off_windows(time, signal(vectors, "xadc.biasoff"), vdd)
    if len(windows) != 1:
        raise BenchError(f"bias_off rose {len(windows)} times, once expected (the low-power frame's idle)")
    check_bias_off(windows, ready, starts)

    # vcm at the first sampling edge against its value at the last one
    sampling = crossings(time, trk, vdd / 2, rising=False)
    sampling = sampling[sampling > release]
    if len(sampling) < 4:
        raise BenchError("fewer than four sampling edges after the release")
    vcm = signal(vectors, "xadc.xcore.vcm")
    first_vcm, settled_vcm = np.interp(sampling[0], time, vcm), np.interp(sampling[-1], time, vcm)
    emit("vcm_err_pct", 100 * abs(first_vcm - settled_vcm) / settled_vcm)


if __name__ == "__main__":
    main_guard(main)
