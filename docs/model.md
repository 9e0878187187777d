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
300 ps step, and the linear loop follows H(z).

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

and each function returns the tap whose measured ln ratio is nearest. Kp/f and Ko/f at a landing
come from the corners' own landings of the same frequency, interpolated in how fast each corner's
ring runs at that code and position (the lead's answer to R21). dt(8) is 320 ns over the cells
moved, and ln(Icp(8)/Cp) is interpolated in ln dt(8) between the corners (one resistor type and
one MIM set both). `model/test_trim.py` checks that the committed package is what the generator
makes of the committed figures, and that Icarus computes the same taps as the model.

## The rows

**Bandwidth and peaking.** At each ratio the band search lands N × 100 MHz, calibration counts the
cells moved, the committed table gives the taps, and H(z) is taken with Gp at the landing and Gi at
both DAC slope extremes; the bench prints the extremes over ratios and slopes with the gains.

**Temperature ramp.** −40 to 125 °C at 10 °C/ms and back (16.5 ms each way), at every ratio, from
both ends of the range, for parts whose band search lands on either edge of the landing window
(read position 6 or 18). Such a part lies between the corner and a faster or slower corner: every
curve and figure is interpolated geometrically between the two, as the tap table assumes. Taps are
calibrated at the start and frozen; the bias drifts either way; the chain's zero-error drift takes
either sign: 80 cases a corner.

The step is one lock-detector window (64 CLK_CTRL cycles, 2.56 µs, 0.026 °C). The loop settles in
tens of reference cycles and the window is 256, so inside a window the chain sits at its rest
position for the window's temperature; the lock detector reads the positions at the window's ends
(they move monotonically inside it) and raises LOL at an end of the chain or on 3 cells in a
window while locked, as the RTL does. The phase error comes from the per-cycle model, run for
512 cycles from the rest position every 15 °C of the ramp in both directions, with the curves,
gains and drift at that temperature and the ramp's motion of the rest position as a drift; the
last 256 cycles count. The ramp moves the rest position by about 10⁻⁶ cells a cycle, so the error
it adds is below a femtosecond; the error that matters comes from the chain's dead zone and drift.

## Results

To be filled from the runs named in each table.
