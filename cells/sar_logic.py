#!/usr/bin/env python3
"""SAR logic netlist for ngspice, from the flow's routed Verilog and its extracted parasitics"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "sar_logic", "base")
VERILOG = os.path.join(RESULTS, "6_final.v")
SPEF = os.path.join(RESULTS, "6_final.spef")
OUTPUT = os.path.join(ROOT, "build", "flow", "sar_logic.spice")
KIT_SPICE = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
KIT_LEF = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")

PREFIX = "sky130_fd_sc_hd__"
PORTS = ("clk rst_n start comp track dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp_en ref_rst ref_set "
         "dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdd vss").split()
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
LEFT_OUT = re.compile(rf"^{PREFIX}(tapvpwrvgnd|tap|fill|decap|lpflow_decapkapwr)")


class NetlistError(Exception):
    pass


def progress(text):
    print(f"sar_logic: {text}", flush=True)


def kit_pin_orders(path):
    """Pin order of every subcircuit in the kit's cell SPICE, continuation lines joined."""
    orders = {}
    statement = None
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("+") and statement is not None:
                statement += " " + line[1:]
                continue
            if statement is not None:
                fields = statement.split()
                orders[fields[1]] = fields[2:]
                statement = None
            if line.lower().startswith(".subckt"):
                statement = line
    if statement is not None:
        fields = statement.split()
        orders[fields[1]] = fields[2:]
    return orders


def kit_outputs(path):
    """Output pins of every macro in the kit's LEF."""
    outputs = {}
    macro = pin = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["MACRO"]:
                macro = fields[1]
                outputs[macro] = set()
            elif fields[:1] == ["PIN"]:
                pin = fields[1]
            elif fields[:2] == ["DIRECTION", "OUTPUT"] and macro and pin:
                outputs[macro].add(pin)
    return outputs


def verilog_tokens(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    pattern = re.compile(r"\s*(\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bhdo][0-9a-fA-FxXzZ_]+|\d+|\S)")
    position = 0
    tokens = []
    while position < len(text):
        match = pattern.match(text, position)
        if not match:
            break
        token = match.group(1)
        # An escaped name ends at white space, and a bit select may follow it
        if token.startswith("\\"):
            token = token[1:]
        tokens.append(token)
        position = match.end()
    return tokens


def read_verilog(path):
    """Instances of the routed module as (name, cell, {pin: net}), with bus bits named as in the SPEF."""
    with open(path) as handle:
        tokens = verilog_tokens(handle.read())
    if tokens[:2] != ["module", "sar_logic"]:
        raise NetlistError(f"{path} does not begin with module sar_logic")
    body = tokens[tokens.index(";") + 1:]
    instances = []
    index = 0
    while index < len(body):
        token = body[index]
        if token == "endmodule":
            return instances
        if token in ("input", "output", "inout", "wire"):
            index = body.index(";", index) + 1
            continue
        if token == "assign":
            raise NetlistError(f"the routed Verilog holds an assign statement near '{' '.join(body[index:index + 6])}'")
        cell, name = token, body[index + 1]
        if body[index + 2] != "(":
            raise NetlistError(f"unexpected text near '{' '.join(body[index:index + 6])}'")
        index += 3
        pins = {}
        while body[index] != ")":
            if body[index] == ",":
                index += 1
                continue
            if body[index] != "." or body[index + 2] != "(":
                raise NetlistError(f"unexpected connection near '{' '.join(body[index:index + 6])}' in {name}")
            pin = body[index + 1]
            index += 3
            net = None
            while body[index] != ")":
                if net is not None:
                    raise NetlistError(f"pin {name}/{pin} connects to an expression, not one net")
                net = body[index]
                index += 1
            if net is not None and re.match(r"^\d+'", net):
                raise NetlistError(f"pin {name}/{pin} is tied to the constant {net}")
            pins[pin] = net
            index += 1
        if body[index + 1] != ";":
            raise NetlistError(f"instance {name} does not end with ';'")
        index += 2
        instances.append((name, cell, pins))
    raise NetlistError(f"{path} has no endmodule")


def read_spef(path):
    """Total capacitance of every net in fF."""
    with open(path) as handle:
        text = handle.read()
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF|NF)\s*$", text, re.M)
    if not unit:
        raise NetlistError(f"{path} has no *C_UNIT line")
    scale = float(unit.group(1)) * {"FF": 1.0, "PF": 1e3, "NF": 1e6}[unit.group(2)]
    names = {}
    block = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b)", text, re.M | re.S)
    if block:
        for line in block.group(1).splitlines():
            fields = line.split()
            if len(fields) == 2:
                names[fields[0]] = fields[1]
    capacitance = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+([0-9.eE+-]+)\s*$", text, re.M):
        name = names.get(match.group(1), match.group(1))
        capacitance[name.replace("\\", "")] = float(match.group(2)) * scale
    if not capacitance:
        raise NetlistError(f"{path} holds no *D_NET")
    return capacitance


