# ======================================================================
# plots.py: datasheet curves from the typical-corner runs
# ======================================================================
#
# Reads the run logs that `make main` leaves under build/signoff and
# writes the PNG files beside this script.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import runlog, wake  # noqa: E402

RUNS = ROOT / "build" / "signoff"
OUT = pathlib.Path(__file__).resolve().parent


def log(bench, corner="tt"):
    return runlog.read(RUNS / f"algmix.sim.{bench}" / "spec" / bench / corner / "run.log")


# ----------------------------------------------------------------------
# Wake-up envelope
# ----------------------------------------------------------------------

def plot_wake():
    time, enable, ready, rf_in, if_p, if_n = runlog.table(log("wake"), ["time", "v(en)", "v(ready)", "v(rf_in)",
                                                                       "v(if_p)", "v(if_n)"])
    signal = if_p - if_n
    period = 1 / wake.IF_HZ
    rises = runlog.crossings(time, enable, enable.max() / 2)
    figure, axes = plt.subplots(1, len(rises), figsize=(8, 3), sharey=True)
    for number, (axis, rise) in enumerate(zip(np.atleast_1d(axes), rises), 1):
        ends = np.arange(rise + period, min(rise + 260e-9, time[-1]), period / 4)
        amplitude = [runlog.tone(time, signal, wake.IF_HZ, end - period, end) for end in ends]
        final = amplitude[-1]
        axis.plot((ends - rise) * 1e9, 20 * np.log10(np.maximum(amplitude, 1e-9) / final), color="tab:blue")
        axis.axhspan(-1, 1, color="tab:green", alpha=0.15)
        ready_time = runlog.crossings(time, ready, ready.max() / 2)
        ready_time = ready_time[ready_time > rise]
        if len(ready_time):
            axis.axvline((ready_time[0] - rise) * 1e9, color="tab:red", linestyle="--", label="ready")
        axis.set_xlabel("time from en (ns)")
        axis.set_title(f"wake {number}")
        axis.set_ylim(-30, 5)
        axis.grid(True, alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("IF amplitude against final (dB)")
    np.atleast_1d(axes)[0].legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "wake_tt.png", dpi=80)


# ----------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------

def plot_compression():
    text = log("compression")
    power = runlog.series(text, "pin")
    output = runlog.series(text, "vout")
    gain = 20 * np.log10(output) - power
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(power, gain - gain[0], "o-")
    axis.axhline(-1, color="tab:red", linestyle="--")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain change (dB)")
    axis.set_title("low range, vctl 0, tt")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "compression_tt.png", dpi=80)


if __name__ == "__main__":
    plot_wake()
    plot_compression()
