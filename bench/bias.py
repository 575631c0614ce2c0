import sys
from pathlib import Path

import numpy as np

from bench import run
from model import spice

DECK = Path(__file__).with_name("bias.cir")

OUTPUTS = {"cp": "i(vmcp)", "vco": "i(vmvco)", "cml": "i(vmcml)", "buf": "i(vmbuf)"}
NOMINAL = {"cp": 10e-6, "vco": 100e-6, "cml": 50e-6, "buf": 50e-6}
PUMP_RATIO = 4
R1_TEST_CURRENT = 10e-6

# times of the deck's sources
STATIC = 5.9e-6
STATIC_MARGIN = 0.1e-6
# the output stages' quiescent current settles over microseconds after en rises, so power is read
# once the slow supply ramp has ended
QUIET = 36.9e-6
OFF = 3.9e-6
STARTS = ((1.1e-6, 2.9e-6), (4.0e-6, 5.9e-6), (35e-6, 36.9e-6))
STARTUP_WAIT = 1e-6
WINDOW = 100e-9

# preset levels, each read at the end of its selection (sel1 sel0)
LEVELS = {"vsearch": 5.9e-6, "vref": 7.4e-6, "edge_low": 9.4e-6, "edge_high": 11.4e-6}
WINDOW_EDGE = 0.35

STARTUP_CURRENT_TOLERANCE = 0.02
STARTUP_VOLTAGE_TOLERANCE = 5e-3


class BenchError(RuntimeError):
    pass


def vector(raw, name):
    try:
        wave = np.asarray(raw[name], dtype=float)
    except KeyError:
        raise BenchError(f"the raw file holds no {name}") from None
    if wave.shape != np.shape(raw["time"]) or not np.all(np.isfinite(wave)):
        raise BenchError(f"{name} is garbled")
    return wave


def mean_before(time, wave, when, width=WINDOW):
    """Mean over the window that ends at when.

    Trapezoidal integration leaves currents ringing from step to step after a fast edge, and the
    mean over a window cancels that."""
    start = when - width
    if not time[0] <= start < when <= time[-1]:
        raise BenchError(f"{start:g} to {when:g} s lies outside the simulated {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < when)
    points = np.concatenate(([start], time[inside], [when]))
    values = np.interp(points, time, wave)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2 / width)


def startup_failures(time, currents, voltages, starts=STARTS, wait=STARTUP_WAIT, nominal=NOMINAL):
    """Count of start-ups that, one wait after their edge, are off, short of or away from their settled point."""
    failures = 0
    for edge, settled in starts:
        check = edge + wait
        good = True
        for name, wave in currents.items():
            early, late = mean_before(time, wave, check), mean_before(time, wave, settled)
            if late < nominal[name] / 2 or abs(early - late) > STARTUP_CURRENT_TOLERANCE * late:
                good = False
        for wave in voltages.values():
            early, late = mean_before(time, wave, check), mean_before(time, wave, settled)
            if abs(early - late) > STARTUP_VOLTAGE_TOLERANCE:
                good = False
        failures += not good
    return failures


def figures(raw):
    time = vector(raw, "time")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise BenchError("time is garbled")
    currents = {name: vector(raw, probe) for name, probe in OUTPUTS.items()}
    preset = vector(raw, "v(vpre)")
    supply = vector(raw, "v(vdd)")

    result = {f"bias_ibias_{name}_ua": mean_before(time, wave, STATIC) * 1e6 for name, wave in currents.items()}
    levels = {name: mean_before(time, preset, when) for name, when in LEVELS.items()}
    vdd = mean_before(time, supply, STATIC)
    result["bias_vref_v"] = levels["vref"]
    result["bias_vsearch_offset_v"] = levels["vsearch"] - levels["vref"]
    result["bias_edge_low_v"] = levels["edge_low"]
    result["bias_edge_high_v"] = levels["edge_high"]
    result["bias_edge_low_inside_mv"] = 1e3 * (levels["edge_low"] - WINDOW_EDGE)
    result["bias_edge_high_inside_mv"] = 1e3 * (vdd - WINDOW_EDGE - levels["edge_high"])

    r1 = mean_before(time, vector(raw, "v(r1a)"), STATIC) / R1_TEST_CURRENT
    result["bias_icp_r1_v"] = PUMP_RATIO * mean_before(time, currents["cp"], STATIC) * r1

    delivered = sum(mean_before(time, wave, QUIET) for wave in currents.values())
    drawn = -mean_before(time, vector(raw, "i(vsup)"), QUIET)
    result["bias_power_mw"] = mean_before(time, supply, QUIET) * (drawn - delivered) * 1e3

    result["bias_startup_failures"] = startup_failures(time, currents, {"vpre": preset})
    result["bias_off_na"] = max(abs(mean_before(time, wave, OFF)) for wave in currents.values()) * 1e9
    return result


def measure(folder):
    folder = Path(folder)
    text = spice.compose(DECK.read_text())
    spice.run(text, folder, "bias")
    return figures(spice.read_raw(folder / "bias.raw"))


def pump_reference(folder):
    """The pump's reference current alone, from a run that ends soon after it is read."""
    folder = Path(folder)
    text = spice.compose(DECK.read_text(), params={"tstop": f"{STATIC + STATIC_MARGIN:.6g}"})
    spice.run(text, folder, "bias")
    raw = spice.read_raw(folder / "bias.raw")
    return {"bias_ibias_cp_ua": mean_before(vector(raw, "time"), vector(raw, OUTPUTS["cp"]), STATIC) * 1e6}


if __name__ == "__main__":
    sys.exit(run("bias", measure, (spice.SpiceError, BenchError)))
