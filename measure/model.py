import json
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np
from scipy import optimize, special

from measure import noise, signal, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
BENCH_SOURCE = DECKS / "chain_model_bench.sv"
MODEL_FOLDER = ROOT / "model"
NOISE_DECK = ROOT / "benches" / "noise.sp"

STEP_NS = 0.25
LO_HZ = 20e6
SEED = 1
START_S = 50e-9
CHAIN_BITS = (1, 0)
CHAIN_STOP_S = 1016e-9
LEVEL_V = 10e-3
BER_LEVEL_V = 5e-3
TARGET_BER = 1e-3

# Each tone of the front deck is 10 mV differential, so the pair has 10 mV rms and a 20 MHz
# product of (10 mV)^2.
TONE_V = 10e-3
TONE_WINDOW_S = (30e-9, 80e-9)
TIA_FIT_HZ = 100e6
INTEGRATOR_FIT_HZ = 2e6

# The test signal's product repeats every 16 bits, so 16 bits and their complements hold every
# end-of-bit voltage that it can give.
PERIOD_BITS = 16
PATTERN_SEED = 2

# Parameters are passed to Icarus in these units, the names of chain_model's parameters.
PARAMETER_NAMES = ("SQUARER_GAIN", "SQUARER_OFFSET", "TIA_GAIN", "TIA_NATURAL_HZ", "TIA_QUALITY",
                   "INPUT_RESISTANCE", "INTEGRATOR_CAPACITANCE", "INTEGRATOR_LEAK_S", "TRIM_UNIT",
                   "TRIM_HALF", "COMPARATOR_OFFSET")

FAILED_RUN = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|cannot open|not found", re.IGNORECASE | re.MULTILINE)


def deck_text(deck, header, netlist, root=ROOT):
    """A bench deck with the corner's header and the cells included after its title line.

    Relative includes are taken from the deck's folder and $ROOT is the project's root.
    """
    deck = pathlib.Path(deck)
    lines = deck.read_text().splitlines()
    if not lines:
        raise waves.MeasurementError(f"{deck} is empty")
    result = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match[1]):
            line = f".include {(deck.parent / match[1]).resolve()}"
        result.append(line.replace("$ROOT", str(root)))
    return "\n".join(result) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_ngspice(deck, folder, header, netlist, outputs):
    """Run a deck in its own folder; a failed run or a missing output file is an error."""
    name = pathlib.Path(deck).stem
    folder = pathlib.Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck_text(deck, header, netlist))
    before = cpu_seconds()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    failure = FAILED_RUN.search(text)
    if result.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit {result.returncode}"
        raise waves.MeasurementError(f"{name}: ngspice failed ({reason}), see {folder / name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise waves.MeasurementError(f"{name}: ngspice wrote no {output}")
    return folder, text, cpu_seconds() - before


def complex_response(path, real_name, imaginary_name):
    data = waves.read(path)
    frequency = waves.column(data, "frequency")
    response = waves.column(data, real_name) + 1j * waves.column(data, imaginary_name)
    if not np.all(np.isfinite(response)) or np.any(np.diff(frequency) <= 0):
        raise waves.MeasurementError(f"{path}: the response is not a clean sweep")
    return frequency, response


def tone_phasor(time, values, frequency, window):
    """Amplitude and phase of a tone as a complex number, cos-referenced, by least squares over window."""
    inside = (time >= window[0]) & (time <= window[1])
    if inside.sum() < 20 or time[0] > window[0] or time[-1] < window[1]:
        raise waves.MeasurementError("the transient does not cover the fitting window")
    t = time[inside]
    weight = np.sqrt(np.gradient(t))
    basis = np.column_stack([np.ones_like(t), np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t)])
    coefficients = np.linalg.lstsq(basis * weight[:, None], values[inside] * weight, rcond=None)[0]
    return complex(coefficients[1], -coefficients[2])


def second_order(frequency, gain, natural_hz, quality):
    s = 2j * np.pi * np.asarray(frequency) / (2 * np.pi * natural_hz)
    return gain / (1 + s / quality + s ** 2)


