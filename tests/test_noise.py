import math

import numpy as np
import pytest

from bench import cpnoise, vconoise
from model import linear, mash, noise

CARRIER = 2.4e9


def flat(level):
    return lambda offset: np.full_like(np.asarray(offset, dtype=float), level)


# integration and units

def test_integral_of_an_inverse_square_source_through_a_first_order_high_pass():
    level, corner = 1e-11, 400e3
    grid = noise.offsets()
    density = level * (1e6 / grid) ** 2 * grid ** 2 / (grid ** 2 + corner ** 2)
    exact = 2 * level * 1e12 / corner * (math.atan(50e6 / corner) - math.atan(10e3 / corner))
    assert noise.variance(grid, density) == pytest.approx(exact, rel=1e-4)


def test_oscillator_term_at_minus_105_dbc_reproduces_the_review_case():
    grid = noise.offsets()
    white = 10 ** (-105 / 10) * 2 * (2 * np.pi * 1e6) ** 2
    oscillator = vconoise.PhaseNoise(CARRIER, white, (0.0, 0.0), (1e5, 1e6))
    weighted = noise.variance(grid, noise.vco_term(linear.Loop(), grid, oscillator))
    brick_wall = noise.variance(grid, oscillator.density(grid) * (grid > linear.Loop().bandwidth()))
    assert weighted == pytest.approx(5.6e-4, rel=0.02)
    assert brick_wall == pytest.approx(1.6e-4, rel=0.02)


def test_oscillator_term_at_minus_112_dbc_matches_the_budget():
    grid = noise.offsets()
    white = 10 ** (-112 / 10) * 2 * (2 * np.pi * 1e6) ** 2
    oscillator = vconoise.PhaseNoise(CARRIER, white, (0.0, 0.0), (1e5, 1e6))
    assert noise.variance(grid, noise.vco_term(linear.Loop(), grid, oscillator)) == pytest.approx(1.1e-4, rel=0.02)


def test_flat_density_integrates_over_both_sidebands():
    grid = np.geomspace(1e4, 1e6, 4001)
    assert noise.variance(grid, np.full(grid.size, 1e-12)) == pytest.approx(2e-12 * (1e6 - 1e4), rel=1e-5)


def test_jitter_of_the_limit_and_of_the_budget():
    assert noise.jitter_ps(5.1e-4, CARRIER) == pytest.approx(1.4976, abs=1e-3)
    assert noise.jitter_ps(1.8e-4, CARRIER) == pytest.approx(0.8897, abs=1e-3)
    assert noise.jitter_ps(4 * 1.8e-4, CARRIER) == pytest.approx(2 * 0.8897, abs=2e-3)


def test_phase_noise_density_in_dbc_and_its_carrier_scaling():
    white = 10 ** (-120 / 10) * 2 * (2 * np.pi * 1e6) ** 2
    oscillator = vconoise.PhaseNoise(CARRIER, white, (0.0, 0.0), (1e5, 1e6))
    assert oscillator.dbc(1e6) == pytest.approx(-120, abs=1e-9)
    assert oscillator.dbc(1e7) == pytest.approx(-140, abs=1e-9)
    assert oscillator.at_carrier(2 * CARRIER).dbc(1e6) == pytest.approx(-120 + 20 * math.log10(2), abs=1e-9)


def test_flicker_adds_its_own_slope():
    oscillator = vconoise.PhaseNoise(CARRIER, 0.0, (100.0, 10.0), (1e5, 1e6))
    assert oscillator.dbc(1e5) - oscillator.dbc(1e6) == pytest.approx(30, abs=1e-9)
    assert oscillator.dbc(1e4) - oscillator.dbc(1e5) == pytest.approx(30, abs=1e-9)
    assert oscillator.dbc(1e6) - oscillator.dbc(1e7) == pytest.approx(30, abs=1e-9)


