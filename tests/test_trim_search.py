"""Trim search tests"""

import pathlib
import random
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "trim"))
import search  # noqa: E402


def comparators(offsets, balance_mv=0.0):
    """Ideal latches with known offsets; None within balance_mv of the offset."""
    def evaluate(probes):
        rows = []
        for offset in offsets:
            row = []
            for probe in probes:
                if abs(probe - offset) < balance_mv:
                    row.append(None)
                else:
                    row.append(probe > offset)
            rows.append(row)
        return rows
    return evaluate


def test_offsets_found_to_resolution():
    print("checking offsets of four ideal latches")
    known = [3.7, -12.3, 0.06, 40.2]
    found = search.find_offsets(comparators(known), 4)
    for value, target in zip(found, known):
        assert abs(value - target) <= 0.13


def test_offsets_with_undecided_latch():
    print("checking a latch that cannot decide near its offset")
    known = [-7.31, 21.0]
    found = search.find_offsets(comparators(known, balance_mv=0.05), 2)
    for value, target in zip(found, known):
        assert abs(value - target) <= 0.13


def test_offsets_from_start_windows():
    print("checking a search that starts from windows, one offset outside its window")
    known = [2.4, -3.1]
    windows = [(1.0, 5.0), (0.0, 4.0)]
    found = search.find_offsets(comparators(known), 2, start=windows)
    for value, target in zip(found, known):
        assert abs(value - target) <= 0.13


def test_offset_out_of_span_fails():
    print("checking an offset beyond the search span")
    with pytest.raises(search.SearchError):
        search.find_offsets(comparators([90.0]), 1)


def test_wrong_decision_count_fails():
    print("checking an evaluation with a missing amplifier")
    with pytest.raises(search.SearchError):
        search.find_offsets(lambda probes: [[True] * len(probes)], 2)


def test_non_monotonic_decisions_fail():
    print("checking decisions that contradict each other")
    with pytest.raises(search.SearchError):
        search.bracket([-5.0, 5.0], [True, False], -10.0, 10.0)


def model_scan(bases, step_mv):
    """Amplifiers whose offset moves step_mv a setting, with code 0 at index 7."""
    def decide(indices):
        return [0.0 > base + (index - 7) * step_mv for base, index in zip(bases, indices)]
    return decide


def test_scan_keeps_first_flipped_setting():
    print("checking the trim scan on known offsets")
    chosen = search.trim_scan(model_scan([-10.1, 20.0, 0.5, -1.0], 5.3), 4)
    assert [search.SETTINGS[k] for k in chosen] == [(0, 2), (1, 3), (0, 0), (0, 1)]


def test_scan_residual_is_within_one_step():
    print("checking residuals after the trim scan")
    bases = [-30.0, -17.2, 6.6, 33.0]
    chosen = search.trim_scan(model_scan(bases, 5.0), 4)
    for base, index in zip(bases, chosen):
        residual = base + (index - 7) * 5.0
        assert 0.0 <= residual < 5.0


def test_scan_out_of_range_fails():
    print("checking an amplifier beyond the trim range")
    with pytest.raises(search.SearchError):
        search.trim_scan(model_scan([-50.0], 5.0), 1)


def counted(decide):
    calls = []

    def run(indices):
        calls.append(list(indices))
        return decide(indices)
    return run, calls


def test_scan_from_a_later_start_ends_alike():
    print("checking a scan that starts above the most negative setting")
    bases = [-10.1, 20.0, 0.5, -1.0]
    full = search.trim_scan(model_scan(bases, 5.3), 4)
    decide, calls = counted(model_scan(bases, 5.3))
    later = search.trim_scan(decide, 4, first=2)
    assert later == full
    assert calls[0] == [2] * 4
    assert len(calls) == max(full) - 2 + 1


def test_scan_starts_again_when_an_amplifier_reads_0_at_its_start():
    print("checking a scan whose start is above one amplifier's flip")
    bases = [-10.1, 20.0, 0.5, -1.0]
    full = search.trim_scan(model_scan(bases, 5.3), 4)
    decide, calls = counted(model_scan(bases, 5.3))
    assert search.trim_scan(decide, 4, first=5) == full
    assert calls[0] == [5] * 4 and calls[1] == [0] * 4


