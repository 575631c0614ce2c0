"""Logic bench: the logic top closed around a behavioural PLL in Verilator, and its reset test in Icarus."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import ROOT, run, vco
from model import cosim, linear

RTL = [ROOT / "rtl" / f"{name}.sv" for name in
       ("kemfracsyn_logic", "registers", "sequencer", "band_search", "lock_detect", "word_capture",
        "synchronizer", "reset_sync", "mash")]
HARNESS = ROOT / "bench" / "logic" / "harness.cpp"
TABLE = ROOT / "tests" / "cases" / "vco_table_tt.csv"
RESET_BENCH = ROOT / "tests" / "cases" / "logic_reset_tb.sv"

CASES = ("cold_2340", "cold_2400", "cold_2460", "edge_high", "edge_low", "fail_high", "fail_low",
         "stopped_reference", "integer_step", "whole_range", "skip_below", "skip_above",
         "loss_recalibrate", "loss_hold", "override", "registers", "pattern_2460", "pattern_near_integer")
PATTERN_CASES = ("pattern_2460", "pattern_near_integer")
RESET_POINTS = ("in_reset", "in_reset_with_clocks", "after_release", "after_reads")

VDD = 1.8
PATTERN_CYCLES = 100_000

# Hold settling of the filter bench at its worst corner (lf_hold_settle), to
# 1 mV across the whole matched window, sets the R1-C1 node's hold resistance.
HOLD_SETTLE = 473e-9
HOLD_VCTRL = 1e3

# restart and the other refclk outputs reach the blocks this long after the edge
OUTPUT_DELAY = 0.3e-9
DIVCLK_PERIODS = 1.4

# clock to output of a sky130_fd_sc_hd flop, estimates at tt and at ff
CLOCK_TO_Q = 0.35e-9
CLOCK_TO_Q_FAST = 0.2e-9

# Targets of the extra race lie halfway along band 0 above vsearch and band
# 15 below it. Failing tables miss the target by 0.7% at the window's edge.
FAIL_MARGIN = 0.007

FREF = 100e6

# settling of the harness's own loop: the corrected phase error within 20 ps of
# its final value, the mean of the last microsecond, and the VCO frequency
# averaged over every 1 us window within 1 ppm of the target
PHASE_TOLERANCE = 20e-12
FREQUENCY_TOLERANCE = 1e-6
FREQUENCY_WINDOW = 1e-6
FINAL_SPAN = 1e-6
UNSETTLED_TAIL = 2e-6
FINAL_FREQUENCY_SPAN = 2e-6

CHECK = re.compile(r"check (\w+) (pass|fail) (.*)")
FIGURE = re.compile(r"figure (\w+) (\S+)")
END = re.compile(r"end (\w+) (\d+)")


class LogicError(RuntimeError):
    pass


def read_table(path=TABLE):
    """The oscillator table, skipping the comment lines that say where it came from."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].strip() != "band,vctrl_v,freq_ghz":
        raise LogicError(f"{path}: expected the columns band, vctrl_v, freq_ghz")
    rows = {}
    for line in lines[1:]:
        fields = line.split(",")
        try:
            band, vctrl, freq = int(fields[0]), float(fields[1]), float(fields[2]) * 1e9
        except (IndexError, ValueError):
            raise LogicError(f"{path}: a row is garbled: {line!r}") from None
        if len(fields) != 3 or not (math.isfinite(vctrl) and math.isfinite(freq)):
            raise LogicError(f"{path}: a row is garbled: {line!r}")
        rows.setdefault(band, []).append((vctrl, freq))
    table = {band: tuple(map(list, zip(*sorted(points)))) for band, points in rows.items()}
    try:
        vco.check(table)
    except vco.TableError as failure:
        raise LogicError(f"{path}: {failure}") from None
    return table


def skip_limit():
    """Reset value of the skip limit register, in 1/256 of the ratio."""
    found = re.search(r"RESET_SKIP\s*=\s*8'd(\d+)", (ROOT / "rtl" / "registers.sv").read_text())
    if not found:
        raise LogicError("rtl/registers.sv sets no RESET_SKIP")
    return int(found.group(1)) / 256


