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
- Second attempt: kicks 12 cycles apart (20 a node, 80 in all), the shift read at the kick between
  two lines, one through the last edges before the kick and one through the last edges before the
  next kick, each edge counted against an ideal clock edge by edge. The shapes became smooth (edge
  floor 70 fs) but the tail had not ended: the excess frequency after a kick decays by about 11 % a
  cycle, so 12 cycles leave a quarter of it, and the means still disagreed with a DC current into the
  same node (kicks' mean over DC mean 3.8 at SN, -3.4 at SP, 0.29 and 0.66 at P2 and N2).
- Fix: the kicks give each node's shape over the cycle, and the mean, which alone carries flicker
  and the slow tail, comes from a DC current of 2 uA into the same node (`k_dc_*`). Both ratios are
  printed with every run. A longer gap (about 40 cycles) would resolve the tail itself but does not
  fit the bench's 30 minutes with 80 kicks.
