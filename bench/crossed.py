# ==============================================================================
# crossed.py          crossed-corner temperatures and result table
# ==============================================================================

import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hayline import ngspice  # noqa: E402
from hayline.rst import table  # noqa: E402

CONFIG = ROOT / "bench" / "crossed.toml"
ROWS = (ROOT / "signoff" / "hayline.toml", ROOT / "signoff" / "hayline.limits.toml")
LOCKED = ("tt", "ss", "ff")
COUNTS = ("code", "code_750", "errors", "bits")

# ---- figures shown, bench by bench ----
# A figure with a row is shown beside the row's limit. The others help to read it.
BENCHES = {
    "clkbuf_tb": ("clkbuf alone on the lane's clock loads", [
        ("duty_error_ps", "duty error, ps"),
        ("delay_ps", "delay, ps"),
    ]),
    "ser4_tb": ("ser4 on 48 PRBS7 bits", [
        ("q_valid_ps", "q valid, ps"),
        ("errors", "bit errors"),
        ("bits", "bits compared"),
    ]),
    "menc_tb": ("menc on PRBS7", [
        ("symbol_error_ps", "symbol width error, ps"),
        ("glitch_011_ps", "runt at 0,1,1, ps"),
        ("glitch_100_ps", "runt at 1,0,0, ps"),
    ]),
    "txdrv_tb": ("txdrv into pad, channel and termination", [
        ("rout_up_ohm", "output resistance up, ohm"),
        ("rout_down_ohm", "output resistance down, ohm"),
        ("far_swing_mv", "far swing, mV"),
    ]),
    "rxfront_tb": ("driver, pads, channel with neighbours switching, term and rxbuf", [
        ("interval_boundary_ps", "mid-bit to boundary interval, ps"),
        ("interval_mid_ps", "mid-bit to mid-bit interval, ps"),
        ("buf_eye_ps", "rxbuf output eye width, ps"),
        ("far_eye_mv", "far-pad eye height, mV"),
        ("buf_dcd_ps", "duty-cycle distortion, ps"),
    ]),
    "des4_tb": ("des4 on PRBS7 across two resets", [
        ("errors", "bit errors"),
        ("bits", "bits compared"),
    ]),
    "decoder_tb": ("decoder alone at the code nearest 750 ps, found by the bench's own search", [
        ("code", "code found"),
        ("errors", "bit errors"),
        ("bits", "bits compared"),
        ("ring_minus_tau_ps", "ring half-period minus tau, ps"),
        ("ring_live_error_ps", "ring on live data less clean start, ps"),
        ("tau_ps", "tau on data, ps"),
        ("dq_ps", "dq, ps"),
        ("rclk_jitter_pp_ps", "rclk jitter, ps"),
    ]),
    "delayline": ("delay line alone over its 32 codes, then at the code nearest 750 ps", [
        ("min_ps", "tau at code 0, ps"),
        ("max_ps", "tau at code 31, ps"),
        ("step_ps", "largest step, ps"),
        ("min_step_ps", "smallest step, ps"),
        ("code_750", "code nearest 750 ps"),
        ("ring_half_ps", "ring half-period, ps"),
        ("tau_rise_500_ps", "rise after 500 ps, ps"),
        ("tau_rise_1000_ps", "rise after 1000 ps, ps"),
        ("tau_fall_500_ps", "fall after 500 ps, ps"),
        ("tau_fall_1000_ps", "fall after 1000 ps, ps"),
        ("distortion_ps", "distortion, ps"),
    ]),
}


def config():
    return tomllib.loads(CONFIG.read_text())


def corners():
    return {corner["name"]: corner for corner in config()["corner"]}


def limits():
    """Row limits by figure, from the lane's configuration and the locked file."""
    found = {}
    for path in ROWS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("stretch"):
                continue
            found.setdefault(row["figure"], []).append(row)
    return found


