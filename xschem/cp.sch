v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Current reference and taps} 0 -140 0 0 0.4 0.4 {}
T {Icp = 20 x I2, I2 = 10 uA x R1/R2; CPT = k adds k x 5.5 % of 40k to R1 and takes it from R2} 0 -90 0 0 0.2 0.2 {}
T {Masters} 1940 -140 0 0 0.4 0.4 {}
T {Steered outputs} 2640 -140 0 0 0.4 0.4 {}
T {DM: the dummy node at VDD/2} 2640 -90 0 0 0.2 0.2 {}
T {Reset NOR and class-AB reset} 3400 -140 0 0 0.4 0.4 {}
T {PROP back to VDD/2 while REF and FB are both low} 3400 -90 0 0 0.2 0.2 {}
T {Cp} 4960 -140 0 0 0.4 0.4 {}
N -100 0 5140 0 {lab=VDDA}
N -100 760 5140 760 {lab=VSS}
C {iopin.sym} -100 0 0 1 {name=p13 lab=VDDA}
C {iopin.sym} -100 760 0 1 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=I0P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=I0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 60 0 1 {name=b1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 200 0 1 {name=b2 sig_type=std_logic lab=VSS}
N 120 0 120 30 {}
N 120 90 120 170 {}
N 80 60 80 200 {}
N 120 230 120 760 {}
N 80 130 40 130 {}
C {iopin.sym} 40 130 0 1 {name=p8 lab=CPT0}
C {lab_pin.sym} 120 130 0 1 {name=l1 sig_type=std_logic lab=CB0}
T {tap bit inverter, static} 130 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 60 0 0 {name=I1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=I1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 60 0 1 {name=b3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 340 200 0 1 {name=b4 sig_type=std_logic lab=VSS}
N 340 0 340 30 {}
N 340 90 340 170 {}
N 300 60 300 200 {}
N 340 230 340 760 {}
N 300 130 260 130 {}
C {iopin.sym} 260 130 0 1 {name=p9 lab=CPT1}
C {lab_pin.sym} 340 130 0 1 {name=l2 sig_type=std_logic lab=CB1}
T {tap bit inverter} 350 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 60 0 0 {name=I2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 200 0 0 {name=I2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 60 0 1 {name=b5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 560 200 0 1 {name=b6 sig_type=std_logic lab=VSS}
N 560 0 560 30 {}
N 560 90 560 170 {}
N 520 60 520 200 {}
N 560 230 560 760 {}
N 520 130 480 130 {}
C {iopin.sym} 480 130 0 1 {name=p10 lab=CPT2}
C {lab_pin.sym} 560 130 0 1 {name=l3 sig_type=std_logic lab=CB2}
T {tap bit inverter} 570 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 60 0 0 {name=I3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=I3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 60 0 1 {name=b7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 780 200 0 1 {name=b8 sig_type=std_logic lab=VSS}
N 780 0 780 30 {}
N 780 90 780 170 {}
N 740 60 740 200 {}
N 780 230 780 760 {}
N 740 130 700 130 {}
C {iopin.sym} 700 130 0 1 {name=p11 lab=CPT3}
C {lab_pin.sym} 780 130 0 1 {name=l4 sig_type=std_logic lab=CB3}
T {tap bit inverter} 790 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 170 0 0 {name=PB1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 270 0 0 {name=PB2 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 370 0 0 {name=PB3 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 470 0 0 {name=PB4 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=b9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 270 0 1 {name=b10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 370 0 1 {name=b11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 470 0 1 {name=b12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 170 0 0 {name=l5 sig_type=std_logic lab=CPT0}
C {lab_pin.sym} 980 270 0 0 {name=l6 sig_type=std_logic lab=CPT1}
C {lab_pin.sym} 980 370 0 0 {name=l7 sig_type=std_logic lab=CPT2}
C {lab_pin.sym} 980 470 0 0 {name=l8 sig_type=std_logic lab=CPT3}
T {bypass bit 0 while CPT0 = 0} 880 120 0 0 0.15 0.15 {}
T {bypass bit 1 while CPT1 = 0} 880 220 0 0 0.15 0.15 {}
T {bypass bit 2 while CPT2 = 0} 880 320 0 0 0.15 0.15 {}
T {bypass bit 3 while CPT3 = 0} 880 420 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 70 0 0 {name=R1A L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 170 0 0 {name=R1B L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 270 0 0 {name=R1C L=3.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 370 0 0 {name=R1D L=8.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 470 0 0 {name=R1E L=16.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1180 70 0 0 {name=b13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 170 0 0 {name=b14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 270 0 0 {name=b15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 370 0 0 {name=b16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 470 0 0 {name=b17 sig_type=std_logic lab=VSS}
T {R1 base, 22.4k} 1310 65 0 0 0.15 0.15 {}
T {bit 0: 2.2k step} 1310 165 0 0 0.15 0.15 {}
T {bit 1: 4.4k step} 1310 265 0 0 0.15 0.15 {}
T {bit 2: 8.8k step} 1310 365 0 0 0.15 0.15 {}
T {bit 3: 17.6k step} 1310 465 0 0 0.15 0.15 {}
N 1200 0 1200 40 {}
N 1200 100 1200 140 {}
N 1200 200 1200 240 {}
N 1200 300 1200 340 {}
N 1200 400 1200 440 {}
N 1200 500 1200 540 {}
N 1020 140 1200 140 {}
N 1020 200 1200 200 {}
N 1020 240 1200 240 {}
N 1020 300 1200 300 {}
N 1020 340 1200 340 {}
N 1020 400 1200 400 {}
N 1020 440 1200 440 {}
N 1020 500 1200 500 {}
C {lab_wire.sym} 1120 500 0 0 {name=l9 sig_type=std_logic lab=S1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 570 0 1 {name=P1 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=b18 sig_type=std_logic lab=VDDA}
T {lvt, wide: weak inversion,} 1040 590 0 0 0.15 0.15 {}
T {degenerated 10 uA diode} 1040 605 0 0 0.15 0.15 {}
N 1200 600 1200 650 {}
N 1240 570 1240 620 {}
N 1240 620 1200 620 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 680 0 0 {name=N0 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 680 0 1 {name=b19 sig_type=std_logic lab=VSS}
T {10 uA unit of VBN} 1210 715 0 0 0.15 0.15 {}
N 1200 710 1200 760 {}
N 1160 680 1100 680 {}
C {iopin.sym} 1100 680 0 1 {name=p7 lab=VBN}
N 1240 570 1460 570 {}
C {lab_wire.sym} 1350 570 0 0 {name=l10 sig_type=std_logic lab=G1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 570 0 0 {name=P2 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 570 0 1 {name=b20 sig_type=std_logic lab=VDDA}
T {as P1: equal Vsg at the middle tap} 1510 605 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 70 0 0 {name=R2A L=21.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 170 0 0 {name=R2B L=1.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 270 0 0 {name=R2C L=3.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 370 0 0 {name=R2D L=8.1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 470 0 0 {name=R2E L=16.9 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1480 70 0 0 {name=b21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 170 0 0 {name=b22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 270 0 0 {name=b23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 370 0 0 {name=b24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 470 0 0 {name=b25 sig_type=std_logic lab=VSS}
T {R2 base, as R1} 1610 65 0 0 0.15 0.15 {}
T {bit 0, as R1} 1610 165 0 0 0.15 0.15 {}
T {bit 1, as R1} 1610 265 0 0 0.15 0.15 {}
T {bit 2, as R1} 1610 365 0 0 0.15 0.15 {}
T {bit 3, as R1} 1610 465 0 0 0.15 0.15 {}
N 1500 0 1500 40 {}
N 1500 100 1500 140 {}
N 1500 200 1500 240 {}
N 1500 300 1500 340 {}
N 1500 400 1500 440 {}
N 1500 500 1500 540 {}
N 1500 140 1760 140 {}
N 1500 200 1760 200 {}
N 1500 240 1760 240 {}
N 1500 300 1760 300 {}
N 1500 340 1760 340 {}
N 1500 400 1760 400 {}
N 1500 440 1760 440 {}
N 1500 500 1760 500 {}
C {lab_wire.sym} 1640 500 0 0 {name=l11 sig_type=std_logic lab=S2}
C {sky130_fd_pr/pfet_01v8.sym} 1780 170 0 1 {name=PC1 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 270 0 1 {name=PC2 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 370 0 1 {name=PC3 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 470 0 1 {name=PC4 W=16 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 170 0 0 {name=b26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1760 270 0 0 {name=b27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1760 370 0 0 {name=b28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1760 470 0 0 {name=b29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1800 170 0 1 {name=l12 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1800 270 0 1 {name=l13 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1800 370 0 1 {name=l14 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 1800 470 0 1 {name=l15 sig_type=std_logic lab=CB3}
T {bypass bit 0 while CPT0 = 1} 1890 120 0 1 0.15 0.15 {}
T {bypass bit 1 while CPT1 = 1} 1890 220 0 1 0.15 0.15 {}
T {bypass bit 2 while CPT2 = 1} 1890 320 0 1 0.15 0.15 {}
T {bypass bit 3 while CPT3 = 1} 1890 420 0 1 0.15 0.15 {}
N 1500 600 1500 620 {}
N 1500 620 2200 620 {}
C {lab_pin.sym} 2200 620 0 1 {name=l16 sig_type=std_logic lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 710 0 0 {name=CGN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF: holds GN} 1910 745 0 0 0.15 0.15 {}
N 1900 620 1900 680 {}
N 1900 740 1900 760 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 680 0 1 {name=N3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 680 0 0 {name=b30 sig_type=std_logic lab=VSS}
T {DN master at I2 = 5 to 17 uA;} 2150 725 0 1 0.15 0.15 {}
T {W=4: P2 saturated at the top tap} 2150 740 0 1 0.15 0.15 {}
N 2160 620 2160 650 {}
N 2200 620 2200 680 {}
N 2160 710 2160 760 {}
N 2200 680 2320 680 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 680 0 0 {name=N4 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 680 0 1 {name=b31 sig_type=std_logic lab=VSS}
T {I2 for the UP master} 2370 715 0 0 0.15 0.15 {}
N 2360 710 2360 760 {}
N 2360 590 2360 650 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 560 0 1 {name=P4 W=8.25 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 560 0 0 {name=b32 sig_type=std_logic lab=VDDA}
T {UP master at I2, lvt;} 2340 490 0 1 0.15 0.15 {}
T {3 % wider than PU's unit} 2340 505 0 1 0.15 0.15 {}
N 2360 0 2360 530 {}
N 2400 560 2400 610 {}
N 2400 610 2360 610 {}
N 2400 560 2480 560 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 300 0 0 {name=CGP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF: holds GP to VDDA} 2490 335 0 0 0.15 0.15 {}
N 2480 0 2480 270 {}
N 2480 330 2480 560 {}
C {lab_pin.sym} 2480 560 0 1 {name=l17 sig_type=std_logic lab=GP}
C {sky130_fd_pr/nfet_01v8.sym} 2680 120 0 0 {name=DT W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 120 0 1 {name=b33 sig_type=std_logic lab=VSS}
T {DM's mid-supply pair, 6 uA} 2710 155 0 0 0.15 0.15 {}
N 2700 0 2700 90 {}
N 2660 120 2660 60 {}
N 2660 60 2700 60 {}
N 2700 150 2700 590 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 620 0 0 {name=DB W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2700 620 0 1 {name=b34 sig_type=std_logic lab=VSS}
T {lower diode of the pair} 2710 655 0 0 0.15 0.15 {}
N 2700 650 2700 760 {}
N 2660 620 2660 560 {}
N 2660 560 2700 560 {}
N 2700 380 2900 380 {}
C {lab_wire.sym} 2850 380 0 0 {name=l18 sig_type=std_logic lab=DM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 440 0 0 {name=CDM model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: 0.2 V on a 1 ns pulse} 2770 475 0 0 0.15 0.15 {}
N 2760 410 2760 380 {}
N 2760 470 2760 760 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 90 0 0 {name=PU W=8 L=1 nf=1 mult=20 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3000 90 0 1 {name=b35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2960 90 0 0 {name=l19 sig_type=std_logic lab=GP}
T {20 x master: Icp = 200 uA;} 3010 125 0 0 0.15 0.15 {}
T {L=1 as ND} 3010 140 0 0 0.15 0.15 {}
N 3000 0 3000 60 {}
N 3000 120 3000 160 {}
N 2900 160 3100 160 {}
C {lab_wire.sym} 2950 160 0 0 {name=l20 sig_type=std_logic lab=DU}
C {sky130_fd_pr/pfet_01v8.sym} 2880 220 0 0 {name=PS2 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 220 0 1 {name=b36 sig_type=std_logic lab=VDDA}
T {UP off: to DM} 2910 255 0 0 0.15 0.15 {}
N 2900 160 2900 190 {}
N 2900 250 2900 510 {}
N 2860 220 2820 220 {}
C {iopin.sym} 2820 220 0 1 {name=p1 lab=UP}
C {sky130_fd_pr/pfet_01v8.sym} 3120 220 0 1 {name=PS1 W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 220 0 0 {name=b37 sig_type=std_logic lab=VDDA}
T {UP on: to PROP; W=12} 3180 265 0 1 0.15 0.15 {}
T {keeps PU saturated at ss -40 C} 3180 280 0 1 0.15 0.15 {}
N 3100 160 3100 190 {}
N 3100 250 3100 510 {}
N 3140 220 3180 220 {}
C {iopin.sym} 3180 220 0 0 {name=p2 lab=UPB}
N 3100 380 3200 380 {}
C {lab_pin.sym} 3200 380 0 1 {name=l21 sig_type=std_logic lab=PROP}
C {sky130_fd_pr/nfet_01v8.sym} 2880 540 0 0 {name=NS2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 540 0 1 {name=b38 sig_type=std_logic lab=VSS}
T {DN off: from DM} 2910 575 0 0 0.15 0.15 {}
N 2900 570 2900 600 {}
N 2860 540 2820 540 {}
C {iopin.sym} 2820 540 0 1 {name=p4 lab=DNB}
C {sky130_fd_pr/nfet_01v8.sym} 3120 540 0 1 {name=NS1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 540 0 0 {name=b39 sig_type=std_logic lab=VSS}
T {DN on: from PROP} 3180 585 0 1 0.15 0.15 {}
N 3100 570 3100 600 {}
N 3140 540 3180 540 {}
C {iopin.sym} 3180 540 0 0 {name=p3 lab=DN}
N 2900 600 3100 600 {}
C {lab_wire.sym} 2950 600 0 0 {name=l22 sig_type=std_logic lab=DD}
N 3000 600 3000 640 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 670 0 0 {name=ND W=4 L=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3000 670 0 1 {name=b40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 670 0 0 {name=l23 sig_type=std_logic lab=GN}
T {DN sink, 20 x master} 3010 705 0 0 0.15 0.15 {}
N 3000 700 3000 760 {}
C {sky130_fd_pr/pfet_01v8.sym} 3540 90 0 0 {name=RS2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 90 0 1 {name=b41 sig_type=std_logic lab=VDDA}
T {NOR p stack} 3570 125 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3540 180 0 0 {name=RS1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3560 180 0 1 {name=b42 sig_type=std_logic lab=VDDA}
T {W=2: reset starts within 0.1 ns} 3570 215 0 0 0.15 0.15 {}
N 3560 0 3560 60 {}
N 3560 120 3560 150 {}
N 3560 210 3560 260 {}
N 3400 90 3520 90 {}
C {iopin.sym} 3400 90 0 1 {name=p6 lab=FB}
N 3400 180 3520 180 {}
C {iopin.sym} 3400 180 0 1 {name=p5 lab=REF}
N 3440 180 3440 330 {}
C {sky130_fd_pr/nfet_01v8.sym} 3460 330 0 0 {name=RS3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 330 0 1 {name=b43 sig_type=std_logic lab=VSS}
T {NOR n} 3490 365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3660 330 0 0 {name=RS4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 330 0 1 {name=b44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3640 330 0 0 {name=l24 sig_type=std_logic lab=FB}
T {NOR n} 3690 365 0 0 0.15 0.15 {}
N 3480 260 3760 260 {}
C {lab_wire.sym} 3620 260 0 0 {name=l25 sig_type=std_logic lab=RS}
N 3480 260 3480 300 {}
N 3680 260 3680 300 {}
N 3480 360 3480 760 {}
N 3680 360 3680 760 {}
N 3760 260 3760 540 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 420 0 0 {name=RS6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 420 0 1 {name=b45 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3780 540 0 0 {name=RS5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 540 0 1 {name=b46 sig_type=std_logic lab=VSS}
T {RSB for the p drain switch} 3810 575 0 0 0.15 0.15 {}
N 3800 0 3800 390 {}
N 3800 450 3800 510 {}
N 3800 570 3800 760 {}
N 3800 480 3860 480 {}
C {lab_pin.sym} 3860 480 0 1 {name=l26 sig_type=std_logic lab=RSB}
C {sky130_fd_pr/nfet_01v8.sym} 4020 120 0 0 {name=MT W=2.4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 120 0 1 {name=b47 sig_type=std_logic lab=VSS}
T {mid-supply pair, 2 uA;} 4050 155 0 0 0.15 0.15 {}
T {4:1 for the body effect} 4050 170 0 0 0.15 0.15 {}
N 4040 0 4040 90 {}
N 4000 120 4000 60 {}
N 4000 60 4040 60 {}
N 4040 150 4040 300 {}
C {sky130_fd_pr/nfet_01v8.sym} 4020 330 0 0 {name=MN W=0.6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4040 330 0 1 {name=b48 sig_type=std_logic lab=VSS}
T {lower diode of the pair} 4050 365 0 0 0.15 0.15 {}
N 4000 330 4000 270 {}
N 4000 270 4040 270 {}
N 4040 360 4040 760 {}
N 4040 240 4400 240 {}
C {lab_wire.sym} 4120 240 0 0 {name=l27 sig_type=std_logic lab=VM}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4180 300 0 0 {name=CVM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {0.2 pF: VM quiet} 4190 335 0 0 0.15 0.15 {}
N 4180 270 4180 240 {}
N 4180 330 4180 760 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 70 0 0 {name=RT L=52 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4380 70 0 0 {name=b49 sig_type=std_logic lab=VSS}
T {55k: 3.3 to 4.6 uA into RN} 4510 65 0 0 0.15 0.15 {}
N 4400 0 4400 40 {}
N 4400 100 4400 150 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4380 180 0 0 {name=RN W=2 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4400 180 0 1 {name=b50 sig_type=std_logic lab=VSS}
T {n replica: VGN = VM + Vgs, lvt for room} 4410 215 0 0 0.15 0.15 {}
N 4360 180 4360 125 {}
N 4360 125 4400 125 {}
N 4400 210 4400 270 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 300 0 0 {name=RP W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4400 300 0 1 {name=b51 sig_type=std_logic lab=VDDA}
T {p replica: VGP = VM - Vsg; 1.5 x n} 4410 335 0 0 0.15 0.15 {}
N 4360 300 4360 355 {}
N 4360 355 4400 355 {}
N 4400 330 4400 420 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4400 450 0 0 {name=RB L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 4380 450 0 0 {name=b52 sig_type=std_logic lab=VSS}
T {100k: PROP rests within 5 mV of VDD/2} 4415 490 0 0 0.15 0.15 {}
N 4400 480 4400 760 {}
N 4400 125 4700 125 {}
C {lab_wire.sym} 4520 125 0 0 {name=l28 sig_type=std_logic lab=VGN}
N 4700 125 4700 240 {}
N 4700 240 4760 240 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4580 155 0 0 {name=CGA model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: holds VGN} 4590 190 0 0 0.15 0.15 {}
N 4580 185 4580 760 {}
N 4400 380 4700 380 {}
C {lab_wire.sym} 4520 380 0 0 {name=l29 sig_type=std_logic lab=VGP}
N 4700 380 4700 440 {}
N 4700 440 4760 440 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4620 410 0 0 {name=CGB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {1 pF: holds VGP} 4630 445 0 0 0.15 0.15 {}
N 4620 440 4620 760 {}
C {sky130_fd_pr/pfet_01v8.sym} 4780 90 0 0 {name=SA W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4800 90 0 1 {name=b53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4760 90 0 0 {name=l30 sig_type=std_logic lab=RSB}
T {FN's drain to VDDA in reset only} 4810 125 0 0 0.15 0.15 {}
N 4800 0 4800 60 {}
N 4800 120 4800 210 {}
C {lab_wire.sym} 4800 165 0 0 {name=l31 sig_type=std_logic lab=DA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4780 240 0 0 {name=FN W=2 L=0.35 nf=1 mult=14 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4800 240 0 1 {name=b54 sig_type=std_logic lab=VSS}
T {n follower, 14 x replica:} 4810 275 0 0 0.15 0.15 {}
T {47 to 82 uA at rest} 4810 290 0 0 0.15 0.15 {}
N 4800 270 4800 410 {}
N 4800 340 5100 340 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4780 440 0 0 {name=FP W=3 L=0.35 nf=1 mult=14 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4800 440 0 1 {name=b55 sig_type=std_logic lab=VDDA}
T {p follower, 14 x replica:} 4810 475 0 0 0.15 0.15 {}
T {10 mV in 1.5 ns at ss 125 C} 4810 490 0 0 0.15 0.15 {}
N 4800 470 4800 590 {}
C {sky130_fd_pr/nfet_01v8.sym} 4780 620 0 0 {name=SB W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4800 620 0 1 {name=b56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4760 620 0 0 {name=l32 sig_type=std_logic lab=RS}
T {FP's drain to VSS in reset only;} 4810 655 0 0 0.15 0.15 {}
T {release dumps cancel to 1 mV} 4810 670 0 0 0.15 0.15 {}
N 4800 650 4800 760 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 370 0 0 {name=CP model=cap_mim_m3_1 W=11.45 L=11.45 MF=1 spiceprefix=X}
T {0.27 pF; with the followers' 0.17 pF} 5010 405 0 0 0.15 0.15 {}
T {and PROP's wiring, Cp = 0.5 pF} 5010 420 0 0 0.15 0.15 {}
N 5000 400 5000 760 {}
C {iopin.sym} 5100 340 0 0 {name=p12 lab=PROP}
