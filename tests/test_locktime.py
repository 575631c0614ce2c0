import math
import shutil
import subprocess

import numpy as np
import pytest

from model import cosim, locktime, mash, spice

FREF = 100e6
VDD = 1.8
TAU = 2.75e-6
WINDOW = 1e-6


def record(error, ratio=24.3, cycles=2000, start_ref=5e-6, nint=24, frac=mash.frac_word(0.3) + 1):
    """Divider edges and VCO counts of a loop whose corrected error at reference edge k is error(t_k)."""
    counts = mash.moduli(nint, frac, cycles - 1).astype(float)
    period = 1 / (ratio * FREF)
    ref = start_ref + np.arange(cycles) / FREF
    drift = np.concatenate(([0.0], np.cumsum(counts - ratio)))
    div = ref + error(ref - start_ref) + period * drift
    return div, counts, start_ref


def decay(amplitude, tau=TAU, final=0.0):
    return lambda t: final + amplitude * np.exp(-t / tau)


def first_edge_at_or_after(time):
    return math.ceil(round(time * FREF, 6)) / FREF


RATIO = mash.ratio(24, mash.frac_word(0.3) + 1)


# lock time

def test_frequency_sets_the_lock_time_of_a_slow_tail():
    amplitude = 100e-12
    div, counts, first = record(decay(amplitude), ratio=RATIO)
    found, final, _ = locktime.lock_time(div, counts, first, RATIO, first)
    # the window's average falls to 1 ppm when A exp(-t / tau) (exp(W / tau) - 1) / W = 1e-6
    expected = TAU * math.log(amplitude * (math.exp(WINDOW / TAU) - 1) / (WINDOW * 1e-6))
    assert found == pytest.approx(first_edge_at_or_after(expected), abs=1.5e-8)
    assert final == pytest.approx(0.0, abs=0.2e-12)
    # the phase alone would settle at tau ln(5), far earlier
    assert found > 2 * TAU * math.log(5)


def test_phase_sets_the_lock_time_when_frequency_is_free():
    amplitude = 100e-12
    div, counts, first = record(decay(amplitude), ratio=RATIO)
    found, _, _ = locktime.lock_time(div, counts, first, RATIO, first, frequency_tolerance=1.0)
    assert found == pytest.approx(first_edge_at_or_after(TAU * math.log(5)), abs=1.5e-8)

    # twice the tolerance settles one tau ln 2 sooner
    wider, _, _ = locktime.lock_time(div, counts, first, RATIO, first, frequency_tolerance=1.0,
                                     phase_tolerance=40e-12)
    assert found - wider == pytest.approx(TAU * math.log(2), abs=2e-8)


def test_window_and_frequency_tolerance_scale_as_their_formula():
    amplitude = 100e-12
    div, counts, first = record(decay(amplitude), ratio=RATIO)
    base, _, _ = locktime.lock_time(div, counts, first, RATIO, first)
    wider, _, _ = locktime.lock_time(div, counts, first, RATIO, first, frequency_tolerance=2e-6)
    assert base - wider == pytest.approx(TAU * math.log(2), abs=2e-8)
    longer, _, _ = locktime.lock_time(div, counts, first, RATIO, first, window=2e-6)
    expected = TAU * math.log(amplitude * (math.exp(2e-6 / TAU) - 1) / (2e-6 * 1e-6))
    assert longer == pytest.approx(first_edge_at_or_after(expected), abs=1.5e-8)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_is_measured_from_the_final_value_either_side(sign):
    div, counts, first = record(decay(sign * 100e-12, final=370e-12), ratio=RATIO)
    found, final, corrected = locktime.lock_time(div, counts, first, RATIO, first)
    reference, _, _ = locktime.lock_time(*record(decay(100e-12), ratio=RATIO), RATIO, first)
    assert final == pytest.approx(370e-12, abs=0.2e-12)
    assert found == pytest.approx(reference, abs=1e-12)
    assert corrected[0] - final == pytest.approx(sign * 100e-12, abs=0.1e-12)


def test_lock_time_counts_from_the_start_given():
    div, counts, first = record(decay(100e-12), ratio=RATIO)
    found, _, _ = locktime.lock_time(div, counts, first, RATIO, first)
    earlier, _, _ = locktime.lock_time(div, counts, first, RATIO, first - 3e-6)
    assert earlier - found == pytest.approx(3e-6, abs=1e-12)


