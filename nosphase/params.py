"""Parameters of the real-number model from small ngspice runs of the blocks at one corner."""

import math
import pathlib
import re

import numpy as np
from numpy.polynomial import Polynomial

from nosphase import bridge, frontend, inplace
from nosphase.bench import run_ngspice
from nosphase.model import Parameters
from nosphase.netlist import NetlistError, elements, instances, subcircuit
from nosphase.waveform import integral, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent

BRIDGE_RESISTOR = "sky130_fd_pr__res_generic_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"
PERIOD = 2e-6
CLOCK_PERIOD = 125e-9
EDGE = 0.2e-9
LOGIC_OHM = 1e3
DRIVE_RISE = 0.3e-6
FIT_LEFT = 1e-3
ROOM = 27


def _chain(resistors, start, stop):
    """Resistors from net start along the chain until a net in stop; the nets in order."""
    nets, path, used = [start], [], set()
    while nets[-1] not in stop:
        here = nets[-1]
        step = [r for r in resistors if r.name not in used and here in r.nets[:2]]
        if len(step) != 1:
            raise NetlistError(f"{len(step)} resistors continue the chain at {here}")
        resistor = step[0]
        used.add(resistor.name)
        path.append(resistor.name)
        nets.append(resistor.nets[1] if resistor.nets[0] == here else resistor.nets[0])
        if len(path) > 1000:
            raise NetlistError(f"the chain from {start} does not end")
    return path, nets


def bridge_structure(text, name="bridge"):
    """Each half's series and parallel resistor chains, their node capacitors, Cs and Cp units.

    The drive ports are the first two of the subcircuit, VCMI the third and the outputs the
    last two. A series chain runs from its drive port to the node that Cs units leave, and
    the parallel chain from the node where Cs and Cp meet to VCMI. A capacitor to ground on
    VCMI is shared, so each half takes half of it.
    """
    ports, body = subcircuit(text, name)
    if len(ports) != 5:
        raise NetlistError(f"{name} has {len(ports)} ports, expected drive, drive_b, vcmi, out_p, out_n")
    parts = instances(body)
    resistors = [p for p in parts if p.model == BRIDGE_RESISTOR]
    mims = [p for p in parts if p.model == MIM]
    grounded = [p for p in parts if p.model == "c" and "0" in p.nets]
    vcmi = ports[2]

    def node_caps(net):
        names = [c.name for c in grounded if net in c.nets and set(c.nets) != {"0"}]
        return [(c, 0.5 if net == vcmi else 1.0) for c in names]

    halves = []
    for drive, output in ((ports[0], ports[3]), (ports[1], ports[4])):
        ends = {n for m in mims for n in m.nets}
        series, series_nets = _chain(resistors, drive, ends)
        node_s = series_nets[-1]
        cs = [m for m in mims if node_s in m.nets]
        if not cs:
            raise NetlistError(f"no Cs unit at {node_s}")
        node_x = {n for m in cs for n in m.nets} - {node_s}
        if len(node_x) != 1:
            raise NetlistError(f"the Cs units at {node_s} end on {sorted(node_x)}")
        node_x = node_x.pop()
        cp = [m for m in mims if set(m.nets) == {output, node_x}]
        if not cp:
            raise NetlistError(f"no Cp unit between {output} and {node_x}")
        parallel, parallel_nets = _chain(resistors, node_x, {vcmi})
        halves.append({
            "series": series, "series_nodes": [node_caps(n) for n in series_nets],
            "cs": [m.name for m in cs],
            "parallel": parallel, "parallel_nodes": [node_caps(n) for n in parallel_nets],
            "cp": [m.name for m in cp],
            "nets": (series_nets, parallel_nets),
        })
    return halves


def network_structure(text, name="integ2_network"):
    """Names of R2, Rz and the C2 units on the p side of the second integrator's network."""
    ports, body = subcircuit(text, name)
    parts = instances(body)
    in_p, vg_p, out_p = ports[2], ports[4], ports[6]
    resistors = [p for p in parts if p.model.startswith("sky130_fd_pr__res_")]
    r2 = [r for r in resistors if set(r.nets[:2]) == {in_p, vg_p}]
    rz = [r for r in resistors if out_p in r.nets[:2]]
    if len(r2) != 1 or len(rz) != 1:
        raise NetlistError(f"{name}: {len(r2)} resistors from {in_p} to {vg_p} and {len(rz)} on {out_p}, expected one each")
    zero = (set(rz[0].nets[:2]) - {out_p}).pop()
    c2 = [m for m in parts if m.model == MIM and set(m.nets) == {zero, vg_p}]
    if not c2:
        raise NetlistError(f"{name}: no C2 unit between {zero} and {vg_p}")
    return {"r2": r2[0], "rz": rz[0], "zero": zero, "c2": [m.name for m in c2], "ports": ports}


