# Chain: UP pulse trains move 1.2 to 1.3 times the held rate (fixed by the redesign)

- Symptom: the cell's slope is 64 mV/ns just after an UP edge against 50 mV/ns in held steady
  state; the UP train ratio reads 1.20 at tt (chain bench `chain_train_large`).
- Cause: the sink drains of the resting cells fall to 0 between pulses; each UPX edge pulls them
  back, and their gate charge kicks VBF up by about 18 mV. The VBF diode (about 8 kOhm with 1.7 pF
  of gates) takes about 17 ns to recover.
- Fix: open. A low-impedance buffer on VBF and VBS (a decoupling capacitor does not help: the error
  is the kick charge times the source resistance).
- Redesign: cells that are not active keep their gates parked, so their drains never move; what
  is left comes from the active pair. vbf_kick_mv 3.6, 5.1, 2.6 at tt, ss_hot, ff_cold; vbs_kick_mv 2.9,
  3.5, 3.2 (chain bench, chain group, commit 8717240).
- Steering in refcur: the four currents' drains stay at VH - Vgs and VL + Vsg whichever way they
  are steered; vbf_kick_mv 5.06, 9.56, 3.63 and vbs_kick_mv 2.64, 3.13, 3.43 at tt, ss_hot,
  ff_cold (chain group, commit ef25773, runs a4g_tt, a4g_ss_hot, a4g_ff_cold).
