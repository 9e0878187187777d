.subckt stcell L LEFT RIGHT INIT PRE VLO VHI A B VDDA VSS
* link to the parity line: static between handovers
XMLN B EN L VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ; passes low B
XMLP B ENB L VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; passes high B
* active: LEFT high and RIGHT low
XMR1 RB RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; RIGHT inverter, low threshold
XMR2 RB RIGHT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; leaving cell breaks first
XME1 ENB LEFT NE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; NAND2, high LEFT threshold
XME2 NE RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ; NAND2
XME3 ENB LEFT VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; arriving cell makes last
XME4 ENB RB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; NAND2
XME5 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; EN inverter
XME6 EN ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; EN inverter
* LS, RS: LEFT, RIGHT at the link's thresholds
XML1 LN LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; as the NAND's LEFT input
XML2 LN LEFT VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; kick and hold with the link
XML3 LS LN VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ; LS buffer
XML4 LS LN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ; LS buffer
XMS3 RS RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ; RS = RIGHT after RB's threshold
XMS4 RS RB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ; RS buffer
XCL B LS sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 MF=1 ; Cc VDD = C_line (VHI - VLO)
XCR B RS sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3 MF=1 ; the same, going down
* storage and output
XCS B VSS sky130_fd_pr__cap_mim_m3_1 W=10.3 L=10.3 MF=1 ; C_s 220 fF; 290 fF in all: 18 ns
XMAP A B VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1.45 L=0.35 ; low Vt: threshold at VDD/2
XMAN A B VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.35 ; strong: no lag at handover
* holds on the rails: passed at VLO, resting at VHI
XMHN B RS HN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ; passed; off at Vgs -0.4 V; 1 ns
XMHNI HN INITB VLO VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ; open under INIT; 10 % of the hold
XMHP B LS HP VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 ; resting; off at Vsg -0.4 V; 2 ns
XMHPI HP INIT VHI VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 ; open under INIT; 10 % of the hold
XMHND VLO INIT VLO VSS sky130_fd_pr__nfet_01v8 W=4.2 L=0.15 ; dummy: takes back XMHNI's kick as INIT falls
XMHPD VHI INITB VHI VDDA sky130_fd_pr__pfet_01v8 W=8.4 L=0.15 ; dummy: the same on VHI
* preset to the same rails, with the holds open
XMI1 B INIT NI VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; PRE high: B to VLO
XMI2 NI PRE VLO VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; PRE high: B to VLO
XMI3 B INITB NU VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ; PRE low: B to VHI
XMI4 NU PRE VHI VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ; PRE low: B to VHI
XMI5 INITB INIT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; INIT inverter
XMI6 INITB INIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; INIT inverter
C1 B VSS 1f ; wire load: DAC gate
C2 A VSS 1f ; wire load: neighbours
.ends
