# ==============================================================================
# test_logic.py       cases of the lane logic in Icarus
# ==============================================================================

import re
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from tb.bench import (CAL_TIMEOUT, CALIBRATE, DONE, FAIL, GRANT_TIMED_OUT, PERIOD, PRBS_ENABLE,
                      RECAL_ENABLE, Bench, Checks)
from tb.ring import CODES, LANES, allowed_codes, nominal_table

SEED = 1
TARGET = 169
ALL = (1 << LANES) - 1
EVERY_LANE = range(LANES)
START_LIMIT = 2048


def source_start(lane):
    return lane * 2048 + 1


async def calibrated(bench, checks, table, bit=1e-9):
    """Reset, first calibration and alignment of every lane on its table."""
    await bench.start()
    reported = await bench.settle(2 * START_LIMIT)
    codes = bench.codes()
    ready = await bench.until(bench.dut.ready, EVERY_LANE, 512)
    allowed = [allowed_codes(lane, bit, TARGET) for lane in table]
    checks.check("start-up done on every lane", all(bench.flags(bench.dut.cal_done)),
                 f"codes {codes}")
    checks.check("start-up codes where the table puts them",
                 all(codes[lane] in allowed[lane] for lane in EVERY_LANE),
                 f"codes {codes}, allowed {[sorted(a) for a in allowed]}")
    checks.check("every lane ready after start-up", ready)
    return codes, reported


async def payload_counts(bench):
    dut = bench.dut
    return (bench.lanes_of(dut.source_next), bench.lanes_of(dut.sink_words),
            bench.lanes_of(dut.sink_errors), bench.lanes_of(dut.sink_last))


async def drain_and_check_payload(bench, checks, lanes):
    """Stop the sources, let the link drain, and check every word once and in order."""
    bench.dut.source_enable.value = 0
    await bench.wclk_cycles(64)
    sent, received, errors, last = await payload_counts(bench)
    words = [sent[lane] - source_start(lane) for lane in EVERY_LANE]
    checks.check("payload words in order", all(errors[lane] == 0 for lane in lanes),
                 f"order errors {errors}")
    checks.check("every payload word delivered once",
                 all(received[lane] == words[lane] and last[lane] == sent[lane] - 1 for lane in lanes),
                 f"sent {words}, received {received}")
    return words


@cocotb.test()
async def startup_then_prbs(dut):
    """Case: 16 lanes calibrate from reset within 2048 wclk, then PRBS7 payload runs error-free."""
    checks = Checks(dut, "startup_then_prbs")
    dut._log.info("seed %d", SEED)
    table = nominal_table()
    bench = Bench(dut, table, seed=SEED)
    codes, reported = await calibrated(bench, checks, table)
    checks.check("start-up within 2048 wclk",
                 all(r is not None and r <= START_LIMIT for r in reported), f"reported at {reported}")
    checks.figure("cal_wordclocks", max(r for r in reported if r is not None))

    words = 2048
    await bench.control_all(PRBS_ENABLE | RECAL_ENABLE)
    await bench.wclk_cycles(words)
    errors = await bench.errors()
    received = bench.lanes_of(dut.sink_words)
    checks.check("no PRBS7 errors", all(e == 0 for e in errors), f"errors {errors}")
    checks.check("PRBS7 words reached every lane", all(r >= words - 64 for r in received),
                 f"words {received}")
    checks.figure("prbs_bits", 16 * sum(received))
    bench.stop()
    checks.finish()


@cocotb.test()
async def rate_beyond_line(dut):
    """Case: at 1.6 Gb/s the reset target asks for a ring faster than code 0, and every lane reports cal_fail."""
    checks = Checks(dut, "rate_beyond_line")
    dut._log.info("seed %d", SEED)
    bit = 625e-12
    bench = Bench(dut, nominal_table(), bit=bit, seed=SEED)
    await bench.start()
    reported = await bench.settle(2 * START_LIMIT)
    fail = bench.flags(dut.cal_fail)
    done = bench.flags(dut.cal_done)
    checks.check("cal_fail on every lane", all(fail), f"fail {fail}")
    checks.check("no lane reports done", not any(done), f"done {done}")
    checks.check("failure reported within 2048 wclk",
                 all(r is not None and r <= START_LIMIT for r in reported), f"reported at {reported}")
    checks.figure("cal_fail_reported", sum(fail))
    bench.stop()
    checks.finish()


