import numpy as np
import pytest

from measure import chain


def pulses(time, starts, width):
    return np.any([(time >= start) & (time < start + width) for start in starts], axis=0) * 1.2


def test_bit_errors_counts_wrong_and_missing():
    assert chain.bit_errors([1, 0, 1, 1, 1, 0, 0, 1]) == 0
    assert chain.bit_errors([0, 1, 0, 0, 0, 1, 1, 0]) == 8
    assert chain.bit_errors([1, 0, 1, 1, 1, 0, 0]) == 1
    assert chain.bit_errors([1, 0, 1, 1, 1, 0, 0, 0, 1]) == 1
    assert chain.bit_errors([]) == 8


def test_decisions_read_each_pulse_after_sync():
    time = np.arange(0, 5e-6, 0.1e-9)
    expected = [1, 1, 0, 1, 0, 0, 1, 0, 1]
    valid_starts = [0.475e-6 + 0.5e-6 * index for index in range(len(expected))]
    bit_out = np.zeros_like(time)
    for bit, start in zip(expected, valid_starts):
        bit_out[time >= start + 1e-9] = 1.2 * bit
    bit_valid = pulses(time, valid_starts, 25e-9)
    sync = pulses(time, [0.6e-6], 25e-9)
    start = chain.first_sync(time, sync, 1.2)
    assert list(chain.decisions(time, bit_out, bit_valid, start, 1.2)) == expected[1:]


def test_no_sync_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(chain.waves.MeasurementError):
        chain.first_sync(time, np.zeros_like(time), 1.2)


def test_calibration_must_end_before_the_signal():
    time = np.arange(0, 2e-6, 1e-9)
    source = np.where(time > 1e-6, 0.01 * np.sin(2e9 * time), 0.0)
    early = np.where(time > 0.5e-6, 1.2, 0.0)
    assert chain.calibrated_before_signal(time, early, source, 1.2) == pytest.approx(0.5e-6, abs=2e-9)
    late = np.where(time > 1.5e-6, 1.2, 0.0)
    with pytest.raises(chain.waves.MeasurementError):
        chain.calibrated_before_signal(time, late, source, 1.2)


@pytest.mark.parametrize("cal_done, source", [(np.zeros(100), np.ones(100)), (np.ones(100) * 1.2, np.zeros(100))])
def test_calibration_check_needs_cal_done_and_the_signal(cal_done, source):
    with pytest.raises(chain.waves.MeasurementError):
        chain.calibrated_before_signal(np.arange(100) * 1e-9, cal_done, source, 1.2)
