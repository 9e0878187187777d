# Sielto: the logic, its ports and registers

The logic (`rtl/`, SystemVerilog, one module a file) starts the loop and watches it: it presets the
chain, searches the range code, calibrates the chain's cell time, sets the pump and chain taps from
the generated table (`rtl/sielto_trim_pkg.sv`, made by `model/trim.py`), tracks lock and loss of
lock, and holds the chain when the reference stops. It follows the architecture's logic paragraph
(Blocks and ports) and design-review findings R5, R6, R12, R13, R21 and R32, and the second
review's case 3.

Everything runs on CLK_CTRL (REF / 4, 25 MHz) except the reference watchdog, which runs on CLK_WD
(FB / 4). RST_N is asserted asynchronously and released through a two-flop synchroniser on each
clock. A<23:0> reaches the logic through two-flop synchronisers; the position is the number of
ones in it.

## Modules

| Module | Role |
|---|---|
| `sielto_logic` | top: synchronisers, position count, the blocks below, output flags |
| `sielto_seq` | preset (INIT 8 cycles, PRE mid-chain), band search, calibration, trim, landing preset, track, holdover; reruns on reset, on writes to RATIO, BAND, CPT, RCT or CTRL.RESTART, and on LOL; FAIL at once when the band search finds no code, else after 3 failed tries in a row; a try with no LOCK within 16 lock windows of tracking has failed; a relock after holdover outside cells 6 to 18 reruns the band search |
| `sielto_band` | per code: preset mid-chain 8 cycles, settle 64, read the rounded mean of the last 16 position reads: cells 6 to 18 done, above 18 code up, below 6 code down, no code revisited; with no step left, the nearer to cell 12 of this code and the one before lands if it reads cells 4 to 20, else fail (below); starts at code 2 for N ≥ 6, else code 1 |
| `sielto_cal` | preset at CAL_PRESET, HOLD while A is read, FUP for CAL_CYCLES reference cycles at CAL_RCT, HOLD, read the cells moved; when the chain reaches cell 24, again at CAL_RCT_SLOW (slow = 1); fails if it runs out there too |
| `sielto_lockdet` | 64-cycle windows: LOCK after 4 windows whose position spans at most 1 cell, off both ends; once locked, LOL at either end or on a span of 3 cells in one window; judges nothing while REFLOST (synchronised) is high or before LOCK; a pulse at each window's end for the sequencer's time-out |
| `sielto_refwatch` | on CLK_WD: a 3-bit Johnson count of CLK_CTRL, synchronised; 8 CLK_WD cycles with no change raise REFLOST, 8 changes clear it |
| `sielto_regs` | 8-bit registers on a 4-bit address |
| `sielto_sync` | two-flop synchroniser |

The band search lands at once on a code that reads cells 6 to 18, and otherwise steps the code
toward the read, up above cell 18 and down below cell 6. The middle halves of adjacent codes need
not overlap: four codes cannot overlap them by a margin and still cover 400 MHz at the fastest
part and 800 MHz at the slowest, so a frequency can fall between two codes. When the search can
step no further, because the next code is off the range or has been read already, it lands on
whichever of this code and the code read just before it read nearer cell 12; a tie keeps this
code. That read must lie in the keep window of cells 4 to 20 (KEEP_LOW, KEEP_HIGH). At the worst
condition of the bands bench on commit f68d40b (ff, 125 °C, 1.71 V), codes 1 and 2 leave a gap of
5.78 % between cells 6 to 18 and overlap by 2.32 % over cells 4 to 20, so the four cells between
span about 8 %, some 2 % a cell. A landing between them reads at most about 1.4 cells outside 6
to 18, which leaves about half a cell of the keep window for the chain's dither and 4 cells to
either end of the chain for the temperature drift. Landing
on the code before is one return trip: it is preset, settled and read again (73 CLK_CTRL cycles,
2.9 µs), and lands if that read lies within cells 4 to 20. No code is read a third time. LANDING
(0xA) holds the read where the search landed: cells 6 to 18, or 4 to 20 when no step was left.
With the BAND override the search presets the forced code alone and lands on whatever it reads.

