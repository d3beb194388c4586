"""Output codes of the converter: ideal, expected from the SAR search, and read from bridged bits."""

import numpy as np

BITS = 10
LEVELS = 1 << BITS


def ideal_code(vdiff, vref=1.0):
    """Ideal code floor(512 vdiff / vref + 512), clipped to 0..1023."""
    vdiff = np.asarray(vdiff, dtype=float)
    if not np.all(np.isfinite(vdiff)) or not np.isfinite(vref) or vref <= 0:
        raise ValueError("input and reference must be finite, reference positive")
    code = np.floor(vdiff / vref * (LEVELS // 2) + LEVELS // 2)
    return np.clip(code, 0, LEVELS - 1).astype(int)


def dac_level(code, vref=1.0):
    """Differential DAC level that the comparator compares the input with."""
    code = np.asarray(code)
    return vref * (2 * code - (LEVELS - 1)) / LEVELS


def sar_code(vdiff, vref=1.0):
    """Code of the binary search MSB first: a trial bit is kept when vdiff > dac_level(trial).

    The search lands half an LSB below the ideal code, since the DAC levels sit at odd half LSBs.
    """
    vdiff = np.asarray(vdiff, dtype=float)
    if not np.all(np.isfinite(vdiff)) or not np.isfinite(vref) or vref <= 0:
        raise ValueError("input and reference must be finite, reference positive")
    code = np.zeros(vdiff.shape, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        keep = vdiff > dac_level(trial, vref)
        code = np.where(keep, trial, code)
    return code


def _as_codes(values, what):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what}: need a non-empty one-dimensional sequence")
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{what}: codes must be numbers, not {array.dtype}")
    if array.dtype.kind == "f":
        if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
            raise ValueError(f"{what}: codes must be integers")
    if np.any(array < 0) or np.any(array > LEVELS - 1):
        raise ValueError(f"{what}: codes outside 0..{LEVELS - 1}")
    return array.astype(int)


def code_error_lsb(codes, ideal):
    """Worst absolute code error after removing the mean error, and the errors themselves (LSB)."""
    codes = _as_codes(codes, "codes")
    ideal = _as_codes(ideal, "ideal codes")
    if codes.size != ideal.size:
        raise ValueError(f"{codes.size} codes against {ideal.size} ideal codes")
    difference = (codes - ideal).astype(float)
    errors = difference - difference.mean()
    return float(np.max(np.abs(errors))), errors


def read_codes(time, bits, strobe, vdd):
    """Codes read from bridged bits at each falling crossing of the strobe through vdd/2.

    bits holds BITS arrays, bit 0 first, on the time axis of strobe. A bit between 0.3 and
    0.7 of vdd at a read time is an error, not a guess.
    """
    time = np.asarray(time, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    if len(bits) != BITS:
        raise ValueError(f"need {BITS} bit vectors, got {len(bits)}")
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time axis too short")
    if strobe.shape != time.shape or any(bit.shape != time.shape for bit in bits):
        raise ValueError("time, strobe and bits differ in length")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError("vdd must be positive")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(strobe)):
        raise ValueError("non-finite time or strobe")
    if np.any(np.diff(time) < 0):
        raise ValueError("time axis not monotonic")

    half = vdd / 2
    above = strobe >= half
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    codes = []
    for index in falls:
        t0, t1 = time[index], time[index + 1]
        s0, s1 = strobe[index], strobe[index + 1]
        fraction = (s0 - half) / (s0 - s1)
        when = t0 + fraction * (t1 - t0)
        code = 0
        for position, bit in enumerate(bits):
            level = bit[index] + fraction * (bit[index + 1] - bit[index])
            if not np.isfinite(level) or 0.3 * vdd < level < 0.7 * vdd:
                raise ValueError(
                    f"bit {position} at {level:.3f} V when read at {when:.4e} s")
            if level > half:
                code |= 1 << position
        times.append(when)
        codes.append(code)
    return np.array(times, dtype=float), np.array(codes, dtype=int)
