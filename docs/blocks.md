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
  - `VRN`: nfet_01v8 W=2 L=2, `VRP`: pfet_01v8 W=4 L=2 (ring, RC-filtered below 200 kHz; mostly
    Vgs/R, so it falls with heat as the ring's thresholds do; the filter resistors are shorted for
    about 1 us after EN or the supply rises, so the ring has its current at start-up).
  A consumer mirrors with devices of the same W/L (or m of them), never another L.
- Leaves carry their estimated wire loads as plain capacitors until drawn (about 1 fF per gate
  input or short net, 5 fF per net that crosses the block).

## Ports (first cut)
| Block | Kind | Ports |
|---|---|---|
| bias | leaf | EN VBN VBP VRN VRP VDDA VSS (start-up timer inside: no port) |
| pfd | leaf | REF FB INIT HOLD FUP UP UPB DN DNB VDDD VSS |
| cp | leaf | UP UPB DN DNB REF FB VBN CPT0 CPT1 CPT2 CPT3 PROP VDDA VSS |
| refcur | leaf | UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 UPX UPXB DNX DNXB VBF VBS VH VL VLO VHI VM VDDA VSS |
| stcell | leaf | UPX UPXB DNX DNXB VBF VBS VH VL VLO VHI VM LEFT RIGHT INIT PRE A B VDDA VSS |
| chain | SPICE | UPX UPXB DNX DNXB VBF VBS VH VL VLO VHI VM INIT PRE0..PRE23 B0..B23 A0..A23 VDDA VSS |
| intpath | SPICE | UP UPB DN DNB VBN RCT0..RCT3 INIT PRE0..PRE23 B0..B23 A0..A23 VDDA VSS (refcur and chain; fixed) |
| dac_bias | leaf | VRP ID0..ID23 VDDA VSS (the 24 unit currents, growing along the chain) |
| dac_unit | leaf | B ID VMID IOUT VDDA VSS |
| vco_bias | leaf | PROP BAND0 BAND1 VRN VRP IDAC VMID VCN VCP VDDA VSS |
| vco_cell | leaf | INP INN VCN VCP STOP OUTP OUTN VDDA VSS (STOP high: OUTP high, OUTN low) |
| vco | SPICE | B0..B23 PROP BAND0 BAND1 VRN VRP INIT OUTP OUTN VDDA VSS (INIT high: the ring stopped) |
| outbuf | leaf | INP INN Y VDDD VSS |
| tspc_dff | leaf | D CLK R Q QB VDDD VSS (R high with CLK low: QB low, Q high) |
| divider | SPICE | CLK RATIO0 RATIO1 RATIO2 INIT FB VDDD VSS (INIT high: Q0..Q3 = 1111) |
| refdiv4 | SPICE | REF FB CLK_CTRL CLK_WD VDDD VSS |
| sielto | SPICE | the whole loop (spice/sielto.spice) |

INIT reaches the ring and the divider as well as the PFD and the chain (design review R18): while
it is high, the first ring stage's stop pair holds P2 high and N2 low, so the ring rests with OUTP
high, OUTN low and the divider's clock low, and the divider's flops are cleared to 1111 (FB high).
Each flop's reset is one minimum NMOS on QB, the only node that a low clock leaves floating. The
fall of INIT starts the ring from that state. Every ring stage carries the stop pair (equal
loading); stages 2 to 5 tie STOP to VSS. A sequencer that holds INIT high during the preset thus
holds the VCO in reset, and the loop's operating point has one defined solution.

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
| VLO | 0.38 / 0.36 / 0.40 V at tt / ss_hot / ff_cold | res_high_po divider, 1 pF | passed cells' holds and presets |
| VHI | 1.40 / 1.33 / 1.47 V at tt / ss_hot / ff_cold | the same divider, 1 pF | resting cells' holds and presets |
| VM | 0.5 VDD | 30 kOhm divider, 2 pF | the dummy currents of every cell (net 0 when idle) |
| VH, VL | 0.87 V and 0.93 V at tt (development deck `dbg`) | low-Vt switch-size diodes at 20 uA, then followers, 2 pF each | steering lines |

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

