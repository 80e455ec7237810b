"""Real-number model of the modulator in Icarus, with the conversion control as drawn."""

import math
import os
import pathlib
import shutil
import subprocess
from dataclasses import dataclass

import numpy as np

from nosphase import bridge, decode

ROOT = pathlib.Path(__file__).resolve().parent.parent

# packages before the module that imports them, which is also their order by name
MODEL_SOURCES = [ROOT / "model" / name for name in ("complex_math.sv", "file_parameters.sv", "modulator.sv")]
CONTROL = ROOT / "rtl" / "conversion_control.sv"
TESTBENCH = ROOT / "model" / "model_tb.sv"

# icarus 13 first, the release whose libvvp ngspice loads for co-simulation
ICARUS = pathlib.Path(os.environ.get("ICARUS_BIN", "/usr/local/bin"))

# the harmonics that the model sums, as the decoder does
TERMS = (bridge.HARMONICS + 1) // 2

# design values of the blocks around the bridge
BRIDGE_OHM = 64e3
SEGMENTS = 8
CINT = 50e-12
R2 = 1e6
C2 = 5e-12
RZ = 1.2e6
RB = 1e6


@dataclass
class Parameters:
    vdd: float
    halves: tuple
    drive_ohm: float
    chopper_ohm: float
    input_impedance: tuple
    drive_delay: float
    reference_delay: float
    cint: float
    r2: float
    c2: float
    rz: float
    input_resistance: float
    ota1_offset: float = 0.0
    comparator_offset: float = 0.0
    drive_lag: float = 0.0


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return number


def _ladder(name, ladder):
    """Resistances and node capacitances of one bridge resistor, checked."""
    try:
        resistances, nodes = ladder
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be (resistances, node capacitances)") from None
    resistances = [_number(f"{name} resistance", value) for value in resistances]
    nodes = [_number(f"{name} node capacitance", value) for value in nodes]
    if not resistances:
        raise ValueError(f"{name} has no segment")
    if len(nodes) != len(resistances) + 1:
        raise ValueError(f"{name} has {len(resistances)} segments and needs {len(resistances) + 1} node capacitances")
    if any(value <= 0 for value in resistances) or any(value < 0 for value in nodes):
        raise ValueError(f"{name} has a resistance that is not positive or a negative capacitance")
    return resistances, nodes


def parameter_lines(parameters):
    """The model's parameter file as "name value" lines, after checking every field."""
    values = {}
    for name in ("vdd", "drive_ohm", "chopper_ohm", "drive_delay", "reference_delay",
                 "cint", "r2", "c2", "rz", "input_resistance", "ota1_offset", "comparator_offset", "drive_lag"):
        values[name] = _number(name, getattr(parameters, name))
    for name in ("vdd", "cint", "r2", "c2", "input_resistance"):
        if values[name] <= 0:
            raise ValueError(f"{name} must be positive, not {values[name]!r}")
    for name in ("drive_ohm", "chopper_ohm", "drive_delay", "reference_delay", "rz"):
        if values[name] < 0:
            raise ValueError(f"{name} must not be negative, not {values[name]!r}")
    if values["drive_delay"] + values["drive_lag"] < 0:
        raise ValueError(f"drive_lag {values['drive_lag']!r} puts the drive before the logic's edge")

    impedance = list(parameters.input_impedance)
    if not 1 <= len(impedance) <= TERMS:
        raise ValueError(f"input_impedance needs 1 to {TERMS} harmonics, not {len(impedance)}")
    values["input_impedance_harmonics"] = len(impedance)
    for index, value in enumerate(impedance):
        value = complex(value)
        values[f"input_impedance_real_{index}"] = _number("input_impedance", value.real)
        values[f"input_impedance_imag_{index}"] = _number("input_impedance", value.imag)

    if len(parameters.halves) != 2:
        raise ValueError(f"the bridge has two halves, not {len(parameters.halves)}")
    for name, half in zip(("p", "n"), parameters.halves):
        if len(half) != 4:
            raise ValueError(f"half {name} needs its series ladder, Cs, parallel ladder and Cp")
        series, cs, parallel, cp = half
        for kind, ladder in (("series", series), ("parallel", parallel)):
            resistances, nodes = _ladder(f"half {name} {kind}", ladder)
            values[f"{name}_{kind}_segments"] = len(resistances)
            values.update({f"{name}_{kind}_resistance_{index}": value for index, value in enumerate(resistances)})
            values.update({f"{name}_{kind}_node_{index}": value for index, value in enumerate(nodes)})
        for kind, value in (("cs", cs), ("cp", cp)):
            values[f"{name}_{kind}"] = _number(f"half {name} {kind}", value)
            if values[f"{name}_{kind}"] <= 0:
                raise ValueError(f"half {name} {kind} must be positive")
    return [f"{name} {value!r}" for name, value in values.items()]


def design_halves(x, resistance=BRIDGE_OHM, segments=SEGMENTS, parasitics=bridge.DESIGN):
    """Both halves of the designed bridge at x = w R C, each resistor a ladder of equal segments."""
    x = _number("x", x)
    if x <= 0:
        raise ValueError(f"x must be positive, not {x!r}")
    capacitance = x / (2 * math.pi * bridge.DRIVE_HZ * resistance)
    line = parasitics.line * capacitance
    series_r, series_c = bridge.line_segments(resistance, line, segments)
    parallel_r, parallel_c = bridge.line_segments(resistance, line, segments)
    series_c[-1] += parasitics.node_s * capacitance
    parallel_c[0] += parasitics.node_x * capacitance
    half = ((series_r, series_c), capacitance, (parallel_r, parallel_c), capacitance)
    return (half, half)


