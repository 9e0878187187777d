# Sielto: the phase-domain model

The model turns the blocks bench's figures into the loop's behaviour: the tap table that the logic
applies, the bandwidth and peaking rows after trim, the temperature-ramp rows, and the phase-step
sequence that the step bench compares with transistors. It is Python with NumPy (`model/`); the
blocks bench runs it on its own fresh figures at every corner, with the committed tap table.

| File | What it holds |
|---|---|
| `model/curves.py` | loader of `model/data/CORNER.json`: f(code, pos, T, PROP), Kp/f, the cell step |
| `model/plant.py` | Gp and Gi of a landing at given taps and temperature |
| `model/loop.py` | H(z), bandwidth, peaking, stability |
| `model/cycle.py` | the linear loop, the phase-step sequence, the per-cycle model |
| `model/logic.py` | band search, calibration and lock detector, as the logic does them |
| `model/trim.py` | the tap table generator and reader of `rtl/sielto_trim_pkg.sv` |
| `model/rows.py`, `model/ramp.py` | the bandwidth, peaking and ramp rows |

## Equations

Per reference cycle n (T = 10 ns), with e[n] = t_FB[n] − t_REF[n] (positive: feedback late, UP):

    dV[n]     = clip(Icp/Cp · (e[n] − t_off), ±0.4 V)          proportional pulse, held for T_hold
    x[n+1]    = x[n] + g(e[n]) · e[n] / dt + d                 chain position, pulse-train gain g
    f         = f(code, x[n+1], T) · (1 + Kp/f · dV[n])          the VCO's curve
    t_FB[n+1] = t_FB[n] + (N − f(x)·(Kp/f)·dV·T_hold) / f(x)   N VCO cycles to the next FB edge

For small errors this is the architecture's loop (Loop equations and budget):

    Gp = (Kp/f)(Icp/Cp)T_hold,  Gi = (Ko/f)·T/dt,  L(z) = (Gp + Gi/(1 − z⁻¹))·z⁻¹/(1 − z⁻¹)

and `model/test_cycle.py` checks that the per-cycle model follows the linear loop to 1 % of a
300 ps step, and the linear loop follows H(z). Inside a cell the per-cycle model moves ln f
linearly (each cell its own measured step); the DAC's local slope enters the bandwidth rows at
its measured extremes. The blocks bench now records the VCO bench's DAC sweep (`dac_curve`) beside
the curves, for the in-cell shape (`CycleModel(shape=...)`) once the recorded figures carry it.

## Parameters and where they come from

| Parameter | Blocks bench figure (group) | Use |
|---|---|---|
| f(code, pos) at the corner's temperature, every position | `curves.f_mhz` (vco) | landing, Ko/f as the local cell step ln(f[k+1]/f[k]) |
| f at the other two temperatures, every fourth position | `curves.by_temp` (vco) | ratio to the fine curve, linear in position and in temperature |
| Kp/f at every code and position | `curves.prop_lo_mhz`, `prop_hi_mhz` (vco), scaled to `kp_mhz_per_v` at the 800 MHz point | Gp |
| DAC local slope extremes | `dac_slope_min`, `dac_slope_max` (vco) | Gi at both ends in the bandwidth rows |
| Icp/Cp at CPT 8 | `prop_gain_v_per_ns` (pump) | Gp |
| Icp at CPT 0, 8, 15 | `icp_tap_min_ua`, `icp_ua`, `icp_tap_max_ua` (pump) | ln Icp linear over the tap between them |
| Pump offset | `cp_offset_ps` (pump) | t_off |
| Bias drift −40 to 125 °C | `bias_drift_pct` (pump) | pump and chain currents away from the corner's temperature, either sign |
| Held-UP dt at RCT 0, 8, 15 | `dt_tap_min_ns`, `dt_ns`, `dt_tap_max_ns` (chain) | ln dt linear over the tap between them |
| Pulse-train gain at 5 ps to 1 ns, both signs | `train_gain_pW`, `train_gain_mW` (chain) | g(e), held beyond the measured widths |
| Chain drift at zero error | `inj_mv_per_cycle` (chain), over VDD | d, either sign |

Once the pump and chain benches print every tap (`icp_cptK_ua`, `dt_rctK_ns`), `plant.py` uses them
all. Kp/f is known at the corner's temperature only and is held over temperature; Icp/Cp and dt
follow the bias drift linearly.

## The tap table

