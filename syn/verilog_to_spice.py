#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit"""

import argparse
import re
import sys
from pathlib import Path

POWER_PINS = ("VDD", "VSS")

TOKEN = re.compile(
    r"""\\\S+             # escaped identifier
      | [A-Za-z_][A-Za-z0-9_$]*
      | \d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+
      | \d+
      | [()\[\]{}.,;:=]
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def read_kit_cells(spice_path):
    """Pin order of each kit cell, and the cells that hold no device (fill)."""
    pins, devices, cell = {}, {}, None
    for line in Path(spice_path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            cell = fields[1]
            pins[cell] = fields[2:]
            devices[cell] = 0
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith((".", "+")):
            devices[cell] += 1
    if not pins:
        raise NetlistError(f"no .subckt lines in {spice_path}")
    empty = {name for name, count in devices.items() if count == 0}
    return pins, empty


def read_liberty_outputs(liberty_path):
    outputs, cell, pin = {}, None, None
    for line in Path(liberty_path).read_text().splitlines():
        match = re.match(r"\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", line)
        if match:
            cell, pin = match.group(1), None
            outputs[cell] = set()
            continue
        match = re.match(r"\s*pin\s*\(\s*\"?([\w$]+)\"?\s*\)", line)
        if match:
            pin = match.group(1)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)", line)
        if match and cell and pin and match.group(1) in ("output", "inout"):
            outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"no cells in {liberty_path}")
    return outputs


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unexpected text {gap.strip()[:40]!r}")
        tokens.append(match.group(0))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:40]!r}")
    return tokens


def split_statements(tokens):
    statements, current = [], []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        else:
            current.append(token)
    if current != ["endmodule"]:
        raise NetlistError("module is not closed by endmodule")
    return statements


def bare_name(token):
    return token[1:] if token.startswith("\\") else token


def parse_net(tokens):
    """One bit: a name or a name with a constant index."""
    if len(tokens) == 1 and TOKEN.fullmatch(tokens[0]) and not tokens[0][0].isdigit():
        return bare_name(tokens[0])
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return f"{bare_name(tokens[0])}[{tokens[2]}]"
    raise NetlistError(f"not a single-bit net: {' '.join(tokens)}")


def parse_range(tokens):
    if tokens and tokens[0] == "[":
        if len(tokens) < 5 or tokens[2] != ":" or tokens[4] != "]":
            raise NetlistError(f"bad range in {' '.join(tokens)}")
        high, low = int(tokens[1]), int(tokens[3])
        return list(range(min(high, low), max(high, low) + 1)), tokens[5:]
    return None, tokens


def parse_module(text):
    statements = split_statements(tokenize(strip_comments(text)))
    if not statements or statements[0][:1] != ["module"]:
        raise NetlistError("no module header")
    header = statements[0]
    name = bare_name(header[1])
    header_ports = [bare_name(t) for t in header[3:-1] if t != ","]

    directions, widths, instances = {}, {}, []
    for statement in statements[1:]:
        if not statement:
            raise NetlistError("empty statement")
        keyword = statement[0]
        if keyword in ("input", "output", "inout", "wire"):
            bits, rest = parse_range(statement[1:])
            for token in rest:
                if token == ",":
                    continue
                net = bare_name(token)
                widths[net] = bits
                if keyword != "wire":
                    directions[net] = keyword
        elif keyword == "assign":
            raise NetlistError(f"assign left in netlist: {' '.join(statement)}")
        else:
            instances.append(parse_instance(statement))
    return name, header_ports, directions, widths, instances


def parse_instance(statement):
    if len(statement) < 4 or statement[2] != "(" or statement[-1] != ")":
        raise NetlistError(f"not a cell instance: {' '.join(statement[:6])}")
    cell, instance = bare_name(statement[0]), bare_name(statement[1])
    body = statement[3:-1]
    connections = {}
    index = 0
    while index < len(body):
        if body[index] == ",":
            index += 1
            continue
        if index + 3 >= len(body) or body[index] != "." or body[index + 2] != "(":
            raise NetlistError(f"{instance}: only named connections are supported")
        pin = body[index + 1]
        depth, end = 1, index + 3
        while depth:
            if end >= len(body):
                raise NetlistError(f"{instance}: unbalanced parentheses")
            depth += {"(": 1, ")": -1}.get(body[end], 0)
            end += 1
        net_tokens = body[index + 3:end - 1]
        if pin in connections:
            raise NetlistError(f"{instance}: pin {pin} connected twice")
        connections[pin] = parse_net(net_tokens) if net_tokens else None
        index = end
    return cell, instance, connections


def spice_name(net):
    name = re.sub(r"\[(\d+)\]$", r"_\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def node_key(name):
    # SPICE node names are case-insensitive, so ready and READY are one node.
    return name.lower()


def port_bits(ports, widths):
    bits = []
    for port in ports:
        if widths.get(port) is None:
            bits.append(port)
        else:
            bits.extend(f"{port}[{i}]" for i in widths[port])
    return bits


def convert(verilog_path, kit_spice, liberty, port_order, source_note):
    kit_pins, empty_cells = read_kit_cells(kit_spice)
    kit_outputs = read_liberty_outputs(liberty)
    text = Path(verilog_path).read_text()
    module, header_ports, directions, widths, instances = parse_module(text)

    # Check port list
    missing_direction = [p for p in header_ports if p not in directions]
    if missing_direction:
        raise NetlistError(f"ports without a direction: {missing_direction}")
    verilog_bits = port_bits(header_ports, widths)
    if sorted(verilog_bits) != sorted(port_order):
        raise NetlistError(
            f"port list {port_order} does not match the module's ports {verilog_bits}")

    # Name nets
    names = {}
    used = {}

    def net_name(net):
        if net not in names:
            candidate = spice_name(net)
            key = node_key(candidate)
            if key in used and used[key] != net:
                raise NetlistError(f"nets {used[key]} and {net} are one SPICE node {candidate}")
            if key in (node_key(p) for p in POWER_PINS):
                raise NetlistError(f"signal net {net} collides with a supply name")
            used[key] = net
            names[net] = candidate
        return names[net]

    for bit in port_order:
        net_name(bit)

    # Write instances in kit pin order
    lines = []
    driven = set()
    instance_keys = {}
    dropped = 0
    for cell, instance, connections in instances:
        # Drop fill cells: their kit subcircuits hold no device
        if cell in empty_cells:
            if any(connections.get(pin) for pin in kit_pins[cell] if pin not in POWER_PINS):
                raise NetlistError(f"{instance}: empty cell {cell} has signal connections")
            dropped += 1
            continue
        key = node_key(spice_name(instance))
        if key in instance_keys:
            raise NetlistError(f"instances {instance_keys[key]} and {instance} share one SPICE name")
        instance_keys[key] = instance
        if cell not in kit_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit SPICE library")
        order = kit_pins[cell]
        outputs = kit_outputs.get(cell)
        if outputs is None:
            raise NetlistError(f"{instance}: cell {cell} is not in the Liberty file")
        unknown = set(connections) - set(order)
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)}")
        nodes = []
        for pin in order:
            if pin in POWER_PINS:
                nodes.append(pin)
            elif connections.get(pin) is not None:
                nodes.append(net_name(connections[pin]))
            elif pin in outputs:
                nodes.append(net_name(f"{instance}__{pin}__open"))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        for pin in order:
            if pin in outputs and connections.get(pin):
                net = connections[pin]
                if net in driven:
                    raise NetlistError(f"net {net} has two drivers")
                driven.add(net)
        lines.append(" ".join([f"X{spice_name(instance)}"] + nodes + [cell]))

    # Check output drivers
    for bit in port_order:
        base = re.sub(r"\[\d+\]$", "", bit)
        if directions.get(base) == "output" and bit not in driven:
            raise NetlistError(f"output {bit} has no driver")

    # Add header and subcircuit line
    header = [
        f"* {module} gate netlist",
        f"* Generated by syn/verilog_to_spice.py from {source_note}. Do not edit.",
        "* Kit cells come from the sg13g2_stdcell SPICE library, pins in its .subckt order.",
        f"* {dropped} instances of cells without devices (fill) are left out.",
        "",
        f".subckt {module} " + " ".join(net_name(b) for b in port_order) + " " + " ".join(POWER_PINS),
    ]
    return module, header + lines + [f".ends {module}", ""], len(instances) - dropped, len(names)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level Verilog (Yosys or OpenROAD write_verilog)")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--kit-spice", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("--liberty", required=True, help="kit Liberty, for pin directions")
    parser.add_argument("--ports", required=True,
                        help="subcircuit port order without supplies, space separated")
    parser.add_argument("--tool", help="tool that wrote the Verilog, for the header "
                        "(default: read from a Yosys header line)")
    args = parser.parse_args()

    try:
        first_line = Path(args.verilog).read_text().splitlines()[0:1]
        tool = re.search(r"Generated by (Yosys [^ ]+)", first_line[0]) if first_line else None
        tool_name = args.tool or (tool.group(1) if tool else "unknown tool")
        source_note = f"{args.verilog} ({tool_name})"
        module, lines, count, nets = convert(
            args.verilog, args.kit_spice, args.liberty, args.ports.split(), source_note)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1

    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text("\n".join(lines))
    print(f"verilog_to_spice: {module}, {count} cells, {nets} nets, wrote {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
