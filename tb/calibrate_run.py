# ==============================================================================
# calibrate_run.py    first calibration of all lanes from a JSON request
# ==============================================================================

import json
import os
from pathlib import Path

import cocotb

from tb.bench import TARGET, Bench

LIMIT_WCLK = 8192


@cocotb.test()
async def first_calibration(dut):
    """All 16 lanes from reset through their first calibration, on the given rings."""
    folder = Path(os.environ["CALIBRATE_FOLDER"])
    request = json.loads((folder / "calibrate_in.json").read_text())
    dut._log.info("seed %d, bit %.4g s, target %s", request["seed"], request["bit"], request["target"])

    bench = Bench(dut, request["ring_half"], bit=request["bit"], seed=request["seed"])
    await bench.start()

    # The registers leave reset two wclk after its release
    await bench.wclk_cycles(4)
    if request["target"] is not None:
        await bench.write(TARGET, int(request["target"]))
    target = await bench.read(TARGET)

    reported = await bench.settle(LIMIT_WCLK)
    done = bench.flags(dut.cal_done)
    fail = bench.flags(dut.cal_fail)
    codes = bench.codes()
    bench.stop()

    result = {
        "target": target,
        "codes": codes,
        "done": done,
        "fail": fail,
        "reported_wclk": reported,
        "cal_wordclocks": max(r for r in reported) if all(r is not None for r in reported) else None,
        "trace": bench.trace,
    }
    (folder / "calibrate_out.json").write_text(json.dumps(result))
