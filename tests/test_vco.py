from pathlib import Path

import numpy as np
import pytest

from bench import vco

VDD = 1.8
TOP = 2.6e9
STEP = 25e6
GAIN = 50e6


def linear_table(points=6, shift=None):
    """Band b at control v gives TOP - b STEP + GAIN (v - 0.35); shift moves single bands."""
    vctrl = np.linspace(0.35, VDD - 0.35, points)
    table = {}
    for band in range(vco.BANDS):
        offset = (shift or {}).get(band, 0.0)
        table[band] = (vctrl.copy(), TOP - band * STEP + GAIN * (vctrl - 0.35) + offset)
    return table


def test_range_is_band_15_at_bottom_and_band_0_at_top():
    fmin, fmax = vco.frequency_range(linear_table(), VDD)
    assert fmin == pytest.approx(TOP - 15 * STEP)
    assert fmax == pytest.approx(TOP + GAIN * 1.1)


def test_range_follows_the_window_of_the_supply():
    fmin, fmax = vco.frequency_range(linear_table(), 1.71)
    assert fmax == pytest.approx(TOP + GAIN * (1.71 - 0.7))


def test_overlap_tuning_and_step_of_a_known_table():
    table = linear_table()
    share, pair = vco.band_overlap(table, VDD)
    assert share == pytest.approx(1 - STEP / (GAIN * 1.1))
    assert vco.band_steps(table, VDD / 2) == pytest.approx(np.full(15, STEP))
    assert vco.tuning(table, VDD) == pytest.approx(np.full(16, GAIN * 1.1))
    assert vco.tuning_ratio(table, VDD) == pytest.approx(GAIN * 1.1 / STEP)


@pytest.mark.parametrize("moved, pair", [(0, 1), (15, 15)])
def test_overlap_picks_the_worst_pair_first_or_last(moved, pair):
    # band 0 raised or band 15 lowered by 10 MHz widens one gap only
    shift = {0: 10e6} if moved == 0 else {15: -10e6}
    share, worst = vco.band_overlap(linear_table(shift=shift), VDD)
    assert worst == pair
    assert share == pytest.approx((GAIN * 1.1 - STEP - 10e6) / (GAIN * 1.1))


def test_ratio_uses_the_larger_neighbouring_step():
    table = linear_table(shift={8: -5e6})
    assert vco.tuning_ratio(table, VDD) == pytest.approx(GAIN * 1.1 / (STEP + 5e6))


def test_preset_ends_on_the_nearest_band_above_at_vsearch():
    band, vctrl = vco.preset(linear_table(), 2.40e9, VDD)
    # at vsearch = 1.16 V band 9 gives 2.4155 GHz and band 10 2.3905 GHz
    assert band == 9
    assert vctrl == pytest.approx(0.85, abs=1e-6)


def test_preset_of_a_target_exactly_at_a_band_takes_that_band():
    vsearch = VDD / 2 + vco.SEARCH_OFFSET
    target = TOP - 4 * STEP + GAIN * (vsearch - 0.35)
    assert vco.preset(linear_table(), target, VDD) == (4, pytest.approx(vsearch))


def test_preset_out_of_reach_fails():
    with pytest.raises(vco.TableError):
        vco.preset(linear_table(), 3.0e9, VDD)
    with pytest.raises(vco.TableError):
        vco.preset(linear_table(), 2.0e9, VDD)


def test_kvco_of_a_linear_band_and_at_the_lock_points():
    table = linear_table()
    assert vco.kvco(table, 3, 0.9) == pytest.approx(GAIN, rel=1e-9)
    assert vco.lock_kvco(table, VDD) == pytest.approx([GAIN] * 3, rel=1e-9)


def test_kvco_follows_the_slope_where_it_changes():
    vctrl = np.linspace(0.35, 1.45, 21)
    table = {band: (vctrl, 2.5e9 - band * STEP + 40e6 * vctrl + 20e6 * vctrl ** 2) for band in range(16)}
    assert vco.kvco(table, 5, 0.5) == pytest.approx(60e6, rel=0.01)
    assert vco.kvco(table, 5, 1.2) == pytest.approx(88e6, rel=0.01)


