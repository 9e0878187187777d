# Sielto: review table

Each finding of the plan's design review (R1 to R15), of the review of the first loop (R16 to R24),
both in *Sielto: design review of the plan*, and of the second review of the plan (C1 to C3), with
the test or run that shows its fix and its status today. A figure is quoted with the run that made
it. "CI run" is `.ci/run` on a clean clone of commit 1314b45 (the integration of issue 6), with
HOME empty; "landing" figures of the model rows are the blocks bench's model on that run's figures
with the regenerated table (see docs/model.md). Figures are tt / ss_hot / ff_cold.

| # | Finding | Fix in the design | Test or run that shows it | Status today |
|---|---|---|---|---|
| R1 | Slow switched mirror gates give the chain a dead zone | the chain follows UP and DN (R16); the fast steering done once, in refcur | blocks: `dead_zone_ps`, `dt_train_ratio_min/max` | unmet: dead zone 500 / 500 / 500 ps, pulse-train ratio 0.24-0.87 / 0.20-0.83 / 0.23-none (chain group, commit ef25773, runs a4g_tt / a4g_ss_hot / a4g_ff_cold); now set by the PFD's net pulse (w + 25 ps at tt) and a slope of 1.09 of the held rate (note on steering-gate runts, attempt 7); see R16 |
| R2 | The reset overlap reaches the chain | matched steered currents; the overlap bounded (R16) | loop `static_phase_ps`; pumpmm `chain_offset_ps` | chain offset −68.0 to −21.1 ps at 3 sigma of 30 samples (CI run); static phase +56.5 ps at tt (loop run of commit fa7636b), +73.0 ps at ss_hot (CI run), ff_cold not simulated |
| R3 | Ring current follows the beta multiplier | ring bias from an eighth of PTAT plus 5/4 of Vgs/R (bias); low-Vt ring switches | blocks: `drift_pct_code0..3` | unmet after three attempts: 11.0/10.9/5.2/4.1, 20.1/19.9/10.5/7.8, 13.0/16.0/21.2/19.3 % (CI run); docs/failures/vco-drift-at-flat-current.md |
| R4 | Mid-chain landing impossible at the range ends | DAC units sized from the measured steps (dac_bias) | blocks: `cell_step_min_pct`, `cell_step_max_pct`; cocotb band search | steps 2.20–3.50 % met at tt; 1.92–3.12 and 2.29–3.78 % unmet (CI run); band search lands mid-chain at every corner and ratio (logic) |
| R5 | Band search rule undefined in the outer quarters | sielto_band: middle half done, quarters step, no code revisited, FAIL | logic: band search every corner and ratio, gap and too-slow cases | met (logic bench: all 15 cases land in cells 8 to 17; FAIL after 3 tries) |
| R6 | A trim by landed code can't see R and C corners | table by ratio, measured dt, landed code and cell (R21) | blocks: `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db`; logic: calibration picks the entry | met: 5.99–7.59 / 5.49–7.12 / 6.58–8.36 MHz, ≤ 1.47 dB (landing); table entry picked at every corner (logic) |
| R7 | The stated gain window admitted failing points | the box Gp 0.24–0.38 × Gi 0.011–0.020 | model tests | met (pytest in CI); trimmed gains printed by blocks |
| R8 | DAC local slope up to 4.5× its mean | dac_unit with a wide transfer | blocks: `dac_slope_min/max` | met: 0.92–1.08 / 0.90–1.14 / 0.84–1.27 (CI run) |
| R9 | T_hold defined two ways; odd ratios move Gp | FB high ⌊N/2⌋ VCO cycles | blocks `fb_high_cycles_N4..N8`; `make step5` | divider met; `make step5` met on commit 9eb4e5b (before this session's chain, start and bias changes): step_error_pct 18.2 % at ratio 5, transient 10.6 ps, 1578 s; not rerun on the final circuits |
| R10 | model_step blind to Gi | deviations from the pre-step mean, ±300 ps | step: `step_error_pct` | 16.6 / 21.6 / 18.5 % (CI run): unmet at ss_hot |
| R11 | A ramp from the window's edge pins the chain | room in per cent; the ramp from both edges | blocks: `ramp_lol_flags`, `ramp_phase_err_ps` | ramp_phase met (117 / 124 / 191 ps); ramp_lol unmet: 8 / 8 / 14 of 128 cases (landing), from R3's drift |
| R12 | LOL is final | sielto_seq reruns on writes and LOL, FAIL after 3 tries | logic: ratio change, overrides, reset mid-search, LOL recovery | met (logic bench) |
| R13 | A stopped reference leaves LOCK high | sielto_refwatch on CLK_WD: REFLOST, LOCK cleared, HOLD; relock from the held code | logic: REF stop and return, holdover | met in the logic bench: REFLOST, LOCK, HOLD and relock; the PFD's slip flop stops DN one FB period after REF stops while LOCK is high (DN 10.16 / 10.21 / 10.12 ns, pump group on commit d044268), and the chain loses 0.54 cell before HOLD (tt; `python3 benches/logic.py` on commit 7d3e466: 0 of 73 fail); the whole transistor loop with a REF stop not simulated (docs/failures/logic-holdover-drain.md) |
| R14 | Bias noise reaches the ring | RC on the bias leaf's ring lines; after it, the VCP and VCN diodes at 1x and 2x a ring starver, fingers and degenerated diode at L 1.5, the summing diode and copy degenerated, the DAC's tail line filtered | jitter: `rms_bias_ps` | unmet: ring bias 8.38 ps against 4 (14.4 before), rms 9.62 ps against the row's 15 (met), tt, commit 304cf53; the rest is vco_bias's mirrors after the filter (docs/jitter.md) |
| R15 | CI time | fm at tt only, short fault benches; ten benches at once | `.ci/run` prints its time; README bench table | the CI run spent 93 minutes in its spec check with eight benches at once; `make test` now runs ten at once; two circuit faults are not built yet (pending) |
| R16 | Net pulses by gates vanish below 50 to 100 ps | cells follow UP and DN through the overlap; refcur steers four currents (sink and source for each parity) between two parity lines and VM with gates of about 10 fF; cells linked to their line only between handovers, so no non-active cell moves on an edge; pfd reset faster | blocks: dead zone, pulse-train ratio, `inj_mv_per_cycle`, `t_reset_ps` | unmet after seven attempts (note on steering-gate runts): dead zone above; pair drift 2.64 / 4.77 / 5.02 mV a cycle (chain group, commit ef25773, runs a4g_tt / a4g_ss_hot / a4g_ff_cold), the UP and DN sides balanced at tt only; overlap 162 / 195 / 123 ps in the chain fixture |
| R17 | The loop's curves came from an ideal bias | meas_vco and meas_landing put the bias leaf in front of the ring | loop prints `landing_cell` and the settled cell | met where simulated: gap −0.09 cell at tt (loop run of commit fa7636b), 0.04 at ss_hot (CI run); ff_cold not simulated |
| R18 | The loop's operating point needed aids; the ring did not start | bias start-up timer shorts the ring filters for about 1 µs (bias); INIT holds the ring stopped (a stop pair in every ring stage, driven in the first) and clears the divider's flops (one NMOS on each QB) | blocks `startup_ok`; loop and step with the kit's default options, starting state included | start-up met at every corner (836 / 995 / 692 ns, CI run); the preset's operating point converges with default options at tt, ss_hot and ff_cold; loop locked with no aid at ff_cold (commit 3278ee3) and tt (commit 8765580), the loop at ss_hot starts so but is not locked (215 ps); step 16.3 / 19.3 / 22.6 %; pending |
| R19 | Lock and steps exceed 30 minutes a corner | separate `step` bench | both print their wall time | built; step took 3172 s at ss_hot in the CI run, over the plan's 30 minutes |
| R20 | REF from an ideal source | REF through sky130_fd_sc_hd__inv_2 in loop, step, pumpmm and the chain bench | decks | built |
| R21 | Kp and Ko are not a share of f | trim table indexed by landed code and cell too | blocks bandwidth rows; logic table entry | met (R6) |
| R22 | Part of every cell has no resting point | passed and resting cells on the VLO and VHI rails; links break before make, the line's charge returned by Cc at the link's threshold | blocks `chain_offset_min/max_ps` over 18 positions; `make loop-quarter` | offset +6..+48 / +46..+98 / -65..-17 ps (chain group, commit ef25773, runs a4g_tt / a4g_ss_hot / a4g_ff_cold): met at tt; moves across a handover differ by -0.007 / +0.016 cell (up / down, tt); loop-quarter not run (pending) |
| R23 | VBF and VBS kicks scale with the position | the four currents live in refcur; cells hold no current source, and nothing in a non-active cell moves | blocks `vbf_kick_mv`, `vbs_kick_mv`, pulse-train ratio per position | kicks 5.06 / 9.56 / 3.63 and 2.64 / 3.13 / 3.43 mV (chain group, commit ef25773, runs a4g_tt / a4g_ss_hot / a4g_ff_cold), independent of the position; pulse-train ratio unmet (R1) |
| R24 | A step bench cannot start in lock | step at ratio 4, started in lock by .ic | step `transient_ps` | 14.0 ps at ss_hot (CI run, ≤ 20 met); from the defined start (R18) 13.9 / 6.2 / 22.7 ps, unmet at ff_cold (step runs on this branch, docs/loop.md); wall time over 30 minutes |
| C1 | Pump gains trimmed once drift with temperature | cp and refcur biased from the flat-TC reference; ramp with taps frozen | blocks `ramp_bw_min_mhz`, `ramp_bw_max_mhz`, `ramp_peaking_max_db` | unmet: 4.61–10.84 / 4.66–9.19 / 4.66–13.13 MHz, up to 2.01 dB through the ramp with taps frozen (landing) |
| C2 | model_step fitted to the same run | step takes Gp, Gi from its own block decks before the run; fitted values printed only | step `gp`, `gi`, `gp_fit`, `gi_fit` | built (ss_hot: Gp 0.526 bench, 0.472 fitted; CI run) |
| C3 | Calibration runs out of chain | retry at CAL_RCT_SLOW = 12 | logic: calibration over six chain speeds | met (logic bench) |
