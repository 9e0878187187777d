# Sielto: loop gains at each ratio's landing

The bench `gains` (`benches/gains.py`) measures the loop's gains where the product runs, at every
divide ratio, and gives the model's bandwidth and peaking after trim from them. It is short, so
the circuit faults of the pump rerun it instead of the jitter estimate. It runs at every corner.

## Method

Every deck has the real bias block in front of the ring, the pump and the chain. The bench follows
the product's own start-up at each ratio N = 4 to 8:

1. VCO curves at PROP = VDD/2: every range code at chain positions 0, 8, 16 and 24, with both
   output buffers loaded as in the loop, and the chain at each position as it rests in lock.
2. Band search: the logic's rules (`model/logic.py`, `band_search`) on those curves, log-interpolated,
   give the code and the position it reads for N x 100 MHz.
3. Calibration: held UP from the calibration's preset at CAL_RCT gives dt; the logic's rule
   (`calibrate`) gives the cells moved in CAL_CYCLES cycles, and the slow tap's dt is measured only
   when the chain runs out.
4. Taps: CPT and RCT from the committed trim package (`rtl/sielto_trim_pkg.sv`, read by
   `model/trim.py`) for the ratio, code, position and cells moved, as the RTL picks them.
5. At each landing: f at the two whole cells around it (the landing, Ko), and f with PROP at
   VDD/2 +- 0.1 V at the landing (Kp). Icp/Cp from the pump deck of the loop bench at CPT = 8,
   scaled to the chosen tap by the pump's own UP current at each tap. dt from one held-UP run that
   steps RCT through the chosen taps.
6. The model: Gp and Gi from `model/loop.py` `gains`, and bandwidth and peaking of H(z) from
   `response`. A loop that is unstable or has no -3 dB point prints 0 MHz and 99 dB, which fail.

One function, `ratio_gains`, runs steps 1 to 6 for a given set of ratios; the bench calls it for
N = 4 to 8, and the jitter bench for N = 8 alone, to shape its estimate at the product's taps. With
one ratio it runs the four coarse curves, calibration, the pump at CPT 8, the pump's current per
tap, one landing deck and a held-UP deck only when the chosen RCT is neither calibration tap. The
refactor left the bench's output unchanged: all 75 figures at tt print the same names and values
on commit 7015e3a and on commit 0b2b069 (`signoff sim signoff/sielto.toml gains --corner tt`,
SIELTO_JOBS=2, 111 s of CPU and 65 s of wall time on an idle machine).

| Figure | Definition | Unit |
|---|---|---|
| `bw_min_mhz`, `bw_max_mhz` | smallest and largest -3 dB bandwidth over N = 4 to 8 | MHz |
| `peaking_max_db` | largest peaking over N = 4 to 8 | dB |
| `band_nN`, `pos_nN` | code and landing position (cells) of the band search | |
| `cpt_nN`, `rct_nN` | taps the logic picks | |
| `kp_nN_mhz_per_v` | (f(PROP + 0.1 V) - f(PROP - 0.1 V)) / 0.2 V at the landing | MHz/V |
| `ko_nN_mhz` | step of the landing's whole cell | MHz |
| `icp_nN_ua`, `prop_nN_v_per_ns` | pump current and PROP's step per ns of phase error at CPT | uA, V/ns |
| `dt_nN_ns` | held-UP time a cell at RCT | ns |
| `gp_nN`, `gi_nN`, `bw_nN_mhz`, `peaking_nN_db` | the model at that ratio | |
| `dt_cal_ns`, `cal_moved`, `cal_slow` | calibration | ns, cells |

The specification's rows bw_low, bw_high and peaking read `bw_min_mhz`, `bw_max_mhz` and
`peaking_max_db` of this bench. `bw_max_mhz` is over 10 MHz at ss_hot and ff_cold (13.70 and
14.73 MHz in the CI run of commit 152f4a6), because the trim table is fitted to the blocks bench's
figures rather than these, and is pending (`docs/failures/gains-bandwidth-over-limit.md`).

The bandwidth goes through the model's own functions (`loop.gains`, `loop.response`, `logic`,
`trim`), so a change of the model's loop equations reaches this bench when it lands there. The
chain's small-signal gain g(dt) is not measured here: the bench takes the held-UP dt as the
model does today.

## Results

The specification's limits are met for peaking and the smallest bandwidth at every corner, and
missed for the largest bandwidth at every corner: the taps that the committed trim table picks
leave Gp at 0.34 to 0.70 where the table aims at 0.30 (`docs/failures/gains-bandwidth-over-limit.md`).
Runs: `signoff sim signoff/sielto.toml gains --corner CORNER` with SIELTO_JOBS=1, tt on commit
c35792e (the bench of 16c78b5), ss_hot and ff_cold on fc842b9, whose calibration ran as a separate
deck for the slow tap and whose taps ran 3.8 cells each (what they read is the same). The per-ratio
table below is tt on 9674622 (bw 7.92 to 12.44 MHz); on c35792e the RCT segments are shorter and
dt at RCT 9 reads 20.35 ns against 19.29. CPU time is the bench's with its ngspice runs, on a loaded
machine (about 14 runs on 8 cores).

