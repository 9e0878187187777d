# Loop: the settling deck lost refdiv4

- Symptom: the settling deck of CI's loop bench has no refdiv4. In the CI run of commit f0ea11b
  its `settle.sp` holds no `xrefdiv`, so REF and FB miss refdiv4's input loads and CLK_CTRL and
  CLK_WD are left unconnected. The settling run's FB edges are 20 to 30 ps faster than the
  transistor run's (585 / 318 ps against 613 / 338 ps at tt), which the missing load may
  explain in part. docs/loop.md said until commit 3c59348 that refdiv4 stays transistors there.
- Cause: commit 7665532 rewrote the lines of `benches/settle.spice` between the fitted oscillator
  and the output note, and the refdiv4 line sat inside them. No test read the deck's instances.
- Fix: commit 775a65d restores `xrefdiv REF FB CLK_CTRL CLK_WD VDDD VSS refdiv4` in
  `sielto_settle`, and `model/test_loop_bench.py` now checks that the settling subcircuit
  instantiates every block of `sielto` with its nets, less the ring, its buffers and the divider.
  In the loop runs of that commit every corner still locks, and the settling run's FB edges come
  within 4 ps of the transistor run's (611 / 338 ps against 613 / 338 ps at tt). Lock time moved
  from 114.9 to 125.0 ns at ss_hot; static phase and reference spur moved by at most 1 ps and
  0.3 dB (docs/loop.md, Results). Restoring it alone does not make the ff_cold operating point
  converge without the `.nodeset` guess: with refdiv4 and without the guess, that deck again
  failed dynamic and true gmin stepping and source stepping and fell back to a transient
  operating point (ff_cold `settle_op` deck of the CI run of f0ea11b, run by hand with and without
  the refdiv4 line). With the guess it took 45 s of CPU.
- Run that showed it: reading the change since commit be07e27 against that CI run's deck.
