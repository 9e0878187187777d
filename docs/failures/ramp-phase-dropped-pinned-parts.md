# Ramp: the phase figure dropped the parts that left the chain

- Symptom: `ramp_phase_err_ps` read 34.9 / 36.6 / 37.1 ps at tt / ss_hot / ff_cold, met against
  200 ps, while 1 / 2 / 4 cases raised LOL, three of the four at ff_cold with their chain at its
  top and the ring 4 to 12 % too slow there (`tools/model_rows.py --chain-gain 1` on the committed
  figures, commit 7015e3a). With no part inside the chain at any temperature the figure stayed
  0 ps. The pump's offset was read from `cp_offset_ps`, which the blocks bench never prints, and
  taken as 0 when missing.
- Cause: the cycle model ran only the parts whose rest read inside the chain at that temperature,
  and the figure started at 0 with no check that anything was judged. The offset's figure name was
  the pump-mismatch bench's, with a default.
- Fix: every part runs at every temperature. A part whose rest has left the chain sits at the end
  with the error PROP holds, t_off + (N/f_end − T)/Gp, and one that PROP cannot hold slips and
  counts one reference period. The model fails when no part is judged, and t_off is the pump
  group's `pump_offset_sys_ps` (the input phase of zero PROP step, FB late positive, as e), which
  must be there and finite. The notes name the case of the largest error.
- Run that showed it: the same tool on the same figures at commit dccded1: 34.9 / 36.6 / 10,000 ps,
  the 10,000 ps from N = 5, 7 and 8 at ff_cold heated from −40 °C on the upper edge (570 and
  524 ps at 65 °C, slipping from 80 °C or 95 °C); `model/test_ramp.py` (no part judged, missing
  or garbled offset, a pinned ring 1 % and 2 % fast against (N/f − T)/Gp with either sign of
  offset, a 5 % one slipping). ramp_phase stays unmet at ff_cold until R29's drift is repaired.
