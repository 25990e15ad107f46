import numpy as np
import pytest

from measure import calibration, waves

VOTES = [3, 3, 1, 1, 1, 1]


def search(codes, voltages, decisions, final, votes=VOTES):
    codes = np.repeat(codes, votes)
    return calibration.trials(codes, np.ones_like(codes), np.repeat(voltages, votes),
                              np.repeat(decisions, votes), votes, final)


def test_parameters_are_read_from_the_logic():
    wait, votes = calibration.search_parameters()
    assert wait >= 1
    assert len(votes) == 6 and all(count % 2 == 1 for count in votes)


def test_parameters_follow_the_hex_digits(tmp_path):
    path = tmp_path / "control.sv"
    path.write_text("parameter int WAIT_BITS = 3,\nparameter logic [23:0] VOTES = 24'h5311a1\n")
    assert calibration.search_parameters(path) == (3, [5, 3, 1, 1, 10, 1])


@pytest.mark.parametrize("text", ["", "parameter int WAIT_BITS = 2,\n", "parameter logic [23:0] VOTES = 24'h331111\n"])
def test_unreadable_parameters_fail(tmp_path, text):
    path = tmp_path / "control.sv"
    path.write_text(text)
    with pytest.raises(waves.MeasurementError):
        calibration.search_parameters(path)


@pytest.mark.parametrize("votes", [[3, 3, 1, 1, 1, 1], [1, 1, 1, 1, 3, 3]])
def test_each_step_takes_the_logics_decision_in_either_order(votes):
    codes = np.repeat([32, 16, 24, 20, 22, 23], votes)
    highs = [True, False, True, False, False, True]
    decisions = np.zeros(sum(votes), int)
    first = 0
    for count, high in zip(votes, highs):
        # one dissenting vote wherever a step has three
        decisions[first:first + count] = int(high)
        if count == 3:
            decisions[first] = 1 - int(high)
        first += count
    voltages = np.linspace(0, 1, sum(votes))
    trials = calibration.trials(codes, np.ones(sum(votes), int), voltages, decisions, votes, 22)
    assert [trial.high for trial in trials] == highs
    assert [trial.code for trial in trials] == [32, 16, 24, 20, 22, 23]
    assert trials[0].voltage == pytest.approx(voltages[votes[0] - 1])


def test_a_late_comparator_at_the_trip_point_leaves_the_logics_decision():
    # the third step's votes read 1, 0, 1 once resolved; the logic sampled 0, 1, 0 and kept the bit
    votes = [1, 1, 3, 1, 1, 1]
    codes = np.repeat([32, 16, 24, 28, 30, 31], votes)
    decisions = np.repeat([1, 0, 0, 0, 0, 0], votes)
    decisions[2:5] = [1, 0, 1]
    trials = calibration.trials(codes, np.ones(8, int), np.zeros(8), decisions, votes, 31)
    assert [trial.high for trial in trials] == [True, False, False, False, False, False]


def test_trials_refuse_a_code_change_within_a_step():
    codes = np.repeat([32, 48, 40, 36, 34, 35], VOTES)
    codes[1] = 49
    with pytest.raises(waves.MeasurementError):
        calibration.trials(codes, np.ones(10, int), np.zeros(10), np.zeros(10, int), VOTES, 34)


def test_trials_refuse_a_wrong_count_of_strobes():
    with pytest.raises(waves.MeasurementError):
        calibration.trials(np.full(9, 32), np.ones(9, int), np.zeros(9), np.zeros(9, int), VOTES, 32)


def test_a_search_that_follows_its_decisions_passes():
    trials = search([32, 16, 24, 20, 22, 23], np.zeros(6), [1, 0, 1, 0, 0, 0], 23)
    assert [trial.high for trial in trials] == [True, False, True, False, False, False]


@pytest.mark.parametrize("codes, final", [
    ([32, 16, 24, 20, 22, 23], 21),
    ([32, 48, 24, 20, 22, 23], 23),
    ([32, 16, 24, 28, 30, 31], 30),
    ([33, 16, 24, 20, 22, 23], 23),
])
def test_a_garbled_search_fails(codes, final):
    with pytest.raises(waves.MeasurementError):
        search(codes, np.zeros(6), [1, 0, 1, 0, 0, 0], final)


def test_unanimous_votes_against_the_logics_decision_fail():
    with pytest.raises(waves.MeasurementError):
        search([32, 16, 24, 20, 22, 23], np.zeros(6), [0, 0, 1, 0, 0, 0], 23)


def test_bracket_ends_are_the_nearest_codes_of_each_sign():
    trials = search([32, 16, 24, 20, 22, 23], [0.05, -0.1, -0.02, -0.06, -0.04, -0.03], [1, 0, 1, 0, 0, 0], 23)
    assert calibration.bracket(trials) == (-0.03, -0.02)


@pytest.mark.parametrize("decisions", [[0] * 6, [1] * 6])
def test_search_with_one_sign_only_fails(decisions):
    codes = [32, 48, 56, 60, 62, 63] if decisions[0] == 0 else [32, 16, 8, 4, 2, 1]
    trials = search(codes, np.zeros(6), decisions, 63 if decisions[0] == 0 else 0)
    with pytest.raises(waves.MeasurementError):
        calibration.bracket(trials)


