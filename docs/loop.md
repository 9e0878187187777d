# Loop bench

The loop bench shows that Sielto locks at 800 MHz (ratio 8) at every corner, from a preset one
cell off with a 2 ns phase error, with untrimmed taps (CPT = RCT = 8). The whole transistor loop
costs 60 to 90 minutes a corner on the drawn PFD and pump, so CI's loop is the specification's
two-run form (`LOOP_RUN=two`, the default): a settling run with a behavioural oscillator and
divider count fitted at that corner, and a transistor run of every block, started in lock.
`make loop`, `make loop-corners` and `make loop-quarter` run the whole transistor loop for 2 µs
after the release (`LOOP_RUN=whole`, `LOOP_US`). Benches share no results: each run measures what
it needs itself.

## Curves and the fit

The bench first measures the ring with the real bias block in front of it (`meas_landing`, design
review R17). Every range code is run at chain positions 0, 6, 12, 18 and 24 with PROP at VDD/2,
and the code where 800 MHz lands nearest mid-chain is taken. That code is then run at every
position from two cells below the landing to three above, and at PROP = VDD/2 − 0.5, −0.2, 0,
+0.2 and +0.5 V at the landing. A position counts cells of charge, with the active pair where the
chain holds it at lock.

The fitted oscillator (`osc_fit`, written into the settling deck at every run) is

f = F(position) · G(PROP)

where F interpolates ln f between the measured positions (fine points, and the coarse points
outside them) and G is the frequency at each PROP over the frequency at VDD/2, both piecewise
linear. The position is read from the chain's B nodes with the same expression the bench uses on
the whole loop. The fit is never shared between corners or benches. `LOOP_FIT_SHIFT` moves every
position of the bench's copy of the fit by that many cells (`make loop-fit`, 0.2 cell).

## The settling run

