# Sielto: review table

Each finding of *Sielto: design review of the plan* (R1 to R52, and C1 to C3) and of the project's
own benches (P1, P2), with the test or run that shows its fix and its status today. A figure is quoted
with the run that made it. "CI run" is `.ci/run` on a clean clone of commit 274bc04 (the
parity-steered chain, the defined start, the quieter ring bias, the PFD's slip flop and the table
regenerated from `make figures`), with HOME empty. "Drawn run" is `.ci/run` on a clean clone of
commit 7123c6c, the PFD and pump drawn and simulated from their extracted netlists in every bench
(its circuits are those of later commits; only the trim table was regenerated since). Figures are tt
/ ss_hot / ff_cold.

| # | Finding | Fix in the design | Test or run that shows it | Status today |
|---|---|---|---|---|
| R1 | Slow switched mirror gates give the chain a dead zone | the chain follows UP and DN (R16); the fast steering done once, in refcur | blocks: `dead_zone_ps`, `dt_train_ratio_min/max` | unmet after seven attempts: dead zone 500 / 1000 / 500 ps, pulse-train ratio 0.11–0.81 / 0.09–0.82 / 0.15–0.93 (drawn run; 500 / 500 / 500 ps and 0.20–1000 / 0.27–0.88 / 0.22–0.96 in the CI run, 1000: a width with no or the wrong movement); set by the PFD's net pulse and the held rate's slope (note on steering-gate runts); see R16 |
| R2 | The reset overlap reaches the chain | matched steered currents; the overlap bounded (R16) | loop `static_phase_ps`; pumpmm `chain_offset_ps` | chain offset −91.1 to −29.7 ps and pump offset −73.6 to −16.3 ps at mean ± 3 sigma of 30 samples, with FB from the divider's flop and VBN from the bias leaf (R47); static phase −46.4 / −60.8 / −20.8 ps in the settling run, −55.7 / −59.2 / −44.4 ps in the transistor run (CI run of commit 152f4a6) |
| R3 | Ring current follows the beta multiplier | ring bias from an eighth of PTAT plus 5/4 of Vgs/R (bias); low-Vt ring switches | blocks: `drift_pct_code0..3` | met at tt, unmet at ss_hot and ff_cold after three attempts: 5.7/5.1/5.9/8.9, 11.4/9.2/4.1/1.1, 14.0/18.9/21.9/21.7 % (CI run); docs/failures/vco-drift-at-flat-current.md |
| R4 | Mid-chain landing impossible at the range ends | DAC units sized from the measured steps (dac_bias) | blocks: `cell_step_min_pct`, `cell_step_max_pct`; cocotb band search | steps 2.22–3.50 % met at tt; 1.87–3.02 and 2.37–3.94 % unmet; room at 800 MHz downwards 15.2 / 26.5 / 21.3 % (CI run), tt under 18 since the ring's stop pair; band search lands mid-chain at every corner and ratio (logic bench on commit 69a16e9; the CI run of 274bc04 found one edge case, mended by the averaged read) |
| R5 | Band search rule undefined in the outer quarters | sielto_band: middle half done, quarters step, no code revisited, FAIL | logic: band search every corner and ratio, gap and too-slow cases | met (logic bench: all 15 cases land in cells 8 to 17; FAIL after 3 tries) |
| R6 | A trim by landed code can't see R and C corners | table by ratio, measured dt, landed code and cell (R21) | blocks: `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db`; logic: calibration picks the entry | met: 6.11–8.98 / 6.05–7.12 / 6.55–7.74 MHz, ≤ 1.29 dB (CI run, table from `make figures` on ec79a76); table entry picked at every corner (logic) |
| R7 | The stated gain window admitted failing points | the box Gp 0.24–0.38 × Gi 0.011–0.020 | model tests | met (pytest in CI); trimmed gains printed by blocks |
| R8 | DAC local slope up to 4.5× its mean | dac_unit with a wide transfer | blocks: `dac_slope_min/max` | met: 0.91–1.08 / 0.93–1.14 / 0.87–1.15 (CI run) |
| R9 | T_hold defined two ways; odd ratios move Gp | FB high ⌊N/2⌋ VCO cycles | blocks `fb_high_cycles_N4..N8`; `make step5` | divider met; `make step5` met on commit 9eb4e5b (before the chain, start and bias changes of commit 274bc04): step_error_pct 18.2 % at ratio 5, transient 10.6 ps, 1578 s; not rerun on the final circuits |
| R10 | model_step blind to Gi | deviations from the pre-step mean, ±300 ps | step: `step_error_pct` | met: 19.2 / 19.3 / 12.8 % (CI run) |
| R11 | A ramp from the window's edge pins the chain | room in per cent; the ramp from both edges | blocks: `ramp_lol_flags`, `ramp_phase_err_ps` | ramp_phase met (33 / 58 / 28 ps); ramp_lol unmet: 12 / 8 / 16 of 128 cases (CI run), from R3's drift |
| R12 | LOL is final | sielto_seq reruns on writes and LOL, FAIL after 3 tries | logic: ratio change, overrides, reset mid-search, LOL recovery | met (logic bench) |
| R13 | A stopped reference leaves LOCK high | sielto_refwatch on CLK_WD: REFLOST, LOCK cleared, HOLD; relock from the held code | logic: REF stop and return, holdover | met in the logic bench: REFLOST, LOCK, HOLD and relock; the PFD's slip flop stops DN one FB period after REF stops while LOCK is high (DN 10.16 / 10.21 / 10.12 ns, CI run), and the chain loses 0.54 cell before HOLD (tt; holdover_keeps_code passes in the CI run); the whole transistor loop with a REF stop not simulated (docs/failures/logic-holdover-drain.md) |
| R14 | Bias noise reaches the ring | RC on the bias leaf's ring lines; after it, the VCP and VCN diodes at 1x and 2x a ring starver, fingers and degenerated diode at L 1.5, the summing diode and copy degenerated, the DAC's tail line filtered | jitter: `rms_bias_ps` | unmet: ring bias 8.40 ps against 4, rms 9.66 ps against the row's 15 (met) (CI run); the rest is vco_bias's mirrors after the filter (docs/jitter.md) |
| R15 | CI time | fm at tt only, short fault benches; ten benches at once | `.ci/run` prints its time; README bench table | the CI run of 274bc04 took about 85 minutes: its spec check 4078 s with ten benches at once, then the faults, run side by side (967 s); faults: the band search stepping the wrong way (logic), the pump's multiplier dropped to a tenth and its MIM drawn ten times (both caught by the jitter row: 29.5 and 24.7 ps on the faults' copies in trial runs of the jitter bench; the first also in the CI run); a first try, the ring bias filter's capacitors a tenth on a side, left jitter at 11.87 ps and was dropped as no catch |
| R16 | Net pulses by gates vanish below 50 to 100 ps | cells follow UP and DN through the overlap; refcur steers four currents (sink and source for each parity) between two parity lines and VM with gates of about 10 fF; cells linked to their line only between handovers, so no non-active cell moves on an edge; pfd reset faster | blocks: dead zone, pulse-train ratio, `inj_mv_per_cycle`, `t_reset_ps` | unmet after seven attempts (note on steering-gate runts): dead zone above; pair drift 2.08 / 1.91 / 2.78 mV a cycle (drawn run; 2.58 / 6.28 / 4.08 in the CI run); the drawn PFD's overlap 161 / 199 / 72 ps in the pump group, and its own row in `signoff/pfd.toml` misses at ff_cold (48.6 ps) and ss_hot (201.1 ps) |
| R17 | The loop's curves came from an ideal bias | meas_vco and meas_landing put the bias leaf in front of the ring | loop prints `landing_cell` and the settled cell | met: predicted and settled cell 6.66 and 6.68, 16.61 and 16.82, 7.88 and 8.06 (gap ≤ 0.20 cell, CI run) |
| R18 | The loop's operating point needed aids; the ring did not start | bias start-up timer shorts the ring filters for about 1 µs (bias); INIT holds the ring stopped (a stop pair in every ring stage, driven in the first) and clears the divider's flops (one NMOS on each QB) | blocks `startup_ok`; loop and step with the kit's default options, starting state included | met: start-up from a supply ramp 827 / 973 / 680 ns; the loop and step start from the preset's operating point with the kit's default options and no aid at every corner, INIT holding the ring stopped and the divider cleared (CI run; docs/failures/loop-operating-point.md, attempt 7) |
| R19 | Lock and steps exceed 30 minutes a corner | separate `step` bench; the loop in its two-run form | both print their wall time | over budget: in the CI run of f0ea11b the loop took 2465 / 2348 / 2845 s (1952 / 1820 / 2275 s of ngspice CPU, about 20 to 24 minutes a corner alone) and the step 3800 / 3609 / 4358 s (2650 / 2419 / 3379 s of ngspice CPU), against 30 minutes a corner and 45 for the step |
| R20 | REF from an ideal source | REF through sky130_fd_sc_hd__inv_2 in loop, step, pumpmm and the chain bench | decks | built |
| R21 | Kp and Ko are not a share of f | trim table indexed by landed code and cell too | blocks bandwidth rows; logic table entry | met (R6) |
| R22 | Part of every cell has no resting point | passed and resting cells on the VLO and VHI rails; links break before make, the line's charge returned by Cc at the link's threshold | blocks `chain_offset_min/max_ps` over 18 positions; `make loop-quarter` | chain offset −11.9..+38.3 / −13.0..+39.2 / −29.1..+3.6 ps (drawn run): met at every corner (−25..+38 / +42..+129 / −53..−7 ps in the CI run); in the loop a handover set the chain back by about 0.15 cell at ss_hot on the schematics (docs/failures/loop-ss-hot-window.md); `make loop-quarter` locks at ss_hot in 472 ns with −10.0 ps (commit 274bc04, schematics; not rerun on the drawn blocks) |
| R23 | VBF and VBS kicks scale with the position | the four currents live in refcur; cells hold no current source, and nothing in a non-active cell moves | blocks `vbf_kick_mv`, `vbs_kick_mv`, pulse-train ratio per position | kicks 5.49 / 11.55 / 6.31 and 2.78 / 4.44 / 3.58 mV (drawn run; 4.78 / 8.04 / 3.65 and 2.54 / 2.90 / 3.51 in the CI run), independent of the position; pulse-train ratio per position unmet (R1) |
| R24 | A step bench cannot start in lock | step at ratio 4, started in lock by .ic | step `transient_ps` | unmet on the drawn blocks: transient 47.1 / 12.5 / 55.6 ps (drawn run; the steady phase wanders, note on the step's integral gain); 9.9 / 6.2 / 21.3 ps in the CI run |
| C1 | Pump gains trimmed once drift with temperature | cp and refcur biased from the flat-TC reference; ramp with taps frozen | blocks `ramp_bw_min_mhz`, `ramp_bw_max_mhz`, `ramp_peaking_max_db` | unmet: 4.86–10.85 / 5.47–12.12 / 4.37–12.78 MHz, up to 2.55 dB through the ramp with taps frozen (the drawn run's figures with the regenerated table, `tools/model_rows.py`); 5.01–11.88 / 5.49–16.25 / 4.52–13.59 MHz in the CI run |
| C2 | model_step fitted to the same run | step takes Gp, Gi from its own block decks before the run; fitted values printed only | step `gp`, `gi`, `gp_fit`, `gi_fit` | built (ss_hot: Gp 0.500 bench, 0.461 fitted; CI run) |
| C3 | Calibration runs out of chain | retry at CAL_RCT_SLOW = 12 | logic: calibration over six chain speeds | met (logic bench) |
| R25 | CI no longer fits its time | design-review decks to `make review`; faults on the short `gains` bench; the drawn blocks' configurations beside the main one; the loop in its two-run form | `.ci/run` prints its minutes; README bench table | unmet: the CI run of f0ea11b took 82 minutes against 75 (73 main, 9 faults); CPU-bound at about 29,000 s of ngspice CPU, the step bench at ff_cold ending last (README, Bench times) |
| R26 | The step row runs at taps the product never uses | step at the taps the trim table gives for ratio 4 and the measured dt; wander and tail-fitted Gi printed | step `cpt`, `rct`, `wander_pp_ps`, `gi_tail_up`, `gi_tail_down` | built; figures in `docs/step.md` and the README; model_step stays pending |
| R27 | The chain's gain measured unsoundly; three chain gains in the model | interleaved ±w trains after VM settles, printed as gains (`meas_chain.gain_curve`); one g(Δt) in the model (`model/chain.py`): the ramp and step use it cycle by cycle, and the bandwidth rows print it beside them (`chain_bw_*`, `chain_peaking_max_db`) | blocks `chain_gain_w*`, `chain_odd_step_ps`, `chain_df_*` | unmet: odd step 141.3 / 150.1 / 96.6 ps against 20 (blocks chain group on c9da23e); with it the bandwidth rows would read 6.66–10.43 MHz and 3.36 dB at tt, so they keep the held-UP gain until the chain is repaired (model rows on the blocks run of 718a1e6) |
| R28 | The PFD's reset races its outputs; pulse widths depend on the edge order | reset through a starved delay stage, symmetric PFD | pfd.toml overlap; a PFD deck of UP − DN against Δt | not built yet |
| R29 | The ring drifts 14 to 22 % at fixed code at ff_cold | ring current from a replica of its own stage over res_high_po | blocks drift; ramp_lol | not built yet |
| R30 | The bandwidth rows read the figures the table was fitted to | taps from the dt calibration measures at that corner; blended parts printed (`blend_*`); the `gains` bench measures Kp, Icp/Cp and dt at each ratio's landing with the real bias | blocks `blend_*`; gains `bw_min_mhz`, `bw_max_mhz` | unmet: behind the real bias the bandwidth after trim is 7.87–12.46 / 7.36–22.65 / 8.60–11.45 MHz against 5 to 10 (gains bench, CI run of commit 1c716f4), printed without a row until the table is regenerated from real-bias figures; the parts blended between the corners, with the chain's g, span 5.15–14.57 / 5.42–13.60 / 4.79–13.33 MHz with up to 4.44 / 4.54 / 3.77 dB (`blend_*`, same run) |
| R31 | The ramp's failures counted four times; rings scaled beyond the process | distinct cases (part, ratio, start, edge); scales inside the corners' span; margin in cells | blocks `ramp_lol_flags`, `ramp_cases`, `ramp_margin_cells`; model tests | built: 1 of 19 and 2 of 20 cases at tt and ss_hot, margin −0.05 cell (model rows on the blocks runs of 718a1e6 and 0dc59c2); ramp_lol stays unmet (R29) |
| R32 | The sequencer can wait in tracking for ever; the lock detector misjudges mode changes | tracking time-out of 16 windows; band FAIL at once; detector silent while REFLOST and before LOCK; band search after a relock outside cells 6 to 18; STATUS.LOCK from synchronised terms | logic: tracking_timeout_fails, no_landing_fails, ref_lost_before_lock, ref_lost_while_locked_drained, holdover_relock_outside_window, status_changes_on_clk_ctrl, lol_at_chain_end | met: 87 tests, 0 failures (logic bench on 496a67b); each case failed on the RTL of 6e86116; the chain-end test fails with the detection tied off |
| R33 | The flow missed the slowest corner | setup and hold at five views, repair against ss 1.60 V −40 °C; bench `flow` in the configuration | bench flow | met: setup 0.054 ns at ss 1.60 V −40 °C and hold 0.090 ns at ff 1.95 V −40 °C, DRC, LVS and antenna 0, with LOCK and HOLD each one gate from their registers (flow bench on c112d4b, `docs/flow.md`); −0.186 ns before that repair (805a91d) |
| R34 | The pump's layout script carries a channel router | an explicit track table, VSS shields | cp.toml offset; couplings | not built yet |
| R35 | `make loop` fails on a fresh clone; CI checks too few tools | simulating targets depend on the layouts; `.ci/run` checks magic, netgen, klayout, openroad, sta, PDK_ROOT and FLOW_HOME | `make loop` in a fresh clone; `.ci/run` | built (commits 6e86116, 9f3de93) |
| R36 | Passed DAC units may be only partly on | units fully on and off at −40 and 125 °C | blocks | not built yet |
| R37 | The noiseless loop wanders cycle to cycle | the chain's odd step and a symmetric PFD (R27, R28) | step and loop `wander_pp_ps` | printed; the whole loop at ss_hot 0.72 ps peak-to-peak over its last 50 cycles (`make loop-corners`, 6e86116); not met at tt on the step bench (`docs/step.md`) |
| R38 | A ten-cycle transistor run from the behavioural fit cannot show where the loop rests | the transistor run starts from the transistor curves' landing, at least 30 cycles, with static phase, spur and the settled cell's gap | loop (CI), `make loop-fit` | met: 30 cycles from the transistor landing, 8.000 edges a reference and the right correction at every corner; static phase −51.9 / −53.2 / −50.4 ps, gap +0.15 / +0.15 / +0.19 cell to the settling run, with refdiv4 back in the settling deck (loop runs of commit 775a65d); the fit moved 0.2 cell moves the gap by 0.10 cell at tt (`make loop-fit` on commit 0052802); the whole loop stays `make loop-corners` |
| R39 | At the trimmed taps the step's start transient grows | start at most 20 ps before the steady window; tail-fitted Gi | step `transient_ps`, `gi_tail_*` | see `docs/step.md` |
| R40 | A reset delay of plain inverters cannot hold the window over the crossings | starved delay stage | pfd.toml; `make crossings` | not built yet |
| R41 | The CI budget did not hold with the step bench as its long pole | step shortened (10 settling cycles), its model decks beside its transistor run; faults on the short gains bench; jitter and pumpmm decks shortened | `.ci/run` time; bench table | unmet: the step at ff_cold 4358 s in the CI run of f0ea11b (3379 s of ngspice CPU), the run's last bench; jitter 942 s of ngspice CPU (1067 s of wall time) and pumpmm about 81 s a sample; CI 82 minutes |
| R42 | A replica of the ring's switches as diodes drifts with their thresholds | a replica stage at the ring's node voltages | blocks drift | not built yet |
| R43 | A period-2 limit cycle at ff_cold that no figure showed | the PFD's reset and the chain's odd step (R27, R28) | loop `wander_pp_ps_*`, `wander_rms_ps_*`, `spur_max_dbc_*`, `spur_max_offset_mhz_*` in both runs | printed, not repaired: the transistor run at ff_cold reads −19.2 dBc at 50 MHz with 79 ps of wander (commit 0052802), the whole loop −19.1 dBc (make loop-corners on 6e86116) |
| R44 | The lock rows read only the settling run | rows lock_count and lock_sign on the transistor run; both runs at the taps the logic picks for ratio 8 | loop `edge_count_misses_transistor`, `correction_right_transistor`; `model/test_loop_bench.py` feeds the judge a divider giving 7 or 9 edges a reference (30, 3 and 1 misses) | met: 0 misses and the right correction at every corner, CPT 3 / 4 / 0 and RCT 6 / 5 / 7 (CI run of commit 152f4a6; loop bench on commit 1a1990d the same) |
| R45 | The VCO curves drove every B at 0 V or VDD | every VCO deck of the blocks bench drives B as the chain holds it (`meas_landing.bvals`); `make figures` and the trim table redone on those curves | blocks `f_low_mhz`, `f_high_mhz`, `overlap_min_pct`, `step_over_prop`, `land_n8_band`, `land_n8_cell`; gains `band_n8`, `pos_n8` | met: range 260.0–1076 / 221.3–918.0 / 313.5–1206 MHz, overlap 22.2 / 22.7 / 20.2 %, step over PROP 0.32 / 0.30 / 0.34; ratio 8 lands at code 3 cell 6.70, code 3 cell 16.70, code 2 cell 7.87, within 0.09 cell of the gains bench (`make figures` on commit b95bd43; gains on 2af5868); the DAC's slope on the rails 0.66–1.35 misses R8 (`docs/failures/dac-slope-on-rails.md`) |
| R46 | The bandwidth is over 10 MHz where the product lands | rows bw_low, bw_high and peaking read the gains bench; the table refitted to its figures | gains `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db` | unmet: bw_high 9.95 / 13.70 / 14.73 MHz; bw_low 7.40 / 5.37 / 8.80 MHz and peaking 1.03 / 1.03 / 1.21 dB met (CI run of commit 152f4a6; the table from the rails' curves at the chain's held-UP gain, not yet fitted to the gains bench) |
| R47 | The pump-mismatch decks took FB from a kit inverter and VBN from an ideal 10 µA | FB from the divider's flop behind outbuf_f with its loads, VBN from the bias leaf; dT read at the real edges | pumpmm `cp_offset_ps`, `chain_offset_ps`; `benches/test_pumpmm.py` | met: pump offset −73.6 to −16.3 ps, chain offset −91.1 to −29.7 ps at mean ± 3 sigma of 30 samples, means −44.9 and −60.4 ps beside the transistor run's static phase −55.7 ps at tt (CI run of commit 152f4a6; `docs/pumpmm.md`) |
| R48 | The ramp's phase figure could pass with nothing judged | the figure fails when no part is judged; a pinned part keeps the error PROP holds, a slip counts one reference period; a missing pump offset fails | `model/test_ramp.py`: empty set, pinned part, missing offset | built; the figure now reads 10.7 / 852 / 10,000 ps (CI run of commit 152f4a6), so ramp_phase is pending with ramp_lol (R29) |
| R49 | Jitter was shaped by gains the product never runs at | Gp and Gi from the gains bench's own code at ratio 8, its taps and landing; the noise sources measured there on the chain's rails | jitter `cpt_n8`, `rct_n8`, `gp_n8`, `gi_n8` equal to the gains bench's; `benches/test_jitter.py` | met: 9.55 ps at CPT 3, RCT 6, Gp 0.429, Gi 0.0131, equal to the gains bench's at ratio 8 (CI run of commit 152f4a6); 8.87 ps at CPT 5 on the table before the rails' curves (jitter bench on commit 4d5435e, `docs/jitter.md`) |
| R50 | The stretch rows were missing | rows jitter_stretch and spur_stretch in the locked limits | signoff's table | printed: spur_stretch −50.8 / −53.4 / −39.8 dBc, jitter_stretch 9.55 ps (CI run of commit 152f4a6) |
| R51 | The pump's tap ladder sits off-centre | the output mirror at about 0.65 of today's, or Cp about 1.5 times | gains `cpt_n*` at every corner and ratio | not built yet: CPT 0 at ratios 4, 5 and 7 at ff_cold (gains bench, CI run of commit 152f4a6) |
| R52 | Taps frozen at calibration let temperature drift use up the box | the table aimed so that 0.75 to 1.33 times Gp stays within 5 to 10 MHz | C1's blends | not built yet |
| P1 | A preset from another pattern lost to the holds | INIT opens the holds, stiffens the rails | preset `preset_miss_cells` | met: 0 / 0 / 0 cells, also ss −40 °C, ff 125 °C 1.71 V (preset bench, commit 2fc4918) |
| P2 | Gaps between adjacent codes' landing windows: FAIL at ratio 5, ss, 125 °C, 1.76 V | no step left: the nearer of the last two codes lands, read 4 to 20 | bands rows | met: overlap 9.22 / 4.70 / 2.32 % (commit f68d40b) |

## Review decks: results

The design review's decks left the blocks bench for `make review` (`benches/review.py`): the
interleaved trains at positions 1.3, 6.3, 12.3, 18.3 and 23.3 (widths 20, 200 and 1000 ps), the
chain offset at 18 stops with the VBF and VBS kicks, the VCO's start-up from a supply ramp (R18),
REF stopped (R13), the bias's start-up and ring filter, and the divider group (R9). It runs one
corner after another, two ngspice runs at a time, into `build/review/CORNER`, and writes the table
`build/review/review.md`. The rules of the chain figures are in `docs/blocks.md` (Chain figures).
Every locked row and every figure the model reads stays in the blocks bench, which at tt took 2370
s of ngspice CPU in 20 decks (about 20 minutes two at a time alone; 2009 s of wall time on the
loaded machine) and at ss_hot 2023 s (1489 s of wall time).

### The chain's g(dt) in the blocks bench
Interleaved +w, −w, −w, +w trains at one position, mid-cell, after VM has settled, each group
ending with one dT = 0 cycle: the odd part over the held-UP rate (1.0 = as held UP). Runs: the
chain group alone, `SIELTO_GROUPS=chain SIELTO_JOBS=2 signoff sim signoff/sielto.toml blocks
--corner tt` on commit c9da23e (run chain2-tt; ss_hot and ff_cold with `SIELTO_JOBS=1`, runs
chain2-ss_hot and chain2-ff_cold). The design target is a gain within 0.8 to 1.25 from 20 ps to
1 ns and an odd step of at most 20 ps.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| position at the trains' start | 12.11 | 11.97 | 12.30 |
| gain at 5 ps | 6.33 | 15.91 | 6.09 |
| gain at 10 ps | 10.84 | 11.96 | 3.16 |
| gain at 20 ps | 7.43 | 8.38 | 5.49 |
| gain at 50 ps | 4.45 | 4.29 | 3.21 |
| gain at 100 ps | 3.06 | 3.05 | 2.36 |
| gain at 200 ps | 2.07 | 2.04 | 1.67 |
| gain at 500 ps | 1.45 | 1.48 | 1.31 |
| gain at 1000 ps | 1.26 | 1.24 | 1.17 |
| odd step, ps of UP time (`chain_odd_step_ps`) | 141.3 | 150.1 | 96.6 |
| slope of the odd response, 20 to 200 ps | 1.42 | 1.34 | 1.23 |
| VM from its rest at the trains' start, mV | 1.83 | 6.73 | 0.57 |
| held-UP dt, ns | 18.36 | 19.47 | 16.59 |
| chain deck, ngspice CPU s | 372 | 336 | 552 |

Not met at any corner: the odd step is 96.6 to 150.1 ps against 20, and the gain stays above 1.25 up
to 500 ps; above the step the response grows 1.23 to 1.42 times as fast as held UP. The deck
before the recovery cycle (runs blocks-tt on 718a1e6, blocks-ss_hot on 0dc59c2, chain-ff_cold on
0838f4b) gave the same within 2 ps of odd step and 0.002 of gain at 1 ns at every corner. The first version of the deck started at a
handover (position 11.56 at tt) and gave 0.64 at 1 ns there
(`docs/failures/chain-gain-at-handover.md`): the gain depends on where in the cell the chain
rests. At ss_hot VM was still 6.7 mV from its rest when the trains began; the interleaving cancels
its linear part. `docs/img/chain_gain_tt.png` is the plot of run chain2-tt (`blocks.plot_gain`).

### `make review` at tt
`make review REVIEW_CORNERS=tt` on commit 0838f4b: 1308 s of ngspice CPU in 18 decks, 961 s of
wall time two at a time on the loaded machine. Its trains ran before commit c9da23e, without the
dT = 0 cycle that now ends each group. At 1 ns (one cycle a group) they read 0.96 to 1.06 where the
blocks deck reads 1.26 at position 12.11, while the 20 and 200 ps gains agree within the 2.6 % of
the two decks' held-UP dt. The recovery cycle did not move the blocks deck (1.262 against 1.264 at
tt), so the gap is no one-cycle tail; the suspects are VM, which the 500 ps trains before it pull
about 10 mV low for tens of ns (run blocks-tt), and the position inside the cell. ss_hot and
ff_cold are in the next table.

| Finding | Figure | tt |
|---|---|---|
| R23 | gain at 20 ps, positions 1, 6, 12, 18, 23 | 7.66, 7.69, 7.70, 7.69, 7.68 |
| R23 | gain at 200 ps, same positions | 2.07, 2.13, 2.13, 2.13, 2.12 |
| R23 | gain at 1 ns, same positions | 1.06, 0.99, 0.97, 0.97, 0.96 |
| R27 | odd step from the 20 and 200 ps points, ps | 124.2, 123.7, 123.8, 123.7, 123.5 |
| R27 | VM from its rest at the trains' start, largest, mV | 1.79 |
| R22 | chain offset over 18 stops, ps | −17.7 to +28.3 |
| R16 | pair drift at the stops, mV a cycle (`inj_stop_mv_per_cycle`) | 1.50 |
| R23 | VBF and VBS kicks, mV | 5.47 and 2.90 |
| R27 | held-UP dt from cell 1 at RCT 8, ns | 18.85 |
| R18 | ring start-up from a supply ramp: started, time, frequency | 1, 827 ns, 212.8 MHz |
| R13 | DN after REF stops, LOCK high / low, ns | 10.54 / 40.18 |
| R13 | DN width 0.5 ns ahead after REF's return, ps | 681.4 |
| R14 | ring bias filter corner, kHz | 120.3 |
| R18 | bias start-up: VBN and VRN unit currents, µA | 9.998 and 9.554 |
| R9 | divider: every ratio right at 1.25 GHz and at 400 MHz; FB high cycles N = 4 to 8 | 1 and 1; 2, 2, 3, 3, 4 |
| R9 | FB delay and its spread over the ratios, ps | 175.4 and 0.67 |
| | tspc_dff top rate, GHz; divider and refdiv4 power, µW | 3.5; 62.0 and 16.3 |

### `make review` at ss_hot and ff_cold
The review bench at the other two corners on commit 00b5109 (the same circuits as the tt run),
`signoff sim build/review/sielto.toml review --corner CORNER` as `make review` writes it, the two
corners at once with two ngspice runs each: 1254 and 1898 s of ngspice CPU in 18 decks, 644 and
1012 s of wall time on a machine shared with a step run. These trains end each group with the
dT = 0 cycle.

| Finding | Figure | ss_hot | ff_cold |
|---|---|---|---|
| R23 | gain at 20 ps, positions 1, 6, 12, 18, 23 | 9.09, 9.11, 9.11, 9.10, 9.09 | 5.24, 5.25, 5.26, 5.27, 2.67 |
| R23 | gain at 200 ps, same positions | 2.18, 2.18, 2.18, 2.18, 2.18 | 1.62, 1.62, 1.62, 1.62, 0.83 |
| R23 | gain at 1 ns, same positions | 1.31 at every position | 1.16, 1.16, 1.16, 1.16, 0.58 |
| R27 | odd step from the 20 and 200 ps points, ps | 153.5 to 153.9 | 80.4 to 80.9; 40.9 at position 23 |
| R27 | VM from its rest at the trains' start, largest, mV | 7.39 | 0.62 |
| R22 | chain offset over 18 stops, ps | −25.7 to +16.2 | −3.4 to +4.8 |
| R16 | pair drift at the stops, mV a cycle | 1.20 | 0.30 |
| R23 | VBF and VBS kicks, mV | 11.31 and 2.97 | 6.31 and 3.58 |
| R27 | held-UP dt from cell 1 at RCT 8, ns | 20.42 | 16.74 |
| R18 | ring start-up from a supply ramp: started, time, frequency | 1, 972.5 ns, 197.6 MHz | 1, 680.5 ns, 211.5 MHz |
| R13 | DN after REF stops, LOCK high / low, ns | 10.68 / 40.24 | 10.44 / 40.12 |
| R13 | DN width 0.5 ns ahead after REF's return, ps | 730.7 | 623.1 |
| R14 | ring bias filter corner, kHz | 91.9 | 158.4 |
| R18 | bias start-up: VBN and VRN unit currents, µA | 8.91 and 8.07 | 11.59 and 11.47 |
| R9 | divider: every ratio right at its top rate and at 400 MHz; FB high cycles N = 4 to 8 | 1 and 1; 2, 2, 3, 3, 4 | 1 and 1; 2, 2, 3, 3, 4 |
| R9 | FB delay and its spread over the ratios, ps | 219.5 and 0.94 | 146.9 and 0.35 |
| | tspc_dff top rate, GHz; divider and refdiv4 power, µW | 2.5; 58.1 and 14.7 | 4.5; 65.5 and 17.9 |

The chain's gain is flat over positions 1 to 18 at both corners and the odd step stays far above
its 20 ps target (R27): 154 ps at ss_hot, 81 ps at ff_cold. At ff_cold the trains at position 23
read half the gain of the others (0.58 at 1 ns), the chain's top end. The divider runs every ratio
at 1 GHz at ss_hot (`div_top_ghz`), where the ring's top is 983 MHz. Every other figure is within
its finding's target, as at tt.
