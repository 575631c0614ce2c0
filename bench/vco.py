"""Oscillator bench: frequency over every band code and the control window, with the real loads and the filter."""

import csv
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from bench import run
from model import rating, spice, waves

BANDS = 16
WINDOW_MARGIN = 0.35
SEARCH_OFFSET = 0.26
LOCK_TARGETS = (2.34e9, 2.40e9, 2.46e9)

DECK = Path(__file__).with_name("vco.cir")
STARTUP_DECK = Path(__file__).with_name("vco_startup.cir")

# Trapezoidal steps slow an LC tank by about (2 pi f h)^2 / 12, 355 ppm more at 8.2 ps than at 7 ps
# near 2.43 GHz, so every deck that is compared with this table steps at the same h.
STEP = 7e-12

# one run a control level, from LEVEL_LOW to vdd - LEVEL_LOW: start-up, then every band in Gray order,
# so that one bit changes at a time
# After start-up the tail's gate and the varactor gates settle with a time constant near 20 ns, and
# a first window at 25 ns read 430 ppm low, so the first window opens at 100 ns.
LEVELS = 6
LEVEL_LOW = 0.34
START = 100e-9
MEASURE = 2.5e-9

# settling after a step of each band bit: the upper bits move the tank's swing the most, and the
# tail's gate takes it up with the same 20 ns as at start-up
BAND_SETTLE = (8.5e-9, 15e-9, 15e-9, 40e-9)
EDGE = 100e-12
ORDER = [code ^ (code >> 1) for code in range(BANDS)]

# the level that the ideal source also drives, over the first two bands in Gray order (bands 0 and
# 1, where the swing and so the ripple are largest), and the folding of vctrl onto the tank's phase
REFERENCE_LEVELS = (2,)
REFERENCE_WINDOWS = 2
RIPPLE_BINS = 64

# the window of the single-band runs that set the loop's preset band and control voltage
LOCK_MEASURE = 5e-9

# The table is checked against one band held still. Band 3 is read 22 ns after the first
# window, while the start-up's tail and two band steps still settle, and of every band held
# still at the middle level it stood farthest from the table at tt and ff.
HELD_BAND = 3
HELD_LEVEL = 3
HELD_FROM = 200e-9
HELD_MEASURE = 10e-9

# start-up deck, run by make vco-startup and not by the blocks bench
ENABLE = 1e-9
STARTUP_TOLERANCE = 10e-6
STARTUP_WINDOW = 20e-9
STARTUP_STEP = 5e-9
STARTUP_FINAL = 50e-9
STARTUP_STILL = 3e-6
GATE_TOLERANCE = 0.05e-3
GATE_WINDOW = 10e-9

# the last window's end is the last time point that a run needs
RUN_MARGIN = 0.1e-9

# blocks whose device voltages the table runs hold against the kit's rating
RATED = ("vco", "cml2cmos", "outbuf")


class TableError(ValueError):
    pass


def window(vdd):
    """The pump's matched window of control voltage."""
    return WINDOW_MARGIN, vdd - WINDOW_MARGIN


def check(table):
    """Every band present, each with rising control and strictly rising frequency."""
    missing = [band for band in range(BANDS) if band not in table]
    if missing:
        raise TableError(f"band {missing[0]} is missing from the table")
    for band in range(BANDS):
        vctrl, freq = (np.asarray(column, dtype=float) for column in table[band])
        if vctrl.size < 2 or vctrl.shape != freq.shape:
            raise TableError(f"band {band} needs two or more points of equal length")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
            raise TableError(f"band {band} holds a value that is not a number")
        if np.any(np.diff(vctrl) <= 0):
            raise TableError(f"band {band}: control voltages must rise")
        if np.any(np.diff(freq) <= 0):
            raise TableError(f"band {band}: frequency does not rise with control voltage")
    return table


def _curve(table, band):
    if band not in table:
        raise TableError(f"band {band} is missing from the table")
    vctrl, freq = (np.asarray(column, dtype=float) for column in table[band])
    return PchipInterpolator(vctrl, freq, extrapolate=False), vctrl[0], vctrl[-1]


def frequency(table, band, vctrl):
    curve, low, high = _curve(table, band)
    if not low - 1e-9 <= vctrl <= high + 1e-9:
        raise TableError(f"{vctrl:.3f} V lies outside band {band}'s table ({low:.3f} to {high:.3f} V)")
    return float(curve(min(max(vctrl, low), high)))


