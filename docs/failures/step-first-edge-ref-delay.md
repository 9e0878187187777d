# Step: the first reference edge came 153 ps after the feedback edge

- Symptom: at tt the first phase error was −152.9 ps and `transient_ps` read 102.1 ps, although the
  bench places the first reference edge on a feedback edge of its held pass
  (`signoff sim signoff/sielto.toml step --corner tt` on commit 8074dd7). Without the first cycle
  the largest deviation before the steady window ends was 31.1 ps.
- Cause: the bench's edge drives a kit inverter, and REF rises at that inverter's output about
  140 ps later with the PFD and pump loading it. The other 13 ps are the feedback edge itself, which
  came that much early once HOLD fell 2 ns before it.
- Fix: each held pass ends with one reference edge, 3 ns before its end and after every edge that
  the bench reads. REF's delay from the bench's edge is measured there (`ref_delay_ps`), and the
  step run's edges are moved earlier by it (commit e1f556e).
- Run that showed the fix: the ss_hot and ff_cold runs of e1f556e (`first_error_ps` in
  docs/step.md).