def test_missing_band_fails():
    table = linear_table()
    del table[7]
    with pytest.raises(vco.TableError):
        vco.frequency_range(table, VDD)
    with pytest.raises(vco.TableError):
        vco.preset(table, 2.4e9, VDD)


def test_band_falling_with_control_fails():
    table = linear_table()
    vctrl, freq = table[3]
    table[3] = (vctrl, freq[::-1].copy())
    with pytest.raises(vco.TableError):
        vco.band_overlap(table, VDD)


def test_band_with_a_dip_fails():
    table = linear_table()
    vctrl, freq = table[12]
    freq = freq.copy()
    freq[3] = freq[1]
    table[12] = (vctrl, freq)
    with pytest.raises(vco.TableError):
        vco.check(table)


def test_control_outside_the_table_fails():
    with pytest.raises(vco.TableError):
        vco.kvco(linear_table(), 0, 1.6)


def test_table_survives_the_csv(tmp_path):
    table = linear_table()
    path = tmp_path / "vco_table.csv"
    vco.write_table(path, table)
    again = vco.read_table(path)
    assert sorted(again) == list(range(16))
    assert again[5][1] == pytest.approx(table[5][1], rel=1e-8)


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "vco_table.csv"
    vco.write_table(path, linear_table())
    lines = path.read_text().splitlines()
    lines[4] = "3,0.79,fast"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vco.TableError):
        vco.read_table(path)
    path.write_text("code,v,f\n0,0.35,2.6\n")
    with pytest.raises(vco.TableError):
        vco.read_table(path)


def test_average_weights_uneven_steps():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 2.0, 2.0])
    assert vco.average(time, wave, 0.0, 3.0) == pytest.approx(5 / 3)
    assert vco.average(time, wave, 0.5, 2.0) == pytest.approx((0.5 * 1.5 + 2.0) / 1.5)


def test_schedule_measures_each_band_after_its_edge():
    sources, windows, stop = vco.schedule()
    bands = [band for band, _, _ in windows]
    assert sorted(bands) == list(range(16))
    assert all(bin(first ^ second).count("1") == 1 for first, second in zip(bands[:-1], bands[1:]))
    assert windows[0][1] == pytest.approx(vco.START)
    for (before, _, end), (after, start, _) in zip(windows[:-1], windows[1:]):
        assert start - end == pytest.approx(vco.BAND_SETTLE[(before ^ after).bit_length() - 1])
    # the one step of the largest bit, from band 4 to band 12, settles longest
    steps = [start - end for (_, _, end), (_, start, _) in zip(windows[:-1], windows[1:])]
    assert bands[steps.index(max(steps)) + 1] == 12 and max(steps) == pytest.approx(40e-9)
    assert stop == pytest.approx(windows[-1][2])
    assert sources.count("pwl(") == 4


def tank_and_control(ripple=5e-3, odd=20e-3, drift=2e4, frequency=2.4e9, cycles=40, points=64):
    time = np.arange(cycles * points + 1) / (points * frequency)
    phase = 2 * np.pi * frequency * time
    difference = np.sin(phase)
    vctrl = 0.9 + ripple * np.cos(2 * phase + 0.3) + odd * np.sin(phase + 0.2) + drift * time
    return time, vctrl, difference


def test_even_ripple_is_peak_to_peak_of_the_second_harmonic():
    time, vctrl, difference = tank_and_control()
    assert vco.even_ripple(time, vctrl, difference, 0, time[-1]) == pytest.approx(10e-3, rel=0.02)


def test_even_ripple_ignores_the_fundamental_and_a_drift():
    time, vctrl, difference = tank_and_control(ripple=0.0, odd=50e-3, drift=1e5)
    assert vco.even_ripple(time, vctrl, difference, 0, time[-1]) < 0.2e-3


def test_even_ripple_needs_whole_cycles():
    time, vctrl, difference = tank_and_control(cycles=3)
    with pytest.raises(vco.TableError):
        vco.even_ripple(time, vctrl, difference, 0, time[-1])


def shifted_rows(shifts, offset=3e-3):
    """Rows of one level from the ideal source and from the filter, the latter offset in control."""
    table = linear_table()
    direct, filtered = [], []
    for band, shift in shifts.items():
        freq = vco.frequency(table, band, 0.79)
        direct.append({"band": band, "vctrl": 0.79, "freq": freq})
        filtered.append({"band": band, "vctrl": 0.79 + offset, "freq": freq * (1 + shift) + GAIN * offset})
    return table, direct, filtered


