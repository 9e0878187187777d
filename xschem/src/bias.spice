* bias: beta multiplier with start-up, and from it a flat-TC current (PTAT plus Vgs/R).
* Core: MN1 (1x) and MN2 (8x, source resistor RB) under the pfet mirror MP1/MP2 give
* I_P = n Vt ln(8)/RB (PTAT, about 5 uA). Vgs/R: MP3 copies I_P into MC1; the follower MC2 holds
* node X at Vgs(MC1) across RC, so I_C = Vgs/RC (CTAT, about 5 uA) flows in the diode MP4.
* Each output master sums copies of both: 10 uA = kp/4 x I_P + kc/4 x I_C. VBN's ratio makes it
* flat from -40 to 125 C; VRN's leans to Vgs/R, which falls as the ring's thresholds fall (R3).
* VBN and VRN are nfet_01v8 W=2 L=2 diodes at 10 uA; VBP and
* VRP are pfet_01v8 W=4 L=2 diodes fed by a unit n copy. The ring's lines VRN and VRP go out
* through an RC of res_high_po and MIM, corner below 200 kHz (design review R14).
* Loads: gate lines draw no DC current; each line drives any number of unit gates of its own kind.
* EN low: core off, VBN and VRN at VSS, VBP and VRP at VDDA.
* Start-up (R18): for about 1 us after EN or the supply rises, switches short the filter
* resistors, so the ring has its current within a few hundred ns instead of waiting out the 1.3 us
* filter (a ring with no current has no defined state). A weak pull-up and a MIM set the time.
.subckt bias EN VBN VBP VRN VRP VDDA VSS
* --- enable ---
XE1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; EN inverter
XE2 ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; EN inverter
XE3 PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; EN low: p mirror off
XE4 NG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; EN low: n diode off
XE5 CG EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; EN low: Vgs/R mirror off
XE6 A ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; EN low: follower off
XE7 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; EN low: VBN at VSS
XE8 VRN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; EN low: VRN at VSS
XE9 VBP EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; EN low: VBP at VDDA
XE10 VRP EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; EN low: VRP at VDDA
* --- beta multiplier ---
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ; 1x, moderate inversion at 5 uA
XMN2 PG NG NS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 m=8 ; 8x: dVgs = n Vt ln 8 across RB
XRB NS VSS VSS sky130_fd_pr__res_high_po_0p35 L=14.8 ; RB about 15.7k: I_P about 5.9 uA
XMP1 NG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 ; p mirror, 4 units; lvt (Vsg 0.7 V) leaves the follower MC2 room at -40 C
XMP2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 ; p mirror diode, 4 units
* --- start-up: SU high while NG is low pulls current from PG into NG ---
XS1 SU ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 ; weak pull-up, about 1 uA, only while EN high
XS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ; running (NG about 0.6 V): SU low
XS3 PG SU NG VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ; kick: PG down, NG up; off once running
* --- Vgs/R ---
XMP3 A PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 ; copy of I_P into MC1
XMC1 A X VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ; Vgs at I_P: the CTAT voltage
XMC2 CG A X VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=1 ; follower, lvt: keeps A low enough for MP3 to stay saturated at 1.71 V
XRC X VSS VSS sky130_fd_pr__res_high_po_0p35 L=101 ; RC about 102k: I_C = Vgs/RC about 6.5 uA, two thirds of the sum
XMP4 CG CG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 ; I_C diode, 4 units
XCA A VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 ; 70 fF: dominant pole of the MC1/MC2 loop
* --- outputs: pumps and chain ---
XOP1 VBN PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=2 ; half of I_P: PTAT share about a third of the sum
XOC1 VBN CG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4 ; kc/4 of I_C into the VBN master
XOB1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; VBN master: unit nfet at 10 uA
XOB2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; unit copy: 10 uA for the VBP master
XOB3 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ; VBP master: unit pfet at 10 uA
* --- outputs: ring, filtered ---
XOP2 RN PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=1 m=1 ; an eighth of I_P: the ring wants less current hot (R3)
XOC2 RN CG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=5 ; 5/4 of I_C: Vgs/R tracks the ring's switching threshold
XOR1 RN RN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; VRN master: unit nfet at 10 uA
XOR2 RP RN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; unit copy for the VRP master
XOR3 RP RP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ; VRP master: unit pfet at 10 uA
* --- fast settle of the ring filters ---
XT1 TM ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=16 ; timer charge, about 0.5 uA
XT2 TM ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; timer reset while EN low
XCT TM VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 ; 0.8 pF: about 1 us, past the slew of VRP
XT3 FS TM VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=1 ; FS high while TM low
XT4 FS TM VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ; FS inverter
XFN RN FS VRN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; shorts XRFN during start-up
XFP RP FS VRP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; shorts XRFP during start-up
XRFN RN VRN VSS sky130_fd_pr__res_high_po_0p35 L=500 ; filter R about 500k
XCFN VRN VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1 ; filter C about 2.6 pF: corner 120 kHz at tt, 158 kHz with res and cap low (ff -40 C), margin under 200 kHz (32 x 32 gave 199.8 kHz there)
XRFP RP VRP VSS sky130_fd_pr__res_high_po_0p35 L=500 ; filter R about 500k
XCFP VDDA VRP sky130_fd_pr__cap_mim_m3_1 W=36 L=36 MF=1 ; filter C to VDDA: VRP follows supply steps
.ends
