import numpy as np
import pytest

from model import linear, mash, spur

FREF = 100e6
ICP = 40e-6
LATENESS = np.linspace(-1.5e-9, 1.5e-9, 3001)

# 1 ps of timing at 2.4 GHz is a peak phase of 2 pi 2.4e9 1e-12, so each sideband is 20 log10(pi 2.4e-3)
ONE_PS_DBC = 20 * np.log10(np.pi * 2.4e9 * 1e-12)


def straight(slope=ICP, offset=0.0):
    return spur.Curve(LATENESS, offset + slope * LATENESS)


def stepped(step, width=1e-12, slope=ICP):
    return spur.Curve(LATENESS, slope * LATENESS + step * np.clip(LATENESS / width, -1, 1))


def mismatched(share, slope=ICP):
    return spur.Curve(LATENESS, np.where(LATENESS > 0, 1 + share / 2, 1 - share / 2) * slope * LATENESS)


def write_curve(path, rows, header="mode,lateness_ns,charge_fc"):
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    return path


# curve file

def good_rows():
    rows = []
    for mode, scale in (("normal", 1), ("gear", 9)):
        rows += [f"{mode},{lateness:.2f},{scale * 40e-6 * lateness * 1e-9 * 1e15:.4f}"
                 for lateness in np.linspace(-1.5, 1.5, 31)]
    return rows


def test_curve_file_reads_each_mode_in_si_units(tmp_path):
    path = write_curve(tmp_path / "cp_curve.csv", good_rows()[::-1])
    normal = spur.read_curve(path)
    gear = spur.read_curve(path, "gear")
    assert normal.lateness[0] == pytest.approx(-1.5e-9)
    assert normal.slope() == pytest.approx(40e-6, rel=1e-3)
    assert gear.slope() == pytest.approx(360e-6, rel=1e-3)
    assert normal(0.5e-9) == pytest.approx(20e-15, rel=1e-3)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(spur.SpurError, match="no charge-against-phase curve"):
        spur.read_curve(tmp_path / "cp_curve.csv")


@pytest.mark.parametrize("rows, header", [
    (["normal,0.1,x"], "mode,lateness_ns,charge_fc"),
    (["normal,-0.1,-4", "normal,0.1"], "mode,lateness_ns,charge_fc"),
    (["fast,-0.1,-4", "fast,0.1,4"], "mode,lateness_ns,charge_fc"),
    (["normal,-0.1,-4", "normal,0.1,4"], "mode,lateness_ps,charge_fc"),
    (["normal,0.1,4", "normal,0.2,8"], "mode,lateness_ns,charge_fc"),
    (["normal,-0.1,-4", "normal,-0.1,-3", "normal,0.1,4"], "mode,lateness_ns,charge_fc"),
    (["normal,-0.1,nan", "normal,0.1,4"], "mode,lateness_ns,charge_fc"),
    (["normal,-0.1,-4,1", "normal,0.1,4"], "mode,lateness_ns,charge_fc"),
    (["gear,-0.1,-36", "gear,0.1,36"], "mode,lateness_ns,charge_fc"),
    ([], "mode,lateness_ns,charge_fc"),
])
def test_garbled_curve_file_fails(tmp_path, rows, header):
    path = write_curve(tmp_path / "cp_curve.csv", rows, header)
    with pytest.raises(spur.SpurError):
        spur.read_curve(path)


def test_lateness_outside_the_curve_fails():
    with pytest.raises(spur.SpurError, match="outside the curve"):
        straight()(1.6e-9)


# modulator

CASES = [(24, 0), (24, 16), (23, 2**23 + 1), (24, mash.frac_word(0.3) + 1), (23, 2**24 - 1), (24, 2**24 - 7)]


@pytest.mark.parametrize("nint, frac", CASES)
def test_words_match_the_bit_exact_model_from_any_start(nint, frac):
    reference = mash.sequence(nint, frac, 6000).y
    for start in (0, 1, 2, 3, 5, 1234, 4000):
        assert np.array_equal(spur.words(nint, frac, start, 2000), reference[start:start + 2000])


