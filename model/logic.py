"""The logic's rules as the model applies them (architecture, Blocks and ports: the logic paragraph).

Band search: from code 2 at ratios N >= 6 and code 1 below, preset mid-chain, settle, read the
position (ones in A; the RTL takes the rounded mean of 16 reads, which is this read with no dither):
6 to 18 → done, above 18 → code up, below 6 → code down, no code revisited. Where it can step no
further (no code beyond, or that code read already), it lands on whichever of this code and the
code read just before it read nearer cell 12 (a tie keeps this code), if that read is within 4 to
20, and FAILs otherwise; landing on the code before presets it and reads it once more.
Calibration: preset at CAL_PRESET, FUP for CAL_CYCLES reference cycles at CAL_RCT, read the cells
moved; when the chain runs out, again at CAL_RCT_SLOW; FAIL if it runs out there too. Lock
detector: per 64-cycle window of CLK_CTRL (256 reference cycles), LOCK after 4 windows moving at
most one cell, LOL at an end of the chain or on 3 cells in one window while locked.
"""
import math
from dataclasses import dataclass

from curves import NPOS

LOW_Q, UP_Q, MID = 6, 18, 12
KEEP_LOW, KEEP_HIGH = 4, 20     # where a code that can't step may still land
TOP = NPOS - 1                  # 24: every cell passed
CAL_CYCLES, CAL_PRESET, CAL_RCT = 32, 2, 8
PRESET_CYCLES = 8               # CLK_CTRL cycles of INIT at every preset
WINDOW_REF_CYCLES = 64 * 4      # lock-detector window in reference cycles (CLK_CTRL = REF/4)
QUIET, JUMP, WINDOWS = 1, 3, 4
T_REF_NS = 10.0


def read_position(x):
    """Ones in A: a cell reads passed once its node is past VDD/2, half-way through its step."""
    return int(min(max(math.floor(x + 0.5), 0), TOP))


def landing_cells():
    """First and last read (ones in A) at which the band search can land in a code."""
    return KEEP_LOW, KEEP_HIGH


def start_code(n):
    return 2 if n >= 6 else 1


@dataclass
class Landing:
    band: int
    x: float        # where the loop rests (fractional position)
    pos: int        # what the band search reads
    fail: bool


def band_search(plant, n, temp=None, scale=1.0):
    """The band search at ratio N (f = N x 100 MHz) on a part whose ring runs `scale` times the
    corner's curves."""
    f = n * 100.0 / scale
    code, visited, prev = start_code(n), {}, None
    while True:
        x = plant.landing(code, f, temp)
        pos = read_position(x)
        visited[code] = (x, pos)
        up, down = pos > UP_Q, pos < LOW_Q
        if not (up or down):
            return Landing(code, x, pos, False)
        nxt = code + 1 if up else code - 1
        if 0 <= nxt <= 3 and nxt not in visited:
            code, prev = nxt, code
            continue

        # no step left: the nearer of this code and the previous (its re-read equals its first)
        near = prev if prev is not None and abs(visited[prev][1] - MID) < abs(pos - MID) else code
        if KEEP_LOW <= visited[near][1] <= KEEP_HIGH:
            return Landing(near, *visited[near], False)
        return Landing(code, x, pos, True)


@dataclass
class Calibration:
    moved: int
    slow: bool
    fail: bool


def calibrate(dt_cal_ns, dt_slow_ns):
    """Cells moved by FUP in CAL_CYCLES cycles from CAL_PRESET, at CAL_RCT then CAL_RCT_SLOW."""
    for dt, slow in ((dt_cal_ns, False), (dt_slow_ns, True)):
        end = read_position(CAL_PRESET + CAL_CYCLES * T_REF_NS / dt)
        if end < TOP:
            return Calibration(end - CAL_PRESET, slow, False)
    return Calibration(TOP - CAL_PRESET, True, True)


class LockDetector:
    """One call a window: the lowest and highest position read during it."""

    def __init__(self):
        self.good, self.lock, self.lol = 0, False, False

    def window(self, pmin, pmax):
        if pmin <= 0 or pmax >= TOP:
            self.lol, self.lock, self.good = True, False, 0
        elif self.lock and pmax - pmin >= JUMP:
            self.lol, self.lock, self.good = True, False, 0
        elif pmax - pmin <= QUIET:
            self.good = min(self.good + 1, WINDOWS)
            self.lock = self.lock or self.good >= WINDOWS
        elif not self.lock:
            self.good = 0
        return self.lock, self.lol
