* outbuf: ring output (differential, near rail to rail on VDDA) to a CMOS clock on VDDD.
* Two small input inverters load OUTP and OUTN alike (the ring stays symmetric); a weak
* cross-coupled pair squares their outputs and holds them complementary; two tapered inverters
* drive the load (the divider's flops, or 100 fF at the output pin). Y follows INP.
.subckt outbuf INP INN Y VDDD VSS
XMP1 XN INP VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; input inverter, small: about 2 fF on the ring
XMN1 XN INP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ; input inverter
XMP2 XP INN VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; matching inverter on INN
XMN2 XP INN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ; matching inverter on INN
XMP3 XN XP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; cross-coupled, weak: squares the edges
XMN3 XN XP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; cross-coupled
XMP4 XP XN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; cross-coupled
XMN4 XP XN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; cross-coupled
XMP5 Z XN VDDD VDDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ; taper x2.5
XMN5 Z XN VSS VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ; taper x2.5
XMP6 Y Z VDDD VDDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ; output driver: 100 fF in about 60 ps
XMN6 Y Z VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 ; output driver
C1 XN VSS 1f ; wire load, short net
C2 XP VSS 1f ; wire load, short net
C3 Z VSS 1f ; wire load, short net
C4 Y VSS 5f ; wire load: the output crosses the block
.ends
