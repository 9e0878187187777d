# VCO bench: the DAC's local slope read 0.57 to 1.55 at ff_cold

- Symptom: the VCO bench on commit c1720bf gave a DAC local slope of 0.57 to 1.55 of its mean at
  ff_cold (`SIELTO_GROUPS=vco signoff sim signoff/sielto.toml blocks --corner ff_cold`), with
  the two extremes on neighbouring eighths of a cell, where the first cut read 0.76 to 1.27.
- Cause: the bench, not the DAC. To save time that commit cut each run to ten periods at 50
  steps of the expected frequency; at ff_cold the ring runs 1.35 times faster than expected, so
  about 37 steps a period, and one point's frequency moved by about 0.1 %, a quarter of an
  eighth-cell step.
- Fix: back to at least 50 steps a period up to 1.4 times the expected frequency and eleven
  periods (commit a30a332).
- Run that showed the fix: the same sweep (code 1, cells 15 to 17, ff_cold models, design run of
  the bench's deck) reads 0.84 to 1.27, and the bench itself on commit a30a332
  (`SIELTO_GROUPS=vco signoff sim signoff/sielto.toml blocks --corner ff_cold`) 0.837 to 1.266.
