"""The loop's phase noise budget: every source through its own transfer to the output, integrated to jitter.

Every figure here is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the sources come from .noise at bias
points and from simulated sensitivities. Densities are L(f), single sideband
in rad^2/Hz at the output, and a variance in rad^2 is twice their integral
over the band."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import cpnoise, vco, vconoise
from model import linear, loopgain, mash, pumptable, spice

BAND = (10e3, 50e6)
POINTS = 2001
FREF = 100e6
REFERENCE_FLOOR_DBC = -150.0
TARGETS = (2.34e9, 2.40e9, 2.46e9)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LATENESS_CYCLES = 4096
WARMUP = 1024
SOURCES = ("vco", "pump", "reference", "filter", "modulator")

LIMIT_CYCLE_WORDS = (2**23, 2**22, 2**20, 2**16, 2**12)
LIMIT_CYCLE_CYCLES = 2**18
LIMIT_CYCLE_FLOOR = 10e3


class BudgetError(ValueError):
    pass


def offsets(band=BAND, points=POINTS):
    return np.geomspace(band[0], band[1], points)


def variance(offset, density):
    """Integrated phase variance (rad^2) of a single-sideband density over its offsets."""
    offset = np.asarray(offset, dtype=float)
    density = np.asarray(density, dtype=float)
    if offset.shape != density.shape or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise BudgetError("offsets must rise, with one density at each")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("a density is negative or not a number")
    return float(2 * np.trapezoid(density * offset, np.log(offset)))


def jitter_ps(phase_variance, carrier):
    if not (phase_variance >= 0 and carrier > 0):
        raise BudgetError("the variance must not be negative and the carrier must be positive")
    return math.sqrt(phase_variance) / (2 * math.pi * carrier) * 1e12


# transfers of the loop

def output_transfer(loop, offset):
    """Output phase over a phase at the detector's input, N in band."""
    return np.abs(loop.closed_loop(offset)) ** 2


def error_transfer(loop, offset):
    """Output phase over a phase added after the oscillator."""
    return np.abs(loop.error_transfer(offset)) ** 2


def resistor_transfers(loop, offset):
    """vctrl over the thermal voltage of R1 and of R3, with the pump's output open.

    R1's voltage drives its own branch against C2 and R3-C3, and R3's drives
    C3 against C2 and the R1-C1 branch."""
    s = 2j * np.pi * np.asarray(offset, dtype=float)
    branch = loop.r1 + 1 / (s * loop.c1)
    output = loop.r3 + 1 / (s * loop.c3)
    node = 1 / (1 + branch * (s * loop.c2 + 1 / output))
    r1 = node / (1 + s * loop.r3 * loop.c3)
    pump_node = 1 / (s * loop.c2 + 1 / branch)
    r3 = (1 / (s * loop.c3)) / (1 / (s * loop.c3) + loop.r3 + pump_node)
    return np.abs(r1) ** 2, np.abs(r3) ** 2


# sources at the output

def vco_term(loop, offset, noise):
    return noise.density(offset) * error_transfer(loop, offset)


def reference_term(loop, offset, floor_dbc=REFERENCE_FLOOR_DBC):
    return 10 ** (floor_dbc / 10) * output_transfer(loop, offset)


def pump_term(loop, offset, current):
    """current is the gated one-sided density of the pump's output current (A^2/Hz)."""
    return current / 2 * (2 * np.pi / loop.icp) ** 2 * output_transfer(loop, offset)


def filter_term(loop, offset, temperature):
    """R1 and R3 as thermal voltages, through vctrl and the oscillator's gain, the loop closed."""
    if not temperature > 0:
        raise BudgetError("the temperature must be in kelvin and positive")
    offset = np.asarray(offset, dtype=float)
    through_r1, through_r3 = resistor_transfers(loop, offset)
    voltage = 4 * BOLTZMANN * temperature * (loop.r1 * through_r1 + loop.r3 * through_r3)
    return voltage / 2 * (loop.kvco / offset) ** 2 * error_transfer(loop, offset)


