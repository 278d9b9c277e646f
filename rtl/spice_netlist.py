#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

TOP = "outphase_reg"
PORTS = ["tck", "tdi", "tld", "rst_n", "en_a", "en_b", "pd", "tdo"]
SUPPLY = "vdd_a"
GROUND = "vss"
POWER_PINS = {"VPWR": SUPPLY, "VPB": SUPPLY, "VGND": GROUND, "VNB": GROUND}
TIE_CELL = "sky130_fd_sc_hd__conb_1"


def fail(message):
    sys.exit(f"spice_netlist.py: {message}")


def read_subckt_ports(path):
    ports = {}
    with open(path) as handle:
        lines = handle.read().splitlines()

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return ports


def spice_name(name):
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def build_net_names(module):
    names = {}
    for port in PORTS:
        if port not in module["ports"]:
            fail(f"port {port} missing from the synthesised module")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            fail(f"port {port} is {len(bits)} bits wide, expected 1")
        names[bits[0]] = port

    extra = set(module["ports"]) - set(PORTS)
    if extra:
        fail(f"unexpected ports {sorted(extra)}")

    # named nets before generated ones, shortest name wins
    used = set(names.values()) | {SUPPLY, GROUND}
    netnames = sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], len(item[0]), item[0]))
    for name, net in netnames:
        if net["hide_name"]:
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = spice_name(name if len(bits) == 1 else f"{name}_{index}")
            if label in used:
                continue
            names[bit] = label
            used.add(label)
    return names, used


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("output")
    parser.add_argument("--cells", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    kit_ports = read_subckt_ports(args.cells)
    if TIE_CELL not in kit_ports:
        fail(f"{TIE_CELL} not found in {args.cells}")

    with open(args.json) as handle:
        design = json.load(handle)
    if TOP not in design["modules"]:
        fail(f"module {TOP} not found in {args.json}")
    module = design["modules"][TOP]

    names, used = build_net_names(module)

    def net(bit):
        if isinstance(bit, str):
            if bit not in ("0", "1"):
                fail(f"undriven or unknown constant '{bit}' in the netlist")
            ties.add(bit)
            return "tie_lo" if bit == "0" else "tie_hi"
        if bit not in names:
            label = f"n{bit}"
            if label in used:
                fail(f"net name {label} clashes")
            names[bit] = label
            used.add(label)
        return names[bit]

    ties = set()
    instances = []
    counts = {}
    for cell_name in sorted(module["cells"]):
        cell = module["cells"][cell_name]
        kind = cell["type"]
        if kind not in kit_ports:
            fail(f"cell {kind} ({cell_name}) is not in {args.cells}")

        pins = kit_ports[kind]
        connections = cell["connections"]
        unknown = set(connections) - set(pins)
        if unknown:
            fail(f"pins {sorted(unknown)} of {kind} ({cell_name}) are not in the kit subcircuit")

        short = kind.replace("sky130_fd_sc_hd__", "")
        counts[short] = counts.get(short, 0) + 1
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in connections:
                if cell.get("port_directions", {}).get(pin) == "output":
                    nodes.append(f"{spice_name(short)}_{counts[short]}_{pin.lower()}_open")
                    continue
                fail(f"pin {pin} of {kind} ({cell_name}) is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                fail(f"pin {pin} of {kind} ({cell_name}) has {len(bits)} bits")
            nodes.append(net(bits[0]))
        instances.append((f"X{short}_{counts[short]}", nodes, kind))

    # constants left after hilomap get one shared tie cell
    if ties:
        pins = {"VGND": GROUND, "VNB": GROUND, "VPB": SUPPLY, "VPWR": SUPPLY, "HI": "tie_hi", "LO": "tie_lo"}
        nodes = []
        for pin in kit_ports[TIE_CELL]:
            if pin not in pins:
                fail(f"pin {pin} of {TIE_CELL} is unknown")
            nodes.append(pins[pin])
        instances.append(("Xconb_tie", nodes, TIE_CELL))

    lines = [
        f"* {TOP} standard-cell netlist",
        "* generated by rtl/spice_netlist.py from rtl/outphase_reg.sv, do not edit",
        "",
        f".subckt {TOP} {' '.join(PORTS)} {SUPPLY} {GROUND}",
    ]
    for name, nodes, kind in instances:
        lines.append(f"{name} {' '.join(nodes)} {kind}")
    lines.append(f".ends {TOP}")

    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
