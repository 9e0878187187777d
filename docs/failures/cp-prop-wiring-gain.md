# Pump layout: PROP's drawn wiring lowered the pump's gain by 11 %

- Symptom: on the first extracted pump the large-signal gain (the ±0.4 ns cycles of the pump
  bench) was 0.431 V/ns at tt against 0.485 V/ns on the schematic with the same PFD: Cp about 12 %
  larger than designed.
- Cause: the followers' 14 source and 14 drain fingers each rose on their own metal2 stub to
  tracks in the middle of the channel, PROP beside DA and DB for up to 30 um: 125 fF of wiring
  on PROP, 34 fF of it to each follower drain.
- Fix: PROP, DA and DB take the three tracks nearest the row (PROP's wiring 46 fF), and Cp's MIM
  is shrunk so that the extracted gain is within 1 % of the schematic's: 11.2 um a side (0.481
  V/ns) on that layout, 11.9 um (292 fF, 0.488 V/ns) on the compacted one, whose current-source
  nodes DU and DD carry 23 and 17 fF less.
- Run that showed it: `signoff sim signoff/cp.toml pump --corner tt` on the extracted pump, before
  and after commit c24150f (against `--schematic` on the 12.6 um MIM).
