"""cocotb tests of sielto_logic, with the loop closed through the analog-side stand-in."""
import json
import os

import math

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from standin import CORNERS, CYCLE_NS, NCELL, Chain, Vco, gap_shape, landing_shape, pair_shape

RATIOS = (4, 5, 6, 7, 8)
A_CTRL, A_RATIO, A_BAND, A_CPT, A_RCT, A_STATUS, A_POS, A_DT, A_TAPS, A_SEQ, A_LAND = range(11)
S_PRESET, S_BAND, S_CAL, S_TRIM, S_LAND, S_TRACK, S_HOLDOVER, S_FAIL, S_WAITREF, S_RESTORE = range(10)
ST_LOCK, ST_LOL, ST_FAIL, ST_REFLOST, ST_RATIO_ERR, ST_LOL_SEEN, ST_SLOW = (1 << k for k in range(7))
ACQUIRE_CYCLES = 3000       # preset, up to four bands, two calibrations, four windows
WINDOW = 64                 # lock detector's window, CLK_CTRL cycles
TRACK_WINDOWS = 16          # windows of tracking a try may take to LOCK
LANDING = (6, 18)           # the band search's landing window, cells
KEEP = (4, 20)              # where a code that can't step may still land
MID = 12
RELOCK_CELL = 19.6          # outside the window, inside the chain
OUTPUTS = ("BUS_RDATA", "INIT", "PRE", "BAND", "CPT", "RCT", "RATIO", "HOLD", "FUP",
           "LOCK", "LOL", "FAIL", "REFLOST")
SIM = os.environ.get("SIELTO_SIM", "")


def u(sig):
    return int(sig.value.to_unsigned()) if hasattr(sig.value, "to_unsigned") else int(sig.value)


def known(sig):
    return all(ch in "01" for ch in str(sig.value).lower())


class Bench:
    """Clocks, the stand-in and a monitor, one CLK_CTRL cycle a step (at CLK_CTRL's fall)."""

    def __init__(self, dut, chain):
        self.dut = dut
        self.chain = chain
        self.cycle = 0
        self.log = []            # per cycle: dict of outputs, x and the sequencer's state
        self.bus_busy = False
        self.seq = 0
        self.last_rise = None    # ps, CLK_CTRL's last rising edge

    async def start(self, reset_cycles=4):
        d = self.dut
        d.RST_N.value = 0
        d.CLK_CTRL.value = 0
        d.CLK_WD.value = 0
        d.BUS_ADDR.value = A_SEQ
        d.BUS_WDATA.value = 0
        d.BUS_WE.value = 0
        d.A.value = 0
        for name in ("P_RATIO", "P_SLOW", "P_MOVED", "P_BAND", "P_POS"):
            getattr(d, name).value = 0
        cocotb.start_soon(self._ctrl())
        cocotb.start_soon(self._wd())
        await Timer(reset_cycles * CYCLE_NS + 7, unit="ns")
        d.RST_N.value = 1
        await self.cycles(3)                 # released through its synchroniser

    async def _ctrl(self):
        d = self.dut
        half = CYCLE_NS / 2
        while True:
            if self.chain.ref_on:
                await Timer(half, unit="ns")
                self.last_rise = get_sim_time("ps")
                d.CLK_CTRL.value = 1
                await Timer(half, unit="ns")
                d.CLK_CTRL.value = 0
            else:
                await Timer(CYCLE_NS, unit="ns")
            await Timer(1, unit="ns")      # outputs of the last rising edge are settled
            self._step()

    def _step(self):
        d, c = self.dut, self.chain
        if not all(known(getattr(d, n)) for n in ("INIT", "PRE", "HOLD", "FUP", "BAND", "RCT", "LOCK")):
            raise AssertionError(f"cycle {self.cycle}: an analog-side control is unknown")
        c.step(u(d.INIT), u(d.PRE), u(d.HOLD), u(d.FUP), u(d.BAND), u(d.RCT), u(d.LOCK))
        d.A.value = c.a_bits()
        if not self.bus_busy:
            self.seq = u(d.BUS_RDATA)
        self.log.append({"cycle": self.cycle, "x": c.x, "state": self.seq & 0xF,
                         **{n: u(getattr(d, n)) for n in ("INIT", "BAND", "CPT", "RCT", "HOLD", "FUP",
                                                          "LOCK", "LOL", "FAIL", "REFLOST")}})
        self.cycle += 1

    async def _wd(self):
        d = self.dut
        while True:
            half = self.chain.wd_half_ns(u(d.BAND) if known(d.BAND) else 0)
            await Timer(round(half * 1000), unit="ps")
            d.CLK_WD.value = 1 - u(d.CLK_WD)

    async def cycles(self, n):
        await Timer(n * CYCLE_NS, unit="ns")

    async def write(self, addr, data):
        d = self.dut
        self.bus_busy = True
        await FallingEdge(d.CLK_CTRL)
        d.BUS_ADDR.value = addr
        d.BUS_WDATA.value = data
        d.BUS_WE.value = 1
        await FallingEdge(d.CLK_CTRL)
        d.BUS_WE.value = 0
        d.BUS_ADDR.value = A_SEQ
        self.bus_busy = False

    async def read(self, addr):
        d = self.dut
        self.bus_busy = True
        await FallingEdge(d.CLK_CTRL)
        d.BUS_ADDR.value = addr
        await Timer(2, unit="ns")
        value = u(d.BUS_RDATA)
        d.BUS_ADDR.value = A_SEQ
        await Timer(2, unit="ns")
        self.bus_busy = False
        return value

    async def until(self, what, limit):
        """Cycles until what() holds, or None after limit cycles."""
        for n in range(limit):
            if what():
                return n
            await self.cycles(1)
        return None

    def since(self, start):
        return self.log[start:]


