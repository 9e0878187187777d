# Sielto: blocks, ports and conventions of the first cut


This page fixes the ports and conventions that every block shares, so that each fits its
neighbours. Where a port differs from the first block table, the reason is given.

## Conventions
- Supplies: `VDDA` (ring, bias, pumps, chain), `VDDD` (PFD, divider, flops, buffers), `VSS`. Both
  supplies sit at the corner's vdd. Supply ports come last, in the order VDDA VDDD VSS (a cell
  lists only those it uses).
- Logic levels are full swing on the cell's own supply; buses are split into bits, LSB first:
  `CPT0 CPT1 CPT2 CPT3`.
- Position: the number of ones in A<23:0>. Cell k's storage node B rests on the rail VHI (A=0) and
  sits on the rail VLO when passed (A=1); VLO and VHI are 0.22 and 0.78 of VDD (table below). UP
  lowers B and raises the frequency. INIT with PRE<k>=1 puts cell k on VLO, with PRE<k>=0 on VHI.
- Bias lines are gate voltages of unit devices, 10 uA each at tt 27 C:
  - `VBN`: nfet_01v8 W=2 L=2, `VBP`: pfet_01v8 W=4 L=2 (pumps and chain; flat-TC, so the loop
    gains do not drift with temperature: second review, case 1);
  - `VRN`: nfet_01v8 W=2 L=2, `VRP`: pfet_01v8 W=4 L=2 (ring, RC-filtered below 200 kHz; mostly
    Vgs/R, so it falls with heat as the ring's thresholds do; the filter resistors are shorted for
    about 1 us after EN or the supply rises, so the ring has its current at start-up).
    A replica of the ring's switch pair over a res_high_po was tried in place of the Vgs/R
    share on commit dacb377. At ff_cold it drifted more (29.2 % against 21.0 % at code 3), so it
    was not kept (failure note on the replica bias).
  A consumer mirrors with devices of the same W/L (or m of them), never another L.
- Leaves carry their estimated wire loads as plain capacitors until drawn (about 1 fF per gate
  input or short net, 5 fF per net that crosses the block).

## Ports (first cut)
| Block | Kind | Ports |
|---|---|---|
| bias | leaf | EN VBN VBP VRN VRP VDDA VSS (start-up timer inside: no port) |
| pfd | leaf | REF FB INIT HOLD FUP LOCK UP UPB DN DNB VDDD VSS (LOCK high: the slip flop may stop DN) |
| cp | leaf | UP UPB DN DNB REF FB VBN CPT0 CPT1 CPT2 CPT3 PROP VDDA VSS |
| refcur | leaf | UP DN VBN RCT0 RCT1 RCT2 RCT3 LE LO VLO VHI VDDA VSS |
| stcell | leaf | L LEFT RIGHT INIT PRE VLO VHI A B VDDA VSS |
| chain | SPICE | LE LO VLO VHI INIT PRE0..PRE23 B0..B23 A0..A23 VDDA VSS |
| intpath | SPICE | UP UPB DN DNB VBN RCT0..RCT3 INIT PRE0..PRE23 B0..B23 A0..A23 VDDA VSS (refcur and chain; fixed; UPB and DNB not used inside) |
| dac_bias | leaf | VRP ID0..ID23 VDDA VSS (the 24 unit currents, growing along the chain) |
| dac_unit | leaf | B ID VMID IOUT VDDA VSS |
| vco_bias | leaf | PROP BAND0 BAND1 VRN VRP IDAC VMID VCN VCP VDDA VSS |
| vco_cell | leaf | INP INN VCN VCP STOP OUTP OUTN VDDA VSS (STOP high: OUTP high, OUTN low) |
| vco | SPICE | B0..B23 PROP BAND0 BAND1 VRN VRP INIT OUTP OUTN VDDA VSS (INIT high: the ring stopped) |
| outbuf | leaf | INP INN Y VDDD VSS |
| tspc_dff | leaf | D CLK R Q QB VDDD VSS (R high with CLK low: QB low, Q high) |
| divider | SPICE | CLK RATIO0 RATIO1 RATIO2 INIT FB VDDD VSS (INIT high: Q0..Q3 = 1111) |
| refdiv4 | SPICE | REF FB CLK_CTRL CLK_WD VDDD VSS |
| sielto | SPICE | the whole loop (spice/sielto.spice); LOCK after FUP, from the logic's LOCK output to the pfd |

