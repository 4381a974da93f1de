# ======================================================================
# wire_resistance.py: wire resistance of the extracted core paths
# ======================================================================

import argparse
import math
import pathlib
import sys

import numpy as np

from . import runlog

SUBCKT = "algmix_core"
QUAD_LENGTH = 0.18


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def net_of(node):
    """Net of an extracted node: the name ahead of '__', or the whole port name."""
    return node.partition("__")[0]


def core_lines(text):
    """Lines of the algmix_core subcircuit, lower case, continuations joined."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", SUBCKT]]
    if len(starts) != 1:
        raise runlog.MeasureError(f"{len(starts)} {SUBCKT} subcircuits in the netlist, not 1")
    body = lines[starts[0] + 1:]
    ends = [index for index, line in enumerate(body) if line.split()[0] == ".ends"]
    if not ends:
        raise runlog.MeasureError(f"{SUBCKT} has no .ends")
    return body[:ends[0]]


def resistor(words):
    """(node, node, ohms) of one R line."""
    try:
        ohms = float(words[3])
    except (IndexError, ValueError):
        raise runlog.MeasureError(f"unreadable resistor: {' '.join(words)}") from None
    if not (ohms > 0 and math.isfinite(ohms)):
        raise runlog.MeasureError(f"resistor of {ohms} ohm: {' '.join(words)}")
    return words[1], words[2], ohms


def device(words):
    """(model, nodes, parameters) of one X line."""
    fixed = [word for word in words[1:] if "=" not in word]
    if len(fixed) < 3:
        raise runlog.MeasureError(f"unreadable device: {' '.join(words)}")
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return fixed[-1], fixed[:-1], parameters


def read_core(text):
    """Wire resistors, nfets (drain, gate, source, l) and MIM terminal pairs of the core."""
    resistors, nfets, mims = [], [], []
    for line in core_lines(text):
        words = line.split()
        if words[0][0] == "r":
            resistors.append(resistor(words))
        elif words[0][0] == "x":
            model, nodes, parameters = device(words)
            if "nfet" in model:
                if len(nodes) != 4:
                    raise runlog.MeasureError(f"nfet without 4 terminals: {line}")
                try:
                    length = float(parameters["l"])
                except (KeyError, ValueError):
                    raise runlog.MeasureError(f"nfet without a readable l: {line}") from None
                nfets.append((nodes[0], nodes[1], nodes[2], length))
            elif "cap_mim" in model:
                if len(nodes) != 2:
                    raise runlog.MeasureError(f"MIM without 2 terminals: {line}")
                mims.append(tuple(nodes))
    if not resistors:
        raise runlog.MeasureError(f"{SUBCKT} holds no wire resistors, so it was not extracted with resistance")
    return resistors, nfets, mims


# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------

def role(nfet):
    """cg, cs or quad from the gate net and length, None for dummies."""
    gate, length = net_of(nfet[1]), nfet[3]
    if gate == "vb_cg":
        return "cg"
    if gate == "cs_gate":
        return "cs"
    if gate in ("lo_p", "lo_n") and abs(length - QUAD_LENGTH) < 1e-6:
        return "quad"
    return None


def plate(mims, net, other):
    """The net's terminal of the one MIM between net and other."""
    found = [node for pair in mims if sorted(map(net_of, pair)) == sorted((net, other))
             for node in pair if net_of(node) == net]
    if len(found) != 1:
        raise runlog.MeasureError(f"{len(found)} MIMs between {net} and {other}, not 1")
    return {found[0]}


def paths(nfets, mims):
    """Per path name: (net, source nodes, sink nodes)."""
    groups = {"cg": [], "cs": [], "quad": []}
    for nfet in nfets:
        if role(nfet):
            groups[role(nfet)].append(nfet)

    def gates(group, net):
        return {nfet[1] for nfet in groups[group] if net_of(nfet[1]) == net}

    # Extraction draws drain and source in either order, so both channel
    # terminals are taken by their net rather than by position.
    def channels(group, net):
        return {node for nfet in groups[group] for node in (nfet[0], nfet[2]) if net_of(node) == net}

    return {
        "cs_gate":     ("cs_gate", plate(mims, "cs_gate", "rf_in"), gates("cs", "cs_gate")),
        "vb_cg":       ("vb_cg",   plate(mims, "vb_cg", "vss"),     gates("cg", "vb_cg")),
        "vss_cs":      ("vss",     {"vss"},                         channels("cs", "vss")),
        "rf_in":       ("rf_in",   {"rf_in"},                       channels("cg", "rf_in")),
        "node_a_cg":   ("node_a",  {"node_a"},                      channels("cg", "node_a")),
        "node_a_quad": ("node_a",  {"node_a"},                      channels("quad", "node_a")),
        "node_b_cs":   ("node_b",  {"node_b"},                      channels("cs", "node_b")),
        "node_b_quad": ("node_b",  {"node_b"},                      channels("quad", "node_b")),
        "lo_p":        ("lo_p",    {"lo_p"},                        gates("quad", "lo_p")),
        "lo_n":        ("lo_n",    {"lo_n"},                        gates("quad", "lo_n")),
        "mix_p":       ("mix_p",   {"mix_p"},                       channels("quad", "mix_p")),
        "mix_n":       ("mix_n",   {"mix_n"},                       channels("quad", "mix_n")),
    }