def kvco(table, band, vctrl):
    """Gain in Hz/V at one band and control voltage, from the monotone interpolant."""
    curve, low, high = _curve(table, band)
    if not low - 1e-9 <= vctrl <= high + 1e-9:
        raise TableError(f"{vctrl:.3f} V lies outside band {band}'s table ({low:.3f} to {high:.3f} V)")
    return float(curve.derivative()(min(max(vctrl, low), high)))


def vctrl_for(table, band, target_hz):
    curve, low, high = _curve(table, band)
    below, above = float(curve(low)) - target_hz, float(curve(high)) - target_hz
    if below > 0 or above < 0:
        raise TableError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz inside its table")
    if below == 0:
        return float(low)
    if above == 0:
        return float(high)
    return float(brentq(lambda v: float(curve(v)) - target_hz, low, high, xtol=1e-7))


def frequency_range(table, vdd):
    """Lowest frequency (band 15 at the window's bottom) and highest (band 0 at its top)."""
    check(table)
    low, high = window(vdd)
    return frequency(table, BANDS - 1, low), frequency(table, 0, high)


def tuning(table, vdd):
    """Each band's tuning range inside the window, in Hz."""
    low, high = window(vdd)
    return np.array([frequency(table, band, high) - frequency(table, band, low) for band in range(BANDS)])


def band_overlap(table, vdd):
    """Worst overlap of adjacent codes as a share of the smaller tuning range, and its upper code."""
    check(table)
    low, high = window(vdd)
    ranges = tuning(table, vdd)
    shares = []
    for band in range(BANDS - 1):
        overlap = frequency(table, band + 1, high) - frequency(table, band, low)
        shares.append(overlap / min(ranges[band], ranges[band + 1]))
    worst = int(np.argmin(shares))
    return float(shares[worst]), worst + 1


def band_steps(table, vctrl):
    """Frequency step from each code to the next one down in frequency, at one control voltage."""
    check(table)
    return np.array([frequency(table, band, vctrl) - frequency(table, band + 1, vctrl)
                     for band in range(BANDS - 1)])


def tuning_ratio(table, vdd):
    """Smallest ratio of a band's tuning range to the larger step to its neighbours."""
    steps = band_steps(table, vdd / 2)
    if np.any(steps <= 0):
        raise TableError("a higher code does not lower the frequency")
    ranges = tuning(table, vdd)
    neighbour = np.maximum(np.r_[steps, 0.0], np.r_[0.0, steps])
    return float(np.min(ranges / neighbour))


def preset(table, target_hz, vdd):
    """Band that the search ends on, and the control voltage at which it gives the target."""
    check(table)
    vsearch = vdd / 2 + SEARCH_OFFSET
    band = search_band({band: frequency(table, band, vsearch) for band in range(BANDS)}, target_hz)
    return band, vctrl_for(table, band, target_hz)


def lock_kvco(table, vdd, targets=LOCK_TARGETS):
    """Gain at the band and control voltage where the loop would lock, for each target."""
    gains = []
    for target in targets:
        band, vctrl = preset(table, target, vdd)
        gains.append(kvco(table, band, vctrl))
    return gains


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_ghz"])
        for band in sorted(table):
            for vctrl, freq in zip(*table[band]):
                writer.writerow([band, f"{vctrl:.5f}", f"{freq / 1e9:.6f}"])


def read_table(path):
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "vctrl_v", "freq_ghz"]:
            raise TableError(f"{path}: expected the columns band, vctrl_v, freq_ghz")
        for row in reader:
            try:
                band, vctrl, freq = int(row["band"]), float(row["vctrl_v"]), float(row["freq_ghz"]) * 1e9
            except (TypeError, ValueError):
                raise TableError(f"{path}: a row is garbled: {row}") from None
            rows.setdefault(band, []).append((vctrl, freq))
    table = {band: (np.array([v for v, _ in points]), np.array([f for _, f in points]))
             for band, points in rows.items()}
    return check(table)


