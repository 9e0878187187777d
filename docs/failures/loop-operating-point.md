# Loop: the whole loop's operating point did not converge

- Symptom: the loop bench's preset pass stopped before its first time point: at ss_hot every
  stepping method of ngspice failed and the transient fallback ended in 'timestep too small'
  (trouble node in vco_bias); at tt the same pass ran for over 30 minutes in the stepping methods
  (whole CI run on a clean clone, loop bench, after the chain's second pass). The blocks alone
  converge at every corner.
- Cause: not isolated. The loop joins many bistable or high-gain parts (the chain's neighbour
  holds, the PFD's and divider's flops, the ring, the bias's start-up, the replica loops of the
  pump and refcur); the first failures came with the chain's second pass (an amplifier in refcur).
- Fix, in part (a convergence aid, not a design change): each corner takes an aid fixed in advance.
  ss_hot converges by source stepping with looser absolute tolerances and reltol 2e-3; ff_cold by
  gmin stepping with gmin = 1 nS (about 5 nA more leakage on a storage node). At tt nothing tried
  converges in bounded time on its own: gmin 1 nS; looser tolerances with reltol 2e-3 or 5e-3; more stepping
  iterations; the ring held in a kicked state by .ic; the chain preset to position 0 so that no
  preset fights a hold; all ended in ngspice's transient fallback, which ran 6 to 20 minutes
  without an answer (operating-point decks of the tt preset in a development folder (not committed), and
  the CI run of commit 36c73c4, whose tt preset pass was still in its operating point after 20
  minutes). A start without an operating point (uic, with bias, pump, refcur and VCO from their
  own operating point) did not start the ring.
- Bisection at tt (operating-point decks in a development folder (not committed), the loop's own sources
  and options): the loop without chain and refcur, without the pump, or without PFD, divider and
  refdiv4 still fails; so does bias with the VCO alone (ring kicked or not, KLU or not, gmin 1 nS or
  not, range code 0 or 2), while bias, pump, refcur and VCO solved together by ngspice's `op`
  command, with the VCO's range and PROP driven as the loop bench's start-up deck drove them,
  converged. The suspects are therefore the VCO with the real bias (not the ideal 10 uA of the VCO
  bench) and the difference between `op` and the transient's own operating point.
- Found late and adopted: at tt, gmin 1 nS together with the looser tolerances (abstol 1e-10,
  vntol 1e-4, reltol 2e-3) converges the preset's operating point through the transient fallback in
  about 3 minutes (deck of the tt preset with `.tran 25p 0.1n`, development folder); with it the
  whole loop at tt locks (`signoff sim signoff/sielto.toml loop --corner tt`: locked, 331 ns,
  -11 ps). The bench's table now holds tt with both aids.
- Open, and the first thing to do next: finish that bisection and give the part a well-defined
  start in the circuit (a floating or bistable node there is a fault in silicon too).
