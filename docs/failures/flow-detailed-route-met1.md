# Flow: detailed routing takes most of the bench on met1 shorts

- Symptom: bench `flow` took 2267 s of wall time and 3334 s of CPU on 2 cores in the CI run of
  commit 1c716f4, ORFS 2136 s of it: global route 310 s, detailed route 1579 s. The detailed
  router's first pass left 2737 violations (1802 met1 shorts), iterations 1 and 2 barely moved
  them (1908, 1828), and five iterations passed before zero. One antenna violation found after
  routing then cost a diode and a second routing pass of four iterations.
- Cause: with the kit's layer adjustment of 0.2 on every layer, global route filled met1 to half
  its tracks (49.8 %) while met3 and met4 stayed at 10 %. On sky130hd every cell pin is on li1 and
  reaches the router through an mcon and a met1 pad, so met1 wires and pads crowd the same
  tracks. The placement at 40 % utilisation and a density of 0.55 packed the pins closer still.
  Pin access itself (about 3.5 minutes of wall time on 2 cores, each time detailed route or
  global route starts) is a fixed cost of this OpenROAD on the cell library, not of the layout.
- Fix: a larger core and a lower density (CORE_UTILIZATION 30, PLACE_DENSITY 0.40), met1 derated
  further in global route (`flow/fastroute.tcl`, met1 0.7 against the kit's 0.2 elsewhere), and
  antenna diodes placed after global route with a 10 % margin on the antenna ratio
  (`flow/antenna_margin.tcl`), so that no net needs a second routing pass. Each try is in the
  flow note's Routing cost table.
- Runs that showed it: `signoff sim signoff/sielto.toml flow --corner tt` on commits 9c8640b
  (utilisation and density, met1 0.4: ORFS 1844 s, detailed route 1411 s), b8d6398 (met1 0.6:
  ORFS 1189 s, detailed route 825 s) and c112d4b (met1 0.7 and the antenna margin: ORFS 1106 s,
  detailed route 732 s, 1147 violations after the first pass, 461 of them met1 shorts, and no
  second routing pass). ORFS stays above the 15 minutes aimed at; pin access runs twice.
