# Gains bench: the bandwidth after trim is over 10 MHz at the real landings

- Symptom: at tt the gains bench gives 7.92 to 12.44 MHz over ratios 4 to 8 (0.78 dB peaking),
  over the specification's 10 MHz at N = 5 to 8 (11.28, 11.61, 10.90, 12.44 MHz), while the blocks
  bench's model rows give 5.74 to 8.36 MHz on the same circuits. Gp after trim is 0.35 to 0.51
  against the design centre's 0.30. Run: `signoff sim signoff/sielto.toml gains --corner tt` on
  commit 9674622. At ss_hot and ff_cold (commit fc842b9) the largest bandwidth is 22.66 and
  11.27 MHz.
- Cause: the trim table was fitted to the blocks bench's figures, and the gains bench measures
  three things differently, each nearer the loop:
  - The VCO with the real bias block in front runs about 4 % slower at a given code and position
    than the curves the model holds, so at N = 8 the band search steps from code 2 (read cell 19)
    to code 3, cell 6.66, where the loop bench also lands; the model lands it at code 2, cell 15.4.
    The table's entry there picks CPT = 5 (160 uA).
  - Kp at that landing, PROP at VDD/2 +- 0.1 V, is 171.6 MHz/V (0.215 of f a volt); the model's
    curves give 159 MHz/V there.
  - Icp/Cp at CPT = 8 from the loop bench's pump deck (input phases 0.1 to 0.4 ns) is 0.608 V/ns;
    the blocks bench's pump group fits 0.497 V/ns over 0.02 to 1 ns. The drawn PFD's pump gain is
    higher near lock than its fit over 1 ns (pump_linearity, 16.6 % at tt). The step bench's Gp
    from the same deck (0.629 at CPT = 8, ratio 4) agrees with the gain fitted to the transistor
    steps (0.643), so the higher figure is the loop's.
  - Behind the real bias the chain's dt at CAL_RCT is 22.63 ns at ss_hot and 14.75 ns at ff_cold
    (19.47 and 16.59 in the fixture's ideal 10 uA), so calibration counts 14 cells at ss_hot and
    runs out at ff_cold (16 at the slow tap), where the model's calibration counts 16 and 19.
    At ss_hot the table then picks CPT 9 and 10 at N = 5 and 7 (Gp 0.70 and 0.60).
- Fix: none yet. The trim table (`make trim`) must be fitted to figures taken as the loop runs:
  the VCO curves, the pump's gain at small phase errors and the chain's dt, all behind the real
  bias block. Until then the gains bench's `bw_max_mhz` (12.44 / 22.66 / 11.27 MHz) misses 10 MHz,
  and so would `bw_high` once the blocks bench measures the same way; it is printed, and listed
  in `signoff/pending` (R30), not gated.
