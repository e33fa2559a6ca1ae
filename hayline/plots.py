# ==============================================================================
# plots.py            eye plots of a lane run, model plots
# ==============================================================================

import argparse
import json
import sys
from math import erfc, sqrt
from pathlib import Path

import numpy as np

from hayline import lane, margin, waveform


def folded(time, values, period, phase, start, stop, points=200):
    """Traces of one waveform cut into two-period windows on a uniform grid."""
    grid = np.linspace(0.0, 2 * period, points)
    traces = []
    first = start + phase
    while first + 2 * period <= stop:
        traces.append(np.interp(first + grid, time, values))
        first += period
    return grid, np.array(traces)


def eye_figure(path, time, values, period, phase, start, stop, title, unit_scale, unit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid, traces = folded(time, values, period, phase, start, stop)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for trace in traces:
        axes.plot(grid * 1e12, trace * unit_scale, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel(unit)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def figure_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    return plt, figure, axes


def save(plt, figure, axes, path, title):
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def training_trace(path, trace, lanes, title):
    """Code against wclk for every lane, from the calibration's code changes."""
    plt, figure, axes = figure_axes()
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 3 or trace.size == 0:
        raise ValueError("trace must be rows of wclk, lane, code")
    end = trace[:, 0].max() + 64
    for lane_index in range(lanes):
        rows = trace[trace[:, 1] == lane_index]
        if rows.size == 0:
            raise ValueError(f"lane {lane_index} has no code change in the trace")
        wclk = np.append(rows[:, 0], end)
        code = np.append(rows[:, 2], rows[-1, 2])
        axes.step(wclk, code + 0.06 * (lane_index - lanes / 2), where="post", linewidth=0.8)
    axes.set_xlabel("wclk after reset release")
    axes.set_ylabel("delay-line code")
    save(plt, figure, axes, path, title)


def error_rate(noise_free, rms=margin.RANDOM_JITTER):
    """Gaussian tail of two edges' jitter past a noise-free margin."""
    sigma = sqrt(2.0) * rms
    return np.array([0.5 * erfc(value / (sigma * sqrt(2.0))) for value in np.atleast_1d(noise_free)])


def bathtub(path, lanes, title):
    """Estimated error rate of each lane as its tau moves from the judged delays."""
    plt, figure, axes = figure_axes()
    shift = np.linspace(-250e-12, 250e-12, 201)
    for entry in lanes:
        early = entry["early_ps"] * 1e-12 + shift
        late = entry["late_ps"] * 1e-12 - shift
        rate = np.clip(error_rate(early) + error_rate(late), 1e-30, 1.0)
        axes.plot(shift * 1e12, np.log10(rate), linewidth=0.8, color="tab:blue", alpha=0.6)
    axes.axhline(-12, color="tab:red", linewidth=0.8)
    axes.set_ylim(-30, 0)
    axes.set_xlabel("tau shift from the judged delays (ps)")
    axes.set_ylabel("log10 estimated error rate a edge")
    save(plt, figure, axes, path, title)


def lane_plots(args):
    timing = lane.Timing()
    wave = waveform.read_wrdata(args.run / "lane" / "lane.txt", lane.WAVES)
    start, stop = timing.window
    symbol = timing.bit / 2
    args.out.mkdir(parents=True, exist_ok=True)
    eye_figure(args.out / "far_eye.png", wave["time"], wave["v(padf)"], symbol, 0.0, start, stop,
               f"far pad, schematic, {args.label}", 1e3, "mV")
    eye_figure(args.out / "buf_eye.png", wave["time"], wave["v(mr)"], symbol, 0.0, start, stop,
               f"rxbuf output, schematic, {args.label}", 1.0, "V")


def model_plots(args):
    path = args.run / "model.json"
    if not path.is_file():
        raise ValueError(f"{path} does not exist; run bench model first")
    record = json.loads(path.read_text())
    args.out.mkdir(parents=True, exist_ok=True)
    lanes = record["lanes"]
    training_trace(args.out / "training_trace.png", record["calibration"]["trace"], len(lanes),
                   f"calibration codes, generated from the model and the RTL\n{args.label}")
    bathtub(args.out / "bathtub.png", lanes,
            f"estimated rate, generated from the model with 8 ps rms a edge\n{args.label}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye plots of a lane run, or the model's plots")
    parser.add_argument("kind", choices=("lane", "model"))
    parser.add_argument("run", type=Path, help="the bench's run folder")
    parser.add_argument("--label", required=True, help="the run's name for the titles")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)
    try:
        (lane_plots if args.kind == "lane" else model_plots)(args)
    except (ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
