* refdiv4: REF / 4 (CLK_CTRL, the logic's clock) and FB / 4 (CLK_WD, the reference watchdog's clock).
* Each is a two-flop Johnson counter of kit flops (D0 = not Q1, D1 = Q0): its four states form one
* cycle, so it runs right from any state, with a 50 % duty cycle and one clock-to-Q from the
* clock's rising edge. Kit cells: the including deck needs
*   .include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.subckt refdiv4 REF FB CLK_CTRL CLK_WD VDDD VSS
* REF / 4
XR0 REF RN1 VSS VSS VDDD VDDD R0 R0N sky130_fd_sc_hd__dfxbp_1
XR1 REF R0 VSS VSS VDDD VDDD CLK_CTRL RN1 sky130_fd_sc_hd__dfxbp_1
* FB / 4
XW0 FB WN1 VSS VSS VDDD VDDD W0 W0N sky130_fd_sc_hd__dfxbp_1
XW1 FB W0 VSS VSS VDDD VDDD CLK_WD WN1 sky130_fd_sc_hd__dfxbp_1
* estimated wire loads: the outputs leave the block (to the logic), the rest are short nets
CWCC CLK_CTRL VSS 5f
CWWD CLK_WD VSS 5f
CWR0 R0 VSS 1f
CWRN1 RN1 VSS 1f
CWW0 W0 VSS 1f
CWWN1 WN1 VSS 1f
.ends
