# DAC: local slope 0.66 of its mean on the chain's rails

- Symptom: with B on the chain's rails the DAC's local slope reads 0.66 to 1.29 of its mean at tt,
  0.74 to 1.22 at ss_hot and 0.69 to 1.35 at ff_cold, against 0.7 to 1.4 (design review R8). The
  low end falls in the eighth of a cell just after each handover. The first cell of every code
  steps about 0.6 times the cells inside the chain and the last about 1.3 times. With B at 0 V
  and VDD the same sweep read 0.87 to 1.15.
- Cause: the unit's transfer is centred at VMID = 0.36 VDD, between VLO = 0.22 VDD and VDD/2
  (the fix of the earlier DAC slope note). A unit's current then moves mostly while its B goes
  from VDD/2 to VLO, not in step with the cell's charge from VHI to VLO, and a passed unit on VLO
  is not fully on (R36; the top of every range fell by 7 %). The old sweep with B at 0 V and VDD
  hid both.
- Fix: not made here (dac_unit and dac_bias are unchanged). Centring VMID at VDD/2 with a transfer
  as wide as VHI - VLO would make the current linear in charge and fully on and off at the rails.
- Run that showed it: `make figures` on commit b95bd43 (bench blocks, three corners; docs/vco.md).
