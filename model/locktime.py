"""Lock time from enable, band search included, with the logic in the behavioural loop.

The loop is model/lockloop.cir: the detector, pump, filter with its hold and
gear switches, presets, banded oscillator and divider, all set from the block
benches of the same corner, around the logic's RTL."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from bench import vco
from model import behavioural, cosim, loopgain, mash, spice, waves

ROOT = spice.ROOT
DECK = ROOT / "model" / "lockloop.cir"
BUILD = ROOT / "build" / "model"
VCO_SOURCE = ROOT / "model" / "vcoband.va"
VCO_OBJECT = BUILD / "vcoband.osdi"

FREF = 100e6
BANDS = 16
TARGETS = (2.34e9, 2.40e9, 2.46e9)

# targets this far either side of a band's frequency at vsearch, outside the race's 0.15% resolution
PRESET_OFFSET = 0.002

# lock criteria
FREQUENCY_TOLERANCE = 1e-6
PHASE_TOLERANCE = 20e-12
FREQUENCY_WINDOW = 1e-6
FINAL_WINDOW = 1e-6
SETTLED_MARGIN = 2e-6

# run
RESET_RELEASE = 40e-9
RUN_LENGTH = 22e-6
STEP_LENGTH = 10e-6
STEPS = 2
PARALLEL = 2

# largest departure of a band's cubic from its table points, a third of the race's resolution
FIT_TOLERANCE = 5e-4


class LockError(RuntimeError):
    pass


class Unsettled(LockError):
    """The output has not stayed within tolerance for long enough by the end of the record."""


def _figure(figures, name):
    try:
        value = float(figures[name])
    except KeyError:
        raise LockError(f"the block benches printed no {name}") from None
    if not math.isfinite(value):
        raise LockError(f"{name} is not a number")
    return value


def band_curves(table, vdd):
    """Cubic coefficients of each band's frequency in vctrl - vdd / 2, lowest power first (Hz)."""
    vco.check(table)
    curves = []
    for band in range(BANDS):
        vctrl, frequency = (np.asarray(column, dtype=float) for column in table[band])
        if vctrl.size < 4:
            raise LockError(f"band {band} has {vctrl.size} points, four or more needed for a cubic")
        coefficients = np.polynomial.polynomial.polyfit(vctrl - vdd / 2, frequency, 3)
        residual = frequency - np.polynomial.polynomial.polyval(vctrl - vdd / 2, coefficients)
        if np.max(np.abs(residual / frequency)) > FIT_TOLERANCE:
            raise LockError(f"band {band}'s cubic misses its table by "
                            f"{np.max(np.abs(residual)) / 1e6:.2f} MHz")
        curves.append(coefficients)
    return np.array(curves)


@dataclass(frozen=True)
class Corner:
    """The loop's figures at one corner, in SI units."""

    vdd: float
    curves: np.ndarray
    span: tuple
    vlow: float
    vhigh: float
    currents: tuple
    gear_ratio: float
    mismatch: float
    gear_mismatch: float
    r1: float
    r3: float
    c1: float
    c2: float
    c3: float
    vref: float
    vsearch: float
    rhold: float
    rgear: float
    treset: float
    trefclk: float
    table: dict = field(repr=False, compare=False)

    def params(self):
        values = {"vdd": self.vdd, "vref": self.vref, "vsearch": self.vsearch, "vlow": self.vlow,
                  "vhigh": self.vhigh, "r1": self.r1, "c1": self.c1, "c2": self.c2, "r3": self.r3,
                  "c3": self.c3, "rhold": self.rhold, "rgear": self.rgear,
                  "gearratio": self.gear_ratio, "mismatch": self.mismatch,
                  "gearmismatch": self.gear_mismatch, "treset": self.treset, "trefclk": self.trefclk}
        values |= {f"icp{code}": current for code, current in enumerate(self.currents)}
        return values

    def oscillator(self, steps=STEPS):
        """The oscillator's model line with every band's curve."""
        fields = [f"vdd={self.vdd:.6g}", f"vcentre={self.vdd / 2:.6g}", f"vlow={self.span[0]:.6g}",
                  f"vhigh={self.span[1]:.6g}", f"steps={steps}"]
        for band, coefficients in enumerate(self.curves):
            fields += [f"band{band}_c{power}={value:.10g}" for power, value in enumerate(coefficients)]
        # ngspice 45 drops the first parameter of an OSDI model written as
        # type(name=value ...), so the line carries no parentheses.
        lines, line = [], ".model oscillator vcoband "
        for item in fields:
            if len(line) + len(item) > 100:
                lines.append(line.rstrip())
                line = "+ "
            line += item + " "
        lines.append(line.rstrip())
        return "\n".join(lines) + "\n"


