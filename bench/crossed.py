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


def read_status(folder, corner, bench):
    """A run's exit status from the .rc file that make crossed-runs writes, or the reason it has none."""
    path = folder / corner / f"{bench}.rc"
    if not path.is_file():
        return None, "no exit status was written"
    text = path.read_text().strip()
    try:
        return int(text), None
    except ValueError:
        return None, f"exit status unreadable ({text[:40]!r})"


def read_run(folder, corner, bench):
    """Figures printed by one run's deck and post script, its exit status, and what is wrong with it."""
    out = folder / corner / f"{bench}.out"
    rc = folder / corner / f"{bench}.rc"
    if not out.is_file() and not rc.is_file():
        return None, None, "not run"
    status, problem = read_status(folder, corner, bench)
    if status is None:
        return None, None, problem
    logs = sorted((folder / corner / bench / "spec" / bench).glob("*/run.log"))
    if len(logs) > 1:
        return None, status, f"{len(logs)} runs where one was expected"
    figures = {}
    for log in logs + [log.with_name("post.log") for log in logs]:
        if not log.is_file():
            continue
        figures.update(ngspice.figures(log.read_text()))
    lines = [line.strip() for line in out.read_text().splitlines() if line.strip()] if out.is_file() else []
    errors = [line for line in lines if "error" in line.lower() or "fail" in line.lower()]
    first = (errors or lines or ["no output"])[0]
    if not figures:
        return None, status, first
    if status != 0:
        return figures, status, first
    return figures, status, None


def read_time(folder, corner, bench):
    """User, system and wall seconds of one run, or the reason they are unknown."""
    path = folder / corner / f"{bench}.time"
    if not path.is_file():
        return None, "no time file"
    lines = path.read_text().strip().splitlines()
    words = lines[-1].split() if lines else []
    try:
        user, system, elapsed = (float(word) for word in words)
    except ValueError:
        return None, f"time file unreadable ({(lines or [''])[-1][:40]!r})"
    return (user, system, elapsed), None


def number(name, value):
    if name in COUNTS:
        return f"{value:.0f}"
    return f"{value:.1f}"


def prose(words):
    return textwrap.fill(words, width=114)


def write(folder):
    """The results and runs sections, and every run that failed or whose status or time is unknown."""
    crossings = [name for name in corners() if name not in LOCKED]
    present = [name for name in crossings if (folder / name).is_dir()]
    if not present:
        raise ValueError(f"no crossed-corner runs in {folder}")
    commits = sorted({(folder / name / "commit").read_text().strip()
                      for name in present if (folder / name / "commit").is_file()})
    bounds = limits()
    text = []
    missing = []
    failed = []
    times = []
    untimed = []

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
                figures, status, reason = runs[corner]
                if figures is None:
                    line.append("not run" if reason == "not run" else "failed")
                    continue
                if name not in figures:
                    line.append("none")
                    if rows_of:
                        missing.append((corner, bench, words))
                    continue
                line.append(number(name, figures[name]))
            rows.append(tuple(line))
        text += [table(rows), ""]

        for corner in present:
            figures, status, reason = runs[corner]
            if reason == "not run":
                continue
            seconds, problem = read_time(folder, corner, bench)
            if seconds is None:
                untimed.append((corner, bench, problem))
            else:
                times.append(seconds)
            if figures is None:
                text += [prose(f"At {corner} the run printed no figures: ``{reason}``."), ""]
                missing.append((corner, bench, "every figure"))
                failed.append((corner, bench, "unknown" if status is None else str(status), reason))
            elif status != 0:
                text += [prose(f"At {corner} the run exited with status {status}, which signoff sim gives when a "
                               f"row misses or a run fails: ``{reason}``."), ""]
                failed.append((corner, bench, str(status), reason))

    head = ["3. Results", "==========", "",
            prose("This section is generated by ``make crossed-table`` from the runs of ``make crossed`` "
                  f"at commit {', '.join(commits) or 'unknown'}, with the cells that the lane's configuration "
                  "of that commit simulates. Each figure stands beside the limit of its row at the locked "
                  "corners, for reading, and section 5 names the misses."), ""]
    absent = [name for name in crossings if name not in present]
    tail = ["4. Runs", "=======", ""]
    if missing:
        tail += [prose("The table lists every figure with a row that a run did not print."), ""]
        tail += [table([("crossing", "bench", "figure")] + missing), ""]
    else:
        tail += ["Every run printed every figure that has a row.", ""]
    if failed:
        tail += [prose("The table lists every run that did not exit with status 0, or whose status is unknown."), ""]
        tail += [table([("crossing", "bench", "status", "first error")]
                       + [(corner, bench, status, reason[:60]) for corner, bench, status, reason in failed]), ""]
    else:
        tail += ["Every run exited with status 0.", ""]
    user = sum(seconds[0] + seconds[1] for seconds in times)
    wall = sum(seconds[2] for seconds in times)
    counted = "The runs" if not untimed else f"The runs with a known time ({len(times)} of {len(times) + len(untimed)})"
    tail += [prose(f"{counted} took {user / 60:.1f} CPU minutes, {wall / 60:.1f} minutes of wall time added over "
                   "the runs, each ngspice run on one thread."), ""]
    if untimed:
        tail += [prose("The table lists the runs whose time is unknown, which the sum above leaves out."), ""]
        tail += [table([("crossing", "bench", "time")] + untimed), ""]
    if absent:
        tail += [f"No run was made at {', '.join(absent)}.", ""]
    problems = [(corner, bench, f"status {status}: {reason}") for corner, bench, status, reason in failed]
    problems += untimed
    return "\n".join(head + text + tail), problems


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
            text, problems = write(Path(sys.argv[2]))
        except (ValueError, OSError) as error:
            print(f"crossed: {error}", file=sys.stderr)
            return 2
        print(text, end="")
        # the table is written in full first, so a failed run is on record
        for corner, bench, problem in problems:
            print(f"crossed: {bench} at {corner}: {problem}", file=sys.stderr)
        return 1 if problems else 0
    print("usage: crossed.py temp CORNER | table FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