def band_reference(vco, ratio_n, start_code):
    """The band search rule on the stand-in's curves, without dither: (codes tried, landed or
    None, read where landed or None). Where no step is left, the nearer of the last two codes to
    cell 12 lands if it reads within KEEP, with one more try when it is the code before."""
    code, seen, reads = start_code, [], {}
    while True:
        seen.append(code)
        x = min(max(vco.landing(code, 100.0 * ratio_n), 0.0), float(NCELL))
        reads[code] = pos = int(x + 0.5)
        if LANDING[0] <= pos <= LANDING[1]:
            return seen, code, pos
        nxt = code + 1 if pos > LANDING[1] else code - 1
        if 0 <= nxt <= 3 and nxt not in reads:
            code = nxt
            continue
        prev = seen[-2] if len(seen) > 1 else None
        near = prev if prev is not None and abs(reads[prev] - MID) < abs(pos - MID) else code
        if not KEEP[0] <= reads[near] <= KEEP[1]:
            return seen, None, None
        return seen + ([near] if near != code else []), near, reads[near]


def one_search(tries):
    """No code tried twice but for the single return trip to the code before the last."""
    body = tries[:-1] if len(tries) >= 3 and tries[-1] == tries[-3] else tries
    return len(body) == len(set(body))


def ratio_inside(vco, end):
    """The highest ratio whose landing leaves a code above it (end top) or below it (bottom)."""
    for n in reversed(RATIOS):
        _, code, _ = band_reference(vco, n, 2 if n >= 6 else 1)
        if code is not None and (code < 3 if end == "top" else code > 0):
            return n
    raise AssertionError(f"no ratio lands clear of the {end} code")


def cal_reference(chain, k):
    """Cells moved and the slow flag that the calibration must read from this chain."""
    for slow, rct in ((0, k["rct"]), (1, k["rct_slow"])):
        x = k["preset"] + (k["cycles"] / 4) * CYCLE_NS / chain.dt(rct)
        ones = int(min(x, NCELL) + 0.5)
        if ones < NCELL:
            return ones - k["preset"], slow
    return None, 1


def constants(dut):
    return {"rct": u(dut.K_RCT), "rct_slow": u(dut.K_RCT_SLOW), "preset": u(dut.K_PRESET),
            "cycles": u(dut.K_CYCLES)}


async def table_entry(dut, ratio_n, slow, moved, band, pos):
    dut.P_RATIO.value = ratio_n - 4
    dut.P_SLOW.value = slow
    dut.P_MOVED.value = moved
    dut.P_BAND.value = band
    dut.P_POS.value = pos
    await Timer(1, unit="ns")
    return u(dut.P_CPT), u(dut.P_RCT)


async def acquire(b, ratio_n=8):
    """From reset (RATIO's reset value is 8) to LOCK; returns the cycle LOCK rose."""
    if ratio_n != 8:
        await b.write(A_RATIO, ratio_n)
    n = await b.until(lambda: u(b.dut.LOCK) == 1 or u(b.dut.FAIL) == 1, ACQUIRE_CYCLES)
    assert n is not None, f"no LOCK or FAIL in {ACQUIRE_CYCLES} cycles"
    assert u(b.dut.FAIL) == 0, "FAIL raised where a code lands"
    return b.cycle


def runs(log, state):
    """Lengths of the runs of consecutive log entries in state."""
    out, n = [], 0
    for r in log:
        if r["state"] == state:
            n += 1
        elif n:
            out.append(n)
            n = 0
    return out + [n] if n else out


