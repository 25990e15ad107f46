import argparse
import dataclasses
import math
import sys

import numpy as np
from scipy import special, stats

from measure import calibration, waves

STEPS = 6
START_CODE = 0b100000
LIMIT_PCT = 15.0
TARGET = 1e-4
COUNTS = (1, 3, 5, 7, 9, 11, 13, 15)
MIN_TRIALS = 1_000_000
TRIALS = 2_000_000
SEED = 1
SAMPLES_MEASURED = 8
SURE = 1e-15

# The DAC's outputs differ by 2 code - 63 units, and the half unit moves half a unit to the lower
# side while it is on. A trim step is two units, so in steps the trial level is code - 31.75 and
# the final level, with the half unit off, code - 31.25.
CENTRE_HALF_ON = 31.75
CENTRE_HALF_OFF = 31.25

# first-order screening grid, in trim steps, and its reach in offset spreads
GRID_STEP = 0.005
GRID_REACH = 7.0


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    signal_mv: float
    step_mv: float
    untrimmed_pct: float
    residual_pct: float
    sigma_mv: float
    correlation: float
    held_sigma_mv: float

    @property
    def step_pct(self):
        return 100 * self.step_mv / self.signal_mv

    @property
    def offset_spread(self):
        """Offset rms in trim steps: the worst of 8 samples taken as the median of 8 draws' largest."""
        median_largest = stats.norm.ppf((1 + 0.5 ** (1 / SAMPLES_MEASURED)) / 2)
        return self.untrimmed_pct / median_largest / self.step_pct

    @property
    def static_error(self):
        """Decision error in trim steps that makes the noiseless worst residual the measured one."""
        error = self.residual_pct / self.step_pct - 0.5
        if error < 0:
            raise ValueError(f"{self.name}: a worst residual of {self.residual_pct}% is below half a "
                             f"step ({self.step_pct / 2:.2f}%)")
        return error

    @property
    def margin_mv(self):
        return (LIMIT_PCT - self.residual_pct) * self.signal_mv / 100


# Signal and step: nominal calibration runs on the extracted core at commit f6067b1. Untrimmed
# offset: the worst of 8 mismatch samples of run 3a0e99a in mV, over the new signal. Worst
# noiseless residual: half a step plus the static error of run 3a0e99a's worst samples, 0.13 of that
# run's step at every corner. Noise: noise bench, the chopped estimate with the comparator and the
# correlation of adjacent votes, which the search sees because the mixer runs during calibration;
# beside it the estimate with the mixer held, which counts the front end's flicker unchopped.
CORNERS = (
    Corner("tt", 147.9, 14.09, 126.0, 6.00, 4.742, 0.099, 5.487),
    Corner("slow", 137.6, 13.90, 109.0, 6.38, 3.822, 0.093, 4.277),
    Corner("fast", 144.2, 14.55, 136.0, 6.37, 5.754, 0.103, 7.048),
)


def hex_pattern(votes):
    return "24'h" + "".join(f"{count:x}" for count in votes)


def search(offset, votes, sigma, error, rng=None, correlation=0.0):
    """Final codes of the logic's search for each offset, in trim steps.

    Each step sets its trial bit, takes votes[k] strobes and clears the bit on a high majority.
    A vote reads the trial level plus error plus noise of rms sigma; a share correlation of the
    noise's variance is common to every vote of one search.
    """
    offset = np.asarray(offset, dtype=float)
    code = np.full(offset.shape, START_CODE)
    common = 0.0
    if sigma > 0 and correlation > 0:
        common = rng.normal(0.0, sigma * math.sqrt(correlation), offset.shape)
    spread = sigma * math.sqrt(1 - correlation)

    for step, count in zip(range(STEPS - 1, -1, -1), votes):
        trial = code | (1 << step)
        level = offset + trial - CENTRE_HALF_ON + error + common
        highs = np.where(level > 0, count, 0)
        if sigma > 0:
            # votes that go wrong with less than 1e-15 keep the noiseless answer
            probability = special.ndtr(level / spread)
            uncertain = (probability > SURE) & (probability < 1 - SURE)
            highs[uncertain] = rng.binomial(count, probability[uncertain])
        code = np.where(2 * highs > count, trial & ~(1 << step), trial)
    return code