def test_a_late_excursion_moves_the_lock_time():
    def bump(t):
        return np.where((t > 14e-6) & (t < 14.2e-6), 30e-12, 0.0) + decay(20e-12, tau=0.3e-6)(t)

    div, counts, first = record(bump, ratio=RATIO)
    found, _, _ = locktime.lock_time(div, counts, first, RATIO, first, frequency_tolerance=1.0)
    assert found == pytest.approx(14.2e-6, abs=1.5e-8)


def test_a_frequency_offset_never_settles():
    # 2 ppm of frequency error is a phase ramp of 2 ps every microsecond
    div, counts, first = record(lambda t: -2e-6 * t, ratio=RATIO)
    with pytest.raises(locktime.Unsettled):
        locktime.lock_time(div, counts, first, RATIO, first)

    # a ratio 1 ppm away from the target reads as the same offset
    div, counts, first = record(lambda t: 0.0 * t, ratio=RATIO)
    with pytest.raises(locktime.Unsettled):
        locktime.lock_time(div, counts, first, RATIO * (1 + 2e-6), first)


def test_settling_near_the_end_is_unsettled():
    div, counts, first = record(decay(100e-12), ratio=RATIO, cycles=1200)
    with pytest.raises(locktime.Unsettled):
        locktime.lock_time(div, counts, first, RATIO, first)


@pytest.mark.parametrize("change", ["short_counts", "nan", "backwards", "fraction", "ratio", "window", "brief"])
def test_lock_time_refuses_bad_input(change):
    div, counts, first = record(decay(100e-12), ratio=RATIO)
    ratio, window = RATIO, WINDOW
    if change == "short_counts":
        counts = counts[:-1]
    elif change == "nan":
        div[100] = np.nan
    elif change == "backwards":
        div[[100, 101]] = div[[101, 100]]
    elif change == "fraction":
        counts[10] += 0.5
    elif change == "ratio":
        ratio = -RATIO
    elif change == "window":
        window = 0.0
    else:
        div, counts = div[:150], counts[:149]
    with pytest.raises(locktime.LockError):
        locktime.lock_time(div, counts, first, ratio, first, window=window)


# divider cycles

def test_divider_cycles_count_each_cycle_and_pair_the_first_edge():
    vco_edges = np.arange(0, 2000) * 0.4e-9 + 0.1e-9
    div = vco_edges[[10, 34, 58, 83]] + 20e-12
    ref = np.arange(0, 10) * 10e-9 + 4.2e-9
    edges, counts, first = locktime.divider_cycles(div, vco_edges, ref, 0.0, 1.0)
    assert np.array_equal(counts, [24, 24, 25])
    assert first == pytest.approx(4.2e-9)
    edges, counts, _ = locktime.divider_cycles(div, vco_edges, ref, div[0], 1.0)
    assert edges.size == 3


def test_divider_cycles_fail_without_cover_or_partner():
    vco_edges = np.arange(0, 30) * 0.4e-9
    div = np.array([1e-9, 10.6e-9, 20.2e-9, 29.8e-9])
    with pytest.raises(locktime.LockError):
        locktime.divider_cycles(div, vco_edges, np.arange(4) * 10e-9, 0.0, 1.0)
    vco_edges = np.arange(0, 100) * 0.4e-9
    with pytest.raises(locktime.LockError):
        locktime.divider_cycles(div, vco_edges, np.array([6.1e-9, 16.1e-9]), 0.0, 1.0)
    with pytest.raises(locktime.LockError):
        locktime.divider_cycles(div, vco_edges, np.arange(4) * 10e-9, 25e-9, 1.0)


# divider excursion

def test_excursion_finds_the_farthest_edge_either_side():
    ref = np.arange(100) * 10e-9
    div = ref[10:90] + 0.3e-9
    div[40] = ref[50] - 2.5e-9
    assert locktime.excursion(div, ref, 0.0, 1.0) == pytest.approx(2.5e-9)
    div[40] = ref[50] + 4.0e-9
    assert locktime.excursion(div, ref, 0.0, 1.0) == pytest.approx(4.0e-9)
    assert locktime.excursion(div, ref, ref[51], 1.0) == pytest.approx(0.3e-9)
    with pytest.raises(locktime.LockError):
        locktime.excursion(div, ref, 2.0, 3.0)