def tries_of(log):
    """Split the log at each entry into the sequencer's preset: the band codes each try preset."""
    tries, cur, prev = [], None, None
    for i, r in enumerate(log):
        if r["state"] == S_PRESET and prev != S_PRESET:
            cur = []
            tries.append(cur)
        nxt = log[i + 1] if i + 1 < len(log) else None
        preset_ends = r["INIT"] and nxt is not None and not nxt["INIT"]
        if cur is not None and preset_ends and nxt["state"] == S_BAND:
            cur.append(r["BAND"])
        prev = r["state"]
    return tries


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def reset_outputs_known(dut):
    """Every output is 0 or 1 in reset, at its reset value, and stays known afterwards (R12)."""
    b = Bench(dut, Chain("tt", 8))
    await b.start(reset_cycles=6)
    dut.RST_N.value = 0
    await Timer(3 * CYCLE_NS, unit="ns")
    k = constants(dut)
    bad = [n for n in OUTPUTS if not known(getattr(dut, n))]
    assert not bad, f"unknown in reset: {bad}"
    want = {"INIT": 1, "PRE": 0, "FUP": 0, "HOLD": 0, "LOCK": 0, "LOL": 0, "FAIL": 0, "REFLOST": 0,
            "RATIO": 4, "CPT": 8, "RCT": k["rct"]}
    got = {n: u(getattr(dut, n)) for n in want}
    assert got == want, f"reset values {got}, expected {want}"
    dut.RST_N.value = 1
    for _ in range(400):
        await b.cycles(1)
        bad = [n for n in OUTPUTS if not known(getattr(dut, n))]
        assert not bad, f"cycle {b.cycle}: unknown {bad}"
    # asserted between edges: the outputs return at once, without a clock edge
    await Timer(CYCLE_NS / 4, unit="ns")
    dut.RST_N.value = 0
    await Timer(1, unit="ns")
    got = {n: u(getattr(dut, n)) for n in want}
    assert got == want, f"asynchronous reset gave {got}"
    dut.RST_N.value = 1


@cocotb.test()
@cocotb.parametrize(corner=tuple(CORNERS), ratio_n=RATIOS)
async def acquire_every_corner_ratio(dut, corner, ratio_n):
    """Band search lands mid-chain by the rule (R4, R5); calibration reads the cells FUP moved
    and picks the table entry (R6, R21); the loop locks at the landing."""
    chain = Chain(corner, ratio_n)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b, ratio_n)
    k = constants(dut)
    start = 2 if ratio_n >= 6 else 1
    seen, code, read = band_reference(chain.vco, ratio_n, start)
    assert code is not None, f"the curves of {corner} land {ratio_n * 100} MHz in no code"
    tries = tries_of(b.log)
    assert tries and tries[-1] == seen, f"codes tried {tries}, the rule gives {seen}"
    landed = await b.read(A_LAND)
    low, high = LANDING if LANDING[0] <= read <= LANDING[1] else KEEP
    assert low <= landed <= high, f"landed at {landed}, outside cells {low} to {high}"
    assert u(dut.BAND) == code
    assert abs(landed - chain.target(code)) <= 1.0, f"landed {landed}, curve says {chain.target(code):.2f}"
    moved, slow = cal_reference(chain, k)
    dt_reg = await b.read(A_DT)
    assert (dt_reg & 0x1F, dt_reg >> 7) == (moved, slow), \
        f"calibration read {dt_reg & 0x1F} cells (slow {dt_reg >> 7}); the chain moved {moved} (slow {slow})"
    cpt, rct = await table_entry(dut, ratio_n, slow, moved, code, landed)
    dut._log.info(f"acquired {corner} N={ratio_n}: codes {tries[-1]}, cell {landed}, moved {dt_reg & 0x1F}, "
                  f"slow {dt_reg >> 7}, CPT {u(dut.CPT)}, RCT {u(dut.RCT)}, LOCK at cycle {len(b.log)}")
    assert (u(dut.CPT), u(dut.RCT)) == (cpt, rct), \
        f"taps {u(dut.CPT)}/{u(dut.RCT)}, table entry {cpt}/{rct}"
    assert u(dut.RATIO) == ratio_n - 4
    assert abs(chain.x - chain.target(code)) < 1.0 and 1 <= chain.x <= NCELL - 1
    with open(f"acquire_{corner}_{ratio_n}.json", "w") as out:    # for the bench's plot
        json.dump([{k: r[k] for k in ("cycle", "x", "state", "BAND", "LOCK")} for r in b.log], out)


