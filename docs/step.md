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
  the landing reads below cell 6 or above cell 18.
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

## Results
