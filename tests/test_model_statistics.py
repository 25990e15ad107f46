import json

import pytest

from measure import model_ber, model_calibration, waves
from tests.test_model import PARAMETERS

HEADER = """* tt
.lib /pdk/cornerMOSlv.lib mos_tt
.lib /pdk/cornerMOShv.lib mos_tt
.lib /pdk/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
"""


def test_mismatch_header_switches_both_libraries_and_the_seed():
    text = model_calibration.mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert "cornerMOShv.lib mos_tt_mismatch" in text
    assert "res_typ\n" in text
    assert ".option seed=7 method=gear" in text


def test_mismatch_header_refuses_a_header_it_cannot_change():
    with pytest.raises(waves.MeasurementError):
        model_calibration.mismatch_header(HEADER.replace(".option seed=1 ", ".option "), 2)
    with pytest.raises(waves.MeasurementError):
        model_calibration.mismatch_header(HEADER.replace("mos_tt\n", "mos_typ\n"), 2)


def test_residual_reads_the_bench_output():
    text = "done 22.1230\nresidual -3.5e-03 code 31 half 0\n"
    assert model_calibration.residual(text) == (pytest.approx(-3.5e-3), 31, pytest.approx(22.123))


@pytest.mark.parametrize("text", [
    "no calibration within 64 bit periods\n",
    "done 22.1230\n",
    "done 22.1230\nresidual -3.5e-03 code 31 half 1\n",
])
def test_residual_refuses_a_missing_or_unfinished_calibration(text):
    with pytest.raises(waves.MeasurementError):
        model_calibration.residual(text)


def test_calibration_nulls_an_offset(tmp_path):
    # a 50 mV offset is about 3.3 steps of 15 mV, well inside the code range
    voltage, code, done = model_calibration.calibrate(tmp_path, PARAMETERS, 0.05, 1.0, 0.0, 1)
    assert abs(voltage) < 0.5 * 2 * 4e-9 * 462.5e-9 / 0.2e-12 * 1.05
    assert code < 31
    # noiseless votes agree, so every step ends on its first majority
    assert done == pytest.approx(15.1, abs=0.1)
    voltage, code, _ = model_calibration.calibrate(tmp_path, PARAMETERS, -0.05, 1.0, 0.0, 1)
    assert code > 32


def test_parameters_need_every_value(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(waves.MeasurementError):
        model_ber.parameters(tmp_path, "tt")
    (tmp_path / "tt" / "parameters.json").write_text(json.dumps(PARAMETERS))
    with pytest.raises(waves.MeasurementError):
        model_ber.parameters(tmp_path, "tt")
    (tmp_path / "tt" / "parameters.json").write_text(json.dumps(dict(PARAMETERS, NOISE_RUN_RMS=5e-3)))
    assert model_ber.parameters(tmp_path, "tt")["NOISE_RUN_RMS"] == 5e-3
