"""Block simulations for the model through the sign-off header and netlist."""

import math
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "spice")
BENCHES = os.path.join(ROOT, "benches")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
TIME_LIMIT_S = 1800


class SimulationError(RuntimeError):
    pass


class Corner:
    """Corner, sample and files that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.directory = environ["SIGNOFF_DIR"]
        self.name = environ.get("SIGNOFF_CORNER", "tt")
        self.seed = int(environ.get("SIGNOFF_SEED", "0") or 0)
        try:
            self.vdd = float(environ.get("SIGNOFF_VDD", "1.8"))
            self.temp = float(environ.get("SIGNOFF_TEMP", "27"))
        except ValueError as error:
            raise SimulationError(f"corner setting is not a number: {error}") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path} is missing")


def simulate(corner, name, title, body, levels=(), expect=(), time_limit=TIME_LIMIT_S):
    """Run one deck in the corner's folder and return the figures that it echoes.

    The header and the cells come first, so that a level file's own includes of leaf
    schematics are ignored as redefinitions and a drawn cell keeps its extraction.
    """
    folder = os.path.join(corner.directory, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    lines = [f"* {title}", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {os.path.join(SPICE, level)}" for level in levels]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n" + body.strip() + "\n.end\n")

    # run with one thread in the deck's own folder
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=time_limit)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} ran past {time_limit} s") from None
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{deck} ended with code {result.returncode}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "simulation interrupted" in lowered:
            raise SimulationError(f"{deck}: {line.strip()} (see {log})")

    # keep the last value printed under each name
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    absent = [figure for figure in expect if figure not in figures]
    if absent:
        raise SimulationError(f"{deck} printed no {', '.join(absent)} (see {log})")
    bad = [figure for figure in expect if not math.isfinite(figures[figure])]
    if bad:
        raise SimulationError(f"{deck} printed {', '.join(bad)} as not a number (see {log})")
    return figures
