.subckt refcur UP DN VBN RCT0 RCT1 RCT2 RCT3 INIT LE LO VLO VHI VDDA VSS
* cell current: 10 uA * R_a(k) / R_tap(k), k = RCT
XMR0 SA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA unit straight through R_a
XMB VBF GO SB VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ; wide low Vt: GO above the tail
XME1 D1 SA TL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ; narrow long pair: Vgs 0.75 V
XME2 GO SB TL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ; amplifier pair
XME3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ; low Vt mirror load
XME4 GO D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ; mirror load
XME5 TL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA tail
XCE GO VDDA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; 0.2 pF dominant pole
* R_a: 24.55k plus cleared bits of ra = 1.364k
XRA VDDA A3 VSS sky130_fd_pr__res_high_po_0p35 L=22.60 ; 23.43 kOhm fixed part
XRA3 A3 A2 VSS sky130_fd_pr__res_high_po_0p35 L=10.29 ; 8 ra less switch Ron
XRA2 A2 A1 VSS sky130_fd_pr__res_high_po_0p35 L=4.80 ; 4 ra less switch Ron
XRA1 A1 A0 VSS sky130_fd_pr__res_high_po_0p35 L=2.06 ; 2 ra less switch Ron
XRA0 A0 SA VSS sky130_fd_pr__res_high_po_0p35 L=0.69 ; ra less switch Ron
XMS3 A3 RB3 A2 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; wide: Ron 280 Ohm
XMS2 A2 RB2 A1 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 4 ra
XMS1 A1 RB1 A0 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 2 ra
XMS0 A0 RB0 SA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts ra
XIB3N RB3 RCT3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XIB3P RB3 RCT3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XIB2N RB2 RCT2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XIB2P RB2 RCT2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XIB1N RB1 RCT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XIB1P RB1 RCT1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XIB0N RB0 RCT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XIB0P RB0 RCT0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
* R_tap: 28.71k plus set bits of rt = 1.595k
XRT3 VDDA T3 VSS sky130_fd_pr__res_high_po_0p35 L=12.15 ; 8 rt less switch Ron
XRT2 T3 T2 VSS sky130_fd_pr__res_high_po_0p35 L=5.73 ; 4 rt less switch Ron
XRT1 T2 T1 VSS sky130_fd_pr__res_high_po_0p35 L=2.53 ; 2 rt less switch Ron
XRT0 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 L=0.92 ; rt less switch Ron
XRT T0 SB VSS sky130_fd_pr__res_high_po_0p35 L=26.79 ; 27.59 kOhm fixed part
XMT3 T3 RCT3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 8 rt
XMT2 T2 RCT2 T3 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 4 rt
XMT1 T1 RCT1 T2 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 2 rt
XMT0 T0 RCT0 T1 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts rt
* VBF: sink and switch replica
XMFN XF VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; as the cell's sink
XMFS VBF VH XF VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; as its switch: XF at XN
* VBS: the same current, source and switch replica
XMMN XM VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; copies I_cell
XMMS VBS VH XM VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; replica switch
XMPF XPF VBS VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 ; as the cell's source
XMPS VBS VL XPF VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; as its switch: XPF at XP
* steering levels VH and VL: replica diodes, then followers
XMR1 GH VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA, fixed
XMHD GH GH VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ; VBP-size diode
XMHP VHG GH VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 ; 20 uA down the VH stack
XMHF VHG VHG VHR VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ; shift: as the follower
XMHS VHR VHR HN VSS sky130_fd_pr__nfet_01v8_lvt W=2.56 L=0.35 ; switch diode at cell density
XRH HN VSS VSS sky130_fd_pr__res_high_po_0p35 L=13.1 ; 14 kOhm: XN near 0.27 V
XMHO VDDA VHG VH VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ; follower: sources the lines
XMHB VH VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=2 ; 20 uA follower bias
XCHG VHG VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; 0.2 pF: holds the gate
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 ; 2 pF: line charge dips 20 mV
XMLN VLG VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=2 ; 20 uA up the VL stack
XMLF VLG VLG VLR VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ; shift: as the follower
XMLS VLR VLR LP VDDA sky130_fd_pr__pfet_01v8_lvt W=5.1 L=0.35 ; switch diode at cell density
XRL VDDA LP VSS sky130_fd_pr__res_high_po_0p35 L=13.1 ; 14 kOhm: XP near VDD - 0.27 V
XMLO VSS VLG VL VDDA sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 ; follower: sinks the lines
XMLB VL GH VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 ; 20 uA follower bias
XCLG VLG VDDA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; 0.2 pF: holds the gate
XCL VL VDDA sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 ; 2 pF to VDDA
* rails: VLO 0.22, VHI 0.78 of VDD
XRD1 VDDA VHI VSS sky130_fd_pr__res_high_po_0p35 L=21.4 ; 22.2 kOhm
XRD2 VHI VLO VSS sky130_fd_pr__res_high_po_0p35 L=55.0 ; 55.6 kOhm
XRD3 VLO VSS VSS sky130_fd_pr__res_high_po_0p35 L=21.4 ; 22.2 kOhm
XCD1 VHI VSS sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 ; 1 pF: handover snap
XCD3 VLO VSS sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 ; 1 pF: handover snap
* rails stiffened while INIT is high: a preset moves up to 24 cells' charge through them
XMP1 INITB INIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; INIT inverter
XMP2 INITB INIT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; INIT inverter
XMPT PT INITB VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.15 ; top switch
XRP1 PT VHI VSS sky130_fd_pr__res_high_po_0p35 L=3.21 ; a fifth of XRD1, less the switch
XRP2 VHI PM VSS sky130_fd_pr__res_high_po_0p35 L=10.12 ; a fifth of XRD2, less the switch
XMPM PM INIT VLO VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ; middle switch
XRP3 VLO PB VSS sky130_fd_pr__res_high_po_0p35 L=3.4 ; a fifth of XRD3, less the switch
XMPB PB INIT VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ; bottom switch
* VM: the dummies' return, VDD/2
XRM1 VDDA VM VSS sky130_fd_pr__res_high_po_0p35 L=29.2 ; 30 kOhm: 2 I_cell moves 0.23 V
XRM2 VM VSS VSS sky130_fd_pr__res_high_po_0p35 L=29.2 ; 30 kOhm
XCD2 VM VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 ; 2 pF: steps under 10 mV
* four steered currents: sink and source for each parity line
XMNE XNE VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; even sink; VBF replica size
XMNE1 LE UPX XNE VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; into the even line
XMNE2 VM UPXB XNE VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; into VM; same XN
XMNO XNO VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; odd sink
XMNO1 LO UPX XNO VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; into the odd line
XMNO2 VM UPXB XNO VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; into VM
XMPE XPE VBS VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 ; even source; VBS replica size
XMPE1 LE DNXB XPE VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; into the even line
XMPE2 VM DNX XPE VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; into VM; same XP
XMPO XPO VBS VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 ; odd source
XMPO1 LO DNXB XPO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; into the odd line
XMPO2 VM DNX XPO VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; into VM
* local complements: the DN side one stage later, UP's mirror
XMU7 UPL UP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; UP inverter
XMU8 UPL UP VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; UP inverter
XMD7 DNL DN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ; DN inverter: fast, DNL drives four
XMD8 DNL DN VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ; DN inverter
XMD9 DNLL DNL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; as UPL, one stage on
XMD10 DNLL DNL VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; as UPL
* UPX = UP on 0..VH: a transmission gate from VH, turned on by UP's own edge
XMU1 UPX UP VH VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; UP's own edge turns it on
XMU2 UPX UPL VH VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; passes VH fully
XMU3 UPX UPL VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 ; off edge: dT = 0 nets 0 at tt
* UPXB = not UP on 0..VH: the same
XMU4 UPXB UPL VH VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; as UPX
XMU5 UPXB UP VH VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ; as UPX
XMU6 UPXB UP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ; slow fall: make before break
* DNXB = not DN on VL..VDD: the mirror of UPX, from DNL
XMD1 DNXB DNL VL VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ; DNL's edge turns it on
XMD2 DNXB DNLL VL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; passes VL fully
XMD3 DNXB DNLL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ; off edge, as XMU3
* DNX = DN on VL..VDD: the same
XMD4 DNX DNLL VL VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ; as DNXB
XMD5 DNX DNL VL VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ; as DNXB
XMD6 DNX DNL VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.6 L=0.5 ; slow rise: make before break
C1 UPL VSS 1f ; wire load
C2 DNL VSS 1f ; wire load
C3 DNLL VSS 1f ; wire load
C5 UPX VSS 1f ; wire load
C6 UPXB VSS 1f ; wire load
C7 DNX VSS 1f ; wire load
C8 DNXB VSS 1f ; wire load
.ends