| Corner | bw_min_mhz | bw_max_mhz | peaking_max_db | cal_moved (slow) | dt_cal_ns | CPU, wall |
|---|---|---|---|---|---|---|
| tt | 7.87 | 12.46 | 0.75 | 17 (no) | 18.80 | 352 s, 410 s |
| ss_hot | 7.36 | 22.66 | 0.49 | 14 (no) | 22.63 | 375 s, 490 s |
| ff_cold | 8.60 | 11.27 | 1.12 | 16 (yes) | 14.75 | 918 s, 1256 s |

Per ratio: code and landing cell, CPT and RCT, Kp (MHz/V), Ko (MHz), Icp (uA), Icp/Cp (V/ns),
dt (ns), Gp, Gi, bandwidth (MHz) and peaking (dB).

| Corner | N | Code, cell | CPT, RCT | Kp | Ko | Icp | Icp/Cp | dt | Gp | Gi | bw | peaking |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0, 17.20 | 1, 9 | 82.8 | 12.07 | 113.5 | 0.336 | 19.29 | 0.348 | 0.0155 | 7.92 | 0.78 |
| tt | 5 | 1, 13.45 | 4, 10 | 108.8 | 13.64 | 146.6 | 0.434 | 21.64 | 0.472 | 0.0126 | 11.28 | 0.39 |
| tt | 6 | 2, 6.64 | 3, 9 | 144.8 | 14.31 | 135.0 | 0.400 | 19.29 | 0.482 | 0.0124 | 11.61 | 0.37 |
| tt | 7 | 2, 13.07 | 5, 8 | 136.2 | 16.97 | 159.8 | 0.473 | 18.87 | 0.460 | 0.0127 | 10.90 | 0.41 |
| tt | 8 | 3, 6.66 | 5, 8 | 171.6 | 17.02 | 159.8 | 0.473 | 18.87 | 0.507 | 0.0113 | 12.44 | 0.32 |
| ss_hot | 4 | 1, 11.63 | 4, 11 | 85.4 | 9.50 | 132.1 | 0.403 | 27.06 | 0.430 | 0.0088 | 9.74 | 0.33 |
| ss_hot | 5 | 2, 6.11 | 9, 15 | 114.5 | 10.66 | 201.0 | 0.613 | 35.72 | 0.702 | 0.0059 | 22.66 | 0.10 |
| ss_hot | 6 | 2, 14.72 | 4, 9 | 102.1 | 12.68 | 132.1 | 0.403 | 24.38 | 0.343 | 0.0087 | 7.36 | 0.49 |
| ss_hot | 7 | 3, 9.44 | 10, 11 | 126.5 | 13.11 | 219.1 | 0.668 | 27.06 | 0.604 | 0.0069 | 16.35 | 0.15 |
| ss_hot | 8 | 3, 16.61 | 8, 7 | 110.2 | 14.81 | 184.5 | 0.563 | 20.95 | 0.388 | 0.0089 | 8.53 | 0.40 |
| ff_cold | 4 | 0, 8.90 | 0, 9 | 108.7 | 12.10 | 119.9 | 0.335 | 15.44 | 0.456 | 0.0198 | 11.17 | 0.62 |
| ff_cold | 5 | 0, 16.01 | 0, 5 | 111.4 | 16.52 | 119.9 | 0.335 | 11.86 | 0.374 | 0.0274 | 9.28 | 1.12 |
| ff_cold | 6 | 1, 10.65 | 1, 8 | 149.7 | 17.70 | 131.5 | 0.368 | 15.00 | 0.459 | 0.0198 | 11.27 | 0.61 |
| ff_cold | 7 | 1, 15.81 | 0, 6 | 147.8 | 21.10 | 119.9 | 0.335 | 12.65 | 0.354 | 0.0240 | 8.60 | 1.09 |
| ff_cold | 8 | 2, 7.87 | 1, 7 | 193.5 | 20.96 | 131.5 | 0.368 | 13.41 | 0.445 | 0.0197 | 10.83 | 0.64 |

Behind the real bias block the chain's dt at CAL_RCT is 18.87 / 22.63 / 14.75 ns, against 18.36 /
19.47 / 16.59 ns in the blocks bench's fixture (an ideal 10 uA): calibration then counts 17 / 14 /
16 cells (the last at the slow tap, since the chain runs out at CAL_RCT), where the model's
calibration on the fixture's figures counts 17 / 16 / 19 at CAL_RCT, and at ss_hot the table then
picks CPT 9 and 10 at N = 5 and 7.

## Faults

Both circuit faults of the pump are aimed at these rows, so each reruns only this bench. Each was
applied to a clone of commit fc842b9 (`git apply`, `make netlists layouts`) and the bench run there
at tt (`signoff sim signoff/sielto.toml gains --corner tt`, SIELTO_JOBS=1).

| Fault | Its row | Icp at CPT = 8 | Gp over N = 4 to 8 | bw_min_mhz | peaking_max_db | CPU, wall |
|---|---|---|---|---|---|---|
| none (commit 9674622) | | 205.5 uA | 0.348 to 0.507 | 7.92 | 0.78 | 572 s, 942 s |
| `pump_multiplier_dropped` | peaking | 21.1 uA | 0.040 to 0.058 | 2.88 | 10.46 | 402 s, 616 s |
| `pump_unit_narrow` | bw_low | 49.8 uA | 0.106 to 0.138 | 3.65 | 4.19 | 403 s, 585 s |

Both also miss the other row. They move the model's rows (bandwidth and peaking from H(z)).
