* vco: the range-coded, DAC-tuned five-stage ring (vco_bias, dac_bias, 24 dac_unit, 5 vco_cell).
* B<k> is storage cell k's node (VDD empty, 0 full); the units' currents join at IDAC.
* The ring: stage k drives stage k+1 non-inverted; the last stage closes the loop crossed.
* OUTP, OUTN are the last stage's outputs (the two outbufs hang on them at the top level).
* INIT high holds the ring stopped (P2 high, N2 low, so OUTP high, OUTN low: the divider's clock
* low, where its flops hold no loop of dynamic nodes); its fall starts the
* ring from that state (design review R18). Only the first stage's stop pair is driven.
.subckt vco B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23 PROP BAND0 BAND1 VRN VRP INIT OUTP OUTN VDDA VSS
XBIAS PROP BAND0 BAND1 VRN VRP IDAC VMID VCN VCP VDDA VSS vco_bias
XDB VRP ID0 ID1 ID2 ID3 ID4 ID5 ID6 ID7 ID8 ID9 ID10 ID11 ID12 ID13 ID14 ID15 ID16 ID17 ID18 ID19 ID20 ID21 ID22 ID23 VDDA VSS dac_bias
XU0 B0 ID0 VMID IDAC VDDA VSS dac_unit
XU1 B1 ID1 VMID IDAC VDDA VSS dac_unit
XU2 B2 ID2 VMID IDAC VDDA VSS dac_unit
XU3 B3 ID3 VMID IDAC VDDA VSS dac_unit
XU4 B4 ID4 VMID IDAC VDDA VSS dac_unit
XU5 B5 ID5 VMID IDAC VDDA VSS dac_unit
XU6 B6 ID6 VMID IDAC VDDA VSS dac_unit
XU7 B7 ID7 VMID IDAC VDDA VSS dac_unit
XU8 B8 ID8 VMID IDAC VDDA VSS dac_unit
XU9 B9 ID9 VMID IDAC VDDA VSS dac_unit
XU10 B10 ID10 VMID IDAC VDDA VSS dac_unit
XU11 B11 ID11 VMID IDAC VDDA VSS dac_unit
XU12 B12 ID12 VMID IDAC VDDA VSS dac_unit
XU13 B13 ID13 VMID IDAC VDDA VSS dac_unit
XU14 B14 ID14 VMID IDAC VDDA VSS dac_unit
XU15 B15 ID15 VMID IDAC VDDA VSS dac_unit
XU16 B16 ID16 VMID IDAC VDDA VSS dac_unit
XU17 B17 ID17 VMID IDAC VDDA VSS dac_unit
XU18 B18 ID18 VMID IDAC VDDA VSS dac_unit
XU19 B19 ID19 VMID IDAC VDDA VSS dac_unit
XU20 B20 ID20 VMID IDAC VDDA VSS dac_unit
XU21 B21 ID21 VMID IDAC VDDA VSS dac_unit
XU22 B22 ID22 VMID IDAC VDDA VSS dac_unit
XU23 B23 ID23 VMID IDAC VDDA VSS dac_unit
XR1 OUTN OUTP VCN VCP INIT P2 N2 VDDA VSS vco_cell
XR2 P2 N2 VCN VCP VSS P3 N3 VDDA VSS vco_cell
XR3 P3 N3 VCN VCP VSS P4 N4 VDDA VSS vco_cell
XR4 P4 N4 VCN VCP VSS P5 N5 VDDA VSS vco_cell
XR5 P5 N5 VCN VCP VSS OUTP OUTN VDDA VSS vco_cell
CW1 IDAC VSS 20f ; wire: summing line between the DAC row and vco_bias
CW2 VMID VSS 10f ; wire: steering reference along the DAC row
CW3 VCN VSS 10f ; wire: bias line from vco_bias to the ring
CW4 VCP VSS 10f ; wire: bias line from vco_bias to the ring
.ends
