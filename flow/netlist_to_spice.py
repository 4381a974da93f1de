# ======================================================================
# netlist_to_spice.py: routed Verilog netlist to a kit-cell subcircuit
# ======================================================================

import argparse
import os
import pathlib
import re
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_VERILOG = KIT / "verilog" / "sky130_fd_sc_hd__blackbox.v"
PORTS = ("clk", "rst_n", "en", "fc", "ready")
SUPPLIES = ("vdd", "vss")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{};,.:=]")


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit views
# ----------------------------------------------------------------------

def spice_ports(text):
    """Port order of every .subckt, from the kit's SPICE netlist."""
    ports = {}
    lines = text.replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise NetlistError("the kit's SPICE netlist holds no .subckt")
    return ports


def verilog_pins(text):
    """Direction of every pin of every cell, from the kit's blackbox Verilog.

    Supply pins come back as "supply1" or "supply0"."""
    pins = {}
    for match in re.finditer(r"^module\s+(\S+)\s*\((.*?)^endmodule", text, re.MULTILINE | re.DOTALL):
        body = re.sub(r"//[^\n]*", "", match.group(2))
        cell = {}
        for kind, names in re.findall(r"\b(input|output|inout|supply0|supply1)\b([^;]*);", body):
            for name in names.split(","):
                if name.strip():
                    cell[name.strip()] = kind
        pins[match.group(1)] = cell
    if not pins:
        raise NetlistError("the kit's Verilog holds no module")
    return pins


# ----------------------------------------------------------------------
# Routed netlist
# ----------------------------------------------------------------------

def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unreadable text: {text[position:match.start()].strip()[:40]}")
        found.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unreadable text: {text[position:].strip()[:40]}")
    return found


def statements(words):
    current = []
    for word in words:
        if word == "endmodule":
            if current:
                raise NetlistError(f"statement without ';' before endmodule: {' '.join(current)}")
            yield ["endmodule"]
            continue
        current.append(word)
        if word == ";":
            yield current
            current = []
    if current:
        raise NetlistError(f"netlist ends inside a statement: {' '.join(current)}")


def net_name(words):
    """A connection's net: a name, a bit of a bus, or a constant."""
    if len(words) == 1:
        return words[0]
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{words[0]}[{words[2]}]"
    raise NetlistError(f"unsupported connection: {' '.join(words)}")


def instance(words):
    """Cell, instance name and named connections of one instance statement."""
    if len(words) < 5 or words[2] != "(" or words[-2] != ")":
        raise NetlistError(f"unreadable statement: {' '.join(words)[:60]}")
    cell, name = words[0], words[1]
    body = words[3:-2]
    connections = {}
    index = 0
    while index < len(body):
        if body[index] != "." or index + 2 >= len(body) or body[index + 2] != "(":
            raise NetlistError(f"{name}: only named connections are read")
        pin = body[index + 1]
        close = body.index(")", index + 3) if ")" in body[index + 3:] else -1
        if close < 0:
            raise NetlistError(f"{name}.{pin}: unclosed connection")
        if pin in connections:
            raise NetlistError(f"{name}.{pin}: connected twice")
        if close > index + 3:
            connections[pin] = net_name(body[index + 3:close])
        index = close + 1
        if index < len(body):
            if body[index] != ",":
                raise NetlistError(f"{name}: ',' expected after .{pin}")
            index += 1
    return cell, name, connections


def read_module(text, top):
    """Ports and instances of module top."""
    module = None
    ports, instances = {}, []
    for words in statements(tokens(text)):
        if words[0] == "module":
            if module is not None:
                raise NetlistError("module inside a module")
            module = words[1]
        elif words[0] == "endmodule":
            if module == top:
                break
            module = None
            ports, instances = {}, []
        elif module is None:
            raise NetlistError(f"statement outside a module: {' '.join(words)[:40]}")
        elif words[0] in ("input", "output", "inout"):
            if "[" in words:
                raise NetlistError(f"bus port {' '.join(words)}: the subcircuit takes single wires")
            for name in words[1:-1]:
                if name != ",":
                    ports[name.lstrip("\\")] = words[0]
        elif words[0] in ("wire", "supply0", "supply1"):
            continue
        elif words[0] == "assign":
            raise NetlistError(f"assign is not read: {' '.join(words)}")
        else:
            instances.append(instance(words))
    else:
        raise NetlistError(f"no complete module {top}")
    if module != top:
        raise NetlistError(f"no module {top}")
    return ports, instances


