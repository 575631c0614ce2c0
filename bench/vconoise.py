"""Oscillator phase noise from its impulse sensitivity and the device noise over its cycle.

The method is that of "A General Theory of Phase Noise in Electrical
Oscillators" (Hajimiri and Lee). ngspice has no periodic noise analysis and its
devices are silent in transient, so the result is an estimate."""

import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from bench import run, vco
from model import spice, waves

KICK_DECK = Path(__file__).with_name("vcoisf.cir")
STATE_DECK = Path(__file__).with_name("vconoise.cir")

TARGET = 2.40e9
STEPS = 200
START = 16e-9
KICKS = 20
SPACING = 3.0e-9
RECOVERY = 1.5e-9
LEAD = 2e-9
CHARGE = 40e-15
WIDTH = 10e-12
DRIFT_DEGREE = 7
HARMONICS = 4
FIT_LIMIT = 0.1
TAIL_STEP = 90e-6
TAIL_SETTLE = 10e-9
TAIL_WINDOW = 8e-9
STATES = 16
SLOW_SPAN = 1e6
SLOW_POINTS = 4
OFFSET = 1e6

# the filter's resistors are a source of their own in the budget, and the bench's parts are no source
EXCLUDED = ("xlf", "")


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class PhaseNoise:
    """Free-running phase noise as the one-sided density of the phase's rate (rad^2/s^2/Hz).

    white is flat. slow holds the slow density at each of slow_offsets, joined
    by straight lines in log-log, and beyond the ends it follows the end
    segments, never rising past the last offset."""

    carrier: float
    white: float
    slow: tuple
    slow_offsets: tuple

    def __post_init__(self):
        slow = np.asarray(self.slow, dtype=float)
        offsets = np.asarray(self.slow_offsets, dtype=float)
        if slow.ndim != 1 or slow.shape != offsets.shape or slow.size < 2:
            raise NoiseError("the slow density needs two or more offsets, one value at each")
        if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
            raise NoiseError("the slow offsets must be positive and rise")
        if not (np.all(np.isfinite(slow)) and np.all(slow >= 0) and np.isfinite(self.white) and self.white >= 0):
            raise NoiseError("a density is negative or not a number")

    def slow_rate(self, offset):
        slow = np.asarray(self.slow, dtype=float)
        if not np.any(slow > 0):
            return np.zeros_like(offset)
        level = np.log(np.maximum(slow, slow.max() * 1e-30))
        where = np.log(np.asarray(self.slow_offsets, dtype=float))
        low_slope = (level[1] - level[0]) / (where[1] - where[0])
        high_slope = min((level[-1] - level[-2]) / (where[-1] - where[-2]), 0.0)
        x = np.log(offset)
        y = np.interp(x, where, level)
        y = np.where(x < where[0], level[0] + low_slope * (x - where[0]), y)
        y = np.where(x > where[-1], level[-1] + high_slope * (x - where[-1]), y)
        return np.exp(y)

    def density(self, offset):
        """L(f) in rad^2/Hz, single sideband."""
        offset = np.asarray(offset, dtype=float)
        if np.any(offset <= 0):
            raise NoiseError("offsets must be positive")
        return (self.white + self.slow_rate(offset)) / (2 * (2 * np.pi * offset) ** 2)

    def dbc(self, offset):
        return 10 * np.log10(self.density(offset))

    def at_carrier(self, carrier):
        """The same oscillator at another carrier, its noise scaled as the carrier squared."""
        ratio = (carrier / self.carrier) ** 2
        return replace(self, carrier=carrier, white=self.white * ratio,
                       slow=tuple(float(value) * ratio for value in self.slow))


# kicks

def kick_times(start, count, spacing, period):
    """Kick k comes k/count of a cycle later in its slot, so the kicks walk once round the cycle."""
    index = np.arange(count)
    return start + index * spacing + index / count * period


def kick_nodes(count):
    """Kicks alternate between the two tank nodes, tankp first."""
    return np.array(["tankp" if index % 2 == 0 else "tankn" for index in range(count)])


