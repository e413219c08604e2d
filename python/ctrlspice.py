import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def cell_ports(library_text):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    for line in library_text.splitlines():
        match = SUBCKT.match(line.strip())
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def net_names(module):
    """A name for every bit: its port's where there is one, else its public wire's, else n<bit>."""
    names = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is a bus; the converter takes single-bit ports")
        names.setdefault(port["bits"][0], name)

    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        for index, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            if isinstance(bit, int):
                names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", label))
    for connections in (cell["connections"].values() for cell in module["cells"].values()):
        for bits in connections:
            for bit in bits:
                if isinstance(bit, int):
                    names.setdefault(bit, f"n{bit}")

    if len(set(names.values())) != len(names):
        raise NetlistError("two nets of the netlist would share a name")
    return names


def convert(design, library_ports, top):
    module = design["modules"].get(top)
    if module is None:
        raise NetlistError(f"module {top} is not in the synthesized netlist")
    names = net_names(module)
    lines = [f".subckt {top} vdd vss " + " ".join(module["ports"])]

    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library_ports:
            raise NetlistError(f"cell {kind} of {instance} is not a kit cell")
        nodes = []
        for port in library_ports[kind]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
                continue
            bits = cell["connections"].get(port)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"pin {port} of {instance} ({kind}) is not connected")
            bit = bits[0]
            if bit in ("0", "1", "x", "z"):
                raise NetlistError(f"pin {port} of {instance} ({kind}) is tied to constant {bit}")
            nodes.append(names[bit])
        lines.append(f"X{index} " + " ".join(nodes) + f" {kind}")

    lines.append(f".ends {top}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a subcircuit of kit cells")
    parser.add_argument("json", type=Path)
    parser.add_argument("library", type=Path, help="the kit's cell subcircuits")
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="ankercharge_ctrl")
    parser.add_argument("--source", default="", help="what made the netlist, for the header")
    args = parser.parse_args(argv)

    try:
        design = json.loads(args.json.read_text())
        lines = convert(design, cell_ports(args.library.read_text()), args.top)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"ctrlspice: {error}", file=sys.stderr)
        return 1

    header = [f"* {args.top}: kit cells from {args.source or args.json}, written by python/ctrlspice.py",
              "* Built at make time and never committed."]
    args.output.write_text("\n".join(header + lines) + "\n")
    print(f"{args.output}: {len(lines) - 2} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
