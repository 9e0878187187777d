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
  and VHI (90 uA at tt), because the preset moves up to 24 cells' charge through the rails. Its
  segments are shortened by the switches' drops, so the rails sit within 3 mV of their resting
  levels at every corner, and nothing changes once INIT falls.
- Run that showed the fix: the preset bench (`preset_miss_cells`), before on commit bb5aaa2 and
  after on the repair's commit, below.

| Case (start to target cells) | tt | ss_hot | ss, −40 °C | ff_cold | ff, 125 °C, 1.71 V |
|---|---|---|---|---|---|
| 24 to 2, before | 23 | 24 | 23 | 20 | 24 |
| 18 to 2, before | 18 | 24 | 15 | 4 | 24 |
| 24 to 6, before | 23 | 24 | 22 | 16 | 24 |
| 2 to 18, before | 18 at 242 ns | 6 | 18 at 228 ns | 18 at 150 ns | 18 at 224 ns |
| every case, after | exact | exact | exact | exact | exact |
| slowest case, after | 30 ns | 36 ns | 63 ns | 22 ns | 22 ns |
