# ======================================================================
# start.py: LO buffer start-up time to full-swing quad drive
# ======================================================================

import argparse
import sys

import numpy as np

from . import runlog

LO_HZ = 2.30e9


def start_time(time, enable, lo_p, lo_n, supply, frequency=LO_HZ):
    """Time from enable at half supply to the first LO period after the last that misses 0.9 or 0.1 supply."""
    rises = runlog.crossings(time, enable, supply / 2, rising=True)
    if len(rises) == 0:
        raise runlog.MeasureError("enable never rises")
    period = 1 / frequency
    starts = np.arange(rises[0], time[-1] - period + 1e-15, period)
    if len(starts) < 2:
        raise runlog.MeasureError("the run ends within one LO period of enable")
    failing = []
    for index, begin in enumerate(starts):
        inside = (time >= begin) & (time < begin + period)
        if inside.sum() < 8:
            raise runlog.MeasureError("fewer than 8 samples in an LO period")
        full = all(signal[inside].max() > 0.9 * supply and signal[inside].min() < 0.1 * supply for signal in (lo_p, lo_n))
        if not full:
            failing.append(index)
    if failing and failing[-1] == len(starts) - 1:
        return starts[-1] + period - rises[0]
    return (failing[-1] + 1) * period if failing else 0.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.start")
    parser.add_argument("--log")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        time, supply, enable, lo_p, lo_n = runlog.table(text, ["time", "v(vdd)", "v(en)", "v(lo_p)", "v(lo_n)"])
        found = start_time(time, enable, lo_p, lo_n, float(np.median(supply)))
    except runlog.MeasureError as error:
        print(f"measure.start: {error}", file=sys.stderr)
        return 1
    runlog.emit("start_ns", found * 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
