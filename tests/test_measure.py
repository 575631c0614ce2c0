import numpy as np
import pytest

from model import linear, measure

PS = 1e-12
NS = 1e-9
TAU = 2.75e-6


def ps(values):
    return np.asarray(values) / PS


def mash_moduli(integer, fraction, cycles):
    size = 1 << 25
    first = second = third = 0
    carries = []
    for _ in range(cycles):
        first += 2 * fraction + 1
        carry1, first = divmod(first, size)
        second += first
        carry2, second = divmod(second, size)
        third += second
        carry3, third = divmod(third, size)
        carries.append((carry1, carry2, carry3))
    carry1, carry2, carry3 = np.array(carries).T
    steps = carry1 + np.diff(carry2, prepend=0) + np.diff(carry3, n=2, prepend=[0, 0])
    return integer + steps


def locked_edges(moduli, n_average, settle, delay=150 * PS):
    """Reference, divider and VCO edges of a loop whose timing error follows settle(t)."""
    ref_period = 10 * NS
    vco_period = ref_period / n_average
    starts = np.concatenate(([0], np.cumsum(moduli)))
    index = np.arange(starts[-1] + 3)
    ideal = 20 * NS + index * vco_period
    vco = ideal + settle(ideal)
    div = vco[starts] + delay
    ref = 20 * NS + np.arange(-2, starts.size + 2) * ref_period
    return ref, div, vco, settle(ideal[starts]) + delay


# phase errors

def test_phase_errors_known_answer_and_sign():
    ref = 5 * NS + np.arange(10) * 10 * NS
    div = ref + np.where(np.arange(10) % 2, 30 * PS, -70 * PS)
    times, errors = measure.phase_errors(ref, div)
    assert times == pytest.approx(ref, rel=0, abs=1e-18)
    assert ps(errors) == pytest.approx(np.where(np.arange(10) % 2, 30, -70), abs=1e-6)

    times, errors = measure.phase_errors(div, ref)
    assert ps(errors) == pytest.approx(np.where(np.arange(10) % 2, -30, 70), abs=1e-6)


def test_phase_errors_pair_within_a_longer_reference_record():
    ref = np.arange(20) * 10 * NS
    div = ref[5:9] + 2 * NS
    times, errors = measure.phase_errors(ref, div)
    assert times == pytest.approx(ref[5:9], rel=0, abs=1e-18)
    assert ps(errors) == pytest.approx([2000] * 4, abs=1e-6)


def bad_edges():
    ref = np.arange(10) * 10 * NS
    div = ref + 100 * PS
    return [
        (ref, np.delete(div, 4)),
        (np.delete(ref, 4), div),
        (ref, np.sort(np.append(div, 43 * NS))),
        (ref, np.append(-6 * NS, div)),
        (ref, div + 5.5 * NS),
        (ref, div[::-1]),
        (ref, np.where(np.arange(10) == 3, np.nan, div)),
        (ref, []),
        (ref[:1], div[:1]),
        (ref.reshape(2, 5), div),
    ]


@pytest.mark.parametrize("ref, div", bad_edges())
def test_phase_errors_fail_on_bad_edges(ref, div):
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, div)


# cycle counts

def test_cycle_counts_known_answer_and_coincident_edges():
    vco = np.arange(12.0)
    assert list(measure.cycle_counts(vco, [2.0, 5.0, 9.0])) == [3, 4]
    assert list(measure.cycle_counts(vco, [2.5, 5.5, 9.5])) == [3, 4]
    assert list(measure.cycle_counts(vco, [1.5, 5.0, 11.0])) == [3, 6]


@pytest.mark.parametrize("vco, div", [
    (np.arange(12.0), [-1.0, 5.0]),
    (np.arange(12.0), [2.0, 12.5]),
    (np.delete(np.arange(12.0), 6), [2.0, 9.0]),
    (np.sort(np.append(np.arange(12.0), 6.5)), [2.0, 9.0]),
    (np.arange(12.0)[::-1], [2.0, 9.0]),
    (np.arange(12.0), [2.0]),
    (np.arange(12.0), [2.0, float("nan")]),
])
def test_cycle_counts_fail_on_bad_edges(vco, div):
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(vco, div)



# edges from a phase

def windowed_phase(edges, time, span=4.0, period=1.0):
    """Phase of a model whose output runs linearly through zero at each edge, and rests above span away from them."""
    phase = np.full(time.size, span + 1)
    for edge in edges:
        near = np.abs(time - edge) < span * period
        phase[near] = (time[near] - edge) / period
    return phase


