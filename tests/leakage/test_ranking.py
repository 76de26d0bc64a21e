import math

import numpy as np
import pytest

from fixedleak.leakage.ranking import RankingError, agreement, estimate_ranks, tied_ranks

ZERO = "not computed: zero in every state"


def relative(values, floor=1e-4):
    return [floor * value for value in values]


def test_states_5e_5_apart_share_their_mean_rank():
    values = [1.0, 1.00005, 2.0]
    assert list(tied_ranks(values, relative(values)).ranks) == [1.5, 1.5, 3.0]


@pytest.mark.parametrize("gap, tied", [(1.99e-4, True), (2.01e-4, False)])
def test_states_are_tied_only_inside_their_combined_resolution(gap, tied):
    values = [1.0, 1.0 + gap]
    ranks = tied_ranks(values, [1e-4, 1e-4]).ranks
    assert list(ranks) == ([1.5, 1.5] if tied else [1.0, 2.0])


def test_a_chain_of_close_neighbours_is_one_tie():
    values = [1.0003, 1.0, 1.00015, 5.0]
    ranks = tied_ranks(values, [1e-4] * 4)
    assert list(ranks.ranks) == [2.0, 2.0, 2.0, 4.0]
    assert ranks.spans[0] == (1, 3)


@pytest.mark.parametrize("values, ranks", [([3.0, 1.0], [2.0, 1.0]), ([1.0, 3.0], [1.0, 2.0])])
def test_unequal_values_rank_from_the_lowest_in_either_order(values, ranks):
    assert list(tied_ranks(values, [0.0, 0.0]).ranks) == ranks


def test_tau_b_and_rho_of_a_hand_case_with_a_tie():
    # direct ranks 1.5 1.5 3 4 and estimate ranks 1 2 4 3: 4 concordant pairs, 1 discordant, 1 tied in direct only
    states = ["00", "01", "10", "11"]
    values = [1.0, 1.00005, 2.0, 3.0]
    result = agreement(states, values, relative(values), [1.0, 2.0, 4.0, 3.0], 0.0, ZERO)
    assert result.tau_b == pytest.approx(3 / math.sqrt(5 * 6), abs=1e-12)
    assert result.rho == pytest.approx(3.5 / math.sqrt(4.5 * 5), abs=1e-12)
    assert result.differing == ("10", "11")


@pytest.mark.parametrize("units, tau", [([1.0, 2.0, 3.0], 1.0), ([3.0, 2.0, 1.0], -1.0)])
def test_agreement_follows_the_order_of_the_estimate(units, tau):
    result = agreement(["0", "1", "2"], [1.0, 2.0, 3.0], [0.0] * 3, units, 0.0, ZERO)
    assert result.tau_b == pytest.approx(tau) and result.rho == pytest.approx(tau)


def test_a_swap_inside_a_tie_is_no_differing_state():
    values = [1.0, 2.0, 2.0001]
    result = agreement(["a", "b", "c"], values, relative(values), [1.0, 3.0, 2.0], 0.0, ZERO)
    assert result.differing == ()
    result = agreement(["a", "b", "c"], [1.0, 2.0, 3.0], [0.0] * 3, [1.0, 3.0, 2.0], 0.0, ZERO)
    assert result.differing == ("b", "c")


def test_estimates_equal_to_the_last_bits_are_tied():
    assert list(estimate_ranks([0.65 + 0.65, 1.3, 2.0]).ranks) == [1.5, 1.5, 3.0]


def test_an_all_zero_gate_vector_is_not_computed():
    result = agreement(["0", "1"], [0.0, 0.0], [0.0, 0.0], [1.0, 2.0], 1e-22, ZERO)
    assert (result.tau_b, result.rho, result.reason) == (None, None, ZERO)


def test_a_gate_term_just_above_the_floor_is_ranked():
    result = agreement(["0", "1"], [0.0, 2e-22], [0.0, 0.0], [1.0, 2.0], 1e-22, ZERO)
    assert result.reason is None and result.tau_b == pytest.approx(1.0)


def test_a_constant_estimate_is_not_computed():
    result = agreement(["0", "1"], [1.0, 2.0], [0.0, 0.0], [1.3, 1.3], 0.0, ZERO)
    assert result.tau_b is None and "same value" in result.reason


@pytest.mark.parametrize("values, resolutions, words", [
    ([1.0, float("nan")], [0.0, 0.0], "missing or not finite"),
    ([1.0, 2.0], [0.0], "2 values and 1 resolutions"),
    ([], [], "no states"),
    ([1.0, 2.0], [0.0, -1.0], "negative"),
])
def test_garbled_values_fail(values, resolutions, words):
    with pytest.raises(RankingError, match=words):
        tied_ranks(np.array(values), np.array(resolutions))


def test_states_and_values_of_different_lengths_fail():
    with pytest.raises(RankingError, match="3 states, 2 direct values"):
        agreement(["0", "1", "2"], [1.0, 2.0], [0.0, 0.0], [1.0, 2.0], 0.0, ZERO)
