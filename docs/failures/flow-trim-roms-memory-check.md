# Flow: synthesis stopped on the trim tables

- Symptom: the flow's synthesis stopped with "Synthesized memory size 4096 exceeds
  SYNTH_MEMORY_MAX_BITS" and listed four memories of up to 1024 words of 32 bits, none with bits
  of its own (`make -C flow synth` on the files of commit 3fe733d without its memory setting).
- Cause: the case statements of `trim_cpt` and `trim_rct` in the generated trim package are read
  as ROMs. ORFS refuses any memory over 4096 bits before it maps it, since a register array of
  that size would be a mistake; these are constant tables that become gates.
- Fix: `SYNTH_MEMORY_MAX_BITS = 65536` in `flow/config.mk`. Synthesis then maps them to about
  2,300 cells in all, 22,664 um² before placement, with no latch and no check problem.
- Run that showed the fix: `make -C flow synth`, then bench `flow` (the whole flow) on commit
  3fe733d: 0 DRC, LVS and antenna errors.
