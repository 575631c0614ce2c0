from pathlib import Path

import numpy as np
import pytest

from bench import cpcurve
from model import linear, spur

LATENESS = np.array([-1.5, -0.85, -0.4, -0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2, 0.4, 0.85, 1.5])


def stepped(step_fc, slope_ua=31.5):
    """A curve of the given slope with a step of +-step_fc at zero."""
    return slope_ua * LATENESS + step_fc * np.sign(LATENESS)


def write(path, normal, gear):
    cpcurve.write_curve(path, {"normal": list(zip(LATENESS, normal)), "gear": list(zip(LATENESS, gear))})
    return path


def test_straight_line_reads_no_bend_and_its_slope():
    slope, bend = cpcurve.straight_fit(LATENESS, 31.5 * LATENESS + 0.7)
    assert bend == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(31.5)


def test_step_about_zero_reads_about_its_height():
    _, bend = cpcurve.straight_fit(LATENESS, stepped(1.5))
    assert bend == pytest.approx(1.5, rel=0.1)


def test_twice_the_step_and_twice_the_slope_read_twice():
    _, small = cpcurve.straight_fit(LATENESS, stepped(0.2))
    _, large = cpcurve.straight_fit(LATENESS, stepped(0.4))
    assert large == pytest.approx(2 * small, rel=1e-6)
    slope, _ = cpcurve.straight_fit(LATENESS, 63 * LATENESS)
    assert slope == pytest.approx(63)


def test_points_beyond_the_span_do_not_count():
    charge = 31.5 * LATENESS
    charge[np.abs(LATENESS) > 1] += 5
    assert cpcurve.straight_fit(LATENESS, charge)[1] == pytest.approx(0, abs=1e-9)


def test_swapped_sign_fails():
    with pytest.raises(cpcurve.CurveError):
        cpcurve.straight_fit(LATENESS, -31.5 * LATENESS)


def test_a_curve_short_of_the_span_fails():
    inside = np.abs(LATENESS) < 0.5
    with pytest.raises(cpcurve.CurveError):
        cpcurve.straight_fit(LATENESS[inside], 31.5 * LATENESS[inside])


def test_file_round_trip_gives_both_modes_in_both_orders(tmp_path):
    path = write(tmp_path / "cp_curve.csv", stepped(0.05), stepped(1.0, 283))
    figures = cpcurve.figures_of(cpcurve.read_curve(path))
    assert figures["cp_curve_bend_fc"] < figures["cp_gear_curve_bend_fc"]
    assert figures["cp_gear_curve_slope_ua"] > 8 * figures["cp_curve_slope_ua"]
    path = write(tmp_path / "swapped.csv", stepped(1.0), stepped(0.05, 283))
    figures = cpcurve.figures_of(cpcurve.read_curve(path))
    assert figures["cp_curve_bend_fc"] > figures["cp_gear_curve_bend_fc"]


def test_header_of_the_file(tmp_path):
    path = write(tmp_path / "cp_curve.csv", stepped(0), stepped(0, 283))
    assert path.read_text().splitlines()[0] == "mode,lateness_ns,charge_fc"