@cocotb.test()
@cocotb.parametrize(dt_scale=(0.5, 0.65, 0.8, 1.0, 1.25, 1.6))
async def calibration_over_tap_range(dut, dt_scale):
    """Fast and slow chains: the calibration counts the cells, repeats at the slower known tap
    when the chain runs out (second review, case 3), and sets the table's taps."""
    chain = Chain("tt", 8, dt_scale=dt_scale)
    b = Bench(dut, chain)
    await b.start()
    k = constants(dut)
    moved, slow = cal_reference(chain, k)
    n = await b.until(lambda: u(dut.LOCK) == 1 or u(dut.FAIL) == 1, ACQUIRE_CYCLES)
    assert n is not None
    rcts = sorted({r["RCT"] for r in b.log if r["FUP"]})
    if moved is None:
        assert u(dut.FAIL) == 1, "the chain ran out at both taps, yet no FAIL"
        return
    assert u(dut.LOCK) == 1
    assert rcts == sorted({k["rct"], k["rct_slow"]} if slow else {k["rct"]}), f"calibration taps {rcts}"
    dt_reg = await b.read(A_DT)
    assert (dt_reg & 0x1F, dt_reg >> 7) == (moved, slow), \
        f"read {dt_reg & 0x1F} (slow {dt_reg >> 7}), moved {moved} (slow {slow})"
    landed = await b.read(A_LAND)
    cpt, rct = await table_entry(dut, 8, slow, moved, u(dut.BAND), landed)
    assert (u(dut.CPT), u(dut.RCT)) == (cpt, rct)


