# Pump: PROP did not return to VDD/2 within the reset window

- Symptom: after a 0.4 V excursion PROP was still about 200 mV off 1 ns into the reset and about
  90 mV off at the end of the 5 ns window at tt (first pump bench).
- Cause: the mid-supply source was two stacked diodes at 40 uA behind a pass gate, far too weak
  for 0.5 pF; at 1.71 V the pass gate at mid-supply had 0.2 V of overdrive.
- Fix: a class-AB follower pair whose drains connect to the rails only while REF and FB are both
  low, biased one replica Vgs above and below a quiet 2 uA mid-supply; 1 pF on the followers' gate
  lines against kicks; Cp made 0.33 pF since the followers add about 0.17 pF to PROP.
- Run that showed the fix: the pump bench (`meas_pump.py`): error 1.5 ns into the reset 2.0, 3.0
  and 3.6 mV at tt, ss_hot and ff_cold; at 5 ns under 2.5 mV.
