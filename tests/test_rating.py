import numpy as np
import pytest

from model import rating

CELL = """* a cell
.subckt cell a b vdd vss
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ a comment
xp1 mid b vdd
+ vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xr1 b mid vss sky130_fd_pr__res_high_po_0p35 l=2
.ends cell
"""

DECK = """* a bench
.subckt wrapper in
xinner in 0 vdd 0 cell
.ends
x1 in bias supply 0 cell
"""

TIME = np.linspace(0, 1e-9, 1001)


def record(**waves):
    raw = {"time": TIME}
    for name, wave in waves.items():
        raw[f"v({name.replace('__', '.')})"] = np.broadcast_to(np.asarray(wave, dtype=float), TIME.shape).copy()
    return raw


def found():
    return rating.blocks(DECK, CELL, ("cell",))


def test_devices_of_a_subcircuit_with_continuations_and_passives():
    ports, devices = rating.devices(CELL, "cell")
    assert ports == ["a", "b", "vdd", "vss"]
    assert [(device.name, device.kind, device.nodes) for device in devices] == [
        ("xn1", "n", ("mid", "a", "vss", "vss")), ("xp1", "p", ("mid", "b", "vdd", "vdd"))]


@pytest.mark.parametrize("text, message", [
    (CELL.replace(".subckt cell", ".subckt other"), "no subcircuit"),
    (CELL.replace("xn1 mid a vss vss", "xn1 mid a vss"), "three|3 nodes"),
    (CELL.replace(".ends cell\n", ""), "no .ends"),
    (".subckt cell a\nxr1 a 0 sky130_fd_pr__res_high_po_0p35 l=2\n.ends\n", "no fet"),
])
def test_garbled_subcircuit_fails(text, message):
    with pytest.raises(rating.RatingError, match=message):
        rating.devices(text, "cell")


def test_instances_at_the_top_only():
    assert rating.instances(DECK, "cell") == [("x1", ["in", "bias", "supply", "0"])]


def test_ports_map_to_the_deck_and_ground_to_nothing():
    block, = found()
    assert block.vectors == {"mid": "v(x1.mid)", "a": "v(in)", "vss": None, "b": "v(bias)", "vdd": "v(supply)"}
    assert rating.saves([block]) == ".save v(bias)\n.save v(in)\n.save v(supply)\n.save v(x1.mid)\n"


def test_deck_without_the_block_fails():
    with pytest.raises(rating.RatingError, match="no instance"):
        rating.blocks("* empty\nv1 a 0 1\n", CELL, ("cell",))


def test_instance_with_too_few_nodes_fails():
    with pytest.raises(rating.RatingError, match="connects 3 nodes"):
        rating.blocks("* bench\nx1 in bias 0 cell\n", CELL, ("cell",))


def test_largest_voltage_of_a_known_swing():
    # mid swings 0.9 V about 1.0 V, so the nfet's drain to source and body peaks at 1.9 V a quarter in
    phase = 2 * np.pi * TIME / 1e-9
    stress = rating.largest(record(x1__mid=1.0 + 0.9 * np.sin(phase), **{"in": 0.5}, bias=1.8, supply=1.8),
                            found())
    assert stress.volts == pytest.approx(1.9, abs=1e-4)
    assert stress.device == "x1.xn1" and stress.terminals in ("ds", "db")
    assert stress.time == pytest.approx(0.25e-9, abs=2e-12)


def test_largest_counts_either_sign():
    # the pfet's gate sits 2.1 V below its source and body
    stress = rating.largest(record(x1__mid=0.9, **{"in": 0.9}, bias=-0.3, supply=1.8), found())
    assert stress.volts == pytest.approx(2.1)
    assert stress.device == "x1.xp1" and stress.terminals in ("gs", "gb")


@pytest.mark.parametrize("nfet_gate, pfet_gate, supply, device, volts", [
    (0.0, 0.0, 2.2, "x1.xp1", 2.2), (2.4, 1.8, 1.8, "x1.xn1", 2.4)])
def test_largest_picks_the_worse_device_in_either_order(nfet_gate, pfet_gate, supply, device, volts):
    stress = rating.largest(record(x1__mid=0.9, **{"in": nfet_gate}, bias=pfet_gate, supply=supply), found())
    assert stress.device == device
    assert stress.volts == pytest.approx(volts)


def test_window_leaves_out_what_lies_before_it():
    spike = np.where(TIME < 0.2e-9, 2.5, 1.0)
    assert rating.largest(record(x1__mid=spike, **{"in": 0.0}, bias=1.0, supply=1.0), found()).volts == pytest.approx(2.5)
    late = rating.largest(record(x1__mid=spike, **{"in": 0.0}, bias=1.0, supply=1.0), found(), start=0.3e-9)
    assert late.volts == pytest.approx(1.0)


def test_forward_bias_of_each_kind_has_its_own_sign():
    # the nfet's drain 0.2 V below its body, the pfet's drain 0.1 V above vdd: each forward in its own way
    below = rating.forward(record(x1__mid=-0.2, **{"in": 0.0}, bias=1.8, supply=1.8), found())
    assert below.volts == pytest.approx(0.2) and (below.device, below.terminals) == ("x1.xn1", "db")
    above = rating.forward(record(x1__mid=1.9, **{"in": 0.0}, bias=1.8, supply=1.8), found())
    assert above.volts == pytest.approx(0.1) and (above.device, above.terminals) == ("x1.xp1", "db")


def test_reversed_drains_leave_the_sources_at_zero():
    # every source sits on its body, so only a forward drain could read above zero
    stress = rating.forward(record(x1__mid=0.9, **{"in": 0.0}, bias=1.8, supply=1.8), found())
    assert stress.volts == pytest.approx(0.0) and stress.terminals == "sb"


@pytest.mark.parametrize("raw, message", [
    ({"time": TIME, "v(in)": np.zeros_like(TIME), "v(bias)": np.zeros_like(TIME), "v(supply)": np.zeros_like(TIME)},
     "no v\\(x1.mid\\)"),
    (record(x1__mid=np.where(TIME > 0.5e-9, np.nan, 1.0), **{"in": 0.0}, bias=1.0, supply=1.8), "not a number"),
    ({"v(in)": np.zeros(3)}, "no time"),
])
def test_missing_or_garbled_record_fails(raw, message):
    with pytest.raises(rating.RatingError, match=message):
        rating.largest(raw, found())


def test_empty_window_fails():
    with pytest.raises(rating.RatingError, match="window"):
        rating.forward(record(x1__mid=1.0, **{"in": 0.0}, bias=1.0, supply=1.8), found(), start=2e-9)


@pytest.mark.parametrize("order", [(1.2, 2.0), (2.0, 1.2)])
def test_worse_of_two_in_either_order(order):
    first, second = (rating.Stress(volts, f"x{volts}", "ds", 0.0) for volts in order)
    assert rating.worse(first, second).volts == 2.0
    assert rating.worse(None, first) is first and rating.worse(first, None) is first