INIT reaches the ring and the divider as well as the PFD and the chain (design review R18): while
it is high, the first ring stage's stop pair holds P2 high and N2 low, so the ring rests with OUTP
high, OUTN low and the divider's clock low, and the divider's flops are cleared to 1111 (FB high).
Each flop's reset is one minimum NMOS on QB, the only node that a low clock leaves floating. The
fall of INIT starts the ring from that state. Every ring stage carries the stop pair (equal
loading); stages 2 to 5 tie STOP to VSS. A sequencer that holds INIT high during the preset thus
holds the VCO in reset, and the loop's operating point has one defined solution.

Why the DAC has two leaves: a unit's size follows its position (units grow by 2^(1/24) a cell so
that every cell moves the frequency by the same share). xschem writes no parameters on a leaf's
.subckt line, so the 24 sizes live in one leaf, `dac_bias`, as 24 mirror outputs, and `dac_unit`
is the same steering pair at every position. vco_bias gives the DAC's steering reference `VMID`.

## Integral path (refcur, stcell, chain, intpath)
The chain follows UP and DN themselves, reset overlap included, as the thesis's FAST and SLOW do.
The fast steering is done once, in refcur. The active pair is always one even and one odd cell, so
refcur holds four currents, a sink (VBF) and a source (VBS) for the even line LE and for the odd
line LO, and steers each between its line and the return rail VM with a pair of long low-Vt
switches. UPX and UPXB swing from 0 to VH and drive the sinks' pairs, DNX and DNXB swing from VL to
VDD and drive the sources' pairs; each is about 10 fF. They are made by transmission gates from VH
and VL that UP and DN turn on themselves, with local complements (UPL, DNL, DNLL) rather than the
PFD's UPB and DNB, which are runts on the later pulse; the DN side runs one inverter behind as the
mirror of the UP side. VH and VL come from low-Vt diodes of the switch's size at the current's
density, so that each sink's drain sits about 0.16 V above VSS and each source's about 0.3 V below
VDD whichever way it is steered.

