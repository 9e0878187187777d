# Sielto: the logic, its ports and registers

The logic (`rtl/`, SystemVerilog, one module a file) starts the loop and watches it: it presets the
chain, searches the range code, calibrates the chain's cell time, sets the pump and chain taps from
the generated table (`rtl/sielto_trim_pkg.sv`, made by `model/trim.py`), tracks lock and loss of
lock, and holds the chain when the reference stops. It follows the architecture's logic paragraph
(Blocks and ports) and design-review findings R5, R6, R12, R13 and R21, and the second review's
case 3.

Everything runs on CLK_CTRL (REF / 4, 25 MHz) except the reference watchdog, which runs on CLK_WD
(FB / 4). RST_N is asserted asynchronously and released through a two-flop synchroniser on each
clock. A<23:0> reaches the logic through two-flop synchronisers; the position is the number of
ones in it.

## Modules

| Module | Role |
|---|---|
| `sielto_logic` | top: synchronisers, position count, the blocks below, output flags |
| `sielto_seq` | preset (INIT 8 cycles, PRE mid-chain), band search, calibration, trim, landing preset, track, holdover; reruns on reset, on writes to RATIO, BAND, CPT, RCT or CTRL.RESTART, and on LOL; FAIL after 3 failed tries in a row |
| `sielto_band` | per code: preset mid-chain 8 cycles, settle 64, read the rounded mean of the last 16 position reads: cells 6 to 18 done, above 18 code up, below 6 code down, no code revisited, fail when none lands; starts at code 2 for N ≥ 6, else code 1 |
| `sielto_cal` | preset at CAL_PRESET, HOLD while A is read, FUP for CAL_CYCLES reference cycles at CAL_RCT, HOLD, read the cells moved; when the chain reaches cell 24, again at CAL_RCT_SLOW (slow = 1); fails if it runs out there too |
| `sielto_lockdet` | 64-cycle windows: LOCK after 4 windows whose position spans at most 1 cell, off both ends; LOL at either end, or on a span of 3 cells in one window while locked |
| `sielto_refwatch` | on CLK_WD: a 3-bit Johnson count of CLK_CTRL, synchronised; 8 CLK_WD cycles with no change raise REFLOST, 8 changes clear it |
| `sielto_regs` | 8-bit registers on a 4-bit address |
| `sielto_sync` | two-flop synchroniser |

A try fails when the band search finds no code, the calibration runs out at both taps, or LOL
comes before the try's first LOCK. LOL after a LOCK reruns with the count of tries at zero. The
sequencer clears LOL when it restarts, and CTRL.RESTART or any other rerunning write clears FAIL.

The trim reads the table with the ratio (N − 4), the slow flag and cells moved of the
calibration, and the landed code and position of the band search (R21: they measure the ring's
speed). Then the chain is preset to the landed position and the loop tracks.

The watchdog acts on its own clock, since CLK_CTRL stops with REF: REFLOST raises HOLD and clears
LOCK at the outputs directly. The held code is the locked position as read eight CLK_CTRL cycles
earlier: CLK_CTRL stops with REF, and on its return the first reads show a chain that drained
until HOLD; the delay keeps them out until the sequencer has seen REFLOST. When CLK_CTRL runs again the sequencer sees REFLOST, waits in holdover
until it clears, and tracks again from the held code without a preset (a REF loss during
acquisition restarts from preset). The Johnson count repeats every six CLK_CTRL cycles (240 ns),
longer than the slowest CLK_WD period (4 × 8 / 282 MHz = 113 ns), so a running reference never
aliases into silence; eight silent cycles stay clear of the fastest CLK_WD (3.3 × CLK_CTRL at
N = 4 with the ring at its top).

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
| LOCK | out | 1 | locked; also to the PFD's LOCK, whose slip flop stops DN when REF is missing |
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
| 0x5 | STATUS | R, W1C | [0] LOCK, [1] LOL, [2] FAIL, [3] REFLOST, [4] RATIO_ERR (sticky, W1C), [5] LOL_SEEN (sticky, W1C), [6] SLOW |
| 0x6 | POSITION | R | [4:0] ones in A |
| 0x7 | DT | R | [4:0] cells moved in calibration, [7] SLOW (counted at CAL_RCT_SLOW) |
| 0x8 | TAPS | R | [3:0] CPT, [7:4] RCT in use |
| 0x9 | SEQ | R | [3:0] state, [5:4] BAND, [7:6] failed tries |
| 0xA | LANDING | R | [4:0] position read by the band search where it landed |

Sequencer states (SEQ[3:0]): 0 preset, 1 band search, 2 calibration, 3 trim, 4 landing preset,
5 track, 6 holdover, 7 fail, 8 waiting for the reference during acquisition.

## Verification

