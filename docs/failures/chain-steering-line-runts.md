# Chain: the steering gates do not follow overlap-wide pulses (open)

- Symptom: with the chain following UP and DN, pulses of the overlap's width (150 to 170 ps at
  VDD/2) reach the cells' steering gates late and as runts. At tt the into-C_s gate G1 of an active
  cell is high for 57 ps while the dummy's gate G2 is low for 220 ps, so the sink's drain XN falls
  from 0.18 to 0.06 V in every cycle; the DN pair's into-C_s gate G3 does not cross its middle level
  at all in a dT = 0 cycle. The chain then answers +-50 ps with a fraction of the expected charge and
  with a different fraction each way (development deck `dbg`: position 12, two cycles each of dT = 0,
  +-50 ps and +-200 ps, tt; the chain bench's figures are in the chain table of docs/blocks.md).
- Cause: each line (about 60 fF: 24 transmission gates' junctions, two switch gates, wire) swings
  between a rail and a low-swing level with little gate drive, and reaches the switch gate through
  the cell's transmission gate; the UPXB and DNXB lines start from the PFD's UPB and DNB, whose low
  pulses are narrower than UP's and DN's (PFD note on output runts).
- Attempts:
  1. Second-stage drivers W = 6 um, switches W = 2 um, L = 0.5 um: UPX reached 0.48 V in a
     170 ps pulse; an UP lead of 10 to 100 ps moved the chain by under 5 % of the held rate while
     DN leads moved it by 0.5 to 1.5 times (chain bench `chain_train_p12`, tt).
  2. Drivers four times wider, 2 pF on VH and VL, switches W = 1 um, L = 0.3 um, transmission gates
     W = 1 to 1.5 um: the lines toggled, but VL wandered from 0.40 to 0.53 V and XP rose to 1.73 V,
     since the lines' charge each cycle (about 20 uA on average) matched the 20 uA of VL's diode
     (`dbg`, tt).
  3. VH and VL from source followers over low-Vt replica diodes, low-Vt switches: the rails hold
     (VL 0.93 to 0.95 V, XP 1.50 V between edges), but G3 still stays above its middle level in a
     dT = 0 cycle (`dbg`, tt).
  4. The proposed redesign, first cut (commit 8f1a176 before its fixes): refcur holds the four
     currents (sink and source for the even and the odd line) and steers each between its parity
     line (LE, LO) and VM; each cell links B to its line through a transmission gate on EN. The
     links of the leaving and the arriving cell were both on for part of each handover, so the two
     C_s (at VLO and VHI) shared charge through the line: the pair came out 0.32 V apart instead of
     0.5 V, and the second-stage inverters on the VH and VL rails kicked UPX to -0.2 V and DNXB to
     2.2 V, so the far switch hardly turned on: chain offset -1745 to +299 ps, drift 112 mV a cycle
     (chain group at tt, run a4_tt).
  5. Break before make (the RIGHT inverter's threshold low, the NAND's LEFT input high: the leaving
     cell unlinks at B = 0.903 V, the arriving one links at 0.892 V, tt), and a capacitor Cc from B
     to LEFT and to RIGHT to return the line's charge. The line is 21 fF in the chain (measured with
     every link open) and about 3 fF in refcur, so without Cc the arriving cell gives 24 fC, 0.075 of
     a cell, at each handover. With Cc on LEFT and RIGHT the leaving cell took the kick while its
     hold was half on: when a stop left B of the middle cell at 0.94 V, A stayed at 0.75 V, and the
     kicked cell stayed 0.09 V off its rail (0.14 cell) for the whole stop (development deck `o1`,
     tt). The extra capacitance also made dt 12 ns at RCT 0, too long for the held deck's first
     segment (chain group at tt, runs a4b_tt and a4c_tt: no figures).
  6. LS and RS, buffers of LEFT and RIGHT at the link's own thresholds, drive Cc (12 fF each) and
     the holds (W = 4 and 2 um, L = 0.5 um), so that a cell is kicked and held at the instant it is
     linked or unlinked, and a stop with A half-way leaves no cell floating; C_s 220 fF so that
     C_s, Cc, the link and the line give dt 18.5 ns at RCT 8. Chain offset -14 to +39 ps, held DN
     and UP equal (18.4 and 18.5 ns), but drift 2.1 mV a cycle, dead zone 500 ps and gains of 4 to 9
     at 5 to 20 ps (chain group at tt, run a4e_tt).
  7. The four steering gates driven by transmission gates from VH and VL that UP and DN turn on
     themselves, with local complements (the PFD's UPB and DNB are runts on the later pulse: DNB
     fell only to 0.44 V when DN came 50 ps after UP), so no inverter edge kicks a gate past its
     rail; the DN side runs one inverter later as UP's mirror; sizes set for no net charge at
     dT = 0 at tt (development deck, pair drift under 1 mV a cycle). `SIELTO_GROUPS=chain
     SIELTO_JOBS=3 signoff sim signoff/sielto.toml blocks --corner C` on commit ef25773 (runs
     a4g_tt, a4g_ss_hot, a4g_ff_cold, about 200 s each):

     | Figure | Target | tt | ss_hot | ff_cold |
     |---|---|---|---|---|
     | dead_zone_ps | <= 20 ps | 500 | 500 | 500 |
     | dt_train_ratio_min / max | 0.85 to 1.15 | 0.244 / 0.865 | 0.203 / 0.833 | 0.233 / none |
     | inj_mv_per_cycle | <= 0.5 mV | 2.64 | 4.77 | 5.02 |
     | chain_offset_min / max_ps | -50 to 50 ps | 5.9 / 48.4 | 45.8 / 97.8 | -65.0 / -17.0 |
     | dt_ns / dt_dn_ns | equal | 18.27 / 18.40 | 19.42 / 21.11 | 16.59 / 15.95 |
     | vbf / vbs_kick_mv | | 5.06 / 2.64 | 9.56 / 3.13 | 3.63 / 3.43 |
     | pfd_overlap_ps | 80 to 200 ps | 162 | 195 | 123 |
     | i_chain_ua | | 197 | 187 | 217 |

     What is left does not come from the steering gates. The PFD's pulses are not the same at
     dT = 0 as when one edge leads: at tt both are 170 ps wide at dT = 0, while with REF leading by
     50 ps UP is 220 ps and DN 145 ps, so the net pulse is w + 25 ps; UPX and DNXB follow them
     (195 / 185 ps at dT = 0, 250 / 150 ps at +50 ps, 170 / 245 ps at -50 ps: development deck
     `g4`, tt). This alone gives gains of about 1.5 at 50 ps and 2.2 at 20 ps. On top, the chain
     moves about 1.09 times the held rate in pulses of 2.4 ns (offset deck's moves: 0.142 cells
     against 0.130 from dt_ns at tt), and the dT = 0 balance set at tt does not hold at ss_hot,
     where DN wins by 46 to 98 ps a cycle, nor at ff_cold, where UP wins by 17 to 65 ps. The
     handovers cost little: the moves across a handover differ from the others by -0.007 cell
     going up and +0.016 cell going down at tt.
- Fix: open. The chain now follows UP and DN with switch gates of a few femtofarads, and nothing in
  a non-active cell moves on an UP or DN edge. Next: make the PFD's reset as fast at dT = 0 as after
  a single late edge (its pulses set the dead zone now), and balance the UP and DN sides over
  temperature (a replica of the steering pair that measures the net charge at dT = 0 and trims the
  DN side's off edge).
