# Band search: the landing windows of adjacent range codes left gaps

- Symptom: at ratio 5, ss transistors and passives, 125 °C and 1.76 V, the band search raised
  FAIL although both codes lock at 500 MHz. In the whole transistor loop (`make band-case` on
  commit ce24e8a) code 1 settles at 19.66 cells and reads 20, so the search steps up. Code 2
  settles at 5.02 cells and reads 5, and the step down found code 1 already read.
- Cause: each code's landing window, cells 6 to 18, spans about one range-code step of frequency
  (1.27 to 1.50 : 1 against steps of 1.30 to 1.43 on the curves of commit b95bd43), and its end
  cells step least. Adjacent windows barely meet at best. The bands bench on commit 44abd8d measured their smallest overlap at
  -1.53 / -4.36 / -5.78 % at tt / ss_hot / ff_cold, worst for codes 1 and 2 at ff, 125 °C and
  1.71 V. Ratios 5 (ss at 125 °C, 1.71 to 1.80 V) and 6 and 8 (ff at 125 °C) fell into a gap,
  3 and 5 pairs of condition and ratio. The specification's overlap row is met over each code's
  whole chain, so the gaps went unseen, and the logic and gains benches run at the three corners
  only.
- Why not the codes' step: four codes must hold 400 MHz at the fastest part and 800 MHz at the
  slowest. That needs about 3.0 : 1 from code 0's window bottom to code 3's window top at
  ss_hot, where the four windows, with no overlap at all, give 3.17 : 1. Overlaps of 2 % at the
  three joins bring that to 2.99 : 1, before any margin at the ends, so no spacing of four codes
  closes the gaps.
  A wider landing window for every code would put every landing nearer the chain's ends, where
  the drift at fixed code (R3) already takes parts off the chain.
- Fix (commit e17295d): when the search can step no further it lands on whichever of its last
  two codes read nearer cell 12, if that read lies in cells 4 to 20. A gap landing reads about
  half the gap's width in cells outside cells 6 to 18: at most about 1.4 cells, half of the
  5.78 % gap at ff, 125 °C and 1.71 V at about 2 % a cell there (bands bench on commit f68d40b),
  which leaves about half a cell to the keep window's edge. A landing on the earlier code costs
  one return trip of 2.9 µs. The bands bench's windows now run from the first to the last read where the search can
  land (cells 4 to 20).
- Run that showed the fix: the bands bench on commit f68d40b reads overlap 9.22 / 4.70 / 2.32 %
  (at least 2), no miss at any corner, and the case lands in code 2 at 4.96 cells. The logic
  bench on commit e17295d passes 123 of 123 tests, with the case on the stand-in.