def test_scan_starts_again_when_an_amplifier_is_undecided_at_its_start():
    print("checking a scan whose start sits on one amplifier's offset")
    def decide(indices):
        return [None if index == 4 and i == 1 else 0.0 > base + (index - 7) * 5.0
                for i, (base, index) in enumerate(zip([-3.0, 15.0], indices))]
    run, calls = counted(decide)
    assert search.trim_scan(run, 2, first=4) == search.trim_scan(decide, 2)
    assert calls[1] == [0, 0]


def test_scan_start_outside_settings_fails():
    print("checking a scan start beyond the settings")
    with pytest.raises(search.SearchError):
        search.trim_scan(model_scan([0.0], 5.0), 1, first=15)


def test_scan_start_from_untrimmed_offsets():
    print("checking the scan start guessed from untrimmed offsets")
    assert search.scan_start([4.4, 9.2, -3.0], 4.5, 4.0) == 4
    assert search.scan_start([9.2, 4.4, -3.0], 4.5, 4.0) == 4
    assert search.scan_start([-20.0, -12.0], 4.5, 4.0) == 8
    assert search.scan_start([40.0], 4.5, 4.0) == 0
    assert search.scan_start([-80.0], 4.5, 4.0) == 14


def test_scan_start_reads_1_at_the_start():
    print("checking that every amplifier reads 1 at the guessed start")
    bases = [-30.0, -17.2, 6.6, 18.0]
    first = search.scan_start(bases, 4.5, 4.0)
    assert all(model_scan(bases, 4.5)([first] * 4))
    assert search.trim_scan(model_scan(bases, 4.5), 4, first) == search.trim_scan(model_scan(bases, 4.5), 4)


def test_scan_start_needs_a_positive_step():
    print("checking a scan start without a step")
    with pytest.raises(search.SearchError):
        search.scan_start([1.0], 0.0, 4.0)
    with pytest.raises(search.SearchError):
        search.scan_start([1.0], 4.5, -1.0)


def test_settings_order():
    print("checking the signed order of the settings")
    assert len(search.SETTINGS) == 15
    assert search.SETTINGS[0] == (1, 7)
    assert search.SETTINGS[7] == (0, 0)
    assert search.SETTINGS[-1] == (0, 7)


def linear_offsets(steps):
    offsets = {}
    value = 0.0
    offsets[search.SETTINGS[0]] = value
    for setting, step in zip(search.SETTINGS[1:], steps):
        value += step
        offsets[setting] = value
    return offsets


def test_range_figures_known_answer():
    print("checking shifts and largest step")
    figures = search.range_figures(linear_offsets([5.0] * 14))
    assert figures["shift_positive_mv"] == pytest.approx(35.0)
    assert figures["shift_negative_mv"] == pytest.approx(-35.0)
    assert figures["step_max_mv"] == pytest.approx(5.0)
    assert figures["step_min_mv"] == pytest.approx(5.0)


def test_smallest_step_in_both_orders():
    print("checking the smallest signed step at either end")
    first = search.range_figures(linear_offsets([3.5] + [5.0] * 13))
    last = search.range_figures(linear_offsets([5.0] * 13 + [3.5]))
    assert first["step_min_mv"] == pytest.approx(3.5)
    assert last["step_min_mv"] == pytest.approx(3.5)
    assert first["step_max_mv"] == pytest.approx(5.0)


def test_smallest_step_of_a_reversed_trim_is_negative():
    print("checking a trim whose sign runs backwards")
    backwards = {setting: -value for setting, value in linear_offsets([5.0] * 14).items()}
    figures = search.range_figures(backwards)
    assert figures["step_min_mv"] == pytest.approx(-5.0)
    assert figures["step_max_mv"] == pytest.approx(5.0)
    assert figures["shift_positive_mv"] == pytest.approx(-35.0)


def test_largest_step_in_both_orders():
    print("checking the largest step at either end")
    first = search.range_figures(linear_offsets([7.5] + [5.0] * 13))
    last = search.range_figures(linear_offsets([5.0] * 13 + [7.5]))
    assert first["step_max_mv"] == pytest.approx(7.5)
    assert last["step_max_mv"] == pytest.approx(7.5)


