# ==============================================================================
# test_lane.py        lane script: bad input, deck shape, figures
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hayline import lane, line, model, prbs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_lane(tmp_path, bench="model", **overrides):
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "behavioural_cells.spice").read_text())
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SIGNOFF_DIR=str(tmp_path))
    env.update(overrides)
    return subprocess.run([sys.executable, "-m", "hayline.lane", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=300)


# ---- bad input ends in an error, never a figure ----

def test_missing_netlist_fails(tmp_path):
    done = run_lane(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    assert done.returncode != 0
    assert "does not exist" in done.stderr
    assert " = " not in done.stdout


def test_unset_header_fails(tmp_path):
    done = run_lane(tmp_path, SIGNOFF_HEADER="")
    assert done.returncode != 0
    assert "SIGNOFF_HEADER" in done.stderr


def test_unknown_corner_fails(tmp_path):
    done = run_lane(tmp_path, SIGNOFF_CORNER="nokit")
    assert done.returncode != 0
    assert "unknown corner" in done.stderr
    assert " = " not in done.stdout


def test_failing_simulation_fails(tmp_path):
    # The empty header has no device models, so the block runs cannot reach their figures.
    done = run_lane(tmp_path)
    assert done.returncode != 0
    assert "lane:" in done.stderr
    assert " = " not in done.stdout


def test_unknown_bench_fails(tmp_path):
    done = run_lane(tmp_path, bench="nokit")
    assert done.returncode != 0
    assert "name one bench" in done.stderr


def test_bad_bit_count_fails(monkeypatch):
    monkeypatch.setenv("HAYLINE_MODEL_BITS", "1e6x")
    with pytest.raises(lane.LaneError):
        lane.model_bits()
    monkeypatch.setenv("HAYLINE_MODEL_BITS", "10")
    with pytest.raises(lane.LaneError):
        lane.model_bits()
    monkeypatch.setenv("HAYLINE_MODEL_BITS", "1000000")
    assert lane.model_bits() == 1000000


def test_flat_recovered_clock_finds_nothing():
    timing = lane.Timing()
    time = np.linspace(0.0, timing.stop, 2000)
    wave = {"time": time, "v(rxclk)": np.zeros_like(time)}
    for index in range(4):
        wave[f"v(rw{index})"] = np.zeros_like(time)
    with pytest.raises(lane.LaneError):
        lane.received_stream(wave, timing, 1.8)


# ---- deck shape ----

def deck_text(tmp_path, code=19):
    env = lane.Environment(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, "tt", 1.8, 27.0)
    timing = lane.Timing()
    total = 4 * timing.words
    victim = prbs.prbs7(total)
    neighbours = [prbs.manchester(prbs.prbs7(total, seed=seed)) for seed in (0x15, 0x6A)]
    return lane.lane_deck(env, code, timing, tmp_path / "std.spice", victim, neighbours)


def test_code_pins_follow_the_code(tmp_path):
    line = next(row for row in deck_text(tmp_path, code=19).splitlines() if row.startswith("Xdec "))
    # code 19 = 10011, code0 first
    assert line.split()[2:7] == ["vddl", "vddl", "0", "0", "vddl"]


def test_every_bench_source_sits_behind_50_ohm(tmp_path):
    rows = deck_text(tmp_path).splitlines()
    sources = [row.split() for row in rows if row.startswith("V")]
    supplies = {"Vlane", "Vlogic", "Vnbr"}
    for words in sources:
        if words[0] in supplies:
            continue
        resistor = next(row.split() for row in rows if row.startswith("R") and row.split()[1] == words[1])
        assert resistor[3] == "50", words[0]


def test_word_sources_carry_the_prbs_in_order(tmp_path):
    timing = lane.Timing()
    rows = deck_text(tmp_path).splitlines()
    source = next(row for row in rows if row.startswith("Vw0 "))
    # d0 of word 0 is bit 0 of the PRBS, which starts low for the 0x7F seed
    first = source.split("pwl(")[1].split()[1]
    assert float(first) == 0.0
    assert prbs.prbs7(4 * timing.words).reshape(-1, 4)[:, 0][0] == 0


def test_deck_keeps_only_the_waves_it_writes(tmp_path):
    rows = deck_text(tmp_path).splitlines()
    saved = next(row for row in rows if row.startswith(".save ")).split()[1:]
    written = next(row for row in rows if row.startswith("wrdata ")).split()[2:]
    assert saved == written == list(lane.WAVES)


# ---- figures ----

def synthetic_far_pad(timing, bits, delay, upright):
    symbols = prbs.manchester(bits)
    level = symbols if upright else 1 - symbols
    time = np.arange(0.0, timing.stop, 5e-12)
    index = np.floor((time - timing.first_symbol - delay) / (timing.bit / 2)).astype(int)
    index = np.clip(index, 0, len(level) - 1)
    return {"time": time, "v(padf)": 0.6 + 0.6 * level[index]}


def test_far_eye_reads_the_inverted_line():
    timing = lane.Timing()
    bits = prbs.prbs7(4 * timing.words)
    inverted = synthetic_far_pad(timing, bits, 180e-12, upright=False)
    upright = synthetic_far_pad(timing, bits, 180e-12, upright=True)
    assert lane.far_eye(inverted, timing, bits) == pytest.approx(0.6, abs=1e-6)
    # an upright line would be a closed eye: every symbol reads as its complement
    assert lane.far_eye(upright, timing, bits) < 0


def test_analysis_time_is_read_from_the_log():
    log = "No. of Data Rows : 13590\nTotal analysis time (seconds) = 412.5\n"
    assert lane.cpu_seconds(log) == pytest.approx(412.5)
    with pytest.raises(lane.LaneError):
        lane.cpu_seconds("No. of Data Rows : 13590\n")


# ---- model against transistors ----

def test_md_edges_pair_with_their_own_m_edges():
    times = np.array([1.0, 1.5, 2.0, 3.0]) * 1e-9
    senses = np.array([1, -1, 1, -1])
    # one md edge from before the window comes first
    md_times = np.array([1.2, 1.75, 2.25, 2.75, 3.75]) * 1e-9
    md_senses = np.array([-1, -1, 1, -1, 1])
    arrivals = lane.pair_arrivals(times, senses, md_times, md_senses)
    assert np.allclose(arrivals - times, 750e-12)


def test_md_edges_of_the_same_sense_fail():
    times = np.array([1.0, 1.5, 2.0, 3.0]) * 1e-9
    senses = np.array([1, -1, 1, -1])
    with pytest.raises(lane.LaneError):
        lane.pair_arrivals(times, senses, times + 750e-12, senses)


def test_agreement_is_the_larger_error_of_the_two_sides():
    # early agrees within 10 %, late within 5 %; then the other way round
    errors, worst = lane.agreement((180e-12, 273e-12), (200e-12, 260e-12))
    assert errors[0] == pytest.approx(-20e-12) and errors[1] == pytest.approx(13e-12)
    assert worst == pytest.approx(10.0)
    errors, worst = lane.agreement((273e-12, 180e-12), (260e-12, 200e-12))
    assert errors[0] == pytest.approx(13e-12) and errors[1] == pytest.approx(-20e-12)
    assert worst == pytest.approx(10.0)
    # a model early side 43 ps wide on the better side still counts
    assert lane.agreement((245e-12, 150e-12), (202e-12, 150e-12))[1] == pytest.approx(21.3, abs=0.05)
    with pytest.raises(lane.LaneError):
        lane.agreement((100e-12, 100e-12), (-5e-12, 100e-12))


PACKAGE = """package logic_pkg;
  parameter int unsigned TargetReset = 169;
  parameter int unsigned PeriodReset       = 65536;
  parameter int unsigned GrantTimeoutReset = 2048;
  parameter int unsigned CalTimeoutReset   = 4096;
endpackage
"""


def package(tmp_path, text=PACKAGE):
    (tmp_path / "rtl").mkdir(exist_ok=True)
    (tmp_path / "rtl" / "logic_pkg.sv").write_text(text)
    return tmp_path


def test_reset_target_is_read_from_the_package(tmp_path):
    assert lane.reset_target(package(tmp_path)) == 169
    package(tmp_path, "package logic_pkg;\nendpackage\n")
    with pytest.raises(lane.LaneError):
        lane.reset_target(tmp_path)


def test_recal_interval_adds_the_period_and_both_time_outs(tmp_path):
    assert lane.recal_interval(package(tmp_path)) == 65536 + 2048 + 4096
    package(tmp_path, PACKAGE.replace("65536", "32768"))
    assert lane.recal_interval(tmp_path) == 32768 + 2048 + 4096
    package(tmp_path, PACKAGE.replace("CalTimeoutReset", "CalTimeout"))
    with pytest.raises(lane.LaneError):
        lane.recal_interval(tmp_path)
    package(tmp_path, PACKAGE.replace("2048", "2048;\n  parameter int unsigned GrantTimeoutReset = 1024"))
    with pytest.raises(lane.LaneError):
        lane.recal_interval(tmp_path)


def test_the_logic_resets_to_the_models_target():
    # TargetReset and the model's ring offset and flop centre at tt change together
    assert lane.reset_target() == model.rate_target(model.BIT)
    assert lane.rate_target(model.BIT) == lane.reset_target()
    assert lane.rate_target(0.8e-9) == model.rate_target(0.8e-9)


def test_the_repository_interval_is_the_default_one():
    assert lane.recal_interval() == model.DRIFT_INTERVAL


# ---- the flops' aperture ----

APERTURE_LOG = """code = 19
tau_ps = 1004.2
setup_set_rise_ps = 31.5
hold_set_rise_ps = 6.25
setup_set_fall_ps = 12.0
setup_clear_fall_ps = 60.5
hold_clear_fall_ps = -3.5
aperture_ps = 67.0
"""


def test_aperture_figures_go_to_their_own_flops():
    found = lane.read_aperture(APERTURE_LOG)
    assert found.setup_set == pytest.approx(31.5e-12)
    assert found.hold_set == pytest.approx(6.25e-12)
    assert found.setup_clear == pytest.approx(60.5e-12)
    assert found.hold_clear == pytest.approx(-3.5e-12)


@pytest.mark.parametrize("garble", ["hold_clear_fall_ps = -3.5\n", "setup_set_rise_ps = 31.5\n"])
def test_a_missing_aperture_figure_fails(garble):
    with pytest.raises(lane.LaneError):
        lane.read_aperture(APERTURE_LOG.replace(garble, ""))


def test_a_garbled_aperture_figure_fails():
    with pytest.raises(lane.LaneError):
        lane.read_aperture(APERTURE_LOG.replace("60.5", "6.05e9"))


def test_aperture_deck_runs_the_bench_on_the_corners_netlist(tmp_path):
    env = lane.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, "tt", 1.8, 27.0)
    text = lane.aperture_deck(env)
    rows = text.splitlines()
    assert rows[1] == f".include {env.header}" and rows[2] == f".include {env.netlist}"
    assert "echo \"setup_set_rise_ps = $&setup_set_rise_ps\"" in text
    assert not any(row.startswith("aperture:") for row in rows)


# ---- block runs ----

def test_codes_split_and_join_in_order():
    pieces = lane.split(list(range(5)), 2)
    assert pieces == [[0, 1, 2], [3, 4]]
    results = [{"delays": {name: np.array(piece, dtype=float) for name in line.VARIANTS},
                "ring_half": np.array(piece, dtype=float) * 2} for piece in pieces]
    delays, ring = lane.joined(results)
    assert list(delays["fall1000_500"]) == [0, 1, 2, 3, 4]
    assert list(ring) == [0, 2, 4, 6, 8]
    assert lane.joined([{**result, "ring_half": None} for result in results])[1] is None
    assert lane.split(list(range(32)), 2)[1][0] == 16


def test_band_stays_inside_the_line():
    assert lane.band_codes(15) == list(range(12, 19))
    assert lane.band_codes(1) == list(range(0, 7))
    assert lane.band_codes(31) == list(range(25, 32))


def test_estimated_code_from_the_line_ends():
    nan = np.full(32, np.nan)
    tau = nan.copy()
    tau[[0, 31]] = [500e-12, 1120e-12]
    table = line.LineTable(np.arange(32), {name: tau for name in line.VARIANTS})
    assert lane.estimated_code(table, 750e-12) == 12         # 12.5 codes of 20 ps, rounded to even
    assert lane.estimated_code(table, 771e-12) == 14
    assert lane.estimated_code(table, 300e-12) == 0
    falling = line.LineTable(np.arange(32), {name: tau[::-1] for name in line.VARIANTS})
    with pytest.raises(lane.LaneError):
        lane.estimated_code(falling, 750e-12)


def test_filled_writes_only_the_codes_given():
    table = line.LineTable(np.arange(32), {name: np.full(32, np.nan) for name in line.VARIANTS})
    new = lane.filled(table, [3, 4], {name: np.array([1.0, 2.0]) for name in line.VARIANTS})
    assert list(new.tau[2:6]) == [pytest.approx(np.nan, nan_ok=True), 1.0, 2.0, pytest.approx(np.nan, nan_ok=True)]
    assert np.all(np.isnan(table.tau))


def test_ring_is_straight_between_the_codes_run():
    ring = lane.interpolated_ring([0, 4, 8, 31], np.array([500.0, 580.0, 600.0, 1060.0]) * 1e-12)
    assert ring.size == 32
    assert ring[2] == pytest.approx(540e-12)
    assert ring[8] == pytest.approx(600e-12)
    assert ring[19] == pytest.approx(600e-12 + 11 * 20e-12)
    with pytest.raises(lane.LaneError):
        lane.interpolated_ring([0, 4], np.array([500e-12, np.nan]))


def test_a_lane_next_to_a_code_not_run_has_it_run(monkeypatch, tmp_path):
    env = lane.Environment(None, None, tmp_path, "tt", 1.8, 27.0)
    codes = np.arange(32)
    ring = 500e-12 + 16e-12 * codes
    nominal = line.LineTable(codes, {name: ring - 5e-12 for name in line.VARIANTS}, ring)
    blocks = lane.Blocks(None, None, nominal, ring_codes=[0, 4, 8, 12, 14, 15, 16, 20, 24, 28, 31])
    found = iter([[15] * 15 + [13], [15] * 16])
    runs = []

    def fake_calibrate(tables, folder, bit, target):
        return {"codes": next(found), "fail": [False] * 16, "done": [True] * 16}

    def fake_run(env, folder, name, data, ring_codes, guess):
        runs.append(list(ring_codes))
        return {"ring_half": np.array([9e-10 for _ in ring_codes])}

    monkeypatch.setattr(lane, "calibrate", fake_calibrate)
    monkeypatch.setattr(line, "run", fake_run)
    new, calibration, measured = lane.calibrated(env, blocks, lambda table: [table] * 16)
    assert runs == [[13]]
    assert new.ring_half[13] == pytest.approx(9e-10)
    assert new.ring_half[15] == pytest.approx(ring[15])
    assert 13 in measured and calibration["codes"] == [15] * 16


def test_fill_codes_runs_only_the_codes_without_delays(monkeypatch, tmp_path):
    env = lane.Environment(None, None, tmp_path, "tt", 1.8, 27.0)
    tau = np.full(32, np.nan)
    tau[12:19] = 700e-12
    table = line.LineTable(np.arange(32), {name: tau.copy() for name in line.VARIANTS})
    runs = []

    def fake_run(env, folder, name, data, bit):
        runs.append(list(data))
        return {"delays": {name: np.full(len(data), 650e-12) for name in line.VARIANTS}}

    monkeypatch.setattr(line, "run", fake_run)
    assert lane.fill_codes(env, table, [13, 15, 15]) is table
    new = lane.fill_codes(env, table, [20, 11, 15, 20])
    assert runs == [[11, 20]]
    assert new.tau[11] == pytest.approx(650e-12) and new.tau[20] == pytest.approx(650e-12)
    assert new.tau[15] == pytest.approx(700e-12) and np.isnan(new.tau[21])


def test_workers_come_from_the_environment(monkeypatch):
    monkeypatch.delenv("HAYLINE_WORKERS", raising=False)
    assert lane.workers() == lane.WORKERS
    monkeypatch.setenv("HAYLINE_WORKERS", "2")
    assert lane.workers() == 2
    for bad in ("0", "two"):
        monkeypatch.setenv("HAYLINE_WORKERS", bad)
        with pytest.raises(lane.LaneError):
            lane.workers()


def test_ten_mismatch_draws_five_at_each_end():
    assert len(set(lane.MISMATCH_SEEDS)) == 10
    assert sorted(lane.MISMATCH_TEMPERATURES) == [-40.0] * 5 + [105.0] * 5


def test_adjacent_codes_stay_inside_the_line():
    assert lane.adjacent(0) == [0, 1, 2]
    assert lane.adjacent(15) == [14, 15, 16]
    assert lane.adjacent(31) == [29, 30, 31]


def test_calibration_time_needs_every_lane_done():
    calibration = {"done": [True] * 16, "fail": [False] * 16, "cal_wordclocks": 1618}
    assert lane.calibration_figures(calibration) == {"cal_failed_lanes": 0, "cal_wordclocks": 1618}
    calibration["fail"][7] = True
    assert lane.calibration_figures(calibration) == {"cal_failed_lanes": 1}
    calibration["fail"][7] = False
    calibration["done"][0] = False
    assert "cal_wordclocks" not in lane.calibration_figures(calibration)


# ---- settings from the environment ----

def test_settings_read_whole_numbers_and_their_floor(monkeypatch):
    monkeypatch.delenv("HAYLINE_MODEL_BITS", raising=False)
    assert lane.model_bits() == lane.MODEL_BITS
    monkeypatch.setenv("HAYLINE_MODEL_BITS", "250000")
    assert lane.model_bits() == 250000
    monkeypatch.setenv("HAYLINE_WORKERS", "2")
    assert lane.workers() == 2


@pytest.mark.parametrize("name, text", [("HAYLINE_MODEL_BITS", "999"), ("HAYLINE_MODEL_BITS", "2e4"),
                                        ("HAYLINE_WORKERS", "0"), ("HAYLINE_WORKERS", "four")])
def test_a_setting_below_its_floor_or_garbled_fails(monkeypatch, name, text):
    monkeypatch.setenv(name, text)
    with pytest.raises(lane.LaneError, match=name):
        lane.model_bits() if name == "HAYLINE_MODEL_BITS" else lane.workers()