def settings(table, case, table_file):
    """key=value arguments of the harness for one case."""
    loop = linear.Loop()
    low, high = vco.window(VDD)
    vsearch = VDD / 2 + vco.SEARCH_OFFSET
    limit = skip_limit()
    frequency = lambda band, vctrl: vco.frequency(table, band, vctrl)
    values = {
        "table": table_file,
        "r1": loop.r1, "c1": loop.c1, "c2": loop.c2, "r3": loop.r3, "c3": loop.c3,
        "hold_c1": HOLD_SETTLE / math.log((high - low) / 1e-3) / loop.c1,
        "hold_vctrl": HOLD_VCTRL,
        "pump_minimum": linear.PUMP_MINIMUM, "pump_ratio": linear.PUMP_RATIO,
        "gear_current": linear.GEAR_CURRENT, "gear_resistance": linear.GEAR_RESISTANCE,
        "vdd": VDD, "search_offset": vco.SEARCH_OFFSET, "window_margin": vco.WINDOW_MARGIN,
        "output_delay": OUTPUT_DELAY, "launch_delay": cosim.LAUNCH_DELAY, "divclk_periods": DIVCLK_PERIODS,
        "clock_to_q": CLOCK_TO_Q_FAST if case in PATTERN_CASES else CLOCK_TO_Q,
        "edge_high_ratio": (frequency(0, vsearch) + frequency(0, high)) / 2 / 100e6,
        "edge_low_ratio": (frequency(15, low) + frequency(15, vsearch)) / 2 / 100e6,
        "fail_high_scale": 2.46e9 * (1 - FAIL_MARGIN) / frequency(0, high),
        "fail_low_scale": 2.34e9 * (1 + FAIL_MARGIN) / frequency(15, low),
        "skip_below": 0.95 * limit, "skip_above": 1.05 * limit,
        "pattern_cycles": PATTERN_CYCLES,
        "override_band": max(band for band in range(16) if frequency(band, vsearch) >= 2.4e9),
    }
    return [f"{key}={value}" if isinstance(value, (str, Path)) else f"{key}={value:.12g}"
            for key, value in values.items()]


def parse(text, case):
    """The checks of one case from the harness's output, as (name, passed, detail), and its figures.

    Every line must be understood, the case must be named, and its end line
    must count exactly the checks printed."""
    lines = text.splitlines()
    if not lines or lines[0] != f"case {case}":
        raise LogicError(f"{case}: the harness did not start the case")
    checks = []
    figures = {}
    ended = None
    for line in lines[1:]:
        if ended is not None:
            raise LogicError(f"{case}: output after the end line: {line!r}")
        if found := CHECK.fullmatch(line):
            checks.append((found.group(1), found.group(2) == "pass", found.group(3)))
        elif found := FIGURE.fullmatch(line):
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise LogicError(f"{case}: garbled figure {line!r}") from None
        elif found := END.fullmatch(line):
            if found.group(1) != case:
                raise LogicError(f"{case}: the end line names {found.group(1)}")
            ended = int(found.group(2))
        else:
            raise LogicError(f"{case}: garbled line {line!r}")
    if ended is None:
        raise LogicError(f"{case}: the harness never ended the case")
    if ended != len(checks) or not checks:
        raise LogicError(f"{case}: {len(checks)} checks printed, the end line counts {ended}")
    return checks, figures


def read_record(path):
    """Divider edges (time, modulus, nearest reference edge) and VCO cycles at each reference edge."""
    edges, counts = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            if fields[0] == "edge" and len(fields) == 4:
                edges.append((float(fields[1]), int(fields[2]), float(fields[3])))
            elif fields[0] == "count" and len(fields) == 3:
                counts.append((float(fields[1]), float(fields[2])))
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise LogicError(f"{path}: garbled line {line!r}") from None
    if not edges or not counts:
        raise LogicError(f"{path}: the record holds no divider edges or no cycle counts")
    return np.array(edges, dtype=float), np.array(counts, dtype=float)


def corrected_phase(edges, ratio):
    """Reference edge times and the phase error (s) with the modulator's pattern removed.

    The pattern is the sum of each divider cycle's VCO count less the ratio,
    in periods of the target frequency."""
    times, moduli, references = edges.T
    pattern = np.cumsum(moduli - ratio) / (ratio * FREF)
    return references, times - references - pattern


