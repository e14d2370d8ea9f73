"""Flattened view of the macro's bipolar devices, read from SPICE subcircuits."""

import re

from sitar_measure import MeasureError

HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}


def logical_lines(text):
    """Lines with comments removed and continuations joined, lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def parse_subcircuits(texts):
    """Subcircuit name -> (ports, instance list of (name, nodes, model))."""
    subcircuits = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            fields = line.split()
            if fields[0] == ".subckt":
                if current is not None:
                    raise MeasureError(f"nested .subckt {fields[1]}")
                ports = [field for field in fields[2:] if "=" not in field]
                current = (fields[1], ports, [])
            elif fields[0] == ".ends":
                if current is None:
                    raise MeasureError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and fields[0].startswith("x"):
                positional = [field for field in fields[1:] if "=" not in field]
                if len(positional) < 2:
                    raise MeasureError(f"instance without nodes: {line}")
                current[2].append((fields[0], positional[:-1], positional[-1]))
    if current is not None:
        raise MeasureError(f".subckt {current[0]} has no .ends")
    return subcircuits


def _expand(subcircuits, top, instance, connections):
    """The instances of subcircuit `top` and a map from its node names to flattened ones."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    ports, instances = subcircuits[top]
    if len(ports) != len(connections):
        raise MeasureError(f"{instance}: {len(connections)} nodes for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, connections))

    def node(name):
        if name in mapping:
            return mapping[name]
        return "0" if name in ("0", "gnd") else f"{instance}.{name}"

    return instances, node


def flatten_hbts(subcircuits, top, instance, connections):
    """Every HBT below `instance` of subcircuit `top`, as ngspice names it.

    Returns (device, collector, base, emitter) tuples: the device is the name
    to read as @DEVICE[ic], the nodes are flattened node names.
    """
    instances, node = _expand(subcircuits, top, instance, connections)
    devices = []
    for name, nodes, model in instances:
        path = f"{instance}.{name}"
        if model in HBT_MODELS:
            if len(nodes) < 3:
                raise MeasureError(f"{path}: HBT with fewer than three nodes")
            terminals = [node(n) for n in nodes[:3]]
            # a layout dummy with every terminal on one net carries nothing to record
            if len(set(terminals)) > 1:
                devices.append((f"q.{path}.q{model}", *terminals))
        elif model in subcircuits:
            devices.extend(flatten_hbts(subcircuits, model, path, [node(n) for n in nodes]))
    return devices


def leaf_devices(subcircuits, top, instance, connections):
    """Every device below `instance` that is not one of the given subcircuits, as (model, nodes)."""
    instances, node = _expand(subcircuits, top, instance, connections)
    devices = []
    for name, nodes, model in instances:
        if model in subcircuits:
            devices.extend(leaf_devices(subcircuits, model, f"{instance}.{name}", [node(n) for n in nodes]))
        else:
            devices.append((model, [node(n) for n in nodes]))
    return devices


def hbt_paths(subcircuits, top, instance):
    """Instance path of every HBT below `instance`, layout dummies included."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    paths = []
    for name, _nodes, model in subcircuits[top][1]:
        if model in HBT_MODELS:
            paths.append(f"{instance}.{name}")
        elif model in subcircuits:
            paths.extend(hbt_paths(subcircuits, model, f"{instance}.{name}"))
    return paths


def resistor_only_nodes(devices, resistors=("rppd", "rhigh", "rsil")):
    """Nodes that only resistors touch."""
    touching = {}
    for model, nodes in devices:
        for node in nodes:
            touching.setdefault(node, set()).add(model in resistors)
    return {node for node, kinds in touching.items() if kinds == {True}}


def instance_paths(subcircuits, top, instance):
    """Paths of `instance` and of every instance of the given subcircuits below it."""
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    paths = {instance}
    for name, _nodes, model in subcircuits[top][1]:
        if model in subcircuits:
            paths |= instance_paths(subcircuits, model, f"{instance}.{name}")
    return paths


MACRO_PINS = ["inp", "inn", "ckp", "ckn", "outp", "outn", "iref", "en_bias", "en_clk",
              "vcc", "vddl", "0"]
COMPARATOR_PINS = ["outp", "outn", "stp", "stn", "vccb", "0"]


def bench_hbts(texts, top="sitar", instance="xdut", connections=MACRO_PINS):
    """HBTs of one instance in a bench, from the given netlist texts."""
    subcircuits = parse_subcircuits(texts)
    devices = flatten_hbts(subcircuits, top, instance, list(connections))
    if not devices:
        raise MeasureError(f"{instance} has no HBT")
    return devices