@cocotb.test()
@cocotb.parametrize(corner=tuple(CORNERS), case=("gap", "too_slow"))
async def no_landing_fails(dut, corner, case):
    """No code lands (a gap between two codes that read cells 21 and 2, outside the keep window,
    or every code too slow): the search revisits no code but for its one return trip and FAIL
    rises at once, with no second try, since the same search would give the same answer (R5,
    R32); a restart with landing curves then locks and clears FAIL."""
    vco = Vco(corner)
    shape = gap_shape(vco, 800.0) if case == "gap" else [0.45] * 4
    chain = Chain(corner, 8, shape=shape)
    b = Bench(dut, chain)
    await b.start()
    n = await b.until(lambda: u(dut.FAIL) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no FAIL"
    tries = tries_of(b.log)
    assert len(tries) == 1, f"{len(tries)} tries before FAIL: {tries}"
    assert one_search(tries[0]), f"a code was revisited: {tries[0]}"
    last_band = max(i for i, r in enumerate(b.log) if r["state"] == S_BAND)
    assert len(b.log) - last_band <= 3, f"FAIL {len(b.log) - last_band} cycles after the search"
    dut._log.info(f"no landing {corner} {case}: codes {tries[0]}, FAIL at cycle {len(b.log)}")
    assert not any(r["LOCK"] for r in b.log)
    chain.vco.scale = [1.0] * 4
    await b.write(A_CTRL, 1)
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None and u(dut.FAIL) == 0


GAP_CASES = {    # N, lower code, cells of N x 100 MHz in it and the code above; codes tried, landing
    "nearer_upper": (5, 1, 19.6, 5.0, [1, 2], (2, 5)),         # ss, 125 C, 1.76 V at 500 MHz
    "return_trip": (5, 1, 19.4, 4.2, [1, 2, 1], (1, 19)),
    "nearer_upper_n8": (8, 2, 19.6, 5.0, [2, 3], (3, 5)),
    "return_trip_n8": (8, 2, 19.4, 4.2, [2, 3, 2], (2, 19)),
    "top_code_20": (8, 2, 23.0, 20.0, [2, 3], (3, 20)),        # no code above
    "top_code_21": (8, 2, 23.0, 21.0, [2, 3], None),
}


@cocotb.test()
@cocotb.parametrize(corner=tuple(CORNERS), case=tuple(GAP_CASES))
async def gap_lands_nearer_code(dut, corner, case):
    """No code reads cells 6 to 18 and no step is left: the search lands on whichever of the last
    two codes read nearer cell 12, if it reads within cells 4 to 20, going back once to the code
    before when that one is nearer; else FAIL at once with no second try. A landing locks with
    the table's taps for the cell it read."""
    ratio_n, lo, x_lo, x_hi, want_tries, want = GAP_CASES[case]
    vco = Vco(corner)
    chain = Chain(corner, ratio_n, shape=pair_shape(vco, 100.0 * ratio_n, lo, x_lo, x_hi))
    seen, code, read = band_reference(chain.vco, ratio_n, 2 if ratio_n >= 6 else 1)
    assert (seen, None if code is None else (code, read)) == (want_tries, want), \
        f"the rule gives codes {seen}, landing {code} at {read}: not the case"
    b = Bench(dut, chain)
    await b.start()
    if ratio_n != 8:
        await b.write(A_RATIO, ratio_n)
    n = await b.until(lambda: u(dut.LOCK) == 1 or u(dut.FAIL) == 1, ACQUIRE_CYCLES)
    assert n is not None, f"no LOCK or FAIL in {ACQUIRE_CYCLES} cycles"
    tries = tries_of(b.log)
    dut._log.info(f"gap {corner} {case}: codes {tries[-1] if tries else []}, LOCK {u(dut.LOCK)}, FAIL {u(dut.FAIL)} "
                  f"at cycle {len(b.log)}")
    assert len(tries) == 1 and tries[0] == want_tries, f"codes tried {tries}, the rule gives {want_tries}"
    if want is None:
        assert u(dut.FAIL) == 1 and not any(r["LOCK"] for r in b.log)
        last_band = max(i for i, r in enumerate(b.log) if r["state"] == S_BAND)
        assert len(b.log) - last_band <= 3, f"FAIL {len(b.log) - last_band} cycles after the search"
        return
    assert u(dut.FAIL) == 0, "FAIL raised where a code lands"
    landed = await b.read(A_LAND)
    assert (u(dut.BAND), landed) == want, f"landed in code {u(dut.BAND)} at {landed}, the rule gives {want}"
    k = constants(dut)
    moved, slow = cal_reference(chain, k)
    cpt, rct = await table_entry(dut, ratio_n, slow, moved, want[0], landed)
    assert (u(dut.CPT), u(dut.RCT)) == (cpt, rct), f"taps {u(dut.CPT)}/{u(dut.RCT)}, table entry {cpt}/{rct}"
    assert abs(chain.x - chain.target(want[0])) < 1.0


@cocotb.test()
async def ratio_change_reruns(dut):
    """RATIO 8 to 4 while locked: rerun from preset, new taps, LOCK again, no LOL left (R12)."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b)
    mark = len(b.log)
    chain.ratio_n = 4
    await b.write(A_RATIO, 4)
    await b.cycles(20)
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no LOCK after the ratio change"
    log = b.since(mark)
    assert any(r["INIT"] for r in log), "no preset after the write"
    assert u(dut.RATIO) == 0 and u(dut.LOL) == 0
    landed = await b.read(A_LAND)
    assert 6 <= landed <= 18
    dt_reg = await b.read(A_DT)
    cpt, rct = await table_entry(dut, 4, dt_reg >> 7, dt_reg & 0x1F, u(dut.BAND), landed)
    assert (u(dut.CPT), u(dut.RCT)) == (cpt, rct)


@cocotb.test()
async def ratio_refused(dut):
    """A RATIO outside 4 to 8 is refused: status bit, the running ratio and LOCK kept."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b)
    for bad in (3, 9, 0x14, 0):
        mark = len(b.log)
        await b.write(A_RATIO, bad)
        await b.cycles(4)
        st = await b.read(A_STATUS)
        assert st & ST_RATIO_ERR, f"RATIO {bad}: no status bit"
        assert await b.read(A_RATIO) == 8 and u(dut.RATIO) == 4
        assert not any(r["INIT"] for r in b.since(mark)) and u(dut.LOCK) == 1
        await b.write(A_STATUS, ST_RATIO_ERR)
        assert not (await b.read(A_STATUS)) & ST_RATIO_ERR, "status bit not cleared"


@cocotb.test()
async def band_override(dut):
    """A BAND override reruns with that code alone; clearing it searches again (R12)."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b)
    code = u(dut.BAND)
    for forced in (code, (code + 1) % 4):
        mark = len(b.log)
        await b.write(A_BAND, 0x80 | forced)
        await b.cycles(400)
        log = b.since(mark)
        first = next((i for i, r in enumerate(log) if r["INIT"]), None)
        assert first is not None, "no rerun"
        assert {r["BAND"] for r in log[first + 10:]} == {forced}, "BAND left its override"
    await b.write(A_BAND, 0)
    await b.cycles(20)
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None and u(dut.BAND) == code


@cocotb.test()
async def tap_overrides(dut):
    """CPT and RCT overrides rerun and reach the taps in tracking; calibration keeps its known tap."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b)
    k = constants(dut)
    mark = len(b.log)
    await b.write(A_CPT, 0x80 | 5)
    await b.write(A_RCT, 0x80 | 11)
    await b.cycles(20)
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None
    log = b.since(mark)
    assert any(r["INIT"] for r in log)
    assert (u(dut.CPT), u(dut.RCT)) == (5, 11)
    assert {r["RCT"] for r in log if r["FUP"]} <= {k["rct"], k["rct_slow"]}, "calibration left its tap"
    await b.write(A_CPT, 0)
    await b.write(A_RCT, 0)
    await b.cycles(20)
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None
    landed = await b.read(A_LAND)
    dt_reg = await b.read(A_DT)
    cpt, rct = await table_entry(dut, 8, dt_reg >> 7, dt_reg & 0x1F, u(dut.BAND), landed)
    assert (u(dut.CPT), u(dut.RCT)) == (cpt, rct)


@cocotb.test()
async def reset_mid_search(dut):
    """Reset in the middle of the band search: outputs to reset values, search again, LOCK (R12)."""
    chain = Chain("ss_hot", 6)
    b = Bench(dut, chain)
    await b.start()
    await b.write(A_RATIO, 6)
    n = await b.until(lambda: b.seq & 0xF == S_BAND and b.cycle > 60, 400)
    assert n is not None, "band search not reached"
    await b.cycles(30)
    dut.RST_N.value = 0
    await Timer(5, unit="ns")
    assert u(dut.INIT) == 1 and u(dut.LOCK) == 0 and u(dut.RATIO) == 4
    await b.cycles(3)
    dut.RST_N.value = 1
    await acquire(b, 6)
    landed = await b.read(A_LAND)
    assert 6 <= landed <= 18


@cocotb.test()
async def lol_recovery(dut):
    """A frequency step of the ring while locked: LOL, rerun, LOL cleared, LOCK again (R12)."""
    chain = Chain("tt", 7)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b, 7)
    mark = len(b.log)
    chain.vco.scale = [0.84] * 4           # about 6 cells of landing at once
    n = await b.until(lambda: u(dut.LOL) == 1, 600)
    assert n is not None, "no LOL"
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no LOCK after LOL"
    log = b.since(mark)
    first_init = next(i for i, r in enumerate(log) if r["INIT"])
    assert not any(r["LOL"] for r in log[first_init + 2:]), "LOL not cleared by the restart"
    assert (await b.read(A_STATUS)) & ST_LOL_SEEN
    landed = await b.read(A_LAND)
    assert 6 <= landed <= 18


