# Whole-loop benches: loop and step

Two command benches run the whole transistor loop (`spice/sielto.spice`). Each measures what it
needs itself, with short decks on the blocks it runs (benches share no results).

| Bench | Ratio | What it does | Rows |
|---|---|---|---|
| loop | 8 (800 MHz) | VCO curves with the real bias, the code where 800 MHz lands nearest mid-chain, a preset one cell below the landing, the release 2 ns in and the first reference edge 2 ns ahead of a feedback edge; 2 µs after the release (see the failure note on the ss_hot window) | lock_800, lock_800_typical, lock_time, static_phase, ref_spur, power |
| step | 4 (400 MHz) | Gp and Gi from block decks at the landing point, then the loop started in lock: 20 settling cycles, 50 steady cycles, a +300 ps reference step and 40 cycles later a −300 ps step | model_step |

## How the decks are built

- REF comes from a kit inverter (sky130_fd_sc_hd__inv_2 on VDDD) fed by the bench's pulse source,
  and the phase error is read at the inverter's output (design review R20).
- The VCO curves come from the bias block in front of the `vco` level with both output buffers
  (R17). A position is counted in cells of charge, with the active pair where the chain holds it
  at lock (passed cells on VLO, resting on VHI, the pair 0.5 V apart between them).
- Everything runs with the kit's default options (KLU as the solver). The starting state is the
  preset's operating point: while INIT is high the ring is held stopped (OUTP high, the divider's
  clock low) and the divider cleared (FB high), so every bistable or dynamic node has a defined
  state in the circuit and the plain `op` converges (R18; `docs/failures/loop-operating-point.md`,
  attempt 7). Every transient starts from it with `uic` and every node set by `.ic`.
- The loop bench's first pass releases INIT 2 ns in with no REF and reads the feedback's first
  edges from the stopped ring; the second pass is the same until its first reference edge, which
  leads the first feedback edge at least 3 ns after the release by 2 ns.
- The step bench solves its operating point with INIT high and the chain preset to the cells below
  the landing, then sets the active pair and PROP by `.ic`; INIT falls over the first 10 ps (the
  ring starts), HOLD stays high until the first reference edge, and that edge is placed on a
  feedback edge found in a first pass, so the loop starts in lock (R24).
- The model's sequence is `step_sequence` of the cycle model, with Gp = (Kp/f)(Icp/Cp)T_hold and
  Gi = (Ko/f)T/dt from the step bench's own block decks (architecture, Loop equations and budget).
  Gp and Gi fitted to the transistor sequence are printed as a diagnostic only (R10, C2).

## Results

The figures of the final circuits are in the last section (CI run of commit 274bc04); the tables
before it record earlier runs, each with its commit.

| Corner | Run | Predicted cell | Settled cell | Gap | Locked | Lock time | Static phase | Spur | Power | Wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/sielto.toml loop --corner tt`, commit 9ebb3f8 | 14.25 | 14.58 | 0.33 | 1 | 311 ns | +7.9 ps | −47.7 dBc | 3.74 mW | 2813 s |

The tt loop ran before the chain and VCO branches were merged (first-cut chain, first-cut ring).

| Step run | Corner, ratio | Gp, Gi (bench, fixed before the run) | Gp, Gi (fitted) | step_error_pct | Transient before the step | Wall time |
|---|---|---|---|---|---|---|
| `signoff sim signoff/sielto.toml step --corner tt`, commit 4086fd1 | tt, 4 | 0.419, 0.0197 | 0.391, 0.0203 | 11.4 % (limit 20) | 13.8 ps (limit 20) | 2790 s |

In that run the loop landed at 12.44 cells of code 0 (Kp 80.6 MHz/V, Ko 13.4 MHz, Icp/Cp 0.416 V/ns,
dt 17.1 ns). The largest gap comes after the −300 ps step: the transistor loop returns to a steady
error 35 ps below the one before the steps, while the linear model returns to zero, so the chain's
static offset depends on where the pair rests. The steady cycles also carry a ripple of about 16 ps
peak to peak with a period of four reference cycles. Both benches took longer than the plan's 30
minutes (47 and 46 minutes) on a machine shared by seven helpers, where a nanosecond of the
800 MHz loop cost 2.4 to 3.7 s of wall time.

The loop at ss_hot (merged chain and VCO, commit bbde13b, `signoff sim signoff/sielto.toml loop
--corner ss_hot`, 3610 s) predicted cell 14.35 of code 3 and settled at 14.39 (gap 0.04), but is not
locked: the error reaches 225 ps over the last 500 ns (mean +75 ps, spur −35.9 dBc, 3.61 mW).
Not run: the loop at ff_cold, the step at ss_hot and ff_cold, `make loop-quarter` and `make step5`
(ratio 5 at tt). From the ss_hot curves (766.5 to 839.7 MHz over cells 12 to 17),
`make loop-quarter` puts REF at 100.97 MHz, so that the loop lands at 807.7 MHz, cell 14.875.

## After integration (repaired chain and VCO)

| Corner | Run | Predicted cell | Settled cell | Gap | Locked | Lock time | Static phase | Spur | Power | Wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/sielto.toml loop --corner tt`, commit fa7636b | 16.77 | 16.68 | −0.09 | 1 | 201 ns | +56.5 ps | −37.3 dBc | 4.18 mW | 2995 s |
| ss_hot | CI run of commit 1314b45 | 14.35 | 14.39 | 0.04 | 0 (215 ps) | — | +73.0 ps | −36.1 dBc | 3.61 mW | 3571 s |
| ff_cold | CI run of commit 1314b45; commit fa7636b's starting state | 5.81 | — | — | not simulated | — | — | — | — | — |
| ff_cold | `signoff sim signoff/sielto.toml loop --corner ff_cold`, commit 3278ee3 (ring stopped and divider cleared by INIT, no aid) | 7.33 | 7.23 | −0.10 | 1 | 454 ns | +28.8 ps | −33.2 dBc | 4.88 mW | 1641 s |
| tt | `signoff sim signoff/sielto.toml loop --corner tt`, commit 8765580 (the same start) | 6.75 (code 3) | 6.67 | −0.08 | 1 | 94 ns | +37.1 ps | −37.2 dBc | 4.14 mW | 1464 s |
| ss_hot | `signoff sim signoff/sielto.toml loop --corner ss_hot`, commit 05f5714 (the same start) | 16.97 (code 3) | 16.98 | 0.02 | 0 (215 ps) | — | +100.3 ps | −36.1 dBc | 3.66 mW | 1661 s |

