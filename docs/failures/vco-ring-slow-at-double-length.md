# VCO: the ring too slow with twice the minimum length everywhere

- Symptom: with L = 0.3 um on every device of vco_cell the ring topped out at 516 MHz, fully on,
  at tt (ring sizing runs in the VCO's development folder), against about 1.25 GHz needed with
  1.3x headroom for wiring.
- Cause: a starved inverter's delay grows about with L squared; the switching devices set the
  speed.
- Fix: the switching devices at the minimum length, the starving devices at twice it (flicker is
  set mostly by the current sources). The bare ring now reaches 2.7 GHz fully on at tt.
- Run that showed the fix: the VCO bench (`meas_vco.py`) at tt: code 3, chain full, 1255 MHz.
