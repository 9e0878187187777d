# Step: the start transient is held above 20 ps by the loop's own wander

- Symptom: at tt the steady window alone deviates from its mean by up to 30.4 ps (`wander_pp_ps`
  56.9 ps, `wander_rms_ps` 11.1 ps, a pattern of about four cycles), so `transient_ps` cannot reach
  20 ps however the loop is started (`signoff sim signoff/sielto.toml step --corner tt` on commit
  8074dd7, CPT 1, RCT 9).
- Cause: the circuit, not the bench. At the step's landing the chain's odd response to interleaved
  ±w trains extrapolates to 146.6 ps of UP time at w = 0, and its gain is 6.7 to 11.5 at 5 to 10 ps
  against 1.29 at 1 ns (`meas_chain.gain_curve` at 17.2 cells, tt, RCT 9). Near lock the integral
  path then acts nearly as a bang-bang detector, and the noiseless loop wanders (design review R37).
  The tail-fitted integral gains read 2.0 and 2.5 times the block decks' Gi for the same reason.
- Fix: not in this change. The chain's odd step must come under 20 ps (R27) with a symmetric PFD
  (R28). The bench prints the wander and the tail gains beside the row.