def kick_sources(times, nodes, charge, width):
    """Two pwl current sources that put a triangle of the given charge into each kicked node."""
    peak = 2 * charge / width
    lines = []
    for node in ("tankp", "tankn"):
        points = ["0 0"]
        for time in np.asarray(times)[np.asarray(nodes) == node]:
            points.append(f"{time:.9e} 0 {time + width / 2:.9e} {peak:.6g} {time + width:.9e} 0")
        lines.append(f"ikick{node[-1]} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def kick_shifts(rises, falls, kicks, stop, recovery=RECOVERY, lead=LEAD, degree=DRIFT_DEGREE):
    """Phase in the cycle at each kick, and the phase step that the kick leaves (rad).

    The crossing times of the tank's differential voltage are fitted against
    their cycle number by one polynomial, which carries the unkicked waveform
    and its slow drift, plus a step at each kick and an offset of the falling
    edges. Crossings within `recovery` after a kick are left out, so each step
    is the shift once the amplitude has recovered, and so are those before
    `lead` ahead of the first kick and after `stop`. Phase 0 is a rising
    crossing and a positive shift is an advance."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= recovery):
        raise NoiseError("two or more kicks are needed, each more than the recovery after the last")
    if rises.size < 4 or falls.size < 4 or np.any(np.diff(rises) <= 0):
        raise NoiseError("too few crossings, or crossings out of order")

    # cycle numbers: a rise is a whole cycle, a fall half a cycle before the next rise
    cycles = np.r_[np.arange(rises.size, dtype=float), np.searchsorted(rises, falls) - 0.5]
    times = np.r_[rises, falls]
    falling = np.r_[np.zeros(rises.size), np.ones(falls.size)]
    kept = (times > kicks[0] - lead) & (times < stop)
    for kick in kicks:
        kept &= ~((times > kick) & (times < kick + recovery))
    slots = np.searchsorted(kicks, times[kept])
    counts = np.bincount(slots, minlength=kicks.size + 1)
    if np.any(counts < 4):
        raise NoiseError(f"a kick has {counts.min()} crossings on one side to fit, four or more needed")
    cycles, times, falling = cycles[kept], times[kept], falling[kept]

    low, high = cycles.min(), cycles.max()

    def scaled(count):
        return 2 * (count - low) / (high - low) - 1

    where = np.interp(kicks, rises, np.arange(rises.size, dtype=float))
    for _ in range(3):
        drift = np.vander(scaled(cycles), degree + 1, increasing=True)
        steps = (cycles[:, None] > where[None, :]).astype(float)
        matrix = np.c_[drift, falling, steps]
        solution, *_ = np.linalg.lstsq(matrix, times, rcond=None)
        polynomial = np.polynomial.Polynomial(solution[:degree + 1])
        shifts = solution[degree + 2:]
        before = np.r_[0.0, np.cumsum(shifts)[:-1]]

        # the kick's place in the cycle, on the waveform as it ran before the kick
        for index, kick in enumerate(kicks):
            count = where[index]
            for _ in range(4):
                slope = polynomial.deriv()(scaled(count)) * 2 / (high - low)
                count -= (polynomial(scaled(count)) + before[index] - kick) / slope
            where[index] = count

    period = polynomial.deriv()(scaled(where)) * 2 / (high - low)
    residual = times - matrix @ solution
    return 2 * np.pi * np.mod(where, 1.0), -2 * np.pi * shifts / period, residual


# impulse sensitivity

def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series: coefficients [a0, a1, b1, a2, b2, ...] and the residual over the rms."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 3:
        raise NoiseError(f"{phases.size} points are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("the sensitivity holds a value that is not a number")
    matrix = fourier_matrix(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    rms = np.sqrt(np.mean(values ** 2))
    if rms == 0:
        raise NoiseError("the kicks moved the phase by nothing")
    return coefficients, float(np.sqrt(np.mean((values - matrix @ coefficients) ** 2)) / rms)


def fourier_matrix(phases, harmonics):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


def fourier(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_matrix(phases.ravel(), harmonics).dot(coefficients).reshape(phases.shape)


def sensitivity(phases, shifts, nodes, charge):
    """Impulse sensitivity of tankp (rad/C) as Fourier coefficients, and the fit's residual.

    The tank is symmetric, so a kick into tankn at phase x counts as a kick
    into tankp at x + pi."""
    nodes = np.asarray(nodes)
    if not np.all(np.isin(nodes, ("tankp", "tankn"))):
        raise NoiseError("kicks go into tankp or tankn")
    folded = np.mod(np.asarray(phases) + np.pi * (nodes == "tankn"), 2 * np.pi)
    return fourier_fit(folded, np.asarray(shifts) / charge)


def static_sensitivity(rises, before, step_at, settle, window, step):
    """DC part of the tank's sensitivity (rad/C) from a step of tail current.

    A current drawn from the tail node is drawn from the tank nodes, so the
    frequency moves by -dc * step. before is the window (start, stop) of the
    frequency ahead of the step; the frequency after it is read over window
    once settle has passed."""
    if step == 0:
        raise NoiseError("the tail step is zero")
    rises = np.asarray(rises, dtype=float)
    ahead = rises[(rises >= before[0]) & (rises <= before[1])]
    after = rises[(rises >= step_at + settle) & (rises <= step_at + settle + window)]
    if ahead.size < 3 or after.size < 3:
        raise NoiseError("too few cycles on one side of the tail step")
    change = (after.size - 1) / (after[-1] - after[0]) - (ahead.size - 1) / (ahead[-1] - ahead[0])
    return -2 * np.pi * change / step


# device noise over the cycle

def cycle_states(time, tankp, tankn, before, count=STATES):
    """Phase, tankp and tankn at count equal steps over the last whole cycle before `before`."""
    rises = waves.crossings(time, np.asarray(tankp) - np.asarray(tankn), 0.0, "rise")
    rises = rises[rises < before]
    if rises.size < 2:
        raise NoiseError("no whole cycle before the first kick")
    phases = 2 * np.pi * np.arange(count) / count
    instants = rises[-2] + (rises[-1] - rises[-2]) * phases / (2 * np.pi)
    return phases, np.interp(instants, time, tankp), np.interp(instants, time, tankn)


def generators(vectors, excluded=EXCLUDED):
    """Noise density of every generator of one .noise run, by name, at each frequency (V/rtHz).

    A generator is a vector with no finer vector under its name: a device's
    total is the sum of the generators under it, so it is left out. At the
    fast corner the kit gives some fully-on switches a slightly negative
    thermal noise, which ngspice reports as not a number. Those generators are
    dropped, and the rest must match ngspice's own output noise, which holds
    their negative share, within 1%."""
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    if "onoise_spectrum" not in vectors or "frequency" not in vectors or not names:
        raise NoiseError("the run holds no noise spectrum")
    parents = {name[:name.rindex(mark)] for name in names for mark in "._" if mark in name}
    leaves = {name: vectors[name] for name in names
              if name not in parents and np.all(np.isfinite(vectors[name]))}
    total = np.sqrt(sum(value ** 2 for value in leaves.values()))
    if not np.allclose(total, vectors["onoise_spectrum"], rtol=0.01, atol=0):
        raise NoiseError("the generators do not add up to the output noise")
    return {name: value for name, value in leaves.items() if block(name) not in excluded}


def block(name):
    """The instance under the deck's top level that holds a generator, or "" for the bench's own parts."""
    if name.startswith("onoise."):
        parts = name.split(".")[2:]
    elif name.startswith("onoise_"):
        parts = name[len("onoise_"):].split(".")[1:] if "." in name else []
    else:
        raise NoiseError(f"{name}: not a noise generator")
    return parts[0] if len(parts) > 1 else ""


def flicker(name):
    return name.endswith("1overf")


def slow_part(density, flicker_noise, points=SLOW_POINTS):
    """The part of one generator's density at the lowest frequencies that the carrier does not see.

    Flicker is slow throughout. A thermal generator counts only where its path
    passes low offsets and not the carrier, as through the tail's gate filter,
    because its density at the carrier is already in the white part."""
    density = np.asarray(density, dtype=float)
    if density.size < points + 1:
        raise NoiseError(f"a run holds {density.size} frequencies, {points + 1} or more needed")
    if flicker_noise:
        return density[:points]
    return np.sqrt(np.maximum(density[:points] ** 2 - density[-1] ** 2, 0.0))


def rate(isf, phases, states, dc=None, points=SLOW_POINTS):
    """White and slow densities of the phase's rate from the noise at the cycle's states.

    states holds, for each phase, the generators' densities in the sensed
    current of tankp, of tankn and of their sum. The white part is the mean
    over the cycle of the sensitivity-weighted density at the carrier, the last
    frequency of each run, and the cross term comes from the sum. Slow noise
    up-converts through the sensitivity's DC part: each generator's slow
    current into each node is taken to keep its sign over the cycle, the
    relative sign of the two nodes is read where both carry the most, and the
    signed, weighted currents are averaged over the cycle before squaring.
    dc, when given, replaces the sensitivity's DC part for slow noise alone.
    Returns the white density and the slow density at each of the first
    points frequencies."""
    if len(phases) != len(states) or not states:
        raise NoiseError("one state is needed at each phase")
    weight_p = fourier(isf, phases)
    weight_n = fourier(isf, np.asarray(phases) + np.pi)
    names = set(states[0][0])
    for p, n, both in states:
        if set(p) != names or set(n) != names or set(both) != names:
            raise NoiseError("the states do not hold the same generators")

    white = 0.0
    for (p, n, both), hp, hn in zip(states, weight_p, weight_n):
        for name in names:
            sp, sn, ss = p[name][-1] ** 2, n[name][-1] ** 2, both[name][-1] ** 2
            white += hp ** 2 * sp + hn ** 2 * sn + hp * hn * (ss - sp - sn)
    white /= len(states)

    if dc is not None:
        isf = np.r_[dc, isf[1:]]
        weight_p = fourier(isf, phases)
        weight_n = fourier(isf, np.asarray(phases) + np.pi)
    low = np.zeros(points)
    for name in sorted(names):
        amplitude_p, amplitude_n, amplitude_s = (
            np.array([slow_part(state[node][name], flicker(name), points) for state in states]) for node in range(3))
        strongest = int(np.argmax(amplitude_p[:, 0] * amplitude_n[:, 0]))
        cross = (amplitude_s[strongest, 0] ** 2 - amplitude_p[strongest, 0] ** 2
                 - amplitude_n[strongest, 0] ** 2)
        sign = 1.0 if cross >= 0 else -1.0
        signed = weight_p[:, None] * amplitude_p + sign * weight_n[:, None] * amplitude_n
        low += np.mean(signed, axis=0) ** 2
    return white, low


def phase_noise(carrier, white, low, frequencies):
    """PhaseNoise from the white density and the slow densities at their frequencies."""
    low = np.asarray(low, dtype=float)
    if white <= 0 or low.shape != np.shape(frequencies):
        raise NoiseError("the noise runs gave no usable density")
    return PhaseNoise(carrier, float(white), tuple(float(value) for value in low),
                      tuple(float(value) for value in frequencies))


# runs

def lock_point(table, vdd, target=TARGET):
    band, vctrl = vco.preset(table, target, vdd)
    bits = {f"b{bit}": (band >> bit) & 1 for bit in range(4)}
    return band, vctrl, bits


def kick_run(folder, vctrl, bits, period):
    times = kick_times(START, KICKS, SPACING, period)
    nodes = kick_nodes(KICKS)
    (folder / "kicks.spice").write_text(kick_sources(times, nodes, CHARGE, WIDTH))
    step_at = times[-1] + SPACING
    params = {"vlock": f"{vctrl:.6f}", "tstep": f"{step_at:.9g}",
              "tstop": f"{step_at + TAIL_SETTLE + TAIL_WINDOW + period:.9g}",
              "tmax": f"{period / STEPS:.6g}", "istep": f"{TAIL_STEP:.6g}"} | bits
    includes = [folder / "kicks.spice"]
    params |= vco.bias_currents(KICK_DECK, folder, params, includes, "en")
    (folder / "feed.spice").write_text(vco.feed("static", "en"))
    text = spice.compose(KICK_DECK.read_text(), params=params, includes=includes + [folder / "feed.spice"])
    spice.run(text, folder, "vcoisf")
    wave = spice.read_raw(folder / "vcoisf.raw")
    return wave, times, nodes


def state_run(folder, vctrl, bits, phases, tankp, tankn, carrier):
    frequencies = tuple(carrier / SLOW_SPAN * 10 ** index for index in range(SLOW_POINTS))
    lines = [f".csparam states={len(phases)}", f".csparam fstart={frequencies[0]:.9g}",
             f".csparam fstop={carrier:.9g}"]
    for index, (high, low) in enumerate(zip(tankp, tankn)):
        lines += [f".csparam vp_{index}={high:.6f}", f".csparam vn_{index}={low:.6f}"]
    (folder / "states.spice").write_text("\n".join(lines) + "\n")
    for old in folder.glob("state*_?.raw"):
        old.unlink()
    params = {"vlock": f"{vctrl:.6f}"} | bits
    text = spice.compose(STATE_DECK.read_text(), params=params, includes=[folder / "states.spice"])
    spice.run(text, folder, "vconoise")
    states = []
    for index in range(len(phases)):
        runs = []
        for output in "pns":
            path = folder / f"state{index}_{output}.raw"
            if not path.exists():
                raise NoiseError(f"{path.name} was not written")
            vectors = spice.read_raw(path)
            found = vectors["frequency"]
            if found.size < SLOW_POINTS + 1 or not np.isclose(found[-1], carrier, rtol=1e-4):
                raise NoiseError(f"{path.name}: the sweep does not end at the carrier")
            if not np.allclose(found[:SLOW_POINTS], frequencies, rtol=1e-4):
                raise NoiseError(f"{path.name}: the sweep misses the slow frequencies")
            runs.append(generators(vectors))
        states.append(tuple(runs))
    return states, frequencies


def measure(folder, table, vdd):
    """Phase noise of the oscillator where the loop locks 2.40 GHz, and its figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl, bits = lock_point(table, vdd)
    wave, kicks, nodes = kick_run(folder, vctrl, bits, 1 / TARGET)

    time, tankp, tankn = wave["time"], wave["v(tankp)"], wave["v(tankn)"]
    difference = tankp - tankn
    rises = waves.crossings(time, difference, 0.0, "rise")
    falls = waves.crossings(time, difference, 0.0, "fall")
    step_at = kicks[-1] + SPACING
    phases, shifts, _ = kick_shifts(rises, falls, kicks, step_at)
    isf, misfit = sensitivity(phases, shifts, nodes, CHARGE)
    if misfit > FIT_LIMIT:
        raise NoiseError(f"the sensitivity's Fourier fit leaves {100 * misfit:.0f}% of its rms")
    dc = static_sensitivity(rises, (kicks[-1] + RECOVERY, step_at), step_at, TAIL_SETTLE, TAIL_WINDOW, TAIL_STEP)
    in_cycle = rises[(rises > kicks[0] - LEAD) & (rises < kicks[0])]
    carrier = (in_cycle.size - 1) / (in_cycle[-1] - in_cycle[0])

    state_phases, held_p, held_n = cycle_states(time, tankp, tankn, kicks[0])
    states, frequencies = state_run(folder, vctrl, bits, state_phases, held_p, held_n, carrier)
    white, low = rate(isf, state_phases, states, dc)
    noise = phase_noise(carrier, white, low, frequencies)
    return noise, {
        "vco_pn_1mhz_dbc": float(noise.dbc(OFFSET)),
        "vco_noise_carrier_ghz": carrier / 1e9,
        "vco_isf_rms_rad_per_pc": 1e-12 * float(np.sqrt(np.mean(fourier(isf, np.linspace(0, 2 * np.pi, 256, endpoint=False)) ** 2))),
        "vco_isf_dc_share": float(abs(isf[0]) / np.hypot(isf[1], isf[2])),
        "vco_static_dc_ratio": float(dc / isf[0]),
        "vco_isf_misfit_pct": 100 * misfit,
    }


def supply(header):
    """vdd and temperature that a corner's header sets."""
    text = Path(header).read_text()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            found["temp"] = float(words[1])
        elif len(words) == 2 and words[0].lower() == ".param" and words[1].lower().startswith("vdd="):
            found["vdd"] = float(words[1].split("=", 1)[1])
    if set(found) != {"temp", "vdd"}:
        raise NoiseError(f"{header}: sets no .temp or no vdd")
    return found["vdd"], found["temp"]


def _standalone(folder):
    header, _ = spice.corner_files()
    vdd, _ = supply(header)
    table = vco.read_table(Path(folder).parent / "vco" / "vco_table.csv")
    return measure(folder, table, vdd)[1]


if __name__ == "__main__":
    sys.exit(run("vconoise", _standalone, (spice.SpiceError, vco.TableError, waves.WaveError, NoiseError)))