## Integral path: results
The chain group of the blocks bench, `SIELTO_GROUPS=chain signoff sim signoff/sielto.toml blocks
--corner C` on commit 8717240 (tt and ss_hot with SIELTO_JOBS=1: 1434 s and 1391 s; ff_cold with
SIELTO_JOBS=2: 888 s). The bench's rules are in its module text (benches/meas_chain.py). A ratio
of "none" means a width moved the chain the wrong way once the dT = 0 rate was taken off; a dead
zone of "none" means that no width from 5 ps to 1 ns passed.

| Figure | Target | tt | ss_hot | ff_cold | Met |
|---|---|---|---|---|---|
| dead_zone_ps | <= 20 ps | 200 | none | 500 | no |
| dt_train_ratio_min | 0.85 to 1.15 | 0.344 | 0.392 | 0.308 | no |
| dt_train_ratio_max | 0.85 to 1.15 | none | none | none | no |
| dt_train_ratio_min_p1 | 0.85 to 1.15 | 0.746 | 0.763 | 0.619 | no |
| dt_train_ratio_max_p1 | 0.85 to 1.15 | none | none | none | no |
| dt_train_ratio_min_p6 | 0.85 to 1.15 | 0.344 | 0.392 | 0.308 | no |
| dt_train_ratio_max_p6 | 0.85 to 1.15 | none | none | none | no |
| dt_train_ratio_min_p12 | 0.85 to 1.15 | 0.729 | 0.581 | 0.537 | no |
| dt_train_ratio_max_p12 | 0.85 to 1.15 | none | none | none | no |
| dt_train_ratio_min_p18 | 0.85 to 1.15 | 0.775 | 0.747 | 0.67 | no |
| dt_train_ratio_max_p18 | 0.85 to 1.15 | 8.35 | none | none | no |
| dt_train_ratio_min_p23 | 0.85 to 1.15 | 0.773 | 0.677 | 0.668 | no |
| dt_train_ratio_max_p23 | 0.85 to 1.15 | 7.91 | none | none | no |
| inj_mv_per_cycle | <= 0.5 mV | 3.29 | 2.67 | 4.24 | no |
| chain_offset_min_ps | >= -50 ps | -36.3 | -37.2 | -41.6 | yes |
| chain_offset_max_ps | <= 50 ps | 52.3 | 43.8 | 24.8 | no |
| pfd_overlap_ps | 80 to 200 ps | 156 | 190 | 123 | yes |
| vbf_kick_mv | no kick | 3.58 | 5.08 | 2.58 |  |
| vbs_kick_mv | no kick | 2.91 | 3.47 | 3.22 |  |
| dt_ns | about 18 ns | 17.2 | 15.6 | 16.4 |  |
| dt_dn_ns | equal to dt_ns | 19.6 | 22.6 | 16.9 |  |
| dt_up_over_dn | 1 | 0.879 | 0.69 | 0.969 |  |
| dt_rct0_ns |  | 10.2 | 11.1 | 9.23 |  |
| dt_rct4_ns |  | 12.2 | 11.9 | 11.3 |  |
| dt_rct8_ns |  | 17.2 | 15.6 | 16.4 |  |
| dt_rct12_ns |  | 22.5 | 22.1 | 21.3 |  |
| dt_rct15_ns |  | 28.4 | 28.9 | 25.9 |  |
| b_passed_v | near 0.4 V | 0.378 | 0.359 | 0.399 |  |
| b_resting_v | near VDD - 0.4 V | 1.4 | 1.33 | 1.47 |  |
| i_chain_ua |  | 366 | 351 | 390 |  |
| tap range, dt_rct15/dt_rct0 | >= 3 | 2.78 | 2.60 | 2.81 | no |

Not met: the dead zone, the pulse-train dt, the active pair's drift and the tap range (notes on
steering-gate runts, on held DN slower than held UP and on the tap range). The PFD's overlap is met
in this fixture at every corner; the pump group's fixture reads 178 / 216 / 137 ps (PFD overlap
note). Met: the chain offset at ss_hot and ff_cold (52 ps at tt, next to a handover going
down). The held-UP dt and the RCT table are the trim table's inputs.
