* dac_unit: one unit of the thermometer current DAC, the same at every chain position.
* A PMOS pair steers the unit's tail current ID into IOUT (vco_bias's summing node) as the storage
* cell's node B falls from VDD to 0, against the reference VMID (0.36 VDD). Square-law pair at
* W/L = 0.4: a sigmoid centred near VMID and wider than the VDD/2 offset between the two cells
* that move together, so their sum is nearly linear (design review R8; W/L = 1 with VMID at
* 0.28 VDD gave a local slope of 0.50 to 1.42 of its mean at tt). Low-threshold devices with their
* bodies on the tail: the tail stays at least 0.1 V below VDD at 1.71 V, 125 C.
.subckt dac_unit B ID VMID IOUT VDDA VSS
XMB IOUT B ID ID sky130_fd_pr__pfet_01v8_lvt W=1 L=2.5 ; B low -> ID into IOUT; W/L 0.4 sets the window width: local slope 0.82-1.20 of its mean at ff_cold (W/L 1: 0.50-1.42 at tt)
XMR VSS VMID ID ID sky130_fd_pr__pfet_01v8_lvt W=1 L=2.5 ; B high -> ID dumped to VSS; matched to XMB
C1 ID VSS 1f ; wire load, short net
C2 B VSS 1f ; wire load of the gate input
.ends
