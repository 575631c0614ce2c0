"""The block benches that the model and the locked rows need, at one corner, and the model's figures.

The divider chain's walk has a bench of its own, because it takes longer than
all of these together and no model figure needs it."""

import sys
from pathlib import Path

from bench import bias, cml2cmos, cp, lf, outbuf, pfd, run, vco
from model import locktime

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
    for bench in benches:
        name = bench.__name__.rsplit(".", 1)[-1]
        try:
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
    return figures | locktime.measure(folder, figures)


if __name__ == "__main__":
    sys.exit(run("blocks", measure, BlockError))
