"""Converter bench: duty and full swing of the CMOS outputs from a tank-like drive."""

import sys
from pathlib import Path

import numpy as np

from bench import run
from model import rating, spice, waves

DECK = Path(__file__).with_name("cml2cmos.cir")
# the loop's centre, and 1.15 times the highest frequency of any corner (2.74 GHz at ff)
FREQUENCIES = {"centre": 2.4e9, "top": 3.15e9}
CASES = {"sc": "centre", "sf": "top", "lc": "centre", "lf": "top"}
SETTLE = 5e-9
DUTY_LIMIT = 0.05
SWING_SHARE = 0.9
FREQUENCY_TOLERANCE = 0.01


class BenchError(RuntimeError):
    pass


def output_figures(time, wave, vdd, start=SETTLE):
    """Duty at vdd/2, frequency, and the low and high levels after start."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    late = time >= start
    if np.count_nonzero(late) < 10:
        raise BenchError(f"too few samples after {start:g} s")
    return {
        "duty": waves.duty(time[late], wave[late], vdd / 2),
        "frequency": waves.frequency(time[late], wave[late], vdd / 2),
        "low": float(wave[late].min()),
        "high": float(wave[late].max()),
    }


def failures(figures, vdd, frequency):
    """Count the ways one output falls short: duty, either rail, or a lost or extra edge."""
    count = 0
    if abs(figures["duty"] - 0.5) > DUTY_LIMIT:
        count += 1
    if figures["high"] < SWING_SHARE * vdd:
        count += 1
    if figures["low"] > (1 - SWING_SHARE) * vdd:
        count += 1
    if abs(figures["frequency"] / frequency - 1) > FREQUENCY_TOLERANCE:
        count += 1
    return count


def worst_duty(duties):
    """The duty farthest from one half, with its sign."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0 or not np.all(np.isfinite(duties)):
        raise BenchError("no duty to judge")
    return float(duties[np.argmax(np.abs(duties - 0.5))])


def measure(folder):
    folder = Path(folder).resolve()
    rated, saves = rating.watch(DECK.read_text(), folder, ("cml2cmos",))
    text = spice.compose(DECK.read_text(), params=FREQUENCIES, includes=[saves])
    spice.run(text, folder, "cml2cmos")
    raw = spice.read_raw(folder / "cml2cmos.raw")
    vdd = float(np.median(raw["v(vdd)"]))
    duties, count, swing = [], 0, []
    for case, drive in CASES.items():
        for output in ("out", "outb"):
            name = f"v({output}{case})"
            if name not in raw:
                raise BenchError(f"the raw file holds no {name}")
            figures = output_figures(raw["time"], raw[name], vdd)
            duties.append(figures["duty"])
            swing.append(min(figures["high"], vdd - figures["low"]) / vdd)
            count += failures(figures, vdd, FREQUENCIES[drive])
    return {
        "cml2cmos_duty_pct": 100 * worst_duty(duties),
        "cml2cmos_swing_pct": 100 * min(swing),
        "cml2cmos_failures": count,
    } | rating.figures("cml2cmos", raw, rated, SETTLE)


if __name__ == "__main__":
    sys.exit(run("cml2cmos", measure, (spice.SpiceError, BenchError, waves.WaveError, rating.RatingError)))
