# Pump-mismatch bench

The bench `pumpmm` (`benches/pumpmm.py`, `make pumpmm`) gives the specification's pump offset
row: the input phase at which the proportional pump and the integral path each put no net charge
into their nodes in a reference cycle, untrimmed. signoff runs it once for each of 30 mismatch
samples at tt and judges the mean ± 3 sigma of each figure against ±150 ps (rows pump_offset and
chain_offset). The header of each run carries the kit's mismatch switch and the sample's seed, so
the deck sets no seed of its own.

## The deck

One deck holds the PFD and pump (extracted), the integral path (refcur and the 24-cell chain) and
the bias leaf, with REF and FB made and loaded as in the loop. Taps CPT = RCT = 8.

| Net | Driven by | Loads | As in |
|---|---|---|---|
| REF | the bench's pulse (40 ps edges) into sky130_fd_sc_hd__inv_2 | pfd, cp, refdiv4 | the loop and step benches |
| OUTP, OUTN | PWL pair at a quarter of the ring's rate, edges of 250 ps (10 to 90 %) | outbuf_f | the settling run's clock |
| CKF | outbuf_f | flops 0 and 1 of the divider, 10 fF of wire | the settling run |
| D | PWL, changes while CKF is low, 2.5 ns before the edge it sets up | flop 0 | the settling run's count |
| FB | the divider's flop 0 (tspc_dff) | flop 1's D, the start-up gate (o21a_1), pfd, cp, refdiv4, 10 fF of wire | the settling run, and sielto |
| VBN | the bias leaf, EN high | pump and refcur | sielto |

No ideal source drives FB or VBN. The deck includes only the three kit cells it uses (inv_2,
dfxbp_1, o21a_1), because expanding the whole library costs about a minute. The bench fails
before simulating when one of the seven leaves it instantiates (bias, pfd, cp, refcur, stcell,
outbuf, tspc_dff) is missing from signoff's netlist of the bench.

The sequence is:

1. INIT presets the chain with cells 0 to 10 passed and is released at 3 ns. INIT also sets the
   divider's flops, so FB starts high, as in the product.
2. One clock edge at 4 ns clears FB. The clock is then held high until 2.5 ns before the first measured edge,
   because tspc_dff leaves QB floating only while its clock is low.
3. FUP holds UP from 5 to 29.7 ns (1.3 nominal dt) with REF and FB low, so that the chain hands
   over once and the active pair settles inside its window, as at lock.