The step bench in the same CI run: step_error_pct 16.6 / 21.6 / 18.5 % at tt / ss_hot / ff_cold
(limit 20), transient before the first step 16.0 / 14.0 / 15.0 ps, 3503 / 3172 / 3472 s. At ff_cold
800 MHz landed at cell 5.81 of code 2, below the middle half, and the loop's starting state was not
found (`docs/failures/loop-operating-point.md`, attempts 4 to 6).

## After the defined start (INIT stops the ring and clears the divider)

With the stop pair in every ring stage and the flops' reset (`docs/blocks.md`, ports), the loop at
ff_cold starts from the preset's operating point with the kit's default options (solved in about a
minute) and locks: the first feedback edge comes 5.98 ns after the release, the first reference
edge 2 ns ahead of it (first error +1945 ps), and the error stays inside 150 ps from 454 ns on (largest
110 ps over the last 500 ns, chain moving 0.30 cell there, row above). The ring is about 4 % slower
with the stop pair's drains on every stage, so 800 MHz now lands at cell 7.33 of code 2 at ff_cold,
inside the middle half. The landing gap is −0.10 cell: over the last 500 ns the chain still creeps
up (mean 7.23, reaching 7.33 at the end). The ff_cold run took 1641 s with one other bench beside it.
At tt the same start locks in 94 ns (largest error 47 ps over the last 500 ns). There the slower
ring puts 800 MHz at cell 6.75 of code 3 (code 2 would land above cell 17), near the low edge of
the middle half, where the integration run had it at 16.77 of code 2. At ss_hot the start works
as well (first feedback edge 5.84 ns after the release), but the loop is still not locked: it
settles at the predicted cell (16.97 of code 3, 14.35 before) and reaches 215 ps over its last
500 ns, as in the integration run, with a larger mean error (+100 ps against +73 ps).

| Step run (defined start, no aid) | Corner, ratio | Gp, Gi (bench, fixed before the run) | Gp, Gi (fitted) | step_error_pct | Transient before the step | Wall time |
|---|---|---|---|---|---|---|
| `signoff sim signoff/sielto.toml step --corner tt`, commit 8765580 | tt, 4 | 0.537, 0.0163 | 0.476, 0.0189 | 16.3 % (limit 20) | 13.9 ps (limit 20) | 1509 s |
| `signoff sim signoff/sielto.toml step --corner ss_hot`, commit 4d3041a | ss_hot, 4 | 0.493, 0.0109 | 0.444, 0.0186 | 19.3 % (limit 20) | 6.2 ps (limit 20) | 1362 s |
| `signoff sim signoff/sielto.toml step --corner ff_cold`, commit 0897071 | ff_cold, 4 | 0.877, 0.0204 | 0.736, 0.0270 | 22.6 % (limit 20) | 22.7 ps (limit 20) | 2116 s |

