"""Bit-exact model of rtl/mash.sv and the quantization noise of the modulator."""

from typing import NamedTuple

import numpy as np

WIDTH = 25
MODULUS = 1 << WIDTH
FRAC_BITS = 24
RESET_P = 8
FREF = 100e6


class Sequence(NamedTuple):
    p: np.ndarray
    y: np.ndarray


def checked(nint, frac, cycles=0):
    """nint, frac and cycles as integers, or ValueError when one is out of range."""
    if not 0 <= nint < 32 or int(nint) != nint:
        raise ValueError(f"nint must be an integer in 0..31, not {nint!r}")
    if not 0 <= frac < 1 << FRAC_BITS or int(frac) != frac:
        raise ValueError(f"frac must be an integer in 0..2^24 - 1, not {frac!r}")
    if cycles < 0 or int(cycles) != cycles:
        raise ValueError(f"cycles must be a whole number, not {cycles!r}")
    return int(nint), int(frac), int(cycles)


def sequence(nint, frac, cycles, held_bit=True):
    """p and y after each of the first `cycles` rising clock edges that follow reset.

    Element k is what the p register holds after edge k + 1, and before the
    first edge it holds RESET_P. y is the modulator output within that word,
    p = nint + y - 16. held_bit=False adds 2F instead of 2F + 1."""
    nint, frac, cycles = checked(nint, frac, cycles)
    step = 2 * frac + (1 if held_bit else 0)
    mask = MODULUS - 1

    sum1 = sum2 = sum3 = 0
    carry1 = carry2 = carry3 = 0
    carry1_d1 = carry1_d2 = carry2_d1 = carry2_d2 = carry3_d1 = carry3_d2 = 0
    p = np.empty(cycles, dtype=np.int64)
    y = np.empty(cycles, dtype=np.int64)

    for k in range(cycles):
        # values before the edge
        shaped = (carry1_d2 + carry2_d1 - carry2_d2
                  + carry3 - 2 * carry3_d1 + carry3_d2)
        p[k] = (nint + shaped - 16) & 0xF
        y[k] = shaped

        # registers after the edge
        carry1_d2, carry1_d1 = carry1_d1, carry1
        carry2_d2, carry2_d1 = carry2_d1, carry2
        carry3_d2, carry3_d1 = carry3_d1, carry3
        total1, total2, total3 = sum1 + step, sum2 + sum1, sum3 + sum2
        sum1, carry1 = total1 & mask, total1 >> WIDTH
        sum2, carry2 = total2 & mask, total2 >> WIDTH
        sum3, carry3 = total3 & mask, total3 >> WIDTH

    return Sequence(p, y)


def moduli(nint, frac, cycles, held_bit=True):
    """Divider modulus 16 + p after each of the first `cycles` clock edges that follow reset."""
    return 16 + sequence(nint, frac, cycles, held_bit).p


def ratio(nint, frac, held_bit=True):
    """Average division ratio that the modulator sets."""
    nint, frac, _ = checked(nint, frac)
    return nint + frac / 2**FRAC_BITS + (2.0**-(FRAC_BITS + 1) if held_bit else 0.0)


def frac_word(fraction):
    """The 24-bit word nearest a fraction in [0, 1)."""
    if not 0 <= fraction < 1:
        raise ValueError(f"fraction must lie in [0, 1), not {fraction!r}")
    return min(int(round(fraction * 2**FRAC_BITS)), 2**FRAC_BITS - 1)


def phase_error(y, mean=None):
    """Phase error that y puts on the divider output, in radians of the VCO.

    It is 2 pi times the running sum of y less its mean."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 2:
        raise ValueError("y must be a sequence of two values or more")
    if mean is None:
        mean = y.mean()
    return 2 * np.pi * np.cumsum(y - mean)


def noise_psd(offset, fref=FREF, stages=3):
    """Quantization phase noise L(f) in rad^2/Hz, two-sided.

    This is equation 14 of "A Multiple Modulator Fractional Divider" (Miller
    and Conley, section II) for `stages` modulator sections."""
    offset = np.asarray(offset, dtype=float)
    return (2 * np.pi) ** 2 / (12 * fref) * (2 * np.sin(np.pi * offset / fref)) ** (2 * (stages - 1))


def worst_deviation(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("deviations must be a non-empty set of finite numbers")
    return float(values[np.argmax(np.abs(values))])


def shaping(y, fref=FREF, segment=2**13, low=(1e5, 1e6), decade=(1e6, 1e7), bands=5):
    """Fit of the phase-error spectrum of y against equation 14.

    The two-sided density of phase_error(y) is a Welch average with a Hann
    window of `segment` points, half overlap and a linear detrend per segment.
    slope_db_per_decade is the least-squares slope of the density in dB
    against log10 of offset over `low`. deviations_db holds, for each of
    `bands` logarithmic bands across `decade`, the mean density over the mean
    of equation 14 on the same bins, and deviation_db is the worst of them."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or not np.all(np.isfinite(y)):
        raise ValueError("y must be a one-dimensional sequence of finite numbers")
    if y.size < 4 * segment:
        raise ValueError(f"{y.size} values are too few for four segments of {segment}")
    for start, stop in (low, decade):
        if not 0 < start < stop <= fref / 2:
            raise ValueError(f"offsets {start:g} to {stop:g} Hz do not lie in (0, fref/2]")
    # scipy.signal takes about a second to import, so only this fit loads it
    from scipy import signal

    offset, density = signal.welch(phase_error(y), fs=fref, window="hann", nperseg=segment,
                                   noverlap=segment // 2, detrend="linear",
                                   return_onesided=False, scaling="density")

    fitted = (offset >= low[0]) & (offset <= low[1])
    if fitted.sum() < 8 or np.any(density[fitted] <= 0):
        raise ValueError("too few bins, or an empty spectrum, at the low offsets")
    slope = np.polyfit(np.log10(offset[fitted]), 10 * np.log10(density[fitted]), 1)[0]

    deviations = []
    edges = np.geomspace(decade[0], decade[1], bands + 1)
    for start, stop in zip(edges[:-1], edges[1:]):
        band = (offset >= start) & (offset < stop)
        if band.sum() < 4:
            raise ValueError(f"the band from {start:g} to {stop:g} Hz holds too few bins")
        deviations.append(10 * np.log10(density[band].mean() / noise_psd(offset[band], fref).mean()))
    return {"slope_db_per_decade": float(slope), "deviations_db": np.array(deviations),
            "deviation_db": worst_deviation(deviations)}
