# Corner crossings

The signed-off corners pair slow transistors with heat, low supply and high res and cap, and fast
ones with cold, high supply and low res and cap. The crossings pull those pairings apart, so that a
block that only works because two extremes cancel shows it. Each block's shortest measurement runs
once at each crossing; a figure is judged only where a row of the specification or a locked block
row bounds it, and every miss is listed.

| Crossing | Transistors | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_1v71 | ff | 1.71 V | 125 °C | low |
| ss_rc_low | ss | 1.71 V | 125 °C | low |
| ff_rc_high | ff | 1.89 V | −40 °C | high |

## How it runs

`make crossings` runs `benches/crossings.py`, two ngspice runs at a time (about 11 minutes in all).
For each crossing it writes a header as signoff writes a corner's (the kit's continuous models with
the process's FET parameters, the res and cap parameter files, the process's corner and specialised
cells, and the matching rescap files, all from `$PDK_ROOT/sky130A/libs.tech/combined`, mismatch off)
and the leaf subcircuits from xschem's netlists, and then calls the block benches' own decks:

| Block | Measurement | Figures |
|---|---|---|
| pfd and cp | Icp per tap; PROP step per cycle against input phase; reset | icp_ua, icp_dn_ua, icp_range, t_reset_ps (the overlap), prop_gain_v_per_ns, pump_offset_sys_ps, prop_lin_err_pct, prop_reset_1p5ns_mv, power_pfd_cp_uw |
| bias | unit currents at −40, 27, 125 °C; start-up from a supply ramp | bias_drift_pct, i_vbn_unit_ua, i_vrn_unit_ua, bias_startup_*, bias_started |
| vco | codes 0 and 3, chain empty, mid and full, PROP at VDD/2, at the crossing's temperature | f_low_mhz, f_code0_mid_mhz, f_code3_mid_mhz, f_high_mhz |
| divider | every ratio from the all-zero state at the ring's top rate at that crossing | div_ok, div_top_ghz, fb_delay_ps |
| chain | held-UP dt at RCT = 8 | dt_ns |

Bounds: f_low_mhz ≤ 400 and f_high_mhz ≥ 800 (the range rows, here at one temperature only);
t_reset_ps 80 to 200 ps (the pfd's overlap row); pump_offset_sys_ps within ±50 ps (the pump's offset
row); div_ok = 1; bias_started = 1 when the supply-ramp start reaches its DC unit currents within 5 %.
The table lands in `build/crossings/crossings.md` and `values.csv`.

## Results

Run: `make crossings` on commit 5b83203 (the circuits of that commit: the parity-steered chain, the
ring's stop pair, the quieter ring bias and the PFD's slip flop), wall time 461 s on two ngspice
runs:

