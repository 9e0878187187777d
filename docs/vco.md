# Sielto: VCO and ring bias, datasheet note

The VCO is a five-stage differential current-starved ring (vco_cell) whose current vco_bias sets
from three sums: the range code's base current, the 24-unit thermometer DAC (dac_bias, dac_unit)
driven by the chain's storage nodes B0..B23, and the proportional current from PROP. The bias leaf
gives the ring's lines VRN and VRP, filtered below 200 kHz. Ports are in the blocks note (Ports);
the level `vco` keeps its port line.

## Results on the chain's rails

Every VCO deck of the blocks bench drives B as the chain holds it: passed cells on VLO = 0.22 VDD,
resting cells on VHI = 0.78 VDD and the active pair where it rests at lock (design review R45,
`docs/failures/vco-bench-b-off-rails.md`). Chain empty is every cell on VHI and chain full every
cell on VLO. The landing at ratio 8 is the logic's band search on the curves at the corner's
temperature, and Kp, Ko, the DAC slope and the power are measured there.

Runs: `make figures` on commit b95bd43 (bench blocks at tt, ss_hot and ff_cold, one ngspice run
each; 607 / 516 / 848 s), whose curves are committed in f985225. The ramp rows are the model's on
those committed curves (`tools/model_rows.py` on commit f985225), with the committed trim table,
which was fitted to the earlier curves. "Before" is the CI run of commit f0ea11b, with B at 0 V and
VDD, and its landing is the band search on the curves committed before f985225.

| Figure | Limit or target | tt | ss_hot | ff_cold | Before (tt / ss_hot / ff_cold) | Unit |
|---|---|---|---|---|---|---|
| `f_low_mhz` | ≤ 400 (specification) | 260.0 | 221.3 | 313.5 | 258.7 / 220.8 / 313.1 | MHz |
| `f_high_mhz` | ≥ 800 (specification) | 1076 | 918.0 | 1206 | 1154 / 983.2 / 1296 | MHz |
| `overlap_min_pct` | ≥ 10 (specification) | 22.2 | 22.7 | 20.2 | 34.7 / 35.0 / 32.1 | % |
| `step_over_prop` | ≤ 1 (specification) | 0.321 | 0.296 | 0.340 | 0.326 / 0.308 / 0.339 | |
| `kp_mhz_per_v` | (printed) | 170.6 | 108.9 | 193.1 | 125.9 / 107.3 / 141.1 | MHz/V |
| `ko_mhz` | (printed) | 17.00 | 14.80 | 20.91 | 22.05 / 16.89 / 28.01 | MHz |
| `land_n8_band`, `land_n8_cell` | cells 6 to 18 | 3, 6.70 | 3, 16.70 | 2, 7.87 | 2, 15.42 / 3, 13.64 / 2, 6.32 | |
| DAC local slope over its mean (R8) | 0.7 to 1.4 | 0.66 / 1.29 | 0.74 / 1.22 | 0.69 / 1.35 | 0.91 / 1.08, 0.93 / 1.14, 0.87 / 1.15 | |
| Cell step, smallest / largest (R4) | 2.175 to 3.625 | 1.34 / 4.11 | 1.27 / 3.38 | 1.42 / 4.56 | 2.22 / 3.50, 1.87 / 3.02, 2.37 / 3.94 | % of f |
| Cell step, cells 1 to 22 only | 2.175 to 3.625 | 2.10 / 3.12 | 1.82 / 2.69 | 2.22 / 3.44 | | % of f |
| Span, smallest / largest code | ≈ 2 : 1 | 1.66 / 1.99 | 1.56 / 1.82 | 1.72 / 2.12 | 1.79 / 2.24, 1.67 / 2.03, 1.86 / 2.40 | |
| Drift, codes 0 / 1 / 2 / 3 (R3) | ≤ 10 | 5.4 / 5.3 / 4.9 / 8.1 | 12.2 / 10.6 / 5.4 / 2.2 | 11.5 / 16.8 / 20.6 / 21.0 | 5.7 / 5.1 / 5.9 / 8.9, 11.4 / 9.2 / 4.1 / 1.1, 14.0 / 18.9 / 21.9 / 21.7 | % |
| 800 MHz: room down / up, worst temperature (R4) | ≥ 18 | 12.7 / 34.6 | 26.4 / 14.8 | 18.0 / 16.7 | 15.2 / 25.6, 26.5 / 22.9, 21.3 / 26.3 | % |
| Power, VCO and DAC at 800 MHz | ≤ 3 at tt | 2.44 | 2.26 | 2.75 | 2.53 / 2.27 / 2.92 | mW |
| `ramp_lol_flags` (model) | 0 (specification) | 0 of 27 | 4 of 24 | 8 of 27 | 1 / 2 / 4 | |
| `ramp_phase_err_ps` (model) | ≤ 200 (specification) | 9.25 | 7.51 | 9.72 | 9.08 / 8.87 / 12.06 | ps |