def modulator_term(loop, offset):
    """Equation 14 of "A Multiple Modulator Fractional Divider" (Miller and Conley) for m = 3."""
    return mash.noise_psd(offset, FREF, 3) * output_transfer(loop, offset) / loop.n ** 2


def terms(loop, offset, vco_noise, pump_current, temperature):
    return {
        "vco": vco_term(loop, offset, vco_noise),
        "pump": pump_term(loop, offset, pump_current),
        "reference": reference_term(loop, offset),
        "filter": filter_term(loop, offset, temperature),
        "modulator": modulator_term(loop, offset),
    }


# the loop and its sources at one corner

def figure(figures, name):
    if name not in figures or not np.isfinite(figures[name]):
        raise BudgetError(f"the block benches gave no {name}")
    return float(figures[name])


@dataclass(frozen=True)
class LockPoint:
    target: float
    band: int
    vctrl: float
    code: int
    loop: linear.Loop


def lock_point(target, figures, table, vdd, codes):
    band, vctrl = vco.preset(table, target, vdd)
    code = codes[band]
    loop = linear.Loop(icp=loopgain.pump_currents(figures)[code], kvco=vco.kvco(table, band, vctrl),
                       n=target / FREF, **loopgain.filter_values(figures))
    return LockPoint(target, band, vctrl, code, loop)


def lateness(n, cycles=LATENESS_CYCLES, warmup=WARMUP):
    """Divider edge against the reference edge (s) over the modulator's pattern, at ratio n, locked."""
    nint = int(math.floor(n))
    word = mash.frac_word(n - nint)
    y = mash.sequence(nint, word, cycles + warmup).y[warmup:].astype(float)
    periods = np.cumsum(y - y.mean())
    return (periods - periods.mean()) / (n * FREF)


def budget(point, offset, vco_noise, pump_spectrum, overlap, temperature):
    frequency, density = pump_spectrum
    share = cpnoise.duty(overlap, lateness(point.loop.n))
    current = cpnoise.gated(frequency, density, share, offset)
    return terms(point.loop, offset, vco_noise.at_carrier(point.target), current, temperature), share


# limit cycle with the held bit cleared

