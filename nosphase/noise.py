"""Input pair's share of the first opamp's input-referred noise, found by terminal nets."""

import numpy as np

from nosphase.netlist import MOS_MODELS, Device, NetlistError

PAIR_GATES = ("VG_P", "VG_N")
BLOCK = "xota"
TAIL = "tail"


def inside(net, instance="xdut", block=BLOCK):
    """Whether net belongs to block: xdut.xota.tail in the schematic, xdut.xota_tail when flat."""
    return net.startswith(f"{instance}.{block}.") or net.startswith(f"{instance}.{block}_")


def block_net(elements, name, instance="xdut", block=BLOCK):
    """The one net of block called name, in either form."""
    wanted = {f"{instance}.{block}.{name}", f"{instance}.{block}_{name}"}
    found = {net for element in elements for net in element.nets} & wanted
    if len(found) != 1:
        raise NetlistError(f"{len(found)} nets named {name} in {block}, expected one")
    return found.pop()


def is_resistor(model):
    return model.startswith("sky130_fd_pr__res_")


def is_capacitor(model):
    return model.startswith("sky130_fd_pr__cap_")


def pair(elements, tail):
    """Fingers of the input pair by gate, and the far end of each side.

    A finger is a pfet with its gate on a virtual ground and one end on the tail. Magic
    extracts drain and source in either order, so both ends are tried. A shorted dummy
    never qualifies, because its gate is on its own drain and source.
    """
    fingers = {gate: [] for gate in PAIR_GATES}
    ends = {gate: set() for gate in PAIR_GATES}
    for element in elements:
        if MOS_MODELS.get(element.model) != "p" or len(element.nets) != 4:
            continue
        device = Device(element.path, element.model, *element.nets)
        if device.gate not in PAIR_GATES or tail not in (device.drain, device.source):
            continue
        far = device.source if device.drain == tail else device.drain
        if far == tail:
            continue
        fingers[device.gate].append(device)
        ends[device.gate].add(far)
    for gate in PAIR_GATES:
        if not fingers[gate]:
            raise NetlistError(f"no input pair finger with its gate on {gate} and an end on {tail}")
        if len(ends[gate]) != 1:
            raise NetlistError(f"the fingers on {gate} end on {len(ends[gate])} nets: {sorted(ends[gate])}")
    return fingers, {gate: ends[gate].pop() for gate in PAIR_GATES}


