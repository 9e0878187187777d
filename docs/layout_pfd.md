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
  wire: 13.2 and 13.5 fF, 15.0 and 15.7 fF.
- Each terminal drops on metal2 from a pad at its row's inner edge to its net's metal3 track, or
  to a metal1 rail. Ten tracks at 1.2 um pitch run over both rows; nets that do not overlap share a
  track. RSTB has a track of its own midway between the rows, with QU and SQD, QD and SQU, UPI and
  QBD, DNI and QBU on the tracks either side of it.
- VSS rail with substrate taps at the bottom, VDDD rail with well taps at the top, one n-well over
  the p row.

| Figure | Value |
|---|---|
| Size | 204.7 um x 12.9 um |
| Area (signoff, pfd.area_um2) | 2640.6 um² |
| Wiring capacitance (pfd.wiring_fF) | 519 fF, RSTB 30.1 fF, QU 13.2 fF, QD 13.5 fF |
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

Commit caf2787 (the sizes and layout of this note). `signoff run signoff/pfd.toml`:

| Check | Result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | clean |
| LVS (Magic extraction, netgen) | matched |
| Capacitance extraction (pex) | done, 519 fF |
| Fault `reset_gate_on_qd` (a reset gate typed onto the QD track) | caught by LVS |
| Row overlap | missed at tt and ss_hot (below), pending |

Row `pfd.overlap_ps` (80 to 200 ps), bench `pfd`: the PFD driven by REF and FB through
sky130_fd_sc_hd__inv_2, loaded by the pump (cp, middle tap) and refcur, REF and FB rising
together; the third pair is measured. Narrower and wider of UP's and DN's widths, ps:

| Netlist | tt | ss_hot | ff_cold |
|---|---|---|---|
| Schematic, no wire (`--schematic`) | 131 to 139 | 170 to 178 | 93 to 101 |
| Extracted PFD, loads from their schematics | 207 to 226 | 257 to 285 | 145 to 166 |

The extracted figures miss the limit at tt and ss_hot. UP is 20 to 28 ps wider than DN on the
extracted netlist (DN is 8 ps wider on the schematic). Every sizing attempt on the drawn wires is
in the failure note on the drawn overlap; sizes short enough for ss_hot let the reset clear QU
before it reaches its rail, and the pulses turn to runts at ff_cold. The denser floorplan that
should close the row (n and p of a gate in one column, shared diffusion) is not drawn.

Sizes changed from main (a25ba5d), all on the reset loop and the output gating:

| Devices | Old W (um) | New W (um) | Why |
|---|---|---|---|
| XMU20, XMU27, XMD20, XMD27 | 2 | 4.5 | SQ and QB rise fast on RSTB |
| XMU21, XMU22, XMD21, XMD22 | 1.6 | 2.5 | Q falls fast through its wire |
| XMU23, XMD23 | 1.2 | 4 | Q swings fully before the reset |
| XMR1, XMR2 | 4 | 4 | one of two mirrored stacks |
| XMR9, XMR10 (new) | | 4 | the mirrored stack: QD on top |
| XMG7, XMG8, XMG9, XMG13, XMG14, XMG15 | 1 | 2 | OAI pulls UPI, DNI down |
| XMG10, XMG11, XMG16, XMG17 | 2 | 4 | OAI raises UPI, DNI |
| C1 to C5 | | removed | wire now extracted |

The new stack XMR9, XMR10 is the one change of topology: a second AOI pull-down in parallel with
the first, its inputs in the other order, so that neither QU nor QD alone sees the stack's top
(the one-stack AOI made UP 40 ps narrower than DN at ss_hot).

Not run: the PFD extracted in the loop (signoff/sielto.toml is not in this branch's scope); UPB's
and DNB's widths are not measured by the bench.