def integrator_parts(text, name="integ1"):
    """The Cint units from VG_P to INT_P and the resistor chains from each virtual ground to
    VCMI, as kit device lines of the integrator's netlist (schematic or extracted)."""
    ports, body = subcircuit(text, name)
    parts = instances(body)
    cint = [m for m in parts if m.model == MIM and set(m.nets) == {"vg_p", "int_p"}]
    if not cint:
        raise NetlistError(f"{name}: no MIM unit between VG_P and INT_P")
    resistors = [p for p in parts if p.model.startswith("sky130_fd_pr__res_")]
    chains = []
    for side in ("vg_p", "vg_n"):
        chain, _ = _chain(resistors, side, {"vcmi"})
        chains.append([next(r for r in resistors if r.name == n) for n in chain])
    return cint, chains


def _segment_current(path, model):
    inner = {BRIDGE_RESISTOR: f"r{BRIDGE_RESISTOR}"}.get(model, "rbody")
    return f"@r.{path}.{inner}[i]"


DECK = """\
block parameters at one supply
.include {header}
.include {netlist}

vdd vdd 0 {vdd}

* bias diode and rail; the rail's VCMI reaches the bridge and the network through an ideal buffer
ibias vdd ibias 5u
xbias vdd 0 ibias vdd vdd vcm2_bias bias
xrail vdd 0 ibias vdrv_rail vcmi_rail rail
vrail_load vdrv_rail vdrv 0
evcmi vcmi 0 vcmi_rail 0 1
evdrv_s vdrv_s 0 vdrv 0 1

* logic flip-flops into the drive and reference chains, through 1 kohm with 0.2 ns edges
vlogic_drv logic_drv 0 pulse(0 {vdd} {drive_rise} {edge} {edge} {width} {period})
vlogic_drv_b logic_drv_b 0 pulse({vdd} 0 {drive_rise} {edge} {edge} {width} {period})
vlogic_ref logic_ref 0 pulse(0 {vdd} {ref_rise} {edge} {edge} {width} {period})
vlogic_ref_b logic_ref_b 0 pulse({vdd} 0 {ref_rise} {edge} {edge} {width} {period})
rlogic_drv logic_drv drv {logic_ohm}
rlogic_drv_b logic_drv_b drv_b {logic_ohm}
rlogic_ref logic_ref ref {logic_ohm}
rlogic_ref_b logic_ref_b ref_b {logic_ohm}
xdrive_p vdd 0 vdrv drv drv_o drive
xdrive_n vdd 0 vdrv drv_b drvb_o drive
xref_p vdd 0 vdrv ref ref_o drive
xref_n vdd 0 vdrv ref_b refb_o drive

* bridge and chopper as their load, into virtual grounds held at VCMI
xbridge drv_o drvb_o vcmi cp_p cp_n bridge
xchopper vdd 0 cp_p cp_n vcmi vcmi ref_o refb_o chopper
{wires}

* second integrator's network between sine sources
vnet_in_p net_in_p 0 sin({vcm2} 0.2 500k)
vnet_in_n net_in_n 0 sin({vcm2} 0.2 500k 0 0 180)
vnet_vg_p net_vg_p 0 {vcm2}
vnet_vg_n net_vg_n 0 {vcm2}
vnet_out_p net_out_p 0 sin({vcm2} 0.2 500k 0 0 90)
vnet_out_n net_out_n 0 sin({vcm2} 0.2 500k 0 0 270)
vnet_rst net_rst 0 0
xnetwork vdd 0 net_in_p net_in_n net_vg_p net_vg_n net_out_p net_out_n net_rst {network}

* first integrator's Cint units and input resistor chains as drawn
{integrator}

* static resistances at 1 and 2 mV from VCMI or the rail
{statics}

.control
set wr_singlescale
option numdgt=12
save {saves}
{steps}
quit
.endc
.end
"""

STATIC = """\
vin_s{step} in_s{step} vcmi {step}m
xchopper_s{step} vdd 0 in_s{step} vcmi out_s{step} vcmi vdrv_s 0 chopper
vout_s{step} out_s{step} vcmi 0
xdrive_up{step} vdd 0 vdrv_s vdd up_s{step} drive
vup_s{step} vdrv_s up_s{step} {step}m
xdrive_down{step} vdd 0 vdrv_s 0 down_s{step} drive
vdown_s{step} down_s{step} 0 {step}m
"""

STEP = """\
option temp={temperature}
op
let chopper = 1e-3 / (i(vout_s2) - i(vout_s1))
let up = 1e-3 / (i(vup_s1) - i(vup_s2))
let down = 1e-3 / (i(vdown_s1) - i(vdown_s2))
echo "value {label} chopper $&chopper" >> values.txt
echo "value {label} drive_up $&up" >> values.txt
echo "value {label} drive_down $&down" >> values.txt
let rail_static = i(vrail_load)
echo "value {label} rail_static $&rail_static" >> values.txt
{rb}
tran 0.05n {stop} 0 {max_step}
meas tran rail_{label} avg i(vrail_load) from={drive_rise} to={stop}
echo "value {label} rail_mean $&rail_{label}" >> values.txt
{delays}
{fits}
{caps}
"""

