# PFD layout

The phase-frequency detector (`pfd`, the circuit in xschem/src/pfd.spice) drawn in Magic by
`layout/pfd.tcl`, run by `make layouts`. Each transistor is one finger from Magic's sky130 device
generator; placement and wiring are written out in the script. The plot is made by
`tools/layout_png.py` (KLayout's Python module) from build/layout/pfd.gds.

![PFD layout](img/pfd_layout.png)

## Floorplan

- One row of 144 columns, one transistor a column: n devices below, p devices above, in the order
  of the device table: XB's NOR and the REF dummy, UP and UPB drivers, REF flop, UP gating, the
  reset AOI, DN gating, FB flop (mirrored), DN and DNB drivers, DKB's NOR, slip flop.
- The UP side and the DN side are mirror images about the AOI, and the AOI's two series stacks
  are mirrored (QU on top in one, QD in the other), so that QU and QD, UPI and DNI carry equal
  wire: 15.4 and 15.5 fF, 16.3 and 16.9 fF.
- Each terminal drops on metal2 from a pad at its row's inner edge to its net's metal3 track, or
  to a metal1 rail. Ten tracks at 1.2 um pitch run over both rows; nets that do not overlap share a
  track. RSTB has a track of its own midway between the rows, with QU and SQD, QD and SQU, UPI and
  QBD, DNI and QBU, REF and FB on mirrored tracks either side of it.
- VSS rail with substrate taps at the bottom, VDDD rail with well taps at the top, one n-well over
  the p row.

| Figure | Value |
|---|---|
| Size | 204.7 um x 18.4 um |
| Area (signoff, pfd.area_um2) | 3766.5 um² |
| Wiring capacitance (pfd.wiring_fF) | 621 fF; RSTB 31.1 fF, QU 15.4 fF, QD 15.5 fF |
| Transistors | 144 |

## Ports

All labelled in the top cell.

| Port | Direction | Layer | Function |
|---|---|---|---|
| REF | in | metal3 | reference edge, sets UP |
| FB | in | metal3 | divided feedback edge, sets DN; clocks the slip flop |
| INIT | in | metal3 | holds both flops clear, UP and DN low |
| HOLD | in | metal3 | as INIT (holdover) |
| FUP | in | metal3 | forces UP high and DN low |
| LOCK | in | metal3 | lets the slip flop end DN one FB period after REF stops |
| UP, UPB | out | metal3 | pump's UP switch pair |
| DN, DNB | out | metal3 | pump's DN switch pair |
| VDDD | supply | metal1 | 1.8 V |
| VSS | ground | metal1 | ground and substrate |

## Results

Commit 1fcf6e4 (the sizes and layout of this note; later commits change docs and comments only).
`signoff run signoff/pfd.toml` ends OPEN once the PFD's pending row (the loads are not drawn) is on
the pending list:

| Check | Result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | clean |
| LVS (Magic extraction, netgen) | matched |
| Capacitance extraction (pex) | done, 621 fF |
| Fault `reset_gate_on_qd` (a reset gate typed onto the QD track) | caught by LVS |
| Row overlap on the extracted PFD, loads from schematics | met at tt, ss_hot, ff_cold |
| Row overlap, whole | open: the pump and refcur are not drawn |

Row `pfd.overlap_ps` (80 to 200 ps), bench `pfd`: the PFD driven by REF and FB through
sky130_fd_sc_hd__inv_2, loaded by the pump (cp, middle tap) and refcur, REF and FB rising
together; the third pair is measured. Narrower and wider of UP's and DN's widths, ps:

| Netlist | tt | ss_hot | ff_cold |
|---|---|---|---|
| Extracted PFD and pump, refcur from its schematic (the configuration as committed) | 153.6 to 163.9 | 185.0 to 201.1 | 48.6 to 96.6 |
| Extracted PFD, loads from their schematics | 158.9 to 162.0 | 193.3 to 197.1 | 86.1 to 86.4 |
| Schematic, no wire (`--schematic`) | 102.1 to 127.2 | 129.6 to 159.6 | 62.1 to 88.3 |

The first line is `signoff run signoff/pfd.toml` in the CI run of commit 7123c6c, both blocks
drawn: with the pump's extracted netlist as load the row misses at ff_cold,
DN 48 ps narrower than UP, and by 1 ps at ss_hot (`docs/failures/pfd-drawn-ff-cold-race.md`);
it is pending. The lines below were run on the PFD branch alone. With the pump from its schematic
the row was met with little margin: 2.9 ps under the limit at ss_hot and 6.1 ps
over it at ff_cold. UPB's and DNB's low pulses, read the same way (not judged), are 136.7 to 148.8,
158.7 to 178.0 and 79.8 to 82.2 ps at tt, ss_hot and ff_cold. The sizes were set on the extracted netlist; the bare schematic has no wire,
so its pulses are shorter (it would miss the row at ff_cold, 62.1 ps) and UP is 25 to 30 ps
narrower than DN there (REF's dummy load stands in for FB's longer wire). On the extracted netlist
UP and DN differ by 3.1, 3.8 and 0.2 ps at tt, ss_hot and ff_cold. Every sizing attempt is in the failure note on the drawn overlap.

Sizes changed from main (a25ba5d): the reset loop, the output gating, the UPB and DNB paths, REF's
dummy and the slip path:

| Devices | Old W (um) | New W (um) | Why |
|---|---|---|---|
| XMU20, XMU27, XMD20, XMD27 | 2 | 8 | SQ and QB rise fast on RSTB |
| XMU21, XMU22, XMD21, XMD22 | 1.6 | 4.5 | Q falls fast through its wire |
| XMU23, XMD23 | 1.2 | 6 | Q swings fully before the reset |
| XMR1, XMR2 | 4 | 6 | one of two mirrored stacks |
| XMR9, XMR10 (new) | | 6 | the mirrored stack: QD on top |
| XMG7, XMG8, XMG9, XMG13, XMG14, XMG15 | 1 | 3 | OAI pulls UPI, DNI to the rail |
| XMG10, XMG11, XMG16, XMG17 | 2 | 5.35 | OAI raises UPI, DNI: the pulse's end |
| XMG12, XMG18 | 1 | 2 | UPI, DNI rise when XB, DKB fall |
| XMG3, XMG4, XMG5, XMG20 | 0.42 | 1 | XB, DKB fall through their wires |
| XMS7, XMS8, XMS11, XMS12, XMS17, XMS18 | 0.42 | 1 | slip flop's clock, master, slave on the drawn wires |
| XMS22, XMS23, XMS24 | 1 | 2 | SLIP rises through its wire |
| XMS33 | 0.42 | 0.85 | REF's dummy load equals FB's |
| XMS34 | 0.42 | 1.3 | as XMS33 |
| XMO8, XMO20 | 2 | 2.5 | UPB, DNB fall sooner: their low pulse survives |
| XMO11, XMO23 | 3 | 4 | as XMO8 |
| C1 to C5 | | removed | wire now extracted |

The new stack XMR9, XMR10 is the one change of topology: a second AOI pull-down in parallel with
the first, its inputs in the other order, so that neither QU nor QD alone sees the stack's top
(the one-stack AOI made UP 40 ps narrower than DN at ss_hot on the schematic). All lengths stay
0.15 um except the slip flop's XMS3, XMS4 (1 um, unchanged).

The slip flop keeps its behaviour on the extracted netlist: the pump group's `pfd_refstop` deck
(benches/meas_pump.py), run through signoff on the drawn PFD at 1fcf6e4, gives DN's high time from
the first FB edge without REF of 10.54, 10.67 and 10.44 ns at tt, ss_hot and ff_cold with LOCK high
(10.15 ns at ss_hot on main's schematic), DN's largest level after the stop under 4 mV, and with
LOCK low DN held until REF returns (40.2 ns). Before the slip path was widened, DN stopped 1.6 ns
after the FB edge at ss_hot, late for that deck's window.

The loop, step, pumpmm and jitter benches run on the extracted PFD and pump since the integration
(signoff/sielto.toml); their figures are in the README. The chain fixture's overlap is not rerun
with these sizes. UPB's and DNB's pulses were read with
a copy of the bench, not by the bench itself.
