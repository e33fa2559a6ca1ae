# ==============================================================================
# plots.py            eye plots from a lane run's waveforms
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from hayline import lane, waveform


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye plots of a lane run")
    parser.add_argument("run", type=Path, help="the lane run's folder (holding lane/lane.txt)")
    parser.add_argument("--label", required=True, help="the run's name for the titles")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)

    timing = lane.Timing()
    wave = waveform.read_wrdata(args.run / "lane" / "lane.txt", lane.WAVES)
    start, stop = timing.window
    symbol = timing.bit / 2
    args.out.mkdir(parents=True, exist_ok=True)
    eye_figure(args.out / "far_eye.png", wave["time"], wave["v(padf)"], symbol, 0.0, start, stop,
               f"far pad, schematic, {args.label}", 1e3, "mV")
    eye_figure(args.out / "buf_eye.png", wave["time"], wave["v(mr)"], symbol, 0.0, start, stop,
               f"rxbuf output, schematic, {args.label}", 1.0, "V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