Each cell links B to its parity's line through a transmission gate that changes only at a
handover (EN = LEFT and not RIGHT); nothing in a non-active cell moves on an UP or DN edge. The
links break before they make: the leaving cell unlinks when the middle cell's B crosses 0.903 V and
the arriving one links at 0.892 V (tt). A line is about 24 fF (21 fF in the chain, measured with
every link open), so the arriving cell would give the line 24 fC, 0.075 of a cell, at each
handover; a capacitor Cc of 12 fF from B to LS (LEFT at the link's threshold) and another to RS
(RIGHT at the link's threshold) returns it, since Cc VDD = C_line (VHI - VLO). The same LS and RS
switch the holds, so a cell is kicked, linked and released, or unlinked and held, in one edge, and
a stop that leaves A half-way never leaves a cell floating.

Passed cells are held on VLO and resting cells on VHI by long-channel switches that are off with
0.4 V of reverse gate drive, and the preset puts cells on the same rails. INIT opens every hold
through a series switch, so a preset meets no hold whatever pattern the chain held before, and it
switches a divider of a fifth of the rails' resistance across VLO and VHI, because a preset moves
up to 24 cells' charge through them. Dummy switches on each rail, driven by the opposite edge, take
back the series switches' channel charge when INIT falls. From a full chain to cell 2 the preset
settles in 28 / 35 / 21 ns at tt / ss_hot / ff_cold (preset bench on commit 2fc4918). The two
active cells move together, 0.5 V apart: the lower from VDD/2 to VLO, the upper from VHI to VDD/2,
so both stay inside their currents' window. A handover comes when the upper crosses VDD/2 (the A
inverter's threshold, 0.897 V at tt), when the lower has just reached VLO. Straight after a preset
the pair is 1 V apart (one cell on each rail), and the first half cell takes the lower cell under
VLO until the first handover. C_s is 220 fF; with Cc, the link and the line the storage node is
about 290 fF, for dt near 18 ns at RCT 8.

| Rail | Level | Made by | Load |
|---|---|---|---|
| VLO | 0.40 / 0.38 / 0.42 V at tt / ss_hot / ff_cold (refcur's operating point, commit b7ce6cb) | res_high_po divider, 1 pF; a fifth of it switched in under INIT | passed cells' holds and presets |
| VHI | 1.40 / 1.33 / 1.47 V at tt / ss_hot / ff_cold | the same dividers, 1 pF | resting cells' holds and presets |
| VM | 0.5 VDD | 30 kOhm divider, 2 pF | the four currents while not steered to a line (net 0 when idle) |
| VH, VL | 0.876 V and 0.927 V at tt (development deck) | low-Vt switch-size diodes at 20 uA, then followers, 2 pF each | the four steering gates' drivers |

The DAC reads B, which now spans VLO to VHI (the chain bench prints b_passed_v and b_resting_v).
The cell current is 10 uA times R_a(k)/R_tap(k) for the tap k = RCT, both res_high_po; an amplifier
holds the two resistor heads equal so that the switches' resistances are folded into the segments.

## PFD
Two static set-on-rising-edge flops (reset-dominant NAND latches) and an AOI211 reset: RSTB falls
when QU and QD are both high, or on INIT or HOLD. The reset needs no delay line: the AOI's series
pull-downs and the latches' reset pull-ups set the overlap. The AOI has two series stacks in
parallel, QU on top in one and QD in the other, so that UP and DN see the same gate. Since the PFD
is drawn, its sizes are set on the extracted netlist, whose wires (about 15 fF on QU and QD, 31 fF
on RSTB) add a third to the loop's delay (`docs/layout_pfd.md`). INIT or HOLD holds both flops cleared; FUP forces UP high and DN
low at the output gates. UP and DN leave through three inverters, UPB and DNB through an inverter,
a pass gate and an inverter, so that each pair crosses at the same time.

A slip flop stops DN when REF is missing while locked (design review R13). It is a static
master-slave flop clocked by FB's rising edge, whose D is QD delayed by two inverters (SD): in
lock QD rises only after FB's edge and is reset by REF's, so the flop samples 0; a second FB edge
with QD still high means that no REF edge came in between, and SLIP rises. SLIP enters DN's output
gate through DKB = NOR(FUP, SLIP), the counterpart of UP's XB = NOR(INIT, HOLD), so the UP and DN
gates stay alike and DN's timing path from QD is unchanged. SLIP is held clear while QD is low
(REF's reset, INIT or HOLD clear it) and while LOCK is low, so acquisition, band search and
calibration see the PFD as before. The flop loads FB and QD with one minimum inverter each; REF
and QU carry the same dummies, and the latch Q pull-downs are 1.6 um (were 1.5) so that the reset
overlap stays where it was (before the drawn sizes). The logic's LOCK (`sielto_logic`, LOCK = lock and not REFLOST) drives
LOCK; HOLD and LOCK change together when the watchdog fires, and HOLD's reset clears the flops.
Every deck below the whole loop ties LOCK low (the logic is not simulated there).

## Charge pump (cp)
The actively damped proportional pump of the thesis (section on the charge pump with active
damping). UP sources Icp into PROP and DN sinks Icp; both sources run always and are steered to
PROP or to a dummy node DM, which its own diode pair holds at VDD/2, so that no triode kick reaches
the mirror gates and no drain charge is dumped. When REF and FB are both low, a class-AB follower
pair (FN pulls up, FP pulls down) returns PROP to VDD/2: their gates sit one replica Vgs above and
below VM, a quiet 2 uA diode pair, so they carry 47 to 82 uA at rest and milliamperes while PROP is
away; their drains are switched to the rails only while RS = NOR(REF, FB) is high, so they draw
nothing and leave PROP free while REF or FB is high.

Icp = 20 x I2, with I2 = 10 uA (the VBN unit) x R1/R2: P1 and P2 are equal pfets at equal current
at the middle tap, so their source drops match and the ratio of two res_high_po strings sets I2.
CPT<3:0> = k adds k x 5.5 % of R1c to R1 and takes k x 5.5 % of R2c from R2, so that
I2 ~ (1 + a(k - 7.5))/(1 - a(k - 7.5)): 3.78 / 3.67 / 3.82 : 1 over 16 codes, steps 8.4 to 10.6 /
8.7 to 9.5 / 8.0 to 11.1 % at tt / ss_hot / ff_cold (the blocks bench, make figures on commit
b95bd43; the top steps shrink at 125 C as Vsg(P2) grows with I2). Cp = 0.5 pF in all: a 0.27 pF
MIM, the followers' gate and drain capacitance (about 0.17 pF) and PROP's drawn wiring (about
50 fF; the MIM was shrunk from 0.33 pF for it), so that Icp/Cp = 0.4 V/ns. Icp/Cp is set by one
resistor ratio and the MIM: one corner factor. The drawn pump is in `docs/layout_cp.md`.

### PFD results

The pump group of the blocks bench, `SIELTO_GROUPS=pump SIELTO_JOBS=2 signoff sim
signoff/sielto.toml blocks --corner C --out build/pfd-runs/NAME`, before (commit 58675f1, runs
base-C) and after (commit d044268, runs fin-C; SIELTO_JOBS=1 at ss_hot and ff_cold). Deck
`pfd_refstop`: REF held low for four cycles while FB runs at 100 MHz, one PFD with LOCK high and
one with LOCK low, then REF back with FB 0.5 ns ahead. The slip flop adds about 5 uW (it toggles
with FB); the other pump figures move by less than 0.6 ps or 0.6 mV.

The chain group at tt (`SIELTO_GROUPS=chain SIELTO_JOBS=2`, commit c735a48 against 58675f1, runs
chain-tt and chainbase-tt) moves more: pfd_overlap_ps 161.6 to 179.7, dt_tap_max_ns 31.8 to 29.6,
the offset stops +5.9..+48.4 to -25.2..+37.8 ps, dt_train_ratio_max 0.87 to 1000 (no value at
position 6). The chain decks step at up to 0.5 ns. Their offset deck run by hand at a 20 ps
largest step (160 ns, the first dT = 0 cycles) gives UP 167.8 and 167.3 ps and DN 173.1 and 174.1
ps before and after, so the overlap's move is the coarse step's. In the held-UP deck REF and FB
stay still and FUP holds UP, so the PFD is static there and dt_tap_max_ns's move is numerical too;
the other chain figures were not rerun at a finer step, and ss_hot and ff_cold were not run.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| reset overlap, ps | 176.0 | 176.5 | 214.5 | 214.6 | 136.1 | 136.2 |
| systematic offset, ps | 20.0 | 20.0 | 23.6 | 23.8 | 20.5 | 21.0 |
| PROP gain, V/ns | 0.443 | 0.446 | 0.425 | 0.427 | 0.482 | 0.483 |
| PROP linearity error, % | 10.4 | 10.6 | 13.1 | 13.3 | 10.3 | 10.3 |
| PROP step at dT = 0, mV | -16.6 | -16.8 | -21.4 | -21.8 | -18.9 | -19.4 |
| PROP reset error at 5 ns, mV | 1.43 | 1.44 | 1.06 | 1.06 | 2.27 | 2.27 |
| PFD power, uW | 99.9 | 105.3 | 92.6 | 97.4 | 107.3 | 113.1 |
| DN after REF stops, LOCK high (dn_refstop_ns), ns | — | 10.16 | — | 10.21 | — | 10.12 |
| DN's largest level after, LOCK high, V | — | 7.1e-07 | — | 6.2e-06 | — | 8.7e-07 |
| DN after REF stops, LOCK low (dn_refstop_unlocked_ns), ns | — | 40.19 | — | 40.23 | — | 40.15 |
| DN width 0.5 ns ahead after REF's return, LOCK high / low, ps | — | 687 / 687 | — | 732 / 732 | — | 646 / 646 |

## Integral path: results
The chain group of the blocks bench, `SIELTO_GROUPS=chain SIELTO_JOBS=3 signoff sim
signoff/sielto.toml blocks --corner C` on commit ef25773 (runs a4g_tt, a4g_ss_hot, a4g_ff_cold,
about 200 s each), before the interleaved trains (rules of today's figures: Chain figures, below). A ratio of
"none" means a width moved the chain the wrong way once the dT = 0 rate was taken off. The
previous design's figures (commit 8717240) are in the note on steering-gate runts.

| Figure | Target | tt | ss_hot | ff_cold | Met |
|---|---|---|---|---|---|
| dead_zone_ps | <= 20 ps | 500 | 500 | 500 | no |
| dt_train_ratio_min | 0.85 to 1.15 | 0.244 | 0.203 | 0.233 | no |
| dt_train_ratio_max | 0.85 to 1.15 | 0.865 | 0.833 | none | no |
| dt_train_ratio_min_p1 | 0.85 to 1.15 | 0.363 | 0.253 | 0.509 | no |
| dt_train_ratio_max_p1 | 0.85 to 1.15 | 0.852 | 0.824 | 0.922 | no |
| dt_train_ratio_min_p6 | 0.85 to 1.15 | 0.244 | 0.203 | 0.233 | no |
| dt_train_ratio_max_p6 | 0.85 to 1.15 | 0.865 | 0.833 | none | no |
| dt_train_ratio_min_p12 | 0.85 to 1.15 | 0.338 | 0.257 | 0.265 | no |
| dt_train_ratio_max_p12 | 0.85 to 1.15 | 0.865 | 0.824 | none | no |
| dt_train_ratio_min_p18 | 0.85 to 1.15 | 0.352 | 0.229 | 0.369 | no |
| dt_train_ratio_max_p18 | 0.85 to 1.15 | 0.846 | 0.828 | 0.979 | no |
| dt_train_ratio_min_p23 | 0.85 to 1.15 | 0.340 | 0.213 | 0.367 | no |
| dt_train_ratio_max_p23 | 0.85 to 1.15 | 0.846 | 0.830 | 0.990 | no |
| inj_mv_per_cycle | <= 0.5 mV | 2.64 | 4.77 | 5.02 | no |
| chain_offset_min_ps | >= -50 ps | 5.9 | 45.8 | -65.0 | no (ff_cold) |
| chain_offset_max_ps | <= 50 ps | 48.4 | 97.8 | -17.0 | no (ss_hot) |
| pfd_overlap_ps | 80 to 200 ps | 162 | 195 | 123 | yes |
| vbf_kick_mv | no kick | 5.06 | 9.56 | 3.63 |  |
| vbs_kick_mv | no kick | 2.64 | 3.13 | 3.43 |  |
| dt_ns | about 18 ns | 18.27 | 19.42 | 16.59 |  |
| dt_dn_ns | equal to dt_ns | 18.40 | 21.11 | 15.95 |  |
| dt_rct0_ns |  | 10.35 | 11.45 | 9.10 |  |
| dt_rct15_ns |  | 31.78 | 33.74 | 27.65 |  |
| b_passed_v | near 0.4 V | 0.384 | 0.365 | 0.405 |  |
| b_resting_v | near VDD - 0.4 V | 1.403 | 1.334 | 1.472 |  |
| i_chain_ua |  | 197 | 187 | 217 |  |
| tap range, dt_rct15/dt_rct0 | >= 3 | 3.07 | 2.95 | 3.04 | no (ss_hot) |

The same chain in the CI run of commit 274bc04 (with the PFD's slip flop, whose extra load moved
the PFD's pulses in this fixture): dead_zone_ps 500 / 500 / 500; dt_train_ratio 0.202–1000 /
0.265–0.880 / 0.225–0.961 (1000: a width that moved the chain the wrong way or not at all,
position 6 at tt); inj_mv_per_cycle 2.58 / 6.28 / 4.08; chain offset −25.2..+37.8 / +41.7..+128.9 /
−53.0..−7.3 ps; dt_ns and dt_dn_ns 18.49 and 18.38 / 19.40 and 21.12 / 16.74 and 15.91; tap range
2.87 / 2.69 / 3.05; pfd_overlap_ps 180 / 224 / 119 at tt / ss_hot / ff_cold.

Met: held UP and DN equal at tt (18.27 and 18.40 ns), the chain offset at tt, and the tap range at
tt and ff_cold. Not met: the dead zone and the pulse-train dt, now set by the PFD's pulses (at tt
the net pulse is w + 25 ps: note on steering-gate runts, attempt 7) and by a slope of about 1.09 of
the held rate; the pair's drift and the offset at ss_hot and ff_cold, where the UP and DN sides
balanced at tt part by 46 to 98 and -65 to -17 ps a cycle. The held-UP dt and the RCT table are
the trim table's inputs; the trim table was not regenerated on this design.

### Chain figures
Fixture of every chain deck (`benches/meas_chain.py`): an ideal 10 µA into a unit VBN diode; REF
and FB from pulse sources, each through a kit inv_2, into the pfd; 20 fF on UP, UPB, DN and DNB
for the pump's gates; intpath preset by INIT for 20 ns (and by `.ic`). A deck for position x
presets floor(x − 0.6) cells and holds FUP for (x − preset + 0.5) nominal dt (the count moves at
half rate until the preset's first handover). Position is the sum over cells of
(VHI − B)/(VHI − VLO), each clipped to 0..1, read 1 ns before a group's first REF edge.

| Figure | Bench | Rule |
|---|---|---|
| `dt_rctK_ns`, `dt_ns`, `dt_tap_min_ns`, `dt_tap_max_ns` | blocks | held UP from cell 1 with RCT stepped 0, 4, 8, 12, 15 (3.6 dt each): mean time between successive A crossings of VDD/2 in each segment, the first interval after the preset left out; `dt_ns` at RCT 8 |
| `dt_dn_ns`, `i_chain_ua` | blocks | DN held from cell 20 (REF stopped, one FB edge), the same rule; supply current before the edge |
| `chain_gain_wW` | blocks | position 12.0, after 12 cycles of dT = 0 for VM: for each width W (5 to 1000 ps) groups of n cycles with REF leading by W (+), FB leading (−), −, + (n = 4 up to 20 ps, 2 up to 200 ps, 1 above), each followed by one dT = 0 cycle counted in it (its own slow tail; the dT = 0 rate taken off); odd response = (rate in + groups − rate in − groups)/2 in cells a cycle, times held-UP dt, over W: 1.0 = as held UP |
| `chain_odd_step_ps` | blocks | the odd response in ps of UP time a cycle, least-squares line through W = 20 to 200 ps, at W = 0; design target ≤ 20 ps. `chain_odd_slope` is that line's slope |
| `chain_gain_position`, `chain_vm_settle_mv` | blocks | position when the trains start; VM's distance then from its value before FUP |
| `train_gain_pW`, `train_gain_mW` | blocks | the + (−) groups' rate less the dT = 0 rate (mean of two 4-cycle groups around the trains), over W/dt_ns (W/dt_dn_ns): the model's ramp reads them |
| `inj_mv_per_cycle` | blocks | largest \|rate\| of the two dT = 0 groups times VHI − VLO |
| `dead_zone_ps` | blocks | smallest width from which every width, both signs, has `train_gain` within 0.5 to 1.5; 1e4 when none |
| `pfd_overlap_ps`, `b_passed_v`, `b_resting_v`, `dv_cell_p12_v` | blocks | UP's width in the dT = 0 groups; VLO and VHI at the trains' start; their difference |
| `chain_gain_wW_pP`, `chain_odd_step_ps_pP`, `chain_gain_min`, `chain_gain_max` | review | the same trains at positions 1.3, 6.3, 12.3, 18.3, 23.3 with W = 20, 200, 1000 ps (the odd step from the 20 and 200 ps points); extremes over positions and widths |
| `chain_offset_min_ps`, `chain_offset_max_ps`, `inj_stop_mv_per_cycle` | review | from position 12.3, 18 stops of 2 cycles at dT = 0, each followed by one cycle with REF (9) or FB (9) leading by dt/8: −(cells a cycle) × dt at each stop, extremes |
| `vbf_kick_mv`, `vbs_kick_mv` | review | largest peak-to-peak of VBF and VBS within one dT = 0 cycle of those stops |

