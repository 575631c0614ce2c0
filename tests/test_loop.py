import os
import time

import numpy as np
import pytest

from bench import loop
from model import linear, mash, measure, pumptable

VDD = 1.8
EDGE = 1e-12
MODEL_NODES = {"div": "v(xloop.div)", "modulus": "v(modulus)", "vctrl": "v(xloop.vctrl)"}


class SlowPole:
    def __init__(self, tau):
        self.tau = tau

    def slow_time_constant(self):
        return self.tau


def square(edges, high, stop):
    """Waveform that rises at each edge and falls `high` later, sampled only at its corners."""
    times, values = [0.0], [0.0]
    for edge in edges:
        times += [edge, edge + EDGE, edge + high, edge + high + EDGE]
        values += [0.0, VDD, VDD, 0.0]
    times.append(stop)
    values.append(0.0)
    return np.array(times), np.array(values)


def record(final=150e-12, amplitude=80e-12, tau=1.2e-6, cycles=420, extra=None, ramp=0.0):
    """A locked loop's waveforms, built from the modulator's own words and a known phase error."""
    period = 1 / loop.FREF
    moduli = mash.moduli(loop.NINT, loop.FRAC, cycles + 2)
    vco_period = period / loop.RATIO
    enable = 100e-9
    ref = enable + 5e-9 + period * np.arange(cycles)
    error = final + amplitude * np.exp(-(ref - ref[0]) / tau) + ramp * (ref - ref[0])
    # each cycle k counts moduli[k + 1], set by the word launched after edge k - 1
    counts = moduli[1:cycles].copy()
    if extra is not None:
        counts[extra] += 1
    drift = np.concatenate(([0.0], np.cumsum(counts - loop.RATIO)))
    div = ref + error + vco_period * drift
    vco = np.concatenate([div[k] + (div[k + 1] - div[k]) * np.arange(counts[k]) / counts[k]
                          for k in range(cycles - 1)] + [div[-1] + vco_period * np.arange(30)])
    divclk = np.concatenate(([div[0] - period], div)) + 0.6e-9
    stop = div[-1] + 20 * vco_period

    grid = np.unique(np.concatenate([ref, ref + EDGE, div, div + EDGE, vco, vco + EDGE,
                                     divclk, divclk + EDGE, [0.0, stop]]))
    grid.sort()
    wave = {"time": grid}
    for name, edges, high in (("v(ref_in)", ref, period / 2), ("v(xloop.div)", div, 2e-9),
                              ("v(xloop.vcoclk)", vco, vco_period / 2), ("v(divclk)", divclk, 2e-9)):
        time, value = square(edges, high, stop)
        wave[name] = np.interp(grid, time, value)

    # p holds the word launched on each divclk edge until the next one
    words = moduli[1: divclk.size + 1] - 16
    index = np.searchsorted(divclk + 0.4e-9, grid, side="right") - 1
    word = words[np.clip(index, 0, words.size - 1)]
    for bit, name in ((8, "v(p3)"), (4, "v(p2)"), (2, "v(p1)"), (1, "v(p0)")):
        wave[name] = VDD * ((word & bit) > 0)
    # the model's modulus holds each cycle's count from its divider edge to the next
    cycle = np.clip(np.searchsorted(div, grid, side="right") - 1, 0, counts.size - 1)
    wave["v(modulus)"] = counts[cycle].astype(float)
    wave["i(vsupply)"] = np.full(grid.size, -5e-3)
    wave["v(xloop.vctrl)"] = np.full(grid.size, 0.9)
    return wave, enable, SlowPole(tau), final, amplitude, ref


def test_settling_comes_back_from_the_modulated_edges():
    wave, enable, pole, final, amplitude, ref = record()
    figures, (times, response) = loop.settling(wave, VDD, enable, loop.LOOP_NODES)
    truth = final + amplitude * np.exp(-(ref - ref[0]) / pole.tau)
    mean = np.mean(truth[-100:])
    centred = ref[-200:] - np.mean(ref[-200:])
    slope = np.sum(centred * truth[-200:]) / np.sum(centred ** 2)
    assert figures["settle_final_error_ps"] == pytest.approx(mean * 1e12, abs=0.01)
    assert figures["lock_error_ps"] == pytest.approx(np.max(np.abs(truth[-20:] - mean)) * 1e12, abs=0.01)
    assert figures["lock_drift_ppm"] == pytest.approx(abs(slope) * 1e6, abs=0.01)
    assert figures["settle_drift_ppm"] == pytest.approx(slope * 1e6, abs=0.01)
    assert figures["settle_start_error_ps"] == pytest.approx((truth[0] - mean) * 1e12, abs=0.01)
    assert figures["settle_count_errors"] == 0
    assert times == pytest.approx(ref, abs=1e-12)
    assert response == pytest.approx(truth - mean, abs=0.01e-12)


