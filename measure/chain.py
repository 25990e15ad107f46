import numpy as np

from measure import waves

PATTERN = (1, 0, 1, 1, 1, 0, 0, 1)
SIGNAL_ACTIVE_V = 1e-6


def first_sync(time, sync, vdd):
    edges = waves.crossings(time, sync, vdd / 2, rising=True)
    if edges.size == 0:
        raise waves.MeasurementError("no sync pulse")
    return edges[0]


def calibrated_before_signal(time, cal_done, source, vdd):
    """The search must end before the signal arrives, or it would have trimmed the signal away."""
    done = waves.crossings(time, cal_done, vdd / 2, rising=True)
    if done.size == 0:
        raise waves.MeasurementError("no cal_done")
    active = np.nonzero(np.abs(source) > SIGNAL_ACTIVE_V)[0]
    if active.size == 0:
        raise waves.MeasurementError("the source never carries the signal")
    if done[0] >= time[active[0]]:
        raise waves.MeasurementError(f"cal_done rose at {done[0]:.4g} s, after the signal started at "
                                     f"{time[active[0]]:.4g} s")
    return done[0]


def decisions(time, bit_out, bit_valid, start, vdd):
    """Bits read at the end of each bit_valid pulse after start."""
    valid_edges = waves.crossings(time, bit_valid, vdd / 2, rising=False)
    valid_edges = valid_edges[valid_edges > start]
    bits = waves.sample(time, bit_out, valid_edges) > vdd / 2
    return bits.astype(int)


def bit_errors(read, expected=PATTERN):
    read = list(read)[: len(expected)]
    wrong = sum(1 for got, want in zip(read, expected) if got != want)
    return wrong + len(expected) - len(read)


def main():
    data = waves.read(waves.run_folder() / "chain.txt")
    time = waves.column(data, "time")
    vdd = float(np.median(waves.column(data, "vdd_die")))
    start = first_sync(time, waves.column(data, "sync"), vdd)
    calibrated_before_signal(time, waves.column(data, "cal_done"), waves.column(data, "source"), vdd)
    bits = decisions(time, waves.column(data, "bit_out"), waves.column(data, "bit_valid"), start, vdd)
    figures = {"bit_errors": bit_errors(bits)}

    # reset leftover of the pattern bits
    strobe_edges = waves.crossings(time, waves.column(data, "cmp_clk"), vdd / 2, rising=True)
    strobe_edges = strobe_edges[strobe_edges > start]
    count = min(len(strobe_edges), len(PATTERN))
    if count:
        reset_end = waves.crossings(time, waves.column(data, "int_rst"), vdd / 2, rising=False)
        reset_end = reset_end[reset_end > strobe_edges[0]][:count]
        leftover = waves.sample(time, waves.column(data, "int_diff"), reset_end - 0.2e-9)
        figures["reset_leftover_mv"] = 1e3 * float(np.max(np.abs(leftover)))
    print("chain: decided " + "".join(str(bit) for bit in bits) + " after sync, expected "
          + "".join(str(bit) for bit in PATTERN))
    waves.report(figures)
    return 0


if __name__ == "__main__":
    waves.run("chain", main)
