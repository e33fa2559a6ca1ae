# ==============================================================================
# simulate.py         Icarus build and cocotb runs of the harness
# ==============================================================================

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
HARNESS = ROOT / "tb" / "harness.sv"
TOPLEVEL = "harness"


class SimulationError(RuntimeError):
    pass


def sources():
    package = RTL / "logic_pkg.sv"
    others = sorted(path for path in RTL.glob("*.sv") if path != package)
    if not package.exists() or not others:
        raise SimulationError(f"no SystemVerilog sources in {RTL}")
    return [package, *others, HARNESS]


def runner(folder):
    """Build the harness in folder/sim_build and return the runner."""
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    icarus = get_runner("icarus")
    try:
        icarus.build(
            sources=sources(),
            hdl_toplevel=TOPLEVEL,
            build_dir=folder / "sim_build",
            build_args=["-g2012"],
            timescale=("1ns", "1ps"),
            always=True,
            log_file=folder / "build.log",
        )
    except (SystemExit, Exception) as error:
        raise SimulationError(f"Icarus build failed ({error}); see {folder / 'build.log'}") from error
    return icarus


def run(icarus, folder, module, env, testcase=None):
    """Run one cocotb module and return the (name, passed) of each test."""
    folder = Path(folder)
    results = folder / f"{module.rsplit('.', 1)[-1]}.xml"
    if results.exists():
        results.unlink()
    extra_env = {"PYTHONPATH": os.pathsep.join([str(ROOT), *sys.path]), **env}
    try:
        icarus.test(
            test_module=module,
            hdl_toplevel=TOPLEVEL,
            testcase=testcase,
            build_dir=folder / "sim_build",
            test_dir=folder,
            results_xml=str(results),
            extra_env=extra_env,
            timescale=("1ns", "1ps"),
            log_file=folder / f"{module.rsplit('.', 1)[-1]}.log",
        )
    except (SystemExit, Exception) as error:
        raise SimulationError(f"cocotb run of {module} failed ({error})") from error
    if not results.exists():
        raise SimulationError(f"cocotb wrote no results for {module}")
    outcomes = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcomes.append((case.get("name"), not failed))
    return outcomes
