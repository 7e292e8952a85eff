"""Output noise of the front end by device group, from the per-device totals of a .noise run."""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

GROUPS = ("rf", "inverter", "sink_source", "s2d", "resistors_elsewhere", "transistors_elsewhere")
POLY_RESISTORS = ("rppd", "rhigh", "rsil")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITORS = ("cap_cmim", "cparasitic")
FRONT_END = "xfe"
SUM_TOLERANCE = 0.01

VALUE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


class NoiseGroupError(RuntimeError):
    pass


def read_values(path):
    """The 'name = value' lines that ngspice's 'print all' writes."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseGroupError(f"cannot read {path}: {error}") from error
    for line in lines:
        if not line.strip():
            continue
        match = VALUE.match(line)
        if not match:
            raise NoiseGroupError(f"{path}: unreadable line '{line.strip()}'")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise NoiseGroupError(f"{path}: '{match.group(2)}' is no number") from error
    return values


def device_totals(values):
    """rms output noise of each device path, from the onoise_total_<type>.<path>.<element> entries.

    A device's entries share its path. The entry with the shortest element name is the device total and
    the longer ones (element_idid, element_flicker, ...) are its sources.
    """
    best = {}
    for name, value in values.items():
        if not name.startswith("onoise_total_"):
            continue
        parts = name[len("onoise_total_"):].split(".")
        if len(parts) < 3:
            continue
        path, element = ".".join(parts[1:-1]), parts[-1]
        if path not in best or len(element) < len(best[path][0]):
            best[path] = (element, value)
    return {path: value for path, (element, value) in best.items()}


def read_netlist(path, seen=None):
    """Subcircuits and top-level instances of a deck, following its relative .include lines."""
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return {}, []
    seen.add(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as error:
        raise NoiseGroupError(f"cannot read {path}: {error}") from error

    lines = []
    for line in raw[1:] if path.suffix == ".sp" else raw:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        include = INCLUDE.match(line)
        if include and not os.path.isabs(include.group(1)):
            more, more_top = read_netlist(path.parent / include.group(1), seen)
            subcircuits.update(more)
            top.extend(more_top)
        elif keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            instance = (keyword, nodes[:-1], nodes[-1])
            (subcircuits[current][1] if current else top).append(instance)
        elif keyword == ".control":
            break
    return subcircuits, top


def flatten(subcircuits, top):
    """Leaf devices under the front end: path, model and nets named as in the front end's own netlist.

    A net inside a leaf cell is named cell_net (xsink_source), as in the front end extracted flat.
    """
    devices = []

    def walk(name, nodes, model, path, scope):
        if model not in subcircuits:
            devices.append((path, model, [scope.get(node, node) for node in nodes]))
            return
        ports, instances = subcircuits[model]
        if len(ports) != len(nodes):
            raise NoiseGroupError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
        inner = dict(zip(ports, [scope.get(node, node) for node in nodes]))
        prefix = "" if path == FRONT_END else path[len(FRONT_END) + 1:].replace(".", "_") + "_"
        for child, child_nodes, child_model in instances:
            child_scope = dict(inner)
            for node in child_nodes:
                if node not in child_scope:
                    child_scope[node] = prefix + node
            walk(child, child_nodes, child_model, f"{path}.{child}", child_scope)

    for name, nodes, model in top:
        if name == FRONT_END:
            walk(name, nodes, model, name, {})
    if not devices:
        raise NoiseGroupError(f"no instance {FRONT_END} of the front end in the deck")
    return devices


def group_of(model, nets, front_end_ports):
    """The device group, read from the device's model and nets."""
    named = [front_end_ports.get(net, net) for net in nets]
    if model in POLY_RESISTORS:
        if sorted(named[:2]) == ["in", "tia_out"]:
            return "rf"
        if any(net.startswith("xsink_") for net in named):
            return "sink_source"
        if any(net in ("outp", "outn") or net.startswith("xs2d_") for net in named):
            return "s2d"
        return "resistors_elsewhere"
    if model in TRANSISTORS:
        drain, gate, source = named[:3]
        if gate == "in":
            return "inverter"
        if "in" in (drain, source):
            return "sink_source"
        if any(net in ("outp", "outn") or net.startswith("xs2d_") for net in named):
            return "s2d"
        return "transistors_elsewhere"
    return None


def evaluate(values, subcircuits, top):
    for name in ("onoise_total", "in_rms_ua"):
        if name not in values or not math.isfinite(values[name]) or values[name] <= 0:
            raise NoiseGroupError(f"no positive {name} in the noise results")
    zt_ohm = values["onoise_total"] / (values["in_rms_ua"] * 1e-6)
    totals = device_totals(values)
    if not totals:
        raise NoiseGroupError("no per-device noise in the results: run .noise with a points-per-summary count")

    bench_ports = subcircuits[[model for name, nodes, model in top if name == FRONT_END][0]][0]
    bench_nodes = [nodes for name, nodes, model in top if name == FRONT_END][0]
    front_end_ports = dict(zip(bench_nodes, bench_ports))

    squares = defaultdict(float)
    resistors, silent = 0, []
    for path, model, nets in flatten(subcircuits, top):
        group = group_of(model, nets, front_end_ports)
        noise = totals.get(path)
        if group is None:
            if model not in CAPACITORS:
                raise NoiseGroupError(f"{path}: no group for model {model}")
            continue
        if model in POLY_RESISTORS:
            resistors += 1
            if not noise:
                silent.append(path)
        if noise is None:
            if model in TRANSISTORS and all(net == nets[0] for net in nets):
                continue
            raise NoiseGroupError(f"{path}: no noise entry for this {model}")
        squares[group] += noise ** 2

    total = math.sqrt(sum(squares.values()))
    if abs(total / values["onoise_total"] - 1) > SUM_TOLERANCE:
        raise NoiseGroupError(
            f"the groups add up to {total:.4g} V, not the total of {values['onoise_total']:.4g} V")

    figures = {f"in_{group}_ua": math.sqrt(squares[group]) / zt_ohm * 1e6 for group in GROUPS}
    figures["poly_resistors"] = resistors
    figures["silent_poly_resistors"] = len(silent)
    return figures, silent


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    results = folder / (arguments[0] if arguments else "contributions.txt")
    deck = folder / (arguments[1] if len(arguments) > 1 else "run.sp")
    try:
        subcircuits, top = read_netlist(deck)
        figures, silent = evaluate(read_values(results), subcircuits, top)
    except NoiseGroupError as error:
        print(f"noise groups: {error}", file=sys.stderr)
        return 1
    for path in silent:
        print(f"silent resistor: {path}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
