import numpy as np
import pytest

from measure import startup, waves

UNIT = 3e-9


def settling(time, final, tau):
    """A value that starts at zero when the 1 us ramp ends and approaches final with tau."""
    return final * (1 - np.exp(-np.maximum(time - 1e-6, 0) / tau))


def ramp_data(unit_tau=None, bias_tau=None):
    time = np.linspace(0, 30e-6, 30001)
    data = {"time": time, "vdd_die": np.minimum(time / 1e-6, 1) * 1.2,
            "ib_tia": np.full_like(time, -9e-6), "ib_int": np.full_like(time, -9.5e-6),
            "iref_trim": np.full_like(time, -1.5e-7), "tia_cm": np.full_like(time, 0.3),
            "int_cm": np.full_like(time, 0.4)}
    if bias_tau:
        data["iref_trim"] = settling(time, -1.5e-7, bias_tau)
    unit = settling(time, UNIT, unit_tau) if unit_tau else np.full_like(time, UNIT)
    # a code of 40 up and 23.5 down
    data["trim_up"] = 40 * unit
    data["trim_down"] = 23.5 * unit
    return data


def test_unit_current_is_the_outputs_over_63_5_units():
    data = ramp_data()
    assert startup.unit_current(data)[-1] == pytest.approx(UNIT, rel=1e-9)


def test_unit_settles_within_5_percent_of_an_exponential():
    # 5% is reached after tau x ln 20 from the ramp's end, and the ramp is at 99% at 0.99 us
    data = ramp_data(unit_tau=0.4e-6)
    expected = 1e-6 + 0.4e-6 * np.log(20) - 0.99e-6
    assert startup.unit_settle_time(data) == pytest.approx(expected, abs=2e-8)


def test_latest_settle_time_takes_the_later_in_either_order():
    unit_late = ramp_data(unit_tau=0.6e-6, bias_tau=0.2e-6)
    bias_late = ramp_data(unit_tau=0.2e-6, bias_tau=0.6e-6)
    expected = 1e-6 + 0.6e-6 * np.log(20) - 0.99e-6
    assert startup.latest_settle_time(unit_late) == pytest.approx(expected, abs=2e-8)
    assert startup.latest_settle_time(bias_late) == pytest.approx(expected, abs=2e-8)


def test_missing_dac_output_fails():
    data = ramp_data()
    del data["trim_down"]
    with pytest.raises(waves.MeasurementError):
        startup.unit_settle_time(data)


@pytest.mark.parametrize("garble", ["nan", "dead", "reversed"])
def test_garbled_dac_outputs_fail(garble):
    data = ramp_data(unit_tau=0.4e-6)
    if garble == "nan":
        data["trim_up"][500] = np.nan
    elif garble == "dead":
        data["trim_up"] = data["trim_up"] * 1e-4
        data["trim_down"] = data["trim_down"] * 1e-4
    else:
        data["trim_up"], data["trim_down"] = -data["trim_up"], -data["trim_down"]
    with pytest.raises(waves.MeasurementError):
        startup.unit_settle_time(data)