def corner(figures, table, vdd):
    """The corner's loop from the block benches' figures and the oscillator table."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise LockError(f"vdd must be a positive number, not {vdd!r}")
    low, high = vco.window(vdd)
    try:
        currents = tuple(float(current) for current in loopgain.pump_currents(figures))
    except loopgain.LoopGainError as failure:
        raise LockError(str(failure)) from None
    ratio_low, ratio_high = _figure(figures, "cp_gear_ratio_min"), _figure(figures, "cp_gear_ratio_max")
    if not 0 < ratio_low <= ratio_high:
        raise LockError("the pump's gear ratios are garbled")

    # The bench gives the size of the mismatch in each mode but not its sign.
    # UP is taken strong in normal mode and weak in gear, which makes the step
    # at gear's end as large as the figures allow.
    mismatch = _figure(figures, "cp_mismatch_pct") / 100
    gear_mismatch = -_figure(figures, "cp_gear_mismatch_pct") / 100

    # hold settles a swing across the window to 1 mV through C1
    c1 = _figure(figures, "lf_c1_pf") * 1e-12
    settle = _figure(figures, "lf_hold_settle_ns") * 1e-9
    rhold = settle / math.log((high - low) / 1e-3) / c1

    vref = _figure(figures, "bias_vref_v")
    return Corner(
        vdd=vdd, curves=band_curves(table, vdd), vlow=low, vhigh=high, currents=currents,
        span=(max(float(np.min(table[band][0])) for band in range(BANDS)),
              min(float(np.max(table[band][0])) for band in range(BANDS))),
        gear_ratio=math.sqrt(ratio_low * ratio_high), mismatch=mismatch, gear_mismatch=gear_mismatch,
        r1=_figure(figures, "lf_r1_kohm") * 1e3, r3=_figure(figures, "lf_r3_kohm") * 1e3,
        c1=c1, c2=_figure(figures, "lf_c2_pf") * 1e-12, c3=_figure(figures, "lf_c3_pf") * 1e-12, vref=vref,
        vsearch=vref + _figure(figures, "bias_vsearch_offset_v"), rhold=rhold,
        rgear=_figure(figures, "lf_gear_ohm"),
        treset=_figure(figures, "pfd_reset_ps") * 1e-12, trefclk=_figure(figures, "pfd_refclk_delay_ps") * 1e-12,
        table=table)


def word(frequency):
    """nint and frac whose average ratio is nearest frequency / fref."""
    ratio = frequency / FREF
    nint = int(math.floor(ratio))
    frac = round((ratio - nint - 2.0 ** -(mash.FRAC_BITS + 1)) * 2 ** mash.FRAC_BITS)
    if frac == 2 ** mash.FRAC_BITS:
        nint, frac = nint + 1, 0
    if not 23.4 <= ratio <= 24.6:
        raise LockError(f"{frequency / 1e9:.4f} GHz lies outside 2.34 to 2.46 GHz")
    return nint, max(frac, 0)


def targets(table, vdd):
    """The lock runs' targets: the range's ends and middle, and either side of one band's preset.

    The band is the one whose frequency at vsearch lies nearest 2.40 GHz. A
    target just below it puts the lock point near vsearch, and one just above
    puts it one band step lower."""
    vsearch = vdd / 2 + vco.SEARCH_OFFSET
    presets = np.array([vco.frequency(table, band, vsearch) for band in range(BANDS)])
    band = int(np.argmin(np.abs(presets - 2.40e9)))
    chosen = [(f"{target / 1e9:.2f}", target) for target in TARGETS]
    chosen.append((f"band{band}-", presets[band] * (1 - PRESET_OFFSET)))
    chosen.append((f"band{band}+", presets[band] * (1 + PRESET_OFFSET)))
    return chosen


def build():
    """Compile the banded oscillator, the divider and the logic when their sources are newer."""
    behavioural.build()
    cosim.build_logic()
    if not VCO_OBJECT.is_file() or VCO_OBJECT.stat().st_mtime < VCO_SOURCE.stat().st_mtime:
        done = subprocess.run(["openvaf", str(VCO_SOURCE), "-o", str(VCO_OBJECT)], capture_output=True, text=True)
        if done.returncode != 0 or not VCO_OBJECT.is_file():
            raise LockError(f"openvaf failed on {VCO_SOURCE.name}:\n{done.stdout}{done.stderr}")


def deck(corner, logic, tstop, steps=STEPS):
    """The lock loop with the corner's figures, the oscillator's curves and the logic's lines."""
    lines = DECK.read_text().rstrip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise LockError(f"{DECK.name} does not close with .end")
    params = corner.params() | {"tstop": tstop}
    text = "\n".join(lines[:-1]) + "\n\n" + corner.oscillator(steps) + logic
    text += "".join(f".param {name}={float(value)!r}\n" for name, value in params.items()) + ".end\n"
    return text.replace("$ROOT", str(ROOT))


