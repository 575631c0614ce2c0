import numpy as np
import pytest

from bench import bias

NS = 1e-9
US = 1e-6
STEP = 1 * NS


def preset_wave(time, levels):
    """vpre at each selection of the deck: vsearch, then vref, the low edge, the high edge and vsearch."""
    wave = np.full_like(time, levels[0])
    for start, level in ((6 * US, levels[1]), (7.5 * US, levels[2]), (9.5 * US, levels[3]), (11.5 * US, levels[0])):
        wave = np.where(time >= start, level, wave)
    return wave


def synthetic_raw(dead_start=None, own=210e-6, levels=(1.16, 0.9, 0.37, 1.43)):
    time = np.arange(0, 37 * US + STEP / 2, STEP)
    on = np.ones_like(time)
    on[time < 1.1 * US] = 0
    on[(time >= 3.0 * US) & (time < 4.0 * US)] = 0
    on[(time >= 12 * US) & (time < 35 * US)] = 0
    rise = np.zeros_like(time)
    for edge, _ in bias.STARTS:
        rise = np.where(time >= edge, time - edge, rise)
    shape = on * (1 - np.exp(-rise / (50 * NS)))
    if dead_start is not None:
        edge, settled = bias.STARTS[dead_start]
        shape = np.where((time >= edge) & (time <= settled + 0.1 * US), 0, shape)

    raw = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    for name, probe in bias.OUTPUTS.items():
        raw[probe] = bias.NOMINAL[name] * shape
    raw["v(vpre)"] = preset_wave(time, levels) * shape
    raw["v(r1a)"] = np.full_like(time, 0.195)
    delivered = sum(raw[probe] for probe in bias.OUTPUTS.values())
    raw["i(vsup)"] = -(delivered + own * on)
    return raw


def test_window_mean_cancels_trapezoidal_ringing():
    time = np.arange(0, 200) * STEP
    wave = 5e-6 + 7e-6 * (-1.0) ** np.arange(200)
    assert bias.mean_before(time, wave, 150 * NS) == pytest.approx(5e-6, rel=1e-3)


def test_figures_of_a_known_run():
    result = bias.figures(synthetic_raw())
    assert result["bias_ibias_cp_ua"] == pytest.approx(10, rel=1e-3)
    assert result["bias_ibias_vco_ua"] == pytest.approx(100, rel=1e-3)
    assert result["bias_ibias_cml_ua"] == pytest.approx(50, rel=1e-3)
    assert result["bias_ibias_buf_ua"] == pytest.approx(50, rel=1e-3)
    assert result["bias_vref_v"] == pytest.approx(0.9, rel=1e-3)
    assert result["bias_vsearch_offset_v"] == pytest.approx(0.26, rel=1e-3)
    assert result["bias_edge_low_v"] == pytest.approx(0.37, rel=1e-3)
    assert result["bias_edge_high_v"] == pytest.approx(1.43, rel=1e-3)
    assert result["bias_edge_low_inside_mv"] == pytest.approx(20, abs=0.1)
    assert result["bias_edge_high_inside_mv"] == pytest.approx(20, abs=0.1)
    assert result["bias_icp_r1_v"] == pytest.approx(0.78, rel=1e-3)
    assert result["bias_power_mw"] == pytest.approx(1.8 * 210e-6 * 1e3, rel=1e-3)
    assert result["bias_startup_failures"] == 0
    assert result["bias_off_na"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("levels, low, high", [
    ((1.16, 0.9, 0.355, 1.43), 5, 20),
    ((1.16, 0.9, 0.37, 1.447), 20, 3),
    ((1.16, 0.9, 0.34, 1.46), -10, -10),
])
def test_each_edge_is_read_against_its_own_rail(levels, low, high):
    result = bias.figures(synthetic_raw(levels=levels))
    assert result["bias_edge_low_inside_mv"] == pytest.approx(low, abs=0.1)
    assert result["bias_edge_high_inside_mv"] == pytest.approx(high, abs=0.1)


def test_swapped_selections_read_swapped_levels():
    result = bias.figures(synthetic_raw(levels=(0.9, 1.16, 1.43, 0.37)))
    assert result["bias_vref_v"] == pytest.approx(1.16, rel=1e-3)
    assert result["bias_vsearch_offset_v"] == pytest.approx(-0.26, rel=1e-3)
    assert result["bias_edge_low_inside_mv"] == pytest.approx(1080, abs=0.1)
    assert result["bias_edge_high_inside_mv"] == pytest.approx(1080, abs=0.1)


def test_power_is_read_after_the_slow_ramp():
    raw = synthetic_raw()
    time = raw["time"]
    unsettled = (time >= 4.0 * US) & (time < 12 * US)
    raw["i(vsup)"] = np.where(unsettled, raw["i(vsup)"] - 90e-6, raw["i(vsup)"])
    assert bias.figures(raw)["bias_power_mw"] == pytest.approx(1.8 * 210e-6 * 1e3, rel=1e-3)


@pytest.mark.parametrize("dead", [0, 1, 2])
def test_a_start_that_stays_off_is_counted(dead):
    assert bias.figures(synthetic_raw(dead_start=dead))["bias_startup_failures"] == 1


def test_a_late_start_is_counted():
    raw = synthetic_raw()
    time = raw["time"]
    edge, _ = bias.STARTS[1]
    slow = 1 - np.exp(-np.clip(time - edge, 0, None) / (400 * NS))
    late = (time >= edge) & (time < edge + 1.5 * US)
    raw["i(vmvco)"] = np.where(late, bias.NOMINAL["vco"] * slow, raw["i(vmvco)"])
    assert bias.figures(raw)["bias_startup_failures"] == 1


@pytest.mark.parametrize("damage", [
    lambda raw: raw.pop("v(vpre)"),
    lambda raw: raw.pop("i(vmcp)"),
    lambda raw: raw.__setitem__("v(vpre)", raw["v(vpre)"][:-5]),
    lambda raw: raw["i(vsup)"].__setitem__(100, np.nan),
    lambda raw: raw.__setitem__("time", raw["time"][::-1].copy()),
    lambda raw: raw.update({name: wave[:20000].copy() for name, wave in raw.items()}),
])
def test_damaged_results_fail(damage):
    raw = synthetic_raw()
    damage(raw)
    with pytest.raises(bias.BenchError):
        bias.figures(raw)
