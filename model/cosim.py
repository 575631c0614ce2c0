"""The modulator and the logic of rtl/ inside an ngspice deck, through d_cosim and Verilator."""

import subprocess
import sys
from pathlib import Path

from model import mash

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "mash_cosim.sv", ROOT / "rtl" / "mash.sv")
BUILD = ROOT / "build" / "cosim"
OBJECT = BUILD / "mash_cosim.so"
RESET_MODULUS = 16 + mash.RESET_P

# clock to p of a sky130_fd_sc_hd flop at tt with its load
LAUNCH_DELAY = 0.4e-9

LOGIC_TOP = "logic_cosim"
LOGIC_SOURCES = tuple(ROOT / "rtl" / name for name in (
    "logic_cosim.sv", "kemfracsyn_logic.sv", "registers.sv", "sequencer.sv", "band_search.sv",
    "lock_detect.sv", "word_capture.sv", "synchronizer.sv", "reset_sync.sv", "mash.sv", "pump_table.svh"))
LOGIC_OBJECT = BUILD / "logic_cosim.so"

# outputs of the logic wrapper, the first one its highest bit
LOGIC_OUTPUTS = (["status7", "status6", "status5", "status4", "status3", "status2", "status1", "status0",
                  "lock", "p3", "p2", "p1", "p0", "icp3", "icp2", "icp1", "icp0",
                  "band3", "band2", "band1", "band0", "restart", "gear", "preset1", "preset0",
                  "hold", "pumpen", "vcoen", "biasen"])


def build_command():
    """ngspice's vlnggen command for the modulator, run in build/cosim/."""
    return ["ngspice", "vlnggen", "--", "-sv", "--top-module", "mash_cosim",
            "mash_cosim.v", str(SOURCES[1])]


def logic_command(folder=ROOT / "rtl", name=LOGIC_TOP):
    """ngspice's vlnggen command for the logic wrapper in folder, run in build/cosim/ as name.v."""
    sources = [str(Path(folder) / path.name) for path in LOGIC_SOURCES[1:] if path.suffix == ".sv"]
    return ["ngspice", "vlnggen", "--", "-sv", f"-I{folder}", "--top-module", LOGIC_TOP,
            f"{name}.v"] + sources


def stale(target=None, sources=None):
    """Whether a library (the modulator's unless given) is missing or older than a source."""
    target = OBJECT if target is None else target
    sources = SOURCES if sources is None else sources
    return not target.is_file() or any(target.stat().st_mtime < path.stat().st_mtime for path in sources)


