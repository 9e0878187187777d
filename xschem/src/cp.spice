* cp: actively damped proportional charge pump (thesis, Charge Pump with active damping).
* UP sources Icp into PROP, DN sinks Icp; both sources are always on and steered to PROP or to
* a dummy node DM (no triode kick on the mirror gates, no drain-charge dump), held at VDD/2 by its own
* diode pair. When REF and FB are both low, a class-AB follower pair (FN pulls up, FP pulls down) returns
* PROP to VDD/2: their gates sit one replica Vgs above and below VM, a quiet 2 uA diode pair, so they
* carry 47 to 82 uA at rest and mA while PROP is away; their drains are switched to the rails only
* while RS = NOR(REF, FB) is high, so they draw nothing and leave PROP free while REF or FB is high.
* Icp = 20 x I2, I2 = 10 uA (VBN unit) x R1/R2: P1 and P2 are equal pfets at equal current at
* the middle tap, so their source drops match and the ratio of the two res_high_po strings sets I2.
* CPT<3:0> = k adds k x 5.5 % of R1c to R1 and takes k x 5.5 % of R2c from R2:
* I2 ~ (1 + a(k-7.5))/(1 - a(k-7.5)): 3.06 to 3.38 : 1 over 16 codes, steps 6.5 to 9.5 % over the corners
* (the top steps shrink at 125 C as Vsg(P2) grows with I2).
* Cp = 0.5 pF in all: a 0.27 pF MIM, the followers' gate and drain capacitance (about 0.17 pF) and the
* drawn wiring on PROP (the MIM shrunk from 0.33 pF for it), set so that Icp/Cp = 0.4 V/ns. Icp/Cp is set
* by one resistor ratio and the MIM: one corner factor.
.subckt cp UP UPB DN DNB REF FB VBN CPT0 CPT1 CPT2 CPT3 PROP VDDA VSS
* --- current reference: 10 uA from VBN, resistor-ratio multiplier ---
XN0 G1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; unit device of VBN: 10 uA
XP1 G1 G1 S1 VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ; wide: near weak inversion, small Vsg change over the tap range; degenerated diode, 10 uA; lvt: Vsg 0.6 V leaves room for the 0.4 V drop
XP2 GN G1 S2 VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=1 ; same size as P1: equal Vsg at the middle tap
XR1A VDDA R1A VSS sky130_fd_pr__res_high_po_0p35 L=21.5 ; R1 base, about 22.4k: with the bypassed switches R1c(1-7.5a), R1c = 40k, a = 0.055
XR1B R1A R1B VSS sky130_fd_pr__res_high_po_0p35 L=1.5 ; R1 bit 0 segment, step a x R1c = 2.2k with its switch (about 0.3k on)
XR1C R1B R1C VSS sky130_fd_pr__res_high_po_0p35 L=3.7 ; R1 bit 1 segment, 4.4k step
XR1D R1C R1D VSS sky130_fd_pr__res_high_po_0p35 L=8.1 ; R1 bit 2 segment, 8.8k step
XR1E R1D S1 VSS sky130_fd_pr__res_high_po_0p35 L=16.9 ; R1 bit 3 segment, 17.6k step
XPB1 R1B CPT0 R1A VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R1 bit 0 while CPT0 = 0
XPB2 R1C CPT1 R1B VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R1 bit 1 while CPT1 = 0
XPB3 R1D CPT2 R1C VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R1 bit 2 while CPT2 = 0
XPB4 S1 CPT3 R1D VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R1 bit 3 while CPT3 = 0
XR2A VDDA R2A VSS sky130_fd_pr__res_high_po_0p35 L=21.5 ; R2 base, as R1 base
XR2B R2A R2B VSS sky130_fd_pr__res_high_po_0p35 L=1.5 ; R2 bit 0 segment
XR2C R2B R2C VSS sky130_fd_pr__res_high_po_0p35 L=3.7 ; R2 bit 1 segment
XR2D R2C R2D VSS sky130_fd_pr__res_high_po_0p35 L=8.1 ; R2 bit 2 segment
XR2E R2D S2 VSS sky130_fd_pr__res_high_po_0p35 L=16.9 ; R2 bit 3 segment
XPC1 R2B CB0 R2A VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R2 bit 0 while CPT0 = 1
XPC2 R2C CB1 R2B VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R2 bit 1 while CPT1 = 1
XPC3 R2D CB2 R2C VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R2 bit 2 while CPT2 = 1
XPC4 S2 CB3 R2D VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ; bypass R2 bit 3 while CPT3 = 1
XI0N CB0 CPT0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter, static
XI0P CB0 CPT0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XI1N CB1 CPT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XI1P CB1 CPT1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XI2N CB2 CPT2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XI2P CB2 CPT2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
XI3N CB3 CPT3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; tap bit inverter
XI3P CB3 CPT3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; tap bit inverter
* --- masters: I2 into the DN master, copied into the UP master ---
XN3 GN GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ; DN master at I2 = 5 to 17 uA; W=4 keeps GN low enough for P2 to stay saturated at the top tap (W=1 put P2 in triode at ss 125 C)
XN4 GP GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 ; copy of I2 for the UP master, as N3
XP4 GP GP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8.25 L=1 ; UP master at I2, lvt for headroom; 3 % wider than XPU's unit for its larger Vsd
XCGN GN VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; 0.2 pF: holds the DN gate line against switching kicks
XCGP VDDA GP sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; 0.2 pF: holds the UP gate line to its source
* --- outputs, steered ---
XPU DU GP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=1 m=20 ; UP source, 20 x master: Icp = 200 uA; L=1 as the DN sink (L=0.5 lost 16 % at ss -40 C)
XPS1 PROP UPB DU VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 ; UP on: DU to PROP; W=12 keeps XPU saturated at ss -40 C (W=6 dropped 0.5 V)
XPS2 DM UP DU VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 ; UP off: DU to the dummy; as XPS1
XND DD GN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 m=20 ; DN sink, 20 x master
XNS1 PROP DN DD VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; DN on: PROP to DD
XNS2 DM DNB DD VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; DN off: dummy to DD
XCDM DM VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 ; 1 pF: dummy node takes a 1 ns single-sided pulse with 0.2 V swing
* --- capacitor and damping reset ---
XCP PROP VSS sky130_fd_pr__cap_mim_m3_1 W=11.45 L=11.45 MF=1 ; 0.27 pF: with the followers' 0.17 pF and PROP's drawn wiring, Cp = 0.5 pF
XRS1 RS REF nrs VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; RS = NOR(REF, FB): high when both low; W=2 so the reset starts within 0.1 ns
XRS2 nrs FB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; NOR p stack
XRS3 RS REF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; NOR n
XRS4 RS FB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; NOR n
XRS5 RSB RS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; RSB for the p drain switch
XRS6 RSB RS VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; RSB inverter p
XDT VDDA VDDA DM VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ; the dummy's own mid-supply pair (about 6 uA), always on
XDB DM DM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 ; lower diode of the dummy's pair
* --- class-AB reset: follower pair FN/FP biased by replicas RN/RP from VM, drains switched by RS ---
XMT VDDA VDDA VM VSS sky130_fd_pr__nfet_01v8 W=2.4 L=4 ; mid-supply pair of two n diodes, 4:1 for the body effect, about 2 uA: VM within 11 mV of VDD/2, and it takes the replicas' difference current
XMN VM VM VSS VSS sky130_fd_pr__nfet_01v8 W=0.6 L=4 ; lower diode of the pair
XCVM VM VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 ; 0.2 pF: VM quiet
XRT VDDA VGN VSS sky130_fd_pr__res_high_po_0p35 L=52 ; about 55k: 3.3 to 4.6 uA into the n replica over the corners (0.2 V left above VM + Vgs)
XRN VGN VGN VM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 ; n replica: VGN = VM + Vgs; lvt, since nfet_01v8 with its body effect needs 0.8 V and leaves no room at 1.71 V
XRP VGP VGP VM VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ; p replica: VGP = VM - Vsg; 1.5 x the n width for the weaker pfet
XRB VGP VSS VSS sky130_fd_pr__res_high_po_0p35 L=100 ; about 100k: the p replica's current, ratio to RT chosen so that PROP rests within 5 mV of VDD/2
XCGA VGN VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 ; 1 pF: holds VGN against the followers' gate charge while PROP swings (0.1 pF left a 20 mV kick and a slow tail)
XCGB VGP VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 ; 1 pF: as XCGA
XFN DA VGN PROP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 m=14 ; n follower, 14 x replica: 47 to 82 uA with PROP at rest during reset (corners), mA while PROP is low
XFP DB VGP PROP VDDA sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 m=14 ; p follower, 14 x replica; m=14 meets 10 mV in 1.5 ns at ss 125 C
XSA DA RSB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ; FN's drain to VDDA only in reset: no current and no pull while REF or FB is high
XSB DB RS VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ; FP's drain to VSS only in reset; the drains' dumps at release cancel to about 1 mV on PROP
.ends
