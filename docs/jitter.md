# Sielto: jitter at 800 MHz, an estimate

The specification's jitter row (integrated jitter, 10 kHz to 50 MHz, at most 15 ps rms at typical
and 800 MHz) is judged on the bench `jitter` (`benches/jitter.py`, `make jitter`). Its figure is an
estimate from the impulse sensitivity function and .noise, shaped by the loop's own model
(`model/noise.py`, `model/loop.py`); it is not a noise transient of the whole loop. The reference is
ideal: its own jitter is not in the figure.

## Method

Each source reaches the output phase in one of three ways, and the loop shapes each by what it
does to it (architecture, Loop equations and budget):

| Source (budget line) | Devices | How it is measured | Shaping |
|---|---|---|---|
| Ring (VCO, 8 ps) | the ten devices of a ring stage, times five stages | 80 charge kicks (20 at each of P2, N2, SP, SN of stage 1) in one transient give the sensitivity k(θ); .noise of each device at 20 bias points of the cycle gives its white and flicker drain noise; S_φ = [mean(k²W) + mean(k√F)²]/(2πf)² | 1 − H |
| Ring bias (4 ps) | the bias leaf, vco_bias (less its proportional path), dac_bias, dac_unit | .noise of the DC network on the output a·v(VCP) + b·v(VCN), a and b the frequency's measured slopes on the ring's two bias lines: frequency noise by device | 1 − H |
| Pumps and mid-supply (4 ps) | vco_bias's proportional transconductor and VDD/2 string; the pump (cp) in reset; the pump's current noise in the reset overlap | the same .noise on VCP and VCN; .noise of PROP in reset times Kp²; the overlap's charge noise over Cp held for T_hold as a white period error; the pump's decks at the CPT the logic picks, VBN from the bias leaf | 1 − H |
| Divider and PFD (3 ps) | outbuf_f, the divider's flop 0, the PFD's REF and FB paths to UP and DN | a charge kick on each of the 17 timed nodes at its crossing gives dt/dq; .noise of the devices on that node across its transition gives the edge's time variance | H |

The shaping uses Gp and Gi at the taps the logic picks for ratio 8, behind the real bias, measured
in the same run by the gains bench's own function (`ratio_gains` of `benches/gains.py`, called for
N = 8 alone beside the bench's other decks): the coarse VCO curves, the band search, calibration on
the held-UP decks, CPT and RCT from the trim package, Kp and Ko at the landing, Icp per tap and
Icp/Cp at CPT 8, and dt at the chosen RCT. The bench prints them under the gains bench's names
(`band_n8`, `pos_n8`, `cpt_n8`, `rct_n8`, `kp_n8_mhz_per_v`, `ko_n8_mhz`, `icp_n8_ua`,
`prop_n8_v_per_ns`, `dt_n8_ns`, `gp_n8`, `gi_n8`, `bw_n8_mhz`, `peaking_n8_db`) and as `gp`, `gi`,
`bw_mhz`, `peaking_db`. No result is shared between benches: each runs the decks itself.

