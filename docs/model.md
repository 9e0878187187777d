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
| `model/chain.py` | the chain's gain g(e) from this run's figures, its held-UP time u(e) and describing function |
| `model/cycle.py` | the linear loop, the phase-step sequence, the per-cycle model |
| `model/logic.py` | band search, calibration and lock detector, as the logic does them |
| `model/trim.py` | the tap table generator and reader of `rtl/sielto_trim_pkg.sv` |
| `model/rows.py`, `model/ramp.py` | the bandwidth, peaking and ramp rows, and the blended parts |

## Equations

Per reference cycle n (T = 10 ns), with e[n] = t_FB[n] − t_REF[n] (positive: feedback late, UP):

    dV[n]     = clip(Icp/Cp · (e[n] − t_off), ±0.4 V)          proportional pulse, held for T_hold
    x[n+1]    = x[n] + u(e[n]) / dt + d                        chain position, u(e) = g(e)·e
    f         = f(code, x[n+1], T) · (1 + Kp/f · dV[n])          the VCO's curve
    t_FB[n+1] = t_FB[n] + (N − f(x)·(Kp/f)·dV·T_hold) / f(x)   N VCO cycles to the next FB edge

For small errors this is the architecture's loop (Loop equations and budget):

    Gp = (Kp/f)(Icp/Cp)T_hold,  Gi = (Ko/f)·T/dt,  L(z) = (Gp + Gi/(1 − z⁻¹))·z⁻¹/(1 − z⁻¹)

and `model/test_cycle.py` checks that the per-cycle model follows the linear loop to 1 % of a
300 ps step, and the linear loop follows H(z). Inside a cell the per-cycle model moves ln f
linearly (each cell its own measured step); the DAC's local slope enters the bandwidth rows at
its measured extremes. The blocks bench now records the VCO bench's DAC sweep (`dac_curve`) beside
the curves, for the in-cell shape (`CycleModel(shape=...)`) once the recorded figures carry it.

## The chain's gain

The chain bench drives interleaved ±w trains (+w, −w, −w, +w, after VM has settled) and prints the
odd part of the chain's response over the held-UP rate, g(w), at w = 5, 10, 20, 50, 100, 200, 500
and 1000 ps, and the odd step s0, that response extrapolated to w = 0 in ps of held-UP time.
`model/chain.py` reads exactly these figures of the run at hand. A missing, non-numeric or
non-finite one fails the model, and the older `train_gain_p*`/`m*` figures are never read. One
function serves every row:

    u(e) = sign(e)·U(|e|)          held-UP time that one cycle at error e is worth to the chain
    U(w) = g(w)·w                  w ≥ 5 ps, g linear in ln w, held at g(1 ns) beyond
    U(w) = s0 + (5·g(5) − s0)·w/5  below 5 ps

The time-domain rows use u(e) cycle by cycle: the ramp's cycle model moves the chain by u(e)/dt and
the step sequence (`cycle.step_sequence(..., chain=...)`) takes Gi·u(e) off every later period. Without a chain
the step sequence is the linear loop, which is what the step bench's fit of Gp and Gi needs.

H(z) is linear, so the bandwidth rows take the chain through its describing function for a
sinusoidal phase error of amplitude A:

    N(A) = 2/(π·A) · ∫₀^π U(A·sin θ)·sin θ dθ,     Gi = N(A)·(Ko/f)·T/dt

For a linear chain N = g, and an odd step adds 4·s0/(π·A). The rows take the worst bandwidth and
peaking over A = 100, 150, 200 and 300 ps. The upper end is the specification's phase step, the
largest error on which the loop's linear response is judged. The lower end is where the chain's design
target (g within 0.8 to 1.25 from 20 ps to 1 ns, odd step at most 20 ps) still keeps N within
0.8 to 1.5. Below it the odd step's relay dominates, and the loop's behaviour there is the steady
wander that the loop and step benches judge (R37, R43), not a bandwidth. The bench prints
`chain_df_a100` to `chain_df_a300`, `chain_df_min` and `chain_df_max` beside the rows, and
`gi_trim_min`/`gi_trim_max` include N.

## Parameters and where they come from

