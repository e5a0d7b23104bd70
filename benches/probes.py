"""Probe names inside the column, for its schematic and for its extracted netlist.

The extracted column is flat: an inner net keeps its schematic name with '_' for each level
(xsa.x becomes xsa_x), and its devices are renumbered and split into fingers. A device of the
schematic is found there by its type and its terminal nets, and its current is the sum over
its fingers. ngspice gives a BSIM4 device's id in its direction of conduction, whichever end
was drawn as the drain, so the fingers add as they are.
"""
from functools import lru_cache
from pathlib import Path

from benches import measure, stimulus
from benches.stimulus import ROOT


def subcircuits(text):
    """{name: (ports, element lines)} of a SPICE text, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0]
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    circuits = {}
    name = None
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1].lower()
            circuits[name] = ([port.lower() for port in tokens[2:] if "=" not in port], [])
        elif keyword == ".ends":
            name = None
        elif name and not keyword.startswith("."):
            circuits[name][1].append(tokens)
    return circuits


@lru_cache(maxsize=1)
def schematic():
    circuits = {}
    for path in sorted((ROOT / "spice").glob("*.spice")):
        circuits.update(subcircuits(path.read_text()))
    return circuits


@lru_cache(maxsize=1)
def supplied():
    return subcircuits(stimulus.netlist())


def extracted():
    """True when the column in the netlist that signoff supplies is the drawn one."""
    column = supplied().get("column")
    if column is None:
        raise measure.MeasureError("the supplied netlist has no column")
    return not any(tokens[0].lower() == "xsa" for tokens in column[1])


def node(column, path):
    """v() name of an inner net of the column instance, such as node('xdut.xcol', 'xsa.x')."""
    return f"{column}.{path.replace('.', '_')}" if extracted() else f"{column}.{path}"


def terminals(path):
    """Model and (drain, gate, source) nets of a schematic device such as 'xsa.xmp1', as column nets."""
    circuits = schematic()
    names = path.lower().split(".")
    ports, elements = circuits["column"]
    mapping = {port: port for port in ports}
    prefix = ""
    for depth, name in enumerate(names):
        tokens = next((t for t in elements if t[0].lower() == name), None)
        if tokens is None:
            raise measure.MeasureError(f"no device {path} in the schematic column")
        nets = [token.lower() for token in tokens[1:] if "=" not in token]
        model = nets.pop()
        local = [mapping.get(net, f"{prefix}{net}") for net in nets]
        if depth == len(names) - 1:
            return model, (local[0], local[1], local[2])
        ports, elements = circuits[model]
        mapping = dict(zip(ports, local))
        prefix = f"{prefix}{name}_"
    raise measure.MeasureError(f"no device {path}")


def currents(column, path, quantity="id"):
    """Vectors whose sum is the drain current (or another additive quantity, such as gm) of the schematic device at path."""
    model, (drain, gate, source) = terminals(path)
    if not extracted():
        return [f"@m.{column}.{path}.m{model}[{quantity}]"]
    found = []
    for tokens in supplied()["column"][1]:
        nets = [token.lower() for token in tokens[1:] if "=" not in token]
        if len(nets) < 5 or nets[-1] != model or nets[1] != gate:
            continue
        if {nets[0], nets[2]} == {drain, source}:
            found.append(f"@m.{column}.{tokens[0].lower()}.m{model}[{quantity}]")
    if not found:
        raise measure.MeasureError(f"no device of {path} ({model} {drain} {gate} {source}) in the extracted column")
    return found


def current(waves, vectors):
    """Sum of the recorded currents of one device's fingers."""
    return sum(waves[vector] for vector in vectors)
