"""SPICE netlist reading: logical lines, subcircuits, their devices and the hierarchy below an instance."""

from dataclasses import dataclass

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Statements with comments dropped and continuation lines joined, case kept."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _positional(tokens):
    return [t for t in tokens if "=" not in t]


def parse_subcircuits(text):
    """Subcircuit name -> (ports, statements as token lists), all in lower case."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.lower().split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]}")
            if len(tokens) < 2:
                raise NetlistError("a .subckt without a name")
            current = tokens[1]
            if current in subcircuits:
                raise NetlistError(f"subcircuit {current} is defined twice")
            subcircuits[current] = (_positional(tokens[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None:
            subcircuits[current][1].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def subcircuit(text, name):
    """Ports and statements (token lists) of one subcircuit."""
    subcircuits = parse_subcircuits(text)
    if name not in subcircuits:
        raise NetlistError(f"no subcircuit {name}")
    return subcircuits[name]


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nets: tuple
    values: tuple


def instances(body):
    """Kit devices (x lines) and plain capacitors (c lines) of a subcircuit body."""
    found = []
    for tokens in body:
        head = _positional(tokens)
        values = tuple(t for t in tokens if "=" in t)
        if tokens[0].startswith("x"):
            found.append(Instance(head[0], head[-1], tuple(head[1:-1]), values))
        elif tokens[0].startswith("c"):
            if len(head) < 4:
                raise NetlistError(f"short capacitor line {' '.join(tokens)}")
            found.append(Instance(head[0], "c", tuple(head[1:3]), (" ".join(head[3:]),)))
    return found


@dataclass(frozen=True)
class Element:
    path: str
    model: str
    nets: tuple


def elements(text, top, instance="xdut"):
    """Every kit device below one instance of top, its nets named as top's ports where they are ports.

    A net inside the hierarchy is named by the path of the instance that holds it, as in
    xdut.xota.tail; ground is VSS.
    """
    subcircuits = parse_subcircuits(text)
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports = subcircuits[top][0]
    found = []

    def walk(name, path, nets, depth):
        if depth > 20:
            raise NetlistError(f"hierarchy too deep at {path}")
        for tokens in subcircuits[name][1]:
            if tokens[0][0] not in "xm":
                continue
            head = _positional(tokens)
            element = head[0]
            local = f"{path}.{element}"
            if element[0] == "m":
                if len(head) < 6:
                    raise NetlistError(f"short MOS line {local}")
                terminals, model = head[1:5], head[5]
            else:
                model = head[-1]
                terminals = head[1:-1]

            def resolve(net):
                if net in ("0", "gnd"):
                    return "VSS"
                return nets.get(net, f"{path}.{net}")

            if model in subcircuits and model not in MOS_MODELS:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(terminals):
                    raise NetlistError(f"{local} gives {len(terminals)} nets to {model}")
                walk(model, local, dict(zip(inner_ports, (resolve(n) for n in terminals))), depth + 1)
            else:
                found.append(Element(local, model, tuple(resolve(n) for n in terminals)))

    walk(top, instance, {p: p.upper() for p in ports}, 0)
    return found


@dataclass(frozen=True)
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def polarity(self):
        return MOS_MODELS[self.model]

    def vector(self, quantity):
        """ngspice name of an operating-point quantity of this device."""
        return f"@m.{self.path}.m{self.model}[{quantity}]"


def flatten(text, top, instance="xdut"):
    """Every MOS below one instance of top, its nets named as in elements."""
    devices = []
    for element in elements(text, top, instance):
        if element.model not in MOS_MODELS:
            continue
        if len(element.nets) != 4:
            raise NetlistError(f"{element.path} has {len(element.nets)} terminals")
        devices.append(Device(element.path, element.model, *element.nets))
    return devices