@cocotb.test()
async def target_at_line_ends(dut):
    """Case: targets below tau(0), above tau(31) and between tau(0) and tau(1), one group of lanes each."""
    checks = Checks(dut, "target_at_line_ends")
    dut._log.info("seed %d", SEED)

    # Lines in ps per group of lanes
    slow = [800 + 20 * code for code in range(CODES)]
    fast = [300 + 10 * code for code in range(CODES)]
    nearer_zero = [740 + 60 * code for code in range(CODES)]
    nearer_one = [720 + 40 * code for code in range(CODES)]
    groups = [slow] * 5 + [fast] * 5 + [nearer_zero] * 3 + [nearer_one] * 3
    table = [[half * 1e-12 for half in line] for line in groups]

    bench = Bench(dut, table, seed=SEED)
    await bench.start()
    await bench.settle(2 * START_LIMIT)
    done = bench.flags(dut.cal_done)
    fail = bench.flags(dut.cal_fail)
    codes = bench.codes()
    checks.check("target below tau(0) fails", all(fail[0:5]) and not any(done[0:5]),
                 f"fail {fail[0:5]}")
    checks.check("target above tau(31) fails", all(fail[5:10]) and not any(done[5:10]),
                 f"fail {fail[5:10]}")
    checks.check("target between tau(0) and tau(1) passes", all(done[10:16]) and not any(fail[10:16]),
                 f"done {done[10:16]}")
    checks.check("code 0 kept where it is nearer", codes[10:13] == [0, 0, 0], f"codes {codes[10:13]}")
    checks.check("code 1 kept where it is nearer", codes[13:16] == [1, 1, 1], f"codes {codes[13:16]}")
    bench.stop()
    checks.finish()


@cocotb.test()
async def recalibration_in_traffic(dut):
    """Case: payload up to the grant, a periodic recalibration, payload after ready, every word once and in order."""
    checks = Checks(dut, "recalibration_in_traffic")
    dut._log.info("seed %d", SEED)
    table = nominal_table()
    bench = Bench(dut, table, seed=SEED)
    await calibrated(bench, checks, table)

    dut.source_enable.value = ALL
    await bench.write(PERIOD, 1200)
    before = list(bench.cal_rises)
    sent_before = bench.lanes_of(dut.source_next)
    recalibrated = False
    for _ in range(40):
        await bench.wclk_cycles(128)
        if all(bench.cal_rises[lane] > before[lane] for lane in EVERY_LANE):
            recalibrated = True
            break
    sent_at_cal = bench.lanes_of(dut.source_next)
    await bench.write(PERIOD, 0xFFFFFF)
    ready = await bench.until(dut.ready, EVERY_LANE, 4096)
    await bench.wclk_cycles(512)

    checks.check("every lane recalibrated in traffic", recalibrated, f"cal rises {bench.cal_rises}")
    checks.check("payload ran up to the recalibration",
                 all(sent_at_cal[lane] - sent_before[lane] > 1000 for lane in EVERY_LANE),
                 f"words before cal {[a - b for a, b in zip(sent_at_cal, sent_before)]}")
    checks.check("every lane ready again", ready)
    checks.check("recalibration passed", all(bench.flags(dut.cal_done)) and not any(bench.flags(dut.cal_fail)))
    words = await drain_and_check_payload(bench, checks, EVERY_LANE)
    checks.check("payload ran after ready",
                 all(words[lane] > sent_at_cal[lane] - source_start(lane) + 256 for lane in EVERY_LANE),
                 f"words {words}")
    bench.stop()
    checks.finish()


@cocotb.test()
async def grant_never_and_late(dut):
    """Case: a grant that never comes ends in grant_timeout, and a late grant still gets a whole calibration."""
    checks = Checks(dut, "grant_never_and_late")
    dut._log.info("seed %d", SEED)
    table = nominal_table()
    bench = Bench(dut, table, seed=SEED)
    codes, _ = await calibrated(bench, checks, table)
    blocked = range(0, 8)
    late = range(8, 16)

    # A calibration time-out of 2400 wclk passes a late grant only if it counts from the grant
    await bench.write(CAL_TIMEOUT, 2400)
    dut.grant_block.value = 0x00FF
    dut.grant_late.value = 0xFF00
    dut.grant_late_wclk.value = 1500
    before = list(bench.cal_rises)
    await bench.control_all(RECAL_ENABLE | CALIBRATE)
    await bench.wclk_cycles(4200)
    ready = await bench.until(dut.ready, EVERY_LANE, 1024)
    status = await bench.status()
    now = bench.codes()

    checks.check("blocked lanes report grant_timeout",
                 all(status[lane] & GRANT_TIMED_OUT for lane in blocked), f"status {[hex(s) for s in status]}")
    checks.check("blocked lanes keep code and done",
                 all(now[lane] == codes[lane] and status[lane] & DONE for lane in blocked),
                 f"codes {now} against {codes}")
    checks.check("blocked lanes never raise cal",
                 all(bench.cal_rises[lane] == before[lane] for lane in blocked), f"cal rises {bench.cal_rises}")
    checks.check("late lanes calibrate",
                 all(bench.cal_rises[lane] == before[lane] + 1 for lane in late), f"cal rises {bench.cal_rises}")
    checks.check("late lanes pass without time-out",
                 all(status[lane] & DONE and not status[lane] & (FAIL | GRANT_TIMED_OUT) for lane in late),
                 f"status {[hex(s) for s in status]}")
    allowed = [allowed_codes(line, 1e-9, TARGET) for line in table]
    checks.check("late lanes keep a right code", all(now[lane] in allowed[lane] for lane in late),
                 f"codes {now}")
    checks.check("every lane ready afterwards", ready)
    dut.grant_block.value = 0
    dut.grant_late.value = 0
    bench.stop()
    checks.finish()


