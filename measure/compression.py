# ======================================================================
# compression.py: 1 dB compression point from stepped tones
# ======================================================================

import argparse
import sys

import numpy as np

from . import runlog


def compression_point(level_db, gain_db, drop_db=1.0):
    """Input level where the gain has fallen drop_db below the first step's."""
    level_db, gain_db = np.asarray(level_db, float), np.asarray(gain_db, float)
    if len(level_db) != len(gain_db) or len(level_db) < 2:
        raise runlog.MeasureError("need two or more steps of level and gain")
    if np.any(np.diff(level_db) <= 0):
        raise runlog.MeasureError("input steps must rise")
    if not np.all(np.isfinite(gain_db)):
        raise runlog.MeasureError("a step has no finite gain")
    drop = gain_db - gain_db[0]
    for step in range(1, len(drop)):
        if drop[step] <= -drop_db:
            fraction = (-drop_db - drop[step - 1]) / (drop[step] - drop[step - 1])
            return level_db[step - 1] + fraction * (level_db[step] - level_db[step - 1])
    raise runlog.MeasureError(f"the gain never fell by {drop_db} dB (least drop {drop.min():.2f} dB)")


def output_point(level_db, gain_db, drop_db=1.0):
    """Output level at the compression point, in the units of the input plus the gain."""
    return compression_point(level_db, gain_db, drop_db) + np.asarray(gain_db, float)[0] - drop_db


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.compression")
    parser.add_argument("figure")
    parser.add_argument("input", help="prefix of the input steps (volts, or dBm with --input-dbm)")
    parser.add_argument("output", help="prefix of the output amplitudes (volts)")
    parser.add_argument("--input-dbm", action="store_true")
    parser.add_argument("--output-figure", help="also print the output amplitude (volts) at the point")
    parser.add_argument("--log")
    options = parser.parse_args(argv)
    try:
        text = runlog.read(options.log)
        level = runlog.series(text, options.input)
        output = runlog.series(text, options.output)
        if len(level) != len(output):
            raise runlog.MeasureError(f"{len(level)} input steps against {len(output)} outputs")
        if np.any(output <= 0) or (not options.input_dbm and np.any(level <= 0)):
            raise runlog.MeasureError("amplitudes must be positive")
        level_db = level if options.input_dbm else 20 * np.log10(level)
        gain_db = 20 * np.log10(output) - (level if options.input_dbm else 20 * np.log10(level))
        point = compression_point(level_db, gain_db)
        output_db = output_point(level_db, gain_db)
    except runlog.MeasureError as error:
        print(f"measure.compression: {error}", file=sys.stderr)
        return 1
    runlog.emit(options.figure, point if options.input_dbm else 10 ** (point / 20))
    if options.output_figure:
        runlog.emit(options.output_figure, 10 ** (output_db / 20))
    return 0


if __name__ == "__main__":
    sys.exit(main())
