# ==============================================================================
# bench.py            bench flow: the logic through the stock OpenROAD flow, and its figures
# ==============================================================================
# Runs flow/run.sh (make flow), then one OpenSTA session for each library corner, side by side,
# on the routed top with its sixteen routed lanes in place (flow/timing.tcl), and prints the worst
# setup and hold slack over both corners, the detailed router's violations and the nets that
# break the antenna rule in the lane and the top, and the derate that the timer applied.

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib"}
FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations", "antenna_nets", "derate_pct")


def results(nickname):
    return WORK / "results" / "sky130hd" / nickname / "base"


def logs(nickname):
    return WORK / "logs" / "sky130hd" / nickname / "base"


TOP = "hayline_logic"
LANE = "hayline_logic_lane"

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    """A figure that the run's logs and reports do not give."""


def worst_slack(text, side):
    """The slack of OpenSTA's 'worst slack max|min X' line; a missing or infinite one fails."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{len(found)} 'worst slack {side}' lines where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} reads '{found[0]}', no number") from None
    if not math.isfinite(value) or abs(value) >= 1e6:
        raise FlowError(f"worst slack {side} is {found[0]}: no constrained path")
    return value


def derate_pct(sdc):
    """The smallest derate, in percent, over the set_timing_derate lines of a written SDC.

    Each early line counts 1 - factor and each late line factor - 1, so the figure is the
    derate that holds on every delay the lines name. Both sides must be there."""
    sides = {"early": [], "late": []}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        side = [word[1:] for word in words if word in ("-early", "-late")]
        factors = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(side) != 1 or len(factors) != 1:
            raise FlowError(f"unreadable derate line: {line.strip()}")
        factor = float(factors[0])
        sides[side[0]].append(1 - factor if side[0] == "early" else factor - 1)
    missing = [side for side, values in sides.items() if not values]
    if missing:
        raise FlowError(f"no {' or '.join(missing)} derate in the applied SDC")
    return 100 * min(min(values) for values in sides.values())


def last_count(log, pattern, missing):
    """The number in the last line of a log that matches pattern; none fails with missing."""
    found = re.findall(pattern, log)
    if not found:
        raise FlowError(missing)
    return int(found[-1])


def route_violations(log):
    """The violation count after the detailed router's last iteration."""
    if not re.search(r"DRT-0198|Complete detail routing", log):
        raise FlowError("the detailed route log has no completion line")
    return last_count(log, r"Number of violations = (\d+)",
                      "the detailed route log gives no violation count")


def antenna_nets(log):
    """Nets that break the antenna rule at the last check_antennas of a detailed route log."""
    return last_count(log, r"ANT-0002\] Found (\d+) net violations",
                      "the detailed route log has no antenna check")


def flow_time(text):
    """Wall seconds and CPU minutes from run.sh's time.txt (GNU time)."""
    values = {}
    for name in ("wall_s", "user_s", "system_s"):
        match = re.search(rf"^{name} = {NUMBER}\s*$", text, re.MULTILINE)
        if not match:
            raise FlowError(f"time.txt has no {name}")
        values[name] = float(match.group(1))
    return values["wall_s"], (values["user_s"] + values["system_s"]) / 60


def design_area(text):
    """Cell area in um2 and utilisation in percent from the last report_design_area of a log."""
    found = re.findall(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.", text, re.MULTILINE)
    if not found:
        raise FlowError("no 'Design area' line")
    return float(found[-1][0]), float(found[-1][1])


def figures(timing_logs, applied_sdcs, route_logs):
    """The bench's figures: the worst slacks over every corner timed, the sum of the designs'
    route violations and antenna nets, and the smallest derate applied."""
    if not timing_logs or not route_logs:
        raise FlowError("nothing was timed or routed")
    setup = min(worst_slack(text, "max") for text in timing_logs.values())
    hold = min(worst_slack(text, "min") for text in timing_logs.values())
    derate = min(derate_pct(text) for text in applied_sdcs.values())
    violations = sum(route_violations(text) for text in route_logs.values())
    antennas = sum(antenna_nets(text) for text in route_logs.values())
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations,
            "antenna_nets": antennas, "derate_pct": derate}


def time_corner(corner, out):
    """One OpenSTA session on the routed top at one library corner; its log's text."""
    env = dict(os.environ, HAYLINE_LIBS=str(LIBRARY / CORNERS[corner]), HAYLINE_RESULTS=str(results(TOP)),
               HAYLINE_LANE_RESULTS=str(results(LANE)), HAYLINE_SDC=str(ROOT / "flow" / "hayline_logic.sdc"),
               HAYLINE_OUT=str(out / f"applied_{corner}.sdc"))
    log = out / f"timing_{corner}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")],
                                cwd=out, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the timing at the {corner} corner exited {status}; see {log}")
    return log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-run", action="store_true", help="time the last run of the flow again")
    args = parser.parse_args(argv)
    out = Path(os.environ.get("SIGNOFF_DIR") or WORK / "bench")
    out.mkdir(parents=True, exist_ok=True)

    if not args.no_run and subprocess.run(["sh", str(ROOT / "flow" / "run.sh")], cwd=ROOT).returncode:
        print("flow: make flow failed", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            runs = {corner: pool.submit(time_corner, corner, out) for corner in CORNERS}
            timed = {corner: run.result() for corner, run in runs.items()}
        sdcs = {corner: (out / f"applied_{corner}.sdc").read_text() for corner in CORNERS}
        routes = {design: (logs(design) / "5_2_route.log").read_text() for design in (TOP, LANE)}
        values = figures(timed, sdcs, routes)
        wall, cpu = flow_time((WORK / "time.txt").read_text())
        area, utilisation = design_area(routes[TOP])
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2

    for name in FIGURES:
        print(f"{name} = {values[name]:g}")
    for corner, text in timed.items():
        print(f"setup_slack_{corner}_ns = {worst_slack(text, 'max'):g}")
        print(f"hold_slack_{corner}_ns = {worst_slack(text, 'min'):g}")
    print(f"area_um2 = {area:g}")
    print(f"utilisation_pct = {utilisation:g}")
    print(f"wall_s = {wall:g}")
    print(f"cpu_min = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
