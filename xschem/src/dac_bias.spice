* dac_bias: the 24 unit currents of the DAC, ID0 .. ID23, growing along the chain so that every
* cell moves the frequency by the same share (about 2.9 %). The ring's f rises slower than its
* current at the top, so the units grow about 4.8 % a cell, not 2^(1/24): each width is the
* 2^(k/24) width scaled by the mean step over the codes at tt (VCO bench, cell steps 3.6 to 2.4 %).
* VRP's unit (10 uA) is folded through an NMOS pair into a wide PMOS diode (10 uA in W=18.9 L=2),
* so the tails need only about 0.2 V: the DAC pair's tail may rise to VDD - 0.2 V.
* All tails at L=2 (the diode's L), width in proportion to current. The tails' gate line DPF is an
* RC below 400 kHz from the diode (R14: the fold's flicker reached the ring unfiltered); it carries
* no signal, so only its 0.5 us settling after start-up is added.
.subckt dac_bias VRP ID0 ID1 ID2 ID3 ID4 ID5 ID6 ID7 ID8 ID9 ID10 ID11 ID12 ID13 ID14 ID15 ID16 ID17 ID18 ID19 ID20 ID21 ID22 ID23 VDDA VSS
XM1 N1 VRP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ; unit mirror of VRP: 10 uA
XM2 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; folds the unit to NMOS
XM3 DP N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA out of the wide PMOS diode
XM4 DP DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=18.9 L=2 ; wide diode: 10 uA at low overdrive, tail headroom about 0.2 V; W 18.9 (was 20): the tails 6 % up restore the chain's span
XT0 ID0 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.54 L=2 ; 2.27 uA: cell 0, width from the measured step
XT1 ID1 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.73 L=2 ; 2.37 uA: cell 1, width from the measured step
XT2 ID2 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=4.97 L=2 ; 2.48 uA: cell 2, width from the measured step
XT3 ID3 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.20 L=2 ; 2.60 uA: cell 3, width from the measured step
XT4 ID4 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.46 L=2 ; 2.73 uA: cell 4, width from the measured step
XT5 ID5 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.69 L=2 ; 2.85 uA: cell 5, width from the measured step
XT6 ID6 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.98 L=2 ; 2.99 uA: cell 6, width from the measured step
XT7 ID7 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.23 L=2 ; 3.12 uA: cell 7, width from the measured step
XT8 ID8 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.55 L=2 ; 3.27 uA: cell 8, width from the measured step
XT9 ID9 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.78 L=2 ; 3.39 uA: cell 9, width from the measured step
XT10 ID10 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.11 L=2 ; 3.56 uA: cell 10, width from the measured step
XT11 ID11 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.47 L=2 ; 3.73 uA: cell 11, width from the measured step
XT12 ID12 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.78 L=2 ; 3.89 uA: cell 12, width from the measured step
XT13 ID13 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=8.13 L=2 ; 4.07 uA: cell 13, width from the measured step
XT14 ID14 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=8.54 L=2 ; 4.27 uA: cell 14, width from the measured step
XT15 ID15 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=8.97 L=2 ; 4.49 uA: cell 15, width from the measured step
XT16 ID16 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.38 L=2 ; 4.69 uA: cell 16, width from the measured step
XT17 ID17 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.86 L=2 ; 4.93 uA: cell 17, width from the measured step
XT18 ID18 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=10.36 L=2 ; 5.18 uA: cell 18, width from the measured step
XT19 ID19 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=10.85 L=2 ; 5.42 uA: cell 19, width from the measured step
XT20 ID20 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=11.39 L=2 ; 5.70 uA: cell 20, width from the measured step
XT21 ID21 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=11.99 L=2 ; 6.00 uA: cell 21, width from the measured step
XT22 ID22 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=12.68 L=2 ; 6.34 uA: cell 22, width from the measured step
XT23 ID23 DPF VDDA VDDA sky130_fd_pr__pfet_01v8 W=13.34 L=2 ; 6.67 uA: cell 23, width from the measured step
XRF DP DPF VSS sky130_fd_pr__res_high_po_0p35 L=142 ; filter R about 150k: 350 kHz with the tails' 2.2 pF of gates and XCF
XCF VDDA DPF sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 ; filter C 0.8 pF to VDDA: the tails' Vsg holds through supply steps
C1 DPF VSS 5f ; wire load: the gate line runs along 24 tails
C2 N1 VSS 1f ; wire load, short net
.ends
