# ==============================================================================
# rates.py            the model's rate sweep and its record
# ==============================================================================

import argparse
import json
import sys
import textwrap
from dataclasses import replace
from pathlib import Path

import numpy as np

from hayline import frontend, lane, line, margin, model, ngspice
from hayline.rst import table

CORNERS = ("tt", "ss", "ff")
BIT_PS = (1250, 1111, 1000, 909, 833, 800, 769, 714)   # 0.8 to 1.4 Gb/s
SWEEP_BITS = 20000              # model bits a lane at each rate
WIDTH = 110
FAILURES = (lane.LaneError, line.LineError, frontend.FrontEndError, model.ModelError, margin.MarginError,
            ngspice.SimulationError, ValueError, RuntimeError)


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def lane_margins(tables, calibration, target, drift, aperture, beta, bit, bits=SWEEP_BITS):
    """Worst margins over the lanes that calibrated, and what kept the others out."""
    states, lanes, dropped = [], [], {}
    for index, (table_, code, done, fail) in enumerate(zip(tables, calibration["codes"], calibration["done"],
                                                         calibration["fail"])):
        if fail or not done:
            dropped[index] = "cal_fail" if fail else "not done"
            continue
        try:
            states.append(model.lane_state(table_, code, target, drift, bit=bit))
        except model.ModelError:
            dropped[index] = "half-bit pulse lost"
            continue
        lanes.append(index)
    if not states:
        return {"lanes": [], "dropped": dropped}
    results = model.run_lanes(beta, states, bits, aperture, seed=lane.MODEL_SEED, bit=bit)
    early = [result.early for result in results]
    late = [result.late for result in results]
    allowance = margin.jitter_allowance()
    return {
        "lanes": lanes,
        "dropped": dropped,
        "noise_free_early_ps": (min(early) + allowance) * 1e12,
        "noise_free_late_ps": (min(late) + allowance) * 1e12,
        "margin_early_ps": min(early) * 1e12,
        "margin_late_ps": min(late) * 1e12,
        "worst_lane_early": lanes[int(np.argmin(early))],
        "worst_lane_late": lanes[int(np.argmin(late))],
        "errors": sum(result.errors for result in results),
        "bits": bits * len(results),
        "drift_ps": max(drift.delays.values()) * 1e12,
        "residual_worst_ps": max(abs(state.residual) for state in states) * 1e12,
    }


def sweep_rate(env, bit_ps, ring, aperture):
    """Block runs, the logic's calibration and the model at one bit period. The flops' aperture
    does not depend on the rate and is measured with the first rate's runs."""
    bit = bit_ps * 1e-12
    rate_env = replace(env, folder=env.folder / f"bit{bit_ps}")
    blocks = lane.block_runs(rate_env, bit, ring, aperture=aperture is None)
    aperture = aperture or blocks.aperture
    fit, nominal, mismatch, drift = blocks.fit, blocks.nominal, blocks.mismatch, blocks.drift
    target = lane.rate_target(bit)
    nominal, calibration, measured = lane.calibrated(rate_env, blocks, lambda table: model.draw_lines(table, mismatch,
                                                                                             seed=lane.MODEL_SEED),
                                           bit, target)
    nominal = lane.fill_codes(rate_env, nominal, [code for code, fail in zip(calibration["codes"], calibration["fail"])
                                                  if not fail], bit)
    tables = model.draw_lines(nominal, mismatch, seed=lane.MODEL_SEED)
    entry = {
        "bit_ps": bit_ps,
        "target": target,
        "codes": calibration["codes"],
        "cal_fail": calibration["fail"],
        "done": calibration["done"],
        "cal_wordclocks": calibration["cal_wordclocks"],
        "front_fit_rms_ps": fit.residual_rms * 1e12,
        "tau_ps": [float(value) * 1e12 for value in nominal.tau],
    }
    entry.update(lane_margins(tables, calibration, target, drift, aperture, fit.beta, bit))
    return entry, (measured, nominal.ring_half[measured]), aperture


def sweep(env):
    """Every rate at the corner. The ring is run once, with the slowest rate's data delays."""
    entries, ring, aperture, failed = [], None, None, 0
    for bit_ps in BIT_PS:
        try:
            entry, ring, aperture = sweep_rate(env, bit_ps, ring, aperture)
        except FAILURES as error:
            entry = {"bit_ps": bit_ps, "failed": str(error)}
            failed += 1
        entries.append(entry)
    record = {
        "corner": env.corner,
        "ring_half_ps": None if ring is None else [float(value) * 1e12
                                                   for value in lane.interpolated_ring(*ring)],
        "random_jitter_ps": margin.RANDOM_JITTER * 1e12,
        "ring_offset_ps": model.target_offset() * 1e12,
        "bits_per_lane": SWEEP_BITS,
        "rates": entries,
    }
    (env.folder / "rates.json").write_text(json.dumps(record, indent=1))
    return record, failed