@pytest.mark.parametrize("shifts, worst", [
    ({3: 80e-6, 9: -120e-6}, -120e-6),
    ({3: -120e-6, 9: 80e-6}, -120e-6),
    ({3: 50e-6}, 50e-6),
])
def test_shift_takes_out_the_control_offset_and_keeps_the_worst(shifts, worst):
    table, direct, filtered = shifted_rows(shifts)
    assert vco.ripple_shift(filtered, direct, table) == pytest.approx(worst, abs=0.5e-6)


def test_shift_without_a_matching_band_fails():
    table, direct, filtered = shifted_rows({3: 50e-6, 9: 10e-6})
    with pytest.raises(vco.TableError):
        vco.ripple_shift(filtered[:1], direct, table)
    with pytest.raises(vco.TableError):
        vco.ripple_shift(filtered, [], table)


def settling_tank(amplitude=1000e-6, tau=100e-9, start=50e-9, stop=1.2e-6, frequency=1e9, points=40):
    time = np.arange(0, stop, 1 / (points * frequency))
    late = np.clip(time - start, 0, None)
    # phase of f0 (1 + a exp(-t / tau)) after start, flat before it
    cycles = frequency * (time + amplitude * tau * (1 - np.exp(-late / tau)) + amplitude * np.minimum(time - start, 0))
    return time, np.sin(2 * np.pi * cycles)


@pytest.mark.parametrize("amplitude", [1000e-6, -1000e-6])
def test_startup_of_a_known_exponential_from_either_side(amplitude):
    time, difference = settling_tank(amplitude=amplitude)
    expected = 50e-9 + 100e-9 * np.log(1000 / 10) - vco.ENABLE
    assert vco.startup_time(time, difference) == pytest.approx(expected, abs=6e-9)


def test_startup_time_scales_with_the_time_constant():
    time, difference = settling_tank(tau=50e-9)
    expected = 50e-9 + 50e-9 * np.log(1000 / 10) - vco.ENABLE
    assert vco.startup_time(time, difference) == pytest.approx(expected, abs=6e-9)


def test_startup_still_drifting_fails():
    time, difference = settling_tank(tau=400e-9)
    with pytest.raises(vco.TableError):
        vco.startup_time(time, difference)
    with pytest.raises(vco.TableError):
        vco.startup_time(time[:2000], difference[:2000])


def test_startup_waits_out_a_gap_before_the_tail_conducts():
    # a decaying kick crosses zero once, then nothing until the oscillation builds at 80 ns
    time, difference = settling_tank(start=80e-9)
    difference = np.where(time < 80e-9, 0.0, difference)
    difference[(time > 2e-9) & (time < 2.5e-9)] = np.sin(2 * np.pi * 2e9 * (time[(time > 2e-9) & (time < 2.5e-9)] - 2e-9))
    expected = 80e-9 + 100e-9 * np.log(1000 / 10) - vco.ENABLE
    assert vco.startup_time(time, difference) == pytest.approx(expected, abs=6e-9)


def test_startup_that_stops_near_the_end_fails():
    time, difference = settling_tank(tau=20e-9)
    difference = np.where((time > 1.10e-6) & (time < 1.13e-6), 0.0, difference)
    with pytest.raises(vco.TableError):
        vco.startup_time(time, difference)


def approaching_gate(offset=1e-3, tau=100e-9, drift=0.0, opened=400e-9, stop=1.2e-6, points=24000):
    """A flat diode and a gate offset from it when the bypass opens, decaying with tau and drifting (V/s)."""
    time = np.linspace(0, stop, points)
    diode = np.full_like(time, 0.87)
    late = np.clip(time - vco.ENABLE - opened, 0, None)
    # ripple at twice a 2.4 GHz carrier, larger than the tolerance, which the windows average out
    ripple = 0.2e-3 * np.sin(2 * np.pi * 4.8e9 * time)
    gate = diode + offset * np.exp(-late / tau) + drift * late + ripple
    return time, gate, diode


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_gate_settles_where_its_offset_falls_inside_from_either_side(offset):
    # 1 mV falls to 0.05 mV after 100 ns ln 20 = 300 ns
    time, gate, diode = approaching_gate(offset=offset)
    settled, last = vco.gate_settling(time, gate, diode, 400e-9)
    assert settled == pytest.approx(400e-9 + 300e-9, abs=10e-9)
    assert abs(last) < 1e-6


