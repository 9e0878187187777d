# Chain: net pulses under about 100 ps do not reach the cells (superseded)

- Symptom: of the 12 pulse widths from 20 ps to 1 ns, both signs, 6 at tt (3 at ss_hot, 6 at
  ff_cold) moved the chain by less than 5 % of the held rate; the dead zone is at least 40 ps
  against the 20 ps goal (design review R1); at +-1 ns the DN side moved only 0.47 of the expected
  charge (chain bench `chain_train_up`, `chain_train_dn`, first version).
- Cause: the gates that form UPX = UP.DNB and DNX = DN.UPB in refcur turn a 20 ps overlap into a
  runt (the NAND dips only to about 1.5 V) and the line drivers lose more, so nothing under about
  100 ps passes. The cell itself is not the limit: its steering pairs on reduced swings move charge
  in proportion to the time they are switched.
- Fix: open; under work (a pulse former whose output area follows the input overlap, or steering
  linear in the pulse's area). Keeping the PFD's reset overlap out of the chain (R2) rules out
  feeding UP and DN straight to the cells.
- Run that showed it: the chain bench at tt, ss_hot and ff_cold.
- Superseded by the redesign after design review R16: the chain follows UP and DN themselves and
  forms no net pulse; what remains of the dead zone is in the note on steering gates that do not
  follow overlap-wide pulses.
