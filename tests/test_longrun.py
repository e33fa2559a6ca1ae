# ==============================================================================
# test_longrun.py     long-run record and the model plots' rate
# ==============================================================================

import json

import pytest

from hayline import longrun, plots


def record(folder, errors):
    lanes = [{"code": 14, "early_ps": 150.0, "late_ps": 170.0, "errors": count} for count in errors]
    figures = {"margin_early_ps": 70.5, "margin_late_ps": 90.5, "cal_wordclocks": 1618, "cal_failed_lanes": 0}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.json").write_text(json.dumps({
        "figures": figures, "lanes": lanes, "bits_per_lane": 1000000, "speed_bits_per_s_lane": 7e5,
        "drift_ps": 14.0, "drift_temperature_ps_per_c": -0.3, "drift_supply_ps": 12.5,
        "random_jitter_ps": 8.0, "seeds": {"model": 1, "mismatch": [11, 12, 13]},
    }))


def row_of(text, corner):
    return next(line for line in text.splitlines() if line.startswith(corner + " "))


def test_record_counts_every_lanes_errors(tmp_path):
    record(tmp_path / "run", [0] * 15 + [3])
    longrun.keep(tmp_path / "run", "tt", "abc1234", 0, tmp_path / "long")
    longrun.write(tmp_path / "long", tmp_path / "long.rst")
    text = (tmp_path / "long.rst").read_text()
    assert row_of(text, "tt").split()[:4] == ["tt", "abc1234", "1000000", "3"]
    assert "No long run was made at ss, ff." in text
    assert "status" not in text


def test_missing_run_is_recorded_as_failed(tmp_path):
    longrun.keep(tmp_path / "absent", "ss", "abc1234", 1, tmp_path / "long")
    longrun.write(tmp_path / "long", tmp_path / "long.rst")
    text = (tmp_path / "long.rst").read_text()
    assert row_of(text, "ss").split()[:3] == ["ss", "abc1234", "failed"]
    assert "The run at ss failed: the bench exited with status 1 and wrote no model.json." in text


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: text.replace('"lanes"', '"lane"'),
    lambda text: "",
])
def test_garbled_record_is_recorded_as_failed(tmp_path, garble):
    record(tmp_path / "run", [0] * 16)
    path = tmp_path / "run" / "model.json"
    path.write_text(garble(path.read_text()))
    longrun.keep(tmp_path / "run", "ff", "abc1234", 0, tmp_path / "long")
    longrun.write(tmp_path / "long", tmp_path / "long.rst")
    text = (tmp_path / "long.rst").read_text()
    assert row_of(text, "ff").split()[2] == "failed"
    assert "unreadable" in text
    assert not (tmp_path / "long" / "ff" / "model.json").exists()


def test_failed_corner_leaves_the_others_written(tmp_path):
    record(tmp_path / "tt", [0] * 16)
    record(tmp_path / "ff", [1] + [0] * 15)
    longrun.keep(tmp_path / "tt", "tt", "abc1234", 0, tmp_path / "long")
    longrun.keep(tmp_path / "absent", "ss", "abc1234", 1, tmp_path / "long")
    longrun.keep(tmp_path / "ff", "ff", "abc1234", 0, tmp_path / "long")
    longrun.write(tmp_path / "long", tmp_path / "long.rst")
    text = (tmp_path / "long.rst").read_text()
    assert row_of(text, "tt").split()[3] == "0"
    assert row_of(text, "ff").split()[3] == "1"
    assert row_of(text, "ss").split()[2] == "failed"


def test_nonzero_status_with_a_record_is_written_down(tmp_path):
    record(tmp_path / "run", [0] * 16)
    longrun.keep(tmp_path / "run", "ss", "abc1234", 1, tmp_path / "long")
    longrun.write(tmp_path / "long", tmp_path / "long.rst")
    text = (tmp_path / "long.rst").read_text()
    assert row_of(text, "ss").split()[3] == "0"
    assert "The run at ss exited with status 1" in text


def test_status_is_required_on_the_command_line(tmp_path, capsys):
    record(tmp_path / "run", [0] * 16)
    with pytest.raises(SystemExit):
        longrun.main(["keep", str(tmp_path / "run"), "tt", "--commit", "abc1234", "--out", str(tmp_path / "long")])
    assert longrun.main(["keep", str(tmp_path / "run"), "tt", "--commit", "abc1234", "--status", "0",
                         "--out", str(tmp_path / "long")]) == 0


def test_nothing_to_write_fails(tmp_path):
    with pytest.raises(ValueError):
        longrun.write(tmp_path, tmp_path / "long.rst")


def test_rate_at_the_jitter_allowance_is_1e12():
    assert plots.error_rate(0.0)[0] == pytest.approx(0.5)
    assert plots.error_rate(7.03 * 2 ** 0.5 * 8e-12)[0] == pytest.approx(1e-12, rel=0.1)
    assert plots.error_rate(40e-12)[0] > plots.error_rate(80e-12)[0]


def test_trace_without_a_lane_fails(tmp_path):
    with pytest.raises(ValueError):
        plots.training_trace(tmp_path / "t.png", [[0, 0, 16], [300, 0, 8]], 2, "t")
