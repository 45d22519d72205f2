import json
import os
import re
import sys

TOP = "wimshunt_clkdiv"
SUPPLY = {"VDD": "dvdd", "VSS": "vss"}


def kit_ports(spice_path):
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "").replace("]", "")).lower()


def net_names(module):
    names = {}

    # PORTS FIRST
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise SystemExit(f"port {port} is tied to a constant")
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {port} share a net, a buffer cell is needed")
            names[bit] = port + (str(index) if len(info["bits"]) > 1 else "")

    # PUBLIC NAMES, THEN NUMBERS
    for name, info in sorted(module["netnames"].items(), key=lambda item: len(item[0])):
        if name.startswith("$"):
            continue
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = spice_name(name) + suffix
    return names


def convert(json_path, spice_path, kit_spice):
    design = json.load(open(json_path))
    module = design["modules"][TOP]
    kit = kit_ports(kit_spice)
    names = net_names(module)

    def net(bit):
        if isinstance(bit, str):
            raise SystemExit(f"constant {bit!r} reaches a cell pin, run hilomap")
        return names.get(bit, f"n{bit}")

    port_list = []
    for port, info in module["ports"].items():
        port_list += [names[bit] for bit in info["bits"]]
    lines = [f".subckt {TOP} {' '.join(port_list)} dvdd vss"]

    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"cell {kind} is not in the kit netlist")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                nodes.append(f"open{index}_{pin.lower()}")
        extra = set(cell["connections"]) - set(kit[kind])
        if extra:
            raise SystemExit(f"{kind} has pins {sorted(extra)} unknown to the kit netlist")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    lines.append(f".ends {TOP}")
    with open(spice_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: clkdiv_spice.py NETLIST.json NETLIST.spice")
    kit_spice = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    convert(sys.argv[1], sys.argv[2], kit_spice)
