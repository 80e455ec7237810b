"""Saturation margin of the first integrator's output and buffer devices."""

from nosphase.netlist import NetlistError

OUTPUTS = ("OTA_P", "OTA_N")
FOLLOWER_GATES = ("INT_P", "INT_N")
BUFFERS = ("BUF_P", "BUF_N")
SUPPLIES = ("VDD", "VSS")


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