def fit_second_order(frequency, response, top):
    """Gain, natural frequency and quality of a second-order low-pass fitted up to top."""
    inside = frequency <= top
    if inside.sum() < 10:
        raise waves.MeasurementError("too few points below the fitting limit")
    f, h = frequency[inside], response[inside]

    def residual(x):
        error = (second_order(f, x[0], x[1] * 1e6, x[2]) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    start = [abs(h[0]), 2 * top / 1e6, 0.7]
    fit = optimize.least_squares(residual, start, bounds=([0, 1, 0.1], [np.inf, 1e5, 10]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.1:
        raise waves.MeasurementError(f"no second-order fit within 10% up to {top / 1e6:g} MHz")
    return fit.x[0], fit.x[1] * 1e6, fit.x[2]


def fit_one_pole(frequency, response, top):
    """Gain at dc and time constant of a one-pole low-pass fitted up to top."""
    inside = frequency <= top
    if inside.sum() < 10:
        raise waves.MeasurementError("too few points below the fitting limit")
    f, h = frequency[inside], response[inside]

    def residual(x):
        model = x[0] / (1 + 2j * np.pi * f * x[1] * 1e-6)
        error = (model - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, [abs(h[0]), 1.0], bounds=([0, 1e-3], [np.inf, 1e3]))
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise waves.MeasurementError(f"no one-pole fit within 5% up to {top / 1e6:g} MHz")
    return fit.x[0], fit.x[1] * 1e-6


def trim_currents(text):
    """Unit and half-unit currents from the trim deck's up and down currents.

    The unit is a 126th of the span from 000000 to 111111, so a group's mismatch at one code does
    not set it; the half unit is half the move from half on to half off at 011111.
    """
    sides = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("0", "1"):
            raise waves.MeasurementError(f"unreadable trim line {line!r}")
        try:
            sides[(fields[0], fields[1])] = float(fields[2]) - float(fields[3])
        except ValueError:
            raise waves.MeasurementError(f"unreadable trim line {line!r}")
    needed = [("000000", "1"), ("111111", "1"), ("011111", "1"), ("011111", "0")]
    if any(key not in sides for key in needed):
        raise waves.MeasurementError("the trim run lacks a code")
    unit = (sides[("111111", "1")] - sides[("000000", "1")]) / 126
    half = (sides[("011111", "0")] - sides[("011111", "1")]) / 2
    if unit <= 0 or half <= 0:
        raise waves.MeasurementError("the trim currents do not rise with the code")
    return unit, half


def logged_value(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise waves.MeasurementError(f"no {name} in the log")
    try:
        return float(match[1])
    except ValueError:
        raise waves.MeasurementError(f"unreadable {name} {match[1]!r}")


def end_of_bit(time, cmp_clk, int_diff, vdd):
    """Integrator voltage at each rising strobe."""
    strobes = waves.crossings(time, cmp_clk, vdd / 2, rising=True)
    return waves.sample(time, int_diff, strobes)


def relative_error_pct(model, transistor):
    """Worst relative error of the model's end-of-bit voltages against the transistors'."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.size == 0 or model.size != transistor.size:
        raise waves.MeasurementError(f"{model.size} model bits against {transistor.size} transistor bits")
    if np.any(np.abs(transistor) == 0):
        raise waves.MeasurementError("a transistor bit integrated to zero")
    return float(100 * np.max(np.abs(model - transistor) / np.abs(transistor)))


def bit_error_rate(voltages, bits, sigma):
    """Mean error probability of bits whose noiseless end-of-bit voltages are known, Gaussian noise."""
    voltages = np.asarray(voltages, float)
    signs = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    if voltages.size == 0 or voltages.size != signs.size or not sigma > 0:
        raise waves.MeasurementError("bit error rate needs voltages, their bits and a positive sigma")
    return float(np.mean(special.ndtr(-signs * voltages / sigma)))


def worst_margin(voltages, bits, sigma):
    """Smallest signed end-of-bit voltage over sigma."""
    signs = np.where(np.asarray(bits) == 1, 1.0, -1.0)
    return float(np.min(signs * np.asarray(voltages, float)) / sigma)


def squared_stimulus(bits, start, seed, step, stop):
    """Low-pass part of the squared bench signal normalised to 1 V rms, on the model's grid from 0.

    With e_r and e_c the complex envelopes of the reference and the copy about the band's centre,
    the squared signal's low-pass part is (|e_r|^2 + |e_c|^2) / 2 plus the bit's sign times
    Re(e_r conj(e_c)). Both are divided by the mean square of the signal over its bits, as
    measure/signal.py scales it.
    """
    frequencies, phases = signal.tone_set(seed)
    time = np.arange(0.0, stop + step / 2, step)
    relative = time - start
    index = np.floor(relative / signal.BIT_S).astype(int)
    inside = (index >= 0) & (index < len(bits))
    offset = frequencies - signal.CENTRE_HZ

    reference = np.zeros(time.size, complex)
    copy = np.zeros(time.size, complex)
    for shift, phase in zip(offset, phases):
        reference += np.exp(1j * (2 * np.pi * shift * relative + phase))
        copy += np.exp(1j * (2 * np.pi * (shift + signal.OFFSET_HZ) * relative + phase - np.pi / 2))
    level = (np.abs(reference) ** 2 + np.abs(copy) ** 2) / 2
    product = np.real(reference * np.conj(copy))
    signs = np.zeros(time.size)
    signs[inside] = np.where(np.asarray(bits)[index[inside]] == 1, 1.0, -1.0)
    mean_square = np.mean((level + signs * product)[inside])
    level = np.where(inside, level / mean_square, 0.0)
    product = np.where(inside, product / mean_square, 0.0)
    return time, level, product


def write_stimulus(path, time, level, product):
    with open(path, "w") as handle:
        for row in zip(time, level, product):
            handle.write(f"{row[0]:.6e} {row[1]:.8e} {row[2]:.8e}\n")


def number(value):
    """A Verilog literal of a parameter value; a NumPy scalar's repr is no literal."""
    if isinstance(value, (bool, np.bool_)) or not np.isfinite(value):
        raise waves.MeasurementError(f"parameter value {value!r} is not a finite number")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def pattern_literal(bits):
    return f"{len(bits)}'b" + "".join(str(bit) for bit in reversed(bits))


def run_model(folder, name, parameters, bits, level, stimulus=None, noise_rms=0.0, trim=0b100000,
              half=1, offset=0.0, seed=SEED):
    """The chain model in Icarus on a bit pattern; returns its end-of-bit voltages and decisions."""
    folder = pathlib.Path(folder)
    settings = {key: parameters[key] for key in PARAMETER_NAMES}
    settings.update(LEVEL=level, NOISE_RMS=noise_rms, SEED=seed, STEP_NS=STEP_NS, OFFSET=offset,
                    COUNT=len(bits), START_NS=START_S * 1e9)
    arguments = [f"-Pchain_model_bench.{key}={number(value)}" for key, value in settings.items()]
    arguments += [f"-Pchain_model_bench.PATTERN={pattern_literal(bits)}",
                  f"-Pchain_model_bench.TRIM=6'b{trim:06b}", f"-Pchain_model_bench.HALF=1'b{half}"]
    if stimulus is not None:
        arguments.append(f'-Pchain_model_bench.STIMULUS="{stimulus}"')
    program = folder / f"{name}.vvp"
    sources = [str(BENCH_SOURCE)] + sorted(str(path) for path in MODEL_FOLDER.glob("*.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "chain_model_bench", "-o", str(program)]
                              + arguments + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise waves.MeasurementError(f"{name}: iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or re.search(r"fatal|error", ran.stdout + ran.stderr, re.IGNORECASE):
        raise waves.MeasurementError(f"{name}: the model failed, see {folder / name}.log")
    return model_bits(ran.stdout, len(bits))


def model_bits(text, count):
    """End-of-bit voltages and decisions printed by the model bench, checked against the bit count."""
    rows = re.findall(r"^bit (\d+) data ([01]) integrated (\S+) decision ([01x])$", text, re.MULTILINE)
    if len(rows) != count or [int(row[0]) for row in rows] != list(range(count)):
        raise waves.MeasurementError(f"the model printed {len(rows)} bits, not {count}")
    try:
        voltages = np.array([float(row[2]) for row in rows])
    except ValueError:
        raise waves.MeasurementError("the model printed an unreadable voltage")
    if "x" in [row[3] for row in rows]:
        raise waves.MeasurementError("the model's comparator gave an unknown decision")
    return voltages, np.array([int(row[3]) for row in rows])


def ber_pattern():
    first = np.random.default_rng(PATTERN_SEED).integers(0, 2, PERIOD_BITS)
    return [int(bit) for bit in first] + [1 - int(bit) for bit in first]


def block_parameters(folder, header, netlist, temperature, with_noise=True):
    """Run the block decks, and the noise deck if asked, and fit the model's parameters."""
    figures, times = {}, {}

    front, text, times["front"] = run_ngspice(DECKS / "front.sp", folder, header, netlist,
                                              ["front_ac.txt", "front_tran.txt"])
    frequency, transimpedance = complex_response(front / "front_ac.txt", "transimpedance_re", "transimpedance_im")
    tia_gain, natural, quality = fit_second_order(frequency, transimpedance, TIA_FIT_HZ)
    tran = waves.read(front / "front_tran.txt")
    output = tone_phasor(waves.column(tran, "time"), waves.column(tran, "tia_diff"), LO_HZ, TONE_WINDOW_S)
    squarer = output / (np.interp(LO_HZ, frequency, transimpedance.real)
                        + 1j * np.interp(LO_HZ, frequency, transimpedance.imag)) / TONE_V ** 2
    squarer_offset = logged_value(text, "offset_v") / tia_gain

    back, text, times["back"] = run_ngspice(DECKS / "back.sp", folder, header, netlist,
                                            ["back_voltage.txt", "back_current.txt"])
    frequency, voltage = complex_response(back / "back_voltage.txt", "voltage_re", "voltage_im")
    voltage_gain, voltage_leak = fit_one_pole(frequency, voltage, INTEGRATOR_FIT_HZ)
    frequency, current = complex_response(back / "back_current.txt", "current_re", "current_im")
    current_gain, leak = fit_one_pole(frequency, current, INTEGRATOR_FIT_HZ)
    # the test current enters one summing node and leaves the other, twice the differential current
    capacitance = 2 * leak / current_gain
    resistance = voltage_leak / (voltage_gain * capacitance)
    trim, text, times["trim"] = run_ngspice(DECKS / "trim.sp", folder, header, netlist, ["trim.txt"])
    unit, half = trim_currents((trim / "trim.txt").read_text())

    if with_noise:
        noise_folder, text, times["noise"] = run_ngspice(NOISE_DECK, folder, header, netlist,
                                                         ["noise_transfer.txt", "noise_cal.txt", "noise_run.txt"])
        transfer = noise.spectrum(noise_folder / "noise_transfer.txt", ("transfer_re", "transfer_im"))
        noise_figures = {}
        for state in noise.STATES:
            noise_figures.update(noise.state_figures(noise_folder, state, transfer, temperature))

    parameters = {
        "SQUARER_GAIN": abs(squarer),
        "SQUARER_OFFSET": squarer_offset,
        "TIA_GAIN": tia_gain,
        "TIA_NATURAL_HZ": natural,
        "TIA_QUALITY": quality,
        "INPUT_RESISTANCE": resistance,
        "INTEGRATOR_CAPACITANCE": capacitance,
        "INTEGRATOR_LEAK_S": leak,
        "TRIM_UNIT": unit,
        "TRIM_HALF": half,
        "COMPARATOR_OFFSET": 0.0,
    }
    figures.update({
        "squarer_gain_ma_per_v2": 1e3 * abs(squarer),
        "squarer_phase_deg": math.degrees(np.angle(squarer)),
        "squarer_offset_na": 1e9 * squarer_offset,
        "tia_gain_kohm": 1e-3 * tia_gain,
        "tia_natural_mhz": 1e-6 * natural,
        "tia_quality": quality,
        "input_resistance_kohm": 1e-3 * resistance,
        "integrator_capacitance_ff": 1e15 * capacitance,
        "integrator_leak_us": 1e6 * leak,
        "trim_unit_na": 1e9 * unit,
        "trim_half_na": 1e9 * half,
    })
    if with_noise:
        parameters.update({
            "NOISE_RUN_RMS": 1e-3 * noise_figures["sigma_run_chopped_total_mv"],
            "NOISE_CAL_RMS": 1e-3 * noise_figures["sigma_cal_chopped_total_mv"],
            "VOTE_CORRELATION": noise_figures["vote_correlation_cal_chopped"],
        })
        figures["noise_run_mv"] = noise_figures["sigma_run_chopped_total_mv"]
        figures["noise_cal_mv"] = noise_figures["sigma_cal_chopped_total_mv"]
    return parameters, figures, times


def ber_figures(folder, parameters, level):
    """Noiseless end-of-bit voltages of the test signal's 32 bit positions and signs, and their bit error rate."""
    bits = ber_pattern()
    stop = START_S + len(bits) * signal.BIT_S
    path = pathlib.Path(folder) / f"stimulus_{len(bits)}bits.txt"
    if not path.is_file():
        write_stimulus(path, *squared_stimulus(bits, START_S, SEED, STEP_NS * 1e-9, stop))
    # a calibrated chain ends a quarter step low when its own offset is zero
    voltages, _ = run_model(folder, f"ber_{1e3 * level:g}mv", parameters, bits, level, stimulus=path,
                            trim=0b011111, half=0)
    sigma = parameters["NOISE_RUN_RMS"]
    return bit_error_rate(voltages, bits, sigma), worst_margin(voltages, bits, sigma), voltages


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["agreement"], ["margin"]):
        raise waves.MeasurementError("usage: python3 -m measure.model agreement|margin")
    folder = waves.run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not header or not netlist or temperature is None:
        raise waves.MeasurementError("SIGNOFF_HEADER, SIGNOFF_NETLIST or SIGNOFF_TEMP is not set")
    temperature = float(temperature) + 273.15

    agreement = argv == ["agreement"]
    parameters, figures, times = block_parameters(folder, header, netlist, temperature, with_noise=agreement)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    if agreement:
        figures["ber_5mv"], figures["sigma_5mv"], _ = ber_figures(folder, parameters, BER_LEVEL_V)
        chain, _, times["chain"] = run_ngspice(DECKS / "chain.sp", folder, header, netlist, ["chain.txt"])
        data = waves.read(chain / "chain.txt")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not vdd > 0:
            raise waves.MeasurementError("SIGNOFF_VDD is not set")
        transistor = end_of_bit(waves.column(data, "time"), waves.column(data, "cmp_clk"),
                                waves.column(data, "int_diff"), vdd)
        if transistor.size != len(CHAIN_BITS):
            raise waves.MeasurementError(f"the transistor run strobed {transistor.size} times, not {len(CHAIN_BITS)}")
        path = folder / "stimulus_chain.txt"
        write_stimulus(path, *squared_stimulus(CHAIN_BITS, START_S, SEED, STEP_NS * 1e-9, CHAIN_STOP_S))
        model, _ = run_model(folder, "chain", parameters, CHAIN_BITS, LEVEL_V, stimulus=path)
        for index, (one, other) in enumerate(zip(transistor, model)):
            figures[f"transistor_bit{index}_mv"] = 1e3 * one
            figures[f"model_bit{index}_mv"] = 1e3 * other
        figures["error_pct"] = relative_error_pct(model, transistor)

    ideal, _ = run_model(folder, "signal", parameters, [1, 0], LEVEL_V, trim=0b011111, half=0)
    figures["signal_mv"] = 1e3 * (ideal[0] - ideal[1]) / 2
    step, _ = run_model(folder, "step", parameters, [1, 1], 0.0, trim=0b100000, half=1)
    below, _ = run_model(folder, "step_below", parameters, [1, 1], 0.0, trim=0b011111, half=1)
    figures["trim_step_mv"] = 1e3 * (step[0] - below[0])
    figures["signal_steps"] = figures["signal_mv"] / figures["trim_step_mv"]
    figures.update({f"cpu_{name}_s": value for name, value in times.items()})

    print("model: the parameters come from block runs at this corner, the squarer and ota_tia from the "
          "netlists that signoff gives; every *_mv, ber and sigma figure but transistor_bit* comes from "
          "the chain model in Icarus.")
    print("model: signal_mv is the model's integrated signal at 10 mV rms with the ideal 20 MHz product, and "
          "signal_steps is signal_mv over trim_step_mv.")
    if agreement:
        print("model: noise_run_mv and noise_cal_mv are .noise estimates of the decision noise (reset window, "
              "front end chopped, comparator added); ber_5mv and sigma_5mv use noise_run_mv and the 64-tone "
              "test signal at 16 bit positions of each sign.")
    waves.report(figures)
    return 0


if __name__ == "__main__":
    waves.run("model", main)
