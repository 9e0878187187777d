* vco_cell: one stage of the five-stage differential current-starved ring.
* Two inverters (INP -> OUTN, INN -> OUTP) share one PMOS and one NMOS starving device; a
* cross-coupled inverter pair (the loads) keeps OUTP and OUTN complementary. The loads sit on the
* starved rails too, so their strength follows the ring current and they cannot latch the stage
* at the lowest current (checked down to a third of the lowest operating current).
* Starvers at 2x minimum L (they carry the flicker noise of the ring current); the switches at
* minimum L, since 2x L halves the ring's top speed (1.19 GHz against 2.7 GHz, tt).
* PMOS switch bodies on the starved rail SP: no body effect, about 10 % more speed.
* NMOS switches and loads low-threshold: a smaller threshold share of the delay, less drift (R3).
* STOP high holds OUTP high and OUTN low (the ring stopped in a defined state, design review R18).
* Every stage has the stop pair, for equal loading; only the first stage's STOP is driven.
.subckt vco_cell INP INN VCN VCP STOP OUTP OUTN VDDA VSS
XMPS SP VCP VDDA VDDA sky130_fd_pr__pfet_01v8 W=48 L=0.3 ; starver, as the VCP diode in vco_bias (ring current the diode's); 2x min L for flicker
XMNS SN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.3 ; starver, half the VCN diode in vco_bias; 2x min L for flicker
XMP1 OUTN INP SP SP sky130_fd_pr__pfet_01v8 W=6 L=0.15 ; switch; large against the 5 fF wire load so the ring stays near f proportional to current up to 1.2 GHz
XMN1 OUTN INP SN VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ; switch, half the PMOS width (mobility)
XMP2 OUTP INN SP SP sky130_fd_pr__pfet_01v8 W=6 L=0.15 ; switch, as XMP1
XMN2 OUTP INN SN VSS sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 ; switch, as XMN1
XMP3 OUTN OUTP SP SP sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ; cross-coupled load, a fifth of the switch: holds the pair complementary without slowing it
XMN3 OUTN OUTP SN VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 ; cross-coupled load, a quarter of the switch
XMP4 OUTP OUTN SP SP sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ; cross-coupled load, as XMP3
XMN4 OUTP OUTN SN VSS sky130_fd_pr__nfet_01v8_lvt W=0.75 L=0.15 ; cross-coupled load, as XMN3
XMT1 STOPB STOP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; stop inverter, minimum: static
XMT2 STOPB STOP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; stop inverter
XMT3 OUTN STOP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; stop: OUTN to VSS, on the rail past the starver, so it outdrives the starved switch
XMT4 OUTP STOPB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; stop: OUTP to VDDA, 2x the n-device (mobility)
C1 OUTP VSS 5f ; wire load: the output crosses to the next stage
C2 OUTN VSS 5f ; wire load: the output crosses to the next stage
C3 SP VSS 1f ; wire load, short net
C4 SN VSS 1f ; wire load, short net
.ends
