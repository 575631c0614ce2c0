import numpy as np
import pytest

from bench import cp


def geometric(count=16, first=20e-6):
    return first * cp.STEP ** np.arange(count)


def test_exact_geometric_steps_have_no_error():
    assert cp.worst_step_pct(geometric()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("where", [1, 8, 15])
def test_worst_step_is_found_wherever_it_lies(where):
    currents = geometric()
    currents[where:] *= 1.03
    assert cp.worst_step_pct(currents) == pytest.approx(3.0, rel=1e-6)


def test_worst_step_picks_the_larger_error_in_both_orders():
    currents = geometric()
    currents[4:] *= 1.01
    currents[12:] *= 0.98
    assert cp.worst_step_pct(currents) == pytest.approx(2.0, rel=1e-6)
    currents = geometric()
    currents[4:] *= 0.98
    currents[12:] *= 1.01
    assert cp.worst_step_pct(currents) == pytest.approx(2.0, rel=1e-6)


def test_steps_of_twice_the_ratio_are_caught():
    currents = 20e-6 * (2 * cp.STEP) ** np.arange(4)
    assert cp.worst_step_pct(currents) == pytest.approx(100, rel=1e-6)


@pytest.mark.parametrize("currents", [[20e-6], [20e-6, float("nan")], [20e-6, -22e-6], []])
def test_garbled_currents_fail(currents):
    with pytest.raises(cp.PumpError):
        cp.worst_step_pct(currents)


def test_mismatch_of_known_currents_in_both_orders():
    up = np.array([40e-6, 40e-6, 40e-6])
    dn = np.array([40e-6, 40.8e-6, 39.6e-6])
    expected = 0.8 / 40.4 * 100
    assert cp.worst_mismatch_pct(up, dn) == pytest.approx(expected)
    assert cp.worst_mismatch_pct(dn, up) == pytest.approx(expected)
    assert cp.worst_mismatch_pct(up[::-1], dn[::-1]) == pytest.approx(expected)


def test_mismatch_inputs_of_unequal_length_or_sign_fail():
    with pytest.raises(cp.PumpError):
        cp.worst_mismatch_pct([40e-6, 40e-6], [40e-6])
    with pytest.raises(cp.PumpError):
        cp.worst_mismatch_pct([40e-6], [-40e-6])
    with pytest.raises(cp.PumpError):
        cp.worst_mismatch_pct([], [])


def test_fourier_amplitude_of_a_known_tone():
    time = np.sort(np.concatenate((np.linspace(0, 50e-9, 3001), [12.3e-9, 31.7e-9])))
    value = 0.9 + 3e-6 * np.sin(2 * np.pi * 1e8 * time + 0.4) + 5e-6 * np.sin(2 * np.pi * 2e8 * time)
    assert cp.fourier_amplitude(time, value, 1e8, 10e-9, 40e-9) == pytest.approx(3e-6, rel=1e-3)
    assert cp.fourier_amplitude(time, value, 2e8, 10e-9, 40e-9) == pytest.approx(5e-6, rel=1e-3)


def test_worst_ripple_of_the_lock_levels_in_both_orders():
    time = np.linspace(0, 50e-9, 5001)
    small = {"time": time, "v(vctrl)": 2e-6 * np.sin(2 * np.pi * 1e8 * time)}
    large = {"time": time, "v(vctrl)": 7e-6 * np.cos(2 * np.pi * 1e8 * time)}
    assert cp.worst_ripple_v([small, large]) == pytest.approx(7e-6, rel=1e-3)
    assert cp.worst_ripple_v([large, small]) == pytest.approx(7e-6, rel=1e-3)


def test_worst_ripple_needs_a_level():
    with pytest.raises(cp.PumpError):
        cp.worst_ripple_v([])


def test_fourier_amplitude_needs_a_whole_cycle():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(cp.PumpError):
        cp.fourier_amplitude(time, np.zeros_like(time), 1e8, 5e-9, 12e-9)
    with pytest.raises(cp.PumpError):
        cp.fourier_amplitude(time, np.full_like(time, np.nan), 1e8, 0, 10e-9)


def test_reference_spur_formula():
    assert cp.reference_spur_dbc(1e-6, 50e6) == pytest.approx(20 * np.log10(2.5e-7))
    assert cp.reference_spur_dbc(2e-6, 50e6) - cp.reference_spur_dbc(1e-6, 50e6) == pytest.approx(6.0206, abs=1e-4)
    assert cp.reference_spur_dbc(1e-6, 50e6, fref_hz=2e8) == pytest.approx(20 * np.log10(1.25e-7))
    with pytest.raises(cp.PumpError):
        cp.reference_spur_dbc(0, 50e6)
    with pytest.raises(cp.PumpError):
        cp.reference_spur_dbc(1e-6, -50e6)


def test_largest_magnitude_of_disabled_currents_in_both_orders():
    assert cp.largest_magnitude([2e-12, -5e-12]) == pytest.approx(5e-12)
    assert cp.largest_magnitude([-5e-12, 2e-12]) == pytest.approx(5e-12)
    assert cp.largest_magnitude([3e-9, 1e-12]) == pytest.approx(3e-9)


@pytest.mark.parametrize("currents", [[], [1e-12, float("nan")], [[1e-12, 2e-12]]])
def test_garbled_disabled_currents_fail(currents):
    with pytest.raises(cp.PumpError):
        cp.largest_magnitude(currents)


def test_middle_current_reads_each_ramp_at_mid_supply():
    out = np.linspace(0.35, 1.45, 111)
    up = 30e-6 + 2e-6 * (out - 0.9)
    dn = 32e-6 - 4e-6 * (out - 0.9)
    assert cp.middle_current(out, up, out, dn, 1.8) == pytest.approx(31e-6)
    assert cp.middle_current(out, up, out, dn, 1.71) == pytest.approx(31.045e-6)


@pytest.mark.parametrize("code", [-1, 16, 5.5])
def test_current_at_a_code_outside_the_pump_fails(tmp_path, code):
    with pytest.raises(cp.PumpError):
        cp.normal_currents(tmp_path, code)
