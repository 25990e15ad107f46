import numpy as np
import pytest

from measure import stability, waves


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin_has_its_known_answer():
    frequency = np.logspace(1, 10, 4000)
    gain, first, second = 1000.0, 1e3, 1e6
    loop = two_pole(frequency, gain, first, second)

    # unity crossing from (1 + x / f1^2)(1 + x / f2^2) = A^2 with x the crossing squared
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))
    assert expected == pytest.approx(51.9, abs=0.05)
    assert stability.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)


def test_positive_feedback_is_refused():
    frequency = np.logspace(3, 10, 200)
    with pytest.raises(waves.MeasurementError):
        stability.phase_margin(frequency, -two_pole(frequency, 100.0, 1e4, 1e8))


def test_integrator_loop_rising_through_unity():
    frequency = np.logspace(1, 11, 8000)
    # rises as s from dc, flat at 10 above 1 kHz, falls through unity at 1e8 x sqrt(99)
    s = 1j * frequency
    loop = 1e4 * (s / 1e6) / ((1 + s / 1e3) * (1 + s / 1e8))
    expected = 180 + 90 - np.degrees(np.arctan(np.sqrt(99) * 1e5) + np.arctan(np.sqrt(99)))
    assert stability.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.3)


def test_loop_below_unity_has_no_margin():
    frequency = np.logspace(3, 10, 200)
    assert stability.phase_margin(frequency, two_pole(frequency, 0.5, 1e4, 1e8)) is None


def test_worse_takes_the_smaller_margin_in_either_order():
    assert stability.worse(60.0, None, 70.0) == 60.0
    assert stability.worse(70.0, 60.0) == 60.0
    with pytest.raises(waves.MeasurementError):
        stability.worse(None, None)



def write_loop(folder, name, loop, frequency):
    rows = "\n".join(f"{f:.10e} {value.real:.10e} {value.imag:.10e}" for f, value in zip(frequency, loop))
    (folder / f"stability_{name}.txt").write_text(f"frequency loop_re loop_im\n{rows}\n")


def write_run(folder, worst, below=()):
    """Two-pole loops for every state, worst[mode] with the lower second pole and the loops named in
    below under unity throughout; the margins of each."""
    frequency = np.logspace(3, 10, 1400)
    for name in ("tia_dm", "tia_cm"):
        write_loop(folder, name, two_pole(frequency, 1000.0, 1e4, 3e7), frequency)
    margins = {}
    for mode in ("dm", "cm"):
        for state in stability.INTEGRATOR_STATES:
            gain = 0.5 if f"int_{mode}_{state}" in below else 1000.0
            loop = two_pole(frequency, gain, 1e4, 3e7 if state == worst.get(mode) else 1e8)
            margins[mode, state] = stability.phase_margin(frequency, loop)
            write_loop(folder, f"int_{mode}_{state}", loop, frequency)
    (folder / "stability_op.txt").write_text("vdd tia_cm int_cm\n1.2 0.3 0.45\n")
    return margins


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


STATES = stability.INTEGRATOR_STATES


@pytest.mark.parametrize("dm_worst, cm_worst", [(STATES[n], STATES[n - 1]) for n in range(len(STATES))])
def test_integrator_rows_take_the_worst_state(tmp_path, monkeypatch, capsys, dm_worst, cm_worst):
    margins = write_run(tmp_path, {"dm": dm_worst, "cm": cm_worst})
    assert margins["dm", dm_worst] < margins["dm", cm_worst] - 10
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 0
    printed = figures(capsys.readouterr().out)
    assert printed["int_dm_deg"] == pytest.approx(margins["dm", dm_worst], abs=1e-3)
    assert printed["int_cm_deg"] == pytest.approx(margins["cm", cm_worst], abs=1e-3)


@pytest.mark.parametrize("missing", [f"int_{mode}_{state}" for mode in ("dm", "cm") for state in STATES])
def test_a_missing_state_fails(tmp_path, monkeypatch, missing):
    write_run(tmp_path, {})
    (tmp_path / f"stability_{missing}.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasurementError, match=missing):
        stability.main()


def test_the_shorted_loop_in_reset_may_stay_below_unity(tmp_path, monkeypatch, capsys):
    margins = write_run(tmp_path, {"dm": "hold"}, below={"int_dm_reset"})
    assert margins["dm", "reset"] is None
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main() == 0
    assert figures(capsys.readouterr().out)["int_dm_deg"] == pytest.approx(margins["dm", "hold"], abs=1e-3)


@pytest.mark.parametrize("lost", [f"int_{mode}_{state}" for mode in ("dm", "cm") for state in STATES
                                  if f"int_{mode}_{state}" not in stability.OPEN_LOOPS])
def test_any_other_loop_below_unity_fails(tmp_path, monkeypatch, lost):
    write_run(tmp_path, {}, below={lost})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(waves.MeasurementError, match=lost):
        stability.main()
