"""Pump bench: current at every code, gear ratio, UP/DN matching over the window, power, lock ripple, disabled current, charge against phase."""

import sys
from pathlib import Path

import numpy as np

from bench import cpcurve, run
from model import spice

DECK = Path(__file__).with_name("cp.cir")
LOCK_DECK = Path(__file__).with_name("pfdcp.cir")
CODES = 16
STEP = 4 ** (1 / 15)
GEAR = 9
WINDOW_EDGE = 0.35
FREF = 1e8
LOCK_START, LOCK_STOP = 27e-9, 47e-9


class PumpError(ValueError):
    pass


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise PumpError(f"{name} is empty or not a list of numbers")
    if not np.all(np.isfinite(values)):
        raise PumpError(f"{name} holds a value that is not a number")
    return values


def worst_step_pct(currents, ratio=STEP):
    """Largest departure, in percent, of a step between successive codes from the ideal ratio."""
    currents = _finite(currents, "currents")
    if currents.size < 2 or np.any(currents <= 0):
        raise PumpError("a step needs two or more positive currents")
    steps = currents[1:] / currents[:-1]
    return float(np.max(np.abs(steps / ratio - 1))) * 100


def worst_mismatch_pct(up, dn):
    """Largest |up - dn| against their mean, in percent, over matching points."""
    up = _finite(up, "up currents")
    dn = _finite(dn, "dn currents")
    if up.shape != dn.shape:
        raise PumpError(f"{up.size} up currents against {dn.size} dn currents")
    mean = (up + dn) / 2
    if np.any(mean <= 0):
        raise PumpError("a current is not positive: check the signs")
    return float(np.max(np.abs(up - dn) / mean)) * 100


def largest_magnitude(currents):
    """Largest |I| of the currents that reach out, in amperes."""
    currents = _finite(currents, "currents")
    return float(np.max(np.abs(currents)))


def fourier_amplitude(time, value, frequency, start, stop):
    """Amplitude of the component at frequency over whole cycles from start, ending at or before stop."""
    time = _finite(time, "time")
    value = _finite(value, "value")
    if time.shape != value.shape or np.any(np.diff(time) < 0):
        raise PumpError("time and value must be equal and time must not run backwards")
    cycles = np.floor((stop - start) * frequency + 1e-9)
    if cycles < 1 or start < time[0] or start + cycles / frequency > time[-1] * (1 + 1e-12):
        raise PumpError("the record holds no whole cycle in the window")
    end = start + cycles / frequency
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    wave = np.interp(grid, time, value)
    phasor = np.trapezoid(wave * np.exp(-2j * np.pi * frequency * grid), grid)
    return float(2 * abs(phasor) / (end - start))


def reference_spur_dbc(ripple_v, kvco_hz_per_v, fref_hz=FREF):
    """Spur at fref of narrowband FM by a control ripple of amplitude ripple_v."""
    if not (ripple_v > 0 and kvco_hz_per_v > 0 and fref_hz > 0):
        raise PumpError("ripple, gain and reference frequency must be positive")
    return 20 * np.log10(kvco_hz_per_v * ripple_v / (2 * fref_hz))


LOCK_LEVELS = ("bottom", "vsearch", "top")


def lock_ripple_v(folder, levels=LOCK_LEVELS):
    """Largest reference-rate ripple of vctrl in lock over the deck's levels of the lock range.

    Runs the detector-pump-filter deck, whose last run at each level sits near the offset of zero
    net charge and is written to a raw file of that level's name."""
    folder = Path(folder)
    printed = spice.run(spice.compose(LOCK_DECK.read_text()), folder, "pfdcp")
    if "static_phase_error_ps" not in spice.figures(printed):
        raise PumpError("the lock deck printed no static phase error")
    return worst_ripple_v([spice.read_raw(folder / f"pfdcp-{level}.raw") for level in levels])


def worst_ripple_v(waves):
    """Largest reference-rate amplitude of vctrl over the lock deck's waves."""
    if not waves:
        raise PumpError("the lock deck left no level to read")
    return max(fourier_amplitude(wave["time"], wave["v(vctrl)"], FREF, LOCK_START, LOCK_STOP)
               for wave in waves)


