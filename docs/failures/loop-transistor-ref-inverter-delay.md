# Loop: the transistor run's first error is -40 ps, not +100 ps

- Symptom: the first transistor run at tt (`signoff sim signoff/sielto.toml loop --corner tt`,
  working tree on top of commit 6e86116) started with an error of -40.3 ps, where the bench meant
  the first reference edge to lead a feedback edge by 100 ps. The correction then could not be
  told from the loop's own static offset (-51 ps).
- Cause: the bench placed the pulse source's edge 100 ps before the feedback edge of the first
  pass, but REF is the kit inverter's output, and that inverter, loaded by the PFD, the pump and
  refdiv4, switches 135 ps after its input.
- Fix: the first pass also carries one reference edge at 10.5 ns, after the feedback edge that it
  finds, and the bench reads the inverter's delay there (`ref_delay_ps_transistor`). The pulse of
  the second pass leads by 100 ps plus that delay.
- Run that showed it: that run's `trans` deck, analysed with the bench's `judge_short`.
