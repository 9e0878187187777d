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
- Position: the number of ones in A<23:0>. Cell k's storage node B is at VDD at rest (A=0) and at
  0 V when passed (A=1). UP lowers B and raises the frequency. INIT with PRE<k>=1 puts cell k at
  B=0, with PRE<k>=0 at B=VDD.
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
| refcur | leaf | UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 UPX UPXB DNX DNXB VBF VBS VDDA VSS (UPXB, DNXB: the complementary low-swing steering pairs) |
| stcell | leaf | UPX UPXB DNX DNXB VBF VBS LEFT RIGHT INIT PRE A B VDDA VSS |
| chain | SPICE | UPX UPXB DNX DNXB VBF VBS INIT PRE0..PRE23 B0..B23 A0..A23 VDDA VSS |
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
