import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench import logic, vco
from model import mash

ROOT = Path(__file__).resolve().parent.parent

GOOD = """case cold_2400
check band_found pass band 7 against 7 from the table at vsearch
check lock_rises fail lock at never, within 25 us of bias_en
figure settle_ratio 24.0000000298
figure lock_us 18.82
end cold_2400 2
"""

RESET_GOOD = """inspected in_reset
inspected in_reset_with_clocks
inspected after_release
inspected after_reads
unknown_outputs 0
/x/logic_reset_tb.sv:77: $finish called at 1461000 (1ps)
"""


# harness output

def test_parse_reads_checks_and_figures():
    checks, figures = logic.parse(GOOD, "cold_2400")
    assert checks == [("band_found", True, "band 7 against 7 from the table at vsearch"),
                      ("lock_rises", False, "lock at never, within 25 us of bias_en")]
    assert figures == {"settle_ratio": pytest.approx(24.0000000298), "lock_us": 18.82}


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("case cold_2400", "case cold_2340"),
    GOOD.replace("end cold_2400 2\n", ""),
    GOOD.replace("end cold_2400 2", "end cold_2400 3"),
    GOOD.replace("end cold_2400 2", "end cold_2340 2"),
    GOOD.replace("check lock_rises fail", "check lock_rises maybe"),
    GOOD.replace("figure lock_us 18.82", "figure lock_us soon"),
    GOOD + "check late pass after the end\n",
    GOOD.replace("figure lock_us 18.82\n", "Segmentation fault\n"),
    "case cold_2400\nend cold_2400 0\n",
], ids=["empty", "other_case", "no_end", "count", "end_name", "verdict", "figure", "after_end", "stray",
        "no_checks"])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text, "cold_2400")


# reset test output

def test_parse_reset_counts_named_outputs():
    assert logic.parse_reset(RESET_GOOD) == (0, [])
    text = RESET_GOOD.replace("unknown_outputs 0", "unknown_outputs 2")
    text = "unknown p in_reset\nunknown lock in_reset\nunknown p after_release\n" + text
    assert logic.parse_reset(text) == (2, ["lock", "p"])


@pytest.mark.parametrize("text", [
    "",
    RESET_GOOD.replace("inspected after_reads\n", ""),
    RESET_GOOD.replace("unknown_outputs 0", "unknown_outputs 1"),
    RESET_GOOD.replace("unknown_outputs 0\n", ""),
    RESET_GOOD.replace("inspected in_reset\n", "inspected in reset\n"),
    "VVP error\n" + RESET_GOOD,
], ids=["empty", "missing_point", "count", "no_count", "garbled", "stray"])
def test_parse_reset_rejects_garbled_output(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


STUB = """`timescale 1ns / 1ps
module kemfracsyn_logic (
    input logic refclk, divclk, rst_n, input logic [5:0] addr, input logic [7:0] wdata, input logic wr, rd,
    output logic [7:0] rdata, output logic bias_en, vco_en, pump_en, hold, output logic [1:0] preset,
    output logic gear, restart, output logic [3:0] band, icp, p, output logic lock);
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) {rdata, bias_en, vco_en, pump_en, hold, preset, gear, restart, band, icp} <= '0;
    LOCK
    always_ff @(posedge divclk or negedge rst_n)
        if (!rst_n) p <= 4'd8;
endmodule
"""


@pytest.mark.parametrize("lock, unknown", [("assign lock = 1'b0;", []), ("assign lock = 1'bx;", ["lock"]),
                                           ("assign lock = 1'bz;", ["lock"])], ids=["known", "x", "z"])
def test_reset_bench_finds_unknown_outputs(tmp_path, lock, unknown):
    stub = tmp_path / "stub.sv"
    stub.write_text(STUB.replace("LOCK", lock))
    image = tmp_path / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_reset_tb", str(logic.RESET_BENCH),
                    str(stub)], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    assert logic.parse_reset(done.stdout) == (len(unknown), unknown)


# oscillator table and settings

def test_committed_table_has_every_band():
    table = logic.read_table()
    assert sorted(table) == list(range(16))
    assert vco.frequency(table, 0, 1.45) == pytest.approx(2.6248038e9, rel=1e-6)
    assert vco.frequency(table, 15, 0.35) == pytest.approx(2.1990966e9, rel=1e-6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("band,vctrl_v,freq_ghz", "band,vctrl,freq"),
    lambda text: text.replace("0,0.34094,2.553283", "0,0.34094,fast"),
    lambda text: text.replace("0,0.34094,2.553283", "0,0.34094"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("15,")),
], ids=["header", "value", "short_row", "missing_band"])
def test_table_rejects_garbled_file(tmp_path, change):
    path = tmp_path / "table.csv"
    path.write_text(change(logic.TABLE.read_text()))
    with pytest.raises(logic.LogicError):
        logic.read_table(path)


