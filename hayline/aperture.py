# ==============================================================================
# aperture.py         edge flops' setup and hold from bench aperture
# ==============================================================================

import math
from pathlib import Path

from hayline import ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "aperture.sp"
FIGURES = ("setup_ps", "hold_ps", "tcq_set_ps", "tcq_clear_ps", "code")


class ApertureError(RuntimeError):
    pass


def deck(header, netlist, vdd, bench=BENCH):
    """Bench aperture on the corner's header and netlist, as signoff sim writes it."""
    if not bench.is_file():
        raise ApertureError(f"{bench} does not exist")
    title, body = bench.read_text().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param vdd={vdd:g}", body])


def read(log):
    """Worst setup and hold, with the clock-to-qs and code they were found at, in ps."""
    try:
        found = ngspice.figures(log)
    except ValueError as error:
        raise ApertureError(f"bench aperture printed a figure that is not a number: {error}") from error
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ApertureError(f"bench aperture printed no {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in FIGURES):
        raise ApertureError("bench aperture printed a figure that is not finite")
    if found["tcq_set_ps"] <= 0 or found["tcq_clear_ps"] <= 0:
        raise ApertureError("bench aperture printed a clock-to-qs that is not positive")
    return {name: found[name] for name in FIGURES}


def run(env, folder):
    """One run of bench aperture at the corner, one ngspice thread."""
    try:
        log = ngspice.run(deck(env.header, env.netlist, env.vdd), folder, "aperture")
    except ngspice.SimulationError as error:
        raise ApertureError(str(error)) from error
    return read(log)