def even_ripple(time, vctrl, difference, start, end, bins=RIPPLE_BINS):
    """Peak-to-peak of the part of vctrl that repeats every half cycle of the tank.

    vctrl is folded onto the tank's phase over the whole cycles between start and end, after a
    straight line through the cycle means is taken out, and the folded wave is averaged with
    itself half a cycle on, which cancels the odd harmonics."""
    time, vctrl = np.asarray(time, dtype=float), np.asarray(vctrl, dtype=float)
    edges = waves.crossings(time, difference, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= end)]
    if edges.size < 5:
        raise TableError(f"{edges.size} tank cycles start between {start:g} and {end:g} s, five or more needed")
    phases = np.arange(bins) / bins
    cycles = np.array([np.interp(first + (second - first) * phases, time, vctrl)
                       for first, second in zip(edges[:-1], edges[1:])])
    means = cycles.mean(axis=1)
    index = np.arange(means.size)
    cycles = cycles - np.polyval(np.polyfit(index, means, 1), index)[:, None]
    folded = cycles.mean(axis=0)
    even = (folded + np.roll(folded, bins // 2)) / 2
    return float(np.ptp(even))


def ripple_shift(filtered, direct, table):
    """Largest relative frequency change of the filter-driven oscillator against the ideal source.

    Both lists hold the rows of one level. The filter-driven run settles a few mV away from the
    level, so that difference is taken out with the table's gain before the two are compared."""
    if not direct:
        raise TableError("no band was driven from the ideal source")
    by_band = {row["band"]: row for row in filtered}
    worst = 0.0
    for row in direct:
        if row["band"] not in by_band:
            raise TableError(f"band {row['band']} has no filter-driven run to compare with")
        other = by_band[row["band"]]
        gain = kvco(table, row["band"], row["vctrl"])
        shift = (other["freq"] - gain * (other["vctrl"] - row["vctrl"])) / row["freq"] - 1
        if abs(shift) > abs(worst):
            worst = shift
    return worst


def startup_time(time, difference, enable=ENABLE, tolerance=STARTUP_TOLERANCE, window=STARTUP_WINDOW,
                 step=STARTUP_STEP, final=STARTUP_FINAL, still=STARTUP_STILL):
    """Time from enable until the frequency over a sliding window stays within tolerance of its final value.

    The final value is the mean over the last final seconds, and over twice that the windowed
    frequency must hold within still of it, or the oscillator has not settled. A window with
    fewer than two edges, as before the tail conducts, counts as outside the tolerance."""
    edges = waves.crossings(time, difference, 0.0, "rise")
    edges = edges[edges > enable]
    if edges.size < 3 or edges[-1] - edges[0] < 3 * final + window:
        raise TableError("the start-up record holds too few cycles after enable")
    centres = np.arange(edges[0] + window / 2, edges[-1] - window / 2, step)
    frequencies = []
    for centre in centres:
        inside = edges[(edges >= centre - window / 2) & (edges <= centre + window / 2)]
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]) if inside.size > 1 else np.nan)
    frequencies = np.array(frequencies)
    settled = np.mean(frequencies[centres >= centres[-1] - final])
    tail = frequencies[centres >= centres[-1] - 2 * final]
    if not np.all(np.isfinite(tail)):
        raise TableError("the oscillator stops near the end of the start-up run")
    if np.max(np.abs(tail / settled - 1)) > still:
        raise TableError(f"the frequency still moves {np.ptp(tail) / settled * 1e6:.1f} ppm at the end of the start-up run")
    outside = np.flatnonzero(~(np.abs(frequencies / settled - 1) <= tolerance))
    if outside.size == 0:
        return float(centres[0] - enable)
    return float(centres[outside[-1] + 1] - enable)


def bypass_opening(time, lateb, vdd, enable=ENABLE):
    """Time from enable at which the start-up bypass opens, as its gate drive falls through vdd/2."""
    falls = waves.crossings(time, lateb, vdd / 2, "fall")
    falls = falls[falls > enable]
    if falls.size == 0:
        raise TableError("the start-up bypass does not open in the record")
    return float(falls[0] - enable)


