# Step: the model's step row missed once the PFD and pump were drawn

- Symptom: `model_step` 28.8 / 28.6 / 26.9 % against 20 at tt / ss_hot / ff_cold, and the
  transient before the first step 47.1 / 12.5 / 55.6 ps (the whole `.ci/run` on a clean clone of
  commit 7123c6c, bench `step`). On the schematics (CI run of 274bc04) the row was met with
  19.2 / 19.3 / 12.8 % and 9.9 / 6.2 / 21.3 ps.
- Cause: the integral path. The same run's blocks bench gives the chain's pulse-train dt over
  held-UP dt as 0.11 to 0.81 at tt (0.20 at its low end before), and the gains fitted to the
  transistor steps are Gp 0.643 against the bench's 0.629 but Gi 0.0068 against 0.016 at tt: the
  proportional path follows the model and the chain moves at less than half of its held rate for
  the small errors that end each step. The drawn PFD's pulses are shaped by its wider devices and
  its wires (faster edges, UP and DN widths that depend on the phase: see the PFD's notes), and
  the chain follows UP and DN themselves (design review R16), so what reaches the cells changed.
  The steady cycles before the first step also wander by up to about 50 ps at tt and ff_cold
  (`docs/img/step_tt_n4.png`), which the linear model does not have.
- Fix: not done in this change. The PFD's denser floorplan (shorter reset loop, room in the
  overlap window) comes first, then the pulse-train gain (R1, R16) on the drawn PFD.
