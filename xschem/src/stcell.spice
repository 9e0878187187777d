.subckt stcell UPX UPXB DNX DNXB VBF VBS VH VL VLO VHI VM LEFT RIGHT INIT PRE A B VDDA VSS
* sink, steered by UPX
XMNS XN VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; refcur replica size; Vdsat 0.1 V
XMN1 B G1 XN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; into C_s; low Vt: VH 0.7 V
XMN2 VM G2 XN VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; into VM; same size, same XN
* source, steered by DNXB
XMPS XP VBS VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 ; refcur replica size; Vdsat 0.16 V
XMP1 B G3 XP VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; into C_s; low Vt: VL 1 V
XMP2 VM G4 XP VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; into VM; same size, same XP
* steering gates: lines through transmission gates, parked otherwise
XMG1 G1 EN UPX VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; pass UPX; 15 ps with G1
XMG1P G1 ENB UPX VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; passes VH fully
XMG1K G1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; park into-C_s off
XMG2 G2 EN UPXB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; pass UPXB
XMG2P G2 ENB UPXB VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; passes VH fully
XMG2K G2 EN VH VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ; park dummy on at VH
XMG3 G3 ENB DNXB VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; pass DNXB
XMG3N G3 EN DNXB VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; passes VL fully
XMG3K G3 EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; park into-C_s off
XMG4 G4 ENB DNX VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; pass DNX
XMG4N G4 EN DNX VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; passes VL fully
XMG4K G4 ENB VL VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 ; park dummy on at VL
* active: LEFT high and RIGHT low
XMR1 RB RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; RIGHT inverter
XMR2 RB RIGHT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; RIGHT inverter
XME1 ENB LEFT NE VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ; NAND2, stacked n twice
XME2 NE RB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ; NAND2
XME3 ENB LEFT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; NAND2
XME4 ENB RB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; NAND2
XME5 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; EN inverter
XME6 EN ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; EN inverter
* storage and output
XCS B VSS sky130_fd_pr__cap_mim_m3_1 W=11.6 L=11.6 MF=1 ; C_s 280 fF: 18 ns at 7.8 uA, 0.5 V
XMAP A B VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ; low Vt: threshold at VDD/2
XMAN A B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ; A inverter
* holds on the rails: passed at VLO, resting at VHI
XMHN B RIGHT VLO VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; passed; off at Vgs -0.4 V
XMHP B LEFT VHI VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ; resting; off at Vsg -0.4 V
* preset to the same rails, stronger than the holds
XMI1 B INIT NI VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; PRE high: B to VLO
XMI2 NI PRE VLO VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; PRE high: B to VLO
XMI3 B INITB NU VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ; PRE low: B to VHI
XMI4 NU PRE VHI VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ; PRE low: B to VHI
XMI5 INITB INIT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; INIT inverter
XMI6 INITB INIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; INIT inverter
C1 B VSS 1f ; wire load: DAC gate
C2 A VSS 1f ; wire load: neighbours
C3 G1 VSS 0.5f ; wire load
C4 G3 VSS 0.5f ; wire load
.ends