The four range rows hold at every corner. The top of the range falls by 7 % (a passed unit on VLO
is not fully on, R36), and the overlap of adjacent codes falls from about 35 to 20 to 23 %.
The landing at ratio 8 agrees with the gains bench (`band_n8`, `pos_n8`): 3, 6.66 at tt
(`signoff sim signoff/sielto.toml gains --corner tt` on commit f985225, 76 s), so 0.04 cell apart.
At ss_hot and ff_cold the gains bench was not rerun. Its last figures (`docs/gains.md`) are 3, 16.61
and 2, 7.87, which are 0.09 and 0.00 cell away. The loop bench predicted 6.66 / 16.61 / 7.88.

Not met on the rails:
- The DAC slope dips to 0.66 at tt and 0.69 at ff_cold just after each handover. The first and
  last cells of every code step about 0.6 and 1.3 times the others. Both show that a unit's
  current moves mostly while its B is between VDD/2 and VLO, not linearly in the cell's charge
  from VHI to VLO.
- Drift at ss_hot codes 0 and 1 and at ff_cold codes 1 to 3 (R3). Room at 800 MHz, down at tt
  and up at ss_hot and ff_cold (R4).
- `ramp_lol` at ss_hot and ff_cold (pending before, now 4 and 8 cases).
- With the trim table fitted to the earlier curves, `bw_max_mhz` at ss_hot reads 10.59 MHz
  against the specification's 10. The table must be refitted (`make trim`) on these curves.

![tuning curves on the rails, tt](img/tuning_tt.png)
![tuning curves on the rails, ss_hot](img/tuning_ss_hot.png)
![tuning curves on the rails, ff_cold](img/tuning_ff_cold.png)

## Landing windows of the range codes

The band search lands in a code at reads of cells 6 to 18, and, where it can step no further,
on the nearer of its last two codes at reads of 4 to 20 (the logic note gives the rule). A code's
landing window therefore spans f at 3.5 cells to f at 20.5 cells. The bands bench measures those
ends on the VCO bench's fixture (bias leaf, B on the chain's rails, PROP at VDD/2) at the corner,
and at ss and ff also at −40 and 125 °C on 1.71, 1.80 and 1.89 V. At ss it also measures codes 1
and 2 at every cell at 125 °C and 1.76 V and runs the band search at ratio 5 on them. A miss is a
condition and ratio where some frequency within 2 % of N × 100 MHz lies in no window.

Bands bench on commit f68d40b. Overlaps are of adjacent windows, as the specification's overlap row
reads them; the columns for cells 6 to 18 show the middle halves alone.

