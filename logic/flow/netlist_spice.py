# ==============================================================================
# netlist_spice.py    Routed Verilog netlist as a SPICE subcircuit of kit cells
# ==============================================================================

import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

# The kit's output pin names. The router's netlist leaves out an unconnected
# pin, as on the dummy loads of the clock tree, and only outputs may be open.
OUTPUTS = {"X", "Y", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
TOKEN = re.compile(rf"\s*({IDENTIFIER}|\(|\)|,|;|\.|\[|\]|:|=|\d+|\S)")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cells(text):
    """Port order and device count of each subcircuit in a SPICE library."""
    cells, name = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise NetlistError(f"cell library line {number}: unexpected .subckt")
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name is not None and not keyword.startswith((".", "+")):
            cells[name]["devices"] += 1
    if name is not None:
        raise NetlistError(f"cell library: {name} has no .ends")
    return cells


# ------------------------------------------------------------------------------
# Structural Verilog
# ------------------------------------------------------------------------------

def tokens(text):
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    position, found = 0, []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        found.append(match[1])
        position = match.end()
    return found


def statements(words):
    current = []
    for word in words:
        if word == ";":
            yield current
            current = []
        else:
            current.append(word)
    if any(word not in ("endmodule",) for word in current):
        raise NetlistError(f"statement without a semicolon: {' '.join(current)}")


def unescape(name):
    return name[1:] if name.startswith("\\") else name


def parse_connections(words, instance):
    """.PIN(net), ... inside the instance's parentheses."""
    connections, index = {}, 0
    while index < len(words):
        if words[index:index + 2] != [".", words[index + 1] if index + 1 < len(words) else ""] \
                or index + 3 >= len(words) or words[index + 2] != "(":
            raise NetlistError(f"instance {instance}: unreadable connection near {' '.join(words[index:index + 4])}")
        pin = words[index + 1]
        if words[index + 3] == ")":
            raise NetlistError(f"instance {instance}: pin {pin} is left open")
        net = words[index + 3]
        if words[index + 4:index + 5] != [")"] or not re.fullmatch(IDENTIFIER, net):
            raise NetlistError(f"instance {instance}: pin {pin} is not tied to one plain net")
        if pin in connections:
            raise NetlistError(f"instance {instance}: pin {pin} is connected twice")
        connections[pin] = unescape(net)
        index += 5
        if index < len(words):
            if words[index] != ",":
                raise NetlistError(f"instance {instance}: expected a comma after pin {pin}")
            index += 1
    return connections


def read_verilog(text):
    """Module name, ports in header order and instances (cell, name, pins)."""
    module, ports, nets, instances = None, [], set(), []
    for words in statements(tokens(text)):
        if words and words[0] == "endmodule":
            words = words[1:]
        if not words:
            continue
        head = words[0]
        if head == "module":
            if module is not None or len(words) < 4 or words[2] != "(" or words[-1] != ")":
                raise NetlistError(f"unreadable module header: {' '.join(words)}")
            module = words[1]
            ports = [unescape(word) for word in words[3:-1] if word != ","]
        elif head in ("input", "output", "inout", "wire"):
            if "[" in words:
                raise NetlistError(f"bus declarations are not supported: {' '.join(words)}")
            names = [unescape(word) for word in words[1:] if word != ","]
            if not names or not all(re.fullmatch(IDENTIFIER, word) for word in words[1:] if word != ","):
                raise NetlistError(f"unreadable declaration: {' '.join(words)}")
            nets.update(names)
        elif module is not None and len(words) >= 4 and words[2] == "(" and words[-1] == ")" \
                and re.fullmatch(IDENTIFIER, head) and re.fullmatch(IDENTIFIER, words[1]):
            name = unescape(words[1])
            instances.append((head, name, parse_connections(words[3:-1], name)))
        else:
            raise NetlistError(f"unreadable statement: {' '.join(words)}")
    if module is None:
        raise NetlistError("no module in the netlist")
    if not instances:
        raise NetlistError("the module holds no instance")
    for cell, name, connections in instances:
        for net in connections.values():
            if net not in nets and net not in ports:
                raise NetlistError(f"instance {name}: net {net} is not declared")
    return module, ports, instances


# ------------------------------------------------------------------------------
# SPICE
# ------------------------------------------------------------------------------

def spice_name(name, used, kind):
    """A SPICE-safe name; two Verilog names that would meet are refused."""
    safe = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if used.setdefault(safe.lower(), name) != name:
        raise NetlistError(f"{kind} {name} and {used[safe.lower()]} both become {safe}")
    return safe


def write_spice(module, ports, instances, cells, source):
    nodes, names = {}, {}
    ports = [port for port in ports if port not in SUPPLIES] + list(SUPPLIES)
    for port in ports:
        if spice_name(port, nodes, "net") != port:
            raise NetlistError(f"port {port} is not a plain SPICE name")

    lines, dropped = [], {}
    for cell, name, connections in instances:
        if cell not in cells:
            raise NetlistError(f"instance {name}: cell {cell} is not in the kit's SPICE library")
        if cells[cell]["devices"] == 0:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        expected = cells[cell]["ports"]
        unknown = set(connections) - set(expected)
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(sorted(unknown))}")
        missing = [pin for pin in expected if pin not in connections]
        if any(pin not in OUTPUTS for pin in missing):
            raise NetlistError(f"instance {name}: input or supply {', '.join(missing)} of {cell} is not connected")
        pins = [spice_name(connections.get(pin, f"open_{name}_{pin}"), nodes, "net") for pin in expected]
        lines.append(f"X{spice_name(name, names, 'instance')} {' '.join(pins)} {cell}")

    header = [
        f"* {module}_routed.spice    generated by logic/flow/netlist_spice.py from {source}; do not edit",
        f"* {len(lines)} kit cells; dropped, having no devices: "
        + (", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items())) or "none"),
        "",
        f".subckt {module} {' '.join(ports)}",
    ]
    return "\n".join(header + lines + [".ends", ""])


def main(arguments):
    if len(arguments) != 3:
        print("usage: netlist_spice.py ROUTED.v CELLS.spice OUT.spice", file=sys.stderr)
        return 2
    routed, library, out = (Path(argument) for argument in arguments)
    try:
        for path in (routed, library):
            if not path.is_file():
                raise NetlistError(f"{path} is missing")
        cells = read_cells(library.read_text())
        module, ports, instances = read_verilog(routed.read_text())
        text = write_spice(module, ports, instances, cells, routed.name)
    except NetlistError as error:
        print(f"netlist_spice.py: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