def ideal_parameters(x, vdd=1.8, parasitics=bridge.DESIGN):
    """Model parameters of the designed bridge at x with an ideal front end: no drive or
    chopper resistance, no input impedance, no delay and no offset."""
    return Parameters(vdd=vdd, halves=design_halves(x, parasitics=parasitics), drive_ohm=0.0,
                      chopper_ohm=0.0, input_impedance=(0j,), drive_delay=0.0, reference_delay=0.0,
                      cint=CINT, r2=R2, c2=C2, rz=RZ, input_resistance=RB)


def icarus_tool(name):
    path = ICARUS / name
    if path.exists():
        return str(path)
    found = shutil.which(name)
    if found is None:
        raise RuntimeError(f"{name} is not installed")
    return found


def compile_model(directory):
    """The model, the conversion control and the testbench compiled into directory."""
    image = pathlib.Path(directory) / "model_tb.vvp"
    command = [icarus_tool("iverilog"), "-g2012", "-Wall", "-o", str(image),
               *map(str, MODEL_SOURCES), str(CONTROL), str(TESTBENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise RuntimeError(f"iverilog failed\n{compiled.stdout}{compiled.stderr}")
    return image


def parse_log(text):
    """Strobe samples and bits from the testbench's output, as (time ns, value) arrays."""
    strobes, bits, done = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) == 3 and fields[0] == "strobe":
                strobes.append((float(fields[1]), float(fields[2])))
                continue
            if len(fields) == 3 and fields[0] == "bit" and fields[2] in ("0", "1"):
                bits.append((float(fields[1]), int(fields[2])))
                continue
            if len(fields) == 2 and fields[0] == "done":
                int(fields[1])
                done = True
                continue
        except ValueError:
            pass
        raise ValueError(f"line {number} of the model's output is not understood: {line!r}")
    if not done:
        raise ValueError("the model's run did not finish")
    return np.array(strobes, dtype=float).reshape(-1, 2), np.array(bits, dtype=float).reshape(-1, 2)


def window(strobes, bits, settling, counted):
    """Counted bits after the settling ones, and the strobe sample before each and after the last."""
    if bits.shape[0] < settling + counted:
        raise ValueError(f"only {bits.shape[0]} bits, need {settling + counted}")
    chosen = bits[settling:settling + counted]
    values = strobes[decode.bracketing_strobes(chosen[:, 0], strobes[:, 0]), 1]
    if not np.all(np.isfinite(values)):
        raise ValueError("an integrator sample is not a number")
    return chosen[:, 1].astype(int), values


def selection_bits(bits, needed):
    """A selection sequence from reset as an array of 0 and 1, checked to cover needed periods."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("the replayed selection must be a non-empty sequence of 0 and 1")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError("the replayed selection holds values other than 0 and 1")
    if array.size < needed:
        raise ValueError(f"the replayed selection has {array.size} bits, the run needs {needed}")
    return array.astype(int)


def write_replay(path, bits):
    pathlib.Path(path).write_text("".join(f"{bit}\n" for bit in bits))


def run(parameters, directory, settling=32, counted=128, start=None, replay=None):
    """Counted bits and the first integrator's differential output at the strobe before each,
    plus the one after the last, from one run of the model in directory.

    With replay, a sequence of bits from reset, the model takes each period's selection
    from it in place of its comparator's decision.
    """
    directory = pathlib.Path(directory)
    if not directory.is_dir():
        raise ValueError(f"{directory} is not a folder")
    if settling < 0 or counted < 1:
        raise ValueError(f"settling {settling} and counted {counted} must be at least 0 and 1")
    if replay is not None:
        replay = selection_bits(replay, settling + counted)
    (directory / "model.parameters").write_text("\n".join(parameter_lines(parameters)) + "\n")
    image = compile_model(directory)

    command = [icarus_tool("vvp"), "-n", str(image), "+parameters=model.parameters", f"+periods={settling + counted}"]
    if start is not None:
        first, second = (_number("start", value) for value in start)
        command += [f"+integrator_start={first!r}", f"+integrator2_start={second!r}"]
    if replay is not None:
        write_replay(directory / "model.replay", replay)
        command.append("+replay=model.replay")
    ran = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    (directory / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or ran.stderr.strip():
        raise RuntimeError(f"vvp exited with {ran.returncode}\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
    strobes, bits = parse_log(ran.stdout)

    # every replayed bit taken
    if replay is not None:
        followed = bits[:settling + counted, 1].astype(int)
        parted = np.nonzero(followed != replay[:followed.size])[0]
        if parted.size:
            raise RuntimeError(f"the model's bit {parted[0]} is {followed[parted[0]]}, the replay asks for {replay[parted[0]]}")
    return window(strobes, bits, settling, counted)


def replay_difference_deg(bits, model_samples, transistor_samples):
    """Model minus transistors in degrees, both driven by the same selection over the window.

    Each run's change of first-integrator charge over the window is divided by its own
    charge per period, as the state-corrected estimate does, and mapped through the
    decoder's inverse bridge map. The bit count is common to both, so only the charge
    left on Cint separates them.
    """
    return decode.corrected_phase(bits, model_samples) - decode.corrected_phase(bits, transistor_samples)