The band search raises FAIL when the nearer of its last two reads lies outside cells 4 to 20, or
when the return trip reads outside them. FAIL rises at once, with no second try, since the same
search would give the same answer. A try fails when the calibration runs out at both taps, or
when tracking reaches no LOCK within 16 lock windows (1,024 CLK_CTRL cycles, 41 µs); FAIL follows
the third failed try in a row. LOL comes only after a LOCK, and reruns with the count of tries at zero. The sequencer
clears LOL when it restarts, and CTRL.RESTART or any other rerunning write clears FAIL.

The trim reads the table with the ratio (N − 4), the slow flag and cells moved of the
calibration, and the landed code and position of the band search (R21: they measure the ring's
speed). Then the chain is preset to the landed position and the loop tracks.

The watchdog acts on its own clock, since CLK_CTRL stops with REF: REFLOST raises HOLD and clears
LOCK at the outputs directly. The held code is the locked position as read eight CLK_CTRL cycles
earlier: CLK_CTRL stops with REF, and on its return the first reads show a chain that drained until
HOLD; the delay keeps them out until the sequencer has seen REFLOST. When CLK_CTRL runs again the
sequencer sees REFLOST, waits in holdover until it clears, presets the held code and tracks again
(a REF loss during acquisition restarts from preset). The lock detector judges nothing while
REFLOST is high and nothing before the relock's LOCK, so the drained reads of a stop before the
first LOCK raise no LOL. At the relock the sequencer takes the rounded mean of the last 8 position
reads: inside cells 6 to 18 (the band search's landing window) LOCK rises two cycles later; outside
it, LOCK stays low and the sequencer reruns from preset, band search included (a reference that
returns 12 % high relocks near cell 19.6). A loop that landed between two codes, at cells 4, 5, 19
or 20, thus reruns the whole acquisition at each relock after holdover, and lands there again.

The Johnson count repeats every six CLK_CTRL cycles (240 ns), longer than the slowest CLK_WD
period (4 × 8 / 282 MHz = 113 ns), so a running reference never aliases into silence; eight silent
cycles stay clear of the fastest CLK_WD (3.3 × CLK_CTRL at N = 4 with the ring at its top).

## Ports of `sielto_logic`

| Port | Dir | Width | Meaning |
|---|---|---|---|
| CLK_CTRL | in | 1 | REF / 4 from refdiv4 |
| CLK_WD | in | 1 | FB / 4 from refdiv4, the watchdog's clock |
| RST_N | in | 1 | reset, low active, asynchronous assert |
| BUS_ADDR | in | 4 | register address |
| BUS_WDATA | in | 8 | write data |
| BUS_WE | in | 1 | write on the next CLK_CTRL rising edge |
| BUS_RDATA | out | 8 | read data of BUS_ADDR (combinational) |
| A | in | 24 | the chain's thermometer code, asynchronous |
| INIT | out | 1 | chain preset (1 in reset) |
| PRE | out | 24 | preset pattern, a thermometer from cell 0 |
| BAND | out | 2 | VCO range code |
| CPT | out | 4 | pump resistor tap |
| RCT | out | 4 | current-reference resistor tap |
| RATIO | out | 3 | divider code, N − 4 |
| HOLD | out | 1 | PFD hold (holdover, calibration reads) |
| FUP | out | 1 | PFD forced UP (calibration) |
| LOCK | out | 1 | locked (tracking, relock check passed); cleared by the watchdog's REFLOST without CLK_CTRL; also to the PFD's LOCK, whose slip flop stops DN when REF is missing |
| LOL | out | 1 | loss of lock, until the sequencer restarts |
| FAIL | out | 1 | three failed tries; until a rerunning write or reset |
| REFLOST | out | 1 | reference lost (CLK_WD domain) |

Reset values: INIT 1, PRE 0, BAND 0, CPT 8, RCT CAL_RCT, RATIO 4 (N = 8), HOLD 0, FUP 0, flags 0.

## Registers

| Addr | Name | Access | Bits |
|---|---|---|---|
| 0x0 | CTRL | W | [0] RESTART: rerun from preset (reads 0) |
| 0x1 | RATIO | RW | [3:0] N, 4 to 8, reset 8; any other value (bits 7:4 included) is refused: STATUS.RATIO_ERR is set and the running ratio kept; a valid write reruns |
| 0x2 | BAND | RW | [7] override, [1:0] code; a write reruns; with the override the search presets that code alone |
| 0x3 | CPT | RW | [7] override, [3:0] tap; a write reruns; the override replaces the table's CPT |
| 0x4 | RCT | RW | [7] override, [3:0] tap; a write reruns; the override replaces the table's RCT outside calibration |
| 0x5 | STATUS | R, W1C | [0] LOCK (CLK_CTRL terms only: cleared by the synchronised REFLOST), [1] LOL, [2] FAIL, [3] REFLOST (synchronised), [4] RATIO_ERR (sticky, W1C), [5] LOL_SEEN (sticky, W1C), [6] SLOW |
| 0x6 | POSITION | R | [4:0] ones in A |
| 0x7 | DT | R | [4:0] cells moved in calibration, [7] SLOW (counted at CAL_RCT_SLOW) |
| 0x8 | TAPS | R | [3:0] CPT, [7:4] RCT in use |
| 0x9 | SEQ | R | [3:0] state, [5:4] BAND, [7:6] failed tries |
| 0xA | LANDING | R | [4:0] position read by the band search where it landed |

Sequencer states (SEQ[3:0]): 0 preset, 1 band search, 2 calibration, 3 trim, 4 landing preset,
5 track, 6 holdover, 7 fail, 8 waiting for the reference during acquisition, 9 held-code preset
after holdover.

## Verification

Bench `logic` (`python3 benches/logic.py`, `make logic`) runs every cocotb test of
`tests/test_logic.py` on Icarus and on Verilator, and a Yosys synthesis check (read_slang, no
latch, `check -assert`), and prints `failures` and `tests`. The analog side is `tests/standin.py`:
per CLK_CTRL cycle, the chain moves toward the landing position of N × 100 MHz on the model's VCO
curves of the corner (model/curves.py, from the blocks bench) at the held rate 4 T / dt(RCT), with
dt from the corner's figures; INIT presets it, HOLD freezes it, FUP pumps it up, and a stopped
reference drains it (FB alone keeps DN high) while LOCK is low; with LOCK high (the bench feeds the
logic's LOCK to it) it drains for one FB period at the ring's frequency and then holds, as the
PFD's slip flop does (docs/blocks.md, PFD). Once settled, its reads dither by ±0.2 cell; the R32
tests widen the dither or drop the slip flop where their case needs it. The trim table's expected
entry is read through a probe of the same package in `tests/sielto_tb.sv`, with inputs that the
stand-in's own physics gives (cells moved from dt, landing from the curves).

| Test | Shows |
|---|---|
| reset_outputs_known | every output known and at its reset value in reset, asynchronously, and for 400 cycles after (Icarus catches X) |
| acquire_every_corner_ratio (3 corners × 5 ratios) | band search by the rule, landing in cells 6 to 18 where a code reads them, else in 4 to 20 (R4, R5); calibration's cells moved; taps equal to the table entry (R6, R21); LOCK |
| calibration_over_tap_range (6 chain speeds) | cells moved, the retry at CAL_RCT_SLOW when the chain runs out, FAIL when it runs out twice (second review, case 3) |
| no_landing_fails (3 corners × gap, too slow) | a gap whose two codes read cells 21 and 2, or every code too slow: no code revisited but the return trip, FAIL at once after one search, RESTART relocks (R5, R32) |
| gap_lands_nearer_code (3 corners × 6 cases) | no step left: at N = 5, code 1 at cell 19.6 and code 2 at 5.0 lands in code 2 at 5 (codes 1, 2); code 1 at 19.4 and code 2 at 4.2 lands in code 1 at 19 (codes 1, 2, 1); the same two at N = 8 in codes 2 and 3; the top code at cell 20 with code 2 at 23 lands, at 21 FAIL with one search; each landing locks with the table's taps |
| ratio_change_reruns, ratio_refused, band_override, tap_overrides, reset_mid_search, lol_recovery | R12 |
| ref_stop_and_return | REFLOST, LOCK cleared, HOLD, the chain held, relock on return (R13) |
| holdover_keeps_code | the chain loses at most one cell before HOLD, and relocks without a preset (R13) |
| tracking_timeout_fails | a landing at cell 13.0 read with ±0.6 cell of dither never locks: each try leaves tracking after 16 windows, FAIL after the third, no LOCK or LOL (R32) |
| ref_lost_before_lock | REF stops in tracking before LOCK and the chain drains to cell 0: no LOL and no LOL_SEEN; LOCK after REF's return (R32) |
| ref_lost_while_locked_drained | with a PFD whose slip flop never acts, REF stops while locked and the chain drains to cell 0: no LOL or LOL_SEEN while REFLOST is high, relock from the held code (R32) |
| holdover_relock_outside_window | REF back 12 % high: the relock near cell 19.6 raises no LOCK and reruns the band search, which lands mid-chain (R32) |
| status_changes_on_clk_ctrl | with BUS_ADDR at STATUS, BUS_RDATA changes only at CLK_CTRL's rising edges through lock, a REF stop and its return (R32) |
| lol_at_chain_end (top, bottom) | the ring drifts one cell a lock window while locked: LOL at the chain's end with LOCK held until then, relock in the next code; it fails when the chain-end detection is tied off (R32) |

## Results

Run: `signoff sim signoff/sielto.toml logic --corner tt` on commit 496a67b (the RTL of e194a02): 87
tests (43 on Icarus, 43 on Verilator, the Yosys check), 0 failures, in 103 s of wall time and 99 s
of CPU (the bench's running time: Yosys and Icarus done at 29 s, Verilator at 98 s). Yosys maps
sielto_logic to 3,681 generic cells (3,454 before the R32 repairs) with no latch, and no net is
named as a port but for case (before: lock, lol, fail, rst_n).

The R32 cases, on the RTL before the repairs (`python3 benches/logic.py` on a copy of commit
5d7ed11, which has the tests and the RTL of 6e86116: 20 failures of 85, the same ten cases on
Icarus and Verilator; `ref_lost_while_locked_drained`, added in 496a67b, on a copy of 5d7ed11's
RTL alone) and after them (the run above); each line is the same on both simulators.

| Case | Before (6e86116's RTL) | After (496a67b) |
|---|---|---|
| tracking_timeout_fails | no FAIL in 4,872 cycles: 4,636 cycles in tracking, no LOCK, LOL or FAIL | three tries of 1,025 tracking cycles each, FAIL at cycle 3,438, no LOCK or LOL |
| no_landing_fails, 3 corners × 2 cases | FAIL after three tries, each trying two codes | FAIL after one search of two codes, at cycle 162 |
| ref_lost_before_lock | LOL and LOL_SEEN on REF's return | no LOL; LOCK after REF's return |
| ref_lost_while_locked_drained | LOL while the reference was lost | no LOL; relock from the held code |
| holdover_relock_outside_window | relocked at cell 19.6 and kept, no band search | no LOCK at 19.6; band search: code 3, cell 10, LOCK 793 cycles after REF's return |
| status_changes_on_clk_ctrl | STATUS.LOCK fell at a CLK_WD edge while CLK_CTRL was stopped | 5 (Icarus) and 4 (Verilator) changes, each at a CLK_CTRL rising edge |
| lol_at_chain_end, top and bottom | passes | LOL at cell 23.36 and 0.51, LOCK held until then; relock in code 3 and 1 |

The chain-end detection tied off in a copy (`assign at_end = 1'b0;` in `sielto_lockdet`, `python3
benches/logic.py`): on commit 496a67b, 4 failures of 87, `lol_at_chain_end` at both ends on both
simulators ("no LOL: the chain rests at 24.0 with LOCK 1", and at 0.0). On commit 5d7ed11 it gave 22
failures of 85: the two chain-end cases and nine of the ten repair cases on each simulator
(`ref_lost_before_lock` passed, its LOL having come from the chain end); every test from before R32
passed with it, `no_landing_fails` apart, whose expectation R32 changed. With the lock detector's
REFLOST input ignored in a copy of 496a67b, `ref_lost_while_locked_drained` fails on both
simulators. The planted fault `tests/faults/band_wrong_way.patch` applies to commit 496a67b and its
copy gives 26 failures of 87.

Acquisition on the stand-in, as logged by `acquire_every_corner_ratio` in the run above (Icarus
and Verilator agree): codes tried, cell landed, cells moved in calibration (none ran out at
CAL_RCT), the taps from the table, and the CLK_CTRL cycle of LOCK from reset.

| Corner | N | Codes | Cell | Moved | CPT | RCT | LOCK at cycle |
|---|---|---|---|---|---|---|---|
| tt | 4 | 1, 0 | 14 | 17 | 1 | 10 | 459 |
| tt | 5 | 1 | 11 | 17 | 3 | 12 | 386 |
| tt | 6 | 2, 1 | 17 | 17 | 2 | 10 | 459 |
| tt | 7 | 2 | 11 | 17 | 5 | 10 | 386 |
| tt | 8 | 2 | 15 | 17 | 4 | 9 | 382 |
| ss_hot | 4 | 1 | 9 | 16 | 2 | 10 | 386 |
| ss_hot | 5 | 1 | 17 | 16 | 5 | 10 | 386 |
| ss_hot | 6 | 2 | 12 | 16 | 4 | 8 | 386 |
| ss_hot | 7 | 2 | 18 | 16 | 7 | 7 | 386 |
| ss_hot | 8 | 2, 3 | 14 | 16 | 7 | 6 | 455 |
| ff_cold | 4 | 1, 0 | 7 | 19 | 0 | 11 | 459 |
| ff_cold | 5 | 1, 0 | 13 | 19 | 0 | 13 | 459 |
| ff_cold | 6 | 2, 1 | 9 | 19 | 0 | 12 | 459 |
| ff_cold | 7 | 2, 1 | 13 | 19 | 1 | 13 | 459 |
| ff_cold | 8 | 2 | 6 | 19 | 0 | 11 | 382 |

At ss_hot N = 7 the landing reads cell 18 and at ff_cold N = 8 cell 6, on the landing window's
edges; the search's rule keeps them (docs/failures/logic-band-edge-dither.md).

![Acquisition at tt, N = 8](img/logic_acquire_tt.png)

`docs/img/logic_acquire_tt.png` is the bench's plot from the run above: the preset mid-chain, the
search in code 2 landing at cell 15, the calibration from cell 2 (held, pumped 32 reference
cycles, held), the landing preset, and LOCK after four quiet windows.

The landing between two codes and the registered LOCK gate, run as `signoff sim
signoff/sielto.toml logic --out build/logic` on commit f70b876 (the RTL of 549e50d): 123 tests (61
on Icarus, 61 on Verilator, the Yosys check), 0 failures, in each of its three corner runs, the tt
run's Icarus done at 16 s and Verilator at 38 s. Yosys maps sielto_logic to 3,640 generic cells
(3,544 on commit 9be5a12, before the change) with no latch. The cases of
`gap_lands_nearer_code` give the same codes and cycles at all three corners and on both
simulators, and every `no_landing_fails` case FAILs after codes 2 and 3 at cycle 162.

| Case | Codes tried | Landed | LOCK or FAIL at cycle |
|---|---|---|---|
| N = 5, code 1 at 19.6, code 2 at 5.0 | 1, 2 | code 2, cell 5 | LOCK 457 |
| N = 5, code 1 at 19.4, code 2 at 4.2 | 1, 2, 1 | code 1, cell 19 | LOCK 530 |
| N = 8, code 2 at 19.6, code 3 at 5.0 | 2, 3 | code 3, cell 5 | LOCK 453 |
| N = 8, code 2 at 19.4, code 3 at 4.2 | 2, 3, 2 | code 2, cell 19 | LOCK 526 |
| N = 8, code 2 at 23, code 3 at 20 | 2, 3 | code 3, cell 20 | LOCK 453 |
| N = 8, code 2 at 23, code 3 at 21 | 2, 3 | none | FAIL 162 |

The planted fault `tests/faults/band_wrong_way.patch`, regenerated for this file, applies to
commit f70b876, and its copy gives 74 failures of 123 (37 on each simulator, `python3
benches/logic.py`).

The logic's earlier runs and their misses are in the failure notes: `logic-holdover-drain.md`,
`logic-lol-on-ref-return.md`, `logic-band-edge-dither.md` and the R32 notes
(`logic-tracking-without-timeout.md`, `logic-band-failure-retried.md`,
`logic-lol-before-first-lock.md`, `logic-relock-outside-window-kept.md`,
`logic-status-lock-unsynchronised.md`, `logic-chain-end-lol-untested.md`).
