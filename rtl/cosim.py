#!/usr/bin/env python3
# ==============================================================================
# cosim.py  dapra_ctrl split for co-simulation: kit cells at the analog nets as
#           transistors, the rest of the netlist in Icarus through d_cosim
# ==============================================================================
"""Writes, from build/dapra_ctrl.json (rtl/synth.tcl):

  build/cosim/dapra_ctrl_logic.v      the netlist's flip-flops and gates as one
                                      module with one input and one output
                                      vector, for Icarus and the kit's Verilog
  build/cosim/dapra_ctrl_cosim.spice  subcircuit dapra_ctrl_cosim, with the pins
                                      of dapra_ctrl: the kept kit cells, the
                                      bridges and the d_cosim instance

Kept as transistors: the cells that the RTL instantiates (the buffers on every
output that drives an analog net) and every cell with an input on FLASH or CMP.
So each analog block is driven and loaded by kit transistors as in the path
bench, and no bridge touches an analog block. The bridges' and d_cosim's
models (cosim_adc, cosim_dac, dapra_ctrl_logic) are the deck's, since their
thresholds follow the corner's supply and the .vvp file is found through $ROOT.

Run from the project's root after rtl/synth.tcl and rtl/netlist.py.
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import (KIT_SPICE, SOURCE, SUPPLY, TOP, WIRE_LOAD, bit_node,  # noqa: E402
                     instance_labels, kit_cells, port_names)

TARGET_DIR = Path("build/cosim")
VERILOG = TARGET_DIR / "dapra_ctrl_logic.v"
SPICE = TARGET_DIR / "dapra_ctrl_cosim.spice"
MODULE = "dapra_ctrl_logic"
PORT_BITS = 32
LIBERTY = KIT_SPICE.parents[2] / "sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
RECEIVED = {"FLASH0", "FLASH1", "FLASH2", "FLASH3", "FLASH4", "FLASH5", "CMP"}


def pin_capacitance(path: Path) -> dict[tuple[str, str], float]:
    """Input pin capacitance in fF of every cell and pin of the kit's Liberty."""
    table, cell, pin = {}, None, None
    for line in path.read_text().splitlines():
        words = line.strip()
        if words.startswith("cell ("):
            cell, pin = words.split('"')[1], None
        elif words.startswith("pin (") and cell:
            pin = words.split('"')[1]
        elif words.startswith("capacitance :") and cell and pin and (cell, pin) not in table:
            table[(cell, pin)] = float(words.split(":")[1].strip(" ;")) * 1e3
    return table


def split(module: dict, names: dict) -> tuple[list[str], list[str]]:
    """Instance names kept as transistors, and those for Icarus."""
    kept, logic = [], []
    for instance, cell in sorted(module["cells"].items()):
        inputs = [bit for pin, bits in cell["connections"].items()
                  if cell["port_directions"][pin] == "input" for bit in bits]
        receives = any(names.get(bit) in RECEIVED for bit in inputs)
        (kept if receives or not instance.startswith("$") else logic).append(instance)
    return kept, logic