@cocotb.test()
async def ref_stop_and_return(dut):
    """REF stops while locked: REFLOST within 8 CLK_WD cycles, LOCK cleared, HOLD raised and the
    chain held; REF returns: REFLOST clears, the chain is preset to the held (locked) code and the
    loop locks again without a band search (R13)."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b)
    x_lock = chain.x
    chain.ref_on = False
    n = await b.until(lambda: u(dut.REFLOST) == 1, 20)
    assert n is not None, "no REFLOST"
    await Timer(1, unit="ns")
    assert u(dut.LOCK) == 0 and u(dut.HOLD) == 1
    x_held = chain.x
    await b.cycles(100)
    assert chain.x == x_held and u(dut.REFLOST) == 1 and u(dut.LOCK) == 0
    chain.ref_on = True
    mark = len(b.log)
    n = await b.until(lambda: u(dut.REFLOST) == 0, 40)
    assert n is not None, "REFLOST stays after REF's return"
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no LOCK after REF's return"
    log = b.since(mark)
    assert not any(r["state"] in (S_PRESET, S_BAND, S_CAL) for r in log), "acquired again from the start"
    restored = [r["x"] for r in log if r["state"] == S_RESTORE]
    assert restored and abs(restored[-1] - x_lock) <= 1.0, \
        f"preset to {restored[-1] if restored else None} on return, locked at {x_lock:.2f}"


@cocotb.test()
async def holdover_keeps_code(dut):
    """Holdover keeps the locked code: the chain loses at most one cell between REF's stop and
    HOLD (R13: the clock must not slide away while REF is missing)."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b)
    x_lock = chain.x
    chain.ref_on = False
    n = await b.until(lambda: u(dut.HOLD) == 1, 20)
    assert n is not None, "no HOLD"
    await b.cycles(50)
    lost = x_lock - chain.x
    f_lock, f_held = chain.vco.f(u(dut.BAND), x_lock), chain.vco.f(u(dut.BAND), chain.x)
    assert lost <= 1.0, \
        f"the chain lost {lost:.1f} cells before HOLD ({n} cycles): {f_lock:.0f} MHz locked, {f_held:.0f} MHz held"


