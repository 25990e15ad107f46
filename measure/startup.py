import numpy as np

from measure import waves

RAMP_END_SHARE = 0.99
CURRENTS = ("ib_tia", "ib_int", "iref_trim")
COMMON_MODES = ("tia_cm", "int_cm")
CURRENT_TOLERANCE = 0.05
COMMON_MODE_TOLERANCE_V = 20e-3
END_WINDOW_S = 5e-6
DAC_UNITS = 63.5
# A trim DAC without its reference passes only leakage, far below a unit's 3 nA.
MIN_UNIT_CURRENT = 0.5e-9


def ramp_end(time, vdd):
    """First instant the supply reaches 99% of its final value.

    vcm1 and vcm2 are shares of vdd by design, so they follow a slow ramp and settling counts from
    the ramp's end.
    """
    index = np.nonzero(vdd >= RAMP_END_SHARE * vdd[-1])[0]
    if index.size == 0:
        raise waves.MeasurementError("the supply never reaches its final value")
    return time[index[0]]


def last_excursion(time, values, tolerance):
    """Last instant values lie outside tolerance of their final value."""
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    tail = time >= time[-1] - END_WINDOW_S
    if np.ptp(values[tail]) > tolerance / 2:
        raise waves.MeasurementError("a signal still drifts at the end of the run")
    return time[outside[-1]] if outside.size else time[0]


def settle_time(data):
    time = waves.column(data, "time")
    start = ramp_end(time, waves.column(data, "vdd_die"))
    latest = start
    for name in CURRENTS:
        values = waves.column(data, name)
        latest = max(latest, last_excursion(time, values, CURRENT_TOLERANCE * abs(values[-1])))
    for name in COMMON_MODES:
        latest = max(latest, last_excursion(time, waves.column(data, name), COMMON_MODE_TOLERANCE_V))
    return latest - start


def unit_current(data):
    """One unit source of the trim DAC.

    Every unit feeds either output whatever the code, so the two outputs carry 63.5 units together.
    """
    unit = (waves.column(data, "trim_up") + waves.column(data, "trim_down")) / DAC_UNITS
    if not np.all(np.isfinite(unit)):
        raise waves.MeasurementError("the trim DAC's output currents hold values that are not numbers")
    if unit[-1] < MIN_UNIT_CURRENT:
        raise waves.MeasurementError(f"the trim DAC's unit current ends at {1e9 * unit[-1]:.3g} nA")
    return unit


def unit_settle_time(data):
    time = waves.column(data, "time")
    start = ramp_end(time, waves.column(data, "vdd_die"))
    unit = unit_current(data)
    return max(start, last_excursion(time, unit, CURRENT_TOLERANCE * unit[-1])) - start


def latest_settle_time(data):
    """Settling of whichever comes last, the bias references or the trim DAC's unit current."""
    return max(settle_time(data), unit_settle_time(data))


def main():
    folder = waves.run_folder()
    settles = {}
    units = {}
    for ramp in ("1us", "100us"):
        data = waves.read(folder / f"startup_{ramp}.txt")
        settles[ramp] = latest_settle_time(data)
        units[ramp] = unit_settle_time(data)
        unit = unit_current(data)
        print(f"startup: {ramp} ramp settles {1e6 * settles[ramp]:.3f} us after the ramp ends, "
              f"the trim unit current {1e6 * units[ramp]:.3f} us, "
              f"vcm1 {waves.column(data, 'vcm1')[-1]:.4f} V, vg {waves.column(data, 'vg')[-1]:.4f} V, "
              f"trim unit {1e9 * unit[-1]:.3f} nA")
    waves.report({
        "settle_us": 1e6 * max(settles.values()),
        "unit_settle_us": 1e6 * max(units.values()),
        "unit_na": 1e9 * float(unit[-1]),
        "vcm1_v": float(waves.column(data, "vcm1")[-1]),
        "vg_v": float(waves.column(data, "vg")[-1]),
    })
    return 0


if __name__ == "__main__":
    waves.run("startup", main)
