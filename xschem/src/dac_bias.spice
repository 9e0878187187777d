* dac_bias: the 24 unit currents of the DAC, ID0 .. ID23, growing by 2^(1/24) along the chain
* so that every cell moves the frequency by the same share (about 2.9 %). ID_k = 2.93 uA * 2^(k/24):
* the 24 together equal the 100 uA of code and proportional current at chain empty (span 2 : 1).
* VRP's unit (10 uA) is folded through an NMOS pair into a wide PMOS diode (10 uA in W=20 L=2),
* so the tails need only about 0.2 V: the DAC pair's tail may rise to VDD - 0.2 V.
* All tails at L=2 (the diode's L), width in proportion to current.
.subckt dac_bias VRP ID0 ID1 ID2 ID3 ID4 ID5 ID6 ID7 ID8 ID9 ID10 ID11 ID12 ID13 ID14 ID15 ID16 ID17 ID18 ID19 ID20 ID21 ID22 ID23 VDDA VSS
XM1 N1 VRP VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=2 ; unit mirror of VRP: 10 uA
XM2 N1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; folds the unit to NMOS
XM3 DP N1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 ; 10 uA out of the wide PMOS diode
XM4 DP DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=2 ; wide diode: 10 uA at low overdrive, tail headroom about 0.2 V
XT0 ID0 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=5.86 L=2 ; 2.93 uA: cell 0, 2^(0/24) x the first
XT1 ID1 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.03 L=2 ; 3.02 uA: cell 1, 2^(1/24) x the first
XT2 ID2 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.21 L=2 ; 3.10 uA: cell 2, 2^(2/24) x the first
XT3 ID3 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.39 L=2 ; 3.20 uA: cell 3, 2^(3/24) x the first
XT4 ID4 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.58 L=2 ; 3.29 uA: cell 4, 2^(4/24) x the first
XT5 ID5 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.77 L=2 ; 3.39 uA: cell 5, 2^(5/24) x the first
XT6 ID6 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=6.97 L=2 ; 3.48 uA: cell 6, 2^(6/24) x the first
XT7 ID7 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.17 L=2 ; 3.59 uA: cell 7, 2^(7/24) x the first
XT8 ID8 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.38 L=2 ; 3.69 uA: cell 8, 2^(8/24) x the first
XT9 ID9 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.60 L=2 ; 3.80 uA: cell 9, 2^(9/24) x the first
XT10 ID10 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=7.82 L=2 ; 3.91 uA: cell 10, 2^(10/24) x the first
XT11 ID11 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8.05 L=2 ; 4.03 uA: cell 11, 2^(11/24) x the first
XT12 ID12 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8.29 L=2 ; 4.14 uA: cell 12, 2^(12/24) x the first
XT13 ID13 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8.53 L=2 ; 4.27 uA: cell 13, 2^(13/24) x the first
XT14 ID14 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=8.78 L=2 ; 4.39 uA: cell 14, 2^(14/24) x the first
XT15 ID15 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.04 L=2 ; 4.52 uA: cell 15, 2^(15/24) x the first
XT16 ID16 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.30 L=2 ; 4.65 uA: cell 16, 2^(16/24) x the first
XT17 ID17 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.58 L=2 ; 4.79 uA: cell 17, 2^(17/24) x the first
XT18 ID18 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=9.86 L=2 ; 4.93 uA: cell 18, 2^(18/24) x the first
XT19 ID19 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10.14 L=2 ; 5.07 uA: cell 19, 2^(19/24) x the first
XT20 ID20 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10.44 L=2 ; 5.22 uA: cell 20, 2^(20/24) x the first
XT21 ID21 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10.75 L=2 ; 5.37 uA: cell 21, 2^(21/24) x the first
XT22 ID22 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=11.06 L=2 ; 5.53 uA: cell 22, 2^(22/24) x the first
XT23 ID23 DP VDDA VDDA sky130_fd_pr__pfet_01v8 W=11.39 L=2 ; 5.69 uA: cell 23, 2^(23/24) x the first
C1 DP VSS 5f ; wire load: the gate line runs along 24 tails
C2 N1 VSS 1f ; wire load, short net
.ends