RB = """\
let rb = 10e-3 / -i(vrb_{side})
echo "value {label} rb_{side} $&rb" >> values.txt
"""

DELAY = """\
meas tran {name}_{label} trig v({source}) val={level} {edge}=1 targ v({target}) val={level} {edge}=1
echo "value {label} {name} $&{name}_{label}" >> values.txt
"""

# a resistor's value by least squares of its voltage on its current over the run, and the
# share of its voltage that the fit leaves
RESISTOR_FIT = """\
let fit_v = {plus} - {minus}
let fit_i = {current}
let fit_r = mean(fit_v * fit_i) / mean(fit_i * fit_i)
let fit_rest = fit_v - fit_r * fit_i
let fit_left = sqrt(mean(fit_rest * fit_rest) / mean(fit_v * fit_v))
"""

FIT = RESISTOR_FIT + """\
echo "value {label} r:{name} $&fit_r" >> values.txt
echo "value {label} left:{name} $&fit_left" >> values.txt
"""

CAP = """\
let cap = {vector}
echo "value {label} c:{name} $&cap" >> values.txt
"""

DELAYS = {
    "drive": [("drv_rise", "logic_drv", "drv_o", "rise"), ("drv_fall", "logic_drv", "drv_o", "fall"),
              ("drvb_rise", "logic_drv_b", "drvb_o", "rise"), ("drvb_fall", "logic_drv_b", "drvb_o", "fall")],
    "reference": [("ref_rise", "logic_ref", "ref_o", "rise"), ("ref_fall", "logic_ref", "ref_o", "fall"),
                  ("refb_rise", "logic_ref_b", "refb_o", "rise"), ("refb_fall", "logic_ref_b", "refb_o", "fall")],
}


def wire_loads(text, nets=("drv_o", "drvb_o", "ref_o", "refb_o", "cp_p", "cp_n")):
    """The modulator's estimated wire loads on the given nets, as capacitor lines."""
    _, body = subcircuit(text, "modulator")
    lines = []
    for part in instances(body):
        if part.model != "c":
            continue
        net = [n for n in part.nets if n in nets]
        if net and {n for n in part.nets if n not in nets} <= {"vss", "0"}:
            lines.append(f"{part.name} {net[0]} 0 {part.values[0]}")
    missing = set(nets) - {line.split()[1] for line in lines}
    if missing:
        raise NetlistError(f"the modulator has no wire load on {sorted(missing)}")
    return lines


def label(temperature):
    return inplace.label(temperature)


def _vector(path):
    return f"v({path})"


def write_deck(directory, header, netlist, vdd, temperatures):
    """The deck of the cheap parameters at every temperature, and what the log will hold."""
    text = pathlib.Path(netlist).read_text()
    halves = bridge_structure(text)
    network = network_structure(text)
    cint, chains = integrator_parts(text)

    integrator = []
    for index, unit in enumerate(cint):
        integrator.append(f"xcint{index} cint_top 0 {MIM} {' '.join(unit.values)}")
    integrator.append("vcint cint_top 0 0")
    for side, chain in zip(("p", "n"), chains):
        integrator.append(f"vrb_{side} rb_{side}0 vcmi 10m")
        for index, segment in enumerate(chain):
            nets = [f"rb_{side}{index}", f"rb_{side}{index + 1}" if index + 1 < len(chain) else "vcmi"]
            rest = ["0"] * (len(segment.nets) - 2)
            integrator.append(f"xrb_{side}{index} {' '.join(nets + rest)} {segment.model} {' '.join(segment.values)}")

    fits, caps = [], []
    for index, half in enumerate(halves):
        series_nets, parallel_nets = half["nets"]
        for kind, nets in (("series", series_nets), ("parallel", parallel_nets)):
            for position, name in enumerate(half[kind]):
                plus, minus = (_net(nets[position + offset]) for offset in (0, 1))
                fits.append((name, plus, minus, _segment_current(f"xbridge.{name}", BRIDGE_RESISTOR)))
            for node in half[f"{kind}_nodes"]:
                for cap, _ in node:
                    caps.append((cap, f"@c.xbridge.{cap}[capacitance]"))
        for unit in half["cs"] + half["cp"]:
            caps.append((unit, f"@c.xbridge.{unit}.c1[capacitance]"))
    for kind, plus, minus in (("r2", "net_in_p", "net_vg_p"), ("rz", "net_out_p", f"xnetwork.{network['zero']}")):
        name = network[kind].name
        fits.append((f"{kind}", _vector(plus), _vector(minus), f"@r.xnetwork.{name}.rbody[i]"))
    for unit in network["c2"]:
        caps.append((f"c2:{unit}", f"@c.xnetwork.{unit}.c1[capacitance]"))
    for index in range(len(cint)):
        caps.append((f"cint:{index}", f"@c.xcint{index}.c1[capacitance]"))

    saves = sorted({vector for _, plus, minus, current in fits for vector in (plus, minus, current)}
                   | {f"v({net})" for _, source, target, _ in DELAYS["drive"] + DELAYS["reference"]
                      for net in (source, target)}
                   | {f"i({source})" for source in ("vout_s1", "vout_s2", "vup_s1", "vup_s2", "vdown_s1", "vdown_s2",
                                                    "vrb_p", "vrb_n", "vrail_load")})
    statics = "".join(STATIC.format(step=step, in_level=f"{vdd * 0.55 / 1.8 + step * 1e-3:.6g}",
                                    up_level=f"{vdd - step * 1e-3:.6g}") for step in (1, 2))
    stop = DRIVE_RISE + PERIOD
    steps = []
    for temperature in temperatures:
        name = label(temperature)
        delays = "".join(DELAY.format(name=delay, label=name, source=source, target=target,
                                      level=f"{vdd / 2:.6g}", edge=edge)
                         for group in DELAYS.values() for delay, source, target, edge in group)
        steps.append(STEP.format(
            temperature=temperature, label=name, stop=f"{stop:.6g}", max_step=f"{CLOCK_PERIOD / 25:.6g}",
            drive_rise=f"{DRIVE_RISE:.6g}", delays=delays,
            rb="".join(RB.format(side=side, label=name) for side in ("p", "n")),
            fits="".join(FIT.format(label=name, name=f, plus=p, minus=m, current=c) for f, p, m, c in fits),
            caps="".join(CAP.format(label=name, name=c, vector=v) for c, v in caps)))
    deck = DECK.format(
        header=header, netlist=netlist, vdd=vdd, vcmi=f"{vdd * 0.55 / 1.8:.6g}", vcm2=f"{vdd * 0.8 / 1.8:.6g}",
        drive_rise=f"{DRIVE_RISE:.6g}", ref_rise=f"{DRIVE_RISE + CLOCK_PERIOD:.6g}", edge=f"{EDGE:.3g}",
        width=f"{PERIOD / 2 - EDGE:.6g}", period=f"{PERIOD:.6g}", logic_ohm=f"{LOGIC_OHM:g}",
        wires="\n".join(wire_loads((ROOT / "cells" / "modulator.spice").read_text())),
        network="integ2_network", integrator="\n".join(integrator),
        statics=statics, saves=" ".join(saves), steps="\n".join(steps))
    (pathlib.Path(directory) / "params.sp").write_text(deck)
    return halves, network, len(cint)


