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
    """Code transitions T[1..LEVELS-1] of a sine, in units of its amplitude about its centre.

    The sine spends the fraction sum(hits[:k]) / total of its time below transition k, so
    T[k] = -cos(pi * that fraction). Both end codes must hold the clipped tails.
    """
    hits = np.asarray(hits)
    if hits.shape != (LEVELS,) or hits.dtype.kind not in "iu":
        raise ValueError(f"need {LEVELS} integer bin counts")
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the sine does not reach both end codes: it must overdrive the converter")
    cumulative = np.cumsum(hits)[:-1] / hits.sum()
    return -np.cos(np.pi * cumulative)


def dnl_inl(hits):
    """DNL of codes 1..LEVELS-2 and INL of transitions 1..LEVELS-1 (end-point line), in LSB."""
    edges = transitions(hits)
    widths = np.diff(edges)
    lsb = (edges[-1] - edges[0]) / (LEVELS - 2)
    dnl = widths / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(LEVELS - 1)
    return dnl, inl


def worst(values):
    """Largest magnitude of a set of values, whatever their sign or order."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need finite values")
    return float(np.max(np.abs(values)))


def middle_hits(hits, span=64):
    """Mean hits a code within span of mid-scale, where a sine's density is lowest."""
    hits = np.asarray(hits)
    middle = LEVELS // 2
    return float(hits[middle - span:middle + span].mean())
