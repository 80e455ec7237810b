"""Magic's flat extraction of a block made ready for simulation.

Magic writes every finger of a drawn transistor as a device of its own. Fingers with the
same model, gate, body, drain and source nets, length and finger width become one device
whose w, ad, as, pd, ps and nf are the fingers' sums, which BSIM4 and the kit's mismatch
(drawn over the whole area) treat as the drawn device. Dummies with drain, gate and source
on one net that is a supply or their body are dropped.

The kit's Magic tech file orders the MIM plane after every metal, so Magic counts the
fourth metal of each cap_mim_m3_1 top plate over the third-metal bottom plate as if the MIM
did not lie between them, and writes that as a capacitor between the two plate nets. The
top plate shields it in silicon. It is removed here with the tech file's own coefficients:
the overlap capacitance over the top plate's fourth-metal area, and the fringe from its
edge over the band out to the MIM's edge, taken as Magic takes it.
Every other line is kept as it is.
"""

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

from nosphase.netlist import MOS_MODELS, NetlistError, logical_lines

SUPPLIES = {"vdd", "vss"}
SUMMED = ("w", "ad", "as", "pd", "ps", "nf")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix."""
    value = text.lower()
    for suffix in sorted(SUFFIXES, key=len, reverse=True):
        if value.endswith(suffix):
            try:
                return float(value[:-len(suffix)]) * SUFFIXES[suffix]
            except ValueError:
                break
    try:
        return float(value)
    except ValueError:
        raise NetlistError(f"{text!r} is not a number") from None


def _mos(tokens):
    """Name, nets, model and parameters of a MOS line, or None for any other line."""
    head = [token for token in tokens if "=" not in token]
    if len(head) != 6 or head[0][0].lower() not in "xm" or head[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise NetlistError(f"{head[0]}: parameter {token!r} has no value")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{head[0]} has no {key}")
    return head[0], head[1:5], head[5], parameters


def _dummy(nets):
    drain, gate, source, body = (net.lower() for net in nets)
    return drain == gate == source and (body == drain or drain in SUPPLIES)


def merge_fingers(text, cell):
    """Netlist text with the parallel fingers of subcircuit cell merged; (text, fingers, devices)."""
    lines = logical_lines(text)
    output, groups, order = [], {}, []
    inside, found, fingers = False, False, 0
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside, found = True, True
            output.append(line)
            continue
        if inside and keyword == ".ends":
            for key in order:
                name, nets, model, parameters = groups[key]
                values = " ".join(f"{k}={v:.6g}" if k in SUMMED else f"{k}={v}"
                                  for k, v in parameters.items())
                output.append(f"{name} {' '.join(nets)} {model} {values}")
            inside = False
            output.append(line)
            continue
        device = _mos(tokens) if inside else None
        if device is None:
            output.append(line)
            continue
        name, nets, model, parameters = device
        fingers += 1
        if _dummy(nets):
            continue
        parameters = {key: (number(value) if key in SUMMED else value)
                      for key, value in parameters.items()}
        parameters.setdefault("nf", 1.0)
        finger_width = parameters["w"] / parameters["nf"]
        rest = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED))
        drain, gate, source, body = nets
        key = (model.lower(), gate, body, frozenset((drain, source)), f"{finger_width:.6g}", rest)
        if key in groups:
            held = groups[key][3]
            for quantity in SUMMED:
                held[quantity] = held.get(quantity, 0.0) + parameters.get(quantity, 0.0)
        else:
            groups[key] = (name, nets, model, parameters)
            order.append(key)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if fingers == 0:
        raise NetlistError(f"subcircuit {cell} has no transistor")
    return "\n".join(output) + "\n", fingers, len(order)


MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# Magic's fringe model: 0.6366 atan(0.02 x overlap coefficient x distance), in aF and um
FRINGE_SCALE = 0.6366
FRINGE_MULTIPLIER = 0.02


@dataclass(frozen=True)
class MimOverlap:
    """Magic's coupling through a cap_mim_m3_1, per um2 of top-plate metal4 and per um of its edge."""

    area_af: float
    edge_af: float
    inset_um: float

    def capacitance(self, width, length):
        """Farads counted across one device of drawn width and length in um."""
        top_width, top_length = width - 2 * self.inset_um, length - 2 * self.inset_um
        if top_width <= 0 or top_length <= 0:
            raise NetlistError(f"a {width} x {length} um MIM has no top-plate metal4")
        area = top_width * top_length
        edge = 2 * (top_width + top_length)
        return (self.area_af * area + self.edge_af * edge) * 1e-18


def _extract_rules(tech, variant="()"):
    """Lines of the tech file's extract section that apply to one extraction variant."""
    start = re.search(r"^extract\s*$", tech, re.M)
    if not start:
        raise NetlistError("the tech file has no extract section")
    rules, active = [], True
    for raw in tech[start.end():].splitlines():
        line = raw.split("#", 1)[0].strip()
        if line == "end":
            return rules
        if line.startswith("variants"):
            names = line.split(None, 1)[1].split(",") if " " in line else []
            active = "*" in names or variant in [name.strip() for name in names]
            continue
        if line and active:
            rules.append(line.split())
    raise NetlistError("the tech file's extract section has no end")


def _coefficient(rules, keyword, *types):
    found = [float(rule[-1]) for rule in rules if rule[0] == keyword and tuple(rule[1:-1]) == types]
    if len(found) != 1:
        raise NetlistError(f"the tech file has {len(found)} '{keyword} {' '.join(types)}' rules, not one")
    return found[0]


