"""Filter bench: resistor and capacitor values, gear switch, hold settling from the bias and the step when hold lets go."""

import re
import sys
from pathlib import Path

import numpy as np

from bench import run
from model import spice

DECK = Path(__file__).with_name("lf.cir")
TOLERANCE = 1e-3
STILL = TOLERANCE / 4

# the deck's sequence: the selection that each step makes, from hold's rise at 1.1 us to release
STEPS = (
    ("power-up to vsearch", 1100e-9),
    ("vsearch to vref", 2100e-9),
    ("vref to vsearch", 3100e-9),
    ("vsearch to the low edge", 4100e-9),
    ("low edge to vref", 5100e-9),
    ("vref to vsearch", 6100e-9),
    ("vsearch to the high edge", 7100e-9),
    ("high edge to vref", 8100e-9),
)
RELEASE_AT, END = 9100e-9, 9200e-9
NODES = ("v(vctrl)", "v(xlf.c1top)")

DC_LINE = re.compile(r"^lfdc\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
CAP_LINE = re.compile(r"^lfcap\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class FilterError(ValueError):
    pass


class NoStep(FilterError):
    pass


def settle_time(time, value, start, stop, tolerance=TOLERANCE):
    """Time from start until value last leaves its final value +- tolerance before stop.

    The final value is the one at stop. A wave that still moves by a quarter of the tolerance over
    the last tenth of the window has not settled, and reads as the whole window, the least that
    its settling can take. A wave that never left the band has no step to time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or not np.all(np.isfinite(value)):
        raise FilterError("time and value must be equal lists of numbers")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise FilterError(f"too few samples between {start:g} and {stop:g} s")
    window, segment = time[inside], value[inside]
    final = segment[-1]
    tail = segment[window >= stop - 0.1 * (stop - start)]
    if np.ptp(tail) > STILL:
        return float(stop - start)
    outside = np.flatnonzero(np.abs(segment - final) > tolerance)
    if outside.size == 0:
        raise NoStep(f"no step at {start:g} s to settle from")
    last = outside[-1]
    before, after = segment[last] - final, segment[last + 1] - final
    edge = np.copysign(tolerance, before)
    share = (before - edge) / (before - after)
    return float(window[last] + share * (window[last + 1] - window[last]) - start)


def settle_times(time, waves, steps=STEPS, stop=RELEASE_AT):
    """Settling of every node after every step, as {(step, node): seconds}.

    A node already within the tolerance of its new level at a step reads zero for that step,
    but a node that moves at no step at all is not driven by the sequence, and fails."""
    starts = [start for _, start in steps] + [stop]
    times = {}
    for node, wave in waves.items():
        moved = False
        for (name, start), end in zip(steps, starts[1:]):
            try:
                times[(name, node)] = settle_time(time, wave, start, end)
                moved = True
            except NoStep:
                times[(name, node)] = 0.0
        if not moved:
            raise FilterError(f"{node} moves at none of the {len(steps)} steps")
    return times


def peak_step(time, value, release, stop):
    """Largest distance of value from its level just before release, between release and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = time < release
    after = (time >= release) & (time <= stop)
    if not before.any() or np.count_nonzero(after) < 2:
        raise FilterError("the record does not span the release")
    level = value[before][-1]
    return float(np.max(np.abs(value[after] - level)))


def parallel_part(shunted, whole):
    """Resistance of a switch that leaves shunted ohms across a resistor of whole ohms."""
    if not 0 < shunted < whole:
        raise FilterError("a shunted resistor must read below its own value")
    return 1 / (1 / shunted - 1 / whole)


def values(printed):
    """Resistors, gear switch and capacitors from the deck's dc and ac lines."""
    points = DC_LINE.findall(printed)
    if len(points) != 3:
        raise FilterError(f"{len(points)} dc points printed, 3 expected")
    capacitors = CAP_LINE.findall(printed)
    if len(capacitors) != 1:
        raise FilterError(f"{len(capacitors)} capacitor lines printed, 1 expected")
    try:
        points = [[float(field) for field in point[1:]] for point in points]
        c1, c2, c3, r3_ac = (float(field) for field in capacitors[0])
    except ValueError:
        raise FilterError("a dc or capacitor line is garbled") from None
    r1, r1b, r3, shorted = (np.array(column) for column in zip(*points))
    if not all(value > 0 for value in (c1, c2, c3)):
        raise FilterError("a capacitor reads zero or negative")
    return {
        "lf_r1_kohm": float(np.mean(r1)) / 1e3,
        "lf_r1_gear_part_kohm": float(np.mean(r1b)) / 1e3,
        "lf_r3_kohm": float(np.mean(r3)) / 1e3,
        "lf_gear_ohm": max(parallel_part(part, whole) for part, whole in zip(shorted, r1b)),
        "lf_c1_pf": c1 * 1e12,
        "lf_c2_pf": c2 * 1e12,
        "lf_c3_pf": c3 * 1e12,
    }


def measure(folder, sequence=True):
    """The filter's figures. Without the sequence, only its values from the dc and ac points."""
    folder = Path(folder)
    printed = spice.run(spice.compose(DECK.read_text(), params={"sequence": int(sequence)}), folder, "lf")
    result = values(printed)
    if not sequence:
        return result

    wave = spice.read_raw(folder / "lf.raw")
    missing = [node for node in NODES + ("time",) if node not in wave]
    if missing:
        raise FilterError(f"the record holds no {missing[0]}")
    times = settle_times(wave["time"], {node: wave[node] for node in NODES})
    for name, _ in STEPS:
        slowest = max(times[(name, node)] for node in NODES)
        key = "lf_settle_" + name.replace("-", "_").replace(" ", "_").replace("the_", "") + "_ns"
        result[key] = max(result.get(key, 0.0), slowest * 1e9)
    result["lf_hold_settle_ns"] = max(times.values()) * 1e9
    result["lf_release_step_mv"] = peak_step(wave["time"], wave["v(vctrl)"], RELEASE_AT, END) * 1e3
    return result


if __name__ == "__main__":
    sys.exit(run("lf", measure, (spice.SpiceError, FilterError)))