def _net(net):
    """Vector of a bridge net: a port as the deck names it, an inner net under xbridge."""
    mapping = {"drv": "drv_o", "drv_b": "drvb_o", "vcmi": "vcmi", "out_p": "cp_p", "out_n": "cp_n"}
    return _vector(mapping[net]) if net in mapping else _vector(f"xbridge.{net}")


VALUE = re.compile(r"^value (\S+) (\S+) (\S+)$")


def logged_values(log_text):
    """(label, name) -> number from the 'value' lines of the log; an unparsed value fails."""
    values = {}
    for line in log_text.splitlines():
        if not line.startswith("value "):
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise ValueError(f"garbled value line {line!r}")
        key = (match.group(1), match.group(2))
        try:
            number = float(match.group(3))
        except ValueError:
            raise ValueError(f"{key[1]} at {key[0]} is not a number: {match.group(3)!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{key[1]} at {key[0]} is not finite")
        values[key] = number
    return values


def _get(values, name, key):
    if (name, key) not in values:
        raise ValueError(f"{key} at {name} is missing from the ngspice log")
    return values[(name, key)]


def _resistance(values, name, key):
    resistance, left = _get(values, name, f"r:{key}"), _get(values, name, f"left:{key}")
    if resistance == 0 or left > FIT_LEFT:
        raise ValueError(f"{key} at {name} is not a linear resistor in this run (fit leaves {left:.2g})")
    return abs(resistance)


def cheap_values(values, temperature, halves, network, cint_units):
    """Everything but the input impedance at one temperature, from the logged values."""
    name = label(temperature)
    bridge_halves = []
    for half in halves:
        ladders = []
        for kind in ("series", "parallel"):
            resistances = [_resistance(values, name, segment) for segment in half[kind]]
            nodes = [sum(share * _get(values, name, f"c:{cap}") for cap, share in node)
                     for node in half[f"{kind}_nodes"]]
            ladders.append((resistances, nodes))
        cs, cp = (sum(_get(values, name, f"c:{unit}") for unit in half[kind]) for kind in ("cs", "cp"))
        bridge_halves.append((ladders[0], cs, ladders[1], cp))

    delays = {group: [_get(values, name, delay) for delay, _, _, _ in items] for group, items in DELAYS.items()}
    for group, items in delays.items():
        if any(not 0 < delay < 20e-9 for delay in items):
            raise ValueError(f"a {group} delay at {name} is out of range: {items}")
    rb = [_get(values, name, f"rb_{side}") for side in ("p", "n")]
    return {
        "halves": tuple(bridge_halves),
        "drive_ohm": (_get(values, name, "drive_up") + _get(values, name, "drive_down")) / 2,
        "chopper_ohm": _get(values, name, "chopper"),
        "drive_delay": float(np.mean(delays["drive"])),
        "reference_delay": float(np.mean(delays["reference"])),
        "cint": sum(_get(values, name, f"c:cint:{index}") for index in range(cint_units)),
        "r2": _resistance(values, name, "r2"),
        "rz": _resistance(values, name, "rz"),
        "c2": sum(_get(values, name, f"c:c2:{unit}") for unit in network["c2"]),
        "input_resistance": float(np.mean(rb)),
    }


