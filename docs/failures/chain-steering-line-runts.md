# Chain: the steering gates do not follow overlap-wide pulses (open)

- Symptom: with the chain following UP and DN, pulses of the overlap's width (150 to 170 ps at
  VDD/2) reach the cells' steering gates late and as runts. At tt the into-C_s gate G1 of an active
  cell is high for 57 ps while the dummy's gate G2 is low for 220 ps, so the sink's drain XN falls
  from 0.18 to 0.06 V in every cycle; the DN pair's into-C_s gate G3 does not cross its middle level
  at all in a dT = 0 cycle. The chain then answers +-50 ps with a fraction of the expected charge and
  with a different fraction each way (development deck `dbg`: position 12, two cycles each of dT = 0,
  +-50 ps and +-200 ps, tt; the chain bench's figures are in the chain table of docs/blocks.md).
- Cause: each line (about 60 fF: 24 transmission gates' junctions, two switch gates, wire) swings
  between a rail and a low-swing level with little gate drive, and reaches the switch gate through
  the cell's transmission gate; the UPXB and DNXB lines start from the PFD's UPB and DNB, whose low
  pulses are narrower than UP's and DN's (PFD note on output runts).
- Attempts:
  1. Second-stage drivers W = 6 um, switches W = 2 um, L = 0.5 um: UPX reached 0.48 V in a
     170 ps pulse; an UP lead of 10 to 100 ps moved the chain by under 5 % of the held rate while
     DN leads moved it by 0.5 to 1.5 times (chain bench `chain_train_p12`, tt).
  2. Drivers four times wider, 2 pF on VH and VL, switches W = 1 um, L = 0.3 um, transmission gates
     W = 1 to 1.5 um: the lines toggled, but VL wandered from 0.40 to 0.53 V and XP rose to 1.73 V,
     since the lines' charge each cycle (about 20 uA on average) matched the 20 uA of VL's diode
     (`dbg`, tt).
  3. VH and VL from source followers over low-Vt replica diodes, low-Vt switches: the rails hold
     (VL 0.93 to 0.95 V, XP 1.50 V between edges), but G3 still stays above its middle level in a
     dT = 0 cycle (`dbg`, tt).
- Fix: open. Proposed next: do the fast steering once, in refcur, where the loads are small. The
  active pair is always one even and one odd cell, so refcur steers four matched currents (sink and
  source for each parity) between the chain and a dummy, and each cell connects B to its parity's
  sink and source nodes through static switches that change only at a handover. Every UP and DN
  edge then moves a few femtofarads, and nothing in a non-active cell moves at all.
