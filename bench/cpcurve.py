"""Charge against phase of the detector and pump, and how far it bends from a straight line."""

import csv
from pathlib import Path

import numpy as np

from model import spice, waves

DECK = Path(__file__).with_name("cpcurve.cir")
CURVE = "cp_curve.csv"
HEADER = ("mode", "lateness_ns", "charge_fc")
MODES = ("normal", "gear")

PERIOD = 10e-9
REFERENCE_EDGE = 2e-9
DIVIDER_SHIFT = 125e-12 - 31.25e-12
DIVIDER_RISE = 62.5e-12

# the sweep starts inside the fitted span and takes -1.5 ns last, because gear needs more than ten
# cycles to recover from its dump excursion there
LATENESS_NS = (-0.85, -0.4, -0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2, 0.4, 0.85, 1.5, -1.5)

# gear comes within 0.1 fC of its last cycle by the 11th at ss, and normal mode by the 3rd
SETTLING_CYCLES = 12
CYCLES_PER_POINT = 3
CYCLES_PER_NEAR_POINT = 2
STEP_NS = 0.1

# forced time points after each edge, because the adaptive step alone misplaces the charge by 0.03 fC
GRID_STEP = 12e-12
GRID_AFTER_FIRST = 400e-12
GRID_AFTER_LAST = 900e-12
MAX_STEP = 50e-12

SPAN_NS = 0.85
SPAN_TOLERANCE_NS = 0.01


class CurveError(ValueError):
    pass


def schedule(points=None, settling=None, repeat=None, near=None):
    """Lateness of every reference cycle in ns.

    The first point is held while the pump settles. A point further than STEP_NS from the one
    before it gets repeat cycles, and a nearer one near cycles."""
    points = [float(point) for point in (LATENESS_NS if points is None else points)]
    settling = SETTLING_CYCLES if settling is None else settling
    repeat = CYCLES_PER_POINT if repeat is None else repeat
    near = CYCLES_PER_NEAR_POINT if near is None else near
    if not points or settling < 1 or repeat < 1 or near < 1:
        raise CurveError("a sweep needs a point, a settling cycle and a cycle a point")
    cycles = [points[0]] * settling
    for before, point in zip(points, points[1:]):
        cycles += [point] * (repeat if abs(point - before) > STEP_NS + 1e-9 else near)
    return cycles


def edges(cycles):
    """Sources of the divider edges and of the time grid, and the stop time, as SPICE text."""
    divider = ["0 0"]
    grid = set()
    for index, lateness in enumerate(cycles):
        reference = REFERENCE_EDGE + index * PERIOD
        rise = reference + DIVIDER_SHIFT + lateness * 1e-9
        for time, level in ((rise, 0), (rise + DIVIDER_RISE, 1),
                            (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + DIVIDER_RISE, 0)):
            divider.append(f"{time * 1e12:.4f}p {{vdd*{level}}}")
        first, last = min(reference, rise), max(reference, rise)
        for start, length in ((first, GRID_AFTER_FIRST), (last, GRID_AFTER_LAST)):
            steps = np.arange(start - 2 * GRID_STEP, start + length, GRID_STEP)
            grid.update(np.round(steps * 1e15).astype(int))
    points = " ".join(f"{time}f 0" for time in sorted(grid))
    stop = (len(cycles) + 0.15) * PERIOD
    return (f"vdiv divsrc 0 pwl({' '.join(divider)})\n"
            f"vgrid grid 0 pwl({points})\n"
            "rgrid grid 0 1k\n"
            f".csparam stop={stop:.6g}\n"
            f".csparam maxstep={MAX_STEP:.6g}\n")