The sources are measured where the product runs at ratio 8. The gains step runs first; its landing
(`band_n8`, `pos_n8`) sets the VCO fixture of the operating-point, ISF and bias-noise decks, with every
B where the chain holds it at lock (passed cells on VLO = 0.22 VDD, resting cells on VHI = 0.78 VDD,
the active pair as it rests; the landing decks' own `bvals`), and its `cpt_n8` sets the pump's
transient and .noise decks, behind the bias leaf. The bench prints that landing and tap as `code`,
`cell` and `cpt` and fails when they differ from the shaping's, or when the fixture at the landing
runs more than 2 % off 800 MHz. Kp and Ko are read again at the landing on the fixture (`kp_mhz_per_v`,
`ko_mhz`), and Kp converts PROP's noise to frequency. No deck of this bench carries the chain's line
(refcur and the cells), so RCT enters the estimate only through dt in Gi.

Readings that set the estimate's accuracy:

- The ring settles slowly after a kick (its excess frequency decays by about 11 % a cycle, `docs/failures/jitter-kick-settling.md`).
  The kicks therefore give the shape of k over the cycle, and the mean of k, which alone carries
  flicker, comes from a DC current into the same node (`k_dc_*`). The ratio of the kicks' mean to the
  DC mean is printed (`isf_mean_over_dc_*`).
- The white part of a device's noise is read at 1 GHz, near f0, whose harmonics fold it down.
- Ring stage 5 drives the two output buffers and is counted like stage 1.
- PROP's noise in reset is read as continuous; the pump's reset and hold are not sampled.
- The divider's and PFD's sensitivity is taken as constant over a node's transition (10 % to 50 %).
- The chain's storage cells (their sources' charge noise in the reset overlap, through the
  integral path) are not a source of this estimate yet; `signoff/pending` lists them.
- `prop_gain_v_per_ns` is the slope over the pump deck's nine phases (±0.8 ns) and reads 0.385 V/ns
  at CPT 5, where the gains bench's fit over ±0.1 to ±0.4 ns reads 0.473 V/ns: the pump's step per ns
  falls from about 0.6 at 0.2 ns to 0.35 at 0.8 ns. It only sets Cp for the overlap's charge noise;
  with the gains bench's Cp (0.338 pF against 0.415) the held step's share grows from 0.23 to 0.28 ps.

## Results

Today's figures: the sources at the product's landing and CPT. Runs: `signoff sim
signoff/sielto.toml jitter --corner tt --out build/sim-jitter-tt2` with SIELTO_JOBS=2 on commit
4d5435e, against the run of commit 0b2b069 (the sources at the bench's own landing, the shaping
already at the product's taps). Gp, Gi and the taps are the same in both runs.

| Figure | Limit | Before (0b2b069) | After (4d5435e) | Unit |
|---|---|---|---|---|
| rms_ps, 10 kHz to 50 MHz | ≤ 15 (row), ≤ 10 (stretch) | 8.055 | 8.871 | ps |
| rms_ring_ps | | 3.19 | 3.20 | ps |
| rms_bias_ps | | 7.08 | 7.75 | ps |
| rms_pump_ps | | 2.13 | 2.90 | ps |
| rms_div_pfd_ps | | 0.165 | 0.165 | ps |
| Sources' landing (code, cell), B | | 2, 16.26, 0 V and VDD | 3, 6.66, the chain's rails | |
| f_vco_mhz at that landing | | 801.6 | 800.8 | MHz |
| Kp, Ko at that landing | | 125.1 MHz/V, 21.95 MHz | 171.4 MHz/V, 17.04 MHz | |
| The pump's decks: CPT, VBN | | 8, ideal 10 µA in the transient | 5, bias leaf | |
| icp_ua, prop_gain_v_per_ns, t_overlap_ps | | 205.5, 0.492, 161.2 | 159.8, 0.385, 161.3 | |
| Held PROP step from the overlap | | 169 | 214 | fs |
| l1m_dbc, l1m_bias_dbc | | −89.6, −81.4 | −89.7, −81.3 | dBc/Hz |
| flicker_corner_mhz | | 2.30 | 2.21 | MHz |
| Deck CPU (ngspice), bench CPU, wall | | 418 s, 417 s, 376 s | 440 s, 439 s, 287 s | |

The gains figures of both runs are the gains bench's at tt (`cpt_n8` 5, `rct_n8` 8, Gp 0.508,
Gi 0.0114, 12.46 MHz), and the landing's own Kp and Ko agree with `kp_n8_mhz_per_v` (171.7) and
`ko_n8_mhz` (17.03) within 0.2 %. The ring's share does not move. The ring bias and the
proportional path grow because code 3 turns on band fingers XF1 and XF3 of vco_bias (1.16 and 1.06 ps,
8 fs before) and runs the fold, the summing diodes and XMNB and XMNC at more current (XPZ 1.72 to
2.12 ps, XND 1.69 to 2.20, XMNB and XMNC 1.14 to 1.55 each), while the DAC's tail filter resistor
falls from 1.46 to 0.48 ps with fewer units on at cell 6.66. Of the pumps' 2.90 ps, the proportional
transconductor and VDD/2 string give 2.89 (2.12 before), PROP in reset 0.17 and the held step 0.23;
the pump's own noise stays small at either tap. These per-device figures come from the two runs'
.noise files shaped at the same Gp and Gi, with no new ngspice run.