@pytest.mark.parametrize("text", [
    "",
    "lateness_ns,charge_fc\n0,0\n",
    "mode,lateness_ns,charge_fc\nnormal,0.1,abc\n",
    "mode,lateness_ns,charge_fc\nfast,0.1,3\n",
    "mode,lateness_ns,charge_fc\nnormal,0.1\n",
    "mode,lateness_ns,charge_fc\nnormal,nan,3\n",
    "mode,lateness_ns,charge_fc\n",
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "cp_curve.csv"
    path.write_text(text)
    with pytest.raises(cpcurve.CurveError):
        cpcurve.figures_of(cpcurve.read_curve(path))


def test_missing_file_or_mode_fails(tmp_path):
    with pytest.raises(cpcurve.CurveError):
        cpcurve.read_curve(tmp_path / "none.csv")
    path = tmp_path / "cp_curve.csv"
    cpcurve.write_curve(path, {"normal": list(zip(LATENESS, stepped(0))), "gear": []})
    with pytest.raises(cpcurve.CurveError):
        cpcurve.figures_of(cpcurve.read_curve(path))


def test_schedule_holds_far_points_longer():
    cycles = cpcurve.schedule(points=(-0.85, -0.4, -0.35, 0.5), settling=3, repeat=2, near=1)
    assert cycles == [-0.85] * 3 + [-0.4] * 2 + [-0.35] + [0.5] * 2
    assert cpcurve.measured_cycles(cycles, settling=3) == [2, 4, 5, 7]
    cycles = cpcurve.schedule(points=(-0.85, -0.4, -0.35), settling=2, repeat=3, near=2)
    assert cycles == [-0.85] * 2 + [-0.4] * 3 + [-0.35] * 2
    assert cpcurve.measured_cycles(cycles, settling=2) == [1, 4, 6]
    with pytest.raises(cpcurve.CurveError):
        cpcurve.schedule(points=(), settling=3, repeat=2)
    with pytest.raises(cpcurve.CurveError):
        cpcurve.schedule(points=(0.0, 0.05), settling=3, repeat=2, near=0)


def test_divider_edges_follow_the_schedule():
    text = cpcurve.edges([0.0, 0.5])
    first = cpcurve.REFERENCE_EDGE + cpcurve.DIVIDER_SHIFT
    second = cpcurve.REFERENCE_EDGE + cpcurve.PERIOD + cpcurve.DIVIDER_SHIFT + 0.5e-9
    assert f"{first * 1e12:.4f}p {{vdd*0}}" in text
    assert f"{second * 1e12:.4f}p {{vdd*0}}" in text
    assert ".csparam stop=" in text


def synthetic_cycles(lateness_ns, charge_fc, width=0.3e-9, step=2e-12):
    """Reference and divider edges and a rectangular pump current, one cycle for each lateness."""
    cycles = len(lateness_ns)
    time = np.arange(0, (cycles + 0.5) * cpcurve.PERIOD, step)
    reference = np.zeros_like(time)
    divider = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, (late, charge) in enumerate(zip(lateness_ns, charge_fc)):
        edge = cpcurve.REFERENCE_EDGE + index * cpcurve.PERIOD
        reference[(time >= edge) & (time < edge + cpcurve.PERIOD / 2)] = 1.8
        divider[(time >= edge + late * 1e-9) & (time < edge + late * 1e-9 + cpcurve.PERIOD / 2)] = 1.8
        pulse = (time >= edge + 0.2e-9) & (time < edge + 0.2e-9 + width)
        current[pulse] = charge * 1e-15 / width
    return time, reference, divider, current


def test_cycle_charges_of_known_pulses_in_both_signs():
    time, reference, divider, current = synthetic_cycles([0.0, 0.3, -0.3, 0.0], [0.0, 9.45, -9.45, 0.0])
    result = cpcurve.cycle_charges(time, reference, divider, current, [1, 2])
    assert result[0][0] == pytest.approx(0.3, abs=0.003)
    assert result[0][1] == pytest.approx(9.45, rel=0.01)
    assert result[1][0] == pytest.approx(-0.3, abs=0.003)
    assert result[1][1] == pytest.approx(-9.45, rel=0.01)


def test_cycle_outside_the_record_fails():
    time, reference, divider, current = synthetic_cycles([0.0, 0.1], [0.0, 3.0])
    with pytest.raises(cpcurve.CurveError):
        cpcurve.cycle_charges(time, reference, divider, current, [0])
    with pytest.raises(cpcurve.CurveError):
        cpcurve.cycle_charges(time, reference, divider, current, [5])


CASES = Path(__file__).parent / "cases"


def worst_spur_dbc(path):
    curve = spur.read_curve(path)
    loops = [linear.Loop(icp=curve.slope(), n=fraction.ratio) for fraction in spur.FRACTIONS]
    return float(spur.dbc(spur.worst(spur.sweep(curve, spur.FRACTIONS, loops)).level))


def test_first_landing_curve_prices_well_above_the_spur_limit():
    assert worst_spur_dbc(CASES / "cp_curve_first.csv") > -35


def test_present_curve_prices_below_the_spur_limit():
    assert worst_spur_dbc(CASES / "cp_curve_fin12.csv") < -40
