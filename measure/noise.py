import math
import os

import numpy as np

from measure import waves

BOLTZMANN = 1.380649e-23
WINDOW_S = 450e-9
BIT_S = 500e-9
LO_HZ = 20e6
RIN_OHM = 20e3
CINT_F = 0.2e-12
STATES = ("cal", "run")

# the grid resolves the window's ripple with 40 points a period
POINTS_PER_RIPPLE = 40
LOG_POINTS = 4000

# The poly resistors must make noise: one RIN's share of the output at 1 MHz lies within a factor
# of two of its thermal voltage 4kTR through the simulated transfer from the TIA output.
RESISTOR_CHECK_HZ = 1e6
RESISTOR_TOLERANCE = 2.0

# Comparator integration phase, read from a transient of the comparator at tt with its inputs at
# the integrator's 0.40 V output common mode: each input device carries about 30 uA at a gm/ID of
# 5.8 per volt while its drain node of about 3.0 fF rises by 0.48 V before the latch's PMOS conducts.
COMPARATOR_GM_PER_A = 5.8
COMPARATOR_DRAIN_F = 3.0e-15
COMPARATOR_SWING_V = 0.48
COMPARATOR_GAMMA = 1.0


def spectrum(path, columns):
    """Named columns of a wrdata spectrum, checked to be numbers, with frequencies rising from above zero."""
    data = waves.read(path)
    frequency = waves.column(data, "frequency")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise waves.MeasurementError(f"{path}: the frequencies do not rise from above zero")
    result = {"frequency": frequency}
    for name in columns:
        values = waves.column(data, name)
        if not np.all(np.isfinite(values)):
            raise waves.MeasurementError(f"{path}: {name} holds values that are not numbers")
        result[name] = values
    return result


def dense_grid(low, high, window=WINDOW_S):
    """Logarithmic up to 1/window, then linear and fine enough for the window's ripple."""
    corner = min(1 / window, high)
    grid = np.geomspace(low, corner, LOG_POINTS)
    if high > corner:
        grid = np.concatenate([grid, np.arange(corner, high, 1 / (POINTS_PER_RIPPLE * window))[1:], [high]])
    return grid


def interpolate(frequency, psd, grid):
    """Straight lines on log-log axes; a zero stays zero."""
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, floor))))


def window_covariance(frequency, psd, lag=0.0, decay=1.0, window=WINDOW_S):
    """Covariance of two end-of-window voltages lag apart, from the integrator's output density.

    A window that starts from reset weights the output density by |1 - x exp(-j 2 pi f T)|^2, with
    x = exp(-T / tau) for an integrator that leaks with time constant tau, and two windows lag apart
    add the factor cos(2 pi f lag). With x = 1 the weight is 4 sin^2(pi f T), the variance of the
    difference of a free-running ideal integrator's output across the window.
    """
    if np.any(psd < 0):
        raise waves.MeasurementError("a spectral density is negative")
    grid = dense_grid(frequency[0], frequency[-1], window)
    phase = 2 * np.pi * grid
    weight = (1 - 2 * decay * np.cos(phase * window) + decay ** 2) * np.cos(phase * lag)
    return np.trapezoid(interpolate(frequency, psd, grid) * weight, grid)


def chopped_level(frequency, psd, lo=LO_HZ):
    """Baseband density of a spectrum folded by a square-wave mixer.

    The odd harmonics k of the square wave carry 8 / (pi k)^2 of the density at k lo to dc, and
    these shares add to one, so a white spectrum keeps its level and flicker is moved away.
    """
    harmonics = np.arange(1, int(frequency[-1] / lo) + 1, 2)
    if harmonics.size == 0:
        raise waves.MeasurementError(f"the spectrum stops below the mixer's {lo / 1e6:.0f} MHz")
    shares = 8 / (np.pi * harmonics) ** 2
    return float(np.sum(shares * np.interp(harmonics * lo, frequency, psd)))


def comparator_sigma(temperature):
    """Input-referred rms of the StrongARM comparator from its integration phase.

    Each input device's channel noise 4kT gamma gm charges its drain node for t = C V / I, so the
    input-referred variance is 4kT gamma / (gm t) = 4kT gamma / ((gm/ID) C V).
    """
    return math.sqrt(4 * BOLTZMANN * temperature * COMPARATOR_GAMMA
                     / (COMPARATOR_GM_PER_A * COMPARATOR_DRAIN_F * COMPARATOR_SWING_V))


def resistor_ratio(frequency, rin_psd, gain, temperature):
    """One RIN's output density at the check frequency against its thermal voltage through the transfer."""
    if not frequency[0] <= RESISTOR_CHECK_HZ <= frequency[-1]:
        raise waves.MeasurementError(f"the spectrum does not reach {RESISTOR_CHECK_HZ:.3g} Hz")
    simulated = np.interp(RESISTOR_CHECK_HZ, frequency, rin_psd)
    expected = 4 * BOLTZMANN * temperature * RIN_OHM * np.interp(RESISTOR_CHECK_HZ, frequency, gain)
    return simulated / expected


