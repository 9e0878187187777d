* tspc_dff: true single-phase clock D flip-flop, rising edge (9-transistor TSPC plus an output inverter).
* Stage 1 (p-latch) makes A = not D while CLK is low and holds A high while CLK is high.
* Stage 2 precharges B high while CLK is low and evaluates B = not A at the rising edge.
* Stage 3 (n-latch) makes QB = not B while CLK is high and floats QB while CLK is low.
* Q = not QB is the static output that drives the next flop and the logic. QB is a dynamic node:
* load it only lightly (one gate input). Every device is at minimum length: the divider's top
* rate, about 1.5 GHz at ff_cold, and 1.2 GHz at ss_hot, need speed, not matching.
* R high, with CLK held low, clears QB (Q high): the one node that CLK low leaves floating gets a
* defined state (design review R18). R must stay low while CLK runs.
.subckt tspc_dff D CLK R Q QB VDDD VSS
XM1 n1 D VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; D pull-up, on the supply side of the stack: 2x the n-device, the p-stack is two deep
XM2 A CLK n1 VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; CLK gate of the p-latch, next to A so that a late D edge cannot charge A while CLK is high
XM3 A D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; D pull-down: minimum width keeps the D input small (2.5 fF with XM1)
XM4 B CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; precharge of B in the low half of CLK (about 300 ps at the top rate)
XM5 B A n2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; evaluation stack of B, 2 deep: wider, B must fall before the output stage glitches
XM6 n2 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; clocked foot of stage 2, same width as XM5
XM7 QB B VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ; QB pull-up, when B falls (D was low)
XM8 QB B n3 VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ; QB pull-down stack: narrower than stage 2, which keeps the dip of QB short when B falls
XM9 n3 CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ; clocked foot of stage 3
XM12 QB R VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; reset of QB, minimum: about 0.3 fF on the dynamic node
XM10 Q QB VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ; output inverter, drives about 10 fF (next flop, one gate, wire)
XM11 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ; output inverter n-device, about half the p-device
CA A VSS 1f ; wire load, short internal net
CB B VSS 1f ; wire load, short internal net
CQB QB VSS 1f ; wire load, short internal net
CQ Q VSS 1f ; wire load inside the cell; the level adds the net to the next cell
.ends