| figure | bound | ss_cold | ff_hot_1v71 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| icp_ua | printed | 182.9 | 218.3 | 206.1 | 207.7 |
| icp_dn_ua | printed | 195.7 | 209.4 | 205 | 207.3 |
| icp_range | printed | 3.767 | 3.498 | 3.46 | 4.042 |
| t_reset_ps | 80 to 200 (pfd overlap) | 228.6 MISS | 166.5 | 215.9 MISS | 136.4 |
| prop_gain_v_per_ns | printed | 0.4122 | 0.4851 | 0.4932 | 0.4164 |
| pump_offset_sys_ps | -50 to 50 (cp offset) | 31.89 | 4.3 | 22.42 | 21.29 |
| prop_lin_err_pct | printed | 11.43 | 11.52 | 13.43 | 10.01 |
| prop_reset_1p5ns_mv | printed | 5.069 | 3.416 | 2.408 | 1.931 |
| power_pfd_cp_uw | printed | 530.6 | 657 | 603.5 | 689 |
| bias_drift_pct | printed | 5.184 | 3.512 | 4.876 | 4.216 |
| i_vbn_unit_ua | printed | 8.731 | 11.68 | 12.15 | 8.603 |
| i_vrn_unit_ua | printed | 8.807 | 10.41 | 10.92 | 8.574 |
| bias_startup_ibn_ua | printed | 8.731 | 11.68 | 12.15 | 8.603 |
| bias_startup_irn_ua | printed | 8.807 | 10.41 | 10.92 | 8.574 |
| bias_started | ≥ 1 (bias start-up reaches its DC currents) | 1 | 1 | 1 | 1 |
| f_low_mhz | ≤ 400 (range_low, at this temperature only) | 183.4 | 277.3 | 256.8 | 269 |
| f_code0_mid_mhz | printed | 280.3 | 373.2 | 354.2 | 421 |
| f_code3_mid_mhz | printed | 762.7 | 920.8 | 840.2 | 1142 |
| f_high_mhz | ≥ 800 (range_high, at this temperature only) | 1044 | 1178 | 1035 | 1583 |
| div_ok | ≥ 1 (divider at the ring's top rate) | 1 | 1 | 1 | 1 |
| div_top_ghz | printed | 1.044 | 1.178 | 1.035 | 1.583 |
| fb_delay_ps | printed | 236 | 164.2 | 219.4 | 147.8 |
| dt_ns | printed | 22.05 | 14.6 | 15.36 | 22.22 |

Misses: ss_cold.t_reset_ps, ss_rc_low.t_reset_ps. Groups that did not simulate: none.

Misses: the PFD's overlap at ss_cold (228.6 ps) and ss_rc_low (215.9 ps), over the pfd row's
200 ps: slow transistors at 1.71 V give the reset's AOI and the latches' pull-ups the least drive,
and the fix of the first-cut PFD (note on the overlap) took ss_hot to 215 ps only. The other
bounds are met: the range at each crossing's own temperature, the pump's systematic offset within
4 to 32 ps, the divider at the ring's top rate, the bias's start-up. PROP's linearity error is 10
to 13 % (printed, no row).

The earlier runs below were made on earlier circuits.

Run: `make crossings` on commit fc66571 (the first-cut integral path and pfd, before the pump fix),
wall time 664 s on two ngspice runs.

| figure | bound | ss_cold | ff_hot_1v71 | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| icp_ua | printed | 164.4 | 233.4 | 205.5 | 209.7 |
| icp_dn_ua | printed | 195.7 | 209.4 | 205 | 207.3 |
| icp_range | printed | 3.312 | 2.868 | 2.909 | 3.548 |
| t_reset_ps | 80 to 200 (pfd overlap) | 271.5 MISS | 203.4 MISS | 263.5 MISS | 172.1 |
| prop_gain_v_per_ns | printed | 0.3318 | 0.4253 | 0.4109 | 0.3714 |
| pump_offset_sys_ps | -50 to 50 (cp offset) | 67.72 MISS | -24.04 | 10.21 | 10.18 |
| prop_lin_err_pct | printed | 7.194 | 4.747 | 5.596 | 3.795 |
| prop_reset_1p5ns_mv | printed | 4.454 | 2.917 | 2.207 | 1.767 |
| power_pfd_cp_uw | printed | 522.4 | 657.1 | 596.7 | 682.9 |
| bias_drift_pct | printed | 1.042 | 3.494 | 1.284 | 3.09 |
| i_vbn_unit_ua | printed | 8.731 | 11.68 | 12.15 | 8.603 |
| i_vrn_unit_ua | printed | 8.731 | 11.68 | 12.15 | 8.603 |
| bias_startup_ibn_ua | printed | 8.731 | 11.68 | 12.15 | 8.603 |
| bias_startup_irn_ua | printed | 8.731 | 11.68 | 12.15 | 8.603 |
| bias_started | ≥ 1 (bias start-up reaches its DC currents) | 1 | 1 | 1 | 1 |
| f_low_mhz | ≤ 400 (range_low, at this temperature only) | 209.2 | 269.6 | 237.3 | 296 |
| f_code0_mid_mhz | printed | 322.7 | 386 | 343.5 | 472 |
| f_code3_mid_mhz | printed | 832.9 | 970.9 | 808.9 | 1286 |
| f_high_mhz | ≥ 800 (range_high, at this temperature only) | 1056 | 1199 | 977.5 | 1671 |
| div_ok | ≥ 1 (divider at the ring's top rate) | 1 | 1 | 1 | 1 |
| div_top_ghz | printed | 1.056 | 1.199 | 0.9775 | 1.671 |
| fb_delay_ps | printed | 231.1 | 160.9 | 213.6 | 145.4 |
| dt_ns | printed | 18.6 | 14.38 | 14.02 | 20.48 |

Misses in that run:
- The pfd's overlap is 271.5 ps at ss_cold, 263.5 ps at ss_rc_low and 203.4 ps at ff_hot_1v71,
  against 200 ps. It is long wherever the transistors are slow, whatever res and cap do; the pfd's
  reset is being made faster with the integral path's redesign.
- The pump's systematic offset was 67.7 ps at ss_cold: the UP source fell out of saturation there
  (164 against 196 uA of DN). Fixed in the pump (`docs/failures/cp-up-source-ss-cold.md`):
  `SIELTO_JOBS=2 python3 benches/crossings.py ss_cold` on commit 3da0b87 gives Icp 182.9 uA,
  pump_offset_sys_ps 27.9 ps and the same 269.5 ps overlap.

After the integral path's redesign was merged (faster pfd reset, new refcur and stcell), ss_cold
was run again (`SIELTO_JOBS=1 python3 benches/crossings.py ss_cold` on the merge, 8236797, with the
pump fix): overlap 228.1 ps (still a miss against 200 ps), pump_offset_sys_ps 31.5 ps, Icp 182.9 uA
against 195.7 uA of DN, PROP gain 0.410 V/ns with 11.3 % linearity error (5.3 % with the old pfd),
ring, divider and bias as before. Its chain group failed there: the chain bench's held deck steps
RCT from 0 and saw fewer than two cells move at RCT = 0 in its 35 ns segment. The crossings now time
held UP at RCT = 8 alone (commit 63537dc); the four crossings were not run again on the merged
design before this note.

Everything else holds at every crossing in the first run: the ring spans 400 to 800 MHz at each crossing's own
temperature (209 to 1056 MHz at the slowest, ss_cold; 1671 MHz top at ff_rc_high), the divider
divides at the ring's top rate at each (up to 1.67 GHz), the bias starts from a supply ramp and
drifts at most 3.5 % over temperature, and held dt spans 14.0 to 20.5 ns, inside the taps' 3 : 1.