4. Three groups of three reference cycles follow at dT = 0, −50 and −100 ps (FB's rising edge less
   REF's, at VDD/2; positive when REF leads). The first cycle of each group settles and the other
   two are read. The deck runs 125 ns.

FB's edge is aimed at REF's plus dT through the delays of the nominal sample at tt (REF 134 ps
after the pulse, FB 530 ps after OUTP's fall). The bench then measures both edges in every cycle
and uses the measured dT. It fails when a cycle lacks an edge or an edge misses its aim by more
than 40 ps, five sigma of its mismatch. The deck runs with KLU, a longest step of 200 ps and trtol 1.

## Figures

| Figure | Definition |
|---|---|
| `cp_offset_ps` | the dT at which PROP's step per cycle is zero, where PROP's step is PROP 4.5 ns after REF's rise less PROP 0.1 ns before the earlier edge, averaged over the two read cycles; interpolated between the two groups that bracket zero nearest dT = 0, or with no bracket the root of a line through the three groups |
| `chain_offset_ps` | the same for the active pair's summed B (the two cells that moved most during FUP), its change over the two read cycles |
| `cp_gain_mv_per_ps`, `chain_gain_uv_per_ps` | slopes of those lines, per cycle |
| `dt_p0_ps`, `dt_m50_ps`, `dt_m100_ps` | measured dT of each group |
| `cp_step_*_mv`, `chain_step_*_mv` | the steps per cycle of each group |
| `fb_aim_error_max_ps` | the largest measured dT less its aim |
| `ref_delay_ps`, `fb_delay_ps` | REF's rise after the pulse's fall, FB's rise after OUTP's fall, means |
| `chain_pair_lo`, `chain_pair_hi` | the active pair's cells |

## Why FB leads at rest

The divider's flop drives FB with a slow edge. In the nominal sample FB rises in 616 ps and falls
in 337 ps (10 to 90 %), as in the loop's transistor run (613 and 338 ps at tt), while REF rises
in 299 ps. The drawn PFD's later output then comes out narrow, and when FB is the later edge DN
is a runt that does not reach the rail. At dT = 0 UP is about 130 ps wider than DN, and the widths
only cross with FB leading by about 60 ps. Both offsets therefore sit where FB leads by 40 to
60 ps, as the loop does at rest (−51.9 ps in its transistor run at tt).

Widths of UP and DN at VDD/2 and PROP's step per cycle in the nominal sample at tt, two cycles at
each dT, bench of commit 58c792e with nine groups of two cycles and UP and DN saved (a working copy
of the deck, not committed):

| dT, measured | UP width | DN width, peak | PROP step |
|---|---|---|---|
| +49.3 ps | 287, 288 ps | 50, 59 ps, 1.12 to 1.19 V | +109.0 mV |
| +22.6 ps | 258 ps | 73 ps, 1.35 V | +94.5 mV |
| −1.9 ps | 231, 230 ps | 110, 94 ps, 1.71 and 1.58 V | +27.4, +63.2 mV |
| −26.4 ps | 198 ps | 119 ps | +26.1 mV |
| −53.3 ps | 166 ps | 148, 149 ps | −14.6 mV |
| −78.5 ps | 140 ps | 182 ps | −59.1 mV |
| −103.1 ps | 124 ps | 216 ps | −93.3 mV |
| −130.0 ps | 113, 115 ps | 246 ps | −108.1 mV |
| −155.9 ps | 109 ps | 275 ps | −119.1 mV |

Near dT = 0 the runt changes from one cycle to the next, so each group reads two cycles. At a
50 ps longest step with ngspice's default trtol the later pulse alternated much more (UP 143 and
87 ps at −100 ps), with a pattern of two and four cycles that went away when refdiv4 was replaced
by 5 fF on REF and FB; at trtol 1 only the runt near dT = 0 is left of it.

## Step size

The marginal later pulse makes the offsets sensitive to the time step. The nominal sample at tt,
groups as above:

Runs: the working trees of commits 5dba258 and a36b9e5 (the same deck) with the step and trtol set in a working copy of the
deck (not committed); ngspice's default trtol is 7. Rejected time points are counted.

| Longest step, trtol | cp_offset_ps | chain_offset_ps | Time points |
|---|---|---|---|
| 10 ps, 7 | −41.7 | −57.5 | 12986 |
| 20 ps, 7 | −41.8 | −58.4 | 6702 |
| 30 ps, 7 | −44.2 | −58.3 | 4730 |
| 50 ps, 7 | −49.9 | −65.3 | 3240 |
| 100 ps, 7 | −44.4 | −58.6 | 2196 |
| 50 ps, 2 | −44.8 | −59.6 | 3857 |
| 50 ps, 1 | −44.0 | −59.1 | 4588 |
| 100 ps, 1 | −43.9 | −58.8 | 3909 |
| **200 ps, 1 (the bench)** | −44.0 | −59.2 | 3501 |

At 100 ps and trtol 7 FB's edges came 14 ps off their aim, and the figures' nearness to the 10 ps
step there is luck. With trtol 1 the truncation error sets the steps on the edges, and the longest
step only sets them in the quiet part of each cycle: 200 ps reads within 0.1 ps of 50 ps. The old
deck (FB from inv_2, 95 ns, 50 ps and trtol 7) took 2124 time points; run beside it, the bench's
nominal sample at 50 ps and trtol 1 took 67 s of ngspice CPU against its 31 s.

## Results

Run: `signoff sim CONFIG pumpmm --corner tt -j 2` on commit 58c792e, 30 mismatch samples, PFD and
pump extracted, the other leaves from their schematics. CONFIG was a copy of `signoff/sielto.toml`
with bias, outbuf and tspc_dff added to the bench's cell list, which still names only the four
leaves of the old deck. The run took 12 minutes, two samples at a time on a lightly loaded machine.
The "before" column is the CI run of commit f0ea11b, FB from inv_2 and VBN from an ideal 10 uA
(`docs/failures/pumpmm-fb-from-kit-inverter.md`).

| Row (figure) | Limit | Before, mean ± 3 sigma | Mean | Sigma | Mean ± 3 sigma |
|---|---|---|---|---|---|
| pump_offset (`cp_offset_ps`) | ±150 ps | −26.7 to 47.0 ps | −44.9 ps | 9.5 ps | −73.6 to −16.3 ps |
| chain_offset (`chain_offset_ps`) | ±150 ps | −37.8 to 30.6 ps | −60.4 ps | 10.2 ps | −91.1 to −29.7 ps |

Both rows are met. The chain's mean, −60.4 ps, is the one to set beside the loop's static phase,
since the integral path sets where the loop rests: the transistor run of CI's loop bench reads
−51.9 ps at tt and its settling run −39.2 ps (CI run of f0ea11b). The two offsets correlate
(0.74 over the samples), because the PFD's later pulse is common to both paths. The same 30
samples at a 50 ps longest step (commit 5dba258) read −73.7 to −16.6 ps and −91.3 to −29.8 ps.

| Figure over the 30 samples | Least | Greatest | Sigma |
|---|---|---|---|
| `cp_gain_mv_per_ps` | 1.33 | 1.84 | 0.14 |
| `chain_gain_uv_per_ps` | −240 | −150 | 20 |
| `fb_aim_error_max_ps` | −21.1 | 9.7 | 8.2 |
| `ref_delay_ps` | 128.6 | 139.6 | 2.5 |
| `fb_delay_ps` | 511.2 | 536.2 | 6.1 |
| ngspice CPU a sample | 41 s | 59 s | |

The aim's mismatch (about 8 ps) sets the aim tolerance at 40 ps, five sigma (commit a36b9e5); at
25 ps a run of 300 samples would have had about one chance in three of losing a sample. The
samples' ngspice CPU was 1458 s in all. The CI run of f0ea11b took 2423 s for the old deck on a
loaded machine, so the two are not comparable; run side by side, the old deck's nominal sample
took 31 s and the bench's at 50 ps 67 s, and the 200 ps step takes about 24 % fewer time points.
