# Step bench

The step bench (`benches/step.py`, bench `step` of `signoff/sielto.toml`) runs the whole transistor
loop at ratio 4 (400 MHz) with the PFD and pump extracted. It starts the loop in lock at the taps
that the product itself would set, holds it for 50 steady cycles, moves the reference's edges
300 ps later, and 40 cycles later moves them back. The phase error of the 40 cycles after each step,
less the mean of the 50 steady cycles, is compared with the linear model's sequence (row
`model_step`). Ratio 4 has half the time points of 800 MHz (design review R19, R24).
`STEP_RATIO=1` runs ratio 5 (`make step5`).

## Landing and taps

The bench measures the VCO curves with the real bias in front of the ring (every code at positions
0, 4, ..., 24, then the landing code at every cell around the landing). It then applies the logic's
own rules to what it measured, as the sequencer would on silicon:

- The band search (model/logic.py, as in RTL) starts at code 1 for ratio 4 and steps the code while
  the landing reads below cell 6 or above cell 18. With no step left it keeps the nearer of its
  last two codes to cell 12 if that code reads cells 4 to 20.
- Calibration moves the chain from cell 2 with UP held for 32 reference cycles at RCT = 8. The
  bench measures the held-UP dt at RCT = 8 at the landing cell and counts the cells that this dt
  moves (again at the slow tap if the chain runs out).
- CPT and RCT come from the committed tap table (`rtl/sielto_trim_pkg.sv`, read through
  model/trim.py as the blocks bench does) for the ratio, the band, the position read and the cells
  moved.

No corner name enters the choice. The gains are then measured at those taps and fixed before the
loop runs: Gp = (Kp/f)(Icp/Cp)T_hold with Icp/Cp from the pump at CPT, and Gi = (Ko/f)T/dt with dt
held-UP at RCT (architecture, Loop equations and budget).

## Start in lock

The operating point is solved with INIT high (ring stopped, divider cleared, chain preset below the
landing). The active pair and PROP are then set by `.ic`, INIT falls over 10 ps, and HOLD stays high
until the first reference edge.

The curves place the pair within a few hundredths to 0.2 of a cell of where the loop rests. A cell
is about 3 % of the frequency, so 0.1 cell is a phase ramp of 30 ps a cycle, which the loop takes
tens of cycles to absorb (R39). The bench therefore runs up to three held passes of 40 ns (HOLD high,
so the chain stands still), measures the output frequency in each, and moves the pair by the
secant of ln f against position until the remaining gap is under 0.003 cell (about 1 ps a cycle).
The first reference edge of the step run is placed on a feedback edge of the last pass, so the
loop starts with no phase error. Ten settling cycles follow before the 50 steady cycles.

The model's decks (Kp, Icp/Cp, dt at RCT and the chain's g(dt)) need only the taps, so they run in
the bench's second ngspice slot beside the held passes and the step run, and the model waits for
them after the step run.

## Figures

| Figure | Definition |
|---|---|
| `step_error_pct` | largest \|(e − steady mean) − model\| over the 80 judged cycles, as a share of the 300 ps step (row `model_step`) |
| `transient_ps` | largest \|e − steady mean\| over every cycle from the start to the end of the steady window (target 20 ps) |
| `wander_pp_ps`, `wander_rms_ps` | peak-to-peak and rms about the mean of e over the 50 steady cycles (target 10 ps peak-to-peak, R37) |
| `gi_tail_up`, `gi_tail_down` | Gi of the linear model, with Gp fixed at the bench's `gp`, fitted by least squares to cycles 4 to 40 after each step (target within ±25 % of `gi`, R39) |
| `gp`, `gi` | the gains the model runs with, from the block decks at the taps |
| `gp_fit`, `gi_fit` | both gains fitted to the 80 judged cycles (a diagnostic, R10) |
| `cpt`, `rct`, `band`, `moved` | the taps, the band and the cells moved by calibration |
| `dt_cal_ns`, `dt_ns` | held-UP dt at RCT = 8 (calibration's tap) and at `rct` (the model's) |
| `landing_cell`, `start_cell`, `start_gap_cell`, `passes` | the curves' landing, the position the loop starts at, the gap left at the last held pass (cells), and the held passes run |
| `steady_phase_ps`, `first_error_ps` | mean of the steady window, and the error at the first reference edge |
| `wall_s`, `cpu_s` | the bench's wall time, and the CPU time of its ngspice runs |

The phase error e is t_FB − t_REF at each rising edge of REF, read at the kit inverter's output.
The measurement functions are tested in `benches/test_step.py` (known answers, both orders,
missing or garbled input).

## Results in CI

The CI run of commit 152f4a6, on the trim table regenerated from the VCO curves on the chain's
rails, picked CPT 0 and RCT 7 / 5 / 9 at tt / ss_hot / ff_cold (Gp 0.334 / 0.314 / 0.478, Gi
0.0173 / 0.0132 / 0.0190 from the block decks) and printed `step_error_pct` 15.1 / 16.3 / 9.7 %,
so model_step is met at every corner. The start transient read 42.3 / 68.3 / 41.3 ps, the steady
wander 39.5 / 12.8 / 31.2 ps peak-to-peak and the tail-fitted Gi 0.0442 and 0.0528 / 0.0105 and
0.0221 / 0.0052 and 0.0159 (up and down step): the chain's odd step still shows in all three. The
bench took 990 / 879 / 1152 s of wall time (1011 / 875 / 1284 s of ngspice CPU).

