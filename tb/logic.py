# ==============================================================================
# logic.py            logic bench: cases in Icarus and their figures
# ==============================================================================

import json
import os
import sys
from pathlib import Path

from tb import simulate

ROOT = Path(__file__).resolve().parent.parent
SEED = 1


def folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")


def run(where):
    record = where / "record.jsonl"
    if record.exists():
        record.unlink()
    icarus = simulate.runner(where)
    outcomes = simulate.run(icarus, where, "tb.test_logic", {"LOGIC_RECORD": str(record.resolve())})
    entries = [json.loads(line) for line in record.read_text().splitlines()] if record.exists() else []
    return outcomes, entries


def figures(outcomes, entries):
    checks = [entry for entry in entries if "check" in entry]
    failed_checks = [entry for entry in checks if not entry["ok"]]
    noted = {entry["case"] for entry in failed_checks}

    # A case that failed without a failed check crashed or stopped short
    crashed = [name for name, passed in outcomes if not passed and name not in noted]
    values = {"failures": len(failed_checks) + len(crashed), "tests": len(outcomes)}
    for entry in entries:
        if "figure" in entry:
            values[entry["figure"]] = entry["value"]
    return values, failed_checks, crashed


def main():
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    try:
        outcomes, entries = run(where)
    except simulate.SimulationError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2
    if not outcomes:
        print("logic: the cocotb run reported no test", file=sys.stderr)
        return 2

    values, failed_checks, crashed = figures(outcomes, entries)
    print(f"seed = {SEED}")
    for name in ("failures", "tests", "reset_unknowns", "cal_fail_reported", "cal_wordclocks", "prbs_bits"):
        if name in values:
            print(f"{name} = {values[name]}")
    for entry in failed_checks:
        print(f"logic: miss in {entry['case']}: {entry['check']} ({entry['detail']})", file=sys.stderr)
    for name in crashed:
        print(f"logic: case {name} stopped without its checks; see {where / 'test_logic.log'}", file=sys.stderr)

    missing = [name for name in ("reset_unknowns", "cal_fail_reported") if name not in values]
    if missing:
        print(f"logic: no figure for {', '.join(missing)}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