def figures(record):
    found = {}
    for entry in record["rates"]:
        tag = f"b{entry['bit_ps']}"
        if "failed" in entry:
            continue
        found[f"target_{tag}"] = entry["target"]
        found[f"cal_failed_lanes_{tag}"] = sum(entry["cal_fail"])
        found[f"code_min_{tag}"] = min(entry["codes"])
        found[f"code_max_{tag}"] = max(entry["codes"])
        if entry["lanes"]:
            found[f"margin_early_ps_{tag}"] = entry["margin_early_ps"]
            found[f"margin_late_ps_{tag}"] = entry["margin_late_ps"]
    return found


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def read_record(path):
    """One corner's record, checked for the keys the document reads."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} does not exist")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path} is not JSON: {error}") from error
    try:
        if record["corner"] not in CORNERS:
            raise SweepError(f"{path} holds no known corner")
        if "failed" in record:
            return record
        if not isinstance(record["rates"], list) or not record["rates"]:
            raise SweepError(f"{path} holds no rates")
        for entry in record["rates"]:
            if "failed" in entry:
                continue
            for key in ("bit_ps", "target", "codes", "cal_fail", "done", "lanes"):
                entry[key]
            if len(entry["codes"]) != model.LANES or len(entry["cal_fail"]) != model.LANES:
                raise SweepError(f"{path}: rate {entry['bit_ps']} ps does not hold {model.LANES} lanes")
            if entry["lanes"]:
                float(entry["margin_early_ps"]), float(entry["margin_late_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{path} lacks a field the document needs ({error})") from error
    return record


def keep_record(run, corner, status, out):
    """Copy a corner's record, or write down that its run left none."""
    path = Path(run) / "rates.json"
    if path.is_file():
        record = read_record(path)
        if record["corner"] != corner:
            raise SweepError(f"{path} holds corner {record['corner']}, not {corner}")
    else:
        record = {"corner": corner, "failed": f"the bench exited with status {status} and wrote no rates.json"}
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / f"{corner}.json").write_text(json.dumps(record, indent=1))


def rate_text(bit_ps):
    return f"{1e3 / bit_ps:.2f}"


def margin_text(entry, side):
    if not entry["lanes"]:
        return "none calibrated"
    return f"{entry[f'margin_{side}_ps']:.1f}"


def rows(record):
    result = []
    for entry in record["rates"]:
        if "failed" in entry:
            result.append((rate_text(entry["bit_ps"]), str(entry["bit_ps"]), "run failed", "", "", "", "", ""))
            continue
        failed = sum(entry["cal_fail"])
        errors = f"{entry['errors']} in {entry['bits']}" if entry["lanes"] else ""
        result.append((rate_text(entry["bit_ps"]), str(entry["bit_ps"]), str(entry["target"]), str(failed),
                       margin_text(entry, "early"), margin_text(entry, "late"), errors,
                       " ".join(str(code) for code in entry["codes"])))
    return result


def failures(record):
    """Sentences for the rates at which a run failed or a lane was left out."""
    notes = []
    for entry in record["rates"]:
        rate = rate_text(entry["bit_ps"])
        if "failed" in entry:
            notes.append(f"At {rate} Gb/s the run stopped: {entry['failed']}")
            continue
        kinds = {}
        for lane_index, reason in entry["dropped"].items():
            kinds.setdefault(reason, []).append(int(lane_index))
        for reason, lanes in sorted(kinds.items()):
            notes.append(f"At {rate} Gb/s lanes {', '.join(str(index) for index in sorted(lanes))} "
                         f"were left out of the margins ({reason}).")
    return notes


def summary(records):
    def listed(entries):
        return ", ".join(rate_text(entry["bit_ps"]) for entry in entries) or "none"

    result = []
    for record in records:
        if "failed" in record:
            result.append((record["corner"], "run failed", "", ""))
            continue
        done = [entry for entry in record["rates"] if "failed" not in entry]
        calibrated = [entry for entry in done if len(entry["lanes"]) == model.LANES]
        failing = [entry for entry in done if any(entry["cal_fail"])]
        held = [entry for entry in done if entry["lanes"]
                and min(entry["margin_early_ps"], entry["margin_late_ps"]) >= 60]
        result.append((record["corner"], listed(calibrated), listed(failing), listed(held)))
    return result