def members(elements, instance="xdut", block=BLOCK):
    """Paths of the devices that make the block's noise, found by their nets.

    A MOS belongs to the block when any terminal is on one of the block's own nets. A drawn
    resistor is a chain of segments joined at nets that carry nothing but segment ends, and
    the chain belongs to the block when either end of any segment is on a block net. Devices
    of the block with every terminal on a port (its bias mirror and output sources) are left
    out, and they add almost nothing to the differential noise.
    """
    terminals = {}
    for element in elements:
        ends = element.nets[:2] if is_resistor(element.model) else element.nets
        others = element.nets[2:] if is_resistor(element.model) else ()
        for net in ends:
            terminals.setdefault(net, []).append(is_resistor(element.model))
        for net in others:
            terminals.setdefault(net, []).append(False)
    joint = {net for net, kinds in terminals.items() if "." in net and all(kinds)}

    resistors = [e for e in elements if is_resistor(e.model)]
    group = list(range(len(resistors)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    first_at = {}
    for index, resistor in enumerate(resistors):
        if len(resistor.nets) < 2:
            raise NetlistError(f"{resistor.path} has {len(resistor.nets)} terminals")
        for net in resistor.nets[:2]:
            if net in joint:
                if net in first_at:
                    group[root(index)] = root(first_at[net])
                else:
                    first_at[net] = index
    touching = {root(index) for index, resistor in enumerate(resistors)
                if any(inside(net, instance, block) for net in resistor.nets[:2])}

    chosen = []
    for index, resistor in enumerate(resistors):
        if root(index) in touching:
            chosen.append(resistor.path)
    for element in elements:
        if is_resistor(element.model) or not any(inside(n, instance, block) for n in element.nets):
            continue
        if element.model in MOS_MODELS:
            chosen.append(element.path)
        elif not is_capacitor(element.model):
            raise NetlistError(f"{element.path} ({element.model}) is on a net of {block} and its noise is not counted")
    if not chosen:
        raise NetlistError(f"no device on a net of {block}")
    return sorted(chosen)


def device_power(vectors, path):
    """Total and 1/f output noise power of one device, summed over its noise generators."""
    total = flicker = 0
    found = False
    mos, resistor = f"onoise.m.{path}.", f"onoise_r.{path}."
    for name, values in vectors.items():
        if name.startswith(mos):
            rest = name[len(mos):]
            if "." not in rest:
                total = total + values ** 2
                found = True
            elif rest.count(".") == 1 and rest.endswith(".1overf"):
                flicker = flicker + values ** 2
        elif name.startswith(resistor):
            rest = name[len(resistor):]
            if rest.endswith("_1overf"):
                flicker = flicker + values ** 2
            elif not rest.endswith("_thermal"):
                total = total + values ** 2
                found = True
    if not found:
        raise ValueError(f"no noise spectrum of {path}")
    return total, flicker


def point(frequency, target):
    """Index of target in a frequency grid."""
    index = int(np.argmin(np.abs(np.log(np.asarray(frequency) / target))))
    if abs(frequency[index] / target - 1) > 1e-3:
        raise ValueError(f"no point at {target:g} Hz")
    return index


def shares(vectors, referral, pair_paths, member_paths, resistor_paths=(), white=10e3):
    """Densities in nV/rtHz and the pair's share of the power in percent.

    Spectra are referred to the input by multiplying with referral. The white part of a
    device is its power less its 1/f power, read at the white frequency.
    """
    if not set(pair_paths) <= set(member_paths):
        raise ValueError("a pair finger is not counted among the block's devices")
    frequency = vectors["frequency"]
    gain = np.asarray(referral) ** 2
    pair_total = pair_thermal = total = thermal = 0
    parts = {}
    for path in member_paths:
        power, flicker = device_power(vectors, path)
        power, flicker = power * gain, flicker * gain
        parts[path] = power
        total = total + power
        thermal = thermal + power - flicker
        if path in pair_paths:
            pair_total = pair_total + power
            pair_thermal = pair_thermal + power - flicker
        if path in resistor_paths and not (power - flicker)[point(frequency, white)] > 0:
            raise ValueError(f"the resistor {path} shows no thermal noise")

    low, mid, high, top = (point(frequency, f) for f in (1, 10, 100, white))
    if not (total[low] > 0 and total[mid] > 0 and thermal[top] > 0):
        raise ValueError("the block shows no noise")
    figures = {
        "ota1_noise_1hz_nv": np.sqrt(total[low]) * 1e9,
        "ota1_noise_10hz_nv": np.sqrt(total[mid]) * 1e9,
        "ota1_noise_100hz_nv": np.sqrt(total[high]) * 1e9,
        "ota1_noise_white_nv": np.sqrt(thermal[top]) * 1e9,
        "ota1_pair_share_1hz_pct": 100 * pair_total[low] / total[low],
        "ota1_pair_share_10hz_pct": 100 * pair_total[mid] / total[mid],
        "ota1_pair_share_white_pct": 100 * pair_thermal[top] / thermal[top],
    }
    figures["ota1_pair_share_pct"] = min(figures["ota1_pair_share_1hz_pct"],
                                         figures["ota1_pair_share_10hz_pct"])
    largest = sorted(parts, key=lambda path: -parts[path][low])
    ranking = [(path, 100 * parts[path][low] / total[low]) for path in largest]
    return figures, ranking


def input_power(vectors, referral, member_paths):
    """The block's input-referred noise power density at each frequency, V^2/Hz."""
    if not member_paths:
        raise ValueError("no devices to sum")
    gain = np.asarray(referral) ** 2
    total = 0
    for path in member_paths:
        total = total + device_power(vectors, path)[0] * gain
    if not np.all(np.isfinite(total)) or not np.all(total > 0):
        raise ValueError("the block's noise is not positive at every frequency")
    return total
