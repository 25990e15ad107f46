import os
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from measure import waves

BIT_S = 500e-9
CLOCK_S = 25e-9
TRIM_BITS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
START_CODE = 0b100000
CONTROL = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "control.sv"
MOVED_TOLERANCE_V = 20e-3

# a bit integrates for 18 clk cycles and is strobed half a cycle into the next
INTEGRATION_S = 18 * CLOCK_S
STROBE_DELAY_S = 0.5 * CLOCK_S
TONE_ACTIVE_V = 1e-3
SIGNAL_ACTIVE_V = 1e-6


@dataclass
class Trial:
    code: int
    half: int
    voltage: float
    high: bool


def search_parameters(path=CONTROL):
    """The logic's wait before the search and its votes per step, highest trim bit first."""
    text = pathlib.Path(path).read_text()
    wait = re.search(r"parameter\s+int\s+WAIT_BITS\s*=\s*(\d+)", text)
    votes = re.search(r"parameter\s+logic\s*\[23:0\]\s*VOTES\s*=\s*24'h([0-9a-fA-F]{6})\b", text)
    if not wait or not votes:
        raise waves.MeasurementError(f"{path} has no WAIT_BITS or VOTES default that can be read")
    return int(wait[1]), [int(digit, 16) for digit in votes[1]]


def majority(count):
    return count // 2 + 1


def steps(codes, halves, votes):
    """Split the search's strobes into its steps, one run of equal code and half unit each.

    Every step sets the next lower trim bit, so two steps never try the same code. A step ends as
    soon as its majority is decided, so it holds between a majority and the full count of votes.
    """
    runs, first = [], 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[first] or halves[index] != halves[first]:
            runs.append(slice(first, index))
            first = index
    if len(runs) != len(votes):
        raise waves.MeasurementError(f"the search's strobes form {len(runs)} steps, not {len(votes)}")
    for step, (run, count) in enumerate(zip(runs, votes)):
        taken = run.stop - run.start
        if not majority(count) <= taken <= count:
            raise waves.MeasurementError(f"step {step} took {taken} votes, the logic takes "
                                         f"{majority(count)} to {count}")
    return runs


def trials(codes, halves, voltages, decisions, votes, final_code):
    """Group the search's strobes into its steps and read each step's decision from the logic.

    A step's decision is the one the logic registered, read from the code that follows it, because
    near the trip point the comparator may resolve after the logic has sampled it. The codes must
    follow a search from 100000, and a step whose votes all read alike at the comparator must have
    been decided that way.
    """
    groups = []
    for part in steps(codes, halves, votes):
        # in a noiseless run the votes of a step hold one voltage, so the last, most settled one stands for them
        groups.append((int(codes[part][-1]), int(halves[part][-1]), float(voltages[part][-1]),
                       set(int(decision) for decision in decisions[part])))

    result, code = [], START_CODE
    following = [group[0] for group in groups[1:]] + [int(final_code)]
    for step, ((tried, half, voltage, read), after) in enumerate(zip(groups, following)):
        bit = len(TRIM_BITS) - 1 - step
        if tried != code or half != 1:
            raise waves.MeasurementError(f"step {step} tries code {tried:06b} half {half}, "
                                         f"the decisions before it give {code:06b} half 1")
        high = not after >> bit & 1
        code = (code & ~(1 << bit) if high else code) | (1 << bit - 1 if bit > 0 else 0)
        if after != code:
            raise waves.MeasurementError(f"step {step} is followed by {after:06b}, no decision gives that")
        if len(read) == 1 and read != {int(high)}:
            raise waves.MeasurementError(f"step {step} read {'high' if read == {1} else 'low'} at every vote, "
                                         f"the logic decided otherwise")
        result.append(Trial(tried, half, voltage, high))
    return result