def main() -> None:
    if not SOURCE.exists():
        sys.exit(f"cosim.py: {SOURCE} is missing; run rtl/synth.tcl first")
    module = json.loads(SOURCE.read_text())["modules"][TOP]
    kit = kit_cells(KIT_SPICE)
    names, order = port_names(module)
    kept, logic = split(module, names)
    cells = module["cells"]
    # The labels of rtl/netlist.py, so that a kept cell has its name in path.
    labels = instance_labels(cells)

    def net(bit) -> str:
        return bit_node(bit, names, "cosim.py")

    def pins(instance: str, direction: str) -> list:
        cell = cells[instance]
        return [bits[0] for pin, bits in cell["connections"].items()
                if cell["port_directions"][pin] == direction]

    driven_by_logic = {bit for instance in logic for bit in pins(instance, "output")}
    read_by_logic = {bit for instance in logic for bit in pins(instance, "input")
                     if not isinstance(bit, str)}
    driven_by_kept = {bit for instance in kept for bit in pins(instance, "output")}
    read_by_kept = {bit for instance in kept for bit in pins(instance, "input")
                    if not isinstance(bit, str)}
    inputs_of_top = {bit for name, port in module["ports"].items()
                     if port["direction"] == "input" for bit in port["bits"]}
    outputs_of_top = {bit for name, port in module["ports"].items()
                      if port["direction"] == "output" for bit in port["bits"]}

    # Into Icarus: the top's inputs and the kept cells' outputs that the logic
    # reads. Out of Icarus: what the logic drives for the kept cells and the
    # top's outputs (D, DRDY).
    to_logic = sorted((read_by_logic & (inputs_of_top | driven_by_kept)), key=lambda b: net(b))
    from_logic = sorted((driven_by_logic & (read_by_kept | outputs_of_top)), key=lambda b: net(b))
    unknown = read_by_logic - inputs_of_top - driven_by_kept - driven_by_logic
    if unknown:
        sys.exit(f"cosim.py: nets read by the logic with no driver: {sorted(map(net, unknown))}")
    for bit in driven_by_logic & driven_by_kept:
        sys.exit(f"cosim.py: net {net(bit)} has drivers on both sides")

    # ---- Verilog ------------------------------------------------------------
    # d_cosim takes the first node of a SPICE list as the MSB of the Verilog
    # port, and ports follow one another. An output port wider than 32 bits
    # stalled the run (doc/failures.md, entry 37), so the outputs leave
    # through ports of at most 32 bits, OUT0 first.
    n_in, n_out = len(to_logic), len(from_logic)
    if n_in > PORT_BITS:
        sys.exit(f"cosim.py: {n_in} inputs; a port takes at most {PORT_BITS}")
    index_in = {bit: n_in - 1 - position for position, bit in enumerate(to_logic)}
    widths = [min(PORT_BITS, n_out - start) for start in range(0, n_out, PORT_BITS)]
    place_out = {}
    for position, bit in enumerate(from_logic):
        port, offset = divmod(position, PORT_BITS)
        place_out[bit] = f"OUT{port}[{widths[port] - 1 - offset}]"

    def vnet(bit) -> str:
        if isinstance(bit, str):
            return {"0": "1'b0", "1": "1'b1"}[bit]
        if bit in index_in:
            return f"IN[{index_in[bit]}]"
        return f"w{bit}"

    wires = sorted({bit for instance in logic for bit in pins(instance, "output")})
    vlines = [
        "// generated by rtl/cosim.py from build/dapra_ctrl.json; do not edit",
        "// The flip-flops and gates of dapra_ctrl that run in Icarus inside ngspice",
        "// (d_cosim). Ports: one input vector and output vectors of at most 32 bits,",
        "// each MSB first in SPICE.",
        "`timescale 1ns / 1ps",
        f"module {MODULE} (input wire [{n_in - 1}:0] IN, "
        + ", ".join(f"output wire [{width - 1}:0] OUT{port}" for port, width in enumerate(widths)) + ");",
    ]
    vlines += [f"  wire w{bit};" for bit in wires]
    for number, instance in enumerate(logic):
        cell = cells[instance]
        connections = ", ".join(f".{pin}({vnet(bits[0])})" for pin, bits in sorted(cell["connections"].items()))
        vlines.append(f"  {cell['type']} c{number} ({connections});")
    for bit in from_logic:
        vlines.append(f"  assign {place_out[bit]} = w{bit};")
    vlines.append("endmodule")

    # ---- SPICE --------------------------------------------------------------
    slines = [
        "* generated by rtl/cosim.py from build/dapra_ctrl.json (Yosys, sky130_fd_sc_hd); do not edit",
        "* dapra_ctrl with its flip-flops and gates in Icarus (build/cosim/dapra_ctrl_logic.v)",
        "* and the kit cells at the analog nets as transistors. The deck defines the",
        "* models cosim_adc, cosim_dac and dapra_ctrl_logic.",
        f".subckt {TOP}_cosim VDD VSS {' '.join(order)}",
        "* ---- kit cells kept as transistors",
    ]
    transistors = 0
    for instance in kept:
        cell = cells[instance]
        kind = cell["type"]
        cell_pins, devices = kit[kind]
        nodes = []
        for pin in cell_pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            else:
                nodes.append(net(cell["connections"][pin][0]))
        slines.append(f"{labels[instance]} {' '.join(nodes)} {kind}")
        transistors += devices
    slines += [
        "* ---- into Icarus, out of Icarus",
        f"AIN  [{' '.join(net(b) for b in to_logic)}]",
        f"+    [{' '.join('d_' + net(b) for b in to_logic)}] cosim_adc",
        f"ALOGIC [{' '.join('d_' + net(b) for b in to_logic)}]",
        f"+    [{' '.join('d_' + net(b) for b in from_logic)}] {MODULE}",
        f"AOUT [{' '.join('d_' + net(b) for b in from_logic)}]",
        f"+    [{' '.join(net(b) for b in from_logic)}] cosim_dac",
        "* ---- wire load on the nets that stay analog, about 1 fF a net",
    ]
    analog_nets = sorted({net(b) for b in driven_by_kept | read_by_kept | set(to_logic) | set(from_logic)
                          if not isinstance(b, str)} - {"VDD", "VSS"})
    slines += [f"Cw{index} {name} VSS {WIRE_LOAD}" for index, name in enumerate(analog_nets)]
    # The Icarus cells' input pins load the nets that enter Icarus as they load
    # them in path (Liberty pin capacitance, typical corner).
    capacitance = pin_capacitance(LIBERTY)
    slines.append("* ---- input pins of the cells in Icarus, from the kit's Liberty (tt)")
    for bit in to_logic:
        load = 0.0
        for instance in logic:
            cell = cells[instance]
            for pin, bits in cell["connections"].items():
                if cell["port_directions"][pin] == "input" and bits[0] == bit:
                    if (cell["type"], pin) not in capacitance:
                        sys.exit(f"cosim.py: no capacitance for {cell['type']}/{pin} in {LIBERTY}")
                    load += capacitance[(cell["type"], pin)]
        slines.append(f"Cp_{net(bit)} {net(bit)} VSS {load:.2f}f")
    slines.append(f".ends {TOP}_cosim")

    TARGET_DIR.mkdir(parents=True, exist_ok=True)
    VERILOG.write_text("\n".join(vlines) + "\n")
    SPICE.write_text("\n".join(slines) + "\n")
    print(f"cosim.py: {len(kept)} cells kept ({transistors} transistors), {len(logic)} in Icarus, "
          f"{n_in} bridges in, {n_out} out")


if __name__ == "__main__":
    main()
