# Sielto: the logic's OpenROAD flow

The logic (`rtl/`, top `sielto_logic`) goes through the kit's stock OpenROAD flow (ORFS in
`$FLOW_HOME`, platform sky130hd) from synthesis to the final GDS, driven by `flow/Makefile` with
the project's `flow/config.mk` and `flow/constraint.sdc`; no ORFS file is copied. Bench `flow`
(`python3 benches/flow.py`, `make flow`, and bench `flow` of `signoff/sielto.toml`) runs the
whole flow afresh in its own folder on 2 cores and then judges the routed layout with the kit's
own checks, one tool at a time. It times setup and hold at five Liberty views, prints each view's
slack, and gives the worst of each as the figures of rows flow_setup and flow_hold, beside those
of flow_drc, flow_lvs and flow_antenna and the logic's area and power for the datasheet. A step
that cannot run, or a log or report that does not hold its figure, ends the bench with a
non-zero exit; no figure stands for a check that did not run. The bench first runs its own
parser tests (`benches/test_flow.py`: known answers, both orders of the worst-view pick, and
garbled or missing reports, which must fail).

## Flow settings

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs setup at one corner and hold at another only with both loaded |
| SLOW_LIB_FILES | sky130_fd_sc_hd ss, 1.60 V, −40 °C | the kit's slowest hd view at the supply below the 1.71 V floor: at 1.60 V the cells show temperature inversion, so the cold ss view is slower than the hot one |
| FAST_LIB_FILES | sky130_fd_sc_hd ff, 1.95 V, −40 °C | the kit's fastest hd view; its nearest supply above the 1.89 V ceiling |
| Synthesis | Yosys with read_slang | the project's SystemVerilog as the logic bench reads it |
| SYNTH_MEMORY_MAX_BITS | 65536 | the trim tables are case ROMs that map to gates |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.40 | a square core with room for the tree, repair and met1 pin access |
| FASTROUTE_TCL | `flow/fastroute.tcl`: met1 derated 0.7, other layers 0.2 as the kit's | global route leaves met1 to the pins' pads and sends long wires to met3; the detailed router starts with fewer shorts |
| POST_GLOBAL_ROUTE_TCL | `flow/antenna_margin.tcl`: diodes at a 10 % antenna-ratio margin | a net close to the limit gets its diode before detailed routing, not in a second routing pass |
| POST_FINAL_REPORT_TCL | `flow/pin_metal.tcl`: 6_final.def written again from 6_final.odb with each signal port's shape as drawn metal | the stream writer puts a port on the pin datatype alone, so a route that meets a port within a via's reach leaves a met3 stub under its minimum area (m3.6 on RATIO[1], flow bench on commit 549e50d); the DEF feeds only the GDS, and the odb, SPEF and LVS netlist stay as ORFS writes them |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.2 ns | repair ends with margin over sign-off's single-view timing |
| BUFFER_PORTS_ARGS | buf_4 | ORFS's default port buffer is a delay cell |
| NUM_CORES, TMPDIR | 2, a short system folder | fixed; nothing is seeded by time; Yosys's abc hangs under a long TMPDIR |

## Timing views

The kit has no sky130_fd_sc_hd Liberty at 125 °C or at 1.71 and 1.89 V. We time the routed
layout at the five views that bracket the specification's corners, one view an OpenSTA run:

| View | Liberty | Role |
|---|---|---|
| tt 1.80 V 25 °C | `sky130_fd_sc_hd__tt_025C_1v80` | typical; power |
| ss 1.60 V 100 °C | `sky130_fd_sc_hd__ss_100C_1v60` | slow, hot |
| ss 1.60 V −40 °C | `sky130_fd_sc_hd__ss_n40C_1v60` | slow, cold; the flow's slow corner |
| ff 1.95 V −40 °C | `sky130_fd_sc_hd__ff_n40C_1v95` | fast, cold; the flow's fast corner |
| ff 1.95 V 100 °C | `sky130_fd_sc_hd__ff_100C_1v95` | fast, hot |

The ss views sit 110 mV below the supply floor and the ff views 60 mV above the ceiling, which is
more pessimistic than the specification's corners in voltage and less in temperature (100 °C
against 125 °C).

## Constraints

`flow/constraint.sdc` sets the clocks from the architecture and budgets every port by where its
signal comes from or goes to. Cells and nets are derated by 5 % early and late.