# worst run and early flags

def test_worst_picks_the_longest_in_either_order():
    slow, quick = {"lock_time": 12e-6}, {"lock_time": 9e-6}
    assert locktime.worst({"a": slow, "b": quick})[0] == "a"
    assert locktime.worst({"b": quick, "a": slow})[0] == "a"
    with pytest.raises(locktime.LockError):
        locktime.worst({})


def test_early_flags_are_counted():
    results = [{"lock_time": 10e-6, "flag": 12e-6}, {"lock_time": 10e-6, "flag": 9e-6},
               {"lock_time": 10e-6, "flag": math.nan}, {"lock_time": 10e-6, "flag": 10e-6}]
    assert locktime.flags_early(results) == 1
    assert locktime.flags_early(results[::-1]) == 1
    assert locktime.flags_missing(results) == 1


# words and targets

def test_word_of_the_range_ends_and_middle():
    assert locktime.word(2.40e9) == (24, 0)
    nint, frac = locktime.word(2.34e9)
    assert nint == 23 and mash.ratio(nint, frac) * FREF == pytest.approx(2.34e9, abs=4)
    nint, frac = locktime.word(2.46e9)
    assert nint == 24 and mash.ratio(nint, frac) * FREF == pytest.approx(2.46e9, abs=4)
    for outside in (2.33e9, 2.47e9):
        with pytest.raises(locktime.LockError):
            locktime.word(outside)


def linear_table(top=2.6e9, step=25e6, gain=50e6):
    vctrl = np.linspace(0.35, VDD - 0.35, 6)
    return {band: (vctrl.copy(), top - band * step + gain * (vctrl - 0.35)) for band in range(16)}


def test_targets_straddle_the_preset_nearest_the_middle():
    chosen = dict(locktime.targets(linear_table(), VDD))
    # at vsearch = 1.16 V band 9 gives 2.4155 GHz and band 10 2.3905 GHz, the nearer to 2.40 GHz
    preset = 2.6e9 - 10 * 25e6 + 50e6 * 0.81
    assert chosen["band10-"] == pytest.approx(preset * 0.998)
    assert chosen["band10+"] == pytest.approx(preset * 1.002)
    assert [chosen[name] for name in ("2.34", "2.40", "2.46")] == [2.34e9, 2.40e9, 2.46e9]


# corner figures

def figures():
    values = {f"cp_current_code{code}_ua": 20 * 4 ** (code / 15) for code in range(16)}
    values |= {"cp_gear_ratio_min": 8.0, "cp_gear_ratio_max": 8.5, "cp_mismatch_pct": 1.0,
               "cp_gear_mismatch_pct": 4.0, "lf_hold_settle_ns": 400.0, "lf_r1_kohm": 19.5,
               "lf_r3_kohm": 7.1, "lf_c1_pf": 180.0, "lf_c2_pf": 6.0, "lf_c3_pf": 7.5,
               "bias_vref_v": 0.9,
               "bias_vsearch_offset_v": 0.26, "lf_gear_ohm": 200.0, "bias_ibias_cp_ua": 10.0,
               "pfd_reset_ps": 200.0, "pfd_refclk_delay_ps": 100.0}
    return values


def test_corner_takes_the_bench_figures():
    loop = locktime.corner(figures(), linear_table(), VDD)
    assert loop.currents[0] == pytest.approx(20e-6) and loop.currents[15] == pytest.approx(80e-6)
    assert loop.gear_ratio == pytest.approx(math.sqrt(8.0 * 8.5))
    assert loop.mismatch == pytest.approx(0.01) and loop.gear_mismatch == pytest.approx(-0.04)
    assert loop.vsearch == pytest.approx(1.16)
    # 400 ns to settle a 1.1 V swing to 1 mV through the 180 pF of C1
    assert loop.rhold == pytest.approx(400e-9 / math.log(1.1e3) / 180e-12)
    assert loop.r1 == pytest.approx(19.5e3) and loop.rgear == pytest.approx(200.0)
    assert loop.c1 == pytest.approx(180e-12) and loop.c3 == pytest.approx(7.5e-12)
    params = loop.params()
    assert params["icp15"] == pytest.approx(80e-6) and params["treset"] == pytest.approx(200e-12)


