# Chain: the DN side moved half the expected charge at 1 ns

- Symptom: pulse trains of 1 ns moved the chain by 0.85 of the expected charge with UP leading and
  0.47 with DN leading at tt (chain bench, first version).
- Causes: the train started straight from the preset, where one cell of the active pair sits at
  its rail and takes no charge; and on the DN pair the line to the dummy switched before the line
  into C_s (break before make), so the source's node floated.
- Fix: the train starts after a 21 ns settling hold; the DN NOR made wide and the DN NAND narrow,
  with a strong DNXB driver.
- Run that showed the fix: the chain bench's `chain_train_large` deck at tt: DN at 1 ns 0.97.
