import math

import numpy as np
import pytest

from measure import model, signal, waves

PARAMETERS = {
    "SQUARER_GAIN": 5e-3,
    "SQUARER_OFFSET": 0.0,
    "TIA_GAIN": 5e3,
    "TIA_NATURAL_HZ": 2e9,
    "TIA_QUALITY": 0.7,
    "INPUT_RESISTANCE": 20e3,
    "INTEGRATOR_CAPACITANCE": 0.2e-12,
    "INTEGRATOR_LEAK_S": 1.0,
    "TRIM_UNIT": 4e-9,
    "TRIM_HALF": 2e-9,
    "COMPARATOR_OFFSET": 0.0,
}


def test_tone_phasor_on_uneven_steps():
    time = np.sort(np.random.default_rng(1).uniform(0, 100e-9, 3000))
    values = 0.3 + 2e-3 * np.cos(2 * np.pi * 20e6 * time + math.radians(30))
    phasor = model.tone_phasor(time, values, 20e6, (25e-9, 75e-9))
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-3)
    assert math.degrees(np.angle(phasor)) == pytest.approx(30, abs=0.2)


def test_tone_phasor_needs_the_window():
    time = np.linspace(0, 60e-9, 500)
    with pytest.raises(waves.MeasurementError):
        model.tone_phasor(time, np.cos(2 * np.pi * 20e6 * time), 20e6, (30e-9, 80e-9))


def test_second_order_fit_recovers_its_parameters():
    frequency = np.geomspace(1e5, 1e9, 200)
    gain, natural, quality = model.fit_second_order(frequency, model.second_order(frequency, 5.5e3, 150e6, 0.8), 100e6)
    assert gain == pytest.approx(5.5e3, rel=1e-3)
    assert natural == pytest.approx(150e6, rel=1e-3)
    assert quality == pytest.approx(0.8, rel=1e-3)


def test_second_order_fit_refuses_a_poor_fit():
    frequency = np.geomspace(1e5, 1e9, 200)
    response = 5e3 / (1 + 1j * frequency / 1e6) ** 4
    with pytest.raises(waves.MeasurementError):
        model.fit_second_order(frequency, response, 100e6)


def test_one_pole_fit_recovers_gain_and_time_constant():
    frequency = np.geomspace(100, 1e9, 300)
    response = 450 / (1 + 2j * np.pi * frequency * 2e-6)
    gain, tau = model.fit_one_pole(frequency, response, 2e6)
    assert gain == pytest.approx(450, rel=1e-3)
    assert tau == pytest.approx(2e-6, rel=1e-3)


def test_trim_currents():
    unit, half = model.trim_currents("100000 1 1.21e-07 1.19e-07\n011111 1 1.17e-07 1.23e-07\n"
                                     "011111 0 1.19e-07 1.21e-07\n000000 1 0.5e-07 3.02e-07\n"
                                     "111111 1 3.02e-07 0.5e-07\n")
    assert unit == pytest.approx(4e-9)
    assert half == pytest.approx(2e-9)


@pytest.mark.parametrize("text", [
    "011111 1 1.17e-07 1.23e-07\n011111 0 1.19e-07 1.21e-07\n000000 1 0 2.5e-07\n",
    "011111 1 1.17e-07 garbled\n011111 0 1.19e-07 1.21e-07\n000000 1 0 2.5e-07\n111111 1 2.5e-07 0\n",
    "011111 1 1.17e-07 1.23e-07\n011111 0 1.19e-07 1.21e-07\n000000 1 2.5e-07 0\n111111 1 0 2.5e-07\n",
    "011111 1 1.17e-07 1.23e-07\n011111 2 1.19e-07 1.21e-07\n000000 1 0 2.5e-07\n111111 1 2.5e-07 0\n",
    "",
])
def test_trim_currents_refuse_missing_garbled_or_falling(text):
    with pytest.raises(waves.MeasurementError):
        model.trim_currents(text)


def test_relative_error_takes_the_worst_bit_in_either_order():
    assert model.relative_error_pct([0.105, -0.08], [0.1, -0.1]) == pytest.approx(20)
    assert model.relative_error_pct([-0.08, 0.105], [-0.1, 0.1]) == pytest.approx(20)
    assert model.relative_error_pct([0.2, -0.1], [0.1, -0.1]) == pytest.approx(100)


def test_relative_error_counts_a_swapped_sign():
    assert model.relative_error_pct([-0.1], [0.1]) == pytest.approx(200)


def test_relative_error_needs_matching_bits():
    with pytest.raises(waves.MeasurementError):
        model.relative_error_pct([0.1], [0.1, -0.1])
    with pytest.raises(waves.MeasurementError):
        model.relative_error_pct([], [])


def test_bit_error_rate_of_known_margins():
    sigma = 5e-3
    assert model.bit_error_rate([3.09 * sigma, -3.09 * sigma], [1, 0], sigma) == pytest.approx(1e-3, rel=0.01)
    assert model.bit_error_rate([3.09 * sigma, -3.09 * sigma], [0, 1], sigma) == pytest.approx(0.999, rel=1e-3)
    assert model.bit_error_rate([2 * 3.09 * sigma], [1], sigma) < 1e-9


def test_bit_error_rate_refuses_a_missing_input():
    with pytest.raises(waves.MeasurementError):
        model.bit_error_rate([0.01], [1, 0], 5e-3)
    with pytest.raises(waves.MeasurementError):
        model.bit_error_rate([0.01], [1], 0.0)