def impedances(directory, temperatures):
    """Input impedance of one virtual ground at the odd harmonics, from the AC tables."""
    found = {}
    for temperature in temperatures:
        table = read_table(pathlib.Path(directory) / f"ac_{label(temperature)}.dat")
        voltage = table["vg_re"] + 1j * table["vg_im"]
        current = table["ip_re"] + 1j * table["ip_im"]
        if np.any(current == 0) or not np.all(np.isfinite(voltage)):
            raise ValueError(f"no current into the virtual grounds at {temperature} C")
        found[temperature] = tuple(complex(z) for z in voltage / current)
    return found


def input_impedances(header, netlist, directory, vdd, temperatures):
    """{temperature: input impedance at the odd harmonics} from the in-place circuit."""
    folder = pathlib.Path(directory) / "impedance"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "impedance.sp").write_text(inplace.impedance_deck(header, netlist, vdd, temperatures, grounds=True))
    log_text = run_ngspice(folder, "impedance.sp")
    settled, found = inplace.settled_points(log_text, temperatures)
    miss = max(abs(found[t] - settled[t][0]) for t in temperatures)
    if miss > 0.01:
        raise RuntimeError(f"an operating point misses its settled common mode by {miss * 1e3:.1f} mV")
    return impedances(folder, temperatures)


def interpolated_impedances(found, temperatures):
    """Input impedances at the given temperatures from a polynomial in temperature through the
    simulated ones, of one degree less than their count, fitted at each harmonic."""
    simulated = sorted(found)
    if len(simulated) < 2:
        raise ValueError("interpolation needs the impedance at two temperatures at least")
    lengths = {len(found[t]) for t in simulated}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError("the simulated impedances differ in their number of harmonics")
    outside = [t for t in temperatures if not simulated[0] <= t <= simulated[-1]]
    if outside:
        raise ValueError(f"{outside} C lies outside the simulated {simulated[0]} to {simulated[-1]} C")
    values = np.array([found[t] for t in simulated])
    degree = len(simulated) - 1
    fits = [(Polynomial.fit(simulated, column.real, degree), Polynomial.fit(simulated, column.imag, degree))
            for column in values.T]
    result = {}
    for temperature in temperatures:
        if temperature in found:
            result[temperature] = tuple(found[temperature])
        else:
            result[temperature] = tuple(complex(real(temperature), imag(temperature)) for real, imag in fits)
    return result


RAIL_DECK = """\
front end through the rail at {temperature} C
.include {header}
.include {netlist}

* bias, rail, chains, bridge and chopper as in the modulator, into virtual grounds held at VCMI
.subckt path VDD VCMI DRV_S DRV_B_S REF_S REF_B_S VG_P VG_N
ibias VDD ibias 5u
xbias VDD 0 ibias VDD VDD vcm2 bias
xrail VDD 0 ibias vdrv VCMI rail
iload vdrv 0 pwl(0 {{rail_load}} {load_end} {{rail_load}} {load_off} 0)
{chains}
.ends path

vdd vdd 0 {vdd}
vdrv drv 0 pulse(0 {vdd} {drive_rise} {edge} {edge} {width} {period})
vdrv_b drv_b 0 pulse({vdd} 0 {drive_rise} {edge} {edge} {width} {period})

* one copy, run once on each reference, so that both see the same devices under mismatch
vref ref 0 pulse(0 {vdd} {{ref_rise}} {edge} {edge} {width} {period})
vref_b ref_b 0 pulse({vdd} 0 {{ref_rise}} {edge} {edge} {width} {period})
xpath vdd vcmi drv drv_b ref ref_b vg_p vg_n path
vmeter_p vg_p vcmi 0
vmeter_n vg_n vcmi 0

* the bridge starts from its periodic steady state on the operating point's own VDRV and VCMI;
* the drive outputs are held too, so that the operating point draws nothing from the rail
* through the held nets, and the rail carries the chains' mean current until their first edge
.param rail_load={load} rail_level={vdd} common_level={common_start} ref_rise={ref_rises[0]}
{initial}

* a 2.5 ns step and reltol 2e-4 put the phase within 0.0004 deg of a 0.5 ns step at 1e-4; the
* cheap deck's 5 ns and 1e-3 left 0.002 deg, or 11 ps of drive lag (ff, 125 C)
.options reltol=2e-4

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option temp={temperature}
save v(xpath.vdrv) v(vcmi)
op
let rail_level = v(xpath.vdrv)
let common_level = v(vcmi)
alterparam rail_level = $&rail_level
alterparam common_level = $&common_level
reset
option temp={temperature}
save i(vmeter_p) i(vmeter_n)
tran 0.1n {stop} 0 {max_step}
wrdata rail0.dat i(vmeter_p) i(vmeter_n)
alterparam ref_rise = {ref_rises[1]}
reset
option temp={temperature}
save i(vmeter_p) i(vmeter_n)
tran 0.1n {stop} 0 {max_step}
wrdata rail1.dat i(vmeter_p) i(vmeter_n)
quit
.endc
.end
"""

