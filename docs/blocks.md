# Sielto: blocks, ports and conventions of the first cut


The plan is the architecture document (Blocks and ports, Loop equations and budget). This page
fixes what the plan leaves open, so that every block fits its neighbours. Where a port differs from
the plan's table, the reason is given.

## Conventions
- Supplies: `VDDA` (ring, bias, pumps, chain), `VDDD` (PFD, divider, flops, buffers), `VSS`. Both
  supplies sit at the corner's vdd. Supply ports come last, in the order VDDA VDDD VSS (a cell
  lists only those it uses).
- Logic levels are full swing on the cell's own supply; buses are split into bits, LSB first:
  `CPT0 CPT1 CPT2 CPT3`.
- Position: the number of ones in A<23:0>. Cell k's storage node B rests on the rail VHI (A=0) and
  sits on the rail VLO when passed (A=1); VLO and VHI are 0.22 and 0.78 of VDD (table below). UP
  lowers B and raises the frequency. INIT with PRE<k>=1 puts cell k on VLO, with PRE<k>=0 on VHI.
- Bias lines are gate voltages of unit devices, 10 uA each at tt 27 C:
  - `VBN`: nfet_01v8 W=2 L=2, `VBP`: pfet_01v8 W=4 L=2 (pumps and chain; flat-TC, so the loop
    gains do not drift with temperature: second review, case 1);
  - `VRN`: nfet_01v8 W=2 L=2, `VRP`: pfet_01v8 W=4 L=2 (ring, RC-filtered below 200 kHz).
  A consumer mirrors with devices of the same W/L (or m of them), never another L.
- Leaves carry their estimated wire loads as plain capacitors until drawn (about 1 fF per gate
  input or short net, 5 fF per net that crosses the block).

## Ports (first cut)
| Block | Kind | Ports |
|---|---|---|
| bias | leaf | EN VBN VBP VRN VRP VDDA VSS |
| pfd | leaf | REF FB INIT HOLD FUP UP UPB DN DNB VDDD VSS |
| cp | leaf | UP UPB DN DNB REF FB VBN CPT0 CPT1 CPT2 CPT3 PROP VDDA VSS |
| refcur | leaf | UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 UPX UPXB DNX DNXB VBF VBS VH VL VLO VHI VM VDDA VSS |
| stcell | leaf | UPX UPXB DNX DNXB VBF VBS VH VL VLO VHI VM LEFT RIGHT INIT PRE A B VDDA VSS |
| chain | SPICE | UPX UPXB DNX DNXB VBF VBS VH VL VLO VHI VM INIT PRE0..PRE23 B0..B23 A0..A23 VDDA VSS |
| intpath | SPICE | UP UPB DN DNB VBN RCT0..RCT3 INIT PRE0..PRE23 B0..B23 A0..A23 VDDA VSS (refcur and chain; fixed) |
| dac_bias | leaf | VRP ID0..ID23 VDDA VSS (the 24 unit currents, growing along the chain) |
| dac_unit | leaf | B ID VMID IOUT VDDA VSS |
| vco_bias | leaf | PROP BAND0 BAND1 VRN VRP IDAC VMID VCN VCP VDDA VSS |
| vco_cell | leaf | INP INN VCN VCP OUTP OUTN VDDA VSS |
| vco | SPICE | B0..B23 PROP BAND0 BAND1 VRN VRP OUTP OUTN VDDA VSS |
| outbuf | leaf | INP INN Y VDDD VSS |
| tspc_dff | leaf | D CLK Q QB VDDD VSS |
| divider | SPICE | CLK RATIO0 RATIO1 RATIO2 FB VDDD VSS |
| refdiv4 | SPICE | REF FB CLK_CTRL CLK_WD VDDD VSS |
| sielto | SPICE | the whole loop (spice/sielto.spice) |

Why the DAC has two leaves: a unit's size follows its position (units grow by 2^(1/24) a cell so
that every cell moves the frequency by the same share). xschem writes no parameters on a leaf's
.subckt line, so the 24 sizes live in one leaf, `dac_bias`, as 24 mirror outputs, and `dac_unit`
is the same steering pair at every position. vco_bias gives the DAC's steering reference `VMID`.

## Integral path (refcur, stcell, chain, intpath)
The chain follows UP and DN themselves, reset overlap included, as the thesis's FAST and SLOW do.
refcur buffers each PFD output through two inverters onto a steering line: UPX and UPXB swing from
0 to VH and drive the cells' NMOS steering pairs, DNX and DNXB swing from VL to VDD and drive the
PMOS pairs. VH and VL come from low-Vt diodes of the steering switch's size at the cells' current
density, so that the sink's drain XN sits about 0.16 to 0.27 V above VSS and the source's XP about
0.3 V below VDD; a source follower on each (NMOS for VH, which only sources the lines' charge, PMOS
for VL, which only sinks it) keeps the rails still under the lines' edges.
The second inverter of each line rises fast and falls slowly on the NMOS lines (the reverse on the
PMOS lines), so that of each pair the new switch turns on before the old one turns off.

Each cell runs a sink (VBF) and a source (VBS) all the time. In the two active cells (LEFT high,
RIGHT low) the lines pass to the steering gates: UP steers the sink into C_s, DN steers the source
into C_s, and otherwise both go to the return rail VM. In the overlap both are steered into C_s and
cancel, so the chain's offset is t_ov times the relative mismatch of the two currents. In every
other cell the gates are parked (sink and source into VM), so their drains never move and no edge
of UP or DN reaches VBF or VBS through them. The steering switches are long (L = 0.5 um) so that
XN and XP hardly depend on the switch's drain voltage.

Passed cells are held on VLO and resting cells on VHI by small long-channel switches that are off
with 0.4 V of reverse gate drive, and the preset puts cells on the same rails. The two active cells
move together, 0.5 V apart: the lower from VDD/2 to VLO, the upper from VHI to VDD/2, so both stay
inside their sources' window. A handover comes when the upper crosses VDD/2 (the A inverter's
threshold), when the lower has just reached VLO. Straight after a preset the pair is 1 V apart (one
cell on each rail), and the first half cell takes the lower cell under VLO until the first handover.

| Rail | Level | Made by | Load |
|---|---|---|---|
| VLO | 0.22 VDD | res_high_po divider, 1 pF | passed cells' holds and presets |
| VHI | 0.78 VDD | the same divider, 1 pF | resting cells' holds and presets |
| VM | 0.5 VDD | 30 kOhm divider, 2 pF | the dummy currents of every cell (net 0 when idle) |
| VH, VL | 0.87 V and 0.93 V at tt | low-Vt switch-size diodes at 20 uA, then followers, 2 pF each | steering lines |

The DAC reads B, which now spans VLO to VHI (the chain bench prints b_passed_v and b_resting_v).
The cell current is 10 uA times R_a(k)/R_tap(k) for the tap k = RCT, both res_high_po; an amplifier
holds the two resistor heads equal so that the switches' resistances are folded into the segments.

## PFD
Two static set-on-rising-edge flops (reset-dominant NAND latches) and an AOI211 reset: RSTB falls
when QU and QD are both high, or on INIT or HOLD. The reset needs no delay line: the AOI's series
pull-down and the latches' reset pull-ups set the overlap to 80 to 200 ps over the corners (the
chain bench prints pfd_overlap_ps). INIT or HOLD holds both flops cleared; FUP forces UP high and DN
low at the output gates. UP and DN leave through three inverters, UPB and DNB through an inverter,
a pass gate and an inverter, so that each pair crosses at the same time.