def gate_settling(time, gate, diode, opened, enable=ENABLE, tolerance=GATE_TOLERANCE, window=GATE_WINDOW):
    """Time from enable from which the filtered tail gate stays within tolerance of the diode to the end of the record.

    The difference is averaged over whole windows after the bypass opens, which removes the
    gate's ripple at twice the carrier. A gate outside the tolerance in the last window has
    not settled, and fails."""
    time, gate, diode = (np.asarray(wave, dtype=float) for wave in (time, gate, diode))
    if not (time.shape == gate.shape == diode.shape) or time.size < 2:
        raise TableError("the gate, the diode and the time need equal lengths of two or more points")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(diode))):
        raise TableError("the gate or the diode holds a value that is not a number")
    start = enable + opened
    starts = np.arange(start, time[-1] - window * (1 - 1e-9), window)
    if not time[0] <= start or starts.size == 0:
        raise TableError(f"the bypass opens at {start:g} s, with no whole window of the record after it")
    means = np.array([average(time, gate - diode, first, first + window) for first in starts])
    outside = np.flatnonzero(np.abs(means) > tolerance)
    if outside.size and outside[-1] == means.size - 1:
        raise TableError(f"the gate stands {1e6 * means[-1]:.0f} uV from the diode at the end of the record")
    settled = starts[outside[-1] + 1] if outside.size else start
    return float(settled - enable), float(means[-1])


def changed_bit(before, after):
    """The one bit in which two neighbouring codes of the Gray order differ."""
    change = before ^ after
    if change == 0 or change & (change - 1):
        raise TableError(f"bands {before} and {after} differ in {bin(change).count('1')} bits, not one")
    return change.bit_length() - 1


def schedule():
    """Band sources for one run, and the window in which each band is measured."""
    windows, edges = [], []
    time = START
    for position, band in enumerate(ORDER):
        if position:
            edges.append((time, ORDER[position - 1], band))
            time += BAND_SETTLE[changed_bit(ORDER[position - 1], band)]
        windows.append((band, time, time + MEASURE))
        time += MEASURE
    lines = []
    for bit in range(4):
        points = [f"0 {{{(ORDER[0] >> bit) & 1}*vdd}}"]
        for when, before, after in edges:
            if (before >> bit) & 1 != (after >> bit) & 1:
                points.append(f"{when:.6g} {{{(before >> bit) & 1}*vdd}}")
                points.append(f"{when + EDGE:.6g} {{{(after >> bit) & 1}*vdd}}")
        lines.append(f"vband{bit} band{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n", windows, time


def average(time, wave, start, end):
    """Time-weighted mean over a window, for currents on an uneven time step."""
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, wave)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2 / (end - start))


def _vector(raw, name, path):
    if name not in raw:
        raise TableError(f"{path}: holds no {name}")
    return raw[name]


def read_level(path, windows):
    """Frequency, control voltage and its ripple, swing, common mode and block powers for each band of one run."""
    raw = spice.read_raw(path)
    time = raw["time"]
    tankp, tankn = _vector(raw, "v(tankp)", path), _vector(raw, "v(tankn)", path)
    vctrl, supply = _vector(raw, "v(vctrl)", path), _vector(raw, "v(vddvco)", path)
    if time[-1] < windows[-1][2]:
        raise TableError(f"{path}: ends at {time[-1]:g} s, before the last window")
    currents = {block: _vector(raw, f"i(vdd{block})", path) for block in ("vco", "cml", "buf")}
    rows = []
    for band, start, end in windows:
        inside = (time >= start) & (time <= end)
        difference = tankp[inside] - tankn[inside]
        rows.append({
            "band": band,
            "vctrl": average(time, vctrl, start, end),
            "ripple": even_ripple(time, vctrl, tankp - tankn, start, end),
            "freq": waves.frequency(time[inside], difference, 0.0),
            "swing": (difference.max() - difference.min()) / 2,
            "cm": average(time, (tankp + tankn) / 2, start, end),
            "power": {block: -average(time, current * supply, start, end) for block, current in currents.items()},
        })
    return rows


def startup(folder):
    """Start-up time of the oscillator from enable, its control through the filter, and the tail gate's hold."""
    folder = Path(folder).resolve()
    spice.run(spice.compose(STARTUP_DECK.read_text()), folder, "vco_startup")
    return startup_figures(folder / "vco_startup.raw")