def test_pattern_is_the_running_sum_of_the_moduli_against_the_ratio():
    nint, frac = 24, mash.frac_word(0.3) + 1
    moduli = mash.moduli(nint, frac, 5000)
    expected = np.concatenate(([0.0], np.cumsum(moduli[100:] - mash.ratio(nint, frac))))[:4000]
    assert spur.pattern(nint, frac, 100, 4000) == pytest.approx(expected, abs=1e-9)


def test_beats_lie_at_the_fraction_and_at_twice_half_plus_one_lsb():
    _, offsets = spur.beats(24, 8388, 3)
    assert offsets == pytest.approx(np.array([1, 2, 3]) * (2 * 8388 + 1) / 2**25 * FREF)
    _, offsets = spur.beats(24, 2**23 + 1, 4)
    assert offsets[1] == pytest.approx(6 / 2**25 * FREF)
    assert offsets[3] == pytest.approx(12 / 2**25 * FREF)
    assert offsets[0] > 49.99e6


def test_near_integer_fractions_sit_on_both_sides():
    above = spur.near_integer(50e3)
    below = spur.near_integer(50e3, below=True)
    assert (above.ratio - 24) * FREF == pytest.approx(50e3, rel=1e-3)
    assert (24 - below.ratio) * FREF == pytest.approx(50e3, rel=1e-3)


# spectrum

def test_known_sinusoid_reads_its_sideband_within_half_a_db():
    count = 2**16
    times = np.arange(count)
    for offset in (123.4e3, 1.04e6):
        for amplitude, expected in ((1e-12, ONE_PS_DBC), (2e-12, ONE_PS_DBC + 6.02)):
            phase = 2 * np.pi * 2.4e9 * amplitude * np.sin(2 * np.pi * offset * times / FREF + 0.3)
            _, power, _ = spur.tones(phase, [offset])
            assert spur.dbc(power[0]) == pytest.approx(expected, abs=0.5)


def test_tone_is_read_above_shaped_noise_and_the_floor_is_found():
    count = 2**16
    generator = np.random.default_rng(7)
    noise = np.cumsum(np.diff(generator.uniform(-0.5, 0.5, count + 1))) * 1e-4
    phase = noise + 2 * np.pi * 2.4e9 * 0.1e-12 * np.sin(2 * np.pi * 50e3 * np.arange(count) / FREF)
    _, power, floor = spur.tones(phase, [50e3, 200e3])
    tone = spur.Tone(None, 50e3, power[0], floor[0])
    empty = spur.Tone(None, 200e3, power[1], floor[1])
    assert tone.seen and spur.dbc(tone.level) == pytest.approx(ONE_PS_DBC - 20, abs=0.5)
    assert not empty.seen
    assert empty.level > empty.power


def test_tones_too_near_zero_are_refused():
    with pytest.raises(spur.SpurError):
        spur.tones(np.zeros(2**12), [1e3])


def test_worst_picks_the_highest_level_in_both_orders():
    fraction = spur.Fraction(24, 16)
    low = spur.Tone(fraction, 1e3, 1e-6, 1e-9)
    high = spur.Tone(fraction, 2e3, 1e-4, 1e-9)
    unseen = spur.Tone(fraction, 3e3, 2e-8, 1e-8)
    assert spur.worst([[low, high], [unseen]]) is high
    assert spur.worst([[unseen], [high, low]]) is high
    assert spur.worst([[unseen, low]]) is low
    with pytest.raises(spur.SpurError):
        spur.worst([[]])


# loop

def reference_runs(amplitudes, offset=10e3, cycles=spur.SETTLE + 2**17):
    times = np.arange(cycles)
    reference = np.array([amplitude * np.sin(2 * np.pi * offset * times / FREF) for amplitude in amplitudes])
    loops = [linear.Loop() for _ in amplitudes]
    phase, _ = spur.simulate(straight(), loops, np.zeros((len(amplitudes), cycles)), reference=reference)
    return [spur.tones(2 * np.pi * run[spur.SETTLE:], [offset])[1][0] for run in phase]


def test_one_ps_at_the_detector_is_minus_42_dbc_and_two_ps_six_more():
    one, two = reference_runs([1e-12, 2e-12])
    assert spur.dbc(one) == pytest.approx(ONE_PS_DBC, abs=0.5)
    assert spur.dbc(two) - spur.dbc(one) == pytest.approx(6.02, abs=0.2)


