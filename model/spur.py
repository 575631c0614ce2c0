"""Fractional spurs of the locked loop, from the modulator's sequence and the pump's charge against phase."""

import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import linalg

from bench import vco
from model import linear, mash

FREF = 100e6
CURVE_FILE = "cp_curve.csv"
MODES = ("normal", "gear")
COLUMNS = ["mode", "lateness_ns", "charge_fc"]

# the pump bench measures the curve at this code
CURVE_CODE = 5

# The modulator's pipeline holds y at 0 for its first edges, which near 1 - LSB
# is a phase step of several VCO cycles, so every run starts past it.
PIPELINE = 8

# direct run: cycles dropped while the loop settles, then the record
SETTLE = 8192
RECORD = 2**18

# tones: harmonics of the fractional beat that are looked for, the half-width
# of a tone's lobe in bins, and how far a tone must rise above the floor
HARMONICS = 32
LOBE = 4
RESOLVED = 12
DETECTION = 10.0

# The balancing lateness is found to 0.1 fs, -122 dBc at 2.4 GHz, so no floor
# is taken below -120 dBc and rounding is never seen as a tone.
LEAST_FLOOR = 1e-12

# quasi-static loop: the fewest phases along the beat, cycles over all of them,
# and the longest and shortest windows
PHASES = 64
BUDGET = 2**21
WINDOW = 2**13
SHORTEST_WINDOW = 2**7


class SpurError(ValueError):
    pass


@dataclass(frozen=True)
class Curve:
    """Net charge per reference cycle (C) against the divider's lateness (s).

    Positive lateness puts the divider edge after the reference edge, and
    positive charge goes into the filter."""

    lateness: np.ndarray
    charge: np.ndarray

    def __post_init__(self):
        lateness = np.asarray(self.lateness, dtype=float)
        charge = np.asarray(self.charge, dtype=float)
        if lateness.ndim != 1 or lateness.shape != charge.shape or lateness.size < 2:
            raise SpurError("a curve needs two or more points of lateness and charge")
        if not (np.all(np.isfinite(lateness)) and np.all(np.isfinite(charge))):
            raise SpurError("a curve holds a value that is not a number")
        if np.any(np.diff(lateness) <= 0):
            raise SpurError("the curve's lateness must rise from point to point")
        if not lateness[0] < 0 < lateness[-1]:
            raise SpurError("the curve must span both sides of zero lateness")
        object.__setattr__(self, "lateness", lateness)
        object.__setattr__(self, "charge", charge)

    def __call__(self, lateness):
        lateness = np.asarray(lateness, dtype=float)
        if np.any(lateness < self.lateness[0]) or np.any(lateness > self.lateness[-1]):
            raise SpurError(f"a lateness of {np.max(np.abs(lateness)) * 1e9:.3f} ns lies outside the curve "
                            f"({self.lateness[0] * 1e9:.3f} to {self.lateness[-1] * 1e9:.3f} ns)")
        return np.interp(lateness, self.lateness, self.charge)

    def slope(self):
        """Least-squares slope over the whole curve (A)."""
        return float(np.polyfit(self.lateness, self.charge, 1)[0])


def read_curve(path, mode="normal"):
    """One mode's curve from the pump bench's cp_curve.csv."""
    if mode not in MODES:
        raise SpurError(f"mode must be one of {MODES}, not {mode!r}")
    path = Path(path)
    if not path.is_file():
        raise SpurError(f"{path}: no charge-against-phase curve; the pump bench must write it")
    points = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise SpurError(f"{path}: expected the columns {', '.join(COLUMNS)}")
        for row in reader:
            if None in row or None in row.values() or row["mode"] not in MODES:
                raise SpurError(f"{path}: a row is garbled: {row}")
            try:
                lateness, charge = float(row["lateness_ns"]) * 1e-9, float(row["charge_fc"]) * 1e-15
            except (TypeError, ValueError):
                raise SpurError(f"{path}: a row is garbled: {row}") from None
            if row["mode"] == mode:
                points.append((lateness, charge))
    if not points:
        raise SpurError(f"{path}: holds no {mode} curve")
    points.sort()
    try:
        return Curve(*zip(*points))
    except SpurError as failure:
        raise SpurError(f"{path}: {failure}") from None


# modulator