The bench's `estimate`, run again on the files of the run of 4d5435e with no new ngspice run (it
gives 8.871 ps at that run's gains), reads 11.29 ps at the trim table's design centre, Gp 0.30 and
Gi 0.016 (6.86 MHz; ring 4.14, ring bias 9.85, pumps 3.65 ps), and 11.54 ps at Gp 0.30 with today's
Gi 0.0114 (6.55 MHz), against 10.27 and 10.59 ps with the sources at the bench's own landing. When
the table is re-centred the row stays met by about 3.5 ps and the stretch row's 10 ps is missed by
about 1.3 to 1.5 ps.

The plot is the run of commit 4d5435e (jitter bench, tt):

![phase noise by source at tt](img/phase_noise_tt.png)

Bench time: the 16 s of the bench's own coarse VCO decks are gone (the gains step's curves give
the landing); the VCO operating point took 36 s (25 s before) and the pump's transient, now behind the
bias leaf, 54 s (42 s), on a machine with a load of about 5 to 6 on 8 cores. The gains step now runs
first, the FB path and then the pump beside it in the second slot, so the wall time fell.

The figures below are the shaping's move to the product's taps, with the sources still at the
bench's own landing. Runs: `signoff sim signoff/sielto.toml jitter --corner tt`
with SIELTO_JOBS=2 on an otherwise idle machine (CPU and wall from `/usr/bin/time`), before (commit 7015e3a, shaping from the fixtures
at CPT = RCT = 8) and after (commit 0b2b069). The sources are the same to the last digit in both
runs; only the shaping moved. The gains bench on commit 0b2b069 at tt prints the same `cpt_n8`,
`rct_n8`, `gp_n8`, `gi_n8` and `bw_n8_mhz`.

| Figure | Limit | Before (7015e3a) | After (0b2b069) | Unit |
|---|---|---|---|---|
| rms_ps, 10 kHz to 50 MHz | ≤ 15 (row), ≤ 10 (stretch) | 9.108 | 8.055 | ps |
| rms_ring_ps | | 3.65 | 3.19 | ps |
| rms_bias_ps | | 7.99 | 7.08 | ps |
| rms_pump_ps | | 2.40 | 2.13 | ps |
| rms_div_pfd_ps | | 0.142 | 0.165 | ps |
| Taps (CPT, RCT) | | 8, 8 (fixtures) | 5, 8 (code 3, cell 6.66) | |
| Kp, Ko | | 125.1 MHz/V, 21.95 MHz | 171.7 MHz/V, 17.03 MHz | |
| Icp/Cp, dt | | 0.492 V/ns, 18.82 ns | 0.473 V/ns, 18.80 ns | |
| Gp, Gi | | 0.384, 0.01455 | 0.508, 0.01136 | |
| Bandwidth, peaking | | 8.78 MHz, 0.63 dB | 12.46 MHz, 0.32 dB | |
| CPU, wall | | 358 s, 363 s | 417 s, 376 s | |

