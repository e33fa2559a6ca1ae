# ==============================================================================
# calibrate.py        first calibration of the logic on given rings
# ==============================================================================

import json
from pathlib import Path

from tb import simulate
from tb.ring import LANES, check_table


class CalibrationError(RuntimeError):
    pass


def calibrate(ring_half, folder, bit=1e-9, target=None, seed=1):
    """Run the RTL in Icarus from reset through the first calibration of all lanes.

    ring_half holds each lane's ring half-period per code in seconds, bit is the
    bit time (wclk is 16 bits) and target, when given, is written to the target
    register; None keeps its reset value. Returns the codes, done and fail of
    each lane, the wclk from reset release to the last lane's done or fail, and
    the trace of code changes as [wclk, lane, code].
    """
    table = check_table(ring_half)
    if target is not None and not (isinstance(target, int) and 0 < target < 1024):
        raise ValueError(f"target must be a count of 1 to 1023, got {target!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    answer = folder / "calibrate_out.json"
    if answer.exists():
        answer.unlink()
    request = {"ring_half": table, "bit": float(bit), "target": target, "seed": int(seed)}
    (folder / "calibrate_in.json").write_text(json.dumps(request))

    try:
        icarus = simulate.runner(folder)
        outcomes = simulate.run(icarus, folder, "tb.calibrate_run",
                                {"CALIBRATE_FOLDER": str(folder.resolve())})
    except simulate.SimulationError as error:
        raise CalibrationError(str(error)) from error
    if not outcomes or not all(passed for _, passed in outcomes):
        raise CalibrationError(f"calibration run failed; see {folder / 'calibrate_run.log'}")
    if not answer.exists():
        raise CalibrationError(f"calibration run wrote no result; see {folder / 'calibrate_run.log'}")

    result = json.loads(answer.read_text())
    if result["cal_wordclocks"] is None:
        silent = [lane for lane, wclk in enumerate(result["reported_wclk"]) if wclk is None]
        raise CalibrationError(f"lanes {silent} reported neither done nor fail")
    if target is not None and result["target"] != target:
        raise CalibrationError(f"target register holds {result['target']}, not {target}")
    if len(result["codes"]) != LANES:
        raise CalibrationError("calibration result does not hold 16 lanes")
    return {
        "codes": [int(code) for code in result["codes"]],
        "done": [bool(flag) for flag in result["done"]],
        "fail": [bool(flag) for flag in result["fail"]],
        "cal_wordclocks": int(result["cal_wordclocks"]),
        "trace": result["trace"],
    }
