# DAC: no headroom for the unit tails

- Symptom: the DAC tails mirrored from VRP left the steering pair no room to steer near the top of
  B's range.
- Cause: the VRP unit device runs at |Vgs| 1.40 V at 10 uA; tails at that current density need
  about 0.4 V of drain room on top.
- Fix: dac_bias folds VRP into a wide PMOS diode (about 0.2 V of overdrive) and makes the 24 tails
  from it at L = 2, each as wide as its current.
- Run that showed the fix: the VCO bench at tt (cell steps 1.7 to 3.9 %, all positive).
