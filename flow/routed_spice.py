#!/usr/bin/env python3
"""The routed encoder as a SPICE subcircuit on the kit's standard cells, and the pin loads that it puts on d1 to d7."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# in the order of the RTL's ports, so that the subcircuit plugs in where d_cosim did
PORTS = ["clk", "rst_n", "capture", "test_en", *(f"t[{k}]" for k in range(6, -1, -1)),
         *(f"code[{k}]" for k in range(2, -1, -1)), "tdo"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
FARADS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


class NetlistError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


# Routed Verilog

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*(?:\s*\[\d+\])?|\d+'[bh][01xz]+|\d+|[().,;:\[\]]|\S")


def plain(name):
    """One spelling for a net or instance, whether it came escaped, as a bus bit or from the SPEF."""
    name = name[1:] if name.startswith("\\") else name
    return re.sub(r"\s+", "", name).replace("\\", "")


def read_verilog(text):
    """Ports and instances of the one module: {port: direction}, [(cell, instance, {pin: net or None})]."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    modules = re.findall(r"(?s)\bmodule\b.*?\bendmodule\b", text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module in the routed netlist, found {len(modules)}")
    statements = " ".join(TOKEN.findall(modules[0])).split(" ; ")

    ports, instances = {}, []
    for statement in statements[1:]:
        words = statement.replace(" ;", "").split()
        if not words or words[0] == "endmodule":
            continue
        if words[0] in ("input", "output", "inout"):
            bus = re.fullmatch(r"\[ (\d+) : (\d+) \] (.+)", " ".join(words[1:]))
            names = bus[3].split(" , ") if bus else " ".join(words[1:]).split(" , ")
            for name in names:
                bits = range(min(int(bus[1]), int(bus[2])), max(int(bus[1]), int(bus[2])) + 1) if bus else [None]
                for bit in bits:
                    ports[plain(name) if bit is None else f"{plain(name)}[{bit}]"] = words[0]
        elif words[0] == "wire":
            continue
        elif words[0] == "assign" or len(words) < 3 or words[2] != "(":
            raise NetlistError(f"routed netlist statement not understood: {statement.strip()[:80]}")
        else:
            pins = {}
            for pin, net in re.findall(r"\. (\w+) \( ([^()]*?) ?\)", statement):
                net = net.strip()
                if re.fullmatch(r"\d+'[bh].*", net):
                    raise NetlistError(f"{words[1]} pin {pin} is tied to a constant, {net}")
                pins[pin] = plain(net) if net else None
            instances.append((words[0], plain(words[1]), pins))
    if not instances:
        raise NetlistError("the routed netlist has no cell instances")
    return ports, instances


# SPEF

def read_spef(text):
    """Total capacitance of each net in F, coupling included."""
    unit = re.search(rf"(?m)^\*C_UNIT\s+({NUMBER})\s+(\w+)\s*$", text)
    if not unit or unit[2].lower() not in FARADS:
        raise NetlistError("the SPEF gives no capacitance unit")
    scale = float(unit[1]) * FARADS[unit[2].lower()]
    names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", text.split("*PORTS")[0].split("*NAME_MAP")[-1]))
    nets = {}
    for name, value in re.findall(rf"(?m)^\*D_NET\s+(\S+)\s+({NUMBER})\s*$", text):
        net = plain(names.get(name, name))
        if net in nets:
            raise NetlistError(f"the SPEF gives {net} twice")
        nets[net] = float(value) * scale
    if not nets or text.count("*D_NET") != len(nets):
        raise NetlistError("the SPEF's *D_NET lines are not understood")
    return nets


# Kit cells

