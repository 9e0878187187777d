# Loop: the settling run's divider flop clocked on the wrong edge

- Symptom: in the settling run of commit 7665532 CKF sat high while INIT held the ring, where
  the whole loop's operating point has it low (OUTP high, OUTN low at ff_cold, trans_op against
  settle_op). The runs locked at tt and ss_hot all the same.
- Cause: outbuf_f inverts INP (two inverters and the output driver), and the fit drove C4P low at
  rest and rising at n = 1, 5, ...; CKF then rose at n = 3, 7, ..., where the count on the flop's
  D input changes. The flop sampled D about one outbuf delay after its edge.
- Fix: C4P high at rest and falling at n = 1, 5, ..., as the ring's OUTP, so CKF rises there and
  D changes two output cycles from either clock edge. The bench's unit test now checks C4P's
  level at rest and its falling edges.
- Run that showed it: the ff_cold operating points of `LOOP_RUN=two signoff sim
  signoff/sielto.toml loop --corner ff_cold` on commit 7665532 (trans_op.dat, settle_op.dat).