def test_slow_density_bends_where_its_points_bend():
    # a filtered source: flat rate to 10 kHz, falling 20 dB a decade past it
    oscillator = vconoise.PhaseNoise(CARRIER, 0.0, (1e4, 1e4, 1e2, 1.0), (1e3, 1e4, 1e5, 1e6))
    assert oscillator.slow_rate(np.array([3e3, 3e4, 3e5])) == pytest.approx([1e4, 1e4 / 9, 1e2 / 9], rel=1e-9)
    assert oscillator.slow_rate(np.array([1e7])) == pytest.approx([1e-2], rel=1e-9)
    assert oscillator.at_carrier(2 * CARRIER).slow_rate(np.array([3e4])) == pytest.approx([4e4 / 9], rel=1e-9)


def test_slow_density_never_rises_past_its_last_point():
    oscillator = vconoise.PhaseNoise(CARRIER, 0.0, (1.0, 10.0), (1e5, 1e6))
    assert oscillator.slow_rate(np.array([1e7, 1e8])) == pytest.approx([10.0, 10.0])


def test_garbled_slow_density_fails():
    for slow, offsets in [((1.0,), (1e5,)), ((1.0, 2.0), (1e6, 1e5)), ((-1.0, 2.0), (1e5, 1e6)),
                          ((np.nan, 2.0), (1e5, 1e6)), ((1.0, 2.0, 3.0), (1e5, 1e6))]:
        with pytest.raises(vconoise.NoiseError):
            vconoise.PhaseNoise(CARRIER, 1.0, slow, offsets)


def test_negative_variance_or_garbled_density_fails():
    grid = noise.offsets()
    with pytest.raises(noise.BudgetError):
        noise.variance(grid, -np.ones(grid.size))
    with pytest.raises(noise.BudgetError):
        noise.variance(grid[::-1], np.ones(grid.size))
    with pytest.raises(noise.BudgetError):
        noise.variance(grid, np.full(grid.size, np.nan))
    with pytest.raises(noise.BudgetError):
        noise.jitter_ps(-1e-6, CARRIER)


# sources through the loop

def test_modulator_rises_40_db_a_decade():
    low, high = mash.noise_psd(1e4), mash.noise_psd(1e5)
    assert 10 * math.log10(high / low) == pytest.approx(40, abs=0.01)


def test_modulator_through_the_nominal_loop_matches_the_review():
    grid = noise.offsets()
    assert noise.variance(grid, noise.modulator_term(linear.Loop(), grid)) == pytest.approx(3.2e-7, rel=0.03)


def test_reference_floor_is_n_squared_in_band():
    loop = linear.Loop()
    level = noise.reference_term(loop, np.array([1e3]))[0]
    assert 10 * math.log10(level) == pytest.approx(-150 + 20 * math.log10(24), abs=0.05)
    assert noise.variance(noise.offsets(), noise.reference_term(loop, noise.offsets())) == pytest.approx(6e-7, rel=0.05)


def test_pump_current_is_referred_through_icp():
    loop = linear.Loop()
    current = 1e-24
    level = noise.pump_term(loop, np.array([1e3]), current)[0]
    assert level == pytest.approx(current / 2 * (2 * np.pi / 40e-6) ** 2 * 24 ** 2, rel=1e-3)
    doubled = noise.pump_term(linear.Loop(icp=80e-6), np.array([1e3]), current)[0]
    assert doubled == pytest.approx(level / 4, rel=1e-3)


def node_solution(loop, frequency, resistor):
    """vctrl for one volt in series with R1 or R3, by nodal analysis of the filter."""
    s = 2j * np.pi * frequency
    branch = loop.r1 + 1 / (s * loop.c1)
    matrix = np.array([[s * loop.c2 + 1 / branch + 1 / loop.r3, -1 / loop.r3],
                       [-1 / loop.r3, s * loop.c3 + 1 / loop.r3]])
    if resistor == "r1":
        source = np.array([1 / branch, 0])
    else:
        source = np.array([-1 / loop.r3, 1 / loop.r3])
    return abs(np.linalg.solve(matrix, source)[1]) ** 2