# logic

RESET_NAMES = {"hold": "RESET_HOLD", "gear": "RESET_GEAR", "settle": "RESET_SETTLE", "skip_limit": "RESET_SKIP",
               "mask": "RESET_MASK"}


def logic_variant(skip=False, recal=True, **resets):
    """A logic library whose registers reset to other values, built from a copy of rtl/.

    resets maps hold, gear, settle, skip_limit and mask to register values. skip
    and recal set the control register's skip and auto-recalibration bits
    that the wrapper writes with enable."""
    control = 1 | (recal << 1) | (skip << 2)
    name = "logic_" + "_".join([f"{key}{value}" for key, value in sorted(resets.items())] + [f"control{control}"])
    folder = cosim.BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    for source in cosim.LOGIC_SOURCES:
        text = source.read_text()
        if source.name == "registers.sv":
            for key, value in resets.items():
                text, count = re.subn(rf"({RESET_NAMES[key]}\s*=\s*8'd)\d+", rf"\g<1>{int(value)}", text)
                if count != 1 or not 0 <= int(value) < 256:
                    raise LockError(f"cannot set {RESET_NAMES[key]} to {value}")
        if source.name == "logic_cosim.sv":
            text, count = re.subn(r"(CONTROL = 8'h)03", rf"\g<1>{control:02x}", text)
            if count != 1:
                raise LockError("the wrapper's control word is not 8'h03")
        copy = folder / source.name
        if not copy.is_file() or copy.read_text() != text:
            copy.write_text(text)
    target = cosim.BUILD / f"{name}.so"
    if cosim.stale(target, [folder / source.name for source in cosim.LOGIC_SOURCES]):
        cosim._compile("logic variant", target, folder / "logic_cosim.sv", cosim.logic_command(folder, name))
    return target


def word_bits(nint, frac):
    """The wrapper's word inputs, frac[23] first and nint[0] last."""
    nint, frac, _ = mash.checked(nint, frac)
    return f"{frac:024b}{nint:05b}"