Bench `logic` (`python3 benches/logic.py`, `make logic`) runs every cocotb test of
`tests/test_logic.py` on Icarus and on Verilator, and a Yosys synthesis check (read_slang, no
latch, `check -assert`), and prints `failures` and `tests`. The analog side is `tests/standin.py`:
per CLK_CTRL cycle, the chain moves toward the landing position of N × 100 MHz on the model's VCO
curves of the corner (model/curves.py, from the blocks bench) at the held rate 4 T / dt(RCT), with
dt from the corner's figures; INIT presets it, HOLD freezes it, FUP pumps it up, and a stopped
reference drains it (FB alone keeps DN high) while LOCK is low; with LOCK high (the bench feeds
the logic's LOCK to it) it drains for one FB period at the ring's frequency and then holds, as the
PFD's slip flop does (docs/blocks.md, PFD). The trim table's expected entry is read through a
probe of the same package in `tests/sielto_tb.sv`, with inputs that the stand-in's own physics
gives (cells moved from dt, landing from the curves).

| Test | Shows |
|---|---|
| reset_outputs_known | every output known and at its reset value in reset, asynchronously, and for 400 cycles after (Icarus catches X) |
| acquire_every_corner_ratio (3 corners × 5 ratios) | band search by the rule, landing in cells 6 to 18 (R4, R5); calibration's cells moved; taps equal to the table entry (R6, R21); LOCK |
| calibration_over_tap_range (6 chain speeds) | cells moved, the retry at CAL_RCT_SLOW when the chain runs out, FAIL when it runs out twice (second review, case 3) |
| no_landing_fails (3 corners × gap, too slow) | no code revisited, FAIL after 3 tries, RESTART relocks (R5) |
| ratio_change_reruns, ratio_refused, band_override, tap_overrides, reset_mid_search, lol_recovery | R12 |
| ref_stop_and_return | REFLOST, LOCK cleared, HOLD, the chain held, relock on return (R13) |
| holdover_keeps_code | the chain loses at most one cell before HOLD, and relocks without a preset (R13) |

## Results

Run: `python3 benches/logic.py` of commit 7d3e466 (the stand-in with the PFD's slip flop): 73
tests (36 on Icarus, 36 on Verilator, the Yosys check), 0 failures; `holdover_keeps_code` loses
0.54 cell before HOLD (tt, RCT 9). Before the slip flop (`signoff sim signoff/sielto.toml logic
--corner tt` of commit 233355a, with the model branch's curves and trim package of its commit
cdc1760): 2 failures, both `holdover_keeps_code` (the chain drained 13.2 cells before HOLD, see
`docs/failures/logic-holdover-drain.md`). The planted fault tests/faults/band_wrong_way.patch,
applied to a copy of commit 7d3e466: 26 failures of 73.

With the figures recorded on commit ec79a76 and their table, the CI run of commit 274bc04 found 2
failures, `acquire_every_corner_ratio` at ss_hot and ratio 7 on both simulators: 700 MHz lands at
cell 18.40 of code 2 there, at the upper quarter's edge, and the band search's single read saw 19
with the chain's dither (docs/failures/logic-band-edge-dither.md). The band search now decides on
the rounded mean of its last 16 reads: `python3 benches/logic.py` on the commit that follows this
note's: 73 tests, 0 failures; the planted fault, regenerated against that file and applied to a
copy of it: 20 failures of 73.

Acquisition on the stand-in, as logged by `acquire_every_corner_ratio` in the run of commit
233355a (Icarus; Verilator gives the same): codes tried, cell landed, cells moved in calibration
(none ran out at CAL_RCT), the taps from the table, and the CLK_CTRL cycle of LOCK from reset.

| Corner | N | Codes | Cell | Moved | CPT | RCT | LOCK at cycle |
|---|---|---|---|---|---|---|---|
| tt | 4 | 1, 0 | 11 | 19 | 3 | 11 | 459 |
| tt | 5 | 1 | 8 | 19 | 3 | 11 | 386 |
| tt | 6 | 2, 1 | 14 | 19 | 6 | 10 | 459 |
| tt | 7 | 2 | 8 | 19 | 4 | 9 | 386 |
| tt | 8 | 2 | 13 | 19 | 7 | 8 | 382 |
| ss_hot | 4 | 1, 0 | 11 | 17 | 11 | 6 | 459 |
| ss_hot | 5 | 1 | 9 | 17 | 12 | 6 | 386 |
| ss_hot | 6 | 2, 1 | 16 | 17 | 15 | 4 | 459 |
| ss_hot | 7 | 2 | 10 | 17 | 14 | 4 | 386 |
| ss_hot | 8 | 2 | 17 | 17 | 15 | 1 | 382 |
| ff_cold | 4 | 1, 0 | 14 | 20 | 3 | 12 | 459 |
| ff_cold | 5 | 1 | 11 | 20 | 2 | 12 | 386 |
| ff_cold | 6 | 2, 1 | 15 | 20 | 3 | 12 | 459 |
| ff_cold | 7 | 2 | 9 | 20 | 1 | 12 | 386 |
| ff_cold | 8 | 2 | 13 | 20 | 3 | 12 | 382 |

At ss_hot the table asks for CPT 15, the top tap, at N = 6 and 8: the pump's range ends there.

![Acquisition at tt, N = 8](img/logic_acquire_tt.png)

`docs/img/logic_acquire_tt.png` is the bench's plot from that run: the preset mid-chain, the
search in code 2 landing at cell 13, the calibration from cell 2 (held, pumped 32 reference
cycles, held), the landing preset, and LOCK after four quiet windows.