def test_gate_settling_scales_with_the_time_constant():
    time, gate, diode = approaching_gate(tau=50e-9)
    settled, _ = vco.gate_settling(time, gate, diode, 400e-9)
    assert settled == pytest.approx(400e-9 + 150e-9, abs=10e-9)


def test_gate_inside_when_the_bypass_opens_is_settled_at_once():
    time, gate, diode = approaching_gate(offset=0.0)
    settled, _ = vco.gate_settling(time, gate, diode, 400e-9)
    assert settled == pytest.approx(400e-9)


def test_gate_that_drifts_out_before_the_end_fails():
    # 0.1 mV/us carries it outside 500 ns after the bypass opens
    time, gate, diode = approaching_gate(offset=0.0, drift=100.0)
    with pytest.raises(vco.TableError):
        vco.gate_settling(time, gate, diode, 400e-9)


def test_gate_settling_of_a_bad_record_fails():
    time, gate, diode = approaching_gate()
    with pytest.raises(vco.TableError):
        vco.gate_settling(time, gate[:-1], diode, 400e-9)
    with pytest.raises(vco.TableError):
        vco.gate_settling(time, gate, diode, 1.195e-6)
    gate[100] = np.nan
    with pytest.raises(vco.TableError):
        vco.gate_settling(time, gate, diode, 400e-9)


def test_bypass_opens_on_the_falling_edge_after_enable():
    time = np.linspace(0, 1e-6, 10001)
    # high from enable, low from 1 ns + 350 ns, with a glitch low before enable
    lateb = np.where(time < 1e-9 + 350e-9, 1.8, 0.0)
    lateb[(time > 0.2e-9) & (time < 0.5e-9)] = 0.0
    assert vco.bypass_opening(time, lateb, 1.8) == pytest.approx(350e-9, abs=0.2e-9)
    with pytest.raises(vco.TableError):
        vco.bypass_opening(time, 1.8 - lateb, 1.8)