def test_phase_edges_known_answer():
    edges = np.array([3.37, 27.91, 52.05])
    time = np.sort(np.concatenate([np.arange(0.0, 60.0, 0.7), edges - 0.13, edges + 0.41]))
    found = measure.phase_edges(time, windowed_phase(edges, time), 3)
    assert found == pytest.approx(edges, abs=1e-12)


def test_phase_edges_keep_a_point_on_the_edge():
    time = np.array([0.0, 1.0, 2.0, 2.5, 3.0, 4.0])
    assert measure.phase_edges(time, time - 2.0, 3) == pytest.approx([2.0])


def test_phase_edges_of_a_phase_with_its_sign_swapped_fail():
    edges = np.array([3.37, 27.91])
    time = np.sort(np.concatenate([np.arange(0.0, 40.0, 0.7), edges - 0.13, edges + 0.41]))
    with pytest.raises(measure.MeasureError):
        measure.phase_edges(time, -windowed_phase(edges, time), 3)


def test_phase_edges_ignore_a_falling_phase():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    phase = np.array([5.0, 2.0, 0.5, -1.0, -2.5, -5.0])
    assert measure.phase_edges(time, phase, 3).size == 0


@pytest.mark.parametrize("change", ["long step", "short phase", "nan", "backwards", "span"])
def test_phase_edges_fail_on_bad_input(change):
    time = np.arange(0.0, 10.0, 0.25)
    phase = windowed_phase([5.1], time)
    span = 3
    if change == "long step":
        time, phase = np.array([0.0, 4.9, 8.5]), np.array([0.0, -0.2, 3.4])
    elif change == "short phase":
        phase = phase[:-1]
    elif change == "nan":
        phase[3] = np.nan
    elif change == "backwards":
        time = time[::-1]
    elif change == "span":
        span = 0
    with pytest.raises(measure.MeasureError):
        measure.phase_edges(time, phase, span)


# pattern removal

def test_remove_pattern_alignment_by_hand():
    corrected = measure.remove_pattern([0.0, 5.0, 7.0, 2.0], [25, 23, 26], 24, 1.0)
    assert list(corrected) == [0.0, 4.0, 7.0, 0.0]


def test_remove_pattern_recovers_a_decay_under_the_modulator():
    integer, fraction = 24, round(0.37 * 2**24)
    n_average = integer + (2 * fraction + 1) / 2**25
    moduli = mash_moduli(integer, fraction, 420)
    assert moduli.min() >= 20 and moduli.max() <= 28

    def settle(time):
        return 12 * PS + 100 * PS * np.exp(-time / TAU)

    ref, div, vco, truth = locked_edges(moduli, n_average, settle)
    times, errors = measure.phase_errors(ref, div)
    counts = measure.cycle_counts(vco, div)
    assert list(counts) == list(moduli)

    corrected = measure.remove_pattern(errors, counts, n_average, 10 * NS / n_average)
    assert np.max(np.abs(errors - truth)) > 300 * PS
    assert ps(corrected) == pytest.approx(ps(truth), abs=1e-6)


@pytest.mark.parametrize("errors, counts", [
    ([0.0, 1.0, 2.0], [24, 24, 24]),
    ([0.0, 1.0, 2.0], [24]),
    ([0.0, 1.0, 2.0], [24, 24.5]),
    ([0.0, float("nan"), 2.0], [24, 24]),
    ([0.0, 1.0, 2.0], [24, float("nan")]),
    ([], []),
])
def test_remove_pattern_fails_on_mismatched_or_garbled_input(errors, counts):
    with pytest.raises(measure.MeasureError):
        measure.remove_pattern(errors, counts, 24.37, 0.41 * NS)


def test_remove_pattern_needs_a_vco_period():
    with pytest.raises(measure.MeasureError):
        measure.remove_pattern([0.0, 1.0], [24], 24.37, float("nan"))


# settling figures

PERIOD = 10 * NS
LOOP = linear.Loop(icp=31.5e-6, kvco=66e6, n=24.3)
VCO_FREQUENCY = 2.43e9


def step_record(span, step=100 * PS, final=0.0, preset=0.0):
    """Corrected error of the linear loop after a phase step, with vctrl preset `preset` volts off.

    A preset off the lock point starts the oscillator at a frequency error,
    whose phase error is the running integral of the phase-step response."""
    fine = np.arange(0, span + PERIOD, 1 * NS)
    response = LOOP.phase_error_step(fine, 1.0)
    integral = np.concatenate(([0.0], np.cumsum((response[1:] + response[:-1]) / 2) * NS))
    error = final + step * response - preset * LOOP.kvco / VCO_FREQUENCY * integral
    times = np.arange(0, span, PERIOD)
    return times, np.interp(times, fine, error)