The CI run of commit f0ea11b on the earlier table (`.ci/run` on a clean clone), with the model's one chain gain
(`model/chain.py`, `ChainGain`), printed `step_error_pct` 11.4 / 20.05 / 9.66 % at tt / ss_hot /
ff_cold (23.2 / 19.2 / 11.4 % with g = 1), start transient 41.7 / 70.5 / 41.3 ps and steady
wander 45.8 / 11.6 / 31.2 ps peak-to-peak, the same transistor figures as the CI run of 1c716f4.
That earlier run's model took g(dt) as a factor interpolated on |e| and read 13.5 / 20.05 / 8.78
%. The bench took 3800 / 3609 / 4358 s of wall time (2650 / 2419 / 3379 s of ngspice CPU) with
its model decks beside its transistor run. At ff_cold its critical chain (curves, calibration,
held passes and the step run) took about 2800 s of CPU in a run of its own beside three loop runs
(`signoff sim signoff/sielto.toml step --corner ff_cold` on commit 7665532 with the step bench of
0052802), over the 45 minutes aimed at alone.

## Results

Every figure below comes from `signoff sim signoff/sielto.toml step --corner CORNER` on the
extracted PFD and pump. The tt run is of commit 8074dd7, before the chain's g(dt) entered the
model and before REF's first edge was corrected for its inverter. Its `step_error_pct` with g(dt)
was computed from that run's own phase errors (`step_errors_ps.txt`) and `meas_chain.gain_curve`
run at its landing (17.20 cells, RCT 9, tt), as the bench of e1f556e does. The ss_hot and ff_cold
runs are of commit e1f556e.

| Figure | tt (8074dd7) | ss_hot (e1f556e) | ff_cold (e1f556e) | Target |
|---|---|---|---|---|
| `cpt`, `rct` (band, moved) | 1, 9 (0, 17) | 4, 11 (1, 14) | 0, 9 (0, 16) | |
| `dt_cal_ns`, `dt_ns` | 18.71, 20.17 | 22.55, 28.23 | 14.73, 15.87 | |
| `gp`, `gi` | 0.363, 0.0150 | 0.438, 0.0084 | 0.478, 0.0190 | box 0.24 to 0.38, 0.011 to 0.020 |
| `chain_odd_step_ps` at the landing | 146.6 | 154.5 | 81.3 | ≤ 20 (R27) |
| `landing_cell` → `start_cell` (`start_gap_cell`, `passes`) | 17.199 → 17.157 (+0.0024, 2) | 11.628 → 11.800 (−0.0038, 3) | 8.900 → 8.783 (−0.0070, 3) | |
| `ref_delay_ps` | not measured | 160.7 | 126.2 | |
| `first_error_ps`, `steady_phase_ps` | −152.9, −50.8 | +2.3, −68.2 | −1.0, −42.3 | |
| `transient_ps` | 102.1 | 70.5 | 41.3 | ≤ 20 |
| `wander_pp_ps`, `wander_rms_ps` | 56.9, 11.1 | 11.6, 3.3 | 31.2, 8.8 | ≤ 10 peak-to-peak (R37) |
| `gi_tail_up`, `gi_tail_down` | 0.0304, 0.0380 | 0.0097, 0.0094 | 0.0052, 0.0159 | within ±25 % of `gi` |
| `gp_fit`, `gi_fit` | 0.439, 0.0211 | 0.451, 0.0086 | 0.521, 0.0100 | |
| `step_error_pct` (model with g(dt)) | 16.1 (from the run's errors) | 20.06 | 8.81 | ≤ 20 (`model_step`) |
| `step_error_linear_pct` (g = 1) | 25.71 | 19.19 | 11.42 | |
| wall, ngspice CPU (s) | 3006, 2570 (without g(dt): 289 more) | 3645, 2460 | 4651, 3412 | CPU ≤ 2700 |

The start position is now where the loop rests to a few thousandths of a cell, and from e1f556e
the first reference edge falls on a feedback edge (ss_hot: +2.3 ps). What is left of the start
transient is the static phase: the loop settles 50 to 70 ps early within three cycles (ss_hot:
−48.8, −97.9, −75.1 ps, then −60 to −74 ps), and at tt the steady cycles also wander by 57 ps
peak-to-peak. Both come from the chain's odd step of about 150 ps at the landing
(`docs/failures/step-transient-wander.md`), which also makes the tail-fitted Gi at tt twice the
block decks' value. With g(dt) the model follows the transistors better where the odd step
dominates (tt: 16.1 % against 25.7 % with g = 1; ff_cold 8.8 % against 11.4 %), and it is at par at ss_hot.

The taps that the trim table gives put Gi at ss_hot at 0.0084, below the box (the held-UP dt at
RCT 11 is 28.2 ns there), and Gp at ff_cold at 0.478 on the lowest CPT, above it. At ff_cold the
bench took 3412 s of ngspice CPU, over the 2700 s budget: the g(dt) deck alone took 437 s there. The table is the model's and is not changed here.

![phase steps at tt](img/step_tt_n4.png)
![phase steps at ss_hot](img/step_ss_hot_n4.png)
![phase steps at ff_cold](img/step_ff_cold_n4.png)
