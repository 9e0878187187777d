# VCO bench: B at 0 V and VDD, off the chain's rails

- Symptom: the blocks bench's curves put 800 MHz at code 2, cell 15.4 at tt (ff_cold: code 1,
  cell 17.0), while the landing decks of the loop bench, with B as the chain holds it, put it at
  code 3, cell 6.66 (ff_cold: code 2, cell 7.88), and the transistor loop settled there (cell
  6.61 at tt, CI run of commit f0ea11b). The range rows, the model's curves, the ramp and the trim
  table all came from the blocks bench's curves.
- Cause: every VCO deck of the blocks bench drove a passed cell's B at 0 V and a resting cell's at
  VDD. The chain holds passed cells on VLO = 0.22 VDD and resting cells on VHI = 0.78 VDD, and a
  DAC unit is not fully on at VLO, so the same position runs slower on the rails (7 % with the
  chain full). 800 MHz then sits about three cells higher in code 2 at tt, in its upper quarter,
  and the band search takes code 3.
- Fix: B in every VCO deck from the landing decks' `bvals` (passed cells on VLO, resting on VHI,
  the active pair as it rests at lock), the position read back in cells of charge for the decks'
  time steps, and the landing at ratio 8 printed by the logic's band search (`land_n8_band`,
  `land_n8_cell`), with Kp, Ko and the DAC slope measured there (commit b95bd43).
- Run that showed the fix: `SIELTO_GROUPS=vco SIELTO_JOBS=3 signoff sim signoff/sielto.toml blocks
  --corner tt` on commit b95bd43: code 3, cell 6.70, against the gains bench's 6.66 and the loop's
  predicted 6.66. `make figures` on the same commit: code 3, cell 16.70 at ss_hot and code 2,
  cell 7.87 at ff_cold, against the loop's 16.61 and 7.88 (docs/vco.md).
