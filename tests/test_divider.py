import re

import numpy as np
import pytest

from bench import divider

PERIOD = 1 / 2.4e9


def edge_lists(counts, delay=0.37, cycles_before=5, cycles_after=40):
    """Clock edges on a grid and div edges that close cycles of the given counts."""
    total = cycles_before + sum(counts) + cycles_after
    clk = np.arange(total) * PERIOD + 3e-12
    launches = cycles_before + np.concatenate([[0], np.cumsum(counts)])
    div = (launches + delay) * PERIOD + 3e-12
    return clk, div


def test_walk_steps_through_every_ordered_pair():
    moduli = divider.walk()
    assert len(moduli) == 82
    assert set(zip(moduli, moduli[1:])) == {(a, b) for a in range(20, 29) for b in range(20, 29)}


def test_state_table_drives_p_and_steps_once_per_edge():
    lines = divider.state_table([20, 31, 27]).splitlines()
    assert lines[0] == "0 0s 1s 0s 0s 0 -> 1"
    assert lines[2] == "1 1s 1s 1s 1s 0 -> 2"
    assert lines[5] == "2 1s 0s 1s 1s 1 -> 2"


def test_state_table_refuses_a_modulus_out_of_range():
    with pytest.raises(divider.CountError):
        divider.state_table([20, 32])


def test_counts_of_a_known_sequence():
    counts = [20, 28, 24, 21, 27, 20]
    clk, div = edge_lists(counts)
    assert list(divider.cycle_counts(clk, div)) == counts


def test_counts_hold_when_div_lags_more_than_a_period():
    counts = [23, 25, 22]
    clk, div = edge_lists(counts, delay=1.02)
    assert list(divider.cycle_counts(clk, div)) == counts


def test_counts_at_half_the_period_double():
    counts = [20, 24]
    clk, div = edge_lists(counts)
    finer = np.sort(np.concatenate([clk, clk + PERIOD / 2]))
    assert list(divider.cycle_counts(finer, div)) == [40, 48]


@pytest.mark.parametrize("wrong", [0, -1])
def test_one_wrong_count_is_found_first_or_last(wrong):
    moduli = [20, 28, 24, 21, 27, 20]
    counts = list(moduli)
    counts[wrong] = 28 if counts[wrong] != 28 else 20
    clk, div = edge_lists(counts)
    assert divider.count_errors(divider.cycle_counts(clk, div), moduli) == 1
    assert divider.count_errors(moduli, moduli) == 0
    assert divider.count_errors(divider.cycle_counts(clk, div)[::-1], moduli[::-1]) == 1


def test_missing_clock_edge_fails():
    clk, div = edge_lists([20, 24, 22])
    with pytest.raises(divider.CountError):
        divider.cycle_counts(np.delete(clk, 30), div)


def test_extra_clock_edge_fails():
    clk, div = edge_lists([20, 24, 22])
    with pytest.raises(divider.CountError):
        divider.cycle_counts(np.sort(np.append(clk, clk[30] + PERIOD / 2)), div)


def test_div_edge_off_the_clock_phase_fails():
    clk, div = edge_lists([20, 24, 22])
    div[2] += PERIOD / 2
    with pytest.raises(divider.CountError):
        divider.cycle_counts(clk, div)


@pytest.mark.parametrize("garble", ["nan", "unsorted", "outside", "empty"])
def test_garbled_edges_fail(garble):
    clk, div = edge_lists([20, 24, 22])
    if garble == "nan":
        div[1] = np.nan
    elif garble == "unsorted":
        div[[1, 2]] = div[[2, 1]]
    elif garble == "outside":
        div = np.append(div, clk[-1] + PERIOD)
    else:
        div = div[:0]
    with pytest.raises(divider.CountError):
        divider.cycle_counts(clk, div)


def test_latency_counts_edges_after_release_up_to_first_div():
    clk = np.arange(60) * PERIOD
    assert divider.latency(clk, 2.3 * PERIOD, 20.4 * PERIOD) == 18
    with pytest.raises(divider.CountError):
        divider.latency(clk, 21 * PERIOD, 20.4 * PERIOD)


def test_divclk_delay_in_periods():
    div = np.array([1.0, 21.0, 45.0]) * PERIOD
    divclk = div[:-1] + 1.3 * PERIOD
    assert divider.divclk_delays(div, divclk, PERIOD) == pytest.approx([1.3, 1.3])


@pytest.mark.parametrize("divclk", [[2.3, 3.0, 22.3], [22.3]])
def test_divclk_edges_not_one_a_cycle_fail(divclk):
    div = np.array([1.0, 21.0, 45.0]) * PERIOD
    with pytest.raises(divider.CountError):
        divider.divclk_delays(div, np.array(divclk) * PERIOD, PERIOD)


def test_deck_saves_every_vector_it_writes():
    deck = divider.DECK.read_text().lower()
    saved = re.findall(r"^\.save (.+)$", deck, re.M)
    written = re.findall(r"^write divider\.raw (.+)$", deck, re.M)
    assert len(saved) == 1 and len(written) == 1
    read = {"v(vdd)", "v(clk)", "v(div)", "v(divclk)", "v(restart)", "i(vdd)"}
    assert set(written[0].split()) == set(saved[0].split()) == read