def tone_dbc(phase, fref=FREF):
    """Level of every tone of a phase sequence sampled at fref, in dBc, single sideband, by frequency.

    The sequence loses its straight-line fit, then a Hann window; each bin is
    scaled as a tone on that bin, so that a tone of peak p rad reads (p/2)^2."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < 64 or not np.all(np.isfinite(phase)):
        raise BudgetError("the phase must be a sequence of 64 numbers or more")
    index = np.arange(phase.size)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    window = np.hanning(phase.size)
    peak = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    return np.fft.rfftfreq(phase.size, 1 / fref), (peak / 2) ** 2


def limit_cycle_spur(loop, word, held_bit, cycles=LIMIT_CYCLE_CYCLES, warmup=WARMUP):
    """Largest tone at the output from the modulator at nint 24 and a fraction word, and its offset.

    With no tone the largest bin of the noise is read, one bin being fref / cycles wide."""
    y = mash.sequence(24, word, cycles + warmup, held_bit).y[warmup:].astype(float)
    frequency, level = tone_dbc(2 * np.pi * np.cumsum(y - y.mean()))
    inside = frequency >= LIMIT_CYCLE_FLOOR
    at_output = level[inside] * output_transfer(loop, frequency[inside]) / loop.n ** 2
    worst = int(np.argmax(at_output))
    return 10 * np.log10(at_output[worst]), float(frequency[inside][worst])


# the blocks bench's step

def worst(results):
    """The result of largest jitter, its first element; the first of equals."""
    if not results:
        raise BudgetError("no lock target was budgeted")
    return max(results, key=lambda result: result[0])


def measure(folder, figures):
    """Noise figures at one corner, from the block benches' figures and the oscillator table in folder."""
    folder = Path(folder).resolve()
    header, _ = spice.corner_files()
    vdd, celsius = vconoise.supply(header)
    table = vco.read_table(folder / "vco" / "vco_table.csv")
    codes = pumptable.read()
    overlap = figure(figures, "pfd_reset_ps") * 1e-12

    vco_noise, found = vconoise.measure(folder / "noise" / "vco", table, vdd)
    grid = offsets()
    results = []
    for target in TARGETS:
        point = lock_point(target, figures, table, vdd, codes)
        spectrum = cpnoise.spectrum(folder / "noise" / f"cp{target / 1e9:.2f}", point.code, point.vctrl)
        densities, share = budget(point, grid, vco_noise, spectrum, overlap, celsius + KELVIN)
        parts = {name: variance(grid, density) for name, density in densities.items()}
        total = sum(parts.values())
        results.append((jitter_ps(total, target), point, densities, parts, share, spectrum))
    jitter, point, densities, parts, share, spectrum = worst(results)
    write_budget(folder / "noise" / "budget.csv", grid, densities)

    # the modulator runs at nint 24, so its loop is the one that locks 2.40 GHz
    integer = lock_point(2.40e9, figures, table, vdd, codes).loop
    spurs = [(limit_cycle_spur(integer, word, False), word) for word in LIMIT_CYCLE_WORDS]
    (cleared, offset), word = max(spurs, key=lambda spur: spur[0][0])
    held, _ = limit_cycle_spur(integer, word, True)

    found |= {
        "jitter_ps": jitter,
        "jitter_target_ghz": point.target / 1e9,
        "jitter_total_rad2": sum(parts.values()),
    }
    found |= {f"jitter_{name}_rad2": value for name, value in parts.items()}
    found |= {
        "jitter_pump_duty_pct": 100 * share,
        "cp_noise_1mhz_pa": float(np.sqrt(np.interp(1e6, *spectrum))) * 1e12,
        "limit_cycle_spur_dbc": cleared,
        "limit_cycle_spur_offset_mhz": offset / 1e6,
        "limit_cycle_word_log2": math.log2(word),
        "limit_cycle_spur_held_dbc": held,
    }
    return found


def write_budget(path, offset, densities):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz", *SOURCES])
        for index, value in enumerate(offset):
            writer.writerow([f"{value:.6g}", *(f"{densities[name][index]:.6e}" for name in SOURCES)])


def read_budget(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        heading = next(reader, None)
        if heading != ["offset_hz", *SOURCES]:
            raise BudgetError(f"{path}: expected the columns offset_hz, {', '.join(SOURCES)}")
        try:
            rows = np.array([[float(value) for value in row] for row in reader])
        except ValueError:
            raise BudgetError(f"{path}: a row is not numbers") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(SOURCES) + 1:
        raise BudgetError(f"{path}: holds no budget")
    return rows[:, 0], {name: rows[:, index + 1] for index, name in enumerate(SOURCES)}


def plot(path, offset, densities, caption):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure_, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=80)
    for name in SOURCES:
        axes.semilogx(offset, 10 * np.log10(densities[name]), label=name)
    axes.semilogx(offset, 10 * np.log10(sum(densities.values())), color="black", linestyle="--", label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(-180, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure_.text(0.01, 0.01, caption, fontsize=7)
    figure_.tight_layout(rect=(0, 0.04, 1, 1))
    figure_.savefig(path)
    pyplot.close(figure_)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m model.noise BLOCKS_RUN_FOLDER PNG")
    run, picture = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        grid, densities = read_budget(run / "noise" / "budget.csv")
    except (OSError, BudgetError) as failure:
        sys.exit(f"noise plot: {failure}")
    name = run.name
    plot(picture, grid, densities,
         f"Estimate from the model: blocks bench at {name}, worst lock target, python3 -m model.noise")