def settled_time(edges, counts, ratio, start, end):
    """Time after which the loop stays within 20 ps and 1 ppm, or infinity if it has not settled
    2 us before the end of the span."""
    chosen = edges[(edges[:, 0] >= start) & (edges[:, 0] <= end)]
    if chosen.shape[0] < 2 or chosen[-1, 0] < end - FINAL_SPAN:
        raise LogicError(f"the record holds too few divider edges from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    times, error = corrected_phase(chosen, ratio)
    final = error[times >= end - FINAL_SPAN].mean()
    outside = times[np.abs(error - final) > PHASE_TOLERANCE]
    settled = max(start, outside.max()) if outside.size else start

    span = counts[(counts[:, 0] >= start) & (counts[:, 0] <= end)]
    stops = np.searchsorted(span[:, 0], span[:, 0] + FREQUENCY_WINDOW - 1e-12)
    whole = stops < len(span)
    first, last = span[whole], span[stops[whole]]
    average = (last[:, 1] - first[:, 1]) / (last[:, 0] - first[:, 0])
    off = last[np.abs(average / (ratio * FREF) - 1) > FREQUENCY_TOLERANCE, 0]
    if off.size:
        settled = max(settled, off.max())
    return math.inf if settled >= end - UNSETTLED_TAIL else float(settled)


def average_ppm(counts, start, end, ratio):
    """VCO frequency averaged from start to end, in ppm from the target."""
    span = counts[(counts[:, 0] >= start) & (counts[:, 0] <= end)]
    if span.shape[0] < 2:
        raise LogicError(f"no reference edges from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    average = (span[-1, 1] - span[0, 1]) / (span[-1, 0] - span[0, 0])
    return (average / (ratio * FREF) - 1) * 1e6


def measured(figures, record):
    """Checks that the bench makes on the harness's record."""
    checks = []
    if "settle_ratio" in figures:
        edges, counts = read_record(record)
        start, end = figures["settle_from_us"] * 1e-6, figures["settle_end_us"] * 1e-6
        settled = settled_time(edges, counts, figures["settle_ratio"], start, end)
        lock = figures["lock_us"] * 1e-6 if figures["lock_us"] >= 0 else math.inf
        early = lock < settled
        checks.append(("lock_after_settling", not early,
                       f"loop settled to 1 ppm and 20 ps at {settled * 1e6:.3f} us, lock at {lock * 1e6:.3f} us"))
    if "final_ratio" in figures:
        _, counts = read_record(record)
        end = figures["final_end_us"] * 1e-6
        ppm = average_ppm(counts, end - FINAL_FREQUENCY_SPAN, end, figures["final_ratio"])
        checks.append(("final_frequency", abs(ppm) <= FREQUENCY_TOLERANCE * 1e6, f"{ppm:.3f} ppm over the last 2 us"))
    return checks


def parse_reset(text):
    """Outputs unknown after reset, from the Icarus testbench's output."""
    unknown = set()
    inspected = []
    count = None
    for line in text.splitlines():
        if found := re.fullmatch(r"unknown (\w+) (\w+)", line):
            unknown.add(found.group(1))
        elif found := re.fullmatch(r"inspected (\w+)", line):
            inspected.append(found.group(1))
        elif found := re.fullmatch(r"unknown_outputs (\d+)", line):
            count = int(found.group(1))
        elif "$finish called at" in line:
            continue
        else:
            raise LogicError(f"reset test: garbled line {line!r}")
    if tuple(inspected) != RESET_POINTS:
        raise LogicError(f"reset test: inspected {inspected}, expected {list(RESET_POINTS)}")
    if count is None or count != len(unknown):
        raise LogicError(f"reset test: {count} unknown outputs counted, {len(unknown)} named")
    return count, sorted(unknown)


def build(folder):
    """Compile the harness with the logic into folder/harness."""
    objects = folder / "harness_obj"
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-O3", "--public-flat-rw",
               f"-I{ROOT / 'rtl'}", "--top-module", "kemfracsyn_logic", "--Mdir", str(objects),
               "-o", str(folder / "harness"), *map(str, RTL), str(HARNESS)]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "harness_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"the harness did not build, see {folder / 'harness_build.log'}")
    return folder / "harness"


def run_case(harness, case, table, table_file, folder):
    record = folder / f"record_{case}.txt"
    record.unlink(missing_ok=True)
    done = subprocess.run([str(harness), case, *settings(table, case, table_file), f"record={record}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise LogicError(f"{case}: the harness stopped with status {done.returncode}: {done.stderr.strip()}")
    checks, figures = parse(done.stdout, case)
    return checks + measured(figures, record)


def reset_test(folder):
    """Icarus runs the logic top as Yosys elaborates it, because Icarus cannot
    read the pump table's unpacked localparam array."""
    netlist = folder / "logic_netlist.v"
    script = (f"read_slang {' '.join(map(str, RTL))}; hierarchy -top kemfracsyn_logic; proc; flatten; "
              f"opt_clean; simplemap t:$bwmux; write_verilog -noattr {netlist}")
    steps = [(["yosys", "-q", "-p", script], "yosys"),
             (["iverilog", "-g2012", "-o", str(folder / "reset.vvp"), "-s", "logic_reset_tb",
               str(RESET_BENCH), str(netlist)], "iverilog"),
             (["vvp", "-n", str(folder / "reset.vvp")], "vvp")]
    for command, name in steps:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder,
                              env=dict(os.environ, TMPDIR=str(folder)))
        (folder / f"reset_{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise LogicError(f"reset test: {name} failed, see {folder / f'reset_{name}.log'}")
    return parse_reset(done.stdout)


def measure(folder, cases=CASES):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = read_table()
    table_file = folder / "vco_table.txt"
    table_file.write_text("".join(f"{band} {vctrl:.6f} {freq:.3f}\n"
                                  for band, (voltages, frequencies) in sorted(table.items())
                                  for vctrl, freq in zip(voltages, frequencies)))
    harness = build(folder)

    failures = checks = 0
    for case in cases:
        print(f"case {case}")
        for name, passed, detail in run_case(harness, case, table, table_file, folder):
            print(f"  {name}: {'pass' if passed else 'FAIL'} ({detail})")
            checks += 1
            failures += not passed

    unknown, names = reset_test(folder)
    print(f"reset test in Icarus: {unknown} outputs unknown" + (f" ({', '.join(names)})" if names else ""))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic bench CPU: {cpu.ru_utime + cpu.ru_stime:.1f} s")
    return {"failures": failures, "checks": checks, "unknown_outputs": unknown}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=CASES, help="run only this case (repeatable)")
    arguments = parser.parse_args()
    cases = tuple(arguments.case) if arguments.case else CASES
    return run("logic", lambda folder: measure(folder, cases), (LogicError, OSError))


if __name__ == "__main__":
    sys.exit(main())
