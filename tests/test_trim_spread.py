import numpy as np
import pytest

from measure import trim_spread, waves

ARRAY = [120.0, 121.0, 122.0, 123.0]
DEVICE = [119.0, 121.0, 123.0, 125.0]


def write_runs(folder, array=ARRAY, device=DEVICE):
    for number, (first, second) in enumerate(zip(array, device), start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n"
            f"bit5_array_na = {first:.10e}\nbit5_device_na = {second:.10e}\n")
    return folder


def write_config(path, samples=(4, 4)):
    rows = "".join(f'[[spec]]\nname = "row{index}"\nsamples = {count}\n\n'
                   for index, count in enumerate(samples))
    path.write_text('kind = "models"\n\n' + rows)
    return path


def test_mean_and_sample_sigma_of_each_form(tmp_path):
    results = trim_spread.statistics(trim_spread.collect(write_runs(tmp_path), 4))
    assert results[5, "array"] == pytest.approx((121.5, np.sqrt(5 / 3)))
    assert results[5, "device"] == pytest.approx((122.0, np.sqrt(20 / 3)))


def test_sample_count_comes_from_the_rows(tmp_path):
    assert trim_spread.configured_samples(write_config(tmp_path / "spread.toml")) == 4
    with pytest.raises(waves.MeasurementError):
        trim_spread.configured_samples(write_config(tmp_path / "mixed.toml", samples=(4, 30)))
    with pytest.raises(waves.MeasurementError):
        trim_spread.configured_samples(tmp_path / "none.toml")


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path)
    with pytest.raises(waves.MeasurementError):
        trim_spread.collect(tmp_path, 5)
    (tmp_path / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(waves.MeasurementError):
        trim_spread.collect(tmp_path, 4)


@pytest.mark.parametrize("garble", ["unreadable", "negative", "nan", "form missing", "empty"])
def test_garbled_log_fails(tmp_path, garble):
    write_runs(tmp_path)
    log = tmp_path / "tt_sample_3" / "run.log"
    text = log.read_text()
    if garble == "unreadable":
        text = text.replace("1.2200000000e+02", "1.22e+0x")
    elif garble == "negative":
        text = text.replace("= 1.2200000000e+02", "= -1.2200000000e+02")
    elif garble == "nan":
        text = text.replace("1.2200000000e+02", "nan")
    elif garble == "form missing":
        text = text.split("bit5_device_na")[0]
    else:
        text = "ngspice stopped\n"
    log.write_text(text)
    with pytest.raises(waves.MeasurementError):
        trim_spread.collect(tmp_path, 4)
