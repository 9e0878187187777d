# Chain: a preset from another pattern lost to the cells' holds

- Symptom: preset with INIT held from one thermometer to another, the chain did not reach the new
  pattern within the sequencer's 8 CLK_CTRL cycles (320 ns). From a full chain to the
  calibration's preset at cell 2 it still held 23 / 24 / 20 cells at tt / ss_hot / ff_cold, and
  24 at ff, 125 °C and 1.71 V. In the product this ends the start-up in FAIL at ss_hot and
  ff_cold, since the calibration's slow retry starts from a full chain.
- Cause: a passed cell keeps its hold on VLO (XMHN) while its right neighbour reads passed, and
  a resting cell its hold on VHI (XMHP) while its left neighbour reads resting. The preset's
  series pair was about as strong as the hold, so each cell that had to change conducted from
  VHI to VLO. The rails come from a 22 / 56 / 22 kOhm divider with 1 pF each and cannot carry
  that current. With ten or more cells fighting, VLO and VHI met near 0.8 V, below the A
  inverter's threshold, and the chain held itself full. Benches had not seen it because every
  chain, loop and step deck starts from its pattern at the operating point, with `.ic`.
- Fix: each hold has a series switch that INIT opens (XMHNI, XMHPI, at three times the hold's
  width, so the hold loses about 10 % of its strength). The preset is then unopposed. While
  INIT is high, refcur also switches a divider of a fifth of the rails' resistance across VLO
  and VHI (90 uA at tt), because the preset moves up to 24 cells' charge through them. Its
  segments are shortened by the switches' drops, so the rails sit within 3 mV of their resting
  levels at every corner.
- Second symptom, from that fix (commit b7ce6cb): the chain's held-UP dt at RCT 8 read 1.1 / 3.8 %
  shorter at tt / ss_hot in `make figures`. When INIT fell, the 24 series switches drew their
  channel charge from the rails: VLO rose 85 mV and VHI fell 37 mV at ss_hot, and the divider
  took about 250 ns to restore them, so the first cells after every preset moved about 2 %
  faster (twelve handovers from cell 1: 19.92 against 20.34 ns a cell). Tying the switches'
  gates on removed it, and holds of the old strength did not, so the kick was the cause. A
  release of the stiff divider about 100 ns after INIT was tried and dropped: VHI still
  recovered with the 25 ns time constant of 7 pF of resting cells, and a pfet of L 20 as its
  delay has no valid model at ss.
- Second fix (commit 2fc4918): a dummy on each rail, driven by the opposite edge, takes the
  charge back. At the switch's full size it overshot (VLO −38 mV, VHI +16 mV), so the dummies
  are 0.7 of each switch. The kick is then under 5 mV and dt over the twelve handovers reads
  20.20 / 18.61 / 16.65 ns against 20.34 / 18.69 / 16.75 ns before the repair at ss_hot / tt /
  ff_cold (development decks of the chain group's held-UP fixture).
- Run that showed the fix: the preset bench (`preset_miss_cells`), before on commit bb5aaa2 and
  after on commit 2fc4918, below.

| Case (start to target cells) | tt | ss_hot | ss, −40 °C | ff_cold | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| 24 to 2, before | 23 | 24 | 23 | 20 | 24 |
| 18 to 2, before | 18 | 24 | 15 | 4 | 24 |
| 24 to 6, before | 23 | 24 | 22 | 16 | 24 |
| 2 to 18, before | 18 at 242 ns | 6 | 18 at 228 ns | 18 at 150 ns | 18 at 224 ns |
| every case, after | exact | exact | exact | exact | exact |
| slowest case, after | 28 ns | 35 ns | 61 ns | 21 ns | 21 ns |