@pytest.mark.parametrize("missing", ["cp_gear_mismatch_pct", "lf_hold_settle_ns", "cp_current_code7_ua", "lf_c3_pf"])
def test_corner_fails_on_a_missing_figure(missing):
    values = figures()
    del values[missing]
    with pytest.raises(locktime.LockError):
        locktime.corner(values, linear_table(), VDD)
    values = figures() | {missing: float("nan")}
    with pytest.raises(locktime.LockError):
        locktime.corner(values, linear_table(), VDD)


def test_band_curves_reproduce_a_cubic_and_refuse_a_kink():
    vctrl = np.linspace(0.35, 1.45, 6)
    table = {band: (vctrl.copy(), 2.5e9 - band * 25e6 + 50e6 * (vctrl - 0.9) - 8e6 * (vctrl - 0.9) ** 3)
             for band in range(16)}
    curves = locktime.band_curves(table, VDD)
    assert curves[3] == pytest.approx([2.5e9 - 75e6, 50e6, 0.0, -8e6], abs=1.0)
    kinked = dict(table)
    kinked[5] = (vctrl, table[5][1] + np.where(vctrl > 1.0, 5e6 * (vctrl - 1.0) / 0.45, 0.0) * 40)
    with pytest.raises(locktime.LockError):
        locktime.band_curves(kinked, VDD)


def test_oscillator_line_holds_every_band():
    line = locktime.corner(figures(), linear_table(), VDD).oscillator()
    assert line.startswith(".model oscillator vcoband vdd=1.8 ")
    assert all(f"band{band}_c3=" in line for band in range(16))
    assert "steps=2" in line


# logic lines

def test_logic_lines_tie_fixed_bits_and_drive_changed_ones(tmp_path):
    library = tmp_path / "logic.so"
    library.write_bytes(b"")
    text = locktime.logic_lines([(0.0, 24, 1), (30e-6, 23, 1)], library)
    instance = next(line for line in text.splitlines() if line.startswith("alogic "))
    inputs = instance.split("[")[1].split("]")[0].split()
    assert len(inputs) == 32 and inputs[-3:] == ["resetn", "divclkd", "refclk"]
    # frac[23] first, frac[0] set, then nint 24 = 11000 to 23 = 10111 from its top bit
    assert inputs[23] == "logicone" and inputs[:23] == ["logiczero"] * 23
    assert inputs[24] == "logicone" and inputs[25:29] == ["wordd25", "wordd26", "wordd27", "wordd28"]
    assert "vword28 word28 0 pwl(0 {0*vdd} 3e-05 {0*vdd} 3.00001e-05 {1*vdd})" in text
    outputs = instance.split("[")[2].split("]")[0].split()
    assert outputs == [f"{name}d" for name in cosim.LOGIC_OUTPUTS]
    assert outputs[8] == "lockd" and outputs[-1] == "biasend"
    assert "adrivepumpen [pumpend] [pumpen] drive" in text and "adrivep3" not in text


def test_logic_lines_refuse_a_word_out_of_order(tmp_path):
    library = tmp_path / "logic.so"
    library.write_bytes(b"")
    with pytest.raises(locktime.LockError):
        locktime.logic_lines([(1e-6, 24, 0)], library)
    with pytest.raises(locktime.LockError):
        locktime.logic_lines([(0.0, 24, 0), (0.0, 23, 0)], library)
    with pytest.raises(locktime.LockError):
        locktime.logic_lines([(0.0, 24, 0)], tmp_path / "missing.so")


def test_runs_of_a_corner_relock_across_the_range():
    runs = locktime.lock_runs(linear_table(), VDD)
    assert [run.label for run in runs] == ["2.34", "2.40", "2.46", "band10-", "band10+"]
    first = runs[0]
    assert first.segments() == [(0.0, locktime.RUN_LENGTH, 2.34e9),
                                (locktime.RUN_LENGTH, 2 * locktime.RUN_LENGTH, 2.46e9)]
    assert runs[1].segments() == [(0.0, locktime.RUN_LENGTH, 2.40e9)]
    assert first.words()[1] == (locktime.RUN_LENGTH, *locktime.word(2.46e9))


# banded oscillator

