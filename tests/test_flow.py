# ==============================================================================
# test_flow.py        figures of bench flow from OpenROAD's logs and reports
# ==============================================================================

from pathlib import Path

import pytest

from flow import bench
from flow.bench import FlowError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_figures_are_the_worst_over_every_design_and_corner():
    logs = {"top_slow": case("flow_timing_slow.log"), "top_fast": case("flow_timing_fast.log"),
            "lane_slow": case("flow_timing_fast.log")}
    sdcs = {name: case("flow_applied.sdc") for name in logs}
    lane = case("flow_route.log").replace("= 0.", "= 2.").replace("Found 0 net", "Found 3 net")
    routes = {"top": case("flow_route.log"), "lane": lane}
    values = bench.figures(logs, sdcs, routes)
    assert values == {"setup_slack_ns": 0.412, "hold_slack_ns": 0.031, "route_violations": 2,
                      "antenna_nets": 3, "derate_pct": pytest.approx(5.0)}


def test_negative_slack_is_read_with_its_sign():
    assert bench.worst_slack("worst slack max -1.234\nworst slack min 0.5\n", "max") == -1.234


@pytest.mark.parametrize("text", ["", "worst slack min 0.1\n", "worst slack max INF\n", "worst slack max 1e+30\n",
                                  "worst slack max 0.1\nworst slack max 0.2\n", "worst slack max n/a\n"])
def test_missing_or_unreadable_slack_fails(text):
    with pytest.raises(FlowError):
        bench.worst_slack(text, "max")


def test_derate_is_the_smallest_of_its_lines():
    sdc = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -cell_delay -late 1.0300\n"
    assert bench.derate_pct(sdc) == pytest.approx(3.0)


@pytest.mark.parametrize("sdc", ["", "set_timing_derate -early 0.9500\n", "set_timing_derate -late 1.0500\n",
                                 "set_timing_derate -early\nset_timing_derate -late 1.05\n"])
def test_missing_or_garbled_derate_fails(sdc):
    with pytest.raises(FlowError):
        bench.derate_pct(sdc)


def test_route_violations_are_the_last_iterations():
    assert bench.route_violations(case("flow_route.log")) == 0
    cut = case("flow_route.log").replace("= 0.", "= 7.")
    assert bench.route_violations(cut) == 7


def test_antenna_nets_are_the_last_check():
    assert bench.antenna_nets(case("flow_route.log")) == 0
    first, last = "[INFO ANT-0002] Found 0 net violations.\n", "[INFO ANT-0002] Found 11 net violations.\n"
    assert bench.antenna_nets(first + last) == 11
    assert bench.antenna_nets(last + first) == 0


@pytest.mark.parametrize("reader, log", [
    (bench.route_violations, ""),
    (bench.route_violations, "[INFO DRT-0198] Complete detail routing.\n"),
    (bench.route_violations, "[INFO DRT-0199]   Number of violations = 12.\n"),
    (bench.antenna_nets, ""),
    (bench.antenna_nets, "[INFO DRT-0198] Complete detail routing.\n"),
    (bench.antenna_nets, "[INFO ANT-0002] Found net violations.\n"),
])
def test_unfinished_or_countless_route_log_fails(reader, log):
    with pytest.raises(FlowError):
        reader(log)


def test_flow_time_gives_wall_seconds_and_cpu_minutes():
    wall, cpu = bench.flow_time(case("flow_time.txt"))
    assert wall == pytest.approx(583.21)
    assert cpu == pytest.approx((1802.40 + 37.60) / 60)


def test_garbled_time_file_fails():
    with pytest.raises(FlowError):
        bench.flow_time("wall_s = 12\nuser_s = x\nsystem_s = 1\n")


def test_design_area_and_utilisation_are_the_last_reported():
    assert bench.design_area(case("flow_timing_slow.log")) == (412345, 41)
    later = case("flow_timing_slow.log") + "Design area 420000 um^2 43% utilization.\n"
    assert bench.design_area(later) == (420000, 43)
    with pytest.raises(FlowError):
        bench.design_area("Design area um^2\n")


def test_a_missing_design_fails():
    with pytest.raises(FlowError):
        bench.figures({}, {}, {"top": case("flow_route.log")})
    with pytest.raises(FlowError):
        bench.figures({"top_slow": case("flow_timing_slow.log")}, {"top_slow": case("flow_applied.sdc")}, {})


def test_a_garbled_corner_log_fails_the_figures():
    logs = {"top_slow": case("flow_timing_slow.log"), "lane_slow": "worst slack max 0.1\n"}
    with pytest.raises(FlowError):
        bench.figures(logs, {name: case("flow_applied.sdc") for name in logs}, {"top": case("flow_route.log")})