def test_startup_record_without_the_gate_fails(tmp_path):
    names = ["time", "v(tankp)", "v(tankn)", "v(vddvco)", "v(ibias_vco)", "v(xvco.lateb)"]
    lines = ["Title: start-up", f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", "0\t0\n\t0\n\t0\n\t1.8\n\t0.87\n\t1.8", "1\t1e-9\n\t0\n\t0\n\t1.8\n\t0.87\n\t1.8"]
    path = tmp_path / "vco_startup.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vco.TableError, match="xvco.gate"):
        vco.startup_figures(path)


def test_fixed_band_holds_its_bits_and_measures_after_the_start():
    sources, windows, stop = vco.fixed_band(6)
    assert "vband0 band0 0 {0*vdd}" in sources and "vband1 band1 0 {1*vdd}" in sources
    assert "vband2 band2 0 {1*vdd}" in sources and "vband3 band3 0 {0*vdd}" in sources
    assert "pwl(" not in sources
    assert windows == [(6, vco.START, vco.START + vco.MEASURE)]
    assert stop == pytest.approx(vco.START + vco.MEASURE)


@pytest.mark.parametrize("band", [-1, 16, 2.5])
def test_fixed_band_outside_the_codes_fails(band):
    with pytest.raises(vco.TableError):
        vco.fixed_band(band)


def test_level_number_spans_the_deck_levels():
    assert vco.level_number(0.34, VDD) == pytest.approx(0)
    assert vco.level_number(VDD - 0.34, VDD) == pytest.approx(vco.LEVELS - 1)
    assert vco.level_number(VDD / 2 + 0.26, VDD) == pytest.approx(2.5 + 0.26 / 1.12 * 5)
    assert vco.level_number(1.71 / 2, 1.71) == pytest.approx(2.5)


@pytest.mark.parametrize("order", [1, -1])
def test_search_band_takes_the_lowest_frequency_that_reaches_the_target(order):
    at_search = {band: 2.6e9 - band * STEP for band in range(16)[::order]}
    assert vco.search_band(at_search, 2.40e9) == 8
    assert vco.search_band(at_search, 2.401e9) == 7
    assert vco.search_band({3: 2.45e9, 9: 2.41e9, 5: 2.39e9}, 2.40e9) == 9


def test_search_band_out_of_reach_fails():
    with pytest.raises(vco.TableError):
        vco.search_band({band: 2.3e9 for band in range(16)}, 2.40e9)
    with pytest.raises(vco.TableError):
        vco.search_band({}, 2.40e9)


def test_search_band_agrees_with_the_preset_of_a_whole_table():
    table = linear_table()
    vsearch = VDD / 2 + vco.SEARCH_OFFSET
    at_search = {band: vco.frequency(table, band, vsearch) for band in range(16)}
    for target in (2.34e9, 2.40e9, 2.46e9):
        assert vco.search_band(at_search, target) == vco.preset(table, target, VDD)[0]


FEED = "feed_vco = 9.8e-05\nfeed_cml = 4.9e-05\nfeed_buf = 5.1e-05\n"


def test_deck_gets_its_levels_and_fails_without_their_records(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(vco.spice, "compose", lambda body, params=None, includes=(): (params, includes))
    monkeypatch.setattr(vco.spice, "run", lambda text, folder, name: decks.append((name, text)) or FEED)
    sources, windows, stop = vco.fixed_band(3)
    with pytest.raises(vco.TableError, match="vco_level0.raw"):
        vco.simulate(tmp_path, [0, 2.5], sources, windows, stop, references=(2,))
    assert [name for name, _ in decks] == ["vco_bias", "vco"]
    params, includes = decks[0][1]
    assert params["feed"] == 1 and "feed_block" in includes[-1].read_text()
    params, includes = decks[1][1]
    assert (params["levels"], params["low"]) == (vco.LEVELS, vco.LEVEL_LOW)
    assert (params["ivco"], params["icml"], params["ibuf"]) == ("9.8e-05", "4.9e-05", "5.1e-05")
    assert "feed" not in params and "feed_static" in includes[-1].read_text()
    schedule = includes[0].read_text()
    assert ".csparam runs=2" in schedule and ".csparam level_1=2.5" in schedule
    assert ".csparam references=1" in schedule and ".csparam reference_0=2" in schedule
    assert "vband1 band1 0 {1*vdd}" in schedule


@pytest.mark.parametrize("printed", ["", "feed_vco = 9.8e-05\nfeed_cml = 4.9e-05\n",
                                     "feed_vco = -9.8e-05\nfeed_cml = 4.9e-05\nfeed_buf = 5.1e-05\n",
                                     "feed_vco = 9.8e-05\nfeed_cml = 4.9e-05\nfeed_buf = 2\n"])
def test_bias_currents_missing_or_garbled_fail(monkeypatch, tmp_path, printed):
    monkeypatch.setattr(vco.spice, "compose", lambda body, params=None, includes=(): "")
    monkeypatch.setattr(vco.spice, "run", lambda text, folder, name: printed)
    with pytest.raises(vco.TableError, match="bias block"):
        vco.bias_currents(vco.DECK, tmp_path, {}, [])


def test_feed_names_its_kind_and_enable():
    assert vco.feed("static") == "xfeed vddbias feed_vco feed_cml feed_buf feed_static\n"
    assert vco.feed("block", "en") == "xfeed vddbias feed_vco feed_cml feed_buf en feed_block\n"


@pytest.mark.parametrize("references", [(2, 4), (4, 2)])
def test_measure_compares_the_ideal_runs_over_the_first_windows(monkeypatch, tmp_path, references):
    monkeypatch.setattr(vco, "REFERENCE_LEVELS", references)
    table = linear_table()
    levels = table[0][0]
    read = []

    def simulate(folder, numbers, sources, windows, stop, references=(), saves=None):
        assert saves.name == "rating.spice"
        for level in range(len(levels)):
            (tmp_path / f"vco_level{level}.raw").write_text("")
        for level in references:
            (tmp_path / f"vco_ideal{level}.raw").write_text("")
        return "vctrl_cap = 7e-12\n", [tmp_path / f"vco_level{level}.raw" for level in range(len(levels))]

    def rows(path, windows):
        read.append((path.name, [band for band, _, _ in windows]))
        level = 2 if path.name == "vco_ideal2.raw" else 4 if path.name == "vco_ideal4.raw" else int(path.stem[9:])
        # the ideal source runs 1 ppm fast at level 2 and 3 ppm slow at level 4
        scale = {"vco_ideal2.raw": 1 + 1e-6, "vco_ideal4.raw": 1 - 3e-6}.get(path.name, 1.0)
        return [{"band": band, "vctrl": levels[level], "freq": table[band][1][level] * scale, "ripple": 1e-3,
                 "swing": 0.8, "cm": 1.1, "power": {"vco": 4e-3, "cml": 1e-3, "buf": 8e-3}} for band in
                [band for band, _, _ in windows]]

    held = []
    monkeypatch.setattr(vco, "simulate", simulate)
    monkeypatch.setattr(vco, "read_level", rows)
    monkeypatch.setattr(vco.spice, "read_raw", lambda path: {"v(vddvco)": np.full(3, VDD)})
    monkeypatch.setattr(vco.rating, "watch", lambda deck, folder, subckts: ([], folder / "rating.spice"))
    monkeypatch.setattr(vco, "device_stress", lambda paths, found, windows, stop: {"vco_device_v": 1.5})
    monkeypatch.setattr(vco, "held_error", lambda folder, table: held.append(table) or -20e-6)
    found = vco.measure(tmp_path)
    assert ("vco_ideal2.raw", vco.ORDER[:vco.REFERENCE_WINDOWS]) in read
    assert found["vco_ripple_shift_ppm"] == pytest.approx(3, rel=1e-3)
    assert found["vctrl_cap_ff"] == pytest.approx(7000)
    assert found["vco_table_error_ppm"] == pytest.approx(-20) and found["vco_device_v"] == 1.5
    assert held[0][5][1] == pytest.approx(table[5][1], rel=1e-6)
    assert vco.read_table(tmp_path / "vco_table.csv")[5][1] == pytest.approx(table[5][1], rel=1e-6)
    less = vco.measure(tmp_path, references=False)
    assert "vco_ripple_shift_ppm" not in less and "vco_table_error_ppm" not in less and len(held) == 1


@pytest.mark.parametrize("shift", [+50e-6, -80e-6])
def test_held_error_compares_the_table_at_the_held_control(monkeypatch, tmp_path, shift):
    # the held band runs fast or slow of the table by shift, 3 mV off the table's level
    table = linear_table()
    calls = []

    def simulate(folder, levels, sources, windows, stop, references=()):
        calls.append((Path(folder).name, list(levels), windows, stop))
        return "", [Path(folder) / "vco_level0.raw"]

    def rows(path, windows):
        vctrl = table[vco.HELD_BAND][0][vco.HELD_LEVEL] + 3e-3
        return [{"band": vco.HELD_BAND, "vctrl": vctrl,
                 "freq": vco.frequency(table, vco.HELD_BAND, vctrl) * (1 + shift)}]

    monkeypatch.setattr(vco, "simulate", simulate)
    monkeypatch.setattr(vco, "read_level", rows)
    assert vco.held_error(tmp_path, table) == pytest.approx(1 / (1 + shift) - 1, rel=1e-6)
    (name, levels, windows, stop), = calls
    assert name == "held" and levels == [vco.HELD_LEVEL]
    assert windows == [(vco.HELD_BAND, vco.HELD_FROM, vco.HELD_FROM + vco.HELD_MEASURE)] and stop == windows[0][2]


def test_held_band_is_read_well_after_the_table_reaches_it():
    _, windows, _ = vco.schedule()
    reached = next(start for band, start, _ in windows if band == vco.HELD_BAND)
    assert vco.HELD_FROM > reached + 50e-9


@pytest.mark.parametrize("before, after, bit", [(4, 12, 3), (12, 4, 3), (3, 2, 0), (14, 10, 2)])
def test_changed_bit_of_neighbours_in_either_direction(before, after, bit):
    assert vco.changed_bit(before, after) == bit


@pytest.mark.parametrize("before, after", [(3, 3), (1, 2), (0, 15)])
def test_codes_that_differ_in_other_than_one_bit_fail(before, after):
    with pytest.raises(vco.TableError, match="bits"):
        vco.changed_bit(before, after)


def test_where_names_the_window_or_the_settling_before_it():
    windows = [(0, 10e-9, 12e-9), (1, 20e-9, 22e-9)]
    assert vco.where(11e-9, windows, 22e-9) == "band 0"
    assert vco.where(15e-9, windows, 22e-9) == "settling into band 1"
    assert vco.where(22.05e-9, windows, 22e-9) == "after the last window"
    assert vco.where(30e-9, windows, 22e-9) == "outside the run"


@pytest.mark.parametrize("order", [(1.7, 1.9), (1.9, 1.7)])
def test_device_stress_takes_the_worst_level_in_either_order(monkeypatch, tmp_path, order):
    volts = dict(zip(["a.raw", "b.raw"], order))
    monkeypatch.setattr(vco.spice, "read_raw", lambda path: {"name": Path(path).name})
    monkeypatch.setattr(vco.rating, "largest", lambda raw, found, start: vco.rating.Stress(
        volts[raw["name"]], "xvco.xsw0", "gd", 30e-9))
    monkeypatch.setattr(vco.rating, "forward", lambda raw, found, start: vco.rating.Stress(
        0.2 if raw["name"] == "a.raw" else -0.1, "xvco.xsw1a", "db", 15e-9))
    found = vco.device_stress([tmp_path / "a.raw", tmp_path / "b.raw"], [], [(0, 25e-9, 35e-9)], 35e-9)
    assert found == {"vco_device_v": 1.9, "vco_junction_forward_mv": pytest.approx(200)}


@pytest.mark.parametrize("fast", [100e-6, -60e-6])
def test_lock_setting_reads_the_preset_band_settled_and_corrects_it_at_the_preset(monkeypatch, tmp_path, fast):
    # at the interpolated control the oscillator runs fast of the levels' curve, and its own
    # vctrl settles 2 mV above the level
    table = linear_table()
    calls = []

    def simulate(folder, levels, sources, windows, stop, references=()):
        calls.append((Path(folder).name, list(levels), windows))
        return "vctrl_cap = 7e-12\n", [Path(folder) / f"vco_level{index}.raw" for index in range(len(levels))]

    def rows(path, windows):
        if path.parent.name == "search":
            return [{"band": band, "freq": vco.frequency(table, band, VDD / 2 + vco.SEARCH_OFFSET)}
                    for band, _, _ in windows]
        band = windows[0][0]
        if path.parent.name == "preset":
            level = calls[-1][1][0]
            vctrl = vco.LEVEL_LOW + level / (vco.LEVELS - 1) * (VDD - 2 * vco.LEVEL_LOW) + 2e-3
            return [{"band": band, "vctrl": vctrl, "freq": vco.frequency(table, band, vctrl) * (1 + fast)}]
        level = int(path.stem[9:])
        return [{"band": band, "vctrl": table[band][0][level], "freq": table[band][1][level]}]

    monkeypatch.setattr(vco, "simulate", simulate)
    monkeypatch.setattr(vco, "read_level", rows)
    found = vco.lock_setting(tmp_path, 2.40e9, VDD)
    band, vctrl = vco.preset(table, 2.40e9, VDD)
    assert found["band"] == band and found["kvco"] == pytest.approx(GAIN, rel=1e-6)
    assert found["vctrl"] == pytest.approx(vctrl - fast * 2.40e9 / GAIN, abs=1e-6)
    assert found["vctrl_cap_ff"] == pytest.approx(7000)
    (search, _, search_windows), (name, levels, windows), (last, preset, preset_windows) = calls
    assert search == "search" and len(search_windows) == vco.BANDS
    assert name == "band" and levels == list(range(vco.LEVELS))
    assert windows == [(band, vco.START, vco.START + vco.LOCK_MEASURE)] == preset_windows
    assert last == "preset" and preset == [pytest.approx(vco.level_number(vctrl, VDD))]


def test_plot_writes_a_picture_of_a_known_table(tmp_path):
    vco.plot(tmp_path / "tuning.png", linear_table(), VDD, "a caption")
    assert (tmp_path / "tuning.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_of_a_table_with_a_band_missing_fails(tmp_path):
    table = linear_table()
    del table[7]
    with pytest.raises(vco.TableError, match="band 7"):
        vco.plot(tmp_path / "tuning.png", table, VDD, "a caption")
    assert not (tmp_path / "tuning.png").exists()
