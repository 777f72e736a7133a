"""Resistance that the photocurrent and the sense tap share at each string's bottom node, from an rc extraction."""

import re
import sys
from pathlib import Path

import numpy as np

# 0.025 % of the 40 kOhm string, half of the ratio's systematic budget
LIMIT_OHM = 10.0

NODES = {"bh": "xfb_bh", "bl": "xfb_bl"}


class KelvinError(Exception):
    pass


def parse(text):
    """Resistors as (a, b, ohm) and devices as (name, nodes, model) from a flat extracted netlist."""
    resistors, devices = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise KelvinError(f"unreadable resistor: {line}")
            try:
                value = float(words[3])
            except ValueError:
                raise KelvinError(f"unreadable resistor: {line}") from None
            resistors.append((words[1], words[2], value))
        elif words[0][0] in "Xx":
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise KelvinError(f"device without a kit model: {line}")
            devices.append((words[0], words[1:words.index(model)], model))
    return resistors, devices


def shared(resistors, devices, base):
    """Ohms from the string's head terminal to the sense gate's terminal while 1 A flows out through the force gates."""
    def piece(node):
        return node.lower() == base or node.lower().startswith(base + "__")

    wires = [(a, b, ohm) for a, b, ohm in resistors if piece(a) and piece(b)]
    heads, force, sense = [], [], []
    for name, nodes, model in devices:
        mine = [node for node in nodes if piece(node)]
        if not mine:
            continue
        if "res_high_po" in model:
            heads += mine
        elif "fet" in model:
            drain, source = nodes[0], nodes[2]
            other = source if piece(drain) else drain
            if other.upper().split("__")[0] == "IN":
                force.append(mine[0])
            elif other.upper().split("__")[0] == "SENSE":
                sense.append(mine[0])
    if len(set(heads)) != 1:
        raise KelvinError(f"{base}: expected one string head on the net, found {sorted(set(heads))}")
    if not force or not sense:
        raise KelvinError(f"{base}: force gates {force}, sense gates {sense}")

    nodes = sorted({node for a, b, _ in wires for node in (a, b)} | set(heads) | set(force) | set(sense))
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in wires:
        g = 1.0 / max(ohm, 1e-6)
        i, j = index[a], index[b]
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    for node in force:
        conductance[index[node], index[node]] += 1e6
    current = np.zeros(len(nodes))
    current[index[heads[0]]] = 1.0
    try:
        voltage = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError:
        raise KelvinError(f"{base}: the head does not reach the force gates through the wiring") from None
    head = voltage[index[heads[0]]]
    return max(head - voltage[index[node]] for node in sense)


def main():
    if len(sys.argv) != 2:
        print("Error: give the rc-extracted netlist")
        return 1
    try:
        text = Path(sys.argv[1]).read_text()
        resistors, devices = parse(text)
        if not resistors:
            raise KelvinError(f"{sys.argv[1]} holds no wiring resistors: it is not an rc extraction")
        found = {name: shared(resistors, devices, base) for name, base in NODES.items()}
    except (OSError, KelvinError) as error:
        print(f"Error: {error}")
        return 1
    for name, ohm in found.items():
        print(f"kelvin_{name}_ohm = {ohm:.4g}")
    worst = max(found, key=found.get)
    if found[worst] > LIMIT_OHM:
        print(f"Error: {found[worst]:.3g} Ohm at {worst} is shared with the photocurrent (at most {LIMIT_OHM:g})")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
