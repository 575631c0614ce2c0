"""The loop at one corner: its settling, the model on the same step, ten reference cycles on transistors, and power.

The settling run has the oscillator and divider as behavioural models fitted to
the corner's oscillator bench, around the detector, pump, filter and bias on
transistors. Its bias and pump run from the operating point, and the filter is
held at the preset through its own hold switches until half a nanosecond after
the pump's enable, as the sequencer holds it. The model run is the behavioural
loop with the corner's figures, started as far from its lock point as the
settling run. The transistor run has every block on transistors, started
100 ps from the lock point, for ten reference cycles. The three need nothing
from one another, so each runs in a process of its own once the block benches
are done.

Every run takes the loop as the logic sets it: the band that the search ends
on, and the pump code that the logic's pump table holds for that band. The
linear loop, which sets the settling run's length and the model run, takes
that code's current as the bias feeds it."""

import json
import multiprocessing
import os
import resource
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from bench import bias, cp, lf, run, vco
from model import behavioural, cosim, linear, loopgain, mash, pumptable, spice, waves
from model import measure as measurement

LOOP_DECK = Path(__file__).with_name("loop.cir")
SETTLE_DECK = Path(__file__).with_name("settle.cir")

NINT = 24
FRAC = mash.frac_word(0.3) + 1
FREF = 100e6
RATIO = mash.ratio(NINT, FRAC)

# start and length of a run
TREF = 10e-9
RELEASE = 60e-9

# The oscillator's start-up moves vctrl through the varactors, and its
# frequency is still 0.2% low 60 ns after start, so the transistor runs wait longer.
TRANSISTOR_RELEASE = 130e-9
RESET_LEAD = 5e-9
FIRST_EDGE = 4
START_ERROR = 100e-12
START_TOLERANCE = 50e-12
START_TRIES = 2
TRANSISTOR_CYCLES = 10

# The settling run lasts four slow time constants of the corner's linear loop,
# or longer where that loop's own tail would still drift by a quarter of the
# lock_drift row over the run's last two microseconds.
SETTLE_TIME_CONSTANTS = 4
SETTLE_DRIFT = 0.25e-6
SETTLE_LIMIT = 10

# the whole transistor run, outside the sign-off
WHOLE_LENGTH = 9e-6

# The model deck enables its pump about 25 ns after time zero, so it runs this
# much longer to cover the settling run's length after enable.
MODEL_LEAD = 50e-9

# runs of the bench at once, each one ngspice process
JOBS = 3

# The settling run's models bound the steps across every edge of the reference
# and div, so elsewhere the steps are bounded only by this.
SETTLE_MAX_STEP = 1e-9

# divider model in the settling run, in VCO cycles: first cycle after release,
# phase at release, and the window in which the next cycle's modulus loads
RELEASE_COUNT = 31
RESTART_PHASE = 3
LOAD_WINDOW = (6, 14)

# the settling deck's restart ramp, whose middle is the model's release
RESTART_RAMP = 100e-12

# p moves between words over this time, halfway between two load windows
WORD_RAMP = 0.5e-9

# p before the first word, as the co-simulated modulator's outputs stay low
# until its first clock edge in the transistor run
FIRST_WORD = behavioural.FIRST_COUNT_MODULATOR - 16

# A divider edge is read from the model's phase between two points within this
# many VCO cycles of it. The model's phase is linear out to 4.
PHASE_SPAN = 3

# a modulus read from the model further than this from a whole number is undecided
COUNT_TOLERANCE = 0.01

# moduli that the modulator can set at this word
MODULI = (20, 28)

# p is read this long after its divclk edge, once it has settled
SAMPLE_DELAY = 3e-9

# the transistor run's stop before the pump's enable, and the reference's move
MEASURE_DELAY = 20e-9
RAMP = 20e-9
RAMP_LEAD = 0.1e-9
RAMP_MARGIN = 1e-9
RAMP_SLOPE = 0.8
RUN_MARGIN = 200e-9

# The free oscillator's period is fitted to its edges over this window before
# the enable, and each VCO edge is read through a line over this many edges on
# either side, because the divider's switching moves single edges by a
# picosecond in a pattern that the loop does not cause.
FREE_WINDOW = 20e-9
SMOOTH_EDGES = 12

# modulator cycles that set the lock point
LOCK_POINT_CYCLES = 100000

# the nodes of each deck
SETTLE_NODES = {"phase": "v(phase)", "modulus": "v(modulus)", "vctrl": "v(vctrl)"}
LOOP_NODES = {"div": "v(xloop.div)", "vco": "v(xloop.vcoclk)", "vctrl": "v(xloop.vctrl)"}
DETECTOR_NODES = ("v(xloop.up)", "v(xloop.dn)")


class LoopError(RuntimeError):
    pass


