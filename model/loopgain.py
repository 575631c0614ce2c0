"""Bandwidth, peaking and phase margin of the loop at every band code, from one corner's block benches."""

from dataclasses import dataclass

import numpy as np

from bench import vco
from model import linear

BANDS = 16
CODES = 16
FREF = 100e6

# the ideal reference current that the pump bench feeds the pump
PUMP_BENCH_REFERENCE_UA = 10.0
OUTPUT = (2.34e9, 2.46e9)
BANDWIDTH = (0.28e6, 0.56e6)

# The filter bench does not print its capacitors yet, so the architecture's
# values stand in until lf_c1_pf, lf_c2_pf and lf_c3_pf appear.
CAPACITORS = {"c1": 180e-12, "c2": 6e-12, "c3": 1.5e-12}


class LoopGainError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    band: int
    vctrl: float
    loop: linear.Loop


# bench figures

def filter_values(figures):
    """R1, C1, C2, R3 and C3 from the filter bench (ohm, F)."""
    try:
        values = {"r1": figures["lf_r1_kohm"] * 1e3, "r3": figures["lf_r3_kohm"] * 1e3}
    except KeyError as missing:
        raise LoopGainError(f"the filter bench gave no {missing.args[0]}") from None
    printed = [f"lf_{name}_pf" in figures for name in CAPACITORS]
    if any(printed) and not all(printed):
        raise LoopGainError("the filter bench gave some of lf_c1_pf, lf_c2_pf and lf_c3_pf, not all three")
    for name, value in CAPACITORS.items():
        values[name] = figures[f"lf_{name}_pf"] * 1e-12 if all(printed) else value
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise LoopGainError(f"the filter's {name} is {value!r}, not a positive number")
    return values


def pump_currents(figures):
    """The pump's current at each of the 16 codes, gear off, as the bias feeds it in the loop (A).

    The pump bench feeds the pump from an ideal 10 uA reference, while in the
    loop its reference comes from the bias, whose current follows res_high_po
    so that Icp·R1 holds over the corners. The mirrors are linear in their
    reference, so each code's current is scaled by the bias bench's ibias_cp."""
    return np.array([pump_current(figures, code) for code in range(CODES)])


def pump_current(figures, code):
    """The pump's current at one code, gear off, as the bias feeds it in the loop (A)."""
    name = f"cp_current_code{code}_ua"
    if name not in figures:
        raise LoopGainError(f"the pump bench gave no current for code {code}")
    if "bias_ibias_cp_ua" not in figures:
        raise LoopGainError("the bias bench gave no pump reference current (bias_ibias_cp_ua)")
    current = figures[name] * 1e-6 * figures["bias_ibias_cp_ua"] / PUMP_BENCH_REFERENCE_UA
    if not (np.isfinite(current) and current > 0):
        raise LoopGainError("the pump or bias bench gave a current that is not a positive number")
    return float(current)


# lock points

def capture(table, band, vdd, output=OUTPUT):
    """Control voltages at which a band locks the targets that the search gives it.

    The search ends on the band nearest above the target at vsearch, so band b
    takes the targets between band b + 1 and band b at vsearch, and locks them
    between the control that puts band b on band b + 1's frequency and vsearch.
    Band 15 takes every target below band 14, and band 0 every target above
    vsearch, so the end bands reach to the output range's edge, or one band
    step when the range ends short of it. The range is cut at the matched window."""
    low, high = vco.window(vdd)
    vsearch = vdd / 2 + vco.SEARCH_OFFSET
    at_search = [vco.frequency(table, code, vsearch) for code in range(BANDS)]
    top = at_search[band]
    if band == 0:
        top = max(top, min(output[1], vco.frequency(table, band, high)))
    if band == BANDS - 1:
        step = at_search[band - 1] - at_search[band]
        bottom = max(min(output[0], at_search[band] - step), vco.frequency(table, band, low))
    else:
        bottom = max(at_search[band + 1], vco.frequency(table, band, low))
    if not bottom < top:
        raise LoopGainError(f"band {band} takes no target inside the matched window")
    return vco.vctrl_for(table, band, bottom), vco.vctrl_for(table, band, top)


def capture_points(table, band, vdd):
    start, stop = capture(table, band, vdd)
    return start, (start + stop) / 2, stop


def gain_at(table, band, vctrl):
    """Oscillator gain (Hz/V) and frequency (Hz) of a band at a control voltage."""
    gain = vco.kvco(table, band, vctrl)
    if not gain > 0:
        raise LoopGainError(f"band {band} has no positive gain at {vctrl:.3f} V")
    return gain, vco.frequency(table, band, vctrl)


# loops

def points(table, figures, codes, vdd):
    """The loop at both ends and the middle of every band's capture range, with the given pump codes."""
    filters = filter_values(figures)
    currents = pump_currents(figures)
    if len(codes) != BANDS:
        raise LoopGainError(f"{len(codes)} pump codes, one for each of {BANDS} bands needed")
    found = []
    for band, code in enumerate(codes):
        for vctrl in capture_points(table, band, vdd):
            gain, frequency = gain_at(table, band, vctrl)
            loop = linear.Loop(icp=currents[code], kvco=gain, n=frequency / FREF, **filters)
            found.append(Point(band, vctrl, loop))
    return found


def margin(bandwidth, window=BANDWIDTH):
    """Ratio of a bandwidth to the nearer edge of its window, below 1 when outside it."""
    low, high = window
    return min(bandwidth / low, high / bandwidth)


def worst_bandwidth(values, window=BANDWIDTH):
    """The bandwidth with the least margin to its window."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise LoopGainError("bandwidths must be a non-empty set of positive numbers")
    return float(min(values, key=lambda value: margin(value, window)))


def summary(found):
    """Worst bandwidth, its spread, peaking and phase margin over every point, and gear's peaking."""
    if not found:
        raise LoopGainError("no loop to judge")
    bandwidths = [point.loop.bandwidth() for point in found]
    return {
        "bandwidth_mhz": worst_bandwidth(bandwidths) / 1e6,
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "peaking_db": max(point.loop.peaking_db() for point in found),
        "phase_margin_deg": min(point.loop.phase_margin() for point in found),
        "gear_peaking_db": max(point.loop.gear().peaking_db() for point in found),
    }


def figures(table, printed, codes, vdd):
    return summary(points(table, printed, codes, vdd))
