# Tap table: Kp/f read from the landing alone trims ff_cold to 14.6 MHz

- Symptom: with Kp/f and Ko/f interpolated between the corners in the landing's speed alone, the
  bandwidth rows on the recorded figures gave 6.6 to 14.6 MHz at ff_cold (Gp 0.54 at N = 6),
  against 5 to 10 MHz; tt 5.9 to 6.9 MHz, ss_hot 5.0 to 6.5 MHz (first version of
  `model/trim.py`, `make trim` on the figures of `make figures`, bandwidth rows of `model/rows.py`).
- Cause: ff_cold at −40 °C runs about as fast as tt at 27 °C at the same code and cell (at N = 6 ff
  lands at code 1, cell 15.7; tt at code 1, cell 14.2), yet its Kp/f is 60 % higher (the
  proportional transconductor's res_high_po is low at ff). The landing cannot tell the two apart,
  so the table took ff for a slow part and raised CPT to 10.
- Fix: at each ratio, ln(Kp/f) and ln(Ko/f) are planes in the landing's speed on tt's curve and in
  ln dt(8); dt(8) comes from the cells moved in calibration and carries the resistor corner. The
  moved-count part of the table is indexed by ratio as well. Fitted through the three corners'
  own landings, the rows came to 5.70 to 8.05 MHz and at most 1.90 dB; fitted to every corner's
  landings at −40, 27 and 125 °C (calibration runs at any temperature), to 5.47 to 7.91 MHz and
  at most 1.65 dB, which is the table committed.
- Run that showed the fix: `make trim`, then the bandwidth rows on the same figures
  (docs/model.md, Results).
