import numpy as np
import pytest

from bench import lf


def exponential(target=1.45, start_level=0.35, tau=50e-9, start=20e-9, stop=1.5e-6):
    time = np.linspace(0, stop, 150001)
    value = np.where(time < start, start_level,
                     target + (start_level - target) * np.exp(-(time - start) / tau))
    return time, value


def test_settling_of_a_known_exponential():
    time, value = exponential()
    expected = 50e-9 * np.log(1.1 / 1e-3)
    assert lf.settle_time(time, value, 20e-9, 1.5e-6) == pytest.approx(expected, rel=2e-3)


def test_settling_downward_and_slower():
    time, value = exponential(target=0.35, start_level=1.45, tau=100e-9)
    expected = 100e-9 * np.log(1.1 / 1e-3)
    assert lf.settle_time(time, value, 20e-9, 1.5e-6) == pytest.approx(expected, rel=2e-3)


def test_settling_takes_the_last_excursion():
    time, value = exponential(tau=10e-9)
    value = np.where((time >= 400e-9) & (time < 410e-9), value + 5e-3, value)
    assert lf.settle_time(time, value, 20e-9, 1.5e-6) == pytest.approx(390e-9, abs=0.1e-9)


def test_a_wave_still_moving_reads_as_its_whole_window():
    time, value = exponential(tau=1e-6)
    assert lf.settle_time(time, value, 20e-9, 1.5e-6) == pytest.approx(1.48e-6)
    time, value = exponential(target=0.35, start_level=1.45, tau=400e-9)
    assert lf.settle_time(time, value, 20e-9, 1.5e-6) == pytest.approx(1.48e-6)


def test_a_short_record_or_a_wave_that_never_moved_fails():
    time, value = exponential(tau=1e-6)
    with pytest.raises(lf.FilterError):
        lf.settle_time(time, value[:-1], 20e-9, 1.5e-6)
    with pytest.raises(lf.FilterError):
        lf.settle_time(time, np.full_like(time, 0.9), 20e-9, 1.5e-6)


def sequence(taus):
    """Two steps of the preset on two nodes, each node with its own time constant per step."""
    time = np.linspace(0, 2e-6, 200001)
    steps = (("first", 0.0), ("second", 1e-6))
    waves = {}
    for node, (first, second) in taus.items():
        wave = np.where(time < 1e-6, 1.16 * (1 - np.exp(-time / first)), 0.0)
        late = np.clip(time - 1e-6, 0, None)
        wave = np.where(time >= 1e-6, 0.9 + (1.16 - 0.9) * np.exp(-late / second), wave)
        waves[node] = wave
    return time, waves, steps


@pytest.mark.parametrize("taus, worst", [
    ({"a": (20e-9, 30e-9), "b": (40e-9, 10e-9)}, ("first", "b", 40e-9 * np.log(1.16 / 1e-3))),
    ({"a": (40e-9, 10e-9), "b": (20e-9, 60e-9)}, ("second", "b", 60e-9 * np.log(0.26 / 1e-3))),
])
def test_every_step_and_node_is_timed_and_the_worst_found(taus, worst):
    time, waves, steps = sequence(taus)
    times = lf.settle_times(time, waves, steps, stop=2e-6)
    assert len(times) == 4
    step, node, expected = worst
    assert max(times, key=times.get) == (step, node)
    assert max(times.values()) == pytest.approx(expected, rel=5e-3)


def test_a_node_already_at_its_level_reads_zero_for_that_step():
    time, waves, steps = sequence({"a": (20e-9, 30e-9)})
    waves["b"] = np.where(time < 1.001e-6, 0.0, 1.16)
    times = lf.settle_times(time, waves, steps, stop=2e-6)
    assert times[("first", "b")] == 0.0
    assert times[("second", "b")] == pytest.approx(1e-9, abs=0.02e-9)
    assert times[("first", "a")] == pytest.approx(20e-9 * np.log(1.16 / 1e-3), rel=5e-3)


def test_a_node_that_never_moves_fails():
    time, waves, steps = sequence({"a": (20e-9, 30e-9)})
    waves["b"] = np.full_like(time, 0.9)
    with pytest.raises(lf.FilterError):
        lf.settle_times(time, waves, steps, stop=2e-6)


def test_peak_step_in_both_directions():
    time = np.linspace(0, 100e-9, 1001)
    up = 0.9 + np.where(time >= 50e-9, 5e-3 * np.exp(-(time - 50e-9) / 5e-9), 0)
    assert lf.peak_step(time, up, 50e-9, 100e-9) == pytest.approx(5e-3, rel=1e-3)
    down = 0.9 - (up - 0.9) * 2
    assert lf.peak_step(time, down, 50e-9, 100e-9) == pytest.approx(10e-3, rel=1e-3)
    with pytest.raises(lf.FilterError):
        lf.peak_step(time, up, 0, 100e-9)


def test_switch_resistance_from_a_shunted_resistor():
    assert lf.parallel_part(13000 * 200 / 13200, 13000) == pytest.approx(200)
    with pytest.raises(lf.FilterError):
        lf.parallel_part(13000, 13000)
    with pytest.raises(lf.FilterError):
        lf.parallel_part(-5, 13000)


PRINTED = """
lfdc 0 19500 13000 8200 190
lfdc 1 19500 13000 8200 260
lfdc 2 19500 13000 8200 210
lfcap 1.8e-10 6e-12 6.5e-12 8201
"""


def test_values_from_the_printed_lines():
    found = lf.values(PRINTED)
    assert found["lf_r1_kohm"] == pytest.approx(19.5)
    assert found["lf_r3_kohm"] == pytest.approx(8.2)
    assert found["lf_gear_ohm"] == pytest.approx(lf.parallel_part(260, 13000))
    assert (found["lf_c1_pf"], found["lf_c2_pf"], found["lf_c3_pf"]) == pytest.approx((180, 6, 6.5))


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("lfcap", "lfcup"),
    lambda text: text.replace("lfdc 2", "lfdx 2"),
    lambda text: text.replace("6.5e-12", "-6.5e-12"),
    lambda text: text + "lfcap 1 2 3 4\n",
    lambda text: text.replace("8201", "abc"),
])
def test_missing_or_garbled_values_fail(damage):
    with pytest.raises(lf.FilterError):
        lf.values(damage(PRINTED))
