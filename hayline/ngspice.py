# ==============================================================================
# ngspice.py          batch ngspice runs and their printed figures
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# Lines ngspice prints for a run that must not be trusted. "Dynamic gmin stepping failed" is
# not among them: ngspice then goes on to true gmin stepping, and the run stands if that succeeds.
FATAL = (
    "error:",
    "no such vector",
    "is not available",
    "timestep too small",
    "singular matrix",
    "could not find a valid modelname",
    "unknown subckt",
    "simulation(s) aborted",
    "gmin stepping failed",
)
BENIGN = (
    "dynamic gmin stepping failed",
)


class SimulationError(RuntimeError):
    pass


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def run(deck, folder, name, minutes=40):
    """Run one deck in batch mode in its own folder; return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, HOME=str(folder))
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            env=env,
            capture_output=True,
            text=True,
            timeout=minutes * 60,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}; see {folder / name}.log")
    check(log, f"{name} (see {folder / name}.log)")
    return log


def check(log, where):
    """Raise on the first line of a log that says the run cannot be trusted."""
    for line in log.splitlines():
        lower = line.strip().lower()
        if any(word in lower for word in BENIGN):
            continue
        failed_measure = lower.startswith("meas") and lower.endswith("failed!")
        if failed_measure or any(word in lower for word in FATAL):
            raise SimulationError(f"{where}: {line.strip()}")


def figures(log):
    """The 'name = number' lines of a log, in order; later values replace earlier ones."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
