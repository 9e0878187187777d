# Step: the curves' landing is not where the loop rests

- Symptom: started at the landing that the VCO curves predict, the step's start transient was
  47.1 / 12.5 / 55.6 ps at tt / ss_hot / ff_cold against 20 (CI run of 7123c6c, middle taps). At the
  trimmed taps a gap of 0.11 to 0.21 cell gives 85 to 162 ps (design review R39).
- Cause: the curves are measured with PROP held at VDD/2 and the active pair at the pattern that
  `meas_landing.bvals` gives, on the VCO level alone. In the whole loop the pair settles a few
  hundredths of a cell away, and a cell is about 3 % of the frequency, so 0.1 cell is a phase ramp
  of 30 ps a cycle.
- Fix: up to three held passes of 40 ns (HOLD high, so the chain stands still) measure the output
  frequency at the start position and move the pair by the secant of ln f against position until
  the remaining gap is under 0.003 cell (commit 8074dd7).
- Run that showed the fix: tt on 8074dd7. The first pass at 17.1985 cells ran at 400.501 MHz
  (gap −0.042 cell), the second at 17.1567 cells at 399.972 MHz (gap +0.0024 cell).
