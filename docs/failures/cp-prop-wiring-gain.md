# Pump layout: PROP's drawn wiring lowered the pump's gain by 11 %

- Symptom: on the first extracted pump the large-signal gain (the ±0.4 ns cycles of the pump
  bench) was 0.431 V/ns at tt against 0.485 V/ns on the schematic with the same PFD: Cp about 12 %
  larger than designed.
- Cause: the followers' 14 source and 14 drain fingers each rose on their own metal2 stub to
  tracks in the middle of the channel, PROP beside DA and DB for up to 30 um: 125 fF of wiring
  on PROP, 34 fF of it to each follower drain.
- Fix: PROP, DA and DB take the three tracks nearest the row (PROP's wiring 46 fF), and Cp's MIM
  is shrunk so that the extracted gain is within 1 % of the schematic's: 11.2 um a side (0.481
  V/ns) on that layout; on the final one, with PROP's wiring at 50.2 fF, 11.45 um (271 fF,
  0.485 V/ns).
- Run that showed it: `signoff sim signoff/cp.toml pump --corner tt` on the extracted pump, before
  and after commit c24150f, and on 4352f3f (against `--schematic` on the 12.6 um MIM).
