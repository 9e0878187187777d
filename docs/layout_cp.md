# Sielto: the charge pump drawn (cp)

`layout/cp.tcl` draws the actively damped proportional pump with Cp and all its other MIMs and
res_high_po resistors in Magic, from the kit's device generators, and writes
`build/layout/cp.gds` (`make layouts`). The circuit is `xschem/src/cp.spice`; its wire loads are
gone now that it is drawn.

![cp layout](img/cp_layout.png)

## Floorplan

All devices stand in one row, each in its own guard ring, with their tops aligned. Above the row
runs a channel of horizontal metal3 tracks. Every terminal (each source and drain finger, each
gate bus, each ring and resistor head) rises on its own vertical metal2 stub to its net's track and
lands there on a via2. Stubs have distinct x positions (the script stops if two would meet), so no
two wires of a layer can cross; LVS confirms the connections. The seven MIMs lie
over the row, on metal3 and metal4 above the devices' metal2, and rise on metal4 across the channel
to their tracks.

From left to right the row holds:

| Part | Devices | Why there |
|---|---|---|
| Replica resistors | RB (8 segments), RT (4) | VGN and VGP next to their replicas |
| n section | MT, MN, RN, DT, DB, N3, N4, ND, NS2, NS1, SB, FN, RS5, RS4, RS3 | ends with the output sink, its switches, the n follower and the reset NOR's n side |
| p section, one n-well | RS1, RS2, RS6, FP, SA, PS1, PS2, PU, P4, RP, P1, P2, PB4..PB1, PC4..PC1, I0P..I3P | starts with the NOR's p side and the p follower: REF, FB, RS and RSB stay within 20 um, PROP's devices on both sides of the well's edge |
| Tap string | I0N..I3N, N0, R1E..R1A, R2E..R2A | each tap resistor beside its bypass switch |

PROP, DA and DB take the three tracks nearest the row, alone, then the rails VSS and VDDA (0.8 um
wide). The other nets share tracks wherever their spans leave 1.4 um between them: 24 tracks for
42 nets, a channel 17.7 um high. Cp's MIM lies under the PROP devices; CGA, CGB and CVM under the
replica resistors, CDM and CGN under the sink, CGP under the UP source.

Each resistor is a generator cell. The tap resistors are one segment each, as in the schematic,
so their heads count once; the longest, R1A and R2A (21.5 um), reach 8 um below the other devices.
RT and RB are straight segments joined by metal1 at alternate ends, 4 x 13 um and 8 x 12.5 um, the
total length as in the schematic (LVS merges the series segments and compares their length).

## Area and ports

The block is about 259 x 46 um, 11911 um² (`cp.area_um2`).

| Port | Direction | Function |
|---|---|---|
| UP, UPB | in | PFD: UP source to PROP while UP is high |
| DN, DNB | in | PFD: DN sink from PROP while DN is high |
| REF, FB | in | reset NOR: the followers hold PROP while both are low |
| VBN | in | bias: gate of the 10 uA unit nfet |
| CPT0..CPT3 | in | static tap code of Icp |
| PROP | out | proportional node to the VCO |
| VDDA, VSS | supply | analog supply and ground |

Each port is labelled on its metal3 track in the top cell.

## Results

Run on commit 213c5d8 (layout of 4352f3f): `signoff run signoff/cp.toml -v`, and `signoff sim
signoff/cp.toml BENCH --corner C` (extracted) or with `--schematic`.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 63 devices and 14 ports match |
| Wiring capacitance, whole block (`cp.wiring_fF`) | 1101 fF |
| Wiring capacitance on PROP | 50.2 fF: 18.6 to VSS, 10.5 to DA, 8.5 to DB, 3.8 to VDDA, 2.4 to DU, 2.1 to VGP, 1.6 to VGN |
| Whole run, `signoff run signoff/cp.toml`, both blocks drawn (CI run of commit 7123c6c) | SIGNOFF PASS |

The row `pump.offset_ps` (limit ±50 ps), and the pump's large-signal gain (the ±0.4 ns cycles of
the same bench, `gain_large_v_per_ns`):

| Pump, PFD | tt | ss_hot | ff_cold |
|---|---|---|---|
| Schematic before drawing (12.6 um MIM, no wire loads), schematic PFD: offset | 16.6 ps | 19.0 ps | 16.4 ps |
| same: gain | 0.485 V/ns | 0.473 V/ns | 0.522 V/ns |
| Schematic now (11.45 um MIM), schematic PFD: offset | 16.6 ps | 19.1 ps | 16.4 ps |
| same: gain | 0.540 V/ns | 0.527 V/ns | 0.579 V/ns |
| Extracted, schematic PFD: offset | 9.3 ps | 12.4 ps | 9.5 ps |
| same: gain | 0.485 V/ns | 0.487 V/ns | 0.507 V/ns |
| Schematic pump, the PFD branch's drawn PFD (its commit b66e34a): offset | 11.8 ps | 6.0 ps | 9.3 ps |
| Extracted pump, the same drawn PFD: offset | 2.2 ps | -3.3 ps | -0.5 ps |
| same: gain | 0.504 V/ns | 0.522 V/ns | 0.525 V/ns |
| Extracted pump, the final drawn PFD (CI run of commit 7123c6c, `signoff/cp.toml`): offset | 11.7 ps | 12.4 ps | -1.4 ps |
| same: gain | 0.551 V/ns | 0.564 V/ns | 0.542 V/ns |

