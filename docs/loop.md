# Loop bench

The loop bench shows that Sielto locks at 800 MHz (ratio 8) at every corner, from a preset one
cell off with a 2 ns phase error, at the pump and chain taps that the logic picks for ratio 8 from
what the bench measures (`LOOP_TAPS=middle` runs CPT = RCT = 8 instead, `make loop-middle`). The
whole transistor loop costs 60 to 90 minutes a corner on the drawn PFD and pump, so CI's loop is the specification's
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

## Taps

Both runs, and the whole loop, run at the taps that the product sets for ratio 8. The bench
applies the logic's own rules (`model/logic.py`, as in RTL) to what it measures, as the step bench
does at ratio 4:

- The landing is the curves' (code and cell above). The logic's band search, run on the same
  curves from code 2, must end in the same code, or the bench fails.
- Calibration: the chain is held UP from the sequencer's preset (two cells passed) at CAL_RCT behind
  the bias block, and the mean time a cell gives the cells that 32 reference cycles move. When the
  chain runs out, the slow tap (CAL_RCT_SLOW) is measured as well. These decks need no landing,
  so they run beside the curves' decks. The step bench measures the same dt at its landing cell;
  the gains bench, like this one, from the preset.
- CPT and RCT come from the committed tap table (`rtl/sielto_trim_pkg.sv`, read by
  `model/trim.py`) for ratio 8, the code, the position the logic reads at the landing (the cell
  rounded) and the cells moved.

No corner name enters the choice. The calibration adds one deck of about 17 s of CPU at tt, two
where the chain runs out.

## The settling run

`benches/settle.spice` is `sielto` with the ring and the divider's count replaced by `osc_fit`.
Bias, PFD and pump (extracted), refcur and chain stay transistors, and PROP and every B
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
is not driven in this run. refdiv4 stays transistors on REF and FB, as in `sielto`; commit
7665532 dropped it by mistake and commit 775a65d put it back, with a test that the settling
subcircuit keeps every block of `sielto` but the ring, its buffers and the divider
(`docs/failures/loop-settle-refdiv-dropped.md`).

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

The locked rows read the settling run's `locked` (lock_800), `lock_time_ns`, `static_phase_ps`
(static_phase) and `spur_dbc` (ref_spur), and the transistor run's `power_mw` (power),
`edge_count_misses_transistor` (lock_count), `correction_right_transistor` (lock_sign) and
`spur_max_dbc_transistor` (spur_any). Every other figure names its run by its suffix.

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
| `cpt`, `rct`, `taps_middle` | both | the taps both runs use; 1 when they are the middle taps |
| `band`, `landing_cell`, `landing_read` | bench | the code, the curves' landing and the position the logic reads there |
| `dt_cal_ns`, `dt_cal_slow_ns` | bench | held-UP time a cell from the calibration's preset at CAL_RCT, and at the slow tap when it was needed |
| `cal_moved`, `cal_slow` | bench | cells moved by calibration, and 1 when they were counted at the slow tap |
| `kp_rel_per_v` | bench | Kp/f at the landing, from PROP at VDD/2 ± 0.2 V |
| `cpu_s`, `wall_s` | bench | ngspice's CPU seconds (every deck of the bench) and the bench's wall time |

With `LOOP_RUN=whole` the bench prints the whole loop's figures under the rows' names, as
before: locked, lock time, static phase, spurs, wander and power of one 2 µs run.

## Results

