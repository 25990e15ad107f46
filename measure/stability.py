import numpy as np

from measure import waves

INTEGRATOR_STATES = ("integrate", "reset", "hold")

# The reset switches short the integrator's differential loop, so only there may a loop stay below
# unity; anywhere else that means a lost operating point, which must fail rather than drop the state.
OPEN_LOOPS = {"int_dm_reset"}


def phase_margin(frequency, loop):
    """Phase margin where a negative-feedback loop gain first falls through unity, or None.

    An integrator's loop starts near +90 degrees because its feedback factor rises from zero, so
    the check for positive feedback only refuses a start beyond 100 degrees either way.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 100:
        raise waves.MeasurementError(f"the loop's phase starts at {phase[0]:.0f} deg")
    above = magnitude >= 1
    if not above.any():
        return None
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise waves.MeasurementError("the loop gain stays above 1 to the end of the sweep")
    index = falls[0] + 1
    fraction = (np.log(magnitude[index - 1])) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return 180.0 + crossing


def loop_margin(folder, name):
    data = waves.read(folder / f"stability_{name}.txt")
    loop = waves.column(data, "loop_re") + 1j * waves.column(data, "loop_im")
    margin = phase_margin(waves.column(data, "frequency"), loop)
    text = "no unity crossing" if margin is None else f"{margin:.1f} deg"
    print(f"stability: {name} loop gain {abs(loop[0]):.3g} at {data['frequency'][0]:.3g} Hz, margin {text}")
    if margin is None and name not in OPEN_LOOPS:
        raise waves.MeasurementError(f"the {name} loop gain never crosses unity")
    return margin


def worse(*margins):
    defined = [margin for margin in margins if margin is not None]
    if not defined:
        raise waves.MeasurementError("no state of the loop crosses unity gain")
    return min(defined)


def main():
    folder = waves.run_folder()
    figures = {
        "tia_dm_deg": worse(loop_margin(folder, "tia_dm")),
        "tia_cm_deg": worse(loop_margin(folder, "tia_cm")),
        "int_dm_deg": worse(*(loop_margin(folder, f"int_dm_{state}") for state in INTEGRATOR_STATES)),
        "int_cm_deg": worse(*(loop_margin(folder, f"int_cm_{state}") for state in INTEGRATOR_STATES)),
    }
    levels = waves.read(folder / "stability_op.txt")
    print(f"stability: TIA output common mode {waves.column(levels, 'tia_cm')[0]:.4f} V, "
          f"integrator output common mode {waves.column(levels, 'int_cm')[0]:.4f} V")
    waves.report(figures)
    return 0


if __name__ == "__main__":
    waves.run("stability", main)