# ----------------------------------------------------------------------
# Resistance
# ----------------------------------------------------------------------

def reach(neighbours, start):
    seen, queue = set(start), list(start)
    while queue:
        for other in neighbours.get(queue.pop(), ()):
            if other not in seen:
                seen.add(other)
                queue.append(other)
    return seen


def effective_resistance(resistors, sources, sinks):
    """Ohms between the tied sources and the tied sinks through the resistors."""
    if not sources or not sinks:
        raise runlog.MeasureError(f"{'no source' if not sources else 'no sink'} nodes")
    if sources & sinks:
        raise runlog.MeasureError(f"{sorted(sources & sinks)[0]} is both a source and a sink")

    # connectivity
    neighbours = {}
    for first, second, _ in resistors:
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    linked = reach(neighbours, sources)
    from_sinks = reach(neighbours, sinks)
    loose = sorted((sinks - linked) | (sources - from_sinks))
    if loose:
        raise runlog.MeasureError(f"{loose[0]} has no resistor path between source and sink")

    # nodal equations, sinks grounded
    inner = sorted(linked - sources - sinks)
    index = {node: 0 for node in sources} | {node: 1 for node in sinks}
    index |= {node: 2 + number for number, node in enumerate(inner)}
    laplacian = np.zeros((len(inner) + 2, len(inner) + 2))
    for first, second, ohms in resistors:
        if first not in index or index[first] == index[second]:
            continue
        one, two = index[first], index[second]
        laplacian[one, one] += 1 / ohms
        laplacian[two, two] += 1 / ohms
        laplacian[one, two] -= 1 / ohms
        laplacian[two, one] -= 1 / ohms
    kept = [0] + list(range(2, len(inner) + 2))
    injected = np.zeros(len(kept))
    injected[0] = 1.0
    try:
        volts = np.linalg.solve(laplacian[np.ix_(kept, kept)], injected)
    except np.linalg.LinAlgError as error:
        raise runlog.MeasureError(f"singular nodal equations: {error}") from None
    if not (math.isfinite(volts[0]) and volts[0] > 0):
        raise runlog.MeasureError(f"effective resistance of {volts[0]} ohm")
    return float(volts[0])


def wire_resistances(text):
    """Per path name: (net, sink count, ohms)."""
    resistors, nfets, mims = read_core(text)
    found = {}
    for name, (net, sources, sinks) in paths(nfets, mims).items():
        own = [wire for wire in resistors if net_of(wire[0]) == net and net_of(wire[1]) == net]
        try:
            found[name] = (net, len(sinks), effective_resistance(own, sources, sinks))
        except runlog.MeasureError as error:
            raise runlog.MeasureError(f"path {name}: {error}") from None
    return found


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.wire_resistance")
    parser.add_argument("netlist", help="cells.spice holding algmix_core extracted with resistance")
    options = parser.parse_args(argv)
    try:
        path = pathlib.Path(options.netlist)
        if not path.is_file():
            raise runlog.MeasureError(f"no netlist at {path}")
        found = wire_resistances(path.read_text(errors="replace"))
    except runlog.MeasureError as error:
        print(f"measure.wire_resistance: {error}", file=sys.stderr)
        return 1

    for name, (_, _, ohms) in found.items():
        print(f"wire {name} {ohms:.6g}")
    print()
    print(f"{'path':<12} {'net':<8} {'sinks':>5} {'ohms':>9}")
    for name, (net, count, ohms) in found.items():
        print(f"{name:<12} {net:<8} {count:>5} {ohms:>9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