The estimate falls because the product's loop is wider than the fixture's, so it removes more of
the ring's and its bias's noise. That bandwidth is over the specification's 10 MHz (the gains
bench's `bw_max_mhz`, `docs/failures/gains-bandwidth-over-limit.md`). The bench's `estimate`,
run again on the files of the run of 0b2b069 with no new ngspice run (it gives 8.055 and 9.108 ps
at the two runs' gains), reads at the trim table's design centre, Gp 0.30 and Gi 0.016 (6.86 MHz), read 10.27 ps, and at
Gp 0.30 with today's Gi 0.0114 (6.55 MHz) 10.59 ps (with the sources at the product's landing:
11.29 and 11.54 ps, above).

The sections below are the history of the estimate before the shaping moved to the product's taps.

Runs: `make jitter` (`signoff sim signoff/sielto.toml jitter --corner tt`), tt, 1.8 V, 27 °C,
800 MHz landing of code 2 (the VCO behind the bias leaf). Column A: the circuit before the VCO's
retune (commit 9ae5190, 1603 s on a shared machine). Column B: after `git merge vco` (commit
aa24284, 1715 s on a shared machine). Column C: after the ring bias's noise was lowered at its
source (commit 304cf53, `signoff sim signoff/sielto.toml jitter --corner tt --out build/vco-runs/j2-tt`,
768 s); the pump's figures moved with the pump's own changes merged since column B.

| Figure | Budget or limit | A | B | C | Unit |
|---|---|---|---|---|---|
| rms_ps (RSS of the sources), 10 kHz to 50 MHz | ≤ 15 (row), target ≤ 10 | 21.7 | 16.2 | 9.62 | ps |
| rms_ring_ps | 8 | 15.0 | 4.0 | 3.93 | ps |
| rms_bias_ps (ring bias) | 4 | 15.4 | 15.5 | 8.38 | ps |
| rms_pump_ps (pumps and mid-supply) | 4 | 2.54 | 2.78 | 2.62 | ps |
| rms_div_pfd_ps | 3 | 0.11 | 0.12 | 0.13 | ps |
| l1m_dbc, free-running ring at 1 MHz | ≤ −88 | −80.0 | −89.2 | −89.4 | dBc/Hz |
| l1m_bias_dbc, ring and its bias at 1 MHz | | −75.7 | −76.6 | −81.2 | dBc/Hz |
| flicker_corner_mhz, ring | ≤ 1 | 0.57 | 2.93 | 1.69 | MHz |
| f_vco_mhz at the landing (code, cell) | | 803.8 (2, 15.2) | 801.3 (2, 14.6) | 801.5 (2, 14.6) | MHz |
| Kp, Ko | | 115.2 MHz/V, 20.4 MHz | 135.7 MHz/V, 21.9 MHz | 134.1 MHz/V, 22.0 MHz | |
| Icp/Cp, Icp, dt | | 0.392 V/ns, 204 µA, 17.1 ns | 0.392 V/ns, 204 µA, 17.1 ns | 0.443 V/ns, 205 µA, 17.2 ns | |
| Gp, Gi, bandwidth, peaking | | 0.281, 0.0148, 6.38 MHz, 1.06 dB | 0.331, 0.0160, 7.57 MHz, 0.87 dB | 0.371, 0.0159, 8.53 MHz, 0.72 dB | |
| DN, UP edge noise (per edge) | | 205, 139 | 205, 139 | 205, 146 | fs |
| Held PROP step from the overlap (per cycle) | | 141 | 167 | 175 | fs |
| Kicks' mean over DC mean, P2 / N2 / SP / SN | 1 if the kicks had settled | 0.29 / 0.67 / −3.4 / 3.8 | 3.83 / 2.12 / −0.02 / 1.82 | −0.82 / −0.44 / 1.60 / 0.60 | |

## Bench time, before the product's taps

