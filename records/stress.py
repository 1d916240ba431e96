#!/usr/bin/env python3
"""Largest gate and drain voltages of every HV device over one whole channel measurement."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# The kit rates sg13_hv gates at 3.3 V at 27 C.
RATING_V = 3.3
DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim"}
GROUNDS = {"0", "gnd"}
PAIRS = (("vgs", "g", "s"), ("vgd", "g", "d"), ("vds", "d", "s"))
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CHANNEL_DECK = Path("benches/channel.sp")


def logical_lines(text):
    """Lower-case lines with continuations joined and whole-line comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def split_subcircuits(lines):
    """Top-level lines and a table of subcircuits (ports, body)."""
    top = []
    subcircuits = {}
    current = None
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt in {current}")
            if len(tokens) < 2:
                raise ValueError(f"unnamed .subckt: {line!r}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = tokens[1]
            if current in subcircuits:
                raise ValueError(f"subcircuit {current} defined twice")
            subcircuits[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            subcircuits[current][1].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return top, subcircuits


def instance_parts(line):
    """Name, nodes and subcircuit of an X line."""
    tokens = line.split()
    end = len(tokens)
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            end = index
            break
    if end < 3:
        raise ValueError(f"instance with no nodes: {line!r}")
    return tokens[0], tokens[1:end - 1], tokens[end - 1]


def flatten(lines, subcircuits, prefix="", ports=None):
    """Every HV MOS below these lines, as (name, model, {d, g, s, b: node}) in ngspice's names."""
    ports = ports or {}

    def node_name(node):
        if node in GROUNDS:
            return "0"
        if node in ports:
            return ports[node]
        return prefix + node

    devices = []
    for line in lines:
        if not line.startswith("x"):
            continue
        name, nodes, model = instance_parts(line)
        nodes = [node_name(node) for node in nodes]
        if model in DEVICES:
            if len(nodes) != 4:
                raise ValueError(f"{prefix}{name}: {model} takes 4 nodes, got {len(nodes)}")
            devices.append((prefix + name, model, dict(zip("dgsb", nodes))))
        elif model in subcircuits:
            inner_ports, body = subcircuits[model]
            if len(nodes) != len(inner_ports):
                raise ValueError(f"{prefix}{name}: {model} has {len(inner_ports)} ports, got {len(nodes)}")
            devices += flatten(body, subcircuits, f"{prefix}{name}.", dict(zip(inner_ports, nodes)))
        elif model not in PASSIVES:
            raise ValueError(f"{prefix}{name}: unknown subcircuit {model}")
    return devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def control_lines(devices):
    """ngspice lines that print the largest |VGS|, |VGD| and |VDS| of each device."""
    lines = []
    for name, _, terminals in devices:
        for pair, plus, minus in PAIRS:
            lines.append(f"let stress_{pair} = vecmax(abs({voltage(terminals[plus])} - {voltage(terminals[minus])}))")
        lines.append(f'echo "stress {name} $&stress_vgs $&stress_vgd $&stress_vds"')
    return lines


def read_stress(text, devices):
    """Largest (vgs, vgd, vds) of each device from the simulator's log."""
    found = {}
    for match in re.finditer(rf"(?m)^stress (\S+) (.*)$", text):
        name, rest = match[1], match[2].split()
        if len(rest) != 3 or not all(re.fullmatch(NUMBER, value) for value in rest):
            raise ValueError(f"garbled stress line for {name}: {match[0]!r}")
        if name in found:
            raise ValueError(f"{name} reported twice")
        values = tuple(float(value) for value in rest)
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ValueError(f"{name}: stress values out of range {values}")
        found[name] = values
    names = [name for name, _, _ in devices]
    missing = sorted(set(names) - set(found))
    extra = sorted(set(found) - set(names))
    if missing:
        raise ValueError(f"no stress line for {len(missing)} devices, first {missing[0]}")
    if extra:
        raise ValueError(f"stress line for unknown device {extra[0]}")
    return found


def largest(values):
    """(pair, volts) of the largest of one device's (vgs, vgd, vds)."""
    index = max(range(len(PAIRS)), key=lambda k: values[k])
    return PAIRS[index][0], values[index]


def over_rating(stress, rating=RATING_V):
    """Devices with any pair above the rating, worst first."""
    rows = [(name, *largest(values), values) for name, values in stress.items() if max(values) > rating]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def inline(path, root, seen=()):
    """A deck's text with its .include files pasted in and $ROOT filled in."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if match:
            lines.append(inline((path.parent / match[1]).resolve(), root, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def stress_deck(channel_text, header, netlist, devices):
    """The channel deck on the corner's models with the stress lines added to its control block."""
    body = channel_text.split("\n", 1)[1]
    if body.lower().count(".endc") != 1:
        raise ValueError("the channel deck must hold exactly one control block")
    start = body.lower().index(".endc")
    control = "\n".join(["* HV device stress"] + control_lines(devices))
    return "\n".join([
        "CLARE HV device stress over one whole channel measurement",
        f".include {header}",
        f".include {netlist}",
        body[:start] + control,
        body[start:],
    ])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    root = Path.cwd()

    channel_text = inline((root / CHANNEL_DECK).resolve(), root)
    top, subcircuits = split_subcircuits(logical_lines(netlist.read_text() + "\n" + channel_text.split("\n", 1)[1]))
    devices = flatten(top, subcircuits)
    if not devices:
        raise ValueError("the channel holds no HV device")

    deck = folder / "stress.sp"
    deck.write_text(stress_deck(channel_text, header, netlist, devices))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "stress.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise ValueError(f"ngspice failed on {deck}, see stress.log")

    stress = read_stress(log, devices)
    table = [f"{'device':44} {'model':13} {'largest':8} {'vgs':>6} {'vgd':>6} {'vds':>6}"]
    models = {name: model for name, model, _ in devices}
    for name, pair, volts, values in over_rating(stress):
        table.append(f"{name:44} {models[name]:13} {pair:8} " + " ".join(f"{value:6.3f}" for value in values))
    (folder / "stress_table.txt").write_text("\n".join(table) + "\n")

    for k, (pair, _, _) in enumerate(PAIRS):
        print(f"max_{pair}_v = {max(values[k] for values in stress.values()):.4f}")
    print(f"devices_checked = {len(stress)}")
    print(f"devices_over_rating = {len(table) - 1}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError) as problem:
        sys.exit(f"stress: {problem}")
