#!/usr/bin/env python3
"""Write a flow's gate-level Verilog netlist as a SPICE subcircuit of the kit's standard cells."""

import argparse
import hashlib
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
KIT_SPICE = f"{KIT}/spice/sg13g2_stdcell.spice"
KIT_LIBERTY = f"{KIT}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
POWER, GROUND = "VDD", "VSS"


class NetlistError(ValueError):
    pass


# KIT VIEWS

def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}") from None


def cell_pins(path):
    """Port order of every .subckt in a SPICE file."""
    text = read_text(path, "cell netlist").replace("\n+", " ")
    pins = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=[ \t]|$))*)", text):
        pins[match[1]] = match[2].split()
    if not pins:
        raise NetlistError(f"{path} defines no subcircuit")
    return pins


def output_pins(path):
    """The output pins of every cell in a Liberty file."""
    outputs, cell, pin = {}, None, None
    for line in read_text(path, "Liberty file").splitlines():
        if match := re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line):
            cell, pin = match[1], None
            outputs[cell] = set()
        elif match := re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line):
            pin = match[1]
        elif (match := re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)) and cell and pin:
            if match[1] == "output":
                outputs[cell].add(pin)
    if not outputs:
        raise NetlistError(f"{path} describes no cell")
    return outputs


# VERILOG

def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    # an escaped name runs to the next white space and may hold ; ( ) or .
    escaped = []

    def keep(match):
        escaped.append(match[1])
        return f" \x00{len(escaped) - 1}\x00 "

    text = re.sub(r"\\(\S+)", keep, text)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield re.sub(r"\x00(\d+)\x00", lambda match: escaped[int(match[1])], statement)


def read_verilog(path):
    """Ports in order, with directions, and instances as (cell, name, {pin: net or None})."""
    module, ports, directions, instances, ended = None, [], {}, [], False
    for statement in statements(read_text(path, "Verilog netlist")):
        if statement == "endmodule":
            ended = True
            break
        if match := re.fullmatch(r"module (\S+) \((.*)\)", statement):
            if module:
                raise NetlistError(f"{path}: more than one module")
            module, ports = match[1], [port.strip() for port in match[2].split(",")]
        elif match := re.fullmatch(r"(input|output|inout|wire) (.+)", statement):
            if match[2].startswith("["):
                raise NetlistError(f"{path}: bus {statement!r} is not supported")
            for name in match[2].split(","):
                if match[1] != "wire":
                    directions[name.strip()] = match[1]
        elif statement.startswith("assign "):
            raise NetlistError(f"{path}: {statement!r} is not supported, since a SPICE node cannot alias another")
        elif match := re.fullmatch(r"(\S+) (\S+) \((.*)\)", statement):
            connections = {}
            for pin in re.split(r"\s*,\s*", match[3]):
                found = re.fullmatch(r"\.(\w+) ?\((.*)\)", pin.strip())
                if not found:
                    raise NetlistError(f"{path}: cannot read the connection {pin!r} of {match[2]}")
                net = found[2].strip() or None
                if net and re.match(r"\d*'", net):
                    raise NetlistError(f"{path}: constant {net} on {match[2]}.{found[1]}; the flow places tie cells")
                connections[found[1]] = net
            instances.append((match[1], match[2], connections))
        else:
            raise NetlistError(f"{path}: cannot read {statement!r}")
    if not module or not ended:
        raise NetlistError(f"{path} holds no whole module")
    if missing := [port for port in ports if port not in directions]:
        raise NetlistError(f"{path}: no direction for port {', '.join(missing)}")
    return module, ports, directions, instances


# SPICE

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def subcircuit(verilog, name, ports, supplies, spice_path, liberty_path):
    module, module_ports, directions, instances = read_verilog(verilog)
    if sorted(module_ports) != sorted(ports):
        raise NetlistError(f"{verilog}: module {module} has ports {' '.join(module_ports)}, not {' '.join(ports)}")
    pins, outputs = cell_pins(spice_path), output_pins(liberty_path)
    power, ground = supplies
    reserved = {node.lower(): node for node in (*supplies, *ports, "0")}
    nodes = {port: port for port in ports}
    names = {}

    def node(net):
        if net not in nodes:
            candidate = spice_name(net)
            if candidate.lower() in reserved:
                raise NetlistError(f"{verilog}: nets {reserved[candidate.lower()]!r} and {net!r} would share the node {candidate}")
            reserved[candidate.lower()] = net
            nodes[net] = candidate
        return nodes[net]

    lines = [f".subckt {name} {' '.join([*supplies, *ports])}"]
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"{verilog}: cell {cell} of {instance} is not in {spice_path}")
        if extra := set(connections) - set(pins[cell]):
            raise NetlistError(f"{verilog}: {instance} connects {', '.join(sorted(extra))}, which {cell} does not have")
        element = "x" + spice_name(instance)
        if element.lower() in names:
            raise NetlistError(f"{verilog}: instances {names[element.lower()]!r} and {instance!r} would share the name {element}")
        names[element.lower()] = instance
        terminals = []
        for pin in pins[cell]:
            if pin == POWER:
                terminals.append(power)
            elif pin == GROUND:
                terminals.append(ground)
            elif connections.get(pin):
                terminals.append(node(connections[pin]))
            elif pin in outputs.get(cell, ()):
                terminals.append(node(f"nc_{spice_name(instance)}_{pin}"))
            else:
                raise NetlistError(f"{verilog}: input {pin} of {instance} ({cell}) is not connected")
        lines.append(f"{element} {' '.join(terminals)} {cell}")
    lines.append(f".ends {name}")

    driven = {connections.get(pin) for cell, _, connections in instances for pin in outputs.get(cell, ())}
    if undriven := [port for port in ports if directions[port] == "output" and port not in driven]:
        raise NetlistError(f"{verilog}: no cell drives output {', '.join(undriven)}")
    return lines


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def header(command, sources):
    lines = [f"* Generated by {command} (tools/gates_spice.py); do not edit."]
    lines += [f"* sha256 {source} {digest(ROOT / source)}" for source in sources]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="the flow's final netlist")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--name", required=True, help="name of the subcircuit")
    parser.add_argument("--ports", required=True, help="signal ports in the subcircuit's order")
    parser.add_argument("--supplies", default="dvdd gnd", help="nodes for the cells' VDD and VSS")
    parser.add_argument("--sources", default="", help="project files whose digests the header records")
    parser.add_argument("--command", default="make flow", help="the command that the header names")
    parser.add_argument("--cells", default=KIT_SPICE, help="the kit's standard-cell SPICE")
    parser.add_argument("--liberty", default=KIT_LIBERTY, help="Liberty that gives the pins' directions")
    arguments = parser.parse_args()

    supplies = arguments.supplies.split()
    if len(supplies) != 2:
        print("error: --supplies takes a power and a ground node", file=sys.stderr)
        return 1
    try:
        body = subcircuit(arguments.verilog, arguments.name, arguments.ports.split(), supplies,
                          os.path.expandvars(arguments.cells), os.path.expandvars(arguments.liberty))
        lines = header(arguments.command, arguments.sources.split()) + body
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