def test_settling_known_answer():
    times = np.arange(0, 3e-6, PERIOD)
    centre = np.mean(times[-200:])
    wander = 4 * PS * np.cos(2 * np.pi * (times - centre) / 0.5e-6)
    errors = 30 * PS + 2e-6 * (times - centre) + wander
    found = measure.settling(times, errors)
    assert ps(found.final) == pytest.approx(ps(np.mean(errors[-100:])), abs=1e-9)
    assert ps(found.final) == pytest.approx(30 + 2e6 * (np.mean(times[-100:]) - centre), abs=0.1)
    assert found.drift_ppm == pytest.approx(2.0, abs=1e-6)
    assert ps(found.wander) == pytest.approx(8.0, abs=0.05)
    assert ps(found.lock_error) == pytest.approx(np.max(np.abs(ps(errors[-20:] - found.final))), abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_keeps_the_sign_of_final_value_and_drift(sign):
    times = np.arange(0, 3e-6, PERIOD)
    found = measure.settling(times, sign * (40 * PS - 3e-6 * times))
    assert ps(found.final) == pytest.approx(sign * (40 - 3e6 * np.mean(times[-100:])), abs=1e-6)
    assert found.drift_ppm == pytest.approx(-3.0 * sign, abs=1e-6)
    assert ps(found.wander) == pytest.approx(0.0, abs=1e-6)


def test_settling_takes_the_mean_without_extrapolating_a_decay():
    times = np.arange(0, 11e-6, PERIOD)
    tail = 100 * np.exp(-times / TAU)
    found = measure.settling(times, 12 * PS + tail * PS)
    assert ps(found.final) == pytest.approx(12 + np.mean(tail[-100:]), abs=1e-6)
    assert ps(found.lock_error) == pytest.approx(np.mean(tail[-100:]) - tail[-1], abs=1e-6)
    assert found.drift_ppm == pytest.approx(-np.mean(tail[-200:]) * 1e-12 / TAU * 1e6, rel=0.05)


@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_settled_response_with_a_slow_wander_reads_under_seven_ps(phase):
    times, errors = step_record(11e-6)
    errors = errors + 5 * PS * np.sin(2 * np.pi * times / 3e-6 + phase)
    found = measure.settling(times, errors)
    assert ps(found.lock_error) < 7
    assert ps(found.wander) < 10.5


def test_tail_left_at_the_end_fails_the_drift_row():
    times = np.arange(0, 11e-6, PERIOD)
    errors = 20 * PS + 30 * PS * np.exp(-(times - times[-1]) / TAU)
    found = measure.settling(times, errors)
    assert found.drift_ppm < -10
    assert ps(found.lock_error) < 20


def test_preset_off_the_lock_point_shows_in_the_drift():
    times, plain = step_record(4e-6)
    _, errors = step_record(4e-6, preset=2e-3)
    offset = measure.settling(times, errors).drift_ppm - measure.settling(times, plain).drift_ppm
    slope = (errors - plain)[-1] - (errors - plain)[-200]
    assert offset == pytest.approx(ps(slope) / 2, rel=0.1)

    # the fast start pulls the divider edges early, and at 4 us the loop is still bringing them back
    assert ps(np.min(errors - plain)) < -10
    assert offset > 5
    _, errors = step_record(4e-6, preset=-2e-3)
    assert measure.settling(times, errors).drift_ppm - measure.settling(times, plain).drift_ppm == pytest.approx(
        -offset, rel=1e-9)

    # after four slow time constants the drift is under the row, and the
    # final value and lock error together still bound the last errors
    times, errors = step_record(11e-6, preset=2e-3)
    late = measure.settling(times, errors)
    assert abs(late.drift_ppm) < 1
    assert ps(abs(late.final) + late.lock_error) >= ps(np.max(np.abs(errors[-20:])))


@pytest.mark.parametrize("change", ["short", "mismatch", "nan", "gap", "period", "unsorted", "windows", "flat"])
def test_settling_fails_on_bad_input(change):
    times = np.arange(0, 3e-6, PERIOD)
    errors = 12 * PS + np.zeros(times.size)
    period, final_window = PERIOD, 1e-6
    if change == "short":
        times, errors = times[-150:], errors[-150:]
    elif change == "mismatch":
        errors = errors[:-1]
    elif change == "nan":
        errors[-150] = np.nan
    elif change == "gap":
        times, errors = np.delete(times, -50), np.delete(errors, -50)
    elif change == "period":
        times = times * 2
    elif change == "unsorted":
        times = times[::-1]
    elif change == "windows":
        final_window = 3e-6
    elif change == "flat":
        times = np.zeros(times.size)
    with pytest.raises(measure.MeasureError):
        measure.settling(times, errors, period=period, final_window=final_window)


# model against the settling run

def test_response_difference_known_answer_in_either_order():
    first = np.array([100.0, 60.0, 20.0, 5.0, 0.0]) * PS
    second = np.array([100.0, 52.0, 23.0, 5.0, 0.0]) * PS
    assert measure.response_difference(first, second) == pytest.approx(0.08)
    assert measure.response_difference(second, first) == pytest.approx(0.08)


def test_response_difference_scales_each_response_by_its_own_start():
    first = np.array([100.0, 60.0, 20.0, 5.0, 0.0]) * PS
    assert measure.response_difference(first, 0.9 * first) == pytest.approx(0.0, abs=1e-12)
    assert measure.response_difference(first, -first) == pytest.approx(0.0, abs=1e-12)
    slower = first * np.array([1.0, 2.0, 2.0, 2.0, 2.0])
    assert measure.response_difference(first, slower) == pytest.approx(0.6)
    flipped = first * np.array([1.0, -1.0, 1.0, 1.0, 1.0])
    assert measure.response_difference(first, flipped) == pytest.approx(1.2)


def test_response_difference_compares_the_common_cycles():
    first = np.array([100.0, 50.0, 25.0, 12.0]) * PS
    second = np.array([100.0, 50.0, 25.0]) * PS
    assert measure.response_difference(first, second) == 0.0


@pytest.mark.parametrize("change", ["nan", "unequal", "no_step", "zero", "empty", "shape"])
def test_response_difference_fails_on_bad_input(change):
    first = np.array([100.0, 60.0, 20.0, 5.0, 0.0]) * PS
    second = first.copy()
    if change == "nan":
        second[2] = np.nan
    elif change == "unequal":
        second = second[:2]
    elif change == "no_step":
        second[0] = 2 * PS
    elif change == "zero":
        second = np.zeros(5)
    elif change == "empty":
        first = np.array([])
    elif change == "shape":
        second = np.vstack([second, second])
    with pytest.raises(measure.MeasureError):
        measure.response_difference(first, second)


def test_lock_error_picks_the_largest_distance_in_either_order():
    times = np.arange(100) * 10 * NS
    base = np.full(100, 5 * PS)
    base[10] = 500 * PS
    first = base.copy()
    first[85], first[95] = 8 * PS, 0 * PS
    second = base.copy()
    second[85], second[95] = 0 * PS, 8 * PS
    assert ps(measure.lock_error(times, first, 5 * PS)) == pytest.approx(5, abs=1e-6)
    assert ps(measure.lock_error(times, second, 5 * PS)) == pytest.approx(5, abs=1e-6)
    first[95] = -4 * PS
    assert ps(measure.lock_error(times, first, 5 * PS)) == pytest.approx(9, abs=1e-6)


def test_lock_error_looks_at_the_last_twenty_cycles_only():
    times = np.arange(100) * 10 * NS
    errors = np.zeros(100)
    errors[79] = 50 * PS
    assert measure.lock_error(times, errors, 0.0) == 0.0
    errors[80] = 30 * PS
    assert ps(measure.lock_error(times, errors, 0.0)) == pytest.approx(30, abs=1e-6)


@pytest.mark.parametrize("change", ["few", "mismatch", "nan", "gap", "final"])
def test_lock_error_fails_on_bad_input(change):
    times = np.arange(100) * 10 * NS
    errors = np.zeros(100)
    final = 0.0
    if change == "few":
        times, errors = times[:19], errors[:19]
    elif change == "mismatch":
        errors = errors[:-1]
    elif change == "nan":
        errors[-1] = np.nan
    elif change == "gap":
        times, errors = np.delete(times, 90), np.delete(errors, 90)
    elif change == "final":
        final = np.nan
    with pytest.raises(measure.MeasureError):
        measure.lock_error(times, errors, final)


# counts against moduli

def test_count_errors_known_answer():
    assert measure.count_errors([24, 25, 21, 28], [24, 25, 21, 28]) == 0
    assert measure.count_errors([24, 25, 21, 28], [24, 26, 21, 27]) == 2
    assert measure.count_errors([24, 26, 21, 27], [24, 25, 21, 28]) == 2


@pytest.mark.parametrize("counts, moduli", [
    ([24, 25], [24, 25, 21]),
    ([], []),
    ([24, float("nan")], [24, 25]),
    ([24, 25.5], [24, 25]),
])
def test_count_errors_fails_on_bad_input(counts, moduli):
    with pytest.raises(measure.MeasureError):
        measure.count_errors(counts, moduli)


def p_waves(words, vdd=1.8, cycle=10 * NS, edge=50 * PS):
    corners = []
    for k, word in enumerate(words):
        corners += [(k * cycle + edge, word), ((k + 1) * cycle, word)]
    time = np.array([0.0] + [moment for moment, _ in corners])
    values = np.array([words[0]] + [word for _, word in corners])
    bits = [vdd * ((values >> shift) & 1) for shift in (3, 2, 1, 0)]
    return time, bits


def test_moduli_from_p_reads_each_bit_with_its_weight():
    words = [5, 10, 8, 1, 12, 4]
    time, bits = p_waves(words)
    sample = np.arange(len(words)) * 10 * NS + 3 * NS
    assert list(measure.moduli_from_p(time, *bits, sample, 1.8)) == [16 + word for word in words]


def test_moduli_from_p_refuses_an_undecided_bit():
    time, bits = p_waves([5, 10])
    sample = np.array([3 * NS, 10 * NS + 25 * PS])
    with pytest.raises(measure.MeasureError):
        measure.moduli_from_p(time, *bits, sample, 1.8)
    bits[1] = np.full(time.size, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.moduli_from_p(time, *bits, [3 * NS], 1.8)


@pytest.mark.parametrize("change", ["outside", "short_bit", "nan", "vdd"])
def test_moduli_from_p_fails_on_bad_input(change):
    time, bits = p_waves([5, 10])
    sample, vdd = [3 * NS], 1.8
    if change == "outside":
        sample = [25 * NS]
    elif change == "short_bit":
        bits[2] = bits[2][:-1]
    elif change == "nan":
        bits[0] = bits[0].copy()
        bits[0][2] = np.nan
    elif change == "vdd":
        vdd = 0.0
    with pytest.raises(measure.MeasureError):
        measure.moduli_from_p(time, *bits, sample, vdd)


# supply power

def supply_current(cycles=8):
    fine = np.linspace(0, cycles * 10 * NS, cycles * 400 + 1)
    time = np.sort(np.concatenate((fine, fine[:-1] + 7e-12)))
    current = -10e-3 - 6e-3 * np.sin(2 * np.pi * time / (10 * NS)) ** 2 * (time % (10 * NS) < 5 * NS)
    return time, current


def test_power_of_a_delivering_supply():
    time = np.linspace(0, 100 * NS, 11)
    assert measure.power_mw(time, np.full(11, -10e-3), 1.8, 10 * NS, 90 * NS) == pytest.approx(18.0)


def test_power_averages_whole_reference_cycles():
    time, current = supply_current()
    expected = 1.8 * (10 + 6 * 0.25) * 1e-3 * 1e3
    assert measure.power_mw(time, current, 1.8, 10 * NS, 40 * NS) == pytest.approx(expected, rel=1e-4)
    assert measure.power_mw(time, current, 1.8, 10 * NS, 42.5 * NS) == pytest.approx(expected, rel=1e-4)
    assert measure.power_mw(time, current, 1.71, 10 * NS, 40 * NS) == pytest.approx(
        expected * 1.71 / 1.8, rel=1e-4)


def test_power_accepts_a_repeated_time_point():
    time = np.array([0.0, 5 * NS, 5 * NS, 10 * NS, 20 * NS])
    current = np.array([-10e-3, -10e-3, -20e-3, -20e-3, -20e-3])
    assert measure.power_mw(time, current, 1.8, 0.0, 10 * NS) == pytest.approx(27.0)


@pytest.mark.parametrize("change", ["sign", "no_cycle", "outside", "mismatch", "nan", "unsorted"])
def test_power_fails_on_bad_input(change):
    time, current = supply_current()
    start, stop = 10 * NS, 40 * NS
    if change == "sign":
        current = -current
    elif change == "no_cycle":
        stop = 19 * NS
    elif change == "outside":
        stop = 90 * NS
    elif change == "mismatch":
        current = current[:-1]
    elif change == "nan":
        current[100] = np.nan
    elif change == "unsorted":
        time = time[::-1]
    with pytest.raises(measure.MeasureError):
        measure.power_mw(time, current, 1.8, start, stop)
