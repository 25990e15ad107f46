import dataclasses

import numpy as np
import pytest
from scipy import stats

from measure import votes

CORNER = votes.Corner("test", 170.0, 13.5, 100.0, 6.0, 5.0, 0.1, 5.5)


class Recorder:
    """Stands in for the generator: records each step's vote count and answers with a fixed share."""

    def __init__(self, high):
        self.high = high
        self.counts = []

    def binomial(self, count, probability):
        self.counts.append(count)
        return np.full(np.shape(probability), count // 2 + 1 if self.high else count // 2)


def test_noiseless_search_reaches_the_code_nearest_the_null():
    offset = np.linspace(-31.2, 31.7, 4001) + np.pi * 1e-4
    code = votes.search(offset, (1,) * votes.STEPS, 0.0, 0.0)
    assert np.array_equal(code, np.rint(votes.CENTRE_HALF_OFF - offset).astype(int))
    assert np.all(np.abs(offset + code - votes.CENTRE_HALF_OFF) <= 0.5)


def test_the_static_error_sets_the_noiseless_worst_residual():
    offset = np.linspace(-25, 25, 20001) + np.pi * 1e-4
    for sign in (1, -1):
        code = votes.search(offset, (1,) * votes.STEPS, 0.0, sign * CORNER.static_error)
        assert votes.residual_pct(offset, code, CORNER).max() == pytest.approx(CORNER.residual_pct, abs=0.01)


def test_a_residual_below_half_a_step_is_refused():
    with pytest.raises(ValueError):
        dataclasses.replace(CORNER, residual_pct=3.0).static_error


@pytest.mark.parametrize("offset, end", [(40.0, 0), (-40.0, 63), (34.0, 0), (-34.5, 63)])
def test_offsets_past_the_range_end_fail(offset, end):
    code = votes.search(np.array([offset]), (1,) * votes.STEPS, 0.0, 0.0)
    assert code[0] == end
    assert votes.residual_pct(np.array([offset]), code, CORNER)[0] > votes.LIMIT_PCT


def test_one_sided_offsets_are_counted_at_the_range_end():
    # an offset spread of 30 steps puts about a third of the offsets past the range
    wide = dataclasses.replace(CORNER, untrimmed_pct=30 * CORNER.step_pct * 1.73, sigma_mv=0.5)
    rate, uncertainty, at_end = votes.failure_rate(wide, (1,) * votes.STEPS, trials=200_000)
    limit = votes.LIMIT_PCT / wide.step_pct
    spread = wide.offset_spread
    # code 0 leaves offset - 31.25 and code 63 leaves offset + 31.75
    top = 2 ** votes.STEPS - 1
    expected = (stats.norm.sf((votes.CENTRE_HALF_OFF + limit) / spread)
                + stats.norm.cdf(-(top - votes.CENTRE_HALF_OFF + limit) / spread))
    assert at_end == pytest.approx(expected, rel=0.03)
    assert rate >= at_end


@pytest.mark.parametrize("pattern", [(7, 5, 3, 1, 1, 1), (1, 1, 1, 3, 5, 7), (3, 1, 9, 1, 5, 1)])
@pytest.mark.parametrize("high", [True, False])
def test_each_step_takes_its_own_votes_in_order(pattern, high):
    recorder = Recorder(high)
    code = votes.search(np.zeros(4), pattern, 1e3, 0.0, recorder)
    assert recorder.counts == list(pattern)
    # a bare high majority clears every trial bit; a bare low one keeps them all
    assert np.all(code == (0 if high else 63))


@pytest.mark.parametrize("pattern", [(3, 3, 3, 3, 3, 3), (1, 1, 1, 1, 3, 3)])
def test_more_votes_lower_the_failure_rate(pattern):
    single, uncertainty, _ = votes.failure_rate(CORNER, (1,) * votes.STEPS, trials=1_000_000)
    assert votes.failure_rate(CORNER, pattern, trials=1_000_000)[0] < single - 2 * uncertainty


def test_the_first_order_screen_reads_below_the_monte_carlo():
    pattern = (1,) * votes.STEPS
    rate, uncertainty, _ = votes.failure_rate(CORNER, pattern, trials=1_000_000)
    table, range_rate = votes.first_order_table(CORNER, 1)
    screened = range_rate + table[:, votes.COUNTS.index(1)].sum()
    assert 0.5 * rate < screened < rate + 2 * uncertainty


def test_the_rate_is_repeatable():
    assert votes.failure_rate(CORNER, (3, 3, 1, 1, 1, 1), trials=100_000) == \
        votes.failure_rate(CORNER, (3, 3, 1, 1, 1, 1), trials=100_000)


def test_wrong_majority_of_three():
    assert votes.wrong_majority(3, 0.1) == pytest.approx(3 * 0.1 ** 2 * 0.9 + 0.1 ** 3)
    assert votes.wrong_majority(1, 0.1) == pytest.approx(0.1)


def test_the_pattern_prints_as_the_logic_writes_it():
    assert votes.hex_pattern((5, 3, 1, 1, 10, 1)) == "24'h5311a1"
