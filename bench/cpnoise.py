"""Pump noise in its on state, and its share in the loop once gated by the detector's pulses."""

import sys
from pathlib import Path

import numpy as np

from bench import run
from model import spice

DECK = Path(__file__).with_name("cpnoise.cir")
FREF = 100e6


class PumpNoiseError(ValueError):
    pass


def spectrum(folder, code, vout):
    """One-sided density of the pump's output current (A^2/Hz) against frequency, both asserted."""
    folder = Path(folder)
    text = spice.compose(DECK.read_text(), params={"code": code, "vout": f"{vout:.6f}"})
    spice.run(text, folder, "cpnoise")
    vectors = spice.read_raw(folder / "cpnoise.raw")
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise PumpNoiseError(f"{folder}: the run holds no noise spectrum")
    frequency, density = vectors["frequency"], vectors["onoise_spectrum"] ** 2
    if frequency.size < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise PumpNoiseError(f"{folder}: the noise spectrum is empty or not a number")
    return frequency, density


def gated(frequency, density, duty, offsets, fref=FREF, harmonics=2000):
    """Density at the offsets of noise that reaches out for a share `duty` of every reference period.

    The pulse train's harmonic k has weight duty * sinc(k * duty), so the gated
    density is duty^2 S(f) plus 2 duty^2 sinc^2(k duty) S(k fref) summed over k,
    the density taken as flat near each harmonic and as its last value beyond
    the sweep. White noise comes out as duty S and slow noise as duty^2 S.
    The pump is taken as stationary while it is on."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if not 0 < duty < 1:
        raise PumpNoiseError(f"a duty of {duty!r} lies outside (0, 1)")
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise PumpNoiseError("frequency must rise, with one density at each")
    if np.any(density <= 0) or np.any(offsets <= 0):
        raise PumpNoiseError("densities and offsets must be positive")

    def at(points):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))

    order = np.arange(1, harmonics + 1)
    folded = 2 * duty ** 2 * np.sum(np.sinc(order * duty) ** 2 * at(order * fref))
    # the sinc's tail beyond the last harmonic, where sinc^2 averages 1 / (2 pi^2 k^2 duty^2)
    folded += density[-1] / (np.pi ** 2 * harmonics)
    return duty ** 2 * at(offsets) + folded


def duty(overlap, lateness, fref=FREF):
    """Share of each period in which the pump's sources reach out.

    Both sources are on for the detector's reset overlap, and one of them for
    the divider edge's distance from the reference edge, which the modulator
    moves; on average each is on for half of that."""
    lateness = np.asarray(lateness, dtype=float)
    if not overlap > 0 or lateness.size == 0 or not np.all(np.isfinite(lateness)):
        raise PumpNoiseError("the overlap must be positive and the lateness a list of numbers")
    return (overlap + np.mean(np.abs(lateness)) / 2) * fref


def _standalone(folder):
    frequency, density = spectrum(folder, 5, 0.9)
    return {"cp_noise_1mhz_pa": float(np.sqrt(np.interp(1e6, frequency, density))) * 1e12}


if __name__ == "__main__":
    sys.exit(run("cpnoise", _standalone, (spice.SpiceError, PumpNoiseError)))
