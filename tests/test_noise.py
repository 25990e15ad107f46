import math

import numpy as np
import pytest

from measure import noise, waves

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(2, 10, 161)
CURRENT_PSD = 1e-24
CAPACITANCE = 0.2e-12


def ideal_integrator(current_psd, capacitance):
    return current_psd / (2 * np.pi * FREQUENCY * capacitance) ** 2


@pytest.mark.parametrize("current_psd, capacitance", [(1e-24, 0.2e-12), (4e-26, 0.5e-12)])
def test_white_current_into_an_ideal_integrator(current_psd, capacitance):
    variance = noise.window_covariance(FREQUENCY, ideal_integrator(current_psd, capacitance))
    # one-sided S_i over a window T gives S_i T / (2 C^2); 1% leaves a factor of 2 far outside
    assert variance == pytest.approx(current_psd * noise.WINDOW_S / (2 * capacitance ** 2), rel=0.01)


def test_white_current_into_a_leaky_integrator_from_reset():
    tau = 2e-6
    psd = CURRENT_PSD / CAPACITANCE ** 2 / ((2 * np.pi * FREQUENCY) ** 2 + tau ** -2)
    decay = math.exp(-noise.WINDOW_S / tau)
    expected = CURRENT_PSD * tau * (1 - decay ** 2) / (4 * CAPACITANCE ** 2)
    assert noise.window_covariance(FREQUENCY, psd, decay=decay) == pytest.approx(expected, rel=0.01)


def test_windows_of_white_noise_are_uncorrelated():
    psd = ideal_integrator(CURRENT_PSD, CAPACITANCE)
    variance = noise.window_covariance(FREQUENCY, psd)
    assert abs(noise.window_covariance(FREQUENCY, psd, lag=noise.BIT_S)) < 1e-3 * variance


def test_chopping_keeps_white_noise_and_removes_flicker():
    white = np.full(FREQUENCY.shape, 1e-15)
    assert noise.chopped_level(FREQUENCY, white) == pytest.approx(1e-15, rel=0.01)
    flicker = 1e-15 * 1e6 / FREQUENCY
    assert noise.chopped_level(FREQUENCY, flicker) < 0.1 * 1e-15


def test_comparator_estimate_at_300_kelvin():
    assert noise.comparator_sigma(300.0) == pytest.approx(1.41e-3, rel=0.01)


def write_run(folder, temperature=300.0, rin_scale=1.0, states=noise.STATES):
    """Spectra of a one-pole leaky integrator behind a white front end and two thermal RIN."""
    corner = 80e3
    transfer = -433 / (1 + 1j * FREQUENCY / corner)
    gain = np.abs(transfer) ** 2
    front = np.full(FREQUENCY.shape, (34e-9) ** 2)
    rin = 4 * BOLTZMANN * temperature * noise.RIN_OHM * gain * rin_scale
    header = "frequency transfer_re transfer_im\n"
    rows = np.column_stack([FREQUENCY, transfer.real, transfer.imag])
    (folder / "noise_transfer.txt").write_text(header + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows))
    for state in states:
        rows = np.column_stack([FREQUENCY, front * gain + 2 * rin, front, rin])
        text = "frequency psd tia_psd rin_psd\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
        (folder / f"noise_{state}.txt").write_text(text)


def run_main(folder, monkeypatch, temperature="26.85"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    return noise.main()


def figures(text):
    return {name.strip(): float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines() if " = " in line)}


def test_main_reports_every_figure_for_a_white_front_end(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    assert run_main(tmp_path, monkeypatch) == 0
    result = figures(capsys.readouterr().out)
    for state in noise.STATES:
        assert result[f"rin_ratio_{state}"] == pytest.approx(1.0, rel=1e-3)
        assert result[f"tia_floor_{state}_nv"] == pytest.approx(34.0, rel=1e-3)
        # chopping a white front end changes nothing
        assert result[f"sigma_{state}_chopped_mv"] == pytest.approx(result[f"sigma_{state}_reset_mv"], rel=0.01)
        assert result[f"sigma_{state}_total_mv"] ** 2 == pytest.approx(
            result[f"sigma_{state}_mv"] ** 2 + result["comparator_mv"] ** 2, rel=1e-4)
    assert result["leak_tau_us"] == pytest.approx(1e6 / (2 * math.pi * 80e3), rel=0.02)


def test_noiseless_resistors_fail(tmp_path, monkeypatch):
    write_run(tmp_path, rin_scale=0.0)
    with pytest.raises(waves.MeasurementError):
        run_main(tmp_path, monkeypatch)


def test_a_missing_spectrum_fails(tmp_path, monkeypatch):
    write_run(tmp_path, states=("cal",))
    with pytest.raises(waves.MeasurementError):
        run_main(tmp_path, monkeypatch)


def test_a_missing_temperature_fails(tmp_path, monkeypatch):
    write_run(tmp_path)
    with pytest.raises(waves.MeasurementError):
        run_main(tmp_path, monkeypatch, temperature=None)


def not_a_number(text):
    lines = text.splitlines()
    fields = lines[5].split()
    fields[1] = "nan"
    lines[5] = " ".join(fields)
    return "\n".join(lines)


def falling_frequencies(text):
    lines = text.splitlines()
    return "\n".join(lines[:1] + lines[:0:-1])


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("e-", "x-", 1),
    lambda text: text.replace("\n", "\n1.0 ", 1),
    lambda text: text.replace("psd", "spectrum", 1),
    falling_frequencies,
    not_a_number,
    lambda text: "",
])
def test_a_garbled_spectrum_fails(tmp_path, monkeypatch, damage):
    write_run(tmp_path)
    path = tmp_path / "noise_cal.txt"
    damaged = damage(path.read_text())
    assert damaged != path.read_text()
    path.write_text(damaged)
    with pytest.raises(waves.MeasurementError):
        run_main(tmp_path, monkeypatch)