| Ports | Clock | Budget | Reason |
|---|---|---|---|
| CLK_CTRL | 40 ns | | REF / 4 |
| CLK_WD | 5 ns | | FB / 4 at 800 MHz |
| BUS_ADDR, BUS_WDATA, BUS_WE | CLK_CTRL | input 20 ns max, 1 ns min | the host's flops on CLK_CTRL |
| BUS_RDATA | CLK_CTRL | output 10 ns | read data, combinational from BUS_ADDR |
| INIT, PRE, BAND, CPT, RCT, RATIO, FUP, LOL, FAIL | CLK_CTRL | output 20 ns | levels to the analog side and flags, settled in half a cycle |
| HOLD, LOCK, REFLOST | CLK_WD | output 2 ns | the watchdog acts within one CLK_WD cycle |
| A<23:0>, RST_N | none | 5 ns max delay, no hold | asynchronous, into two-flop synchronisers |
| CLK_CTRL to CLK_WD and back | | 5 ns max delay, no hold | the Johnson count and REFLOST, synchronised |
| CLK_WD to BUS_RDATA | | 15 ns max delay (5 ns after the output delay) | no path since STATUS.LOCK reads synchronised terms; kept until the next flow change |

Clock uncertainty is 0.1 ns for setup and 0.05 ns for hold; inputs are driven by a buf_2 (the
clocks by a kit flop, as in refdiv4) and every output carries 20 fF.

## How each figure is made

| Figure | Tool and input |
|---|---|
| setup_slack_ns_VIEW, hold_slack_ns_VIEW | OpenROAD's timer (`flow/slack.tcl`) on `6_final.odb` with one view's Liberty alone, the committed SDC, propagated clocks and the flow's OpenRCX SPEF; worst max and min slack of the session |
| setup_slack_ns, hold_slack_ns | the least of the five views' figures (rows flow_setup and flow_hold) |
| drc_violations | KLayout, the kit's `sky130A_mr.drc` deck on `6_final.gds` with front end, back end and grid checks; the count of items in its report |
| lvs_errors | Magic (kit magicrc) extracts `6_final.gds`; Netgen compares it with the flow's powered netlist written from `6_final.odb`, on the kit's cell netlists and `sky130A_setup.tcl`; mismatched devices, nets, pins and properties |
| antenna_violations | OpenROAD's `check_antennas` on `6_final.odb` |
| area_um2, cell_area_um2 | the die, and the core cells without fill and taps |
| power_mw | OpenROAD at tt (1.80 V, 25 °C) on the same layout and SPEF: clocks at their SDC frequencies (CLK_WD at 200 MHz), every other net toggling on a tenth of the CLK_CTRL cycles |

ORFS's own `make lvs` fails as installed, so LVS goes through Magic and Netgen. The powered
netlist renames the internal nets `lock` and `rst_n` to `lock_int` and `rst_n_int`: Netgen reads
the kit's cell netlists without case, and they would join the ports LOCK and RST_N
(docs/failures/flow-lvs-case-merged-nets.md). One SPEF, from the platform's nominal extraction
rules, serves every view.

## Results

Final run: `signoff sim signoff/sielto.toml flow --corner tt --out build/flowrun` on commit
c112d4b, 2 cores, with the machine at a load of 7 to 9 on 8 cores: 1257 s of wall time and
2006 s of CPU for the bench (ORFS 1106 s, CPU 1845 s, of which global route 206 s and detailed
route 732 s; KLayout's DRC 86 s; Magic 32 s; Netgen 6 s; each timing, antenna and power run 2 to
5 s). From c112d4b to 9be5a12 the commits changed the trim package's tables and no other RTL or
flow file, and the flow was not run on them.

| View | Setup slack | Hold slack |
|---|---|---|
| tt 1.80 V 25 °C | 1.701 ns | 0.146 ns |
| ss 1.60 V 100 °C | 0.303 ns | 0.270 ns |
| ss 1.60 V −40 °C | 0.054 ns | 0.139 ns |
| ff 1.95 V −40 °C | 2.119 ns | 0.090 ns |
| ff 1.95 V 100 °C | 2.093 ns | 0.116 ns |

| Row | Figure | Limit | c112d4b | Where |
|---|---|---|---|---|
| flow_setup | setup_slack_ns | ≥ 0 ns | 0.054 ns, met | sequencer state register through `lock_ctrl_n` to LOCK, under the 5 ns CLK_CTRL-to-CLK_WD bound, ss −40 °C |
| flow_hold | hold_slack_ns | ≥ 0 ns | 0.090 ns, met | removal of the sequencer's `hold` register after the CLK_CTRL reset synchroniser, ff −40 °C |
| flow_drc | drc_violations | ≤ 0 | 0, met | 236 rule categories of the deck, none with an item |
| flow_lvs | lvs_errors | ≤ 0 | 0, met | "Circuits match uniquely", 3,212 devices each side |
| flow_antenna | antenna_violations | ≤ 0 | 0, met | 0 nets, 0 pins |

