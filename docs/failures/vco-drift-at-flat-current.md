# VCO: 32 % drift at a temperature-flat current

- Symptom: at a fixed, flat 100 uA the ring ran at 472 MHz at -40 C and 623 MHz at 125 C.
- Cause: a starved inverter's delay tracks the threshold voltage, which falls with temperature.
- Fix (partial): the degenerated mirror in vco_bias has a gain that falls with temperature, which
  cancels most of the rise at high current. Drift at mid-chain from -40 to 125 C is 8.6 % and
  3.4 % in codes 2 and 3 but 16.3 % and 15.2 % in codes 0 and 1 at tt: still open (R3 goal).
- Run that showed it: the VCO bench at tt (`drift_pct_code0..3`).
- Second pass: more degeneration in the temperature-correcting mirror cut the drift to 12.9 and
  9.5 % in codes 0 and 1 but raised every frequency by 23 to 31 % (code 0's bottom near the
  400 MHz limit), so it was not kept. The ring's own drift at a fixed current is curved (f(-40 C)
  is 0.76 of f(27 C) at code 0's current, f(125 C) 1.09 of it), and the bias's straight-line
  correction cannot remove a curve. Open: more ring current at the same frequency, or a curved
  correction stronger for the low codes.

## Three more attempts, with the real bias in front (R3, R17)

With VRN/VRP from the bias leaf instead of an ideal 10 uA, drift at mid-chain was, codes 0 / 3:
18.2 / 5.7 % at tt, 31.4 / 15.9 % at ss_hot, 11.1 / 11.6 % at ff_cold. The shape differs by
process: at a fixed current the ring speeds up with heat at ss (thresholds dominate the delay at
1.71 V: f/I +17 % from 27 to 125 °C) and slows with heat at ff (mobility dominates), while the
tt ring is slow only at −40 °C. Figures below are design runs of the VCO bench's own deck
(`meas_vco._run_set`, mid-chain, the three temperatures) on each corner's models, codes 0 / 3:

| Attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| VRN mix 1 : 5 of PTAT : Vgs/R (was 1 : 2) | 15.0 / 3.5 | 22.7 / 9.7 | 15.0 / 17.3 |
| the same and low-threshold NMOS switches in the ring | 12.1 / 3.3 | 22.2 / 8.4 | 12.7 / 17.4 |
| VRN all Vgs/R, low-threshold switches | 9.0 / 9.2 | 13.7 / 2.4 | 20.2 / 22.9 |
| kept: an eighth of I_P and 5/4 of I_C, low-threshold switches | 10.9 / 4.8 | 19.6 / 7.1 | 14.1 / 19.5 |

- Cause: the Vgs/R current is flat at ss and falls with heat at ff, the opposite of what each
  corner's ring needs, so no temperature law of one bias line cancels the drift at every corner:
  moving the mix trades ss_hot against ff_cold.
- Kept: the last row, the smallest worst case (from 31.4 to about 20 %). The VCO bench on commit
  c1720bf (`SIELTO_GROUPS=vco signoff sim signoff/sielto.toml blocks --corner C`), codes 0 to 3:
  11.0 / 10.9 / 5.2 / 4.2 % at tt, 20.1 / 19.9 / 10.4 / 7.8 % at ss_hot, 13.3 / 16.0 / 21.3 /
  19.4 % at ff_cold. Three attempts recorded: the target is stopped here.
- Open: a ring current that follows the process as well, from a replica of the ring's own stage
  (its switching threshold over a res_high_po, or a replica delay), so that f ∝ 1/(R·C).
