"""Flattening our SPICE cells to find the transistors on given nets."""

import re
from pathlib import Path

MOS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(paths):
    """{name: (ports, [(instance, nodes, model)])} from the .subckt blocks of the files."""
    subckts = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                subckts[current] = ([w for w in words[2:] if "=" not in w], [])
            elif words[0] == ".ends":
                current = None
            elif current and words[0][0] == "x":
                plain = [w for w in words[1:] if "=" not in w]
                subckts[current][1].append((words[0], plain[:-1], plain[-1]))
    return subckts


def transistors(subckts, top, instance, connections):
    """Every MOS under `instance` of `top`, as (path, {d, g, s, b: node}) with flat node names."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    ports, children = subckts[top]
    if len(ports) != len(connections):
        raise NetlistError(f"{instance}: {len(connections)} nodes for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, connections))

    def flat(node):
        if node in ("0", "gnd"):
            return "0"
        return mapping.get(node, f"{instance}.{node}")

    found = []
    for name, nodes, model in children:
        path = f"{instance}.{name}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOS needs four nodes")
            found.append((path, dict(zip("dgsb", (flat(n) for n in nodes)))))
        elif model in subckts:
            found.extend(transistors(subckts, model, path, [flat(n) for n in nodes]))
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{path}: no subcircuit {model}")
    return found


def stress_pairs(devices):
    """Terminal pairs whose voltage is bounded by the stress limit: gs, gd and ds of each device."""
    pairs = []
    for path, nodes in devices:
        for a, b in (("g", "s"), ("g", "d"), ("d", "s")):
            if nodes[a] != nodes[b]:
                pairs.append((f"{path}:{a}{b}", nodes[a], nodes[b]))
    return pairs