def write(folder, commit):
    folder = Path(folder)
    records = [read_record(folder / f"{corner}.json") for corner in CORNERS
               if (folder / f"{corner}.json").is_file()]
    if not records:
        raise SweepError(f"no corner's record in {folder}")
    done = [record for record in records if "failed" not in record]
    jitter = done[0]["random_jitter_ps"] if done else 8.0
    offset = done[0]["ring_offset_ps"] if done else model.target_offset() * 1e12
    intro = (
        "The 16-lane model was run at bit rates from 0.8 to 1.4 Gb/s at each corner, with the block runs of "
        "bench model made at each rate: the front end's edge terms fitted from a transistor run at the rate, the "
        "line's data delays after two pulses of half a bit or a whole bit at every code, ten mismatch samples, "
        "the drift runs at the code nearest 0.75 T and the edge flops' setup and hold. The ring half-period per code does not depend on the rate, "
        "so the ring was run once per corner. The logic trained the 16 lanes in Icarus at each rate with the "
        f"target round(128 T / (0.75 T + {offset:.1f} ps)), written to the target register where it differs "
        "from the reset value. Every figure below is from the model, with the block runs on the schematic cells "
        f"of commit {commit} at the corner. The margins assume {jitter:g} ps rms of random jitter a edge and no "
        "other noise."
    )
    reading = (
        "A lane reports cal_fail when 0.75 T lies outside its ring's range less the offset, because no pair of "
        "codes then brackets the target. Margins are the worst over the lanes that calibrated, as in bench model, "
        "with the residual, drift and distortion applied against each side."
    )
    text = [
        ".. ==============================================================================",
        ".. rate-sweep.rst     the model's calibration over bit rates",
        ".. ==============================================================================",
        "",
        f".. Generated by ``make rate-sweep`` (hayline/rates.py) from commit {commit}. Do not edit.",
        "",
        "==========",
        "Rate sweep",
        "==========",
        "",
        *textwrap.wrap(intro, WIDTH),
        "",
        *textwrap.wrap(reading, WIDTH),
        "",
    ]
    for number, record in enumerate(records, 1):
        corner = record["corner"]
        title = f"{number}. Corner {corner}"
        text += [title, "=" * len(title), ""]
        if "failed" in record:
            text += [f"The run at {corner} left no record: {record['failed']}", ""]
            continue
        ring = record["ring_half_ps"]
        if ring:
            text += [f"The nominal ring half-period at {corner} runs from {ring[0]:.0f} ps at code 0 to "
                     f"{ring[-1]:.0f} ps at code 31.", ""]
        text += [f"The table gives each rate at {corner}, with {record['bits_per_lane']} random bits a lane in "
                 "the model.", ""]
        heading = ("rate, Gb/s", "T, ps", "target", "cal_fail lanes", "early margin, ps", "late margin, ps",
                   "model errors in bits", "codes of lanes 0 to 15")
        text += table([heading, *rows(record)]).splitlines()
        notes = failures(record)
        if notes:
            text += [""] + textwrap.wrap(" ".join(notes), WIDTH)
        text.append("")

    title = f"{len(records) + 1}. Summary"
    text += [title, "=" * len(title), "",
             *textwrap.wrap("The table gives, at each corner, the rates at which every lane calibrated, those at "
                            "which a lane reported cal_fail, and those at which both margins are at least 60 ps.",
                            WIDTH), ""]
    text += table([("corner", "every lane calibrated, Gb/s", "cal_fail, Gb/s", "both margins 60 ps, Gb/s"),
                   *summary(records)]).splitlines()
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="rates")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep")
    keep = commands.add_parser("keep")
    keep.add_argument("run", type=Path)
    keep.add_argument("corner", choices=CORNERS)
    keep.add_argument("out", type=Path)
    keep.add_argument("--status", type=int, required=True, help="exit status of the corner's run")
    document = commands.add_parser("write")
    document.add_argument("folder", type=Path)
    document.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    if args.command == "sweep":
        try:
            record, failed = sweep(lane.environment())
        except FAILURES as error:
            print(f"rates: {error}", file=sys.stderr)
            return 2
        for name, value in figures(record).items():
            print(f"{name} = {value:.6g}")
        if failed:
            print(f"rates: {failed} rates stopped; see rates.json", file=sys.stderr)
            return 1
        return 0

    try:
        if args.command == "keep":
            keep_record(args.run, args.corner, args.status, args.out)
        else:
            sys.stdout.write(write(args.folder, args.commit))
    except SweepError as error:
        print(f"rates: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