def test_banded_oscillator_follows_band_control_and_enable(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    model = tmp_path / "vcoband.osdi"
    subprocess.run(["openvaf", str(locktime.VCO_SOURCE), "-o", str(model)], check=True, capture_output=True)
    supply = 1.71
    loop = locktime.corner(figures(), linear_table(), supply)
    deck = f"""banded oscillator
vcontrol vctrl 0 pwl(0 0.9 20n 0.9 20.01n 1.2)
vband3 band3 0 0
vband2 band2 0 pwl(0 0 40n 0 40.01n 1.8)
vband1 band1 0 0
vband0 band0 0 1.8
ven en 0 pwl(0 0 5n 0 5.01n 1.8)
noscillator vctrl band3 band2 band1 band0 en outp outn clk oscillator
{loop.oscillator()}
.tran 1n 60n 0 1n
.control
pre_osdi {model}
set filetype=binary
run
write vcoband.raw
.endc
.end
"""
    spice.run(deck, tmp_path, "vcoband")
    vectors = spice.read_raw(tmp_path / "vcoband.raw")
    time, clk = vectors["time"], vectors["v(clk)"]
    edges = locktime.sampled_rises(time, clk, supply)
    assert edges[0] > 5e-9
    assert np.max(clk) == pytest.approx(supply, rel=1e-3)

    # band 1 at 0.9 V, then 1.2 V, then band 5 at 1.2 V
    for start, stop, band, vctrl in ((6e-9, 20e-9, 1, 0.9), (21e-9, 40e-9, 1, 1.2), (41e-9, 60e-9, 5, 1.2)):
        inside = edges[(edges > start) & (edges < stop)]
        expected = 2.6e9 - band * 25e6 + 50e6 * (vctrl - 0.35)
        assert 1 / np.mean(np.diff(inside)) == pytest.approx(expected, rel=1e-5)

    # after the first edge, where en lets the clock go, a time point lands just past every
    # crossing, at least 2 mV beyond the threshold and within the guard at the clock's slope
    above = clk[np.searchsorted(time, edges[1:])]
    assert np.all(above >= supply / 2 + 2e-3) and np.max(above) < supply / 2 + 2e-2


# a whole segment from waveforms

def waveforms(error, flag, cycles=2200, enable=0.2e-6, pump=1.0e-6):
    """Vectors of a run whose corrected error after the pump's enable follows error(t)."""
    nint, frac = locktime.word(2.40e9)
    ratio = mash.ratio(nint, frac)
    div, counts, first = record(error, ratio=ratio, cycles=cycles, start_ref=pump + 5e-9, nint=nint, frac=frac)
    period = 1 / (ratio * FREF)
    vco = np.concatenate([div[k] - 10e-12 + np.arange(int(counts[k])) * (div[k + 1] - div[k]) / counts[k]
                          for k in range(cycles - 1)] + [div[-1] - 10e-12 + period * np.arange(3)])
    ref = first + np.arange(-5, cycles + 5) / FREF
    stop = div[-1] + 2e-9
    edge = 1e-12

    # every edge as a ramp of 1 ps, the oscillator's sampled at each crossing and mid-cycle
    grid = np.unique(np.concatenate([[0.0, stop], ref, ref + edge, div, div + edge, vco, vco + period / 2,
                                     [enable, enable + edge, pump, pump + edge, pump + 3e-6, pump + 3e-6 + edge,
                                      flag, flag + edge]]))
    grid = grid[grid <= stop]

    def square(edges, high):
        value = np.zeros_like(grid)
        for start in edges:
            value[(grid >= start + edge) & (grid < start + high)] = VDD
        return value

    def step(at):
        return np.where(grid >= at + edge, VDD, 0.0)

    clock = np.zeros_like(grid)
    clock[np.isin(grid, vco)] = VDD
    return {"time": grid, "ref": square(ref, 5e-9), "divseen": square(div, 2e-9), "vcoclk": clock,
            "biasen": step(enable), "pumpen": step(pump), "gear": VDD - step(pump + 3e-6),
            "lock": step(flag), "status1": np.zeros_like(grid), "status2": np.zeros_like(grid)}, ratio


def test_segment_times_the_lock_from_bias_enable():
    amplitude = 100e-12
    vectors, ratio = waveforms(decay(amplitude), flag=20e-6)
    result = locktime.segment(vectors, VDD, 0.0, vectors["time"][-1], 2.40e9)
    expected = TAU * math.log(amplitude * (math.exp(WINDOW / TAU) - 1) / (WINDOW * 1e-6))
    # the record starts 5 ns after the pump, which comes 0.8 us after bias_en
    assert result["lock_time"] == pytest.approx(expected + 0.805e-6, abs=2e-8)
    assert result["pump"] == pytest.approx(0.8e-6, abs=2e-12)
    assert result["gear_end"] == pytest.approx(3.8e-6, abs=2e-12)
    assert result["flag"] == pytest.approx(19.8e-6, abs=2e-12)
    assert result["unsettled"] == 0 and result["lost"] == 0
    assert locktime.flags_early([result]) == 0


def test_segment_marks_an_early_flag_and_an_unsettled_tail():
    vectors, _ = waveforms(decay(100e-12), flag=8e-6)
    result = locktime.segment(vectors, VDD, 0.0, vectors["time"][-1], 2.40e9)
    assert locktime.flags_early([result]) == 1
    vectors, _ = waveforms(lambda t: -3e-6 * t, flag=8e-6)
    result = locktime.segment(vectors, VDD, 0.0, vectors["time"][-1], 2.40e9)
    assert result["unsettled"] == 1
    assert result["lock_time"] == pytest.approx(vectors["time"][-1] - 0.2e-6, abs=5e-9)


def test_segment_fails_without_a_pump_enable():
    vectors, _ = waveforms(decay(100e-12), flag=20e-6)
    vectors["pumpen"] = np.zeros_like(vectors["time"])
    with pytest.raises(locktime.LockError):
        locktime.segment(vectors, VDD, 0.0, vectors["time"][-1], 2.40e9)


# figures of a corner

def results_of(times, relock=15e-6, flag=19e-6):
    """Segment results with the given cold lock times, the first run relocking in relock."""
    def result(lock, target):
        return {"lock_time": lock, "flag": flag, "gear_end": 11e-6, "unsettled": 0, "lost": 0, "failed": 0,
                "target": target}
    targets = (2.34e9, 2.40e9, 2.46e9, 2.39e9, 2.41e9)
    found = [[result(lock, target)] for lock, target in zip(times, targets)]
    found[0].append(result(relock, 2.46e9))
    return found


def test_summary_gives_the_worst_cold_start_and_the_relock():
    runs = locktime.lock_runs(linear_table(), VDD)
    found = locktime.summary(runs, results_of([14e-6, 17.5e-6, 15e-6, 12e-6, 16e-6], relock=13.25e-6))
    assert found["lock_time_us"] == pytest.approx(17.5)
    assert found["lock_time_target_ghz"] == pytest.approx(2.40)
    assert found["relock_time_us"] == pytest.approx(13.25)
    assert found["lock_time_below_preset_us"] == pytest.approx(12.0)
    assert found["lock_flag_relock_us"] == pytest.approx(19.0)
    assert found["lock_gear_end_high_us"] == pytest.approx(11.0)
    assert found["lock_flag_early"] == 0 and found["lock_preset_band"] == 10


def test_summary_counts_early_flags_in_either_order():
    runs = locktime.lock_runs(linear_table(), VDD)
    # the relock and the last cold start settle after the flag
    early = results_of([14e-6, 12e-6, 15e-6, 13e-6, 19.5e-6], relock=19.25e-6)
    assert locktime.summary(runs, early)["lock_flag_early"] == 2
    assert locktime.summary(runs, early)["lock_time_us"] == pytest.approx(19.5)
    swapped = results_of([19.5e-6, 12e-6, 15e-6, 13e-6, 14e-6], relock=12e-6)
    assert locktime.summary(runs, swapped)["lock_flag_early"] == 1
    assert locktime.summary(runs, swapped)["lock_time_us"] == pytest.approx(19.5)
    assert locktime.summary(runs, swapped)["relock_time_us"] == pytest.approx(12.0)


@pytest.mark.parametrize("change", ["no_relock", "short", "no_flag", "nan"])
def test_summary_refuses_missing_results(change):
    runs = locktime.lock_runs(linear_table(), VDD)
    results = results_of([14e-6, 17.5e-6, 15e-6, 12e-6, 16e-6])
    if change == "no_relock":
        results[0].pop()
    elif change == "short":
        results.pop()
    elif change == "no_flag":
        del results[0][1]["flag"]
    else:
        results[2][0]["lock_time"] = math.nan
    with pytest.raises(locktime.LockError):
        locktime.summary(runs, results)