@pytest.mark.parametrize("frequency", [1e3, 1e5, 1e6, 1e7])
def test_resistor_transfers_match_nodal_analysis(frequency):
    loop = linear.Loop()
    first, third = noise.resistor_transfers(loop, np.array([frequency]))
    assert first[0] == pytest.approx(node_solution(loop, frequency, "r1"), rel=1e-9)
    assert third[0] == pytest.approx(node_solution(loop, frequency, "r3"), rel=1e-9)


def test_r1_divides_by_the_capacitors_at_low_frequency():
    loop = linear.Loop()
    first, _ = noise.resistor_transfers(loop, np.array([1.0]))
    assert math.sqrt(first[0]) == pytest.approx(loop.c1 / (loop.c1 + loop.c2 + loop.c3), rel=1e-6)


def test_filter_term_scales_with_temperature_and_is_near_the_budget():
    loop, grid = linear.Loop(), noise.offsets()
    cold = noise.variance(grid, noise.filter_term(loop, grid, 300.0))
    hot = noise.variance(grid, noise.filter_term(loop, grid, 600.0))
    assert hot == pytest.approx(2 * cold, rel=1e-9)
    assert 0.5e-5 < cold < 5e-5
    with pytest.raises(noise.BudgetError):
        noise.filter_term(loop, grid, -27.0)


# pump gating

def test_gated_white_noise_keeps_the_duty():
    frequency = np.geomspace(1e3, 20e9, 200)
    density = np.full(frequency.size, 1e-23)
    assert cpnoise.gated(frequency, density, 0.02, np.array([1e6]))[0] == pytest.approx(0.02e-23, rel=0.01)
    assert cpnoise.gated(frequency, density, 0.04, np.array([1e6]))[0] == pytest.approx(0.04e-23, rel=0.01)


def test_gated_slow_noise_keeps_the_duty_squared():
    frequency = np.geomspace(1e3, 20e9, 400)
    density = 1e-20 * (1e3 / frequency) ** 3 + 1e-40
    result = cpnoise.gated(frequency, density, 0.02, np.array([1e4]))[0]
    assert result == pytest.approx(0.02 ** 2 * 1e-20 * 1e-3, rel=0.01)


def test_duty_adds_half_the_mean_lateness():
    assert cpnoise.duty(200e-12, np.zeros(8)) == pytest.approx(0.02, rel=1e-9)
    assert cpnoise.duty(200e-12, np.array([0.4e-9, -0.4e-9])) == pytest.approx(0.04, rel=1e-9)


def test_gating_rejects_bad_input():
    frequency = np.geomspace(1e3, 1e9, 10)
    with pytest.raises(cpnoise.PumpNoiseError):
        cpnoise.gated(frequency, np.ones(10), 0.0, np.array([1e6]))
    with pytest.raises(cpnoise.PumpNoiseError):
        cpnoise.gated(frequency[::-1], np.ones(10), 0.02, np.array([1e6]))
    with pytest.raises(cpnoise.PumpNoiseError):
        cpnoise.gated(frequency, np.zeros(10), 0.02, np.array([1e6]))
    with pytest.raises(cpnoise.PumpNoiseError):
        cpnoise.duty(0.0, np.zeros(4))


def test_lateness_stays_inside_the_modulator_swing():
    assert np.max(np.abs(noise.lateness(24.0))) <= 1 / 2.4e9 * 1.001
    busy = noise.lateness(23.4)
    assert 0.05e-9 < np.mean(np.abs(busy)) and np.max(np.abs(busy)) < 0.9e-9


# limit cycle

def test_tone_reads_its_level():
    count = 2 ** 14
    index = np.arange(count)
    phase = 2e-3 * np.sin(2 * np.pi * 512 * index / count)
    frequency, level = noise.tone_dbc(phase)
    peak = int(np.argmax(level))
    assert frequency[peak] == pytest.approx(512 / count * 100e6)
    assert 10 * math.log10(level[peak]) == pytest.approx(-60, abs=0.05)
    _, doubled = noise.tone_dbc(2 * phase)
    assert 10 * math.log10(doubled.max()) == pytest.approx(-60 + 6.02, abs=0.05)