In that run 400 MHz lands at cell 17.07 of code 0 (Kp 83.4 MHz/V, Ko 11.9 MHz, Icp/Cp 0.515 V/ns,
dt 18.4 ns); the first error is −57 ps and the steady mean +4.6 ps. At ss_hot 400 MHz lands at
cell 11.93 of code 1 (Kp 84.9 MHz/V, Ko 9.3 MHz, dt 21.5 ns), the first error is −75 ps and the
steady mean +33.7 ps; the fitted Gi is 1.7 times the bench's, as in earlier runs the largest gap.
At ff_cold 400 MHz lands at cell 8.20 of code 0 (Kp 111.5 MHz/V, Icp/Cp 0.629 V/ns, dt 14.8 ns), so
the untrimmed Gp is 0.88, and both model_step (22.6 %) and the transient (22.7 ps) miss their
limits; the integration run, with 400 MHz elsewhere on the faster ring, read 18.5 % and 15.0 ps.


## This session's integration (CI run of commit 274bc04)

The parity-steered chain, the defined start (INIT holds the ring stopped and the divider cleared;
no aid in any solve), the quieter ring bias and the PFD's slip flop, with the loop run 2 µs after
the release (`docs/failures/loop-ss-hot-window.md`). `.ci/run` on a clean clone, empty HOME:

| Corner | Code | Predicted cell | Settled cell | Gap | Locked | Lock time | Largest error, last 500 ns | Static phase | Spur | Power | Wall time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 6.66 | 6.68 | 0.02 | 1 | 84 ns | 31.1 ps | +13.1 ps | −44.7 dBc | 4.43 mW | 3786 s |
| ss_hot | 3 | 16.61 | 16.82 | 0.20 | 1 | 194 ns | 13.1 ps | −12.8 ps | −59.3 dBc | 3.93 mW | 3696 s |
| ff_cold | 2 | 7.88 | 8.06 | 0.18 | 1 | 64 ns | 20.1 ps | −18.9 ps | −40.8 dBc | 5.08 mW | 4077 s |

`make loop-quarter` (ss_hot, REF 100.489 MHz so that the landing falls at cell 16.875, on commit
274bc04): locked in 472 ns, −10.0 ps, settled at 17.07, largest error over the last 500 ns 10.6 ps
(3643 s; `docs/img/lock_ss_hot_quarter.png`).

| Step run | Corner, ratio | Gp, Gi (bench, fixed before the run) | Gp, Gi (fitted) | step_error_pct | Transient before the step | Wall time |
|---|---|---|---|---|---|---|
| CI run of 274bc04 | tt, 4 | 0.538, 0.0161 | 0.475, 0.0194 | 19.2 % | 9.9 ps | 2453 s |
| CI run of 274bc04 | ss_hot, 4 | 0.500, 0.0105 | 0.461, 0.0160 | 19.3 % | 6.2 ps | 2354 s |
| CI run of 274bc04 | ff_cold, 4 | 0.861, 0.0205 | 0.787, 0.0267 | 12.8 % | 21.3 ps | 2895 s |
| `make step5`, commit 9eb4e5b | tt, 5 | 0.594, 0.0144 | 0.509, 0.0262 | 18.2 % | 10.6 ps | 1578 s |

The step at ratio 5 ran before this session's circuit changes (landing 11.82 of code 1, Kp 115.3
MHz/V, Ko 13.2 MHz, dt 18.4 ns); it has not been rerun on the final circuits.

## On the drawn PFD and pump (CI run of commit 7123c6c)

Since the PFD and the pump are drawn, every loop and step deck simulates their extracted
netlists (capacitance). `.ci/run` on a clean clone of commit 7123c6c:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked, lock time | yes, 54 ns | yes, 124 ns | yes, 44 ns |
| static phase error | −42.8 ps | −61.6 ps | −38.7 ps |
| reference spur | −48.9 dBc | −57.5 dBc | −52.0 dBc |
| largest error over the last 500 ns | 50.5 ps | 62.0 ps | 82.1 ps |
| predicted and settled cell (gap) | 6.66, 6.77 (0.11) | 16.61, 16.82 (0.21) | 7.88, 7.99 (0.11) |
| power | 4.56 mW | 4.06 mW | 5.21 mW |
| loop wall time | 4598 s | 4308 s | 5062 s |
| step_error_pct (row model_step, limit 20) | 28.8 % | 28.6 % | 26.9 % |
| step transient before the first step | 47.1 ps | 12.5 ps | 55.6 ps |
| Gp, Gi from block decks; fitted | 0.629, 0.0161; 0.643, 0.0068 | 0.602, 0.0105; 0.587, 0.0159 | 0.911, 0.0205; 0.758, 0.0322 |
| step wall time | 2877 s | 2725 s | 3238 s |

The loop locks at every corner and its rows hold, but the static phase error moved 40 to 50 ps
towards DN's side against the schematics (+13.1 / −12.8 / −18.9 ps in the CI run of 274bc04),
the steady phase wanders more, and the step row misses: see
`docs/failures/step-drawn-pfd-integral-gain.md` and the PFD's notes (`docs/layout_pfd.md`). The
wall times are longer than in the run of 274bc04 partly because a flow run shared the machine.
