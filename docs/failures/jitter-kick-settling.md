# Jitter bench: the kicks' phase was read before the ring had settled

- Symptom: with kicks five cycles apart and the edges read from 1.5 cycles after each kick, the
  mean of the sensitivity at SN over the cycle was 3.1 times what a DC current into SN does to the
  frequency (`isf_dc_check` = 3.14, where the two must agree), and the edge residuals drifted for
  about ten cycles after every kick. Run: the bench's isf step at tt in the development folder,
  after the fix of the locking kicks.
- Cause: a kick also moves the ring's amplitude and the starved rails, which settle with a time
  constant of about three cycles; the phase keeps moving until they have. Edges read during that
  tail give a shift that depends on when they are read. The ring's frequency also drifts slowly in
  the first hundreds of cycles, which a fixed period puts into every shift.
- Fix: kicks 12 cycles apart (20 a node, 80 in all), the shift read at the kick between two lines:
  one through the last edges before the kick, one through the last edges before the next kick,
  when the ring has settled. The DC check is printed with every run.
