# ==============================================================================
# test_crossed.py     crossed-corner table from run logs and exit status
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import crossed  # noqa: E402


def run(folder, corner, bench, text, post=None, status="0\n", time="60.0 6.0 70.0\n"):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / f"{bench}.out").write_text("done\n")
    (folder / corner / "commit").write_text("abc1234\n")
    if status is not None:
        (folder / corner / f"{bench}.rc").write_text(status)
    if time is not None:
        (folder / corner / f"{bench}.time").write_text(time)
    log = folder / corner / bench / "spec" / bench / f"{corner}_temp_27" / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text)
    if post is not None:
        log.with_name("post.log").write_text(post)


def row(text, start):
    return next(line for line in text.splitlines() if line.startswith(start))


def runs_section(text):
    return text.split("4. Runs")[1]


def failed_runs(text):
    return text.split("did not exit with status 0")[1]


# ---- known answers ----

def test_figures_from_deck_and_post_logs(tmp_path):
    run(tmp_path, "ss_hot", "rxfront_tb", "Note: gmin\nbuf_eye_ps = 466.5\n", "interval_mid_ps = 15.25\n")
    figures, status, reason = crossed.read_run(tmp_path, "ss_hot", "rxfront_tb")
    assert (status, reason) == (0, None)
    assert figures == {"buf_eye_ps": 466.5, "interval_mid_ps": 15.25}


def test_table_places_each_crossing_in_its_own_column(tmp_path):
    run(tmp_path, "ss_hot", "clkbuf_tb", "duty_error_ps = 4.0\n")
    run(tmp_path, "ff_cold", "clkbuf_tb", "duty_error_ps = 9.0\n")
    text, problems = crossed.write(tmp_path)
    words = row(text, "duty error").split()
    # columns follow the configuration's order, ss_hot before ff_cold
    assert words.index("4.0") < words.index("9.0")
    assert "at most 15" in row(text, "duty error")
    assert problems == []
    assert "Every run exited with status 0." in text


def test_times_add_over_the_runs(tmp_path):
    run(tmp_path, "ss_hot", "clkbuf_tb", "duty_error_ps = 4.0\n", time="Command exited with non-zero status 1\n"
        "100.0 20.0 130.0\n", status="1\n")
    run(tmp_path, "ff_cold", "clkbuf_tb", "duty_error_ps = 9.0\n", time="40.0 20.0 50.0\n")
    text, _ = crossed.write(tmp_path)
    # 100 + 20 + 40 + 20 s of CPU, 130 + 50 s of wall time
    assert "The runs took 3.0 CPU minutes, 3.0 minutes of wall time" in text


# ---- exit status ----

def test_nonzero_status_is_written_down_and_fails(tmp_path):
    run(tmp_path, "sf", "txdrv_tb", "rout_up_ohm = 198.7\n", status="1\n")
    (tmp_path / "sf" / "txdrv_tb.out").write_text("row txdrv_rout_up, missed on the schematic\n")
    figures, status, reason = crossed.read_run(tmp_path, "sf", "txdrv_tb")
    assert figures == {"rout_up_ohm": 198.7} and status == 1 and "missed" in reason
    text, problems = crossed.write(tmp_path)
    assert "198.7" in row(text, "output resistance up")
    assert "exited with status 1" in text
    assert row(failed_runs(text), "sf ").split()[:3] == ["sf", "txdrv_tb", "1"]
    assert [(corner, bench) for corner, bench, _ in problems] == [("sf", "txdrv_tb")]


@pytest.mark.parametrize("status, words", [(None, "no exit status"), ("", "unreadable"), ("done\n", "unreadable"),
                                           ("0 1\n", "unreadable")])
def test_missing_or_garbled_status_is_a_failed_run(tmp_path, status, words):
    run(tmp_path, "fs", "clkbuf_tb", "duty_error_ps = 4.0\n", status=status)
    figures, code, reason = crossed.read_run(tmp_path, "fs", "clkbuf_tb")
    assert figures is None and code is None and words in reason
    text, problems = crossed.write(tmp_path)
    assert row(text, "duty error").split()[-1] == "failed"
    assert row(failed_runs(text), "fs ").split()[:3] == ["fs", "clkbuf_tb", "unknown"]
    assert problems


# ---- missing or garbled input ----

def test_bench_not_run(tmp_path):
    (tmp_path / "sf").mkdir()
    assert crossed.read_run(tmp_path, "sf", "des4_tb") == (None, None, "not run")


def test_run_without_figures_gives_its_error(tmp_path):
    run(tmp_path, "fs", "decoder_tb", "Error: timestep too small\n", status="1\n")
    (tmp_path / "fs" / "decoder_tb.out").write_text("signoff: run failed\n")
    figures, status, reason = crossed.read_run(tmp_path, "fs", "decoder_tb")
    assert figures is None and status == 1 and "failed" in reason


def test_run_missing_a_figure_is_listed(tmp_path):
    run(tmp_path, "sf", "clkbuf_tb", "delay_ps = 80.0\n")
    text, _ = crossed.write(tmp_path)
    assert "duty error, ps" in runs_section(text)


@pytest.mark.parametrize("time, words", [(None, "no time file"), ("Command terminated by signal 9\n", "unreadable"),
                                         ("", "unreadable"), ("12.0 1.0\n", "unreadable")])
def test_missing_or_garbled_time_is_never_zero(tmp_path, time, words):
    run(tmp_path, "sf", "clkbuf_tb", "duty_error_ps = 4.0\n", time=time)
    run(tmp_path, "fs", "clkbuf_tb", "duty_error_ps = 5.0\n", time="120.0 0.0 60.0\n")
    text, problems = crossed.write(tmp_path)
    assert "The runs with a known time (1 of 2) took 2.0 CPU minutes, 1.0 minutes" in text
    assert row(runs_section(text), "sf ").split()[:2] == ["sf", "clkbuf_tb"]
    assert words in row(runs_section(text), "sf ")
    assert [(corner, bench) for corner, bench, _ in problems] == [("sf", "clkbuf_tb")]


def test_table_command_writes_then_fails(tmp_path, monkeypatch, capsys):
    run(tmp_path, "sf", "clkbuf_tb", "duty_error_ps = 4.0\n", time=None)
    monkeypatch.setattr(sys, "argv", ["crossed.py", "table", str(tmp_path)])
    assert crossed.main() == 1
    out, err = capsys.readouterr()
    assert "3. Results" in out and "clkbuf_tb at sf: no time file" in err


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        crossed.write(tmp_path)
