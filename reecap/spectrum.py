"""SNDR of a coherently sampled sine."""

import numpy as np


def coherent_sine(samples, cycles, amplitude, offset=0.0, phase=0.0):
    """A sine of exactly `cycles` periods over `samples` points; the two must share no factor."""
    if samples < 16 or cycles < 1 or 2 * cycles >= samples:
        raise ValueError("need 16 samples or more and 1 <= cycles < samples / 2")
    if np.gcd(samples, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {samples} samples is not coherent: they share a factor")
    n = np.arange(samples)
    return offset + amplitude * np.sin(2 * np.pi * cycles * n / samples + phase)


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent record, in dB.

    The signal is the one bin at `cycles`; every other bin but DC is noise or distortion.
    No window is applied, so the record must be coherent.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16:
        raise ValueError("need a one-dimensional record of 16 samples or more")
    if not np.all(np.isfinite(codes)):
        raise ValueError("record holds non-finite values")
    if not 1 <= cycles < codes.size / 2:
        raise ValueError(f"signal bin {cycles} outside 1..{codes.size // 2 - 1}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:] *= 2
    if codes.size % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise ValueError("no signal in the signal bin")
    if rest <= 0:
        raise ValueError("no noise at all: the record cannot be a quantised signal")
    return float(10 * np.log10(signal / rest))
