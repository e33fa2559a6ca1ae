# ==============================================================================
# test_crossed.py     crossed-corner table from run logs
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossed  # noqa: E402


def run(folder, corner, bench, text, post=None):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / f"{bench}.out").write_text("done\n")
    (folder / corner / "commit").write_text("abc1234\n")
    log = folder / corner / bench / "spec" / bench / f"{corner}_temp_27" / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    if post is not None:
        log.with_name("post.log").write_text(post)


# ---- known answers ----

def test_figures_from_deck_and_post_logs(tmp_path):
    run(tmp_path, "ss_hot", "rxfront_tb", "Note: gmin\nbuf_eye_ps = 466.5\n", "interval_mid_ps = 15.25\n")
    figures, reason = crossed.read_run(tmp_path, "ss_hot", "rxfront_tb")
    assert reason is None
    assert figures == {"buf_eye_ps": 466.5, "interval_mid_ps": 15.25}


def test_table_places_each_crossing_in_its_own_column(tmp_path):
    run(tmp_path, "ss_hot", "clkbuf_tb", "duty_error_ps = 4.0\n")
    run(tmp_path, "ff_cold", "clkbuf_tb", "duty_error_ps = 9.0\n")
    text = crossed.write(tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("duty error"))
    words = row.split()
    # columns follow the configuration's order, ss_hot before ff_cold
    assert words.index("4.0") < words.index("9.0")
    assert "at most 15" in row


# ---- missing or garbled input ----

def test_bench_not_run(tmp_path):
    (tmp_path / "sf").mkdir()
    assert crossed.read_run(tmp_path, "sf", "des4_tb") == (None, "not run")


def test_run_without_figures_gives_its_error(tmp_path):
    run(tmp_path, "fs", "decoder_tb", "Error: timestep too small\n")
    (tmp_path / "fs" / "decoder_tb.out").write_text("signoff: run failed\n")
    figures, reason = crossed.read_run(tmp_path, "fs", "decoder_tb")
    assert figures is None and "failed" in reason


def test_run_missing_a_figure_is_listed(tmp_path):
    run(tmp_path, "sf", "clkbuf_tb", "delay_ps = 80.0\n")
    text = crossed.write(tmp_path)
    assert "duty error, ps" in text.split("4. Runs")[1]


def test_garbled_time_file_fails(tmp_path):
    run(tmp_path, "sf", "clkbuf_tb", "duty_error_ps = 4.0\n")
    (tmp_path / "sf" / "clkbuf_tb.time").write_text("Command terminated by signal 9\n")
    with pytest.raises(ValueError):
        crossed.write(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        crossed.write(tmp_path)
