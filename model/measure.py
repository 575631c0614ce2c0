"""Loop figures from simulated edges and waveforms: phase error, counts, power."""

from dataclasses import dataclass

import numpy as np

from model import waves

REFERENCE_PERIOD = 10e-9

# settling windows
FINAL_WINDOW = 1e-6
DRIFT_WINDOW = 2e-6
LOCK_CYCLES = 20

# logic thresholds for reading a p bit, as shares of vdd
LOW_LEVEL = 0.3
HIGH_LEVEL = 0.7


class MeasureError(ValueError):
    pass


def _series(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if values.size < minimum:
        raise MeasureError(f"{name} holds {values.size} values, fewer than {minimum}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return values


def _edges(values, name, minimum=1):
    values = _series(values, name, minimum)
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} edges are not in strictly increasing order")
    return values


def _time(values, name="time"):
    values = _series(values, name, minimum=2)
    if np.any(np.diff(values) < 0) or values[-1] <= values[0]:
        raise MeasureError(f"{name} runs backwards or stands still")
    return values


def _regular(edges, name, tolerance):
    period = float(np.median(np.diff(edges)))
    if np.any(np.abs(np.diff(edges) - period) > tolerance * period):
        raise MeasureError(f"{name} edges are unevenly spaced, so one is missing or extra")
    return period


def _whole_numbers(values, name):
    values = _series(values, name, minimum=0)
    if not np.all(values == np.round(values)):
        raise MeasureError(f"{name} holds a value that is not a whole number")
    return values.astype(int)


def phase_errors(ref_edges, div_edges):
    """Reference edge times and the errors t_div - t_ref (s).

    Each divider edge is paired with the nearest reference edge, which must lie
    within half a reference period, and successive divider edges must pair with
    successive reference edges."""
    ref = _edges(ref_edges, "reference", minimum=2)
    div = _edges(div_edges, "divider")
    period = _regular(ref, "reference", 0.1)

    after = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
    before = after - 1
    index = np.where(div - ref[before] <= ref[after] - div, before, after)
    errors = div - ref[index]

    far = np.flatnonzero(np.abs(errors) >= period / 2)
    if far.size:
        raise MeasureError(f"divider edge at {div[far[0]]:.4e} s has no reference edge within "
                           "half a period")
    jumps = np.flatnonzero(np.diff(index) != 1)
    if jumps.size:
        raise MeasureError(f"divider edges at {div[jumps[0]]:.4e} and {div[jumps[0] + 1]:.4e} s "
                           "pair with reference edges that are not successive")
    return ref[index], errors


def phase_edges(time, phase, span):
    """Times at which a phase rises through zero, each read by linear interpolation (s).

    The phase must be linear in time within span of zero, so both points
    around a crossing must lie closer to zero than span."""
    time = _time(time)
    phase = _series(phase, "phase", minimum=2)
    if phase.size != time.size:
        raise MeasureError(f"phase holds {phase.size} points against {time.size} times")
    if not (np.isfinite(span) and span > 0):
        raise MeasureError(f"the span must be a positive number, not {span!r}")
    index = np.flatnonzero((phase[:-1] < 0) & (phase[1:] >= 0))
    wide = index[(phase[index] <= -span) | (phase[index + 1] >= span)]
    if wide.size:
        raise MeasureError(f"the step across the edge at {time[wide[0]]:.4e} s reaches past {span:g} "
                           "from zero, where the phase is no longer linear")
    return waves.crossings(time, phase, 0.0, "rise")


def cycle_counts(vco_edges, div_edges):
    """VCO rising edges in each divider cycle, one count fewer than divider edges.

    A cycle runs from one divider edge up to the next, so a VCO edge at the same
    instant as a divider edge belongs to the cycle that edge starts."""
    vco = _edges(vco_edges, "VCO", minimum=2)
    div = _edges(div_edges, "divider", minimum=2)
    _regular(vco, "VCO", 0.3)
    if vco[0] > div[0] or vco[-1] < div[-1]:
        raise MeasureError("VCO edges do not cover every divider cycle")
    return np.diff(np.searchsorted(vco, div, side="left"))


def remove_pattern(errors, counts, n_average, vco_period):
    """Phase errors with the modulator's own pattern removed (s).

    counts[j] is the cycle that starts at the divider edge of errors[j]. Error k
    is moved by the cycles before it, so vco_period * sum(counts[j] - n_average)
    over j < k is subtracted from it and errors[0] is kept as it is. vco_period
    is the locked one, the reference period over n_average."""
    errors = _series(errors, "errors", minimum=1)
    counts = _whole_numbers(counts, "counts")
    if counts.size != errors.size - 1:
        raise MeasureError(f"{counts.size} cycle counts for {errors.size} errors, "
                           "which need exactly one fewer")
    if not (np.isfinite(n_average) and n_average > 0 and np.isfinite(vco_period) and vco_period > 0):
        raise MeasureError("n_average and vco_period must be positive numbers")
    drift = np.concatenate(([0.0], np.cumsum(counts - n_average)))
    return errors - vco_period * drift


def lock_error(times, corrected, final, cycles=LOCK_CYCLES):
    """Largest distance of the corrected error from its final value over the last cycles (s)."""
    if int(cycles) != cycles or cycles < 2:
        raise MeasureError(f"cycles must be a whole number of two or more, not {cycles!r}")
    times = _edges(times, "times", minimum=cycles)
    corrected = _series(corrected, "corrected errors", minimum=cycles)
    if corrected.size != times.size:
        raise MeasureError(f"{times.size} times for {corrected.size} errors")
    if not np.isfinite(final):
        raise MeasureError("the final value is not a number")
    _regular(times[-cycles:], "last reference", 0.1)
    return float(np.max(np.abs(corrected[-cycles:] - final)))


@dataclass(frozen=True)
class Settling:
    """End of a settling record: final value, lock error and wander (s), drift (s/s)."""

    final: float
    lock_error: float
    drift: float
    wander: float

    @property
    def drift_ppm(self):
        return self.drift * 1e6


def _last(times, corrected, span, period):
    """Times and errors of the record's last span, which must hold one error a reference period."""
    count = int(round(span / period))
    if count < 3:
        raise MeasureError(f"{span:.3e} s holds fewer than three reference periods")
    times = _edges(times, "times", minimum=count)
    corrected = _series(corrected, "corrected errors", minimum=count)
    if corrected.size != times.size:
        raise MeasureError(f"{times.size} times for {corrected.size} errors")
    step = _regular(times[-count:], f"last {count} reference", 0.1)
    if abs(step / period - 1) > 0.01:
        raise MeasureError(f"the errors come every {step:.4e} s, not every {period:.4e} s")
    return times[-count:], corrected[-count:]


def settling(times, corrected, period=REFERENCE_PERIOD, final_window=FINAL_WINDOW,
             drift_window=DRIFT_WINDOW, cycles=LOCK_CYCLES):
    """Final value, lock error, drift and wander at the end of a corrected-error record.

    The final value is the plain mean over final_window, with no fit and no
    extrapolation. The lock error is the largest distance from it over the
    last cycles. The drift is the slope of the least-squares line over
    drift_window, a frequency error that is negative when the divider edges
    come earlier each cycle (an oscillator running fast). The wander is the
    peak to peak of what the line leaves."""
    if not all(np.isfinite(value) and value > 0 for value in (period, final_window, drift_window)):
        raise MeasureError("the period and both windows must be positive numbers")
    if final_window > drift_window:
        raise MeasureError("the final value's window must not be longer than the drift's")
    late_times, late = _last(times, corrected, drift_window, period)
    final = float(np.mean(late[-int(round(final_window / period)):]))

    centred = late_times - np.mean(late_times)
    slope = float(np.sum(centred * (late - np.mean(late))) / np.sum(centred ** 2))
    rest = late - slope * centred
    return Settling(final=final, lock_error=lock_error(times, corrected, final, cycles),
                    drift=slope, wander=float(np.ptp(rest)))


def response_difference(first, second):
    """Largest difference of two step responses, each taken as a share of its own first entry.

    A response is the corrected error less its own final value, one entry a
    reference cycle from the first compared edge. The two are compared cycle
    by cycle over the shorter one, which must hold at least half of the other.
    Scaling each by its own start lets two runs that began a few picoseconds
    apart be compared."""
    first = _series(first, "first response", minimum=2)
    second = _series(second, "second response", minimum=2)
    if 2 * min(first.size, second.size) < max(first.size, second.size):
        raise MeasureError(f"responses of {first.size} and {second.size} cycles are too unequal to compare")
    for name, response in (("first", first), ("second", second)):
        if not abs(response[0]) >= 0.1 * np.max(np.abs(response)) > 0:
            raise MeasureError(f"the {name} response starts within a tenth of its largest entry of its "
                               "final value, so it shows no step to scale by")
    count = min(first.size, second.size)
    return float(np.max(np.abs(first[:count] / first[0] - second[:count] / second[0])))


def count_errors(counts, moduli):
    """Divider cycles whose VCO count differs from the modulus set for that cycle."""
    counts = _whole_numbers(counts, "counts")
    moduli = _whole_numbers(moduli, "moduli")
    if counts.size != moduli.size:
        raise MeasureError(f"{counts.size} cycle counts against {moduli.size} moduli")
    if counts.size == 0:
        raise MeasureError("no divider cycles to compare")
    return int(np.count_nonzero(counts != moduli))


def moduli_from_p(time, p3, p2, p1, p0, sample_times, vdd):
    """16 + p, with each p bit read from its waveform at the sample times."""
    time = _time(time)
    sample_times = _series(sample_times, "sample times")
    if np.any(sample_times < time[0]) or np.any(sample_times > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasureError("vdd must be a positive number")

    word = np.full(sample_times.size, 16)
    for weight, name, bit in ((8, "p3", p3), (4, "p2", p2), (2, "p1", p1), (1, "p0", p0)):
        bit = _series(bit, name, minimum=2)
        if bit.size != time.size:
            raise MeasureError(f"{name} holds {bit.size} points against {time.size} times")
        level = np.interp(sample_times, time, bit)
        high = level >= HIGH_LEVEL * vdd
        undecided = ~high & (level > LOW_LEVEL * vdd)
        if np.any(undecided):
            first = np.flatnonzero(undecided)[0]
            raise MeasureError(f"{name} reads {level[first]:.3f} V at {sample_times[first]:.4e} s, "
                               "between the logic thresholds")
        word += weight * high
    return word


def power_mw(time, current, vdd, start, stop, period=REFERENCE_PERIOD):
    """Average power delivered by a supply over whole reference cycles from start (mW).

    current is the supply source's own current from ngspice, which is negative
    while the source delivers power."""
    time = _time(time)
    current = _series(current, "current", minimum=2)
    if current.size != time.size:
        raise MeasureError(f"{current.size} current points against {time.size} times")
    if not all(np.isfinite(value) for value in (vdd, start, stop, period)) or vdd <= 0 or period <= 0:
        raise MeasureError("vdd, start, stop and period must be numbers, vdd and period positive")

    # a window of exactly whole cycles must not lose one to rounding
    cycles = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if cycles < 1:
        raise MeasureError("the window holds no whole reference cycle")
    end = start + cycles * period
    if start < time[0] or end > time[-1]:
        raise MeasureError("the window runs outside the waveform")

    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    level = np.concatenate((np.interp([start], time, current), current[inside],
                            np.interp([end], time, current)))
    charge = np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2)
    power = -vdd * charge / (end - start)
    if power <= 0:
        raise MeasureError(f"the supply absorbs {-power * 1e3:.3f} mW, so the current's sign or "
                           "source is wrong")
    return power * 1e3