| Parameter | Blocks bench figure (group) | Use |
|---|---|---|
| f(code, pos) at the corner's temperature, every position | `curves.f_mhz` (vco) | landing, Ko/f as the local cell step ln(f[k+1]/f[k]) |
| f at the other two temperatures, every fourth position | `curves.by_temp` (vco) | ratio to the fine curve, linear in position and in temperature |
| Kp/f at every code and position | `curves.prop_lo_mhz`, `prop_hi_mhz` (vco), scaled to `kp_mhz_per_v` at the 800 MHz point | Gp |
| DAC local slope extremes | `dac_slope_min`, `dac_slope_max` (vco) | Gi at both ends in the bandwidth rows |
| Icp/Cp at CPT 8 | `prop_gain_v_per_ns` (pump) | Gp |
| Icp at CPT 0, 8, 15 | `icp_tap_min_ua`, `icp_ua`, `icp_tap_max_ua` (pump) | ln Icp linear over the tap between them |
| Pump offset, the input phase at which PROP's step per cycle is zero (FB late positive, as e) | `pump_offset_sys_ps` (pump) | t_off; a missing or non-finite one fails the model |
| Bias drift −40 to 125 °C | `bias_drift_pct` (pump) | pump and chain currents away from the corner's temperature, either sign |
| Held-UP dt at RCT 0, 8, 15 | `dt_tap_min_ns`, `dt_ns`, `dt_tap_max_ns` (chain) | ln dt linear over the tap between them |
| Chain gain at 5 ps to 1 ns, odd part of interleaved ±w trains over the held-UP rate | `chain_gain_w5` … `chain_gain_w1000` (chain) | g(w), linear in ln w, held past 1 ns |
| Chain odd step (the trains' response extrapolated to w = 0) | `chain_odd_step_ps` (chain) | u(0+) |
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
says how far up tt's own curve the landing sits (R21), and dt(8) carries the
resistor corner, which sets the proportional transconductor's degeneration. The landing alone was
not enough (failure note "Tap table: Kp/f read from the landing alone"). dt(8) is 320 ns over the
cells moved, and ln(Icp(8)/Cp) is interpolated in ln dt(8) between the corners (one resistor type
and one MIM set both). CAL_RCT_SLOW is 12 (dt about 1.35 times that at RCT 8). `model/test_trim.py` checks that the committed package is what the generator
makes of the committed figures, and that Icarus computes the same taps as the model.

The generator can take Ko/f times the geometric mean of the chain's N(A) over 100 to 300 ps at
each corner, so that the RCT planes centre N(A)·Gi on 0.016 (RCT: ln dt(RCT)/dt(8) =
ln((Ko/f)·N·T/0.016) − ln dt(8)). `make trim` builds the table with N = 1, the held-UP gain,
although the committed figures now carry the measured g(dt): with the chain's odd step N(A) reads
5 to 9 at 20 ps, and a table centred on it would set Gi far below the box wherever the loop moves
more than a few ps a cycle. The table is regenerated from the curves on the chain's rails (`make
figures` on commit b95bd43); Gi after trim is N(A) times its target until the odd step is
repaired. The chain's INIT-opened holds (commit 2fc4918) were run through `make figures`
too and not committed. Its held-UP dt at RCT 8 moved by +0.3 / −1.5 / −0.4 % at tt / ss_hot /
ff_cold, and the curves did not move. The segments at RCT 12 and 15 moved by up to 8 %, as much as
the same deck reads between two runs of the chain before the repair (31.0 and 33.7 ns at ss_hot,
RCT 15), because each segment holds only two or three handovers. A table fitted to those figures
picks other taps at ss_hot and ff_cold, and the gains bench then reads bw_high 15.87 / 19.83 MHz
there against 13.71 / 14.74 MHz with the committed table (gains bench on commit 2fc4918, both
tables). So the committed table and figures stay those of b95bd43. The section on the chain gain below shows what that is worth.

## The rows

**Bandwidth and peaking.** At each ratio the band search lands N × 100 MHz on this run's curves.
Calibration counts the cells that FUP moves in 32 cycles at this run's held-UP dt (`dt_cal_ns`),
and the committed table turns ratio, landing and cells moved into CPT and RCT, as the logic does
(no lookup by corner name). H(z) is taken with Gp at the landing and Gi at both DAC slope extremes
and every N(A). The bench prints the extremes (`bw_min_mhz`, `bw_max_mhz`, `peaking_max_db`), the
trimmed gains, and per ratio the taps, landing and cells moved (`cpt_nN`, `rct_nN`, `pos_nN`,
`moved_nN`). A loop whose |H| stays above −3 dB up to half the reference gets 50 MHz as its
bandwidth (`loop_uncrossed` counts them), and an unstable loop gets 50 MHz and infinite peaking
(`loop_unstable`), so both fail their rows instead of stopping the model.

**Blended parts (C1).** Parts a quarter, a half and three quarters of the way from this corner to
each other corner (every curve and figure interpolated geometrically, this run's chain gain), with
the bias drifting either way, are calibrated at −40 °C and at 125 °C, and their taps are frozen.
H(z) is then taken at −40, 27 and 125 °C at the landing of that temperature. These are figures
beside the rows (`blend_bw_min_mhz`, `blend_bw_max_mhz`, `blend_peaking_max_db`, `blend_gp_*`,
`blend_gi_*`), not rows.

**Temperature ramp.** −40 to 125 °C at 10 °C/ms and back (16.5 ms each way), at every ratio,
starting at either end. A case is one part, ratio, start and window edge. The parts are the corner
itself, every part between this corner and another whose band search lands on an edge of the
landing window (read position 6 or 18), and the corner's ring scaled in speed so that the band
search lands on an edge in some code. A scaled part is a case only inside the corners' speed span
at the start temperature, the other corners' rings over this one's (a ring's wiring load scales
f, Kp and Ko alike). The others are counted in `ramp_left_out`. Each case runs with the bias
drifting either way and the chain's zero-error drift of either sign, taps calibrated at the start
and frozen. A case is flagged once when any of these raises LOL, never locks, or runs the chain to
an end in the cycle model, or when its band search or calibration fails. `ramp_lol_flags` counts
flagged cases of `ramp_cases`. `ramp_margin_cells` is the smallest distance in cells, over cases
and both legs, between the rest position and the read that raises LOL at a chain end (0.5 and
23.5). It is negative for a case that reaches an end.

The step is one lock-detector window (64 CLK_CTRL cycles, 2.56 µs, 0.026 °C). The loop settles in
tens of reference cycles and the window is 256, so inside a window the chain sits at its rest
position for the window's temperature. The lock detector reads the positions at the window's ends
(they move monotonically inside it) and raises LOL at an end of the chain or on 3 cells in a
window while locked, as the RTL does. The phase error comes from the cycle model, run for 512
cycles from the rest position every 15 °C of the ramp in both directions, with the curves, gains
and drift at that temperature and the ramp's motion of the rest position as a drift. The last 256
cycles count. Every part runs, also one whose rest has left the chain. Its chain then sits at
the end, and PROP alone holds the frequency with a static error

    e = t_off + (N/f_end − T)/Gp                 f_end: the ring at the chain's end

which grows as the ring drifts on. Once that needs more than PROP's ±0.4 V, the loop slips cycles
and the error grows without bound in the cycle model. Such a part counts one reference period
(10,000 ps), the widest error over which a PFD pairs edges. Inside the chain the pump's offset
hardly moves the error, since the chain integrates until its own motion stops and the offset only
shifts its rest (the ramp rows at tt at commit dccded1, unit chain gain, with
`pump_offset_sys_ps` set by hand: 34.886 ps at 0, 34.886 at the measured 24.7 and 34.928 at
100 ps). The model fails when no part is judged, that is when every band search or calibration
failed. The bench's notes name the case, direction and temperature of the largest error, and give
each flagged case's largest error. `ramp_bw_*` and `ramp_peaking_max_db` are H(z) along the ramp
with the taps frozen and every N(A), at the positions inside the chain.

## Results

The committed figures (`model/data/`, the blocks bench of the drawn run on commit 7123c6c) carry
no chain gains, so the model stops on them with "no figure chain_gain_w5". The rows below are
`python3 tools/model_rows.py --chain-gain G` on those figures with the committed table, the flat
gain G given by hand and the odd step at 0. The first column is the same tool at commit 6e86116,
before the chain gain entered (bandwidth at unit gain, the ramp with the old train figures and
every case counted four times).

| Figure | 6e86116 | G = 1 | G = 1.5 | G = 2.5 | Limit |
|---|---|---|---|---|---|
| bw_min_mhz tt / ss_hot / ff_cold | 5.74 / 6.21 / 6.40 | 5.74 / 6.21 / 6.40 | 6.23 / 6.63 / 6.85 | 7.14 / 7.41 / 7.69 | ≥ 5 |
| bw_max_mhz | 8.36 / 7.06 / 8.24 | 8.36 / 7.06 / 8.24 | 8.81 / 7.52 / 8.83 | 9.65 / 8.37 / 9.95 | ≤ 10 |
| peaking_max_db | 1.36 / 1.05 / 1.17 | 1.36 / 1.05 / 1.17 | 1.86 / 1.45 / 1.61 | 2.68 / 2.14 / 2.36 | ≤ 2 |
| ramp_lol_flags | 12 / 8 / 16 of 128 | 1 of 19 / 2 of 20 / 4 of 22 | same | same | ≤ 0 |
| ramp_phase_err_ps | 6.0 / 2.8 / 15.6 | 34.9 / 36.6 / 37.1 | 23.3 / 24.4 / 24.7 | 14.0 / 14.6 / 14.9 | ≤ 200 |
| ramp_margin_cells | | −0.05 / −0.05 / −0.50 | same | same | |
| blend bandwidth (MHz) | | 4.29–11.70 / 4.58–10.64 / 4.22–11.44 | 4.75–12.32 / 5.04–11.29 / 4.68–12.04 | 5.58–13.49 / 5.83–12.51 / 5.50–13.20 | (C1) |
| blend_peaking_max_db | | 1.94 / 1.97 / 1.96 | 2.58 / 2.64 / 2.61 | 3.63 / 3.72 / 3.66 | (C1) |
| ramp bandwidth, taps frozen (MHz) | 4.86–10.85 / 5.47–12.12 / 4.37–12.78 | 4.86–10.85 / 5.09–12.12 / 4.37–12.97 | | | (C1) |

At unit gain the bandwidth rows are unchanged. The ramp's flags are now distinct cases. At tt the
flagged case is N = 8 from −40 °C, the ring scaled to the upper edge of code 2. At ss_hot it is
N = 4 and 5 from −40 °C at the lower edge of code 1, and at ff_cold N = 5, 7 and 8 from −40 °C at an
upper edge and N = 6 from 125 °C at the lower edge of code 2. Each is a ring that drifts at fixed
code (R3, R29) from a window edge to a chain end. The phase error grew because the old train
figures gave the chain gains of 3 to 12 near lock, which hid the chain's zero-error drift. The
blended parts reach 4.2 MHz and 11.7 MHz with the taps frozen at one temperature extreme, the
finding of C1. Each corner's model takes 24 to 27 s of CPU time (`tools/model_rows.py`, 71 to
74 s for the three corners, `/usr/bin/time`).

**Every part judged (commit dccded1).** Before it, a part whose rest left the chain dropped out of
the phase figure, the figure stayed 0 ps when no part was judged, and t_off was 0 from a figure
the blocks bench never prints (`docs/failures/ramp-phase-dropped-pinned-parts.md`). The same tool
with `--chain-gain 1` on the same committed figures, at 7015e3a and dccded1:

| Figure | 7015e3a | dccded1 | Limit |
|---|---|---|---|
| ramp_lol_flags tt / ss_hot / ff_cold | 1 of 19 / 2 of 20 / 4 of 22 | same | ≤ 0 |
| ramp_phase_err_ps tt / ss_hot / ff_cold | 34.9 / 36.6 / 37.1 | 34.9 / 36.6 / 10,000 | ≤ 200 |

ramp_phase now misses at ff_cold, from three of the four cases that raise ramp_lol there: N = 5,
7 and 8 from −40 °C, the ring scaled to the upper edge 18.49 of code 1 or 2. Heated, each ring
reaches the chain's top (position 24.0) and then runs slower than N × 100 MHz by:

| Case (ff_cold, from −40 °C) | 65 °C | 80 °C | 95 °C to 125 °C |
|---|---|---|---|
| N = 5, upper edge of code 1 | in the chain | −1.87 %: 1135 ps | −4.72 to −10.42 %: slips |
| N = 7, upper edge of code 2 | −1.01 %: 570 ps | −3.76 %: slips | −6.51 to −12.02 %: slips |
| N = 8, upper edge of code 2 | −1.01 %: 524 ps | −3.76 %: slips | −6.51 to −12.02 %: slips |

The fourth, N = 6 from 125 °C at the lower edge of code 2, reaches the bottom and holds at most
180 ps. At tt and ss_hot the flagged cases reach position 0.45 or 23.55, not the end, and their
error stays at 20 to 37 ps. Each is the ring's drift at fixed code (R3, R29), which the model
follows from the recorded figures.

## The chain gain against today's table

The committed table was made with the chain at unit gain. A chain whose N(A) is above 1 multiplies
Gi after trim by N. With the committed figures (commit 6e86116) and a flat gain G given to
`tools/model_rows.py --chain-gain G`, and with a table regenerated by `model/trim.py` for the same
G at every corner (`trim.build` with `ChainGain.flat(G)`, not committed):

| G | Table | bw_min_mhz tt / ss_hot / ff_cold | bw_max_mhz | peaking_max_db | Gi after trim | RCT |
|---|---|---|---|---|---|---|
| 1.0 | committed | 5.74 / 6.21 / 6.40 | 8.36 / 7.06 / 8.24 | 1.36 / 1.05 / 1.17 | 0.0112–0.0200 | 6 to 13 |
| 1.5 | committed | 6.23 / 6.63 / 6.85 | 8.81 / 7.52 / 8.83 | 1.86 / 1.45 / 1.61 | 0.0169–0.0300 | 6 to 13 |
| 2.5 | committed | 7.14 / 7.41 / 7.69 | 9.65 / 8.37 / 9.95 | 2.68 / 2.14 / 2.36 | 0.0281–0.0500 | 6 to 13 |
| 1.5 | regenerated | 5.79 / 6.18 / 6.68 | 8.41 / 7.15 / 8.39 | 1.41 / 1.02 / 1.45 | 0.0117–0.0229 | 11 to 15 |
| 2.0 | regenerated | 6.14 / 6.34 / 7.06 | 8.72 / 7.48 / 8.83 | 1.76 / 1.29 / 1.80 | 0.0127–0.0305 | 15 |
| 2.5 | regenerated | 6.47 / 6.58 / 7.42 | 9.02 / 7.80 / 9.26 | 2.08 / 1.53 / 2.13 | 0.0159–0.0381 | 15 |

With today's table every row holds up to G = 1.5, with 0.14 dB of peaking left at tt. At G = 2.5
peaking misses at every corner. A regenerated table holds the rows up to G = 2.0, but RCT reaches
its top tap (15) at every ratio of tt and ff_cold from G = 1.5 on, and Gi leaves the box
(0.011 to 0.020) at ff_cold. At G = 2.5 no table holds peaking at tt and ff_cold, since RCT is at
15 everywhere and the table cannot lengthen dt further. Picking CPT for the least peaking at RCT 15
then gives at most 1.6 dB, but only with Gp at 0.35 to 0.40 and bw_max at 9.2 to 9.9 MHz, at the
row's edge and outside the gain box. A chain gain near 2.5 therefore needs about twice the refcur's
dt range (a smaller chain current or a larger C_s), not a new table.

The old train figures, read as the odd response they were meant to be (the mean of `train_gain_pW`
and `train_gain_mW`, no odd step), would give N(A) over 100 to 300 ps of 1.96 to 3.44 at tt, 2.03 to
3.58 at ss_hot and 1.61 to 2.53 at ff_cold, so peaking would miss at every corner. The model does
not use them. The sound figures of the blocks bench decide which of the cases above holds.

## Earlier results

The CI run of integration commit 274bc04, with the table regenerated from `make figures` on
ec79a76, gave 6.11–8.98 / 6.05–7.12 / 6.55–7.74 MHz and at most 1.29 dB. The figures of ec79a76
with the table of the previous circuits gave 3.99 MHz and 2.54 dB at ss_hot: the table must follow
the circuits it trims.
On the first-cut circuits' figures the table held 5.47 to 7.91 MHz and at most 1.65 dB, with CPT at
its top tap at ss_hot for N = 8 (Gp 0.236, Kp/f 0.080 /V against 0.145 at tt).