`make trim` writes `rtl/sielto_trim_pkg.sv` from the committed figures of tt, ss_hot and ff_cold
(`make figures` records them). The logic knows the ratio, the landed code and position, and the
cells that FUP moved in 32 cycles from cell 2 at RCT 8 (at CAL_RCT_SLOW when the chain ran out).
In units of 1/32 neper:

    CPT: ln Icp(CPT)/Icp(8) = ln 0.30 − ln(Kp/f) − ln T_hold − ln(Icp(8)/Cp) = GP[ratio][band][pos] + QP[slow][moved]
    RCT: ln dt(RCT)/dt(8)   = ln((Ko/f)·T/0.016) − ln dt(8)                  = GI[ratio][band][pos] + QI[slow][moved]

and each function returns the tap whose measured ln ratio is nearest. At each ratio ln(Kp/f) and
ln(Ko/f) are planes a + b·s + c·ln dt(8), fitted by least squares to every corner's landing at
−40, 27 and 125 °C (calibration runs at whatever temperature the die has): s = ln(f_tt(code, pos)/f)
says how far up tt's own curve the landing sits (the lead's answer to R21), and dt(8) carries the
resistor corner, which sets the proportional transconductor's degeneration. The landing alone was
not enough (failure note "Tap table: Kp/f read from the landing alone"). dt(8) is 320 ns over the
cells moved, and ln(Icp(8)/Cp) is interpolated in ln dt(8) between the corners (one resistor type
and one MIM set both). CAL_RCT_SLOW is 12 (dt about 1.35 times that at RCT 8). `model/test_trim.py` checks that the committed package is what the generator
makes of the committed figures, and that Icarus computes the same taps as the model.

## The rows

**Bandwidth and peaking.** At each ratio the band search lands N × 100 MHz, calibration counts the
cells moved, the committed table gives the taps, and H(z) is taken with Gp at the landing and Gi at
both DAC slope extremes; the bench prints the extremes over ratios and slopes with the gains.

