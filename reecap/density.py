"""DNL and INL by code density from the histogram of a sine that overdrives both ends."""

import numpy as np

BITS = 10
LEVELS = 1 << BITS


def histogram(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or codes.dtype.kind not in "iu":
        raise ValueError("need a one-dimensional record of integer codes")
    if codes.min() < 0 or codes.max() > LEVELS - 1:
        raise ValueError(f"codes outside 0..{LEVELS - 1}")
    return np.bincount(codes, minlength=LEVELS)


def transitions(hits):
    """Transitions into the codes above the lowest hit code, up to the highest, of a sine.

    In units of the sine's amplitude about its centre: the sine spends the fraction
    sum(hits[:k]) / total of its time below transition k, so T[k] = -cos(pi * that fraction).
    The lowest and the highest hit codes hold the clipped tails; codes beyond them are missing.
    Returns the lowest and highest hit codes and T[low + 1 .. high].
    """
    hits = np.asarray(hits)
    if hits.shape != (LEVELS,) or hits.dtype.kind not in "iu":
        raise ValueError(f"need {LEVELS} integer bin counts")
    found = np.nonzero(hits)[0]
    if len(found) == 0 or found[-1] - found[0] < LEVELS // 2:
        raise ValueError("the sine covers under half the codes: it must overdrive the converter")
    low, high = int(found[0]), int(found[-1])
    cumulative = np.cumsum(hits[low:high]) / hits.sum()
    return low, high, -np.cos(np.pi * cumulative)


def dnl_inl(hits):
    """DNL and end-point INL of every code, in LSB, from the histogram of an overdriving sine.

    dnl[k] is code k's width less one LSB; a code beyond the lowest or highest hit code is
    missing (-1), and those two end codes, which hold the sine's tails, have none (NaN).
    inl[k] is the transition into code k against the line through the first and the last
    measured transitions; NaN where there is no measured transition.
    """
    low, high, edges = transitions(hits)
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    dnl = np.full(LEVELS, np.nan)
    dnl[:low] = -1.0
    dnl[high + 1:] = -1.0
    dnl[low + 1:high] = np.diff(edges) / lsb - 1
    inl = np.full(LEVELS, np.nan)
    inl[low + 1:high + 1] = (edges - edges[0]) / lsb - np.arange(len(edges))
    return dnl, inl


def worst(values):
    """Largest magnitude of a set of values, whatever their sign or order; NaN marks no value."""
    values = np.asarray(values, dtype=float)
    if np.any(np.isinf(values)) or not np.any(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(np.nanmax(np.abs(values)))


def middle_hits(hits, span=64):
    """Mean hits a code within span of mid-scale, where a sine's density is lowest."""
    hits = np.asarray(hits)
    middle = LEVELS // 2
    return float(hits[middle - span:middle + span].mean())