def logic_lines(words, library=None, release=RESET_RELEASE):
    """The logic wrapper with its reset, its word and the bridges of its outputs.

    words lists (time, nint, frac) in order, the first at time 0. A word bit
    that never changes is tied, and one that changes is driven by a source."""
    if not words or words[0][0] != 0:
        raise LockError("the first word must start at time 0")
    patterns = [(when, word_bits(nint, frac)) for when, nint, frac in words]
    if any(later <= earlier for (earlier, _), (later, _) in zip(patterns, patterns[1:])):
        raise LockError("word changes must come in order")
    if library is None:
        cosim.check_object(cosim.LOGIC_OBJECT, cosim.LOGIC_SOURCES)
        library = cosim.LOGIC_OBJECT
    if not Path(library).is_file():
        raise LockError(f"{library} is not built")

    lines = ["* logic",
             f"vlogicreset logicreset 0 pwl(0 0 {release:.6g} 0 {release + 100e-12:.6g} {{vdd}})",
             "alogicreset [logicreset] [resetn] sense",
             "alogicone logicone pullup", "alogiczero logiczero logicpulldown",
             ".model logicpulldown d_pulldown load=0"]
    inputs = []
    for position in range(len(patterns[0][1])):
        levels = [pattern[position] for _, pattern in patterns]
        if len(set(levels)) == 1:
            inputs.append("logicone" if levels[0] == "1" else "logiczero")
            continue
        points = [f"0 {{{levels[0]}*vdd}}"]
        for (when, pattern), before in zip(patterns[1:], levels):
            points.append(f"{when:.9g} {{{before}*vdd}} {when + 100e-12:.9g} {{{pattern[position]}*vdd}}")
        lines.append(f"vword{position} word{position} 0 pwl({' '.join(points)})")
        lines.append(f"aword{position} [word{position}] [wordd{position}] sense")
        inputs.append(f"wordd{position}")
    inputs += ["resetn", "divclkd", "refclk"]

    digital = [f"{name}d" for name in cosim.LOGIC_OUTPUTS]
    analog = [name for name in cosim.LOGIC_OUTPUTS if name not in ("restart", "p3", "p2", "p1", "p0")]
    # One bridge a signal, because ngspice clears every input-output pair of a
    # bridge's derivatives at every iteration.
    lines.append(f"alogic [{' '.join(inputs)}] [{' '.join(digital)}] logicmodel")
    lines += [f"adrive{name} [{name}d] [{name}] drive" for name in analog]
    lines += [
              f'.model logicmodel d_cosim simulation="{Path(library).resolve()}" '
              f"delay={cosim.LAUNCH_DELAY:g} irreversible=2"]
    return "\n".join(lines) + "\n"


# measurement

def rising(time, wave, vdd, after=-math.inf):
    found = waves.crossings(time, wave, vdd / 2, "rise")
    return found[found > after]


def falling(time, wave, vdd, after=-math.inf):
    found = waves.crossings(time, wave, vdd / 2, "fall")
    return found[found > after]