| Condition | Overlap 0-1 / 1-2 / 2-3, cells 4 to 20 | Cells 6 to 18 | Misses |
|---|---|---|---|
| tt, 27 °C, 1.80 V | +15.31 / +9.22 / +11.95 % | +2.96 / −1.53 / +2.22 % | none |
| ss, 125 °C, 1.71 V (ss_hot) | +10.53 / +4.70 / +8.31 % | +0.18 / −4.36 / +0.00 % | none |
| ss, 125 °C, 1.76 V | +11.06 / +5.20 / +8.80 % | +0.51 / −4.08 / +0.29 % | none |
| ss, 125 °C, 1.80 V | +11.43 / +5.58 / +9.20 % | +0.76 / −3.84 / +0.50 % | none |
| ss, 125 °C, 1.89 V | +12.09 / +6.35 / +9.99 % | +1.25 / −3.42 / +0.91 % | none |
| ss, −40 °C, 1.71 V | +22.13 / +14.30 / +18.55 % | +7.45 / +1.03 / +6.31 % | none |
| ss, −40 °C, 1.80 V | +23.14 / +15.95 / +20.54 % | +8.45 / +1.87 / +7.42 % | none |
| ss, −40 °C, 1.89 V | +23.93 / +17.11 / +22.38 % | +8.71 / +2.50 / +8.30 % | none |
| ff, −40 °C, 1.89 V (ff_cold) | +19.18 / +13.39 / +14.80 % | +5.17 / +1.17 / +3.98 % | none |
| ff, −40 °C, 1.71 V | +16.62 / +12.20 / +13.60 % | +3.77 / −0.29 / +2.95 % | none |
| ff, −40 °C, 1.80 V | +18.29 / +12.30 / +13.81 % | +4.60 / +0.53 / +3.42 % | none |
| ff, 125 °C, 1.71 V | +5.47 / +2.32 / +4.92 % | −3.09 / −5.78 / −2.85 % | none |
| ff, 125 °C, 1.80 V | +6.29 / +3.22 / +5.77 % | −2.38 / −5.04 / −2.24 % | none |
| ff, 125 °C, 1.89 V | +7.01 / +3.97 / +6.49 % | −1.79 / −4.36 / −1.69 % | none |

The smallest overlap is 2.32 % (codes 1 and 2, ff at 125 °C and 1.71 V) against the row's 2 %.
The middle halves alone leave gaps of up to 5.78 %, which the search's gap landing covers. At
ss, 125 °C and 1.76 V, ratio 5 lands in code 2 at 4.96 cells. The bench took 42 / 330 / 251 s
of ngspice CPU at tt / ss_hot / ff_cold.

## Ring bias from a replica of the stage (R29, R42)

We tried a replica bias for the ring on commit dacb377, and the bias leaf was not changed. In the
design, the ring's unit current came from the stage's own switch pair, held on as in the ring,
over a res_high_po, plus a PTAT share. On the VCO bench's own deck (mid-chain, codes 0 and 3,
−40 to 125 °C, the candidate in place of the bias leaf) the best version drifted by 6.2 / 13.3 %
at tt, 11.9 / 1.7 % at ss_hot and 26.7 / 29.2 % at ff_cold. The committed bias drifts by 5.5 /
8.1, 12.1 / 2.2 and 11.6 / 21.0 %.

The reason is the supply. At a fixed unit current the ring's slope over temperature follows the
corner's supply, and the process matters little. With the supplies swapped, ff models at 1.71 V
drift like ss, and ss models at 1.89 V drift like ff. A replica's voltage falls with heat by
about the same share at every corner, and by the most at ff. The ring at 1.89 V needs a current
that is flat over temperature, and at 1.71 V one that falls by about 11 %, so a replica cannot
give both. The figures and the three attempts are in the failure note on the replica bias. The
blocks bench was not rerun, since no attempt beat the committed bias. Items 3 (R36, the shares of
a passed and a resting DAC unit) and the jitter bench were not run either.

The sections below were measured with B at 0 V and VDD.

## Changes since the first loop