def test_distance_takes_the_farther_end_in_either_order():
    assert calibration.distance_to_bracket(0.0, (-0.01, 0.03)) == pytest.approx(0.03)
    assert calibration.distance_to_bracket(0.0, (0.03, -0.01)) == pytest.approx(0.03)


def test_integrated_signal_is_the_rise_over_the_quiet_bit():
    assert calibration.integrated_signal(0.25, 0.05) == pytest.approx(0.2)
    with pytest.raises(waves.MeasurementError):
        calibration.integrated_signal(-0.2, 0.01)


def test_tone_shift_finds_the_worst_phase():
    phases = np.radians([0, 90, 180, 270])
    toned = 0.01 + 0.002 + 0.005 * np.cos(phases - np.radians(30))
    assert calibration.tone_shift(0.01, toned) == pytest.approx(0.007)
    assert calibration.tone_shift(0.01, 0.01 - (toned - 0.01)) == pytest.approx(0.007)


def test_tone_shift_in_either_order_of_unequal_values():
    toned = [0.004, -0.001, 0.0, 0.001]
    assert calibration.tone_shift(0.0, toned) == pytest.approx(calibration.tone_shift(0.0, toned[::-1]))
    assert calibration.tone_shift(0.0, toned) == pytest.approx(0.001 + np.hypot(0.002, 0.001))


def test_tone_shift_needs_four_phases():
    with pytest.raises(waves.MeasurementError):
        calibration.tone_shift(0.0, [0.001, 0.002, 0.003])


def test_moved_supply_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD_MOVED", raising=False)
    with pytest.raises(waves.MeasurementError):
        calibration.moved_supply()
    monkeypatch.setenv("SIGNOFF_VDD_MOVED", "1.08")
    assert calibration.moved_supply() == pytest.approx(1.08)


@pytest.mark.parametrize("taken", [[2, 2, 2, 2, 2, 3], [3, 2, 3, 2, 2, 5], [2, 3, 2, 2, 2, 4]])
def test_steps_that_end_at_their_majority_are_grouped(taken):
    codes = np.repeat([32, 16, 24, 20, 22, 23], taken)
    runs = calibration.steps(codes, np.ones(sum(taken), int), [3, 3, 3, 3, 3, 5])
    assert [run.stop - run.start for run in runs] == taken


@pytest.mark.parametrize("taken", [[1, 2, 2, 2, 2, 3], [2, 2, 2, 2, 2, 2], [2, 2, 2, 2, 4, 3], [2, 2, 2, 2, 2, 6]])
def test_steps_shorter_than_a_majority_or_longer_than_the_count_fail(taken):
    codes = np.repeat([32, 16, 24, 20, 22, 23], taken)
    with pytest.raises(waves.MeasurementError):
        calibration.steps(codes, np.ones(sum(taken), int), [3, 3, 3, 3, 3, 5])


def test_steps_refuse_a_missing_step():
    codes = np.repeat([32, 16, 24, 20, 22], [2, 2, 2, 2, 2])
    with pytest.raises(waves.MeasurementError):
        calibration.steps(codes, np.ones(10, int), [3, 3, 3, 3, 3, 5])


def flags(kinds, moved_from):
    tone = [kind == "t" for kind in kinds]
    signal = [kind == "s" for kind in kinds]
    return tone, signal, [index >= moved_from for index in range(len(kinds))]


@pytest.mark.parametrize("kinds, moved_from, expected", [
    ("qttttsqq", 7, (0, [1, 2, 3, 4], 5, 7)),
    ("qqttttsqq", 8, (1, [2, 3, 4, 5], 6, 8)),
    ("qttttsqqq", 7, (0, [1, 2, 3, 4], 5, 7)),
])
def test_bench_bits_follow_the_stimulus_wherever_calibration_ends(kinds, moved_from, expected):
    bits = calibration.bench_bits(*flags(kinds, moved_from))
    assert (bits.verify, bits.tone, bits.signal, bits.moved) == expected


@pytest.mark.parametrize("kinds, moved_from", [
    ("ttttsqq", 6),
    ("qtttsqq", 6),
    ("qttttqsq", 7),
    ("qttttssq", 7),
    ("qttttsqq", 9),
    ("qttqttsq", 7),
])
def test_bench_bits_refuse_a_garbled_sequence(kinds, moved_from):
    with pytest.raises(waves.MeasurementError):
        calibration.bench_bits(*flags(kinds, moved_from))


def test_windows_read_the_largest_magnitude_inside_each_integration():
    time = np.linspace(0, 2e-6, 20001)
    values = np.where((time > 0.6e-6) & (time < 0.9e-6), -0.02, 0.0)
    strobes = np.array([0.4625e-6, 0.9625e-6, 1.4625e-6])
    assert calibration.windows(time, values, strobes) == pytest.approx([0.0, 0.02, 0.0])