def test_held_bit_cleared_shows_a_limit_cycle_that_the_held_bit_breaks():
    loop = linear.Loop()
    cleared, offset = noise.limit_cycle_spur(loop, 2 ** 20, False, cycles=2 ** 14)
    held, _ = noise.limit_cycle_spur(loop, 2 ** 20, True, cycles=2 ** 14)
    assert offset == pytest.approx(6.25e6)
    assert cleared > held + 20


def test_short_phase_fails():
    with pytest.raises(noise.BudgetError):
        noise.tone_dbc(np.zeros(10))


# worst target and inputs

def test_worst_is_the_largest_in_either_order():
    results = [(1.2, "a"), (1.7, "b")]
    assert noise.worst(results)[1] == "b"
    assert noise.worst(results[::-1])[1] == "b"
    with pytest.raises(noise.BudgetError):
        noise.worst([])


def test_budget_file_round_trip_and_garbled_file(tmp_path):
    grid = np.geomspace(1e4, 5e7, 5)
    densities = {name: np.full(grid.size, 1e-12 * (index + 1)) for index, name in enumerate(noise.SOURCES)}
    path = tmp_path / "budget.csv"
    noise.write_budget(path, grid, densities)
    offset, read = noise.read_budget(path)
    assert offset == pytest.approx(grid, rel=1e-5)
    assert read["pump"] == pytest.approx(densities["pump"], rel=1e-5)
    path.write_text("offset_hz,vco\n1,2\n")
    with pytest.raises(noise.BudgetError):
        noise.read_budget(path)
    path.write_text("offset_hz," + ",".join(noise.SOURCES) + "\n1,x,1,1,1,1\n")
    with pytest.raises(noise.BudgetError):
        noise.read_budget(path)


def test_header_without_supply_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    assert vconoise.supply(header) == (1.8, 27.0)
    header.write_text(".temp 27\n")
    with pytest.raises(vconoise.NoiseError):
        vconoise.supply(header)


# impulse sensitivity on a synthetic oscillator

KNOWN = np.array([2e10, 2.5e11, -5e10, -3e10, 1e10, 0, 0, 0, 0])


def synthetic(coefficients, charge=vconoise.CHARGE, recovery=0.3e-9, chirp=2e13):
    """Crossings of an oscillator whose phase steps by isf * charge at each kick, after a short recovery."""
    period = 1 / CARRIER
    kicks = vconoise.kick_times(vconoise.START, vconoise.KICKS, vconoise.SPACING, period)
    nodes = vconoise.kick_nodes(vconoise.KICKS)
    steps = []

    def phase(time, count=None):
        total = 2 * np.pi * CARRIER * time + 2 * np.pi * chirp * time ** 2
        for kick, step in zip(kicks[:count], steps[:count]):
            late = np.clip(time - kick, 0, None)
            total = total + step * (time > kick) * (1 - np.exp(-late / recovery))
        return total

    for index, (kick, node) in enumerate(zip(kicks, nodes)):
        where = np.mod(phase(kick, index), 2 * np.pi) + (np.pi if node == "tankn" else 0.0)
        steps.append(vconoise.fourier(coefficients, where) * charge)

    def crossings(offset):
        cycles = np.arange(int(CARRIER * (kicks[-1] + vconoise.SPACING + 5e-9)))
        time = (cycles + offset) * period
        for _ in range(30):
            time = time - (phase(time) - 2 * np.pi * (cycles + offset)) / (2 * np.pi * CARRIER)
        return time

    return crossings(0.0), crossings(0.5), kicks, nodes


