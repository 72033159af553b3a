#!/usr/bin/env python3
"""Turn the OpenROAD CDL of duivi_seq_core into an ngspice netlist of kit cells."""

import argparse
import re
import sys
from pathlib import Path

TOP = "duivi_seq_core"
PORTS = ["VDD", "VSS", "CLK", "RESET_B", "RANGE", "HOLD0", "HOLD1", "HOLD2", "HOLD3",
         "RNG", "PRE", "READY"]
FLOP_PREFIXES = ("sg13g2_dfrbp", "sg13g2_sdfrbp", "sg13g2_sdfbbp")


def fail(message):
    sys.exit(f"seq_cdl_to_spice: {message}")


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                fail(f"continuation without a line in {path}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell_pins(path):
    pins = {}
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        fail(f"no subcircuits in {path}")
    return pins


def net_name(name):
    name = name.replace("\\", "")
    bus = re.fullmatch(r"HOLD\[(\d)\]", name)
    if bus:
        return "HOLD" + bus.group(1)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_cdl(cdl_path):
    ports = None
    instances = []
    for line in logical_lines(cdl_path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] != TOP:
                fail(f"unexpected subcircuit {words[1]} in {cdl_path}")
            ports = [net_name(word) for word in words[2:]]
        elif keyword == ".ends":
            continue
        elif keyword.startswith("x"):
            words = [word for word in words if word != "/"]
            instances.append((net_name(words[0]), words[-1], [net_name(word) for word in words[1:-1]]))
        else:
            fail(f"cannot read line in {cdl_path}: {line}")
    if ports is None:
        fail(f"no {TOP} subcircuit in {cdl_path}")
    return ports, instances


def check_flops(instances):
    """Every flop is clocked by the gated clock port and reset by RESET_B."""
    flops = [(name, pins) for name, cell, pins in instances if cell.startswith(FLOP_PREFIXES)]
    if not flops:
        fail("no flops found")
    for name, pins in flops:
        if pins["CLK"] != "CLK":
            fail(f"flop {name} is clocked by {pins['CLK']}, not by the port CLK")
        if pins["RESET_B"] != "RESET_B":
            fail(f"flop {name} is reset by {pins['RESET_B']}, not by the port RESET_B")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cdl")
    parser.add_argument("masters", help="sg13g2_stdcell.cdl of the kit")
    parser.add_argument("cells", help="sg13g2_stdcell.spice of the kit")
    parser.add_argument("output")
    arguments = parser.parse_args()

    master_pins = read_cell_pins(arguments.masters)
    spice_pins = read_cell_pins(arguments.cells)
    ports, cdl_instances = read_cdl(arguments.cdl)

    # PORT CHECK
    expected = set(PORTS) - {"VDD", "VSS"}
    if set(ports) - {"VDD", "VSS"} != expected:
        fail(f"ports {sorted(ports)} differ from {sorted(expected)}")

    # CELL PINS
    # write_cdl orders nets as the CDL masters do, so nets are bound to pin
    # names there and written in the order of the kit SPICE.
    instances = []
    for name, cell, nets in cdl_instances:
        if cell not in master_pins or cell not in spice_pins:
            fail(f"{name} uses {cell}, which the kit CDL or SPICE lacks")
        if len(nets) != len(master_pins[cell]) or set(master_pins[cell]) != set(spice_pins[cell]):
            fail(f"{name} does not match the pins of {cell}")
        instances.append((name, cell, dict(zip(master_pins[cell], nets))))

    check_flops(instances)

    # WRITE
    lines = [f"* {TOP} cells from {arguments.cdl}", f".subckt {TOP} " + " ".join(PORTS)]
    for name, cell, pins in instances:
        lines.append(f"{name} " + " ".join(pins[pin] for pin in spice_pins[cell]) + f" {cell}")
    lines.append(f".ends {TOP}")
    Path(arguments.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