def _generator_value(generator, key):
    body = re.search(r"proc sky130::sky130_fd_pr__cap_mim_m3_1_draw .*?\n\}", generator, re.S)
    if not body:
        raise NetlistError("the generator has no sky130_fd_pr__cap_mim_m3_1_draw")
    value = re.search(rf"^\s*{key}\s+(\S+)", body.group(0), re.M)
    if not value:
        raise NetlistError(f"the MIM generator sets no {key}")
    return float(value.group(1))


def mim_overlap(tech, generator):
    """The coupling that Magic counts through each MIM, or None where the plane order shields it.

    The generator paints the top plate's metal4 over the MIM contact, which is the MIM inset by
    cap_surround, grown by top_surround. Magic's overlap rule counts that area, and its fringe
    rule counts the edge out to the MIM's own edge, where silicon has the MIM in between.
    """
    rules = _extract_rules(tech)
    order = {rule[1]: int(rule[2]) for rule in rules if rule[0] == "planeorder" and len(rule) == 3}
    for plane in ("metal3", "metal4", "cap1"):
        if plane not in order:
            raise NetlistError(f"the tech file orders no plane {plane}")
    if order["metal3"] < order["cap1"] < order["metal4"]:
        return None
    area = _coefficient(rules, "defaultoverlap", "allm4", "metal4", "allm3", "metal3")
    fringe = _coefficient(rules, "defaultsideoverlap", "allm4", "metal4", "allm3", "metal3")
    inset = _generator_value(generator, "cap_surround") - _generator_value(generator, "top_surround")
    shielded = FRINGE_SCALE * math.atan(FRINGE_MULTIPLIER * area * inset)
    return MimOverlap(area, fringe * shielded, inset)


def kit_mim_overlap():
    """mim_overlap from the kit's Magic tech file and device generator under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    folder = pathlib.Path(root) / "sky130A" / "libs.tech" / "magic"
    try:
        return mim_overlap((folder / "sky130A.tech").read_text(), (folder / "sky130A.tcl").read_text())
    except OSError as error:
        raise NetlistError(f"cannot read the kit's Magic files: {error}") from None


def remove_mim_overlap(text, cell, overlap):
    """Netlist text with Magic's coupling through each MIM of cell removed; (text, devices, farads)."""
    lines = logical_lines(text)
    inside, found = False, False
    held, capacitors = {}, {}
    for index, line in enumerate(lines):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            inside, found = True, True
        elif inside and keyword == ".ends":
            inside = False
        elif inside and len(tokens) >= 3 and any(token.lower() == MIM_MODEL for token in tokens):
            head = [token for token in tokens if "=" not in token]
            if len(head) != 4 or head[0][0].lower() != "x" or head[3].lower() != MIM_MODEL:
                raise NetlistError(f"{tokens[0]}: a MIM line needs a name, two plates and the model")
            parameters = {}
            for token in tokens[4:]:
                key, equals, value = token.partition("=")
                if not equals or not value:
                    raise NetlistError(f"{head[0]}: parameter {token!r} has no value")
                parameters[key.lower()] = number(value)
            for key in ("w", "l"):
                if key not in parameters:
                    raise NetlistError(f"{head[0]} has no {key}")
            plates = frozenset((head[1], head[2]))
            if len(plates) == 1:
                continue
            copies = parameters.get("m", 1.0)
            held[plates] = held.get(plates, 0.0) + copies * overlap.capacitance(parameters["w"], parameters["l"])
        elif inside and keyword.startswith("c") and len(tokens) >= 4:
            capacitors.setdefault(frozenset(tokens[1:3]), []).append(index)
    if not found:
        raise NetlistError(f"no subcircuit {cell}")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")

    removed, devices = 0.0, 0
    for plates, farads in held.items():
        names = " and ".join(sorted(plates))
        indices = capacitors.get(plates, [])
        values = {index: number(lines[index].split()[3]) for index in indices}
        if sum(values.values()) < farads:
            raise NetlistError(f"the coupling between {names} is {sum(values.values()):.4g} F, less than "
                               f"the {farads:.4g} F that Magic counts through their MIMs")
        remaining = farads
        for index in sorted(indices, key=lambda each: -values[each]):
            taken = min(values[index], remaining)
            tokens = lines[index].split()
            tokens[3] = f"{values[index] - taken:.6g}"
            lines[index] = " ".join(tokens)
            remaining -= taken
        removed += farads
        devices += 1
    return "\n".join(lines) + "\n", devices, removed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    parser.add_argument("--keep-fingers", action="store_true", help="remove the MIM overlap only")
    options = parser.parse_args()
    try:
        text = options.source.read_text()
        steps = []
        if not options.keep_fingers:
            text, fingers, devices = merge_fingers(text, options.cell)
            steps.append("parallel fingers merged")
            print(f"extraction: {fingers} fingers of {options.cell} in {devices} devices")
        overlap = kit_mim_overlap()
        if overlap is not None:
            text, pairs, farads = remove_mim_overlap(text, options.cell, overlap)
            steps.append("MIM overlap removed")
            print(f"extraction: {farads * 1e12:.4g} pF of MIM overlap removed between {pairs} plate pairs")
    except (OSError, NetlistError) as error:
        sys.exit(f"extraction: {error}")
    header = f"* generated by nosphase.extraction from {options.source}: {', '.join(steps) or 'unchanged'}\n"
    options.target.parent.mkdir(parents=True, exist_ok=True)
    options.target.write_text(header + text)


if __name__ == "__main__":
    main()
