#!/usr/bin/env python3
# ==============================================================================
# netlist_logic.py   Gate-level Verilog to kit-cell SPICE subcircuit
# ==============================================================================

import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cell pin orders
# ------------------------------------------------------------------------------

def read_kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE file {path}: {error.strerror}")

    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# ------------------------------------------------------------------------------
# Verilog reading
# ------------------------------------------------------------------------------

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^\d*'[bhd]([01])$")
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s+)?(.+)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\((.*)\)$", re.S)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def plain(name):
    return name[1:] if name.startswith("\\") else name


def split_top_level(text, separator=","):
    parts, depth, current = [], 0, []
    for character in text:
        if character in "([{":
            depth += 1
        elif character in ")]}":
            depth -= 1
        if character == separator and depth == 0:
            parts.append("".join(current))
            current = []
        else:
            current.append(character)
    parts.append("".join(current))
    return [part.strip() for part in parts if part.strip()]


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.ranges = {}
        self.directions = {}
        self.instances = []
        self.assigns = []


def parse_verilog(text, top=None):
    text = strip_comments(text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not modules:
        raise NetlistError("no module found in the gate-level netlist")
    if top is None and len(modules) > 1:
        raise NetlistError("several modules found, name the top one with --top")

    for name, header, body in modules:
        if top is not None and plain(name) != top:
            continue
        module = Module(plain(name), [plain(port.strip()) for port in header.split(",") if port.strip()])
        for statement in body.split(";"):
            statement = " ".join(statement.split())
            if not statement:
                continue
            read_statement(module, statement)
        return module
    raise NetlistError(f"module {top} not found")


def read_statement(module, statement):
    declaration = DECLARATION.match(statement)
    if declaration:
        kind, msb, lsb, names = declaration.groups()
        for name in split_top_level(names):
            if not re.fullmatch(IDENTIFIER, name):
                raise NetlistError(f"cannot read the declaration '{statement}'")
            name = plain(name)
            if msb is not None:
                module.ranges[name] = (int(msb), int(lsb))
            if kind != "wire":
                module.directions[name] = kind
        return

    if statement.startswith("assign "):
        sides = statement[len("assign "):].split("=")
        if len(sides) != 2:
            raise NetlistError(f"cannot read the assignment '{statement}'")
        module.assigns.append((sides[0].strip(), sides[1].strip()))
        return

    instance = INSTANCE.match(statement)
    if instance:
        cell, name, body = instance.groups()
        connections = {}
        for item in split_top_level(body):
            connection = CONNECTION.match(item)
            if not connection:
                raise NetlistError(f"instance {plain(name)}: cannot read the connection '{item}' "
                                   "(only named connections are supported)")
            pin, net = connection.groups()
            connections[plain(pin)] = net.strip()
        module.instances.append((plain(cell), plain(name), connections))
        return

    raise NetlistError(f"cannot read the statement '{statement}'")


# ------------------------------------------------------------------------------
# Net naming
# ------------------------------------------------------------------------------

def bits(module, name):
    """SPICE names of a Verilog net, most significant bit first."""
    if name in module.ranges:
        msb, lsb = module.ranges[name]
        step = -1 if msb >= lsb else 1
        return [f"{name}{index}" for index in range(msb, lsb + step, step)]
    return [name]


def spice_net(module, expression, where):
    expression = expression.strip()
    constant = CONSTANT.match(expression)
    if constant:
        return CONSTANTS[constant.group(1)]
    net = NET.match(expression)
    if not net:
        raise NetlistError(f"{where}: cannot map the net expression '{expression}'")
    name, index = plain(net.group(1)), net.group(2)
    if index is None:
        if name in module.ranges:
            raise NetlistError(f"{where}: the whole bus '{name}' is connected to a single pin")
        return name
    if name not in module.ranges:
        raise NetlistError(f"{where}: '{name}' is indexed but not declared as a bus")
    msb, lsb = module.ranges[name]
    if not min(msb, lsb) <= int(index) <= max(msb, lsb):
        raise NetlistError(f"{where}: bit {index} is outside {name}[{msb}:{lsb}]")
    return f"{name}{index}"


class Aliases:
    """Nets joined by assign statements; ports and supplies name the group."""

    def __init__(self, fixed):
        self.parent = {}
        self.fixed = set(fixed)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, left, right, where):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        if left in self.fixed and right in self.fixed:
            raise NetlistError(f"{where}: joins {left} and {right}, two ports or supplies, "
                               "which a subcircuit cannot short without a device")
        if right in self.fixed:
            left, right = right, left
        self.parent[right] = left


# ------------------------------------------------------------------------------
# SPICE writing
# ------------------------------------------------------------------------------

def build_spice(module, kit_pins):
    ports = ["vdd", "vss"]
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"port {port} has no direction")
        ports += bits(module, port)
    if len(set(ports)) != len(ports):
        raise NetlistError("two ports map to the same SPICE name")

    aliases = Aliases(ports)
    for left, right in module.assigns:
        where = f"assign {left} = {right}"
        if left.startswith("{") or right.startswith("{"):
            raise NetlistError(f"{where}: concatenations are not supported")
        left_name = spice_net(module, left, where)
        right_name = spice_net(module, right, where)
        if left_name in CONSTANTS.values() and right_name in CONSTANTS.values():
            continue
        aliases.join(left_name, right_name, where)

    lines = [f".subckt {module.name} {' '.join(ports)}"]
    used = []
    names = set()
    for cell, name, connections in module.instances:
        if cell not in kit_pins:
            raise NetlistError(f"instance {name}: cell {cell} is not in the kit's SPICE library")
        order = kit_pins[cell]
        unknown = sorted(set(connections) - set(order))
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(unknown)}")
        nets = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"instance {name}: supply pin {pin} is connected in the netlist")
                nets.append(SUPPLY_PINS[pin])
            elif pin in connections and connections[pin] != "":
                where = f"instance {name} pin {pin}"
                nets.append(aliases.find(spice_net(module, connections[pin], where)))
            else:
                nets.append(f"{name}_{pin.lower()}_open")
        instance = "x" + re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")
        if instance in names:
            raise NetlistError(f"instance {name}: its SPICE name {instance} is taken")
        names.add(instance)
        lines.append(f"{instance} {' '.join(nets)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n", sorted(used)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    kit_default = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                               "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    parser = argparse.ArgumentParser(description="Write a kit-cell SPICE subcircuit from a Yosys netlist.")
    parser.add_argument("verilog_path", nargs="?", help="same as --verilog")
    parser.add_argument("spice_path", nargs="?", help="same as --spice")
    parser.add_argument("--verilog", default="build/logic/stage_logic.v")
    parser.add_argument("--spice", default="build/logic/stage_logic.spice")
    parser.add_argument("--cells", default="build/logic/cells.txt")
    parser.add_argument("--kit", default=kit_default)
    parser.add_argument("--top", default=None)
    arguments = parser.parse_args(argv)
    arguments.verilog = arguments.verilog_path or arguments.verilog
    arguments.spice = arguments.spice_path or arguments.spice

    try:
        kit_pins = read_kit_pins(arguments.kit)
        try:
            with open(arguments.verilog) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read {arguments.verilog}: {error.strerror}")
        module = parse_verilog(text, arguments.top)
        spice, used = build_spice(module, kit_pins)
    except NetlistError as error:
        print(f"netlist_logic: error: {error}", file=sys.stderr)
        return 1

    for path, content in ((arguments.spice, spice), (arguments.cells, "\n".join(used) + "\n")):
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(content)
    print("cells: " + " ".join(used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
