# Pump-mismatch bench: offsets extrapolated through the PFD's dead zone

- Symptom: with FB from the divider's flop and the old groups at dT = 0, +50 and −50 ps, one read
  cycle each, the nominal sample at tt read cp_offset −79.9 ps and chain_offset −148.7 ps.
  PROP's step per cycle was +85.2, +78.0 and +6.7 mV at +1.0, +52.3 and −49.7 ps, so no two
  groups bracketed zero and the bench printed the root of a line through them.
- Cause: with FB the later edge the drawn PFD's DN is a runt or is missing, so the response is
  flat and not monotonic there, and a line through it says nothing of the zero. The read cycle
  also mattered: in that run (50 ps step, default trtol) the later pulse alternated from cycle to
  cycle with a pattern of two and four cycles, which went away without refdiv4's loads, and at
  −100 ps PROP's step moved by up to 23 mV from one cycle to the next. With trtol 1
  (pumpmm-step-size.md) only the runt near dT = 0 still changes, by 36 mV.
- Fix: groups at 0, −50 and −100 ps, which bracket both zeros of the nominal sample, and two read
  cycles a group, which average the cycle-to-cycle change (commit 5dba258). The deck grew from 95 to
  125 ns.
- Run that showed it: the nominal sample at tt on the working tree before commit 5dba258, with the
  old groups; the pattern in runs of nine groups of two cycles and of three groups of nine cycles,
  with UP and DN saved (working copies of the deck, not committed).
