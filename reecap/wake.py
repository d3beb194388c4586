"""Post of the wake bench: power-down current, time to the first valid code and VCM at wake."""

import numpy as np

from .bench import (BenchError, average, crossings, emit, environment_value, load, main_guard,
                    run_folder, signal, supply_current)
from .codes import read_codes

CLOCK_PERIOD = 1 / 22e6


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

    # first code within 2 lsb of the settled code
    bits = [signal(vectors, f"dout{i}") for i in range(10)]
    drdy = signal(vectors, "drdy")
    read_times, codes = read_codes(time, bits, drdy, vdd)
    ready = crossings(time, drdy, vdd / 2, rising=True)
    after = read_times > release
    if np.count_nonzero(after) < 4:
        raise BenchError("fewer than four codes after the release")
    codes, read_times = codes[after], read_times[after]
    settled = int(codes[-1])
    first = int(np.nonzero(np.abs(codes.astype(int) - settled) <= 2)[0][0])
    rising = ready[ready < read_times[first]][-1]
    emit("t_wake_ns", (rising - release) * 1e9)
    emit("first_code", int(codes[0]))
    emit("settled_code", settled)

    # vcm at the first sampling edge against its settled value
    sampling = crossings(time, signal(vectors, "xadc.trk"), vdd / 2, rising=False)
    sampling = sampling[sampling > release]
    if len(sampling) < 4:
        raise BenchError("fewer than four sampling edges after the release")
    vcm = signal(vectors, "xadc.xcore.vcm")
    first_vcm, settled_vcm = np.interp(sampling[0], time, vcm), np.interp(sampling[-1], time, vcm)
    emit("vcm_err_pct", 100 * abs(first_vcm - settled_vcm) / settled_vcm)


if __name__ == "__main__":
    main_guard(main)