@cocotb.test()
async def tracking_timeout_fails(dut):
    """A landing at cell 13.0 whose reads dither by +-0.6 cell spans two cells in every window,
    so it never locks: each try gives up after 16 lock windows of tracking and FAIL follows the
    third, with no LOCK and no LOL (R32)."""
    vco = Vco("tt")
    chain = Chain("tt", 8, shape=landing_shape(vco, 800.0, 2, 13.0), dither=0.6)
    b = Bench(dut, chain)
    await b.start()
    limit = 3 * (TRACK_WINDOWS * WINDOW + 600)
    n = await b.until(lambda: u(dut.FAIL) == 1, limit)
    tracks = runs(b.log, S_TRACK)
    assert n is not None, f"no FAIL in {limit} cycles; tracking stretches {tracks} cycles, LOCK never"
    assert len(tracks) == 3, f"tracking stretches {tracks}, expected 3 tries"
    assert max(tracks) <= TRACK_WINDOWS * WINDOW + 2, f"tracking stretches {tracks} cycles"
    assert min(tracks) >= TRACK_WINDOWS * WINDOW - 2, f"tracking stretches {tracks} cycles"
    assert not any(r["LOCK"] or r["LOL"] for r in b.log), "LOCK or LOL on a landing that never settles"
    assert len(tries_of(b.log)) == 3
    dut._log.info(f"tracking stretches {tracks} cycles, FAIL at cycle {len(b.log)}")


@cocotb.test()
async def ref_lost_before_lock(dut):
    """REF stops in tracking before the try's first LOCK and the chain drains to cell 0: the lock
    detector judges nothing while the reference is lost or before LOCK, so neither LOL nor
    LOL_SEEN rises; on REF's return the loop locks (R32)."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    n = await b.until(lambda: b.seq & 0xF == S_TRACK, ACQUIRE_CYCLES)
    assert n is not None, "tracking not reached"
    await b.cycles(20)
    assert u(dut.LOCK) == 0, "locked within 20 cycles of tracking"
    chain.ref_on = False
    n = await b.until(lambda: u(dut.REFLOST) == 1, 20)
    assert n is not None, "no REFLOST"
    await b.cycles(40)
    assert chain.x == 0.0, f"the chain held at {chain.x:.1f}: not the drained case"
    chain.ref_on = True
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no LOCK after REF's return"
    assert not any(r["LOL"] for r in b.log), "LOL while the reference was lost or before LOCK"
    assert not (await b.read(A_STATUS)) & ST_LOL_SEEN, "LOL_SEEN set"


@cocotb.test()
async def ref_lost_while_locked_drained(dut):
    """REF stops while locked and, with a PFD whose slip flop never acts, the chain drains to cell
    0 before HOLD: the first drained read reaches the lock detector with the synchronised REFLOST,
    and the detector judges nothing while the reference is lost, so neither LOL nor LOL_SEEN
    rises; on REF's return the loop relocks from the held code (R32)."""
    chain = Chain("tt", 8, slip=False)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b)
    mark = len(b.log)
    chain.ref_on = False
    n = await b.until(lambda: u(dut.REFLOST) == 1, 20)
    assert n is not None, "no REFLOST"
    await b.cycles(40)
    assert chain.x == 0.0, f"the chain held at {chain.x:.1f}: not the drained case"
    chain.ref_on = True
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no LOCK after REF's return"
    log = b.since(mark)
    assert not any(r["LOL"] for r in log), "LOL while the reference was lost"
    assert not (await b.read(A_STATUS)) & ST_LOL_SEEN, "LOL_SEEN set"
    assert not any(r["state"] in (S_PRESET, S_BAND, S_CAL) for r in log), "acquired again from the start"


@cocotb.test()
async def holdover_relock_outside_window(dut):
    """REF returns high after holdover (the ring scaled so that the held code lands at cell 19.6):
    the loop relocks outside the landing window, so the sequencer runs the band search again,
    which lands mid-chain; LOCK does not rise at the relock outside the window (R32). The ratio
    is the highest whose landing leaves a code above it."""
    ratio_n = ratio_inside(Vco("tt"), "top")
    chain = Chain("tt", ratio_n)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b, ratio_n)
    code = u(dut.BAND)
    chain.ref_on = False
    n = await b.until(lambda: u(dut.HOLD) == 1, 20)
    assert n is not None, "no HOLD"
    await b.cycles(50)
    chain.vco.scale = [100.0 * ratio_n / chain.vco.f(code, RELOCK_CELL)] * 4
    relock = chain.target(code)
    assert relock > LANDING[1] + 1 and relock < NCELL - 1, f"relock at {relock:.1f}: not the case"
    chain.ref_on = True
    mark = len(b.log)
    n = await b.until(lambda: u(dut.LOCK) == 1 and any(r["state"] == S_BAND for r in b.since(mark)),
                      ACQUIRE_CYCLES)
    log = b.since(mark)
    assert n is not None, f"no band search after the relock at {chain.x:.1f} (curve {relock:.2f})"
    first_band = next(i for i, r in enumerate(log) if r["state"] == S_BAND)
    assert not any(r["LOCK"] for r in log[:first_band]), "LOCK at the relock outside the window"
    landed = await b.read(A_LAND)
    assert LANDING[0] <= landed <= LANDING[1], f"landed at {landed}"
    assert abs(chain.x - chain.target(u(dut.BAND))) < 1.0
    dut._log.info(f"relock at {relock:.2f} in code {code}: band search, landed at {landed} in code "
                  f"{u(dut.BAND)}, LOCK {len(log)} cycles after REF's return")


