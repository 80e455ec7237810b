"""Input-referred noise of the first opamp in place, and its input pair's share."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nosphase.bench import BenchError, environment, run_ngspice  # noqa: E402
from nosphase.netlist import NetlistError, elements  # noqa: E402
from nosphase.inplace import common_modes, noise_deck  # noqa: E402
from nosphase.noise import TAIL, block_net, is_resistor, members, pair, shares  # noqa: E402
from nosphase.waveform import read_raw  # noqa: E402


def fail(message):
    print(f"noise1: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        header, netlist, folder, vdd = environment()
        parts = elements(Path(netlist).read_text(), "integ1")
        tail = block_net(parts, TAIL)
        fingers, far = pair(parts, tail)
        counted = members(parts)
    except BenchError as error:
        fail(str(error))
    except (OSError, NetlistError) as error:
        fail(f"devices of integ1: {error}")

    text = noise_deck(header, netlist, vdd, tail, far, fingers)
    (folder / "noise1.sp").write_text(text)
    try:
        log = run_ngspice(folder, "noise1.sp")
    except BenchError as error:
        fail(str(error))
    if "error" in log.lower():
        fail(f"ngspice reported an error, see {folder / 'ngspice.log'}")

    try:
        settled, found, guess = common_modes(log)
    except ValueError as error:
        fail(str(error))
    print(f"ota1_cm_settled_v = {settled:.5g}")
    print(f"ota1_cm_op_v = {found:.5g}")
    print(f"cm_in_search_v = {guess:.5g}")
    if abs(found - settled) > 0.01:
        fail("the operating point misses the settled common mode by more than 10 mV")

    paths = [device.path for side in fingers.values() for device in side]
    resistors = [element.path for element in parts if is_resistor(element.model)]
    try:
        vectors = read_raw(folder / "spectra.raw")
        figures, ranking = shares(vectors, vectors["referral"], paths, counted, resistors)
    except (OSError, KeyError, ValueError) as error:
        fail(f"spectra: {error}")

    print(f"pair: {len(fingers['VG_P'])} + {len(fingers['VG_N'])} fingers on {tail}; "
          f"{len(counted)} devices counted in ota1")
    for path, percent in ranking[:5]:
        print(f"power at 1 Hz from {path}: {percent:.2f} %")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