@cocotb.test()
async def recalibration_fails_on_drift(dut):
    """Case: a recalibration on a line that drifted out of range fails and keeps the last good code."""
    checks = Checks(dut, "recalibration_fails_on_drift")
    dut._log.info("seed %d", SEED)
    # Lanes 0 to 7 train near the slow end of a line that then runs 7 % fast,
    # so code 31 no longer reaches the target and the old code still decodes.
    drifted = range(0, 8)
    steady = range(8, 16)
    end_of_line = [(757 + 22 * (code - 29.5)) * 1e-12 for code in range(CODES)]
    table = [end_of_line if lane in drifted else line for lane, line in enumerate(nominal_table())]
    bench = Bench(dut, table, seed=SEED)
    codes, _ = await calibrated(bench, checks, table)

    dut.source_enable.value = ALL
    bench.ring.set_table([[half * (0.93 if lane in drifted else 1.0) for half in line]
                          for lane, line in enumerate(table)])
    before = list(bench.cal_rises)
    mark = len(bench.trace)
    await bench.control_all(RECAL_ENABLE | CALIBRATE)
    for _ in range(40):
        await bench.wclk_cycles(128)
        if all(bench.cal_rises[lane] > before[lane] for lane in EVERY_LANE) and not int(dut.cal.value):
            break
    ready = await bench.until(dut.ready, EVERY_LANE, 4096)
    fail = bench.flags(dut.cal_fail)
    done = bench.flags(dut.cal_done)
    now = bench.codes()
    trials = {lane: [code for _, l, code in bench.trace[mark:] if l == lane] for lane in drifted}

    checks.check("drifted lanes report cal_fail", all(fail[lane] and not done[lane] for lane in drifted),
                 f"fail {fail}")
    checks.check("drifted lanes searched away from their code",
                 all(any(code != codes[lane] for code in trials[lane]) for lane in drifted))
    checks.check("drifted lanes restore the last good code", all(now[lane] == codes[lane] for lane in drifted),
                 f"codes {now} against {codes}")
    checks.check("steady lanes pass", all(done[lane] and not fail[lane] for lane in steady), f"done {done}")
    checks.check("every lane ready afterwards", ready)
    await bench.wclk_cycles(256)
    await drain_and_check_payload(bench, checks, EVERY_LANE)
    bench.stop()
    checks.finish()


def top_outputs():
    """Output ports of the top, read from its source so that none is missed."""
    source = (Path(__file__).resolve().parent.parent / "rtl" / "hayline_logic.sv").read_text()
    return re.findall(r"^\s*output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", source, re.MULTILINE)


def unknown_bits(dut):
    count = 0
    for name in top_outputs():
        value = str(getattr(dut.u_logic, name).value)
        count += sum(1 for bit in value if bit not in "01")
    return count


@cocotb.test()
async def reset_leaves_no_unknown(dut):
    """Case: every output bit of the top is 0 or 1 in reset and after its release."""
    checks = Checks(dut, "reset_leaves_no_unknown")
    dut._log.info("seed %d", SEED)
    bench = Bench(dut, nominal_table(), seed=SEED)
    outputs = top_outputs()
    await bench.start_clocks(hold_wclk=8)
    in_reset = unknown_bits(dut)
    await bench.release()
    await bench.wclk_cycles(16)
    await Timer(1, unit="ns")
    after = unknown_bits(dut)
    checks.check("top outputs found", len(outputs) >= 13, f"outputs {outputs}")
    checks.check("no unknown output bit in reset", in_reset == 0, f"{in_reset} unknown")
    checks.check("no unknown output bit after release", after == 0, f"{after} unknown")
    checks.figure("reset_unknowns", in_reset + after)
    bench.stop()
    checks.finish()