def test_kick_run_feeds_the_bias_currents_and_steps_the_tail_a_slot_after_the_last_kick(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(vconoise.spice, "compose", lambda body, params=None, includes=(): (params, includes))
    monkeypatch.setattr(vconoise.spice, "run", lambda text, folder, name: decks.append((name, text)) or
                        "feed_vco = 9.8e-05\nfeed_cml = 4.9e-05\nfeed_buf = 5.1e-05\n")
    monkeypatch.setattr(vconoise.spice, "read_raw", lambda path: {})
    _, kicks, _ = vconoise.kick_run(tmp_path, 0.9, {"b0": 1}, 1 / CARRIER)
    assert [name for name, _ in decks] == ["vcoisf_bias", "vcoisf"]
    params, includes = decks[0][1]
    assert params["feed"] == 1 and "en feed_block" in includes[-1].read_text()
    params, includes = decks[1][1]
    assert "en feed_static" in includes[-1].read_text() and params["ivco"] == "9.8e-05"
    assert kicks.size == vconoise.KICKS and np.diff(kicks) == pytest.approx(vconoise.SPACING + 1 / CARRIER / vconoise.KICKS)
    assert float(params["tstep"]) == pytest.approx(kicks[-1] + vconoise.SPACING)
    assert float(params["tmax"]) == pytest.approx(1 / CARRIER / vconoise.STEPS, rel=1e-5)


def test_isf_of_a_synthetic_oscillator_is_recovered():
    rises, falls, kicks, nodes = synthetic(KNOWN)
    phases, shifts, _ = vconoise.kick_shifts(rises, falls, kicks, kicks[-1] + vconoise.SPACING)
    found, misfit = vconoise.sensitivity(phases, shifts, nodes, vconoise.CHARGE)
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    error = vconoise.fourier(found, grid) - vconoise.fourier(KNOWN, grid)
    assert np.max(np.abs(error)) < 0.02 * np.max(np.abs(vconoise.fourier(KNOWN, grid)))
    assert misfit < 0.02


def test_isf_sign_and_charge_are_kept():
    rises, falls, kicks, nodes = synthetic(-KNOWN)
    phases, shifts, _ = vconoise.kick_shifts(rises, falls, kicks, kicks[-1] + vconoise.SPACING)
    found, _ = vconoise.sensitivity(phases, shifts, nodes, vconoise.CHARGE)
    assert found[1] == pytest.approx(-KNOWN[1], rel=0.02)
    halved, _ = vconoise.sensitivity(phases, shifts, nodes, 2 * vconoise.CHARGE)
    assert halved[1] == pytest.approx(-KNOWN[1] / 2, rel=0.02)


def test_kick_into_tankn_is_folded_by_half_a_cycle():
    found, _ = vconoise.sensitivity(np.linspace(0, 2 * np.pi, 11, endpoint=False),
                                    np.ones(11), ["tankn"] * 11, 1.0)
    assert found[0] == pytest.approx(1.0)
    with pytest.raises(vconoise.NoiseError):
        vconoise.sensitivity(np.zeros(11), np.ones(11), ["tank"] * 11, 1.0)


def test_too_few_crossings_fail():
    rises, falls, kicks, _ = synthetic(KNOWN)
    with pytest.raises(vconoise.NoiseError):
        vconoise.kick_shifts(rises[:10], falls[:10], kicks, kicks[-1] + vconoise.SPACING)
    with pytest.raises(vconoise.NoiseError):
        vconoise.kick_shifts(rises, falls, kicks[:1], kicks[0] + vconoise.SPACING)


def test_static_sensitivity_from_a_frequency_step():
    early = np.arange(200) / 2.4e9
    late = early[-1] + 20e-9 + np.arange(200) / 2.399e9
    rises = np.r_[early, late]
    dc = vconoise.static_sensitivity(rises, (0, early[-1]), early[-1] + 1e-9, 5e-9, 40e-9, 90e-6)
    assert dc == pytest.approx(2 * np.pi * 1e6 / 90e-6, rel=1e-6)
    with pytest.raises(vconoise.NoiseError):
        vconoise.static_sensitivity(early, (0, early[-1]), early[-1] + 1e-9, 5e-9, 40e-9, 90e-6)


def test_cycle_states_start_where_the_tank_crosses_rising():
    time = np.linspace(0, 10e-9, 20001)
    tankp = 1 + 0.4 * np.sin(2 * np.pi * CARRIER * time)
    tankn = 1 - 0.4 * np.sin(2 * np.pi * CARRIER * time)
    phases, high, low = vconoise.cycle_states(time, tankp, tankn, 8e-9, count=4)
    assert phases == pytest.approx([0, np.pi / 2, np.pi, 3 * np.pi / 2])
    assert high == pytest.approx([1.0, 1.4, 1.0, 0.6], abs=2e-3)
    assert low == pytest.approx([1.0, 0.6, 1.0, 1.4], abs=2e-3)


# device noise at the cycle's states

def noise_run(densities):
    """A .noise run's vectors: generators by name, their device totals, and ngspice's total."""
    vectors = {"frequency": np.array([1e5, 1e6, 1e7, 1e8, 1e9])}
    totals = {}
    for name, density in densities.items():
        vectors[name] = np.full(5, density)
        parent = name.rsplit(".", 1)[0] if name.startswith("onoise.") else name.rsplit("_", 1)[0]
        totals[parent] = totals.get(parent, 0) + density ** 2
    vectors |= {parent: np.full(5, math.sqrt(value)) for parent, value in totals.items()}
    vectors["onoise_spectrum"] = np.full(5, math.sqrt(sum(value ** 2 for value in densities.values())))
    vectors["inoise_spectrum"] = np.ones(5)
    return vectors


def test_generators_leave_out_totals_and_the_filter():
    vectors = noise_run({"onoise.m.xvco.xp1.msky.id": 3e-12, "onoise.m.xvco.xp1.msky.1overf": 4e-12,
                         "onoise_r.xcoil.rcoil_thermal": 2e-12, "onoise.m.xlf.xg.msky.id": 1e-12})
    found = vconoise.generators(vectors)
    assert sorted(found) == ["onoise.m.xvco.xp1.msky.1overf", "onoise.m.xvco.xp1.msky.id",
                             "onoise_r.xcoil.rcoil_thermal"]
    assert vconoise.block("onoise_r.xcoil.rcoil_thermal") == "xcoil"
    assert vconoise.flicker("onoise.m.xvco.xp1.msky.1overf")


def test_generators_that_do_not_add_up_fail():
    vectors = noise_run({"onoise.m.xvco.xp1.msky.id": 3e-12})
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(vconoise.NoiseError):
        vconoise.generators(vectors)
    with pytest.raises(vconoise.NoiseError):
        vconoise.generators({"frequency": np.ones(5)})


def state(p, n, both):
    return ({name: np.full(3, value) for name, value in p.items()},
            {name: np.full(3, value) for name, value in n.items()},
            {name: np.full(3, value) for name, value in both.items()})


def test_white_noise_into_one_node_weights_by_that_node():
    phases = 2 * np.pi * np.arange(16) / 16
    name = "onoise.m.xvco.xp1.m.id"
    states = [state({name: 1e-11}, {name: 0.0}, {name: 1e-11}) for _ in phases]
    white, low = vconoise.rate(KNOWN, phases, states, points=2)
    expected = np.mean(vconoise.fourier(KNOWN, phases) ** 2) * 1e-22
    assert white == pytest.approx(expected, rel=1e-9)
    assert low == pytest.approx([0, 0])


def test_flicker_in_common_mode_takes_the_dc_part_and_in_difference_cancels():
    phases = 2 * np.pi * np.arange(16) / 16
    name = "onoise.m.xvco.xtail.m.1overf"
    common = [state({name: 1e-9}, {name: 1e-9}, {name: 2e-9}) for _ in phases]
    _, low = vconoise.rate(KNOWN, phases, common, dc=5e10, points=2)
    assert low[0] == pytest.approx((2 * 5e10 * 1e-9) ** 2, rel=1e-6)
    _, without = vconoise.rate(KNOWN, phases, common, points=2)
    assert without[0] == pytest.approx((2 * KNOWN[0] * 1e-9) ** 2, rel=1e-6)
    opposed = [state({name: 1e-9}, {name: 1e-9}, {name: 0.0}) for _ in phases]
    _, cancelled = vconoise.rate(KNOWN, phases, opposed, dc=5e10, points=2)
    assert cancelled[0] < 1e-6 * low[0]


def spectrum_state(p, n, both):
    return ({name: np.array(value) for name, value in p.items()},
            {name: np.array(value) for name, value in n.items()},
            {name: np.array(value) for name, value in both.items()})


def test_thermal_noise_counts_as_slow_only_above_its_density_at_the_carrier():
    phases = 2 * np.pi * np.arange(16) / 16
    name = "onoise_r.xvco.xrfilter.x0.rbody_thermal"
    filtered = [spectrum_state({name: [3e-9, 3e-9, 1e-9]}, {name: [3e-9, 3e-9, 1e-9]}, {name: [6e-9, 6e-9, 2e-9]})
                for _ in phases]
    _, low = vconoise.rate(KNOWN, phases, filtered, dc=5e10, points=2)
    assert low[0] == pytest.approx((2 * 5e10 * math.sqrt(8) * 1e-9) ** 2, rel=1e-6)
    flat = [spectrum_state({name: [1e-9] * 3}, {name: [1e-9] * 3}, {name: [2e-9] * 3}) for _ in phases]
    _, none = vconoise.rate(KNOWN, phases, flat, dc=5e10, points=2)
    assert none == pytest.approx([0, 0])


def test_flicker_keeps_its_whole_low_density():
    phases = 2 * np.pi * np.arange(16) / 16
    name = "onoise.m.xvco.xtail.m.1overf"
    states = [spectrum_state({name: [3e-9, 1e-9, 1e-9]}, {name: [3e-9, 1e-9, 1e-9]}, {name: [6e-9, 2e-9, 2e-9]})
              for _ in phases]
    _, low = vconoise.rate(KNOWN, phases, states, dc=5e10, points=2)
    assert low == pytest.approx([(2 * 5e10 * 3e-9) ** 2, (2 * 5e10 * 1e-9) ** 2], rel=1e-6)


def test_slow_part_of_a_generator():
    assert vconoise.slow_part([5.0, 4.0, 3.0], False, 2) == pytest.approx([4.0, math.sqrt(7)])
    assert vconoise.slow_part([2.0, 1.0, 3.0], False, 2) == pytest.approx([0.0, 0.0])
    assert vconoise.slow_part([2.0, 1.0, 3.0], True, 2) == pytest.approx([2.0, 1.0])
    with pytest.raises(vconoise.NoiseError):
        vconoise.slow_part([2.0, 1.0, 3.0], True, 3)


def test_states_with_unlike_generators_fail():
    phases = np.array([0.0, np.pi])
    states = [state({"a.b.c": 1.0}, {"a.b.c": 1.0}, {"a.b.c": 1.0}),
              state({"a.b.d": 1.0}, {"a.b.d": 1.0}, {"a.b.d": 1.0})]
    with pytest.raises(vconoise.NoiseError):
        vconoise.rate(KNOWN, phases, states)


def test_a_generator_that_is_not_a_number_is_dropped_only_when_it_holds_nothing():
    vectors = noise_run({"onoise.m.xvco.xp1.msky.id": 3e-12, "onoise.m.xvco.xsw0.msky.id": 1e-16})
    vectors["onoise.m.xvco.xsw0.msky.id"] = np.full(5, np.nan)
    assert sorted(vconoise.generators(vectors)) == ["onoise.m.xvco.xp1.msky.id"]
    vectors = noise_run({"onoise.m.xvco.xp1.msky.id": 3e-12, "onoise.m.xvco.xsw0.msky.id": 3e-12})
    vectors["onoise.m.xvco.xsw0.msky.id"] = np.full(5, np.nan)
    with pytest.raises(vconoise.NoiseError):
        vconoise.generators(vectors)