def _ramp(folder, direction, gear, code):
    wave = spice.read_raw(Path(folder) / f"cp-{direction}-{gear}-{code}.raw")
    late = wave["time"] >= 1e-6
    current = wave["i(vout)"][late]
    return wave["v(out)"][late], current if direction == "up" else -current


def middle_current(out_up, up, out_dn, dn, vdd):
    """Mean of the up and dn currents with out at mid supply."""
    return (np.interp(vdd / 2, out_up, up) + np.interp(vdd / 2, out_dn, dn)) / 2


def normal_currents(folder, code=None):
    """The current at every code, or at one, gear off, from those codes' ramps alone."""
    if code is not None and code not in range(CODES):
        raise PumpError(f"code {code!r} is not one of 0 to {CODES - 1}")
    folder = Path(folder)
    for old in folder.glob("cp-*.raw"):
        old.unlink()
    params = {"single": -1 if code is None else code, "gears": 1}
    spice.run(spice.compose(DECK.read_text(), params=params), folder, "cp")
    vdd = float(spice.read_raw(folder / "cp-idle.raw")["v(vdd)"][0])
    found = {}
    for each in range(CODES) if code is None else (code,):
        current = middle_current(*_ramp(folder, "up", 0, each), *_ramp(folder, "dn", 0, each), vdd)
        found[f"cp_current_code{each}_ua"] = float(current) * 1e6
    return found


def measure(folder, curve=True, ripple=True):
    folder = Path(folder)
    spice.run(spice.compose(DECK.read_text()), folder, "cp")
    idle = spice.read_raw(folder / "cp-idle.raw")
    vdd = float(idle["v(vdd)"][0])
    window = np.linspace(WINDOW_EDGE, vdd - WINDOW_EDGE, 45)

    middle = {0: [], 1: []}
    matching = {0: [], 1: []}
    for gear in (0, 1):
        for code in range(CODES):
            out_up, up = _ramp(folder, "up", gear, code)
            out_dn, dn = _ramp(folder, "dn", gear, code)
            up_window = np.interp(window, out_up, up)
            dn_window = np.interp(window, out_dn, dn)
            matching[gear].append(worst_mismatch_pct(up_window, dn_window))
            middle[gear].append(middle_current(out_up, up, out_dn, dn, vdd))
    normal = np.array(middle[0])
    geared = np.array(middle[1])
    ratio = geared / normal

    supply = -float(idle["i(vdd)"][0])
    if supply <= 0:
        raise PumpError("the supply delivers no current: check the sign")
    disabled = [spice.read_raw(folder / f"cp-off-{direction}.raw")["i(vout)"][0] for direction in ("up", "dn")]
    found = {
        "cp_current_min_ua": float(np.min(normal)) * 1e6,
        "cp_current_max_ua": float(np.max(normal)) * 1e6,
        "cp_gear_current_min_ua": float(np.min(geared)) * 1e6,
        "cp_gear_current_max_ua": float(np.max(geared)) * 1e6,
        "cp_gear_ratio_min": float(np.min(ratio)),
        "cp_gear_ratio_max": float(np.max(ratio)),
        "cp_step_max_pct": worst_step_pct(normal),
        "cp_gear_step_max_pct": worst_step_pct(geared),
        "cp_mismatch_pct": max(matching[0]),
        "cp_gear_mismatch_pct": max(matching[1]),
        "cp_power_uw": supply * vdd * 1e6,
        "cp_off_current_na": largest_magnitude(disabled) * 1e9,
    } | {f"cp_current_code{code}_ua": float(current) * 1e6 for code, current in enumerate(normal)}
    if ripple:
        found["cp_ripple_uv"] = lock_ripple_v(folder / "lock") * 1e6
    return found | (cpcurve.measure(folder) if curve else {})


if __name__ == "__main__":
    sys.exit(run("cp", measure, (spice.SpiceError, PumpError, cpcurve.CurveError)))