def read_subcircuits(text):
    return {words[1]: words[2:] for words in (line.split() for line in text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def read_liberty_pins(text):
    """{cell: {pin: (direction, capacitance in F)}} from a Liberty file."""
    unit = re.search(r"capacitive_load_unit\s*\(\s*(" + NUMBER + r")\s*,\s*(\w+)\s*\)", text)
    if not unit or unit[2].lower() not in FARADS:
        raise NetlistError("the Liberty gives no capacitive_load_unit")
    scale = float(unit[1]) * FARADS[unit[2].lower()]
    cells = {}
    for match in re.finditer(r"(?m)^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text):
        body = group_body(text, match.end())
        pins = {}
        for pin in re.finditer(r"(?m)^\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            # the pin's own attributes, ahead of its timing and power groups
            own = re.split(r"\{", group_body(body, pin.end()), maxsplit=1)[0]
            direction = re.search(r"direction\s*:\s*\"?(\w+)\"?\s*;", own)
            capacitance = re.search(rf"(?m)^\s*capacitance\s*:\s*({NUMBER})\s*;", own)
            pins[pin[1]] = (direction[1] if direction else None, float(capacitance[1]) * scale if capacitance else None)
        cells[match[1]] = pins
    return cells


def group_body(text, start):
    """The text of a Liberty group from just inside its opening brace to its closing one."""
    depth, position = 1, start
    while depth and position < len(text):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
    if depth:
        raise NetlistError("a Liberty group is not closed")
    return text[start:position - 1]


# Netlist

def node(net):
    if net in PORTS:
        return net.replace("[", "").replace("]", "")
    return "n_" + re.sub(r"\W", "_", net)


def check_ports(ports):
    if set(ports) != set(PORTS):
        raise NetlistError(f"the routed netlist's ports {sorted(ports)} are not the encoder's {sorted(PORTS)}")


def subcircuit(ports, instances, wires, kit, pins, kit_file, sources):
    check_ports(ports)
    lines = [f"* Generated by flow/routed_spice.py from {', '.join(sources)}. Never committed.",
             f".include {kit_file}", "",
             f".subckt clare_encoder {' '.join(node(port) for port in PORTS)} vdd vss"]
    used = set()
    for cell, name, connections in instances:
        if cell not in kit:
            raise NetlistError(f"{name}: the kit's SPICE has no {cell}")
        nodes = []
        for pin in kit[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(node(connections[pin]))
                used.add(connections[pin])
            elif pins.get(cell, {}).get(pin, (None,))[0] == "output":
                nodes.append(node(f"open_{name}_{pin}"))
            else:
                raise NetlistError(f"{name} ({cell}) leaves its pin {pin} unconnected")
        if extra := set(connections) - set(kit[cell]):
            raise NetlistError(f"{name} ({cell}) connects pins the kit's cell has not: {sorted(extra)}")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', name)} {' '.join(nodes)} {cell}")

    # wire capacitance, each net's SPEF total to vss
    if missing := sorted((used | set(PORTS)) - set(wires)):
        raise NetlistError(f"the SPEF gives no capacitance for {', '.join(missing)}")
    if unknown := sorted(set(wires) - used - set(PORTS)):
        raise NetlistError(f"the SPEF holds nets that no cell uses: {', '.join(unknown)}")
    names = [node(net) for net in wires]
    if len(set(names)) != len(names):
        raise NetlistError("two nets map onto one SPICE node")
    lines.append("")
    for index, (net, farads) in enumerate(sorted(wires.items()), 1):
        lines.append(f"cwire{index} {node(net)} vss {farads * 1e15:.4f}f")
    lines.append(".ends clare_encoder")
    return "\n".join(lines) + "\n"


def pin_loads(instances, wires, pins, sources):
    lines = [f"* Generated by flow/routed_spice.py from {', '.join(sources)}. Do not edit.",
             "* Each decision's load on the encoder: the Liberty input capacitance of the cells it",
             "* drives and the wire capacitance of its net, coupling included, as capacitors to ground."]
    for k in range(1, 8):
        net = f"t[{k - 1}]"
        loads = []
        for cell, name, connections in instances:
            for pin, connected in connections.items():
                if connected == net:
                    direction, farads = pins.get(cell, {}).get(pin, (None, None))
                    if direction != "input" or farads is None:
                        raise NetlistError(f"{net} drives {name}/{pin} ({cell}), which has no input capacitance")
                    loads.append((f"{name}/{pin} ({cell})", farads))
        if not loads or net not in wires:
            raise NetlistError(f"{net} drives no cell or has no wire capacitance")
        total = sum(farads for _, farads in loads) + wires[net]
        parts = ", ".join(f"{where} {farads * 1e15:.2f} fF" for where, farads in loads)
        lines.append(f"* d{k} (t[{k - 1}]): {parts}, wire {wires[net] * 1e15:.2f} fF")
        lines.append(f"cpin_d{k} d{k} 0 {total * 1e15:.2f}f")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True, type=Path)
    parser.add_argument("--spef", required=True, type=Path)
    parser.add_argument("--cells", required=True, type=Path, help="the kit's standard cells as SPICE")
    parser.add_argument("--liberty", required=True, type=Path, help="for pin directions and input capacitance")
    parser.add_argument("--subcircuit", type=Path)
    parser.add_argument("--pin-loads", type=Path)
    options = parser.parse_args(arguments)

    try:
        ports, instances = read_verilog(read_text(options.verilog))
        wires = read_spef(read_text(options.spef))
        kit = read_subcircuits(read_text(options.cells))
        pins = read_liberty_pins(read_text(options.liberty))
        check_ports(ports)
        outputs = {}
        if options.subcircuit:
            outputs[options.subcircuit] = subcircuit(ports, instances, wires, kit, pins, options.cells.resolve(),
                                                     [options.verilog.name, options.spef.name])
        if options.pin_loads:
            outputs[options.pin_loads] = pin_loads(instances, wires, pins,
                                                   [options.verilog.name, options.spef.name, options.liberty.name])
    except NetlistError as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        return 1
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    print(f"routed_spice: {len(instances)} cells, {len(wires)} nets, "
          f"{sum(wires.values()) * 1e15:.1f} fF of wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
