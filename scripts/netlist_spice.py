#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

DEFAULT_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
)


# Yosys write_spice orders cell pins as the Liberty does, which differs from the kit's
# subcircuits. Take the order from the kit's own .subckt lines instead.
def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


# "T[1:15] CLKD" gives (T, 1, T1) ... (T, 15, T15), (CLKD, None, CLKD)
def expand_ports(spec):
    ports = []
    for item in spec.split():
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", item)
        if match:
            name, first, last = match.group(1), int(match.group(2)), int(match.group(3))
            step = 1 if last >= first else -1
            for index in range(first, last + step, step):
                ports.append((name, index, f"{name}{index}"))
        else:
            ports.append((item, None, item))
    return ports


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def main():
    parser = argparse.ArgumentParser(description="Write a SPICE subcircuit from a Yosys JSON netlist.")
    parser.add_argument("json_netlist")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help='signal ports in order, e.g. "T[1:15] CLKD D[0:3]"')
    parser.add_argument("--power", default="VDDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--cells", default=DEFAULT_CELLS, help="kit standard-cell SPICE library")
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        design = json.load(handle)
    module = design["modules"].get(args.top)
    if module is None:
        sys.exit(f"netlist_spice: module {args.top} not found in {args.json_netlist}")
    cell_pins = read_cell_pins(args.cells)

    # PORT NETS
    net_names = {"0": args.ground, "1": args.power}
    used = set(net_names.values())
    wanted = expand_ports(args.ports)
    module_bits = {}
    for name, port in module["ports"].items():
        offset = port.get("offset", 0)
        for position, bit in enumerate(port["bits"]):
            index = None if len(port["bits"]) == 1 and "offset" not in port else offset + position
            module_bits[(name, index)] = bit
    for bus, index, scalar in wanted:
        bit = module_bits.pop((bus, index), None)
        if bit is None:
            sys.exit(f"netlist_spice: port {scalar} is not a port bit of {args.top}")
        if isinstance(bit, str):
            sys.exit(f"netlist_spice: port {scalar} is tied to constant {bit}")
        net_names[str(bit)] = scalar
        used.add(scalar)
    if module_bits:
        missing = ", ".join(f"{bus}[{index}]" if index is not None else bus for bus, index in module_bits)
        sys.exit(f"netlist_spice: ports not listed: {missing}")

    # INTERNAL NETS
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for position, bit in enumerate(bits):
            key = str(bit)
            if key in net_names:
                continue
            label = clean(name) if len(bits) == 1 else f"{clean(name)}_{position}"
            while label in used:
                label += "_"
            net_names[key] = label
            used.add(label)

    def net_of(bit):
        key = str(bit)
        if key not in net_names:
            label = f"n{key}"
            while label in used:
                label += "_"
            net_names[key] = label
            used.add(label)
        return net_names[key]

    # INSTANCES
    lines = []
    unconnected = 0
    for number, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            sys.exit(f"netlist_spice: cell {kind} ({name}) is not in {args.cells}")
        nodes = []
        for pin in cell_pins[kind]:
            if pin == "VDD":
                nodes.append(args.power)
            elif pin == "VSS":
                nodes.append(args.ground)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"netlist_spice: pin {pin} of {name} is {len(bits)} bits wide")
                nodes.append(net_of(bits[0]))
            elif cell.get("port_directions", {}).get(pin, "output") == "output":
                unconnected += 1
                nodes.append(f"unconnected{unconnected}")
            else:
                sys.exit(f"netlist_spice: input {pin} of {name} ({kind}) is not connected")
        extra = set(cell["connections"]) - set(cell_pins[kind])
        if extra:
            sys.exit(f"netlist_spice: {name} ({kind}) has pins missing from the kit: {sorted(extra)}")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    ports = " ".join(scalar for _, _, scalar in wanted)
    with open(args.output, "w") as handle:
        handle.write(f"* generated by scripts/netlist_spice.py from {os.path.basename(args.json_netlist)}, do not edit\n")
        handle.write(f".subckt {args.top} {ports} {args.power} {args.ground}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.top}\n")
    print(f"netlist_spice: {len(lines)} cells written to {args.output}")


if __name__ == "__main__":
    main()