The rows with the PFD branch's drawn PFD come from configurations in `build/cross/` (not
committed) that give the pfd cell that branch's netlist and GDS. Since the integration,
`signoff/cp.toml` lists the drawn PFD with its layout, so the row is judged with both blocks
extracted; the last two lines are that configuration in the CI run of 7123c6c.

## The bench

`benches/pump.sp` (bench `pump` of `signoff/cp.toml`) drives the pump from the PFD, with REF and
FB from the bench's pulses through kit inverters (sky130_fd_sc_hd__inv_2), VBN from 10 uA into a
unit nfet, the middle tap (CPT = 8) and 15 fF on each of UP, UPB, DN and DNB for refcur's gates and
wire. Cycles are 10 ns long with REF rising 2 ns into each: dT = 0 twice to settle, then 0, +50
ps, -50 ps, 0, +0.4 ns and -0.4 ns. PROP's step over a cycle is read from 0.1 ns before the
earlier edge to 4.5 ns after REF, with both inputs still high and the reset off. The offset is the
mean step at dT = 0 over the step's slope between ±50 ps, as input phase: the net charge over Icp,
positive when DN's charge wins. The ±0.4 ns cycles give the large-signal gain, Icp over Cp.

## Cp and PROP's wiring

Cp is 0.5 pF in all: the MIM, the followers' gate and drain capacitance and the drawn wiring. The
MIM went from 12.6 to 11.45 um a side (327 to 271 fF, 56 fF off for 50.2 fF of wiring on PROP) so
that the extracted pump's large-signal gain at tt is within 1 % of the schematic's before drawing
(0.485 V/ns both). The gain's spread over the corners narrows (0.485 to 0.507 against 0.473 to
0.522 V/ns), since the wiring does not follow the MIM's capacitance corner.

The bench `pump_cp` reads Cp at PROP's rest with the reset off and both sources steered to the
dummy (10 MHz AC), and Icp of UP into PROP at VDD/2 at four codes:

| Figure | Netlist | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Cp, switches off | schematic before drawing (12.6 um MIM) | 515 fF | 577 fF | 458 fF |
| | schematic now (11.45 um MIM) | 459 fF | 514 fF | 408 fF |
| | extracted | 485 fF | 546 fF | 437 fF |
| Icp, codes 0 / 7 / 8 / 15 | schematic | 103.5 / 189.0 / 205.2 / 391.3 uA | 103.1 / 187.3 / 203.9 / 377.1 uA | 106.1 / 193.8 / 209.9 / 405.2 uA |
| | extracted | 104.0 / 190.1 / 206.0 / 393.5 uA | 103.5 / 188.3 / 204.7 / 379.6 uA | 106.8 / 195.0 / 210.7 / 407.8 uA |

With the switches off the extracted Cp is 6 % below the schematic's before drawing: 19 fF of
PROP's wiring couples to DA and DB, which float while the reset is off. While a source pumps, its
own node (DU or DD, with 51 and 36 fF of wiring) follows PROP through the closed switch and adds to
Cp, so the gain in pulses, which the loop sees, is the measure the MIM is sized by.

## What the drawing changes

- Resistor heads: each segment of RT and RB carries its own pair of heads (about 0.96 kΩ), which
  the schematic's single resistor counts once: RB is 6.7 kΩ (6.7 %) and RT 2.9 kΩ (5.5 %) higher
  than in the schematic, which moves both followers' bias together. The tap resistors are single
  segments, and Icp follows the schematic within 0.6 % at every code measured.
- REF and FB: the reset NOR loads REF and FB, and any wire of RS or RSB beside them loads them
  unequally (RS falls as REF rises, RSB rises with FB), so the PFD sees REF late. With the NOR at
  the far end of the n section, REF ran 115 um between RS and FB (13 fF to RS, 11 fF from FB to
  RSB) and the offset with the drawn PFD reached 48 ps at ff_cold; with the NOR at the n/p boundary
  the couplings are 2.1 and 2.3 fF (failure note "Pump layout: REF and FB loaded unequally by the
  reset lines").
- At release the followers' drains DA and DB dump charge into PROP in opposite senses: on the
  extracted pump at tt with the drawn PFD (layout of commit cbc5640), 1 fF more on DA moved the
  offset by about -1 ps, 1 fF more on DB by +1 ps.

## Not done

- The mirror pairs (P1 and P2, N3 with N4 and ND, P4 with PU) stand side by side, with no common
  centroid and no dummies.
- Antenna and density rules are not run (signoff runs neither on this block).
- The MIM is sized at tt only; the other corners' gains are in the table.
- `xschem/cp.sch` is generated from the source here; the hand-drawn schematic needs Cp's MIM at
  11.45 um and no wire loads.
