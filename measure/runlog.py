# ======================================================================
# runlog.py: read measures and printed tables from ngspice logs
# ======================================================================

import os
import pathlib
import re

import numpy as np
from scipy.interpolate import CubicSpline

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(Exception):
    """A log that lacks, or garbles, what a figure needs."""


def read(path=None):
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set and no log was given")
        path = pathlib.Path(folder) / "run.log"
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no log at {path}")
    return path.read_text(errors="replace")


def measures(text):
    """Every 'name = number' line, last value of each name."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(value)
    return found


def series(text, prefix):
    """Values prefix_1, prefix_2, ... in step order, with no gap."""
    found = measures(text)
    steps = sorted(int(name[len(prefix) + 1:]) for name in found if re.fullmatch(rf"{prefix}_\d+", name))
    if not steps:
        raise MeasureError(f"no {prefix}_N values in the log")
    if steps != list(range(1, len(steps) + 1)):
        raise MeasureError(f"{prefix} steps are not 1..N: {steps}")
    return np.array([found[f"{prefix}_{step}"] for step in steps])


TITLES = ("Transient Analysis", "AC Analysis", "DC transfer characteristic", "Noise Spectral Density Curves")


def table(text, columns, analysis=None, min_rows=2):
    """Columns of a .print table, joined by index across page breaks and column splits.

    With analysis (one of TITLES), only the tables printed under that title are read.
    """
    wanted = [column.lower() for column in columns]
    rows, header, title = {}, None, None
    for line in text.splitlines():
        words = line.split()
        found = [name for name in TITLES if name in line]
        if found:
            title, header = found[0], None
            continue
        if words and words[0] == "Index":
            header = [word.lower() for word in words[1:]] if analysis in (None, title) else None
            continue
        if header is None or not words or not re.fullmatch(r"\d+", words[0]):
            continue
        if len(words) != len(header) + 1:
            raise MeasureError(f"table row with {len(words) - 1} values under {len(header)} columns")
        try:
            values = dict(zip(header, map(float, words[1:])))
        except ValueError as error:
            raise MeasureError(f"unreadable table row: {line.strip()}") from error
        rows.setdefault(int(words[0]), {}).update(values)
    if len(rows) < min_rows:
        raise MeasureError(f"no printed table with columns {', '.join(columns)}")
    missing = [column for column in wanted if any(column not in row for row in rows.values())]
    if missing:
        raise MeasureError(f"table has no column {missing[0]} in every row")
    data = np.array([[rows[index][column] for column in wanted] for index in sorted(rows)])
    # ngspice can print a step's end twice, so a time equal to the one before is dropped
    if len(data) > 1:
        step = np.diff(data[:, 0])
        if np.any(step < 0):
            raise MeasureError("table times do not rise with the index")
        data = data[np.concatenate(([True], step > 0))]
    return [data[:, index] for index in range(len(wanted))]


def tone(time, signal, frequency, start, stop):
    """Peak amplitude of one tone over [start, stop], by I/Q integration."""
    if stop <= start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    near = slice(max(inside[0] - 2, 0), min(inside[-1] + 3, len(time))) if len(inside) else slice(0, len(time))
    grid = np.linspace(start, stop, max(64, int((stop - start) * frequency * 64)) + 1)
    # a spline keeps a 20-point-per-period tone within 0.01 dB, where straight lines lose 0.07 dB
    values = CubicSpline(time[near], signal[near])(grid)
    phase = 2 * np.pi * frequency * grid
    in_phase = np.trapezoid(values * np.cos(phase), grid)
    quadrature = np.trapezoid(values * np.sin(phase), grid)
    return 2 / (stop - start) * np.hypot(in_phase, quadrature)


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level in one direction."""
    above = signal > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def emit(name, value):
    print(f"{name} = {value:.6g}")
