"""Voltages across the terminals of the MOS devices of a block, held against the kit's rating."""

import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

# the kit's operating range for its 1.8 V fets, between any two terminals
RATING_V = 1.95

MOS = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.I)
TERMINALS = ("d", "g", "s", "b")


class RatingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple


@dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    terminals: str
    time: float


def _cards(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    cards = []
    for line in text.lower().splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return cards


def devices(text, subckt):
    """The ports of subckt and its MOS devices, each with its drain, gate, source and body."""
    ports, found, inside = None, [], False
    for card in _cards(text):
        words = card.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            model = next((index for index, word in enumerate(words) if "=" not in word and MOS.match(word)), None)
            if model is None:
                continue
            if model != 5:
                raise RatingError(f"{subckt}: {words[0]} has {model - 1} nodes, a fet needs four")
            found.append(Device(words[0], MOS.match(words[model]).group(1), tuple(words[1:5])))
    if ports is None:
        raise RatingError(f"the netlist holds no subcircuit {subckt}")
    if inside:
        raise RatingError(f"subcircuit {subckt} has no .ends")
    if not found:
        raise RatingError(f"subcircuit {subckt} holds no fet")
    return ports, found


def instances(text, subckt):
    """Top-level instances of subckt in a deck: their names and the nodes on their ports."""
    found, depth = [], 0
    for card in _cards(text):
        words = card.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if nodes and nodes[-1] == subckt.lower():
                found.append((words[0], nodes[:-1]))
    return found


@dataclass(frozen=True)
class Block:
    instance: str
    devices: tuple
    vectors: dict

    def wave(self, raw, node):
        name = self.vectors[node]
        if name is None:
            return 0.0
        if name not in raw:
            raise RatingError(f"the record holds no {name}, a node of {self.instance}")
        return raw[name]


def blocks(deck, netlist, subckts):
    """Every instance of the subckts in deck, with the vector that holds each of its devices' nodes."""
    found = []
    for subckt in subckts:
        ports, parts = devices(netlist, subckt)
        placed = instances(deck, subckt)
        if not placed:
            raise RatingError(f"the deck holds no instance of {subckt}")
        for name, nodes in placed:
            if len(nodes) != len(ports):
                raise RatingError(f"{name} connects {len(nodes)} nodes to the {len(ports)} ports of {subckt}")
            outside = dict(zip(ports, nodes))
            vectors = {}
            for device in parts:
                for node in device.nodes:
                    target = outside.get(node, f"{name}.{node}")
                    vectors[node] = None if target in ("0", "gnd") else f"v({target})"
            found.append(Block(name, tuple(parts), vectors))
    return found


def saves(found):
    """.save cards for every node that the blocks' devices touch."""
    names = sorted({name for block in found for name in block.vectors.values() if name})
    return "".join(f".save {name}\n" for name in names)


def _window(raw, start, end):
    if "time" not in raw:
        raise RatingError("the record holds no time")
    time = np.asarray(raw["time"], dtype=float)
    inside = (time >= (start if start is not None else -np.inf)) & (time <= (end if end is not None else np.inf))
    if np.count_nonzero(inside) < 2:
        raise RatingError("fewer than two time points lie in the window")
    return time[inside], inside


def _values(block, raw, inside):
    values = {}
    for node in block.vectors:
        wave = block.wave(raw, node)
        if np.isscalar(wave):
            values[node] = np.zeros(np.count_nonzero(inside))
            continue
        wave = np.asarray(wave, dtype=float)
        if wave.shape != inside.shape:
            raise RatingError(f"{block.vectors[node]} and time differ in length")
        wave = wave[inside]
        if not np.all(np.isfinite(wave)):
            raise RatingError(f"{block.vectors[node]} holds a value that is not a number")
        values[node] = wave
    return values


def _worst(raw, found, start, end, stresses):
    """The largest of the waves that stresses gives for each device, with its device and terminals."""
    times, inside = _window(raw, start, end)
    worst = None
    for block in found:
        values = _values(block, raw, inside)
        for device in block.devices:
            for terminals, wave in stresses(device, values):
                index = int(np.argmax(wave))
                if worst is None or wave[index] > worst.volts:
                    worst = Stress(float(wave[index]), f"{block.instance}.{device.name}", terminals,
                                   float(times[index]))
    return worst


def _across(device, values):
    for (first, one), (second, other) in combinations(zip(TERMINALS, device.nodes), 2):
        yield first + second, np.abs(values[one] - values[other])


def _junctions(device, values):
    drain, _, source, body = (values[node] for node in device.nodes)
    for terminals, wave in (("db", drain), ("sb", source)):
        yield terminals, body - wave if device.kind == "n" else wave - body


def largest(raw, found, start=None, end=None):
    """The largest voltage between any two terminals of any device over the window."""
    return _worst(raw, found, start, end, _across)


def forward(raw, found, start=None, end=None):
    """The largest forward voltage on any device's drain or source junction to its body over the window."""
    return _worst(raw, found, start, end, _junctions)


def worse(first, second):
    """The larger of two stresses, either of which may be None."""
    if first is None or (second is not None and second.volts > first.volts):
        return second
    return first


def watch(deck, folder, subckts):
    """The instances of subckts in deck, from the corner's netlist, and a file of .save cards for their nodes."""
    from model import spice

    _, netlist = spice.corner_files()
    found = blocks(deck, Path(netlist).read_text(), subckts)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rating.spice"
    path.write_text(saves(found))
    return found, path


def figures(bench, raw, found, start=None):
    """A bench's largest device voltage and junction forward bias, each printed with its device."""
    stress, junction = largest(raw, found, start), forward(raw, found, start)
    print(f"{bench} bench: largest device voltage {stress.volts:.3f} V at {stress.device} {stress.terminals}, "
          f"{1e9 * stress.time:.3f} ns")
    print(f"{bench} bench: largest junction forward bias {1e3 * junction.volts:.0f} mV at {junction.device} "
          f"{junction.terminals}, {1e9 * junction.time:.3f} ns")
    return {f"{bench}_device_v": stress.volts, f"{bench}_junction_forward_mv": 1e3 * junction.volts}
