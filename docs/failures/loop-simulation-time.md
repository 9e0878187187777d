# Loop: a 1.6 us transient of the whole loop ran past 40 minutes

- Symptom: the loop bench at tt was stopped by its own 40-minute limit before the end of a 1.6 us
  run (signoff sim loop --corner tt).
- Cause: about a thousand BSIM4 devices (the 24 storage cells are 432 of them) at 10 ms a Newton
  iteration and 4.4 iterations a time point; with 25 ps steps (50 a VCO cycle) that is about
  1.8 s of wall time per simulated ns. Measured on 75 and 85 ns runs with ngspice's rusage in the
  development folder (not committed). ngspice's device bypass halved the time but changed the answer (the
  ring did not start), so it is not used.
- Fix: KLU (half the time of the default solver), only the vectors the analysis reads are saved,
  and the run ends 1.0 us after the release (lock is expected within 0.2 to 0.5 us; the 500 ns
  window and the last 64 cycles fit after it).
- Open: a leaner PFD (106 devices) and storage cell would cut it further.
