#!/usr/bin/env python3
"""Sequencer gate netlist to SPICE"""

import argparse
import json
import re
import sys

INPUTS = ["clk", "rst_n", "en", "we", "mode", ("addr", 4), ("din", 16)]
OUTPUTS = ["rwl_en", "wwl_en", "wdrv_en", "sa_en", "mode_q", "clk_c",
           ("addr_q", 4), ("din_q", 16)]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def expand(ports):
    names = []
    for port in ports:
        if isinstance(port, tuple):
            base, width = port
            names += [(base, index, f"{base}{index}") for index in range(width)]
        else:
            names.append((port, 0, port))
    return names


def read_kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_")


def convert(module, kit_ports, top):
    net_names = {}

    # Name the port bits
    subckt_ports = []
    for direction, ports in (("input", INPUTS), ("output", OUTPUTS)):
        for base, index, name in expand(ports):
            port = module["ports"].get(base)
            if port is None or port["direction"] != direction:
                raise NetlistError(f"{top} has no {direction} {base}")
            if index >= len(port["bits"]):
                raise NetlistError(f"{top}.{base} has no bit {index}")
            bit = port["bits"][index]
            if not isinstance(bit, int):
                raise NetlistError(f"{top}.{base}[{index}] is tied to {bit!r}")
            if bit in net_names:
                raise NetlistError(
                    f"{name} and {net_names[bit]} are one net, which a "
                    "SPICE subcircuit cannot show without a buffer")
            net_names[bit] = name
            subckt_ports.append(name)

    listed = {(base, index) for base, index, _ in expand(INPUTS + OUTPUTS)}
    for base, port in module["ports"].items():
        for index in range(len(port["bits"])):
            if (base, index) not in listed:
                raise NetlistError(f"{top}.{base}[{index}] has no place "
                                   "in the subcircuit port list")

    # Name the internal nets
    taken = set(net_names.values()) | set(SUPPLIES.values())
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in net_names:
                continue
            base = spice_name(name) + (str(index) if len(net["bits"]) > 1 else "")
            candidate = base
            while candidate in taken:
                candidate += "_"
            net_names[bit] = candidate
            taken.add(candidate)

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} left on a cell pin")
        if bit not in net_names:
            net_names[bit] = f"n{bit}"
        return net_names[bit]

    # Write one line per cell
    # Pins follow the kit's .subckt lines, whose order differs from the
    # Liberty pin order that Yosys keeps.
    lines = []
    driven = set()
    shorted = set()
    used = set()
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        cell_type = cell["type"]
        if cell_type.startswith("$"):
            raise NetlistError(f"unmapped cell {name} ({cell_type})")
        if cell_type not in kit_ports:
            raise NetlistError(f"{cell_type} is not a kit subcircuit")
        instance = f"X{number}"
        pins = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            direction = cell["port_directions"].get(pin)
            if not bits:
                if direction == "output":
                    pins.append(f"{instance}_{pin.lower()}_open")
                    continue
                raise NetlistError(f"{name} ({cell_type}) pin {pin} is open")
            if len(bits) != 1:
                raise NetlistError(f"{name} pin {pin} is {len(bits)} bits wide")
            pins.append(net(bits[0]))
            if direction != "output":
                used.add(bits[0])
            elif bits[0] in driven:
                shorted.add(bits[0])
            else:
                driven.add(bits[0])
        extra = set(cell["connections"]) - set(kit_ports[cell_type])
        if extra:
            raise NetlistError(f"{name} ({cell_type}) has pins {sorted(extra)} "
                               "that the kit subcircuit lacks")
        lines.append(f"{instance} {' '.join(pins)} {cell_type}")

    # Check the connectivity
    inputs = {module["ports"][base]["bits"][index]
              for base, index, _ in expand(INPUTS)}
    outputs = {module["ports"][base]["bits"][index]
               for base, index, _ in expand(OUTPUTS)}
    faults = [("nets read but never driven", used - driven - inputs),
              ("outputs not driven by a cell", outputs - driven),
              ("nets driven but never used", driven - used - outputs),
              ("nets driven by more than one cell", shorted)]
    for fault, bits in faults:
        if bits:
            names = ", ".join(sorted(net(bit) for bit in bits))
            raise NetlistError(f"{fault}: {names}")

    header = [f".subckt {top}"]
    ports = subckt_ports + ["vdd", "vss"]
    for start in range(0, len(ports), 12):
        header.append("+ " + " ".join(ports[start:start + 12]))
    return "\n".join(header + lines + [".ends", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="santrip_sequencer")
    args = parser.parse_args()

    try:
        with open(args.json) as handle:
            design = json.load(handle)
        module = design["modules"].get(args.top)
        if module is None:
            raise NetlistError(f"{args.top} is not in {args.json}")
        text = convert(module, read_kit_ports(args.kit_spice), args.top)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        sys.exit(f"netlist_spice: {error}")

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} gate netlist\n{text}")
    cells = sum(line.startswith("X") for line in text.splitlines())
    print(f"netlist_spice: wrote {args.output} with {cells} cells")


if __name__ == "__main__":
    main()
