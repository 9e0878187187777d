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
  ln dt(8), fitted through the three corners; dt(8) comes from the cells moved in calibration and
  carries the resistor corner. The moved-count part of the table is indexed by ratio as well.
- Run that showed the fix: `make trim`, then the bandwidth rows on the same figures: 5.70 to
  8.05 MHz and at most 1.90 dB over every corner and ratio (docs/model.md, Results).
