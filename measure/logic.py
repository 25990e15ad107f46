import os
import pathlib
import re
import subprocess

from measure import waves

RTL = pathlib.Path("rtl/control.sv")
RESET_TEST = pathlib.Path("tb/reset_test.sv")
LOGIC_BENCH = pathlib.Path("tb/logic_bench.sv")
MODEL = pathlib.Path("model")
FIGURE = re.compile(r"(\w+) = (\S+)")
WHOLE = re.compile(r"\d+")
DECIMAL = re.compile(r"\d+(?:\.\d+)?")
CALIBRATION_LENGTHS = ("shortest_cal_bits", "longest_cal_bits")


def figures(output, names, decimal=False):
    """Figures that a testbench printed as name = value, each exactly once.

    They are whole numbers unless decimal is set, and never negative.
    """
    found = {}
    for line in output.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match or match[1] not in names:
            continue
        if not (DECIMAL if decimal else WHOLE).fullmatch(match[2]):
            raise waves.MeasurementError(f"unreadable figure line: {line!r}")
        if match[1] in found:
            raise waves.MeasurementError(f"{match[1]} is printed twice")
        found[match[1]] = float(match[2]) if decimal else int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise waves.MeasurementError(f"the testbench printed no {', '.join(missing)}")
    return found


def calibration_lengths(output):
    """Shortest and longest reset release to cal_done of the logic bench's calibrations, bit periods."""
    lengths = figures(output, CALIBRATION_LENGTHS, decimal=True)
    if not 0 < lengths["shortest_cal_bits"] <= lengths["longest_cal_bits"]:
        raise waves.MeasurementError("the logic bench timed no calibration")
    return lengths


def simulate(top, sources, folder):
    """Compile and run one testbench in Icarus; returns what it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    steps = (["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
             ["vvp", "-n", str(image)])
    for command in steps:
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise waves.MeasurementError(
                f"{command[0]} stopped with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def model_sources():
    sources = sorted(MODEL.glob("*.sv"))
    if not sources:
        raise waves.MeasurementError(f"no chain model in {MODEL}/")
    return sources


def echo(output):
    """The testbench's own lines, for the run's log; figures are printed once, by main."""
    for line in output.splitlines():
        if not FIGURE.fullmatch(line.strip()):
            print(line)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/logic")

    reset_output = simulate("reset_test", [RESET_TEST, RTL], folder)
    reset = figures(reset_output, ("reset_unknowns",))

    bench_output = simulate("logic_bench", [LOGIC_BENCH, RTL, *model_sources()], folder)
    bench = figures(bench_output, ("checks", "failures"))
    if bench["checks"] == 0:
        raise waves.MeasurementError("the logic bench made no check")
    lengths = calibration_lengths(bench_output)

    echo(reset_output)
    echo(bench_output)
    waves.report({**reset, **bench, **lengths})
    return 0


if __name__ == "__main__":
    waves.run("logic", main)