| Block | Change | Why |
|---|---|---|
| bias | a timer (weak pull-up into 0.8 pF) shorts both ring-filter resistors for about 1 us after EN or the supply rises | R18: with VRP's filter on VDDA the ring had no current, and no defined state, for 2.7 us after a ramp |
| bias | VRN/VRP's master takes an eighth of I_P and 5/4 of I_C (was a half and one) | R3: a Vgs/R current falls with heat as the ring's thresholds do |
| vco_cell | NMOS switches and loads low-threshold | R3: a smaller threshold share of each stage's delay |
| dac_bias | unit widths scaled by the measured mean step at each cell (about 4.8 % growth a cell) | R4: the steps fell from 3.9 to 1.9 % along the chain |
| VCO bench | VRN/VRP from the bias leaf on its own supply (the VCO's power excludes it); start-up deck; `cell_step_min_pct`, `cell_step_max_pct`; `curves.by_prop` (PROP = VDD/2 and ± 0.3 V, every code, positions 0, 4, .., 24) | R17, R18, the model's Kp at every landing point |

## Results

Each column is one run of `SIELTO_GROUPS=vco signoff sim signoff/sielto.toml blocks --corner C`
on commit c1720bf (the VCO bench alone: 763 / 933 / 1332 s at tt / ss_hot / ff_cold on a loaded
machine). Rows of the specification are marked; the others are the design review's targets.

| Figure | Target | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|
| Range: lowest frequency (`f_low_mhz`) | ≤ 400 (specification) | 274 | 232 | 335 | MHz |
| Range: highest frequency (`f_high_mhz`) | ≥ 800 (specification) | 1226 | 1023 | 1388 | MHz |
| Overlap of adjacent codes (`overlap_min_pct`) | ≥ 10 (specification) | 35.9 | 35.6 | 34 | % |
| Largest cell step over the proportional range (`step_over_prop`) | ≤ 1 (specification) | 0.329 | 0.321 | 0.334 |  |
| Span chain empty to full, smallest / largest code | ≈ 2 : 1 | 1.78 / 2.23 | 1.67 / 2.05 | 1.83 / 2.35 |  |
| Cell step, smallest / largest (R4) | 2.175 to 3.625 | 2.21 / 3.54 | 1.92 / 3.13 | 2.27 / 3.77 | % of f |
| DAC local slope over its mean (R8) | 0.7 to 1.4 | 0.854 / 1.13 | 0.85 / 1.29 | 0.575 / 1.55 |  |
| Drift −40 to 125 °C, mid-chain, codes 0 / 1 / 2 / 3 (R3) | ≤ 10 | 11 / 10.9 / 5.25 / 4.21 | 20.1 / 19.9 / 10.4 / 7.76 | 13.3 / 16 / 21.3 / 19.4 | % |
| 400 MHz: code, cell at the corner's temperature | cells 6 to 18 | 0 / 12.7 | 1 / 7.71 | 0 / 5.53 |  |
| 400 MHz: landing cell over the three temperatures | 6 to 18 | 12.7 / 15.9 | 7.71 / 13.9 | 5.53 / 8.46 |  |
| 400 MHz: room down / up, worst temperature | ≥ 18 | 31.5 / 36.1 | 19.4 / 44 | 16.2 / 52.4 | % |
| 800 MHz: code, cell at the corner's temperature | cells 6 to 18 | 2 / 13.8 | 3 / 11.6 | 1 / 15.9 |  |
| 800 MHz: landing cell over the three temperatures | 6 to 18 | 13.8 / 16.1 | 11.6 / 14.4 | 6.5 / 15.9 |  |
| 800 MHz: room down / up, worst temperature | ≥ 18 | 32.3 / 21.9 | 22.9 / 27.9 | 16.5 / 30.5 | % |
| Kp at 800 MHz | (printed) | 134 | 115 | 147 | MHz/V |
| Kp as a share of f | (printed; R21) | 16.7 | 14.3 | 18.3 | %/V |
| Kp linearity over ±0.32 V, low / high | (printed) | 0.966 / 1.01 | 0.967 / 1.03 | 0.959 / 1.01 |  |
| Ko, one cell at 800 MHz | (printed) | 21.5 | 17.4 | 27 | MHz |
| Power, VCO and DAC at 800 MHz | ≤ 3 at tt | 1.94 | 1.67 | 2.29 | mW |
| Power, one output buffer | (printed) | 0.305 | 0.279 | 0.338 | mW |
| Start-up from a supply ramp: oscillates (R18) | 1 | 1 | 1 | 1 |  |
| Start-up: first full swing after the ramp's start | (printed) | 836 | 995 | 692 | ns |
| Start-up: frequency, code 0, chain empty, PROP low end | (printed) | 224 | 208 | 222 | MHz |

Met: the specification's four range rows at every corner with margin, start-up at every corner,
power, and the landing of 800 MHz mid-chain everywhere. Not met: drift at codes 0 and 1 at every
corner and at codes 2 and 3 at ff_cold (R3); cell steps at ss_hot (code 3 from cell 13) and
ff_cold (code 0 near the top) (R4); the DAC's local slope at ff_cold read 0.57 to 1.55, which
was the bench's coarse time step, not the DAC (failure note on the VCO bench's coarse steps): the
bench at its restored steps on commit a30a332 reads 0.84 to 1.27 at ff_cold (met), with every
other ff_cold figure within 2 % of the column above (drift 13.0 / 16.0 / 21.2 / 19.3 %, cell
steps 2.29 to 3.78 %, Kp 148.7 MHz/V, 1080 s); 400 MHz lands at cell 5.5 of code 0
at ff_cold, half a cell under the middle half, since the low-threshold switches raised code 0's
bottom to 335 MHz. The attempts and causes are in the failure notes (VCO drift at a flat current,
cell steps by code, start-up with no ring current).