Setup is worst at the cold ss view, as temperature inversion predicts, and hold at the cold ff
view. The watchdog's ports now leave their register through one gate: `reflost` to LOCK keeps
0.542 ns and `ref_ok` to HOLD 0.279 ns at ss −40 °C (failure note "Flow: LOCK and HOLD miss
their CLK_WD budget at the cold ss view"). The least slack is on LOCK's other input, the
CLK_CTRL terms: the kept net `lock_ctrl_n` is an or3_1 of 0.99 ns at that view, which repair
has not upsized in any of the three runs.

### After the band search's gap landing

The band search's landing between two codes (commit e17295d) changed the netlist, and the flow
bench (`signoff sim signoff/sielto.toml flow --out build/flow`, 2 cores) then missed two rows. The
LOCK port's CLK_CTRL terms, which had kept 0.054 ns on c112d4b, ran from the sequencer's state
register through its S_TRACK decode, and repair could not close them. Commit 549e50d makes that
gate a register, so LOCK is two gates from flops on either clock, and commit f70b876 draws the
ports in the GDS (Flow settings, POST_FINAL_REPORT_TCL).

| Run, commit | Setup slack, tt / ss 100 / ss −40 / ff −40 / ff 100 | Hold slack, same views | DRC | LVS, antennas | Die, cells | Bench wall, CPU |
|---|---|---|---|---|---|---|
| e17295d | 1.525 / 0.126 / **−0.435** / 2.047 / 2.040 ns | 0.264 / 0.589 / 0.592 / 0.145 / 0.159 ns | 0 | 0, 0 | 85,355 µm², 27,476 µm² | 642 s, 1068 s |
| 549e50d | 1.736 / 0.585 / 0.320 / 2.134 / 2.115 ns | 0.225 / 0.441 / 0.391 / 0.122 / 0.136 ns | **1** (m3.6) | 0, 0 | 84,326 µm², 27,583 µm² | 587 s, 1005 s |
| f70b876 | 1.736 / 0.585 / 0.320 / 2.134 / 2.115 ns | 0.225 / 0.441 / 0.391 / 0.122 / 0.136 ns | 0 | 0, 0 | 84,326 µm², 27,583 µm² | 643 s, 1091 s |

On e17295d LOCK's CLK_CTRL path took 3.435 ns against 3 ns at ss −40 °C (state flop, nor4bb_1,
a placement buffer, nand2, or2, nor2, port buffer). On f70b876 it keeps 1.490 ns, and the least
setup slack is `ref_ok` to HOLD on CLK_WD, 0.320 ns at ss −40 °C; the least hold slack is at the
cold ff view. LVS matches 3,238 devices on each side. The layout of 549e50d and f70b876 is the
same but for the ports' drawn metal: RATIO[1]'s met3 was 0.185 µm² and is 0.305 µm². Against
c112d4b the die is 2.1 % larger (84,326 against 82,613 µm²) and the cells 1.5 % (27,583 against
27,179 µm²). Power at tt is 1.19 mW. ORFS took 568 s of wall time and 1010 s of CPU on f70b876.

## Routing cost

Each try is one run of the bench as above, on the commit named. The CI run of 1c716f4 is the
starting point, with the logic before its LOCK repair; every later try has the repair.

| Try, commit | Settings | Die | ORFS wall, CPU | Global route, detailed route | DRT violations by iteration | Setup slack, tt / ss 100 / ss −40 / ff −40 / ff 100 | Hold slack, same views |
|---|---|---|---|---|---|---|---|
| CI, 1c716f4 | util 40 %, density 0.55, all layers 0.2 | 62,703 µm² | 2136 s, 3192 s | 310 s, 1579 s | 2737, 1908, 1828, 200, 99, 0; antenna pass 114, 28, 34, 0 | 1.454 / 0.103 / **−0.186** / 1.953 / 1.952 ns | 0.248 / 0.490 / 0.457 / 0.143 / 0.156 ns |
| 1, 9c8640b | util 30 %, density 0.40, met1 0.4 | 82,613 µm² | 1844 s, 3067 s | 250 s, 1411 s | 1847, 1326, 1182, 122, 7, 4, 4, 0; antenna pass 19, 0 | 1.710 / 0.360 / 0.108 / 2.107 / 2.088 ns | 0.267 / 0.601 / 0.452 / 0.147 / 0.161 ns |
| 2, b8d6398 | as 1, met1 0.6, setup margin 0.2 ns | 82,613 µm² | 1189 s, 2042 s | 190 s, 825 s | 1219, 542, 547, 53, 0; antenna pass 24, 4, 0 | 1.704 / 0.386 / 0.130 / 2.102 / 2.084 ns | 0.266 / 0.599 / 0.499 / 0.147 / 0.160 ns |
| 3, c112d4b | as 2, met1 0.7, diodes at a 10 % margin after global route | 82,613 µm² | 1106 s, 1845 s | 206 s, 732 s | 1147, 553, 396, 32, 0; no antenna pass | 1.701 / 0.303 / 0.054 / 2.119 / 2.093 ns | 0.146 / 0.270 / 0.139 / 0.090 / 0.116 ns |

