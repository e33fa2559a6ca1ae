# ==============================================================================
# ring.py             ring oscillators of the lanes in calibration
# ==============================================================================

import math

LANES = 16
CODES = 32
DIVIDE = 32


def nominal_line(lane, code):
    """Stand-in ring half-period of a lane in seconds, linear in code.

    It serves the logic's own cases only: 520 ps plus 22 ps a code, with a
    fixed offset of -6 to +6 ps that differs from lane to lane. The corners'
    lines come from the model bench.
    """
    offset = 3e-12 * ((lane * 7) % 5 - 2)
    return 520e-12 + 22e-12 * code + offset


def nominal_table():
    return [[nominal_line(lane, code) for code in range(CODES)] for lane in range(LANES)]


def check_table(ring_half):
    table = [list(lane) for lane in ring_half]
    if len(table) != LANES or any(len(lane) != CODES for lane in table):
        raise ValueError(f"ring table must be {LANES} lanes of {CODES} half-periods")
    for lane in table:
        for half in lane:
            if not isinstance(half, (int, float)) or not math.isfinite(half) or half <= 0:
                raise ValueError(f"ring half-period must be a positive number of seconds, got {half!r}")
            if half > 1e-6:
                raise ValueError(f"ring half-period {half!r} s is not in seconds")
    return table


def count(half, bit):
    """Counts of both ringdiv edges in one window of 256 wclk (4096 bits)."""
    return 2 * 4096 * bit / (2 * DIVIDE * half)


class Ring:
    """Each lane's ring closes when its cal rises and opens when cal falls.

    ringdiv starts low and toggles every 32 ring half-periods, and the
    half-period follows the code the logic sets. Time is in picoseconds.
    """

    def __init__(self, ring_half):
        self.half = [[half * 1e12 for half in lane] for lane in check_table(ring_half)]
        self.closed = [False] * LANES
        self.level = [0] * LANES
        self.progress = [0.0] * LANES
        self.code = [0] * LANES
        self.time = 0.0

    def period(self, lane):
        return DIVIDE * self.half[lane][self.code[lane]]

    def update(self, now, cal, codes):
        for lane in range(LANES):
            if self.closed[lane]:
                self.progress[lane] += (now - self.time) / self.period(lane)
                if (1.0 - self.progress[lane]) * self.period(lane) < 0.5:
                    self.level[lane] ^= 1
                    self.progress[lane] = max(0.0, self.progress[lane] - 1.0)
            closing = (cal >> lane) & 1
            if closing and not self.closed[lane]:
                self.progress[lane] = 0.0
                self.level[lane] = 0
            if not closing:
                self.progress[lane] = 0.0
                self.level[lane] = 0
            self.closed[lane] = bool(closing)
            self.code[lane] = codes[lane]
        self.time = now

    def time_to_next(self):
        waits = [(1.0 - self.progress[lane]) * self.period(lane)
                 for lane in range(LANES) if self.closed[lane]]
        return min(waits) if waits else None

    @property
    def levels(self):
        return sum(level << lane for lane, level in enumerate(self.level))

    def set_table(self, ring_half):
        self.half = [[half * 1e12 for half in lane] for lane in check_table(ring_half)]


def allowed_codes(lane_table, bit=1e-9, target=169):
    """Codes a lane may keep on its table: the nearer of the pair that brackets
    the target, and the other one as well where the two counts of window error
    could swap them. Empty when the target lies beyond the line."""
    counts = [count(half, bit) for half in lane_table]
    fast = [code for code in range(CODES) if counts[code] > target]
    if not fast or max(fast) == CODES - 1:
        return set()
    low = max(fast)
    above, below = counts[low] - target, target - counts[low + 1]
    nearer = low + 1 if above > below else low
    codes = {nearer}
    if abs(above - below) < 4:
        codes.add(low + 1 if nearer == low else low)
    return codes
