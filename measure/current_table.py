# ======================================================================
# current_table.py: core DC path loads against derated limits
# ======================================================================
#
# The layout log gives each DC element as drawn (dc lines of
# layout/algmix_core.tcl) and the core_currents log the held currents
# at ff_hot. Each element carries its path's current over its sites.

import argparse
import math
import re
import sys

from . import runlog

# Technology LEF average limits at 90 C, derated by 0.56 for 105 C
DERATE = 0.56
PER_UM = {"m1": 2.8, "m2": 2.8, "m3": 6.8, "m4": 6.8}
PER_CUT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48, "via4": 2.49}

# Path of the layout log against the core_currents measure (mA)
CURRENT = {
    "rf_in_cg":    "held_rf_in_cg_ma",
    "node_a_cg":   "held_rf_in_cg_ma",
    "quad_unit":   "held_unit_ma",
    "mix_p":       "held_mix_p_ma",
    "mix_n":       "held_mix_n_ma",
    "node_a_quad": "held_node_a_quad_ma",
    "node_b_quad": "held_node_b_quad_ma",
    "vss_cs":      "held_vss_cs_ma",
    "node_b_cs":   "held_vss_cs_ma",
}

DC_LINE = re.compile(
    r"^dc\s+(\w+)\s+(.+?)\s+(m\d|mcon|via\d?)\s+(" + runlog.NUMBER + r")\s+(um|cuts?)\s+("
    + runlog.NUMBER + r")\s*$")
HEADER = re.compile(r"^dc\s+path\s+element\s+layer\s+narrowest\s+sites\s*$")


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def elements(text):
    """(path, element, layer, size, unit, sites) of every dc line."""
    found = []
    for line in text.splitlines():
        if not line.startswith("dc ") or HEADER.match(line):
            continue
        match = DC_LINE.match(line)
        if not match:
            raise runlog.MeasureError(f"unread dc line: {line!r}")
        path, element, layer, size, unit, sites = match.groups()
        size, sites = float(size), float(sites)
        if size <= 0 or sites <= 0:
            raise runlog.MeasureError(f"dc line with no size or sites: {line!r}")
        if (unit == "um") != (layer in PER_UM):
            raise runlog.MeasureError(f"dc line with {unit} on {layer}: {line!r}")
        found.append((path, element, layer, size, unit, sites))
    if not found:
        raise runlog.MeasureError("no dc lines in the layout log")
    return found


def limit(layer, size):
    """Derated limit in mA of a width (um) or a cut count."""
    if layer in PER_UM:
        return DERATE * PER_UM[layer] * size
    if layer in PER_CUT:
        return DERATE * PER_CUT[layer] * size
    raise runlog.MeasureError(f"no current limit for layer {layer}")


def loads(layout_text, currents_text):
    """Rows of (path, element, layer, size, unit, sites, mA, load)."""
    measured = runlog.measures(currents_text)
    rows = []
    for path, element, layer, size, unit, sites in elements(layout_text):
        if path not in CURRENT:
            raise runlog.MeasureError(f"no current known for path {path}")
        name = CURRENT[path]
        if name not in measured:
            raise runlog.MeasureError(f"{name} is missing from the core_currents log")
        current = measured[name] / sites
        load = current / limit(layer, size)
        if not math.isfinite(load) or current <= 0:
            raise runlog.MeasureError(f"no load for {path} {element} {layer}")
        rows.append((path, element, layer, size, unit, sites, current, load))
    return rows


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def drawn(size, unit):
    if unit == "um":
        return f"{size:.2f} um"
    count = int(round(size))
    return f"{count} cut" if count == 1 else f"{count} cuts"


def table(rows):
    """reStructuredText table, worst element named under it."""
    head = ("Path", "Element", "Layer", "Drawn", "Sites", "mA", "Load")
    cells = [(path, element, layer, drawn(size, unit), f"{sites:g}", f"{current:.3f}", f"{100 * load:.0f}%")
             for path, element, layer, size, unit, sites, current, load in rows]
    widths = [max(len(row[column]) for row in cells + [head]) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells]
    lines.append(rule)
    worst = max(rows, key=lambda row: row[7])
    lines.append("")
    lines.append(f"worst {worst[0]} {worst[1]} {worst[2]} {100 * worst[7]:.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.current_table")
    parser.add_argument("layout_log", help="build/layout/algmix_core.log")
    parser.add_argument("currents_log", help="run.log of core_currents at ff_hot")
    args = parser.parse_args(argv)
    try:
        rows = loads(runlog.read(args.layout_log), runlog.read(args.currents_log))
    except runlog.MeasureError as error:
        print(f"measure.current_table: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
