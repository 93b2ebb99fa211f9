#!/usr/bin/env python3
"""Write the controller's Yosys netlist as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import json
import re
import sys

PORTS = ["vdd", "vss", "clk", "en", "run", "release", "ready"]
INPUTS = ["clk", "en"]
OUTPUTS = ["run", "release", "ready"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_BUFFER = "sky130_fd_sc_hd__buf_2"

# Estimated wire load: a net of this small block runs a few tens of um of met1
# (about 0.1 fF/um) plus a short drop to each pin.
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


class NetlistError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {what} {path}: {error.strerror}")


def read_kit(path):
    """Return {cell: (pins, text)} for every .subckt of the kit's SPICE."""
    lines = read_text(path, "kit SPICE").splitlines()
    cells = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            header = list(words)
            block = [lines[index]]
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                header += lines[index][1:].split()
                block.append(lines[index])
                index += 1
            if len(header) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            name = header[1]
            pins = [word for word in header[2:] if "=" not in word]
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                block.append(lines[index])
                index += 1
            if index == len(lines):
                raise NetlistError(f"{path}: subckt {name} has no .ends")
            block.append(lines[index])
            cells[name] = (pins, "\n".join(block))
        index += 1
    if not cells:
        raise NetlistError(f"{path} holds no .subckt")
    return cells


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def read_design(path, top):
    text = read_text(path, "Yosys netlist")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    try:
        modules = design["modules"]
        module = modules[top]
        ports = module["ports"]
        cells = module["cells"]
        netnames = module["netnames"]
    except (KeyError, TypeError):
        raise NetlistError(f"{path} has no module {top} with ports, cells and netnames")
    return modules, module, ports, cells, netnames


def build(design_path, kit_path, top):
    modules, module, ports, cells, netnames = read_design(design_path, top)
    kit = read_kit(kit_path)

    # Ports must be exactly the macro's, one bit each
    expected = {name: "input" for name in INPUTS} | {name: "output" for name in OUTPUTS}
    found = {name: port.get("direction") for name, port in ports.items()}
    if found != expected:
        raise NetlistError(f"module {top} has ports {found}, expected {expected}")
    bit_name = {}
    for name, port in ports.items():
        bits = port.get("bits", [])
        if len(bits) != 1 or not isinstance(bits[0], int):
            raise NetlistError(f"port {name} is not a single driven bit: {bits}")
        if bits[0] in bit_name:
            raise NetlistError(f"ports {bit_name[bits[0]]} and {name} share one net")
        bit_name[bits[0]] = name if name in INPUTS else f"core_{name}"

    # Readable names for the other nets
    for name, net in sorted(netnames.items()):
        if net.get("hide_name"):
            continue
        bits = net.get("bits", [])
        for position, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in bit_name:
                suffix = f"_{position}" if len(bits) > 1 else ""
                bit_name[bit] = spice_name(name) + suffix

    def net_of(bit, where):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise NetlistError(f"{where} is tied to undefined value {bit!r}")
        return bit_name.setdefault(bit, f"net{bit}")

    instances = []
    names_taken = set()
    drivers = {}
    loads = {}
    for input_name in INPUTS:
        drivers[input_name] = ["port"]
    for cell_name, cell in sorted(cells.items()):
        kind = cell.get("type", "")
        if kind not in kit:
            raise NetlistError(f"cell {cell_name} is of type {kind!r}, which the kit's SPICE lacks")
        pins, _ = kit[kind]
        connections = cell.get("connections", {})
        directions = dict(modules.get(kind, {}).get("ports", {}))
        directions = {pin: port.get("direction") for pin, port in directions.items()}
        directions.update(cell.get("port_directions", {}))
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(unknown)} that the kit's cell lacks")
        instance = "x" + spice_name(cell_name.split("$")[-1] if cell_name.startswith("$") else cell_name)
        if instance in names_taken:
            raise NetlistError(f"two cells map to the instance name {instance}")
        names_taken.add(instance)
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of cell {cell_name} ({kind}) is unconnected")
                nodes.append(f"open_{instance[1:]}_{pin}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
            net = net_of(bits[0], f"pin {pin} of cell {cell_name}")
            nodes.append(net)
            if directions.get(pin) == "output":
                drivers.setdefault(net, []).append(instance)
            elif directions.get(pin) == "input":
                loads.setdefault(net, []).append(instance)
            else:
                raise NetlistError(f"pin {pin} of cell {cell_name} has no direction")
        instances.append((instance, nodes, kind))

    # Output buffers at the pins, as in the co-simulation wrapper
    for output_name in OUTPUTS:
        core = f"core_{output_name}"
        loads.setdefault(core, []).append(f"x{output_name}_buffer")
        drivers[output_name] = [f"x{output_name}_buffer"]
        instances.append((f"x{output_name}_buffer", [core if pin == "A" else output_name if pin == "X"
                          else SUPPLY[pin] for pin in kit[OUTPUT_BUFFER][0]], OUTPUT_BUFFER))

    # Every net has one driver
    for net in sorted(set(drivers) | set(loads)):
        if net in ("vdd", "vss"):
            continue
        count = len(drivers.get(net, []))
        if count != 1:
            raise NetlistError(f"net {net} has {count} drivers {drivers.get(net, [])}")
    for net in drivers:
        if net not in loads and net not in OUTPUTS and not net.startswith("open_"):
            loads[net] = []

    return instances, drivers, loads, kit


def write_gates(path, top, instances, drivers, loads):
    lines = [f"* {top} as sky130_fd_sc_hd cells, written by scripts/gates_to_spice.py from the Yosys netlist",
             ".include build/ctrl/sc_cells.spice",
             "",
             f".subckt {top} {' '.join(PORTS)}",
             "",
             "* Cells"]
    for instance, nodes, kind in instances:
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines += ["", "* Estimated wire loads"]
    for net in sorted(set(drivers) | set(loads)):
        if net in ("vdd", "vss"):
            continue
        pins = len(loads.get(net, [])) + 1
        lines.append(f"cwire_{net} {net} vss {WIRE_BASE_FF + WIRE_PER_PIN_FF * pins:g}f")
    lines += ["", f".ends {top}", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def write_cells(path, kit, names, source):
    blocks = [f"* sky130_fd_sc_hd cells used by the controller, extracted from {source}"]
    for name in sorted(names):
        if name not in kit:
            raise NetlistError(f"the kit's SPICE has no cell {name}")
        blocks.append(kit[name][1])
    with open(path, "w") as handle:
        handle.write("\n".join(blocks) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="Yosys JSON netlist")
    parser.add_argument("--kit", required=True, help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("--out", required=True, help="SPICE subcircuit to write")
    parser.add_argument("--cells-out", required=True, help="file of the kit cells to write")
    parser.add_argument("--extra-cells", nargs="*", default=[], help="more kit cells for the cells file")
    parser.add_argument("--top", default="hound_ctrl")
    arguments = parser.parse_args()
    try:
        instances, drivers, loads, kit = build(arguments.netlist, arguments.kit, arguments.top)
        used = {kind for _, _, kind in instances} | set(arguments.extra_cells)
        write_cells(arguments.cells_out, kit, used, arguments.kit)
        write_gates(arguments.out, arguments.top, instances, drivers, loads)
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
