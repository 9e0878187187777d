* refcur: drive and bias of the integral chain.
* Net pulses: UPX = UP.DNB, DNX = DN.UPB (and their complements UPXB, DNXB), each made by one
* NAND or NOR straight from the PFD's complementary outputs, so that the reset overlap (UP and DN
* both high) never reaches the chain. The line drivers are inverters on low-swing rails: UPX/UPXB
* swing 0..VH (gates of the cells' NMOS steering pair), DNX/DNXB swing VL..VDD (PMOS pair). VH and VL
* put the cells' source drains XN, XP about 0.27 V from their rails (replica: a steering-size diode
* on 0.28 V of res_high_po at 20 uA).
* Edge order: of each pair, the line that turns on the switch into C_s moves first and the dummy's
* line second (make before break), so the source's drain never floats. For the NMOS pair that is
* UPX (NAND, series NMOS) before UPXB (NOR, series PMOS); for the PMOS pair DNXB (NOR) before DNX
* (NAND): the DN side's NOR is made wide and its NAND narrow, the reverse of the UP side.
* Cell current: I_cell = 10 uA * R_a(k)/R_tap(k), k = RCT: the reference current flows straight
* through R_a and an amplifier holds the output device's source SB at SA, so only the resistor ratio
* (one type) and the switch resistances set it; dt follows C_s (MIM) and the reference current only,
* as the pump's Icp/Cp. VBF and VBS are the gates of composite diodes that replicate the cell's
* source and its saturated steering switch, so UP and DN currents match at the cells' drain voltages.
* Known limits: with 40 ps PFD edges the NAND/NOR pass no net pulse below about 50 ps (UP) and
* 50 to 100 ps (DN), so the chain has a dead zone above 20 ps (design review R1 not met); and each
* UPX edge pulls the resting cells' sink drains from 0 V back to XN, which kicks VBF through 22
* sinks' gate charge: VBF (diode impedance about 8 kOhm, 1.7 pF of gates) recovers in about 17 ns,
* so the sinks run up to 25 % strong after each edge (pulse-train gain above the held rate).
.subckt refcur UP UPB DN DNB VBN RCT0 RCT1 RCT2 RCT3 UPX UPXB DNX DNXB VBF VBS VDDA VSS
* --- reference and degenerated mirror: I_cell = 10 uA * R_a(k)/R_tap(k), k = RCT ---
* R_a falls and R_tap rises with k (cp's complementary-tap rule): ln(I) steps stay near 8 % over the 16 codes
XMR0 SA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA reference (the unit VBN device) straight through R_a: V(R_a) = 10 uA * R_a(k), no mirror error
XMB VBF GO SB VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ; wide low-Vt: small Vsg keeps GO above the amplifier's tail; output device: carries I_cell into the VBF diode; the amplifier holds its source SB at SA, so I_cell*R_tap = 10 uA*R_a
* amplifier: NMOS pair (SA, SB near VDD - 0.45 V), PMOS mirror load; output GO drives XMB (SB rises -> GO falls -> more current)
XME1 D1 SA TL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ; input pair: narrow and long, so its Vgs (about 0.75 V) keeps the tail low and XME2 saturated at GO
XME2 GO SB TL VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ; input pair
XME3 D1 D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ; mirror load: low-Vt, leaves the pair's drains high
XME4 GO D1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ; mirror load
XME5 TL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA tail (VBN unit)
XCE GO VDDA sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; 0.2 pF: dominant pole of the loop through XMB (a follower onto R_tap)
* R_a = 24.55k + (not RCT3)*8ra + (not RCT2)*4ra + (not RCT1)*2ra + (not RCT0)*ra, ra = 1.364k (a set bit shorts its segment)
XRA VDDA A3 VSS sky130_fd_pr__res_high_po_0p35 L=22.60 ; fixed part of R_a: 23.43 kOhm (45 kOhm at RCT = 0 with the four switch resistances)
XRA3 A3 A2 VSS sky130_fd_pr__res_high_po_0p35 L=10.29 ; 8*ra + Ron: 11.19 kOhm (the switch's on-resistance, about 280 Ohm, is in series when shorted)
XRA2 A2 A1 VSS sky130_fd_pr__res_high_po_0p35 L=4.80 ; 4*ra + Ron: 5.73 kOhm (the switch's on-resistance, about 280 Ohm, is in series when shorted)
XRA1 A1 A0 VSS sky130_fd_pr__res_high_po_0p35 L=2.06 ; 2*ra + Ron: 3.01 kOhm (the switch's on-resistance, about 280 Ohm, is in series when shorted)
XRA0 A0 SA VSS sky130_fd_pr__res_high_po_0p35 L=0.69 ; 1*ra + Ron: 1.64 kOhm (the switch's on-resistance, about 280 Ohm, is in series when shorted)
XMS3 A3 RB3 A2 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 8*ra when RCT3 = 1; wide: Ron well below ra
XMS2 A2 RB2 A1 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 4*ra when RCT2 = 1
XMS1 A1 RB1 A0 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 2*ra when RCT1 = 1
XMS0 A0 RB0 SA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts ra when RCT0 = 1
XIB3N RB3 RCT3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter, static
XIB3P RB3 RCT3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XIB2N RB2 RCT2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XIB2P RB2 RCT2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XIB1N RB1 RCT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XIB1P RB1 RCT1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XIB0N RB0 RCT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XIB0P RB0 RCT0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
* R_tap = 28.71k + RCT3*8rt + RCT2*4rt + RCT1*2rt + RCT0*rt, rt = 1.595k (a clear bit shorts its segment)
XRT3 VDDA T3 VSS sky130_fd_pr__res_high_po_0p35 L=12.15 ; 8*rt + Ron: 13.04 kOhm
XRT2 T3 T2 VSS sky130_fd_pr__res_high_po_0p35 L=5.73 ; 4*rt + Ron: 6.66 kOhm
XRT1 T2 T1 VSS sky130_fd_pr__res_high_po_0p35 L=2.53 ; 2*rt + Ron: 3.47 kOhm
XRT0 T1 T0 VSS sky130_fd_pr__res_high_po_0p35 L=0.92 ; 1*rt + Ron: 1.88 kOhm
XRT T0 SB VSS sky130_fd_pr__res_high_po_0p35 L=26.79 ; fixed part of R_tap: 27.59 kOhm
XMT3 T3 RCT3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 8*rt when RCT3 = 0
XMT2 T2 RCT2 T3 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 4*rt when RCT2 = 0
XMT1 T1 RCT1 T2 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts 2*rt when RCT1 = 0
XMT0 T0 RCT0 T1 VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; shorts rt when RCT0 = 0
* --- VBF: composite diode = cell sink (XMNS) + its steering switch at VH ---
XMFN XF VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; replica of the cell's sink source
XMFS VBF VH XF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; replica of the cell's steering switch: XF at the cells' XN
* --- VBS: the same current through an NMOS replica into the PMOS composite diode ---
XMMN XM VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; copies I_cell at the cells' drain voltage
XMMS VBS VH XM VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; replica switch
XMPF XPF VBS VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 ; replica of the cell's source (XMPS)
XMPS VBS VL XPF VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; replica of the cell's PMOS steering switch
* --- low-swing rails ---
XMR1 GH VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA for the rails, fixed (R_a now moves with the code)
XMHD GH GH VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ; PMOS unit diode (the VBP size)
XMHP VH GH VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 ; 20 uA into the VH diode
XMHS VH VH HN VSS sky130_fd_pr__nfet_01v8 W=1.1 L=0.15 ; steering-switch diode at about the cells' current density (18 uA/um at RCT = 8)
XRH HN VSS VSS sky130_fd_pr__res_high_po_0p35 L=13.1 ; 14 kOhm: HN = 0.28 V, so the cells' XN sits about 0.27 V at RCT = 8 and 0.17 V at RCT = 0 (the sink stays saturated at 15 uA)
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 ; 1 pF: the UPX/UPXB line charge (about 25 fC) dips VH by about 25 mV
XMLN VL VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 m=2 ; 20 uA out of the VL diode
XMLS VL VL LP VDDA sky130_fd_pr__pfet_01v8 W=1.1 L=0.15 ; PMOS steering-switch diode at the cells' density
XRL VDDA LP VSS sky130_fd_pr__res_high_po_0p35 L=13.1 ; 14 kOhm: LP = VDD - 0.28 V (as XRH)
XCL VL VDDA sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 ; 1 pF on VL, referred to VDDA like the PMOS sources
* --- net pulses: one gate each from the complementary PFD outputs ---
XMU1 YU UP VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; YU = NAND(UP, DNB)
XMU2 YU DNB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; YU = NAND(UP, DNB)
XMU3 YU UP NU1 VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ; series pull-down, wide: YU falls first, so UPX (into C_s) rises before UPXB falls
XMU4 NU1 DNB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ; series pull-down
XMU5 NU2 UPB VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ; ZU = NOR(UPB, DN) = UP.DNB; its rise (UPXB falling) follows YU's fall
XMU6 ZU DN NU2 VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ; series pull-up
XMU7 ZU UPB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; parallel pull-down
XMU8 ZU DN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; parallel pull-down
XMD1 YD DN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; YD = NAND(DN, UPB)
XMD2 YD UPB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; YD = NAND(DN, UPB)
XMD3 YD DN ND1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; series pull-down, narrow: DNX (the dummy's gate) rises only after DNXB has fallen
XMD4 ND1 UPB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; series pull-down
XMD5 ND2 DNB VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.15 ; ZD = NOR(DNB, UP) = DN.UPB; wide series PMOS: ZD rises first, DNXB (into C_s) falls first (W=10 left DNX first: the cells' XP floated, DN lost half at 100 ps)
XMD6 ZD UP ND2 VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.15 ; series pull-up
XMD7 ZD DNB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; parallel pull-down
XMD8 ZD UP VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; parallel pull-down
* --- line drivers on the low-swing rails (each line: 24 steering gates and its wire, about 25 fF) ---
XMX1 UPX YU VH VDDA sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ; UPX = NOT YU, high level VH: low-Vt PMOS, as VH leaves only about 1 V of gate drive; wide, so UPX (into C_s) rises first
XMX2 UPX YU VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ; UPX low
XMX3 UPXB ZU VH VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ; UPXB = NOT ZU, high level VH
XMX4 UPXB ZU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; UPXB low: narrow, so UPXB falls after UPX has risen
XMX5 DNX YD VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ; DNX = NOT YD, high VDD (the dummy switch off)
XMX6 DNX YD VL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 ; DNX low level VL: low-Vt NMOS, as VL leaves only about 1.1 V of gate drive
XMX7 DNXB ZD VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ; DNXB = NOT ZD, high VDD
XMX8 DNXB ZD VL VSS sky130_fd_pr__nfet_01v8_lvt W=12 L=0.35 ; DNXB low level VL: wide, DNXB must fall ahead of DNX rising on only 1.2 V of drive
C1 YU VSS 1f ; wire load
C2 ZU VSS 1f ; wire load
C3 YD VSS 1f ; wire load
C4 ZD VSS 1f ; wire load
.ends
