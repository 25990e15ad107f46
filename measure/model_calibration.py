import argparse
import os
import pathlib
import re
import subprocess

import numpy as np

from measure import model, model_ber, votes, waves

SAMPLES = 200
MISMATCH_RUNS = 16
LIMIT_PCT = 15.0
STEP_NS = 1.0
SEED = 1
CALIBRATION_SOURCE = model.DECKS / "calibration_bench.sv"
CONTROL_SOURCE = model.ROOT / "rtl" / "control.sv"


def mismatch_header(text, seed):
    """The corner's header with the kit's MOS mismatch libraries and another seed."""
    text, count = re.subn(r"(cornerMOS[lh]v\.lib\s+mos_\w\w)\b", r"\1_mismatch", text)
    if count != 2:
        raise waves.MeasurementError("the header does not name both MOS corner libraries once")
    text, count = re.subn(r"(\.option\s+seed\s*=\s*)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise waves.MeasurementError("the header sets no seed")
    return text


def unit_spread(run, folder, runs=MISMATCH_RUNS):
    """Relative spread of the trim unit current over mismatch runs of the trim deck."""
    header = (pathlib.Path(run) / "header.spice").read_text()
    netlist = pathlib.Path(run) / "cells.spice"
    pathlib.Path(folder).mkdir(parents=True, exist_ok=True)
    units = []
    for seed in range(1, runs + 1):
        path = pathlib.Path(folder) / f"header_{seed}.spice"
        path.write_text(mismatch_header(header, seed))
        trim, _, _ = model.run_ngspice(model.DECKS / "trim.sp", pathlib.Path(folder) / f"mismatch_{seed}", path,
                                       netlist, ["trim.txt"])
        units.append(model.trim_currents((trim / "trim.txt").read_text())[0])
    units = np.array(units)
    if np.ptp(units) == 0:
        raise waves.MeasurementError("every mismatch run gave the same unit current, so mismatch did not act")
    return float(np.std(units, ddof=1) / np.mean(units))


def residual(text):
    """Residual voltage, final code and release-to-done time printed by the calibration bench."""
    done = re.search(r"^done (\S+)$", text, re.MULTILINE)
    found = re.search(r"^residual (\S+) code (\d+) half ([01])$", text, re.MULTILINE)
    if not done or not found:
        raise waves.MeasurementError("the calibration bench printed no result")
    if found[3] != "0":
        raise waves.MeasurementError("the half unit is still on after calibration")
    return float(found[1]), int(found[2]), float(done[1])


def calibrate(folder, values, offset, unit_scale, noise_rms, seed):
    settings = {key: values[key] for key in model.PARAMETER_NAMES}
    settings["TRIM_UNIT"] *= unit_scale
    settings["TRIM_HALF"] *= unit_scale
    settings.update(OFFSET=offset, NOISE_RMS=noise_rms, SEED=seed, STEP_NS=STEP_NS)
    program = pathlib.Path(folder) / "calibration.vvp"
    arguments = [f"-Pcalibration_bench.{key}={model.number(value)}" for key, value in settings.items()]
    sources = [str(CALIBRATION_SOURCE), str(CONTROL_SOURCE)] + sorted(str(path) for path in model.MODEL_FOLDER.glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "calibration_bench", "-o", str(program)]
                              + arguments + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise waves.MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if ran.returncode != 0 or re.search(r"fatal|error", ran.stdout + ran.stderr, re.IGNORECASE):
        raise waves.MeasurementError(f"the calibration bench failed: {ran.stdout}{ran.stderr}")
    return residual(ran.stdout)


def corner_statistics(run, folder, corner, samples):
    values = model_ber.parameters(run.parent, corner)
    folder.mkdir(parents=True, exist_ok=True)
    signal, _ = model.run_model(folder, "signal", values, [1, 0], model.LEVEL_V, trim=0b011111, half=0)
    signal = (signal[0] - signal[1]) / 2
    high, _ = model.run_model(folder, "step", values, [1], 0.0, trim=0b100000, half=1)
    low, _ = model.run_model(folder, "step_below", values, [1], 0.0, trim=0b011111, half=1)
    step = high[0] - low[0]
    spread = {entry.name: entry for entry in votes.CORNERS}[corner].offset_spread * step
    unit = unit_spread(run, folder / "mismatch")

    rng = np.random.default_rng([SEED, model_ber.CORNERS.index(corner)])
    offsets = rng.normal(0.0, spread, samples)
    scales = 1 + rng.normal(0.0, unit, samples)
    results = []
    for index, (offset, scale) in enumerate(zip(offsets, scales)):
        voltage, code, done = calibrate(folder, values, offset, scale, values["NOISE_CAL_RMS"], index + 1)
        results.append((offset, scale, voltage, code, done))
        if index % 50 == 49:
            print(f"{corner}: {index + 1} samples", flush=True)
    return signal, step, spread, unit, np.array(results)


def plot(summary, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    bins = np.linspace(0, LIMIT_PCT * 1.2, 37)
    for corner, (signal, _, _, _, results) in summary.items():
        axes.hist(100 * np.abs(results[:, 2]) / signal, bins=bins, histtype="step", label=corner)
    axes.axvline(LIMIT_PCT, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("residual after trim, % of the integrated signal")
    axes.set_ylabel("samples")
    axes.set_title("chain model with control.sv, decision noise from .noise", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="residual offset of the trim search over mismatch, chain model")
    parser.add_argument("runs", type=pathlib.Path, help="model bench run folder with one folder a corner")
    parser.add_argument("output", type=pathlib.Path, help="folder for the table and the plot")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--work", type=pathlib.Path, default=model.ROOT / "build" / "model" / "calibration")
    arguments = parser.parse_args(argv)
    if arguments.samples < 1:
        parser.error("at least one sample")
    if "SPICE_USERINIT_DIR" not in os.environ:
        os.environ["SPICE_USERINIT_DIR"] = str((arguments.runs / ".." / ".." / "spice").resolve())

    summary = {}
    for corner in model_ber.CORNERS:
        summary[corner] = corner_statistics(arguments.runs / corner, arguments.work / corner, corner,
                                            arguments.samples)

    arguments.output.mkdir(parents=True, exist_ok=True)
    with open(arguments.output / "model_calibration.txt", "w") as handle:
        handle.write(f"# written by measure/model_calibration.py (make calibration-statistics) from the working tree "
                     f"on top of {model_ber.revision()}\n")
        handle.write("# control.sv around the chain model, input silent; offsets drawn with the spread of the\n"
                     "# mismatch calibration runs that measure/votes.py holds, trim unit current with the spread of\n"
                     f"# {MISMATCH_RUNS} mismatch runs of the trim deck; decision noise from the .noise estimate,\n"
                     "# independent from vote to vote\n")
        handle.write("corner samples signal_mv step_mv offset_spread_mv unit_spread_pct residual_mean_pct "
                     "residual_sigma_pct residual_worst_pct over_limit at_code_end cal_bits_worst\n")
        for corner, (signal, step, spread, unit, results) in summary.items():
            share = 100 * np.abs(results[:, 2]) / signal
            ends = np.sum((results[:, 3] == 0) | (results[:, 3] == 63))
            handle.write(f"{corner} {len(results)} {1e3 * signal:.2f} {1e3 * step:.3f} {1e3 * spread:.2f} "
                         f"{100 * unit:.3f} {np.mean(share):.3f} {np.std(share, ddof=1):.3f} {np.max(share):.3f} "
                         f"{int(np.sum(share > LIMIT_PCT))} {int(ends)} {np.max(results[:, 4]):.3f}\n")
        handle.write("corner sample offset_mv unit_scale residual_mv code cal_bits\n")
        for corner, (_, _, _, _, results) in summary.items():
            for index, row in enumerate(results):
                handle.write(f"{corner} {index + 1} {1e3 * row[0]:.3f} {row[1]:.5f} {1e3 * row[2]:.3f} "
                             f"{int(row[3])} {row[4]:.4f}\n")
    plot(summary, arguments.output / "model_calibration.png")
    return 0


if __name__ == "__main__":
    waves.run("model_calibration", main)