def bracket(search):
    """Voltages at the highest code decided low and the lowest code decided high."""
    low = [trial for trial in search if not trial.high]
    high = [trial for trial in search if trial.high]
    if not low or not high:
        raise waves.MeasurementError("the search has no decision of each sign, so no bracket")
    return max(low, key=lambda trial: trial.code).voltage, min(high, key=lambda trial: trial.code).voltage


def distance_to_bracket(voltage, ends):
    return max(abs(voltage - end) for end in ends)


def integrated_signal(one, quiet):
    signal = one - quiet
    if signal <= 0:
        raise waves.MeasurementError(f"a 1 integrates to {one:.4g} V against {quiet:.4g} V quiet")
    return signal


def tone_shift(baseline, toned):
    """Worst shift over the tone's phase, from shifts read at 0, 90, 180 and 270 degrees.

    The shift is fitted as c + a cos(phase) + b sin(phase), whose largest magnitude is
    |c| + sqrt(a^2 + b^2); the fourth phase over-determines the fit and bounds its error.
    """
    if len(toned) != 4:
        raise waves.MeasurementError(f"{len(toned)} toned bits, expected 4")
    shifts = np.asarray(toned, dtype=float) - baseline
    in_phase = (shifts[0] - shifts[2]) / 2
    quadrature = (shifts[1] - shifts[3]) / 2
    return abs(np.mean(shifts)) + np.hypot(in_phase, quadrature)


def moved_supply():
    value = os.environ.get("SIGNOFF_VDD_MOVED")
    if value is None:
        raise waves.MeasurementError("SIGNOFF_VDD_MOVED is not set, so the supply move cannot be checked")
    return float(value)


def windows(time, values, strobes):
    """Largest magnitude of values over each strobe's integration window."""
    peaks = []
    for strobe in strobes:
        inside = (time >= strobe - STROBE_DELAY_S - INTEGRATION_S) & (time <= strobe - STROBE_DELAY_S)
        if not inside.any():
            raise waves.MeasurementError(f"no time point in the window of the strobe at {strobe:.4g} s")
        peaks.append(float(np.max(np.abs(values[inside]))))
    return np.array(peaks)


@dataclass
class Bits:
    verify: int
    tone: list
    signal: int
    moved: int


def bench_bits(tone, signal, settled):
    """Indices of the verify, toned, signal and moved bits among the bits after calibration.

    The bench plays quiet bits, four toned bits in the order of their phases, one signal bit, then
    moves the supply; the verify bit is the last quiet one before the tone and the moved bit the
    first quiet one whose window opens at the moved supply. tone, signal and settled flag each bit.
    """
    if any(toned and signalled for toned, signalled in zip(tone, signal)):
        raise waves.MeasurementError("a bit integrated the supply tone and the signal together")
    toned = [index for index, flag in enumerate(tone) if flag]
    signalled = [index for index, flag in enumerate(signal) if flag]
    if len(toned) != 4 or toned != list(range(toned[0], toned[0] + 4)):
        raise waves.MeasurementError(f"bits {toned} after calibration carry the tone, expected four in a row")
    if len(signalled) != 1 or signalled[0] != toned[-1] + 1:
        raise waves.MeasurementError(f"bits {signalled} after calibration carry the signal, "
                                     f"expected one right after the tone")
    if toned[0] == 0:
        raise waves.MeasurementError("the tone started before a quiet bit after calibration, "
                                     "so the search ran into the tone")
    moved = [index for index in range(signalled[0] + 1, len(settled)) if settled[index]]
    if not moved:
        raise waves.MeasurementError("no quiet bit after the supply reached its moved value")
    return Bits(verify=toned[0] - 1, tone=toned, signal=signalled[0], moved=moved[0])