def sampled_rises(time, wave, vdd, after=-math.inf):
    """Time of the first sample at or above vdd / 2 after each sample below it.

    The oscillator puts a time point just past each of its crossings and no
    other point between them, so a line between samples would place its edge
    a quarter cycle early."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or not np.all(np.isfinite(wave)):
        raise LockError("time and wave must be equal lists of numbers")
    above = wave >= vdd / 2
    found = time[1:][above[1:] & ~above[:-1]]
    return found[found > after]


def divider_cycles(div_edges, vco_edges, ref_edges, start, stop):
    """Divider edges in (start, stop], the VCO cycles between each pair, and the reference edge of the first."""
    div = np.asarray(div_edges, dtype=float)
    div = div[(div > start) & (div <= stop)]
    if div.size < 3:
        raise LockError(f"{div.size} divider edges between {start:.4g} and {stop:.4g} s")
    vco_edges = np.asarray(vco_edges, dtype=float)
    if vco_edges.size < 2 or vco_edges[0] > div[0] or vco_edges[-1] < div[-1]:
        raise LockError("the oscillator's edges do not cover every divider cycle")
    counts = np.diff(np.searchsorted(vco_edges, div, side="left"))
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size == 0:
        raise LockError("no reference edges")
    first = ref_edges[np.argmin(np.abs(ref_edges - div[0]))]
    if abs(first - div[0]) >= 0.5 / FREF:
        raise LockError("the first divider edge has no reference edge within half a period")
    return div, counts, first


def lock_time(div, counts, first_ref, ratio, start, fref=FREF, window=FREQUENCY_WINDOW,
              frequency_tolerance=FREQUENCY_TOLERANCE, phase_tolerance=PHASE_TOLERANCE,
              final_window=FINAL_WINDOW, margin=SETTLED_MARGIN):
    """Time from start after which the output stays within the frequency and phase tolerances (s).

    div holds the divider edges of one locking run and counts the VCO cycles
    between successive ones. Reference edge k is first_ref + k / fref, and
    divider edge k is compared with it.

    The output frequency at edge k is averaged over the window that ends
    there: the VCO cycles counted over the last window * fref divider cycles,
    over their time. The modulator's pattern moves a single cycle's frequency
    by hundreds of ppm, which this average removes.

    The corrected phase error at edge k is div[k] - ref[k] less the pattern,
    T * sum(counts[j] - ratio) over j < k with T = 1 / (ratio fref). Its
    final value is its mean over the final window of the record, and nothing
    is extrapolated. The output is within tolerance at edge k when the
    frequency lies within frequency_tolerance of ratio * fref and the
    corrected error within phase_tolerance of its final value. The lock time
    is the time of the first reference edge from which every later edge is
    within tolerance, less start. It must leave margin before the record's end.

    Returns the lock time, the final value and the corrected errors."""
    div = np.asarray(div, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if div.ndim != 1 or counts.ndim != 1 or counts.size != div.size - 1:
        raise LockError("counts need exactly one fewer value than divider edges")
    if not (np.all(np.isfinite(div)) and np.all(np.isfinite(counts))):
        raise LockError("a divider edge or a count is not a number")
    if np.any(np.diff(div) <= 0) or np.any(counts <= 0) or np.any(counts != np.round(counts)):
        raise LockError("divider edges must rise and counts be positive whole numbers")
    for name, value in (("ratio", ratio), ("fref", fref), ("window", window)):
        if not (math.isfinite(value) and value > 0):
            raise LockError(f"{name} must be a positive number, not {value!r}")
    if not math.isfinite(first_ref) or not math.isfinite(start):
        raise LockError("the first reference edge and the start must be numbers")

    cycles = int(round(window * fref))
    if cycles < 1:
        raise LockError("the frequency window holds no reference cycle")
    period = 1 / (ratio * fref)
    index = np.arange(div.size)
    ref = first_ref + index / fref
    drift = np.concatenate(([0.0], np.cumsum(counts - ratio)))
    corrected = div - ref - period * drift

    frequency = np.full(div.size, np.nan)
    total = np.concatenate(([0.0], np.cumsum(counts)))
    later = index[cycles:]
    frequency[cycles:] = (total[later] - total[later - cycles]) / (div[later] - div[later - cycles])

    final_edges = ref >= ref[-1] - final_window
    if ref[-1] - ref[0] < final_window + window or np.count_nonzero(final_edges) < 2:
        raise LockError("the record is too short for the frequency and final windows")
    final = float(np.mean(corrected[final_edges]))

    within = (np.abs(frequency / (ratio * fref) - 1) <= frequency_tolerance) \
        & (np.abs(corrected - final) <= phase_tolerance)
    if not within[-1]:
        raise Unsettled("the output is outside the tolerances at the end of the record")
    outside = np.flatnonzero(~within)
    settled = outside[-1] + 1 if outside.size else 0
    if ref[-1] - ref[settled] < margin:
        raise Unsettled(f"the output settles {(ref[-1] - ref[settled]) * 1e6:.2f} us before the "
                        f"record ends, less than the {margin * 1e6:.1f} us margin")
    return float(ref[settled] - start), final, corrected


@dataclass(frozen=True)
class Run:
    """A run from reset to its first target, and on to each later target at its time."""

    label: str
    target: float
    tstop: float
    changes: tuple = ()

    def words(self):
        return [(0.0, *word(self.target))] + [(when, *word(target)) for when, target in self.changes]

    def segments(self):
        """(start, stop, target) of each locking: from reset, then from each new word."""
        starts = [0.0] + [when for when, _ in self.changes]
        stops = starts[1:] + [self.tstop]
        targets = [self.target] + [target for _, target in self.changes]
        return list(zip(starts, stops, targets))


def simulate(folder, corner, run, library=None, steps=STEPS):
    """Run one deck in its folder and return its vectors by node name."""
    text = deck(corner, logic_lines(run.words(), library), run.tstop, steps)
    spice.run(text, folder, "lockloop")
    vectors = spice.read_raw(Path(folder) / "lockloop.raw")
    return {name[2:-1] if name.startswith("v(") else name: value for name, value in vectors.items()}


def segment(vectors, vdd, start, stop, target):
    """Lock time, lock flag and their circumstances between start and stop.

    A start of 0 means a run from reset, which is timed from bias_en's rise.
    An output that has not settled by stop is given the whole span as its
    lock time, a bound that the run does not resolve, and is marked unsettled.
    lost and failed mark a loss of lock or a failed calibration in the status."""
    time = vectors["time"]
    if start == 0:
        enables = rising(time, vectors["biasen"], vdd)
        if enables.size == 0:
            raise LockError("bias_en never rises")
        start = float(enables[0])
    inside = (time > start) & (time < stop)
    failed = int(np.any(vectors["status2"][inside] > vdd / 2))
    lost = int(np.any(vectors["status1"][inside] > vdd / 2))
    # the last enable before stop, which precedes start after a skipped transfer
    pump = rising(time, vectors["pumpen"], vdd)
    pump = pump[pump < stop]
    if pump.size == 0:
        raise LockError(f"the pump is not enabled before {stop * 1e6:.2f} us")
    enabled = float(pump[-1])

    ref = rising(time, vectors["ref"], vdd)
    div = rising(time, vectors["divseen"], vdd)
    oscillator = sampled_rises(time, vectors["vcoclk"], vdd, enabled - 50e-9)
    edges, counts, first = divider_cycles(div, oscillator, ref, enabled, stop)
    ratio = mash.ratio(*word(target))
    try:
        if edges[-1] - enabled < FREQUENCY_WINDOW + FINAL_WINDOW + SETTLED_MARGIN:
            raise Unsettled("the pump was enabled too late in the record to settle")
        found, final, _ = lock_time(edges, counts, first, ratio, start)
        unsettled = 0
    except Unsettled:
        found, final, unsettled = float(edges[-1] - start), math.nan, 1

    spread = excursion(div, ref, start, stop)
    flags = rising(time, vectors["lock"], vdd, enabled)
    flags = flags[flags < stop]
    gear = falling(time, vectors["gear"], vdd, enabled)
    gear = gear[gear < stop]
    return {"lock_time": found, "unsettled": unsettled, "final_error": final, "lost": lost, "failed": failed,
            "flag": float(flags[0]) - start if flags.size else math.nan,
            "pump": enabled - start, "gear_end": float(gear[0]) - start if gear.size else math.nan,
            "target": ratio * FREF, "excursion": spread}


def excursion(div_edges, ref_edges, start, stop):
    """Largest distance of a divider edge from its nearest reference edge between start and stop (s)."""
    div = np.asarray(div_edges, dtype=float)
    div = div[(div > start) & (div <= stop)]
    ref = np.asarray(ref_edges, dtype=float)
    if div.size == 0 or ref.size < 2:
        raise LockError(f"no divider or reference edges between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    after = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
    return float(np.max(np.minimum(np.abs(div - ref[after - 1]), np.abs(ref[after] - div))))


def worst(results):
    """The label and result of the longest lock time."""
    if not results:
        raise LockError("no lock runs")
    return max(results.items(), key=lambda item: item[1]["lock_time"])


def flags_early(results):
    """Runs whose lock flag rose before the output was within tolerance for good."""
    return sum(1 for result in results if result["flag"] < result["lock_time"])


def flags_missing(results):
    """Runs whose lock flag did not rise within the record.

    Such a flag rises after every lock time that the record resolves, so it is
    not counted as early."""
    return sum(1 for result in results if math.isnan(result["flag"]))


def lock_runs(table, vdd, length=RUN_LENGTH, relock=RUN_LENGTH):
    """The runs of one corner: a cold start at each target, the first going on to the last word."""
    chosen = targets(table, vdd)
    runs = []
    for index, (label, target) in enumerate(chosen):
        if index == 0:
            runs.append(Run(label, target, length + relock, ((length, TARGETS[-1]),)))
        else:
            runs.append(Run(label, target, length))
    return runs


def run_all(folder, loop, runs, library=None, steps=STEPS, parallel=PARALLEL):
    """Simulate the runs, two at a time; return their segments' results and the CPU seconds."""
    build()
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        waves_by_run = list(pool.map(lambda run: simulate(folder / run.label, loop, run, library, steps), runs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    results = []
    for run, vectors in zip(runs, waves_by_run):
        results.append([segment(vectors, loop.vdd, start, stop, target) for start, stop, target in run.segments()])
    return results, cpu


NAMES = ("low", "middle", "high", "below_preset", "above_preset")


def measure(folder, figures):
    """Lock figures of the corner from the blocks run in folder and its printed figures."""
    folder = Path(folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise LockError("SIGNOFF_VDD is not set to the corner's supply") from None
    table = vco.read_table(folder / "vco" / "vco_table.csv")
    loop = corner(figures, table, vdd)
    runs = lock_runs(table, vdd)
    results, cpu = run_all(folder / "locktime", loop, runs)
    return summary(runs, results) | {"lock_cpu_s": cpu}


def summary(runs, results):
    """The corner's figures from the runs of lock_runs and their segments' results.

    lock_time_us is the longest of the five cold starts, and relock_time_us
    the time from the word of 2.46 GHz, written in lock at 2.34 GHz, to lock.
    lock_flag_early counts the six lockings whose flag rose before the output
    was within tolerance for good, and lock_unsettled those whose output had
    not settled by the end of its record, which then stand at their span."""
    if len(runs) != len(NAMES) or len(results) != len(NAMES):
        raise LockError(f"{len(results)} lock runs, {len(NAMES)} needed")
    if [len(segments) for segments in results] != [2] + [1] * (len(NAMES) - 1):
        raise LockError("the first run must relock once and the others lock once")
    cold = {name: segments[0] for name, segments in zip(NAMES, results)}
    relock = results[0][1]
    everything = list(cold.values()) + [relock]
    keys = ("lock_time", "flag", "gear_end", "unsettled", "lost", "failed", "target")
    if any(key not in result for result in everything for key in keys):
        raise LockError("a lock run's result is incomplete")
    if not all(math.isfinite(result["lock_time"]) for result in everything):
        raise LockError("a lock time is not a number")
    _, slowest = worst(cold)

    found = {
        "lock_time_us": slowest["lock_time"] * 1e6,
        "lock_time_target_ghz": slowest["target"] / 1e9,
        "lock_flag_early": flags_early(everything),
        "lock_flag_missing": flags_missing(everything),
        "lock_unsettled": sum(result["unsettled"] for result in everything),
        "lock_lost_runs": sum(result["lost"] for result in everything),
        "lock_cal_failed_runs": sum(result["failed"] for result in everything),
        "relock_time_us": relock["lock_time"] * 1e6,
        "lock_preset_band": int(runs[3].label[4:-1]),
    }
    for name, result in (cold | {"relock": relock}).items():
        if name in cold:
            found[f"lock_time_{name}_us"] = result["lock_time"] * 1e6
        for key in ("flag", "gear_end"):
            if math.isfinite(result[key]):
                found[f"lock_{key}_{name}_us"] = result[key] * 1e6
    return found


def from_folder(folder):
    """Block figures, oscillator table and supply from a blocks run folder."""
    folder = Path(folder)
    printed = spice.figures((folder / "command.log").read_text())
    table = vco.read_table(folder / "vco" / "vco_table.csv")
    header = (folder / "header.spice").read_text()
    for line in header.splitlines():
        if line.startswith(".param vdd="):
            return printed, table, float(line.split("=", 1)[1])
    raise LockError(f"{folder}: the header sets no vdd")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock runs of one corner from a blocks run's folder.")
    parser.add_argument("blocks", nargs="?", help="folder of a blocks run at one corner")
    parser.add_argument("--build", action="store_true", help="only compile the models into build/")
    parser.add_argument("--only", help="run only the target with this label")
    parser.add_argument("--relock", action="store_true",
                        help="run every target as the blocks bench does, the first going on to 2.46 GHz")
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--length", type=float, default=RUN_LENGTH)
    parser.add_argument("--hold", type=int, help="hold time register, in reference cycles")
    parser.add_argument("--gear", type=int, help="gear length register, in 16 reference cycles")
    parser.add_argument("--settle", type=int, help="settling time register, in 16 reference cycles")
    parser.add_argument("--no-recal", action="store_true", help="leave auto-recalibration off")
    parser.add_argument("--step", type=float, help="in lock, step the word by this share (%%) with skip set, and back")
    parser.add_argument("--skip-limit", type=int, help="skip limit register, in 2^-8 of the ratio")
    parser.add_argument("--mismatch", type=float, help="pump mismatch in both modes (%%), in place of the bench's")
    parser.add_argument("--gear-mismatch", type=float, help="pump mismatch in gear (%%), in place of the bench's")
    parser.add_argument("--out", help="folder for the runs")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="simulations at a time")
    arguments = parser.parse_args(argv)
    if not arguments.build and not arguments.blocks:
        parser.error("give a blocks folder, or --build")
    if arguments.relock and (arguments.only or arguments.step is not None):
        parser.error("--relock runs every target, without --only or --step")
    if arguments.build:
        try:
            build()
        except (RuntimeError, OSError) as failure:
            print(f"lock model build failed: {failure}", file=sys.stderr)
            return 1
        return 0
    printed, table, vdd = from_folder(arguments.blocks)
    loop = corner(printed, table, vdd)
    if arguments.mismatch is not None:
        loop = replace(loop, mismatch=arguments.mismatch / 100, gear_mismatch=-arguments.mismatch / 100)
    if arguments.gear_mismatch is not None:
        loop = replace(loop, gear_mismatch=-arguments.gear_mismatch / 100)
    if arguments.relock:
        runs = lock_runs(table, vdd, arguments.length, arguments.length)
    else:
        runs = [Run(label, target, arguments.length) for label, target in targets(table, vdd)
                if not arguments.only or label == arguments.only]
    if arguments.step is not None:
        stepped = [(arguments.length, run.target * (1 + arguments.step / 100)) for run in runs]
        runs = [Run(run.label, run.target, arguments.length + 2 * STEP_LENGTH,
                    (stepped_word, (arguments.length + STEP_LENGTH, run.target)))
                for run, stepped_word in zip(runs, stepped)]
    folder = Path(arguments.out or ROOT / "build" / "model" / "locktime")
    resets = {key: value for key, value in (("hold", arguments.hold), ("gear", arguments.gear),
                                            ("settle", arguments.settle),
                                            ("skip_limit", arguments.skip_limit)) if value is not None}
    skip = arguments.step is not None
    try:
        library = (logic_variant(skip=skip, recal=not arguments.no_recal, **resets)
                   if resets or arguments.no_recal or skip else None)
        results, cpu = run_all(folder, loop, runs, library, arguments.steps, arguments.parallel)
    except (LockError, spice.SpiceError, waves.WaveError, OSError) as failure:
        print(f"lock runs failed: {failure}", file=sys.stderr)
        return 1
    for run, segments in zip(runs, results):
        for index, result in enumerate(segments):
            print(f"{run.label if index == 0 else 'next':>8} {result['target'] / 1e9:.5f} GHz  lock {result['lock_time'] * 1e6:7.3f} us"
                  f"{' unsettled' if result['unsettled'] else ''}{' lost' if result['lost'] else ''}"
                  f"{' failed' if result['failed'] else ''}  flag {result['flag'] * 1e6:7.3f} us"
                  f"  pump {result['pump'] * 1e6:6.3f} us  gear end {result['gear_end'] * 1e6:6.3f} us"
                  f"  excursion {result['excursion'] * 1e9:6.3f} ns")
    print(f"cpu {cpu:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