# ----------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\").strip())


def convert(verilog, kit_spice, kit_verilog, top="sequencer", ports=PORTS, source="netlist"):
    """The .subckt text, its cell count and the dropped physical-only instances."""
    module_ports, instances = read_module(verilog, top)
    if sorted(module_ports) != sorted(ports):
        raise NetlistError(f"module {top} has ports {', '.join(sorted(module_ports))}, not {', '.join(sorted(ports))}")
    order = spice_ports(kit_spice)
    directions = verilog_pins(kit_verilog)

    nodes = {}

    def node(net):
        if net in ("1'b1", "1'h1"):
            return "vdd"
        if net in ("1'b0", "1'h0"):
            return "vss"
        if re.match(r"\d+'", net):
            raise NetlistError(f"unsupported constant {net}")
        key = net.lstrip("\\").strip()
        name = spice_name(key)
        if name in SUPPLIES and key not in SUPPLIES:
            name = f"n_{name}"
        if nodes.setdefault(name, key) != key:
            raise NetlistError(f"nets {nodes[name]} and {key} would share node {name}")
        return name

    for port in ports:
        node(port)

    lines, dropped, names = [], [], set()
    for cell, name, connections in instances:
        if cell not in order or cell not in directions:
            raise NetlistError(f"{name}: {cell} is not a kit cell")
        pins = directions[cell]

        # fill, tap and decap cells have no signal pin and carry no logic
        if all(kind.startswith("supply") for kind in pins.values()):
            dropped.append(name)
            continue

        for pin in connections:
            if pin not in order[cell]:
                raise NetlistError(f"{name}: {cell} has no pin {pin}")
        terminals = []
        for pin in order[cell]:
            kind = pins.get(pin)
            if kind is None:
                raise NetlistError(f"{name}: {cell} pin {pin} has no direction in the kit's Verilog")
            if kind == "supply1":
                terminals.append("vdd")
            elif kind == "supply0":
                terminals.append("vss")
            elif pin in connections:
                terminals.append(node(connections[pin]))
            elif kind == "output":
                terminals.append(node(f"{name}.{pin}.open"))
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        instance_name = "x" + spice_name(name)
        if instance_name in names:
            raise NetlistError(f"instances share the name {instance_name}")
        names.add(instance_name)
        lines.append(" ".join([instance_name, *terminals, cell]))

    if not lines:
        raise NetlistError(f"module {top} has no logic cell")
    header = [
        f"* {top}: routed netlist in kit cells",
        f"* written by flow/netlist_to_spice.py from {source}",
        f"* {len(lines)} cells; {len(dropped)} fill, tap and decap cells dropped",
        "",
        f".subckt {top} {' '.join(ports)} {' '.join(SUPPLIES)}",
    ]
    return "\n".join(header + lines + [f".ends {top}", ""]), len(lines), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow.netlist_to_spice")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--kit-spice", type=pathlib.Path, default=KIT_SPICE)
    parser.add_argument("--kit-verilog", type=pathlib.Path, default=KIT_VERILOG)
    options = parser.parse_args(argv)
    try:
        texts = [path.read_text() for path in (options.netlist, options.kit_spice, options.kit_verilog)]
        subckt, cells, dropped = convert(*texts, top=options.top, source=options.netlist.name)
    except OSError as error:
        print(f"flow.netlist_to_spice: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"flow.netlist_to_spice: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(subckt)
    print(f"flow.netlist_to_spice: {cells} cells to {options.output}, {len(dropped)} dropped", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
