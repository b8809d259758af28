#!/usr/bin/env python3
"""Lighter copies of the drawn blocks' extractions, for long transients.

Every extracted resistor off the tank, the bank's switch nodes and the gain
stage's input gates is shorted (supplies, gate and level lines, bias links,
the gain stage's cascode sources, the buffer's outputs into the mixer),
capacitors under 0.1 fF are left out, and a device whose terminals all sit on
one net is dropped (dummies). The netlist keeps its working devices, nearly
all its capacitance and its RF wiring. The full extractions stay the judges
of the blocks' own rows.

The small capacitors go because milliohm via and strap segments with
attofarads on their nodes made the calibration transient about ten times
slower. Without them the bank's loss at tt stays within 7% of the full
extraction at every code.

A lumped net (the gain stage's and buffer's RF nets) keeps one resistor from its
port to a single node that takes all its devices and capacitance. Its value is
the network's effective series resistance with every transistor terminal on the
net drawing an equal share of the current, the power it dissipates over the
current squared, so the loss and noise of the wiring are kept while the
fingers can merge.

Transistor fingers that end up on the same nets with the same size are then
written as one instance with m = N and mult = N. The kit's model scales its
mismatch draw by 1/sqrt(l*w*mult), so the one draw has the spread of the mean
of N fingers, and every finger's own geometry terms are kept.
"""

# smallest capacitor kept, farads
DROP_BELOW = 1e-16

import argparse
import re
import sys
from pathlib import Path

import numpy as np

RF_NETS = re.compile(r"^(tank_p|tank_n|node_a\d+|node_b\d+|in_p|in_n)(__|\.|$)")


MOS = ("nfet", "pfet")
MIRRORED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def instance(fields):
    """An X line's nodes, model and parameter words; the model is the last field without '='."""
    words = fields[1:]
    model = next(k for k in range(len(words) - 1, -1, -1) if "=" not in words[k])
    return words[:model], words[model], words[model + 1:]


def is_mos(fields):
    return fields[0][0].upper() == "X" and any(kind in instance(fields)[1] for kind in MOS)


def value(fields, line):
    try:
        return float(fields[3])
    except (IndexError, ValueError):
        raise SystemExit(f"reduce_extraction: cannot read the value in: {line}") from None


def reduce(lines, keep=RF_NETS, short_below=0.0, drop_below=0.0):
    """The netlist's lines with every resistor off the kept nets, or under short_below ohms, shorted,
    and every capacitor under drop_below farads left out."""

    def shorted(fields, line):
        return not keep.match(fields[1]) or value(fields, line) < short_below

    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    ports = set()
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])

    def rank(node):
        if node in ports:
            return 0
        return 1 if "__" not in node and "." not in node else 2
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Rr" and shorted(fields, line):
            a, b = find(fields[1]), find(fields[2])
            if a == b:
                continue
            # a port, then the net's own name (no piece suffix), names the merged node
            if rank(b) < rank(a):
                a, b = b, a
            parent[b] = a

    out = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            out.append(line)
            continue
        kind = fields[0][0].upper()
        if kind == "R" and shorted(fields, line):
            continue
        if kind == "C" and value(fields, line) < drop_below:
            continue
        if kind in "RC":
            a, b = find(fields[1]), find(fields[2])
            if a == b:
                continue
            out.append(" ".join([fields[0], a, b, *fields[3:]]))
        elif kind == "X":
            nodes, model, params = instance(fields)
            nodes = [find(node) for node in nodes]
            if len(set(nodes)) == 1:
                continue
            out.append(" ".join([fields[0], *nodes, model, *params]))
        else:
            raise SystemExit(f"reduce_extraction: cannot read the element line: {line}")
    return out


def on_net(node, net):
    return node == net or node.startswith(net + "__") or node.startswith(net + ".")


