# ======================================================================
# plots.py: datasheet curves from the make main and plots runs
# ======================================================================
#
# Reads the run logs that `make plots` leaves under build/signoff and
# writes the PNG files beside this script. A missing run stops it.

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import runlog, start, wake  # noqa: E402

RUNS = ROOT / "build" / "signoff"
OUT = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def log(run, bench, folder):
    return runlog.read(RUNS / run / "spec" / bench / folder / "run.log")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=80)
    plt.close(figure)


# ----------------------------------------------------------------------
# Gain against vctl
# ----------------------------------------------------------------------

def plot_gain_curve():
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, style in (("tt", "-"), ("ss_hot", "--")):
        for level, label in ((1, "high range"), (0, "low range")):
            text = log("algmix.curves", "gain_curve", f"{corner}_range_high_{level:.1f}")
            vdd = max(runlog.series(text, "vctl"))
            axis.plot(runlog.series(text, "vctl") / vdd, runlog.series(text, "cg_db"), "o" + style,
                      color="tab:blue" if level else "tab:orange", label=f"{label}, {corner}")
    axis.axhline(16, color="tab:red", linestyle=":", label="16 dB")
    axis.set_xlabel("vctl / vdd")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(figure, "gain_vctl.png")


# ----------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------

def plot_compression():
    figure, axis = plt.subplots(figsize=(5, 3))
    for run, corner in (("algmix.main", "tt"), ("algmix.compression", "ff_cold")):
        text = log(run, "compression", corner)
        power = runlog.series(text, "pin")
        gain = 20 * np.log10(runlog.series(text, "vout")) - power
        axis.plot(power, gain - gain[0], "o-", label=corner)
    axis.axhline(-1, color="tab:red", linestyle="--")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain change (dB)")
    axis.set_title("low range, vctl 0")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, "compression.png")


# ----------------------------------------------------------------------
# Input match
# ----------------------------------------------------------------------

def plot_match():
    figure, axis = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        frequency, state_1, state_2 = runlog.table(log("algmix.drive", "match", corner),
                                                   ["frequency", "vdb(s11_1)", "vdb(s11_2)"], analysis="AC Analysis")
        axis.plot(frequency / 1e9, np.maximum(state_1, state_2), label=corner)
    axis.axhline(-8, color="tab:red", linestyle="--", label="-8 dB")
    axis.set_ylim(-25, -5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="center")
    save(figure, "s11.png")


# ----------------------------------------------------------------------
# LO at the quad gates
# ----------------------------------------------------------------------

def plot_lo():
    figure, axes = plt.subplots(1, 3, figsize=(8, 2.8), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss_cold", "ff_hot")):
        time, _, _, lo_p, lo_n = runlog.table(log("algmix.drive", "lo_start", corner),
                                              ["time", "v(vdd)", "v(en)", "v(lo_p)", "v(lo_n)"])
        window = time >= time[-1] - 2 / start.LO_HZ
        shown = (time[window] - time[window][0]) * 1e12
        axis.plot(shown, lo_p[window], label="lo_p")
        axis.plot(shown, lo_n[window], label="lo_n")
        axis.set_title(corner)
        axis.set_xlabel("time (ps)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("gate voltage (V)")
    axes[0].legend(fontsize=7)
    save(figure, "lo_gates.png")


# ----------------------------------------------------------------------
# Wake-up envelope
# ----------------------------------------------------------------------

def plot_wake():
    time, enable, ready, rf_in, if_p, if_n = runlog.table(log("algmix.main", "wake", "tt"),
                                                          ["time", "v(en)", "v(ready)", "v(rf_in)",
                                                           "v(if_p)", "v(if_n)"])
    signal = if_p - if_n
    period = 1 / wake.IF_HZ
    rises = runlog.crossings(time, enable, enable.max() / 2)
    falls = runlog.crossings(time, enable, enable.max() / 2, rising=False)
    figure, axes = plt.subplots(1, len(rises), figsize=(8, 3), sharey=True)
    for number, (axis, rise) in enumerate(zip(np.atleast_1d(axes), rises), 1):
        later = falls[falls > rise]
        stop = later[0] if len(later) else time[-1]
        ends = np.arange(rise + period, stop + 1e-15, period / 4)
        amplitude = np.array([runlog.tone(time, signal, wake.IF_HZ, end - period, end) for end in ends])
        final = runlog.tone(time, signal, wake.IF_HZ, stop - wake.FINAL_WINDOW, stop)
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
    save(figure, "wake_tt.png")


# ----------------------------------------------------------------------
# algmix_iq pulses at the quad gates
# ----------------------------------------------------------------------

def plot_iq_pulses():
    figure, axes = plt.subplots(1, 3, figsize=(8, 2.8), sharey=True)
    gates = ("p0", "p90", "p180", "p270")
    for axis, corner in zip(axes, ("tt", "ss_cold", "ff_hot")):
        time, *levels = runlog.table(log("algmix_iq.pulses", "iq_conversion", corner),
                                     ["time"] + [f"v(xdut.{gate})" for gate in gates],
                                     analysis="Transient Analysis")
        window = time >= time[-1] - 1.5 / start.LO_HZ
        shown = (time[window] - time[window][0]) * 1e12
        for gate, level in zip(gates, levels):
            axis.plot(shown, level[window], label=gate)
        axis.set_title(corner)
        axis.set_xlabel("time (ps)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("gate voltage (V)")
    axes[0].legend(fontsize=7)
    save(figure, "iq_pulses.png")


PLOTS = {
    "gain_curve": plot_gain_curve,
    "compression": plot_compression,
    "match": plot_match,
    "lo": plot_lo,
    "wake": plot_wake,
    "iq_pulses": plot_iq_pulses,
}

if __name__ == "__main__":
    names = sys.argv[1:] or list(PLOTS)
    try:
        for name in names:
            PLOTS[name]()
    except KeyError as error:
        sys.exit(f"plots: no plot {error}")
    except runlog.MeasureError as error:
        sys.exit(f"plots: {error}")