The bench as a whole took 2267 s (CPU 3334 s) in CI on 1c716f4, and 2011 s (3246 s), 1366 s
(2224 s) and 1257 s (2006 s) on tries 1 to 3. Derating met1 cut the first pass's met1 shorts from
1802 to 461 and halved the time of each routing iteration; the antenna margin removed the second
routing pass. Pin access is a fixed cost: about 2.6 to 3.5 minutes of wall time each time global
or detailed route starts (1c716f4 and tries 1 and 2 ran it three times, try 3 twice). Try 3 keeps less
slack than try 2, 0.054 against 0.130 ns of setup and 0.090 against 0.147 ns of hold; all five
rows are met in both. Each try is one run, so what of that difference is noise was not measured. No try reached 15 minutes of ORFS: half the CPU of try 3 is 15.4 minutes,
and the machine was shared (failure note "Flow: detailed routing takes most of the bench on
met1 shorts").

For the datasheet (run of c112d4b):

| Figure | Value |
|---|---|
| Die | 287.4 × 287.4 µm, 82,613 µm² (area_um2) |
| Cells | 27,179 µm² without fill and taps (cell_area_um2) |
| Power at tt | 1.19 mW (power_mw): registers 0.47, clock trees 0.50, other logic 0.22 mW |

The power figure holds the clocks at their SDC frequencies, CLK_WD at 200 MHz as at 800 MHz out,
and every other net toggling on a tenth of the CLK_CTRL cycles (2.5 transitions per µs). In this
OpenSTA `set_power_activity -activity` counts against the fastest clock even when it is told
CLK_CTRL, so the bench sets the density itself. It is an estimate, not a simulation of the
sequencer's real activity, which sits still once the loop tracks.

![The logic's final layout](img/logic_layout.png)

`docs/img/logic_layout.png` is the final GDS of the run of c112d4b, drawn by
`tools/layout_png.py` and reduced to 420 pixels and 16 colours by the bench.

## Misses and open points

- Setup keeps 0.054 ns at ss −40 °C on the final run, on the CLK_CTRL side of LOCK (the or3_1
  that drives the kept net `lock_ctrl_n`). Repair does not upsize it at a 0.2 ns margin; try 2
  kept 0.130 ns on the same path.
- The bench took 1257 s of wall time and 2006 s of CPU on 2 cores with the machine at a load of
  7 to 9: ORFS 1106 s, against the 15 minutes aimed at. Its time alone was not measured; pin
  access, about 3 minutes a start, runs twice. `minutes = 60` and the flow's 50-minute time-out
  leave room for CI's load, where 1c716f4's flow took 2267 s.
- The ss views are at 100 °C and −40 °C, not 125 °C: the kit has no hotter hd Liberty, and their
  1.60 V covers the supply floor with 110 mV to spare.
- One SPEF from the platform's nominal OpenRCX rules serves every view; sign-off's own timing
  (minimum and maximum RC) has not been run on this block, since the logic has no configuration
  of kind block.
- Port budgets count from the ideal clock edge: the clock trees' 0.88 ns of latency at the cold
  ss view falls inside them.
- The 2 ns budget of HOLD, LOCK and REFLOST after CLK_WD and the 20 ns of the codes are the
  project's choice: the specification sets no port timing.
- STATUS.LOCK now reads synchronised terms, so the SDC's 15 ns bound from CLK_WD to BUS_RDATA
  covers no path ("No paths found" on the layout of 805a91d, not looked at since); it stays.
- The powered netlist's renaming of case-only names finds none on the final logic (its nets are
  `rst_ctrl_n` and `detector_lock`); the step stays for any later net.
- `ref_ok` is the inverse of `reflost` by construction (set and cleared on the same conditions,
  reset to the opposite value); the logic bench exercises both through REF's loss and return, and
  no formal check of the pair was run.
- Not run: a gate-level simulation or an equivalence check of the final netlist against the RTL,
  and ORFS's IR-drop figures (reported by the flow, not judged).