`benches/settle.spice` is `sielto` with the ring and the divider's count replaced by `osc_fit`.
Bias, PFD and pump (extracted), refcur, chain and refdiv4 stay transistors, and PROP and every B
node carry a kit-device copy of the input they drive in the ring (the input branch of vco_bias,
and each dac_unit's gate). The oscillator's phase is integrated on a 1 nF capacitor (PH, in
cycles, less 800 MHz · t so that it stays small). FB comes from the divider's own output flop
(tspc_dff, loaded by flop 1's input and the start-up gate as in the divider) behind outbuf_f. The
fit clocks it at a quarter of the ring's rate, a differential pair of 250 ps edges into outbuf_f,
and drives its input with the count, changing halfway between clock edges. FB's edges are then
the flop's at every corner: with a kit inverter in its place the static phase moved 20 to 55 ps
and ss_hot did not lock (`docs/failures/loop-settle-ss-hot-unlocked.md`). FB starts high, as
from the cleared divider, and INIT holds the phase. The operating point is solved with the kit's
default options, its Newton iterations started from the transistor run's operating point on the
blocks the decks share (`docs/failures/loop-settle-op-ff-cold.md`). The output's edges are read from PH; CLK_OUT
is not driven in this run.

The preset, the release and the first reference edge 2 ns ahead of a feedback edge are those of
the whole loop. The run lasts 800 ns after the release: lock took 44 to 124 ns in the whole
loop, so the 500 ns window of the locked row opens at least 176 ns after it. The deck runs with
`trtol=1` and a longest step of 200 ps (`docs/failures/loop-settle-edges-stepped-over.md`).

## The transistor run

Every block is transistors. The operating point is solved with INIT high and the chain preset
below the landing cell, then the active pair, the passed cells and PROP are set by initial
conditions at the landing that the transistor curves predict (not the fit), as in the step
bench. INIT falls over the first 10 ps and HOLD stays high until 2 ns before the first reference
edge. A first pass of 12 ns finds the first feedback edge and reads the REF inverter's delay on
one reference edge at 10.5 ns. The second pass puts REF's first edge 100 ps before that feedback
edge and runs 30 reference cycles, of which the last 16 are judged.

## Figures

The locked rows read the settling run's `locked`, `lock_time_ns`, `static_phase_ps` and
`spur_dbc`, and the transistor run's `power_mw`. Every other figure names its run by its suffix.

| Figure | Run | Definition |
|---|---|---|
| `locked` | settling | 1 when over the last 500 ns the phase error (t_FB − t_REF) stays within ±150 ps and the chain moves less than one cell |
| `lock_time_ns` | settling | from the release to the reference edge after which the error stays within 150 ps |
| `static_phase_ps` | settling | mean error over the last 50 reference cycles |
| `spur_dbc` | settling | phase modulation at 100 MHz of the output's edges over the last 64 cycles, less a straight line |
| `spur_max_dbc_*`, `spur_max_offset_mhz_*` | both | largest phase-modulation tone at k/(cycles · T_REF) up to 100 MHz, and its offset |
| `wander_pp_ps_*`, `wander_rms_ps_*` | both | peak-to-peak and rms of the error over the judged cycles (50 settling, 16 transistor) |
| `final_position_*`, `landing_gap_cells_*` | both | mean chain position over the judged window, and its gap to the predicted landing |
| `power_mw` | transistor | mean power of both supplies over the last 16 cycles, CLK_OUT into 100 fF |
| `edges_per_ref_transistor`, `edge_count_misses_transistor` | transistor | CLK_OUT's rising edges per reference cycle over all 30, and the cycles without exactly 8 |
| `first_error_ps_transistor`, `error_change_ps_transistor`, `prop_step_mv_transistor` | transistor | the first error, the second less the first, and PROP's step over the first edge |
| `correction_right_transistor` | transistor | 1 when, from a positive first error, PROP moves the ring faster and the next error is smaller |
| `static_phase_ps_transistor`, `spur_dbc_transistor` | transistor | as the rows, over the last 16 cycles |
| `cell_gap_runs` | both | the transistor run's settled position less the settling run's |
| `cpu_s`, `wall_s` | bench | ngspice's CPU seconds (every deck of the bench) and the bench's wall time |

With `LOOP_RUN=whole` the bench prints the whole loop's figures under the rows' names, as
before: locked, lock time, static phase, spurs, wander and power of one 2 µs run.

## Results

The two-run form at the three corners, commit c8e56af (when it was the default), run as
`SIELTO_JOBS=1 signoff sim signoff/sielto.toml loop --corner CORNER`, the three corners at once
on a machine shared with other runs (each ngspice run got 40 to 60 % of a core):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Settling run: locked, lock time | yes, 64 ns | no | yes, 64 ns |
| largest error over the last 500 ns | 117.6 ps | 166.3 ps | 103.6 ps |
| static phase (row) | -73.1 ps | -107.5 ps | -41.7 ps |
| reference spur (row) | -40.6 dBc | -43.6 dBc | -32.1 dBc |
| wander, peak-to-peak and rms | 113.9, 30.2 ps | 93.3, 20.8 ps | 157.6, 36.0 ps |
| largest spur, offset | -31.6 dBc, 28.1 MHz | -29.4 dBc, 12.5 MHz | -31.0 dBc, 29.7 MHz |
| predicted and settled cell | 6.66, 6.61 | 16.61, 16.60 | 7.88, 7.73 |
| FB rise and fall (inv_1) | 776, 276 ps | 943, 398 ps | 672, 198 ps |
| Transistor run: output edges per reference, misses | 8.000, 0 | 8.000, 0 | — |
| first error, next less first, PROP step | 101.0 ps, -110.3 ps, +116 mV | 95.4 ps, -34.3 ps, +117 mV | — |
| correction right | 1 | 1 | — |
| static phase, last 16 cycles | -51.9 ps | -53.2 ps | — |
| reference spur; largest spur, offset | -46.7 dBc; -41.7 dBc, 50.0 MHz | -48.3 dBc; -48.3 dBc, 100.0 MHz | — |
| wander, peak-to-peak and rms | 10.9, 3.6 ps | 4.0, 1.2 ps | — |
| power (row) | 4.54 mW | 4.05 mW | — |
| settled cell; gap to the settling run | 6.76; +0.16 | 16.75; +0.15 | — |
| FB rise and fall (divider flop) | 613, 338 ps | 653, 500 ps | — |
| Bench: ngspice CPU, wall | 1700 s, 3547 s | 1537 s, 3333 s | timed out at 60 min of wall time in the transistor run |

At ff_cold the bench ran past its 60-minute limit (wall time, three corners and other runs on
eight cores) while its transistor run was still going, so it printed nothing. The ff_cold
settling figures above are its `settle` deck's data read with the bench's own `analyse`. The tt
bench finished (rc 0) and ss_hot finished with `locked = 0`. The CPU figures are ngspice's CPU
seconds for every deck of the bench, on the loaded machine.

The settling run locks at tt and ff_cold but not at ss_hot, and its static phase sits 20 to 55 ps
from the transistor run's. We trace both to the stand-in's FB edges, which are not the divider
flop's (the FB rows of each run, and the failure note on ss_hot). The settling runs also wander
more than the transistor runs (90 to 160 ps peak-to-peak against 4 to 11 ps over 16 cycles). The
transistor run counts 8.000 output edges per reference at tt and ss_hot, and from its +100 ps
start PROP rises by over 100 mV and the next error is smaller.

The fit test (`make loop-fit`, tt, every position of the fit moved by 0.2 cell) is built and has
not been run: the gap between the runs' settled cells (`cell_gap_runs`) is the figure it moves.

![settling run at tt](img/lock_settle_tt.png)
![settling run at ss_hot](img/lock_settle_ss_hot.png)

## The whole transistor loop

`make loop` (tt) and `make loop-corners` (all three) run the whole transistor loop for 2 µs after
the release (`LOOP_RUN=whole`), and `make loop-quarter` does so at ss_hot with the landing at
0.875 of its cell (R22). Their last figures, from `.ci/run` on a clean clone of commit 7123c6c,
when the whole loop was still the CI bench:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, lock time | yes, 54 ns | yes, 124 ns | yes, 44 ns |
| static phase error | −42.8 ps | −61.6 ps | −38.7 ps |
| reference spur | −48.9 dBc | −57.5 dBc | −52.0 dBc |
| largest error over the last 500 ns | 50.5 ps | 62.0 ps | 82.1 ps |
| predicted and settled cell (gap) | 6.66, 6.77 (0.11) | 16.61, 16.82 (0.21) | 7.88, 7.99 (0.11) |
| power | 4.56 mW | 4.06 mW | 5.21 mW |
| wall time | 4598 s | 4308 s | 5062 s |

At ff_cold that run sits in a period-2 limit cycle (error alternating −78 and 0 ps over the last
500 ns, a −20.4 dBc tone at ±50 MHz, R43), which the wander and largest-spur figures now show.

## The step bench

The step bench (`benches/step.py`, row model_step) runs the transistor loop at ratio 4, started
in lock, through a +300 ps and a −300 ps reference step, against the model with Gp and Gi from
block decks. In the CI run of commit 7123c6c it read 28.8 / 28.6 / 26.9 % at tt / ss_hot /
ff_cold against the limit of 20 % (`docs/failures/step-drawn-pfd-integral-gain.md`).