def test_settings_place_the_edge_and_failure_targets():
    table = logic.read_table()
    values = dict(item.split("=", 1) for item in logic.settings(table, "cold_2400", "table.txt"))
    high, vsearch, low = 1.45, 1.16, 0.35

    # 473 ns to 1 mV across 1.1 V is 6.10 time constants of the hold on C1
    assert float(values["hold_c1"]) == pytest.approx(473e-9 / math.log(1100) / 180e-12, rel=1e-6)
    assert 370 < float(values["hold_c1"]) < 380
    assert vco.frequency(table, 0, vsearch) < float(values["edge_high_ratio"]) * 1e8 < vco.frequency(table, 0, high)
    assert vco.frequency(table, 15, low) < float(values["edge_low_ratio"]) * 1e8 < vco.frequency(table, 15, vsearch)
    assert float(values["fail_high_scale"]) * vco.frequency(table, 0, high) == pytest.approx(2.46e9 * 0.993)
    assert float(values["fail_low_scale"]) * vco.frequency(table, 15, low) == pytest.approx(2.34e9 * 1.007)
    assert float(values["skip_below"]) == pytest.approx(0.95 * 22 / 256)
    assert float(values["skip_above"]) == pytest.approx(1.05 * 22 / 256)
    assert float(values["clock_to_q"]) == logic.CLOCK_TO_Q
    fast = dict(item.split("=", 1) for item in logic.settings(table, "pattern_2460", "table.txt"))
    assert float(fast["clock_to_q"]) == logic.CLOCK_TO_Q_FAST < logic.CLOCK_TO_Q


def test_skip_limit_follows_the_register_reset():
    assert logic.skip_limit() == 22 / 256


# settling of the harness's loop

RATIO = 24.0
FVCO = RATIO * logic.FREF


def record(error, duration=40e-6, frequency_error=lambda t: 0.0 * t, moduli=None):
    """Divider edges one a reference cycle with the given phase error, and VCO cycles whose
    frequency is off by frequency_error(t), integrated."""
    references = np.arange(1, int(duration * logic.FREF) + 1) / logic.FREF
    moduli = np.full(references.size, RATIO) if moduli is None else moduli
    pattern = np.cumsum(moduli - RATIO) / FVCO
    edges = np.column_stack([references + error(references) + pattern, moduli, references])
    fine = np.linspace(0, duration, 400_001)
    offset = np.concatenate([[0.0], np.cumsum((frequency_error(fine[1:]) + frequency_error(fine[:-1])) / 2 *
                                              np.diff(fine))])
    cycles = FVCO * (references + np.interp(references, fine, offset))
    return edges, np.column_stack([references, cycles])


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_time_of_a_decaying_phase_error(sign):
    tau, amplitude = 2e-6, 2e-9
    edges, counts = record(lambda t: sign * amplitude * np.exp(-t / tau) + 3e-9)
    expected = tau * math.log(amplitude / 20e-12)
    assert logic.settled_time(edges, counts, RATIO, 0.0, 40e-6) == pytest.approx(expected, abs=20e-9)
    # the tolerance is 20 ps, not 10 or 40: either moves the answer by 1.4 us
    assert abs(logic.settled_time(edges, counts, RATIO, 0.0, 40e-6) - tau * math.log(amplitude / 40e-12)) > 1e-6


def test_settled_time_of_a_decaying_frequency_error():
    tau, offset = 3e-6, 50e-6
    edges, counts = record(lambda t: 0.0 * t, frequency_error=lambda t: offset * np.exp(-t / tau))
    gain = tau / logic.FREQUENCY_WINDOW * (1 - math.exp(-logic.FREQUENCY_WINDOW / tau))
    expected = tau * math.log(offset * gain / 1e-6) + logic.FREQUENCY_WINDOW
    assert logic.settled_time(edges, counts, RATIO, 0.0, 40e-6) == pytest.approx(expected, abs=30e-9)


def test_settled_time_removes_the_modulator_pattern():
    moduli = np.tile([24, 25, 23, 26, 22, 24, 24, 24], 500)[:4000].astype(float)
    edges, counts = record(lambda t: 0.0 * t, moduli=moduli)
    assert logic.settled_time(edges, counts, RATIO, 0.0, 40e-6) == 0.0
    # left in with the wrong sign, the pattern never settles
    wrong = edges.copy()
    wrong[:, 0] -= 2 * (np.cumsum(moduli - RATIO) / FVCO)
    assert logic.settled_time(wrong, counts, RATIO, 0.0, 40e-6) == math.inf


def test_settled_time_of_an_unsettled_loop_is_infinite():
    # a slow tail sits within 20 ps over the last 3 us, but its frequency is still 7 ppm off
    tau, amplitude = 20e-6, 1e-9
    edges, counts = record(lambda t: amplitude * np.exp(-t / tau),
                           frequency_error=lambda t: amplitude / tau * np.exp(-t / tau))
    assert logic.settled_time(edges, counts, RATIO, 0.0, 40e-6) == math.inf


def test_settled_time_needs_edges_up_to_the_end():
    edges, counts = record(lambda t: 0.0 * t, duration=20e-6)
    with pytest.raises(logic.LogicError):
        logic.settled_time(edges, counts, RATIO, 0.0, 40e-6)