def progress(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def word_index(divclk, edge):
    """Modulator word that sets the divider cycle starting at edge, counted from reset.

    A word launched on the divclk edge after divider edge k sets the cycle from
    edge k + 1 to k + 2, so the cycle at edge counts the word of the divclk edge
    before the last one ahead of it."""
    index = int(np.count_nonzero(divclk < edge)) - 1
    if index < 0:
        raise LoopError("a divider cycle starts before the modulator's first word")
    return index


def lock_point(first):
    """Corrected phase error at which the loop settles, when word `first` sets the record's first cycle (s).

    The detector's mean error is zero in lock, so the corrected error settles at
    minus the mean of the pattern that is removed from it."""
    moduli = mash.moduli(NINT, FRAC, first + LOCK_POINT_CYCLES)[first:]
    drift = np.concatenate(([0.0], np.cumsum(moduli - RATIO)))
    return -float(np.mean(drift)) / (FREF * RATIO)


def pump_choice(band, path=pumptable.TABLE):
    """The pump code that the logic's table holds for a band."""
    try:
        codes = pumptable.read(path)
    except pumptable.PumpTableError as failure:
        raise LoopError(f"pump table: {failure}") from failure
    if band not in range(len(codes)):
        raise LoopError(f"band {band!r} is not one of the pump table's 0 to {len(codes) - 1}")
    return codes[band]


def settings(figures, band, vstart, gain, code):
    """Band, control voltage, oscillator gain, pump code and linear loop of the corner.

    The linear loop takes the pump's current at the code as the bias feeds it,
    and every filter value from the filter bench, whose C3 holds the varactors
    on vctrl."""
    values = loopgain.filter_values(figures)
    loop = linear.Loop(icp=loopgain.pump_current(figures, code), kvco=gain, n=RATIO, **values)
    return {"band": band, "vstart": vstart, "kvco": gain, "code": code}, loop


def settle_length(loop, step=0.25):
    """Length of the settling run after the pump is enabled (s).

    Four slow time constants of the linear loop, lengthened by a quarter of one
    at a time until the loop's own response to a START_ERROR step drifts by
    less than SETTLE_DRIFT over the last drift window."""
    tau = loop.slow_time_constant()
    length = SETTLE_TIME_CONSTANTS * tau
    while length <= SETTLE_LIMIT * tau:
        times = length - np.arange(measurement.DRIFT_WINDOW * FREF + 1)[::-1] / FREF
        errors = loop.phase_error_step(times, START_ERROR)
        if abs(measurement.settling(times, errors, 1 / FREF).drift) < SETTLE_DRIFT:
            return float(length)
        length += step * tau
    raise LoopError(f"the linear loop still drifts after {SETTLE_LIMIT} slow time constants")


def cycle_moduli(count):
    """Modulus of each of the first count divider cycles after the model's release.

    The first cycle counts FIRST_WORD, and cycle j after it the word launched
    after divider edge j - 1."""
    if count < 1 or int(count) != count:
        raise LoopError(f"{count!r} divider cycles, not a whole number of one or more")
    return np.concatenate(([16 + FIRST_WORD], mash.moduli(NINT, FRAC, int(count) - 1)))


def model_edges(release, frequency, count):
    """The first count divider edges of the model at a fixed frequency after its release (s)."""
    moduli = cycle_moduli(count - 1) if count > 1 else np.zeros(0)
    return release + (RELEASE_COUNT + np.concatenate(([0], np.cumsum(moduli)))) / frequency


def word_changes(release, frequency, count):
    """Times at which p moves to each of the modulator's first count words, and the words.

    Word j must hold through the load window after divider edge j, and the
    word before it through the window after edge j - 1, so it is changed
    halfway between the two windows of the free-running model's edges."""
    period = 1 / frequency
    edges = model_edges(release, frequency, count)
    before = np.concatenate(([release - RESTART_PHASE * period], edges[:-1]))
    times = (before + edges + (LOAD_WINDOW[0] + LOAD_WINDOW[1]) * period) / 2
    return times, mash.sequence(NINT, FRAC, count).p


def word_sources(times, words, vdd, nodes=("p3", "p2", "p1", "p0"), ramp=WORD_RAMP):
    """Netlist lines that drive p3 to p0 from FIRST_WORD to each word in turn, without breakpoints."""
    times = np.asarray(times, dtype=float)
    words = np.asarray(words, dtype=int)
    if times.size != words.size or times.size == 0 or np.any(np.diff(times) <= ramp):
        raise LoopError("word changes must be one a word, in order, further apart than the ramp")
    lines = []
    for bit, node in zip((3, 2, 1, 0), nodes):
        levels = (np.concatenate(([FIRST_WORD], words)) >> bit) & 1
        points = [(0.0, levels[0])]
        for time, old, new in zip(times, levels[:-1], levels[1:]):
            if new != old:
                points += [(time - ramp / 2, old), (time + ramp / 2, new)]

        # pwl extends its last segment, so the list ends on a flat one
        points.append((max(time for time, _ in points) + 1.0, levels[-1]))
        pairs = [f"{time:.15e}, {vdd * level:g}" for time, level in points]
        rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
        lines.append(f"bword{bit} {node} 0 v = pwl(time,\n+ " + ",\n+ ".join(rows) + ")")
    return "\n".join(lines) + "\n"


def deck(path, folder, params, words=None):
    """The deck's text, with the modulator's lines or, when given, its word sources beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    if words is None:
        lines = cosim.mash_lines("mash", NINT, FRAC, "divclk", "resetn", ["plogic3", "plogic2", "plogic1", "plogic0"])
        (folder / "mash.spice").write_text(lines.replace("$ROOT", str(spice.ROOT)))
    else:
        (folder / "words.spice").write_text(words)
    return spice.compose(path.read_text(), params={name: f"{float(value):.12g}" for name, value in params.items()})


def edges(wave, name, vdd, after=0.0):
    if name not in wave:
        raise LoopError(f"the run saved no {name}")
    found = waves.crossings(wave["time"], wave[name], vdd / 2, "rise")
    return found[found > after]


def simulate(path, folder, params, label, words=None):
    """Run a deck in its folder; return its vectors and the CPU seconds that ngspice took."""
    progress(f"{label} starts, {params['tstop'] * 1e6:.2f} us")
    before = cpu_seconds()
    spice.run(deck(path, folder, params, words), folder, "loop")
    cpu = cpu_seconds() - before
    progress(f"{label} took {cpu / 60:.1f} min of CPU")
    return spice.read_raw(folder / "loop.raw"), cpu


def settle_words(params, stop, vdd):
    """Word sources of a settling run to its stop, timed from the model's release."""
    release = params["trelease"] + RESTART_RAMP / 2
    times, words = word_changes(release, params["f0"], int(np.ceil((stop - release) * FREF * 1.2)) + 10)
    return word_sources(times, words, vdd)


def model_divider(wave, nodes):
    """Every divider edge of a settling run, read from the model's phase (s)."""
    if nodes["phase"] not in wave:
        raise LoopError(f"the run saved no {nodes['phase']}")
    return measurement.phase_edges(wave["time"], wave[nodes["phase"]], PHASE_SPAN)


def aligned(path, nodes, folder, params, vdd, label):
    """Parameters that start a run with its first compared edges at the lock point plus START_ERROR.

    A first run keeps the pump off, so the divider's edges do not depend on the
    reference, and the second run repeats them until the pump is enabled half a
    reference period before the first compared edges. The first run goes on for
    three reference cycles past those edges."""
    stop = params["trelease"] + (FIRST_EDGE + 5) / FREF
    wave, cpu = simulate(path, folder / "start", params | {"tstop": stop, "tenable": 1.0},
                         f"{label} with the pump off", settle_words(params, stop, vdd))
    div = model_divider(wave, nodes)
    ref = edges(wave, "v(ref_in)", vdd)
    if div.size <= FIRST_EDGE + 1:
        raise LoopError(f"{div.size} divider edges after restart, so the divider is not running")

    # cycle j after release counts the word launched after edge j - 1
    first = div[FIRST_EDGE]
    wanted = lock_point(FIRST_EDGE - 1) + START_ERROR
    shift = first - wanted - ref[np.argmin(np.abs(ref - first))]
    return params | {"tref": params["tref"] + shift, "tenable": first - 0.5 / FREF}, cpu


def started_near(start_error_ps, wanted=START_ERROR, tolerance=START_TOLERANCE):
    """Whether a settling run began within tolerance of its planned distance from the lock point."""
    if not np.isfinite(start_error_ps):
        raise LoopError(f"the settling run's start error reads {start_error_ps}")
    return abs(start_error_ps * 1e-12 - wanted) <= tolerance


def model_counts(time, modulus, div):
    """VCO cycles in each divider cycle, read from the model's modulus in the middle of the cycle."""
    div = np.asarray(div, dtype=float)
    if div.size < 2:
        raise LoopError(f"{div.size} divider edges, too few for a whole cycle")
    values = np.interp((div[:-1] + div[1:]) / 2, time, modulus)
    counts = np.round(values)
    far = np.flatnonzero(np.abs(values - counts) > COUNT_TOLERANCE)
    if far.size:
        raise LoopError(f"the cycle from {div[far[0]]:.4e} s reads a modulus of {values[far[0]]:.4f}, "
                        "not a whole number")
    outside = np.flatnonzero((counts < MODULI[0]) | (counts > MODULI[1]))
    if outside.size:
        raise LoopError(f"the cycle from {div[outside[0]]:.4e} s counts {counts[outside[0]]:.0f}, "
                        f"outside the modulator's {MODULI[0]} to {MODULI[1]}")
    return counts.astype(int)


def cycles(wave, nodes, vdd, enable):
    """Phase errors, VCO counts and set moduli of every divider cycle after the pump is enabled.

    The settling run's model has no divclk, so its set moduli are the
    modulator's pattern, counted in divider cycles from the model's release."""
    time = wave["time"]
    ref = edges(wave, "v(ref_in)", vdd, enable - 0.5 / FREF)
    if "phase" in nodes:
        if nodes["modulus"] not in wave:
            raise LoopError(f"the run saved no {nodes['modulus']}")
        everything = model_divider(wave, nodes)
        before = int(np.count_nonzero(everything <= enable))
        div = everything[before:]
        ref_times, errors = measurement.phase_errors(ref, div)
        counts = model_counts(time, wave[nodes["modulus"]], div)
        moduli = cycle_moduli(before + counts.size)[before:]
    else:
        div = edges(wave, nodes["div"], vdd, enable)
        divclk = edges(wave, "v(divclk)", vdd)
        ref_times, errors = measurement.phase_errors(ref, div)
        if "modulus" in nodes:
            if nodes["modulus"] not in wave:
                raise LoopError(f"the run saved no {nodes['modulus']}")
            counts = model_counts(time, wave[nodes["modulus"]], div)
        else:
            counts = measurement.cycle_counts(edges(wave, nodes["vco"], vdd), div)

        # the word launched after the divider edge before a cycle's start sets that cycle
        loads = np.array([divclk[np.count_nonzero(divclk < edge) - 1] for edge in div[:-1]])
        if loads[0] > div[0] or np.any(np.diff(loads) <= 0):
            raise LoopError("the divclk edges do not follow the divider edges one to one")
        moduli = measurement.moduli_from_p(time, wave["v(p3)"], wave["v(p2)"], wave["v(p1)"], wave["v(p0)"],
                                           loads + SAMPLE_DELAY, vdd)

    corrected = measurement.remove_pattern(errors, counts, RATIO, 1 / (FREF * RATIO))
    return ref_times, corrected, counts, moduli


def settling(wave, vdd, enable, nodes=SETTLE_NODES):
    """Lock figures of a run long enough to settle, and its response from its final value."""
    ref_times, corrected, counts, moduli = cycles(wave, nodes, vdd, enable)
    settled = measurement.settling(ref_times, corrected, 1 / FREF)
    response = corrected - settled.final
    return {
        "lock_error_ps": settled.lock_error * 1e12,
        "lock_drift_ppm": abs(settled.drift_ppm),
        "lock_wander_ps": settled.wander * 1e12,
        "settle_drift_ppm": settled.drift_ppm,
        "settle_count_errors": measurement.count_errors(counts, moduli),
        "settle_cycles": int(counts.size),
        "settle_final_error_ps": settled.final * 1e12,
        "settle_start_error_ps": response[0] * 1e12,
    }, (ref_times, response)


def free_period(vco, before, window=FREE_WINDOW):
    """VCO period fitted to its edges over the window that ends at `before` (s)."""
    inside = np.flatnonzero((vco > before - window) & (vco <= before))
    if inside.size < 3:
        raise LoopError(f"{inside.size} VCO edges in the {window * 1e9:g} ns before {before:.4e} s")
    return float(np.polyfit(inside, vco[inside], 1)[0])


def smoothed(vco, index, half=SMOOTH_EDGES):
    """VCO edge times at the given indices, each the mean of the edges within half on either side (s)."""
    index = np.asarray(index, dtype=int)
    if index.size == 0 or index.min() < half or index.max() + half >= vco.size:
        raise LoopError("the VCO edges do not reach far enough around the divider edges to smooth them")
    sums = np.concatenate(([0.0], np.cumsum(vco - vco[0])))
    return vco[0] + (sums[index + half + 1] - sums[index - half]) / (2 * half + 1)


def ramp_share(time, start, length=RAMP):
    """Share of the reference's shift applied at a time, as the deck's ramp gives it."""
    x = np.clip((np.asarray(time, dtype=float) - start) / length, 0.0, 1.0)
    return x * x * (3 - 2 * x)


def reference_edges(delay, shift, ramp_start, begin, end, period=1 / FREF):
    """Rising reference edges from begin to end while the deck ramps its phase by shift (s)."""
    def phase(time):
        return time - delay - shift * ramp_share(time, ramp_start)

    cycles = np.arange(np.ceil(phase(begin) / period), np.floor(phase(end) / period) + 1)
    low = np.full(cycles.size, float(begin))
    high = np.full(cycles.size, float(end))
    for _ in range(60):
        middle = (low + high) / 2
        later = phase(middle) >= cycles * period
        high = np.where(later, middle, high)
        low = np.where(later, low, middle)
    return high


def detector_state(state, ref, div):
    """State of the tri-state detector after the given edges, from `state` (1 up, -1 down, 0 idle)."""
    steps = sorted([(time, 1) for time in ref] + [(time, -1) for time in div])
    for _, step in steps:
        state = max(-1, min(1, state + step))
    return state


def alignment(wave, plan, nodes=LOOP_NODES):
    """Reference shift and pump enable that start the compared edges at the lock point plus plan["error"].

    The run has stopped at plan["stop"] with the pump off. The divider's next
    edges are predicted from its last one with the VCO's period and the
    modulator's words, and the first compared edge is the first whose
    reference edge before it falls after the ramp."""
    vdd, stop, period = plan["vdd"], plan["stop"], 1 / FREF
    time = wave["time"]
    if time[-1] < stop - 1e-12:
        raise LoopError(f"the start ends at {time[-1]:.4e} s, before its stop at {stop:.4e} s")
    div = edges(wave, nodes["div"], vdd, plan["trelease"])
    divclk = edges(wave, "v(divclk)", vdd, plan["trelease"] - plan["resetlead"])
    vco = edges(wave, nodes["vco"], vdd)
    if div.size == 0:
        raise LoopError("no divider edge between restart and the stop, so the divider is not running")

    # words of the cycles from the last divider edge on
    last = div[-1]
    word = int(np.count_nonzero(divclk < last)) - 1
    bits = [wave[name] for name in ("v(p3)", "v(p2)", "v(p1)", "v(p0)")]
    present = measurement.moduli_from_p(time, *bits, [last - SAMPLE_DELAY], vdd)[0]
    pattern = mash.moduli(NINT, FRAC, word + 20)
    if word >= 0 and present != pattern[word]:
        raise LoopError(f"the divider's cycle at {last:.4e} s has modulus {present}, not the modulator's {pattern[word]}")
    launched = divclk[(divclk > last) & (divclk + SAMPLE_DELAY < stop)]
    if launched.size and measurement.moduli_from_p(time, *bits, launched[:1] + SAMPLE_DELAY, vdd)[0] != pattern[word + 1]:
        raise LoopError("the word launched after the last divider edge differs from the modulator's pattern")

    # predicted edges, and the first compared edge after the ramp
    vco_period = free_period(vco, stop)
    moduli = np.concatenate(([present], pattern[word + 1:word + 12]))
    predicted = last + vco_period * np.cumsum(moduli)
    ramp_start = stop + RAMP_LEAD
    for ahead, edge in enumerate(predicted, start=1):
        wanted = lock_point(word + ahead) + plan["error"]
        if edge - wanted - period >= ramp_start + RAMP + RAMP_MARGIN:
            break
    else:
        raise LoopError("no predicted divider edge falls after the reference's ramp")
    enable = edge - period / 2

    # the shift that leaves the detector idle at the enable, smallest first
    up, down = (np.interp(stop, time, wave[name]) > vdd / 2 for name in DETECTOR_NODES)
    state = int(up) - int(down)
    offset = (edge - wanted - plan["tref"]) % period
    shifts = sorted((offset + k * period for k in (-2, -1, 0, 1)), key=abs)
    for shift in shifts:
        if 1.5 * abs(shift) / RAMP >= RAMP_SLOPE:
            continue
        ref = reference_edges(plan["tref"], shift, ramp_start, stop, enable)
        if detector_state(state, ref, predicted[:ahead - 1]) == 0:
            break
    else:
        raise LoopError("no reference shift within the ramp's slope leaves the detector idle at the enable")

    # The run ends 0.8 of a period after a reference edge, so every divider edge
    # before the end has its reference edge and the VCO edges that smooth it.
    # At 0.6 the last divider edge at ff, 0.77 ns behind its reference edge,
    # had one VCO edge too few after it.
    end = edge - wanted + (round(plan["length"] / period) + 0.8) * period
    return {"stop": stop, "shift": shift, "ramp_start": ramp_start, "enable": enable, "first": edge,
            "word": word + ahead, "wanted": wanted, "vco_period": vco_period, "end": end,
            "trelease": plan["trelease"], "resetlead": plan["resetlead"]}


def script(start):
    """ngspice commands that apply an alignment before the run resumes."""
    return "\n".join(["*ng_script",
                      f"alter vrefshift dc = {start['shift'] * 1e9:.9f}",
                      f"alter vrampstart dc = {start['ramp_start'] * 1e9:.9f}",
                      f"alter vpumpat dc = {start['enable'] * 1e9:.9f}",
                      f"let finish = {start['end']:.12e}"]) + "\n"


def align(folder):
    """Called by ngspice at the stop: write the script that aligns the run, or one that ends it."""
    folder = Path(folder)
    try:
        plan = json.loads((folder / "plan.json").read_text())
        start = alignment(spice.read_raw(folder / "start.raw"), plan)
    except (OSError, ValueError, KeyError, LoopError, spice.SpiceError, waves.WaveError) as failure:
        reason = "".join(c if c.isalnum() or c in " .,-" else " " for c in str(failure))
        (folder / "aligned.json").write_text(json.dumps({"error": str(failure)}))
        (folder / "align.script").write_text(f"*ng_script\necho Error: the run was not aligned, {reason}\nquit\n")
        return 1
    (folder / "aligned.json").write_text(json.dumps(start))
    (folder / "align.script").write_text(script(start))
    return 0


def started(folder, params, vdd, length, label):
    """One transistor run, stopped before the pump's enable, aligned, and resumed for `length` past it."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("aligned.json", "align.script", "start.raw", "loop.raw"):
        (folder / name).unlink(missing_ok=True)
    stop = params["trelease"] + MEASURE_DELAY
    plan = {"vdd": vdd, "stop": stop, "trelease": params["trelease"], "resetlead": params["resetlead"],
            "tref": params["tref"], "error": START_ERROR, "length": length}
    (folder / "plan.json").write_text(json.dumps(plan))
    wave, cpu = simulate(LOOP_DECK, folder, params | {"vdd": vdd, "tmeasure": stop, "tramp": RAMP,
                                                      "tstop": stop + RUN_MARGIN + length}, label)
    start = json.loads((folder / "aligned.json").read_text())
    if "error" in start:
        raise LoopError(f"the run was not aligned: {start['error']}")
    # ngspice's stop can leave the last point up to a step short of the finish that the script sets
    if wave["time"][-1] < start["end"] - params["tstep"]:
        raise LoopError(f"the run ends at {wave['time'][-1]:.6e} s, more than a step before {start['end']:.6e} s")
    return start, wave, cpu


def free_oscillator(vco, enable):
    """Offset of the free oscillator from the locked frequency before the enable, and its drift
    over the last window (ppm)."""
    period = free_period(vco, enable)
    earlier = free_period(vco, enable - FREE_WINDOW)
    return (1 / (period * FREF * RATIO) - 1) * 1e6, (earlier / period - 1) * 1e6


def control_pull(wave, times, enable, kvco, node=LOOP_NODES["vctrl"]):
    """How far the control voltage's change since the enable has moved the VCO's edges by each time (s).

    It is kvco / f0 times the integral of vctrl less its mean over the window
    before the enable, from times[0]. A positive value is an earlier edge."""
    time = wave["time"]
    vctrl = wave[node]
    before = (time >= enable - FREE_WINDOW) & (time <= enable)
    if np.count_nonzero(before) < 3:
        raise LoopError("too few points of vctrl before the enable to take its level")
    level = np.trapezoid(vctrl[before], time[before]) / (time[before][-1] - time[before][0])
    integral = np.concatenate(([0.0], np.cumsum((vctrl[1:] + vctrl[:-1] - 2 * level) / 2 * np.diff(time))))
    at = np.interp(times, time, integral)
    return kvco / (FREF * RATIO) * (at - at[0])


def transistor(wave, vdd, start, kvco, nodes=LOOP_NODES):
    """Counts, correction and power over the short run on transistors.

    The correction is read from the control voltage, as the phase that its
    change since the enable has pulled the VCO's edges toward the lock point.
    The free oscillator keeps drifting after start-up by about as much over
    ten cycles, so the phase against its extrapolated free run is given
    beside it and not judged."""
    enable = start["enable"]
    ref_times, corrected, counts, moduli = cycles(wave, nodes, vdd, enable)
    if counts.size < TRANSISTOR_CYCLES:
        raise LoopError(f"{counts.size} divider cycles on transistors, fewer than {TRANSISTOR_CYCLES}")
    div = edges(wave, nodes["div"], vdd, enable)[:corrected.size]
    divclk = edges(wave, "v(divclk)", vdd, start["trelease"] - start["resetlead"])
    start_error = corrected[0] - lock_point(word_index(divclk, div[0]))
    if not started_near(start_error * 1e12):
        raise LoopError(f"the run started {start_error * 1e12:.1f} ps from the lock point, "
                        f"not {START_ERROR * 1e12:g} ps")
    if not (np.isfinite(kvco) and kvco > 0):
        raise LoopError(f"the oscillator's gain reads {kvco}, not a positive number")

    # pull through vctrl, and the phase against the free oscillator's extrapolation
    pulled = control_pull(wave, div, enable, kvco, nodes["vctrl"]) * np.sign(START_ERROR)
    vco = edges(wave, nodes["vco"], vdd)
    index = np.searchsorted(vco, div)
    index = index[index + SMOOTH_EDGES < vco.size]
    if index.size <= TRANSISTOR_CYCLES:
        raise LoopError(f"{index.size} divider edges with VCO edges around them, fewer than {TRANSISTOR_CYCLES + 1}")
    actual = smoothed(vco, index)
    free = free_period(vco, enable) * (index - index[0])
    phase = (free - (actual - actual[0])) * np.sign(START_ERROR)
    offset, drift = free_oscillator(vco, enable)

    stop = ref_times[0] + np.floor((ref_times[-1] - ref_times[0]) * FREF + 1e-6) / FREF
    return {
        "count_errors": measurement.count_errors(counts, moduli),
        "loop_cycles": int(counts.size),
        "loop_correction_ps": float(np.mean(pulled[-3:])) * 1e12,
        "loop_phase_correction_ps": float(np.mean(phase[-3:])) * 1e12,
        "loop_start_error_ps": float(start_error) * 1e12,
        "loop_free_offset_ppm": offset,
        "loop_free_drift_ppm": drift,
        "power_mw": measurement.power_mw(wave["time"], wave["i(vsupply)"], vdd, ref_times[0], stop),
    }


def corner(folder):
    """The corner's supply, the block figures that set the runs, and what they choose.

    The runs need the filter's values, the pump's reference from the bias, the
    oscillator at the band that the search ends on and the pump's current at
    the table's code for that band, so each block bench runs only that part."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    progress("block benches start")
    folder = Path(folder) / "blocks"
    try:
        figures = lf.measure(folder / "lf", sequence=False) | bias.pump_reference(folder / "bias")
        oscillator = vco.lock_setting(folder / "vco", FREF * RATIO, vdd)
        band, vstart, gain = oscillator["band"], oscillator["vctrl"], oscillator["kvco"]
        figures["vctrl_cap_ff"] = oscillator["vctrl_cap_ff"]
        code = pump_choice(band)
        figures |= cp.normal_currents(folder / "cp", code)
    except (lf.FilterError, bias.BenchError, vco.TableError, cp.PumpError) as failure:
        raise LoopError(f"block benches: {failure}") from failure
    return (vdd, figures) + settings(figures, band, vstart, gain, code)


def settle_run(folder, vdd, figures, chosen, length):
    """The settling run: figures, response, vctrl for the plot, CPU seconds."""
    params = {"code": chosen["code"], "vstart": chosen["vstart"], "tref": TREF, "trelease": RELEASE,
              "f0": FREF * RATIO, "kvco": chosen["kvco"],
              "cvctrl": figures["vctrl_cap_ff"] * 1e-15, "tmax": SETTLE_MAX_STEP, "vdd": vdd}
    # The divider's first cycles after restart have not repeated from one run to the next every
    # time, which leaves the settling run nanoseconds from its planned start, so such a run is
    # aligned and made again.
    cpu = 0.0
    for attempt in range(START_TRIES):
        start, start_cpu = aligned(SETTLE_DECK, SETTLE_NODES, folder, params, vdd, "settling run")
        stop = start["tenable"] + length
        wave, run_cpu = simulate(SETTLE_DECK, folder, start | {"tstop": stop}, "settling run",
                                 settle_words(start, stop, vdd))
        cpu += start_cpu + run_cpu
        found, (times, response) = settling(wave, vdd, start["tenable"])
        if started_near(found["settle_start_error_ps"]):
            break
    found["settle_starts"] = attempt + 1
    enable = start["tenable"]
    return found, (times - enable, response), (wave["time"] - enable, wave[SETTLE_NODES["vctrl"]]), cpu


def transistor_run(folder, vdd, chosen):
    """The ten-cycle run on transistors: figures and CPU seconds."""
    params = {"code": chosen["code"], "vstart": chosen["vstart"], "tref": TREF, "resetlead": RESET_LEAD,
              "band": chosen["band"], "tstep": vco.STEP, "trelease": TRANSISTOR_RELEASE}
    start, wave, cpu = started(folder, params, vdd, TRANSISTOR_CYCLES / FREF, "transistor run")
    return transistor(wave, vdd, start, chosen["kvco"]), cpu


def model_settings(chosen, loop, vdd, length):
    """The behavioural loop with the corner's figures, started START_ERROR from its lock point."""
    return behavioural.Settings(
        vdd=vdd, fref=FREF, nint=NINT, frac=FRAC, f0=FREF * RATIO, kvco=chosen["kvco"], v0=chosen["vstart"],
        icp=loop.icp, r1=loop.r1, c1=loop.c1, c2=loop.c2, r3=loop.r3, c3=loop.c3,
        offset=START_ERROR, from_lock_point=True, tstop=length + MODEL_LEAD)


def model_run(folder, settings):
    """The model run: figures, response from its own final value, CPU seconds."""
    progress(f"model run starts, {settings.tstop * 1e6:.2f} us")
    vectors, cpu = behavioural.simulate(folder, settings)
    progress(f"model run took {cpu / 60:.1f} min of CPU")
    times, corrected, counts, moduli = behavioural.corrected_errors(vectors, settings)
    settled = measurement.settling(times, corrected, 1 / FREF)
    response = corrected - settled.final
    return {
        "model_lock_error_ps": settled.lock_error * 1e12,
        "model_drift_ppm": settled.drift_ppm,
        "model_start_error_ps": float(response[0]) * 1e12,
        "model_count_errors": measurement.count_errors(counts, moduli),
    }, response, cpu


def jobs():
    """Runs at once, from LOOP_JOBS when set, to share a machine."""
    text = os.environ.get("LOOP_JOBS", str(JOBS))
    if not text.isdigit() or not 1 <= int(text) <= JOBS:
        raise LoopError(f"LOOP_JOBS is {text!r}, not a whole number from 1 to {JOBS}")
    return int(text)


def in_parallel(runs, count):
    """Each run's result by its label, with every run in its own process and at most count at once.

    A run that fails fails the whole call, with that run's own message."""
    context = multiprocessing.get_context("spawn")
    results, failures = {}, []
    with ProcessPoolExecutor(max_workers=min(count, len(runs)), mp_context=context) as pool:
        futures = {label: pool.submit(function, *arguments) for label, (function, arguments) in runs.items()}
        for label, future in futures.items():
            # a failure of any kind, a crashed worker included, is reported against its run
            try:
                results[label] = future.result()
            except Exception as failure:
                failures.append(f"{label}: {type(failure).__name__}: {failure}")
    if failures:
        raise LoopError("; ".join(failures))
    return results


def measure(folder):
    folder = Path(folder).resolve()
    count = jobs()
    vdd, figures, chosen, loop = corner(folder)
    length = settle_length(loop)
    behavioural.build()

    began = clock.monotonic()
    progress(f"settling, transistor and model runs start, {count} at a time")
    results = in_parallel({
        "settling run": (settle_run, (folder / "settle", vdd, figures, chosen, length)),
        "transistor run": (transistor_run, (folder / "transistor", vdd, chosen)),
        "model run": (model_run, (folder / "model", model_settings(chosen, loop, vdd, length))),
    }, count)
    progress(f"the three runs took {(clock.monotonic() - began) / 60:.1f} min")

    found, (times, response), (time, vctrl), settle_cpu = results["settling run"]
    counted, transistor_cpu = results["transistor run"]
    model, model_response, model_cpu = results["model run"]
    model["model_error_pct"] = 100 * measurement.response_difference(response, model_response)
    plot(folder / "lock.png", times, response, time, vctrl, model_response)

    return figures | found | counted | model | {
        "loop_band": chosen["band"], "loop_pump_code": chosen["code"], "loop_vstart_v": chosen["vstart"],
        "loop_kvco_mhz_per_v": chosen["kvco"] / 1e6, "loop_pump_ua": loop.icp * 1e6,
        "loop_slow_tau_us": loop.slow_time_constant() * 1e6, "settle_length_us": length * 1e6,
        "settle_cpu_min": settle_cpu / 60, "transistor_cpu_min": transistor_cpu / 60, "model_cpu_min": model_cpu / 60,
    }


def whole(folder):
    """The whole loop on transistors until it has settled, outside the CPU budget of the sign-off."""
    folder = Path(folder).resolve()
    vdd, _, chosen, loop = corner(folder)
    params = {"code": chosen["code"], "vstart": chosen["vstart"], "band": chosen["band"], "tref": TREF,
              "trelease": TRANSISTOR_RELEASE, "resetlead": RESET_LEAD, "tstep": vco.STEP}
    start, wave, cpu = started(folder / "whole", params, vdd, WHOLE_LENGTH, "whole run")
    enable = start["enable"]
    found, (times, errors) = settling(wave, vdd, enable, LOOP_NODES)
    found["power_mw"] = measurement.power_mw(wave["time"], wave["i(vsupply)"], vdd,
                                             times[-1] - measurement.FINAL_WINDOW, times[-1])
    found["free_offset_ppm"], found["free_drift_ppm"] = free_oscillator(edges(wave, LOOP_NODES["vco"], vdd), enable)
    plot(folder / "lock_whole.png", times - enable, errors, wave["time"] - enable, wave[LOOP_NODES["vctrl"]],
         label="whole loop on transistors")
    return {"whole_" + name.removeprefix("settle_"): value for name, value in found.items()} | {
        "whole_cpu_min": cpu / 60, "loop_pump_code": chosen["code"], "loop_band": chosen["band"]}


def plot(path, times, errors, time, vctrl, model=None, label="settling run"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(times * 1e6, errors * 1e12, ".-", markersize=2, linewidth=0.8, label=label)
    if model is not None:
        count = min(model.size, times.size)
        top.plot(times[:count] * 1e6, model[:count] * errors[0] / model[0] * 1e12, linewidth=0.8,
                 label="model, scaled to the same start")
    top.legend(fontsize=8)
    top.axhline(20, color="grey", linewidth=0.6, linestyle="--")
    top.axhline(-20, color="grey", linewidth=0.6, linestyle="--")
    top.set_ylabel("phase error from final (ps)")
    top.grid(linewidth=0.3)
    bottom.plot(time * 1e6, vctrl, linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after the pump is enabled (us)")
    bottom.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


if __name__ == "__main__":
    failures = (spice.SpiceError, measurement.MeasureError, waves.WaveError, LoopError,
                behavioural.ModelError, linear.LoopError, loopgain.LoopGainError)
    if sys.argv[1:] == ["--align"]:
        sys.exit(align(Path.cwd()))
    sys.exit(run("loop", whole if sys.argv[1:] == ["--whole"] else measure, failures))
