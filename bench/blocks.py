"""The block benches that the model and the locked rows need, at one corner, and the model's figures.

The divider chain's walk has a bench of its own, because it takes longer than
all of these together and no model figure needs it."""

import re
import sys
from pathlib import Path

from bench import bias, cml2cmos, cp, lf, outbuf, pfd, run, vco
from model import locktime, loopgain, noise, pumptable, spice, spur

BENCHES = (vco, cml2cmos, outbuf, pfd, cp, lf, bias)


class BlockError(RuntimeError):
    pass


def pump_current(figures, code):
    """The pump's simulated current at a code, gear off (A)."""
    name = f"cp_current_code{code}_ua"
    if name not in figures:
        raise BlockError(f"the pump bench gave no current for code {code}")
    return figures[name] * 1e-6


def measure(folder, benches=BENCHES):
    folder = Path(folder).resolve()
    figures = {}
    whole = set(benches) == set(BENCHES)
    for bench in benches:
        name = bench.__name__.rsplit(".", 1)[-1]
        try:
            # the charge-against-phase curve feeds the model alone, and takes a third of the pump bench
            if bench is cp and not whole:
                figures |= cp.measure(folder / name, curve=False)
            else:
                figures |= bench.measure(folder / name)
        # any failure of a block's bench fails the whole bench
        except Exception as failure:
            raise BlockError(f"{name} bench: {failure}") from failure

    if cp not in benches or vco not in benches:
        return figures

    # reference spur at the highest gain the loop locks with
    ripple = figures["cp_ripple_uv"] * 1e-6
    gain = figures["kvco_max_mhz_per_v"] * 1e6
    figures["reference_spur_dbc"] = float(cp.reference_spur_dbc(ripple, gain))

    # the loop model's figures belong to the whole blocks run alone
    if not whole:
        return figures

    # the loop at every band code, with the table that the logic holds
    try:
        vdd = supply()
        table = vco.read_table(folder / "vco" / "vco_table.csv")
        codes = pumptable.read()
        figures |= loopgain.figures(table, figures, codes, vdd)
    except (OSError, ValueError) as failure:
        raise BlockError(f"loop model: {failure}") from failure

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


def supply():
    """The corner's supply, from the header that the sign-off command hands the bench."""
    header, _ = spice.corner_files()
    found = re.search(r"^\.param vdd=(\S+)", Path(header).read_text(), re.M)
    if not found:
        raise BlockError(f"{header} sets no vdd")
    return float(found.group(1))


if __name__ == "__main__":
    sys.exit(run("blocks", measure, BlockError))