class UnsettledError(ValueError):
    pass


RAIL_PHASES = (0, 1)
RAIL_DRIVE_RISE = 0.25e-6
# from the steady state of the bridge alone, the first window errs by 0.0002 to 0.001 deg and
# the second by a third of its change from the first or less (tt and ff, 125 C, against seven
# periods), so the second is taken. Now and then the chopper's charge into the held grounds
# jumps in one of the first periods (tt, 1.8 V, 105 C: 0.006 deg in the second window at a
# 2.5 ns step, none at 2 or 0.5 ns), so an unsettled run is repeated with six windows.
RAIL_WINDOWS = (0, 1)
RAIL_LONGER = (0, 1, 2, 3, 4, 5)
RAIL_SETTLED_DEG = 1e-3
LAG_LIMIT = 1e-9


def rail_deck(header, netlist, vdd, temperature, initial, load, windows=RAIL_WINDOWS):
    """The front end through the rail at one temperature, run on phi0 and then on phi1.

    initial maps each bridge net to its side and its swing per volt of VDRV at the run's
    start, as initial_state gives them, and load is the chains' mean current from the rail.
    """
    timing = dict(vdd=f"{vdd:.6g}", edge=f"{EDGE:.3g}", width=f"{PERIOD / 2 - EDGE:.6g}", period=f"{PERIOD:.6g}")
    level = {"series": "rail_level * ({share:.9g} + 0.5)", "parallel": "common_level + rail_level * {share:.9g}"}
    rises = [f"{RAIL_DRIVE_RISE + (CLOCK_PERIOD if phase else -CLOCK_PERIOD):.6g}" for phase in RAIL_PHASES]
    lines = [".ic v(xpath.drv_o)=0 v(xpath.drvb_o)={rail_level}"]
    lines += [f".ic v(xpath.xbridge.{net})={{{level[side].format(share=share)}}}" for net, (side, share) in initial.items()]
    stop = RAIL_DRIVE_RISE + (windows[-1] + 1.3) * PERIOD
    return RAIL_DECK.format(
        temperature=temperature, header=header, netlist=netlist, chains=frontend.chains("vdrv"),
        drive_rise=f"{RAIL_DRIVE_RISE:.6g}", ref_rises=rises, initial="\n".join(lines),
        load=f"{load:.6g}", load_end=f"{RAIL_DRIVE_RISE - CLOCK_PERIOD:.6g}",
        load_off=f"{RAIL_DRIVE_RISE - CLOCK_PERIOD + EDGE:.6g}", common_start=f"{vdd * 0.55 / 1.8:.6g}",
        stop=f"{stop:.6g}", max_step=f"{CLOCK_PERIOD / 50:.6g}", **timing)


def rail_tables(folder):
    """The two runs' tables, phi0 and then phi1, with their meters named by phase."""
    tables = []
    for phase in RAIL_PHASES:
        path = pathlib.Path(folder) / f"rail{phase}.dat"
        table = read_table(path)
        missing = [name for name in ("time", "i(vmeter_p)", "i(vmeter_n)") if name not in table]
        if missing:
            raise ValueError(f"{path} has no {', '.join(missing)}")
        tables.append({"time": table["time"], f"i(vmeter_p{phase})": table["i(vmeter_p)"],
                       f"i(vmeter_n{phase})": table["i(vmeter_n)"]})
    return tables