def test_a_late_divider_charges_the_filter_and_speeds_the_oscillator():
    cycles = 400
    patterns = np.full((1, cycles), 0.1)
    phase, lateness = spur.simulate(straight(), [linear.Loop()], patterns)
    assert lateness[0, 0] > 0
    assert phase[0, 50] > 0
    assert abs(lateness[0, -1]) < 0.2 * lateness[0, 0]


def test_a_curve_too_narrow_for_the_pattern_fails():
    narrow = spur.Curve(np.array([-0.3e-9, 0.3e-9]), np.array([-12e-15, 12e-15]))
    fraction = spur.near_integer(50e3)
    pattern = spur.pattern(fraction.nint, fraction.frac, spur.PIPELINE, 2000)[None]
    with pytest.raises(spur.SpurError, match="outside the curve"):
        spur.simulate(narrow, [linear.Loop(n=fraction.ratio)], pattern)


def test_balance_of_a_straight_line_is_its_zero_crossing():
    pattern = np.linspace(-0.8e-9, 0.8e-9, 101)
    assert spur.balance(straight(offset=2e-15), pattern)[0] == pytest.approx(-2e-15 / ICP, abs=1e-15)
    assert spur.balance(straight(offset=-2e-15), pattern)[0] == pytest.approx(2e-15 / ICP, abs=1e-15)


# fractions

SHORT = 2**16
NEAR = [spur.near_integer(50e3), spur.near_integer(50e3, below=True)]


def short_sweep(curve, fractions=NEAR):
    loops = [linear.Loop(n=fraction.ratio) for fraction in fractions]
    return spur.sweep(curve, fractions, loops, record=SHORT)


def test_plan_sends_slow_beats_to_the_quasi_static_loop():
    direct, slow = spur.plan(spur.Fraction(24, 2**23 + 1))
    assert direct.size == 0 and slow == (2, 16)
    direct, slow = spur.plan(spur.near_integer(1e3))
    assert slow == (1, 31)
    direct, slow = spur.plan(spur.near_integer(50e3))
    assert slow is None and direct.size == spur.HARMONICS


def test_straight_curve_gives_no_tone_above_the_floor():
    found = short_sweep(straight())
    assert not any(tone.seen for tones in found for tone in tones)
    assert spur.dbc(spur.worst(found).level) < -70


def test_stepped_curve_gives_a_spur_at_the_fractional_offset():
    found = short_sweep(stepped(1.5e-15))
    for tones in found:
        tone = max(tones, key=lambda item: item.level)
        assert tone.seen
        assert tone.offset == pytest.approx(50e3, abs=2 * FREF / SHORT)
        # about -22 dBc in the design review's phase-domain model
        assert spur.dbc(tone.level) == pytest.approx(-22, abs=3)


def test_step_of_a_third_is_about_ten_db_lower():
    full = spur.worst(short_sweep(stepped(1.5e-15)))
    third = spur.worst(short_sweep(stepped(0.5e-15)))
    assert spur.dbc(full.level) - spur.dbc(third.level) == pytest.approx(9.5, abs=1.5)


def test_two_percent_slope_mismatch_is_about_minus_55_dbc_near_integer():
    tone = spur.worst(short_sweep(mismatched(0.02)))
    assert tone.seen
    assert spur.dbc(tone.level) == pytest.approx(-55, abs=3)


def test_quasi_static_loop_agrees_with_the_cycle_loop_at_a_resolved_beat():
    fraction = spur.near_integer(10e3)
    loop = linear.Loop(n=fraction.ratio)
    curve = stepped(0.55e-15)
    direct = spur.sweep(curve, [fraction], [loop], record=2**17)[0][0]
    slow_offsets, slow_power, _ = spur.slow_tones(curve, fraction, loop, 1, 2)
    assert slow_offsets[0] == pytest.approx(direct.offset, abs=2 * FREF / 2**17)
    assert spur.dbc(slow_power[0]) == pytest.approx(spur.dbc(direct.power), abs=1.0)