The bench's cost is set by the ISF transient (200 steps a cycle of 800 MHz), the VCO points and the
FB path's two transients. To bring it towards 15 minutes of CPU at tt the method stays and its runs
are shortened: 40 kicks (10 a node, each in its own tenth of the cycle) in place of 80, the 20 bias
points of the cycle interpolated from them as before; KLU in the VCO and ISF transients (no .noise
there); the pump deck at nine input phases (0, ±0.05, ±0.2, ±0.4, ±0.8 ns) in place of 17; the
chain's held-UP dt at RCT = 8 alone in place of five taps; each VCO point read after 13 cycles
in place of 21 (the ring settles in 4); and the unkicked FB path run over five reference cycles,
since it repeats every cycle to 0.01 fs. CPU and wall times are on a loaded machine (about 14 runs
on 8 cores), from `/usr/bin/time` around `signoff sim signoff/sielto.toml jitter --corner tt`.

| Run | rms_ps | ring | ring bias | pumps | div., PFD | CPU | wall |
|---|---|---|---|---|---|---|---|
| CI run of 2f130f8 (80 kicks) | 9.134 | 3.84 | 7.93 | 2.39 | 0.14 | | |
| 48 kicks, pump at nine phases, dt at RCT = 8 | 9.103 | 3.63 | 8.00 | 2.40 | 0.142 | 1631 s | 2419 s |
| 40 kicks, KLU, VCO points of 13 cycles (commit 1439cf5 less its last two changes) | 9.108 | 3.65 | 7.99 | 2.40 | 0.142 | 1406 s | 2059 s |

The figure moves by 0.03 ps, the ring's share by 0.2 ps (its shape now has 10 points a node).
Of the 1406 s, by wall time the VCO points took 12 %, the ISF 35 %, the pump 18 % and the FB
path 35 %. Commit 1439cf5 adds the two last changes, the FB path's unkicked run over five cycles
and KLU in the pump deck. The whole bench was not run again after them; its `pump` and `fbpath`
steps were, alone, on the same header and netlist (commit fe4711b): Icp/Cp 0.492168 V/ns and
overlap 161.24 ps as before, DN and UP edges 227.286 and 153.655 fs (153.668 before), in 141 s
and 226 s of wall time against about 330 s and 710 s in the run above. The row's 15 minutes of
CPU are not reached on this loaded machine; about 1100 s is expected for the whole bench.

Since commit 0b2b069 the fixture's held-UP deck is gone and the gains bench's decks for ratio 8 run
in the second ngspice slot beside the bench's own steps: 69 s of ngspice CPU (coarse curves 29 s,
calibration 18 s, pump at CPT 8 15 s, landing 6 s, Icp per tap 1 s) against the fixture deck's 9 s.
On an idle machine the bench took 417 s of CPU and 376 s of wall time, against 358 s and 363 s on
commit 7015e3a.
Since commit 4d5435e the gains decks run first, in both slots, and the FB path and the pump run in
the second slot beside the VCO's operating point and the ISF (Results above).

## What the figures say

With the ring bias's devices resized (column C, `docs/failures/jitter-over-limit.md`, attempt 4)
the estimate meets the row: 9.62 ps against 15. The ring bias falls from 14.4 ps (commit 0e9cc9b)
to 8.38 ps, still over its 4 ps line: vco_bias 7.8 ps (the VCN diode 4.0, the VCP diode 2.5, the
band fingers 2.4 and 2.2, the degenerated diode 2.1, the fold 2.1 and 2.0, the code current's
mirror 1.7, the summing diodes 1.4 each and their resistors 1.4 each), dac_bias 2.4 ps (the tail
line's filter resistor 1.5, the tails about 0.4 each) and the bias leaf 1.8 ps. The DAC's fold of
VRP is gone from the list. The ring's flicker corner reads 1.69 MHz (2.93 in column B) with the
ring's devices unchanged; the cause was not isolated (the VCP and VCN lines are stiffer now, their
diodes two and four times wider). Without the fold (attempt 3,
commit a973b10) the estimate read 8.66 ps with the ring bias at 7.24 ps, but the VCO's drift at
ff_cold grew from 21 to 27 %.