def steady_state(structure, half, drive_ohm, chopper_ohm, instant, inverted=False):
    """Swing of one bridge half's inner nets at an instant of its periodic steady state, per
    volt of drive.

    The drive is a square wave of 1 V through drive_ohm that rises at instant 0 (falls, if
    inverted), Cp returns to VCMI through chopper_ohm, and VCMI is the AC ground. structure
    is one half of bridge_structure, half its element values as cheap_values gives them.
    Returns {net: (side, swing)} for every net but the drive port and VCMI, side "series"
    for the nets between the drive and Cs, whose mean is half the drive, and "parallel" for
    the rest, whose mean is VCMI.
    """
    (series_r, series_c), cs, (parallel_r, parallel_c), cp = half
    series_nets, parallel_nets = structure["nets"]
    if len(series_nets) != len(series_r) + 1 or len(parallel_nets) != len(parallel_r) + 1:
        raise ValueError("the bridge's element values do not fit its nets")
    if drive_ohm < 0 or chopper_ohm < 0:
        raise ValueError(f"a drive of {drive_ohm!r} ohm or a chopper of {chopper_ohm!r} ohm is negative")
    count_s, count_p = len(series_nets), len(parallel_nets) - 1
    size = count_s + count_p
    source = 1 / max(drive_ohm, 1e-3)

    swing = np.zeros(size)
    for k in range(1, bridge.HARMONICS + 1, 2):
        w = 2 * math.pi * bridge.DRIVE_HZ * k
        matrix = np.zeros((size, size), dtype=complex)

        def join(first, second, admittance):
            matrix[first, first] += admittance
            if second is not None:
                matrix[second, second] += admittance
                matrix[first, second] -= admittance
                matrix[second, first] -= admittance

        join(0, None, source)
        for index, resistance in enumerate(series_r):
            join(index, index + 1, 1 / resistance)
        for index, capacitance in enumerate(series_c):
            join(index, None, 1j * w * capacitance)
        join(count_s - 1, count_s, 1j * w * cs)
        for index, resistance in enumerate(parallel_r):
            join(count_s + index, count_s + index + 1 if index + 1 < count_p else None, 1 / resistance)
        for index, capacitance in enumerate(parallel_c[:count_p]):
            join(count_s + index, None, 1j * w * capacitance)
        join(count_s, None, 1 / (chopper_ohm + 1 / (1j * w * cp)))

        # a square wave from 0 to 1 V rising at 0 is 0.5 + sum of 2 / (pi k) sin(k w t)
        current = np.zeros(size, dtype=complex)
        current[0] = (-1 if inverted else 1) * -2j / (math.pi * k) * source
        swing += (np.linalg.solve(matrix, current) * np.exp(1j * w * instant)).real

    sides = ["series"] * count_s + ["parallel"] * count_p
    nets = list(series_nets) + list(parallel_nets[:-1])
    return {net: (side, float(value)) for net, side, value in list(zip(nets, sides, swing))[1:]}


def initial_state(structures, fields):
    """The inner nets of both halves at the start of a rail run, half n on the inverted drive."""
    instant = PERIOD - RAIL_DRIVE_RISE
    found = {}
    for index, (structure, half) in enumerate(zip(structures, fields["halves"])):
        found.update(steady_state(structure, half, fields["drive_ohm"], fields["chopper_ohm"], instant,
                                  inverted=index == 1))
    return found


def window_charges(table, phase, windows=RAIL_WINDOWS):
    """Charge into the virtual grounds, p less n, over each of the given drive periods.

    The windows start a quarter period after a drive edge, clear of every edge.
    """
    for side in ("p", "n"):
        if f"i(vmeter_{side}{phase})" not in table:
            raise ValueError(f"the rail run has no current into the {side} virtual ground of phi{phase}")
    time = table["time"]
    current = table[f"i(vmeter_p{phase})"] - table[f"i(vmeter_n{phase})"]
    starts = [RAIL_DRIVE_RISE + (window + 0.25) * PERIOD for window in windows]
    if time[-1] < starts[-1] + PERIOD:
        raise ValueError(f"the rail run stops at {time[-1] * 1e6:.3f} us, before its last window ends")
    return [integral(time, current, start, start + PERIOD) for start in starts]


def settled_share(tables, windows=RAIL_WINDOWS):
    """Share of periods on phi1 from the last window, once the phase has stopped moving;
    tables holds the phi0 run's table and the phi1 run's."""
    charges = [window_charges(table, phase, windows) for phase, table in zip(RAIL_PHASES, tables)]
    shares = [bridge.share_from_charges(q0, q1) for q0, q1 in zip(*charges)]
    earlier, last = (bridge.phase_from_mu(share) for share in shares[-2:])
    if abs(last - earlier) > RAIL_SETTLED_DEG:
        raise UnsettledError(f"the rail run's phase still moves by {abs(last - earlier):.2g} deg a period "
                             f"after {len(windows)} periods")
    return shares[-1]


def front_end_share(parameters, lag=0.0):
    """Share of periods on phi1 that the model's own front end balances at, virtual grounds held.

    The model's equations at every odd harmonic: the drive through drive_ohm, the chopper in
    series with each Cp, the references delayed from the drive by reference_delay less
    drive_delay and lag.
    """
    order = np.arange(1, bridge.HARMONICS + 1, 2)
    w = 2 * math.pi * bridge.DRIVE_HZ * order
    total = np.zeros(order.size, dtype=complex)
    for series, cs, parallel, cp in parameters.halves:
        a, b, _, _ = bridge.cascade((1, parameters.drive_ohm, 0, 1), bridge.ladder(*series, w))
        b = a / (1j * w * cs) + b
        _, parallel_b, _, parallel_d = bridge.ladder(*parallel, w)
        branch = 1 / (parameters.chopper_ohm + 1 / (1j * w * cp))
        total += branch / (a + b * (branch + parallel_d / parallel_b))
    shift = 360 * bridge.DRIVE_HZ * (parameters.reference_delay - parameters.drive_delay - lag)
    q0 = bridge.demodulate(total, -bridge.REF_OFFSET_DEG + shift)
    q1 = bridge.demodulate(total, bridge.REF_OFFSET_DEG + shift)
    return bridge.share_from_charges(q0, q1)