def main():
    wait_bits, votes = search_parameters()
    data = waves.read(waves.run_folder() / "calibration.txt")
    time = waves.column(data, "time")
    vdd_die = waves.column(data, "vdd_die")
    level = float(np.median(vdd_die)) / 2

    release = waves.crossings(time, waves.column(data, "rst_n"), level, rising=True)
    done = waves.crossings(time, waves.column(data, "cal_done"), level, rising=True)
    if release.size == 0 or done.size == 0:
        raise waves.MeasurementError("no reset release or no cal_done")
    strobes = waves.crossings(time, waves.column(data, "cmp_clk"), level, rising=True)
    strobes = strobes[strobes > release[0]]

    # each strobe reads the held integrator and the code in force
    held = waves.sample(time, waves.column(data, "int_diff"), strobes - 0.1e-9)
    codes = sum((waves.sample(time, waves.column(data, name), strobes) > level).astype(int) << (5 - index)
                for index, name in enumerate(TRIM_BITS))
    halves = (waves.sample(time, waves.column(data, "half"), strobes) > level).astype(int)
    decided = (waves.sample(time, waves.column(data, "decision"), strobes + 20e-9) > level).astype(int)

    before = np.nonzero(strobes < done[0])[0]
    after = np.nonzero(strobes > done[0])[0]
    if before.size < wait_bits + sum(majority(count) for count in votes) or before.size > wait_bits + sum(votes):
        raise waves.MeasurementError(f"{before.size} strobes before cal_done, the logic gives "
                                     f"{wait_bits} waiting and {sum(majority(count) for count in votes)} "
                                     f"to {sum(votes)} searching")
    search_strobes = before[wait_bits:]

    # the bits after calibration, found by what each integrated
    moved_vdd = moved_supply()
    window_starts = strobes[after] - STROBE_DELAY_S - INTEGRATION_S
    bits = bench_bits(windows(time, waves.column(data, "supply_tone"), strobes[after]) > TONE_ACTIVE_V,
                      windows(time, waves.column(data, "source"), strobes[after]) > SIGNAL_ACTIVE_V,
                      np.abs(np.interp(window_starts, time, vdd_die) - moved_vdd) < MOVED_TOLERANCE_V)
    verify_code = codes[after[bits.verify]]
    search = trials(codes[search_strobes], halves[search_strobes], held[search_strobes],
                    decided[search_strobes], votes, verify_code)
    ends = bracket(search)

    moved_read = float(np.interp(strobes[after[bits.moved]], time, vdd_die))
    if abs(moved_read - moved_vdd) > MOVED_TOLERANCE_V:
        raise waves.MeasurementError(f"the supply reads {moved_read:.3f} V after the move, "
                                     f"not {moved_vdd:.3f} V")

    verify = held[after[bits.verify]]
    signal = integrated_signal(held[after[bits.signal]], verify)
    shift = tone_shift(verify, held[after[bits.tone]])

    for trial in search:
        print(f"calibration: code {trial.code:06b} half {trial.half} {1e3 * trial.voltage:8.2f} mV "
              f"{'high' if trial.high else 'low'}")
    print(f"calibration: {len(search_strobes)} votes, final code {verify_code:06b}, "
          f"bracket {1e3 * ends[0]:.2f} to {1e3 * ends[1]:.2f} mV")
    for phase, index in zip((0, 90, 180, 270), bits.tone):
        print(f"calibration: tone at {phase:3d} deg shifts the decision by {1e3 * (held[after[index]] - verify):+.3f} mV")
    print(f"calibration: {1e3 * held[after[bits.moved]]:.2f} mV held after the supply moved to {moved_read:.3f} V")
    waves.report({
        "residual_pct": 100 * distance_to_bracket(verify, ends) / signal,
        "untrimmed_pct": 100 * distance_to_bracket(search[0].voltage, ends) / signal,
        "cal_bits": (done[0] - release[0]) / BIT_S,
        "supply_shift_pct": 100 * shift / signal,
        "residual_moved_pct": 100 * distance_to_bracket(held[after[bits.moved]], ends) / signal,
        "integrated_mv": 1e3 * signal,
        "final_code": verify_code,
    })
    return 0


if __name__ == "__main__":
    waves.run("calibration", main)