def limit_text(rows):
    if not rows:
        return ""
    low = max((row["min"] for row in rows if "min" in row), default=None)
    high = min((row["max"] for row in rows if "max" in row), default=None)
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def read_run(folder, corner, bench):
    """Figures printed by one run's deck and post script, or the reason there are none."""
    out = folder / corner / f"{bench}.out"
    if not out.is_file():
        return None, "not run"
    logs = sorted((folder / corner / bench / "spec" / bench).glob("*/run.log"))
    if len(logs) > 1:
        return None, f"{len(logs)} runs where one was expected"
    figures = {}
    for log in logs + [log.with_name("post.log") for log in logs]:
        if not log.is_file():
            continue
        figures.update(ngspice.figures(log.read_text()))
    if figures:
        return figures, None
    lines = [line.strip() for line in out.read_text().splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower() or "fail" in line.lower()]
    return None, (errors or lines or ["no output"])[0]


def number(name, value):
    if name in COUNTS:
        return f"{value:.0f}"
    return f"{value:.1f}"


def prose(words):
    return textwrap.fill(words, width=114)


def cpu(folder, names):
    total, wall = 0.0, 0.0
    for corner in names:
        for path in (folder / corner).glob("*.time"):
            words = path.read_text().split()
            try:
                user, system, elapsed = (float(word) for word in words[-3:])
            except ValueError as error:
                raise ValueError(f"{path} holds no user, system and wall time") from error
            total += user + system
            wall += elapsed
    return total, wall


def write(folder):
    crossings = [name for name in corners() if name not in LOCKED]
    present = [name for name in crossings if (folder / name).is_dir()]
    if not present:
        raise ValueError(f"no crossed-corner runs in {folder}")
    commits = sorted({(folder / name / "commit").read_text().strip()
                      for name in present if (folder / name / "commit").is_file()})
    bounds = limits()
    text = []
    missing = []

    section = 0
    for bench, (about, shown) in BENCHES.items():
        section += 1
        title = f"3.{section} {bench}"
        text += [title, "-" * len(title), "",
                 prose(f"The table gives the figures of {bench} ({about}) at each crossing."), ""]
        runs = {corner: read_run(folder, corner, bench) for corner in present}
        rows = [("figure", "limit") + tuple(present)]
        for name, words in shown:
            rows_of = bounds.get(f"{bench}.{name}", [])
            line = [words, limit_text(rows_of)]
            for corner in present:
                figures, reason = runs[corner]
                if figures is None:
                    line.append("no run")
                    continue
                if name not in figures:
                    line.append("none")
                    if rows_of:
                        missing.append((corner, bench, words))
                    continue
                line.append(number(name, figures[name]))
            rows.append(tuple(line))
        text += [table(rows), ""]
        failed = [(corner, runs[corner][1]) for corner in present if runs[corner][0] is None]
        for corner, reason in failed:
            text += [prose(f"At {corner} the run printed no figures: ``{reason}``."), ""]
            missing.append((corner, bench, "every figure"))

    head = ["3. Results", "==========", "",
            prose("This section is generated by ``make crossed-table`` from the runs of ``make crossed`` "
                  f"at commit {', '.join(commits) or 'unknown'}, on the schematic. Each figure stands beside "
                  "the limit of its row at the locked corners, for reading, and section 5 names the misses."), ""]
    user, wall = cpu(folder, present)
    absent = [name for name in crossings if name not in present]
    tail = ["4. Runs", "=======", ""]
    if missing:
        tail += [prose("The table lists every figure with a row that a run did not print."), ""]
        tail += [table([("crossing", "bench", "figure")] + missing), ""]
    else:
        tail += ["Every run printed every figure that has a row.", ""]
    tail += [prose(f"The runs took {user / 60:.1f} CPU minutes, {wall / 60:.1f} minutes of wall time added "
                   "over the runs, each ngspice run on one thread."), ""]
    if absent:
        tail += [f"No run was made at {', '.join(absent)}.", ""]
    return "\n".join(head + text + tail)


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "temp":
        corner = corners().get(sys.argv[2])
        if corner is None:
            print(f"crossed: no corner {sys.argv[2]} in {CONFIG.name}", file=sys.stderr)
            return 2
        print(corner["temp"])
        return 0
    if len(sys.argv) == 3 and sys.argv[1] == "table":
        try:
            print(write(Path(sys.argv[2])), end="")
        except (ValueError, OSError) as error:
            print(f"crossed: {error}", file=sys.stderr)
            return 2
        return 0
    print("usage: crossed.py temp CORNER | table FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
