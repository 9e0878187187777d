# Loop: the settling run's feedback edge falls between time points

- Symptom: with the longest step raised from 25 ps to 200 ps, the settling run's first pass at tt
  (working tree on top of commit 6e86116, 30 ns after the release) put FB's rising edges 12 to 33
  ps away from the same deck at 25 ps, and the saved points showed single 200 ps steps across
  FB's whole edge. At 25 ps the run cost 2.2 s of wall time a simulated ns, as much as the whole
  loop.
- Cause: FBI is a tanh of the fitted oscillator's phase in a B source, which sets no breakpoint,
  and with ngspice's default trtol of 7 the truncation error of the kit inverter's charges let a
  step cross the 35 ps edge whole. XSPICE `square` as the divider places its edges by breakpoints,
  but in the same pass it stopped with "Timestep too small" at 6.8 ns, on a resistor node of
  refcur, once its breakpoints moved with the control voltage.
- Fix: the settling deck runs with `trtol=1`, the value ngspice itself takes beside XSPICE models,
  and a longest step of 200 ps. The edge is then resolved in 25 to 40 ps steps, FB's edges sit
  within 6 to 14 ps of the 25 ps deck's, and the pass costs 0.8 s a simulated ns. The behavioural
  divider stays a B source.
- Run that showed it: the settling decks `settle_preset` of the first pass at tt at both steps,
  run by hand from the loop bench's functions on that working tree.