def test_largest_step_counts_a_reversal():
    print("checking a step that goes the wrong way")
    figures = search.range_figures(linear_offsets([5.0] * 6 + [-9.0] + [5.0] * 7))
    assert figures["step_max_mv"] == pytest.approx(9.0)
    assert figures["step_min_mv"] == pytest.approx(-9.0)


def test_range_figures_missing_setting_fails():
    print("checking a missing setting")
    offsets = linear_offsets([5.0] * 14)
    del offsets[(1, 4)]
    with pytest.raises(search.SearchError):
        search.range_figures(offsets)


def test_vote_takes_the_majority():
    print("checking majority votes")
    assert search.vote([True, False, True]) is True
    assert search.vote([False, True, False]) is False
    assert search.vote([True, None, False]) is None
    assert search.vote([None, False, False]) is False
    assert search.vote([True]) is True


def test_vote_refuses_even_or_garbled_decisions():
    print("checking an even count and a garbled decision")
    with pytest.raises(search.SearchError):
        search.vote([True, False])
    with pytest.raises(search.SearchError):
        search.vote([True, "1", False])
    with pytest.raises(search.SearchError):
        search.voted(lambda probes: [], 2)


def test_voted_groups_repeated_probes():
    print("checking that each probe is decided votes times in a row")
    seen = []

    def evaluate(probes):
        seen.append(list(probes))
        # first amplifier: the second of three decisions at each probe disagrees
        return [[k % 3 != 1 for k in range(len(probes))], [p > 1.0 for p in probes]]

    rows = search.voted(evaluate, 3)([0.5, 2.0])
    assert seen == [[0.5, 0.5, 0.5, 2.0, 2.0, 2.0]]
    assert rows == [[True, True], [False, True]]


def test_nearer_setting_in_both_orders():
    print("checking the nearer of the two settings around the flip")
    assert search.nearer_settings([5, 9], [2.0, 4.0], [-3.5, -1.5]) == [5, 8]
    assert search.nearer_settings([9, 5], [4.0, 2.0], [-1.5, -3.5]) == [8, 5]


def test_nearer_setting_edges():
    print("checking a tie, a scan that stopped at its start, and missing offsets")
    assert search.nearer_settings([6], [2.5], [-2.5]) == [6]
    assert search.nearer_settings([0], [1.0], [None]) == [0]
    with pytest.raises(search.SearchError):
        search.nearer_settings([4], [1.0], [None])
    with pytest.raises(search.SearchError):
        search.nearer_settings([4, 5], [1.0], [-1.0, -2.0])


class NoisyLatches:
    """Latches whose offset moves step_mv a setting, deciding with seeded Gaussian noise."""

    def __init__(self, bases, step_mv, noise_mv, seed):
        self.bases = bases
        self.step_mv = step_mv
        self.noise_mv = noise_mv
        self.random = random.Random(seed)
        self.indices = [0] * len(bases)

    def offset(self, i):
        return self.bases[i] + (self.indices[i] - 7) * self.step_mv

    def evaluate(self, probes):
        return [[p + self.random.gauss(0.0, self.noise_mv) > self.offset(i) for p in probes]
                for i in range(len(self.bases))]

    def true_flips(self):
        flips = []
        for i, base in enumerate(self.bases):
            flips.append(next(k for k in range(15) if base + (k - 7) * self.step_mv > 0.0))
        return flips


def noisy_scan(latches, votes):
    evaluate = search.voted(latches.evaluate, votes)

    def decide(indices):
        latches.indices = list(indices)
        return [row[0] for row in evaluate([0.0])]
    return search.trim_scan(decide, len(latches.bases))


def test_votes_find_the_true_flip_of_noisy_latches():
    print("checking the scan on noisy latches with one and with fifteen votes")
    # offsets sit 2.5 to 2.8 mV from zero at the settings on either side of each flip
    bases = [-13.25, 8.0, 2.5, -24.0] * 4
    single = NoisyLatches(bases, 5.3, 2.0, seed=11)
    voting = NoisyLatches(bases, 5.3, 2.0, seed=11)
    assert noisy_scan(single, 1) != single.true_flips()
    assert noisy_scan(voting, 15) == voting.true_flips()
