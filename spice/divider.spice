* divider: feedback divider CLK / N, N = 4 + RATIO (RATIO 0..4 gives /4 to /8; RATIO 5..7 gives /8).
* A Johnson counter of four tspc_dff flops Q0..Q3 (Q0 is FB). Its length and odd skip are set by
* where the loop closes: D0 = not(Q1.E1 + Q2.E2 + Q3.E3), one AOI222 on the feedback:
*   N=4: D0 = not Q1            N=5: D0 = not(Q1 + Q2)        N=6: D0 = not Q2
*   N=7: D0 = not(Q2 + Q3)      N=8: D0 = not Q3
* so Q0 = FB is high for floor(N/2) CLK cycles at every N (design review R9: FB falls no later
* than REF at lock). FB's rising edge comes straight from flop 0's clock-to-Q, and Q0's load is the
* same at every N, so its delay from CLK does not depend on the ratio.
* Start from any state: D2 = Q1.(Q0 + Q2) in place of D2 = Q1 breaks the wrong Johnson cycles
* (0100 -> 1010 -> ...) and is equal to Q1 on every state of the right sequences. From any of the
* 16 states the counter is on its sequence within 5 CLK cycles at every ratio (exhaustive check).
* RATIO is static; E1..E3 are decoded by kit gates off the fast path.
* INIT high (the ring stopped, CLK low) sets the counter to 1111, FB high (design review R18).
* Kit cells: the including deck needs
*   .include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
* (with PDK_ROOT written out, e.g. /opt/pdk) and the tspc_dff leaf netlist.
.subckt divider CLK RATIO0 RATIO1 RATIO2 INIT FB VDDD VSS
* ratio decode (static): E1 = N in {4,5}, E2 = N in {5,6,7}, E3 = N in {7,8} (and RATIO 5..7)
XE1 RATIO2 RATIO1 VSS VSS VDDD VDDD E1 sky130_fd_sc_hd__nor2_1
XN01 RATIO0 RATIO1 VSS VSS VDDD VDDD R01N sky130_fd_sc_hd__nor2_1
XE2 RATIO2 R01N VSS VSS VDDD VDDD E2 sky130_fd_sc_hd__nor2_1
XE3 RATIO1 RATIO0 RATIO2 VSS VSS VDDD VDDD E3 sky130_fd_sc_hd__a21o_1
* counter
XF0 D0 CLK INIT FB QB0 VDDD VSS tspc_dff
XF1 FB CLK INIT Q1 QB1 VDDD VSS tspc_dff
XF2 D2 CLK INIT Q2 QB2 VDDD VSS tspc_dff
XF3 Q2 CLK INIT Q3 QB3 VDDD VSS tspc_dff
* feedback (closes the loop at the length N needs) and start-up correction
XG0 Q1 E1 Q2 E2 Q3 E3 VSS VSS VDDD VDDD D0 sky130_fd_sc_hd__a222oi_1
XG2 FB Q2 Q1 VSS VSS VDDD VDDD D2 sky130_fd_sc_hd__o21a_1
* estimated wire loads: CLK runs to four flops, FB leaves the block, the rest are short nets
CWCLK CLK VSS 5f
CWFB FB VSS 5f
CWQ1 Q1 VSS 2f
CWQ2 Q2 VSS 2f
CWQ3 Q3 VSS 1f
CWD0 D0 VSS 1f
CWD2 D2 VSS 1f
CWE1 E1 VSS 1f
CWE2 E2 VSS 1f
CWE3 E3 VSS 1f
CWR01 R01N VSS 1f
.ends
