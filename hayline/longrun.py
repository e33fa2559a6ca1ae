# ==============================================================================
# longrun.py          long model runs and their record
# ==============================================================================

import argparse
import json
import shutil
import sys
from pathlib import Path

from hayline.rst import table

CORNERS = ("tt", "ss", "ff")


def summary(record):
    """The parts of a model run's record that the long-run table needs."""
    figures = record["figures"]
    lanes = record["lanes"]
    return {
        "bits_per_lane": record["bits_per_lane"],
        "speed": record["speed_bits_per_s_lane"],
        "errors": [lane["errors"] for lane in lanes],
        "codes": [lane["code"] for lane in lanes],
        "early": [lane["early_ps"] for lane in lanes],
        "late": [lane["late_ps"] for lane in lanes],
        "margin_early_ps": figures["margin_early_ps"],
        "margin_late_ps": figures["margin_late_ps"],
        "cal_wordclocks": figures.get("cal_wordclocks", f"{figures['cal_failed_lanes']} failed"),
        "drift_ps": record["drift_ps"],
        "drift_temperature_ps_per_c": record["drift_temperature_ps_per_c"],
        "drift_supply_ps": record["drift_supply_ps"],
        "random_jitter_ps": record["random_jitter_ps"],
        "seeds": record["seeds"],
        "figures": figures,
    }


def keep(run, corner, commit, status, out):
    """Record one corner's run with its exit status, or write down why it has no figures."""
    path = Path(run) / "model.json"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    entry = {"corner": corner, "commit": commit, "status": status}
    if not path.is_file():
        entry["failed"] = f"the bench exited with status {status} and wrote no model.json"
    else:
        try:
            entry.update(summary(json.loads(path.read_text())))
        except (ValueError, KeyError, TypeError) as error:
            entry["failed"] = f"the bench exited with status {status} and its model.json is unreadable ({error!r})"
        else:
            # the whole record is kept for the plots, because the next corner's run empties the folder
            (out / corner).mkdir(exist_ok=True)
            shutil.copy(path, out / corner / "model.json")
    (out / f"{corner}.json").write_text(json.dumps(entry, indent=1))


def write(folder, out):
    entries = [json.loads((Path(folder) / f"{corner}.json").read_text())
               for corner in CORNERS if (Path(folder) / f"{corner}.json").is_file()]
    if not entries:
        raise ValueError(f"no long-run entry in {folder}")
    done = [entry for entry in entries if "failed" not in entry]
    text = [
        ".. ==============================================================================",
        ".. model-long.rst     long runs of the 16-lane model",
        ".. ==============================================================================",
        "",
        "===============",
        "Model long runs",
        "===============",
        "",
        "The 16-lane model was run by ``make model-long`` at the corners below, each lane with its own line",
        "draw, the code that the logic found in Icarus, and random data. Every edge carries Gaussian random",
        "jitter of the rms given, so a count of zero errors is an estimate of a rate below about one in the",
        "bits run, with that jitter and no other noise. Drift is applied against each side of the window at",
        "its worst (5 C and 30 mV at the slopes given), and the calibration residual at the worst that half",
        "the step and two counts allow. The flop aperture is not included. The block runs behind each row",
        "simulate the cells of the commit it names as the lane's configuration gives them, at that corner.",
        "",
        "1. Runs",
        "=======",
        "",
        "The table gives each corner's run, the model's speed and the margins of the worst lane.",
        "",
    ]
    rows = [("corner", "commit", "bits a lane", "errors", "early ps", "late ps", "cal wclk",
             "bits/s a lane", "drift ps", "jitter ps rms")]
    for entry in entries:
        if "failed" in entry:
            rows.append((entry["corner"], entry["commit"], "failed", "", "", "", "", "", "", ""))
            continue
        rows.append((entry["corner"], entry["commit"], entry["bits_per_lane"], sum(entry["errors"]),
                     f"{entry['margin_early_ps']:.1f}", f"{entry['margin_late_ps']:.1f}",
                     entry["cal_wordclocks"], f"{entry['speed']:.3g}", f"{entry['drift_ps']:.1f}",
                     f"{entry['random_jitter_ps']:g}"))
    text.append(table(rows))
    text += ["", "Margins are a quarter bit less their items, 7.03 x sqrt(2) x the rms jitter among them.", ""]
    for entry in entries:
        if "failed" in entry:
            text += [f"The run at {entry['corner']} failed: {entry['failed']}.", ""]
        elif entry["status"] != 0:
            text += [f"The run at {entry['corner']} exited with status {entry['status']}, which signoff sim gives "
                     "when a row misses or a run fails. Its figures are those that it wrote.", ""]
    if done:
        text += [
            "2. Lanes",
            "========",
            "",
            "The table gives each lane's code and errors at each corner run.",
            "",
        ]
        header = ["lane"] + [f"{entry['corner']} code" for entry in done] + [f"{entry['corner']} errors" for entry in done]
        rows = [tuple(header)]
        for lane in range(len(done[0]["errors"])):
            rows.append(tuple([lane] + [entry["codes"][lane] for entry in done]
                              + [entry["errors"][lane] for entry in done]))
        text.append(table(rows))
        text += [
            "",
            "3. Assumptions",
            "==============",
            "",
            "The table gives the seeds and the drift slopes of each run.",
            "",
        ]
        rows = [("corner", "model seed", "mismatch seeds", "steepest delay per C, ps", "largest delay change for 30 mV, ps")]
        for entry in done:
            rows.append((entry["corner"], entry["seeds"]["model"],
                         " ".join(str(seed) for seed in entry["seeds"]["mismatch"]),
                         f"{entry['drift_temperature_ps_per_c']:.3f}", f"{entry['drift_supply_ps']:.1f}"))
        text.append(table(rows))
    missing = [corner for corner in CORNERS if corner not in [entry["corner"] for entry in entries]]
    if missing:
        text += ["", f"No long run was made at {', '.join(missing)}."]
    Path(out).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="record of long model runs")
    sub = parser.add_subparsers(dest="step", required=True)
    one = sub.add_parser("keep")
    one.add_argument("run", type=Path)
    one.add_argument("corner", choices=CORNERS)
    one.add_argument("--commit", required=True)
    one.add_argument("--status", type=int, required=True, help="exit status of the corner's run")
    one.add_argument("--out", type=Path, default=Path("build/model-long"))
    record = sub.add_parser("write")
    record.add_argument("--folder", type=Path, default=Path("build/model-long"))
    record.add_argument("--out", type=Path, default=Path("doc/model-long.rst"))
    args = parser.parse_args(argv)
    try:
        if args.step == "keep":
            keep(args.run, args.corner, args.commit, args.status, args.out)
        else:
            write(args.folder, args.out)
    except (ValueError, KeyError) as error:
        print(f"longrun: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
