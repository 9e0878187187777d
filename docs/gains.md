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

The rows `gains_bw_low`, `gains_bw_high` and `gains_peaking` of `signoff/sielto.toml` hold these
figures to the specification's bandwidth and peaking limits.

The bandwidth goes through the model's own functions (`loop.gains`, `loop.response`, `logic`,
`trim`), so a change of the model's loop equations reaches this bench when it lands there. The
chain's small-signal gain g(dt) is not measured here: the bench takes the held-UP dt as the
model does today.

## Results