def cycle_charges(time, reference, divider, current, indices):
    """Lateness at the pins (ns) and net charge into out (fC) of the reference cycles numbered in indices."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise CurveError("time and current differ in length")
    level = (np.max(reference) + np.min(reference)) / 2
    reference_edges = waves.crossings(time, reference, level, "rise")
    divider_edges = waves.crossings(time, divider, level, "rise")
    result = []
    for index in indices:
        nominal = REFERENCE_EDGE + index * PERIOD
        start, stop = nominal - PERIOD / 4, nominal + 3 * PERIOD / 4
        if start < time[0] or stop > time[-1]:
            raise CurveError(f"the record does not hold cycle {index}")
        ours = reference_edges[(reference_edges > start) & (reference_edges < stop)]
        theirs = divider_edges[(divider_edges > nominal - 0.4 * PERIOD) & (divider_edges < nominal + 0.4 * PERIOD)]
        if ours.size != 1 or theirs.size != 1:
            raise CurveError(f"cycle {index} holds {ours.size} reference and {theirs.size} divider edges")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        charge = np.trapezoid(np.interp(grid, time, current), grid)
        result.append(((theirs[0] - ours[0]) * 1e9, charge * 1e15))
    return result


def measured_cycles(cycles, settling=None):
    """Index of the last cycle of each point, after the settling cycles."""
    settling = SETTLING_CYCLES if settling is None else settling
    return [index for index in range(settling - 1, len(cycles))
            if index + 1 == len(cycles) or cycles[index + 1] != cycles[index]]


def write_curve(path, curves):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for mode in MODES:
            for lateness, charge in curves[mode]:
                writer.writerow((mode, f"{lateness:.6f}", f"{charge:.6f}"))


def read_curve(path):
    """{mode: (lateness_ns, charge_fc)} from a curve file, each sorted by lateness."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no curve")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(cell.strip() for cell in rows[0]) != HEADER:
        raise CurveError(f"{path}: the first line must be {','.join(HEADER)}")
    found = {mode: [] for mode in MODES}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 3 or row[0].strip() not in MODES:
            raise CurveError(f"{path}, line {number}: not a mode and two numbers")
        try:
            lateness, charge = float(row[1]), float(row[2])
        except ValueError:
            raise CurveError(f"{path}, line {number}: not a number") from None
        if not (np.isfinite(lateness) and np.isfinite(charge)):
            raise CurveError(f"{path}, line {number}: not a finite number")
        found[row[0].strip()].append((lateness, charge))
    curves = {}
    for mode, pairs in found.items():
        if pairs:
            pairs.sort()
            curves[mode] = tuple(np.array(column) for column in zip(*pairs))
    if not curves:
        raise CurveError(f"{path}: no points")
    return curves


def straight_fit(lateness, charge, span=SPAN_NS):
    """Slope (fC/ns, which is uA) and largest distance (fC) from the least-squares line over +-span."""
    lateness = np.asarray(lateness, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if lateness.shape != charge.shape or lateness.ndim != 1:
        raise CurveError("lateness and charge must be equal lists")
    if not (np.all(np.isfinite(lateness)) and np.all(np.isfinite(charge))):
        raise CurveError("the curve holds a value that is not a number")
    inside = np.abs(lateness) <= span + SPAN_TOLERANCE_NS
    if np.count_nonzero(inside & (lateness < 0)) < 2 or np.count_nonzero(inside & (lateness > 0)) < 2:
        raise CurveError(f"the curve needs two points or more on each side of zero within {span} ns")
    if np.max(lateness[inside]) < span - SPAN_TOLERANCE_NS or np.min(lateness[inside]) > -span + SPAN_TOLERANCE_NS:
        raise CurveError(f"the curve does not reach {span} ns on both sides")
    slope, offset = np.polyfit(lateness[inside], charge[inside], 1)
    if slope <= 0:
        raise CurveError("charge falls as the divider comes later: the pump's sign is swapped")
    distance = charge[inside] - (slope * lateness[inside] + offset)
    return float(slope), float(np.max(np.abs(distance)))


def figures_of(curves):
    figures = {}
    for mode, prefix in (("normal", "cp_curve"), ("gear", "cp_gear_curve")):
        if mode not in curves:
            raise CurveError(f"the curve has no {mode} points")
        slope, bend = straight_fit(*curves[mode])
        figures[f"{prefix}_bend_fc"] = bend
        figures[f"{prefix}_slope_ua"] = slope
    return figures


def measure(folder):
    """Run the sweep in folder, write cp_curve.csv there and return the curve's figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cycles = schedule()
    (folder / "cpcurve-edges.spice").write_text(edges(cycles))
    spice.run(spice.compose(DECK.read_text()), folder, "cpcurve")
    curves = {}
    for gear, mode in enumerate(MODES):
        wave = spice.read_raw(folder / f"cpcurve-{gear}.raw")
        curves[mode] = cycle_charges(wave["time"], wave["v(ref_in)"], wave["v(div)"], wave["i(vout)"],
                                     measured_cycles(cycles))
    write_curve(folder / CURVE, curves)
    return figures_of(read_curve(folder / CURVE))