Next, not yet run at every corner: code 0's always-on band finger 9 % narrower (W 1.70 for 1.87).
A design run of the bench's deck on ff_cold models at −40 °C puts 400 MHz at about cell 8.4 of
code 0 (298 / 342 / 395 MHz at cells 0 / 4 / 8); at tt, −40 °C, code 0 gives 364 / 422 MHz at
cells 16 / 20, so 400 MHz would land at about cell 18.5 of code 0 and must be taken by code 1
there (code 1 not yet simulated with the change).

Kp as a share of f now moves 14.3 to 18.3 %/V over the corners (Kp 115 / 134 / 147 MHz/V), against
64 / 115 / 184 MHz/V in the first cut (R21): the trim table indexed by landed code and cell still
holds, over a smaller spread.

Start-up: the ring oscillates from 0.69 to 1.0 us after the start of a 200 ns supply ramp; about
0.4 us of that is VRP's master slewing 2.6 pF at 10 uA. A loop bench that starts from a ramp
needs about 1 us before the ring runs.

## The stop pair (R18)

Every vco_cell now carries a stop pair (NMOS W = 1 from OUTN to VSS, PMOS W = 2 from OUTP to VDDA,
on the rails past the starvers) and a minimum inverter for the PMOS gate; the level's INIT drives
the first stage's STOP and stages 2 to 5 tie it to VSS. Its drains slow the ring by about 4 %. The
VCO bench at tt on commit 3278ee3 (`SIELTO_GROUPS=vco signoff sim signoff/sielto.toml blocks --corner
tt`, 795 s) against the integration run's tt column:

| Figure | Before (CI run) | With the stop pair | Unit |
|---|---|---|---|
| f_low_mhz, f_high_mhz | 274.1, 1228 | 261.5, 1179 | MHz |
| overlap_min_pct, step_over_prop | 35.85, 0.327 | 36.10, 0.325 |  |
| Kp at 800 MHz (share of f) | 134.5 (16.7) | 127.3 (16.1) | MHz/V (%/V) |
| Ko, cell steps min / max | 21.8, 2.20 / 3.50 | 22.1, 2.23 / 3.51 | MHz, % |
| drift, codes 0 / 1 / 2 / 3 (R3) | 11.0 / 10.9 / 5.2 / 4.1 | 8.5 / 8.5 / 5.2 / 5.6 | % |
| 800 MHz: code, cell at 27 °C; cells over the temperatures | 2 / 13.8; 13.8 to 16.0 | 2 / 15.4; 6.5 to 15.4 | |
| 800 MHz: room down / up, worst temperature | 32.2 / 22.1 | 14.1 / 25.7 | % |
| power, VCO and DAC at 800 MHz | 1.95 | 1.98 | mW |
| start-up from a ramp | 836 ns | 849 ns | |

