# CI: 82 minutes against 75

- Symptom: `.ci/run` on a clean clone of commit f0ea11b took 82 minutes (73 for the main run, 9 for
  the faults), and the landing's CI of commit 70a34e5, the same benches, 5143 s.
- Cause: the run is CPU-bound, about 29,000 s of ngspice CPU and 1753 s of the flow's on 8 cores,
  and its order left cores idle at the end. signoff starts the bench runs in the order of the rows
  in the locked limits file (blocks, loop, step, 30 pumpmm samples, jitter, logic, flow, gains),
  ten at once: the samples ran one at a time, the flow started about 50 minutes in, and the step at
  ff_cold ended alone at 73 minutes. Two decks wasted CPU: the gains bench's held-UP decks at
  ff_cold fell back on ngspice's 10 µs transient operating point (203 and 191 s of CPU against 70
  and 57 s at tt, and again in each gains fault), and the blocks bench's VCO decks took 1.4 times
  50 steps a period of a typical-corner guess, 58 to 90 steps a period of what they measured.
- Attempts that did not hold:
  - the settling run of the loop at ngspice's default `trtol` (the fitted clock's edges are now
    turned into FB by transistors): at tt it did not lock (207 ps over its last 500 ns;
    `LOOP_RUN=two` on commit 70a34e5 with refdiv4 back, 1434 s of CPU); `trtol=1` stays;
  - the blocks bench's pump deck at a 20 ps longest step: `Timestep too small` at 132 ns at tt
    (the pump group alone on commit 775a65d); it stays at 10 ps.
- Fix, commit 8a32fe6:
  - the held-UP decks start Newton from their circuit's operating point at 27 °C (`.nodeset` on the
    blocks' inner nodes), which converges by gmin stepping at every corner: at ff_cold 57 and 50 s
    of CPU, figures within 0.2 % of the transient-op run and equal at tt (gains bench alone at tt
    and ff_cold);
  - the VCO decks take 50 steps a period of this corner's committed curves (`make figures`) with
    15 % margin, and rerun a deck that measured fewer: the blocks bench at ss_hot took 1554 s of CPU
    against 2312, its frequencies 0.1 to 0.2 % lower, every row as before (ramp_lol 2 flags);
  - every bench but step, flow and pumpmm runs at nice 5, and eleven bench runs go at once: the
    step's transistor run and the flow's routing are the longest serial chains, and the samples
    stand before the flow in the order. Eleven keeps the machine's 24 GB: a whole-loop deck takes
    0.9 to 1.3 GB, a pumpmm sample 0.96 GB, a VCO deck 0.2 GB.
- A second failure on the way: in the CI run of commit 8a32fe6 the jitter bench's ISF deck (about
  450 s of CPU) ran past its own 25-minute wall-clock limit under nice 5, and the bench failed.
  Commit 9a10b0a drops every deck's own wall-clock limit: a hang is stopped by the bench's patience
  in `signoff/sielto.toml`, raised for the niced benches. That run was stopped at 73 minutes; other
  work on the machine had taken cores from it, so its times are not reported.
- Run that showed the fix, in part: the CI run of commit 9a10b0a, `.ci/run` on a clean clone, green in
  77 minutes (main run about 71, faults 380 s), while other work on the machine took about 0.4 of a
  core throughout. Ngspice CPU: blocks 2150 / 1906 / 2593 s, loop 1961 / 1810 / 2294 s, step 2566 /
  2281 / 3214 s; the flow 1711 s of CPU; gains faults 303 to 370 s each. Still over 75 minutes:
  the run sits near its CPU floor, so the next cut must be CPU, not order.