def node_name(net):
    """A SPICE node for a Verilog net: bus bits of the ports lose their brackets, other characters become '_'."""
    bit = re.match(r"^(dac|dout)\[(\d)\]$", net)
    if bit:
        return bit.group(1) + bit.group(2)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def build(kit_path, lef_path):
    orders = kit_pin_orders(kit_path)
    outputs = kit_outputs(lef_path)
    instances = read_verilog(VERILOG)
    capacitance = read_spef(SPEF)
    progress(f"{len(instances)} instances in {os.path.relpath(VERILOG, ROOT)}, "
             f"{len(capacitance)} nets in {os.path.relpath(SPEF, ROOT)}")

    # Instances of kit cells
    left_out = 0
    lines = []
    nodes = {}
    loads = {}
    dangling = 0
    for name, cell, pins in sorted(instances, key=lambda item: item[0]):
        if LEFT_OUT.match(cell):
            left_out += 1
            continue
        if cell not in orders:
            raise NetlistError(f"{cell} ({name}) is not in the kit's cell SPICE")
        connections = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
                continue
            net = pins.get(pin)
            if net is None and pin not in outputs.get(cell, ()):
                raise NetlistError(f"{name} ({cell}) leaves its input {pin} open")
            if net is None:
                dangling += 1
                connections.append(f"open_{node_name(name)}_{pin}")
                continue
            node = node_name(net)
            if nodes.setdefault(node, net) != net:
                raise NetlistError(f"nets {nodes[node]} and {net} map to one node {node}")
            loads[net] = loads.get(net, 0) + 1
            connections.append(node)
        extra = set(pins) - set(orders[cell])
        if extra:
            raise NetlistError(f"{name} ({cell}) connects pins that the kit's subcircuit lacks: {sorted(extra)}")
        lines.append(f"X{node_name(name)} {' '.join(connections)} {cell}")

    for port in PORTS:
        if port in ("vdd", "vss"):
            continue
        if port not in nodes:
            raise NetlistError(f"no instance connects to the port {port}")

    # Routed capacitance of each net
    capacitors = []
    for net in sorted(loads, key=node_name):
        if net not in capacitance:
            if loads[net] > 1 or node_name(net) in PORTS:
                raise NetlistError(f"net {net} has no capacitance in the SPEF")
            continue
        capacitors.append(f"C{node_name(net)} {node_name(net)} vss {capacitance[net]:.2f}f")

    header = [
        "* SAR logic, routed netlist of kit cells",
        "* Generated by cells/sar_logic.py from the flow's routed netlist and its extracted",
        "* parasitics. Run the flow again (make flow), do not edit this file.",
        "* Tap, fill and decap cells are left out, because they hold no devices or no function",
        "* on an ideal supply. Each net's total routed capacitance is lumped to vss.",
        "",
        f".subckt sar_logic {' '.join(PORTS[:13])}",
        f"+ {' '.join(PORTS[13:])}",
        "",
        "* Cells",
    ]
    text = "\n".join(header + lines + ["", "* Routed net capacitance"] + capacitors + [".ends sar_logic", ""])
    progress(f"{len(lines)} cells, {len(capacitors)} net capacitances, "
             f"{left_out} physical cells left out, {dangling} open pins")
    return text


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise NetlistError("PDK_ROOT is not set")
    if not os.path.isdir(os.path.join(pdk, "sky130A")):
        raise NetlistError(f"PDK_ROOT ({pdk}) does not hold sky130A")
    kit_path = os.path.join(pdk, KIT_SPICE)
    lef_path = os.path.join(pdk, KIT_LEF)
    for path in (kit_path, lef_path, VERILOG, SPEF):
        if not os.path.isfile(path):
            raise NetlistError(f"{path} is missing")
    text = build(kit_path, lef_path)
    with open(OUTPUT, "w") as handle:
        handle.write(text)
    progress(f"wrote {os.path.relpath(OUTPUT, ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"sar_logic: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
