#!/usr/bin/env python3
"""Resistance of the top cell's 10 mA paths, vdd pin to the pass device and pass device to vout pin.

Reads the flat rc extraction of ldo that signoff writes. The pass device is every PMOS whose
gate is on the net gate. Its current enters at the pin and leaves evenly through the fingers'
source (vdd) or drain (vout) terminals; the path resistance is the mean drop across those
terminals over the current, and the worst finger's drop over the current is printed beside it.
"""
import argparse
import re
import sys

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

CURRENT = 10e-3


class NetlistError(Exception):
    pass


def on_net(node, net):
    return node == net or node.startswith(net + "__")


def read_netlist(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path} ({error.strerror})")
    text = re.sub(r"\n\+", " ", text)
    resistors, fingers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise NetlistError(f"{path}:{number}: a resistor without two nodes and a value")
            try:
                value = float(words[3])
            except ValueError:
                raise NetlistError(f"{path}:{number}: unreadable resistance {words[3]!r}") from None
            if value <= 0:
                raise NetlistError(f"{path}:{number}: resistance {value} is not positive")
            resistors.append((words[1], words[2], value))
        elif kind == "X" and len(words) >= 6 and words[5] == "sg13_hv_pmos" and on_net(words[2], "gate"):
            fingers.append((words[1], words[3]))
    if not fingers:
        raise NetlistError(f"{path}: no PMOS with its gate on the net gate")
    return resistors, fingers


def path_resistance(resistors, fingers, net, pin):
    """Mean and worst drop from the pin to the fingers' terminals on net, per ampere."""
    terminals = [drain if on_net(drain, net) else source for drain, source in fingers]
    if not all(on_net(terminal, net) for terminal in terminals):
        raise NetlistError(f"a pass finger has no terminal on {net}")
    pieces = [(a, b, r) for a, b, r in resistors if on_net(a, net) and on_net(b, net)]
    nodes = sorted({a for a, _, _ in pieces} | {b for _, b, _ in pieces} | set(terminals) | {pin})
    index = {node: position for position, node in enumerate(nodes)}
    if pin not in {a for a, _, _ in pieces} | {b for _, b, _ in pieces}:
        raise NetlistError(f"the pin node {pin} has no resistor")

    # nodal analysis with the pin at 0 V: the pin's row and column are left out
    rows, columns, values = [], [], []
    for a, b, r in pieces:
        i, j, g = index[a], index[b], 1 / r
        rows += [i, j, i, j]
        columns += [i, j, j, i]
        values += [g, g, -g, -g]
    size = len(nodes)
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
    keep = [position for position in range(size) if position != index[pin]]
    drawn = np.zeros(size)
    for terminal in terminals:
        drawn[index[terminal]] -= CURRENT / len(terminals)
    voltage = spsolve(matrix[keep][:, keep], drawn[keep])
    if not np.all(np.isfinite(voltage)):
        raise NetlistError(f"a pass finger's terminal on {net} is not joined to the pin {pin}")
    full = np.zeros(size)
    full[keep] = voltage
    drops = np.array([-full[index[terminal]] for terminal in terminals])
    return drops.mean() / CURRENT, drops.max() / CURRENT, len(terminals)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat rc extraction of ldo")
    arguments = parser.parse_args()
    try:
        resistors, fingers = read_netlist(arguments.netlist)
        for net in ("vdd", "vout"):
            mean, worst, count = path_resistance(resistors, fingers, net, net)
            print(f"{net}_fingers = {count}")
            print(f"{net}_path_ohm = {mean:.4f}")
            print(f"{net}_worst_ohm = {worst:.4f}")
    except NetlistError as error:
        print(f"path_resistance.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