**Temperature ramp.** −40 to 125 °C at 10 °C/ms and back (16.5 ms each way), at every ratio, from
both ends of the range. The parts: the corner itself; its ring scaled in speed so that the band
search lands on either edge of the landing window (read position 6 or 18) in the corner's own code
(a ring's wiring load scales f, Kp and Ko alike); and every part between this corner and another
(all curves and figures interpolated geometrically) whose landing falls on an edge. Taps are
calibrated at the start and frozen (second review, case 1); the bias drifts either way; the
chain's zero-error drift takes either sign: about 120 cases a corner. A case counts one flag when
the lock detector raises LOL or never locks, or when the cycle model carries the chain to an end;
the phase error is taken while the case is tracking (its rest position inside the chain).

The step is one lock-detector window (64 CLK_CTRL cycles, 2.56 µs, 0.026 °C). The loop settles in
tens of reference cycles and the window is 256, so inside a window the chain sits at its rest
position for the window's temperature; the lock detector reads the positions at the window's ends
(they move monotonically inside it) and raises LOL at an end of the chain or on 3 cells in a
window while locked, as the RTL does. The phase error comes from the per-cycle model, run for
512 cycles from the rest position every 15 °C of the ramp in both directions, with the curves,
gains and drift at that temperature and the ramp's motion of the rest position as a drift; the
last 256 cycles count. The ramp moves the rest position by about 10⁻⁶ cells a cycle, which the
chain follows with about 0.02 ps of error at unit pulse-train gain; the error that matters comes
from the chain's dead zone and its drift at zero error.

## The chain gain against today's table

The committed table was made with the chain at unit gain: it sets RCT from the held-UP dt that
calibration measures. A chain whose odd response g over the held-UP rate is above 1 where H(z) reads
it multiplies Gi by g. With the committed figures of commit 6e86116 and the committed table, Gi
scaled by g at every ratio and both DAC slope extremes:

| g | bw_min_mhz tt / ss_hot / ff_cold | bw_max_mhz | peaking_max_db | Gi after trim |
|---|---|---|---|---|
| 1.0 | 5.74 / 6.21 / 6.40 | 8.36 / 7.06 / 8.24 | 1.36 / 1.05 / 1.17 | 0.0112–0.0200 |
| 1.5 | 6.23 / 6.63 / 6.85 | 8.81 / 7.52 / 8.83 | 1.86 / 1.45 / 1.61 | 0.0169–0.0300 |
| 2.5 | 7.14 / 7.41 / 7.69 | 9.65 / 8.37 / 9.95 | 2.68 / 2.14 / 2.36 | 0.0281–0.0500 |

At g = 1.5 every row still holds, with 0.14 dB of peaking left at tt; at g = 2.5 peaking misses at
every corner. A table regenerated with g (RCT raised so that dt grows by g) holds the rows at
g = 1.5 (5.79–8.41 MHz, at most 1.45 dB), but RCT reaches its top tap (15) at every ratio at tt
and ff_cold, and Gi at ff_cold leaves the box (0.0229). At g = 2.5 RCT is at 15 everywhere and
peaking stays at 2.08 dB (tt) and 2.13 dB (ff_cold). Picking CPT for the least peaking at RCT 15
then gives at most 1.6 dB, but only with Gp at 0.35 to 0.42 and bw_max at 9.2 to 9.9 MHz, at the
row's edge and outside the gain box. A chain gain near 2.5 therefore needs about twice the refcur's
dt range (a smaller chain current or a larger C_s), not a new table.

## Results

The recorded figures in `model/data/` now come from the drawn PFD and pump: they are the
`figures_CORNER.json` of the blocks bench in a whole `.ci/run` on a clean clone of commit 7123c6c
(the bench that `make figures` runs, on the same circuits, copied rather than rerun), and the table
was regenerated from them (`make trim`). With the previous table that run's blocks bench gave
bw_max 10.26 MHz at tt, over its row: the drawn PFD's overlap and the extracted pump's gain moved Gp.
`python3 tools/model_rows.py` on those figures with the new table:

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| bw_min_mhz | 5.74 | 6.21 | 6.40 | ≥ 5 |
| bw_max_mhz | 8.36 | 7.06 | 8.24 | ≤ 10 |
| peaking_max_db | 1.36 | 1.05 | 1.17 | ≤ 2 |
| Gp after trim | 0.25–0.37 | 0.28–0.31 | 0.29–0.35 | 0.24–0.38 |
| Gi after trim | 0.0124–0.0178 | 0.0112–0.0148 | 0.0124–0.0200 | 0.011–0.020 |
| ramp_lol_flags | 12 of 128 | 8 of 128 | 16 of 128 | ≤ 0 |
| ramp_phase_err_ps | 6.0 | 2.8 | 15.6 | ≤ 200 |
| ramp bandwidth, taps frozen (MHz) | 4.86–10.85 | 5.47–12.12 | 4.37–12.78 | (C1) |

The logic bench passes on the new table (`python3 benches/logic.py`: 73 tests, 0 failures).

Before the blocks were drawn, the recorded figures came from `make figures` on integration commit ec79a76
(the parity-steered chain, the ring's stop pair and the quieter ring bias; blocks bench at the three
corners, 1490 / 1319 / 1704 s), and the table was regenerated from them (`make trim`). The rows
below are `python3 tools/model_rows.py` on those figures with that table, which is what the blocks
bench prints after its groups on the same circuits; they were:

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| bw_min_mhz | 6.06 | 6.02 | 6.53 | ≥ 5 |
| bw_max_mhz | 7.51 | 7.07 | 7.72 | ≤ 10 |
| peaking_max_db | 1.38 | 1.09 | 1.14 | ≤ 2 |
| Gp after trim | 0.26–0.33 | 0.27–0.32 | 0.29–0.33 | 0.24–0.38 |
| Gi after trim | 0.0140–0.0189 | 0.0104–0.0146 | 0.0120–0.0201 | 0.011–0.020 |
| ramp_lol_flags | 12 of 128 | 8 of 128 | 16 of 128 | ≤ 0 |
| ramp_phase_err_ps | 23 | 57 | 40 | ≤ 200 |
| ramp bandwidth, taps frozen (MHz) | 4.99–11.73 | 5.47–16.05 | 4.50–13.19 | (C1) |

The same figures with the table of the previous circuits gave 3.99 MHz and 2.54 dB at ss_hot
(the blocks bench's model in that `make figures` run): the table must follow the circuits it trims.
Gi leaves the box at ss_hot's shallowest DAC slope (0.0104) and ff_cold's steepest (0.0201), while
the bandwidth stays inside its row. The results of the figures of the CI run of integration
commit 1314b45 (before this session's chain, start and bias changes) were bandwidth 5.99–7.59 /
5.49–7.12 / 6.58–8.36 MHz, peaking up to 1.47 dB, ramp_lol 8 / 8 / 14 and ramp_phase 117 / 124 /
191 ps.

The earlier results below were made on the first-cut circuits' figures (model
branch commit cdc1760), before the chain and VCO repairs; they show the table's method.

Bandwidth and peaking after trim (bandwidth at the DAC's slope extremes):

| Corner | N | Code, position | Moved | CPT | RCT | Gp | Gi (slope min–max) | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0, 11.1 | 19 | 4 | 10 | 0.287 | 0.0153–0.0175 | 6.53–6.68 | 1.17 |
| tt | 5 | 1, 8.2 | 19 | 4 | 10 | 0.297 | 0.0148–0.0168 | 6.71–6.85 | 1.08 |
| tt | 6 | 1, 14.2 | 19 | 6 | 8 | 0.269 | 0.0159–0.0181 | 6.21–6.36 | 1.33 |
| tt | 7 | 2, 8.2 | 19 | 4 | 8 | 0.259 | 0.0154–0.0175 | 5.99–6.14 | 1.36 |
| tt | 8 | 2, 13.2 | 19 | 8 | 7 | 0.284 | 0.0153–0.0174 | 6.47–6.61 | 1.19 |
| ss_hot | 4 | 0, 11.3 | 17 | 10 | 7 | 0.292 | 0.0149–0.0193 | 6.61–6.90 | 1.23 |
| ss_hot | 5 | 1, 8.6 | 17 | 11 | 6 | 0.318 | 0.0156–0.0202 | 7.23–7.52 | 1.12 |
| ss_hot | 6 | 1, 16.2 | 17 | 15 | 5 | 0.291 | 0.0142–0.0184 | 6.56–6.84 | 1.19 |
| ss_hot | 7 | 2, 10.1 | 17 | 14 | 4 | 0.314 | 0.0155–0.0200 | 7.13–7.43 | 1.14 |
| ss_hot | 8 | 2, 16.8 | 17 | 15 | 3 | 0.236 | 0.0144–0.0186 | 5.47–5.78 | 1.65 |
| ff_cold | 4 | 0, 13.8 | 20 | 2 | 12 | 0.298 | 0.0122–0.0206 | 6.57–7.13 | 1.26 |
| ff_cold | 5 | 1, 10.6 | 20 | 2 | 12 | 0.332 | 0.0125–0.0211 | 7.36–7.91 | 1.09 |
| ff_cold | 6 | 1, 15.7 | 20 | 2 | 12 | 0.284 | 0.0123–0.0207 | 6.27–6.84 | 1.36 |
| ff_cold | 7 | 2, 9.1 | 20 | 1 | 11 | 0.317 | 0.0137–0.0230 | 7.09–7.69 | 1.25 |
| ff_cold | 8 | 2, 12.7 | 20 | 2 | 11 | 0.305 | 0.0137–0.0230 | 6.82–7.43 | 1.33 |

| Row | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| bw_min_mhz | 5.99 | 5.47 | 6.27 | ≥ 5 |
| bw_max_mhz | 6.85 | 7.52 | 7.91 | ≤ 10 |
| peaking_max_db | 1.36 | 1.65 | 1.36 | ≤ 2 |
| ramp_lol_flags | 24 of 124 | 22 of 120 | 0 of 124 | ≤ 0 |
| ramp_phase_err_ps | 37 | 177 | 11 | ≤ 200 |

At ss_hot N = 8 the pump's top tap is not enough: CPT 15 gives Gp 0.236 against 0.30 (Kp/f is
0.080 /V there against 0.145 at tt). With the taps frozen through the ramp, the gains move over
Gp 0.12 to 0.56 and Gi 0.005 to 0.039: bandwidth 3.0 to 15.5 MHz and peaking up to 2.5 dB
(`ramp_bw_min_mhz`, `ramp_bw_max_mhz`, `ramp_peaking_max_db`), from the speed-scaled parts that
the table reads as another process and from calibrations at the range's ends. The ramp's flags come
from the ring's drift at fixed code (R3) carrying parts that start at −40 °C near the window's
lower edge, or at 125 °C near its upper edge, off the chain; the phase error at ss_hot from the
chain's own drift and dead zone (failure note "Ramp: the tt part at N = 4 runs out of chain").

The model adds 9 to 20 s to a blocks run at each corner.
