# Loop: the settling deck lost refdiv4

- Symptom: the settling deck of CI's loop bench has no refdiv4. In the CI run of commit f0ea11b
  its `settle.sp` holds no `xrefdiv`, so REF and FB miss refdiv4's input loads and CLK_CTRL and
  CLK_WD are left unconnected. The settling run's FB edges are 20 to 30 ps faster than the
  transistor run's (585 / 318 ps against 613 / 338 ps at tt), which the missing load may
  explain in part. docs/loop.md said until commit 3c59348 that refdiv4 stays transistors there.
- Cause: commit 7665532 rewrote the lines of `benches/settle.spice` between the fitted oscillator
  and the output note, and the refdiv4 line sat inside them. No test read the deck's instances.
- Fix, not yet run: restore `xrefdiv REF FB CLK_CTRL CLK_WD VDDD VSS refdiv4` in
  `sielto_settle`, add a test that the settling subcircuit instantiates every block of `sielto`
  except the ring, its buffers and the divider, then rerun the loop at the three corners and CI.
  Restoring it alone does not make the ff_cold operating point converge without the `.nodeset`
  guess. With refdiv4 and without the guess, that deck again failed dynamic and true gmin
  stepping and source stepping and fell back to a transient operating point; it was stopped
  there (ff_cold `settle_op` deck of the CI run of f0ea11b, run by hand with and without the
  refdiv4 line).
- Run that showed it: reading the change since commit be07e27 against that CI run's deck.