@cocotb.test()
async def status_changes_on_clk_ctrl(dut):
    """STATUS is read from CLK_CTRL registers only: with BUS_ADDR at STATUS, BUS_RDATA changes
    only at a CLK_CTRL rising edge through acquisition, a REF stop (the watchdog on CLK_WD) and
    REF's return (R32)."""
    chain = Chain("tt", 8)
    b = Bench(dut, chain)
    await b.start()
    b.bus_busy = True
    dut.BUS_ADDR.value = A_STATUS
    stray, seen = [], []

    async def status():
        while True:
            await dut.BUS_RDATA.value_change
            t = get_sim_time("ps")
            seen.append(t)
            if t != b.last_rise:
                stray.append((t, u(dut.BUS_RDATA) if known(dut.BUS_RDATA) else None))

    cocotb.start_soon(status())
    await acquire(b)
    chain.ref_on = False
    n = await b.until(lambda: u(dut.REFLOST) == 1, 20)
    assert n is not None, "no REFLOST"
    await b.cycles(40)
    chain.ref_on = True
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no LOCK after REF's return"
    assert len(seen) >= 2, f"STATUS changed {len(seen)} times: LOCK's rise and fall not seen"
    assert not stray, f"STATUS changed between CLK_CTRL edges: (ps, value) {stray[:4]}"
    dut._log.info(f"STATUS changed {len(seen)} times, each at a CLK_CTRL rising edge")


@cocotb.test()
@cocotb.parametrize(end=("top", "bottom"))
async def lol_at_chain_end(dut, end):
    """The ring drifts while locked, one cell a lock window (too slow for the 3-cell jump): the
    chain follows to its end, where LOL rises, LOCK having held until then; the rerun locks in
    another code (R12, R32: the chain-end detection). The ratio is the highest whose landing
    leaves a code beyond the drift's end."""
    ratio_n = ratio_inside(Vco("tt"), end)
    f_target = 100.0 * ratio_n
    chain = Chain("tt", ratio_n)
    b = Bench(dut, chain)
    await b.start()
    await acquire(b, ratio_n)
    code = u(dut.BAND)
    vco = chain.vco
    cell = math.log(vco.f(code, NCELL) / vco.f(code, 0)) / NCELL    # ln f per cell
    if end == "top":                 # ring slows: the landing climbs past cell 24
        s_end, sign = f_target / vco.f(code, NCELL) * math.exp(-cell), -1
    else:                            # ring speeds up: the landing falls past cell 0
        s_end, sign = f_target / vco.f(code, 0) * math.exp(cell), 1
    ramp = math.ceil(abs(math.log(s_end)) / cell * WINDOW)
    mark = len(b.log)
    for k in range(ramp + 4 * WINDOW):
        vco.scale = [math.exp(sign * cell * min(k, ramp) / WINDOW)] * 4
        if b.log[-1]["LOL"]:
            break
        await b.cycles(1)
    vco.scale = [s_end] * 4
    log = b.since(mark)
    first = next((i for i, r in enumerate(log) if r["LOL"]), None)
    assert first is not None, f"no LOL: the chain rests at {chain.x:.1f} with LOCK {u(dut.LOCK)}"
    assert first > 0 and all(r["LOCK"] for r in log[:first]), "LOCK lost before the chain's end"
    x = log[first - 1]["x"]
    assert (x >= NCELL - 1) if end == "top" else (x <= 1), f"LOL with the chain at {x:.1f}"
    seen, landing, _ = band_reference(vco, ratio_n, 2 if ratio_n >= 6 else 1)
    assert landing is not None and landing != code, f"the drifted curves land in {seen}, not the case"
    n = await b.until(lambda: u(dut.LOCK) == 1, ACQUIRE_CYCLES)
    assert n is not None, "no LOCK after the LOL"
    assert u(dut.BAND) == landing and u(dut.LOL) == 0
    dut._log.info(f"drift to the {end}: LOL at cell {x:.2f}, {first} cycles into the drift; "
                  f"relocked in code {landing}")