@pytest.mark.parametrize("ppm", [3.0, -3.0])
def test_average_ppm_of_a_known_offset(ppm):
    _, counts = record(lambda t: 0.0 * t, frequency_error=lambda t: ppm * 1e-6 + 0.0 * t)
    assert logic.average_ppm(counts, 38e-6, 40e-6, RATIO) == pytest.approx(ppm, abs=1e-3)
    with pytest.raises(logic.LogicError):
        logic.average_ppm(counts, 41e-6, 42e-6, RATIO)


def write_record(path, edges, counts):
    lines = [f"edge {t:.12e} {int(m)} {r:.12e}" for t, m, r in edges]
    lines += [f"count {t:.12e} {c:.6f}" for t, c in counts]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("lock_us, passed", [(15.0, True), (5.0, False)], ids=["after", "before"])
def test_measured_flags_a_lock_before_settling(tmp_path, lock_us, passed):
    edges, counts = record(lambda t: 2e-9 * np.exp(-t / 2e-6))
    path = tmp_path / "record.txt"
    write_record(path, edges, counts)
    figures = {"settle_ratio": RATIO, "settle_from_us": 0.0, "settle_end_us": 40.0, "lock_us": lock_us,
               "final_ratio": RATIO, "final_end_us": 40.0}
    checks = dict((name, verdict) for name, verdict, _ in logic.measured(figures, path))
    assert checks == {"lock_after_settling": passed, "final_frequency": True}


def test_measured_fails_on_a_missing_or_garbled_record(tmp_path):
    figures = {"final_ratio": RATIO, "final_end_us": 40.0}
    with pytest.raises(OSError):
        logic.measured(figures, tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("edge 1e-8 24 1e-8\ncount 1e-8 240.0\ncount soon\n")
    with pytest.raises(logic.LogicError):
        logic.measured(figures, garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(logic.LogicError):
        logic.measured(figures, empty)


# the modulator's race mode

def first_order_words(nint, frac, cycles):
    """p after each clock edge with the first accumulator alone, through the same carry delays."""
    step, mask = 2 * frac + 1, (1 << 25) - 1
    total = carry = delayed = twice = 0
    words = []
    for _ in range(cycles):
        words.append(nint + twice - 16)
        twice, delayed = delayed, carry
        total += step
        carry, total = total >> 25, total & mask
    return np.array(words)


@pytest.mark.parametrize("nint, frac", [(24, mash.frac_word(0.3)), (23, mash.frac_word(0.99))])
def test_first_only_runs_the_first_accumulator_alone(tmp_path, nint, frac):
    image = tmp_path / "mash_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "mash_tb", "-o", str(image), str(ROOT / "tests" / "cases" / "mash_tb.sv"),
                    str(ROOT / "rtl" / "mash.sv")], check=True, capture_output=True)
    out = tmp_path / "p.txt"
    cycles = 4000
    subprocess.run(["vvp", "-n", str(image), f"+nint={nint}", f"+frac={frac}", f"+cycles={cycles}", "+first_only",
                    f"+out={out}"], check=True, capture_output=True)
    words = np.array([int(word, 16) for word in out.read_text().split()])
    assert words[0] == mash.RESET_P
    assert np.array_equal(words[1:], first_order_words(nint, frac, cycles))
    # once the carry delays fill, within one VCO period of the ideal phase, and unlike the third-order words
    drift = np.cumsum(words[1:] + 16 - mash.ratio(nint, frac))
    assert np.ptp(drift[2:]) <= 1.0 + 1e-6
    assert not np.array_equal(words[1:], mash.sequence(nint, frac, cycles).p)


# reference watchdog

def watchdog_figures(tmp_path, lock_detect):
    image = tmp_path / "watchdog.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "watchdog_tb",
                    str(ROOT / "tests" / "cases" / "watchdog_tb.sv"), str(lock_detect),
                    str(ROOT / "rtl" / "synchronizer.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    found = dict(re.findall(r"^(straddle_drops|stop_delay_ns) = (-?\d+)$", done.stdout, re.M))
    assert sorted(found) == ["stop_delay_ns", "straddle_drops"], done.stdout
    return int(found["straddle_drops"]), int(found["stop_delay_ns"])


def test_watchdog_holds_while_divclk_straddles_refclk_and_trips_when_it_stops(tmp_path):
    drops, delay = watchdog_figures(tmp_path, ROOT / "rtl" / "lock_detect.sv")
    assert drops == 0
    assert 0 < delay <= 150


def test_watchdog_bench_catches_a_bit_that_flips_on_every_reference_edge(tmp_path):
    text = (ROOT / "rtl" / "lock_detect.sv").read_text()
    text = text.replace("beat <= beat + 2'd1;", "beat <= {~beat[1], 1'b0};")
    assert "~beat[1]" in text
    copy = tmp_path / "lock_detect.sv"
    copy.write_text(text)
    drops, _ = watchdog_figures(tmp_path, copy)
    assert drops > 0
