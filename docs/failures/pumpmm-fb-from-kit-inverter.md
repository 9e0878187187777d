# Pump-mismatch bench: FB from a kit inverter

- Symptom: the bench's offsets sat about 50 ps away from where the loop rests. On commit 7015e3a
  the nominal sample at tt read cp_offset 8.8 ps and chain_offset −3.2 ps (`signoff sim
  signoff/sielto.toml pumpmm --corner tt --samples 0`), and the 30 samples of the CI run of
  f0ea11b read −26.7 to 47.0 and −37.8 to 30.6 ps (mean ± 3 sigma), while the loop's transistor
  run rests at −51.9 ps at tt.
- Cause: the deck drove FB from sky130_fd_sc_hd__inv_2 with a 40 ps pulse, and VBN from an ideal
  10 uA. The divider's flop behind outbuf_f drives FB with a slow edge (616 ps, 10 to 90 %, with
  its loads), and the drawn PFD loses DN when that edge is the later one (`docs/pumpmm.md`, Why FB
  leads at rest). The ideal VBN moved nothing: with the bias leaf in its place the old deck read
  8.84 and −3.28 ps, and with the flop's FB the ideal VBN read within 0.05 ps of the bias leaf.
- Fix: FB from the divider's flop 0 behind outbuf_f, loaded by flop 1, the start-up gate, the
  PFD, the pump and refdiv4, with the settling run's clock; VBN from the bias leaf; dT measured
  at REF's and FB's edges (commit 5dba258).
- Run that showed it: the nominal sample at tt on the working tree of commit 5dba258 with a
  working copy of the deck for each swap (not committed), then the 30 samples at tt on commits
  5dba258 and 58c792e (`docs/pumpmm.md`, Results).
