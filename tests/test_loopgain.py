import numpy as np
import pytest

from model import linear, loopgain

VDD = 1.8
STEP = 25e6
GAIN = 50e6
VSEARCH = VDD / 2 + 0.26


def linear_table(top=2.6e9, gain=GAIN):
    """Band b at control v gives top - b STEP + gain (v - 0.35)."""
    vctrl = np.linspace(0.3, VDD - 0.3, 13)
    return {band: (vctrl.copy(), top - band * STEP + gain * (vctrl - 0.35)) for band in range(16)}


def bench_figures(scale=1.0, **changes):
    figures = {f"cp_current_code{code}_ua": scale * 20 * 4 ** (code / 15) for code in range(16)}
    figures |= {"lf_r1_kohm": 19.5, "lf_r3_kohm": 35.0, "bias_ibias_cp_ua": 10.0}
    figures |= changes
    return figures


def test_filter_takes_the_bench_resistors_and_the_architecture_capacitors():
    values = loopgain.filter_values(bench_figures(lf_r1_kohm=21.0))
    assert values == pytest.approx({"r1": 21e3, "r3": 35e3, "c1": 180e-12, "c2": 6e-12, "c3": 1.5e-12})


def test_filter_takes_the_bench_capacitors_once_printed():
    values = loopgain.filter_values(bench_figures(lf_c1_pf=200.0, lf_c2_pf=7.0, lf_c3_pf=2.0))
    assert (values["c1"], values["c2"], values["c3"]) == pytest.approx((200e-12, 7e-12, 2e-12))


@pytest.mark.parametrize("figures", [
    {"lf_r3_kohm": 35.0},
    {"lf_r1_kohm": 19.5},
    {"lf_r1_kohm": 19.5, "lf_r3_kohm": 35.0, "lf_c1_pf": 180.0},
    {"lf_r1_kohm": -19.5, "lf_r3_kohm": 35.0},
])
def test_missing_or_bad_filter_figures_fail(figures):
    with pytest.raises(loopgain.LoopGainError):
        loopgain.filter_values(figures)


def test_missing_or_bad_pump_current_fails():
    figures = bench_figures()
    del figures["cp_current_code5_ua"]
    with pytest.raises(loopgain.LoopGainError, match="code 5"):
        loopgain.pump_currents(figures)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.pump_currents(bench_figures(cp_current_code3_ua=float("nan")))


def test_pump_current_follows_the_bias_reference():
    nominal = loopgain.pump_currents(bench_figures())
    assert nominal[5] == pytest.approx(20e-6 * 4 ** (5 / 15))
    assert loopgain.pump_currents(bench_figures(bias_ibias_cp_ua=11.0)) == pytest.approx(1.1 * nominal)
    assert loopgain.pump_currents(bench_figures(bias_ibias_cp_ua=5.0)) == pytest.approx(0.5 * nominal)


def test_missing_bias_reference_fails():
    figures = bench_figures()
    del figures["bias_ibias_cp_ua"]
    with pytest.raises(loopgain.LoopGainError, match="bias"):
        loopgain.pump_currents(figures)


def test_interior_band_locks_from_its_neighbour_at_vsearch_to_vsearch():
    start, middle, stop = loopgain.capture_points(linear_table(), 7, VDD)
    assert start == pytest.approx(VSEARCH - STEP / GAIN, abs=1e-6)
    assert stop == pytest.approx(VSEARCH, abs=1e-6)
    assert middle == pytest.approx((start + stop) / 2)


def test_band_0_reaches_up_to_the_highest_target():
    # band 0 gives only 2.4405 GHz at vsearch, so 2.46 GHz locks above it, at the window's top
    start, stop = loopgain.capture(linear_table(top=2.40e9), 0, VDD)
    assert start == pytest.approx(VSEARCH - STEP / GAIN, abs=1e-6)
    assert stop == pytest.approx(VDD - 0.35, abs=1e-6)


def test_band_15_reaches_down_to_the_lowest_target_or_one_step():
    # band 15 gives 2.4155 GHz at vsearch, so every target down to 2.34 GHz locks on it, inside the window
    start, stop = loopgain.capture(linear_table(top=2.75e9), 15, VDD)
    assert start == pytest.approx(0.35, abs=1e-6)
    assert stop == pytest.approx(VSEARCH, abs=1e-6)
    start, _ = loopgain.capture(linear_table(top=2.6e9), 15, VDD)
    assert start == pytest.approx(VSEARCH - STEP / GAIN, abs=1e-6)


def test_points_take_each_band_code_current_gain_and_ratio():
    codes = [8] * 16
    found = loopgain.points(linear_table(), bench_figures(), codes, VDD)
    assert len(found) == 48
    point = found[3 * 7 + 2]
    assert point.band == 7 and point.vctrl == pytest.approx(VSEARCH, abs=1e-6)
    assert point.loop.icp == pytest.approx(20e-6 * 4 ** (8 / 15))
    assert point.loop.kvco == pytest.approx(GAIN, rel=1e-6)
    assert point.loop.n == pytest.approx((2.6e9 - 7 * STEP + GAIN * (VSEARCH - 0.35)) / 100e6)
    assert point.loop.r1 == pytest.approx(19.5e3)


