# Loop: the whole loop's operating point does not converge with the kit's default options (fixed)

- Symptom: the loop bench's preset deck, with the kit's default options, fails every stepping
  method of ngspice (dynamic gmin, true gmin, source stepping) at tt and goes on in the transient
  fallback with no answer after 3 minutes (operating-point deck of the tt preset, band 2, preset
  13, in a development folder, 2026-12-20). The first loop therefore ran the whole transient with a
  larger gmin and looser tolerances, fixed per corner (design review R18).
- Cause: the divider. Without the divider and refdiv4 (FB held low by a source) the same deck
  converges by dynamic gmin stepping in 50 s; with the divider and without refdiv4 it fails as the
  whole loop does. The divider alone converges at every clock level (0, 0.9 and 1.8 V), but with
  its clock at 0.9 V or 1.8 V its outputs sit at 0.4 to 0.9 V: the TSPC flops' dynamic nodes (QB
  while CLK is low, A and B while CLK is high) are defined only by leakage. In the loop the clock
  comes from the ring, whose operating point is its metastable point (OUTP = OUTN = 0.86 V at tt),
  so FB can rest anywhere, and the pump's reset switches and the PFD's inputs see it.
- Attempts, each with the default options at tt:
  1. The preset deck as it is: fails as above (all stepping methods; transient fallback unfinished).
  2. A .nodeset of a legal counter state (Q0..Q3 = 0011), the divider clock low, and the ring's
     outputs apart: fails in the same stepping methods (two decks, one with the ring's outputs).
  3. Bisection: without the divider converges; with the divider and without refdiv4 fails
     (above). A circuit fix in the flops (keepers on A, B and QB) would slow the divider's top rate,
     which must hold 1.2 GHz at ss_hot, and cannot give a defined FB while the clock sits at the
     ring's metastable level: the missing state is the ring's, upstream of the divider.
- Fix: the aid leaves the simulated circuit. The bench solves only the starting state (the preset's
  operating point) with gmin 1 nS and abstol 1e-10, vntol 1e-4, reltol 2e-3 (one minute at tt; in
  that state CKF = 1.8 V and FB = 0), and every transient then starts from that state (`uic`, every
  node by `.ic`) and runs with the kit's default options. The ring starts at once from it (the
  preset pass's first feedback edge comes 1.9 ns in). The bench prints `op_aid_gmin_s`, the aid that
  stays listed; its effect is on the first time point alone.
- Open: a ring with a defined start in its own circuit (the VCO's start-up, R18) would let the
  loop start from a supply ramp instead.
- After the repaired chain and VCO were merged (integration commit 1314b45, `.ci/run` on a clean
  clone): the aided starting state converged at ss_hot in two minutes by source stepping, but at tt
  and ff_cold it ran past the bench's 30-minute limit for that deck, so the loop was not simulated
  there. Attempts on those decks (copies of the CI run's `loop_op.sp`, development folder):
  4. The same solve at 125 °C (`option temp=125`, the corner's process and supply): converged at
     tt and ff_cold in about 3 minutes; leakage defines the dynamic nodes there.
  5. Then the corner's own temperature with `.nodeset` from that solution: tt converged at once by
     plain Newton; ff_cold (−40 °C) failed every stepping method and stayed in the transient
     fallback for 14 minutes.
  6. ff_cold at 27 °C from the 125 °C solution, as a step towards −40 °C: failed gmin stepping and
     was still in source stepping after 2 minutes (stopped for time).
  The bench now solves at 125 °C first, then at the corner's temperature from it (attempts 4 and
  5; the loop at tt with it: README's results). ff_cold stays open: its starting state is not
  found, so the loop is not simulated there (pending).

Fixed in the circuit (attempt 7): the nodes without a defined state got one.

  7. The ring held stopped and the divider cleared while INIT is high. Every `vco_cell` has a stop
     pair (NMOS W = 1 from OUTN to VSS, PMOS W = 2 from OUTP to VDDA, and a minimum inverter for the
     PMOS gate); only the first stage's STOP is INIT, so the ring rests with P2 high and N2 low
     (stage 1 fights its own starved switches: P2 1.19 to 1.23 V, N2 0.17 to 0.29 V; stage 2 on
     restores full levels) and OUTP high, OUTN low, the divider's clock low. With the clock low the
     TSPC flop's only floating node is QB; one minimum NMOS on QB, gated by INIT, clears it (Q high,
     the counter at 1111, FB high). A first deck with the pair the other way round (clock high) still
     left A and B floating in a loop through the counter: ff_cold failed every stepping method and
     tt converged with FB at 0.78 V. With the clock low and no reset both converged, but QB sat at
     0.83 V (ff_cold) and 1.58 V (tt), so FB was 1.40 V at ff_cold: hence the reset. With the clock
     low and the flops cleared, the preset's operating point converges with the kit's default
     options (ngspice's own gmin stepping) in
     9 s at tt, 3 s at ss_hot and 14 s at ff_cold (operating-point decks of the loop's preset deck,
     development folder), and every node sits at a rail or a bias level. The transient form of that
     operating point (`tran 1e-13 1e-13`, which the aided bench used) fails at the default options
     with "Timestep too small" at its first time point, so the bench now solves a plain `op`. The
     release starts the ring: at ff_cold the first feedback edge comes 5.97 ns after INIT falls,
     the next two 10.9 and 11.3 ns apart (the chain drains with no REF).
     Cost: the stop pair's drain load slows the ring; at ff_cold 800 MHz now lands at cell 7.33 of
     code 2 (5.81 before). The QB reset adds 6 ps to the divider's FB delay at ss_hot (219.5 ps
     against 213.7), and the flop still toggles at 2.5 GHz there (`SIELTO_GROUPS=div signoff sim
     signoff/sielto.toml blocks --corner ss_hot` on commit 68b2f1a; div_ok 1 at the 1.0 GHz top rate).
  Run that showed it: `signoff sim signoff/sielto.toml loop --corner ff_cold` on commit 3278ee3
  solved the starting state in about a minute and locked (454 ns, +28.8 ps static phase, −33.2 dBc,
  1641 s; `docs/loop.md`), the first loop simulated at ff_cold.
  The bench no longer uses OP_AID, the 125 °C first solve or `op_aid_gmin_s`. The step bench starts
  the same way: its operating point is solved with INIT high (the chain preset to the cells below
  the landing), then the active pair and PROP are set by initial conditions and INIT falls over the
  first 10 ps.