def test_worst_margin_in_either_order():
    assert model.worst_margin([0.04, -0.02], [1, 0], 0.01) == pytest.approx(2)
    assert model.worst_margin([-0.02, 0.04], [0, 1], 0.01) == pytest.approx(2)
    assert model.worst_margin([0.04, 0.02], [1, 0], 0.01) == pytest.approx(-2)


def test_squared_stimulus_carries_the_coherent_product():
    step = 0.25e-9
    time, level, product = model.squared_stimulus([1, 0], 50e-9, 1, step, 1100e-9)
    inside = (time >= 50e-9) & (time < 1050e-9)
    signs = np.where(time < 550e-9, 1.0, -1.0)
    assert np.mean((level + signs * product)[inside]) == pytest.approx(1.0, rel=1e-9)
    assert np.mean(level[inside]) == pytest.approx(1.0, rel=0.1)
    coherent = 2 * np.mean(product[inside] * np.sin(2 * np.pi * 20e6 * (time[inside] - 50e-9)))
    assert coherent == pytest.approx(1.0, rel=0.1)
    assert not np.any(level[~inside]) and not np.any(product[~inside])


def test_squared_stimulus_matches_the_squared_bench_signal():
    # 2 ns averages hold whole periods of both 2.44 GHz tones' sum frequency to within a few percent
    fine = np.arange(50e-9, 550e-9, 2.5e-12)
    square = (signal.waveform(fine, [0], 50e-9, 1) / signal.RMS_V) ** 2
    time, level, product = model.squared_stimulus([0], 50e-9, 1, 0.25e-9, 600e-9)
    low_pass = np.interp(fine, time, level - product)
    blocks = slice(0, fine.size - fine.size % 800)
    measured = square[blocks].reshape(-1, 800).mean(axis=1)
    expected = low_pass[blocks].reshape(-1, 800).mean(axis=1)
    assert np.max(np.abs(measured - expected)) < 0.05 * np.max(np.abs(expected))


def test_end_of_bit_samples_at_rising_strobes():
    time = np.linspace(0, 100e-9, 1001)
    strobe = np.where((time > 40e-9) & (time < 60e-9), 1.2, 0.0)
    values = time * 1e6
    assert model.end_of_bit(time, strobe, values, 1.2) == pytest.approx([0.04], rel=1e-2)


def test_model_bits_parses_and_checks_the_count():
    text = "bit 0 data 1 integrated 1.5e-01 decision 1\nbit 1 data 0 integrated -1.4e-01 decision 0\n"
    voltages, decisions = model.model_bits(text, 2)
    assert list(voltages) == [0.15, -0.14]
    assert list(decisions) == [1, 0]
    with pytest.raises(waves.MeasurementError):
        model.model_bits(text, 3)
    with pytest.raises(waves.MeasurementError):
        model.model_bits(text.replace("decision 0", "decision x"), 2)


def test_deck_text_includes_the_corner_and_resolves_paths(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title\n.include ../spice/tia.spice\na1 [x] y file=\"$ROOT/case.pwl\"\n")
    text = model.deck_text(deck, "/h.spice", "/n.spice", root=tmp_path).splitlines()
    assert text[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert text[3] == f".include {tmp_path / 'spice' / 'tia.spice'}"
    assert str(tmp_path / "case.pwl") in text[4]


def test_logged_value():
    assert model.logged_value("x\noffset_v = 1.5e-03\n", "offset_v") == pytest.approx(1.5e-3)
    with pytest.raises(waves.MeasurementError):
        model.logged_value("offset = 1\n", "offset_v")


def test_parameter_literals():
    assert model.number(np.float64(2.5e-3)) == "0.0025"
    assert model.number(np.int64(3)) == "3"
    assert model.pattern_literal([1, 0, 0]) == "3'b001"
    with pytest.raises(waves.MeasurementError):
        model.number(float("nan"))


def test_model_integrates_the_trim_current(tmp_path):
    # reset ends 1 ns after 50 ns and the strobe comes 462.5 ns later; the half unit is on
    voltages, decisions = model.run_model(tmp_path, "trim", PARAMETERS, [1], 0.0, trim=0b100000, half=1)
    expected = (4e-9 - 2e-9) * 462.5e-9 / 0.2e-12
    assert voltages[0] == pytest.approx(expected, rel=2e-3)
    assert list(decisions) == [1]
    voltages, _ = model.run_model(tmp_path, "trim_low", PARAMETERS, [1], 0.0, trim=0b011111, half=1)
    assert voltages[0] == pytest.approx(-3 * expected, rel=2e-3)


def test_model_integrates_the_product_of_a_bit(tmp_path):
    # nine LO periods of a full-wave rectified sine, the LO 1 ns behind the product
    voltages, decisions = model.run_model(tmp_path, "signal", PARAMETERS, [1, 0], 10e-3, trim=0b011111, half=0)
    average = 5e-3 * 1e-4 * 5e3 / 20e3 * 2 / math.pi * math.cos(2 * math.pi * 20e6 * 1e-9)
    trim = -0.5 * 4e-9 * 462.5e-9 / 0.2e-12
    assert voltages[0] == pytest.approx(average * 450e-9 / 0.2e-12 + trim, rel=0.01)
    assert voltages[1] == pytest.approx(-average * 450e-9 / 0.2e-12 + trim, rel=0.01)
    assert list(decisions) == [1, 0]


def test_model_run_fails_on_a_missing_stimulus(tmp_path):
    with pytest.raises(waves.MeasurementError):
        model.run_model(tmp_path, "missing", PARAMETERS, [1], 10e-3, stimulus=tmp_path / "none.txt")