The range rows hold. At 125 °C code 2 now puts 800 MHz at cell 17.8, so the bench takes code 3 at
cell 6.5 there, whose room down is 14.1 % (R4's 18 % target, pending). The ss_hot and ff_cold
columns were not rerun.

![tuning curves, tt](img/vco_tuning_tt.png)
![tuning curves, ss_hot](img/vco_tuning_ss_hot.png)
![tuning curves, ff_cold](img/vco_tuning_ff_cold.png)

The plots are the blocks bench's `tuning_C.png` from those runs' folders.

## Ring bias noise (R14)

The devices between the bias leaf's RC filter and the ring's starvers were resized so that their
noise reaches the ring at a smaller gain (`docs/jitter.md`, `docs/failures/jitter-over-limit.md`):
the VCP diode at one ring starver and the VCN diode at two (they were half of one each), the
degenerated diode and the band fingers at L 1.5, the summing diode and its copy degenerated by
1 kohm with a low-threshold fold, and the DAC's tail line filtered below 400 kHz. The jitter bench's
ring bias fell from 14.4 to 8.38 ps at tt (commit 304cf53). The cost is about 0.5 mW at 800 MHz.

Each column pair is the VCO bench before (tt: commit 9eb4e5b, `--out build/vco-runs/base-blocks-tt2`;
ss_hot: the Results table above, commit c1720bf, at the bench's coarser steps before a30a332; ff_cold: commit a30a332 where it gave them, else
c1720bf) and after (commit 304cf53, `SIELTO_GROUPS=vco SIELTO_JOBS=1 signoff sim
signoff/sielto.toml blocks --corner C --out build/vco-runs/b2-C`, 660 / 626 / 858 s at tt / ss_hot /
ff_cold).

| Figure | Target | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | Unit |
|---|---|---|---|---|---|---|---|---|
| `f_low_mhz` | ≤ 400 (specification) | 274 | 271 | 232 | 233 | 335 | 326 | MHz |
| `f_high_mhz` | ≥ 800 (specification) | 1228 | 1202 | 1023 | 1028 | 1388 | 1344 | MHz |
| `overlap_min_pct` | ≥ 10 (specification) | 35.9 | 34.6 | 35.6 | 34.5 | 34 | 32.0 | % |
| `step_over_prop` | ≤ 1 (specification) | 0.327 | 0.325 | 0.321 | 0.309 | 0.334 | 0.338 | |
| Kp at 800 MHz | (printed) | 134.5 | 132.9 | 115 | 120.2 | 148.7 | 148.6 | MHz/V |
| Ko, one cell at 800 MHz | (printed) | 21.8 | 21.8 | 17.4 | 17.2 | 27 | 27.5 | MHz |
| Cell step, smallest / largest (R4) | 2.175 to 3.625 | 2.20 / 3.50 | 2.18 / 3.50 | 1.92 / 3.13 | 1.84 / 3.04 | 2.29 / 3.78 | 2.33 / 3.88 | % of f |
| Span, smallest / largest code | ≈ 2 : 1 | 1.78 / 2.23 | 1.78 / 2.24 | 1.67 / 2.05 | 1.66 / 2.03 | 1.83 / 2.35 | 1.85 / 2.41 | |
| DAC local slope over its mean (R8) | 0.7 to 1.4 | 0.92 / 1.08 | 0.91 / 1.08 | 0.85 / 1.29 | 0.94 / 1.10 | 0.84 / 1.27 | 0.75 / 1.34 | |
| Drift, codes 0 / 1 / 2 / 3 (R3) | ≤ 10 | 11.0 / 10.9 / 5.2 / 4.1 | 8.4 / 7.5 / 5.8 / 7.7 | 20.1 / 19.9 / 10.4 / 7.8 | 14.8 / 12.2 / 6.3 / 2.7 | 13.0 / 16.0 / 21.2 / 19.3 | 14.0 / 18.9 / 21.9 / 21.7 | % |
| 800 MHz: code, cell | cells 6 to 18 | 2 / 13.8 | 2 / 13.8 | 3 / 11.6 | 3 / 11.4 | 1 / 15.9 | 1 / 15.9 | |
| 800 MHz: room down / up | ≥ 18 | 32.2 / 22.1 | 32.5 / 19.7 | 22.9 / 27.9 | 22.6 / 28.5 | 16.5 / 30.5 | 18.1 / 31.3 | % |
| Power, VCO and DAC at 800 MHz | ≤ 3 at tt | 1.95 | 2.47 | 1.67 | 2.13 | 2.29 | 2.84 | mW |
| Start-up, first full swing | (printed) | 836 | 825 | 995 | 974 | 692 | 681 | ns |

The specification's rows hold at every corner. Kp moves by −1.2 / +4.5 / −0.1 % and Ko by
+0.2 / −1.3 / +1.9 %; the landing cells at 800 MHz move by at most 0.2 of a cell, the cell steps by at
most 0.1 point. Drift improves at tt and ss_hot and worsens at ff_cold by 0.7 to 2.9 points
(worst case 21.9 % at code 2, 21.2 before). The blocks bench's model rows were not rerun on these columns.
