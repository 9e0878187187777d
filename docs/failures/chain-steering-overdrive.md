# Chain: the steering switches left saturation inside the active window

- Symptom: with the chain following UP and DN, VH sat at 1.14 V for XN at 0.23 V, and VL at 0.52 V
  for XP at 1.58 V: the switches ran 0.3 to 0.4 V of overdrive, so the NMOS switch left saturation
  for B under about 0.53 V and the PMOS switch for B over about 1.18 V, inside the 0.4 to 1.4 V
  window (development deck `held_tt_up`, tt, first version of the redesign).
- Cause: switches of W = 0.42 um, L = 0.15 um at 7.8 uA (18 uA/um), as in the first cut, where the
  window did not have to reach the rails' 0.4 V margin.
- Fix: NMOS switches W = 2 um, L = 0.5 um, PMOS W = 4 um, L = 0.5 um (overdrive about 0.1 V, and
  the long channel keeps XN and XP nearly independent of the drain); the VH and VL diodes and the
  VBF/VBS replicas scaled with them.
- Run that showed the fix: the same deck, second version: VH 1.05 V, XN 0.25 V, VL 0.34 V, XP 1.53 V.
