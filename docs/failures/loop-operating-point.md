# Loop: the whole loop's operating point did not converge

- Symptom: the loop bench's preset pass stopped before its first time point: at ss_hot every
  stepping method of ngspice failed and the transient fallback ended in 'timestep too small'
  (trouble node in vco_bias); at tt the same pass ran for over 30 minutes in the stepping methods
  (whole CI run on a clean clone, loop bench, after the chain's second pass). The blocks alone
  converge at every corner.
- Cause: not isolated. The loop joins many bistable or high-gain parts (the chain's neighbour
  holds, the PFD's and divider's flops, the ring, the bias's start-up, the replica loops of the
  pump and refcur); the first failures came with the chain's second pass (an amplifier in refcur).
- Fix (a convergence aid, not a design change): each corner takes an aid fixed in advance, the one
  shown to converge there: gmin = 1 nS at tt and ff_cold (tt through ngspice's transient
  fallback, ff_cold by gmin stepping) and looser absolute tolerances with reltol 2e-3 at ss_hot
  (source stepping). The larger gmin adds about 5 nA of leakage to a storage node, some 7 ps of
  equivalent phase error a cycle at tt. Shown by operating-point decks of the preset at each corner
  in the lead's development folder. A start without an operating point (uic, with bias, pump,
  refcur and VCO from their own operating point) was tried and dropped: the ring did not start.
- Open: find the part that defeats the stepping methods and give it a well-defined start.
