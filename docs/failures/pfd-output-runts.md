# PFD: a faster reset latch narrowed UPB below UP

- Symptom: with the flops' Q pull-downs widened to 2 um (to shorten the overlap), UPB's low pulse
  was 52 ps at ss_hot while UP's high pulse was 131 ps, into 45 fF per output (development deck
  `pfd_ov`, three corners).
- Cause: the UPB path (inverter, pass gate, inverter) is slower than the UP path, and a shorter
  internal pulse reaches its output as a runt.
- Fix: the Q pull-downs stay at 1.5 um; the overlap is shortened by the AOI's series pull-down
  (W = 3 to 4 um) and the reset pull-ups of SQ and QB (W = 1.5 to 2 um).
- Run that showed the fix: `pfd_ov` into 30 fF: UP 136 / 170 / 104 ps and UPB 125 / 140 / 96 ps at
  tt / ss_hot / ff_cold (from 166 / 211 / 135 ps before); the chain bench prints the overlap in
  place (pfd_overlap_ps).