def startup_figures(raw_path):
    raw = spice.read_raw(raw_path)
    time = raw["time"]
    tankp, tankn = _vector(raw, "v(tankp)", raw_path), _vector(raw, "v(tankn)", raw_path)
    gate, diode = _vector(raw, "v(xvco.gate)", raw_path), _vector(raw, "v(ibias_vco)", raw_path)
    vdd = float(np.median(_vector(raw, "v(vddvco)", raw_path)))
    opened = bypass_opening(time, _vector(raw, "v(xvco.lateb)", raw_path), vdd)
    settled, offset = gate_settling(time, gate, diode, opened)
    return {
        "vco_startup_ns": 1e9 * startup_time(time, tankp - tankn),
        "vco_bypass_open_ns": 1e9 * opened,
        "vco_gate_settle_ns": 1e9 * settled,
        "vco_gate_hold_ns": 1e9 * (time[-1] - ENABLE - settled),
        "vco_gate_offset_uv": 1e6 * offset,
    }


def fixed_band(band, measure=MEASURE):
    """Band sources held at one code, and its window after the start."""
    if band not in range(BANDS):
        raise TableError(f"band {band!r} is not one of 0 to {BANDS - 1}")
    lines = [f"vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in range(4)]
    return "\n".join(lines) + "\n", [(band, START, START + measure)], START + measure


def level_number(vctrl, vdd):
    """The deck's level, counted in steps between its end levels, that sets vctrl."""
    return (vctrl - LEVEL_LOW) / (vdd - 2 * LEVEL_LOW) * (LEVELS - 1)


def feed(kind, enable=""):
    """The instance that feeds a deck's three bias currents, from the block or from ideal sources."""
    return f"xfeed vddbias feed_vco feed_cml feed_buf {enable + ' ' if enable else ''}feed_{kind}\n"


def bias_currents(deck, folder, params, includes, enable=""):
    """The bias block's currents into the oscillator, converter and buffer at the deck's operating point."""
    (folder / "feed_block.spice").write_text(feed("block", enable))
    text = spice.compose(deck.read_text(), params=params | {"feed": 1}, includes=includes + [folder / "feed_block.spice"])
    found = spice.figures(spice.run(text, folder, f"{deck.stem}_bias"))
    currents = {name: found.get(f"feed_{name}") for name in ("vco", "cml", "buf")}
    missing = [name for name, value in currents.items() if value is None or not 0 < value < 1e-3]
    if missing:
        raise TableError(f"the bias block gave no usable current for {missing[0]}")
    return {f"i{name}": f"{value:.9g}" for name, value in currents.items()}


def simulate(folder, levels, sources, windows, stop, references=(), saves=None):
    """Run the deck once for each level with the band sources, then from the ideal source at each
    of references; return what it printed and the level files.

    The transient runs carry the bias block's currents at the operating point in place of the
    block. saves is a file of .save cards for more vectors."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("vco_level*.raw")) + list(folder.glob("vco_ideal*.raw")):
        old.unlink()
    runs = [f".csparam runs={len(levels)}"] + [f".csparam level_{index}={level:.9g}"
                                                 for index, level in enumerate(levels)]
    runs += [f".csparam references={len(references)}"] + [f".csparam reference_{index}={level}"
                                                          for index, level in enumerate(references)]
    (folder / "schedule.spice").write_text(sources + "\n".join(runs) + "\n")
    reference = windows[:REFERENCE_WINDOWS]
    params = {"tstop": f"{stop + RUN_MARGIN:.6g}", "tideal": f"{reference[-1][2] + RUN_MARGIN:.6g}", "tmax": STEP,
              "levels": LEVELS, "low": LEVEL_LOW}
    includes = [folder / "schedule.spice"]
    params |= bias_currents(DECK, folder, params, includes)
    if saves:
        includes.append(saves)
    (folder / "feed.spice").write_text(feed("static"))
    text = spice.compose(DECK.read_text(), params=params, includes=includes + [folder / "feed.spice"])
    printed = spice.run(text, folder, "vco")

    paths = [folder / f"vco_level{index}.raw" for index in range(len(levels))]
    missing = [path.name for path in paths if not path.exists()]
    if missing:
        raise TableError(f"the deck wrote no {missing[0]}")
    return printed, paths


def capacitance_ff(printed):
    capacitance = spice.figures(printed).get("vctrl_cap")
    if capacitance is None:
        raise TableError("the deck printed no vctrl_cap")
    return capacitance * 1e15


def search_band(at_search, target_hz):
    """The band that the search ends on: the lowest frequency at vsearch that still reaches the target."""
    above = [band for band, frequency in at_search.items() if frequency >= target_hz]
    if not above:
        raise TableError(f"no band reaches {target_hz / 1e9:.4f} GHz at vsearch")
    return min(above, key=lambda band: at_search[band])


def lock_setting(folder, target_hz, vdd):
    """Band, control voltage and gain where the loop locks target_hz, and the varactors' capacitance.

    Every band runs once at vsearch to find the band that the search ends on,
    and that band alone runs at each level of the full bench for its curve,
    read from START as the table reads its first band. Between the levels the
    curve's interpolation missed the oscillator by up to 80 ppm at ff, so one
    more run at the interpolated control corrects it along the curve's gain."""
    folder = Path(folder).resolve()
    sources, windows, stop = schedule()
    printed, paths = simulate(folder / "search", [level_number(vdd / 2 + SEARCH_OFFSET, vdd)], sources, windows, stop)
    search_rows = read_level(paths[0], windows)
    band = search_band({row["band"]: row["freq"] for row in search_rows}, target_hz)

    sources, windows, stop = fixed_band(band, LOCK_MEASURE)
    _, paths = simulate(folder / "band", range(LEVELS), sources, windows, stop)
    rows = [read_level(path, windows)[0] for path in paths]
    table = {band: (np.array([row["vctrl"] for row in rows]), np.array([row["freq"] for row in rows]))}
    vctrl = vctrl_for(table, band, target_hz)
    gain = kvco(table, band, vctrl)

    _, paths = simulate(folder / "preset", [level_number(vctrl, vdd)], sources, windows, stop)
    row = read_level(paths[0], windows)[0]
    vctrl = row["vctrl"] - (row["freq"] - target_hz) / gain
    return {"band": band, "vctrl": vctrl, "kvco": gain, "vctrl_cap_ff": capacitance_ff(printed)}


def where(time, windows, stop):
    """The band whose window, or whose settling before its window, holds time."""
    for band, start, end in windows:
        if time <= end:
            return f"band {band}" if time >= start else f"settling into band {band}"
    return "after the last window" if time <= stop + RUN_MARGIN else "outside the run"


def device_stress(paths, found, windows, stop, start=START):
    """Largest device voltage and junction forward bias over every level's run from start, each
    printed with its device, level and band."""
    worst = {"device": None, "junction": None}
    for index, path in enumerate(paths):
        raw = spice.read_raw(path)
        for kind, stress in (("device", rating.largest(raw, found, start)), ("junction", rating.forward(raw, found, start))):
            place = f"{stress.device} {stress.terminals}, level {index}, {where(stress.time, windows, stop)}"
            worst[kind] = rating.worse(worst[kind], dataclasses.replace(stress, device=place))
    print(f"vco bench: largest device voltage {worst['device'].volts:.3f} V at {worst['device'].device}")
    print(f"vco bench: largest junction forward bias {1e3 * worst['junction'].volts:.0f} mV at "
          f"{worst['junction'].device}")
    return {"vco_device_v": worst["device"].volts, "vco_junction_forward_mv": 1e3 * worst["junction"].volts}


def held_error(folder, table):
    """Relative error of the table against HELD_BAND held at HELD_LEVEL until HELD_FROM."""
    sources, _, _ = fixed_band(HELD_BAND)
    windows = [(HELD_BAND, HELD_FROM, HELD_FROM + HELD_MEASURE)]
    _, paths = simulate(Path(folder) / "held", [HELD_LEVEL], sources, windows, windows[0][2])
    row = read_level(paths[0], windows)[0]
    return frequency(table, HELD_BAND, row["vctrl"]) / row["freq"] - 1


def measure(folder, references=True):
    """The oscillator's table and figures. Without references, the ideal-source runs, the held
    band and the figures that they give are left out."""
    folder = Path(folder).resolve()
    sources, windows, stop = schedule()
    rated, saves = rating.watch(DECK.read_text(), folder, RATED)
    printed, levels = simulate(folder, range(LEVELS), sources, windows, stop, REFERENCE_LEVELS if references else (),
                               saves=saves)
    by_level = [read_level(path, windows) for path in levels]
    rows = [row for level in by_level for row in level]
    table = {band: (np.array([row["vctrl"] for row in rows if row["band"] == band]),
                    np.array([row["freq"] for row in rows if row["band"] == band])) for band in range(BANDS)}
    check(table)
    write_table(folder / "vco_table.csv", table)
    shifts = []
    for level in REFERENCE_LEVELS if references else ():
        path = folder / f"vco_ideal{level}.raw"
        if not path.exists():
            raise TableError(f"the deck wrote no run from the ideal source at level {level}")
        shifts.append(ripple_shift(by_level[level], read_level(path, windows[:REFERENCE_WINDOWS]), table))

    supply = spice.read_raw(levels[0])["v(vddvco)"]
    vdd = float(np.median(supply))
    fmin, fmax = frequency_range(table, vdd)
    overlap, _ = band_overlap(table, vdd)
    gains = lock_kvco(table, vdd)
    swings = [row["swing"] for row in rows]
    found = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "band_overlap_pct": 100 * overlap,
        "band_step_mhz": float(np.max(band_steps(table, vdd / 2))) / 1e6,
        "band_tune_ratio": tuning_ratio(table, vdd),
        "kvco_min_mhz_per_v": min(gains) / 1e6,
        "kvco_max_mhz_per_v": max(gains) / 1e6,
        "vctrl_cap_ff": capacitance_ff(printed),
        "vco_power_mw": 1e3 * float(np.mean([row["power"]["vco"] for row in rows])),
        "cml2cmos_power_mw": 1e3 * float(np.mean([row["power"]["cml"] for row in rows])),
        "outbuf_power_mw": 1e3 * float(np.mean([row["power"]["buf"] for row in rows])),
        "tank_swing_v": float(min(swings)),
        "tank_swing_max_v": float(max(swings)),
        "tank_cm_v": float(np.mean([row["cm"] for row in rows])),
        "vco_ripple_mv": 1e3 * max(row["ripple"] for row in rows),
    }
    if references:
        found["vco_ripple_shift_ppm"] = 1e6 * max(abs(shift) for shift in shifts)
        found["vco_table_error_ppm"] = 1e6 * held_error(folder, table)
    return found | device_stress(levels, rated, windows, stop)


