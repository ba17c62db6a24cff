#!/usr/bin/env python3
# ==============================================================================
# netlist.py  Yosys JSON of dapra_ctrl to a SPICE subcircuit
# ==============================================================================
"""Writes build/dapra_ctrl.spice from build/dapra_ctrl.json.

Run from the project's root after rtl/synth.tcl. The cells keep the pin order
of the kit's own SPICE, so that signoff can supply their subcircuits.
"""

import json
import os
import re
import sys
from pathlib import Path

SOURCE = Path("build/dapra_ctrl.json")
TARGET = Path("build/dapra_ctrl.spice")
TOP = "dapra_ctrl"
KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = ["CLK", "RST_N", "SPEED", "FLASH", "CMP", "TRACK", "AMP", "SAMP", "FB",
         "BP", "BN", "IBSEL", "D", "DRDY"]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT = {"0": "VSS", "1": "VDD"}
WIRE_LOAD = "1f"


# ---- kit cells ----------------------------------------------------------------

def kit_cells(path: Path) -> dict[str, tuple[list[str], int]]:
    """Pin order and transistor count of every subcircuit in the kit's SPICE."""
    cells = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], 0)
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            pins, count = cells[name]
            cells[name] = (pins, count + 1)
    return cells


# ---- nets ---------------------------------------------------------------------

def port_names(module: dict) -> tuple[dict[int, str], list[str]]:
    """Node name of every port bit, buses LSB first as FLASH0..FLASH5."""
    bits_of: dict[str, dict[int, object]] = {}
    for name, port in module["ports"].items():
        base, _, index = name.partition("[")
        offset = port.get("offset", 0)
        if index:
            bits_of.setdefault(base, {})[int(index.rstrip("]"))] = port["bits"][0]
        else:
            for position, bit in enumerate(port["bits"]):
                bits_of.setdefault(base, {})[position + offset] = bit
    missing = [port for port in PORTS if port not in bits_of]
    if missing:
        sys.exit(f"netlist.py: {SOURCE} has no port {', '.join(missing)}")
    names = {}
    order = []
    for port in PORTS:
        bits = bits_of[port]
        for index in sorted(bits):
            node = port if len(bits) == 1 and index == 0 else f"{port}{index}"
            bit = bits[index]
            if isinstance(bit, str):
                sys.exit(f"netlist.py: port bit {node} is tied to a constant")
            if bit in names:
                sys.exit(f"netlist.py: ports {names[bit]} and {node} share a net")
            names[bit] = node
            order.append(node)
    return names, order


def bit_node(bit, names: dict, caller: str) -> str:
    """Node of a netlist bit: a supply for a constant, else its port name or
    n<bit>, which NAMES then remembers."""
    if isinstance(bit, str):
        if bit not in CONSTANT:
            sys.exit(f"{caller}: undriven or unknown bit {bit!r}")
        return CONSTANT[bit]
    return names.setdefault(bit, f"n{bit}")


def instance_labels(cells: dict) -> dict[str, str]:
    """SPICE labels: cells named in the RTL (the analog drivers) keep their
    names, the cells of synthesis are numbered in sorted order."""
    labels, numbered = {}, 0
    for instance in sorted(cells):
        if instance.startswith("$"):
            labels[instance] = f"X{numbered}"
            numbered += 1
        else:
            labels[instance] = "X" + re.sub(r"\W+", "_", instance).strip("_")
    return labels


def main() -> None:
    if not SOURCE.exists():
        sys.exit(f"netlist.py: {SOURCE} is missing; run rtl/synth.tcl first")
    design = json.loads(SOURCE.read_text())
    if TOP not in design.get("modules", {}):
        sys.exit(f"netlist.py: {SOURCE} holds no module {TOP}")
    module = design["modules"][TOP]
    kit = kit_cells(KIT_SPICE)
    names, order = port_names(module)

    def node(bit) -> str:
        return bit_node(bit, names, "netlist.py")

    labels = instance_labels(module["cells"])
    lines = []
    transistors = 0
    counts: dict[str, int] = {}
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"netlist.py: {kind} is not a kit cell")
        pins, devices = kit[kind]
        connections = cell["connections"]
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections and len(connections[pin]) == 1:
                nodes.append(node(connections[pin][0]))
            else:
                sys.exit(f"netlist.py: pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"{labels[instance]} {' '.join(nodes)} {kind}")
        transistors += devices
        counts[kind] = counts.get(kind, 0) + 1

    nets = sorted(set(names.values()), key=lambda name: (name[0] != "n", name))
    loads = [f"Cw{index} {net} VSS {WIRE_LOAD}" for index, net in enumerate(nets)]

    text = [
        "* generated by rtl/netlist.py from build/dapra_ctrl.json (Yosys, sky130_fd_sc_hd); do not edit",
        f".subckt {TOP} VDD VSS {' '.join(order)}",
        *lines,
        "* wire load, about 1 fF a net",
        *loads,
        f".ends {TOP}",
    ]
    TARGET.write_text("\n".join(text) + "\n")
    print(f"netlist.py: {TARGET}: {len(lines)} cells, {transistors} transistors, {len(nets)} nets")
    for kind, count in sorted(counts.items()):
        print(f"  {count:4d} {kind}")


if __name__ == "__main__":
    main()