def _compile(name, target, wrapper, command):
    """Run vlnggen on a wrapper in build/cosim/ and relink its library to export Cosim_setup alone."""
    BUILD.mkdir(parents=True, exist_ok=True)

    # vlnggen names its library after the first source ending in .v
    link = BUILD / f"{target.stem}.v"
    link.unlink(missing_ok=True)
    link.symlink_to(wrapper)
    target.unlink(missing_ok=True)
    done = subprocess.run(command, cwd=BUILD, capture_output=True, text=True)
    log = BUILD / f"{target.stem}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise RuntimeError(f"vlnggen failed on the {name}, see {log}")

    # Every vlnggen library defines the same Vlng symbols. Relink so that only
    # Cosim_setup is exported, or another Verilator model in the deck binds to
    # this library's code and one of the two runs the wrong design.
    exports = BUILD / "exports.map"
    exports.write_text("{ global: Cosim_setup; local: *; };\n")
    objects = BUILD / f"{target.stem}_obj_dir"
    done = subprocess.run(["g++", "-shared", f"-Wl,--version-script={exports}"] +
                          [str(objects / name) for name in
                           ("verilator_shim.o", "verilated.o", "verilated_threads.o", "Vlng__ALL.a")] +
                          ["-pthread", "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0:
        target.unlink(missing_ok=True)
        raise RuntimeError(f"relinking the {name} failed:\n{done.stdout}{done.stderr}")
    return target


def build():
    """Compile the modulator's library into build/cosim/ unless it is newer than its sources."""
    if stale():
        _compile("modulator", OBJECT, SOURCES[0], build_command())
    return OBJECT


def build_logic():
    """Compile the logic wrapper's library into build/cosim/ unless it is newer than its sources."""
    if stale(LOGIC_OBJECT, LOGIC_SOURCES):
        _compile("logic", LOGIC_OBJECT, LOGIC_SOURCES[0], logic_command())
    return LOGIC_OBJECT


def check_object(target=None, sources=None):
    """Raise FileNotFoundError unless a library (the modulator's unless given) is built and newer than its sources.

    A stale library would run an old design without any warning."""
    target = OBJECT if target is None else target
    if stale(target, sources):
        raise FileNotFoundError(f"{target} is missing or older than its sources: "
                                f"run 'python3 -m model.cosim' in {ROOT}")


def mash_lines(instance, nint, frac, clock, reset, outputs, vdd="vdd", rise=50e-12, fall=50e-12,
               threshold=None, delay=LAUNCH_DELAY, irreversible=2):
    """Netlist lines for one modulator between analog nodes.

    clock is the divider's divclk and reset the active-low reset node, both
    sensed at threshold (half of vdd unless given). outputs names the four
    analog nodes of p, p3 first, driven from 0 to vdd with the given edges.
    vdd is a number or a parameter of the deck, not a node. delay runs from
    the sensed clock edge to the start of the output edge. Every d_cosim
    instance of a deck needs its own irreversible value, and the default of 2
    leaves d_cosim's own default of 1 to one other instance. A deck can hold
    only one instance of one library. $ROOT in the text stands for the project
    root, which spice.compose fills in."""
    nint, frac, _ = mash.checked(nint, frac)
    check_object()
    if len(outputs) != 4:
        raise ValueError(f"outputs must name four nodes, p3 first, not {outputs!r}")
    if not instance or not instance.replace("_", "").isalnum():
        raise ValueError(f"instance must be a plain name, not {instance!r}")
    for value, name in ((rise, "rise"), (fall, "fall"), (delay, "delay")):
        if not value > 0:
            raise ValueError(f"{name} must be a positive time, not {value!r}")
    level = threshold if threshold is not None else f"{{{vdd}/2}}"
    one, zero = f"{instance}_one", f"{instance}_zero"
    clk, rst_n = f"{instance}_clk", f"{instance}_rst_n"
    words = [f"{instance}_p{bit}" for bit in (3, 2, 1, 0)]

    # din[30:0] = {frac, nint, rst_n, clk}, most significant bit first
    constants = [one if bit == "1" else zero for bit in f"{frac:024b}{nint:05b}"]
    inputs = " ".join(constants + [rst_n, clk])

    return "\n".join([
        f"* modulator {instance}: nint {nint}, frac {frac}",
        f"a{instance}_in [{clock} {reset}] [{clk} {rst_n}] {instance}_adc",
        f"a{instance}_one {one} {instance}_pullup",
        f"a{instance}_zero {zero} {instance}_pulldown",
        f"a{instance} [{inputs}] [{' '.join(words)}] {instance}_mash",
        f"a{instance}_out [{' '.join(words)}] [{' '.join(outputs)}] {instance}_dac",
        f".model {instance}_adc adc_bridge(in_low={level} in_high={level} rise_delay=1e-12 fall_delay=1e-12)",
        f".model {instance}_pullup d_pullup(load=0)",
        f".model {instance}_pulldown d_pulldown(load=0)",
        f".model {instance}_mash d_cosim(simulation=\"$ROOT/{OBJECT.relative_to(ROOT)}\""
        f" delay={delay:g} irreversible={irreversible})",
        f".model {instance}_dac dac_bridge(out_low=0 out_high={{{vdd}}} out_undef={{{vdd}/2}}"
        f" t_rise={rise:g} t_fall={fall:g})",
    ]) + "\n"


def expected_moduli(nint, frac, edges):
    """Modulus 16 + p that each of the first `edges` rising clock edges after reset loads.

    Element 0 belongs to the first rising edge after rst_n goes high. Until
    that edge the modulus is RESET_MODULUS. Release reset away from a clock
    edge, or the count is ambiguous."""
    return mash.moduli(nint, frac, edges)


if __name__ == "__main__":
    try:
        print(build())
        print(build_logic())
    except RuntimeError as failure:
        sys.exit(str(failure))