def plot(path, table, vdd, caption):
    """Tuning curves of every band, with the pump's matched window and vsearch marked."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    check(table)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=80)
    for band in range(BANDS):
        vctrl, freq = table[band]
        grid = np.linspace(vctrl[0], vctrl[-1], 60)
        axes.plot(grid, [frequency(table, band, v) / 1e9 for v in grid], linewidth=0.8,
                  color=pyplot.cm.viridis(band / (BANDS - 1)))
        axes.plot(vctrl, freq / 1e9, ".", markersize=3, color=pyplot.cm.viridis(band / (BANDS - 1)))
        axes.annotate(str(band), (vctrl[-1], freq[-1] / 1e9), fontsize=6, xytext=(2, -2), textcoords="offset points")
    for edge in window(vdd):
        axes.axvline(edge, color="grey", linewidth=0.6, linestyle="--")
    axes.axvline(vdd / 2 + SEARCH_OFFSET, color="black", linewidth=0.6, linestyle=":")
    for target in (LOCK_TARGETS[0], LOCK_TARGETS[-1]):
        axes.axhline(target / 1e9, color="grey", linewidth=0.6)
    axes.set_xlabel("vctrl (V); dashed: matched window, dotted: vsearch")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(linewidth=0.3)
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


if __name__ == "__main__":
    failures = (spice.SpiceError, TableError, waves.WaveError, rating.RatingError)
    if sys.argv[1:] == ["--startup"]:
        sys.exit(run("vco_startup", startup, failures))
    if sys.argv[1:2] == ["--plot"]:
        if len(sys.argv) != 4:
            sys.exit("usage: python3 -m bench.vco --plot BLOCKS_RUN_FOLDER PNG")
        folder, picture = Path(sys.argv[2]), Path(sys.argv[3])
        try:
            supply = re.search(r"^\.param vdd=(\S+)", (folder / "header.spice").read_text(), re.M)
            if not supply:
                raise TableError(f"{folder / 'header.spice'} sets no vdd")
            plot(picture, read_table(folder / "vco" / "vco_table.csv"), float(supply.group(1)),
                 f"Schematic: oscillator bench in the blocks run at {folder.name}, python3 -m bench.vco --plot")
        except (OSError, TableError) as failure:
            sys.exit(f"tuning plot: {failure}")
        sys.exit(0)
    sys.exit(run("vco", measure, failures))