def lump(lines, nets):
    """Each net's resistor network as one resistor to one node, at its effective series resistance."""
    out = list(lines)
    for net in nets:
        resistors = []
        for index, line in enumerate(out):
            fields = line.split()
            if fields and fields[0][0] in "Rr" and on_net(fields[1], net) and on_net(fields[2], net):
                resistors.append((index, fields[1], fields[2], value(fields, line)))
        if not resistors:
            raise SystemExit(f"reduce_extraction: no resistor on the lumped net {net}")
        nodes = sorted({node for _, a, b, _ in resistors for node in (a, b)})
        if net not in nodes:
            raise SystemExit(f"reduce_extraction: the lumped net {net} has no port node")

        # transistor terminals on the net, one entry a terminal
        terminals = []
        for line in out:
            fields = line.split()
            if fields and is_mos(fields):
                terminals += [node for node in instance(fields)[0] if node in nodes]
        if not terminals:
            raise SystemExit(f"reduce_extraction: no transistor on the lumped net {net}")

        # conductance matrix with the port as reference, equal currents out at the terminals
        index = {node: k for k, node in enumerate(n for n in nodes if n != net)}
        conductance = np.zeros((len(index), len(index)))
        for _, a, b, ohms in resistors:
            g = 1.0 / max(ohms, 1e-9)
            for x, y in ((a, b), (b, a)):
                if x in index:
                    conductance[index[x], index[x]] += g
                    if y in index:
                        conductance[index[x], index[y]] -= g
        current = np.zeros(len(index))
        for node in terminals:
            if node in index:
                current[index[node]] -= 1.0 / len(terminals)
        try:
            voltage = np.linalg.solve(conductance, current)
        except np.linalg.LinAlgError:
            raise SystemExit(f"reduce_extraction: the resistors of {net} do not reach its port") from None
        effective = float(current @ voltage)

        merged = f"{net}__lumped"
        dropped = {k for k, *_ in resistors}
        rewritten = []
        for k, line in enumerate(out):
            if k in dropped:
                continue
            fields = line.split()
            if fields and fields[0][0].upper() in "XCR" and not fields[0].startswith("*"):
                names = [merged if node in index else node for node in fields[1:]]
                line = " ".join([fields[0], *names])
            rewritten.append(line)
        position = next(k for k, line in enumerate(rewritten) if line.lower().startswith(".ends"))
        rewritten.insert(position, f"Rlumped_{net} {net} {merged} {effective:.6g}")
        out = rewritten
    return out


def merge_fingers(lines):
    """Identical transistor fingers in parallel as one instance with m and mult.

    A finger whose drain and source are swapped joins the group too, with its own
    junction sizes swapped, and the instance keeps the first finger's terminal order.
    """
    groups = {}
    first = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not is_mos(fields):
            continue
        nodes, model, words = instance(fields)
        params = dict(word.split("=", 1) for word in words)
        if len(nodes) != 4 or set(params) - {"l", "w", "ad", "as", "pd", "ps"} or not {"l", "w"} <= set(params):
            continue
        drain, gate, source, body = nodes
        key = (model, tuple(sorted((drain, source))), gate, body, float(params["l"]), float(params["w"]))
        if key not in groups:
            groups[key] = []
            first[index] = key
        groups[key].append((fields[0], drain, params))

    joined = {name for fingers in groups.values() for name, _, _ in fingers[1:]}
    out = []
    for index, line in enumerate(lines):
        fields = line.split()
        if index in first:
            fingers = groups[first[index]]
            name, drain, params = fingers[0]
            nodes, model, _ = instance(fields)
            sums = dict.fromkeys(MIRRORED, 0.0)
            for _, own_drain, own in fingers:
                flip = own_drain != drain
                for size in sums:
                    sums[size] += float(own.get(MIRRORED[size] if flip else size, 0))
            text = [name, *nodes, model, f"l={params['l']}", f"w={params['w']}",
                    *(f"{size}={total / len(fingers):.6g}" for size, total in sums.items())]
            if len(fingers) > 1:
                text += [f"m={len(fingers)}", f"mult={len(fingers)}"]
            out.append(" ".join(text))
        elif fields and fields[0] in joined:
            continue
        else:
            out.append(line)
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--lump", nargs="*", default=[], metavar="NET",
                        help="nets whose resistors become one effective series resistor")
    args = parser.parse_args()
    source = Path(args.source)
    if not source.exists():
        raise SystemExit(f"reduce_extraction: {source} is missing; run make pex first")
    lines = source.read_text().splitlines()
    reduced = merge_fingers(reduce(lump(lines, args.lump), drop_below=DROP_BELOW))
    count = lambda kind, rows: sum(1 for line in rows if line[:1].upper() == kind)
    if count("X", reduced) == 0:
        raise SystemExit(f"reduce_extraction: no device left in {source.name}")
    Path(args.target).write_text(
        f"* generated by tools/reduce_extraction.py from {source.name}\n" + "\n".join(reduced) + "\n")
    print(f"reduce_extraction: {source.name}: {count('R', lines)} resistors to {count('R', reduced)}, "
          f"{count('X', lines)} devices to {count('X', reduced)} instances", file=sys.stderr)


if __name__ == "__main__":
    main()
