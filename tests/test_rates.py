# ==============================================================================
# test_rates.py       rate sweep: lanes kept, record and document
# ==============================================================================

import json

import numpy as np
import pytest

from hayline import margin, model, rates
from hayline.line import DELAYS, VARIANTS, LineTable

CODES = np.arange(32)
NO_DRIFT = model.Drift(dict.fromkeys(DELAYS, 0.0), dict.fromkeys(DELAYS, 0.0), model.DRIFT_INTERVAL)
NONE = margin.Aperture()


def linear_line(base=400e-12, step=12e-12, offset=5e-12):
    tau = base + step * CODES
    return LineTable(CODES, {name: tau for name in VARIANTS}, tau + offset)


def calibration(codes, fail=()):
    return {"codes": list(codes), "done": [True] * len(codes),
            "fail": [index in fail for index in range(len(codes))]}


# ---- lanes kept for the margins ----

def test_failed_lanes_are_left_out():
    tables = [linear_line()] * 3
    found = rates.lane_margins(tables, calibration([17, 17, 17], fail=(1,)), 169, NO_DRIFT, NONE, np.zeros(8),
                               0.8e-9, bits=2000)
    assert found["lanes"] == [0, 2]
    assert found["dropped"] == {1: "cal_fail"}
    assert found["bits"] == 4000


def test_no_lane_calibrated_gives_no_margin():
    found = rates.lane_margins([linear_line()] * 2, calibration([31, 31], fail=(0, 1)), 169, NO_DRIFT, NONE,
                               np.zeros(8), 0.8e-9, bits=2000)
    assert found["lanes"] == []
    assert "margin_early_ps" not in found


def test_worst_lane_is_found_in_either_order():
    # lane with a code two steps long of the trained tau loses late margin
    good, long = 17, 19
    first = rates.lane_margins([linear_line()] * 2, calibration([good, long]), 169, NO_DRIFT, NONE, np.zeros(8),
                               0.8e-9, bits=2000)
    second = rates.lane_margins([linear_line()] * 2, calibration([long, good]), 169, NO_DRIFT, NONE, np.zeros(8),
                                0.8e-9, bits=2000)
    assert first["worst_lane_late"] == 1 and second["worst_lane_late"] == 0
    assert first["margin_late_ps"] == pytest.approx(second["margin_late_ps"])


def test_margin_at_a_known_line():
    # ideal edges at 800 ps a bit: early is tau less 400 ps, late is 800 ps less tau, each less
    # the residual allowance and 7.03 x sqrt(2) x 8 ps
    table = linear_line()
    found = rates.lane_margins([table], calibration([17]), 169, NO_DRIFT, NONE, np.zeros(8), 0.8e-9, bits=2000)
    state = model.lane_state(table, 17, 169, NO_DRIFT, bit=0.8e-9)
    allowance = 7.03 * np.sqrt(2) * 8
    assert found["margin_early_ps"] == pytest.approx(state.trained.delays(-1)["rise500_500"] * 1e12 - 400 - allowance)
    assert found["margin_late_ps"] == pytest.approx(800 - state.trained.delays(+1)["rise500_500"] * 1e12 - allowance)
    assert found["noise_free_early_ps"] - found["margin_early_ps"] == pytest.approx(allowance)


# ---- record and document ----

def entry(bit_ps=800, fail=(), margins=True):
    codes = [9] * 16
    result = {"bit_ps": bit_ps, "target": 169, "codes": codes, "cal_fail": [k in fail for k in range(16)],
              "done": [True] * 16, "cal_wordclocks": 1354, "lanes": [k for k in range(16) if k not in fail],
              "dropped": {str(k): "cal_fail" for k in fail}}
    if margins:
        result.update({"margin_early_ps": 71.25, "margin_late_ps": 64.5, "errors": 0, "bits": 320000})
    return result


def record(corner="tt", entries=None):
    return {"corner": corner, "ring_half_ps": [500.0 + 20 * k for k in range(32)], "random_jitter_ps": 8.0,
            "ring_offset_ps": 5.5, "bits_per_lane": 20000,
            "rates": entries if entries is not None else [entry(1000), entry(800, fail=(3, 4))]}


def test_document_names_its_commit_and_figures(tmp_path):
    (tmp_path / "tt.json").write_text(json.dumps(record()))
    text = rates.write(tmp_path, "abc1234")
    assert "make rate-sweep" in text and "abc1234" in text
    assert "Every figure below is from the model" in " ".join(text.split())
    row = next(line for line in text.splitlines() if line.startswith("1.25 "))
    assert row.split()[:6] == ["1.25", "800", "169", "2", "71.2", "64.5"]
    assert row.endswith(" ".join(["9"] * 16))
    assert "lanes 3, 4 were left out" in " ".join(text.split())
    summary = text.split("Summary")[1]
    assert "1.00, 1.25" in summary      # both rates meet 60 ps; only 1.25 Gb/s has cal_fail


def test_failed_rate_is_written_down(tmp_path):
    failed = {"bit_ps": 714, "failed": "front end: 0 crossings"}
    (tmp_path / "ss.json").write_text(json.dumps(record("ss", [entry(1000), failed])))
    text = rates.write(tmp_path, "abc1234")
    assert "run failed" in text
    assert "At 1.40 Gb/s the run stopped: front end: 0 crossings" in text


def test_missing_record_fails(tmp_path):
    with pytest.raises(rates.SweepError):
        rates.read_record(tmp_path / "tt.json")
    with pytest.raises(rates.SweepError):
        rates.write(tmp_path, "abc1234")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"corner": "tt", "rates": [')
    with pytest.raises(rates.SweepError):
        rates.read_record(path)
    broken = record()
    del broken["rates"][0]["target"]
    path.write_text(json.dumps(broken))
    with pytest.raises(rates.SweepError):
        rates.read_record(path)
    short = record()
    short["rates"][0]["codes"] = [9] * 15
    path.write_text(json.dumps(short))
    with pytest.raises(rates.SweepError):
        rates.read_record(path)
    unknown = record(corner="nokit")
    path.write_text(json.dumps(unknown))
    with pytest.raises(rates.SweepError):
        rates.read_record(path)


def test_figures_skip_margins_where_no_lane_calibrated():
    found = rates.figures(record(entries=[entry(1250, fail=tuple(range(16)), margins=False)]))
    assert found["cal_failed_lanes_b1250"] == 16
    assert "margin_early_ps_b1250" not in found


def test_a_corner_without_record_is_kept_as_failed(tmp_path):
    rates.keep_record(tmp_path / "run", "ss", 2, tmp_path / "records")
    text = rates.write(tmp_path / "records", "abc1234")
    assert "The run at ss left no record: the bench exited with status 2" in text


def test_a_record_of_another_corner_is_refused(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "rates.json").write_text(json.dumps(record("ff")))
    with pytest.raises(rates.SweepError):
        rates.keep_record(tmp_path / "run", "tt", 0, tmp_path / "records")
