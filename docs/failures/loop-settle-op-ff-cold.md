# Loop: the settling run's operating point at ff_cold

- Symptom: at ff_cold ngspice's operating point of the settling deck failed dynamic and true gmin
  stepping and source stepping, and its transient operating point took 755 s of CPU (commit
  7665532), longer than the settling run itself. At tt and ss_hot it took 11 to 13 s.
- Cause: not traced to one node, and not the missing refdiv4: with it restored the steppings
  still fail. The extracted PFD has an internal node of a stack that no device
  holds while INIT is high (`xpfd.net11`: 1.47 V in the whole loop's operating point, 4.43 V in
  the settling deck's), and the settling deck's other blocks are the whole loop's.
- Fix: the settling run's operating point starts Newton from the whole loop's (`trans_op`) node
  voltages on the blocks the two decks share (bias, PFD, pump, integral path; refdiv4 is missing
  from the deck, loop-settle-refdiv-dropped.md) by
  `.nodeset`; the kit's default options are unchanged. True gmin stepping then converges, in 58 s
  of CPU at ff_cold.
- Run that showed it: the ff_cold `settle_op` deck with the clock's polarity corrected
  (loop-settle-clock-polarity.md), run by hand with the `.nodeset` lines: 58 s of CPU. The same
  deck without them failed all three steppings again and was still in its transient operating
  point when it was stopped.