def drive_lag(parameters, share):
    """The drive delay beyond the static one that brings the model's front end to a measured share."""
    if not (math.isfinite(share) and 0 < share < 1):
        raise ValueError(f"a share of {share!r} periods on phi1 is not a balance")
    lags = [0.0, 1e-10]
    misses = [front_end_share(parameters, lag) - share for lag in lags]
    for _ in range(20):
        if misses[-1] == misses[-2]:
            break
        lags.append(lags[-1] - misses[-1] * (lags[-1] - lags[-2]) / (misses[-1] - misses[-2]))
        if abs(lags[-1]) > LAG_LIMIT:
            raise ValueError(f"the front end on the rail needs {lags[-1] * 1e12:.0f} ps of drive delay "
                             f"to match the model, more than {LAG_LIMIT * 1e12:.0f} ps")
        misses.append(front_end_share(parameters, lags[-1]) - share)
        if abs(misses[-1]) < 1e-10:
            return lags[-1]
    raise ValueError(f"no drive delay brings the model's front end to a share of {share:.6f}")


def rail_load(values, temperature):
    """The chains' mean current from the rail over the cheap deck's period, less its static part.

    The bridge starts that period from its operating point, which puts the figure about 4 % high
    (tt, 1.62 V, 27 C); a slow rail loaded by it at the start of a rail run then leaves 0.0008 deg
    in the second window against 0.0003 deg with the settled current.
    """
    load = _get(values, label(temperature), "rail_mean") - _get(values, label(temperature), "rail_static")
    if not 0 <= load < 1e-3:
        raise ValueError(f"the chains draw {load!r} A from the rail at {temperature} C")
    return load


def rail_lags(header, netlist, directory, vdd, structures, points):
    """{temperature: drive lag} from runs of the front end through the rail, points mapping
    each temperature to its cheap_values fields and the chains' mean current from the rail."""
    found = {}
    for temperature, (fields, load) in points.items():
        folder = pathlib.Path(directory) / label(temperature)
        folder.mkdir(parents=True, exist_ok=True)
        initial = initial_state(structures, fields)
        for windows in (RAIL_WINDOWS, RAIL_LONGER):
            (folder / "rail.sp").write_text(rail_deck(header, netlist, vdd, temperature, initial, load, windows))
            run_ngspice(folder, "rail.sp")
            try:
                share = settled_share(rail_tables(folder), windows)
                break
            except UnsettledError:
                if windows == RAIL_LONGER:
                    raise
        static = Parameters(vdd=vdd, input_impedance=(0j,), **fields)
        found[temperature] = drive_lag(static, share)
    return found


def interpolated_lags(found, temperatures):
    """Drive lags at the given temperatures through the simulated ones, as interpolated_impedances."""
    spread = interpolated_impedances({t: (complex(lag),) for t, lag in found.items()}, temperatures)
    return {t: spread[t][0].real for t in temperatures}


def block_parameters(header, netlist, directory, vdd, temperatures, impedance=True, rail_temperatures=None):
    """{temperature: nosphase.model.Parameters} from ngspice runs of the blocks at the header's
    corner. With impedance False the input impedance is left empty for the caller to fill.

    The front end runs through the rail at rail_temperatures (every temperature if None), and
    its drive lag is interpolated to the rest.
    """
    directory = pathlib.Path(directory)
    temperatures = list(temperatures)
    if not temperatures or len(set(temperatures)) != len(temperatures):
        raise ValueError(f"temperatures {temperatures} must be distinct and not empty")
    rail_temperatures = temperatures if rail_temperatures is None else list(rail_temperatures)
    if not rail_temperatures or not set(rail_temperatures) <= set(temperatures):
        raise ValueError(f"the rail temperatures {rail_temperatures} must be some of {temperatures}")
    cheap = directory / "cheap"
    cheap.mkdir(parents=True, exist_ok=True)
    halves, network, cint_units = write_deck(cheap, header, netlist, vdd, temperatures)
    # ngspice's notes on stderr can split a line of its log, so the values go to a file of their own
    written = cheap / "values.txt"
    if written.exists():
        written.unlink()
    run_ngspice(cheap, "params.sp")
    values = logged_values(written.read_text())
    fields = {t: cheap_values(values, t, halves, network, cint_units) for t in temperatures}

    points = {t: (fields[t], rail_load(values, t)) for t in rail_temperatures}
    lags = rail_lags(header, netlist, directory / "rail", vdd, halves, points)
    if set(lags) != set(temperatures):
        lags = interpolated_lags(lags, temperatures)

    found_impedance = {t: () for t in temperatures}
    if impedance:
        found_impedance = input_impedances(header, netlist, directory, vdd, temperatures)

    return {t: Parameters(vdd=vdd, input_impedance=found_impedance[t], drive_lag=lags[t], **fields[t])
            for t in temperatures}
