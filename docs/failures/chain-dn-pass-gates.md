# Chain: DN moved the chain a seventh of UP through the cells' pass devices

- Symptom: in the offset deck, one cycle with REF leading by 2.4 ns moved the summed B by -119 to
  -137 mV (expected -126), one with FB leading by 2.4 ns by only +16 to +18 mV; the dT = 0 cycles
  drifted by +23 mV a cycle at first, decaying over about 90 ns (chain bench `chain_offset`, tt,
  first run of the redesign).
- Cause: each active cell took DNXB and DNX through a single PMOS pass device, which cannot pass
  VL (0.34 V, below its threshold): the into-C_s PMOS switch's gate stopped near 0.7 V and only
  drifted lower below threshold, so the source left saturation and its current followed the gate's
  slow history. The NMOS passes on the UP lines had the mirror problem near VH (1.05 V), with less
  effect.
- Fix: all four line passes are transmission gates (NMOS on EN, PMOS on ENB).
- Run that showed the fix: the chain bench at tt after the change (see the chain rows of the
  datasheet table in docs/blocks.md).
