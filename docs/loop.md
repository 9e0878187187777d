# Whole-loop benches: loop and step

Two command benches run the whole transistor loop (`spice/sielto.spice`). Each measures what it
needs itself, with short decks on the blocks it runs (benches share no results).

| Bench | Ratio | What it does | Rows |
|---|---|---|---|
| loop | 8 (800 MHz) | VCO curves with the real bias, the code where 800 MHz lands nearest mid-chain, a preset one cell below the landing and the first reference edge 2 ns ahead of the feedback edge; 1 µs after the release | lock_800, lock_800_typical, lock_time, static_phase, ref_spur, power |
| step | 4 (400 MHz) | Gp and Gi from block decks at the landing point, then the loop started in lock: 20 settling cycles, 50 steady cycles, a +300 ps reference step and 40 cycles later a −300 ps step | model_step |

## How the decks are built

- REF comes from a kit inverter (sky130_fd_sc_hd__inv_2 on VDDD) fed by the bench's pulse source,
  and the phase error is read at the inverter's output (design review R20).
- The VCO curves come from the bias block in front of the `vco` level with both output buffers
  (R17). A position is counted in cells of charge, with the active pair where the chain holds it
  at lock (passed cells on VLO, resting on VHI, the pair 0.5 V apart between them).
- The transients run with the kit's default options (KLU as the solver). Only the starting state,
  the preset's operating point, is solved with a larger gmin and looser tolerances; every
  transient starts from it with `uic` and every node set by `.ic` (R18;
  `docs/failures/loop-operating-point.md` gives the three attempts without it).
- The step bench holds the chain and PROP by `.ic` while its starting state is solved, keeps INIT
  low and HOLD high until the first reference edge, and places that edge on a feedback edge found
  in a first pass, so the loop starts in lock (R24).
- The model's sequence is `step_sequence` of the cycle model, with Gp = (Kp/f)(Icp/Cp)T_hold and
  Gi = (Ko/f)T/dt from the step bench's own block decks (architecture, Loop equations and budget).
  Gp and Gi fitted to the transistor sequence are printed as a diagnostic only (R10, C2).

## Results

| Corner | Run | Predicted cell | Settled cell | Gap | Locked | Lock time | Static phase | Spur | Power | Wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | `signoff sim signoff/sielto.toml loop --corner tt`, commit 9ebb3f8 | 14.25 | 14.58 | 0.33 | 1 | 311 ns | +7.9 ps | −47.7 dBc | 3.74 mW | 2813 s |