def test_wrong_number_of_codes_fails():
    with pytest.raises(loopgain.LoopGainError):
        loopgain.points(linear_table(), bench_figures(), [8] * 15, VDD)


def test_nominal_loop_gives_the_architecture_figures():
    figures = loopgain.summary([loopgain.Point(0, 0.9, linear.Loop())])
    assert figures["bandwidth_mhz"] == pytest.approx(0.39, rel=0.02)
    assert figures["peaking_db"] == pytest.approx(1.24, abs=0.05)
    assert figures["phase_margin_deg"] == pytest.approx(62.8, abs=0.5)
    assert figures["gear_peaking_db"] == pytest.approx(1.52, abs=0.1)


def test_worst_is_picked_in_both_orders():
    weak = loopgain.Point(0, 0.9, linear.Loop(icp=24e-6))
    strong = loopgain.Point(1, 0.9, linear.Loop(icp=60e-6))
    for order in ([weak, strong], [strong, weak]):
        figures = loopgain.summary(order)
        assert figures["bandwidth_mhz"] == pytest.approx(weak.loop.bandwidth() / 1e6)
        assert figures["bandwidth_min_mhz"] == pytest.approx(weak.loop.bandwidth() / 1e6)
        assert figures["bandwidth_max_mhz"] == pytest.approx(strong.loop.bandwidth() / 1e6)
        assert figures["peaking_db"] == pytest.approx(max(weak.loop.peaking_db(), strong.loop.peaking_db()))
        assert figures["phase_margin_deg"] == pytest.approx(min(weak.loop.phase_margin(), strong.loop.phase_margin()))


def test_worst_bandwidth_is_the_least_margin_to_either_edge():
    assert loopgain.worst_bandwidth([0.30e6, 0.52e6]) == 0.30e6
    assert loopgain.worst_bandwidth([0.52e6, 0.30e6]) == 0.30e6
    assert loopgain.worst_bandwidth([0.29e6, 0.55e6]) == 0.55e6
    assert loopgain.worst_bandwidth([0.55e6, 0.29e6]) == 0.55e6
    assert loopgain.margin(0.60e6) < 1 < loopgain.margin(0.40e6)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.worst_bandwidth([])


def test_twice_the_current_or_the_gain_widens_the_loop_alike():
    codes = [8] * 16
    base = loopgain.figures(linear_table(), bench_figures(), codes, VDD)
    current = loopgain.figures(linear_table(), bench_figures(scale=2.0), codes, VDD)
    gain = loopgain.figures(linear_table(gain=2 * GAIN), bench_figures(), codes, VDD)
    assert base["bandwidth_min_mhz"] == pytest.approx(0.36, abs=0.03)
    for wider in (current, gain):
        assert wider["bandwidth_min_mhz"] / base["bandwidth_min_mhz"] == pytest.approx(2.0, abs=0.15)
        assert wider["bandwidth_max_mhz"] > 0.56
        assert wider["bandwidth_mhz"] == pytest.approx(wider["bandwidth_max_mhz"])
    assert current["bandwidth_min_mhz"] == pytest.approx(gain["bandwidth_min_mhz"], rel=0.05)
    half = loopgain.figures(linear_table(), bench_figures(scale=0.5), codes, VDD)
    assert half["bandwidth_mhz"] == pytest.approx(half["bandwidth_min_mhz"])
    assert half["bandwidth_mhz"] < 0.28


def test_one_code_is_scaled_as_every_code():
    for reference in (10.0, 11.0, 5.0):
        figures = bench_figures(bias_ibias_cp_ua=reference)
        currents = loopgain.pump_currents(figures)
        assert [loopgain.pump_current(figures, code) for code in range(16)] == list(currents)
    assert loopgain.pump_current(bench_figures(bias_ibias_cp_ua=20.0), 0) == pytest.approx(40e-6)


def test_one_code_without_its_current_or_the_bias_fails():
    figures = {"cp_current_code5_ua": 32.0, "bias_ibias_cp_ua": 10.0}
    assert loopgain.pump_current(figures, 5) == pytest.approx(32e-6)
    with pytest.raises(loopgain.LoopGainError, match="code 6"):
        loopgain.pump_current(figures, 6)
    with pytest.raises(loopgain.LoopGainError, match="bias"):
        loopgain.pump_current({"cp_current_code5_ua": 32.0}, 5)
    with pytest.raises(loopgain.LoopGainError):
        loopgain.pump_current({"cp_current_code5_ua": -32.0, "bias_ibias_cp_ua": 10.0}, 5)
