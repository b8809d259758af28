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


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text, scope):
    """A SPICE parameter value: a number with an optional scale suffix, or {expression}."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, dict(scope)))
        except Exception as error:
            raise NetlistError(f"cannot evaluate {text}: {error}") from None
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text)
    if not match:
        raise NetlistError(f"cannot read the value {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def read_subckts(paths):
    """{name: (ports, [(instance, nodes, model, params)], defaults)} from the .subckt blocks of the files."""
    subckts = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = re.sub(r"\s*=\s*", "=", line.lower()).split()
            if words[0] == ".subckt":
                current = words[1]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                subckts[current] = ([w for w in words[2:] if "=" not in w], [], defaults)
            elif words[0] == ".ends":
                current = None
            elif current and words[0][0] == "x":
                plain = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                subckts[current][1].append((words[0], plain[:-1], plain[-1], params))
    return subckts


def transistors(subckts, top, instance, connections, overrides=None):
    """Every MOS under `instance` of `top`, as (path, {d, g, s, b: node}, model, params), flat node names.

    params holds the device's numeric values with the subcircuit parameters filled in.
    """
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    ports, children, defaults = subckts[top]
    scope = {}
    for key, text in {**defaults, **(overrides or {})}.items():
        scope[key] = text if isinstance(text, float) else value(text, scope)
    if len(ports) != len(connections):
        raise NetlistError(f"{instance}: {len(connections)} nodes for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, connections))

    def flat(node):
        if node in ("0", "gnd"):
            return "0"
        return mapping.get(node, f"{instance}.{node}")

    found = []
    for name, nodes, model, params in children:
        path = f"{instance}.{name}"
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise NetlistError(f"{path}: a MOS needs four nodes")
            numbers = {key: value(text, scope) for key, text in params.items()}
            found.append((path, dict(zip("dgsb", (flat(n) for n in nodes))), model, numbers))
        elif model in subckts:
            passed = {key: value(text, scope) for key, text in params.items()}
            found.extend(transistors(subckts, model, path, [flat(n) for n in nodes], passed))
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{path}: no subcircuit {model}")
    return found


def stress_pairs(devices):
    """Terminal pairs whose voltage is bounded by the stress limit: gs, gd and ds of each device.

    A pair of nodes is measured once, under the first device that has it, because an
    extracted array repeats the same pair on every finger.
    """
    pairs = []
    seen = set()
    for path, nodes, *_ in devices:
        for a, b in (("g", "s"), ("g", "d"), ("d", "s")):
            key = frozenset((nodes[a], nodes[b]))
            if nodes[a] != nodes[b] and key not in seen:
                seen.add(key)
                pairs.append((f"{path}:{a}{b}", nodes[a], nodes[b]))
    return pairs
