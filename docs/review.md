# Sielto: review table

Each finding of the plan's design review (R1 to R15, *Sielto: design review of the plan*) and of
the second review of the plan (C1 to C3), with the test or run that shows its fix and its status
today. "Shown" means the named run exists and prints the figure; a figure is quoted only with the
run that made it. Runs are `signoff sim signoff/sielto.toml BENCH --corner CORNER` unless said.

| # | Finding | Fix in the design | Test or run that shows it | Status today |
|---|---|---|---|---|
| R1 | Slow switched mirror gates give the chain a dead zone | refcur gives static biases VBF/VBS and net pulses; each stcell steers always-on currents into C_s or a dummy | blocks: `dt_train_ratio_min/max` (pulse-train dt for 20 ps to 1 ns, both signs, over held-UP dt), `dead_zone_ps` | built, unmet: dead zone 100 / 200 / 100 ps and pulse-train ratio 0.77–1.20 at tt / ss_hot / ff_cold (blocks bench, CI run of 2026-12-20); listed in pending with the causes |
| R2 | The reset overlap reaches the chain | the chain sees UP·DNB and DN·UPB only (refcur); the cell's window stays where both sources saturate | loop: `static_phase_ps` at every corner; pumpmm: chain_offset | loop built: static_phase −11 ps at tt (signoff sim loop --corner tt), −131 ps at ss_hot, −115 ps at ff_cold (CI run of commit 36c73c4); pumpmm not built yet (pending) |
| R3 | Ring current follows the beta multiplier (+50 % drift) | the ring runs from the flat-TC reference (VRN/VRP); range rows take the worst of −40, 27, 125 °C | blocks: `drift_pct_code0..3`; range rows over three temperatures | built, unmet for codes 0 and 1 (16.5 and 16.3 % at tt, up to 24.5 % at ss_hot; codes 2 and 3 8.8 and 3.8 % at tt); range rows met over three temperatures at every corner; bias drift 1.5 / 1.1 / 3.1 % (blocks bench, CI run of 2026-12-20) |
| R4 | Mid-chain landing impossible at the range ends | units grow 2^(1/24) a cell (dac_bias), span ≈ 2 : 1, codes spaced 1.38 | blocks: `room400_*`, `room800_*` and landing cells; cocotb band search | blocks built: 800 MHz lands mid-chain in code 2 at every corner; cell steps 1.7–3.9 % at tt against 2.9 % ± 25 % (pending); cocotb not built yet (pending) |
| R5 | Band search rule undefined in the outer quarters | rule in the sequencer's description (architecture, Blocks and ports) | cocotb band search on model curves, every corner and ratio, and a no-landing case | not built yet (logic, pending) |
| R6 | A trim by landed code can't see R and C corners | ratiometric Kp/f and Ko/f; fixed T_hold; dt measured by calibration; 4-bit taps | blocks: bw_low, bw_high, peaking with the logic's table; cocotb calibration | taps built in cp and refcur; table and rows not built yet (pending) |
| R7 | The stated gain window admitted failing points | the box Gp 0.24–0.38 × Gi 0.011–0.020 | model tests `model/test_loop.py` (box corners and the two failing points); blocks prints `gp_untrimmed`, `gi_untrimmed` | model test passes in CI; trimmed gains pending with the table |
| R8 | DAC local slope up to 4.5× its mean | dac_unit steers its position's current with a transfer about VDD/2 wide, so two cells moving together sum to a straight line | blocks: `dac_slope_min`, `dac_slope_max` | built, met: 0.94–1.07 / 0.90–1.17 / 0.76–1.27 of the mean at tt / ss_hot / ff_cold (blocks bench, CI run of 2026-12-20) |
| R9 | T_hold defined two ways; odd ratios move Gp | FB high ⌊N/2⌋ VCO cycles (divider) | blocks: `fb_high_cycles_N4..N8`, `div_ok`; loop step at ratio 5 | divider figures built; the ratio-5 step not built yet (pending) |
| R10 | model_step blind to Gi | compare deviations from the pre-step mean, ±300 ps steps | loop: `step_error_pct` | not built yet (pending); see C2 for the gains it must use |
| R11 | A ramp from the window's edge pins the chain | room counted in per cent; drift ≤ 10 % | model ramp from both edges, both directions, every ratio | not built yet (pending) |
| R12 | LOL is final | sequencer reruns on writes and LOL | cocotb | not built yet (pending) |
| R13 | A stopped reference leaves LOCK high | refwatch on FB/4 (CLK_WD from refdiv4), HOLD in the PFD | cocotb; holdover run | PFD HOLD and refdiv4 built; logic not built yet (pending) |
| R14 | Bias noise reaches the ring | RC ≤ 200 kHz on the ring's bias lines (bias) | jitter: rms by source | filter built in bias; jitter bench not built yet (pending) |
| R15 | CI time | fm at tt only, loop ≤ 3 µs, faults on short benches | `.ci/run` prints its time; bench times in the README | built |
| C1 | Pump gains trimmed once drift with temperature (beta multiplier 1.7× from −40 to 125 °C) | cp and refcur are biased from the flat-TC reference (VBN), like the ring | blocks: `bias_drift_pct`; bandwidth, peaking and ramp rows with taps frozen from either extreme | bias built; the frozen-tap model rows are not built yet (pending) |
| C2 | model_step compares with a model fitted to the same run | model_step takes Gp and Gi from the block benches, fixed before the loop run; fitted values printed only as a diagnostic | loop: `step_error_pct` | not built yet (pending); the rule stands in the loop bench's description |
| C3 | Calibration runs out of chain on fast parts | when the chain reaches its end, the calibration repeats with a slower known RCT tap (or fewer FUP cycles) and scales the result; dt is tested across the whole tap range | blocks: `dt_tap_min_ns`, `dt_tap_max_ns`; cocotb calibration over the tap range | dt at the tap ends built; sielto_cal not built yet (pending) |