def _states(step, edges):
    """Accumulator sums after `edges` rising edges from reset, as Python integers."""
    return (edges * step % mash.MODULUS,
            step * edges * (edges - 1) // 2 % mash.MODULUS,
            step * edges * (edges - 1) * (edges - 2) // 6 % mash.MODULUS)


def words(nint, frac, start, cycles):
    """Modulator output y after edges start + 1 to start + cycles, bit-exact with mash.sequence.

    The accumulators are polynomials in the edge count, so the run can start
    anywhere in the sequence without stepping through the cycles before it."""
    nint, frac, cycles = mash.checked(nint, frac, cycles)
    if start < 0 or int(start) != start:
        raise SpurError(f"start must be a whole number of cycles, not {start!r}")
    start = int(start)
    step = 2 * frac + 1
    modulus = mash.MODULUS

    # carry registers c(m), m from start - 2 to start + cycles - 1, each set by the sums after m - 1 edges
    first = start - 2
    base = max(first - 1, 0)
    count = start + cycles - 1 - base
    offsets = np.arange(count, dtype=np.int64)
    sum1_start, sum2_start, sum3_start = _states(step, base)
    sum1 = (sum1_start + offsets * step) % modulus
    sum2 = (sum2_start + np.concatenate(([0], np.cumsum(sum1)[:-1]))) % modulus
    sum3 = (sum3_start + np.concatenate(([0], np.cumsum(sum2)[:-1]))) % modulus
    carries = [np.zeros(cycles + 2, dtype=np.int64) for _ in range(3)]
    edge = base + 1 + offsets
    placed = edge - first
    for carry, total in zip(carries, (sum1 + step, sum2 + sum1, sum3 + sum2)):
        keep = (placed >= 0) & (placed < cycles + 2) & (edge >= 1)
        carry[placed[keep]] = total[keep] >= modulus

    carry1, carry2, carry3 = carries
    return (carry1[:cycles] + carry2[1:cycles + 1] - carry2[:cycles]
            + carry3[2:] - 2 * carry3[1:cycles + 1] + carry3[:cycles])


def pattern(nint, frac, start, cycles):
    """Divider phase against the ideal ratio at each of `cycles` divider edges, in VCO cycles.

    Element k is the sum of the moduli of the k cycles after the run's first
    edge less k times the average ratio, so it starts at 0."""
    y = words(nint, frac, start, cycles - 1)
    step = 2 * frac + 1
    count = np.arange(cycles, dtype=np.int64)
    whole, part = np.divmod(count * step, mash.MODULUS)
    return (np.concatenate(([0], np.cumsum(y))) - whole) - part / mash.MODULUS


def beats(nint, frac, harmonics=HARMONICS, fref=FREF):
    """Offsets (Hz) at which the fractional pattern can put tones: fref times the
    distance of m times the fraction to the nearest integer, for m = 1 to harmonics."""
    nint, frac, _ = mash.checked(nint, frac)
    step = 2 * frac + 1
    orders = np.arange(1, harmonics + 1)
    wrapped = orders * step % mash.MODULUS
    distance = np.minimum(wrapped, mash.MODULUS - wrapped) / mash.MODULUS
    return orders, distance * fref


# loop

@dataclass(frozen=True)
class Discrete:
    """The filter and oscillator over one reference period: state (vpump, vc1, vctrl, phase in VCO cycles)."""

    transition: np.ndarray
    kick: np.ndarray
    delay: np.ndarray
    kvco: float
    n: float


def discretise(loop, period=1 / FREF):
    """Exact update of the filter and oscillator over a period after a charge at the reference edge.

    A charge delivered s after the edge changes the next state by
    expm(A (T - s)) B q, taken to first order in s: (kick - delay s) q."""
    a = np.array([
        [-(1 / loop.r1 + 1 / loop.r3) / loop.c2, 1 / (loop.r1 * loop.c2), 1 / (loop.r3 * loop.c2), 0.0],
        [1 / (loop.r1 * loop.c1), -1 / (loop.r1 * loop.c1), 0.0, 0.0],
        [1 / (loop.r3 * loop.c3), 0.0, -1 / (loop.r3 * loop.c3), 0.0],
        [0.0, 0.0, loop.kvco, 0.0],
    ])
    b = np.array([1 / loop.c2, 0.0, 0.0, 0.0])
    transition = linalg.expm(a * period)
    return Discrete(transition, transition @ b, transition @ a @ b, loop.kvco, loop.n)


def simulate(curve, loops, patterns, scales=None, reference=None, fref=FREF):
    """The loop cycle by cycle for several runs side by side.

    loops holds one linear.Loop a run, patterns the divider's phase against
    the ideal ratio (runs x cycles, VCO cycles) and scales the factor on the
    curve's charge for each run. reference delays each reference edge (s).
    Each cycle the divider edge follows from the oscillator's phase and
    frequency at the reference edge, the curve gives the charge, and the
    charge lands at the middle of the pump's net pulse, half the lateness
    after the reference edge. Returns the oscillator's phase at each
    reference edge (VCO cycles) and each cycle's lateness (s)."""
    patterns = np.atleast_2d(np.asarray(patterns, dtype=float))
    runs, cycles = patterns.shape
    if len(loops) != runs:
        raise SpurError(f"{len(loops)} loops for {runs} patterns")
    scales = np.ones(runs) if scales is None else np.asarray(scales, dtype=float)
    if scales.shape != (runs,) or np.any(scales <= 0):
        raise SpurError("each run needs a positive charge scale")
    if reference is None:
        reference = np.zeros_like(patterns)
    reference = np.broadcast_to(np.asarray(reference, dtype=float), patterns.shape)

    # each run's update as one matrix on (state, charge, charge times lateness)
    steps = [discretise(loop, 1 / fref) for loop in loops]
    update = np.stack([np.column_stack((step.transition, scale * step.kick, -scale * step.delay / 2))
                       for step, scale in zip(steps, scales)])
    kvco = np.array([step.kvco for step in steps])
    rate = np.array([step.n for step in steps]) * fref

    divider = np.ascontiguousarray(patterns.T)
    shift = np.ascontiguousarray(reference.T)
    phase = np.empty((cycles, runs))
    lateness = np.empty((cycles, runs))
    state = np.zeros((runs, 6))
    for k in range(cycles):
        phase[k] = state[:, 3]
        late = (divider[k] - state[:, 3]) / (rate + kvco * state[:, 2]) - shift[k]
        lateness[k] = late
        charge = np.interp(late, curve.lateness, curve.charge)
        state[:, 4] = charge
        state[:, 5] = charge * late
        state[:, :4] = np.einsum("rij,rj->ri", update, state)

    # np.interp holds the end values, so a run that left the curve is caught here
    if not np.all(np.isfinite(lateness)):
        raise SpurError("the loop ran away")
    curve(lateness)
    return phase.T, lateness.T


# tones

def window(length):
    """Four-term Blackman-Harris window: sidelobes 92 dB down, main lobe four bins each side."""
    phase = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def spectrum(phase):
    """Power in each bin of the windowed, detrended phase record (rad^2, one sideband).

    A sinusoidal phase modulation of peak beta puts (beta / 2)^2 into its lobe,
    which is its spur in dBc, and noise of two-sided density S puts S times the
    bin width into each bin."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64 or not np.all(np.isfinite(phase)):
        raise SpurError("a phase record needs 64 or more finite values")
    count = np.arange(phase.size)
    detrended = phase - np.polyval(np.polyfit(count, phase, 1), count)
    weights = window(phase.size)
    transform = np.fft.rfft(weights * detrended)
    return np.abs(transform) ** 2 / (phase.size * np.sum(weights**2))


def tones(phase, offsets, fref=FREF):
    """Power of each tone at the given offsets (Hz), and the noise floor under its lobe.

    A tone's power is the sum over its lobe, the bins within LOBE of its own,
    so it does not depend on where the tone falls between bins. Offsets whose
    lobes overlap are merged into one. The floor is the median bin, over a
    factor of two each side of the tone with every lobe left out, scaled to a
    mean (the median of an exponential is ln 2 times its mean) and taken over
    the lobe's width. Returns the offsets kept, their power and their floor."""
    power = spectrum(phase)
    bins = np.asarray(offsets, dtype=float) * phase.size / fref
    if bins.size == 0:
        raise SpurError("no offset to look at")
    if np.any(bins < RESOLVED) or np.any(bins > power.size - 1 - LOBE):
        raise SpurError(f"a tone lies closer than {RESOLVED} bins to zero, or too near half the rate")

    centres = np.unique(np.rint(bins).astype(int))
    groups = [[centres[0]]]
    for centre in centres[1:]:
        if centre - groups[-1][-1] <= 2 * LOBE:
            groups[-1].append(centre)
        else:
            groups.append([centre])

    covered = np.zeros(power.size, dtype=bool)
    for group in groups:
        covered[group[0] - LOBE:group[-1] + LOBE + 1] = True
    covered[:RESOLVED - LOBE] = True

    kept, level, floor = [], [], []
    for group in groups:
        low, high = group[0] - LOBE, group[-1] + LOBE + 1
        middle = (group[0] + group[-1]) / 2
        near = np.arange(max(int(middle / 2), 0), min(int(2 * middle) + 1, power.size))
        quiet = power[near[~covered[near]]]
        kept.append(middle * fref / phase.size)
        level.append(power[low:high].sum())
        # with too few quiet bins the floor is unknown, and the whole lobe counts as tone
        floor.append(np.median(quiet) / np.log(2) * (high - low) if quiet.size >= 4 else 0.0)
    return np.array(kept), np.array(level), np.array(floor)


def dbc(power):
    return 10 * np.log10(np.maximum(power, 1e-300))


# quasi-static loop for beats too slow to resolve

def balance(curve, lateness, tolerance=1e-16, limit=100):
    """For each row of lateness patterns, the shift (s) that brings its mean charge to zero.

    Regula falsi with the Illinois step, on every row at once."""
    lateness = np.atleast_2d(np.asarray(lateness, dtype=float))
    low = curve.lateness[0] - lateness.min(axis=1)
    high = curve.lateness[-1] - lateness.max(axis=1)
    if np.any(low >= high):
        raise SpurError("the pattern is wider than the curve")

    def mean_charge(shift):
        return np.interp(lateness + shift[:, None], curve.lateness, curve.charge).mean(axis=1)

    charge_low, charge_high = mean_charge(low), mean_charge(high)
    if not (np.all(charge_low < 0) and np.all(charge_high > 0)):
        raise SpurError("the curve cannot balance the pattern's charge at any lateness")
    kept = np.zeros(low.size, dtype=int)
    for _ in range(limit):
        guess = high - charge_high * (high - low) / (charge_high - charge_low)
        charge = mean_charge(guess)
        above = charge > 0
        high, low = np.where(above | (charge == 0), guess, high), np.where(above, low, guess)
        charge_high, charge_low = np.where(above, charge, charge_high), np.where(above, charge_low, charge)

        # an end kept twice running has its charge halved, so that it moves as well
        kept = np.where(above, np.minimum(kept, 0) - 1, np.maximum(kept, 0) + 1)
        charge_low = np.where(kept <= -2, charge_low / 2, charge_low)
        charge_high = np.where(kept >= 2, charge_high / 2, charge_high)
        if np.all(high - low < tolerance):
            return (low + high) / 2
    raise SpurError("the balancing lateness did not converge")


def slow_tones(curve, fraction, loop, order, harmonics, fref=FREF):
    """Tones at the harmonics of a slow beat, by the quasi-static loop.

    The beat of order m moves the pattern slowly along the curve, and the
    loop follows the lateness at which the mean charge is zero, much as it
    follows a moving reference edge. That lateness is found for the pattern
    at PHASES or more points along the beat, each from two windows in a row,
    a quarter of the highest harmonic's period long or less. The mean of the
    two gives the harmonics, and half their difference, which holds only the
    folded noise, gives the floor. Each harmonic then goes through the loop's
    closed-loop response, and the window's averaging is taken back out.
    Returns the offsets (Hz), power and floor of the harmonics, as tones() does."""
    _, offsets = beats(fraction.nint, fraction.frac, order)
    beat = offsets[-1]
    if beat <= 0:
        raise SpurError(f"order {order} of this fraction has no beat")
    if not 1 <= harmonics < PHASES // 2:
        raise SpurError(f"the quasi-static loop gives 1 to {PHASES // 2 - 1} harmonics, not {harmonics}")
    period = fref / beat
    length = min(WINDOW, int(period / (4 * harmonics)))
    if length < SHORTEST_WINDOW:
        raise SpurError(f"a beat of {beat:.0f} Hz is too fast for {harmonics} harmonics in the quasi-static loop")
    phases = max(PHASES, BUDGET // (2 * length))

    # one beat and a step apart, so that no two windows share a cycle
    divider = np.empty((phases, 2 * length))
    for index in range(phases):
        start = PIPELINE + int(round(index * (1 + 1 / phases) * period))
        divider[index] = pattern(fraction.nint, fraction.frac, start, 2 * length)
    halves = divider.reshape(2 * phases, length)
    shifts = balance(curve, (halves - halves.mean(axis=1, keepdims=True)) / (fraction.ratio * fref))
    shifts = shifts.reshape(phases, 2)

    mean = shifts.mean(axis=1)
    spread = (shifts[:, 0] - shifts[:, 1]) / 2
    amplitude = 2 * np.fft.rfft(mean)[1:harmonics + 1] / phases
    noise = 4 * np.var(spread) / phases

    # a timing modulation of peak a is a phase modulation of peak 2 pi fout a
    frequency = beat * np.arange(1, harmonics + 1)
    response = np.abs(loop.closed_loop(frequency) / loop.n) ** 2 / np.sinc(frequency * length / fref) ** 2
    scale = (np.pi * fraction.ratio * fref) ** 2 * response
    return frequency, scale * np.abs(amplitude) ** 2, scale * noise


# the fraction set

@dataclass(frozen=True)
class Fraction:
    nint: int
    frac: int

    @property
    def ratio(self):
        return mash.ratio(self.nint, self.frac)


def near_integer(offset, nint=24, below=False, fref=FREF):
    """The fraction whose beat lies `offset` Hz from nint, above it or below."""
    frac = max(int(round(offset / fref * 2**mash.FRAC_BITS - 0.5)), 0)
    if below:
        return Fraction(nint - 1, 2**mash.FRAC_BITS - 1 - frac)
    return Fraction(nint, frac)


NEAR_INTEGER = (1e3, 10e3, 50e3, 200e3)
FRACTIONS = (
    *(near_integer(offset) for offset in NEAR_INTEGER),
    *(near_integer(offset, below=True) for offset in NEAR_INTEGER),
    Fraction(24, 2**23 + 1),
    Fraction(24, mash.frac_word(0.3) + 1),
    Fraction(23, mash.frac_word(0.7)),
    Fraction(24, mash.frac_word(0.123456)),
)


@dataclass(frozen=True)
class Tone:
    fraction: Fraction
    offset: float
    power: float
    floor: float

    @property
    def seen(self):
        return self.power >= max(self.floor, LEAST_FLOOR) * 10 ** (DETECTION / 10)

    @property
    def level(self):
        """Power of the tone above the floor when it is seen, else the least power that would be seen."""
        if self.seen:
            return self.power - self.floor
        return max(self.floor, LEAST_FLOOR) * 10 ** (DETECTION / 10)


def plan(fraction, record=RECORD, fref=FREF):
    """Offsets that the direct record resolves, and the slow beat (order, harmonics) left to the quasi-static loop.

    A beat closer to zero than RESOLVED bins takes every harmonic of its own
    with it, because those lie too close together to part in the record."""
    orders, offsets = beats(fraction.nint, fraction.frac)
    resolved = RESOLVED * fref / record
    highest = fref / 2 - (LOBE + 1) * fref / record
    slow = (offsets < resolved) & (offsets > 0)
    if not slow.any():
        return offsets[(offsets >= resolved) & (offsets <= highest)], None
    base = int(orders[slow][np.argmin(offsets[slow])])
    if np.any(orders[slow] % base):
        raise SpurError(f"{fraction.ratio:.8f} has two unrelated slow beats")
    family = orders % base == 0
    direct = offsets[~family & (offsets >= resolved) & (offsets <= highest)]
    return direct, (base, min(HARMONICS // base, PHASES // 2 - 1))


def sweep(curve, fractions, loops, scales=None, record=RECORD, settle=SETTLE, fref=FREF):
    """Every tone looked for at each fraction, seen or not.

    The loop runs cycle by cycle with the modulator's sequence (simulate()),
    and after `settle` cycles the oscillator's phase over `record` cycles is
    searched for tones where the fraction can put them: at fref times the
    distance of m times the fraction to the nearest integer, m from 1 to
    HARMONICS. A tone counts only where its lobe stands DETECTION dB above the
    floor of shaped and folded noise around it, and is then reported above
    that floor. Where no tone is seen, the least tone that would have been seen
    is reported instead, so a high floor is never read as a low spur. Beats
    that the record cannot resolve, such as 0.5 plus one LSB or 1 kHz from an
    integer, go to the quasi-static loop (slow_tones())."""
    fractions = list(fractions)
    patterns = np.stack([pattern(fraction.nint, fraction.frac, PIPELINE, settle + record)
                         for fraction in fractions])
    phase, _ = simulate(curve, loops, patterns, scales, fref=fref)

    found = []
    for fraction, loop, run in zip(fractions, loops, phase):
        direct, slow = plan(fraction, record, fref)
        tones_here = []
        if direct.size:
            offsets, power, floor = tones(2 * np.pi * run[settle:], direct, fref)
            tones_here += [Tone(fraction, *values) for values in zip(offsets, power, floor)]
        if slow:
            offsets, power, floor = slow_tones(curve, fraction, loop, *slow, fref=fref)
            tones_here += [Tone(fraction, *values) for values in zip(offsets, power, floor)]
        found.append(tones_here)
    return found


def worst(found):
    """The tone with the highest level over every fraction."""
    tones_all = [tone for tones_here in found for tone in tones_here]
    if not tones_all:
        raise SpurError("no tone was looked for")
    return max(tones_all, key=lambda tone: tone.level)


# one corner

def corner_loops(table, currents, filters, codes, vdd, fractions=FRACTIONS):
    """The loop and charge scale of each fraction at one corner.

    currents holds the pump's current at each code (A) and filters the
    filter's values as linear.Loop takes them. Each fraction locks on the band
    that the search gives its target, with that band's pump code from the
    table and the oscillator's gain at the lock point. The curve is measured at
    CURVE_CODE alone, so at another code its charge is scaled by the ratio of
    the two codes' currents. That is an approximation, because the switching
    charge and the reset pulse's share of the curve do not scale with the current."""
    loops, scales = [], []
    for fraction in fractions:
        band, vctrl = vco.preset(table, fraction.ratio * FREF, vdd)
        gain = vco.kvco(table, band, vctrl)
        code = codes[band]
        loops.append(linear.Loop(icp=currents[code], kvco=gain, n=fraction.ratio, **filters))
        scales.append(currents[code] / currents[CURVE_CODE])
    return loops, np.array(scales)


def write_tones(path, found):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ratio", "offset_khz", "power_dbc", "floor_dbc", "seen"])
        for tones_here in found:
            for tone in tones_here:
                writer.writerow([f"{tone.fraction.ratio:.10f}", f"{tone.offset / 1e3:.4f}",
                                 f"{dbc(tone.power):.2f}", f"{dbc(tone.floor):.2f}", int(tone.seen)])


def figures(curve, loops, scales, folder=None):
    """The worst fractional spur over the fraction set, and where it lies."""
    found = sweep(curve, FRACTIONS, loops, scales)
    if folder is not None:
        write_tones(Path(folder) / "spur_tones.csv", found)
    tone = worst(found)
    return tone, {
        "fractional_spur_dbc": float(dbc(tone.level)),
        "fractional_spur_offset_khz": tone.offset / 1e3,
        "fractional_spur_seen": int(tone.seen),
    }


def main(argv):
    """Price a curve file in the architecture's nominal loop, with the pump at the curve's own code."""
    if len(argv) not in (1, 2):
        sys.exit("usage: python3 -m model.spur CP_CURVE_CSV [normal|gear]")
    try:
        curve = read_curve(argv[0], *argv[1:])
        loops = [linear.Loop(icp=curve.slope(), n=fraction.ratio) for fraction in FRACTIONS]
        found = sweep(curve, FRACTIONS, loops)
    except (OSError, ValueError) as failure:
        sys.exit(f"spur: {failure}")
    for tones_here in found:
        tone = max(tones_here, key=lambda item: item.level)
        print(f"N.f = {tone.fraction.ratio:.8f}: {dbc(tone.level):6.1f} dBc at {tone.offset / 1e3:9.3f} kHz"
              f"{'' if tone.seen else ' (none seen, detection limit)'}")
    tone = worst(found)
    print(f"worst {dbc(tone.level):.1f} dBc at N.f = {tone.fraction.ratio:.8f}, {tone.offset / 1e3:.3f} kHz")


if __name__ == "__main__":
    main(sys.argv[1:])
