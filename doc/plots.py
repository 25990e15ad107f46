import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from measure import waves  # noqa: E402

OUTPUT = pathlib.Path(__file__).resolve().parent / "plots"


def chain(folder):
    data = waves.read(folder / "chain" / "tt" / "chain.txt")
    time = data["time"] * 1e6
    sync = waves.crossings(time, data["sync"], np.median(data["vdd_die"]) / 2, rising=True)
    shown = time > sync[0] - 0.6
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    axes[0].plot(time[shown], 1e3 * data["int_diff"][shown], linewidth=0.7)
    axes[0].set_ylabel("integrator (mV)")
    axes[1].plot(time[shown], data["bit_out"][shown], label="bit_out", linewidth=0.8)
    axes[1].plot(time[shown], data["bit_valid"][shown], label="bit_valid", linewidth=0.6)
    axes[1].plot(time[shown], data["sync"][shown], label="sync", linewidth=0.6)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[0].set_title("chain at tt: a misframed 0, sync, then 10111001", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT / "chain_tt.png", dpi=110)


def stability(folder):
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for name in ("tia_dm", "tia_cm", "int_dm_integrate", "int_dm_hold", "int_cm_integrate", "int_cm_reset",
                 "int_cm_hold"):
        data = waves.read(folder / "stability" / "tt" / f"stability_{name}.txt")
        loop = data["loop_re"] + 1j * data["loop_im"]
        axes[0].semilogx(data["frequency"], 20 * np.log10(np.abs(loop)), label=name, linewidth=0.8)
        axes[1].semilogx(data["frequency"], np.degrees(np.unwrap(np.angle(loop))), linewidth=0.8)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].legend(fontsize=7)
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].set_title("loop gains at tt, Middlebrook double injection", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT / "stability_tt.png", dpi=110)


def main():
    folder = pathlib.Path(sys.argv[1])
    OUTPUT.mkdir(exist_ok=True)
    chain(folder)
    stability(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
