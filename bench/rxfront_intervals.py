# ==============================================================================
# rxfront_intervals.py  interval figures of rxfront_tb at the decoder input
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hayline import intervals, waveform  # noqa: E402

SETTINGS = ("first_symbol", "bit", "start", "stop", "threshold")


def read_bits(path):
    """The deck's 'name = value' settings, then one sent bit a line."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file; the deck did not finish")
    settings, bits = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        try:
            if len(words) == 3 and words[1] == "=":
                settings[words[0]] = float(words[2])
            elif len(words) == 1 and words[0] in ("0", "1"):
                bits.append(int(words[0]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return settings, bits


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    try:
        settings, bits = read_bits(folder / "rxfront_bits.txt")
        wave = waveform.read_wrdata(folder / "rxfront_wave.txt", ["out"])
        boundary, mid = intervals.deviations(wave["time"], wave["out"], settings["threshold"], bits,
                                             settings["first_symbol"], settings["bit"],
                                             settings["start"], settings["stop"])
    except ValueError as error:
        print(f"rxfront_intervals: {error}", file=sys.stderr)
        return 2
    print(f"interval_boundary_ps = {boundary * 1e12:.6g}")
    print(f"interval_mid_ps = {mid * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