def noiseless_from(offset, code, first, error):
    """The noiseless search's final codes from step first on."""
    for step in range(first, -1, -1):
        trial = code | (1 << step)
        code = np.where(offset + trial - CENTRE_HALF_ON + error > 0, trial & ~(1 << step), trial)
    return code


def residual_pct(offset, code, corner):
    return np.abs(offset + code - CENTRE_HALF_OFF) * corner.step_pct


def wrong_majority(count, wrong):
    """Probability that more than half of count independent votes go wrong."""
    return stats.binom.sf(count // 2, count, wrong)


def failure_rate(corner, votes, trials=TRIALS, sigma_mv=None, correlation=None, seed=SEED):
    """Monte Carlo failure rate with the worse sign of the static error, its counting uncertainty
    and the rate of failures that end at code 0 or 63."""
    sigma = (corner.sigma_mv if sigma_mv is None else sigma_mv) / corner.step_mv
    correlation = corner.correlation if correlation is None else correlation
    worst = None
    for sign in (1, -1):
        rng = np.random.default_rng([seed, sign + 1])
        offset = rng.normal(0.0, corner.offset_spread, trials)
        code = search(offset, votes, sigma, sign * corner.static_error, rng, correlation)
        failed = residual_pct(offset, code, corner) > LIMIT_PCT
        at_end = failed & ((code == 0) | (code == 2 ** STEPS - 1))
        result = (failed.sum() / trials, math.sqrt(failed.sum()) / trials, at_end.sum() / trials)
        if worst is None or result[0] > worst[0]:
            worst = result
    return worst


def step_bounds(corner, votes, sigma_mv=None):
    """Analytic bound of each step: a wrong majority with every vote at the margin."""
    sigma = corner.sigma_mv if sigma_mv is None else sigma_mv
    wrong = stats.norm.sf(corner.margin_mv / sigma)
    return [float(wrong_majority(count, wrong)) for count in votes]


def first_order_table(corner, sign):
    """Rate that a wrong majority at one step alone causes, for each step and vote count.

    The noiseless search runs over a fine grid of offsets; each step's decision is flipped in
    turn with the rest noiseless, and the chance of that flip is weighted by the offsets' density.
    Returns the table (steps by COUNTS) and the rate that the code's range alone causes.
    """
    spread = corner.offset_spread
    offset = np.arange(-GRID_REACH * spread, GRID_REACH * spread, GRID_STEP)
    weight = stats.norm.pdf(offset, scale=spread) * GRID_STEP
    error = sign * corner.static_error
    sigma = corner.sigma_mv / corner.step_mv

    code = np.full(offset.shape, START_CODE)
    levels, codes_before = [], []
    for step in range(STEPS - 1, -1, -1):
        trial = code | (1 << step)
        level = offset + trial - CENTRE_HALF_ON + error
        levels.append(level)
        codes_before.append(trial)
        code = np.where(level > 0, trial & ~(1 << step), trial)
    noiseless_fails = residual_pct(offset, code, corner) > LIMIT_PCT

    table = np.zeros((STEPS, len(COUNTS)))
    for index, step in enumerate(range(STEPS - 1, -1, -1)):
        flipped = np.where(levels[index] > 0, codes_before[index], codes_before[index] & ~(1 << step))
        code = noiseless_from(offset, flipped, step - 1, error)
        harm = weight * ((residual_pct(offset, code, corner) > LIMIT_PCT) & ~noiseless_fails)
        wrong = stats.norm.sf(np.abs(levels[index]) / sigma)
        for column, count in enumerate(COUNTS):
            table[index, column] = np.sum(harm * wrong_majority(count, wrong))
    return table, float(np.sum(weight * noiseless_fails))


def screened_patterns(corners):
    """Every pattern whose first-order rate stays under the target at every corner, fewest votes first.

    The first-order rate leaves out failures that take two wrong decisions, so it reads below the
    Monte Carlo, and a pattern above the target here would fail there as well.
    """
    bound = np.zeros((len(COUNTS),) * STEPS)
    for corner in corners:
        for sign in (1, -1):
            table, range_rate = first_order_table(corner, sign)
            rate = np.full(bound.shape, range_rate)
            for step in range(STEPS):
                shape = [1] * STEPS
                shape[step] = len(COUNTS)
                rate = rate + table[step].reshape(shape)
            bound = np.maximum(bound, rate)
    patterns = []
    for index in zip(*np.nonzero(bound < TARGET)):
        votes = tuple(COUNTS[column] for column in index)
        patterns.append((sum(votes), float(bound[index]), votes))
    return sorted(patterns)


def passes(results):
    return all(rate + 2 * uncertainty < TARGET for rate, uncertainty, _ in results)


def choose(corners, trials):
    """Fewest votes whose Monte Carlo rate, plus twice its uncertainty, is under the target at every
    corner; among patterns of that total, the one with the lowest rate at its worst corner."""
    screened = screened_patterns(corners)
    for total in sorted({total for total, _, _ in screened}):
        results = {votes: [failure_rate(corner, votes, trials) for corner in corners]
                   for each_total, _, votes in screened if each_total == total}
        passing = [votes for votes, result in results.items() if passes(result)]
        if passing:
            best = min(passing, key=lambda votes: max(rate for rate, _, _ in results[votes]))
            return best, results[best]
    raise ValueError("no pattern of up to 15 votes a step meets the target")


def describe(corners, votes, results, label):
    print(f"votes: {label} {hex_pattern(votes)}, {sum(votes)} votes, from trim[5] to trim[0]")
    for corner, (rate, uncertainty, at_end) in zip(corners, results):
        bounds = step_bounds(corner, votes)
        print(f"votes:   {corner.name}: failure rate {rate:.3g} +- {uncertainty:.2g}, of which "
              f"{at_end:.3g} at the range's end; per-step bound at the margin "
              + ", ".join(f"{bound:.2g}" for bound in bounds))


def parse_overrides(text):
    values = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        values[name.strip()] = float(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="vote counts of the offset-trim search")
    parser.add_argument("--residual-pct", default="",
                        help="worst noiseless residual per corner, for example tt=5.1,slow=4.3,fast=6.0")
    parser.add_argument("--trials", type=int, default=TRIALS)
    arguments = parser.parse_args(argv)
    if arguments.trials < MIN_TRIALS:
        parser.error(f"at least {MIN_TRIALS} trials resolve a rate near {TARGET:g}")

    overrides = parse_overrides(arguments.residual_pct) if arguments.residual_pct else {}
    unknown = set(overrides) - {corner.name for corner in CORNERS}
    if unknown:
        parser.error(f"no corner {', '.join(sorted(unknown))}")
    corners = [dataclasses.replace(corner, residual_pct=overrides.get(corner.name, corner.residual_pct))
               for corner in CORNERS]

    for corner in corners:
        print(f"votes: {corner.name}: signal {corner.signal_mv} mV, step {corner.step_mv} mV "
              f"({corner.step_pct:.2f}%), offset spread {corner.offset_spread:.2f} steps rms, static error "
              f"{corner.static_error:.3f} step, noise {corner.sigma_mv} mV rms, margin "
              f"{corner.margin_mv:.2f} mV ({corner.margin_mv / corner.sigma_mv:.2f} sigma)")

    votes, results = choose(corners, arguments.trials)
    describe(corners, votes, results, "recommended")
    present = tuple(calibration.search_parameters()[1])
    describe(corners, present, [failure_rate(corner, present, arguments.trials) for corner in corners],
             "in rtl/control.sv")

    held = [failure_rate(corner, votes, arguments.trials, corner.held_sigma_mv, 0.0) for corner in corners]
    print("votes: the recommended pattern with the noise of the mixer held, independent votes: "
          + ", ".join(f"{corner.name} {rate:.3g} +- {uncertainty:.2g}"
                      for corner, (rate, uncertainty, _) in zip(corners, held)))

    figures = {"recommended_total": sum(votes)}
    for corner, (rate, uncertainty, at_end) in zip(corners, results):
        figures[f"failure_rate_{corner.name}"] = rate
        figures[f"failure_uncertainty_{corner.name}"] = uncertainty
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"recommended = {hex_pattern(votes)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, waves.MeasurementError) as error:
        print(f"votes: {error}", file=sys.stderr)
        sys.exit(1)
