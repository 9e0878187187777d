# Pump and bias: long-channel PMOS mirrors had no headroom

- Symptom: in the pump the VBN unit sat in triode (drain at 0.17 V); in the bias the unit current
  was 29 % low at −40 °C and the start-up never released.
- Cause: a long pfet_01v8 at 10 uA needs 1.1 to 1.4 V of source-gate voltage; with a degeneration
  resistor's drop (pump) or a Vgs/R follower below it (bias), nothing was left for the device
  underneath.
- Fix: low-threshold PMOS (pfet_01v8_lvt, about 0.6 V) for those mirrors and the follower.
- Run that showed the fix: the pump bench's `pump_dc` and `bias_dc` decks at tt, ss_hot and ff_cold
  (Icp 201/200/208 uA; bias unit drift within 3.1 %).
