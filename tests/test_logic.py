import pytest

from measure import logic, waves

BENCH_OUTPUT = """offset +0.60: offset 0.600 V, code 0, cal_done 15.13 bit periods after the release
failed at 1234.5 ns: misframed 0: bit 3 of the pattern
shortest_cal_bits = 15.135
longest_cal_bits = 22.135
checks = 551
failures = 1
tb/logic_bench.sv:289: $finish called at 159500000 (1ps)
"""


def test_figures_are_read_as_printed():
    assert logic.figures(BENCH_OUTPUT, ("checks", "failures")) == {"checks": 551, "failures": 1}


def test_figures_that_differ_keep_their_names():
    output = BENCH_OUTPUT.replace("checks = 551", "checks = 2").replace("failures = 1", "failures = 551")
    assert logic.figures(output, ("checks", "failures")) == {"checks": 2, "failures": 551}


def test_missing_figure_fails():
    with pytest.raises(waves.MeasurementError):
        logic.figures(BENCH_OUTPUT.replace("failures = 1\n", ""), ("checks", "failures"))


@pytest.mark.parametrize("garble", ["failures = x", "failures = -1", "failures = 1.5"])
def test_garbled_figure_fails(garble):
    with pytest.raises(waves.MeasurementError):
        logic.figures(BENCH_OUTPUT.replace("failures = 1", garble), ("checks", "failures"))


def test_calibration_lengths_are_read_as_printed():
    assert logic.calibration_lengths(BENCH_OUTPUT) == {"shortest_cal_bits": 15.135, "longest_cal_bits": 22.135}


def test_missing_calibration_length_fails():
    with pytest.raises(waves.MeasurementError):
        logic.calibration_lengths(BENCH_OUTPUT.replace("longest_cal_bits = 22.135\n", ""))


@pytest.mark.parametrize("garble", ["longest_cal_bits = 22.1.35", "longest_cal_bits = nan",
                                    "longest_cal_bits = -22.135", "longest_cal_bits = 22,135"])
def test_garbled_calibration_length_fails(garble):
    with pytest.raises(waves.MeasurementError):
        logic.calibration_lengths(BENCH_OUTPUT.replace("longest_cal_bits = 22.135", garble))


def test_bench_that_timed_no_calibration_fails():
    # the bench's starting values, which no calibration replaced
    output = BENCH_OUTPUT.replace("shortest_cal_bits = 15.135", "shortest_cal_bits = 1000000000.000")
    output = output.replace("longest_cal_bits = 22.135", "longest_cal_bits = 0.000")
    with pytest.raises(waves.MeasurementError):
        logic.calibration_lengths(output)


def test_figure_printed_twice_fails():
    with pytest.raises(waves.MeasurementError):
        logic.figures(BENCH_OUTPUT + "failures = 0\n", ("checks", "failures"))


def reset_unknowns(folder, control):
    return logic.figures(logic.simulate("reset_test", [logic.RESET_TEST, control], folder),
                         ("reset_unknowns",))["reset_unknowns"]


def test_reset_test_counts_outputs_that_reset_leaves_unknown(tmp_path):
    assert reset_unknowns(tmp_path, logic.RTL) == 0

    # trim without its reset value stays unknown in all six bits
    source = logic.RTL.read_text()
    line = "            trim       <= 6'b100000;\n"
    assert line in source
    broken = tmp_path / "control.sv"
    broken.write_text(source.replace(line, ""))
    assert reset_unknowns(tmp_path, broken) == 6


def test_testbench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "control.sv"
    broken.write_text(logic.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(waves.MeasurementError):
        logic.simulate("reset_test", [logic.RESET_TEST, broken], tmp_path)
