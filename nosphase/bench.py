"""What command benches share: signoff's environment, the ngspice run and printed figures."""

import os
import pathlib
import subprocess

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def environment():
    """Header, netlist, run folder and supply of the signoff run that called the bench."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def run_ngspice(directory, deck):
    """Run deck in directory with one thread; the log text, or BenchError on failure."""
    (directory / ".spiceinit").write_text(SPICEINIT)
    log = directory / "ngspice.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "simulation interrupted" in text.lower():
        raise BenchError(f"ngspice failed (exit {result.returncode}); see {log}")
    return text


def read_figures(path):
    """Figures that a bench printed as 'name = number' lines."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: {value!r} is not a number") from None
    return values
