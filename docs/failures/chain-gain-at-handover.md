# Chain gain measured at a handover

Symptom: the first interleaved trains of the blocks bench (chain group at tt, run chain-tt, the
version of benches/meas_chain.py just before commit 8946a78) gave an odd response that was not
monotonic in the width (190.8 ps of UP time a cycle at 20 ps, 107.9 ps at 50 ps) and a gain of
0.64 at 1 ns; the trains started at position 11.56.

Cause: the deck preset 11 cells and held FUP for one nominal dt, meaning to start mid-cell at
12.0. After a preset the pair is 1 V apart and only the upper cell counts until the first
handover, so the count moves at half rate for that first cell: the trains began 0.06 cell past a
handover, where every group crossed it back and forth.

Fix: `preset_move` holds FUP for (position − preset + 0.5) dt. The same deck then started at
12.11 (run blocks-tt, commit 718a1e6): the odd response rises with the width (32.5, 110.7, 150.2,
223.8, 305.7, 412, 725, 1263 ps at 5 to 1000 ps), gain 1.26 at 1 ns, odd step 143 ps. The gain
at large widths thus moves from 0.64 to 1.26 between a handover and mid-cell, a position
dependence that the review's trains at five positions show.
