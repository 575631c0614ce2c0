"""Output buffer bench: differential swing and duty into the ADC's clock load, and the current with en low."""

import sys
from pathlib import Path

import numpy as np

from bench import run
from model import rating, spice, waves

DECK = Path(__file__).with_name("outbuf.cir")
FREQUENCY = 2.46e9
SETTLE = 5e-9


class BenchError(RuntimeError):
    pass


def differential_figures(time, positive, negative, start=SETTLE):
    """Peak-to-peak swing, duty at the zero crossing and frequency of positive minus negative after start."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float)
    late = time >= start
    if np.count_nonzero(late) < 10:
        raise BenchError(f"too few samples after {start:g} s")
    return {
        "swing": float(np.ptp(difference[late])),
        "duty": waves.duty(time[late], difference[late], 0.0),
        "frequency": waves.frequency(time[late], difference[late], 0.0),
    }


def worst(values, centre):
    """The value farthest from centre, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("nothing to judge")
    return float(values[np.argmax(np.abs(values - centre))])


def measure(folder):
    folder = Path(folder).resolve()
    rated, saves = rating.watch(DECK.read_text(), folder, ("outbuf",))
    spice.run(spice.compose(DECK.read_text(), params={"freq": FREQUENCY}, includes=[saves]), folder, "outbuf")
    raw = spice.read_raw(folder / "outbuf.raw")
    cases = []
    for case in ("s", "l"):
        names = (f"v(outp{case})", f"v(outn{case})")
        if any(name not in raw for name in names):
            raise BenchError(f"the raw file holds no {names[0]} or {names[1]}")
        figures = differential_figures(raw["time"], raw[names[0]], raw[names[1]])
        if abs(figures["frequency"] / FREQUENCY - 1) > 0.01:
            raise BenchError(f"case {case} runs at {figures['frequency'] / 1e9:.3f} GHz, not at its drive")
        cases.append(figures)
    time = raw["time"]
    late = time >= SETTLE
    off_current = -float(np.mean(raw["i(vddoff)"][late]))
    off_swing = float(np.ptp((raw["v(outpoff)"] - raw["v(outnoff)"])[late]))
    return {
        "outbuf_swing_mvppd": 1e3 * min(case["swing"] for case in cases),
        "outbuf_duty_pct": 100 * worst([case["duty"] for case in cases], 0.5),
        "outbuf_off_ua": 1e6 * off_current,
        "outbuf_off_mvppd": 1e3 * off_swing,
    } | rating.figures("outbuf", raw, rated, SETTLE)


if __name__ == "__main__":
    sys.exit(run("outbuf", measure, (spice.SpiceError, BenchError, waves.WaveError, rating.RatingError)))
