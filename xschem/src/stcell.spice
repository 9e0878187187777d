* stcell: one storage cell of the integral chain (first cut).
* B sits on C_s. LEFT low (left neighbour not passed) holds B at VDD (rest); RIGHT high (right
* neighbour passed) holds B at 0 (passed); otherwise the cell is active. An active cell runs a sink
* (VBF) and a source (VBS) all the time; each is steered into C_s or into a dummy by a
* complementary low-swing pair: UPX/UPXB (0..VH) for the sink, DNX/DNXB (VL..VDD) for the source.
* Both switches of a pair have the same on-level and stay saturated over the analog window, so the
* source's drain node X does not move when the current is steered: no charge sharing per pulse,
* and the charge moved is the current times the time the pair is switched (the cell adds no dead zone).
* Window: sink saturated for B above about 0.37 V (XN about 0.27 V at RCT = 8), source below about VDD-0.37 V.
* The dummies go to the neighbours: the sink's dummy draws from LEFT through a PMOS gated by RIGHT,
* the source's dumps into RIGHT through an NMOS gated by LEFT. A cell at rest or passed has no
* dummy path, so it draws no current while UPX and DNX are low; during a UPX pulse a resting cell's
* sink draws from its held B (and during DNX a passed cell's source), which keeps its drain node
* at the working level, so a new cell starts at full current the moment its hold lets go.
* A = NOT B, threshold near VDD/2; A drives the neighbours only (the DAC reads B).
* INIT high: B = 0 if PRE high, B = VDD if PRE low; the preset devices override the holds.
* Known limits: (1) straight after a preset the active pair sits at the rails (lower cell at 0,
* upper at VDD), where one cell of the pair takes no charge in each direction: the chain moves at
* half the held rate until it has moved half a cell. (2) Both cells of the pair take charge only
* while the lower is above the sink's window and the upper below the source's: the local gain varies
* with the position inside a cell, and the lower cell's stalled remainder is snapped to 0 by the hold
* at the handover. (3) A resting cell's XN falls to 0 between UPX pulses and each pulse pulls it back,
* which kicks VBF (see refcur).
.subckt stcell UPX UPXB DNX DNXB VBF VBS LEFT RIGHT INIT PRE A B VDDA VSS
* --- sink: discharges B under UPX ---
XMNS XN VBF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 ; current source: W/L as the refcur replica, Vdsat about 0.1 V at 7.5 uA; its channel stays formed in every state, so no gate kick at a handover
XMN1 B UPX XN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; steering into C_s: saturated for B above XN+0.1, small gate so UPX stays light
XMN2 DN UPXB XN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; steering into the dummy DN: same size as XMN1 so XN is the same in both states
XMPD DN RIGHT LEFT VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; dummy supply from LEFT while RIGHT is low: none at rest (LEFT low) or passed (RIGHT high)
* --- source: charges B under DNX ---
XMPS XP VBS VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=1 ; current source: W/L as the refcur replica, Vdsat about 0.16 V at 7.5 uA
XMP1 B DNXB XP VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; steering into C_s (DNXB low while DNX is high)
XMP2 DP DNX XP VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; steering into the dummy DP: same size as XMP1
XMND DP LEFT RIGHT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; dummy sink into RIGHT while LEFT is high: none at rest or passed
* --- storage and output ---
XCS B VSS sky130_fd_pr__cap_mim_m3_1 W=8.7 L=8.7 MF=1 ; C_s about 157 fF: dt = C_s*VDD/2/I_cell = 18 ns at 7.5 uA
XMAP A B VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ; A inverter: low-Vt PMOS puts the threshold at VDD/2 (0.90 V tt, 0.87 ss, 0.92 ff); gain about 20, crowbar at most about 12 uA (tt)
XMAN A B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.35 ; A inverter pull-down
* --- holds and preset ---
XMHP B LEFT VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; rest: LEFT low holds B at VDD; about 50 mV below VDD while the sink draws through it; narrow, as its off-state leakage (Vgs = 0) charges the active pair's B at 125 C
XMHN B RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; passed: RIGHT high holds B at 0; about 25 mV while the source pushes into it
XMI1 B INIT NI VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ; preset to 0: INIT and PRE, about 3x the hold PMOS
XMI2 NI PRE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ; preset to 0: INIT and PRE
XMI3 NU PRE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ; preset to VDD: PRE low and INIT high; long and narrow: W=6 L=0.15 leaked about 25 nA into an active B at ss 125 C (3.6 mV per cycle on the chain)
XMI4 B INITB NU VDDA sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 ; preset to VDD: INITB low (off at Vgs = 0 in operation: long channel for low leakage)
XMI5 INITB INIT VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; local INIT inverter (INIT is slow)
XMI6 INITB INIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; local INIT inverter
C1 B VSS 1f ; wire load: the DAC unit's gate on B
C2 A VSS 1f ; wire load: A to the neighbours
.ends
