# Chain: the cell rails followed the dummies' return

- Symptom: under held UP, VLO rose from 0.395 to 0.464 V and VHI from 1.398 to 1.468 V, VM from
  0.88 to 1.13 V, and the lower active cell reached 0.33 V at each handover, 0.1 V under VLO
  (development deck `held_tt_up`, tt, first version of the redesign).
- Cause: VM, where every cell's sink and source run while they are not steered into C_s, was the
  middle node of the VLO/VHI divider. Under UP the two active sinks leave VM, so it takes 2 I_cell
  net and pulled both rails with it; the pair's spacing then no longer matched the handover point.
- Fix: VM has a divider of its own (30 kOhm each side, 2 pF), VLO and VHI another (22.2, 55.6,
  22.2 kOhm, 1 pF each). The A inverter's threshold was moved to VDD/2 as well (low-Vt PMOS
  W = 0.5 um), since the handover is where the upper cell crosses it.
- Run that showed the fix: the same deck, second version: VLO 0.38 to 0.40 V and VHI 1.40 V through
  seven handovers.
