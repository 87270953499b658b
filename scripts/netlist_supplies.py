#!/usr/bin/env python3
import argparse
import re
import sys

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NET = re.compile(r"^[A-Za-z0-9_]+(\.[0-9]+)?$")
MODULE = re.compile(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)\s*\(([^;]*?)\)\s*;", re.S)
KIT_POWER = "VDD"
KIT_GROUND = "VSS"


class NetlistError(Exception):
    pass


def join_continuations(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read_kit_ports(text, source="kit"):
    """Port lists of every .subckt in the kit's cell SPICE."""
    ports = {}
    for number, line in join_continuations(text, source):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{source}:{number}: .subckt without a name")
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{source}: no .subckt found")
    return ports


def read_cell_pins(text, source="cells"):
    """Pin order of each cell module as Yosys wrote it (write_verilog -blackboxes)."""
    pins = {}
    for match in MODULE.finditer(text):
        names = [name.strip() for name in match.group(2).split(",") if name.strip()]
        for name in names:
            if not NAME.match(name):
                raise NetlistError(f"{source}: module {match.group(1)} has pin {name!r}")
        pins[match.group(1)] = names
    if not pins:
        raise NetlistError(f"{source}: no module header found")
    return pins


def net_name(name, source, number):
    if not NET.match(name):
        raise NetlistError(f"{source}:{number}: cannot parse net {name!r}")
    if name.isdigit():
        return "n" + name  # Yosys numbers its private nets, and 0 is ground
    return name.replace(".", "_")


class NameTable:
    """Injective renaming, case-insensitive because SPICE is."""

    def __init__(self, kind, reserved=()):
        self.kind = kind
        self.owner = {name.lower(): None for name in reserved}
        self.names = {}

    def add(self, original, new, where, once=False):
        if original in self.names:
            if once:
                raise NetlistError(f"{where}: {self.kind} {original!r} appears twice")
            return self.names[original]
        key = new.lower()
        if key in self.owner:
            other = self.owner[key]
            what = "a supply name" if other is None else repr(other)
            raise NetlistError(f"{where}: {self.kind} {original!r} becomes {new!r}, which clashes with {what}")
        self.owner[key] = original
        self.names[original] = new
        return new


def rewrite(netlist, cell_pins, kit_ports, power="vdd_logic", ground="vss", source="netlist"):
    nets = NameTable("net", reserved=(power, ground, "0", "vdd"))
    instances = NameTable("instance")
    output = []
    subckt = None
    used_cells = {}

    for number, line in join_continuations(netlist, source):
        where = f"{source}:{number}"
        fields = line.split()
        if not fields or line.startswith("*"):
            output.append(line)
            continue
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if subckt is not None or len(fields) < 2:
                raise NetlistError(f"{where}: unexpected .subckt")
            subckt = fields[1]
            ports = [nets.add(name, net_name(name, source, number), where) for name in fields[2:]]
            output.append(" ".join([".subckt", subckt] + ports + [power, ground]))
            continue

        if keyword == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            output.append(f".ends {subckt}")
            subckt = None
            continue

        if not fields[0][0] in "xX" or len(fields) < 3:
            raise NetlistError(f"{where}: cannot parse {line!r}")
        if subckt is None:
            raise NetlistError(f"{where}: instance outside a subcircuit")

        cell = fields[-1]
        connected = [net_name(name, source, number) for name in fields[1:-1]]
        if cell not in kit_ports:
            raise NetlistError(f"{where}: cell {cell} is not in the kit's SPICE")
        if cell not in cell_pins:
            raise NetlistError(f"{where}: no pin order for cell {cell}")
        pins = cell_pins[cell]
        if len(pins) != len(connected):
            raise NetlistError(f"{where}: {cell} has {len(pins)} pins, the line has {len(connected)} nets")
        kit = kit_ports[cell]
        extra = set(kit) - set(pins)
        if extra != {KIT_POWER, KIT_GROUND} or set(pins) - set(kit):
            raise NetlistError(f"{where}: pins of {cell} {pins} do not match the kit's {kit}")

        # write_spice lists pins in Yosys module order and drops the supplies.
        by_pin = dict(zip(pins, connected))
        for original, new in zip(fields[1:-1], connected):
            nets.add(original, new, where)
        by_pin[KIT_POWER] = power
        by_pin[KIT_GROUND] = ground

        # Registers take the name of their output so that benches can find them.
        name = fields[0]
        if "Q" in by_pin and not fields[1:-1][pins.index("Q")].isdigit():
            name = f"X{by_pin['Q']}_reg"
        name = instances.add(fields[0], name, where, once=True)

        output.append(" ".join([name] + [by_pin[port] for port in kit] + [cell]))
        used_cells[cell] = used_cells.get(cell, 0) + 1

    if subckt is not None:
        raise NetlistError(f"{source}: .subckt {subckt} has no .ends")
    if not used_cells:
        raise NetlistError(f"{source}: no cell instance found")
    return "\n".join(output) + "\n", used_cells


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Put a write_spice netlist in the kit's cell port order, with supplies")
    parser.add_argument("netlist", help="write_spice output")
    parser.add_argument("output")
    parser.add_argument("--cells", required=True, help="write_verilog -blackboxes output of the same run")
    parser.add_argument("--kit", required=True, help="the kit's cell SPICE")
    parser.add_argument("--power", default="vdd_logic")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    try:
        kit_ports = read_kit_ports(read_text(args.kit), args.kit)
        cell_pins = read_cell_pins(read_text(args.cells), args.cells)
        text, used = rewrite(read_text(args.netlist), cell_pins, kit_ports,
                             args.power, args.ground, args.netlist)
    except NetlistError as error:
        print(f"netlist_supplies: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    total = sum(used.values())
    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(used.items()))
    print(f"{args.output}: {total} cells ({summary})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
