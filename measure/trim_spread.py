import argparse
import math
import pathlib
import re
import tomllib

import numpy as np

from measure import waves

FIGURE = re.compile(r"^bit(\d+)_(array|device)_na = (\S+)$")
FORMS = ("array", "device")
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")


def configured_samples(config):
    """Sample count that every row of the configuration asks for."""
    path = pathlib.Path(config)
    if not path.is_file():
        raise waves.MeasurementError(f"{path} is missing")
    counts = {row.get("samples") for row in tomllib.loads(path.read_text()).get("spec", [])}
    if len(counts) != 1 or None in counts:
        raise waves.MeasurementError(f"{path}: the rows do not all ask for one sample count")
    return counts.pop()


def read_sample(log):
    """Bit currents in nA that one sample's ngspice log prints, keyed by bit and form."""
    if not log.is_file():
        raise waves.MeasurementError(f"{log} is missing")
    currents = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise waves.MeasurementError(f"{log}: unreadable current in {line.strip()!r}")
        if not math.isfinite(value) or value <= 0:
            raise waves.MeasurementError(f"{log}: bit current {value} is not a positive number")
        currents[int(match.group(1)), match.group(2)] = value
    if not currents:
        raise waves.MeasurementError(f"{log} prints no bit current")
    bits = {bit for bit, _ in currents}
    if any((bit, form) not in currents for bit in bits for form in FORMS):
        raise waves.MeasurementError(f"{log} lacks one form of a bit")
    return currents


def collect(folder, samples):
    """Currents of every sample run, as arrays in sample order."""
    folder = pathlib.Path(folder)
    runs = sorted((int(match.group(1)), path) for path in folder.glob("*_sample_*")
                  if (match := SAMPLE_FOLDER.search(path.name)))
    if [number for number, _ in runs] != list(range(1, samples + 1)):
        raise waves.MeasurementError(f"{folder} holds {len(runs)} sample runs, not samples 1 to {samples}")
    readings = [read_sample(path / "run.log") for _, path in runs]
    if any(reading.keys() != readings[0].keys() for reading in readings):
        raise waves.MeasurementError(f"the sample runs in {folder} print different bits")
    return {key: np.array([reading[key] for reading in readings]) for key in readings[0]}


def statistics(currents):
    """Mean and sample standard deviation of each bit and form."""
    return {key: (float(values.mean()), float(values.std(ddof=1))) for key, values in currents.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("folder")
    arguments = parser.parse_args()
    samples = configured_samples(arguments.config)
    results = statistics(collect(arguments.folder, samples))
    for (bit, form), (mean, sigma) in sorted(results.items()):
        name = f"{2 ** bit} unit devices" if form == "array" else f"one device of {2 ** bit} unit fingers"
        print(f"bit {bit}, {name}: mean {mean:.3f} nA, sigma {sigma:.4f} nA, "
              f"{100 * sigma / mean:.3f}% of the mean over {samples} samples")
    return 0


if __name__ == "__main__":
    waves.run("trim_spread", main)
