# ==============================================================================
# test_config.py      rows of the lane configuration against its benches
# ==============================================================================

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows_and_benches():
    config = tomllib.loads((ROOT / "signoff" / "hayline.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", []), config.get("bench", [])


def single_run_rows(rows, benches):
    """Rows on a bench that sets its own conditions but do not keep to one corner.

    Such a row would start the bench once for each corner; the flow's runs then share one
    build folder and remove each other's files."""
    single = {bench["name"] for bench in benches if "no_corners" in bench}
    return [row["name"] for row in rows
            if row["figure"].split(".")[0] in single and row.get("corners") != ["tt"]]


def test_rows_on_a_cornerless_bench_keep_to_one_corner():
    rows, benches = rows_and_benches()
    assert single_run_rows(rows, benches) == []


def test_a_row_without_corners_on_a_cornerless_bench_is_found():
    benches = [{"name": "flow", "no_corners": "own corners"}, {"name": "lane"}]
    rows = [{"name": "antennas", "figure": "flow.antenna_nets"},
            {"name": "slack", "figure": "flow.setup_slack_ns", "corners": ["tt"]},
            {"name": "errors", "figure": "lane.errors"}]
    assert single_run_rows(rows, benches) == ["antennas"]
