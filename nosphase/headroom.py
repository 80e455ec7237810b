"""Saturation margin of the first integrator's output and buffer devices."""

from dataclasses import dataclass

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}

OUTPUTS = ("OTA_P", "OTA_N")
FOLLOWER_GATES = ("INT_P", "INT_N")
BUFFERS = ("BUF_P", "BUF_N")
SUPPLIES = ("VDD", "VSS")


class NetlistError(ValueError):
    pass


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


def _logical_lines(text):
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
    """Subcircuit name -> (ports, instance lines), all names in lower case."""
    subcircuits = {}
    current = None
    for line in _logical_lines(text):
        tokens = line.lower().split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]}")
            if len(tokens) < 2:
                raise NetlistError("a .subckt without a name")
            current = tokens[1]
            subcircuits[current] = (_positional(tokens[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "xm":
            subcircuits[current][1].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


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


def select(devices):
    """The output stage, the followers and their current sources, by their terminal nets."""
    chosen = {}
    for device in devices:
        ends = {device.drain, device.source}
        if ends & set(OUTPUTS) and ends & set(SUPPLIES):
            chosen[device.path] = ("output", device)
        elif device.gate in FOLLOWER_GATES:
            chosen[device.path] = ("follower", device)
        elif ends & set(BUFFERS) and "VDD" in ends:
            chosen[device.path] = ("buffer source", device)
    roles = {role for role, _ in chosen.values()}
    missing = {"output", "follower", "buffer source"} - roles
    if missing:
        raise NetlistError("no device found for " + ", ".join(sorted(missing)))
    return [device for _, device in chosen.values()]


def least_margin(vds, vdsat, start=0):
    """Least |vds| - |vdsat| over every device and every point from index start.

    vds and vdsat map a device name to a sequence of equal length. Returns (margin in
    volts, device name, index).
    """
    if not vds:
        raise ValueError("no devices")
    if set(vds) != set(vdsat):
        raise ValueError("vds and vdsat name different devices")
    worst = None
    for name in sorted(vds):
        a, b = vds[name], vdsat[name]
        if len(a) != len(b):
            raise ValueError(f"{name}: {len(a)} vds points against {len(b)} vdsat points")
        if len(a) <= start:
            raise ValueError(f"{name}: no points after index {start}")
        for index in range(start, len(a)):
            margin = abs(a[index]) - abs(b[index])
            if margin != margin:
                raise ValueError(f"{name}: not a number at index {index}")
            if worst is None or margin < worst[0]:
                worst = (margin, name, index)
    return worst


def span(values, start=0):
    """Max minus min of values from index start."""
    part = list(values[start:])
    if not part:
        raise ValueError("no points")
    return max(part) - min(part)
