# ======================================================================
# wake.py: settling of the conversion gain after enable
# ======================================================================

import argparse
import sys

import numpy as np

from . import runlog

IF_HZ = 140e6
RF_HZ = 2.44e9
# three IF periods and 52 RF periods, so each tone is read over whole periods
FINAL_WINDOW = 3 / IF_HZ
RF_WINDOW = 52 / RF_HZ
BAND_DB = 1.0


def settle_time(time, signal, start, stop, band_db=BAND_DB, frequency=IF_HZ):
    """End of the first one-period window from which the IF amplitude stays within band of its final value."""
    period = 1 / frequency
    final = runlog.tone(time, signal, frequency, stop - FINAL_WINDOW, stop)
    if final <= 0:
        raise runlog.MeasureError("no IF tone at the end of the wake")
    ends = np.arange(start + period, stop + 1e-15, period / 4)
    inside = np.array([abs(20 * np.log10(max(runlog.tone(time, signal, frequency, end - period, end), 1e-30) / final)) <= band_db
                       for end in ends])
    if not inside[-1]:
        raise runlog.MeasureError("the IF amplitude has not settled by the end of the wake")
    outside = np.nonzero(~inside)[0]
    return ends[outside[-1] + 1] if len(outside) else ends[0]


def wakes(time, enable, ready, rf_in, if_out, threshold):
    """Per wake: enable time, settle time, ready time and final gain in dB."""
    rises = runlog.crossings(time, enable, threshold, rising=True)
    falls = runlog.crossings(time, enable, threshold, rising=False)
    if len(rises) == 0:
        raise runlog.MeasureError("enable never rises")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        stop = later[0] if len(later) else time[-1]
        if stop - rise < FINAL_WINDOW + 1 / IF_HZ:
            raise runlog.MeasureError(f"the wake at {rise * 1e9:.1f} ns is too short to settle")
        settled = settle_time(time, if_out, rise, stop)
        ready_rises = runlog.crossings(time, ready, threshold, rising=True)
        ready_rises = ready_rises[(ready_rises > rise) & (ready_rises < stop)]
        if len(ready_rises) == 0:
            raise runlog.MeasureError(f"ready never rises in the wake at {rise * 1e9:.1f} ns")
        gain = (runlog.tone(time, if_out, IF_HZ, stop - FINAL_WINDOW, stop)
                / runlog.tone(time, rf_in, RF_HZ, stop - RF_WINDOW, stop))
        found.append((rise, settled, ready_rises[0], 20 * np.log10(gain)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.wake")
    parser.add_argument("--log")
    parser.add_argument("--output", action="append",
                        help="differential IF output, read as v(NAME_p) and v(NAME_n); the slowest counts (default if)")
    options = parser.parse_args(argv)
    outputs = options.output or ["if"]
    try:
        text = runlog.read(options.log)
        columns = ["time", "v(en)", "v(ready)", "v(rf_in)"]
        for output in outputs:
            columns += [f"v({output}_p)", f"v({output}_n)"]
        time, enable, ready, rf_in, *sides = runlog.table(text, columns)
        found = []
        for index in range(len(outputs)):
            if_out = sides[2 * index] - sides[2 * index + 1]
            found += wakes(time, enable, ready, rf_in, if_out, threshold=enable.max() / 2)
    except runlog.MeasureError as error:
        print(f"measure.wake: {error}", file=sys.stderr)
        return 1
    count = len(found) // len(outputs)
    for number in range(count):
        slowest = max(found[number::count], key=lambda wake: wake[1] - wake[0])
        runlog.emit(f"wake{number + 1}_ns", (slowest[1] - slowest[0]) * 1e9)
    runlog.emit("wake_ns", max((settled - rise) * 1e9 for rise, settled, _, _ in found))
    runlog.emit("ready_margin_ns", min((ready_time - settled) * 1e9 for _, settled, ready_time, _ in found))
    runlog.emit("cg_final_db", min(gain for *_, gain in found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