What changed, by device (vco_bias, dac_bias; vco_cell only in its comments):

| Device | Before | After | Why |
|---|---|---|---|
| XMS, XMS2 (summing diode, copy) | W 40 L 1 | W 20 L 0.5, each over 1 kohm | 4.2 to 4.3 ps each in column A, mostly white; 1.4 ps each and 1.4 ps for each resistor in C |
| XPY, XPZ (fold) | pfet_01v8 | pfet_01v8_lvt | NY near 0.8 V (0.36 V before) leaves XMS2 room above its resistor |
| XND, fingers XF0..XF3 | L 1 | L 1.5, fingers twice the current | flicker as 1/L²; L 2 slowed PROP's step by about 0.9 ns |
| XMPD (VCP diode), XMPM | W 24 L 0.3, half a starver | W 48 and 96: one starver, VCN diode at four times the old current | the diodes' noise reaches the ring at a smaller gain |
| XMND (VCN diode) | W 12 L 0.3, half a starver | W 48: two starvers | 8.2 ps in column A, 4.0 in column C |
| dac_bias tail line DPF | from the diode | 150 kohm and 0.8 pF (about 350 kHz) | the DAC's fold (XM2, XM3, 4.4 ps each in column A) carries no signal |
| XM4, XRA and XRB | W 20, L 32 | W 18.9, L 30.7 | the chain's span and Kp as before |

The rest of this section reads columns A and B.

After the VCO's retune (column B) the estimate still misses the row: 16.2 ps against 15 ps. The
ring now meets its line (4.0 ps, L(1 MHz) −89.2 dBc/Hz against −88, but its flicker corner is
2.9 MHz against 1 MHz); its bias, 15.5 ps against 4 ps, is nearly all that is left
(`docs/failures/jitter-over-limit.md`). Before the retune (column A) it was 21.7 ps, with the ring
and its bias each about twice their lines. By device, in column A:

- Ring, 15.0 ps: the NMOS starver (XMNS) gives 11.8 ps of it, then the switches (3.3 to 5.7 ps
  each) and the PMOS starver (3.6 ps). White noise gives 13.6 ps and flicker 6.3 ps: the ring's
  noise is mostly its own thermal noise at its low current, not flicker, and its free-running
  L(1 MHz) of −80 dBc/Hz is 8 dB above the budget's −88.
- Ring bias, 15.4 ps: the devices after the bias leaf's RC filter, which the filter cannot reach:
  the VCN diode in vco_bias (XMND, 8.2 ps, 80 % flicker at 5 MHz), the band fingers (XF0, XF2,
  about 4 ps each), the DAC's fold of VRP in dac_bias (XM2, XM3, 4.4 ps each), the summing diodes
  (XMS, XMS2, 4.2 to 4.3 ps). The bias leaf's own devices give 2.5 ps in all.
- Pumps and mid-supply, 2.5 ps: mostly vco_bias's proportional transconductor and its VDD/2
  string; the pump's own noise gives 0.18 ps (PROP in reset) and 0.20 ps (the overlap's charge).
- Divider and PFD, 0.11 ps: 205 fs on each DN edge and 139 fs on each UP edge, through H.

The ring bias's devices and their shares are the same in both columns (vco_bias and dac_bias did
not change). What would bring the figure in, for the VCO's owner: the ring needs more current or less starver
noise for the same current (degenerated starvers, or a larger share of the ring's current in the
switches); the ring's bias needs the filter after vco_bias's mirrors rather than before them, with
the proportional current added after the filter so that Kp keeps its speed, and larger VCN and VCP
diodes and DAC fold devices for flicker.

In the CI run of commit 274bc04 (the same ring bias): 9.66 ps rms, of
which the ring 4.06, the ring's bias 8.40, the pumps 2.51, the divider and PFD 0.13 ps; L(1 MHz)
−89.4 dBc/Hz; flicker corner 1.81 MHz (1005 s).
