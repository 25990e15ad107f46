import argparse
import json
import pathlib
import subprocess
import sys

import numpy as np

from measure import model, waves

CORNERS = ("tt", "slow", "fast")
LEVELS_MV = tuple(range(3, 13))
COUNTED_LEVELS_MV = (3, 4, 5)
REPEATS = 16


def parameters(runs, corner):
    path = pathlib.Path(runs) / corner / "parameters.json"
    if not path.is_file():
        raise waves.MeasurementError(f"{path} is missing; run the model bench at {corner} first")
    values = json.loads(path.read_text())
    missing = [name for name in model.PARAMETER_NAMES + ("NOISE_RUN_RMS",) if name not in values]
    if missing:
        raise waves.MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


def counted_errors(folder, values, level, repeats=REPEATS):
    """Wrong decisions of the noisy model over repeats of the 32 test bits, each with its own seed."""
    bits = model.ber_pattern()
    stimulus = pathlib.Path(folder) / f"stimulus_{len(bits)}bits.txt"
    errors = 0
    for repeat in range(repeats):
        _, decisions = model.run_model(folder, f"noisy_{1e3 * level:g}mv_{repeat}", values, bits, level,
                                       stimulus=stimulus, noise_rms=values["NOISE_RUN_RMS"], trim=0b011111,
                                       half=0, seed=repeat + 1)
        errors += int(np.sum(decisions != np.asarray(bits)))
    return errors, repeats * len(bits)


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=model.ROOT)
    if result.returncode != 0:
        raise waves.MeasurementError("git rev-parse failed")
    return result.stdout.strip()


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        axes.semilogy([row["level_mv"] for row in mine], [max(row["ber"], 1e-30) for row in mine], "o-",
                      label=f"{corner}, estimate")
        counted = [row for row in mine if row["errors"]]
        axes.semilogy([row["level_mv"] for row in counted], [row["errors"] / row["bits"] for row in counted],
                      "x", color="grey")
    axes.axhline(model.TARGET_BER, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("input level, mV rms")
    axes.set_ylabel("bit error rate")
    axes.set_ylim(1e-20, 1)
    axes.set_title("chain model, decision noise from .noise, x where the noisy model counted errors", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit error rate of the chain model against input level")
    parser.add_argument("runs", type=pathlib.Path, help="model bench run folder with one folder a corner")
    parser.add_argument("output", type=pathlib.Path, help="folder for the table and the plot")
    parser.add_argument("--work", type=pathlib.Path, default=model.ROOT / "build" / "model" / "ber")
    arguments = parser.parse_args(argv)

    rows = []
    for corner in CORNERS:
        values = parameters(arguments.runs, corner)
        folder = arguments.work / corner
        folder.mkdir(parents=True, exist_ok=True)
        for level_mv in LEVELS_MV:
            ber, margin, _ = model.ber_figures(folder, values, 1e-3 * level_mv)
            errors, bits = (counted_errors(folder, values, 1e-3 * level_mv)
                            if level_mv in COUNTED_LEVELS_MV else (0, 0))
            rows.append({"corner": corner, "level_mv": level_mv, "ber": ber, "margin": margin,
                         "errors": errors, "bits": bits, "sigma_mv": 1e3 * values["NOISE_RUN_RMS"]})
            print(f"{corner} {level_mv} mV: estimate {ber:.3g}, worst bit {margin:.2f} sigma"
                  + (f", counted {errors} of {bits}" if bits else ""), flush=True)

    arguments.output.mkdir(parents=True, exist_ok=True)
    with open(arguments.output / "model_ber.txt", "w") as handle:
        handle.write(f"# written by measure/model_ber.py (make ber) from the working tree on top of {revision()}\n")
        handle.write("# chain model with each corner's parameters from the model bench; estimate: mean error\n"
                     "# probability of the test signal's 32 bit positions and signs for Gaussian decision noise\n"
                     "# of the .noise estimate sigma_mv; counted: wrong decisions of the noisy model\n")
        handle.write("corner level_mv estimate worst_bit_sigma sigma_mv counted_errors counted_bits\n")
        for row in rows:
            handle.write(f"{row['corner']} {row['level_mv']} {row['ber']:.3e} {row['margin']:.3f} "
                         f"{row['sigma_mv']:.3f} {row['errors']} {row['bits']}\n")
    plot(rows, arguments.output / "model_ber.png")
    return 0


if __name__ == "__main__":
    waves.run("model_ber", main)