The two-run form at the product's taps, `SIELTO_JOBS=2 signoff sim signoff/sielto.toml loop
--corner CORNER`, one corner at a time on a lightly loaded machine: tt on commit 3c8af25, ss_hot
and ff_cold on f2cf1e1 (the same bench but for its plot titles). Every locked row is met at
every corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Taps: code, landing (read), cells moved, CPT, RCT | 3, 6.66 (7), 17, 5, 8 | 3, 16.61 (17), 14, 8, 7 | 2, 7.88 (8), 16 at the slow tap, 1, 7 |
| dt from the calibration's preset, CAL_RCT (slow tap) | 18.79 ns | 22.60 ns | 14.73 ns (19.91 ns) |
| Kp/f at the landing | 0.214 /V | 0.137 /V | 0.242 /V |
| Settling run: locked, lock time (rows) | yes, 94.9 ns | yes, 115.0 ns | yes, 115.0 ns |
| largest error over the last 500 ns | 47.6 ps | 64.3 ps | 44.3 ps |
| static phase (row) | −42.4 ps | −56.2 ps | −21.2 ps |
| reference spur (row) | −44.9 dBc | −44.9 dBc | −38.4 dBc |
| largest spur, offset | −44.9 dBc, 100 MHz | −44.9 dBc, 100 MHz | −27.4 dBc, 3.1 MHz |
| wander, peak-to-peak and rms | 12.9, 3.1 ps | 15.2, 3.5 ps | 79.8, 25.0 ps |
| chain's move over the last 500 ns | 0.05 cell | 0.03 cell | 0.25 cell |
| settled cell | 6.63 | 16.61 | 7.79 |
| FB rise and fall (divider flop, fitted clock) | 611, 338 ps | 656, 502 ps | 533, 243 ps |
| Transistor run: output edges per reference, misses (lock_count) | 8.000, 0 | 8.000, 0 | 8.000, 0 |
| first error, next less first, PROP step | 101.0 ps, −87.3 ps, +95 mV | 95.4 ps, −34.4 ps, +117 mV | 99.2 ps, −111.9 ps, +67 mV |
| correction right (lock_sign) | 1 | 1 | 1 |
| static phase, last 16 cycles | −53.9 ps | −53.8 ps | −44.0 ps |
| reference spur; largest spur, offset (spur_any) | −48.5 dBc; −48.5 dBc, 100 MHz | −49.0 dBc; −49.0 dBc, 100 MHz | −48.9 dBc; −33.7 dBc, 50 MHz |
| wander, peak-to-peak and rms | 0.8, 0.2 ps | 4.6, 1.3 ps | 20.5, 8.4 ps |
| power (row) | 4.45 mW | 4.05 mW | 4.97 mW |
| settled cell; gap to the settling run | 6.76; +0.13 | 16.76; +0.15 | 7.87; +0.08 |
| Bench: ngspice CPU, wall | 676 s, 402 s | 826 s, 485 s | 1144 s, 720 s |

The taps equal the gains bench's at ratio 8 at every corner (`cpt_n8`, `rct_n8`: tt on commit
7015e3a with dt_cal 18.80 ns and 17 cells moved, ss_hot and ff_cold on commit fc842b9 in
`docs/gains.md`). With
that bench's Icp/Cp at those taps (0.473 V/ns at tt, 7015e3a), Gp = (Kp/f)(Icp/Cp)T_hold is 0.505
at tt, where the middle taps give 0.650 (Icp/Cp 0.608 V/ns at CPT 8). The lower Gp at tt and
ff_cold makes the settling run lock 20 to 40 ns later than at the middle taps and the transistor
run wander less (`docs/failures/loop-middle-taps.md`, which compares the two). At ff_cold the
period-2 limit cycle of R43 is gone from the transistor run: its largest spur is −33.7 dBc at
50 MHz against −19.2 dBc at the middle taps. The settling run there is not settled: about 410 ns
after the release, with REF and FB both high and no UP or DN pulse, the chain falls by 0.17 cell
in 2 ns, and the loop is still climbing back when the run ends (0.25 cell over the last 500 ns,
80 ps of wander, a −27.4 dBc tone at 3.1 MHz). This is the handover set-back of design review
R22; the settling run's largest spur is printed and gates nothing.

`make loop-middle` on commit d472e73 (tt, CPT = RCT = 8) gave the figures of commit 775a65d at
the middle taps to the picosecond: settling run 74.9 ns, −39.3 ps, −41.6 dBc; transistor run
−51.9 ps, largest spur −41.7 dBc at 50 MHz, 10.9 ps of wander, 4.54 mW (734 s of ngspice CPU,
434 s wall). The calibration decks add 16 to 17 s of CPU at tt and ss_hot. At ff_cold the chain
runs out at CAL_RCT and the slow tap is measured too, and both decks' operating points fall back
on source stepping (54 and 61 s of CPU); the second runs after the curves, about a minute on the
bench's critical path.

The fit test (`make loop-fit`: tt, every position of the fit moved by 0.2 cell, on commit 0052802,
at the middle taps and before refdiv4 was back in the settling deck): the settling run still locks (94.9 ns, −25.5 ps, −33.7 dBc) and settles at cell 6.71
against 6.61 unmoved, so `cell_gap_runs` reads +0.055 against +0.153 cell. The gap moves by
0.10 cell, half the shift, because that run's chain is still moving (0.20 cell over its last
500 ns against 0.09 unmoved): from a preset 1.2 cells off the fitted landing the integral path
has not finished in 800 ns.

The plots below are the settling runs of commit 775a65d, at the middle taps.

![settling run at tt](img/lock_settle_tt.png)
![settling run at ss_hot](img/lock_settle_ss_hot.png)

## The whole transistor loop

`make loop` (tt) and `make loop-corners` (all three) run the whole transistor loop for 2 µs after
the release (`LOOP_RUN=whole`), and `make loop-quarter` does so at ss_hot with the landing at
0.875 of its cell (R22), all at the product's taps since commit 3c8af25. The whole loop has not
been run at those taps yet. Its last figures, at the middle taps, from `.ci/run` on a clean clone
of commit 7123c6c, when the whole loop was still the CI bench:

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

## The band search's case at ss_hot

At ratio 5 the band search starts from code 1, presets the chain at cell 12 and settles 64
CLK_CTRL cycles (2.56 µs) at CPT = RCT = 8 before it reads the ones in A. `make band-case` runs
the whole transistor loop in exactly that state at ss_hot transistors and passives, 125 °C and
VDDA = VDDD = 1.76 V (`signoff sim --at vdd=1.76`), once with code 1 held and once with code 2
held (`LOOP_N=5`, `LOOP_BAND`, `LOOP_TAPS=middle`, `LOOP_US=2.56`). REF is 100 MHz. The bench
reads A at the last 16 rising edges of CLK_CTRL, as the search does, and prints their mean
(`ones_mean`), their rounded mean as the RTL forms it (`ones_read`) and their spread
(`ones_min`, `ones_max`).

Run on commit ce24e8a, both codes at once, one ngspice thread each at nice 10:

| Code | Ones in A: mean of the last 16 reads (range) | Final position | Output frequency | Locked | Lock time | Static phase | Wall, ngspice CPU |
|---|---|---|---|---|---|---|---|
| 1 | 20 (20 to 20) | 19.66 cells | 500.002 MHz | yes | 626 ns | −60.8 ps | 2819 s, 2817 s |
| 2 | 5 (5 to 5) | 5.02 cells | 499.999 MHz | yes | 934 ns | −61.8 ps | 2885 s, 2882 s |

Both codes lock at 500 MHz, and every one of the 16 reads agrees. The reads reached their final
count at the 28th of the 64 CLK_CTRL edges for code 1 and at the 21st for code 2, well before
the last 16, which the search averages. From cell 12 the chain moved about a cell per 65 ns at
first, about three times the held-UP time a cell (22.6 ns at ss_hot and 1.71 V in the results
above). The search reads 20 in code 1, which is above 18, so it steps up to code 2. There it reads
5, below 6, and code 1 has been read, so it can step no further. Code 2's read is nearer cell 12
and inside cells 4 to 20, so the search lands there. The whole loop ran at about 1.1 s of wall time per simulated ns.

`make band-case` exits non-zero although both runs complete. Because the whole loop prints no
transistor-run figures, signoff sim reports the rows lock_count, lock_sign and spur_any as not
measured. `make loop` runs the same form of the bench, so it will end the same way.

## The step bench

The step bench (`benches/step.py`, row model_step) runs the transistor loop at ratio 4, started
in lock, through a +300 ps and a −300 ps reference step, against the model with Gp and Gi from
block decks. In the CI run of commit 7123c6c it read 28.8 / 28.6 / 26.9 % at tt / ss_hot /
ff_cold against the limit of 20 % (`docs/failures/step-drawn-pfd-integral-gain.md`).