def leak_time(transfer):
    """Time constant of the integrator's leak, from the -3 dB point of the transfer from the TIA output."""
    frequency = transfer["frequency"]
    magnitude = np.hypot(transfer["transfer_re"], transfer["transfer_im"])
    below = np.nonzero(magnitude < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise waves.MeasurementError("the integrator's transfer has no -3 dB point inside the sweep")
    index = below[0]
    level = np.log(magnitude[0] / math.sqrt(2))
    fraction = (level - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    corner = math.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1]))
    return 1 / (2 * math.pi * corner)


def state_figures(folder, state, transfer, temperature):
    data = spectrum(folder / f"noise_{state}.txt", ("psd", "tia_psd", "rin_psd"))
    frequency = data["frequency"]
    if frequency.size != transfer["frequency"].size or not np.allclose(frequency, transfer["frequency"]):
        raise waves.MeasurementError(f"noise_{state}.txt and noise_transfer.txt have different frequencies")

    gain = transfer["transfer_re"] ** 2 + transfer["transfer_im"] ** 2
    ratio = resistor_ratio(frequency, data["rin_psd"], gain, temperature)
    if not 1 / RESISTOR_TOLERANCE <= ratio <= RESISTOR_TOLERANCE:
        raise waves.MeasurementError(f"{state}: RIN's noise is {ratio:.3g} times its thermal noise, "
                                     "so the poly resistors' noise is missing or wrong")

    # the front end's share passes the transfer from the TIA output; chopping replaces it by its fold
    front = data["tia_psd"] * gain
    chopped = np.maximum(data["psd"] - front, 0) + chopped_level(frequency, data["tia_psd"]) * gain

    decay = math.exp(-WINDOW_S / leak_time(transfer))
    comparator = comparator_sigma(temperature) ** 2
    stationary = window_covariance(frequency, data["psd"])
    reset = window_covariance(frequency, data["psd"], decay=decay)
    realistic = window_covariance(frequency, chopped, decay=decay)
    return {
        f"sigma_{state}_mv": 1e3 * math.sqrt(stationary),
        f"sigma_{state}_reset_mv": 1e3 * math.sqrt(reset),
        f"sigma_{state}_chopped_mv": 1e3 * math.sqrt(realistic),
        f"sigma_{state}_total_mv": 1e3 * math.sqrt(stationary + comparator),
        f"sigma_{state}_reset_total_mv": 1e3 * math.sqrt(reset + comparator),
        f"sigma_{state}_chopped_total_mv": 1e3 * math.sqrt(realistic + comparator),
        f"vote_correlation_{state}_reset": (window_covariance(frequency, data["psd"], BIT_S, decay)
                                            / (reset + comparator)),
        f"vote_correlation_{state}_chopped": (window_covariance(frequency, chopped, BIT_S, decay)
                                              / (realistic + comparator)),
        f"tia_floor_{state}_nv": 1e9 * math.sqrt(np.interp(LO_HZ, frequency, data["tia_psd"])),
        f"rin_ratio_{state}": ratio,
    }


def main():
    folder = waves.run_folder()
    temperature_text = os.environ.get("SIGNOFF_TEMP")
    if temperature_text is None:
        raise waves.MeasurementError("SIGNOFF_TEMP is not set")
    temperature = float(temperature_text) + 273.15

    transfer = spectrum(folder / "noise_transfer.txt", ("transfer_re", "transfer_im"))
    figures = {}
    for state in STATES:
        figures.update(state_figures(folder, state, transfer, temperature))
    figures["comparator_mv"] = 1e3 * comparator_sigma(temperature)
    figures["leak_tau_us"] = 1e6 * leak_time(transfer)

    print("noise: sigma_STATE_mv weights the output density by 4 sin^2(pi f T), as for a free-running "
          "ideal integrator. The integrator leaks with leak_tau_us and starts each window from reset, "
          "so this weight drops low-frequency noise that the real window keeps, and overstates the "
          "variance of white noise by 2 / (1 + exp(-T/tau)). The reset figures weight by |1 - exp(-T/tau) exp(-j 2 pi f T)|^2 "
          "for a one-pole leak, an estimate.")
    print("noise: the mixer is held in one phase, so every figure but the chopped ones counts the front "
          "end's flicker noise unchopped, an overstatement. The chopped figures replace the front "
          "end's density by its fold through the 20 MHz square wave, an estimate.")
    print("noise: the comparator is idle in .noise. comparator_mv is an estimate of its integration "
          "phase from the input pair's gm/ID, its drain capacitance and the drain swing, and the total "
          "figures add it in quadrature. The latch's own noise is left out.")
    print("noise: left out as well are the reset switches' kT/C, the 50 ns hold before the strobe and "
          "the logic's supply noise.")
    waves.report(figures)
    return 0


if __name__ == "__main__":
    waves.run("noise", main)
