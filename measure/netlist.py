"""Transistors of a SPICE netlist, flattened below one instance, with the nets of their terminals."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass
class Transistor:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    parameters: dict = field(default_factory=dict)

    @property
    def rating(self):
        """'5v' for the thick-oxide devices, '1v8' for the thin ones."""
        return "5v" if "g5v0d10v5" in self.model else "1v8"

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


def number(text):
    """A SPICE number with an optional scale suffix (1.5u, 2meg, 3e-6)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIXES.get(found.group(2) or "", 1.0)


def evaluate(expression, values):
    """Value of a parameter expression of the kit's symbols, such as 'int((nf+1)/2) * W/nf * 0.29'."""
    text = expression.strip().strip("'{}\"")
    try:
        return number(text)
    except ValueError:
        pass
    if not re.fullmatch(r"[\w\s.+\-*/()]+", text):
        raise MeasurementError(f"cannot evaluate parameter expression {expression!r}")
    names = {key.lower(): value for key, value in values.items()}
    try:
        return float(eval(text.lower(), {"__builtins__": {}, "int": int, "abs": abs}, names))
    except Exception as error:
        raise MeasurementError(f"cannot evaluate parameter expression {expression!r}: {error}") from None


def logical_lines(text):
    """Lines of a deck with continuations joined and comments dropped, lower case as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_deck(path):
    """The text of a deck with its .include files put in place."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file; the run's netlist is needed for its device list")
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        found = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if found and not found.group(1).startswith("/"):
            parts.append(read_deck(path.parent / found.group(1)))
        elif not found:
            parts.append(line)
    return "\n".join(parts)


def split_instance(line):
    """Nodes, subcircuit and parameters of an X line."""
    words = re.findall(r"[^\s=]+='[^']*'|[^\s=]+=\"[^\"]*\"|[^\s=]+=\{[^}]*\}|\S+", re.sub(r"\s*=\s*", "=", line))
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
    if len(positional) < 2:
        raise MeasurementError(f"an instance with no nodes: {line[:60]!r}")
    return words[0], positional[:-1], positional[-1], parameters


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt in the deck."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def transistors(deck, scope):
    """Every kit MOSFET below the instance path scope (such as 'xchannel.xcore'), with absolute net names."""
    lines = logical_lines(deck)
    cells = subcircuits(lines)
    top = [line for line in lines if not line.startswith(".")]
    path = scope.lower().split(".")
    body, nets, prefix = top, {}, ""
    for name in path:
        instance = next((line for line in body if line.split()[0] == name), None)
        if instance is None:
            raise MeasurementError(f"no instance {prefix + name} in the netlist")
        _, nodes, cell, _ = split_instance(instance)
        if cell not in cells:
            raise MeasurementError(f"instance {prefix + name} names the unknown subcircuit {cell}")
        ports, body = cells[cell]
        nets = {port: resolve(node, nets, prefix) for port, node in zip(ports, nodes)}
        prefix += name + "."
    found = []
    walk(body, nets, prefix, cells, found)
    if not found:
        raise MeasurementError(f"no transistor below {scope}")
    return found


def resolve(node, nets, prefix):
    if node in ("0", "gnd"):
        return "0"
    return nets.get(node, prefix + node)


def walk(body, nets, prefix, cells, found):
    for line in body:
        if not line[0] in "xm":
            continue
        name, nodes, cell, parameters = split_instance(line)
        absolute = [resolve(node, nets, prefix) for node in nodes]
        model = cell.removeprefix(KIT_PREFIX)
        if line[0] == "m" or (cell.startswith(KIT_PREFIX) and ("nfet" in model or "pfet" in model)):
            if len(absolute) != 4:
                raise MeasurementError(f"transistor {prefix + name} has {len(absolute)} nodes where four are needed")
            found.append(Transistor(prefix + name, model, *absolute, parameters))
        elif cell in cells:
            ports, inner = cells[cell]
            walk(inner, dict(zip(ports, absolute)), prefix + name + ".", cells, found)
        elif not cell.startswith(KIT_PREFIX):
            raise MeasurementError(f"instance {prefix + name} names the unknown subcircuit {cell}")
