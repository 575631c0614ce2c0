"""The block benches that the model and the locked rows need, at one corner, and the model's figures.

The divider chain's walk has a bench of its own, because it takes longer than
all of these together and no model figure needs it."""

import re
import sys
from pathlib import Path

from bench import bias, cml2cmos, cp, lf, outbuf, pfd, run, vco
from model import locktime, loopgain, noise, pumptable, spice, spur

BENCHES = (vco, cml2cmos, outbuf, pfd, cp, lf, bias)
LOOP_GAIN_BENCHES = (vco, cp, lf, bias)


class BlockError(RuntimeError):
    pass


def pump_current(figures, code):
    """The pump's simulated current at a code, gear off (A)."""
    name = f"cp_current_code{code}_ua"
    if name not in figures:
        raise BlockError(f"the pump bench gave no current for code {code}")
    return figures[name] * 1e-6


def block(bench, folder, whole):
    if whole:
        return bench.measure(folder)

    # A subset feeds the loop model alone, which reads the oscillator table, the pump's current
    # at every code with gear off, the filter's values and the pump's reference from the bias.
    if bench is cp:
        return cp.normal_currents(folder)
    if bench is vco:
        return vco.measure(folder, references=False)
    if bench is lf:
        return lf.measure(folder, sequence=False)
    if bench is bias:
        return bias.pump_reference(folder)
    return bench.measure(folder)


def measure(folder, benches=BENCHES):
    folder = Path(folder).resolve()
    figures = {}
    whole = set(benches) == set(BENCHES)
    for bench in benches:
        name = bench.__name__.rsplit(".", 1)[-1]
        try:
            figures |= block(bench, folder / name, whole)
        # any failure of a block's bench fails the whole bench
        except Exception as failure:
            raise BlockError(f"{name} bench: {failure}") from failure

    # the loop model's figures belong to the whole blocks run alone
    if not whole:
        return figures

    # the kit's rating over the oscillator, converter and buffer benches
    figures["device_voltage_v"] = max(figures[f"{name}_device_v"] for name in ("vco", "cml2cmos", "outbuf"))

    # reference spur at the highest gain the loop locks with
    ripple = figures["cp_ripple_uv"] * 1e-6
    gain = figures["kvco_max_mhz_per_v"] * 1e6
    figures["reference_spur_dbc"] = float(cp.reference_spur_dbc(ripple, gain))

    vdd, table, codes = loop_inputs(folder)
    figures |= loop_gain(table, figures, codes, vdd)

    # The spur needs the pump's charge against phase. Without it the figure is
    # left out, so that its row reads as not measured, and the other figures stand.
    try:
        curve = spur.read_curve(folder / "cp" / spur.CURVE_FILE)
        loops, scales = spur.corner_loops(table, loopgain.pump_currents(figures), loopgain.filter_values(figures),
                                          codes, vdd)
        tone, found = spur.figures(curve, loops, scales, folder)
    except (OSError, ValueError) as failure:
        print(f"blocks bench: fractional_spur_dbc not measured: {failure}", file=sys.stderr)
    else:
        figures |= found
        print(f"fractional spur: {found['fractional_spur_dbc']:.1f} dBc at N.f = {tone.fraction.ratio:.8f}, "
              f"{tone.offset / 1e3:.3f} kHz offset ({'seen' if tone.seen else 'none seen, detection limit'})")

    figures |= noise.measure(folder, figures)
    return figures | locktime.measure(folder, figures)


def loop_inputs(folder):
    """The corner's supply, the oscillator table in folder and the pump code of every band."""
    try:
        return supply(), vco.read_table(Path(folder) / "vco" / "vco_table.csv"), pumptable.read()
    except (OSError, ValueError) as failure:
        raise BlockError(f"loop model: {failure}") from failure


def loop_gain(table, figures, codes, vdd):
    """The loop at every band code, with the table that the logic holds."""
    try:
        return loopgain.figures(table, figures, codes, vdd)
    except ValueError as failure:
        raise BlockError(f"loop model: {failure}") from failure


def measure_loop_gain(folder):
    """The filter, pump, bias and oscillator benches and the loop at every band code, and no more.

    The planted filter fault moves the loop's peaking, and this bench carries that row in a
    third of the blocks bench's time."""
    folder = Path(folder).resolve()
    figures = measure(folder, LOOP_GAIN_BENCHES)
    vdd, table, codes = loop_inputs(folder)
    return figures | loop_gain(table, figures, codes, vdd)


def supply():
    """The corner's supply, from the header that the sign-off command hands the bench."""
    header, _ = spice.corner_files()
    found = re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.M)
    if not found:
        raise BlockError(f"{header} sets no vdd")
    return float(found.group(1))


if __name__ == "__main__":
    if sys.argv[1:] == ["--loop-gain"]:
        sys.exit(run("loopgain", measure_loop_gain, BlockError))
    sys.exit(run("blocks", measure, BlockError))
