# Logic: a landing at the quarter's edge decided by one dithered read

- Symptom: `acquire_every_corner_ratio` at ss_hot and ratio 7 failed on Icarus and Verilator:
  the band search tried codes 2 and 3 where the rule gives code 2 (CI run of commit 274bc04,
  logic bench: 2 of 73).
- Cause: on the figures recorded on commit ec79a76, 700 MHz lands at cell 18.40 of code 2 at
  ss_hot, 0.1 cell from the upper quarter's edge. The band search read the position once, after
  its 64 settling cycles; the chain at lock dithers by about 0.2 cell (the stand-in's model of the
  proportional ripple), so that one read was 19, above the quarter's edge, and the search stepped
  to code 3. The rule reads the landing itself, 18.
- Fix: `sielto_band` sums the position over the last 16 of its 64 settling cycles and decides on
  the rounded mean (and records it as the landed position). The dither averages out; a landing
  nearer the edge than the mean's own spread can still go either way, and both outcomes land
  inside the chain.
- Run that showed the fix: `python3 benches/logic.py` on the commit of this note: 73 tests,
  0 failures; the planted band-search fault on a copy of the same files: 20 failures.
