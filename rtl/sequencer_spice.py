#!/usr/bin/env python3
"""Sequencer SPICE writer"""

import argparse
import json
import re
import sys

KIT_SPICE = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PORTS = (
    ["clk", "rst_n", "ce", "we"]
    + [f"addr{i}" for i in range(6)]
    + [f"din{i}" for i in range(4)]
    + ["test_en", "rclk", "wclk", "tm", "rd_en"]
    + [f"a{i}" for i in range(6)]
    + [f"din_l{i}" for i in range(4)]
    + ["trim_auto", "trim_en"]
    + [f"trim{i}" for i in range(16)]
    + [f"q{i}" for i in range(4)]
    + ["cal"]
    + [f"half{i}" for i in range(4)]
    + [f"trim_q{i}" for i in range(16)]
    + ["trim_done", "vdd", "vss"]
)

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CONSTANTS = {"0": "vss", "1": "vdd"}


def read_kit_pins(path):
    """Return the pin order of every kit subcircuit."""
    pins = {}
    with open(path) as handle:
        text = handle.read()

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return pins


def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def bit_names(module):
    """Name every net bit, with port names taking precedence."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str):
                sys.exit(f"error: port {port} bit {i} is tied to constant {bit}")
            name = port if len(bits) == 1 else f"{port}{i}"
            if bit in names:
                sys.exit(f"error: ports {names[bit]} and {name} share one net")
            names[bit] = name

    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(net)
            names[bit] = base if len(bits) == 1 else f"{base}{i}"

    return names


def net_of(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            sys.exit(f"error: undefined constant {bit} in the netlist")
        return CONSTANTS[bit]
    return names.setdefault(bit, f"n{bit}")


def read_spef_loads(path):
    """Return the total capacitance (F) of every net in a SPEF file, by net name."""
    names = {}
    loads = {}
    unit = None
    section = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*C_UNIT":
                scale = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}.get(fields[2].upper())
                if scale is None:
                    sys.exit(f"error: unknown capacitance unit in {path}: {line.strip()}")
                unit = float(fields[1]) * scale
            elif fields[0] == "*NAME_MAP":
                section = "names"
            elif fields[0] == "*D_NET":
                section = None
                if unit is None or len(fields) != 3:
                    sys.exit(f"error: unreadable net in {path}: {line.strip()}")
                name = names.get(fields[1], fields[1]).replace("\\", "")
                loads[name] = float(fields[2]) * unit
            elif section == "names" and fields[0].startswith("*") and len(fields) == 2:
                names[fields[0]] = fields[1]
    if not loads:
        sys.exit(f"error: no nets in {path}")
    return loads


def load_lines(module, names, loads):
    """Return one capacitor to vss for every net of the routed wiring."""
    bits = {}
    for net, info in module["netnames"].items():
        for i, bit in enumerate(info["bits"]):
            bits[net if len(info["bits"]) == 1 else f"{net}[{i}]"] = bit
    lines = ["", "* routed wire loads"]
    for k, (net, farads) in enumerate(sorted(loads.items(), key=lambda item: natural_key(item[0]))):
        if net not in bits:
            sys.exit(f"error: wire load on {net}, which the netlist does not have")
        lines.append(f"cwire{k} {net_of(bits[net], names)} vss {farads:.4g}")
    return lines


def direction(design, cell, pin):
    """Direction of a cell pin, from the instance or else from the cell's own module."""
    if pin in cell.get("port_directions", {}):
        return cell["port_directions"][pin]
    ports = design["modules"].get(cell["type"], {}).get("ports", {})
    return ports.get(pin, {}).get("direction")


def write_netlist(design, kit_pins, top, loads=None):
    module = design["modules"][top]

    # Check the port list
    json_ports = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        json_ports += [port] if width == 1 else [f"{port}{i}" for i in range(width)]
    expected = [p for p in PORTS if p not in ("vdd", "vss")]
    if sorted(json_ports) != sorted(expected):
        sys.exit(f"error: ports {json_ports} differ from {expected}")

    names = bit_names(module)
    lines = [
        "* Sequencer, generated by rtl/sequencer_spice.py from the routed netlist of rtl/sequencer.sv",
        "",
        f".subckt {top} " + " ".join(PORTS),
    ]

    # Write one instance per kit cell
    floating = 0
    unnamed = 0
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        kind = cell["type"]
        if cell_name.startswith("$"):
            unnamed += 1
            cell_name = f"{kind.removeprefix('sky130_fd_sc_hd__')}_{unnamed}"
        if kind not in kit_pins:
            sys.exit(f"error: cell {cell_name} of type {kind} is not a kit cell")
        nets = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"error: pin {pin} of {cell_name} is {len(bits)} bits wide")
                nets.append(net_of(bits[0], names))
            elif direction(design, cell, pin) == "output" or kind.endswith("conb_1"):
                floating += 1
                nets.append(f"open{floating}")
            else:
                sys.exit(f"error: pin {pin} of {cell_name} ({kind}) is not connected")
        lines.append(f"x{spice_name(cell_name)} " + " ".join(nets) + f" {kind}")

    if loads is not None:
        lines += load_lines(module, names, loads)
    lines += [f".ends {top}", ""]
    print(f"sequencer_spice: {len(module['cells'])} kit cells, {len(set(names.values()))} nets")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by Yosys write_json")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=KIT_SPICE, help="kit cell SPICE library")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--spef", help="routed wire capacitance, added as one capacitor a net")
    args = parser.parse_args()

    print(f"sequencer_spice: reading {args.json}")
    with open(args.json) as handle:
        design = json.load(handle)
    print(f"sequencer_spice: reading kit pins from {args.kit}")
    kit_pins = read_kit_pins(args.kit)

    loads = None
    if args.spef:
        print(f"sequencer_spice: reading wire loads from {args.spef}")
        loads = read_spef_loads(args.spef)
    text = write_netlist(design, kit_pins, args.top, loads)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"sequencer_spice: wrote {args.output}")


if __name__ == "__main__":
    main()
