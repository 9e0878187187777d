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
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | a square core with room for the tree and repair |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns each | repair ends with margin over sign-off's single-view timing |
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

Final run: `signoff sim signoff/sielto.toml flow --corner tt --out build/flowsim` on commit
805a91d (the logic's final RTL, merged from branch logic at 34d3cc2), 2 cores, with the machine
at a load of 12 to 16 on 8 cores: 3234 s of wall time and 3891 s of CPU for the bench (ORFS
3067 s, CPU 3733 s, of which detailed routing 2010 s; KLayout's DRC 92 s; Magic 37 s; Netgen
5 s; each timing, antenna and power run 3 to 7 s). The earlier run timed the same flow on
the RTL before that merge: `make -C flow all` on the tree of commit fd9df0b (ORFS 3580 s of
wall time, 4040 s of CPU, at the same load) and then the bench's checks on its result.

| View | Setup slack, 805a91d | Hold slack, 805a91d | Setup slack, fd9df0b | Hold slack, fd9df0b |
|---|---|---|---|---|
| tt 1.80 V 25 °C | 1.454 ns | 0.247 ns | 1.623 ns | 0.233 ns |
| ss 1.60 V 100 °C | 0.103 ns | 0.490 ns | 0.505 ns | 0.462 ns |
| ss 1.60 V −40 °C | **−0.186 ns** | 0.457 ns | 0.254 ns | 0.415 ns |
| ff 1.95 V −40 °C | 1.953 ns | 0.143 ns | 2.054 ns | 0.135 ns |
| ff 1.95 V 100 °C | 1.952 ns | 0.156 ns | 2.042 ns | 0.148 ns |

| Row | Figure | Limit | 805a91d | fd9df0b | Where (805a91d) |
|---|---|---|---|---|---|
| flow_setup | setup_slack_ns | ≥ 0 ns | −0.186 ns, missed | 0.254 ns | watchdog `reflost` to LOCK at ss −40 °C (−0.139 ns to HOLD) |
| flow_hold | hold_slack_ns | ≥ 0 ns | 0.143 ns, met | 0.135 ns | chain code synchroniser, `u_a` first to second stage (bit 8), ff −40 °C |
| flow_drc | drc_violations | ≤ 0 | 0, met | 0 | 236 rule categories of the deck, none with an item |
| flow_lvs | lvs_errors | ≤ 0 | 0, met | 0 | "Circuits match uniquely", 3,246 devices each side |
| flow_antenna | antenna_violations | ≤ 0 | 0, met | 0 | 0 nets, 0 pins |

Setup is worst at the cold ss view in both runs, as temperature inversion predicts, and hold at
the cold ff view. On the final logic the LOCK output is a nor4b_2 of `reflost` and the lock
terms, 0.78 ns at ss −40 °C, after 0.88 ns of clock latency and 0.93 ns of clock to Q, against
a 2.9 ns port budget (docs/failures/flow-lock-port-cold-ss.md). The flow's own repair saw the
miss and did not close it (worst slack −0.24 ns after the clock tree, −0.19 ns at the finish).

For the datasheet (run of 805a91d):

| Figure | Value |
|---|---|
| Die | 250.4 × 250.4 µm, 62,703 µm² (area_um2) |
| Cells | 26,857 µm² without fill and taps (cell_area_um2) |
| Power at tt | 1.18 mW (power_mw): registers 0.46, clock trees 0.51, other logic 0.21 mW |

The power figure holds the clocks at their SDC frequencies, CLK_WD at 200 MHz as at 800 MHz out,
and every other net toggling on a tenth of the CLK_CTRL cycles (2.5 transitions per µs). In this
OpenSTA `set_power_activity -activity` counts against the fastest clock even when it is told
CLK_CTRL, so the bench sets the density itself. It is an estimate, not a simulation of the
sequencer's real activity, which sits still once the loop tracks.

![The logic's final layout](img/logic_layout.png)

`docs/img/logic_layout.png` is the final GDS of the run of 805a91d, drawn by
`tools/layout_png.py` and reduced to 420 pixels and 16 colours by the bench.

## Misses and open points

- flow_setup is missed on the final logic by 0.186 ns at ss −40 °C 1.60 V, on the LOCK and
  HOLD ports (docs/failures/flow-lock-port-cold-ss.md). The fix is not run yet.
- The bench takes about 54 minutes of wall time and 65 minutes of CPU on 2 cores with the machine
  loaded, against 20 minutes alone; detailed routing is two thirds of it, with about
  2,800 violations in its first pass (met1 shorts, 1,840 of them). `minutes = 80` and the flow's
  70-minute time-out follow the loaded runs. Its time alone was not measured on this commit.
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
  covers no path ("No paths found" on the layout of 805a91d); it stays until the next flow run.
- The powered netlist's renaming of case-only names finds none on the final logic (its nets are
  `rst_ctrl_n` and `detector_lock`); the step stays for any later net.
- Not run: a gate-level simulation or an equivalence check of the final netlist against the RTL,
  and ORFS's IR-drop figures (reported by the flow, not judged).