def test_negative_error_keeps_its_sign():
    wave, enable, *_ = record(final=-150e-12, amplitude=-80e-12, tau=0.3e-6)
    figures, (_, response) = loop.settling(wave, VDD, enable, loop.LOOP_NODES)
    assert figures["settle_final_error_ps"] == pytest.approx(-150, abs=0.01)
    assert figures["settle_start_error_ps"] == pytest.approx(-80, abs=0.01)
    assert response[0] < 0


@pytest.mark.parametrize("ramp", [3e-6, -3e-6])
def test_drift_of_a_mistuned_oscillator_reads_in_ppm(ramp):
    wave, enable, *_ = record(amplitude=0.0, ramp=ramp)
    figures, _ = loop.settling(wave, VDD, enable, loop.LOOP_NODES)
    assert figures["lock_drift_ppm"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_drift_ppm"] == pytest.approx(ramp * 1e6, abs=0.01)
    assert figures["lock_wander_ps"] == pytest.approx(0.0, abs=0.01)


def test_missing_divider_fails():
    wave, enable, pole, *_ = record()
    with pytest.raises(loop.LoopError):
        loop.settling(wave, VDD, enable)


def test_settling_needs_two_microseconds():
    wave, enable, *_ = record(cycles=150)
    with pytest.raises(measure.MeasureError):
        loop.settling(wave, VDD, enable, loop.LOOP_NODES)


def test_word_index_counts_from_the_divclk_before_the_last():
    divclk = np.array([1.0, 2.0, 3.0, 4.0])
    assert loop.word_index(divclk, 3.5) == 2
    assert loop.word_index(divclk, 1.5) == 0
    with pytest.raises(loop.LoopError):
        loop.word_index(divclk, 0.5)


def test_lock_point_is_minus_the_mean_pattern():
    moduli = mash.moduli(loop.NINT, loop.FRAC, 10 + loop.LOCK_POINT_CYCLES)[10:]
    drift = np.concatenate(([0.0], np.cumsum(moduli - loop.RATIO)))
    expected = -np.mean(drift) / (loop.FREF * loop.RATIO)
    assert loop.lock_point(10) == pytest.approx(expected, rel=1e-12)
    assert loop.lock_point(10) != pytest.approx(loop.lock_point(11), rel=1e-3)


def test_start_near_the_planned_error():
    assert loop.started_near(90.5)
    assert loop.started_near(106.1)
    assert not loop.started_near(3388.7)
    assert not loop.started_near(-100.0)
    assert not loop.started_near(45.0)


def test_start_error_that_is_not_a_number_fails():
    with pytest.raises(loop.LoopError):
        loop.started_near(float("nan"))


# the transistor run

RELEASE = 50e-9
FIRST = 4


def transistor_record(pull=0.0, rise=0.0, free_ppm=-760.0, cycles=16, extra=None, start_error=loop.START_ERROR,
                      delay_step=2e-12, state=0):
    """A transistor run's waveforms, whose loop moves the VCO's phase and vctrl by known amounts.

    The free VCO runs free_ppm off the locked frequency. From the first compared
    edge the loop moves its edges by pull toward the lock point, and vctrl by
    rise, each along a 40 ns ramp."""
    period = 1 / loop.FREF
    vco_period = period / loop.RATIO / (1 + free_ppm * 1e-6)
    pattern = mash.moduli(loop.NINT, loop.FRAC, cycles + 2)
    moduli = np.concatenate(([24], pattern[:cycles]))
    counts = moduli.copy()
    if extra is not None:
        counts[FIRST + extra] += 1
    index = int((RELEASE + 12e-9) / vco_period) + np.concatenate(([0], np.cumsum(counts)))
    free = vco_period * np.arange(index[-1] + 40)

    compared = free[index[FIRST]]
    vco = free - np.sign(start_error) * pull * loop.ramp_share(free, compared, 40e-9)
    div = vco[index] + 50e-12 + delay_step * (np.append(moduli, 24) - 24)
    divclk = div + 0.6e-9
    enable = div[FIRST] - period / 2
    offset = div[FIRST] - loop.lock_point(FIRST - 1) - start_error
    ref = offset + period * np.arange(-int(offset / period), int((div[-1] - offset) / period) + 2)
    stop = vco[-1] + vco_period / 4

    grid = np.unique(np.concatenate([ref, ref + EDGE, div, div + EDGE, vco, vco + EDGE, divclk, divclk + EDGE,
                                     divclk + 0.4e-9, RELEASE + loop.MEASURE_DELAY + np.array([0.0, EDGE]),
                                     [0.0, stop]]))
    wave = {"time": grid}
    for name, edges, high in (("v(ref_in)", ref, period / 2), ("v(xloop.div)", div, 2e-9),
                              ("v(xloop.vcoclk)", vco, vco_period / 2), ("v(divclk)", divclk, 2e-9)):
        time, value = square(edges, high, stop)
        wave[name] = np.interp(grid, time, value)

    # the reset word until the first launch, then the word that sets the cycle after next
    words = np.concatenate(([8], pattern[:divclk.size] - 16))
    word = words[np.searchsorted(divclk + 0.4e-9, grid, side="right")]
    for bit, name in ((8, "v(p3)"), (4, "v(p2)"), (2, "v(p1)"), (1, "v(p0)")):
        wave[name] = VDD * ((word & bit) > 0)
    wave["i(vsupply)"] = np.full(grid.size, -5e-3)
    wave["v(xloop.vctrl)"] = 0.9 + rise * loop.ramp_share(grid, compared, 40e-9)
    wave["v(xloop.up)"] = np.full(grid.size, VDD * (state > 0))
    wave["v(xloop.dn)"] = np.full(grid.size, VDD * (state < 0))
    start = {"enable": enable, "trelease": RELEASE, "resetlead": 5e-9}
    return wave, start, {"div": div, "ref": ref, "offset": offset % period, "compared": compared}


KVCO = 60e6


def control_answer(truth, rise):
    """Pull that a vctrl rise along the record's ramp gives over the last three compared edges (s)."""
    div = truth["div"][FIRST:]
    dense = np.linspace(div[0], div[-1], 200001)
    share = rise * loop.ramp_share(dense, truth["compared"], 40e-9)
    integral = np.concatenate(([0.0], np.cumsum((share[1:] + share[:-1]) / 2 * np.diff(dense))))
    return KVCO / (loop.FREF * loop.RATIO) * float(np.mean(np.interp(div[-3:], dense, integral)))


def test_correction_is_the_known_pull_through_vctrl():
    wave, start, truth = transistor_record(rise=2e-3)
    figures = loop.transistor(wave, VDD, start, KVCO)
    assert figures["loop_correction_ps"] == pytest.approx(control_answer(truth, 2e-3) * 1e12, rel=0.01)
    assert figures["loop_correction_ps"] > 1.0
    assert figures["count_errors"] == 0
    assert figures["loop_start_error_ps"] == pytest.approx(100.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-6)


def test_vctrl_that_moves_the_wrong_way_reads_negative():
    wave, start, truth = transistor_record(rise=-1e-3)
    figures = loop.transistor(wave, VDD, start, KVCO)
    assert figures["loop_correction_ps"] == pytest.approx(control_answer(truth, -1e-3) * 1e12, rel=0.01)
    assert figures["loop_correction_ps"] < -0.5


def test_rising_vctrl_moves_the_edges_earlier():
    wave, start, truth = transistor_record(rise=2e-3)
    pulled = loop.control_pull(wave, truth["div"][FIRST:], start["enable"], KVCO)
    assert pulled[0] == 0.0
    assert np.all(np.diff(pulled) >= 0)
    assert np.mean(pulled[-3:]) == pytest.approx(control_answer(truth, 2e-3), rel=0.01)


def test_phase_correction_is_the_known_pull():
    wave, start, _ = transistor_record(pull=3e-12)
    figures = loop.transistor(wave, VDD, start, KVCO)
    assert figures["loop_phase_correction_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["loop_correction_ps"] == pytest.approx(0.0, abs=1e-6)


def test_phase_pull_the_wrong_way_reads_negative():
    wave, start, _ = transistor_record(pull=-2e-12)
    assert loop.transistor(wave, VDD, start, KVCO)["loop_phase_correction_ps"] == pytest.approx(-2.0, abs=0.05)


def test_phase_correction_follows_the_free_oscillator_either_side():
    for ppm in (-760.0, 500.0):
        wave, start, _ = transistor_record(pull=1.5e-12, free_ppm=ppm)
        figures = loop.transistor(wave, VDD, start, KVCO)
        assert figures["loop_phase_correction_ps"] == pytest.approx(1.5, abs=0.05)
        assert figures["loop_free_offset_ppm"] == pytest.approx(ppm, abs=0.5)
        assert figures["loop_free_drift_ppm"] == pytest.approx(0.0, abs=0.5)


def test_free_run_is_no_correction():
    wave, start, _ = transistor_record(pull=0.0, delay_step=5e-12)
    figures = loop.transistor(wave, VDD, start, KVCO)
    assert figures["loop_phase_correction_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["loop_correction_ps"] == pytest.approx(0.0, abs=1e-6)


def test_a_cycle_one_period_long_is_one_count_error():
    wave, start, _ = transistor_record(extra=5)
    assert loop.transistor(wave, VDD, start, KVCO)["count_errors"] == 1


def test_start_away_from_the_plan_fails():
    wave, start, _ = transistor_record(start_error=300e-12)
    with pytest.raises(loop.LoopError):
        loop.transistor(wave, VDD, start, KVCO)


def test_gain_that_is_not_positive_fails():
    wave, start, _ = transistor_record(rise=1e-3)
    for kvco in (0.0, -60e6, float("nan")):
        with pytest.raises(loop.LoopError):
            loop.transistor(wave, VDD, start, kvco)


def test_too_few_cycles_on_transistors_fail():
    wave, start, _ = transistor_record(cycles=12)
    with pytest.raises(loop.LoopError):
        loop.transistor(wave, VDD, start, KVCO)


def test_missing_node_fails():
    wave, start, _ = transistor_record()
    del wave["v(p2)"]
    with pytest.raises(KeyError):
        loop.transistor(wave, VDD, start, KVCO)


def test_missing_vctrl_fails():
    wave, start, _ = transistor_record()
    del wave["v(xloop.vctrl)"]
    with pytest.raises(KeyError):
        loop.transistor(wave, VDD, start, KVCO)


def test_undecided_p_bit_fails():
    wave, start, _ = transistor_record()
    wave["v(p1)"] = np.full(wave["time"].size, VDD / 2)
    with pytest.raises(measure.MeasureError):
        loop.transistor(wave, VDD, start, KVCO)


def test_free_drift_reads_a_known_frequency_step():
    period = 1 / (loop.FREF * loop.RATIO)
    early = 100e-9 + period * np.arange(120)
    late = early[-1] + period / (1 + 10e-6) * np.arange(1, 60)
    offset, drift = loop.free_oscillator(np.concatenate((early, late)), early[-1] + loop.FREE_WINDOW - 1e-12)
    assert offset == pytest.approx(10.0, abs=0.01)
    assert drift == pytest.approx(10.0, abs=0.01)


# the stop that aligns the run

def cut(wave, stop):
    inside = wave["time"] <= stop
    return {name: values[inside] for name, values in wave.items()}


def plan(offset, stop=RELEASE + loop.MEASURE_DELAY):
    return {"vdd": VDD, "stop": stop, "trelease": RELEASE, "resetlead": 5e-9, "tref": offset,
            "error": loop.START_ERROR, "length": 120e-9}


@pytest.mark.parametrize("move", [0.0, 3.1e-9, -4.7e-9, 8.2e-9])
def test_alignment_puts_the_reference_on_the_planned_error(move):
    wave, _, truth = transistor_record(delay_step=0.0)
    offset = truth["offset"] - move
    start = loop.alignment(cut(wave, plan(offset)["stop"]), plan(offset))
    # every edge reads half an EDGE late, where the square wave crosses mid-supply
    assert start["first"] == pytest.approx(truth["div"][FIRST] + EDGE / 2, abs=0.05e-12)
    assert start["enable"] == pytest.approx(truth["div"][FIRST] + EDGE / 2 - 5e-9, abs=0.05e-12)
    assert start["wanted"] == pytest.approx(loop.lock_point(FIRST - 1) + loop.START_ERROR, rel=1e-9)
    ref = loop.reference_edges(offset, start["shift"], start["ramp_start"], start["enable"], start["end"])
    assert np.min(np.abs(ref - (start["first"] - start["wanted"]))) < 1e-15
    assert 1.5 * abs(start["shift"]) / loop.RAMP < loop.RAMP_SLOPE
    assert start["end"] == pytest.approx(start["first"] - start["wanted"] + 12.8e-8, rel=1e-12)


def test_alignment_leaves_a_held_down_detector_idle():
    wave, _, truth = transistor_record(delay_step=0.0, state=-1)
    start = loop.alignment(cut(wave, plan(truth["offset"])["stop"]), plan(truth["offset"]))
    ref = loop.reference_edges(truth["offset"], start["shift"], start["ramp_start"], start["stop"], start["enable"])
    div = truth["div"][(truth["div"] > start["stop"]) & (truth["div"] < start["enable"])]
    assert loop.detector_state(-1, ref, div) == 0


def test_alignment_without_a_divider_edge_fails():
    wave, _, truth = transistor_record()
    with pytest.raises(loop.LoopError):
        loop.alignment(cut(wave, RELEASE + 10e-9), plan(truth["offset"], RELEASE + 10e-9))


def test_alignment_with_a_wrong_word_fails():
    wave, _, truth = transistor_record()
    wave["v(p0)"] = VDD - wave["v(p0)"]
    with pytest.raises(loop.LoopError):
        loop.alignment(cut(wave, plan(truth["offset"])["stop"]), plan(truth["offset"]))


def test_alignment_of_a_short_start_fails():
    wave, _, truth = transistor_record()
    with pytest.raises(loop.LoopError):
        loop.alignment(cut(wave, RELEASE + 15e-9), plan(truth["offset"]))


def test_reference_ramp_keeps_every_edge():
    period = 1 / loop.FREF
    for shift in (7e-9, -7e-9):
        ref = loop.reference_edges(3e-9, shift, 100e-9, 0.0, 305e-9)
        assert np.all(np.diff(ref) > 0)
        assert ref[:10] == pytest.approx(3e-9 + period * np.arange(10), abs=1e-15)
        assert ref[-5:] == pytest.approx(3e-9 + shift + period * (np.arange(5) + np.round((ref[-5] - 3e-9 - shift) / period)), abs=1e-15)
        assert ref.size == 30 + (shift < 0)


def test_detector_state_counts_unpaired_edges():
    assert loop.detector_state(0, [1.0, 3.0], [2.0, 4.0]) == 0
    assert loop.detector_state(0, [1.0, 2.0], [3.0]) == 0
    assert loop.detector_state(0, [1.0, 2.0], []) == 1
    assert loop.detector_state(-1, [1.0], [2.0]) == -1
    assert loop.detector_state(0, [2.0], [1.0, 3.0]) == -1


def test_script_applies_the_alignment():
    start = {"shift": 2.5e-9, "ramp_start": 170.1e-9, "enable": 197.4e-9, "end": 312.4e-9}
    lines = loop.script(start).splitlines()
    assert lines[0] == "*ng_script"
    assert "alter vrefshift dc = 2.500000000" in lines
    assert "alter vrampstart dc = 170.100000000" in lines
    assert "alter vpumpat dc = 197.400000000" in lines
    assert lines[-1] == "let finish = 3.124000000000e-07"


def test_align_without_a_start_writes_an_ending_script(tmp_path):
    (tmp_path / "plan.json").write_text('{"vdd": 1.8}')
    assert loop.align(tmp_path) == 1
    text = (tmp_path / "align.script").read_text()
    assert "Error" in text and text.rstrip().endswith("quit")


# length of the settling run

TT_LOOP = linear.Loop(icp=31.63e-6, kvco=66.16e6, n=24.3, r1=19.47e3, c1=180e-12, c2=6.12e-12, r3=37.6e3,
                      c3=1.422e-12)
FF_LOOP = linear.Loop(icp=38.05e-6, kvco=60.12e6, n=24.3, r1=16.74e3, c1=159.2e-12, c2=5.41e-12, r3=31.9e3,
                      c3=1.446e-12)


def tail_drift(case, length):
    times = np.arange(0.0, length, 10e-9)
    return measure.settling(times, case.phase_error_step(times, loop.START_ERROR)).drift


@pytest.mark.parametrize("case", [TT_LOOP, FF_LOOP])
def test_settle_length_leaves_a_small_drift(case):
    length = loop.settle_length(case)
    tau = case.slow_time_constant()
    assert length >= 4 * tau
    assert abs(tail_drift(case, length)) < loop.SETTLE_DRIFT
    if length > 4 * tau:
        assert abs(tail_drift(case, length - 0.25 * tau)) >= loop.SETTLE_DRIFT


def test_settle_length_grows_where_the_slow_mode_is_large():
    assert loop.settle_length(TT_LOOP) <= 5 * TT_LOOP.slow_time_constant()
    assert loop.settle_length(FF_LOOP) > 5.5 * FF_LOOP.slow_time_constant()


def test_settle_length_gives_up_on_a_loop_that_never_settles(monkeypatch):
    monkeypatch.setattr(loop, "SETTLE_DRIFT", 0.0)
    with pytest.raises(loop.LoopError):
        loop.settle_length(TT_LOOP)


# the model run

def test_model_starts_as_planned_with_the_corner_figures():
    chosen = {"kvco": 66.16e6, "vstart": 0.87}
    settings = loop.model_settings(chosen, TT_LOOP, 1.71, 11e-6)
    assert (settings.nint, settings.frac) == (loop.NINT, loop.FRAC)
    assert settings.ratio == pytest.approx(loop.RATIO, rel=1e-12)
    assert settings.f0 == pytest.approx(loop.FREF * loop.RATIO, rel=1e-12)
    assert (settings.kvco, settings.v0, settings.vdd) == (66.16e6, 0.87, 1.71)
    assert settings.loop() == linear.Loop(icp=TT_LOOP.icp, kvco=66.16e6, n=loop.RATIO, r1=TT_LOOP.r1,
                                          c1=TT_LOOP.c1, c2=TT_LOOP.c2, r3=TT_LOOP.r3, c3=TT_LOOP.c3)
    assert settings.offset == loop.START_ERROR and settings.from_lock_point
    assert settings.tstop > 11e-6


# runs in parallel

def stamped(pause):
    start = time.monotonic()
    time.sleep(pause)
    return os.getpid(), start, time.monotonic()


def test_runs_come_back_by_label_each_in_its_own_process():
    results = loop.in_parallel({label: (stamped, (2.0,)) for label in "abc"}, 3)
    assert sorted(results) == ["a", "b", "c"]
    pids = {pid for pid, _, _ in results.values()}
    assert len(pids) == 3 and os.getpid() not in pids
    assert max(start for _, start, _ in results.values()) < min(end for _, _, end in results.values())


def test_one_run_at_a_time_when_asked():
    results = loop.in_parallel({"a": (stamped, (0.3,)), "b": (stamped, (0.3,))}, 1)
    (_, first, first_end), (_, second, second_end) = sorted(results.values(), key=lambda run: run[1])
    assert second >= first_end


def test_a_failed_run_fails_with_its_own_message():
    with pytest.raises(loop.LoopError) as failure:
        loop.in_parallel({"good": (abs, (-2,)), "model run": (int, ("garbled",))}, 2)
    assert "model run: ValueError" in str(failure.value) and "garbled" in str(failure.value)
    assert "good" not in str(failure.value)


def test_a_crashed_run_fails_the_call():
    with pytest.raises(loop.LoopError) as failure:
        loop.in_parallel({"transistor run": (os._exit, (3,))}, 1)
    assert "transistor run" in str(failure.value)


@pytest.mark.parametrize("text, count", [(None, 3), ("2", 2), ("1", 1)])
def test_jobs_from_the_environment(monkeypatch, text, count):
    if text is None:
        monkeypatch.delenv("LOOP_JOBS", raising=False)
    else:
        monkeypatch.setenv("LOOP_JOBS", text)
    assert loop.jobs() == count


@pytest.mark.parametrize("text", ["0", "4", "two", "-1", "", "2.5"])
def test_garbled_jobs_fail(monkeypatch, text):
    monkeypatch.setenv("LOOP_JOBS", text)
    with pytest.raises(loop.LoopError):
        loop.jobs()


def test_settling_reads_counts_from_the_model():
    wave, enable, *_ = record()
    from_edges, (_, by_edges) = loop.settling(wave, VDD, enable, loop.LOOP_NODES)
    from_model, (_, by_model) = loop.settling(wave, VDD, enable, MODEL_NODES)
    assert from_model == pytest.approx(from_edges, abs=1e-9)
    assert np.array_equal(by_model, by_edges)
    assert from_model["settle_count_errors"] == 0


def test_a_long_cycle_in_the_model_is_one_count_error():
    wave, enable, *_ = record(extra=200)
    figures, _ = loop.settling(wave, VDD, enable, MODEL_NODES)
    assert figures["settle_count_errors"] == 1


def test_modulus_between_whole_numbers_fails():
    wave, enable, *_ = record()
    wave["v(modulus)"] = wave["v(modulus)"] + 0.5
    with pytest.raises(loop.LoopError):
        loop.settling(wave, VDD, enable, MODEL_NODES)


def test_missing_modulus_fails():
    wave, enable, *_ = record()
    del wave["v(modulus)"]
    with pytest.raises(loop.LoopError):
        loop.settling(wave, VDD, enable, MODEL_NODES)


def test_model_counts_read_the_middle_of_each_cycle():
    time = np.array([0.0, 10.0, 10.0 + 1e-9, 20.0, 20.0 + 1e-9, 30.0])
    modulus = np.array([20.0, 20.0, 28.0, 28.0, 21.0, 21.0])
    assert loop.model_counts(time, modulus, [0.0, 10.0, 20.0, 30.0]).tolist() == [20, 28, 21]
    modulus = np.array([28.0, 28.0, 20.0, 20.0, 21.0, 21.0])
    assert loop.model_counts(time, modulus, [0.0, 10.0, 20.0, 30.0]).tolist() == [28, 20, 21]
    with pytest.raises(loop.LoopError):
        loop.model_counts(time, modulus, [0.0])


def block_stand_ins(monkeypatch, calls, band=6, gain=61.7e6):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    filter_values = {"lf_r1_kohm": 19.5, "lf_r3_kohm": 7.1, "lf_c1_pf": 180.0, "lf_c2_pf": 6.0, "lf_c3_pf": 7.5}
    monkeypatch.setattr(loop.lf, "measure", lambda folder, sequence=True: calls.append(("lf", sequence)) or filter_values)
    monkeypatch.setattr(loop.bias, "pump_reference", lambda folder: {"bias_ibias_cp_ua": 11.0})
    monkeypatch.setattr(loop.vco, "lock_setting", lambda folder, target, vdd: calls.append(("vco", target)) or {
        "band": band, "vctrl": 1.095, "kvco": gain, "vctrl_cap_ff": 7090.0})

    def currents(folder, code=None):
        calls.append(("cp", code))
        return {f"cp_current_code{code}_ua": 20 * 4 ** (code / 15)}

    monkeypatch.setattr(loop.cp, "normal_currents", currents)


# a table whose code differs at every band and runs against the band code
DESCENDING = [15 - band for band in range(16)]


def table_file(tmp_path, codes):
    path = tmp_path / "pump_table.svh"
    path.write_text(pumptable.text(codes, "a test"))
    return path


@pytest.mark.parametrize("band", [2, 13])
def test_corner_runs_the_pump_at_the_table_code_of_the_search_band(monkeypatch, tmp_path, band):
    calls = []
    block_stand_ins(monkeypatch, calls, band=band)
    monkeypatch.setattr(loop.pumptable, "read", lambda path: DESCENDING)
    vdd, figures, chosen, found = loop.corner(tmp_path)
    code = 15 - band
    assert calls == [("lf", False), ("vco", pytest.approx(loop.FREF * loop.RATIO)), ("cp", code)]
    assert chosen == {"band": band, "vstart": 1.095, "kvco": 61.7e6, "code": code}
    assert found.icp == pytest.approx(20e-6 * 4 ** (code / 15) * 1.1)
    assert found.kvco == 61.7e6 and found.n == pytest.approx(loop.RATIO)
    assert (vdd, figures["vctrl_cap_ff"], found.c3) == (1.8, 7090.0, pytest.approx(7.5e-12))


def test_corner_code_ignores_the_oscillator_gain(monkeypatch, tmp_path):
    codes = []
    for gain in (30e6, 90e6):
        calls = []
        block_stand_ins(monkeypatch, calls, band=6, gain=gain)
        codes.append(loop.corner(tmp_path)[2]["code"])
    assert codes == [pumptable.read()[6]] * 2


def test_the_logic_table_sets_each_band(tmp_path):
    path = table_file(tmp_path, DESCENDING)
    assert [loop.pump_choice(band, path) for band in range(16)] == DESCENDING
    assert loop.pump_choice(7) == pumptable.read()[7]


@pytest.mark.parametrize("band", [-1, 16, 2.5])
def test_band_outside_the_table_fails(tmp_path, band):
    with pytest.raises(loop.LoopError):
        loop.pump_choice(band, table_file(tmp_path, DESCENDING))


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "pump_table.svh"
    path.write_text(pumptable.text(DESCENDING, "a test").replace("4'd9", "4'h9"))
    with pytest.raises(loop.LoopError, match="pump table"):
        loop.pump_choice(6, path)
    with pytest.raises(loop.LoopError, match="pump table"):
        loop.pump_choice(6, tmp_path / "none.svh")


def test_corner_with_a_failed_block_fails(monkeypatch, tmp_path):
    block_stand_ins(monkeypatch, [])

    def missing(folder, target, vdd):
        raise loop.vco.TableError("band 6 does not reach 2.4300 GHz inside its table")

    monkeypatch.setattr(loop.vco, "lock_setting", missing)
    with pytest.raises(loop.LoopError, match="band 6"):
        loop.corner(tmp_path)


# settling run with the divider model's phase

def settle_record(final=150e-12, amplitude=80e-12, tau=1.2e-6, cycles=260, late_word=None, sign=1.0):
    """A settling run's vectors: the model's phase through zero at each divider edge, its modulus, the reference."""
    period, frequency = 1 / loop.FREF, loop.FREF * loop.RATIO
    release = 60e-9
    free = loop.model_edges(release, frequency, cycles)
    first = 10
    ref = free[first] + period * np.arange(cycles - first)
    error = final + amplitude * np.exp(-(ref - ref[0]) / tau)
    div = np.concatenate((free[:first], free[first:] + error))
    counts = loop.cycle_moduli(cycles - 1)
    if late_word is not None:
        counts[late_word:late_word + 2] = counts[late_word + 1:late_word - 1:-1]
        div[late_word + 1] = div[late_word] + counts[late_word] / frequency + error[0]
    enable = div[first] - period / 2

    grid = np.unique(np.concatenate([np.arange(0.0, div[-1] + 20 * period, 0.37e-9), div - 0.13 / frequency,
                                     div + 0.21 / frequency, ref - EDGE / 2, ref + EDGE / 2]))
    phase = np.full(grid.size, 5.0)
    for edge in div:
        near = np.abs(grid - edge) < 4 / frequency
        phase[near] = (grid[near] - edge) * frequency
    cycle = np.clip(np.searchsorted(div, grid, side="right") - 1, 0, counts.size - 1)
    time, level = square(ref - EDGE / 2, period / 2, grid[-1])
    wave = {"time": grid, "v(phase)": sign * phase, "v(modulus)": counts[cycle].astype(float),
            "v(ref_in)": np.interp(grid, time, level), "v(vctrl)": np.full(grid.size, 0.9)}
    return wave, enable, ref, error


def test_settling_from_the_model_phase():
    wave, enable, ref, error = settle_record()
    figures, (times, response) = loop.settling(wave, VDD, enable)
    mean = np.mean(error[-100:])
    assert times == pytest.approx(ref, abs=1e-15)
    assert response == pytest.approx(error - mean, abs=1e-6 * 1e-12)
    assert figures["settle_final_error_ps"] == pytest.approx(mean * 1e12, abs=1e-6)
    assert figures["settle_count_errors"] == 0


def test_settling_keeps_a_negative_error():
    wave, enable, _, error = settle_record(final=-150e-12, amplitude=-80e-12)
    figures, (_, response) = loop.settling(wave, VDD, enable)
    assert figures["settle_final_error_ps"] == pytest.approx(np.mean(error[-100:]) * 1e12, abs=1e-6)
    assert response[0] < 0


def test_a_word_in_the_wrong_cycle_is_a_count_error():
    wave, enable, *_ = settle_record(late_word=100)
    figures, _ = loop.settling(wave, VDD, enable)
    assert figures["settle_count_errors"] == 2


@pytest.mark.parametrize("change", ["sign", "no phase", "no modulus"])
def test_settling_without_a_good_phase_fails(change):
    wave, enable, *_ = settle_record(sign=-1.0 if change == "sign" else 1.0)
    if change == "no phase":
        del wave["v(phase)"]
    elif change == "no modulus":
        del wave["v(modulus)"]
    with pytest.raises((loop.LoopError, measure.MeasureError)):
        loop.settling(wave, VDD, enable)


def test_model_edges_count_the_first_word_then_the_pattern():
    frequency = 2.4e9
    edges = loop.model_edges(60e-9, frequency, 5)
    moduli = mash.moduli(loop.NINT, loop.FRAC, 3)
    assert edges[0] == pytest.approx(60e-9 + 31 / frequency, abs=1e-18)
    assert np.round(np.diff(edges) * frequency).tolist() == [16] + moduli.tolist()


def test_words_change_halfway_between_load_windows():
    frequency = 2.4e9
    times, words = loop.word_changes(60e-9, frequency, 50)
    edges = loop.model_edges(60e-9, frequency, 50)
    assert np.array_equal(words, mash.sequence(loop.NINT, loop.FRAC, 50).p)
    opens = (edges + loop.LOAD_WINDOW[0] / frequency - times) * frequency
    closes = (times - np.concatenate(([60e-9 - 3 / frequency], edges[:-1])) - loop.LOAD_WINDOW[1] / frequency) * frequency
    assert opens == pytest.approx(closes, abs=1e-6)
    # the first cycle counts 16, the modulator's from 20 up
    assert np.min(opens) >= 4 - 1e-6
    assert np.min(opens[2:]) >= 6 - 1e-6


def pwl_levels(text, node, times):
    """Evaluate one B source's pwl from word_sources at the given times."""
    line = next(chunk for chunk in text.split("\nb") if f" {node} 0 " in chunk)
    numbers = line.split("pwl(time,", 1)[1].replace("\n+", " ").replace(")", " ").replace(",", " ").split()
    points = np.array([float(number) for number in numbers]).reshape(-1, 2)
    return np.interp(times, points[:, 0], points[:, 1])


def test_word_sources_drive_each_bit_with_its_weight():
    times = np.array([10e-9, 20e-9, 30e-9, 40e-9])
    words = np.array([1, 12, 3, 8])
    text = loop.word_sources(times, words, VDD)
    samples = np.array([5e-9, 15e-9, 25e-9, 35e-9, 45e-9, 1.0])
    read = sum(weight * (pwl_levels(text, node, samples) > VDD / 2)
               for weight, node in ((8, "p3"), (4, "p2"), (2, "p1"), (1, "p0")))
    assert read.tolist() == [0, 1, 12, 3, 8, 8]
    assert pwl_levels(text, "p0", [10e-9])[0] == pytest.approx(VDD / 2)


@pytest.mark.parametrize("times, words", [([10e-9, 10.2e-9], [1, 2]), ([10e-9], [1, 2]), ([], [])])
def test_word_sources_fail_on_bad_changes(times, words):
    with pytest.raises(loop.LoopError):
        loop.word_sources(times, words, VDD)
