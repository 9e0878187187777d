# Jitter bench: the noise sources were measured where the product does not run

- Symptom: with the shaping at the product's taps (commit 0b2b069), the jitter bench still measured
  its sources at its own 800 MHz landing, code 2, cell 16.26 at tt, on VCO curves with every B at
  0 V or VDD (Kp 125.1 MHz/V, Ko 21.95 MHz), and ran the pump's decks at CPT 8, its transient on an
  ideal 10 µA for VBN. The product at ratio 8 runs at code 3, cell 6.66 on the chain's rails, with
  Kp 171.7 MHz/V and CPT 5 (the gains bench at tt). Run: `signoff sim signoff/sielto.toml jitter
  --corner tt` on commit 0b2b069: 8.055 ps.
- Cause: the bench kept its own landing search (codes 2 and 3 at three positions, cells driven at
  0 V and VDD, the design review's R45) and fixed taps in the pump's decks from before the gains
  step was shared with it.
- Fix: the gains step runs first; its `band_n8` and `pos_n8` set the VCO fixture, with B from the
  landing decks' own chain model (passed cells on VLO, resting cells on VHI, the active pair as it
  rests), and its `cpt_n8` sets the pump's transient and .noise decks, VBN from the bias leaf. Kp is
  read at that landing (171.4 MHz/V). The bench fails when the sources' landing or tap differ from
  the shaping's, or when the fixture runs more than 2 % off 800 MHz. On commit 4d5435e at tt
  (`signoff sim signoff/sielto.toml jitter --corner tt --out build/sim-jitter-tt2`, SIELTO_JOBS=2):
  8.871 ps (ring 3.20, ring bias 7.75, pumps 2.90, divider and PFD 0.165 ps), the row met.
- Left: code 3 turns on two more band fingers of vco_bias, so the ring bias and the proportional
  path read 0.7 and 0.8 ps more than at code 2; at the trim table's design centre (Gp 0.30) the same
  spectra read 11.29 ps, over the stretch row's 10 ps.
