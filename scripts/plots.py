#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nosphase import bridge  # noqa: E402
from nosphase.bench import read_figures  # noqa: E402
from nosphase.waveform import crossings, read_table  # noqa: E402

CORNERS = ("tt", "ss", "ff")
SUPPLY_COLOURS = {1.62: "tab:blue", 1.8: "tab:orange", 1.98: "tab:green"}


def bend_plot(run, output):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = np.genfromtxt(run / "spec" / "bend" / corner / "bend.csv", delimiter=",", names=True)
        axis.plot(table["temperature_c"], table["impedance_error_deg"], marker=".", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("phase error (deg)")
    axis.set_title("input-impedance phase error, integ1 extracted")
    axis.grid(alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def conversion_plot(run, output):
    folder = run / "spec" / "conversion" / "tt"
    table = read_table(folder / "conversion.dat")
    time = table["time"]
    window = (time > 80e-6) & (time < 120e-6)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    upper.plot(time[window] * 1e6, table["v(xmod.int_p)"][window], label="INT_P")
    upper.plot(time[window] * 1e6, table["v(xmod.int_n)"][window], label="INT_N")
    upper.set_ylabel("ota1 output (V)")
    upper.set_title("conversion at tt, 1.8 V, 27 C, integ1 extracted")
    upper.legend(loc="upper right")
    upper.grid(alpha=0.3)
    valid = crossings(time, table["v(bs_valid)"], 0.9)
    valid = valid[(valid > 80e-6) & (valid < 120e-6)]
    bits = np.interp(valid + 62.5e-9, time, table["v(bs)"]) > 0.9
    lower.step(valid * 1e6, bits.astype(int), where="post")
    lower.set_ylabel("BS")
    lower.set_xlabel("time (us)")
    lower.set_yticks([0, 1])
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def decode_plot(run, output):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    x = np.linspace(0.72, 1.41, 100)
    axis.plot([bridge.mu_from_x(value) for value in x], [bridge.designed_phase(value) for value in x],
              color="0.5", label="bridge model, odd harmonics to 199")
    for folder in sorted((run / "spec" / "conversion").iterdir()):
        if "sample" in folder.name:
            continue
        values = read_figures(folder / "command.log")
        axis.plot(values["bit_average"], values["bridge_phase_deg"], "o", label=folder.name)
    axis.set_xlabel("bit average")
    axis.set_ylabel("bridge phase (deg)")
    axis.set_title("bitstream against bridge phase, integ1 extracted")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def check_points(record):
    """Transistor errors after trim by corner, from the trim-check record's tables."""
    points, corner = {}, None
    for line in pathlib.Path(record).read_text().splitlines():
        if line.startswith("== ") and line[3:] in CORNERS:
            corner = line[3:]
            points[corner] = []
            continue
        fields = [field.strip() for field in line.split("|")]
        if corner is None or len(fields) != 5:
            continue
        try:
            points[corner].append((float(fields[0]), float(fields[2])))
        except ValueError:
            continue
    return points


def trim_plot(run, record, output):
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(7.5, 3), dpi=100, sharey=True)
    checks = check_points(record) if record.exists() else {}
    for axis, corner in zip(axes, CORNERS):
        table = np.genfromtxt(run / "spec" / "model" / corner / "trim.csv", delimiter=",", names=True)
        for supply in sorted(set(table["supply_v"])):
            rows = table[table["supply_v"] == supply]
            axis.plot(rows["temperature_c"], rows["two_point_error_c"], marker=".", color=SUPPLY_COLOURS[supply],
                      label=f"model, {supply:g} V")
        if checks.get(corner):
            temperature, error = zip(*checks[corner])
            axis.plot(temperature, error, "kx", label="transistors")
        axis.set_title(corner)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("error after two-point trim (C)")
    handles = {label: handle for axis in axes for handle, label in zip(*axis.get_legend_handles_labels())}
    axes[0].legend(handles.values(), handles.keys(), fontsize=6)
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def noise_plot(run, output):
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = np.genfromtxt(run / "spec" / "model" / corner / "ota1_noise.csv", delimiter=",", names=True)
        axis.loglog(table["frequency_hz"], table["density_v_per_rthz"] * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("ota1 input noise (nV/rtHz)")
    axis.set_title("ota1 in place, 27 C, integ1 extracted (.noise)")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    fig.tight_layout()
    fig.savefig(output)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "nosphase"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "images"))
    options = parser.parse_args()
    run = pathlib.Path(options.run)
    out = pathlib.Path(options.out)
    if not (run / "spec").is_dir():
        sys.exit(f"plots: {run} holds no signoff run")
    out.mkdir(parents=True, exist_ok=True)
    bend_plot(run, out / "bend.png")
    conversion_plot(run, out / "conversion.png")
    decode_plot(run, out / "decode.png")
    trim_plot(run, ROOT / "runs" / "trim_check.txt", out / "trim.png")
    noise_plot(run, out / "noise.png")


if __name__ == "__main__":
    main()
